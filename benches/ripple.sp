dill-tank frequency deviation under a sine on the core rail at mid control
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8 ripple_mhz=10 ripple_mv=5
.csparam ripple_hz={ripple_mhz*1e6}

* SUPPLIES
* The sine runs from the start. The post reads whole ripple periods from 400 ns, past start-up and the
* bias nodes' settling at tt, and takes out a straight line beside the sine.
vcore core_source 0 sin({vdd} {ripple_mv*1e-3} {ripple_mhz*1e6} 0 0 0)
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
.include open_loop.inc

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vddc)
tran 10p 1070n 0 10p
print ripple_hz
let vdiff = v(lo_p) - v(lo_n)
wrdata ripple.txt vdiff v(vddc)
.endc
.end
