* Analog part of dill-tank: tank, core, bank, tail, buffer and divider.
.subckt vco_analog vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8

* TANK
xinductor_p lo_p vddc tank_inductor
xinductor_n lo_n vddc tank_inductor
xcore lo_p lo_n vctrl vg vb tail vss vco_core
xbank lo_p lo_n on3 on2 on1 on0 off3 off2 off1 off0 vss vco_bank
xbank_driver code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd vss vco_bank_driver
xtail tail vg vb ibias en vddd vss vco_tail

* BUFFER AND DIVIDER
xbuffer lo_p lo_n en buffer_out buffer_loop buffer_loop vddd vss vco_buffer
xdivider buffer_out div8 vddd vss vco_div8

.ends vco_analog
