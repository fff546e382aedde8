# dill-tank

dill-tank is a 2.40 GHz LC VCO hard macro in SKY130 for the radio of a microcontroller. An NMOS cross-coupled
pair of nfet_01v8_lvt devices runs from a 0.6 V core rail with a 5 nH per side inductor (Q of 10, outside the
drawn core) and AC-coupled nfet_01v8 varactors. At enable, a binary-search state machine counts the divided
oscillator against a 32 MHz reference and sets a 4-bit switched MIM bank, so that 2.40 GHz lies inside the
varactor range before the radio's PLL takes the control voltage.

```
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
```

## Results

The figures below are from `.ci/run` in a clean clone on 2026-12-27 (commit 18deba8), except where the
Source column names another run. It runs `signoff run` on each configuration in signoff/, at the corners tt
(0.60 V, 1.80 V, 27 C), slow (ss, res and cap high, 0.57 V, 1.62 V, 0 C) and fast (ff, res and cap low,
0.66 V, 1.98 V, 70 C). Every whole-macro row is simulated on the analog macro vco_analog extracted whole
(pair, varactors, bank, bank drivers, tail, buffer, divider, tank bus, supply grid and decoupling), with each
rail fed through the chip's grid (0.5 ohm and 1 nH). The tank inductor stays a lumped model on the macro's
pins, which is why the tool labels the whole-macro rows "Schematic of tank_inductor". Mismatch rows give the
range over their 10 fixed-seed samples. The datasheet gives the same figures as minimum, typical and maximum.
The whole macro's configuration ended in SIGNOFF OPEN, open only on items listed in `signoff/pending`, and
every other configuration passed.

| Row | Limit | tt | slow | fast | Status | Source |
|---|---|---|---|---|---|---|
| tuned_typical | margin at least 10 MHz, tt only | 38.2 MHz | | | met | extracted macro, cal bench (code 0111, 2.3894 GHz at mid control) |
| calibration_time | at most 1500 ns | 1406.3 ns | 1406.3 ns | 1406.2 ns | met | extracted macro, cal bench, EN 0.5 ns after a REF edge |
| calibration_margin | at least 10 MHz | 38.2 MHz | 32.8 MHz | 19.4 MHz | met | extracted macro, cal bench (codes 0111, 0101 and 1001) |
| startup | at most 200 ns | 64.0 ns | 88.9 ns | 44.5 ns | met | extracted macro, startup bench |
| startup_mismatch | at most 200 ns, 10 samples | 61.4 to 65.0 ns | 87.1 to 93.6 ns | 42.3 to 46.4 ns | met | extracted macro, startup bench |
| swing | at least 300 mV | 824 mV | 773 mV | 870 mV | met | extracted macro, startup bench |
| pushing | at most 200 MHz/V | 107 MHz/V | 89 MHz/V | 111 MHz/V | met | extracted macro, push bench at code 1000; at the codes that calibration selects, the push_settled rows below |
| pushing_stretch | at most 100 MHz/V (stretch) | 107 MHz/V | 89 MHz/V | 111 MHz/V | missed at tt and fast, gates nothing | extracted macro, push bench at code 1000 |
| power | at most 2.8 mW, tt only | 2.15 mW | | | met | extracted macro, cal bench, with 0.46 mW of logic estimated by the flow |
| phase_noise | at most -105 dBc/Hz at 1 MHz (stretch) | -109.2 | -109.5 | -108.8 | met, an estimate | extracted macro, pn bench (Leeson from .noise) |
| buffer_stability | at least 60 deg | 84.0 deg | 82.3 deg | 87.7 deg | met | extracted buffer, buffer_loop bench, loop opened at the buffer's own ports |
| buffer_startup | at most 150 ns | 11.2 ns | 19.6 ns | 5.2 ns | met | extracted buffer, buffer_loop bench |
| model_agreement | at most 10 MHz, tt only | 2.73 MHz | | | met | model against the extracted macro oscillating, model bench |
| fsm_bench | 0 failed checks | 0 of 21351 | | | met | logic, fsm bench in Icarus (663 calibrations, 40 with a REF fault) |
| fsm_reset | 0 unknown outputs | 0 | | | met | logic, reset test in Icarus |
| flow_violations | 0 | 0 | | | met | logic, stock OpenROAD flow (routing DRC, antenna, unrouted nets) |
| flow_slack_slow | at least 0 ns | 0.078 ns | | | met | logic, ss_n40C_1v60 Liberty, 5% derate |
| flow_slack_fast | at least 0 ns | 0.205 ns | | | met | logic, ff_n40C_1v95 Liberty, 5% derate |
| calibration_after_enable_pulse | at least 10 MHz, tt only | 38.1 MHz | | | met | extracted macro, cal bench with EN low 20 ns in step 1 |
| calibration_time_after_enable_pulse | at most 1500 ns from the last EN rise, tt only | 1406.3 ns | | | met | as above |
| search_decisions_after_enable_pulse | 0, tt only | 0 | | | met | as above |
| bank_step | at most 40 MHz, tt only | 32.8 MHz | | | met | model fitted in AC to the extracted macro |
| logic_power_record | -20 to 5% | 0.00% | | | met | logic, flow estimate against flow/logic_power.txt |
| search_decisions | 0 | 0 | 0 | 0 | met | extracted macro, cal bench: steps whose count differs by one or more from the tank's cycles over 8 in its window |
| search_error_flag | CAL_ERR low | low | low | low | met | extracted macro, cal bench |
| buffer_switch_edges | 0 | 0 | 0 | 0 | met | extracted macro, buffer_switch bench: edges lost or added through eight bank switches |
| buffer_tail_headroom | at least 100 mV | 395 mV | 219 mV | 530 mV | met | extracted buffer, buffer_headroom bench: the buffer tail's Vsd less its Vdsat, on the divider with the tank at rest |
| div8_edges | 0 | 0 | 0 | 0 | met | extracted macro, div8_edges bench: tank cycles lost or added at DIV8 at code 0000 and VCTRL 0.2 V (2.692, 2.654 and 2.730 GHz) |
| bank_span_top | at least 2.60 GHz, tt only | 2.6013 GHz | | | met | extracted macro, model bench: code 0000 oscillating at mid control |
| bank_span_bottom | at most 2.20 GHz, tt only | 2.1986 GHz | | | met | extracted macro, model bench: code 1111 oscillating at mid control |
| model_control_low | at most 10 MHz, tt only | 5.56 MHz | | | met | model against the extracted macro oscillating at VCTRL 0.2 V, worst of codes 0000, 1000 and 1111 |
| model_control_high | at most 10 MHz, tt only | 1.68 MHz | | | met | the same at VCTRL 1.0 V |
| pushing_early | at most 200 MHz/V | 265 MHz/V | 272 MHz/V | 219 MHz/V | not met, in signoff/pending | extracted macro, push bench: 15 to 25 ns after the VDDC step |
| pushing_vddd | at most 10 MHz/V | 0.9 MHz/V | 1.2 MHz/V | 0.3 MHz/V | met | extracted macro, push_vddd bench: VDDD stepped from 1.62 to 1.98 V, code 1000 |
| pushing_vddd_early | at most 10 MHz/V | 1.1 MHz/V | 1.8 MHz/V | 0.05 MHz/V | met | the same, 15 to 25 ns after the step |
| pushing_slow_code4 | at most 200 MHz/V, code 0100 | | 137.2 MHz/V | | met | extracted macro, push_settled bench: two copies at fixed VDDC 10 mV apart, read in one window |
| pushing_slow_code5 | at most 200 MHz/V, code 0101 | | 128.6 MHz/V | | met | as above |
| pushing_slow_hot_code3 | at most 200 MHz/V at ss, 70 C, VDDC 0.57 V, VDDD 1.62 and 1.98 V, code 0011 | | 163.2 and 163.8 MHz/V | | met | as above |
| pushing_typical_code6 | at most 200 MHz/V at tt and at tt, 70 C, VDDC 0.57 V, VDDD 1.98 V, code 0110 | 126.0 and 146.9 MHz/V | | | met | as above |
| pushing_typical_hot_code5 | at most 200 MHz/V at tt, 70 C, VDDC 0.57 V, VDDD 1.98 V, code 0101 | 155.2 MHz/V | | | met | as above |
| pushing_low_end | at most 200 MHz/V at ff, 70 C, VDDC 0.57 V, VDDD 1.98 V, code 1000 | | | 141.2 MHz/V | met | as above |

The last twenty-three rows are the project's own. The EN pulse rows (design review, R4) run in
signoff/dill_tank_enable_pulse.toml, the VDDD pushing rows in signoff/dill_tank_corners.toml and
the settled pushing at the selected codes in signoff/dill_tank_push_low.toml, beside the specification's configuration. search_decisions, search_error_flag and buffer_switch_edges (design
review, D1) hold every search step against the tank's own cycles and the buffer through the bank's largest
switch. buffer_tail_headroom and div8_edges (design review, D10) hold the buffer's tail out of triode and the
divider's count at the tank's highest frequency. bank_step holds the specification's 40 MHz step on the model
and is the row that the planted bank fault must trip. logic_power_record keeps the recorded logic power,
which the power row adds, from falling behind the flow's estimate. The bank span rows hold the
specification's 2.20 to 2.60 GHz at mid control oscillating at tt (design review, D3); at slow and fast the
band runs from 2.121 to 2.571 GHz and from 2.276 to 2.633 GHz (`make span` on the macro before the buffer's
20 kohm feedback resistor). The model_control rows compare
the model at both ends of the control range (D5), and the pushing_early and pushing_vddd rows measure the
supply paths (D4). The rows of signoff/dill_tank_push_low.toml hold the specification's pushing limit at
the lowest code that the search can select at each point, where the settled pushing is largest (D13, D14):
the tt and slow sign-off corners, ss at 70 C with both ends of the logic rail, tt at 70 C and ff at 70 C,
each at VDDC 0.57 V but the sign-off corners, which take a 10 mV step at their own rail (design notes,
Pushing). At the fast corner the lowest such code is 1000, the push bench's own, which the pushing row holds. Two rows are not met, and both stand in `signoff/pending` with their figures. The pushing
stretch goal: three recorded attempts on the 0.38 mA core (design notes, Pushing) met it only by lowering VG,
which leaves the pair's own gm row short at fast. The early pushing: VDDC ripple faster than the varactor's
bias reaches the varactor, and the fix is the regulated mode of a later release; the datasheet gives the
largest ripple by frequency meanwhile. The tank bus's 28 fF per side over the plan's 25 fF and the CI time over its 30-minute aim are
also listed there.

Each drawn block is also signed off on its own, with zero DRC errors in both decks, an LVS match and one row
on its extracted netlist (same run):

| Block | Row | Limit | tt | slow | fast | Area |
|---|---|---|---|---|---|---|
| vco_pair | effective gm of each device at 2.4 GHz | at least 3.28 mS | 3.69 | 3.88 | 3.37 | 5505 um2 |
| vco_varactor | smaller share of the swing either side of 0.6 V | at least 0.30 | 0.49 | 0.38 | 0.38 | 2344 um2 |
| vco_bank | Q of the switched capacitance at 2.4 GHz | at least 40 | 64.0 | 49.3 | 79.3 | 19622 um2 |
| vco_tail | tail current into 0.15 V | 350 to 400 uA | 383.4 | 380.6 | 385.4 | 5602 um2 |
| vco_bank_driver | slowest 10-90% edge of the eight lines into the bank's gates | at most 1.0 ns | 0.396 | 0.578 | 0.639 | 514 um2 |
| vco_buffer | edges lost or added through eight common-mode and amplitude steps of a 2.4 GHz drive | 0 | 0 | 0 | 0 | 3970 um2 |
| vco_div8 | highest input frequency divided correctly, slow only | at least 3.0 GHz | | 3.2 | | 258 um2 |
| vco_analog | start-up from EN to 90% of the final swing, the macro extracted whole | at most 200 ns | 64.0 | 88.9 | 44.5 | 140777 um2 (402 x 349.7 um) |

vco_analog is the analog macro drawn whole: it places the blocks above from their own layouts and adds the
tank bus, the inductor's pins, the ports, the supply grid with 21 pF of VDDC and 36 pF of VDDD decoupling,
the substrate ties and a site kept for the regulated mode. Its configuration also checks its LEF abstract
(size, each pin on its own net's metal, all metal under a pin or an obstruction), written by the same script.

The calibration logic routes to 211 cells in 2311 um2 of cell area on a 5582 um2 die (flow bench).

The phase noise is a Leeson estimate. ngspice has no periodic noise analysis, so the pn bench takes the
tank's noise current from `.noise` at the balanced operating point, Rp and the loaded Q from the passive
tank, and the amplitude from a transient. Power is the transient average of both supplies between DONE and
the first control step, plus the flow's estimate for the routed logic at the typical corner after DONE
(clocks running, data held), because the logic runs in d_cosim and draws no current in the bench. Every
bench that starts the oscillator carries a seeded noise current across the tank, sized from `.noise`, from
which the oscillation grows.

The planted faults are patches that sign-off applies to a copy of the project, which it then rebuilds and
runs: a 14 x 8 um MIM drawn and netlisted on the output of the buffer's self-biased stage (buffer_stability),
the bank's unit MIMs drawn 5.0 um instead of 3.8 and 3.85 um in both views (bank_step), the tail's gate line
cut short in the layout (LVS of vco_tail) and a keep rule of "above 75" instead of "75 or above" in the logic
(fsm_bench) are caught. The buffer's coupling MIM drawn 30 x 9.5 um instead of 5 x 5 um (buffer_startup) is
no longer caught: with the buffer's 20 kohm feedback resistor the bias settles in about 39 ns at slow, under
the row's 150 ns. It stays in the configuration as a listed miss in `signoff/pending`.

## Commands

    make typical     # whole circuit at tt with the calibration logic in d_cosim, ending in one summary line
    make test        # tests of the measurements and the model's fit, then signoff run on each configuration

`make typical` runs the cal bench at tt, which on the macro extracted whole took about 21 minutes with two
other runs beside it (the cal runs of a `signoff run --only faults` on its clean copy, 2026-12-26), and
ends in a line such as "cal at tt: code 0111, 2.3894 GHz at mid control, margin 38.2 MHz, DONE 1406.3 ns
after EN, 0 wrong decisions, CAL_ERR low, power 2.15 mW (logic 0.46 mW of it estimated)" (the figures of the
tt cal run in the CI run above). `make test` is the test command that CI runs. On this 8-core machine the
whole `.ci/run` took 81 minutes in the CI run on 18deba8, with two other ngspice runs beside it for its
first 13 minutes: 61 minutes up to the end of the other configurations, then 20 minutes for the settled
pushing's eight runs, one a core. CI aims at 30 minutes and misses it, which stands in `signoff/pending`
(design notes, CI time and sign-off runs).
Other targets, with their time on this machine (times before the macro was drawn whole are marked "core"; the
long transients now take about twice as long):

| Target | Runs | Time |
|---|---|---|
| `make cal CORNER=ss TEMP=0 VDDC=0.57` | the cal bench at one corner, with temperature and core rail overridden; tt, ss and ff select the sign-off corners tt, slow and fast with their resistor, capacitor and VDDD settings; ends in one summary line | about 21 min at tt |
| `make push CORNER=ff TEMP=70` | the push bench at one corner | 6 min, core |
| `make push-vddd-codes` | the VDDD push bench at codes 0000 and 1111 at tt, slow and fast (results in the design notes) | about 12 min, core |
| `make ripple` | a 5 mV sine on VDDC at 3, 10 and 30 MHz at tt, and the LO's deviation (results in the design notes and the datasheet) | 6 min, core |
| `make span` | codes 0000 and 1111 oscillating at mid control at slow and fast | 7 min, core |
| `make layout` | draws every block and then the macro vco_analog with its LEF in Magic into build/layout | 1 min |
| `make model` | fits the Verilog-A model to the extracted tank in AC at tt, slow and fast, then fits it at tt with oscillating runs and compares it with every code oscillating at mid control and codes 0000, 1000 and 1111 at both control ends; parameters in build/model/parameters_tt.json | about 20 min, core |
| `make replay` | 50 extracted bank mismatch samples at each of tt, slow and fast, then the calibration logic around the model with each, calibrated at five points of temperature and VDDC and held over 0 to 70 C and 0.57 to 0.66 V (results in the design notes) | 12.4 min after `make model`, core |
| `make logic` | the fsm bench and the reset test in Icarus | 5 s |
| `make flow` | the logic through the stock OpenROAD flow, with slack, violations and power | 2 min |
| `make flow-record` | the same, and rewrites flow/logic_power.txt and doc/layout_cal_fsm.png | 2 min |
| `make tank` | the tank bench at tt, slow and fast; out of date since the macro was drawn whole: it runs the core, bank and drivers as schematics and finds no resonance at some points (design notes, Tank bench) | not timed |
| `make buffer-drive` | the buffer alone through common-mode and amplitude steps of an ideal drive at tt, slow and fast (results in the design notes) | 2 min, core |
| `make buffer-sweep` | the buffer and divider alone under an ideal drive swept from 2.4 to 4.0 GHz at slow and the four mixed supply points, up to the first lost edge (results in the design notes) | not timed |
| `make crossings` | the block benches at the crossings of the supply, temperature and passive ranges, and cal and buffer_switch at the four points with one rail high and the other low (results in the design notes) | not timed |
| `make plots` | the PNG of each drawn block in doc/, from build/layout | 20 s |
| `make datasheet RUN="..."` | the datasheet's curves in doc/, from build/signoff/dill_tank of a `make test` and build/model/fit of a `make model`; RUN names those runs in the captions | 30 s |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Verilator,
Icarus Verilog, OpenVAF, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Python 3 with
numpy, scipy and matplotlib, and the SKY130 kit under `$PDK_ROOT`; `make plots` also needs the klayout module
of `$PYTHON_EXE`. A run is signed off only where the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF
OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDC | supply | 0.57 to 0.66 V | core rail, inductor centre taps |
| VDDD | supply | 1.62 to 1.98 V | buffer, divider, bank drivers, logic |
| VSS | supply | 0 V | common ground |
| IBIAS | input | 50 uA into a diode | reference for the tail and the VG and VB bias |
| VCTRL | analog input | 0.2 to 1.0 V | varactor control, held at 0.6 V during calibration |
| EN | input | VDDD CMOS | starts the oscillator and a calibration; low clears the logic |
| REF | input | VDDD CMOS, 32 MHz without gaps from EN to DONE, high for at least 14.0 ns and low for at least 15.6 ns (duty cycle 45 to 50%) | calibration time base; the logic reads each count and sets the next trial code on its falling edge |
| LO_P, LO_N | analog output | tank nodes | to the mixer; at most 20 fF of external load per side |
| DIV8 | output | VDDD CMOS | oscillator divided by 8 |
| CODE[3:0] | output | VDDD CMOS | selected bank code |
| DONE, CAL_ERR | output | VDDD CMOS | calibration finished; 2.40 GHz beyond the bank, no oscillation, or a REF fault (CAL_ERR may then rise before DONE) |

Every bench that contains the tank loads each LO port with 20 fF to stand for the mixer. A heavier load moves
the bank's range down and can leave 2.40 GHz out of reach.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; the cells that the whole macro's benches use are listed in `signoff/include/macro.toml` |
| layout/ | one Magic script for each drawn block and one for the macro vco_analog that places them, the drawing procedures and bank sizes they share, and the PNG renderer |
| rtl/ | calibration logic in SystemVerilog and its Verilator build for d_cosim |
| flow/ | the logic's stock OpenROAD flow: configuration, constraints, run script, recorded power estimate |
| model/ | the Verilog-A model, its fit and comparison bench, and the calibration replay |
| benches/ | ngspice decks, one per bench; benches/logic/ holds the Icarus testbenches of the logic |
| measure/ | Python measurements that the benches' post steps run |
| tests/ | tests of the measurements, the model's fit and the plots, inputs in tests/cases/ (planted faults in tests/cases/faults/) |
| signoff/ | sign-off configurations (the whole macro, and each drawn block on its own), the specification's limits, open items; signoff/crossings/ adds the crossing corners outside CI |
| doc/ | datasheet, design review, design notes, the datasheet's plots and their script, and the drawn blocks' pictures |
