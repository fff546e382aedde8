* NMOS cross-coupled LC core, MIM-coupled gates, AC-coupled inversion-mode varactors
.subckt vco_core lo_p lo_n vctrl vg vb tail vss

* CROSS-COUPLED PAIR
xpair_p0 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ eight 10 um fingers per side, gm/Id of 18 S/A at 200 uA, ff and 70 C
xpair_p1 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p2 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p3 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p4 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p5 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p6 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p7 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching

xpair_n0 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ eight 10 um fingers per side, gm/Id of 18 S/A at 200 uA, ff and 70 C
xpair_n1 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n2 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n3 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n4 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n5 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n6 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n7 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching

* GATE COUPLING AND BIAS
xcouple_p lo_n gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about ten times Cgs, keeps 0.9 of the swing on the gate
xcouple_n lo_p gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ same as xcouple_p
xbias_p gate_p vg vss sky130_fd_pr__res_high_po w=0.35 l=38  $ about 36 kohm, loss well below the inductor's
xbias_n gate_n vg vss sky130_fd_pr__res_high_po w=0.35 l=38  $ same as xbias_p

* VARACTORS
xvar_p0 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ gate area sets the 140 fF swing after the coupling MIM
xvar_p1 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_p2 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_p3 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_p4 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_p5 var_p vctrl var_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching

xvar_n0 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ gate area sets the 140 fF swing after the coupling MIM
xvar_n1 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_n2 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_n3 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_n4 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching
xvar_n5 var_n vctrl var_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ repeated unit for matching

xvcouple_p lo_p var_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about four times the varactor's maximum
xvcouple_n lo_n var_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ same as xvcouple_p
xvbias_p var_p vb vss sky130_fd_pr__res_high_po w=0.35 l=38  $ about 36 kohm, above 20 kohm for Q
xvbias_n var_n vb vss sky130_fd_pr__res_high_po w=0.35 l=38  $ same as xvbias_p

* FIXED CAPACITANCE
xfixed_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ places 2.40 GHz between bank codes
xfixed_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ same as xfixed_p

* WIRING ESTIMATE
xwire_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ tank routing until extraction
xwire_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ same as xwire_p
xwire_tail tail vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ source strap to the tail mirror
.ends vco_core
