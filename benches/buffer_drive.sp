vco_buffer through common-mode and amplitude steps of an ideal differential drive
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_buffer.spice
.include ../spice/tspc_div2.spice
.include ../spice/vco_div8.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.6 vddd=1.8

* DRIVE
* A 2.4 GHz sine on each tank side, 0.26 V peak as at slow, about the supply's mid level. Each step takes
* 1 ns and the next comes 100 ns later, past five time constants of the buffer's bias loop. The steps are,
* in order: common mode down 50 mV and back, amplitude up 40 mV and back, amplitude down 40 mV and back,
* amplitude up 120 mV and back. The supplies are ideal, so only the drive changes.
.param f0=2.4e9 amp=0.26
vcommon common 0 pwl(0 {vdd} 200n {vdd} 201n {vdd-0.05} 300n {vdd-0.05} 301n {vdd})
vamplitude amplitude 0 pwl(0 {amp} 400n {amp} 401n {amp+0.04} 500n {amp+0.04} 501n {amp}
+ 600n {amp} 601n {amp-0.04} 700n {amp-0.04} 701n {amp} 800n {amp} 801n {amp+0.12} 900n {amp+0.12} 901n {amp})
bsource_p source_p 0 v = v(common) + v(amplitude)*sin(2*pi*f0*time)
bsource_n source_n 0 v = v(common) - v(amplitude)*sin(2*pi*f0*time)
rsource_p source_p lo_p 50
rsource_n source_n lo_n 50

* STEP MARKER
* Toggles at every step, so the post reads the steps as it reads bank switches.
vmarker marker 0 pwl(0 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0 400n 0 400.1n {vddd} 500n {vddd} 500.1n 0
+ 600n 0 600.1n {vddd} 700n {vddd} 700.1n 0 800n 0 800.1n {vddd} 900n {vddd} 900.1n 0)

* SUPPLY AND ENABLE
vlogic vddd 0 {vddd}
venable en 0 pwl(0 0 5n 0 5.1n {vddd})

* BLOCK UNDER TEST
xbuf lo_p lo_n en out loop loop vddd 0 vco_buffer
xdivider out div8 vddd 0 vco_div8
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(lo_p) v(lo_n) v(out) v(marker) v(vddd)
tran 5p 1000n 0 5p
let vdiff = v(lo_p) - v(lo_n)
meas tran vddd_v find v(vddd) at=1n
let end_ns = 1000
print end_ns
wrdata buffer_switch.txt vdiff v(out) v(marker)
.endc
.end
