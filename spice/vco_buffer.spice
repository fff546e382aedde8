* Topology: CML-to-CMOS buffer, built as a PMOS differential pair with a mirror load on both tank sides, an AC-coupled resistive-feedback CMOS inverter, a footed replica gain stage and CMOS drivers
* The feedback resistor's far end (loop_in) and the self-biased stage's output (loop_out) are ports, tied
* together where the buffer is used, so that the loop can be opened on this subcircuit.
.subckt vco_buffer lo_p lo_n en out loop_out loop_in vddd vss

* BIAS
* Two reference units against the tail's 24 keep the mirror near 0.15 V of overdrive (about 4 uA a unit
* at tt), so the tail stays saturated with VDDC high and VDDD low.
XPB1 bias bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ reference unit, the same as a tail unit so the tail copies it closely
XPB2 bias bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRB bias bias_r vss sky130_fd_pr__res_high_po w=0.35 l=167  $ about 167 kohm, 8 uA at tt
XNB bias_r en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN switch, drops under 20 mV
XUB bias en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, turns the tail off while disabled

* TAIL
XPT1 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tail unit, twelve for each reference unit, 96 uA in all at tt
XPT2 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT3 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT4 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT5 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT6 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT7 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT8 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT9 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT10 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT11 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT12 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT13 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT14 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT15 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT16 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT17 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT18 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT19 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT20 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT21 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT22 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT23 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPT24 tail bias vddd vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
XPP mirror lo_p tail tail sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt at minimum length, steers the whole tail at 0.15 V per side, about 10 fF on the tank against the tail's drains
XPN pair_out lo_n tail tail sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as XPP, bulk on the tail in its own well so the threshold stays low
XNM mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt keeps the mirror level near 0.75 V, so the pair stays out of triode
XNO pair_out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XNM
XRL pair_out mirror vss sky130_fd_pr__res_high_po w=0.35 l=7.95  $ about 8 kohm, more swing at pair_out than 5 kohm against the drawn wiring, the longest two legs the front row holds

* The load resistor holds the pair's output to a few tenths of a volt peak to peak, centred on the mirror level.
* Without it the output clipped unevenly against the tail and ground, so its mean followed the tank's
* swing and each bank switch stepped the bias of the stage below.

* SELF-BIASED STAGE
XC pair_out stage_in sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 55 fF, against the three-unit stage's larger gate and the bottom plate's own capacitance
XR loop_in stage_in vss sky130_fd_pr__res_high_po w=0.35 l=20.25  $ about 20 kohm, so stage_in recentres within a nanosecond of a drive step (400 kohm lost edges at slow)
XP1A loop_out stage_in vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit pfet, lvt so the trip point keeps current at ss, 1.62 V, 0 C
XN1A loop_out stage_in foot1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit nfet, ratio to the pfet puts the trip near 0.8 V
XF1A foot1 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit footer, twice the nfet so it drops little
XP1B loop_out stage_in vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ second unit
XN1B loop_out stage_in foot1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit
XF1B foot1 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit
XP1C loop_out stage_in vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ third unit, gm against the replica's three units and the drawn wiring on loop_out
XN1C loop_out stage_in foot1 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third unit
XF1C foot1 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ third unit
XU1 loop_out en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the node high while disabled

* REPLICA GAIN STAGE
XP2A y loop_out vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit pfet, same trip as the self-biased stage
XN2A y loop_out foot2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit nfet
XF2A foot2 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit footer, keeps the trip equal to the first stage's
XP2B y loop_out vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ second unit
XN2B y loop_out foot2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second unit
XF2B foot2 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit
XP2C y loop_out vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ third unit, pulls y up fast enough at slow that its mean stays near the driver's trip
XN2C y loop_out foot2 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third unit
XF2C foot2 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ third unit
XU2 y en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum hold-high, so out is defined high while disabled

* CMOS DRIVERS
XP5 v y vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ restores full swing, 1.5 times the nfet since y sits low of mid-rail at slow
XN5 v y vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ pulls v down from y's weak highs at slow, so the output pfet turns fully on
XP6 out v vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ drives about 15 fF of divider clock and wire at 2.6 GHz
XN6 out v vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=2.08 ps=4.16  $ half the pfet for equal edges

.ends vco_buffer
