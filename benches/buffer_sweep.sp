vco_buffer and divider through a rising drive frequency
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_buffer.spice
.include ../spice/tspc_div2.spice
.include ../spice/vco_div8.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.6 vddd=1.8

* DRIVE
* A differential sine of 0.2 V peak per side about VDDC, the tank's swing at slow with margin, held at
* 2.4 GHz for 60 ns and then swept up at 2 MHz/ns, slow against the bias loop's settling, to 4.0 GHz.
.param amp=0.2 f0=2.4e9 sweep_start=60n rate=2e15
bsource_p source_p 0 v = {vdd} + {amp}*sin(2*pi*({f0}*time + 0.5*{rate}*pow((time - {sweep_start})*u(time - {sweep_start}), 2)))
bsource_n source_n 0 v = {vdd} - {amp}*sin(2*pi*({f0}*time + 0.5*{rate}*pow((time - {sweep_start})*u(time - {sweep_start}), 2)))
rsource_p source_p lo_p 50
rsource_n source_n lo_n 50

* SUPPLY AND ENABLE
vlogic vddd 0 {vddd}
vbuffer_current vddd buffer_vddd 0
venable en 0 pwl(0 0 5n 0 5.1n {vddd})

* BLOCK UNDER TEST
xbuf lo_p lo_n en out loop loop buffer_vddd 0 vco_buffer
xdivider out div8 vddd 0 vco_div8
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(source_p) v(source_n) v(out) v(div8) v(buffer_vddd) i(vbuffer_current)
tran 5p 860n 0 5p
let vdiff = v(source_p) - v(source_n)
meas tran vddd_v find v(buffer_vddd) at=1n
meas tran buffer_current avg i(vbuffer_current) from=30n to=60n
let driven_power_uw = 1e6*vddd_v*buffer_current
print driven_power_uw
let end_ns = 860
print end_ns
wrdata buffer_sweep.txt vdiff v(out) v(div8)
.endc
.end
