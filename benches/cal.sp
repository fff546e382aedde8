dill-tank calibration of the whole circuit from enable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include ../spice/cal_fsm.spice
.include ../spice/dill_tank.spice
.param vdd=0.6 vddd=1.8

* ENABLE PULSE
* With en_pulse=1, EN drops for 20 ns in the first search step (281.25 to 301.25 ns), 12 ns after its
* window opened. The calibration must start again from the last EN rise, so everything after it moves
* 281.25 ns, nine REF periods.
.param en_pulse=0
.param restart={en_pulse*281.25n}

* SUPPLIES
vcore core_source 0 {vdd}
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
venable enable_source 0 pwl(0 0 20n 0 20.1n {vddd} 281.25n {vddd} 281.35n {vddd*(1-en_pulse)} 301.25n {vddd*(1-en_pulse)} 301.35n {vddd})
renable enable_source en 50
* EN rises 0.5 ns after a REF rising edge, the latest phase: the synchroniser misses that edge and
* DONE comes a whole REF period later than with EN just ahead of it. The restart keeps that phase.
vreference reference_source 0 pulse(0 {vddd} 19.45n 200p 200p 15.425n 31.25n)
rreference reference_source ref 50
ibias 0 ibias 50u
rbias ibias 0 1meg

* Control held at mid range through calibration, then stepped to each end after DONE.
vcontrol control_source 0 pwl(0 0.6 {restart+1510n} 0.6 {restart+1515n} 0.2 {restart+1630n} 0.2 {restart+1635n} 1.0)
rcontrol control_source vctrl 1k

* MACRO
xdut vddc vddd vss ibias vctrl en ref lo_p lo_n div8 code3 code2 code1 code0 done cal_err dill_tank

* LOADS
xmixer_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 vss vss vddd vddd div8_load sky130_fd_sc_hd__inv_1
xdone_load done vss vss vddd vddd done_load sky130_fd_sc_hd__inv_1
xerror_load cal_err vss vss vddd vddd error_load sky130_fd_sc_hd__inv_1
.include tank_noise.inc

* A 10 ps step reads every frequency about 0.15% low (3.5 MHz at 2.4 GHz against 5 ps, startup bench at
* tt), alike at every code and control level, and halves the run. The margin's reach terms are differences
* and do not see it, but its edge terms do. The top of the tuning range reads 3.5 MHz nearer 2.40 GHz
* than it is and the bottom 3.5 MHz farther, so a margin set by the bottom edge can read up to 3.5 MHz
* high, and one set by the top edge up to 3.5 MHz low.
* KLU solves the matrix in 14% less CPU time than the default solver, with the same printed figures
* (EN-pulse run at tt, both solvers side by side on copies, 588 s against 682 s). There is no .noise here.
.options klu
.tran 10p {restart+1750n} 0 10p

.control
set num_threads=1
save v(en) v(lo_p) v(lo_n) v(done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vddc) v(vddd) vcore#branch vlogic#branch v(xdut.xlogic.window_probe) v(xdut.xlogic.count6_probe) v(xdut.xlogic.count5_probe) v(xdut.xlogic.count4_probe) v(xdut.xlogic.count3_probe) v(xdut.xlogic.count2_probe) v(xdut.xlogic.count1_probe) v(xdut.xlogic.count0_probe)
run

* CALIBRATION
* Times below count from the last EN rise.
meas tran enable_at when v(en)=0.9 rise=last
meas tran done_at when v(done)=0.8 rise=1
let enable_ns = enable_at * 1e9
let done_ns = (done_at - enable_at) * 1e9
print enable_ns done_ns
let read_at = enable_at + 1430n
meas tran code3_v find v(code3) at=$&read_at
meas tran code2_v find v(code2) at=$&read_at
meas tran code1_v find v(code1) at=$&read_at
meas tran code0_v find v(code0) at=$&read_at
meas tran cal_err_v find v(cal_err) at=$&read_at

* POWER AFTER DONE
* The logic runs in d_cosim and draws nothing here. The post step adds the flow's estimate for it.
let supply_w = -(vcore#branch * v(vddc) + vlogic#branch * v(vddd))
let power_from = enable_at + 1435n
let power_to = enable_at + 1490n
meas tran supply_avg_w avg supply_w from=$&power_from to=$&power_to
let analog_power_mw = supply_avg_w * 1e3
print analog_power_mw

let vdiff = v(lo_p) - v(lo_n)
wrdata cal.txt vdiff
wrdata cal_code.txt v(code3) v(code2) v(code1) v(code0) v(done)
wrdata cal_steps.txt v(xdut.xlogic.window_probe) v(xdut.xlogic.count6_probe) v(xdut.xlogic.count5_probe) v(xdut.xlogic.count4_probe) v(xdut.xlogic.count3_probe) v(xdut.xlogic.count2_probe) v(xdut.xlogic.count1_probe) v(xdut.xlogic.count0_probe)
.endc
.end
