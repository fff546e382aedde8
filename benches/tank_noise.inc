* TANK NOISE
* The oscillation grows from the tank's own noise, not from the simulator's residue. The current across the
* tank has the density that .noise gives at the balanced operating point at tt (9.1 pA/rtHz differential,
* pn bench), as seeded gaussian samples held for 100 ps. The hold shapes the density by sinc(f x 100 ps), so
* sigma = density / sqrt(2 x 100 ps) / 0.908 gives that density at 2.4 GHz. Shorter holds cost run time,
* since every sample is a breakpoint, and started the oscillator no sooner.
* A sample edge can land within femtoseconds of a logic bridge's edge, and ngspice then stopped with
* "timestep too small" (cal bench at slow). Breakpoints closer than 1 ps are taken as one.
.options minbreak=1p
inoise lo_n lo_p dc 0 trrandom(2 100p 0 0.708u 0)
