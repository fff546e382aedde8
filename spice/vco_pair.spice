* Topology: NMOS cross-coupled pair, each gate MIM-coupled to the opposite drain and biased at VG through a poly resistor
.subckt vco_pair lo_p lo_n vg tail vss

* CROSS-COUPLED PAIR
xpair_p0 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ eight 10 um fingers per side, 250 uA, effective gm twice the loaded tank's at ff and 70 C
xpair_p1 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p2 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p3 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p4 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p5 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p6 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_p7 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching

xpair_n0 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ eight 10 um fingers per side, 250 uA, effective gm twice the loaded tank's at ff and 70 C
xpair_n1 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n2 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n3 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n4 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n5 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n6 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching
xpair_n7 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated finger for matching

* GATE COUPLING AND BIAS
xcouple_p lo_n gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 980 fF, keeps 0.88 of the swing on the gate against Cgs at ff and 70 C
xcouple_n lo_p gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ same as xcouple_p
xbias_p gate_p vg vss sky130_fd_pr__res_high_po w=0.35 l=38  $ about 36 kohm, loss well below the inductor's
xbias_n gate_n vg vss sky130_fd_pr__res_high_po w=0.35 l=38  $ same as xbias_p
.ends vco_pair
