vco_buffer alone through common-mode and amplitude steps of a 2.4 GHz drive behind kit resistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_buffer.spice
.param vdd=0.6 vddd=1.8
.options num_threads=1

* SUPPLY AND ENABLE
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5
venable enable_source 0 pwl(0 0 5n 0 5.1n {vddd})
renable enable_source en 50

* DRIVE
* A 2.4 GHz sine on each side, 0.2 V peak about VDDC, about the tank's least swing (0.77 V peak to peak
* across the tank at slow in the startup bench), with the steps of the buffer_drive bench 50 ns apart as
* the bank switches come in the buffer_switch bench: common mode down 50 mV and back, amplitude up 40 mV
* and back, down 40 mV and back, up 120 mV and back, each in 1 ns. Each side sees the source through
* about 0.5 kohm of kit resistor, near the loaded tank's Rp per side.
.param f0=2.4e9 amp=0.2
vcommon common 0 pwl(0 {vdd} 100n {vdd} 101n {vdd-0.05} 150n {vdd-0.05} 151n {vdd})
vamplitude amplitude 0 pwl(0 {amp} 200n {amp} 201n {amp+0.04} 250n {amp+0.04} 251n {amp}
+ 300n {amp} 301n {amp-0.04} 350n {amp-0.04} 351n {amp} 400n {amp} 401n {amp+0.12} 450n {amp+0.12} 451n {amp})
bsource_p source_p 0 v = v(common) + v(amplitude)*sin(2*pi*f0*time)
bsource_n source_n 0 v = v(common) - v(amplitude)*sin(2*pi*f0*time)
xsource_p source_p lo_p 0 sky130_fd_pr__res_high_po w=0.35 l=0.5
xsource_n source_n lo_n 0 sky130_fd_pr__res_high_po w=0.35 l=0.5

* STEP MARKER
* toggles at every step, for the post to read as it reads bank switches
vmarker marker 0 pwl(0 0 100n 0 100.1n {vddd} 150n {vddd} 150.1n 0 200n 0 200.1n {vddd} 250n {vddd} 250.1n 0
+ 300n 0 300.1n {vddd} 350n {vddd} 350.1n 0 400n 0 400.1n {vddd} 450n {vddd} 450.1n 0)

* BLOCK UNDER TEST AND ITS LOAD
* The loop ports are joined as in the macro. The load is a copy of the four clock gates of the divider's
* first stage (tspc_div2: XP2, XP3, XN3, XN4) with their channels on the rails, so that the row is judged
* on the drawn buffer alone while the divider has no layout.
xbuf lo_p lo_n en out loop loop vddd 0 vco_buffer
xclock_p2 vddd out vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_p3 vddd out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n3 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n4 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(lo_p) v(lo_n) v(out) v(marker) v(logic_source)
tran 5p 500n 0 5p
let vdiff = v(lo_p) - v(lo_n)
meas tran vddd_v find v(logic_source) at=1n
let end_ns = 500
print end_ns
wrdata buffer_switch.txt vdiff v(out) v(marker)
.endc
.end
