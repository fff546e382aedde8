dill-tank frequency pushing by the logic rail at mid control
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8 code=8

* SUPPLY POINTS
* Every corner steps VDDD across the whole logic range, so the corner's own vddd is left unused here.
.param vlogic_low=1.62
.param vlogic_high=1.98
.meas tran step_v param='vlogic_high-vlogic_low'

* CODE BITS
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* SUPPLIES
* The step and the windows are the push bench's.
vcore core_source 0 {vdd}
vlogic logic_source 0 pwl(0 {vlogic_low} 635n {vlogic_low} 640n {vlogic_high})
.include grid.inc

* INPUTS
* EN and CODE come from logic on VDDD, so their high level follows the rail's step.
venable enable_source 0 pwl(0 0 20n 0 20.1n {vlogic_low} 635n {vlogic_low} 640n {vlogic_high})
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
vcontrol control_source 0 0.6
rcontrol control_source vctrl 1k
vcode3 code3_source 0 pwl(0 {bit3*vlogic_low} 635n {bit3*vlogic_low} 640n {bit3*vlogic_high})
rcode3 code3_source code3 1k
vcode2 code2_source 0 pwl(0 {bit2*vlogic_low} 635n {bit2*vlogic_low} 640n {bit2*vlogic_high})
rcode2 code2_source code2 1k
vcode1 code1_source 0 pwl(0 {bit1*vlogic_low} 635n {bit1*vlogic_low} 640n {bit1*vlogic_high})
rcode1 code1_source code1 1k
vcode0 code0_source 0 pwl(0 {bit0*vlogic_low} 635n {bit0*vlogic_low} 640n {bit0*vlogic_high})
rcode0 code0_source code0 1k

* MACRO
xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog

* LOADS
* 20 fF per side stands for the largest mixer load that the LO ports allow
xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1

.include tank_noise.inc


* KLU takes about 16% less CPU time than the default solver on the extracted macro (scratch copies of a
* 150 ns start-up at tt, 2026-12-26); there is no .noise here.
.options klu
.control
set num_threads=1
save v(lo_p) v(lo_n) v(vddd) v(xdut.vb) v(xdut.vg)
tran 10p 1110n 0 10p
meas tran vddd_low_v avg v(vddd) from=535n to=635n
meas tran vddd_high_v avg v(vddd) from=1010n to=1110n

* bias copies on VDDD, for the cause
meas tran vb_low_v avg v(xdut.vb) from=535n to=635n
meas tran vb_high_v avg v(xdut.vb) from=1010n to=1110n
meas tran vg_low_v avg v(xdut.vg) from=535n to=635n
meas tran vg_high_v avg v(xdut.vg) from=1010n to=1110n

let vdiff = v(lo_p) - v(lo_n)
wrdata push.txt vdiff
.endc
.end
