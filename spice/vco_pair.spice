* Topology: NMOS cross-coupled pair, each gate MIM-coupled to the opposite drain and biased at VG through a poly resistor
* The pair runs in weak inversion (inversion coefficient about 0.2 at 16 uA a finger), where gm/Id is within
* 12% of its limit at ff and 70 C, so more width buys little gm and costs about 3 fF per um on each tank node.
* 84 um a side is the least that keeps twice the loaded conductance at that corner. The rest of the gm comes
* from the coupling divider and from gds, hence the 0.2 um channel and the two large MIMs per gate.
.subckt vco_pair lo_p lo_n vg tail vss

* CROSS-COUPLED PAIR
xpair_p0 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ twelve 7 um fingers per side, 0.2 um for a third of the gds of 0.15 um at ff and 70 C
xpair_p1 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p2 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p3 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p4 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p5 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p6 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p7 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p8 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p9 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p10 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_p11 lo_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching

xpair_n0 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ twelve 7 um fingers per side, 0.2 um for a third of the gds of 0.15 um at ff and 70 C
xpair_n1 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n2 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n3 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n4 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n5 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n6 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n7 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n8 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n9 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n10 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching
xpair_n11 lo_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ repeated finger for matching

* GATE COUPLING AND BIAS
* Two 30 um MIMs per gate, the generator's largest, keep 0.95 of the opposite drain's swing on the gate.
xcouple_p0 lo_n gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF
xcouple_p1 lo_n gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ second half of the 3.6 pF
xcouple_n0 lo_p gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ same as xcouple_p0
xcouple_n1 lo_p gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ same as xcouple_p1
xbias_p gate_p vg vss sky130_fd_pr__res_high_po w=0.35 l=8.5  $ about 8 kohm, so the gates follow VG within 40 ns through the coupling MIMs
xbias_n gate_n vg vss sky130_fd_pr__res_high_po w=0.35 l=8.5  $ same as xbias_p
.ends vco_pair
