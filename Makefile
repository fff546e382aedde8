# dill-tank: benches, calibration logic and checks

CONFIG := signoff/dill_tank.toml
CORNER ?= tt
TEMP ?=
VDDC ?=
PYTHON ?= python3

# signoff's corner for each process name that the make targets take
corner_tt := tt
corner_ss := slow
corner_ff := fast
signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER=$(CORNER) is not one of tt, ss, ff))
at = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDDC),--at vdd=$(VDDC))

.PHONY: all deps fsm typical cal push tank test layout model clean

all: test

deps: build/deps.stamp

build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	touch $@

fsm:
	$(MAKE) -C rtl

typical: deps fsm
	signoff sim $(CONFIG) cal --corner tt

cal: deps fsm
	signoff sim $(CONFIG) cal --corner $(signoff_corner) $(at)

push: deps
	signoff sim $(CONFIG) push --corner $(signoff_corner) $(at)

tank: deps
	signoff sim $(CONFIG) tank --corner tt,slow,fast

test: deps fsm
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

layout:
	@echo "make layout: the core is not drawn yet (pair, varactors, bank and tail stay schematic)" >&2; exit 1

model:
	@echo "make model: the Verilog-A model is not built yet" >&2; exit 1

clean:
	$(MAKE) -C rtl clean
	rm -rf build
