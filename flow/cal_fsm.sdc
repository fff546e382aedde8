# CLOCKS
# REF is timed at its least high time, so every path from a rising to a
# falling edge, the count read included, is checked at the shortest high phase.
# The paths from a falling to a rising edge, the code to the bank drivers
# included, lose the rest of the period to uncertainty, so they are checked at
# the least low time.
set ref_period 31.25
set ref_high 14.0
set ref_low 15.6
create_clock -name REF -period $ref_period -waveform [list 0 $ref_high] [get_ports ref_clk]
set_clock_uncertainty -setup [expr {$ref_period - $ref_high - $ref_low}] \
    -fall_from [get_clocks REF] -rise_to [get_clocks REF]

# The fast tank oscillates at up to about 2.80 GHz (code 0, VCTRL 0.2 V), so
# DIV8 is timed at 370 MHz, which covers an oscillator of 2.96 GHz.
create_clock -name DIV8 -period 2.7 [get_ports div8]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVE AND LOAD
# Every input, DIV8 too, comes from an inverter about the size of inv_2.
# The outputs drive the bank driver inverters (inv_1 and inv_2) and their route.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# OUTPUTS
# The code changes on the REF falling edge and must reach the bank drivers 6 ns
# before the rising edge that opens the next window.
set_output_delay -max 6.0 -clock REF [all_outputs]
set_output_delay -min 0.0 -clock REF [all_outputs]

# CROSSINGS
# The two clocks are asynchronous.
# The window enters the DIV8 domain through a two-flop synchroniser.
set_false_path -from [get_clocks REF] -to [get_pins window_sync*/D]

# The REF side reads the count on the falling edge after it closes the window.
# The count stops within three DIV8 cycles of the close (11.5 ns with a 2.09 GHz
# oscillator), so what is left of the high phase bounds every path from DIV8 to
# REF, datapath only, synchronisers included. The next clear comes after the
# next window opens, at least a low phase after the read, so hold is not timed.
set_max_delay [expr {$ref_high - 11.5}] -ignore_clock_latency -from [get_clocks DIV8] -to [get_clocks REF]
set_false_path -hold -from [get_clocks DIV8] -to [get_clocks REF]

# CALIBRATION ERROR
# The over-range flag leaves the DIV8 domain through the CAL_ERR gate alone,
# so that a stopped REF still raises the pin. It is a status that holds until EN
# falls and is set at least 50 ns before DONE, so the path is bounded to half a
# REF period rather than to the count read.
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_clocks DIV8] -to [get_ports cal_err]

# ENABLE
# EN clears every register without a clock. Its release is synchronised to REF
# (en_sync), and every other register keeps its reset value until en_sync[1]
# rises, so recovery and removal are not timed. The clear is still bounded to
# half a REF period from the pin.
set_input_delay 0.0 -clock REF [get_ports en]
set_max_delay 15.6 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
