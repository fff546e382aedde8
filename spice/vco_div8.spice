* Topology: three TSPC divide-by-2 stages in series, then a two-inverter output buffer
.subckt vco_div8 clk div8 vddd vss

* DIVIDE BY 8
X1 clk div2 vddd vss tspc_div2
X2 div2 div4 vddd vss tspc_div2
X3 div4 div8_int vddd vss tspc_div2

* OUTPUT BUFFER
XP1 div8_bar div8_int vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the last divider stage
XN1 div8_bar div8_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XP2 div8 div8_bar vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the wire to the FSM and its clock pins
XN2 div8 div8_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet for equal edges

.ends vco_div8
