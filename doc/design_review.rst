Design review
=============

The plan was reviewed before design work in three independent passes (ordinary operation, limits and mode
changes, budgets) by hand calculation, with no simulation. A second reading of the plan against the
specification added cases C1 to C3. A review of the first cut, made with ``signoff sim`` on a copy of the
landed project, added V1 to V5. A design review of the built specification (netlists, layout scripts,
benches and a CI run's waveforms) found D1 to D8, and a review of the differential buffer and the
falling-edge search found D9 to D12. D3, D5 and D8 are repaired, D4 is measured and printed with its fix
left to the regulated mode, and D7 is recorded. Each finding, its fix and the bench or run that covers it are below. The
column "Run" says whether that bench has been run on the current circuit, and where.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 27 16 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - With the pair's gates on the drains, the tail node at slow, 0 C and 0.57 V sits at VDDC less the
       short-channel lvt Vgs with body effect, leaving the tail no headroom and gm short of start-up.
     - blocks start-up
     - Gates coupled to the opposite drains by MIM and biased at VG from a replica of the pair standing on
       about 0.15 V.
     - startup bench prints tail_vds_mv, gm_ms and gm_rp at every corner; crossings run (design notes)
     - run at tt, slow and fast with the core extracted (tail Vds 146 to 147 mV, gm_rp 2.45 to 2.84);
       crossings run outside CI
   * - R2
     - With the varactor's tank side at VSS the kit's C-V step sits near VCTRL 0.4 V, so too little of the
       tuning range lies below mid control and a legal search result can end with no margin.
     - blocks calibration
     - Tank side of the varactor biased at VB of about 0.2 V, moving the C-V midpoint to 0.6 V.
     - tank bench (share each side of 0.6 V at three corners), cal bench margin_mhz
     - tank bench at three corners; cal bench at three corners; codes either side not forced yet
   * - R3
     - Deciding each bit on the edge that closed the window, while the DIV8 counter still ran, read 72 to 74
       at exactly 2.40 GHz.
     - blocks calibration
     - Trial bit and window start on one REF edge, count frozen at the synchronised stop and read in a
       ninth cycle, 45 cycles in all.
     - logic: cal_fsm; fsm bench (f(0111) swept 2.360 to 2.440 GHz and f(1000) 2.20 to 2.65 GHz in 1 MHz
       steps at random DIV8 and EN phase, every decision against the ideal count, DONE on REF edge 45);
       cal bench done_ns
     - fsm bench in CI (0 failures); cal bench at three corners (done_ns 1394)
   * - R4
     - A 20 ns EN low pulse in step 1 could be missed by the synchroniser, giving a silent miscalibration.
     - blocks the main function
     - EN low clears the FSM and its synchronisers asynchronously, release synchronised.
     - logic: cal_fsm; fsm bench (EN low for 2, 10, 20 and 40 ns at random phase in the wait and in each
       step); cal bench with en_pulse=1 (EN low from 281.25 to 301.25 ns, in step 1, back 0.5 ns after a REF
       edge), rows calibration_after_enable_pulse, calibration_time_after_enable_pulse and
       search_decisions_after_enable_pulse at tt
     - fsm bench in CI; cal bench with the pulse in CI at tt
   * - R5
     - The pair sized for 3.3 mS at fast and 70 C puts 150 to 270 fF on each side, against a 90 fF line.
     - budget
     - 400 uA tail, pair sized at fast and 70 C, pair line 150 fF, fixed MIM cut in the plan. The first
       cut fell short of twice the loaded conductance at fast (2.3 mS effective, after the coupling
       divider and the pair's gds), so the tail is now 500 uA and the coupling MIMs 22 x 22 um (design
       notes).
     - pair row of the drawn pair (pair_gm, at least 3.28 mS); startup bench gm_ms at three corners;
       tank bench per-side C
     - run at three corners, extracted
   * - R6
     - Rp counted only the inductor, overstating start-up margin, swing and the Leeson figure.
     - budget
     - Loss table per side, loaded Rp of about 610 ohm carried into gm, swing and Leeson.
     - tank bench Rp and loaded Q, pn bench prints the Q that it used
     - run at three corners
   * - R7
     - A switch with Q of 40 adds 4 to 5 fF off-state, so a 20 fF unit stepped 16.4 fF and code 1111 missed
       2.20 GHz, and the MIM spread was understated.
     - budget
     - Unit MIM of about 24 fF in repeated unit cells, spread budgeted at 16% and 13%.
     - tank bench per-side C at all 16 codes at three corners
     - run at three corners (largest step 30 to 34 MHz)
   * - R8
     - CAL_ERR flagged every result at 0000 or 1111, valid ones included.
     - minor
     - Flag 1111 only at a count of 77 or more, 0000 only when the count at 0001 read 73 or less (see C3),
       and any count under 50.
     - logic: cal_fsm; fsm bench with f(1111) at 2.41 and 2.47 GHz, f(0000) at 2.39 and 2.30 GHz, and no
       oscillation
     - fsm bench in CI
   * - R9
     - The push bench measured at 0.555 and 0.675 V, outside the core supply range.
     - minor
     - Steps of 30 mV inward from each end of the range, 15 mV each way at tt.
     - push bench prints vddc_low_v and vddc_high_v
     - run at three corners
   * - R10
     - Start-up wait given as 5 and 7 cycles in two places, and a CPU plan that counted only the cal bench.
     - minor
     - One 5-cycle wait; every CI run counted.
     - CI wall time in the design notes
     - design notes
   * - C1
     - The margin row judged one landing per corner. A short varactor reach above mid control could pass at
       one DIV8 phase and fail at another, and only the tank deck would show it.
     - blocks calibration margin
     - The cal bench also measures the selected code at VCTRL 0.6 V, and margin_mhz is the least of the
       two edge distances, the reach above mid control less 32 MHz and the reach below less 35 MHz.
     - cal bench margin_mhz; measurement tests on the margin
     - cal bench at three corners; tests run
   * - C2
     - The LO ports feed the mixer but no mixer load was budgeted or simulated, so a heavy mixer could put
       2.40 GHz out of reach with every row passing.
     - blocks calibration in use
     - The port table limits the LO load to 20 fF per side, the fixed MIM gives up those 20 fF, and every
       bench with the tank loads each side with 20 fF.
     - startup, cal, push, pn and tank benches
     - run at three corners
   * - C3
     - A valid result of 0000 made an extra count and took 54 cycles (1.69 us), over the 1.5 us limit.
     - blocks calibration time
     - No extra count. For a result of 0000, CAL_ERR is set when the count at 0001 read 73 or less.
     - logic: cal_fsm; fsm bench with f(0000) 2.410 GHz and f(0001) 2.380 or 2.368 GHz
     - fsm bench in CI
   * - V1
     - The push bench measured the varactor bias still settling: the oscillation starts near 115 ns, the
       varactor's tank-side node settles with about 43 ns, and the 30 mV step at 235 ns reaches it at once
       through the coupling MIM. The bench reported 259, 339 and 159 MHz/V for a settled 65, 55 and
       57 MHz/V.
     - serious
     - Step at 480 ns, windows 350 to 480 ns and 700 to 830 ns (five time constants of the slowest bias
       node after start-up and after the step). The post refuses a window whose halves differ by
       more than 10% of the measured shift. The frequency 15 to 25 ns after the step stays a printed figure
       (pushing_early_mhz_per_v).
     - push bench; measurement tests on synthetic settled and settling sines
     - push bench at three corners with the core extracted; tests run
   * - V2
     - Start-up grew from numerical residue. The EN edge kicks the tank to about 85 uV while the pair has
       no gain yet, the kick decays to picovolts, and the growth near 85 ns starts from that.
     - serious
     - A seeded trrandom current across the tank, sized from the tank's noise current density in .noise
       (8.3 pA/rtHz), in every bench that starts the oscillator. Runs that separate the causes are in the
       design notes.
     - startup bench (startup, startup_mismatch), cal and push benches
     - scratch copies at tt (asymmetry removed, tighter tolerances, with and without the noise); startup
       bench at three corners and over the mismatch samples in CI
   * - V3
     - The buffer's schematic called the block a chain of inverters, while the specification names a
       CML-to-CMOS buffer.
     - minor
     - The header names it a CML-to-CMOS buffer and says how it is built. The single-ended conversion of
       lo_p was kept, because the lo_n side carries an equal dummy gate load and the divider needs one CMOS
       clock.
     - buffer_loop bench
     - buffer_loop at three corners
   * - V4
     - The benches included the standard cells and the models by an absolute kit path.
     - minor
     - Every deck takes the kit from $PDK_ROOT, which ngspice expands in .include and .lib.
     - every bench
     - every bench in CI
   * - V5
     - The power row left out the calibration logic, which runs in d_cosim and draws no current, while its
       counter and synchronisers are clocked by DIV8 at about 300 MHz.
     - minor
     - The cal bench's power figure adds the flow's estimate of the routed logic at the typical corner
       after DONE (clocks running, data held), recorded in flow/logic_power.txt by the flow script. The
       flow bench prints the change of today's estimate against that record, and a row holds it.
     - cal bench power_mw and logic_power_mw; flow bench logic_power_change_pct
     - cal bench and flow bench in CI
   * - D1
     - A bank switch cost the buffer edges: at slow the second search step's switch (1000 to 0100) lost four
       DIV8 edges in its window, and the search ended at 0011 instead of 0100 or 0101. The old buffer lost 4
       to 8 edges after each of eight bit-3 switches (buffer_switch bench at slow). The tank's common mode
       and VDDD hardly moved; the swing step reached an AC-coupled single-ended chain whose output mean
       followed it (design notes, Bank switches and the buffer).
     - serious
     - A PMOS differential pair with a mirror load and a swing-limiting load resistor, AC-coupled into the
       resistive-feedback self-biased stage, then a two-unit replica stage and the drivers. The logic reads
       each count and sets the next trial code on the REF falling edge after its window, and opens the next
       window on the following rising edge, so no window opens on a switch (45 REF edges kept; REF high for
       at least 14.0 ns). The cal bench runs at the latest EN phase (EN 0.5 ns after a REF edge). The logic's
       count of each step leaves the d_cosim wrapper, and the cal post sets it against the tank's cycles
       over 8 in the same window.
     - buffer_switch bench (own row buffer_switch_edges, every corner); cal bench wrong_decisions (own rows
       search_decisions at every corner and search_decisions_after_enable_pulse) and cal_err (own row
       search_error_flag); buffer_drive bench outside CI; fsm bench (decisions on the falling edge only,
       worst EN phase and a forced synchroniser miss within 1.5 us, REF high 14.0 ns); measurement tests
       of the steps and of the edge pairing
     - CI run of 2026-12-25 with the push bench at 10 ps: buffer_switch at tt, slow and fast, 0 edges
       missed; cal at tt, slow and fast and with the EN pulse, 0 wrong decisions, CAL_ERR low, slow now at
       0101; fsm bench. ``make buffer-drive`` at three corners: 0 edges missed, 65 at slow on the old buffer.
       On the macro extracted whole (CI run of 2026-12-26 on 7c84aff) buffer_switch loses 2 edges at slow
       and none at tt and fast, which stands in signoff/pending, and the cal bench makes 0 wrong decisions
       at every corner
   * - D2
     - The buffer_loop bench took the phase margin from a hand copy of the lo_p half, so a 200 kohm feedback
       resistor in the buffer still read 73 deg.
     - serious
     - The self-biased stage's output and its feedback resistor's far end are ports of vco_buffer (loop_out,
       loop_in), tied in vco_analog. buffer_loop instantiates vco_buffer itself and opens the loop between
       those ports, with the divider as load. A planted fault loads the stage's output with an extra MIM,
       drawn and netlisted alike since the buffer is drawn.
     - buffer_loop bench (buffer_stability, buffer_startup); faults buffer_stage_mim_slip
       (buffer_stability) and buffer_coupling_mim_large (buffer_startup)
     - CI run of 2026-12-25 with the push bench at 10 ps: buffer_loop at three corners (68 to 88 deg), both
       faults caught on their patched copies: the wiring fault read 53 deg at slow and the long resistor 237
       to 266 ns. With the buffer drawn and its 20 kohm feedback resistor (CI run of 2026-12-26 on
       7c84aff) buffer_loop reads 82 to 88 deg and 5 to 20 ns; the planted coupling-MIM slip settles in
       about 39 ns at slow and is no longer caught, a listed miss in signoff/pending
   * - D3
     - The bank spanned 2.25 to 2.59 GHz oscillating at tt, short of the specification's 2.20 to 2.60 GHz,
       because the drawn bank kept too much of each unit's capacitance in the off state (lo_p to lo_n
       straps side by side, long switch-node tracks).
     - serious
     - The bank is redrawn with mirrored neighbouring columns so that lo_p and lo_n meet only across a
       switch, short metal4 tank straps over the active rows, and short switch-node tracks; nfet_01v8_lvt
       switches of 14.2 um and 3.8 um unit MIMs (bit 0's 3.85 um). The architecture's bank named an
       nfet_01v8 switch; the lvt switch gives the same Q with less switch-node capacitance (design notes,
       Bank span). The span's margins are thin at both ends, because at slow the step at code 0 grows as the
       band widens and would pass 40 MHz.
     - own rows bank_span_top and bank_span_bottom at tt (model bench), printed at slow and fast
       (bank_span_top_corners, bank_span_bottom_corners); bank_step; switch_q; tank bench and crossings of
       the bank in the design notes
     - CI run of 2026-12-26: bank_span_top 2.603 GHz and bank_span_bottom 2.199 GHz at tt, bank_step
       32.8 MHz, switch_q 64.0, 49.3 and 79.3, cal rows met with 0 wrong decisions; make span on its commit:
       2.574 and 2.122 GHz at slow, 2.633 and 2.274 GHz at fast; make tank: largest steps 33.7, 39.6 and 28.5 MHz at tt, slow and fast
   * - D4
     - Above a few MHz the core rail acts as the control voltage (early pushing 331 to 357 MHz/V against the
       200 MHz/V of the pushing row), and no bench moved the logic rail.
     - serious
     - Measured and printed, not repaired: the path is the varactor's channel node, reached at once through
       its coupling MIM and returned to VB through 36 kohm with 49 to 74 ns. The fix is the plan's regulated
       mode. The push bench's windows follow the measured settling. A push bench on VDDD steps it from 1.62 to
       1.98 V at every corner. The datasheet gives the largest VDDC ripple by frequency for 100 kHz of LO
       deviation, from a fit to the step response checked by ripple runs at 3, 10 and 30 MHz.
     - own rows pushing_early (unmet, in signoff/pending), pushing_vddd and pushing_vddd_early at every
       corner; make ripple and make push-vddd-codes (codes 0000 and 1111) in the design notes
     - CI run of 2026-12-26: pushing_early 383, 381 and 339 MHz/V (unmet), pushing_vddd 5.1, 4.1 and
       5.9 MHz/V, pushing_vddd_early 0.5, 2.0 and 1.3 MHz/V; make ripple on its commit (datasheet, Supply
       ripple); codes 0000 and 1111 and the crossing on the bank before its redraw (design notes, Supply paths)
   * - D5
     - The model was compared only at mid control, its large-signal term did not depend on VCTRL, and the
       replay's mismatch could not move a decision.
     - moderate
     - The varactor's C-V is fitted 0.4 V beyond each end of the control range as two tanh terms and averaged
       over the tank's swing in the model, with the swing fitted to code 1000 at both ends. The model bench
       compares codes 0000, 1000 and 1111 oscillating at VCTRL 0.2 and 1.0 V. The replay draws each bit's
       weight from extracted bank mismatch samples (the kit's MIM and MOS mismatch) at tt, slow and fast, and
       judges each landing over 0 to 70 C and VDDC 0.57 to 0.66 V.
     - own rows model_control_low and model_control_high at tt; model_agreement; make replay in the design
       notes
     - CI run of 2026-12-26: model_control_low 8.93 MHz and model_control_high 3.57 MHz, model_agreement
       2.72 MHz; make replay on its commit: 750 of 750 landings kept over the drift, 58.9 MHz least
   * - D6
     - The cal bench's comment said that the 10 ps step leaves the margin untouched, while its edge terms see
       the 3.5 MHz offset.
     - minor
     - The comment says what the margin carries: up to 3.5 MHz high when the bottom edge sets it and up to
       3.5 MHz low when the top edge does. The reach terms, which set the margin at every corner today, do
       not see it.
     - cal bench comment; design notes, Calibration at the corners
     - no run needed
   * - D7
     - The pushing stretch row (100 MHz/V) is missed.
     - minor
     - Not repaired; it stays in signoff/pending and is not marked out of reach. Its three recorded attempts
       all trade the tail current or the pair against start-up margin. An amplitude loop or the regulated mode
       removes the path, and neither is part of this release.
     - pushing_stretch (stretch row); design notes, Pushing
     - CI run of 2026-12-26: pushing_stretch 147, 127 and 124 MHz/V at tt, slow and fast, missed
   * - D8
     - The routing between the separately drawn blocks was one 2 x 2 um MIM (about 9 fF) per tank node,
       against the plan's 25 fF, and the buffer, the divider and the bank drivers were schematics.
     - serious
     - The buffer, the divider and the bank drivers are drawn, each with its own configuration and row, and
       vco_analog is drawn whole around them: a 2 um metal5 tank bus mirrored about the axis, the
       inductor's pins and the LO ports at the top edge, a VSS and VDDD grid with 21 pF of VDDC and 36 pF of
       VDDD decoupling, a ptap ring and strip between the 1.8 V blocks and the tank, and a regulator site
       beside the centre tap. The whole macro's configuration simulates it from one extracted netlist, with
       every rail through the chip's grid (0.5 ohm and 1 nH). The bus carries about 28 fF per side, over the
       plan's 25 fF, and the band is re-centred by the varactors' coupling MIMs (22 to 16.7 um).
     - every whole-macro row on the extracted vco_analog; vco_analog's own configuration (DRC, LVS, LEF,
       start-up row); own rows of vco_buffer, vco_div8 and vco_bank_driver
     - CI run of 2026-12-26 on 7c84aff: vco_analog SIGNOFF PASS (DRC zero, LVS 343 devices and 13 ports
       matched, LEF size, pins and cover, start-up from enable 137.6, 150.2 and 118.7 ns); the blocks' own
       rows met (drivers' gate edge 0.40 to 0.64 ns, buffer edges 0, divider to 3.2 GHz at slow); the whole
       macro's rows on the extracted vco_analog met but buffer_switch_edges at slow (2 edges) and
       pushing_early, both in signoff/pending; bank span 2.6002 GHz at code 0000 and 2.1986 GHz at
       code 1111 at tt; the bus 28.2 and 27.9 fF per side by ``signoff extract`` against the plan's 25 fF
       (signoff/pending)
   * - D9
     - The tail ran at 500 uA from eleven mirror units, outside the specification's 0.3 to 0.4 mA, and the
       pair was voltage-limited at 1.1 V peak to peak on the 0.6 V rail.
     - serious
     - A 2:17 mirror of 20 x 1 um lvt units, 381 to 385 uA into 0.15 V. The pair meets its unchanged
       3.28 mS row by its own sizing: twelve 7 x 0.2 um fingers a side in weak inversion (a third of the
       gds of 0.15 um), two 30 um coupling MIMs a gate (divider 0.95) and 8 kohm bias resistors so that the
       gates follow VG within the push bench's first window. The larger pair lowers the band by about
       45 MHz after the bank's fixed MIM was removed (design notes, Core at 0.38 mA). Both blocks redrawn
       with the same matching.
     - vco_tail row (350 to 400 uA) and vco_pair row at every corner; startup, startup_mismatch, swing,
       pushing and its stretch row, cal rows; tank bench (make tank); pushing stretch attempts in the design
       notes
     - CI run of 2026-12-25 with the core at 0.38 mA: vco_tail 381 to 385 uA, vco_pair 3.70, 3.92 and
       3.32 mS, t90 120 to 150 ns (154 ns worst sample), swing 766 mV at slow, pushing 112 to 135 MHz/V
       (stretch missed, three attempts recorded), cal rows met with 0 wrong decisions; pair crossings
       3.29 mS at ff, 70 C, 0.57 V
   * - D10
     - The buffer's tail PMOS mirrored at about 0.45 V of overdrive and fell into triode with VDDC high and
       VDDD low (0.27 V against a Vdsat of 0.35 V at ss, 0 C, 0.66 V, 1.62 V), with under 4% of margin to the
       slow tank's top. The crossings never paired VDDC high with VDDD low, nor ran cal or buffer_switch.
     - serious
     - A 2:24 mirror of 5 x 0.5 um lvt units at about 0.15 V of overdrive, and a 4 um coupling MIM into the
       self-biased stage. Four mixed supply points in signoff/crossings, where ``make crossings`` also runs
       cal and buffer_switch, and ``make buffer-sweep`` sweeps the drive frequency.
     - own rows buffer_tail_headroom (at least 100 mV) and div8_edges (0 cycles lost at code 0000,
       VCTRL 0.2 V) at every corner; buffer_sweep and crossings in the design notes
     - CI run of 2026-12-25: headroom 211 to 528 mV, div8_edges 0 at 2.591 to 2.683 GHz; buffer_sweep at
       slow and the mixed points, first lost edge 13% above the top at ss, 0 C, 0.66 V, 1.62 V; crossings
       with cal and buffer_switch (design notes, Crossings)
   * - D11
     - A REF that stopped in a window saturated the count with DONE low and CAL_ERR low, and a missing REF
       pulse stretched a window, kept its bit and left CAL_ERR low.
     - moderate
     - A count of 88 or more, which no code reaches at mid control, raises CAL_ERR from the DIV8 side at
       once, even with REF stopped. The port table asks for REF without gaps from EN to DONE, high for at
       least 14.0 ns and low for at least 15.6 ns; the datasheet asks the host for a time-out.
     - fsm bench: a dropped REF pulse in each step at six frequencies and REF stopped low and high in each
       step; flow slack with the new path
     - CI run of 2026-12-25: fsm bench 0 failures in 21348 checks (663 calibrations, 40 with a REF
       fault), flow slack 0.078 ns at slow
   * - D12
     - The tank bench loaded the tank with a 15 fF MIM in place of the buffer, and the datasheet's
       small-signal and step figures came from the earlier buffer.
     - minor
     - The tank bench loads the tank with vco_buffer itself, its divider and the DIV8 load. Every datasheet
       figure names a run on the current circuit.
     - tank bench (make tank); datasheet
     - tank bench on the CI run's commit, 2026-12-25; datasheet figures from that CI run
   * - D13
     - Pushing over VDDC 0.57 to 0.58 V read 209.6 MHz/V at ff, 70 C, VDDD 1.98 V.
     - moderate
     - The bias copy, cascoded from VG, keeps VG off VDDD.
     - row pushing_low_end
     - CI run of 2026-12-27 on 18deba8: 141.2 MHz/V at code 1000
   * - D14
     - Settled pushing at the codes that calibration selects read up to 256.6 MHz/V (ss, 70 C, code 0011).
     - moderate
     - VG follows VDDC through a resistor.
     - push_settled rows at the selected codes
     - CI run of 2026-12-27 on 18deba8: 163.8 MHz/V at most
