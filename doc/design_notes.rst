Design notes
============

These notes keep each design failure met on the way, with its cause and the fix, and the results of the
benches that no sign-off row reads. Every figure names the run that made it. Runs marked "scratch" were made
outside the project with plain ngspice on a copy of the deck, so only the project's own runs
(``signoff sim`` or ``signoff run``) stand behind the README's table.

Core, tail and bank
-------------------

The first cut's figures in this section and the next come from scratch runs (plain ngspice on block decks at
tt, ss and ff with nominal passives) made while the blocks were sized. The later items name their runs.

- Tail mirror short by 11%. A 1:8 lvt mirror gave 324 to 357 uA at a tail Vds of 0.14 V, even at L of 1 to
  2 um, because the lvt output is still in its knee there (about 45 uA against 50 uA per unit) and DIBL adds
  to it. A ninth output unit restored 397 uA at tt. The plan's Vds(sat) of at most 0.1 V is not met in the
  strict sense; the startup bench prints the tail Vds at each corner. The tail later went to 500 uA from
  eleven units (see the pair's start-up margin below), and then back to 0.38 mA (Core at 0.38 mA).
- Varactor midpoint high. With VB at 0.2 V the kit's C-V midpoint sat near VCTRL 0.68 V, with a third of the
  range below mid control. VB was lowered to 0.12 V, which centres the range on 0.6 V at tt and leaves at
  least 42% on each side at the three corners (scratch tank runs). VB does not track process.
- Varactor swing too large. Eight 10 um units swung 185 fF per side; six 9 um units give 150 fF.
- Bank pull-up loss. A resistor pull-up on every unit cell's switch terminals loaded the tank with about
  5 kohm per side in the off state. The cells of a bit now share their switch terminals, with one 100 kohm
  pull-up per side per bit returned to the inverted code, so it draws no current when the bit is on.
- Fixed MIM on the schematic. The plan cut the fixed MIM from 300 to 280 fF to make room for the 20 fF LO
  load. With that load connected, the schematic tank still needed 300 fF to put code 0 at 2.59 GHz and
  code 15 at 2.20 GHz, because the pair and varactor lines came in under their budget.
- Pair's start-up margin short of the plan. The pair's own bench (the drawn block's row) measures the
  effective gm from the tank's real admittance with the tail on and off, so the coupling divider and the
  pair's gds are in it. The first cut gave 2.91, 3.31 and 2.34 mS at tt, slow and fast on the schematic
  (``signoff sim signoff/vco_pair.toml pair --schematic``), against the plan's twice 1.64 mS. The divider
  was 0.75 to 0.80, not 0.9, and gds (0.25 to 0.40 mS) was not in the plan's budget. Wider coupling MIMs
  alone or more fingers did not reach 3.28 mS at fast, because the fast corner is short of current. The
  tail went to 500 uA (eleven mirror units, VG replica fed with 75 uA on a 2.0 kohm foot) and the coupling
  MIMs to 20 x 20 um, which gave 3.31 mS at fast on the drawn pair. The crossing fast, 70 C, 0.57 V then gave
  3.22 mS, so the MIMs went to 22 x 22 um: 3.41 mS at fast and 3.32 mS at that crossing, extracted. The core
  draws 0.3 mW instead of 0.24 mW, and t90 grew by about 12 ns with the gate bias time constant (36 kohm
  against 980 fF).
- Drawn bank far heavier than its schematic. The drawn bank added about 157 fF per side at code 0 (strap
  and bar wiring, plate fringe and the switch nodes), so with the whole core extracted code 0 sat at
  2.26 GHz at tt and 2.20 GHz at slow (``signoff sim signoff/dill_tank.toml tank``). The fixed MIM went from
  12.1 to 4.4 um a side, and the unit MIM from 3.3 to 3.6 um to win back the step that the switch nodes
  take. The tank bench table below is the result.
- Bank switch Q on the layout. The drawn switch nodes carry about 2.4 fF from a to b and 2.7 fF to ground
  in every unit, most of it in the kit's device and MIM layouts, so the w = 8 um switch gave Q of 33 at slow
  against 45 on the schematic (``signoff run signoff/vco_bank.toml``). Trimming the channel wiring won little
  in scratch copies of the extracted netlist. The switch is now 14 um wide: Q 46.7 at slow and 45.5 at the
  crossing ss, 70 C, 0.66 V, extracted. At 12 um it read 40.9 at slow and 39.8 at that crossing.

Core at 0.38 mA
---------------

The tail went from 500 uA back into the specification's 0.3 to 0.4 mA (design review, D9). It is now a
2:17 mirror of 20 x 1 um lvt units, which gives 381 to 385 uA into 0.15 V at the three corners and 374 to
396 uA in the pair's bench at the crossings. The pair's row (effective gm at least 3.28 mS, twice the loaded
conductance) then sets the pair's size, and its margin at fast is thin. The runs behind this section are
scratch ``signoff sim`` runs on copies of the project (pair and tail as schematics, the rest extracted) and
the named runs on the drawn blocks, all of 2026-12-25.

- Eight units of the old pair at 0.36 mA. With the old pair (eight 10 x 0.15 um fingers a side, 22 um
  coupling MIMs) and eight mirror units, the pair's row read 3.11, 3.45 and 2.58 mS at tt, slow and fast
  (``signoff sim signoff/vco_pair.toml pair``, extracted pair). The operating point at fast showed why: each
  finger ran at a gm/Id of 18.5 S/A, within 15% of the weak-inversion limit of the lvt device at 70 C
  (about 21.5 S/A, with n near 1.85), gds took 0.37 mS a side at L = 0.15 um, and the divider kept 0.88 of
  the swing. Wider or longer fingers alone moved the row by under 0.1 mS, because gm/Id hardly grows in
  weak inversion while Cgs eats the divider.
- Pair sized at fast. The row needs all three terms: the largest current that the range allows (the 2:17
  mirror), L = 0.2 um for a third of the gds, and two 30 um MIMs a gate (3.6 pF, the generator's largest
  is 30 um) for a divider of 0.95. At 0.39 mA, twelve fingers a side of 8.4 um gave 3.36 mS at fast on the
  schematic and 3.35 mS extracted, but lowered code 0 of the extracted tank at tt from 2.552 to 2.354 GHz
  (``signoff sim signoff/dill_tank.toml tank``), beyond what the fixed MIM could return. Each um of pair
  width costs about 3 fF on each tank node, so the fingers went to 7 um (84 um a side), the least that keeps
  the row at fast: 3.70, 3.92 and 3.32 mS extracted, and 3.29 mS at the crossing ff, 70 C, 0.57 V
  (Drawn blocks, below). Narrower fingers in larger numbers gave the same gm per um.
- Gate bias too slow. With 3.6 pF per gate the replica, which feeds the gates through their bias resistors
  with 75 uA, took about 80 ns to charge them after EN, and the gates then settled through 12 kohm and the
  replica's 2.7 kohm with about 65 ns. In the push bench at tt the frequency still drifted by 509 kHz across
  the first window, over 10% of the 4.55 MHz shift, and the bench refused it. The bias resistors are now
  8.5 um (about 8 kohm): the same window drifts under 0.2 MHz, start-up is faster, and the resistors'
  conductance lowers Rp by about 5%.
- Band lowered by the pair. The new pair and its wiring add about 100 fF to each tank node over the old
  one, most of it Cgs through the larger divider, the extra fingers' drain and overlap capacitance, and the
  metal2 shields under the larger MIMs (47 fF from each drain to vss). The fixed MIM is gone from the bank,
  and the tank bench (with the buffer itself as load) gives code 0 at 2.490, 2.468 and 2.514 GHz and code 15
  at 2.170, 2.101 and 2.238 GHz at tt, slow and fast (Tank bench, below). The band's centre is about 45 MHz
  lower than before, but 2.40 GHz still lies 68 MHz below code 0 at slow. Nothing else in the tank was
  touched, because the varactor's swing and the bank's step follow the specification. The bank's own wiring
  (157 fF a side) is
  where the span's next capacitance must come from.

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
  of offset outgrew the signal after two stages. A second AC-coupled self-biased stage reset the offset in
  the first buffer. The differential buffer below has no second coupled stage.

Bank switches and the buffer
----------------------------

The design review found four DIV8 edges missing just after the second search step's bank switch at slow,
and the search one code off (design review, D1). The buffer_switch bench drives the whole analog part at a
fixed control of 0.6 V through eight switches of bank bit 3 at LO phases spread over the period, and its
post pairs every buffer edge with a tank cycle. The switches were 80 ns apart in the diagnosis form of the
bench and are 50 ns apart now, to keep CI within its time. It was first run on the old buffer at slow
with the first stage's nodes and the supplies saved (``signoff sim signoff/dill_tank.toml buffer_switch
--corner slow`` on the diagnosis form of the deck, 2026-12-25).

- The old buffer lost 4 to 8 edges in the 20 ns after every one of the eight switches, 44 in all, both
  when bit 3 turned off and when it turned on.
- The tank's common mode stayed within 0.6 mV of 0.568 V across every switch, and VDDD dipped 0.2 mV. The
  switch nodes' release through their pull-ups moved neither.
- The tank's swing stepped between 1.02 and 1.20 V peak to peak over about 3 ns. The AC-coupled first
  stage kept swinging (0.48 to 1.05 V), but its output mean moved by 28 mV. The DC-coupled replica stage
  amplified that shift, the second AC-coupled stage passed it on as a step of its own bias, and the output
  stopped for 2 to 3 ns about 3 ns after the switch.

The cause was therefore the amplitude step through the single-ended, AC-coupled chain. The buffer_drive
bench separates the causes with an ideal differential sine on the buffer alone, ideal supplies, and 1 ns
steps of the common mode (50 mV down and back) and of the amplitude (40 mV up and back, 40 mV down and back,
120 mV up and back). On the old buffer, with the bench's instance line changed to the old ports, it lost 65
edges at slow (14 and 16 at the common-mode steps, 3 to 12 at each amplitude step) and none at tt or fast
(``signoff sim signoff/dill_tank.toml buffer_drive --corner tt,slow,fast`` on a copy of the previous
commit, 2026-12-25).

The buffer is now a PMOS lvt differential pair on both tank sides with an NMOS mirror load, AC-coupled into
the resistive-feedback self-biased stage, which drives a two-unit replica stage and the CMOS drivers. The
pair rejects the common mode and, fully switched at 0.15 V per side, passes the same drive whatever the
tank's swing. Failures met on the way (scratch runs with an ideal sine drive and the divider as load):

- Tail off while enabled. The first draft's bias pull-up took its gate from an inverted EN and held the
  bias node at VDDD while enabled, so the pair drew 0.3 uA and the output never moved. The pull-up now
  takes EN itself.
- Pair threshold. With the pair's bulk on VDDD the lvt devices needed 0.81 V of gate drive at 40 uA, and
  the regular-threshold mirror stood at 0.92 V and pushed the pair into triode. The pair's bulk is on the
  tail in a well of its own and the mirror is lvt (0.73 V at tt).
- Output mean following the swing. Without a load resistor the pair's output swung 0.56 to 0.95 V peak to
  peak as the drive went from 0.12 to 0.32 V per side, clipping unevenly against the tail and ground, and
  its mean moved 29 mV. A 0.12 to 0.22 V amplitude step then lost 6 to 9 edges. A 5 kohm resistor from the
  output to the mirror node holds the swing near 0.33 V peak to peak about the mirror level.
- Chain too slow at slow. With a one-unit replica stage and the drain areas of the netlist, the replica's
  output reached only 1.19 V of 1.62 V at slow and the buffer's output 1.35 V at a duty cycle of 28%, and the
  buffer_drive bench lost 17 edges at slow. A second replica unit gives a duty cycle of 45% and full swing,
  and the bias loop's phase margin at slow went from 73 to 68 deg.

The new buffer loses no edge in the buffer_drive bench at tt, slow and fast (``signoff sim
signoff/dill_tank.toml buffer_drive --corner tt,slow,fast``, 2026-12-25). Larger steps in 1 ns do cost edges
at slow: 2 for 0.32 to 0.20 V per side, 3 for 0.15 to 0.35 V and 7 for 0.35 to 0.15 V (scratch runs of
the same buffer), against about 45 mV per side over 3 ns at the largest bank switch. Its input loads each tank side
with 6 to 8 fF in AC at the bias point, about 3 fF less than the old buffer's coupling MIM and stage, and the
lo_n side, whose device drives the single-ended output, carries about 0.5 fF more. That difference is now the
buffer's share of the tank's asymmetry. Start-up does not rest on it, since every bench that starts the
oscillator seeds it with the tank's noise current.

The bias loop is opened on the buffer itself: the stage output and the feedback resistor's far end are
ports of vco_buffer (loop_out and loop_in), tied together in vco_analog and opened in buffer_loop with the
injection sources between them (design review, D2). A shorter feedback resistor no longer costs phase
margin here. At slow the margin is 88, 81, 70, 73 and 87 deg with 4 kohm, 10 kohm, 40 kohm, 400 kohm and
4 Mohm (``signoff sim signoff/dill_tank.toml buffer_loop --corner slow`` on copies with the one-unit replica
stage), because a short resistor merges the input pole with the output one. The planted fault for the
stability row is therefore a slip in the stage's output load. On the schematic a 4 um wiring MIM instead of
1 um gave 53 deg at slow; since the buffer is drawn, the fault draws and netlists a 14 x 8 um MIM on the
stage output (Drawn blocks, below).

Buffer tail headroom
--------------------

The buffer's tail stands between VDDD and the pair's common source, which sits one pair Vsg above the
tank's common mode at VDDC. Its source-drain voltage is therefore least with VDDC high and VDDD low, at the
slow process. The design review found the earlier 1:6 mirror (one 1/0.5 um reference, one 6/0.5 um tail) at
about 0.45 V of overdrive, in triode at ss, 0 C, VDDC 0.66 V and VDDD 1.62 V (design review, D10).

The mirror now runs at about 0.15 V of overdrive. Two reference units and 24 tail units, all
pfet_01v8_lvt of 5/0.5 um, give a ratio of 1:12, and a 167 kohm reference resistor sets about 8 uA, so
the tail carries 96 uA at tt, 55 uA at slow and 151 uA at fast. The ratio went from 6 to 12 because the
current saved in the reference pays for the tail. The MIM that couples the pair into the self-biased stage
went from 3 x 3 to 4 x 4 um (about 35 fF), which raised the buffer's speed at slow (Frequency sweep,
below). The buffer's ports, the pair and the stages are unchanged.

The buffer_headroom bench holds both tank nodes at VDDC through the tank inductor, loads the buffer with the
divider, and prints the tail's source-drain voltage less its Vdsat at the operating point. Device parameters
are not read, because signoff renumbers the devices of a drawn block. The tail shares its gate, source and
length with the diode-connected reference, so the bench takes the reference's gm/Id from a 10 mV step of VDDD
(the reference current is the voltage across its resistor) and uses 2 Id/gm as Vdsat. That is the overdrive in
strong inversion. It reads 27 to 49 mV above the model's vdsat on the new mirror and 78 to 111 mV above it on
the earlier one, because the model counts velocity saturation, so the row is conservative. The own row
buffer_tail_headroom holds the figure at 100 mV or more at tt, slow and fast. The bench also prints the
buffer's static power and the input capacitance of each side at 2.4 GHz. Runs: ``signoff sim
signoff/crossings/dill_tank.toml buffer_headroom --corner tt,slow,fast`` and the four mixed points,
2026-12-25, on the earlier buffer (the bench on the previous commit's vco_buffer) and on the new one. The
model's vdsat and the tail current come from the same bench on a scratch copy that prints them.

.. list-table::
   :header-rows: 1

   * - Supply point
     - Vsd, earlier / new (mV)
     - 2 Id/gm, earlier / new (mV)
     - headroom, earlier / new (mV, row at least 100)
     - model vdsat, earlier / new (mV)
     - static power, earlier / new (uW)
     - input C, lo_p / lo_n, new (fF)
   * - tt
     - 561 / 550
     - 542 / 161
     - 19 / 389
     - 440 / 121
     - 593 / 588
     - 9.75 / 9.95
   * - slow
     - 347 / 348
     - 445 / 138
     - -98 / 211
     - 334 / 89
     - 221 / 210
     - 8.68 / 8.76
   * - fast
     - 758 / 723
     - 659 / 195
     - 99 / 528
     - 579 / 168
     - 1153 / 1173
     - 10.08 / 10.37
   * - ss, 0 C, 0.66 V, 1.62 V
     - 276 / 274
     - 445 / 138
     - -170 / 136
     - 335 / 89
     - 213 / 204
     - 8.40 / 8.48
   * - ss, 0 C, 0.57 V, 1.98 V
     - 636 / 644
     - 520 / 147
     - 116 / 497
     -
     - 692 / 665
     - 9.30 / 9.49
   * - ff, 70 C, 0.66 V, 1.62 V
     - 480 / 437
     - 590 / 181
     - -111 / 256
     - 512 / 153
     - 510 / 531
     - 10.17 / 10.35
   * - ff, 70 C, 0.57 V, 1.98 V
     - 832 / 794
     - 659 / 195
     - 173 / 599
     -
     - 1157 / 1182
     - 10.21 / 10.47

The static power is the buffer's own VDDD power at the operating point, where the self-biased stages sit at
their trip points. It is lower at tt and the slow points and 21 to 25 uW (about 2%) higher at the fast points,
where the low resistor corner raises the reference current more than before. Driven by 0.2 V per side at 2.4
GHz (mean over 30 to 60 ns of the buffer_sweep runs below), it is 10 to 93 uW lower at every point but ff, 70
C, 0.66 V, 1.62 V, where it is 9 uW (1.4%) higher. Most of that drop comes with the larger coupling MIM, which
drives the self-biased stage harder and so shortens its crowbar current: at ss, 0 C, 0.66 V, 1.62 V the same
bench gave 367 uW with the 3 x 3 um MIM and 315 uW with the 4 x 4 um one. The power row, at tt, sees the
buffer 6 uW lower static and 14 uW lower driven. The five other crossings of the specification's ranges hold
171 to 592 mV of headroom (same bench at the ``make crossings`` points, 2026-12-25).

Two costs come with the wider mirror:

- Input load. The drains of the 24 tail units (120 um of width) hold the pair's common source still, so
  each side sees more of the pair's gate capacitance: 8.4 to 10.5 fF per side against 5.9 to 8.1 fF
  before, still within the 15 fF of the plan. Each 10 fF per side moves the band about 14 MHz down, so the
  band moves about 4 MHz. lo_n carries 0.07 to 0.35 fF more than lo_p.
- Bias settling. The 26 units' gates charge from the 8 uA reference, and the larger coupling MIM sits on
  the self-biased stage's input, so the stage settles 19.7, 28.0 and 14.6 ns after EN at tt, slow and
  fast, against 11.9, 14.2 and 9.9 ns before. The phase margin rose to 83.9, 72.7 and 90.2 deg from 80.2,
  67.8 and 87.8 (``signoff sim signoff/dill_tank.toml buffer_loop --corner tt,slow,fast``, 2026-12-25).

Two earlier cuts were dropped. Four reference units (1:6, 95 kohm) met the headroom row with 154 mV at the
worst point, but the tail carried 48 uA at slow against 56 uA before, and the sweep below lost its first
edge at 2.846 GHz at slow, under the earlier buffer's 2.923 GHz. The 1:12 mirror with the 3 x 3 um MIM
lost its first edge at 2.925 GHz at slow but at 2.898 GHz at ss, 0 C, 0.66 V, 1.62 V, 9.6% above that
point's top. A 6 kohm pair load instead of the larger MIM reached 2.956 GHz there, at 3 uW more.

The other buffer benches are still met (2026-12-25): buffer_switch loses no edge at tt, slow, fast and ss, 0
C, 0.66 V, 1.62 V (``signoff sim signoff/dill_tank.toml buffer_switch --corner tt,slow,fast``, the last on
signoff/crossings), buffer_drive loses none at tt, slow and fast, and the two planted buffer faults, with
their patches regenerated against the new file, are still caught on copies of the project. The long feedback
resistor gives buffer_startup of 261 to 266 ns at tt, slow and fast, and the large stage wire gives
buffer_stability of 58.2 deg at slow, 1.8 deg inside the row's limit where it gave 53 deg before.

DIV8 against the tank
~~~~~~~~~~~~~~~~~~~~~

The div8_edges bench runs the whole macro at its highest frequency (code 0000, VCTRL 0.2 V, seeded tank noise,
real sources) and counts, between each pair of DIV8 rising edges, the tank's cycles against eight. The window
runs from 380 to 480 ns, five time constants of the varactor's bias node after start-up, and holds 32 to 34
DIV8 periods. It takes 2.2 CPU minutes at slow, and its own row div8_edges holds the count at zero at tt, slow
and fast. No run lost or added a cycle, and the tank frequency that the bench prints is the top of each supply
point (``signoff sim signoff/dill_tank.toml div8_edges --corner tt,slow,fast`` and the mixed points on
signoff/crossings, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Supply point
     - tank at code 0000, VCTRL 0.2 V (GHz)
     - cycles lost or added
   * - tt
     - 2.684
     - 0
   * - slow
     - 2.621
     - 0
   * - fast
     - 2.751
     - 0
   * - ss, 0 C, 0.66 V, 1.62 V
     - 2.644
     - 0
   * - ss, 0 C, 0.57 V, 1.98 V
     - 2.618
     - 0
   * - ff, 70 C, 0.66 V, 1.62 V
     - 2.750
     - 0
   * - ff, 70 C, 0.57 V, 1.98 V
     - 2.730
     - 0

Frequency sweep
~~~~~~~~~~~~~~~

``make buffer-sweep`` drives the buffer and divider alone with an ideal differential sine of 0.2 V peak per
side through 50 ohm, held at 2.4 GHz for 60 ns and then swept up at 2 MHz/ns to 4.0 GHz, and reports the
drive frequency at which the buffer, or DIV8 against the drive's cycles over 8, first loses an edge. The
amplitude leaves margin for a core with less tail current. Runs: ``signoff sim
signoff/crossings/dill_tank.toml buffer_sweep`` at each point, 2026-12-25, on the earlier and the new
buffer.

.. list-table::
   :header-rows: 1

   * - Supply point
     - tank top (GHz)
     - first lost edge, earlier buffer (GHz)
     - first lost edge, new buffer (GHz)
     - new, above the tank top
     - driven power, earlier / new (uW)
   * - tt
     - 2.684
     - none to 4.0
     - none to 4.0
     - over 49%
     - 687 / 673
   * - slow
     - 2.621
     - 2.923 (buffer 2.995)
     - 3.015 (buffer 3.088)
     - 15.0%
     - 386 / 322
   * - fast
     - 2.751
     - none to 4.0
     - none to 4.0
     - over 45%
     - 1144 / 1129
   * - ss, 0 C, 0.66 V, 1.62 V
     - 2.644
     - 2.883 (buffer 2.958)
     - 2.988 (buffer 3.060)
     - 13.0%
     - 379 / 315
   * - ss, 0 C, 0.57 V, 1.98 V
     - 2.618
     - none to 4.0
     - none to 4.0
     - over 53%
     - 804 / 712
   * - ff, 70 C, 0.66 V, 1.62 V
     - 2.750
     - none to 4.0
     - none to 4.0
     - over 45%
     - 594 / 603
   * - ff, 70 C, 0.57 V, 1.98 V
     - 2.730
     - none to 4.0
     - none to 4.0
     - over 47%
     - 1154 / 1144

At the slow points the divider is first to lose an edge. The buffer's output stops reaching ground above
about 2.95 GHz (its low level is 0.21 V at 3.0 GHz at slow and 0.38 V at ss, 0 C, 0.66 V, 1.62 V, same
runs), and the divider misses an edge before the buffer's output stops crossing VDDD/2 at 3.06 to 3.09 GHz.
The first lost edge is 15.0% above the tank's top at slow and 13.0% above it at ss, 0 C, 0.66 V, 1.62 V,
where the earlier buffer stood at 9.1%. The tank tops in the table are those of the new buffer (div8_edges
runs above). They are those of the 500 uA core. With the core at 0.38 mA the band is lower, and the
div8_edges bench gives tops of 2.591 GHz at slow (CI run of 2026-12-25) and 2.613 GHz at ss, 0 C, 0.66 V,
1.62 V (``make crossings`` on that run's commit), so the same first lost edges stand 16.4% and 14.4% above
them.

The review's failing case, 20 edges lost in 900 ns with a 2.7 GHz drive at ss, 0 C, 0.66 V, 1.62 V, was
not reproduced with this bench's drive held at 2.7 GHz for 930 ns: neither the earlier buffer nor the new one
(nor the cut with the 3 x 3 um MIM) lost an edge at 0.15 V or 0.26 V per side (scratch copies of buffer_sweep.sp with the sweep rate at zero, run through ``signoff
sim`` on signoff/crossings, 2026-12-25). The earlier buffer's tail was in triode there all the same, and the
headroom row now holds it out of triode at every supply point.

Calibration logic
-----------------

- Reset never seen under Verilator. Verilator starts every signal at 0, so with EN low at time zero the
  asynchronous reset saw no falling edge and CODE read 0000 until the first REF edge. The build passes
  ``--x-initial-edge``.
- Library named ``.so``. vlnggen names its output after a source ending in ``.v`` and ignores ``.sv``, so
  the build links the source under a ``.v`` name.
- Stalled divider not flagged. The DIV8-domain counter clears only at a window start that it sees itself,
  so a DIV8 that stopped between two windows left the previous step's count in place, and the later steps
  decided on it. In the fsm bench, with the divider stopped after step 1 at f(1000) 2.45 GHz, the search
  ended at 1111 with CAL_ERR low. The DIV8 side now flips a flag at each window start, which returns to the
  REF domain through two flops, and a read whose window start was not seen takes the count as zero. That
  drops the bit and sets CAL_ERR. The flag arrives two DIV8 edges after the window opens and is read eight
  REF cycles later, so the search still takes 45 cycles. A divider that stops late in the fourth window,
  with a count of 50 or more, still reads as a slow oscillator and is not flagged, just as an oscillator
  that stops after DONE is not. No case of the fsm bench covers that stop.
- ``$isunknown`` in Icarus 13 returned 1 for a concatenation of known bits, so the first reset test flagged
  every output. The benches test each output bit on its own.
- Count path at the slow corner. With the platform's adder map, the count's increment and saturation path
  missed the 2.7 ns DIV8 period at the slow corner by 0.35 ns on the first flow run, and by 0.67 ns at
  ss_n40C_1v60, whose cold 1.60 V library is slower than the hot one. Arithmetic operators that the flow
  may swap for timing (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL) and a 0.15 ns setup repair margin
  closed it (``python3 flow/run.py``).
- Driving cell with several corners. OpenSTA takes set_driving_cell from the first library read, so with
  both corners in one session the slow slack moved by 30 ps with the order of the libraries. Each corner is
  timed in a session of its own.
- Decision on the falling edge. So that no window opens on a bank switch, each step now reads its count
  and sets the next trial code on the REF falling edge after its window closes, and the next window opens
  on the following rising edge. The search keeps its 45 REF edges. The count freezes within three DIV8
  periods of the close (11.5 ns at 2.09 GHz), so REF must stay high for at least 14.0 ns, and the flow
  times the DIV8-to-REF paths in the 2.5 ns that are left. The first flow run of this schedule missed that
  at the slow Liberty corner by 0.59 ns, with the 7-bit compare against 75 between the count and the code.
  The DIV8 side now raises a flag on the edge that brings the count to 75, so only a gate or two follows it
  on the REF side. The dead-oscillator compare moved to the rising edge after the read, where only CAL_ERR
  uses it. The fsm bench gives the same codes and CAL_ERR as the first form of the schedule over all 623 of
  its calibrations, and the flow meets timing with 0.156 ns of setup slack at the slow corner (``make flow``). The logic's
  power estimate then rose 5.0% and was recorded again (``make flow-record``).
- REF gaps not flagged. A window lasts eight REF rising edges, so a REF pulse missing inside it stretched
  the window to nine periods and the trial read 9/8 of its count. A REF that stopped inside a window, low or
  high, left the window open, the count saturated at 127, DONE never rose and CAL_ERR stayed low (design
  review, D11). No bank code reaches 2.82 GHz at mid control, so a count of 88 (OVER_LIMIT) or more can only
  come from a stretched or open window. The DIV8 side now sets a flag on the edge that brings any count to
  88, and the flag holds until EN falls. It reaches CAL_ERR through an OR with the REF side's own result and
  no REF flop, because a stopped REF gives no edge to register it. Both inputs of the OR only rise while EN
  is high, so the pin cannot glitch. The flow bounds the flag's path to the pin to half a REF period (the
  flag is set at least 50 ns ahead of DONE).
- DONE with a REF fault. DONE keeps its meaning and rises on the 45th REF edge after EN, as the logic counts
  them, with CAL_ERR valid. We chose this over raising DONE from the DIV8 side, which would let CODE change
  after DONE whenever REF was still running.

  - REF stopped in a window: CAL_ERR rises on the 90th DIV8 edge after the window opened, 344 ns later
    with the oscillator at 2.09 GHz. DONE stays low and CODE holds for as long as REF stays stopped. If REF
    comes back, the search runs on and DONE rises on the 45th edge with CAL_ERR high.
  - One pulse missing in a window whose stretched count reaches 88: CAL_ERR rises in that window, and DONE
    comes one REF period late with CAL_ERR high.
  - One pulse missing where the stretched count stays under 88: this is outside the port's use, since REF
    must run without gaps from EN to DONE. DONE comes one period late. A trial between 2.13 and 2.40 GHz
    keeps its bit on the stretched count, so the search can end on a code that is too high, with CAL_ERR
    low. In the fsm bench, 2 of these 15 cases ended on a code that is no search result of the bank.
  - REF stopped outside a window (in the wait, or between a window's closing edge and the next one's
    opening edge), or with DIV8 stopped too: no count runs, so nothing is flagged and DONE does not rise.
    The host has to time the calibration out. No case of the fsm bench covers these stops.

- REF's least low time. The code is set on the REF falling edge and the next window opens on the following
  rising edge, so the low phase is all the time the bank has to switch and settle before it is counted. The
  logic alone needs 8.8 ns of it at the slow corner, which is 2.8 ns from the falling edge to the CODE pins
  plus the 6 ns that the flow keeps for the bank drivers. The bank's settling has only been simulated with
  REF at 50% duty cycle in the cal bench, that is with 15.6 ns of low phase, where the released switch nodes
  move the frequency by under 1 MHz averaged over the count (design review of the differential buffer and
  the falling-edge search). REF must therefore stay low for at least 15.6 ns. No shorter low phase has been
  run. The SDC now times every path from a falling to a rising REF edge at 15.6 ns, by a clock uncertainty
  of 1.65 ns on those paths alone.
- Runs with the REF fault fix, 2026-12-25. The fsm bench (``bash benches/logic/run.sh fsm``) gives 0
  failures in 21348 checks over 663 calibrations. Of these, 40 have a REF fault: a pulse missing at a random edge inside each
  step's window at six frequencies, and REF held low and held high in each step at two. The flow
  (``make flow-record``) gives 0 violations, 0.078 ns of setup slack at the slow corner and 0.205 ns at the
  fast corner, with 211 cells. The slow slack was 0.156 ns before. Its path is still the count's increment
  at the 2.7 ns DIV8 period. The flag is not on that path, but synthesis and placement came out differently
  with it. The logic's power estimate after DONE rose 5.2% to 0.458 mW and was recorded again. In scratch flow runs on
  copies, two other forms of the flag's compare (a count of 88 or more, and its top three bits alone) left
  0.037 and -0.025 ns on the same path, so the kept form is the one that matches the target flag.

Whole circuit
-------------

- Calibration transient stalled at a REF edge. The first cal run at tt stopped at 1101 ns with "timestep too
  small" on the REF source's branch, one REF edge after a code change. The 50 ohm source drove the logic's
  input gate with nothing else on the pin, a node with a time constant of a fraction of a picosecond. Trapezoidal
  and Gear integration failed at the same time point. The top level now carries an estimated 50 fF of pin and
  route on REF and on EN, and the run goes through (scratch runs on a copy of the sign-off deck, then
  ``signoff sim signoff/dill_tank.toml cal``).
- Control steps and the varactor bias. After a control step the varactor's bias node settles with about
  43 ns (36 kohm against the coupling MIM). The cal bench opens each frequency window 70 ns after its step, so
  the residual error shortens the measured reach by a few MHz. It can only make margin_mhz read low.
- EN low pulse. With ``en_pulse=1`` the cal bench pulls EN low from 281.25 to 301.25 ns, in the first
  search step's window, and every time after it counts from the last EN rise, 281.25 ns (nine REF periods)
  later than without the pulse, at the same latest REF phase. The cal bench's own post reads all its
  windows from that rise. The pulse sat in the second step (625 to 645 ns) until the CI run with the
  differential buffer, where that run took 23.7 minutes against the 20 allowed to one run (CI time,
  below). The first step is also the case of the design review's R4.
- Push bench not run by sign-off. The first whole sign-off run refused the push bench because its supply
  points were derived from vdd in a parameter written with spaces, which the tool's check for {vdd} does
  not read, so the pushing row was reported as an error and not as a figure. The parameter is now written
  without spaces and the row is measured at every corner.

Pushing
-------

The first cut's push bench stepped VDDC at 235 ns, while the varactor's tank-side node was still settling
from start-up (36 kohm against about 1.2 pF, 43 ns), and the step itself reached that node at once through
the coupling MIM. It reported 259, 339 and 159 MHz/V at tt, slow and fast. The bench now steps at 480 ns,
opened its windows at 350 and 700 ns (five time constants of the 43 ns estimate after start-up and after the
step), and refuses a window whose two halves differ by more than 10% of the shift. Its timing now follows the
measured settling (Supply paths, Push bench timing). On the first cut's schematic it gives
64.8 MHz/V at tt (``signoff sim signoff/dill_tank.toml push --corner tt`` on the first bench of this kind,
with its step at 600 ns).

With the core extracted and the 500 uA tail, pushing is 158, 150 and 133 MHz/V at tt, slow and fast (CI run
of 2026-12-25). That meets the specification's 200 MHz/V and misses the 100 MHz/V stretch row. The
schematic is no reference for this row any more: without the drawn bank's parasitics it runs at 2.70 GHz at
code 8, with the varactor a larger share of the tank, and reads 276 MHz/V at tt
(``signoff sim signoff/dill_tank.toml push --corner tt --schematic``). The swing went from 880 to about
1100 mV peak-to-peak at tt with the tail, and the pair is voltage-limited, so the swing still follows VDDC and the varactor's average capacitance follows the swing through its
asymmetric C-V curve. No run that holds the swing constant has been made, so this remains the likely path,
not a shown one.

The early figure, from the frequency 15 to 25 ns after the step, is 357, 352 and 331 MHz/V (same run). It
is what supply ripple above a few MHz does, before the varactor's bias node has followed the step.

With the differential buffer, pushing rose to 167, 158 and 141 MHz/V at tt, slow and fast, and the early
figure to 365, 357 and 336 MHz/V (CI run of 2026-12-25 with the differential buffer). The buffer's pair now
sits DC-coupled on the tank nodes, whose mean is VDDC, where the old buffer took them through fixed MIMs,
so its input capacitance follows the core rail. That is the likely cause, but no run has separated it. The
200 MHz/V limit is still met and the stretch row stays in signoff/pending with the new figures.

The push bench now takes a 10 ps step, which halves its run (CI time and sign-off runs, below). At 10 ps it
reads 165.8, 157.5 and 140.0 MHz/V at tt, slow and fast (``signoff sim signoff/dill_tank.toml push`` at each
corner, 2026-12-25) where the CI run after the machine's restart read 167.4, 157.5 and 140.9 at 5 ps, and
the early figure 363.3, 356.7 and 336.1 where 5 ps read 365.4, 357.2 and 336.5. The CI run with the push
bench at 10 ps gives the same 166, 158 and 140 MHz/V, settled, and 363, 357 and 336 MHz/V early.

The model's fit puts all of the settled pushing in its large-signal term: the oscillating tank lacks about
112 fF/V more capacitance per volt of core rail, which gives about 150 MHz/V at 2.39 GHz (Behavioural
model, below). Three attempts at the 100 MHz/V stretch goal were run on copies of the project, each with
``signoff sim signoff/dill_tank.toml push startup --corner tt,fast --samples 0``, core extracted,
2026-12-25:

.. list-table::
   :header-rows: 1

   * - Copy
     - pushing tt / fast (MHz/V)
     - t90 tt / fast (ns)
     - swing tt (mVpp)
     - gm x Rp tt / fast
   * - as built, 500 uA tail (CI run)
     - 158 / 133
     - 122.1 / 104.7
     - 1109
     - 2.76 / 2.45
   * - IBIAS 40 uA, 400 uA tail
     - 67 / 54
     - 145.7 / 125.9
     - 887
     - 2.21 / 1.96
   * - IBIAS 30 uA, 300 uA tail
     - refused at tt (window still drifting) / 33
     - 186.8 / 165.1
     - 579
     - 1.63 / 1.45
   * - pair coupling MIMs 16 x 16 um instead of 22 x 22 um
     - no steady oscillation in either window
     - did not reach 90% by 260 ns
     -
     -

With less tail current the swing is set by the current rather than by VDDC, and pushing falls below
100 MHz/V. The same current sets the pair's gm, which at 400 uA no longer reaches twice the loaded
conductance at fast (the pair's row, at least 3.28 mS, from the design review's R5, and gm x Rp of 1.96).
At 300 uA start-up comes within 15 ns of its limit at tt. A smaller coupling MIM, which would unload the
pair's nonlinear capacitance from the tank, costs the gate swing that start-up needs. The stretch goal is
therefore traded against the start-up margin, and the design keeps the 500 uA tail. An amplitude loop or
the core-rail regulator of a later version would remove this path.

With the tail at 0.38 mA (Core at 0.38 mA) the settled pushing fell to 135, 117 and 112 MHz/V at tt, slow
and fast, and the early figure stayed at 366, 365 and 327 MHz/V (CI run of 2026-12-25 with the core at
0.38 mA, core extracted); with the redrawn bank and the push bench's measured windows the CI run of
2026-12-26 reads 147, 127 and 124 MHz/V settled (Supply paths). The swing is
817 mV at tt, so the pair is no longer voltage-limited, but the larger pair now carries the path: at the
trough of its drain each device enters the triode region, where its gate-drain capacitance grows with
Cox W L, and VDDC sets how deep. The 400 uA copy above had the old, smaller pair. Three attempts at the
stretch goal on this core, each on a copy with ``signoff sim ... push --corner tt`` and the pair's own row
(2026-12-25):

.. list-table::
   :header-rows: 1

   * - Copy
     - pushing at tt (MHz/V)
     - pair row at fast (mS, at least 3.28)
   * - as built, core extracted (CI run)
     - 135
     - 3.32
   * - VG 55 mV lower (replica foot 1.3 kohm instead of 2.0), tail as a schematic
     - 92
     - 3.22
   * - one 30 um coupling MIM a gate instead of two, pair as a schematic
     - 201 (the schematic pair as built reads about 173)
     - 3.19
   * - ten fingers a side instead of twelve, pair as a schematic
     - 194
     - 3.27

Lowering VG keeps the drains out of triode and meets the stretch goal at tt, but the tail node falls to
about 136 mV, the mirror loses 3% of its current in its knee, and the pair's row fails at fast. A smaller
divider or a smaller pair lowers the gate swing or the triode capacitance less than it lowers the gm. The
stretch goal is therefore traded against the pair's start-up row, as it was at 500 uA, and stays in
signoff/pending. An amplitude loop, or a core rail that does not move with the board (the regulated mode),
removes the path.

Low end of the core rail
~~~~~~~~~~~~~~~~~~~~~~~~

The push bench steps VDDC by 30 mV at each sign-off corner's own rail, so at fast it read 0.63 to 0.66 V,
where the slope is least. Read as the slope over 0.57 to 0.58 V, the settled pushing missed the
specification's 200 MHz/V at ff, 70 C, low resistors and capacitors, VDDD 1.98 V: 209.6 MHz/V on the macro
extracted whole (``signoff run signoff/dill_tank_push_low.toml``, 2026-12-26), and 189.5 MHz/V with VDDD
at 1.62 V. The crossing run that had read 182 MHz/V there (Crossings, below) used the bench's 30 mV step on
the core extracted before the macro was drawn whole. That configuration now holds this point with a 10 mV
step as the row pushing_low_end.

The cause was separated with ``signoff sim`` runs of the push bench at that point (scratch copies of the
project, 2026-12-26):

- The buffer. An edited copy of the extracted netlist that fed the buffer's input pair the tank's swing at
  a fixed 0.575 V common mode, with 10 fF in its place on each tank node, read 208.9 MHz/V. The buffer's
  share is under 1 MHz/V.
- VG. A current drawn out of VG in the bench (3, 6 and 12 uA) lowered it by 8.6, 17.3 and 35.0 mV and read
  197.0, 185.3 and 163.8 MHz/V, about 1.35 MHz/V per mV. VG rose by 15.0 mV from VDDD 1.62 to 1.98 V, and
  at equal VG the two logic-rail levels read within about 1 MHz/V, so the logic rail acts through VG alone.
- The copies. The NMOS copy that feeds the PMOS diode had its drain at VDDD less the diode's Vsg, 0.27 V at
  ff, 70 C and 1.62 V and 0.18 V at ss, 0 C, in its knee. Its current rose by 6.4% across the logic range
  and the PMOS copies added under 1% (DC sweeps of the tail alone).

The pair's gm row sets the floor. At the same crossing with VDDD at 1.62 V it read 3.2865 mS at a VG of
730 mV and falls by about 0.002 mS per mV of VG (``signoff sim signoff/crossings/vco_pair.toml pair`` on a
copy whose pair bench carried the same sink), so VG may neither rise with VDDD nor fall at 1.62 V. VG and VB
at tt are held as well, because the bank span rows at tt have 0.2 and 1.4 MHz of slack.

- First fix, a self-cascode. A long lvt device (eight 10 x 4 um fingers) on the copy's own gate line above
  the two copy units held their drain near 40 mV, and the stack passed about 24 uA. It met the row
  (193.1 MHz/V, CI run of 2026-12-26 on 6846ad9), but start-up slowed by about 29 ns in that run (t90 166.5,
  177.6 and 155.8 ns at tt, slow and fast, 183.5 ns worst sample) and reached 196.1 ns at ss, 70 C, VDDC
  0.66 V, VDDD 1.98 V (``signoff sim signoff/crossings/dill_tank.toml startup``). The startup bench's
  waveforms at tt showed why: the long device formed its channel at EN before the copy below it conducted,
  drew charge out of PBIAS, which rose to 2.25 V, and the stack's 24 uA then pulled PBIAS down, so that it
  reached half its swing 29 ns later than before and VG followed.
- The fix. A 40 x 1 um lvt cascode gated from VG holds the copy units' drain near 0.2 V, so they stay
  saturated at about 47 uA while the cascode takes up the logic rail's swing. With its gate on VG the loop is
  regenerative and has an operating point with no current at all, which the pair bench's operating point
  found at fast until a 2 x 1 um plain copy was added beside the cascode: it keeps about 2.5 uA in the PMOS
  diode whatever VG. A weak pfet (0.42 x 8 um) precharges VG to 0.4 to 0.5 V while EN is low, so the loop
  comes up at the enable edge. The PMOS mirror is two diode units, three VG units and one VB unit, 8 um each
  so that the cascode keeps its headroom at ss, 0 C and 1.62 V. The foot is one 1.41 um leg of 7.55 um and
  the VB resistor 19.8 um. VG now follows VDDD by 10 to 15 mV/V instead of 41 to 60, and VB by 4 to 7 mV/V
  instead of 19 to 30.

The tail and the macro are redrawn with DRC zero and LVS matched. Figures on the schematic tail into
0.15 V (``signoff sim signoff/vco_tail.toml tail --schematic``, likewise the crossings configuration):

.. list-table::
   :header-rows: 1

   * - Point
     - VG before / after (mV)
     - VB before / after (mV)
   * - ff, 70 C, 0.57 V, VDDD 1.62 V
     - 732.6 / 731.4
     - 102.7 / 104.5
   * - ff, 70 C, 0.57 V, VDDD 1.98 V
     - 747.9 / 735.0
     - 109.9 / 105.9
   * - tt
     - 808.0 / 802.5
     - 118.8 / 118.9
   * - slow
     - 856.7 / 862.4
     - 123.8 / 130.1

Settled pushing over 0.57 to 0.58 V on the macro extracted whole, code 1000, mid control, before the fix
(scratch copies) and after it (``signoff run signoff/dill_tank_push_low.toml`` at the crossing, scratch
``signoff sim`` of the same deck at the other points), 2026-12-26 and 27. Resistors and capacitors are low
with ff, high with ss and typical with tt:

.. list-table::
   :header-rows: 1

   * - Point
     - VDDD 1.62 V, before / after (MHz/V)
     - VDDD 1.98 V, before / after (MHz/V)
   * - ff, 70 C
     - 189.5 / 186.6
     - 209.6 / 191.0
   * - ff, 0 C
     - not run / 173.1
     - 197.8 / 175.8
   * - tt, 70 C
     - not run / 176.2
     - 197.1 / 183.1
   * - tt, 27 C
     - not run / 169.4
     - 190.3 / 174.8
   * - tt, 0 C
     - not run / 164.8
     - not run / 171.6
   * - ss, 70 C
     - not run / 151.6
     - 167.6 / 166.5
   * - ss, 0 C
     - not run / 147.6
     - not run / 150.7

At ff, 70 C and VDDD 1.98 V the slope falls to 150.6 MHz/V over 0.605 to 0.615 V and 101.1 MHz/V over
0.65 to 0.66 V (the same deck), so the low end of the core rail bounds it. At code 1000 the largest settled
pushing over the operating conditions was therefore 191.0 MHz/V, at ff, 70 C, the low end of the core rail
and the high end of the logic rail. At the codes that calibration selects where the tank is slow it was
larger (Codes that calibration selects, below). The figures of this section are from before VG was tied to
VDDC.

The other rows that this work touches, from the CI run of 2026-12-27 on 02bc9b4 against the CI run of
2026-12-26 on 7c84aff:

- start-up, 122.4, 132.5 and 117.1 ns at tt, slow and fast against 137.6, 150.2 and 118.7 (worst mismatch
  sample 142.0 against 154.7), faster because VG starts from its precharge; 129.9 ns at ss, 70 C, 0.66 V,
  1.98 V (``signoff sim signoff/crossings/dill_tank.toml startup``, no mismatch samples);
- the pair's row, 3.284 mS at ff, 70 C, 0.57 V, 1.62 V (3.2865 before) and 3.69, 3.93 and 3.30 mS at tt,
  slow and fast;
- the push bench's own figures, 140.4, 135.8 and 110.8 MHz/V settled at tt, slow and fast against 148, 128
  and 125, and 268.0, 281.9 and 223.9 MHz/V early against 271, 279 and 227. The slow figure rose by 6%,
  because VG at slow no longer sags at VDDD 1.62 V, where the old copy sat deepest in its knee;
- pushing by VDDD, 0.95, 1.94 and 0.45 MHz/V settled against 3.5, 2.2 and 4.4;
- calibration, codes 0111, 0100 and 1001 with 38.3, 33.4 and 19.9 MHz of margin against 0110, 0101 and 1001
  with 40.3, 33.1 and 20.8. At tt code 0111 held 74.9 tank cycles in its last window and counted 75, so
  the search kept it, with 2.40 GHz 10.5 MHz above its mid-control frequency;
- buffer_switch_edges, 0 at every corner against 2 at slow (The analog macro drawn whole, below).

Other ways were tried on the tail alone first and dropped: longer plain copies change their ratio to the
L = 1 um reference and still sit in the knee, lvt PMOS diodes lift the copy's drain but leave VG moving
18 mV, and a cascode biased from a resistor-fed nfet_01v8 diode moves its own bias by 60 mV or more across
the logic range.

Codes that calibration selects
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The push bench and pushing_low_end held code 1000 at every point. Where the tank is slow, calibration
selects lower codes, whose tank holds less bank capacitance against the pair's and the varactors', which
move with VDDC, and there the settled pushing over VDDC 0.57 to 0.58 V missed the specification's
200 MHz/V. Runs of the push_settled bench (below) on the macro extracted whole, before the fix
(``signoff sim signoff/dill_tank_push_low.toml push_settled`` on the circuit of 62f6ba2 with this bench,
2026-12-27):

.. list-table::
   :header-rows: 1

   * - Point, VDDC 0.57 V
     - Code
     - f at mid control (GHz)
     - Settled pushing (MHz/V)
   * - slow corner (ss, 0 C, VDDD 1.62 V)
     - 0100
     - 2.4257
     - 222.3
   * - ss, 70 C, VDDD 1.98 V
     - 0011
     - 2.4224
     - 256.6
   * - tt, 27 C, VDDD 1.80 V
     - 0110
     - 2.4105
     - 204.1
   * - ff, 70 C, VDDD 1.98 V
     - 1000
     - 2.4066
     - 192.4

A step inside one run also takes in a slow drift after EN at some codes. At ss, 70 C, code 0011 the
frequency at a fixed VDDC fell by 1.5 MHz between the windows at 335 and 535 ns, where a 10 mV step moves
it by 2.6 MHz. The push_settled bench therefore runs two copies of the macro in one deck, each with its own
grid, inputs, loads and tank noise (up to 200 ns), at a fixed VDDC 10 mV apart, and reads both over 535 to
635 ns. Its post
refuses a copy whose window halves differ by more than 10% of the shift. The rows of
signoff/dill_tank_push_low.toml hold the lowest code that the search can select at each point, which is the
highest code that runs at or above 2.40 GHz at mid control and so always counts 75 or more. The search can
also end one code higher, where that code runs above 2.368 GHz and its count of 74 can read 75 with the
DIV8 phase, but a higher code holds more capacitance and pushes less. At the slow corner and at tt, 70 C
both codes have a row. pushing_low_end moved onto the same bench.

The cause was separated on scratch copies of the extracted netlist at ss, 70 C, VDDD 1.98 V, code 0011,
with a behavioural current proportional to VDDC less 0.57 V into VG or VB, so that only the 0.58 V copy
carried it. Into VG, (VDDC - 0.57 V)/2.4 kohm turned 256.6 MHz/V into -38.2 MHz/V and /1.2 kohm into
-354.4 MHz/V. Into VB, /5 kohm gave 707.3 MHz/V. VG's level against VDDC is therefore the path: the pair's
drains sit at VDDC and its gates at VG, so VDDC sets how deep each device enters triode at its drain's
trough, and with it the pair's capacitance (Pushing, above). VB would have to fall as VDDC rises to help.

The fix ties VG to VDDC through a resistor and adds PMOS copy units that carry its current, so that VG at
tt stays where it was, because the bank span rows at tt have 1.3 and 1.4 MHz of slack. Three sizes were
run on scratch copies with an ideal resistor and one PMOS of the given width on the copy's gate:

.. list-table::
   :header-rows: 1

   * - Copy
     - ss, 70 C, VDDD 1.98 V, code 0011
     - slow corner, code 0100
     - tt, 27 C, code 0110
     - ff, 70 C, code 1000
   * - as built
     - 256.6
     - 222.3
     - 204.1
     - 192.4
   * - 5 kohm, 15 um
     - 155.6
     - 131.3
     - not run
     - not run
   * - 4 kohm, 19 um
     - 146.4
     - 125.0
     - 137.5
     - 153.8
   * - 3.5 kohm, 22 um
     - 141.3
     - not run
     - not run
     - not run

Below 5 kohm the gain is small, while the tail node at the slow corner falls with VG (151 and 145 mV at
5 and 3.5 kohm against 183 mV, operating points of the same copies). The tail block now
has a VDDC port. Two res_high_po legs of 1.41 x 7.85 um, about 4.2 kohm in all, run from VG to VDDC, split
so that they fit under the macro's VDDC decoupling, and two more 8 um VG units join the copies, which grow
to ten units. The first layout drew one 17 um leg, whose top reached under the VDDC decoupling above the
tail. Its metal3 drop touched the decoupling's metal3 bottom plate, so LVS found VG shorted to VSS and
Magic flagged capm to via2 spacing (``signoff run signoff/vco_analog.toml --only drc,lvs``, 2026-12-27).
Two legs of half the length, joined at the top, keep the tail under its old height. VG follows VDDC by
0.44 to 0.47. Operating points of the macro extracted whole with EN high
and the tank at rest (ngspice on scratch copies of the extracted netlist, before and after):

.. list-table::
   :header-rows: 1

   * - Point
     - VG before / after (mV)
     - tail node before / after (mV)
   * - tt
     - 799.6 / 799.4
     - 174 / 174
   * - slow corner
     - 859.8 / 828.3
     - 183 / 157
   * - ss, 70 C, 0.57 V, VDDD 1.98 V
     - 842.9 / 825.7
     - 203 / 188
   * - tt, 70 C, 0.57 V, VDDD 1.98 V
     - 787.6 / 783.0
     - 184 / 180
   * - ff, 70 C, 0.57 V, VDDD 1.62 V
     - 729.1 / 736.6
     - 161 / 167
   * - fast corner
     - 732.3 / 780.0
     - 166 / 206

The pair bench's tail figure now takes the resistor's current out of the core rail's. Its operating
points (``signoff sim signoff/vco_pair.toml pair`` and the crossings configuration, 2026-12-27) give
378, 385 and 394 uA at slow, tt and fast, and 363 to 399.9 uA over the crossings, the largest at ff,
70 C, 0.66 V with resistors and capacitors high, where the tail node stands at 251 mV (394.7 uA before).
The pair's gm row reads 3.88, 3.69 and 3.37 mS at slow, tt and fast and 3.2974 mS at ff, 70 C, 0.57 V,
1.62 V (3.2839 before), because VG rises at ff. The two new units draw 46 to 51 uA more from VDDD at tt,
slow and fast, and the resistor returns 25 to 61 uA to VDDC (the same operating points).

Settled pushing on the macro extracted whole with the fix, the rows of signoff/dill_tank_push_low.toml
(CI run of 2026-12-27 on 18deba8, where the point's VDDC is given, the step is 10 mV up from it; the
bench's tank noise stops at 200 ns, CI time and sign-off runs; the CI run on 2dc3022, with the noise
throughout, read within 1.8 MHz/V of each figure):

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - f at mid control (GHz)
     - Settled pushing (MHz/V)
   * - slow corner, 0.57 V
     - 0100 / 0101
     - 2.4293 / 2.3971
     - 137.2 / 128.6
   * - ss, 70 C, 0.57 V, VDDD 1.62 V
     - 0011
     - 2.4241
     - 163.2
   * - ss, 70 C, 0.57 V, VDDD 1.98 V
     - 0011
     - 2.4249
     - 163.8
   * - tt corner, 0.595 V
     - 0110
     - 2.4151
     - 126.0
   * - tt, 70 C, 0.57 V, VDDD 1.98 V
     - 0101 / 0110
     - 2.4177 / 2.3913
     - 155.2 / 146.9
   * - ff, 70 C, 0.57 V, VDDD 1.98 V
     - 1000
     - 2.4051
     - 141.2

At the fast corner the lowest code that the search can select is 1000, which the push bench holds: 111.1
MHz/V settled from 0.63 to 0.66 V in the same run (107.0 on two copies at 0.65 and 0.66 V in the CI run on
2dc3022, whose configuration still had a row there).

The largest is 163.8 MHz/V, at ss, 70 C, VDDC 0.57 V, VDDD 1.98 V and code 0011, the slowest tank.

The other rows that this work touches, from the same CI run (the CI run on 2dc3022 printed the same
figures) against the CI run on 02bc9b4:

- start-up, 64.0, 88.9 and 44.5 ns at tt, slow and fast against 122.4, 132.5 and 117.1 (61.4 to 93.6 ns
  over the mismatch samples against up to 142.0). With EN low, VG now rests near VDDC through the resistor
  instead of at the precharge's 0.4 to 0.5 V, so the pair has its gain sooner after the edge. The price is
  9 to 23 uA from VDDC with EN low, through the resistor and the replica (operating points at tt, at ss,
  0 C, 0.66 V and at ff, 70 C, 0.66 V, on scratch copies of the extracted netlist), where none flowed;
- swing, 824, 773 and 870 mV against 827, 774 and 874;
- calibration, codes 0111, 0101 and 1001 with 38.2, 32.8 and 19.4 MHz of margin against 0111, 0100 and 1001
  with 38.3, 33.4 and 19.9, and no wrong decision. At slow code 0101 ran at 2.3972 GHz at mid control, held
  74.9 tank cycles in its last window and counted 75;
- power at tt, 2.15 mW against 2.09, the two new VG units on VDDD less the resistor's current on VDDC;
- the push bench at code 1000 and 30 mV, 107.0, 89.2 and 111.1 MHz/V settled at tt, slow and fast against 140.4,
  135.8 and 110.8, and 265.3, 272.0 and 219.1 MHz/V early against 268.0, 281.9 and 223.9;
- pushing by VDDD, 0.87, 1.22 and 0.25 MHz/V settled against 0.95, 1.94 and 0.45;
- buffer_switch_edges, 0 at every corner, and div8_edges, 0 with the top at 2.692, 2.654 and 2.730 GHz at
  tt, slow and fast against 2.693, 2.647 and 2.739;
- the pair's row, as above, and the block rows of the tail (383.4, 380.6 and 385.4 uA into 0.15 V, unchanged,
  5602 um2 against 5219) and of vco_analog (its start-up, as above).

The CI run on 2dc3022 failed in one configuration only: the EN pulse's cal run at tt passed its 90-minute time-out
after 44 CPU minutes, beside the settled pushing's nine two-copy runs, which took about 30 CPU minutes
each. The settled pushing's configuration now runs after the others (Makefile, test), and the EN pulse rows
read 38.1 MHz of margin, DONE 1406.3 ns after the last EN rise and no wrong decision in the CI run on
18deba8 (38.3, 1406.3 and 0 on 02bc9b4). The model bench reads model_agreement 2.73 MHz, the span 2.6013 and 2.1986 GHz
and the model_control rows 5.56 and 1.68 MHz (2.72, 2.6013, 2.1986, 6.18 and 1.41 before), and the whole
macro's configuration ended in SIGNOFF OPEN, open only on listed items.

Start-up seed
-------------

In the first cut the EN edge kicked the tank differentially to about 85 uV at 20 ns, while the pair had no
gain yet, the kick decayed to a few pV by 60 ns, and the oscillation grew from that level near 85 ns. Copies
of the first cut's startup bench at tt (``signoff sim ... startup --corner tt --samples 0``, schematic) show
what started it:

.. list-table::
   :header-rows: 1

   * - Copy of the first cut
     - kick at 20 ns
     - t90 (ns)
   * - as built
     - 85 uV
     - 103.53
   * - tolerances tightened (reltol 1e-5, abstol 1e-15, vntol 1e-9)
     - 86 uV
     - 103.54
   * - named asymmetry removed (buffer chain mirrored on lo_n)
     - 2 pV
     - 111.72
   * - tank noise current added
     - 0.6 mV of noise
     - 80.15
   * - tank noise, tolerances tightened
     - not read
     - 80.15
   * - tank noise, asymmetry removed
     - not read
     - 80.49

The noise in these copies was the first cut's .noise density (8.3 pA/rtHz) in 10 ps samples. So the growth
started from picovolts whatever the kick, from a level that no real tank has, since its own
noise is five orders above it. Every bench that starts the oscillator now carries a seeded trrandom current
across the tank with the density that .noise gives at the balanced operating point (9.1 pA/rtHz
differential at tt, pn bench), held for 100 ps. On the current circuit at tt, t90 is 122.1 ns at a 10 ps
step, 122.1 ns at 5 ps, 121.9 ns with a 50 ps hold and 122.1 ns at 5 ps with the tightened tolerances
(copies of the startup bench, ``--samples 0``). The seed is the signoff run's own, so each mismatch sample
also draws its own noise.

Tank bench
----------

``signoff sim signoff/dill_tank.toml tank --corner tt,slow,fast`` (``make tank``, outside the rows), in a clean
clone of the commit of the CI run of 2026-12-26 with the redrawn bank, the pair, varactors, bank and tail
extracted. C and f come from an AC sweep with the pair biased, whose negative conductance moves only the
real part. Rp and Q come from the same sweep with the pair's tail off. Each side carries the 20 fF LO load,
and the buffer itself loads both sides, with the divider and the DIV8 load behind it (design review, D12).
C and Rp are per side, at VCTRL 0.6 V unless given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - C at code 0 / 15 (fF)
     - 767 / 1069
     - 780 / 1145
     - 753 / 999
   * - f at code 0 / 15 (GHz)
     - 2.559 / 2.164
     - 2.538 / 2.089
     - 2.583 / 2.239
   * - largest step (fF / MHz)
     - 22.8 / 33.7
     - 27.4 / 39.6
     - 18.7 / 28.5
   * - Rp at codes 0 / 8 / 15 (ohm)
     - 795 / 648 / 567
     - 782 / 612 / 525
     - 817 / 688 / 613
   * - loaded Q at codes 0 / 8 / 15
     - 9.6 / 8.6 / 8.1
     - 9.5 / 8.4 / 7.8
     - 9.7 / 8.9 / 8.4
   * - f at code 8, VCTRL 0.2 / 0.6 / 1.0 (GHz)
     - 2.416 / 2.322 / 2.231
     - 2.335 / 2.264 / 2.161
     - 2.497 / 2.379 / 2.307
   * - varactor swing (fF)
     - 147
     - 152
     - 137
   * - share of the swing below / above 0.6 V
     - 0.48 / 0.52
     - 0.38 / 0.62
     - 0.59 / 0.41

The bank straddles 2.40 GHz at all three corners, with code 0 at least 138 MHz above it and code 15 at least
161 MHz below. The largest step lies at the top of the band (codes 0 to 1 at tt and slow, 1 to 2 at fast),
39.6 MHz at slow, where the cap-high MIM enlarges every unit (Bank span). The steps between the codes that
lie within 70 MHz of 2.40 GHz are at most 29, 34 and 26 MHz at tt, slow and fast (from the per-code
capacitances of the same runs), under the 35 MHz that the search allows. The varactor's share of its swing on each side of mid control stays above 30% at the three corners,
though VB does not track process. The table of the tank before the bank was redrawn (CI run of 2026-12-25
with the core at 0.38 mA) gave code 0 at 2.490, 2.468 and 2.514 GHz and code 15 at 2.170, 2.101 and
2.238 GHz.

The tank bench is out of date since the macro was drawn whole. It joins vco_core, vco_bank and
vco_bank_driver as separate cells, and the whole macro's configuration now extracts only vco_analog, the
buffer and the divider, so these cells run as schematics: without the drawn bank's extra capacitance, the
tank bus or the trimmed varactor MIMs. ``make tank`` on 4c5c6b6 (2026-12-26) found no resonance between 1.7
and 3.1 GHz at some of its points at every corner (code 0 with the pair on at tt and fast, and points of the
loss sweep), so signoff kept no figure; where it did resonate, code 1 read 543 fF per side at tt, where the
table above had 767 fF at code 0, the schematic's lighter tank. The table above is from before the macro
was drawn. The macro's AC figures are now model_fit's, fitted to vco_analog extracted
whole (Behavioural model; the datasheet). Moving the bench onto vco_analog needs VG, VB, the tail and the
pair's enable, which the macro does not bring out, and is not done in this issue.

Drawn blocks
------------

Each block of the core is drawn by one short Magic script in layout/ with the kit's device generators
(``make layout``), and signed off on its own by ``signoff run signoff/BLOCK.toml``: DRC zero in both decks,
LVS matched, and one row on its extracted netlist at tt, slow and fast. The whole macro's configuration
simulates vco_analog, drawn whole from these blocks and extracted as one (The analog macro drawn
whole, below); only the tank inductor stays a lumped model.

.. list-table::
   :header-rows: 1

   * - Block
     - Matching
     - Area (um2)
     - Row
   * - vco_pair
     - one diffusion of 7 x 0.2 um fingers, dummy, ABBAABBAABBA in two-finger units sharing drain strips,
       dummy; drain bands at the two ends of the fingers, the tail band between them; two stacked coupling
       MIMs a side, shields and bias resistors mirrored about the centre
     - 5505
     - effective gm at least 3.28 mS
   * - vco_varactor
     - one six-finger device a side, mirrored, shorted dummies at both ends; MIMs and resistors mirrored
     - 2344
     - smaller share of the swing either side of 0.6 V, at least 0.30
   * - vco_bank
     - identical unit cells in a 6 x 6 array with every other column mirrored, bits 3 and 2 about a common
       centroid and bits 1 and 0 with the spare in the middle rows, a ring of shorted dummy units, lo_p and
       lo_n on straps of equal length over the active rows; no fixed MIM (Bank span, below)
     - 19622
     - Q of the switched capacitance at 2.4 GHz, at least 40
   * - vco_tail
     - one diffusion, dummy, two copy units, eight tail units, two reference units, nine tail units, dummy;
       the PMOS copies interdigitated about their diode with dummies, the replica (two 7 x 0.2 um fingers)
       beside the mirror; the copy's cascode, the start copy and the VG precharge above the decoupling MIMs
     - 5219
     - tail current 350 to 400 uA into 0.15 V
   * - vco_buffer
     - the pair as one diffusion in its own well on the tail, dummy, AABBAABB in two-finger units (A on
       lo_p), dummy, a mirror image of itself about x = 0 with A and B exchanged, and so is its gate wiring;
       the tail as two mirrored 15-finger halves either side of the pair, each with twelve tail units, one
       reference unit and two dummies; the mirror load as two equal single fingers side by side; the stage
       chain as one row of standard-cell-like cells
     - 3970
     - buffer edges lost or added through common-mode and amplitude steps, 0
   * - vco_bank_driver
     - none needed; two abutted rows of kit inverters, the upper one flipped about the shared VDDD rail, tap
       cells at both ends of each row, a ptap ring around the block
     - 514
     - slowest gate-line edge (10-90 %) at most 1.0 ns
   * - vco_div8
     - no matched devices; the three tspc_div2 stages are one procedure, placed in a row from the clock pin,
       each a column of pfet over nfet per gate with the clocked devices first; the output buffer after the
       third stage
     - 258
     - highest input frequency divided by exactly 8, at least 3.0 GHz, slow only (not met, below)

The areas and rows are from the CI run of 2026-12-25 with the core at 0.38 mA: the extracted pair gave 3.70,
3.92 and 3.32 mS at tt, slow and fast, the extracted tail 383, 381 and 385 uA, and the bank's switch Q 62.3,
46.7 and 68.3. At the five crossings the pair gave 3.29, 3.38, 3.94, 3.81 and 3.41 mS (Crossings, below),
the first within 0.3% of the 3.28 mS row.
The buffer's area is from ``signoff run signoff/vco_buffer.toml`` on 2026-12-26.
The pictures are doc/layout_BLOCK.png, made by ``make plots``.

The buffer's own bench (benches/vco_buffer.sp) drives the drawn buffer alone with a 2.4 GHz sine on each
side, 0.2 V peak about VDDC, through about 0.5 kohm of kit resistor per side. Its load is a copy of the four
clock gates of the divider's first stage, so that the row is judged on the drawn buffer alone while the
divider has no layout (with the divider's schematic as load, signoff holds the row to the schematic until
the divider is drawn). The drive steps as in buffer_drive, 50 ns apart: common mode down 50 mV and
back, amplitude up 40 mV and back, down 40 mV and back, up 120 mV and back. The post of buffer_switch pairs
every output edge with a drive cycle, and the row buffer_edges allows none lost or added.

The first drawing lost 1, 988 and 0 edges at tt, slow and fast (``signoff run signoff/vco_buffer.toml``,
2026-12-26). Its stages and drivers were generator
devices with a guard ring each, wired over a shared channel, and they carried 7 to 11 fF of wiring on every
stage node. Scratch runs of the same bench at slow on the divider's schematic, without steps and counted
over 45 to 100 ns (132 drive cycles), scaled that wiring in the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Wiring scaled by
     - 1
     - 0.65
     - 0.5
     - 0.4
     - 0.3
     - 0
   * - Output edges of 132 at slow
     - 1
     - 2
     - 126
     - 129
     - 132
     - 132

A third replica unit, a 3 um driver pfet or a third unit in the self-biased stage each passed at most one
edge of 132 in that run, and doubling every device of the stages and drivers passed 106.

The stage chain is now drawn like standard cells. Each cell has its nfet below and its pfet above, both
without guard rings, with one poly bar joining every gate of the cell between them. The row has one n-well,
an ntap rail above and a ptap rail below, and the block's guard ring stays around it. Each cell's output
joins its drain strips on a short metal2 bar in the gap between the devices, which runs on to the next
cell's gate, and the footer nodes run on metal3 over the nfets. The self-biased stage, its footers and hold
pfet, the replica, its footers and hold pfet, the driver and the output stage stand in that order at the
left, next to the feedback resistor and the coupling MIM. The pair, its mirror and the tail keep their
drawing. The sizing changed with the layout (spice/vco_buffer.spice gives the reason beside each device):

- three units instead of two in the self-biased stage and in the replica, with the footers alike
- the coupling MIM at 5 x 5 um instead of 4 x 4 um
- the pair's load resistor at 8 kohm instead of 5 kohm
- the driver at a 3 um pfet and a 2 um nfet instead of 2 and 1 um

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring, first drawing (fF)
     - Wiring, cell row (fF)
   * - pair_out
     - 11.4
     - 12.2
   * - stage_in
     - 7.3
     - 8.6
   * - loop_out, loop_in
     - 11.5, 2.5
     - 6.8, 2.4
   * - y (replica output)
     - 6.9
     - 4.0
   * - v, out
     - 6.5, 7.7
     - 2.7, 7.0

The figures are from ``signoff extract signoff/vco_buffer.toml vco_buffer`` (2026-12-26). loop_out
includes its wire to the pin, and out its 60 um wire to the pin at x = 46.2 um. pair_out and stage_in grew
with the larger MIM and the three-unit stage. With the 400 kohm feedback resistor of the schematic,
this drawing lost 0, 56 and 0 edges at tt, slow and fast (``signoff run signoff/vco_buffer.toml``,
2026-12-26). DRC and LVS passed, and the outline and the pins were unchanged.

The steady drive no longer cost an edge at slow. Held at 0.16 V peak, the lowest point of the steps,
the extracted buffer passes every cycle from 75 to 100 ns (scratch run at slow). The 56 edges are lost in
the 2 to 4 ns after each step, 2 to 11 per step. A step moves the tail node by about 40 mV, and the mirror
returns pair_out's mean only after about a nanosecond. The few millivolts that pass through the MIM onto
stage_in come out of the two DC-coupled stages as a 100 to 150 mV shift of y, and v stops short of the
output stage's trip until it has passed. Scratch runs of the bench at slow on the extracted netlist of the
final drawing, with its wiring or devices changed as listed, show where the margin is:

.. list-table::
   :header-rows: 1

   * - Change to the extracted netlist
     - Edges lost at slow
   * - none
     - 56
   * - no wiring on pair_out, mirror and tail
     - 14
   * - no wiring on pair_out
     - 33
   * - no wiring on mirror
     - 43
   * - no wiring anywhere
     - 0
   * - tail current 19% higher (reference resistor 140 kohm)
     - 50
   * - driver nfet 3 um
     - 57
   * - load resistor 15 kohm, 5 kohm
     - 64, 61
   * - no wiring on loop_out and loop_in
     - 22
   * - no wiring on pair_out, mirror, loop_out and loop_in
     - 3
   * - pair_out and mirror wiring scaled by 0.4, loop_out and loop_in by 0.35, 3 fF more on stage_in
     - 22
   * - feedback resistor 120 kohm
     - 10
   * - feedback resistor 40 kohm
     - 1
   * - feedback resistor 20 kohm, 10 kohm
     - 0, 0

The last six rows were run for this fix (``signoff sim`` of the same bench at slow on edited copies of the
extracted netlist, 2026-12-26, with the schematic's resistor edited alike). The row with scaled wiring
stands for the front row redrawn with the mirror, the load resistor, the MIM and the stage chain under
the pair and a series resistor before the loop_out pin, which would still lose about 22 edges. The routing alone therefore does not hold
the row. The feedback resistor does. The self-biased stage recentres stage_in through the feedback
resistor divided by its own gain, so with 400 kohm and about 70 fF on stage_in the shift that a step
leaves there decays over about 1.5 ns, the window in which the edges were lost. With 20 kohm it decays
within about 0.1 ns. The resistor's load on stage_in at 2.4 GHz, about 7 kohm after the stage's Miller
gain against about 1 kohm of stage_in's own capacitance, leaves the swing there nearly unchanged.

The feedback resistor is now 20 kohm, drawn as a four-leg snake of 6 um legs (20.23 kohm extracted) at
the left above the cell row. Its stage_in end stands where the 16-leg snake's did, so stage_in keeps its
wiring, and its loop_in end reaches the pin on a metal2 run 8 um long, which brings loop_in from 2.4 to
2.9 fF. Nothing else in the drawing changed. The extracted buffer loses no edge at tt, slow and fast, with
DRC zero in both decks and LVS matched (``signoff run signoff/vco_buffer.toml``, SIGNOFF PASS,
2026-12-26), and the row is out of signoff/pending. The outline (100 x 39.7 um, origin at the middle of
the bottom edge) and the pins are unchanged, and the whole macro still matches (``signoff extract
signoff/vco_analog.toml vco_analog``, 2026-12-26).

The buffer draws 0.87 mW from VDDD at tt with the 2.4 GHz drive and its load (mean over 60 to 100 ns of
the same bench without steps, scratch run on the extracted netlist, 2026-12-26), against the
architecture's 0.9 mW, and 0.82 mW static at its operating point (buffer_headroom, below). The 400 kohm
drawing drew 0.89 mW and the first drawing 0.75 mW driven in the same run.

The other figures of the drawn buffer come from the whole macro's benches on the buffer alone
(``signoff sim`` of buffer_loop and buffer_headroom at tt, slow and fast on a scratch configuration with the
buffer's layout and the schematics of the divider and the tank inductor, 2026-12-26, with the 20 kohm
feedback resistor). The loop's crossover moved from about 50 to 510 MHz at slow, and the phase margin
stayed over 80 deg.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bias loop phase margin (deg, row at least 60)
     - 84.0
     - 82.3
     - 87.7
   * - bias settling after EN (ns, row at most 150)
     - 11.2
     - 19.6
     - 5.2
   * - input capacitance at 2.4 GHz, lo_p / lo_n (fF)
     - 14.23 / 14.09
     - 13.18 / 12.96
     - 14.59 / 14.52
   * - tail headroom (mV, row at least 100)
     - 395
     - 219
     - 530

Of the input capacitance, 3.5 fF on lo_p and 3.4 fF on lo_n is wiring, 1.0 fF of it between the two.

The bank drivers' area and row are from ``signoff run signoff/vco_bank_driver.toml`` (2026-12-26). The driver
bench steps every code bit at once, each through a kit inv_1 fed with 100 ps edges, into the bank's own
schematic (switch gates, pull-down gates and pull-ups) with lo_p and lo_n held at VDDC by the tank
inductors. Each line also carries a MIM of its total wiring capacitance in the extracted bank (48.5, 32.8,
13.3 and 10.2 fF on on3 to on0, and 48.4, 52.3, 56.3 and 41.5 fF on off3 to off0). The bench prints the rise
and fall of all eight lines, so bits 1 and 0 are held as well as bits 3 and 2, and the row takes the slowest.
The slowest is 0.396, 0.578 and 0.639 ns at tt, slow and fast (the on3 rise, the off2 rise and the on3 rise).
The on3 rise, which turns on the eight bit-3 switches, takes 0.396, 0.547 and 0.639 ns. It is slowest at
fast, because the line stalls near 1.7 V for about 0.3 ns while the switches turn on. The 1.0 ns limit keeps
the gate edge a small part of the 7 to 11 ns that the start synchroniser leaves before a count window opens
(architecture, Calibration).

The extracted driver adds the following wiring to its own lines (``signoff extract
signoff/vco_bank_driver.toml vco_bank_driver``, 2026-12-26). The code inputs carry 2.5 to 3.9 fF of wiring.

.. list-table::
   :header-rows: 1

   * - Line
     - bit 3
     - bit 2
     - bit 1
     - bit 0
   * - on, total C (fF)
     - 5.2
     - 3.8
     - 3.3
     - 3.0
   * - off, total C (fF)
     - 5.7
     - 5.5
     - 4.7
     - 3.7

The cell's origin is its lower-left corner, and the cell is 16.68 x 30.8 um. Every output leaves on a metal3
track at the right edge at the height of its bank pin plus 71 um, so with the driver's origin 71 um below
the bank's and its right edge left of the bank, each line meets its bank pin on one straight metal3 wire
(on0 and on1 on their pads, the others on their metal2 tracks). The code inputs leave at the left edge on
metal3, and VDDD and VSS run across the full width on 2 um metal3 straps over the rows' rails.

The planted faults of the two loop rows patch the layout script and the schematic alike, so that LVS
still matches. tests/cases/faults/buffer_stage_mim_slip.patch hangs a 14 x 8 um MIM from the stage output
to VSS, and the phase margin at slow falls to 53.9 deg with the 20 kohm feedback resistor (51.4 deg with
400 kohm). An 8 x 8 um slip gave 59.1 deg with 400 kohm, too close to the row.
tests/cases/faults/buffer_coupling_mim_large.patch draws the coupling MIM 30 x 9.5 um. With 400 kohm the
bias settled in 246, 273 and 203 ns at tt, slow and fast, but with 20 kohm it settles in 38.5 ns at slow,
so buffer_startup no longer catches this slip. A coupling MIM large enough to reach 150 ns does not fit
in the cell, and a new planted fault for that row is still open. Both patches were regenerated against the
20 kohm drawing, apply to a clean copy, and were run on patched copies with the scratch configuration
above (``signoff sim`` of buffer_loop at slow, 2026-12-26).

The fixed MIM is removed by ``FIXED_SIDE = 0`` in spice/make_bank.py and ``fixed_side 0`` in
layout/vco_bank.tcl, which draw and netlist none. The tank bench gives the band without it (Tank bench,
above).

The tank nodes of the extracted pair carry the following wiring capacitance per side (``signoff extract
signoff/vco_pair.toml vco_pair``, 2026-12-25). The metal2 shields account for about 42 fF of each drain's
capacitance to vss. A scratch copy without them had 5.5 fF there but 39 fF from each gate to vss, the
load that the shields were drawn to remove (below). Narrowing the drain bands to 1.0 um at the ends
of the fingers and the tail band to 1.6 um took 1.8 fF off each drain to the tail and 0.7 fF off lo_p to
lo_n.

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - 8.4 um fingers
     - 7 um fingers
   * - lo_p / lo_n to vss
     - 47.3 / 47.4
     - 47.1 / 47.1
   * - lo_p / lo_n to tail
     - 21.3 / 21.3
     - 16.0 / 16.1
   * - lo_p to lo_n
     - 2.7
     - 1.4
   * - gate_p / gate_n to vss
     - 13.8 / 13.6
     - 13.9 / 13.6

Failures met while drawing:

- Magic's ``move by`` with a negative distance moved nothing and left the instances piled up. The scripts
  move by direction or place each device at the box.
- The kit has no res_high_po generator for a 1 um width, only 0.35, 0.69, 1.41, 2.85 and 5.73 um. The tail's
  two 1 um resistors are now 1.41 um wide at the length for the same resistance.
- The MIM generator keeps its Metal4 strip on the bottom plate even with ``bconnect 0``. The pair and bank
  flip their MIMs so that the strip faces away from the straps to the top plates.
- The generator puts the gate pads of a two-finger device at the top and bottom alternately, which the pair
  and the replica answer with a gate bus on each side.
- Via stacks near a MIM bottom plate broke capm.11 and capm.2b in the tail, and unit MIMs at the old pitch
  broke them in the bank when the units grew to 3.6 um. The tail's MIMs moved up 1.5 um, and the bank's pitch
  is now derived from the unit side.
- The bank's pull-down and switch guard rings overlapped with contacts on different pitches (licon.2). The
  rings stand apart and are joined by a local-interconnect bridge, which also gives the pull-down sources
  their metal path to vss that LVS asked for.
- The pair's gates picked up about 13 fF each from the MIM bottom plates to the substrate, enough to miss the
  row at fast. A Metal2 sheet under each bottom plate, tied to the drain that drives that MIM, turns that
  capacitance into coupling.
- Two ``signoff sim`` runs of one bench at once share a run folder and the second stops. Each run gets its
  own ``--out``.
- The pair's two MIMs a side first stood 1 um apart and broke capm.2b (1.2 um between bottom plates), capm.11
  (1.34 um from a MIM to the other plate's metal3) and met3.3c at the gate tab. They now stand 1.4 um apart.
- The 2:17 mirror of single fingers has an odd number of tail units, and fingers share drain strips in
  pairs. The ninth tail unit on the right takes the last drain strip alone, and the right dummy is shorted to
  the tail rather than to VSS, so that it still drops out of LVS as a shorted device.
- The bank drivers' first schematic (inv_2 on bits 3 and 2, inv_1 elsewhere) gave an on3 rise of 3.79 ns at
  slow into the eight bit-3 switches, because the cells' 1 um hvt PMOS are weak at ss, 0 C and 1.62 V. The
  off lines were slow too, up to 3.86 ns on off1, because the bank's off tracks run side by side over its
  full height and carry 41 to 56 fF each. The on drivers are now inv_8, inv_6, inv_4 and inv_2 for bits 3
  to 0, and the off drivers inv_4 on bits 3, 2 and 0 and inv_6 on bit 1 (``signoff sim
  signoff/vco_bank_driver.toml driver --schematic``, 2026-12-26).
- Bit 3 first had an inv_12, with an on3 rise of 0.36 ns at slow. The buffer_switch bench then lost one
  edge after each of two bit-3 switches at slow, where the first schematic's drivers lost none (``signoff sim
  signoff/dill_tank.toml buffer_switch --corner slow``, 2026-12-26, the macro on the drivers' schematic). The
  likely cause is the faster step of the tank's swing. With inv_8 (0.52 ns) or inv_6 (0.76 ns) on bit 3 the
  bench lost no edge at slow, and with inv_8 none at tt and fast either (the same command at each corner).
  Each run samples only eight switch phases, and the phases differ between runs, so these runs do not bound
  the edge rate. Bit 3 keeps the inv_8, which holds the row with margin and is slower than the inv_12.
- At fast, on3 dips just under 90 % right after its rise, while the bit-3 switches turn on, and a fall
  measure searched from time zero took that dip for the fall edge (9.9 ns). Every measure now starts 1 ns
  after the code step that it times.
- The ptap ring's implant reaches 0.125 um past its diffusion, which first put the cell's bounding box
  0.275 um short of the outline at the top and bottom. The ring now stands 0.125 um in from the outline.
- A two-leg snake of res_high_po extracted at 0.815 um for two 2.5 um legs, because the generator's leg
  length holds the contact heads. The buffer's load resistor has two 4.52 um legs for 5.01 um.
- The buffer's first floorplan ran every net on a shared channel at 0.9 um pitch, with the feedback
  resistor as a 32-leg snake beside the stages. The stage nodes carried 11 to 20 fF, and the extracted
  buffer's output stopped at slow. The resistor then stood at the left across both rows, the coupling MIM
  sits over the self-biased stage and is reached from above, and the stage nodes take the rows next to the
  devices with quiet rows below them. That brought them to 7 to 11 fF (above).
- The feedback resistor drawn as two 200 um snakes in series, to bring both live ends beside the stage,
  took the bias loop's phase margin at slow from 73 to 46 deg. The kit's model puts half of each body's
  capacitance at its ends, so the midpoint carried a quarter of the whole body's. It is one snake again.
  The body is distributed in silicon, so the one-device figure is the more favourable of the two.
- A track 0.5 um over the guard ring's metal1 shorted VDDD to VSS through the via pads of its drops, and
  the lowest track now stands 1.5 um up. The loop_in riser first overlapped the VSS strap and now steps
  clear of it on metal2.
- The first cell row with a doubled driver and output stage left y's mean about 0.57 V, well under the
  driver's trip at slow, because the replica's lvt pfet could not pull y up within a cycle. out stayed low.
  A third replica unit centred y, and a 2 um driver nfet pulls v down from y's weak highs.
- The 5 x 5 um coupling MIM reached the via that brings pair_out onto its top plate (capm.2b, capm.11,
  met3.3d). That via now stands 2.4 um above the MIM's top edge, whatever the MIM's height.
- In the first cell row the hold pfets' vias came within 0.125 um of their gate pads (met1.2), single gate
  pads stayed under the minimum Metal1 area (met1.6), and the output pfet's pads came within 0.19 um of
  the ntap rail (licon.14). The narrow hold pfets take their vias at mid-height, every pad row is at least
  0.37 um long, and the ntap rail moved up 0.2 um.
- A 10 kohm load resistor does not fit the front row. Two legs of 5.99 um, as tall as the reference
  resistor's, give 8 kohm, and four legs would run into the tail.
- An extra MIM slip beside the coupling MIM first stood 1.14 um from its bottom plate's Metal4 strip, which
  the generator draws on the right of the plate (capm.11). It moved 1.2 um right.
- The 20 kohm feedback resistor drawn first as the 16-leg snake with 1.26 um legs broke licon.1c and
  licon.1c + li.5 in Magic's rules at both ends, because legs that short leave the end contacts under the
  2 um that the rules ask of a poly resistor's contact. Four legs of 6 um pass. The snake's extracted length
  is not a fixed amount under the drawn one (16 legs of 2.6 um gave 39.39 um, four of 5.55 um 18.43 um),
  so the schematic carries 20.25 um, within 1% of the extracted 20.23 um.
- The first divider drawing brought every terminal down on its own metal1 column to a channel of nine
  metal2 tracks, supplies included. The first stage's q_bar then carried 7.5 fF of wiring, x 4.7 fF and y
  5.8 fF, and the extracted divider failed at every step from 2.6 GHz at slow. A second drawing, with a
  pfet over an nfet in each column and their gate pads joined in metal1, brought q_bar to 3.9 fF and
  divided up to 2.2 GHz (a scratch copy of the bench swept from 1.0 GHz). With q_bar's extracted
  capacitors taken out of that netlist it divided at 2.6 GHz, so the first stage's dynamic nodes set the
  speed. The gates are now joined in poly, the drains step out beside the gate contact, series nodes are
  metal1 bars, sources run straight to the rails, y is joined in metal1 alone and the channel has three
  tracks. q_bar, x and y carry 2.7, 2.2 and 1.6 fF, and these steps gave 2.5, 2.6 and 2.65 GHz at slow.
- A metal1 gate link narrower than the generator's gate pad left notches under met1.2 in both decks. The
  gates are now joined in poly, and each contact's metal1 is as wide as the pad.
- The last via stacks on the ntap strip stood past the end of its metal2 (met2.2), and the via that takes
  div8 up to metal3 stood 0.07 um from the div8_bar track. The stacks stop 2.9 um short of the cell's edge,
  and div8 leaves on the io row while div8_bar runs on the x row.
- Without tspc_div2 in the configuration, LVS stops with "the schematic of vco_div8 has no .subckt
  tspc_div2". signoff/vco_div8.toml lists it as a cell with ``layout = ""``, so signoff takes its
  subcircuit from spice/tspc_div2.spice and notes it as not laid out.

The pull-ups of the bank extract as res_high_po_0p35 bars of about 119 kohm against the schematic's 97 kohm
(the generic res_high_po model). LVS does not compare resistor bodies, so this stands as a difference between
the views; the simulated figures use the extracted value.

The divider's own bench (benches/vco_div8.sp) clocks vco_div8 alone through a copy of the buffer's output
driver (pfet_01v8 3/0.15 um and nfet_01v8 1.5/0.15 um, as XP6 and XN6 in vco_buffer), whose gate a
full-swing sine drives through 1 kohm, and loads DIV8 with an inv_1. It steps the input from 2.0 to 4.4 GHz
in 50 MHz steps, one transient a step. measure/div8_sweep.py counts the input cycles in every DIV8 period
over 256 cycles after 64 settling cycles and gives the last step below the first that is not exactly 8 in
every period. A sweep that already fails at its first step, or never fails, is an error rather than a
figure. The row divide_max asks for at least 3.0 GHz at slow, where the architecture sizes tspc_div2 to
toggle to 3.0 GHz.

The row is not met. The extracted divider divides up to 2.65 GHz at slow and fails from 2.70 GHz
(``signoff run signoff/vco_div8.toml``, 2026-12-26, which passes DRC in both decks, LVS and extraction).
At tt and fast it divides up to 4.3 and 6.1 GHz (``signoff sim`` on a scratch copy of the bench with
100 MHz steps up to 7.9 GHz, 2026-12-26). The schematic, with its wire estimates, divided up to 4.0 GHz
at slow in the same bench (``--schematic``, 2026-12-26). The tank's top at slow is 2.59 to 2.62 GHz
(DIV8 against the tank, above), so the drawn divider stands less than 3% above it with this ideal drive.
The loss is in the first stage's q_bar and y nodes. q_bar charges through XP4 only while y is low in
the clock's high half, and the strips, poly and wiring of the drawn stage add about 2.7 fF to it. A
scratch copy with XP4 of tspc_div2 at 2 um (ad, as, pd and ps to match), drawn by the same script with that
width and extracted, passes DRC and LVS and divides up to 3.2 GHz at slow (``signoff sim`` on a scratch
configuration, 2026-12-26). This drawing keeps tspc_div2 as it is, so that resizing is still open.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Rectangle in vco_div8 (um)
   * - clk
     - metal3
     - (-0.125, 5.0) to (0.75, 5.6), left edge
   * - div8
     - metal3
     - (27.3, 3.65) to (28.425, 4.25), right edge
   * - vddd
     - metal3 strap
     - (-0.125, 5.9) to (28.425, 8.1)
   * - vss
     - metal3 strap
     - (-0.125, -0.125) to (28.425, 2.1)

The origin is the outer lower-left corner of the guard ring, and the bounding box runs from (-0.125,
-0.125) to (28.425, 8.925) because of the ring's implant, 28.55 x 9.05 um. The clock input carries 2.4 fF
of extracted wiring besides the gates of the first stage's XP2, XP3, XN3 and XN4 (``signoff extract
signoff/vco_div8.toml vco_div8``, 2026-12-26).

The analog macro drawn whole
----------------------------

vco_analog is one layout, drawn by layout/vco_analog.tcl from the blocks' own GDS files and signed off in
signoff/vco_analog.toml (DRC zero in both decks, LVS matched, the LEF abstract, and the start-up row on its
extracted netlist). The whole macro's configuration simulates this one extracted netlist. Only the tank
inductor stays a lumped model, between the lo pins and the centre tap on VDDC in every bench, so signoff's
label for the whole-macro rows still reads "Schematic of tank_inductor".

Floorplan, from the top edge down the macro's axis:

- the pins of the off-core inductor (lo_p and lo_n at x = -11 and +11 um, the centre tap on VDDC at x = 0),
  with the LO ports beside them on the same metal5 lines;
- the pair, mirrored so that its lo_p plates are on the left, with the tail block to its left;
- the varactors, whose VCTRL leaves to the right and VB comes from the tail block on the left;
- the bank drivers, above the bank's gate lines at its top edge, each output dropping straight onto its line;
- the bank, turned a quarter so that its gate lines face the drivers and its pull-ups lie at both ends;
- the buffer, below the bank and clear of it by a ptap strip, and the divider beside the buffer's output;
- on the right the site kept for the regulator (70 x 65 um) and the VDDC decoupling, on the left above the
  tail more VDDC decoupling, and beside the bank on both sides the VDDD decoupling.

Tank bus. Two metal5 lines 2 um wide, mirrored about the axis, run from the inductor pins over the pair's and
the varactor's coupling MIMs (their own net, so that part adds almost nothing) 45 um into the bank, where
each lands on the first strap of its own net after crossing one of the other net. A second pair of lines
takes the buffer's inputs from the bank's far straps, each again over one strap of the other net. No via4
may stand on a MIM's contacts, so each line reaches the pair and the varactor through a metal4 tab below a
coupling MIM's top plate.

The extracted macro puts the following capacitance on each tank node beyond the blocks' own extractions
(``signoff extract`` of vco_analog and of the pair, varactor, bank and buffer alone, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Blocks alone (fF)
     - Wiring (fF)
     - Of it to the other tank node (fF)
     - Per side, the differential part counted twice (fF)
   * - lo_p
     - 516.7
     - 490.2
     - 26.4
     - 1.7
     - 28.2
   * - lo_n
     - 515.7
     - 489.6
     - 26.2
     - 1.7
     - 27.9

The bus therefore misses the plan's 25 fF per side by about 3 fF; the two sides match within 0.3 fF. Most of
it is the lines' edges over the bank and the gaps between blocks. The 2 um width is chosen for the tank's Q:
at about 29 mohm a square the line from the inductor pins to the bank's first strap is about 2.8 ohm, which
in series with the bank's 300 fF at 2.2 GHz loses as much as 22 kohm across each side, against the tank's
610 ohm, and a wider line would add capacitance at its edges for little gain. The netlist carries
capacitance only (signoff's default), so the bus resistance is this estimate and not simulated.

Supplies. VSS runs on metal4 and VDDD on metal5: trunks down both edges, straps along the bottom and across
the bank drivers, and short drops to each block's own straps. VDDC runs from the centre tap on a metal4
strap that crosses under both bus lines alike. The decoupling is MIM arrays with every bottom plate on one
metal3 sheet to VSS: about 21 pF on VDDC, which the regulated mode keeps as its output capacitor beside the
centre tap, and 36 pF on VDDD beside the bank. A ptap ring round the whole macro and a ptap strip between the
bank and the buffer tie the substrate to VSS; each 1.8 V block also has its own ring.

Chip grid in the benches. Every whole-macro bench feeds VDDC, VDDD and VSS through benches/grid.inc, 0.5 ohm
and 1 nH a rail, for the chip's grid, its pin and bond wire. The ground that the divider and the bank drivers
share with the core then moves in the run. With the on-chip decoupling, the 1 nH rings at about 1.1 GHz on
VDDC and 0.85 GHz on VDDD, damped in 4 ns by the 0.5 ohm, well below the tank and its harmonics and well
inside the start-up. A run without the inductance (scratch copies of a 150 ns start-up at tt, 2026-12-26)
took the same CPU time, and so did the first 400 ns of the cal bench at tt with the calibration logic
running: 255 s with the grid's 1 nH and 260 s with 1 fH in its place (scratch copies of the cal bench's deck
and extracted netlist, one thread each, 2026-12-26). The cal bench on the extracted macro costs about twice
its CPU time on the extracted core (about 20 against 9 CPU minutes a run), and the grid is not the cause.
Which of the rest (the drawn buffer, divider and drivers, the decoupling, the wiring's capacitance) costs
the time was not separated.

Band. The wire estimates (a 2 x 2 um MIM on each tank node) are gone from vco_core, and the drawn bus,
pins and the drawn buffer together added about 23 fF per side of fixed capacitance, which moved code 0000
down by 39 MHz in AC (model_fit at tt: 2.520 against 2.559 GHz) and left the bank short of its span. The
varactors' coupling MIMs are trimmed from 22 to 16.7 um, which takes about 25 fF off each side at mid
control and about a third of the varactor's swing. The span depends on the bank's switched capacitance
(301.5 fF per side in the fit) and on where the band sits, and with the inductor fixed at 5 nH the two
rows leave a window of only a few fF for the fixed part: code 0000 needs at most about 769 fF and code 1111
at least about 766 fF with the oscillating offsets of the runs below (43 and 35 MHz over AC).

.. list-table::
   :header-rows: 1

   * - Codes 0000 / 1111 at mid control
     - tt
     - slow
     - fast
   * - oscillating (GHz)
     - 2.6002 / 2.1986
     - 2.5706 / 2.1207
     - 2.6334 / 2.2761
   * - AC, model_fit (GHz)
     - 2.5573 / 2.1632
     -
     -

tt is from the model bench (``signoff sim signoff/dill_tank.toml model --corner tt``, 2026-12-26), which also
gives the span rows, and slow and fast from ``signoff sim signoff/dill_tank.toml span --corner slow,fast``
(the runs of ``make span``, 2026-12-26); the AC figures are model_fit at tt. The rows are met at tt with
0.2 MHz at the top and 1.4 MHz at the bottom, the same thin slack as before the macro was drawn (2.8 and
0.9 MHz). The CI run on 7c84aff, with the buffer's 20 kohm feedback resistor, read the same at tt (2.6002
and 2.1986 GHz); make span was not run again on it.

Settling. Runs of code 0000 to 760 and 800 ns on the extracted macro (scratch copies of the span bench's
runs, 2026-12-26) settle with 70, 91 and 54 ns at tt, slow and fast, against 72, 99 and 56 ns before, so the
varactor's smaller coupling MIM did not shorten them and the slow node is elsewhere. The model bench's
windows now use the new figures.

Failures met while drawing the macro:

- A via4 placed on a MIM's top plate, over its via3 contacts, is refused by Magic's rules ("can't overlap
  those layers"). The bus reaches the pair and the varactor through metal4 tabs below their MIMs' plates.
- A via4 area under 1.18 um a side gives no cut at all in the GDS, and Magic's DRC says nothing. The bus
  first reached no block, which only the extracted netlist showed. Every via4 area is now at least 1.2 um.
- The first supply grid had VSS and VDDD trunks both on metal4, so every horizontal VDDD strap shorted to
  the VSS trunk it crossed. VDDD now runs on metal5, and a VDDC riser on metal5 that crossed the VDDD strap
  to the regulator's site moved to metal4.
- A MIM array of one row from the kit's generator, with bconnect 0, came out with its top plates on the
  bottom plates' net. The VDDC array above the tail now has two rows of 15 um units.
- The first bus, 4 um wide and running over the whole bank to the buffer, carried about 47 fF per side of
  wiring (the differential part counted twice). The 2 um lines, the bank crossed only where a line must land
  and the LO ports beside the inductor pins brought it to 28 fF.
- A variable of the varactor's tab (plate) overwrote the bank's plate offset in the same script, and the
  bus landed between the bank's straps. The bank's sizes are now read from layout/bank_sizes.tcl, which the
  bank's script reads too, so a planted or real change of the unit size moves the landing with it.
- With the new settling the model bench's last window ended exactly at the run's end, and the run's last
  time point fell a rounding short of it, so the bench stopped. The runs now end 1 ns after their last
  window.
- The drawn buffer lost edges at slow (988 in its own bench), and with it every count of the calibration at
  slow read 0 (``signoff sim signoff/dill_tank.toml cal --corner slow``, 2026-12-26, CAL_ERR high). The stage chain is
  now drawn as a row of standard-cell-like cells and resized (Drawn blocks, above). A steady drive then
  passed at slow, but the buffer's own bench still lost 56 edges at slow after its drive's steps with the
  400 kohm feedback resistor. With the 20 kohm resistor it loses none at any corner (Drawn blocks, above),
  and the row is out of signoff/pending.
- The drawn divider divided only up to 2.65 GHz at slow against its 3.0 GHz row, because the drawn first
  stage adds 2.7 fF to q_bar, which charges through XP4 alone. XP4 of tspc_div2 is now 2 um, and the drawn
  divider divides up to 3.2 GHz at slow (``signoff run signoff/vco_div8.toml``, 2026-12-26).
- In the first CI run with the buffer's 20 kohm feedback resistor on the macro (7c84aff, 2026-12-26) the
  buffer_switch bench lost 2 DIV8 edges at slow, one each at the first and fifth of its eight bit-3
  switches (LO phases 0.30 and 0.34 of a period, lag from the tank to DIV8 417 ps), and none at tt and fast.
  The buffer's own bench, with steps of an ideal drive, loses none at any corner, and the cal bench makes no
  wrong decision at slow, so the search itself is not hurt in that run. The cause is not separated: the
  feedback resistor's change from 400 to 20 kohm, which loads stage_in more, and the drawn wiring between the tank and the buffer are both candidates, and the bench was not run on
  the macro with the 400 kohm buffer. In the CI run of 2026-12-26 on 6846ad9 (bias copy self-cascoded) it
  lost 1 edge at slow, and in the CI run of 2026-12-27 on 02bc9b4 (bias copy cascoded from VG, Pushing, Low
  end of the core rail) none at any corner, so the row is met and out of signoff/pending. Those changes
  moved VG and VB at slow by a few mV, and no run has separated which part of them the buffer's edges
  follow, so the row's margin at slow is not known.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings of the specification's ranges that
the three sign-off corners leave out, and the whole macro's benches, the cal bench and buffer_switch included,
at the four supply points where one rail is high and the other low (``signoff sim`` on signoff/crossings, in
a clean clone of the commit of the CI run of 2026-12-25 with the core at 0.38 mA, core extracted, no mismatch
samples). Slow and cold is the slow corner itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 70 C, 0.57 V, 1.62 V
     - ss, 70 C, 0.66 V, 1.98 V
     - ff, 0 C, 0.66 V, 1.98 V
     - ss, res and cap low
     - ff, res and cap high
   * - t90 (ns)
     - 125.6
     - 160.0
     - 112.5
     - 120.0
     - 151.8
   * - swing (mV peak-to-peak)
     - 818
     - 745
     - 905
     - 851
     - 762
   * - tail Vds (mV) / gm times Rp
     - 163 / 2.18
     - 215 / 2.01
     - 163 / 2.66
     - 143 / 2.52
     - 221 / 2.05
   * - pushing, settled / early (MHz/V)
     - 163 / 338
     - 95 / 333
     - 100 / 368
     - 127 / 366
     - 114 / 343
   * - buffer phase margin (deg) / bias settling (ns)
     - 87.5 / 13.7
     - 82.9 / 25.1
     - 89.2 / 15.2
     - 67.9 / 17.9
     - 92.2 / 25.2
   * - buffer tail headroom (mV)
     - 326
     - 458
     - 508
     - 171
     - 592
   * - DIV8 cycles lost at code 0, VCTRL 0.2 V / tank (GHz)
     - 0 / 2.660
     - 0 / 2.583
     - 0 / 2.718
     - 0 / 2.669
     - 0 / 2.612
   * - f at code 0 / 15 in AC (GHz)
     - 2.506 / 2.234
     - 2.448 / 2.087
     - 2.539 / 2.256
     - 2.518 / 2.249
     - 2.465 / 2.091
   * - largest step (MHz)
     - 22.9
     - 30.7
     - 23.9
     - 22.5
     - 32.0
   * - pair effective gm (mS, row at least 3.28)
     - 3.29
     - 3.38
     - 3.94
     - 3.81
     - 3.41
   * - varactor share, smaller side (row at least 0.30)
     - 0.39
     - 0.47
     - 0.50
     - 0.47
     - 0.48
   * - bank switch Q (row at least 40)
     - 59.2
     - 45.5
     - 116
     - 63.0
     - 50.2
   * - tail current (uA, row 350 to 400)
     - 385
     - 383
     - 383
     - 381
     - 385

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 0.66 V, 1.62 V
     - ss, 0 C, 0.57 V, 1.98 V
     - ff, 70 C, 0.66 V, 1.62 V
     - ff, 70 C, 0.57 V, 1.98 V
   * - t90 (ns)
     - 149.4
     - 141.3
     - 124.8
     - 120.5
   * - swing (mV peak-to-peak)
     - 780
     - 773
     - 850
     - 818
   * - pushing, settled / early (MHz/V)
     - refused (high window drifting); 74 / 360 with later windows
     - 140 / 357
     - 97 / 322
     - 182 / 346
   * - buffer phase margin (deg) / bias settling (ns)
     - 72.8 / 28.2
     - 81.7 / 26.6
     - 87.5 / 13.7
     - 90.2 / 14.6
   * - buffer tail headroom (mV)
     - 136
     - 497
     - 256
     - 599
   * - DIV8 cycles lost at code 0, VCTRL 0.2 V / tank (GHz)
     - 0 / 2.613
     - 0 / 2.588
     - 0 / 2.682
     - 0 / 2.659
   * - f at code 0 / 15 in AC (GHz)
     - 2.471 / 2.103
     - 2.477 / 2.105
     - 2.509 / 2.236
     - 2.511 / 2.236
   * - cal: code, margin (MHz), wrong decisions, CAL_ERR
     - 0100, 47.6, 0, low
     - 0100, 39.0, 0, low
     - 1000, 37.3, 0, low
     - 0111, 38.0, 0, low
   * - cal: done (ns), power (mW)
     - 1406.3, 1.45
     - 1406.3, 1.96
     - 1406.3, 1.69
     - 1406.2, 2.33
   * - buffer_switch edges lost or added
     - 0
     - 0
     - 0
     - 0

Every row held at every point but one bench. At ss, 0 C, VDDC 0.66 V, VDDD 1.62 V the push bench refused its
high window, whose halves differ by 241 kHz against 10% of a 2.28 MHz shift: the varactor's bias node, behind
36 kohm that is higher still at this resistor corner, has not settled in the 220 ns after the step. The same bench with
its step at 600 ns and its windows at 470 and 820 ns reads 74 MHz/V settled and 360 MHz/V early there (a
scratch copy of the bench, ``signoff sim signoff/crossings/dill_tank.toml push``, same day). The push bench
now opens its windows five measured time constants after start-up and after its step, and reads 67.6 MHz/V
settled at that crossing (Supply paths, below). The first run of ``make crossings`` also stopped on the div8_edges post at
ff, 0 C, 0.66 V, 1.98 V and at ff with high passives: DIV8 lags the tank by the buffer and divider, and
the window's last DIV8 edge came after the run's last tank crossing. The post now counts only the edges with
tank crossings on both sides (with a test), and both runs read 0 cycles lost.

At the first crossing run of the 500 uA core two blocks missed their rows and were mended: the pair at ff,
70 C, 0.57 V (3.22 mS with 20 x 20 um coupling MIMs, then 22 x 22 um) and the bank at ss, 70 C, 0.66 V (Q 39.8
with 12 um switches, now 14 um).

The pair's row is the tightest at ff, 70 C, 0.57 V (3.29 mS against 3.28, 3.284 mS since the bias copy
was cascoded), where the weak-inversion gm/Id
at 70 C and the low core rail meet (Core at 0.38 mA). The tail Vds falls to 143 mV with ss transistors and
low resistors, where the mirror runs in its knee, but the tail still carries 374 uA in the pair's bench.

Calibration at the corners
--------------------------

Figures from the CI run of 2026-12-25 with the core at 0.38 mA (``signoff run signoff/dill_tank.toml`` and
``signoff/dill_tank_enable_pulse.toml``, core extracted). EN rises 0.5 ns after a REF rising edge, the latest
phase, and the EN pulse run pulls EN low for 20 ns in the first search step. power_mw holds the flow's
0.46 mW estimate for the logic at every corner, although the estimate is the typical corner's. The cal bench
takes a 10 ps maximum step, which reads every frequency about 3.5 MHz low against 5 ps (startup bench at tt).
The reach terms of the margin are differences and do not see it. The edge terms do, so a margin set by the
bottom edge could read up to 3.5 MHz high and one set by the top edge up to 3.5 MHz low (design review, D6).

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
     - 0101
     - 2.4059
     - 2.4979 / 2.3100
     - 60.0
     - 1406.3
     - 1.80
   * - slow
     - 0100
     - 2.3855
     - 2.4617 / 2.2755
     - 44.1
     - 1406.3
     - 1.42
   * - fast
     - 1000
     - 2.3903
     - 2.4953 / 2.3161
     - 39.3
     - 1406.2
     - 2.35
   * - tt, EN low 20 ns in step 1
     - 0110
     - 2.3835
     - 2.4736 / 2.2900
     - 58.0
     - 1406.3 from the last EN rise
     -

The reach above and below mid control is 74 to 110 MHz at every corner, against the 42 and 45 MHz that the
search needs, so margin_mhz is set by a reach term at every corner. With the pulse the search starts again
from the last EN rise and lands on the code next to the one without it, since the DIV8 phase and the noise
differ between the two runs and 2.40 GHz lies between f(0101) and f(0110). The band is lower than with the
500 uA core, so the codes are lower too (1000, 0101 and 1011 before at tt, slow and fast).

The cal post sets each step's count, as the logic read it, against the tank's rising crossings over 8 in
the same window, read from the waveform (same runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - step 1 (1000)
     - step 2
     - step 3
     - step 4
     - wrong decisions
   * - tt
     - 73 / 73.06
     - 0100: 76 / 75.86
     - 0110: 74 / 74.49
     - 0101: 76 / 75.19
     - 0
   * - slow
     - 71 / 71.33
     - 0100: 75 / 74.49
     - 0110: 73 / 72.94
     - 0101: 74 / 73.73
     - 0
   * - fast
     - 75 / 74.70
     - 1100: 72 / 72.50
     - 1010: 73 / 73.56
     - 1001: 74 / 74.12
     - 0
   * - tt, EN pulse
     - 73 / 73.04
     - 0100: 76 / 75.87
     - 0110: 75 / 74.48
     - 0111: 74 / 73.84
     - 0

A count may read either integer next to the tank's figure, because the window and DIV8 are not in phase.
In the design review's run at slow, before the differential buffer, the search lost bit 2 in step 2 and
ended at 0011; it now keeps every bit that the tank's own count keeps (design review, D1). DONE comes
12.5 ns later than in the bench before the falling-edge schedule, whose EN rose 18 ns before a REF edge.

The transistors draw 1.34 mW after DONE at tt (1.42 mW with the 500 uA core and the earlier buffer tail), and
the logic's estimate rose from 0.44 to 0.46 mW with the over-range flag, so the total is 1.80 mW.

Behavioural model
-----------------

The Verilog-A model (model/dill_tank_vco.va, compiled with OpenVAF) puts the tank's capacitance per side
together from the bank's fixed part and four bit weights, the varactor's C-V, two temperature terms and a
large-signal term, and takes the resonance of the lossy 5 nH tank. The C-V is the sum of two tanh terms of
VCTRL (a steep step and a slower shoulder), averaged over one cycle of the tank's swing with the weight
sin^2 of the phase, which is the describing function of a non-linear capacitor. The swing at the varactor is
taken to grow as the square of the frequency, as the tank's Rp does. The phase is the voltage on a 1 nF
capacitor charged by the frequency times 1 nA, and LO and DIV8 are functions of it.

The model bench fits it at one corner from the drawn tank in AC at 27 C (every code at mid control, and
seventeen control points from -0.2 to 1.4 V at code 8), at 0 and 70 C (three control points), and from
oscillating runs. The large-signal lack (a constant, a share for each unit switched on and a slope with the
core rail) is fitted to codes 0 and 15 at mid control at the corner's rail and 30 mV above it, and the
swing to code 8 at VCTRL 0.2 and 1.0 V. The bench then compares the model with every code oscillating at
mid control, and with codes 0, 8 and 15 at both control ends. Codes 0 and 15 at mid control and code 8 at
the ends are fit points as well as comparison points; the other thirteen codes and codes 0 and 15 at the
ends are not fitted.

- Constant large-signal term. The oscillating tank runs 31 to 38 MHz above its small-signal resonance. A
  first model took the lack of capacitance as a constant and a supply slope, both from code 8, and missed
  code 0 by 15.6 MHz (``signoff sim signoff/dill_tank.toml model --corner tt``, first form). The lack grows
  with each unit switched on, so the term has a part for each unit on, fitted at codes 0 and 15.
- C-V as a cubic. A cubic in VCTRL left 2.5 fF of residual at the ends of the control range, which the
  calibration replay reads. A tanh step left 0.77 fF.
- Temperature runs at 27 C. ``option temp`` in the control block, followed by ``reset``, went back to the
  header's ``.temp``, so the first 0 and 70 C runs gave the 27 C values. The decks now carry their own
  ``.temp`` line after the header.
- Control ends (design review, D5). With the large-signal term the same at every control voltage, the model
  ran 18.8, 10.3 and 5.7 MHz above the transistors at VCTRL 0.2 V at codes 0, 8 and 15, and -3.7, 0.3 and
  1.6 MHz at 1.0 V (oscillating runs of codes 0, 8 and 15 at both ends on the CI run of 2026-12-25 with the
  core at 0.38 mA, against its fitted model). The oscillating tank swings the varactor over several tenths
  of a volt. The kit's C-V has a sharp foot just below 0.2 V and a long shoulder above 1.0 V (AC from -0.3
  to 1.4 V, same netlist), so the swing raises the capacitance at the low end much more than it lowers it at
  the high end. One tanh, averaged over the swing, left 11.6 and 2.2 MHz at code 0 in a script fitted to the same
  data, since its symmetric shape cannot follow that difference. Two tanh terms fitted from -0.2 to 1.4 V (0.26 fF of residual) and
  averaged over a swing of about 0.31 V at 2.4 GHz brought the same data to 6.0 and 2.6 MHz at code 0.
- Windows too early. The oscillating runs read their frequency from 350 to 400 ns after EN, five times
  the 43 ns estimate of the varactor's bias node after start-up. Runs of codes 0 and 15 to 700 ns at each
  corner (the span bench with a late window, 2026-12-26) showed the frequency still settling after start-up,
  slowest at code 0, with time constants of 72, 99 and 56 ns at tt, slow and fast (28 to 45 ns at code 15).
  At tt the 350 ns window read code 0 0.82 MHz above its settled value, and at slow 2.0 MHz. The windows now
  open five of those time constants after a start-up of 160 ns (520 ns at tt), and each step of code,
  control or supply in a run waits five more. To keep the CPU time in bounds, each run now steps through
  up to three points (codes 0, 8 and 15 to both control ends, and the other codes three to a run).
- Supply slope from one code. A first form of the chained runs fitted the supply slope to code 8 alone at
  +30 mV, which read 165 fF/V (``signoff sim signoff/dill_tank.toml model --corner tt``, 2026-12-26) against 103 fF/V
  from codes 0 and 15 in the CI run below, because the lack
  is not linear in the units switched on (the mid codes lie up to 2.7 MHz off a line through the ends). The
  slope is again fitted to codes 0 and 15 at both rails.
- Time step. The oscillating runs take a 5 ps maximum step. At 10 ps code 0 read 3.5 MHz lower at tt (a
  copy of its run, 2026-12-26), as the trapezoidal rule's phase error of (w h)^2/12 predicts, so the figures
  at 5 ps carry about 1.2 MHz of that error at code 0 and 0.7 MHz at code 15, both low, and the 10 ps step
  that halves the run time is not used.

With the redrawn bank (Bank span, above) the model bench of the CI run of 2026-12-26 on 624205e gives
(``signoff run signoff/dill_tank.toml``, model bench at tt, core extracted, 5 ps maximum step):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - transistors (GHz)
     - 2.6028
     - 2.5694
     - 2.5363
     - 2.5053
     - 2.4760
     - 2.4478
     - 2.4202
     - 2.3938
   * - model less transistors (MHz)
     - 1.17
     - 0.80
     - 0.96
     - 0.65
     - 0.08
     - -0.81
     - -1.85
     - -2.60
   * - Code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - transistors (GHz)
     - 2.3638
     - 2.3377
     - 2.3119
     - 2.2875
     - 2.2644
     - 2.2419
     - 2.2203
     - 2.1991
   * - model less transistors (MHz)
     - -2.72
     - -1.95
     - -1.12
     - -0.49
     - -0.27
     - -0.21
     - -0.66
     - -0.71

At the control ends, same run:

.. list-table::
   :header-rows: 1

   * - Code
     - VCTRL 0.2 V (GHz)
     - model less transistors (MHz)
     - VCTRL 1.0 V (GHz)
     - model less transistors (MHz)
   * - 0
     - 2.7162
     - 8.93
     - 2.4835
     - 3.57
   * - 8
     - 2.4534
     - 1.04
     - 2.2694
     - 1.17
   * - 15
     - 2.2741
     - 0.71
     - 2.1205
     - 3.25

The largest error at mid control is 2.72 MHz (code 8), against 0.93 MHz with the old bank: the redrawn bank's
lack is less linear in the units switched on. At the ends the worst is 8.93 MHz at code 0 and 0.2 V, the
tank's highest frequency and largest swing, which leaves 1.1 MHz to the row's 10 MHz. The fit's terms in
that run: lack of 27.5 fF at code 0 and 0.60 V, 0.44 fF for each unit on and 103 fF/V of core rail, and a
swing of 0.311 V at 2.4 GHz. The bench that the bank_step row reads fits the model in AC alone (large-signal
terms and swing at zero): its largest step is 32.8 MHz at tt in the same run.

Calibration replay
------------------

``make replay`` runs the calibration logic (the Verilator build in d_cosim) around the compiled model in
ngspice. Each sample takes one drawn bank: the bank bench on the extracted bank with the kit's mismatch
(MIM and MOS, the switches included) at tt, slow and fast, 50 fixed-seed samples at each, scales each bit
weight of the fitted model by the drawn bank's weight over the typical bank's and moves the code-0
capacitance by the drawn bank's change, so that the rest of the tank stays as fitted. Each sample is
calibrated at 27 C and 0.60 V and at the four corners of 0 and 70 C with VDDC 0.57 and 0.66 V, and its code
is then held over 0 to 70 C in 5 C steps and VDDC 0.57, 0.60, 0.63 and 0.66 V. A landing counts where
2.40 GHz lies inside the code's varactor range (VCTRL 0.2 to 1.0 V) with at least 10 MHz to each edge. The
replay of 2026-12-26 on the parameters that the model bench fitted in the CI run on 62f4d0d (``make
replay`` in a clean clone of that commit, 12.4 minutes):

.. list-table::
   :header-rows: 1

   * - Bank
     - Calibrated at
     - Codes
     - Landed after drift
     - Least edge distance after drift
   * - tt
     - 27 C, 0.60 V / 0 C, 0.57 V
     - 0110
     - 50 of 50 each
     - 68.0 MHz
   * - tt
     - 0 C, 0.66 V / 70 C, 0.66 V
     - 0111
     - 50 of 50 each
     - 72.0 MHz
   * - tt
     - 70 C, 0.57 V
     - 0110 and 0111
     - 50 of 50
     - 68.4 MHz
   * - slow
     - every point but 70 C, 0.57 V
     - 0101
     - 50 of 50 each
     - 76.1 MHz
   * - slow
     - 70 C, 0.57 V
     - 0100
     - 50 of 50
     - 59.1 MHz
   * - fast
     - every point but 0 C, 0.66 V
     - 1001
     - 50 of 50 each
     - 83.1 MHz
   * - fast
     - 0 C, 0.66 V
     - 1010
     - 50 of 50
     - 58.9 MHz

All 750 calibrations landed at their calibration point and kept the landing over the drift, with CAL_ERR low
and DONE 1393.7 ns after EN (the replay's EN rises 18 ns before a REF edge, so its DONE is not the latest).
The kit's mismatch spreads a bit weight by 0.05 to 0.11% (sigma at tt), about 0.04 MHz at bit 0, so it moved
a decision only where a sample lay within that of a boundary: at tt, 70 C and 0.57 V the samples split
between 0110 and 0111. The decisions are moved by the bank's corner (its weights are 21% larger at slow and
18% smaller at fast than at tt) and by the calibration point, and the record is set by the drift across
the supply and temperature range after calibration. The slow and fast banks' weights come from the bank
bench at their own corner's temperature, which the model's temperature terms then move again, so that
part of the bank's temperature dependence counts twice. The rest of the tank stays at tt.

The earlier replays of 2026-12-25, with 100 samples of the MIM unit mismatch alone at tt, calibrated at 0,
27 and 70 C and 0.60 V and held over temperature only, landed 300 of 300 with 80.8 to 87.1 MHz on the core
at 0.38 mA. The first ``make replay`` stopped at its first run, because ngspice runs in each sample's folder
and the compiled model's path was relative to the project's root. The script now resolves its output folder
first.

CI time and sign-off runs
-------------------------

On the macro extracted whole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every whole-macro row simulated on vco_analog extracted whole, CI misses the 30 minutes that it aims
at by a wide margin, which stands in signoff/pending. The CI run of 2026-12-26 on 7c84aff, a clean clone
with an empty HOME on this 8-core machine, took 129 min 17 s of wall time, and its ngspice runs took
about 740 CPU minutes (read from /proc every 3 s). It did not have the machine to itself: ``make span``,
``make tank`` and model_fit at three corners ran beside it in its first ten minutes (make span was
stopped after eight), model_fit again for about ten minutes from 87 minutes in, and the next CI run from
87 minutes in to its end, so its wall time is longer than it would be alone. The long transients cost
about twice their CPU time on the extracted core, and more under load, where each run gets a third to
three quarters of a core while more runs than cores want one:

.. list-table::
   :header-rows: 1

   * - Runs (CI run on 7c84aff)
     - Count
     - CPU minutes each
     - Wall minutes each
     - On the extracted core, CPU minutes each
   * - cal bench at tt, slow and fast, and with the EN pulse (1750 and 2031 ns)
     - 4
     - 30.2 to 35.7
     - 44.4 to 51.6
     - 8.9 to 10.4
   * - model bench, oscillating runs of three points each (1361 ns at 5 ps)
     - 8
     - 36.9 to 42.3
     - 42 to 61
     - 10.4 to 11.0
   * - push and push_vddd benches (1110 ns)
     - 6
     - 16.6 to 18.4
     - 19.2 to 31.4
     - 5.1 to 5.7
   * - startup bench, three corners and 30 mismatch samples
     - 33
     - 2.5 to 3.1
     - 3.5 to 8.2
     - 0.7 to 1.0
   * - buffer_switch bench
     - 3
     - 12.7 to 13.7
     - 13.1 to 14.2
     - 3.7 to 3.9
   * - div8_edges bench
     - 3
     - 6.8 to 7.6
     - 7.1 to 7.7
     - 2.0 to 2.2
   * - pn bench
     - 3
     - 6.7 to 6.8
     - 7.5 to 7.8
     - 1.6 to 1.8

The cost is in the devices, not in the step: the first 100 ns of the cal bench at tt took 10815 time points
(its 10 ps maximum step sets them), 2.2 Newton iterations a point and 70% of its time in loading the
devices (ngspice's rusage on a scratch copy of the deck, 2026-12-26). The extracted netlist is flat, with
every finger a device of its own: 378 transistors, 159 MIMs and 25 resistors, where LVS counts 343 devices
after merging. The run before it on 5c956ff was stopped at about 45 minutes: its cal runs had not finished
in 40 minutes of wall time after 29 to 30 CPU minutes each, and push_vddd had not finished in 20, so the
benches' time-outs, a guard against a hung run, were raised (signoff/include/macro.toml). Shortening CI
means fewer or shorter runs of the macro: the model bench's points each wait five of the 70 ns settling time
constants, and every row stays at every corner in CI, so neither is cut here.

The settled pushing's configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's CI on e120c1f did not finish within its 7200 s. It was stopped while
signoff/dill_tank_push_low.toml ran, after every other configuration had ended. Sign-off starts at most
eight of a configuration's runs at once on this machine: in the CI run on 2dc3022 the ninth, at ff, 70 C,
started when the first had ended. With the configuration run after the others, its nine two-copy runs
therefore took two turns one after the other. Two changes bring them to one turn:

- The fast corner's row went. Its code, 1000, is the lowest that the search can select there and the push
  bench's own, and the specification's pushing row holds it at the fast corner: 111.1 MHz/V on the push
  bench from 0.63 to 0.66 V, against 107.0 on two copies at 0.65 and 0.66 V (CI run on 2dc3022). Eight
  runs remain, one a core.
- The push_settled bench switches its tank noise off at 200 ns, after start-up (done by 160 ns at every
  corner), by setting the source's amplitude to zero and its sample time to one second. Each 100 ps sample
  is a breakpoint: a scratch copy of the tt deck of the CI run on 2dc3022, cut at 150 ns, took 19518 time
  points and 314 s with the noise and 15027 points and 222 s without it (ngspice's rusage, the variants run
  side by side, 2026-12-27). A run of the new bench at ss, 70 C, VDDD 1.98 V, code 0011 took
  19.7 CPU minutes (``signoff sim``). Its figures differ from the noise-throughout runs by at most 1.8 MHz/V
  (Pushing, above).

In the CI run on 18deba8 (a clean clone with an empty HOME, with the two ``signoff sim`` runs above beside
it for its first 13 minutes) ``.ci/run`` took 81 min 10 s: 61 minutes up to the end of the whole macro's
configuration, which ended last of the others, and 20.1 minutes for the settled pushing's eight runs, which
took 16.3 to 20.1 minutes each side by side. From 15 minutes in to the end the machine's /proc/stat counted
477 CPU minutes, user and system, so the run kept about seven of the eight cores busy, and the CPU time,
not the order, sets its length. The EN pulse's cal run took 37.7 minutes of wall time.

``.ci/run`` in a clean clone with an empty HOME on this 8-core machine took 29 min 33 s of wall time and
219 CPU minutes, user and system (CI run of 2026-12-26 on 62f4d0d, the last in the second table; CPU from
the machine's /proc/stat over the run, with nothing else running). The first table gives the ngspice runs in
it, read from /proc every 3 s while it ran, 211 CPU minutes between them. Python's post steps, signoff
itself, the flow's tools, Magic, KLayout, the installs and the tests take the rest. Runs shorter than 3 s
are missed or read short.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - CPU minutes each
     - CPU minutes in all
   * - model bench, oscillating runs of three points each (1390 ns)
     - 8
     - 10.4 to 11.0
     - 85.4
   * - cal bench at tt, slow and fast
     - 3
     - 8.9 to 9.2
     - 27.2
   * - cal bench with the EN pulse, tt
     - 1
     - 10.4
     - 10.4
   * - startup bench at 20 ps, three corners and 30 mismatch samples
     - 33
     - 0.7 to 1.0
     - 28.6
   * - push bench (1110 ns)
     - 3
     - 5.1 to 5.7
     - 16.3
   * - push_vddd bench (1110 ns)
     - 3
     - 5.5 to 5.6
     - 16.8
   * - buffer_switch bench
     - 3
     - 3.7 to 3.9
     - 11.4
   * - div8_edges bench
     - 3
     - 2.0 to 2.2
     - 6.3
   * - pn bench
     - 3
     - 1.6 to 1.8
     - 5.1
   * - model and model_fit benches, AC runs and compiled-model runs; buffer_loop; drawn blocks' benches;
       planted faults
     - about 60
     - under 0.4
     - 2.0

The model bench starts about 12 minutes in, behind the benches of the locked rows ahead of it, and its
eight oscillating runs then take about 16 minutes of wall time side by side, so they end the run. The
windows five measured settling time constants after start-up and after each step (Behavioural model)
raised the model bench from 69 to 85 CPU minutes, though each run now measures three points. In the run
before it (on 624205e) the bank's span at slow and fast ran in CI as well, its run at slow timed out at
15 minutes under the load of the first minutes, and CI took about 35.6 minutes; those runs are now
``make span``, outside CI. The order of the includes in signoff/dill_tank.toml, with the model's rows
first, did not move the model bench ahead: sign-off takes the locked rows first. The next run, with the same
benches and figures, took 31 min 25 s and 231 CPU minutes, so CI now sits at the 30 minutes that it aims at
and passes them on a slower day. Moving the model bench's runs ahead of the locked rows' benches, or
shortening its settling, would give the room back; neither is done.

Every CI run of this project whose time was kept, each a clean clone with an empty HOME on this 8-core
machine, in the order run; runs that failed before their end are in the notes below:

.. list-table::
   :header-rows: 1

   * - CI run (2026-12-25)
     - Wall
     - CPU minutes in all
     - Longest run
   * - EN pulse rows in the whole macro's configuration
     - 26.7 min
     - not recorded
     - not recorded
   * - before the model
     - 19 min 14 s
     - 125
     - not recorded
   * - with the model, the logic and the flow; model bench on four workers
     - 26.8 min
     - 166
     - not recorded; the model bench took 14.7 min
   * - the same, model bench on every core
     - 25 min 21 s
     - 186
     - cal bench with the EN pulse, about 20 min
   * - first with the differential buffer
     - 28 min 18 s
     - 205
     - cal bench with the EN pulse, 23.7 min
   * - EN pulse in the first search step, buffer switches 50 ns apart
     - 25 min 48 s
     - 190
     - cal bench with the EN pulse, 20.7 min of wall time, 14.1 of CPU
   * - after the machine restarted; cal bench with KLU
     - 30 min 46 s
     - 227
     - cal bench with the EN pulse, 14.5 min of wall time, 11.9 of CPU
   * - push bench at 10 ps, buffer_switch bench with KLU, model runs all started at once
     - stopped at 33.5 min
     - about 258 by then
     - cal bench with the EN pulse, 24.6 min of wall time, 16.4 of CPU
   * - model runs each started on a free core
     - 28 min 60 s
     - 215.5
     - cal bench with the EN pulse, 15.9 min of wall time, 14.1 of CPU
   * - the same benches again, after the machine restarted, on the commit that brought the docs up to date
     - 24 min 46 s
     - 177.7
     - cal bench with the EN pulse, 13.0 min of wall time (its configuration's spec check); CPU per run not
       sampled
   * - the same benches, after a tidy of the model bench's run_deck that changes no behaviour
     - 24 min 37 s
     - 180.4
     - cal bench with the EN pulse, 13.0 min of wall time (its configuration's spec check, 777 s); CPU per run
       not sampled
   * - the core at 0.38 mA, the buffer's low-overdrive tail with the buffer_headroom and div8_edges benches,
       and the over-range flag in the logic
     - 26 min 10 s
     - 190.4
     - cal bench with the EN pulse, 13.1 min of wall time (its configuration's spec check, 786 s); CPU per run
       not sampled
   * - the same, with the div8_edges post's fix, the fsm bench's shared case set-up and the docs brought up to
       date
     - 24 min 21 s
     - 176.2
     - not sampled; every figure the same as the run before
   * - the same, after three dropped records were restored to these notes (docs only)
     - 23 min 29 s
     - 168.9
     - not sampled; every figure the same as the run before
   * - the redrawn bank, the VDDD push bench and the push bench's measured windows, the model at the control
       ends on windows from the measured settling, the bank's span at slow and fast in CI (624205e)
     - about 35.6 min (the end of its log; the wrapper that timed it was stopped by mistake)
     - 220, from /proc/stat from about one minute in
     - model bench's oscillating runs, about 20 min of wall time each
   * - the same without the span at slow and fast, the model's rows first in the includes (62f4d0d)
     - 29 min 33 s
     - 219
     - model bench's oscillating runs, 10.4 to 11.0 CPU minutes and about 16 min of wall time each
   * - the same benches, after the docs and signoff/pending were brought up to date (360a07b)
     - 31 min 25 s
     - 231, from /proc/stat
     - not sampled; every figure the same as the run before

Up to the run with the EN pulse in the first search step, the CPU minutes are the shell's user time; the
runs after the first restart that ended add system time, and the stopped run's figure is the sum of its
sampled processes. This machine's speed varies from run to run: the same cal deck took 10.1 to 10.4 CPU
minutes in the first run after the restart, 13.5 to 14.4 in the next and 11.9 to 12.4 in the one after, with
the same runs beside it in the first twelve minutes of each. The two runs after it, with the same benches and
the same printed figures, took 24 min 46 s and 24 min 37 s against its 28 min 60 s. Failures met on the way:

- Extraction and the noise seed doubled the bench times. The startup bench at tt took 86 s on the schematic
  without noise, 140 s extracted, 188 s with 50 ps noise samples and 343 s with 10 ps samples; every sample
  is a breakpoint. The benches now hold the noise for 100 ps, and startup and cal take a 10 ps maximum step
  (81 s for the startup bench at tt).
- With the EN pulse run last in the whole macro's configuration, a CI run took 26.7 minutes. Its rows moved
  to a configuration of their own, which runs beside it.
- The cal run at slow stopped with "timestep too small" at 116 ns on a logic output bridge, where a noise
  sample edge fell within femtoseconds of a bridge edge. ``.options minbreak=1p`` in the noise include takes
  such breakpoints as one, and the run went through (a copy of the failing deck cut at 130 ns, with and
  without it).
- The first form of the Makefile's per-configuration rule was a pattern rule on phony targets, which make
  skips, so a CI run ended green with no sign-off run. The rule is now a static pattern rule.
- The flow bench failed in the first CI run with the model, logic and flow, while it had passed on its own.
  The configurations run under ``make -k -j``, whose MAKEFLAGS reached the flow's own make through signoff
  and the run script, and the flow then raced itself to missing SDC targets. The run script now starts the
  flow's make without the parent's flags (a run by hand with MAKEFLAGS set to ``-k -j6`` went through).
- In that run the model bench started 11.6 minutes in, after the rows ahead of it in the locked limits, and
  its 20 oscillating runs on four workers took 14.7 minutes, so CI took 26.8 minutes (166 CPU minutes).
  The bench then ran as many workers as the machine has cores, since the other runs have mostly ended by
  the time it starts (it now starts each run on a free core, below).
- The first CI run with the differential buffer took 28 min 18 s, and its cal run with the EN pulse 23.7
  minutes, over the 20 allowed to one run. The pulse moved from the second search step to the first, which
  shortens that run by 344 ns of transient, and the buffer_switch bench's switches moved 50 ns apart.
- After the machine restarted, the next CI run took 30 min 46 s and 227 CPU minutes, with the same benches
  as the run before it but for KLU in the cal bench. The model bench started 12.5 minutes in, and in
  waves of eight its last four oscillating runs (codes 12 to 15) ran alone from 26.7 to 30.3 minutes with
  half the machine idle. Three changes followed, each tried at one corner first. KLU, ngspice's other
  matrix solver, gives the same printed figures in 14% less CPU time in the cal bench (588 against 682 s for
  the EN pulse run at tt) and 11% less in the buffer_switch bench (310 against 347 s at slow), but nothing
  in the startup bench (104 against 102 s at tt) or the push bench (507 against 522 s at fast), so only
  those two benches take it. The push bench went to a 10 ps step, which halves it (Pushing, above). The
  model bench started all its runs at once.
- That run was stopped at 33.5 minutes. With about 30 processes on 8 cores the model's oscillating runs took
  up to 5.0 CPU minutes each, where they take 3.5 alone, and the cal run with the EN pulse took 24.6
  minutes of wall time. The model bench now queues its runs at once and starts each when fewer processes
  want a core than the machine has (the run count of /proc/loadavg), and always one when none of its own is
  running. In the last CI run its oscillating runs took 3.2 to 3.9 CPU minutes each, in as much wall time,
  and CI took 28 min 60 s.

Supply paths
------------

The LO follows both supply rails. VDDC is the tank's common mode, through the inductor's centre tap. The
varactor's channel node is held at VB by 36 kohm against its coupling MIM, so a step of VDDC reaches that
node at once and leaves it over the following tens of ns, and ripple above a few MHz meets the varactor
before its bias follows. VDDD feeds the VG and VB bias copies, the bank drivers (the on-state switch gates,
and the off-state switch nodes through 100 kohm pull-ups), the buffer and the divider. The design review
asked for both paths to be measured (design review, D4). The design fix for core-rail ripple is the
regulated mode. Every run in this section is a ``signoff sim`` run of 2026-12-25 or 26 on the extracted core, at
mid control (VCTRL 0.6 V) and code 1000 unless a code is named, each in its own output folder.

Push bench timing
~~~~~~~~~~~~~~~~~

The push bench's high window was refused at ss, 0 C, VDDC 0.66 V, VDDD 1.62 V (Crossings, above). A copy of
the bench with its step at 600 ns, run to 1150 ns with VB and VG saved (``signoff sim`` on a scratch
configuration that includes signoff/crossings/dill_tank.toml, at that crossing), showed the cause. The
frequency settles after the step with a time constant of 72 ns there, fitted as one exponential to 5 ns
bins from 5 ns after the step (``python3 -m measure.ripple --transfer RUN``), and still lay 0.5 MHz from
its final value 220 ns after the step. VG settled after EN with about 75 ns and reached its final value
only near 500 ns. The same fit on the bench's own runs gives the settling time constant at every corner:

.. list-table::
   :header-rows: 1

   * - Point
     - Time constant after the step (ns)
   * - tt
     - 60.9
   * - slow
     - 73.6
   * - fast
     - 49.2
   * - ss, 0 C, VDDC 0.66 V, VDDD 1.62 V
     - 72.0

The bench now takes 75 ns as its time constant. The oscillation is up by 160 ns at every corner and
crossing (the slowest t90 is 160.0 ns, Crossings), so the low window opens at 535 ns, five time constants
later, and the high window at 1010 ns, five after the step at 635 ns. The windows shrank from 130 to 100 ns
to keep the run short, and the run ends at 1110 ns instead of 830 ns. An intermediate form with 72 ns (step
at 620 ns, end at 1080 ns) read within 0.8 MHz/V of the final one, settled, and within 2.5 MHz/V, early, at every point. The drift
check is unchanged, and the largest drift between a window's halves in the runs below is 71 kHz, in the high
window at the crossing, against 203 kHz allowed there.

With the new timing (``signoff sim signoff/dill_tank.toml push --corner tt``, likewise slow and fast, and
``signoff sim signoff/crossings/dill_tank.toml push --corner slow_core_high_logic_low``):

.. list-table::
   :header-rows: 1

   * - Point
     - f_low / f_high / f_early (GHz)
     - pushing, settled (MHz/V)
     - pushing, early (MHz/V)
   * - tt
     - 2.33551 / 2.33968 / 2.34664
     - 139.0 (135 in the CI run)
     - 370.7 (366)
   * - slow
     - 2.28252 / 2.28616 / 2.29372
     - 121.4 (117)
     - 373.3 (365)
   * - fast
     - 2.38729 / 2.39066 / 2.39714
     - 112.2 (112)
     - 328.2 (327)
   * - ss, 0 C, VDDC 0.66 V, VDDD 1.62 V
     - 2.28885 / 2.29088 / 2.29972
     - 67.6 (refused)
     - 362.3 (360 in the scratch copy)

The figures in parentheses are the CI run of 2026-12-25 with the core at 0.38 mA and, at the crossing, the
runs in Crossings. The settled figure rose by 4 MHz/V at tt and slow and stayed at fast, and the early
figure rose by 1 to 8 MHz/V. Neither of the old windows had settled. The old deck, run once more at tt on a
scratch copy, read 135.4 and 366.3 MHz/V with f_low, f_high and f_early at 2.33573, 2.33979 and
2.34672 GHz, so its low window lay 0.22 MHz above the new one and its high window, 220 ns after its step,
0.11 MHz above. At slow the old low window lay 0.30 MHz above the new one (read from the new run, whose
waveform is the old bench's up to 480 ns). At the crossing the settled figure is 67.6 MHz/V, against the
74 MHz/V of the scratch copy whose high window opened only 220 ns after its step.

Core rail: early pushing and ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pushing_early row holds the specification's 200 MHz/V against the frequency 15 to 25 ns after the VDDC
step, which is what ripple faster than the varactor's bias sees. It reads 371, 373 and 328 MHz/V at tt, slow
and fast and 362 MHz/V at the crossing (runs above), so it is not met. The path is the varactor's channel
node: a common-mode step reaches it through the coupling MIM, which lowers the varactor's gate-to-channel
voltage as a fall of VCTRL would. It then returns to VB with the time constants above.

A step response of this shape gives the transfer from VDDC to frequency as the settled gain G0 plus the
excess at the step, G1 - G0, through a high-pass at the time constant tau:
H(f) = G0 + (G1 - G0) j2pi f tau / (1 + j2pi f tau). The fit on the push bench's runs, with the gain at the
step extrapolated from the exponential:

.. list-table::
   :header-rows: 1

   * - Point
     - G0, settled (MHz/V)
     - G1, at the step (MHz/V)
     - tau (ns)
   * - tt
     - 139.2
     - 463.4
     - 60.9
   * - slow
     - 120.5
     - 450.6
     - 73.6
   * - fast
     - 111.8
     - 436.1
     - 49.2
   * - ss, 0 C, VDDC 0.66 V, VDDD 1.62 V
     - 66.5
     - 457.2
     - 72.0

The ripple bench checks the fit at tt with a 5 mV peak sine on VDDC from the start, and its post reads the
LO's frequency cycle by cycle from interpolated zero crossings and fits a sine at the ripple frequency over
whole ripple periods from 400 ns (``make ripple``, which is ``signoff sim signoff/dill_tank.toml ripple
--corner tt --at ripple_mhz=3,10,30``). The ripple limit is the largest VDDC ripple that keeps the LO within
100 kHz of peak deviation.

.. list-table::
   :header-rows: 1

   * - Ripple (MHz)
     - Pushing, ripple run (MHz/V)
     - Pushing, fit at tt (MHz/V)
     - Lead of the deviation, run / fit (deg)
     - Ripple limit (mV peak)
     - Run
   * - 0.1
     -
     - 140
     - / 5
     - 0.71
     - fit only
   * - 1
     -
     - 211
     - / 31
     - 0.47
     - fit only
   * - 3
     - 351.3
     - 361.2
     - 26.2 / 26.4
     - 0.285
     - ``make ripple``, ripple_mhz 3
   * - 10
     - 441.1
     - 449.7
     - 10.4 / 10.2
     - 0.227
     - ``make ripple``, ripple_mhz 10
   * - 30
     - 456.4
     - 461.8
     - 3.5 / 3.5
     - 0.219
     - ``make ripple``, ripple_mhz 30
   * - 100
     -
     - 463.3
     - / 1.0
     - 0.216
     - fit only

The fit rows are from the push bench's run at tt above. The measured ripple was 5.00 mV peak at the VDDC pin
in every run.

The ripple runs read 1 to 3% below the fit and lead the supply by the phase that the high-pass gives, so
the single time constant describes the path from 3 to 30 MHz. Above about 10 MHz the ripple on VDDC must
stay within 0.22 mV peak for 100 kHz of deviation, and only well below 2.6 MHz (1 / (2 pi tau) at tt) does
the settled gain's 0.72 mV apply. At slow and fast the fit gives 0.27 and 0.33 mV at 3 MHz and 0.23 and
0.24 mV at 10 MHz (the push runs above, no ripple run made there).

Logic rail
~~~~~~~~~~

The push_vddd bench holds VDDC at the corner's own vdd and steps VDDD from 1.62 to 1.98 V, so every corner
measures across the whole logic range. EN and the code bits follow the rail, since they come from logic on
VDDD. Its step, windows and early window are the push bench's, and its post is the push bench's with one
difference: the drift check takes at least the shift that the rows' 10 MHz/V would give (3.6 MHz), because
the logic rail's shift of 1.5 to 3 MHz is not far above the scatter of a 50 ns half-window. The deck also
prints VB and VG in both windows. The rows pushing_vddd and pushing_vddd_early hold the 10 MHz/V that the
architecture budgets for pushing by VDDD.

.. list-table::
   :header-rows: 1

   * - Point and code
     - f_low (GHz)
     - pushing_vddd, settled (MHz/V)
     - pushing_vddd_early (MHz/V)
     - VB / VG rise over the step (mV)
   * - tt, 1000
     - 2.3366
     - 5.40
     - 0.36
     - 8.9 / 18.0
   * - slow, 1000
     - 2.2825
     - 4.49
     - 1.48
     - 10.8 / 21.6
   * - fast, 1000
     - 2.3885
     - 6.01
     - 1.68
     - 6.9 / 14.8
   * - tt, 0000
     - 2.5292
     - 7.24
     - 0.33
     - 8.9 / 18.0
   * - tt, 1111
     - 2.2028
     - 4.70
     - 1.08
     - 8.8 / 18.0
   * - slow, 0000
     - 2.5021
     - 6.38
     - 0.70
     - 10.8 / 21.6
   * - slow, 1111
     - 2.1327
     - 4.34
     - 2.05
     - 10.8 / 21.6
   * - fast, 0000
     - 2.5567
     - 7.68
     - 2.17
     - 7.0 / 14.8
   * - fast, 1111
     - 2.2700
     - 4.81
     - 0.63
     - 6.9 / 14.8

The code 1000 rows are ``signoff sim signoff/dill_tank.toml push_vddd --corner tt`` (likewise slow and fast).
The other codes are ``make push-vddd-codes`` (``--at code=0,15`` at the three corners); the fast
corner's two codes ran in a second ``signoff sim`` with the same arguments and ``--corner fast`` beside it,
and the make run was stopped when it reached them. Every figure meets the rows' 10 MHz/V. The largest, 7.68 MHz/V settled and 2.17
MHz/V early, are at code 0000 at fast.

The settled figure has two parts:

- The bias copies. VB and VG rise by 19 to 30 mV and 41 to 60 mV per volt of VDDD, the same at every code,
  as the PMOS copies on VDDD pass more current with more source-drain voltage. VB reaches the
  varactor's channel node through 36 kohm, and the frequency settles after the step with 40 to 68 ns (the
  exponential fit from 25 ns after the step), as that node does. At code 1111, where no pull-up sits at VDDD and every switch gate does, the figure is 4.3
  to 4.8 MHz/V, which sets the bias copies' share, switch gates included, at about that much.
- The bank's off-state pull-ups. They add with the number of units off: 2.0 to 2.9 MHz/V more at code 0000
  than at 1111, and 0.2 to 1.2 MHz/V more at code 1000.

These runs were made before the bias copy was cascoded (Pushing, Low end of the core rail). On the
tail alone VG now rises by 10 to 15 mV and VB by 4 to 7 mV per volt of VDDD (``signoff sim
signoff/vco_tail.toml tail --schematic`` at tt and slow, and the crossing configuration, each with ``--at vddd=1.62`` and
``--at vddd=1.98``). The pushing_vddd rows'
figures on that circuit are in the README.

The switch gates cannot be told apart from the bias copies in these runs, since no code has the gates at
VDDD without the copies. The early figure is small because the window falls where two paths cancel: within
10 ns of the step the frequency dips by up to 1.7 MHz (4.7 MHz/V, code 0000 at slow, read in 5 ns bins of the
same runs) and then rises with VB, passing near its starting value 15 to 25 ns after the step. The dip is largest
with the bank off and absent at fast with codes 1000 and 1111, and no run has separated its path. The regulated mode
must either move the copies and pull-ups to its rail or count them against this budget, as the
architecture says.

CPU time
~~~~~~~~

User and system CPU time of each ``signoff sim`` above, from the shell's time, with two to five other
ngspice runs on the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Transient (ns)
     - CPU minutes a run
   * - push, before (830 ns, one run at tt on a scratch copy of the old deck, which read 135.4 and 366.3 MHz/V)
     - 830
     - 4.1
   * - push, now (tt, slow, fast, crossing)
     - 1110
     - 5.3 to 5.7
   * - push_vddd (tt, slow, fast)
     - 1110
     - 5.3 to 5.9
   * - ripple (three runs at tt)
     - 1070
     - 5.5 on average

In CI the push bench grows by about 1.5 CPU minutes a run, 4.5 in all, and the push_vddd bench adds three
runs, about 17 CPU minutes.

The runs of this section were made on the bank before its redraw (Bank span, below). With the redrawn bank
the CI run of 2026-12-26 reads 147.4, 126.7 and 123.5 MHz/V settled and 383.5, 381.4 and 339.4 MHz/V early
on VDDC at tt, slow and fast, and 5.15, 4.12 and 5.90 MHz/V settled and 0.50, 2.04 and 1.27 MHz/V early on
VDDD. Which part of the bank's change raised the VDDC figures was not separated. The VDDD runs at codes
0000 and 1111 and the crossing were not made again on the redrawn bank. The ripple runs were (``make
ripple`` in a clean clone of 62f4d0d, 2026-12-26): 361.5, 452.0 and 468.3 MHz/V at 3, 10 and 30 MHz, leading
the supply by 25.8, 10.4 and 3.7 deg, against 369.5, 460.2 and 472.6 MHz/V from the transfer fitted to that
CI run's push at tt (147.2 MHz/V settled, 474.3 MHz/V at the step, 60.5 ns). The datasheet's ripple table
is from these runs.

Bank span
---------

The specification asks the bank to span 2.20 to 2.60 GHz at mid control in steps of at most 40 MHz. The
extracted bank gave 2.535 and 2.206 GHz oscillating at tt in the model bench of the last CI run, because its
drawn wiring kept too much of each unit's capacitance in the off state. Off, a unit is its MIM in series
with the capacitance of its switch nodes, and that node capacitance sets both the code-0 capacitance and
the part of the unit that the code switches. The bank is now drawn as follows:

- Every other column of the 6 x 6 array is mirrored, so that neighbouring columns face each other with
  plates of one tank net, and lo_p and lo_n meet only across a switch.
- lo_p and lo_n run on 0.6 um metal4 straps down the plate columns of the four active rows, from a bar in
  the channel above row 1 (lo_p) or above row 5 (lo_n). Nothing of lo_p or lo_n runs over the dummies. The
  two straps of the spare's column hop over its tied plates on metal5.
- Bit 3 fills rows 1 and 4 and bit 2 the ends of rows 2 and 3, so that each of them needs one track a side
  in two rows only. Bits 1 and 0 and the spare hold the middle of rows 2 and 3.
- The switches are nfet_01v8_lvt, 14.2 um, for a lower Ron per um and so less node capacitance for the
  same switch Q. The unit MIM is 3.8 um, and bit 0's unit 3.85 um (below).

The extracted bank (``signoff run signoff/vco_bank.toml --only drc,lvs,pex``, 2026-12-25) carries these
wiring capacitances per side, and the following table the bank's own figures.

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - before
     - now
   * - lo_p to lo_n
     - 17.8
     - 3.5
   * - lo_p / lo_n to vss
     - 37.8 / 38.0
     - 24.8 / 24.6
   * - a / b of one bit 3 unit, a to b counted twice
     - 13.6 / 13.9
     - 12.3 / 12.3

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - code 0 / code 15, fF per side
     - 227.1 / 529.1
     - 242.8 / 608.3
     - 211.4 / 457.8
   * - switch Q (row at least 40)
     - 64.0
     - 49.3
     - 79.3

The five crossings gave a switch Q of 63.4 (fast_hot_low), 44.3 (slow_hot_high), 110.8 (fast_cold), 67.7
(slow_passives_low) and 56.6 (fast_passives_high) (``signoff sim signoff/crossings/vco_bank.toml bank`` at
those corners, 2026-12-25). The bank alone figures above are from ``signoff sim signoff/vco_bank.toml bank``
at each corner, 2026-12-25. The drawn area is 19622 um2.

The tank bench (``signoff sim signoff/dill_tank.toml tank``, 2026-12-25) gives the AC tank with the new bank:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - code 0 / code 15 (GHz)
     - 2.5593 / 2.1640
     - 2.5377 / 2.0895
     - 2.5826 / 2.2387
   * - largest step (MHz)
     - 33.7
     - 39.6
     - 28.5

Oscillating at tt (``signoff sim signoff/dill_tank.toml model --corner tt``, 2026-12-25), code 0 runs at
2.6036 GHz and code 15 at 2.1991 GHz. The largest step is 33.5 MHz, between codes 0 and 1, and the model
agrees with the transistors within 2.92 MHz (code 7). The oscillating tank runs 44.3 MHz above the AC tank
at code 0 and 35.1 MHz at code 15. The model fitted in AC gives a largest step of 32.8 MHz for the bank_step
row (``signoff sim signoff/dill_tank.toml model_fit --corner tt``, 2026-12-25).

The calibration still holds at the corners (``signoff sim signoff/dill_tank.toml cal``, 2026-12-25): at slow
it settles on code 0101 with a margin of 45.0 MHz, and at fast on code 1001 with 39.9 MHz, with no wrong
search decision and CAL_ERR low at both. The fsm bench's oscillator table now holds the tank bench's
capacitances at tt, and the bench passes all 21351 checks of its 663 calibrations (``signoff sim
signoff/dill_tank.toml fsm``, 2026-12-25). None of its fixed cases needed a change. The planted fault
bank_unit_oversized, regenerated for the new sizes, gives a largest step of 57.5 MHz in model_fit at tt on a
patched copy of the tree, over the bank_step row's 40 MHz.

The span and the step at slow leave little room to each other. At the cap-high corner the MIM has 2.231
fF/um2 and 0.35 fF/um of edge against 2.00 and 0.19 at tt, so a 3.8 um unit gains 18%, and its switched
part more, since the node capacitance in series with it does not follow. Every step at slow is thus about
17% larger than at tt, while the tank's other capacitance barely moves. For a given band at tt, the
code-0 step at slow follows f0 (R^2 - 1), R being the ratio of the band's ends (38.8 MHz per GHz from three
sizes in the tank bench), and at the band that the specification asks for oscillating (2.556 and 2.164 GHz
in the AC tank) it comes to about 39.2 MHz at the least.
The bank is sized for the middle of that narrow room, with 3.6 MHz at code 0 and 0.9 MHz at code 15
oscillating, and 0.4 MHz on the 40 MHz step at slow. A step of 38 MHz at slow is out of reach for this band.

Failures met on the way (scratch runs are ``signoff run signoff/vco_bank.toml --only drc,lvs,pex`` and
``signoff sim signoff/vco_bank.toml bank`` on intermediate drawings, 2026-12-25):

- Straps side by side. The old metal5 straps ran the array's whole height, lo_n of one column 3.6 um from
  lo_p of the next, and over the dummy rows. Mirroring the columns and ending the straps at the active rows
  took lo_p to lo_n from 17.8 to 7.4 fF and lo to vss from 38 to 25 and 26 fF. The narrow metal4 straps took
  them to 3.2 and 23 fF, and code 0 from 225 to 215 fF at the same sizes.
- Shared track in a mirrored column. A bit with one unit in a row shares one track height for a and b. In a
  mirrored column the a stub stands right of the b stub, so each track ran over the other's via and LVS
  found a0 and b0, and a1 and b1, shorted. Such a unit now has a b track of its own.
- Channel too full. That extra track pushed the b tracks of a row with three bits onto the gate tracks, and
  LVS found on0 shorted to a0 and b0. The pattern now keeps single units out of mirrored columns where the
  channel has no room.
- Straps onto the spare. The metal4 straps ran over the spare's plates, which are tied to vss like the
  dummies', and LVS found lo_p, lo_n and vss shorted. The straps of that column hop over it on metal5.
- Via4 with no cut. The hops' via4 drawn 0.8 um square made no cut in Magic, so two plates lost lo_n and
  lo_p; at 1.18 um, as elsewhere in the script, they connect.
- Switch wiring as a floor. The kit's nfet with metal1 over both rails has 2.3 fF from drain to source and
  1.4 fF from each to the substrate at 14 um (scratch extraction of the generator alone). A unit alone has
  2.7 fF from a to b and 2.9 fF from a to vss, so about 8 fF of each unit's node capacitance is in the
  device and its own cell. Rails of local interconnect alone would take the coupling to 0.9 fF but add
  hundreds of ohms along the finger, so the rails stay.
- Regular switches. With nfet_01v8 the switch width that holds Q above 40 at slow left code 0 near 236 fF
  and the band too low. The lvt switch of the same size (14 um, 3.6 um unit) raised Q from 63.0 to 68.8 at
  tt and from about 47 to 52.6 at slow, and lowered code 0 by 4 fF.
- lvt at the hot crossing. A 12.5 um lvt switch gave Q 41.6 at slow but 37.5 at slow_hot_high, where the
  lvt device loses more to temperature. The switch is now 14.2 um (44.3 there).
- Tracks across the array. With bits 3 and 2 spread over all rows, each unit's nodes carried about 5 fF of
  track and joiner, most of it in tracks that cross the array. The new pattern took code 0 from 231.4 to
  228.0 fF with a 3.9 um unit and a 14 um switch.
- Bit 0 short. Bit 0's single unit carries a whole track each side on its own and had a step 5% below bit
  1's, so the step from code 1 to 2 (twice bit 1 less bit 0) was the largest. Bit 0's MIM is 0.05 um
  larger, which took the largest step from 34.3 to 33.5 MHz at tt and from 39.9 to 39.4 MHz at slow in the
  tank bench.
- Steps at slow. With the band centred as the brief's margins asked (code 0 at 2.567 and code 15 at 2.155
  GHz in the AC tank at tt), the tank bench at slow gave a largest step of 42.1 MHz, over the
  specification's 40 MHz (above). The band's ends were then brought to the specification's with small
  margins.
