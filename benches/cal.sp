dill-tank calibration of the whole circuit from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include ../spice/cal_fsm.spice
.include ../spice/dill_tank.spice
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* INPUTS
venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
vreference reference_source 0 pulse(0 {vddd} 7n 200p 200p 15.425n 31.25n)
rreference reference_source ref 50
ibias 0 ibias 50u
rbias ibias 0 1meg

* Control held at mid range through calibration, then stepped to each end after DONE.
vcontrol control_source 0 pwl(0 0.6 1480n 0.6 1485n 0.2 1600n 0.2 1605n 1.0)
rcontrol control_source vctrl 1k

* MACRO
xdut vddc vddd 0 ibias vctrl en ref lo_p lo_n div8 code3 code2 code1 code0 done cal_err dill_tank

* LOADS
xmixer_p lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1
xdone_load done 0 0 vddd vddd done_load sky130_fd_sc_hd__inv_1
xerror_load cal_err 0 0 vddd vddd error_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(lo_p) v(lo_n) v(done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vddc) v(vddd) vcore#branch vlogic#branch
tran 5p 1720n 0 5p

* CALIBRATION
meas tran done_at when v(done)=0.8 rise=1
let done_ns = (done_at - 20.05n) * 1e9
print done_ns
meas tran code3_v find v(code3) at=1420n
meas tran code2_v find v(code2) at=1420n
meas tran code1_v find v(code1) at=1420n
meas tran code0_v find v(code0) at=1420n
meas tran cal_err_v find v(cal_err) at=1420n

* POWER AFTER DONE
let supply_w = -(vcore#branch * v(vddc) + vlogic#branch * v(vddd))
meas tran supply_avg_w avg supply_w from=1425n to=1480n
let power_mw = supply_avg_w * 1e3
print power_mw

let vdiff = v(lo_p) - v(lo_n)
wrdata cal.txt vdiff
.endc
.end
