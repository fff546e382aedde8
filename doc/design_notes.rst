Design notes
============

These notes keep each design failure met on the way, with its cause and the fix, and the results of the
benches that no sign-off row reads. Every figure names the run that made it. Runs marked "scratch" were made
outside the project with plain ngspice on a copy of the deck, so only the project's own runs
(``signoff sim`` or ``signoff run``) stand behind the README's table.

Core, tail and bank
-------------------

The figures in this section and the next come from scratch runs (plain ngspice on block decks at tt, ss and
ff with nominal passives) made while the blocks were sized.

- Tail mirror short by 11%. A 1:8 lvt mirror gave 324 to 357 uA at a tail Vds of 0.14 V, even at L of 1 to
  2 um, because the lvt output is still in its knee there (about 45 uA against 50 uA per unit) and DIBL adds
  to it. A ninth output unit restores 397 uA at tt. The plan's Vds(sat) of at most 0.1 V is not met in the
  strict sense; the startup bench prints the tail Vds at each corner.
- Varactor midpoint high. With VB at 0.2 V the kit's C-V midpoint sat near VCTRL 0.68 V, with a third of the
  range below mid control. VB was lowered to 0.12 V, which centres the range on 0.6 V at tt and leaves at
  least 42% on each side at the three corners (scratch tank runs, table below). VB does not track process.
- Varactor swing too large. Eight 10 um units swung 185 fF per side; six 9 um units give 150 fF.
- Bank pull-up loss. A resistor pull-up on every unit cell's switch terminals loaded the tank with about
  5 kohm per side in the off state. The cells of a bit now share their switch terminals, with one 100 kohm
  pull-up per side per bit returned to the inverted code, so it draws no current when the bit is on.
- Fixed MIM. The plan cut the fixed MIM from 300 to 280 fF to make room for the 20 fF LO load. With that
  load connected, the measured tank still needed 300 fF to put code 0 at 2.59 GHz and code 15 at 2.20 GHz,
  because the pair and varactor lines came in under their budget. The 20 fF load is inside the tuning plan
  either way, since every bench with the tank connects it.

Buffer and divider
------------------

- Regular-threshold stage at slow. With nfet_01v8 and pfet_01v8, a self-biased stage at ss, 0 C and 1.62 V
  drew about 4 uA and had a gain under 1 at 2.6 GHz, because the two thresholds nearly fill the supply. The
  stages use lvt devices (pfet L of 0.35 um).
- Bias-loop phase margin. At ss the margin was 55 degrees with a 200 kohm feedback resistor. The second pole
  sits at the stage output, set by the next stage's Miller capacitance. A 400 kohm resistor and a first stage
  of two unit cells driving a one-unit next stage give 72 degrees at ss.
- Trip-point mismatch. Replica stages with other W ratios, or without a footer, had trip points tens of mV
  apart, and the following gain stuck the output at ss. Every linear stage is now one repeated unit cell with
  its own footer.
- Offset growth. The replica stages have a DC gain near 18 but only 2 to 3 at 2.6 GHz at slow, so a few mV
  of offset outgrew the signal after two stages. A second AC-coupled self-biased stage resets the offset.

Calibration logic
-----------------

- Reset never seen under Verilator. Verilator starts every signal at 0, so with EN low at time zero the
  asynchronous reset saw no falling edge and CODE read 0000 until the first REF edge. The build passes
  ``--x-initial-edge``.
- Library named ``.so``. vlnggen names its output after a source ending in ``.v`` and ignores ``.sv``, so
  the build links the source under a ``.v`` name.

Whole circuit
-------------

- Calibration transient stalled at a REF edge. The first cal run at tt stopped at 1101 ns with "timestep too
  small" on the REF source's branch, one REF edge after a code change. The 50 ohm source drove the logic's
  input gate with nothing else on the pin, a node with a time constant of a fraction of a picosecond. Trapezoidal
  and Gear integration failed at the same time point. The top level now carries an estimated 50 fF of pin and
  route on REF and on EN, and the run goes through (scratch runs on a copy of the sign-off deck, then
  ``signoff sim signoff/dill_tank.toml cal``).
- Control steps and the varactor bias. After a control step the varactor's bias node settles with about
  47 ns (36 kohm against the coupling MIM). The cal bench opens each frequency window 70 ns after its step, so
  the residual error shortens the measured reach by a few MHz. It can only make margin_mhz read low.

- Push bench not run by sign-off. The first whole sign-off run refused the push bench because its supply
  points were derived from vdd in a parameter written with spaces, which the tool's check for {vdd} does
  not read, so the pushing row was reported as an error and not as a figure. The parameter is now written
  without spaces and the row is measured at every corner.

Pushing
-------

The first cut misses the pushing limit of 200 MHz/V at tt (259 MHz/V) and slow (339 MHz/V) and meets it at
fast (159 MHz/V), from ``signoff sim signoff/dill_tank.toml push`` at each corner. Scratch runs of the push
deck at tt with the control voltage moved show where it comes from:

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - 0.2
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 1.0
   * - pushing (MHz/V)
     - 135
     - 191
     - 229
     - 259
     - 255
     - 207
     - 112

The part that is left at the ends of the control range (110 to 135 MHz/V) belongs to the pair's junctions
and gate capacitance. The rest follows the slope of the tuning curve, so it behaves as though the varactor's
bias moved by about 0.4 V per volt of VDDC. The varactor's bias node has no DC path to VDDC, and its average
is held at VB by its resistor, so the likely path is the swing: the pair is voltage-limited (880 mV
peak-to-peak at tt, with the drains dipping below the gate peaks), the swing grows by about 1.3% for 30 mV
of VDDC, and the kit's C-V curve is far from odd-symmetric about its midpoint. This has not been confirmed
by a run that holds the swing constant. The row stays open; the next attempts are a current-limited swing
(less gate coupling or a lower VG) and less of the swing at the varactor.

Tank bench
----------

``signoff sim signoff/dill_tank.toml tank --corner tt,slow,fast`` (the tank bench runs outside the rows).
C and f come from an AC sweep with the pair biased, whose negative conductance moves only the real part.
Rp and Q come from the same sweep with the pair's tail off. Each side carries the 20 fF LO load and a
15 fF stand-in for the buffer. C and Rp are per side, at VCTRL 0.6 V unless given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - C at code 0 / 15 (fF)
     - 750 / 1038
     - 806 / 1149
     - 697 / 936
   * - f at code 0 / 15 (GHz)
     - 2.587 / 2.196
     - 2.495 / 2.086
     - 2.685 / 2.314
   * - largest step (fF / MHz)
     - 21.9 / 32.1
     - 26.3 / 34.1
     - 18.1 / 29.9
   * - Rp at codes 0 / 8 / 15 (ohm)
     - 849 / 690 / 602
     - 792 / 626 / 538
     - 914 / 759 / 671
   * - loaded Q at codes 0 / 8 / 15
     - 10.2 / 9.2 / 8.6
     - 9.9 / 8.7 / 8.1
     - 10.6 / 9.6 / 9.0
   * - f at code 8, VCTRL 0.2 / 0.6 / 1.0 (GHz)
     - 2.455 / 2.353 / 2.258
     - 2.319 / 2.249 / 2.146
     - 2.601 / 2.465 / 2.384
   * - varactor swing (fF)
     - 150
     - 155
     - 140
   * - share of the swing below / above 0.6 V
     - 0.49 / 0.51
     - 0.38 / 0.62
     - 0.60 / 0.40

The bank straddles 2.40 GHz at all three corners with the LO load connected, and the largest step stays
under the 35 MHz that the search allows. Rp across the control range at tt runs from 936 to 772 ohm at code 0
and from 642 to 565 ohm at code 15, with Q from 10.7 down to 8.3. The varactor's share of its swing on
each side of mid control stays above 30% at the three corners, though VB does not track process.

Calibration at the corners
--------------------------

``signoff sim signoff/dill_tank.toml cal --corner tt`` (and slow, fast) took 13 to 14 minutes each on one
thread, with three running at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - f at 0.6 V (GHz)
     - f at 0.2 / 1.0 V (GHz)
     - margin_mhz
     - done_ns
     - power_mw
   * - tt
     - 1000
     - 2.3956
     - 2.4912 / 2.2968
     - 63.6
     - 1393.8
     - 1.39
   * - slow
     - 0100
     - 2.4090
     - 2.4904 / 2.2932
     - 49.4
     - 1393.9
     - 0.97
   * - fast
     - 1101
     - 2.3855
     - 2.4964 / 2.3089
     - 41.6
     - 1393.8
     - 1.99

The reach above and below mid control is 77 to 116 MHz at every corner, against the 42 and 45 MHz that the
search needs. The edges lie 90 MHz or more from 2.40 GHz, so margin_mhz is set by a reach term at every
corner (the reach above less 32 MHz at tt and slow, the reach below less 35 MHz at fast).

CI time
-------

``.ci/run`` in a clean clone with an empty HOME on this 8-core machine took 14 min 56 s of wall time and
103 minutes of CPU time (run of 2026-12-24), most of it the three cal runs (13 to 14 minutes each on one thread) and the 33
startup runs.
