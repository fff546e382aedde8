# dill-tank: benches, calibration logic and checks

CONFIG := signoff/dill_tank.toml
CORNER ?= tt
TEMP ?=
VDDC ?=
PYTHON ?= python3
JOBS ?=

# signoff's corner for each process name that the make targets take
corner_tt := tt
corner_ss := slow
corner_ff := fast
signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER=$(CORNER) is not one of tt, ss, ff))
at = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDDC),--at vdd=$(VDDC))

LAYOUT_CELLS := vco_pair vco_varactor vco_bank vco_tail vco_bank_driver vco_buffer vco_div8 vco_analog
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: all deps fsm logic flow flow-record typical cal push push-vddd-codes ripple span tank buffer-drive buffer-sweep crossings test layout plots datasheet model replay clean $(CONFIGS:%=signoff-%)

all: test

deps: build/deps.stamp

build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	touch $@

fsm:
	$(MAKE) -C rtl

# the calibration logic's Icarus benches and its stock OpenROAD flow, as sign-off runs them
logic:
	bash benches/logic/run.sh fsm
	bash benches/logic/run.sh fsm_reset

flow:
	$(PYTHON) flow/run.py

# rewrites flow/logic_power.txt, which the cal bench adds to its power figure, and the logic's picture
flow-record:
	$(PYTHON) flow/run.py --record --picture

typical: deps fsm layout
	signoff sim $(CONFIG) cal --corner tt --out build/typical
	$(PYTHON) -m measure.summary build/typical

cal: deps fsm layout
	signoff sim $(CONFIG) cal --corner $(signoff_corner) $(at) --out build/cal
	$(PYTHON) -m measure.summary build/cal

push: deps layout
	signoff sim $(CONFIG) push --corner $(signoff_corner) $(at)

# the logic rail's pushing at both ends of the bank, outside CI (CI runs code 1000); JOBS caps the cores
push-vddd-codes: deps layout
	signoff sim $(CONFIG) push_vddd --corner tt,slow,fast --at code=0,15 $(if $(JOBS),-j $(JOBS)) --out build/push_vddd_codes

# the LO's deviation under a 5 mV sine on the core rail at 3, 10 and 30 MHz, tt, outside CI
ripple: deps layout
	signoff sim $(CONFIG) ripple --corner tt --at ripple_mhz=3,10,30 $(if $(JOBS),-j $(JOBS)) --out build/ripple

# the bank's ends oscillating at mid control at slow and fast, outside CI
span: deps layout
	signoff sim $(CONFIG) span --corner slow,fast --out build/span

tank: deps layout
	signoff sim $(CONFIG) tank --corner tt,slow,fast

# the buffer alone through common-mode and amplitude steps of an ideal drive, outside CI
buffer-drive: deps
	signoff sim $(CONFIG) buffer_drive --corner tt,slow,fast

# the buffer and divider through a rising drive frequency at slow and the mixed supply points, outside CI
MIXED := slow_core_high_logic_low,slow_core_low_logic_high,fast_core_high_logic_low,fast_core_low_logic_high
buffer-sweep: deps
	signoff sim signoff/crossings/dill_tank.toml buffer_sweep --corner slow,$(MIXED) --out build/buffer_sweep

# the crossings of the specification's ranges beyond the three sign-off corners, outside CI
CROSSINGS := fast_hot_low,slow_hot_high,fast_cold,slow_passives_low,fast_passives_high
crossings: deps fsm layout
	signoff sim signoff/crossings/dill_tank.toml startup push buffer_loop tank buffer_headroom div8_edges --corner $(CROSSINGS),$(MIXED) --samples 0 --out build/crossings/macro
	signoff sim signoff/crossings/dill_tank.toml cal buffer_switch --corner $(MIXED) --samples 0 --out build/crossings/mixed
	signoff sim signoff/crossings/vco_pair.toml pair --corner $(CROSSINGS)
	signoff sim signoff/crossings/vco_varactor.toml varactor --corner $(CROSSINGS)
	signoff sim signoff/crossings/vco_bank.toml bank --corner $(CROSSINGS)
	signoff sim signoff/crossings/vco_tail.toml tail --corner $(CROSSINGS)

# The configurations run side by side, each run's output kept together, so that the EN pulse run starts
# with the whole macro's runs instead of after them. The settled pushing's eight two-copy runs, one a core,
# follow them: beside them, nine runs then, the EN pulse's cal run passed its 90-minute time-out (CI run on
# 2dc3022).
LAST_CONFIGS := dill_tank_push_low
FIRST_CONFIGS := $(filter-out $(LAST_CONFIGS),$(CONFIGS))

test: deps fsm layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) -k -j $(words $(FIRST_CONFIGS)) --output-sync=target $(FIRST_CONFIGS:%=signoff-%); first=$$?; \
	$(MAKE) -k -j $(words $(LAST_CONFIGS)) --output-sync=target $(LAST_CONFIGS:%=signoff-%) && exit $$first

$(CONFIGS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

plots: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_CELLS)

# The datasheet's curves from a sign-off run of the whole macro and from make model. RUN names them.
datasheet:
	test -n "$(RUN)" || { echo 'make datasheet: set RUN to the run that made the figures' >&2; exit 1; }
	$(PYTHON) doc/plots.py build/signoff/dill_tank --model build/model/fit --run "$(RUN)"

# the macro reads every block's GDS, and both it and the bank read the bank's sizes
build/layout/vco_analog.gds: $(filter-out build/layout/vco_analog.gds,$(LAYOUT_CELLS:%=build/layout/%.gds))
build/layout/vco_analog.gds build/layout/vco_bank.gds: layout/bank_sizes.tcl

build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# The fit at every corner for the datasheet's tuning curves, the comparison with the transistors at tt
model: deps layout
	signoff sim $(CONFIG) model_fit --corner tt,slow,fast --out build/model/fit
	signoff sim $(CONFIG) model --corner tt --out build/model/compare
	cp build/model/compare/spec/model/tt/parameters.json build/model/parameters_tt.json

# Calibration replay on the model, outside CI: 50 extracted bank mismatch samples at each of tt, slow and
# fast, calibrated at five points and judged over 0 to 70 C and VDDC 0.57 to 0.66 V
replay: deps fsm layout
	test -f build/model/parameters_tt.json || $(MAKE) model
	signoff sim signoff/vco_bank.toml bank --corner tt,slow,fast --samples 50 --out build/bank_mismatch
	$(PYTHON) -m model.replay build/model/parameters_tt.json --bank build/bank_mismatch --samples 50 --out build/replay

clean:
	$(MAKE) -C rtl clean
	rm -rf build
