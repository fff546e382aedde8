dill-tank buffer through bank switches on a running tank
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
vcontrol control_source 0 0.6
rcontrol control_source vctrl 1k

* BANK CODE
* Code 1000 to 0000 (bit 3 alone, eight units, the largest switch) and 1000 to 0100 (the second search
* step's switch), each way. The first switch comes 380 ns after EN, five time constants of the slowest
* bias node after start-up. The switches are 50 ns apart, past five time constants of the buffer's bias
* loop and the tank's swing step of a few ns, each about a sixth of an LO period later in phase at 2.4 GHz.
.param first=400n spacing=50.07n
vcode3 code3_source 0 pwl(0 {vddd} {first} {vddd} {first+0.1n} 0
+ {first+spacing} 0 {first+spacing+0.1n} {vddd}
+ {first+2*spacing} {vddd} {first+2*spacing+0.1n} 0
+ {first+3*spacing} 0 {first+3*spacing+0.1n} {vddd}
+ {first+4*spacing} {vddd} {first+4*spacing+0.1n} 0
+ {first+5*spacing} 0 {first+5*spacing+0.1n} {vddd}
+ {first+6*spacing} {vddd} {first+6*spacing+0.1n} 0
+ {first+7*spacing} 0 {first+7*spacing+0.1n} {vddd})
vcode2 code2_source 0 pwl(0 0 {first+2*spacing} 0 {first+2*spacing+0.1n} {vddd}
+ {first+3*spacing} {vddd} {first+3*spacing+0.1n} 0
+ {first+6*spacing} 0 {first+6*spacing+0.1n} {vddd}
+ {first+7*spacing} {vddd} {first+7*spacing+0.1n} 0)

* The code reaches the bank drivers through the logic's own output drivers (inv_1 then inv_4).
xcode3_first code3_source 0 0 vddd vddd code3_bar sky130_fd_sc_hd__inv_1
xcode3_second code3_bar 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_4
xcode2_first code2_source 0 0 vddd vddd code2_bar sky130_fd_sc_hd__inv_1
xcode2_second code2_bar 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_4
rcode1 code1 0 1k
rcode0 code0 0 1k

* MACRO
xdut vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog

* LOADS
xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1
.include tank_noise.inc
* KLU solves the matrix in 11% less CPU time than the default solver, with the same printed figures
* (this bench at slow, both solvers side by side on copies, 310 s against 347 s).
.options klu

.control
set num_threads=1
save v(lo_p) v(lo_n) v(code3) v(xdut.buffer_out) v(logic_source)
tran 10p 810n 0 10p
let vdiff = v(lo_p) - v(lo_n)
meas tran vddd_v find v(logic_source) at=1n
let end_ns = 810
print end_ns
wrdata buffer_switch.txt vdiff v(xdut.buffer_out) v(code3)
.endc
.end
