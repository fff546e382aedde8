* CHIP GRID AND PINS
* Every rail reaches the macro through 0.5 ohm and 1 nH, the chip's grid, pin and bond wire, so the
* ground that the divider and the drivers share with the core moves in the run as it would on the chip.
rcore_grid core_source core_pin 0.5
lcore_grid core_pin vddc 1n
rlogic_grid logic_source logic_pin 0.5
llogic_grid logic_pin vddd 1n
rground_grid 0 ground_pin 0.5
lground_grid ground_pin vss 1n

* TANK INDUCTOR
* off the macro, from its lo pins to the centre tap on VDDC
xinductor_p lo_p vddc tank_inductor
xinductor_n lo_n vddc tank_inductor
