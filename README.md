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
   | vco_bank      fixed and 4-bit switched MIM <- CODE[3:0] <------------+
   | vco_tail      lvt mirror, VG and VB bias <-- IBIAS, EN               |
              |                                                          |
        vco_buffer (CML-to-CMOS) --> vco_div8                            |
                                         (three TSPC divide-by-2)        |
                                                   | DIV8 (300 MHz)      |
                                  cal_fsm (SystemVerilog) ---------------+
                                     ^ REF 32 MHz, EN      --> DONE, CAL_ERR
```

## Results

The figures below are from `.ci/run` in a clean clone on 2026-12-25, which runs `signoff run` on each
configuration in signoff/, at the corners tt (0.60 V, 1.80 V, 27 C), slow (ss, res and cap high, 0.57 V,
1.62 V, 0 C) and fast (ff, res and cap low, 0.66 V, 1.98 V, 70 C). The pair, varactors, bank and tail are
simulated from their extracted layouts. The tank inductor, the buffer, the divider, the bank drivers and the
routing between the drawn blocks stay schematic with estimated wire loads, so the tool labels the whole-macro
rows "on the schematic". Mismatch rows give the range over their 10 fixed-seed samples. Open rows stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Status | Source |
|---|---|---|---|---|---|---|
| tuned_typical | margin at least 10 MHz, tt only | 52.9 MHz | | | met | extracted core, cal bench |
| calibration_time | at most 1500 ns | 1393.8 ns | 1393.9 ns | 1393.8 ns | met | extracted core, cal bench |
| calibration_margin | at least 10 MHz | 52.9 MHz | 45.9 MHz | 40.7 MHz | met | extracted core, cal bench |
| startup | at most 200 ns | 122.1 ns | 138.1 ns | 104.7 ns | met | extracted core, startup bench |
| startup_mismatch | at most 200 ns, 10 samples | 120.3 to 128.1 ns | 135.2 to 142.6 ns | 103.1 to 109.3 ns | met | extracted core, startup bench |
| swing | at least 300 mV | 1109 mV | 1031 mV | 1195 mV | met | extracted core, startup bench |
| pushing | at most 200 MHz/V | 158 MHz/V | 150 MHz/V | 133 MHz/V | met | extracted core, push bench |
| pushing_stretch | at most 100 MHz/V (stretch) | 158 MHz/V | 150 MHz/V | 133 MHz/V | missed, gates nothing | extracted core, push bench |
| power | at most 2.8 mW, tt only | 1.49 mW | | | met | extracted core, cal bench (transient after DONE) |
| phase_noise | at most -105 dBc/Hz at 1 MHz (stretch) | -110.8 | -111.0 | -110.6 | met, an estimate | extracted core, pn bench (Leeson from .noise) |
| buffer_stability | at least 60 deg | 83.4 deg | 73.2 deg | 89.5 deg | met | schematic, buffer_loop bench |
| buffer_startup | at most 150 ns | 9.5 ns | 10.2 ns | 8.5 ns | met | schematic, buffer_loop bench |
| calibration_after_enable_pulse | at least 10 MHz, tt only | 54.7 MHz | | | met | extracted core, cal bench with EN low 20 ns in step 2 |
| calibration_time_after_enable_pulse | at most 1500 ns from the last EN rise, tt only | 1393.8 ns | | | met | as above |
| model_agreement | at most 10 MHz, tt only | | | | open, model not built | model |
| fsm_bench | 0 failures | | | | open, bench not built | logic |
| fsm_reset | 0 unknown outputs | | | | open, test not built | logic |
| flow_violations | 0 | | | | open, flow not run | logic |
| flow_slack_slow | at least 0 ns | | | | open, flow not run | logic |
| flow_slack_fast | at least 0 ns | | | | open, flow not run | logic |

The two EN pulse rows are the project's own (design review, R4) and run in signoff/dill_tank_enable_pulse.toml.
Each drawn block is also signed off on its own, with zero DRC errors in both decks, an LVS match and one row
on its extracted netlist (same run):

| Block | Row | Limit | tt | slow | fast | Area |
|---|---|---|---|---|---|---|
| vco_pair | effective gm of each device at 2.4 GHz | at least 3.28 mS | 4.10 | 4.54 | 3.41 | 1691 um2 |
| vco_varactor | smaller share of the swing either side of 0.6 V | at least 0.30 | 0.48 | 0.38 | 0.41 | 2344 um2 |
| vco_bank | Q of the switched capacitance at 2.4 GHz | at least 40 | 62.3 | 46.7 | 68.3 | 19823 um2 |
| vco_tail | tail current into 0.15 V | 450 to 550 uA | 495.7 | 492.2 | 498.2 | 5415 um2 |

The phase noise is a Leeson estimate. ngspice has no periodic noise analysis, so the pn bench takes the
tank's noise current from `.noise` at the balanced operating point, Rp and the loaded Q from the passive
tank, and the amplitude from a transient. Power is the transient average of both supplies between DONE and
the first control step; it leaves out the calibration logic itself, which runs in d_cosim and draws no
current, but it includes the logic's output drivers. Every bench that starts the oscillator carries a seeded
noise current across the tank, sized from `.noise`, from which the oscillation grows.

## Commands

    make typical     # whole circuit at tt with the calibration logic in d_cosim: code, frequency, margin
    make test        # measurement tests, then signoff run on each configuration in signoff/

`make test` is the test command that CI runs; on this 8-core machine it takes about 19 minutes. Other targets:

| Target | Runs |
|---|---|
| `make cal CORNER=ss TEMP=0 VDDC=0.57` | the cal bench at one corner, with temperature and core rail overridden; tt, ss and ff select the sign-off corners tt, slow and fast with their resistor, capacitor and VDDD settings |
| `make push CORNER=ff TEMP=70` | the push bench at one corner |
| `make tank` | the tank bench at tt, slow and fast (outside sign-off; results in the design notes) |
| `make layout` | draws the pair, varactors, bank and tail in Magic into build/layout (a few seconds) |
| `make plots` | the PNG of each drawn block in doc/, from build/layout |
| `make crossings` | the block benches at the crossings of the supply, temperature and passive ranges, outside sign-off (results in the design notes) |
| `make model` | not built yet; it exits with an error that says so |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Verilator,
Magic, Python 3 with numpy and scipy, and the SKY130 kit under `$PDK_ROOT`; `make plots` also needs the klayout
module of `$PYTHON_EXE`. A run is signed off only where the last line
of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the list of open items
in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDC | supply | 0.57 to 0.66 V | core rail, inductor centre taps |
| VDDD | supply | 1.62 to 1.98 V | buffer, divider, bank drivers, logic |
| VSS | supply | 0 V | common ground |
| IBIAS | input | 50 uA into a diode | reference for the tail and the VG and VB bias |
| VCTRL | analog input | 0.2 to 1.0 V | varactor control, held at 0.6 V during calibration |
| EN | input | VDDD CMOS | starts the oscillator and a calibration; low clears the logic |
| REF | input | VDDD CMOS, 32 MHz | calibration time base |
| LO_P, LO_N | analog output | tank nodes | to the mixer; at most 20 fF of external load per side |
| DIV8 | output | VDDD CMOS | oscillator divided by 8 |
| CODE[3:0] | output | VDDD CMOS | selected bank code |
| DONE, CAL_ERR | output | VDDD CMOS | calibration finished; 2.40 GHz beyond the bank, or no oscillation |

Every bench that contains the tank loads each LO port with 20 fF to stand for the mixer. A heavier load moves
the bank's range down and can leave 2.40 GHz out of reach.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; the leaf blocks are listed in `signoff/dill_tank.toml` |
| layout/ | one Magic script for each drawn block, the drawing procedures they share, and the PNG renderer |
| rtl/ | calibration logic in SystemVerilog and its Verilator build for d_cosim |
| benches/ | ngspice decks, one per bench |
| measure/ | Python measurements that the benches' post steps run |
| tests/ | tests of the measurements, inputs in tests/cases/ (planted faults in tests/cases/faults/) |
| signoff/ | sign-off configurations (the whole macro, and each drawn block on its own), the specification's limits, open items; signoff/crossings/ adds the crossing corners outside CI |
| doc/ | design review, design notes and the drawn blocks' pictures |
