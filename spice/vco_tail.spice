* Topology: NMOS tail mirror 2:17 with EN gate clamp, cascoded copy into a PMOS mirror, PMOS-fed replica VG bias tied to VDDC through a resistor, and resistor VB bias
.subckt vco_tail tail vg vb ibias en vddd vddc vss

* ENABLE
xen_invp en_b en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives one small gate, twice the nfet
xen_invn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xclamp ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks the full 50 uA IBIAS near 0 V when off
xpclamp pbias en vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the PMOS copies off when EN is low

* TAIL MIRROR
* 17 output units against two reference units. At 0.15 V the lvt output runs about 9% under the diode,
* so the 8.5 ratio gives 0.38 to 0.39 mA, inside 0.3 to 0.4 mA at every corner.
xref0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit of the 2:17 mirror at 25 uA
xref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ second reference unit
xtail0 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ moderate inversion at 25 uA per unit
xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail5 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail6 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail7 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail8 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail9 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail10 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail11 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail12 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail13 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail14 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail15 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xtail16 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ repeated unit
xdecouple_mirror ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ filters IBIAS noise ahead of the tail

* PMOS COPIES
* The copy feeding the PMOS diode stands under a cascode gated from VG, which takes up the logic rail's
* swing, so that VG follows VDDD by 10 to 15 mV/V instead of 41 to 60 mV/V. The cascode's gate makes the
* loop regenerative with a state at zero current, so a small plain copy keeps current in the PMOS diode
* and VG is precharged through a weak pfet while EN is low, which lets the loop come up at once.
xcopy0 copy ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ two mirror units, about 47 uA
xcopy1 copy ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ second unit
xcascode pbias vg copy vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ holds the copy's drain near 0.2 V
xstart pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA plain copy, no state with the PMOS diode off
xprecharge vg en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1 uA, with the tracking resistor VG rests near VDDC while disabled
xpdiode0 pbias pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 25 uA unit, wide to leave the cascode headroom at ss, 0 C, 1.62 V
xpdiode1 pbias pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second diode unit
xpvg0 vg pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 25 uA unit; the five carry the replica's 74 uA and the tracking resistor's current
xpvg1 vg pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second unit
xpvg2 vg pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ third unit
xpvg3 vg pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fourth unit
xpvg4 vg pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fifth unit
xpvb vb pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 25 uA unit into the VB resistor

* PAIR REPLICA
* Two pair fingers at 37 uA each, over twice the pair's 16 uA, because the copies come in 25 uA units.
* The tail node then sits about 25 mV above the foot, which only adds to the mirror's headroom.
xreplica0 vg vg foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ pair finger
xreplica1 vg vg foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ pair finger
xfoot foot vss vss sky130_fd_pr__res_high_po w=1.41 l=7.55  $ 2.0 kohm, 0.15 V at 74 uA, at a width that the kit's generator draws
xdecouple_vg vg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF against the gate resistors

* VG TRACKING
* The pair's drains sit at VDDC and its gates at VG, so VDDC sets how deep each device runs into triode at
* its drain's trough, and with it the pair's capacitance. A resistor from VG to VDDC makes VG follow the
* core rail by 0.44 to 0.47, and two more VG units carry its current at tt, so VG there is unchanged.
xtrack0 vg track vss sky130_fd_pr__res_high_po w=1.41 l=7.85  $ two legs of about 2.1 kohm, to fit under the macro's decoupling
xtrack1 track vddc vss sky130_fd_pr__res_high_po w=1.41 l=7.85  $ second leg

* VARACTOR BIAS
* VB is 0.12 V, not 0.2 V. The kit varactor's C-V midpoint lies near 0.48 V of gate over channel,
* so this value centres the range on VCTRL = 0.6 V.
xvb vb vss vss sky130_fd_pr__res_high_po w=1.41 l=19.8  $ 4.9 kohm, 0.12 V at 25 uA
xdecouple_vb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF against the varactor resistors
.ends vco_tail
