vco_buffer bias loop gain and enable settling
.param vdd=0.6 vddd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_buffer.spice
.options num_threads=1

* SUPPLIES AND ENABLE
vcore vddc 0 {vdd}
vlogic vddd 0 {vddd}
* EN is high for the loop gain and rises at 5 ns in the transient.
ven en_source 0 dc {vddd} pulse(0 {vddd} 5n 100p 100p 1 2)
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
* The loop is opened at the buffer's own ports, the stage output (loop_out) and the feedback resistor's
* far end (loop_in), with a zero-volt source and a current source for Tian's method.
xbuf lo_p lo_n en out loop_out loop_in vddd 0 vco_buffer
vinj loop_in loop_out dc 0 ac 0
iinj 0 loop_out dc 0 ac 0
.include ../spice/tspc_div2.spice
.include ../spice/vco_div8.spice
xdivider out div8 vddd 0 vco_div8

.save v(xbuf.stage_in) v(en) v(loop_out) v(loop_in) i(vinj)

.control
set num_threads=1

* LOOP GAIN
alter @vinj[acmag] = 1
ac dec 50 1e5 2e10
let voltage_ratio = -v(loop_out)/v(loop_in)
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
meas tran bias_final avg v(xbuf.stage_in) from=290n to=300n
let settle_error = abs(v(xbuf.stage_in) - bias_final) - 0.05*bias_final
meas tran settled_time when settle_error=0 cross=last
let bias_settle_ns = (settled_time - enable_time)*1e9
print bias_settle_ns
.endc
.end
