* INPUTS
ibias 0 ibias 50u
rbias ibias 0 1meg
vcontrol control_source 0 0.6
rcontrol control_source vctrl 1k
vcode3 code3_source 0 {vddd}
rcode3 code3_source code3 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* MACRO
xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog

* LOADS
* 20 fF per side stands for the largest mixer load that the LO ports allow
xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1

.include tank_noise.inc
