dill-tank frequency pushing by the core rail at mid control
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.param vdd=0.6 vddd=1.8

* SUPPLY POINTS
* Both points stay inside 0.57 to 0.66 V: a step up from the low end, down from the high end, or half each
* way between. A 10 mV step from the low end reads the slope where it is steepest.
* Keep these expressions free of spaces: sign-off reads a spaced one only up to its first space and then
* reports that the deck never uses vdd.
.param push_step=0.03
.param vcore_low={max(0.57,min(vdd-push_step/2,0.66-push_step))}
.param vcore_high={vcore_low+push_step}
.meas tran step_v param='vcore_high-vcore_low'

* SUPPLIES
* The frequency settles after the step with up to 74 ns (slow corner; 72 ns at ss, 0 C, res high, VDDC
* 0.66 V, VDDD 1.62 V, 60 ns at tt), an exponential fitted to 5 ns bins by measure.ripple --transfer, where the
* varactor's bias node alone gives 43 ns at nominal. With 75 ns and the oscillation up by 160 ns at every
* corner and crossing, the low window opens at 535 ns and the high window at 1010 ns, each five time
* constants after start-up and after the step at 635 ns. 100 ns windows keep the run short.
vcore core_source 0 pwl(0 {vcore_low} 635n {vcore_low} 640n {vcore_high})
vlogic logic_source 0 {vddd}
.include grid.inc

* INPUTS
venable enable_source 0 pulse(0 {vddd} 20n 100p 100p 10u 20u)
renable enable_source en 50
.include open_loop.inc

* A 10 ps step halves the run against 5 ps and reads pushing 165.8, 157.5 and 140.0 MHz/V at tt, slow and
* fast where 5 ps read 167.4, 157.5 and 140.9 (this bench at both steps, 2026-12-25): within 1.6 MHz/V,
* against 33 MHz/V of room under the limit. The early figure moves by 2.2 MHz/V at most.

* KLU takes about 16% less CPU time than the default solver on the extracted macro (scratch copies of a
* 150 ns start-up at tt, 2026-12-26); there is no .noise here.
.options klu
.control
set num_threads=1
save v(lo_p) v(lo_n) v(vddc)
tran 10p 1110n 0 10p
meas tran vddc_low_v avg v(vddc) from=535n to=635n
meas tran vddc_high_v avg v(vddc) from=1010n to=1110n
let vdiff = v(lo_p) - v(lo_n)
wrdata push.txt vdiff
.endc
.end
