* Analog part of dill-tank: core, bank and its drivers, tail, buffer and divider, with the decoupling.
* The tank inductor stays off the macro, between lo_p, lo_n and the centre tap on vddc.
.subckt vco_analog vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8

* TANK
xcore lo_p lo_n vctrl vg vb tail vss vco_core
xbank lo_p lo_n on3 on2 on1 on0 off3 off2 off1 off0 vss vco_bank
xbank_driver code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd vss vco_bank_driver
xtail tail vg vb ibias en vddd vddc vss vco_tail

* BUFFER AND DIVIDER
xbuffer lo_p lo_n en buffer_out buffer_loop buffer_loop vddd vss vco_buffer
xdivider buffer_out div8 vddd vss vco_div8

* DECOUPLING
* About 21 pF on the core rail, which the regulated mode keeps as its output capacitor, and 36 pF on
* the logic rail beside the bank.
xdecouple_core_small vddc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=12
xdecouple_core vddc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=21
xdecouple_logic vddd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=44

.ends vco_analog
