dill-tank phase noise estimate from the tank noise current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
venable enable_source 0 dc {vddd} pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
.include open_loop.inc
iprobe lo_n lo_p dc 0 ac 1

.control
set num_threads=1

* NOISE CURRENT INTO THE TANK, ENABLE HIGH
* Input-referred to the probe current, the noise is the total current density across the tank, whatever the pair's negative conductance does to the output.
op
noise v(lo_p, lo_n) iprobe lin 801 1.6g 3.2g
setplot noise1
wrdata tank_noise.txt inoise_spectrum

* PASSIVE TANK, ENABLE LOW
alter venable dc = 0
op
ac lin 801 1.6g 3.2g
let zdiff = mag(v(lo_p) - v(lo_n))
wrdata tank_ac.txt zdiff

* AMPLITUDE
save v(lo_p) v(lo_n)
tran 5p 250n 0 5p
let vdiff = v(lo_p) - v(lo_n)
wrdata pn.txt vdiff
.endc
.end
