dill-tank DIV8 against the tank at its highest frequency
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
* Code 0000 and VCTRL at 0.2 V put the tank at its top. The window opens 380 ns into the run, five time
* constants of the varactor's bias node after start-up, and holds about 32 DIV8 periods.
venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
vcontrol control_source 0 0.2
rcontrol control_source vctrl 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* MACRO
xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog

* LOADS
xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1
.include tank_noise.inc
.options klu

.control
set num_threads=1
save v(lo_p) v(lo_n) v(div8) v(logic_source)
tran 10p 480n 0 10p
let vdiff = v(lo_p) - v(lo_n)
meas tran vddd_v find v(logic_source) at=1n
let end_ns = 480
print end_ns
wrdata div8_edges.txt vdiff v(div8)
.endc
.end
