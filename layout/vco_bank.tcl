drc off
cellname rename (UNNAMED) vco_bank

# DEVICE SIZES
source layout/bank_sizes.tcl

source layout/shapes.tcl

proc cut {layer x y {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires reach past their end vias for the two-edge via enclosure rules.
proc hwire {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.13}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.27}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.27}]
}

# The generators place a device by the lower left of its boundary, so each call gives that offset.
proc place {x y dx dy device name args} {
    box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x - $dx}]um [expr {$y - $dy}]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# Centres a MIM's plate at x y. The metal3 reaches 1.46 um further on the side of the bottom plate
# strap, which a flipped MIM has on its left.
proc place_mim {x y side name {flip 0}} {
    set shift [expr {$flip ? -0.73 : 0.73}]
    place [expr {$x + $shift}] $y [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}] cap_mim_m3_1 $name w $side l $side
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# UNIT CELL
# Origin on the switch's axis. The bottom plates sit high so that one via stack at the
# pull-down drain reaches them, and a, b and on leave upwards to the channel above the row. The
# switch grows downwards with its width, so its gate pad and drain taps stay where they are.
set ring_y [expr {3.37 - $switch_width}]  ;# substrate tap strip below the switch

proc unit_cell {name side} {
    global ring_y plate switch_width
    load $name

    place 0 0 0.79 [expr {-$ring_y}] nfet_01v8_lvt switch w $switch_width l 0.15 nf 1 topc 1 botc 0 viagb 100
    foreach dir {-1 1} device {down_a down_b} {
        place [expr {$dir * 2.45}] 3.79 0.79 0.84 nfet_01v8 $device w 0.42 l 0.15 nf 1 topc 1 botc 0 viagb 100
    }
    place_mim [expr {-$plate}] 2.0 $side mim_p
    place_mim $plate 2.0 $side mim_n 1

    # gate line
    rect metal1 -2.595 4.0 2.595 4.32
    cut via1 0 4.16

    foreach dir {-1 1} {
        # switch to pull-down drain and bottom plate
        rect metal1 [expr {$dir * 0.105}] 3.425 [expr {$dir * 2.345}] 3.845
        cut via1 [expr {$dir * 1.3}] 3.63
        rect metal2 [expr {$dir * 1.3 - 0.2}] 3.38 [expr {$dir * 1.3 + 0.2}] 3.88
        cut via2 [expr {$dir * 1.3}] 3.63 0.14

        # pull-down source to its ring, ring to the switch ring
        rect metal1 [expr {$dir * 2.555}] 2.9 [expr {$dir * 2.785}] 3.5
        rect locali [expr {$dir * 0.8}] 4.545 [expr {$dir * 1.7}] 4.715

        # switch ring down to the vss track
        rect metal1 [expr {$dir * 0.55 - 0.2}] [expr {$ring_y - 0.13}] [expr {$dir * 0.55 + 0.2}] [expr {$ring_y + 0.13}]
        cut via1 [expr {$dir * 0.55}] $ring_y
        vwire metal2 [expr {$dir * 0.55}] $ring_y [expr {$ring_y - 0.87}]
        cut via1 [expr {$dir * 0.55}] [expr {$ring_y - 0.87}]
    }
}

# The single unit of bit 0 carries a whole track each side on its own, more wiring than a unit of
# the other bits, so its MIMs are a little larger to keep its step with theirs.
unit_cell vco_bank_unit $unit_side
unit_cell vco_bank_unit_lsb $lsb_side

# TOP CELL
load vco_bank
box 0 0 0 0

set middle [expr {2.5 * $pitch_x}]

# Bits about a common centroid. Bit 3 fills the outer rows and bit 2 the ends of the inner rows, so
# that each of them needs one track a side in only two rows. S is the spare, tied off like the ring of
# dummies around the array.
set pattern {
    {3 3 3 3}
    {2 S 0 2}
    {2 1 1 2}
    {3 3 3 3}
}

# Every other column is mirrored, so that neighbouring columns face each other with plates of one
# tank net and lo_p and lo_n meet only across a switch.
proc facing {x} {
    global pitch_x
    return [expr {round($x / $pitch_x) % 2 ? 1 : -1}]
}

# Channel above each row, from the cells up: a tracks (a bit with one unit in a column that is not
# mirrored shares its track with b), a gap, b tracks, the gate tracks, and the vss track of the row
# above. Switch node tracks stand 1.2 um apart and the gap keeps the a and b groups 3 um apart,
# because the off-state capacitance of these nodes sets the bank's span and Q.
proc row_y {row} {global pitch_y; return [expr {-$row * $pitch_y}]}
proc gate_track {row index} {return [expr {[row_y $row] + 13.1 + 0.6 * $index}]}
proc vss_track {row} {global ring_y; return [expr {[row_y $row] + $ring_y - 0.87}]}

# Joiners beside the array: vss, then the gates, then the switch nodes of the bits on several rows.
proc joiner {side kind bit} {
    global middle
    switch $kind {
        vss  {set offset 6.4}
        on   {set offset [expr {7.0 + 0.6 * (3 - $bit)}]}
        node {set offset [expr {10.3 + 1.5 * (3 - $bit)}]}
    }
    return [expr {$middle + $side * ($middle + $offset)}]
}

# PULL-UP BARS
# Each pull-up is two 53.5 um bars folded at the bottom, in an order that nests the folds. The
# switch node end leaves at the height of its bit's track in row 2, or of a track free on that side.
set bars(-1) {off0 off2 off1 off3 a3 a1 a2 a0}
set bars(1) {off0 off1 off3 off2 b2 b3 b1 b0}
set terminal_height(-1) {0 5.6 1 8.0 2 6.8 3 9.2}
set terminal_height(1) {0 5.6 1 6.8 2 9.8 3 8.0}
set terminal_row 2
set block_y [expr {[row_y $terminal_row] - 52.45}]
proc bar_x {side name} {
    global bars middle
    return [expr {$middle + $side * ($middle + 20.425 - 0.83 * [lsearch $bars($side) $name])}]
}
proc terminal_y {side bit} {
    global terminal_height terminal_row
    return [expr {[row_y $terminal_row] + [dict get $terminal_height($side) $bit]}]
}

# SWITCH NODE AND GATE TRACKS
for {set row 1} {$row <= 4} {incr row} {
    set units {}
    foreach bit [lindex $pattern [expr {$row - 1}]] column {1 2 3 4} {
        if {[string is integer $bit]} {dict lappend units $bit [expr {$column * $pitch_x}]}
    }
    set bits [lsort [dict keys $units]]
    set heights {}
    set height 5.6
    foreach bit $bits {
        dict set heights $bit a $height
        set columns [dict get $units $bit]
        if {[llength $columns] == 1 && [facing $columns] > 0} {dict set heights $bit b $height}
        set height [expr {$height + 1.2}]
    }
    set height [expr {$height + 1.8}]
    foreach bit $bits {
        if {![dict exists $heights $bit b]} {
            dict set heights $bit b $height
            set height [expr {$height + 1.2}]
        }
    }

    set gate_index 0
    foreach bit $bits {
        set columns [dict get $units $bit]
        foreach side {-1 1} net {a b} {
            set height [dict get $heights $bit $net]
            set y [expr {[row_y $row] + $height}]
            set stubs {}
            foreach x $columns {lappend stubs [expr {$x + $side * [facing $x] * 1.3}]}
            set near [expr {$side < 0 ? [tcl::mathfunc::max {*}$stubs] : [tcl::mathfunc::min {*}$stubs]}]
            set end [joiner $side node $bit]
            if {$row == $terminal_row && $y == [terminal_y $side $bit]} {
                set end [bar_x $side $net$bit]
            }
            hwire metal1 $end $near $y
            lappend node_y($side,$bit) $y
            foreach stub $stubs {
                vwire metal2 $stub [expr {[row_y $row] + 3.63}] $y
                cut via1 $stub $y
            }
        }

        set y [gate_track $row $gate_index]
        incr gate_index
        hwire metal1 [joiner -1 on $bit] [tcl::mathfunc::max {*}$columns] $y
        lappend gate_y($bit) $y
        foreach x $columns {
            vwire metal2 $x [expr {[row_y $row] + 4.16}] $y
            cut via1 $x $y
        }
    }
}

# UNIT ARRAY
# Dummies take every terminal up to the vss track above and strap each top plate to its bottom
# plate on metal4, so extraction sees only shorted devices.
for {set row 0} {$row < 6} {incr row} {
    set y [row_y $row]
    hwire metal1 [joiner -1 vss 0] [joiner 1 vss 0] [vss_track $row]
    cut via1 [joiner -1 vss 0] [vss_track $row]
    cut via1 [joiner 1 vss 0] [vss_track $row]
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $pitch_x}]
        set bit D
        if {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4} {
            set bit [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        }
        set cell [expr {$bit eq "0" ? "vco_bank_unit_lsb" : "vco_bank_unit"}]
        if {[facing $x] > 0} {
            getcell $cell child 0 0 parent ${x}um ${y}um
        } else {
            getcell $cell h child 0 0 parent ${x}um ${y}um
        }
        if {[string is integer $bit]} {
            continue
        }
        set top [vss_track [expr {$row - 1}]]
        foreach offset {-1.3 0 1.3} from {3.63 4.16 3.63} {
            vwire metal2 [expr {$x + $offset}] [expr {$y + $from}] $top
            cut via1 [expr {$x + $offset}] $top
        }
        rect metal4 [expr {$x - 2.7}] [expr {$y + 1.6}] [expr {$x - 1.0}] [expr {$y + 2.4}]
        rect metal4 [expr {$x + 1.0}] [expr {$y + 1.6}] [expr {$x + 2.7}] [expr {$y + 2.4}]
    }
}
hwire metal1 [joiner -1 vss 0] [joiner 1 vss 0] [vss_track -1]
cut via1 [joiner -1 vss 0] [vss_track -1]
cut via1 [joiner 1 vss 0] [vss_track -1]

# JOINERS
for {set bit 0} {$bit < 4} {incr bit} {
    foreach side {-1 1} net {a b} {
        set x [joiner $side node $bit]
        set ends $node_y($side,$bit)
        set y [terminal_y $side $bit]
        if {[lsearch -real $ends $y] < 0} {
            hwire metal1 [bar_x $side $net$bit] $x $y
            lappend ends $y
        }
        set ends [lsort -real $ends]
        if {[llength $ends] > 1} {
            vwire metal2 $x [lindex $ends 0] [lindex $ends end]
            foreach y $ends {cut via1 $x $y}
        }
    }
    set ends [lsort -real $gate_y($bit)]
    set x [joiner -1 on $bit]
    vwire metal2 $x [lindex $ends 0] [lindex $ends end]
    foreach y $ends {cut via1 $x $y}
}

# PULL-UPS
# The terminal ends climb in steps and the folds drop in steps, so no metal1 run crosses a bar.
set pad_top [expr {$block_y + 56.5}]
set pad_bottom [expr {$block_y + 1.0}]
set off_bottom [expr {[vss_track 5] - 1.5}]
foreach side {-1 1} name {pull_a pull_b} {
    set inner [bar_x $side [lindex $bars($side) end]]
    set outer [bar_x $side [lindex $bars($side) 0]]
    set x [expr {min($inner, $outer) - 0.175}]
    box ${x}um ${block_y}um ${x}um ${block_y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 53.5 nx 8 guard 0

    for {set index 0} {$index < 4} {incr index} {
        set net [lindex $bars($side) [expr {7 - $index}]]
        set far [bar_x $side $net]
        vwire metal1 $far $pad_top [terminal_y $side [string index $net 1]]

        set off [lindex $bars($side) $index]
        set bit [string index $off 3]
        set x [bar_x $side $off]
        set y [expr {[terminal_y $side 0] + 0.6 * $index}]
        set riser [expr {$outer + $side * (1.0 + 0.6 * $index)}]
        vwire metal1 $x $pad_top $y
        hwire metal1 $x $riser $y
        cut via1 $riser $y
        set bottom [expr {$off_bottom - 0.6 * $bit}]
        vwire metal2 $riser $y $bottom
        cut via1 $riser $bottom
        set off_x($side,$bit) $riser

        set y [expr {$block_y - 0.6 - 0.6 * (3 - $index)}]
        vwire metal1 $x $pad_bottom $y
        vwire metal1 $far $pad_bottom $y
        hwire metal1 $x $far $y
    }
}
for {set bit 0} {$bit < 4} {incr bit} {
    hwire metal1 $off_x(-1,$bit) $off_x(1,$bit) [expr {$off_bottom - 0.6 * $bit}]
}

# TANK STRAPS
# Metal4 straps run down the plate columns over the active rows only, from a bar in the channel above
# row 1 (lo_p) or above row 5 (lo_n), so that neither strap nor bar runs over the dummies. The straps
# are narrow because their edges, not their width, carry most of their capacitance.
set strap_half 0.3
set top_bar [expr {[row_y 1] + 9.0}]
set bottom_bar [expr {[row_y 5] + 9.0}]
# The spare's plates are tied to vss, so the straps of its column hop over it on metal5.
proc strap {x y0 y1 column} {
    global strap_half pattern
    set hops {}
    for {set row 1} {$row <= 4} {incr row} {
        if {[lindex $pattern [expr {$row - 1}] [expr {$column - 1}]] eq "S"} {lappend hops [expr {[row_y $row] + 2.0}]}
    }
    set bottom [expr {min($y0, $y1)}]
    foreach y $hops {
        rect metal4 [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] [expr {$y - 4.6}]
        foreach end {-4.6 4.6} {
            rect metal4 [expr {$x - 0.8}] [expr {$y + $end - 0.8}] [expr {$x + 0.8}] [expr {$y + $end + 0.8}]
            cut via4 $x [expr {$y + $end}] 0.59
        }
        rect metal5 [expr {$x - 0.8}] [expr {$y - 5.4}] [expr {$x + 0.8}] [expr {$y + 5.4}]
        set bottom [expr {$y + 4.6}]
    }
    rect metal4 [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] [expr {max($y0, $y1)}]
}

set strap_left [expr {$pitch_x - $plate - $strap_half}]
set strap_right [expr {4 * $pitch_x + $plate + $strap_half}]
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {$column * $pitch_x}]
    set x_p [expr {$x - [facing $x] * $plate}]
    set x_n [expr {$x + [facing $x] * $plate}]
    strap $x_p [expr {[row_y 4] + 2.0}] $top_bar $column
    strap $x_n $bottom_bar [expr {[row_y 1] + 2.0}] $column
}
rect metal4 $strap_left [expr {$top_bar - $strap_half}] $strap_right [expr {$top_bar + $strap_half}]
rect metal4 $strap_left [expr {$bottom_bar - $strap_half}] $strap_right [expr {$bottom_bar + $strap_half}]

# VSS JOINERS
foreach side {-1 1} {
    vwire metal2 [joiner $side vss 0] [vss_track 5] [vss_track -1]
}

# PORTS
proc port_box {net layer x y {half 0.13}} {
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $net c $layer
    port make
}
port_box lo_p metal4 $middle $top_bar 0.3
port_box lo_n metal4 $middle $bottom_bar 0.3
for {set bit 3} {$bit >= 0} {incr bit -1} {
    port_box on$bit metal2 [joiner -1 on $bit] [lindex [lsort -real $gate_y($bit)] end]
}
for {set bit 3} {$bit >= 0} {incr bit -1} {
    port_box off$bit metal1 $off_x(-1,$bit) [expr {$off_bottom - 0.6 * $bit}]
}
port_box vss metal2 [joiner -1 vss 0] [vss_track -1]

select top cell
gds write build/layout/vco_bank.gds
quit -noprompt
