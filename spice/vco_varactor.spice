* Topology: inversion-mode nfet_01v8 varactors, gates on VCTRL, each side AC-coupled to the tank by a MIM and biased at VB through a poly resistor
.subckt vco_varactor lo_p lo_n vctrl vb vss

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

* COUPLING AND BIAS
xvcouple_p lo_p var_p sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7  $ sets the varactor's share of the tank, trimmed with the macro's bus to centre the bank
xvcouple_n lo_n var_n sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7  $ same as xvcouple_p
xvbias_p var_p vb vss sky130_fd_pr__res_high_po w=0.35 l=38  $ about 36 kohm, above 20 kohm for Q
xvbias_n var_n vb vss sky130_fd_pr__res_high_po w=0.35 l=38  $ same as xvbias_p
.ends vco_varactor
