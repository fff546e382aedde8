dill-tank datasheet
===================

dill-tank is a 2.40 GHz LC VCO hard macro in SKY130 for the radio of a microcontroller. An NMOS
cross-coupled pair of nfet_01v8_lvt devices runs from a 0.6 V core rail and sustains a tank of two 5 nH
inductors (Q of 10, outside the drawn core), AC-coupled nfet_01v8 varactors and a 4-bit switched MIM bank.
At enable, a binary-search state machine counts the divided oscillator against a 32 MHz reference and sets
the bank, so that 2.40 GHz lies inside the varactor range with margin before the radio's PLL takes VCTRL.
A CML-to-CMOS buffer and a TSPC divide-by-8 give DIV8 to the logic and to the user. The buffer takes
both tank nodes on a differential pair, so the step of the tank's swing at a bank switch costs no DIV8 edge.

Block diagram
-------------

::

            VDDC (0.6 V)                          VDDD (1.8 V)
              |                                        |
        L+ 5 nH  L- 5 nH   (Q = 10, off the core)      |
              |      |                                 |
   LO_P ------+------+------ LO_N                      |
   | vco_pair      NMOS pair, MIM cross-coupled
   | vco_varactor  AC-coupled varactors <-------- VCTRL (0.2 to 1.0 V)
   | vco_bank      4-bit switched MIM <---------- CODE[3:0] <------------+
   | vco_tail      lvt mirror, VG and VB bias <-- IBIAS, EN               |
              |                                                          |
        vco_buffer (CML-to-CMOS) --> vco_div8                            |
                                         (three TSPC divide-by-2)        |
                                                   | DIV8 (300 MHz)      |
                                  cal_fsm (SystemVerilog) ---------------+
                                     ^ REF 32 MHz, EN      --> DONE, CAL_ERR

The analog part is one drawn macro, vco_analog (pair, varactors, bank, bank drivers, tail mirror, buffer,
divider, tank bus, supply grid and decoupling), signed off with zero DRC errors, an LVS match and a LEF
abstract, and every figure below comes from its extracted netlist with the inductor as a lumped model on its
pins. The calibration logic goes through the stock OpenROAD flow on sky130_fd_sc_hd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDDC
     - supply
     - 0.57 to 0.66 V
     - core rail, inductor centre taps
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - buffer, divider, bank drivers, logic
   * - VSS
     - supply
     - 0 V
     - common ground
   * - IBIAS
     - input
     - 50 uA into a diode
     - reference for the tail and the VG and VB bias
   * - VCTRL
     - analog input
     - 0.2 to 1.0 V
     - varactor control, held at 0.6 V during calibration
   * - EN
     - input
     - VDDD CMOS
     - starts the oscillator and a calibration; low clears the logic
   * - REF
     - input
     - VDDD CMOS, 32 MHz without gaps from EN to DONE, high for at least 14.0 ns and low for at least
       15.6 ns (duty cycle 45 to 50%)
     - calibration time base
   * - LO_P, LO_N
     - analog output
     - tank nodes
     - to the mixer; at most 20 fF of load per side
   * - DIV8
     - output
     - VDDD CMOS
     - oscillator divided by 8
   * - CODE[3:0]
     - output
     - VDDD CMOS
     - selected bank code
   * - DONE
     - output
     - VDDD CMOS
     - calibration finished, code valid
   * - CAL_ERR
     - output
     - VDDD CMOS
     - valid with DONE: 2.40 GHz beyond the bank, or no oscillation; may rise before DONE on a REF fault

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - core rail VDDC
     - 0.57
     - 0.60
     - 0.66
     - V
   * - logic rail VDDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS
     -
     - 50
     -
     - uA
   * - VCTRL
     - 0.2
     - 0.6
     - 1.0
     - V
   * - REF frequency
     -
     - 32
     -
     - MHz
   * - REF high time
     - 14.0
     -
     -
     - ns
   * - REF low time
     - 15.6
     -
     -
     - ns
   * - load on LO_P and LO_N, each
     -
     -
     - 20
     - fF

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the three sign-off corners: tt (0.60 V, 1.80 V, 27 C), slow
(ss, resistors and capacitors high, 0.57 V, 1.62 V, 0 C) and fast (ff, resistors and capacitors low,
0.66 V, 1.98 V, 70 C). Typical is the tt figure. "Extracted" means the analog macro vco_analog simulated
from its extracted layout as one netlist, with the tank inductor as a lumped model on its pins and every
rail fed through the chip's grid (0.5 ohm and 1 nH). "CI run" is ``.ci/run`` in a clean clone on 2026-12-27
(commit 18deba8). Every figure is after calibration unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - frequency at code 0, VCTRL 0.6 V, oscillating
     - 2.571
     - 2.601
     - 2.633
     - GHz
     - extracted, model bench at tt (CI run), span bench at slow and fast (``make span``,
       2026-12-26, on the macro before the buffer's 20 kohm feedback resistor; not run again); the
       specification's span is held at tt
   * - frequency at code 15, VCTRL 0.6 V, oscillating
     - 2.121
     - 2.199
     - 2.276
     - GHz
     - as above
   * - small-signal resonance at code 0, VCTRL 0.6 V
     - 2.526
     - 2.557
     - 2.591
     - GHz
     - model fitted in AC to the extracted macro, model_fit at tt (CI run, the same 2.557 and 2.163 GHz),
       slow and fast (``signoff sim`` on 4c5c6b6, before VG was tied to VDDC); the oscillating tank runs
       about 43 MHz higher at tt
   * - small-signal resonance at code 15, VCTRL 0.6 V
     - 2.083
     - 2.163
     - 2.244
     - GHz
     - as above
   * - highest frequency, code 0 at VCTRL 0.2 V, oscillating
     - 2.654
     - 2.692
     - 2.730
     - GHz
     - extracted, div8_edges bench (CI run)
   * - largest step between neighbouring codes
     - 27.9
     - 32.8
     - 38.1
     - MHz
     - model fitted in AC to the extracted macro: tt from the CI run, slow and fast from the same
       model_fit runs
   * - varactor range of the selected code, VCTRL 0.2 to 1.0 V
     - 141
     - 149
     - 156
     - MHz
     - extracted, cal bench (CI run)
   * - calibration margin (least distance from 2.40 GHz to an edge of the range, reach included)
     - 19.4
     - 38.2
     - 38.2
     - MHz
     - extracted, cal bench (CI run)
   * - calibration time, EN to DONE
     - 1406.2
     - 1406.3
     - 1406.3
     - ns
     - extracted, cal bench (CI run), EN 0.5 ns after a REF edge
   * - start-up, EN to 90% of the final swing
     - 44.5
     - 64.0
     - 88.9
     - ns
     - extracted, startup bench at 20 ps (CI run); 93.6 ns worst over 10 mismatch samples a corner
   * - differential swing, peak to peak
     - 773
     - 824
     - 870
     - mV
     - extracted, startup bench at 20 ps (CI run)
   * - core tail current
     - 381
     - 383
     - 385
     - uA
     - extracted vco_tail into 0.15 V (CI run)
   * - pushing by VDDC at mid control, settled, at the lowest code that calibration can select
     - 111.1
     - 126.0
     - 137.2
     - MHz/V
     - extracted (CI run): push_settled bench, 10 mV up from the corner's VDDC, codes 0110 at tt and 0100 at
       slow (0101, which the search can also select there, reads 128.6); push bench at fast, code 1000,
       0.63 to 0.66 V
   * - pushing by VDDC at mid control, settled, largest over the operating conditions
     -
     -
     - 163.8
     - MHz/V
     - extracted, push_settled bench at ss, 70 C, resistors and capacitors high, VDDC 0.57 to 0.58 V, VDDD
       1.98 V, code 0011, the lowest code that the search can select at the slowest tank (CI run, row
       pushing_slow_hot_code3; design notes, Pushing)
   * - pushing 15 to 25 ns after a VDDC step
     - 219
     - 265
     - 272
     - MHz/V
     - extracted, push bench at code 1000 (CI run); over the specification's 200 MHz/V, so VDDC ripple above a few MHz
       must be small (Supply ripple, below)
   * - pushing by VDDD from 1.62 to 1.98 V, settled
     - 0.3
     - 0.9
     - 1.2
     - MHz/V
     - extracted, push_vddd bench (CI run), code 1000
   * - pushing 15 to 25 ns after that VDDD step
     - 0.05
     - 1.1
     - 1.8
     - MHz/V
     - as above
   * - phase noise at 1 MHz offset
     - -109.5
     - -109.2
     - -108.8
     - dBc/Hz
     - estimate: Leeson from .noise and the tank Q, extracted, pn bench (CI run)
   * - total power after DONE
     -
     - 2.15
     -
     - mW
     - extracted, cal bench at tt (CI run): 1.69 mW of the transistors' supplies plus 0.46 mW
       estimated for the logic by the flow at the typical corner
   * - buffer bias-loop phase margin
     - 82.3
     - 84.0
     - 87.7
     - deg
     - extracted buffer, buffer_loop bench (CI run), loop opened at the buffer's own ports
   * - buffer bias settling from EN, within 5%
     - 5.2
     - 11.2
     - 19.6
     - ns
     - extracted buffer, buffer_loop bench (CI run)
   * - buffer tail Vsd less Vdsat, tank at rest
     - 219
     - 395
     - 530
     - mV
     - extracted buffer, buffer_headroom bench (CI run)
   * - buffer input load on each tank side
     - 13.0
     - 14.2
     - 14.6
     - fF
     - extracted buffer, buffer_headroom bench (CI run), lo_n side up to 0.2 fF below lo_p
   * - model against transistors, every code at mid control
     -
     - 2.73
     -
     - MHz
     - model and extracted macro, model bench at tt (CI run), largest difference
   * - model against transistors at VCTRL 0.2 / 1.0 V, codes 0000, 1000 and 1111
     -
     - 5.56 / 1.68
     -
     - MHz
     - as above, largest difference at each end
   * - DIV8 edges lost or added through eight switches of bank bit 3
     - 0
     - 0
     - 0
     - edges
     - extracted, buffer_switch bench (CI run), switches at LO phases spread over the period
   * - tank cycles lost or added at DIV8 at the highest frequency
     - 0
     - 0
     - 0
     - cycles
     - extracted, div8_edges bench (CI run), 32 or 33 DIV8 periods

The calibration logic, through the stock OpenROAD flow on sky130_fd_sc_hd (flow bench, CI run), with REF
at 32 MHz with a high phase of 14.0 ns and a low phase of 15.6 ns, their least, and DIV8 timed at 370 MHz,
which covers an oscillator of 2.96 GHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst slack at ss_n40C_1v60 with 5% derate (setup / hold)
     - 0.078 / 0.687 ns
   * - worst slack at ff_n40C_1v95 with 5% derate (setup / hold)
     - 1.927 / 0.205 ns
   * - routing DRC, antenna and unrouted nets
     - 0
   * - cells, cell area, die area
     - 211, 2311 um2, 5582 um2
   * - power estimate at tt_025C_1v80, after DONE / while searching
     - 0.46 / 0.61 mW
   * - failed checks in the fsm bench (663 calibrations, 21351 checks)
     - 0
   * - outputs unknown after reset in Icarus
     - 0

The specification's limits on these figures and their status are in the README's results table. The
settled pushing meets the 200 MHz/V limit at every code that calibration can select. It is largest where
the tank is slowest, because calibration then selects the codes with the least bank capacitance, and
reaches 163.8 MHz/V at ss, 70 C, VDDC 0.57 V and code 0011 (design notes, Pushing). VG follows VDDC by about
0.45, which roughly halves the change in the pair's depth into triode, and so in its capacitance, over the
core rail. The settled pushing misses the 100 MHz/V stretch goal at those codes. The early pushing
misses 200 MHz/V; the regulated mode of a later release is its fix.

Supply ripple
-------------

Ripple on VDDC reaches the varactor's channel node through its coupling MIM before the node's bias follows,
so the pushing grows from the settled figure to the early one above a few MHz. The table gives the largest
VDDC ripple that keeps the LO within 100 kHz of peak deviation at tt, code 1000 and mid control. The limit
scales with the deviation allowed.

.. list-table::
   :header-rows: 1

   * - Ripple frequency (MHz)
     - Pushing (MHz/V)
     - Largest VDDC ripple (mV peak)
   * - 0.1
     - 108
     - 0.93
   * - 1
     - 134
     - 0.74
   * - 3
     - 232
     - 0.43
   * - 10
     - 348
     - 0.29
   * - 30
     - 373
     - 0.27
   * - 100
     - 377
     - 0.27

Every figure is the transfer fitted to the push bench's step at tt in the CI run (``python3 -m
measure.ripple --transfer`` on its push runs): 107.2 MHz/V settled, 377.0 MHz/V at the step and a time
constant of 36.6 ns. At slow and fast the same fit gives 0.40 and 0.54 mV at 3 MHz and 0.28 and 0.34 mV at
10 MHz. At the lowest code that calibration can select at tt the settled pushing is 126.0 MHz/V, which
lowers the limit at 0.1 MHz to about 0.79 mV. ``make ripple`` (a 5.0 mV peak sine on VDDC, the LO's deviation read cycle by cycle) was not run on
the macro extracted whole; on the extracted core it read 1 to 2% below the fit of its own CI run. A supply
that cannot meet these limits needs the regulated mode of a later release.


Calibration
-----------

The state machine runs on REF and counts DIV8 in a counter of its own clock domain. Each step opens an
eight-cycle window on a REF rising edge, so one count is 32 MHz of oscillator frequency and 2.40 GHz reads
75. The DIV8 domain freezes the count within three DIV8 periods of the window's close, and the REF domain
reads it on the falling edge that follows. On that falling edge the bit under trial is kept or dropped and
the next trial code is set, so the bank switches half a REF period before the next window opens and never
while a count runs. REF must therefore stay high for at least 14.0 ns. A count of 75 or more keeps the bit,
so the search ends on the largest code whose frequency is at or above 2.40 GHz.

.. list-table::
   :header-rows: 1

   * - REF edges after EN
     - Event
   * - 1 to 2
     - EN release synchronised
   * - 3 to 7
     - wait for the oscillator (start-up takes at most 155 ns)
   * - 8 to 16
     - step 1: code 1000, count over 8 cycles, read on the falling edge after edge 16, where the next
       trial code is set
   * - 17 to 25, 26 to 34, 35 to 43
     - steps 2 to 4 for bits 2, 1 and 0
   * - 44 to 45
     - final code set on the falling edge after edge 43, DONE and CAL_ERR set on edge 45

DONE therefore rises on the 45th REF edge after EN, 1.375 to 1.406 us after EN with the REF phase
(1406.3 ns in the cal bench, whose EN rises 0.5 ns after a REF edge). If the synchroniser's first flop
resolves late and misses its edge, DONE comes one REF period later, at most 1.437 us after EN (fsm bench).
CODE and DONE hold until EN falls. EN low clears the logic at once without a clock, so any EN pulse
starts a new calibration from its rising edge.

CAL_ERR is valid when DONE rises. It is set when:

- any count read below 50, which means no oscillation, or a divider that stopped during a search window;
- any count reaches 88, which no code reaches at mid control, so REF dropped a pulse or stopped inside a
  window. This flag comes from the DIV8 side and reaches CAL_ERR at once, before DONE and even with REF
  stopped;
- the result is 1111 and its count read 77 or more, so 2.40 GHz lies below the bank's reach;
- the result is 0000 and the count at 0001 read 73 or less, so 2.40 GHz lies above the bank's reach.

A calibration replay on the model held every landing for a drift across 0 to 70 C and VDDC 0.57 to
0.66 V after calibration, over 50 extracted bank mismatch samples at each of tt, slow and fast calibrated at
five points, with at least 58.9 MHz to an edge (design notes, Calibration replay).

Layout and abstract
-------------------

The analog macro vco_analog is one layout of 402 x 349.7 um (0.141 mm2) with a LEF abstract
(build/layout/vco_analog.lef, written by ``make layout``), in which every shape but the pins is an
obstruction; the CI run's sign-off of vco_analog found DRC zero, LVS matched and the abstract true of the
layout (size, 13 pins, no metal outside a pin or an obstruction). The logic is a separate block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - LO_P, LO_N
     - metal5
     - top edge, x = -11 and +11 um from the axis (2 um wide): the inductor's ends; the LO ports are the
       4 um stubs beside them, at x = -14 and +14 um
   * - VDDC
     - metal5
     - top edge on the axis, 6 um wide: the inductor's centre tap
   * - VDDD, VSS
     - metal5, metal4
     - trunks down the left and right edges
   * - IBIAS, EN, CODE[3:0]
     - metal2
     - left edge
   * - VCTRL
     - metal3
     - right edge
   * - DIV8
     - metal3
     - bottom edge

The off-core inductor lands on the three top pins with its centre tap on VDDC. The macro carries 21 pF of
decoupling from VDDC to VSS and 36 pF from VDDD to VSS, and a ptap ring to VSS around its edge. The 70 x 65 um
site to the right of the pair, beside the centre tap, is kept empty for the regulator of the regulated mode.

Integration rules
-----------------

- Keep the load on each LO port at 20 fF or less. A heavier mixer moves the whole bank down and can leave
  2.40 GHz out of reach.
- Raise EN only after VDDC, VDDD, IBIAS and REF are good. The calibration starts at once, and a supply still
  ramping gives a code for the wrong frequency.
- Hold VCTRL at 0.6 V from EN until DONE. The search counts at mid control, and the margin in the table
  assumes it.
- Read CODE only with DONE high. Treat CAL_ERR high as "2.40 GHz not reachable or no oscillation" and do not
  start the PLL on that code.
- To calibrate again, for example after a large temperature change, pull EN low for at least 2 ns and
  raise it again.
- EN low stops the tail, but VDDC still carries 9 to 23 uA through VG's resistor to VDDC and the pair's
  replica (operating points on the extracted macro at tt and at ss and ff with VDDC at 0.66 V). Switch VDDC
  off where that matters.
- An oscillator that stops after the last window opened, or after DONE, is not flagged. The radio's PLL lock
  detect must cover that case.
- Time the calibration out in the host. A REF that stops outside a search window, or a DIV8 and REF that
  stop together, leave DONE low and CAL_ERR low. A REF that stops inside a window raises CAL_ERR within
  90 DIV8 periods while DONE stays low.
- Keep REF running without gaps from EN to DONE. A single missing pulse stretches a window to nine periods,
  and below 2.50 GHz the stretched count stays under 88 and can keep a bit that should be dropped.
- The REF frequency sets the target. An error of 100 ppm on REF moves it by 0.24 MHz.

Behavioural model
-----------------

model/dill_tank_vco.va is a Verilog-A model for system simulation, compiled with OpenVAF. It has the
macro's analog and logic ports except IBIAS, REF, DONE and CAL_ERR (the calibration logic stays
SystemVerilog), integrates the phase through a capacitor, and puts out LO_P, LO_N and DIV8. Its
frequency follows the code, VCTRL, VDDC and temperature through the terms of the design notes (Behavioural
model). ``make model`` fits it to the extracted tank at each corner and compares it with the oscillating
transistors at tt, and ``make replay`` runs the calibration logic around it.

Plots
-----

The figures below were made by doc/plots.py (``make datasheet``) from the runs named in each caption.

.. image:: frequency_control.png

.. image:: startup.png

.. image:: calibration.png

.. image:: phase_noise.png

.. image:: pushing.png

The drawn blocks:

.. image:: layout_vco_pair.png

.. image:: layout_vco_varactor.png

.. image:: layout_vco_bank.png

.. image:: layout_vco_tail.png

.. image:: layout_vco_bank_driver.png

.. image:: layout_vco_buffer.png

.. image:: layout_vco_div8.png

The analog macro, with the tank bus down its axis:

.. image:: layout_vco_analog.png

.. image:: layout_cal_fsm.png
