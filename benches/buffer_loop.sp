vco_buffer bias loop gain and enable settling
.param vdd=0.6 vddd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_buffer.spice
.options num_threads=1

* SUPPLIES AND ENABLE
vcore vddc 0 {vdd}
vlogic vddd 0 {vddd}
ven en_source 0 pulse(0 {vddd} 5n 100p 100p 1 2)
ren en_source en 50

* TANK PER SIDE
* The inductor's DC path holds each tank node at VDDC, and the 880 fF stands in for the tank.
lp lo_p tank_p 5n
rp tank_p vddc 7.54
cp lo_p 0 880f
ln lo_n tank_n 5n
rn tank_n vddc 7.54
cn lo_n 0 880f

* BLOCK UNDER TEST
xbuf lo_p lo_n en out vddd 0 vco_buffer
cout out 0 10f

* OPEN-LOOP COPY OF THE LO_P HALF
* The feedback resistor is inside vco_buffer, so the lo_p half is repeated here device for device,
* enabled, with a zero-volt source and a current source at the stage output for Tian's method.
* Any size change in vco_buffer must be made here too.
lc lo_copy tank_copy 5n
rc tank_copy vddc 7.54
cc lo_copy 0 880f
XCP lo_copy in_copy sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRP x_return in_copy 0 sky130_fd_pr__res_high_po w=0.35 l=400
vinj x_return x_copy dc 0 ac 0
iinj 0 x_copy dc 0 ac 0
XP1A x_copy in_copy vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1A x_copy in_copy foot1_copy 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1A foot1_copy vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B x_copy in_copy vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1B x_copy in_copy foot1_copy 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1B foot1_copy vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1 x_copy vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWX x_copy 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XP2 y_copy x_copy vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2 y_copy x_copy foot2_copy 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 foot2_copy vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2 y_copy vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 y_copy in3_copy sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XR3 z_copy in3_copy 0 sky130_fd_pr__res_high_po w=0.35 l=200
XP3 z_copy in3_copy vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3 z_copy in3_copy foot3_copy 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 foot3_copy vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3 z_copy vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 w_copy z_copy vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4 w_copy z_copy foot4_copy 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4 foot4_copy vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4 w_copy vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 v_copy w_copy vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 v_copy w_copy 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 out_copy v_copy vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN6 out_copy v_copy 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWO out_copy 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cout_copy out_copy 0 10f

.save v(xbuf.in_p) v(en) v(x_copy) v(x_return) i(vinj)

.control
set num_threads=1

* LOOP GAIN
alter @vinj[acmag] = 1
ac dec 50 1e5 2e10
let voltage_ratio = -v(x_copy)/v(x_return)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e5 2e10
let load_current = -i(vinj)
let current_ratio = (1 - load_current)/load_current
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1e5
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg

* ENABLE SETTLING
tran 20p 300n
let enable_level = v(en)/vecmax(v(en)) - 0.5
meas tran enable_time when enable_level=0 rise=1
meas tran bias_final avg v(xbuf.in_p) from=290n to=300n
let settle_error = abs(v(xbuf.in_p) - bias_final) - 0.05*bias_final
meas tran settled_time when settle_error=0 cross=last
let bias_settle_ns = (settled_time - enable_time)*1e9
print bias_settle_ns
.endc
.end
