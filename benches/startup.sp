dill-tank start-up from enable, bank at code 1000
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* INPUTS
* The dc value holds enable high for the operating points below; the transient starts from the pulse at 0 V.
venable enable_source 0 dc {vddd} pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
.include open_loop.inc
iprobe lo_n lo_p dc 0 ac 1

.control
set num_threads=1

* BIAS WITH ENABLE HIGH
op
let tail_vds_mv = 1000 * v(xdut.tail)
* gm of one side, all eight fingers
let gm_ms = 1000 * (@m.xdut.xcore.xpair_p0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p4.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p6.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair_p7.msky130_fd_pr__nfet_01v8_lvt[gm])
print tail_vds_mv gm_ms

* PASSIVE TANK, ENABLE LOW
alter venable dc = 0
op
ac lin 801 1.6g 3.2g
let zdiff = mag(v(lo_p) - v(lo_n))
wrdata tank_ac.txt zdiff

* START-UP
save v(lo_p) v(lo_n)
tran 5p 320n 0 5p
let vdiff = v(lo_p) - v(lo_n)
wrdata startup.txt vdiff
.endc
.end
