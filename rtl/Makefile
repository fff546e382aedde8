ROOT      := $(abspath $(CURDIR)/..)
BUILD     := $(ROOT)/build/fsm
VLNGGEN   := /usr/local/share/ngspice/scripts/vlnggen
SOURCES   := $(CURDIR)/cal_fsm.sv
TOP       := cal_fsm_cosim

# Verilator starts every signal at zero, so EN low at time zero would never
# give the reset its negedge. --x-initial-edge makes that first edge fire.
VERILATOR_FLAGS := --top-module $(TOP) --x-initial-edge --build-jobs 1 -Wno-DECLFILENAME

.PHONY: all clean

all: $(BUILD)/cal_fsm.so

# vlnggen names its library after a source ending in .v and ignores .sv,
# so it is given a .v link to the source. Verilator reads both as SystemVerilog.
$(BUILD)/cal_fsm.so: $(SOURCES) Makefile
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	ln -s $(SOURCES) $(BUILD)/cal_fsm.v
	cd $(BUILD) && ngspice $(VLNGGEN) -- $(VERILATOR_FLAGS) cal_fsm.v > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/vlnggen.log; exit 1; }

clean:
	rm -rf $(BUILD)
