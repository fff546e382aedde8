dill-tank start-up from enable, bank at code 1000
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLIES
vcore core_source 0 {vdd}
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
* The dc value holds enable high for the operating points below; the transient starts from the pulse at 0 V.
venable enable_source 0 dc {vddd} pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
.include open_loop.inc
iprobe lo_n lo_p dc 0 ac 1


* KLU takes about 16% less CPU time than the default solver on the extracted macro (scratch copies of a
* 150 ns start-up at tt, 2026-12-26); there is no .noise here.
.options klu
.control
set num_threads=1

* TANK WITH ENABLE HIGH AND LOW
* The pair's negative conductance is the difference of the tank's real admittance between the two, so
* no figure rests on a device name, which the extracted macro does not keep.
op
let tail_vds_mv = 1000 * (v(xdut.tail) - v(vss))
print tail_vds_mv
ac lin 801 1.6g 3.2g
let zdiff = v(lo_p) - v(lo_n)
wrdata tank_on.txt real(zdiff) imag(zdiff)

alter venable dc = 0
op
ac lin 801 1.6g 3.2g
let zdiff = v(lo_p) - v(lo_n)
wrdata tank_off.txt real(zdiff) imag(zdiff)

* START-UP
* A 20 ps step reads t90 within 1.0 ns and the swing within 0.6% of a 10 ps step at tt, slow and fast (this
* bench at both steps, 2026-12-26), in about 60% of the run time; 10 ps was within 1.1 ns of 5 ps.
save v(lo_p) v(lo_n)
tran 20p 280n 0 20p
let vdiff = v(lo_p) - v(lo_n)
wrdata startup.txt vdiff
.endc
.end
