# Each corner is timed in a session of its own, because set_driving_cell
# takes its cell from the first library read.
set corner $::env(CAL_FSM_CORNER)
set libraries [dict get {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical LIB_FILES} $corner]
foreach library $::env($libraries) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name reads $value"
    }
    puts "figure $name $value"
}

# TIMING
if {$corner ne "typical"} {
    figure setup_${corner}_ns [worst_slack -max]
    figure hold_${corner}_ns [worst_slack -min]
    exit
}

# LAYOUT
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
figure unrouted_nets $unrouted
figure antenna_violations [check_antennas]

# Tap, fill and decap cells have no signal pin.
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set signal 0
    foreach terminal [$master getMTerms] {
        if {[$terminal getSigType] ni {POWER GROUND}} {
            set signal 1
            break
        }
    }
    if {!$signal} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
figure cells $cells
figure area_um2 [expr {$area / $micron / $micron}]
figure die_area_um2 [expr {[[$block getDieArea] area] / double($micron) / $micron}]

# POWER
# DIV8 runs at 300 MHz, the 2.40 GHz oscillator divided by 8. In the search
# every data net toggles 0.1 times per DIV8 cycle; after DONE only the clocks run.
create_clock -name DIV8 -period [expr {8.0 / 2.40}] [get_ports div8]
set_propagated_clock [all_clocks]
proc total_power_mw {} {
    return [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]
}
set_power_activity -global -activity 0.1
figure logic_power_search_mw [total_power_mw]
set_power_activity -global -activity 0.0
figure logic_power_hold_mw [total_power_mw]
