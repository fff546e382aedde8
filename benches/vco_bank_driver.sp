vco_bank_driver edges of the bank's gate lines at a code step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tank_inductor.spice
.include ../spice/vco_bank.spice
.include ../spice/vco_bank_driver.spice
.options num_threads=1

.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* CODE
* Every bit steps at once, the largest load step on VDDD. Each code line comes from a kit inverter,
* the logic's output stage, fed with 100 ps edges.
vstep step_source 0 pulse({vddd} 0 2n 100p 100p 10n 40n)
rstep step_source step 50
xsource3 step 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_1
xsource2 step 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_1
xsource1 step 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_1
xsource0 step 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_1

* BLOCK UNDER TEST
xdut code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd 0 vco_bank_driver

* BANK
* The bank's own gates and pull-ups, with its tank nodes held at VDDC by the tank inductors.
xbank lo_p lo_n on3 on2 on1 on0 off3 off2 off1 off0 0 vco_bank
xinductor_p lo_p vddc tank_inductor
xinductor_n lo_n vddc tank_inductor

* GATE-LINE WIRING
* Each MIM holds the total capacitance of that line in the extracted bank (48.5, 32.8, 13.3, 10.2 fF on
* on3 to on0, 48.4, 52.3, 56.3, 41.5 fF on off3 to off0), at 2 fF/um2 and 0.19 fF/um.
xwire_on3 on3 0 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xwire_on2 on2 0 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xwire_on1 on1 0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xwire_on0 on0 0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xwire_off3 off3 0 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73
xwire_off2 off2 0 sky130_fd_pr__cap_mim_m3_1 w=4.93 l=4.93
xwire_off1 off1 0 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
xwire_off0 off0 0 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37

.control
set num_threads=1
save on3 on2 on1 on0 off3 off2 off1 off0 logic_source
tran 5p 24n

* EDGES, 10 TO 90 %
* Each measure starts 1 ns after the code step that it times, because on3 dips under 90 % just after
* its rise at fast and a search from time zero takes that dip for the fall.
let low = 0.1*v(logic_source)[0]
let high = 0.9*v(logic_source)[0]
meas tran on3_rise trig v(on3) val=$&low td=1n rise=1 targ v(on3) val=$&high td=1n rise=1
meas tran on3_fall trig v(on3) val=$&high td=11n fall=1 targ v(on3) val=$&low td=11n fall=1
meas tran off3_rise trig v(off3) val=$&low td=11n rise=1 targ v(off3) val=$&high td=11n rise=1
meas tran off3_fall trig v(off3) val=$&high td=1n fall=1 targ v(off3) val=$&low td=1n fall=1
meas tran on2_rise trig v(on2) val=$&low td=1n rise=1 targ v(on2) val=$&high td=1n rise=1
meas tran on2_fall trig v(on2) val=$&high td=11n fall=1 targ v(on2) val=$&low td=11n fall=1
meas tran off2_rise trig v(off2) val=$&low td=11n rise=1 targ v(off2) val=$&high td=11n rise=1
meas tran off2_fall trig v(off2) val=$&high td=1n fall=1 targ v(off2) val=$&low td=1n fall=1
meas tran on1_rise trig v(on1) val=$&low td=1n rise=1 targ v(on1) val=$&high td=1n rise=1
meas tran on1_fall trig v(on1) val=$&high td=11n fall=1 targ v(on1) val=$&low td=11n fall=1
meas tran off1_rise trig v(off1) val=$&low td=11n rise=1 targ v(off1) val=$&high td=11n rise=1
meas tran off1_fall trig v(off1) val=$&high td=1n fall=1 targ v(off1) val=$&low td=1n fall=1
meas tran on0_rise trig v(on0) val=$&low td=1n rise=1 targ v(on0) val=$&high td=1n rise=1
meas tran on0_fall trig v(on0) val=$&high td=11n fall=1 targ v(on0) val=$&low td=11n fall=1
meas tran off0_rise trig v(off0) val=$&low td=11n rise=1 targ v(off0) val=$&high td=11n rise=1
meas tran off0_fall trig v(off0) val=$&high td=1n fall=1 targ v(off0) val=$&low td=1n fall=1

* FIGURES
compose edges values $&on3_rise $&on3_fall $&off3_rise $&off3_fall $&on2_rise $&on2_fall $&off2_rise $&off2_fall $&on1_rise $&on1_fall $&off1_rise $&off1_fall $&on0_rise $&on0_fall $&off0_rise $&off0_fall
let worst_edge_ns = 1e9*vecmax(edges)
foreach name on3_rise on3_fall off3_rise off3_fall on2_rise on2_fall off2_rise off2_fall on1_rise on1_fall off1_rise off1_fall on0_rise on0_fall off0_rise off0_fall
  let edge = 1e9*$name
  echo "$name in ns: $&edge"
end
echo "worst_edge_ns = $&worst_edge_ns"
.endc
.end
