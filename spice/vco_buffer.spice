* Topology: CML-to-CMOS buffer, built as an AC-coupled resistive-feedback CMOS inverter on each tank side, footed replica gain stages, a second AC-coupled self-biased stage and CMOS drivers
.subckt vco_buffer lo_p lo_n en out vddd vss

* INPUT COUPLING AND BIAS FEEDBACK
XCP lo_p in_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF, twice the stage gate load, keeps 0.7 of the tank swing
XCN lo_n in_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same as XCP so both sides load the tank alike
XRP x_p in_p vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 400 kohm, puts the loop pole low enough for 60 deg at slow
XRN x_n in_n vss sky130_fd_pr__res_high_po w=0.35 l=400  $ same as XRP

* SELF-BIASED STAGE, LO_P SIDE
XP1PA x_p in_p vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit pfet, lvt so the trip point keeps current at ss, 1.62 V, 0 C
XN1PA x_p in_p foot1_p vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit nfet, ratio to the pfet puts the trip near 0.85 V
XF1PA foot1_p en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit footer, twice the nfet so it drops little
XP1PB x_p in_p vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ second unit, doubles gm against the next stage's Miller load
XN1PB x_p in_p foot1_p vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit
XF1PB foot1_p en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit
XU1P x_p en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the node high while disabled

* SELF-BIASED STAGE, LO_N SIDE
XP1NA x_n in_n vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of the lo_p stage
XN1NA x_n in_n foot1_n vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the lo_p stage
XF1NA foot1_n en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the lo_p stage
XP1NB x_n in_n vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of the lo_p stage
XN1NB x_n in_n foot1_n vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the lo_p stage
XF1NB foot1_n en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the lo_p stage
XU1N x_n en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the lo_p stage

* Dummy gate load on the lo_n side. The lo_p side alone carries the output chain, which is the
* named asymmetry that gives the tank its start-up kick at the EN edge.
XDP vddd x_n vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate area of the next stage's pfet, draws no current
XDN vss x_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate area of the next stage's nfet, draws no current

* WIRE ESTIMATES
XWX1 x_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ about 2.6 fF of local wiring
XWX2 x_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ same as XWX1
XWO out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ about 9 fF of wiring to the divider

* REPLICA GAIN STAGE
XP2 y x_p vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one unit, same trip as the self-biased stage
XN2 y x_p foot2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
XF2 foot2 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit footer, keeps the trip equal to the first stage's
XU2 y en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hold-high

* Second AC-coupled stage. The replica stages have a DC gain near 18 but only 2 to 3 at 2.6 GHz
* at slow, so a few mV of offset took over after two of them; the coupling here resets it.
XC3 y in3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF, three times the stage gate load
XR3 z in3 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ about 200 kohm, high-pass well below 2.2 GHz
XP3 z in3 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one unit
XN3 z in3 foot3 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
XF3 foot3 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit footer
XU3 z en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hold-high
XP4 w z vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one unit, same trip as the stage before
XN4 w z foot4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
XF4 foot4 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit footer
XU4 w en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hold-high, so out is defined high while disabled

* CMOS DRIVERS
XP5 v w vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores full swing, twice the nfet for equal edges
XN5 v w vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, the driver below is its only load
XP6 out v vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 15 fF of divider clock and wire at 2.6 GHz
XN6 out v vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the pfet for equal edges

.ends vco_buffer
