dill-tank settled pushing by the core rail, two copies of the macro at fixed VDDC read in one window
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8 code=8

* SUPPLY POINTS
* The same points as the push bench, each held by its own copy of the macro for the whole run. A step
* inside one run also takes in the slow drift that some codes show after EN (0.58 MHz between 585 and
* 1060 ns at tt, code 0111), which a 10 mV step reads as about 60 MHz/V; two copies read in the same window
* see the same drift.
.param push_step=0.03
.param vcore_low={max(0.57,min(vdd-push_step/2,0.66-push_step))}
.param vcore_high={vcore_low+push_step}
.meas tran step_v param='vcore_high-vcore_low'

* CODE BITS
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* ONE SUPPLY POINT
* the macro with its grid, pins, inputs, loads and tank noise, as in the push bench
.subckt push_point core_source vddc lo_p lo_n
vlogic logic_source 0 {vddd}
rcore_grid core_source core_pin 0.5
lcore_grid core_pin vddc 1n
rlogic_grid logic_source logic_pin 0.5
llogic_grid logic_pin vddd 1n
rground_grid 0 ground_pin 0.5
lground_grid ground_pin vss 1n
xinductor_p lo_p vddc tank_inductor
xinductor_n lo_n vddc tank_inductor

venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
vcontrol control_source 0 0.6
rcontrol control_source vctrl 1k
vcode3 code3_source 0 {bit3*vddd}
rcode3 code3_source code3 1k
vcode2 code2_source 0 {bit2*vddd}
rcode2 code2_source code2 1k
vcode1 code1_source 0 {bit1*vddd}
rcode1 code1_source code1 1k
vcode0 code0_source 0 {bit0*vddd}
rcode0 code0_source code0 1k

xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog

xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1

* 9.1 pA/rtHz across the tank in 100 ps samples, as in tank_noise.inc
inoise lo_n lo_p dc 0 trrandom(2 100p 0 0.708u 0)
.ends push_point

vcore_low core_low 0 {vcore_low}
vcore_high core_high 0 {vcore_high}
xlow core_low vddc_low lo_p_low lo_n_low push_point
xhigh core_high vddc_high lo_p_high lo_n_high push_point
.options minbreak=1p

* WINDOW
* Start-up is done by 160 ns at every corner and the bias settles with up to 75 ns (push bench), so the
* window opens five time constants later, at 535 ns.
* SEED
* The tank noise seeds start-up and is then switched off at 200 ns: its amplitude is set to zero and its
* sample time to one second, since its new sample every 100 ps is a breakpoint of the run (30% more time
* points and 41% more time over the first 150 ns of this bench at tt). The window reads each copy's own
* frequency. The stop must stay debug entry 1, ahead of the save, since 'delete 1' removes it before resume
* (left in place, its condition holds again at once and the run stops at 200 ns).
.options klu
.control
set num_threads=1
stop when time > 200n
save v(lo_p_low) v(lo_n_low) v(lo_p_high) v(lo_n_high) v(vddc_low) v(vddc_high)
tran 10p 635n 0 10p
alter @i.xlow.inoise[trrandom] = [ 2 1 0 0 0 ]
alter @i.xhigh.inoise[trrandom] = [ 2 1 0 0 0 ]
delete 1
resume
meas tran vddc_low_v avg v(vddc_low) from=535n to=635n
meas tran vddc_high_v avg v(vddc_high) from=535n to=635n
let vdiff_low = v(lo_p_low) - v(lo_n_low)
let vdiff_high = v(lo_p_high) - v(lo_n_high)
wrdata push_settled.txt vdiff_low vdiff_high
.endc
.end
