* KIT CELLS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LEAF BLOCKS
.include ../spice/tank_inductor.spice
.include ../spice/vco_pair.spice
.include ../spice/vco_varactor.spice
.include ../spice/vco_bank.spice
.include ../spice/vco_bank_driver.spice
.include ../spice/vco_tail.spice
.include ../spice/vco_buffer.spice
.include ../spice/tspc_div2.spice

* LEVELS ABOVE
.include ../spice/vco_core.spice
.include ../spice/vco_div8.spice
.include ../spice/vco_analog.spice
