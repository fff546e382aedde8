vco_buffer tail headroom at its operating point on the divider
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tank_inductor.spice
.include ../spice/vco_buffer.spice
.include ../spice/tspc_div2.spice
.include ../spice/vco_div8.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.6 vddd=1.8

* SUPPLIES AND ENABLE
vcore vddc 0 {vdd}
vlogic vddd 0 {vddd}
vbuffer_current vddd buffer_vddd 0
venable enable_source 0 {vddd}
renable enable_source en 50

* TANK NODES
* The inductor's DC path holds each tank node at VDDC, as in the macro with the tank at rest.
xinductor_p tank_p vddc tank_inductor
xinductor_n tank_n vddc tank_inductor
vprobe_p tank_p lo_p dc 0 ac 0
vprobe_n tank_n lo_n dc 0 ac 0

* BLOCK UNDER TEST AND ITS LOAD
xbuf lo_p lo_n en out loop loop buffer_vddd 0 vco_buffer
xdivider out div8 vddd 0 vco_div8
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* OPERATING POINT
op
let tail_vsd_mv = 1000*(v(buffer_vddd) - v(xbuf.tail))
let buffer_power_uw = 1e6*v(buffer_vddd)*i(vbuffer_current)
print tail_vsd_mv buffer_power_uw
let logic_low = v(vddd) - 0.005
let logic_high = v(vddd) + 0.005

* TAIL VDSAT
* Device parameters are not read, because a drawn or renumbered netlist does not keep the device names.
* The tail shares its gate, source and length with the diode-connected reference, so both run at the same
* current density. The reference's gm/Id comes from a 10 mV step of VDDD, with its current taken as the
* voltage across its resistor, and Vdsat is taken as 2 Id/gm (the overdrive in strong inversion, a little
* above the model's vdsat where velocity saturation counts).
dc vlogic $&logic_low $&logic_high 0.01
let reference_drop = v(xbuf.bias) - v(xbuf.bias_r)
let reference_vsg = v(buffer_vddd) - v(xbuf.bias)
let gm_over_id = (ln(reference_drop[1]) - ln(reference_drop[0]))/(reference_vsg[1] - reference_vsg[0])
let tail_vdsat_mv = 2000/gm_over_id
let tail_headroom_mv = op1.tail_vsd_mv - tail_vdsat_mv
print tail_vdsat_mv tail_headroom_mv

* INPUT LOAD
* Each side in turn is driven through its probe at 2.4 GHz, and its capacitance is the admittance's
* imaginary part.
alter @vprobe_p[acmag] = 1
ac lin 1 2.4g 2.4g
let input_p_ff = 1e15*imag(i(vprobe_p)/v(lo_p))/(2*pi*2.4e9)
print input_p_ff
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 1
ac lin 1 2.4g 2.4g
let input_n_ff = 1e15*imag(i(vprobe_n)/v(lo_n))/(2*pi*2.4e9)
print input_n_ff
.endc
.end
