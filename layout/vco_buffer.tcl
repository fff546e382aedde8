drc off
cellname rename (UNNAMED) vco_buffer

proc place {x y device name args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

source layout/shapes.tcl

# FLOORPLAN
# The front row (pair, tail, mirror, bias) sits over its own routing channel, and the stage chain is one
# row of cells at the bottom left. The feedback resistor stands at the left above the cell row, and the
# coupling MIM sits above the self-biased stage. The pair is centred on x = 0.
set half_width 50.0
set height 39.7
set strap 2.5
set stage_base 9.5   ;# feedback resistor
set front_base 31.0

# stage row: rails, the nfets' top, the gap bar, the pfets' bottom, footer nodes, enable
set vss_rail 2.0
set n_top 5.2
set gap_bar 5.7
set p_bottom 6.2
set vddd_rail 9.6
set foot_bar 4.0
set en_line 10.8

# ROUTING CHANNEL
# One metal2 track a net at 1 um pitch under the front row. Every terminal comes down on metal1 to its
# track, and each track is drawn at the end over the span of its drops. The pair output takes the row next
# to the devices, so that its own drops are short, and the row below holds a net that runs elsewhere in x.
# That took 1.4 fF of enable off the pair output.
set track {}
foreach {net y} {
    front.pair_out 30.0 front.bias_r 29.0 front.en 28.0 front.vss 27.0 front.vddd 26.0 front.tail 25.0
    front.bias 24.0 front.mirror 23.0
} {
    dict set track $net $y
}
set reach {}

proc touch {key x} {
    global reach
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

proc drop {channel net x0 x1 top} {
    global track
    set y [dict get $track $channel.$net]
    set x [expr {($x0 + $x1) / 2.0}]
    rect metal1 $x0 [expr {$y - 0.25}] $x1 $top
    via1 $x $y
    touch $channel.$net $x
}

# metal3 from a track down or up to y, through a via2 on the track
proc riser {channel net x y} {
    global track
    set ty [dict get $track $channel.$net]
    rect metal3 [expr {$x - 0.15}] [expr {min($ty, $y) - 0.25}] [expr {$x + 0.15}] [expr {max($ty, $y) + 0.25}]
    via2 $x $ty
    touch $channel.$net $x
}

# DEVICES
# The generator's strips start 0.455 um right of the origin at a pitch of l + 0.29, and its diffusion
# starts 0.475 um up. Gate pads sit above the diffusion, 0.205 um up on a pfet and 0.16 um on an nfet.
# Every device has its guard ring tied by the ring's left metal1 and its gates joined by a line over the
# ring that comes down 0.3 um right of it.
proc device {channel x y kind name w l nets gate bulk} {
    set nf [expr {[llength $nets] - 1}]
    place $x $y $kind $name w $w l $l nf $nf topc 1 botc 0 guard 1 viagl 100
    set pitch [expr {$l + 0.29}]
    set pfet [string match pfet* $kind]
    set top [expr {$y + 0.475 + $w}]
    set ring_top [expr {$top + ($pfet ? 0.92 : 0.87)}]
    set ring_right [expr {$x + 1.225 + $pitch * $nf}]
    set pad [expr {$top + ($pfet ? 0.205 : 0.16)}]
    set half_pad [expr {$l < 0.3 ? 0.145 : $l / 2.0 - 0.02}]

    for {set s 0} {$s <= $nf} {incr s} {
        set x0 [expr {$x + 0.455 + $pitch * $s}]
        drop $channel [lindex $nets $s] $x0 [expr {$x0 + 0.23}] [expr {$y + 0.6}]
    }
    drop $channel $bulk [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.1}]

    set line [expr {$ring_top + 0.15}]
    set column [expr {$ring_right + 0.3}]
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {$x + 0.57 + $pitch * ($k + 0.5)}]
        rect metal1 [expr {$centre - $half_pad}] $pad [expr {$centre + $half_pad}] [expr {$line + 0.3}]
    }
    rect metal1 [expr {$x + 0.57 + $pitch * 0.5 - $half_pad}] $line [expr {$column + 0.3}] [expr {$line + 0.3}]
    if {[string match ^* $gate]} {
        # up to a metal2 bar at that height instead of down to a track
        set bar [string range $gate 1 end]
        rect metal1 $column $line [expr {$column + 0.3}] [expr {$bar + 0.25}]
        via1 [expr {$column + 0.15}] $bar
    } else {
        drop $channel $gate $column [expr {$column + 0.3}] [expr {$line + 0.3}]
    }
    return [expr {$column + 0.3}]
}

proc contact {x0 y} {
    rect mcon [expr {$x0 + 0.09}] [expr {$y + 0.75}] [expr {$x0 + 0.26}] [expr {$y + 2.55}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y + 0.7}] [expr {$x0 + 0.3}] [expr {$y + 2.6}]
}

# Snake resistor with an even number of legs, so both ends are at the bottom. The ends are li only and
# get a metal1 contact here.
proc resistor {channel x y name legs length left right} {
    place $x $y res_high_po_0p35 $name l $length nx $legs snake 1 guard 1 viagl 100
    foreach {end net} [list 0.565 $left [expr {0.565 + 0.83 * ($legs - 1)}] $right] {
        set x0 [expr {$x + $end}]
        contact $x0 $y
        drop $channel $net [expr {$x0 + 0.05}] [expr {$x0 + 0.3}] [expr {$y + 1.0}]
    }
    drop $channel vss [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.1}]
    return [expr {$x + 0.83 * ($legs - 1) + 1.565}]
}

# INPUT PAIR
# Ten fingers in one well on the tail: dummy, A A B B A A B B, dummy (A is XPP on lo_p, B is XPN on lo_n).
# The row is a mirror image of itself with A and B exchanged, and so is the gate wiring above it.
set pitch 0.64
set pair_x -3.77
set nets {tail tail mirror tail pair_out tail mirror tail pair_out tail tail}
place $pair_x $front_base pfet_01v8_lvt pair w 1.5 l 0.35 nf 10 topc 1 botc 0 guard 1 viagl 100 viagr 100
for {set s 0} {$s <= 10} {incr s} {
    set x0 [expr {$pair_x + 0.455 + $pitch * $s}]
    drop front [lindex $nets $s] $x0 [expr {$x0 + 0.23}] [expr {$front_base + 0.6}]
}
drop front tail [expr {$pair_x - 0.115}] [expr {$pair_x + 0.115}] [expr {$front_base + 0.1}]
drop front tail [expr {-$pair_x - 0.115}] [expr {-$pair_x + 0.115}] [expr {$front_base + 0.1}]

# dummy gates to the end strips
set pad_bottom [expr {$front_base + 2.18}]
set pad_top [expr {$front_base + 2.41}]
mirrored metal1 [expr {$pair_x + 0.455}] [expr {$front_base + 1.8}] [expr {$pair_x + 0.685}] $pad_top
mirrored metal1 [expr {$pair_x + 0.455}] $pad_bottom [expr {$pair_x + 1.045}] $pad_top

# GATE BUSES
# Each half has a lower bus for its outer unit and an upper bus for its inner one. lo_p takes the lower
# left and upper right, lo_n the mirror of that. The crossing is on metal3 at two heights 0.8 um apart.
set lower [expr {$front_base + 3.4}]
set upper [expr {$front_base + 4.1}]
set cross_n [expr {$front_base + 4.8}]
set cross_p [expr {$front_base + 5.6}]
set pin_x 2.9

proc finger {k} {
    global pair_x pitch
    return [expr {$pair_x + 0.57 + $pitch * ($k + 0.5)}]
}

foreach {k bus} [list 1 $lower 2 $lower 3 $upper 4 $upper] {
    set x [finger $k]
    mirrored metal1 [expr {$x - 0.155}] $pad_bottom [expr {$x + 0.155}] [expr {$bus + 0.25}]
    via1 $x $bus
    via1 [expr {-$x}] $bus
}
mirrored metal2 [expr {-$pin_x - 0.25}] [expr {$lower - 0.15}] [expr {[finger 2] + 0.25}] [expr {$lower + 0.15}]
mirrored metal2 [expr {[finger 3] - 0.25}] [expr {$upper - 0.15}] [expr {[finger 4] + 0.25}] [expr {$upper + 0.15}]

# pins down to the lower buses
set pin_bottom [expr {$height - 1.0}]
foreach side {-1 1} {
    set x [expr {$side * $pin_x}]
    rect metal4 [expr {$x - 0.5}] $pin_bottom [expr {$x + 0.5}] $height
    via3 $x [expr {$pin_bottom + 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$lower - 0.25}] [expr {$x + 0.2}] [expr {$pin_bottom + 0.7}]
    via2 $x $lower
}

# crossing to the far upper buses
foreach {side y} [list -1 $cross_p 1 $cross_n] {
    set start [expr {$side * $pin_x}]
    set end [expr {-$side * 0.5}]
    rect metal3 [expr {min($start, $end) - 0.25}] [expr {$y - 0.2}] [expr {max($start, $end) + 0.25}] [expr {$y + 0.2}]
    via2 $end $y
    rect metal2 [expr {$end - 0.25}] $upper [expr {$end + 0.25}] $y
}

# TAIL AND REFERENCE
# Fifteen fingers a side, mirrored about the pair: dummy, twelve tail units, one reference unit at the
# inner end and a dummy on the bias net. Odd strips up to the reference are VDDD, even ones the tail.
set tail_pitch 0.79
set tail_x -19.0
place $tail_x $front_base pfet_01v8_lvt tail_left w 5 l 0.5 nf 15 topc 1 botc 0 guard 1 viagl 100
place [expr {-$tail_x - 12.99}] $front_base pfet_01v8_lvt tail_right w 5 l 0.5 nf 15 topc 1 botc 0 guard 1 viagl 100
select cell tail_right
sideways

proc tail_drop {net x0 top} {
    drop front $net $x0 [expr {$x0 + 0.23}] $top
    drop front $net [expr {-$x0 - 0.23}] [expr {-$x0}] $top
}

for {set s 0} {$s <= 15} {incr s} {
    if {$s >= 14} {
        set net bias
    } elseif {$s % 2 == 1 || $s == 0} {
        set net vddd
    } else {
        set net tail
    }
    tail_drop $net [expr {$tail_x + 0.455 + $tail_pitch * $s}] [expr {$front_base + 0.6}]
}
tail_drop vddd [expr {$tail_x - 0.115}] [expr {$front_base + 0.1}]

# gate line over the units and the bias dummy, with the reference's drain up to it
set gate_bottom [expr {$front_base + 5.68}]
set gate_top [expr {$front_base + 5.91}]
mirrored metal1 [expr {$tail_x + 0.735 + $tail_pitch}] $gate_bottom [expr {$tail_x + 0.685 + $tail_pitch * 15}] $gate_top
foreach s {14 15} {
    set x0 [expr {$tail_x + 0.455 + $tail_pitch * $s}]
    mirrored metal1 $x0 [expr {$front_base + 5.4}] [expr {$x0 + 0.23}] $gate_top
}
mirrored metal1 [expr {$tail_x + 0.455}] [expr {$front_base + 5.4}] [expr {$tail_x + 0.685}] $gate_top
mirrored metal1 [expr {$tail_x + 0.455}] $gate_bottom [expr {$tail_x + 1.195}] $gate_top

# FRONT ROW, LEFT: MIRROR LOAD, LOAD RESISTOR, BIAS PULL-UP
resistor front -22.66 $front_base load 2 5.99 pair_out mirror
device front -26.2 $front_base nfet_01v8_lvt mirror_out 2 0.15 {vss pair_out} mirror vss
device front -29.8 $front_base nfet_01v8_lvt mirror_in 2 0.15 {vss mirror} mirror vss
device front -33.45 $front_base pfet_01v8 bias_pullup 0.42 0.15 {vddd bias} en vddd

# FRONT ROW, RIGHT: BIAS SWITCH AND REFERENCE RESISTOR
device front 20.35 $front_base nfet_01v8 bias_switch 1 0.15 {vss bias_r} en vss
resistor front 23.7 $front_base bias_resistor 28 5.99 bias_r bias

# FEEDBACK RESISTOR
# A four-leg snake at the left above the cell row. Its right end (stage_in) rises to the MIM's bottom
# plate, and its left end (loop_in) runs left on metal2 to its pin.
set legs 4
set live [expr {-48.3 + 0.565 + 0.83 * 15 + 0.175}]
set resistor_x [expr {$live - 0.565 - 0.83 * ($legs - 1) - 0.175}]
place $resistor_x $stage_base res_high_po_0p35 feedback l 6.0 nx $legs snake 1 guard 1 viagl 100
set loop_in_x [expr {$resistor_x + 0.74}]
foreach x [list $loop_in_x $live] {
    contact [expr {$x - 0.175}] $stage_base
    via1 $x [expr {$stage_base + 1.0}]
}
rect metal1 [expr {$resistor_x - 0.115}] $vss_rail [expr {$resistor_x + 0.115}] [expr {$stage_base + 0.1}]

# loop_in left on metal2, clear of the VSS strap
set loop_in_pin -46.36
rect metal2 [expr {$loop_in_pin - 0.25}] [expr {$stage_base + 0.85}] [expr {$loop_in_x + 0.25}] [expr {$stage_base + 1.15}]
via2 $loop_in_pin [expr {$stage_base + 1.0}]
rect metal3 [expr {$loop_in_pin - 0.25}] 0 [expr {$loop_in_pin + 0.25}] [expr {$stage_base + 1.25}]
rect metal2 [expr {$live - 0.25}] [expr {$stage_base + 0.85}] [expr {$live + 0.25}] [expr {$stage_base + 1.8}]
via2 $live [expr {$stage_base + 1.6}]

# COUPLING MIM
# above the self-biased stage, its bottom plate reached from the resistor on metal3 and dropped onto the
# stage's gate bar
set cap_x -32.8
set cap_y 14.5
set bar 13.5
set cap_width 5
set cap_height 5
place $cap_x $cap_y cap_mim_m3_1 couple w $cap_width l $cap_height
rect metal3 [expr {$live - 0.25}] [expr {$stage_base + 1.35}] [expr {$live + 0.25}] [expr {$cap_y + 2.5}]
rect metal3 [expr {$live - 0.25}] [expr {$cap_y + 2.0}] [expr {$cap_x + 0.5}] [expr {$cap_y + 2.5}]
set stub_x [expr {$cap_x + 1.3}]
rect metal3 [expr {$stub_x - 0.25}] [expr {$bar - 0.25}] [expr {$stub_x + 0.25}] [expr {$cap_y + 0.3}]
via2 $stub_x $bar

# pair output down onto the top plate from above
set via_y [expr {$cap_y + $cap_height + 2.4}]
set plate_x [expr {$cap_x + 2.2}]
riser front pair_out $plate_x $via_y
via3 $plate_x $via_y
rect metal4 [expr {$plate_x - 0.3}] [expr {$cap_y + 3.6}] [expr {$plate_x + 0.3}] $via_y

# STAGE ROW
# The stages and drivers are drawn like standard cells: nfets with their diffusion tops on one line,
# pfets with their bottoms on the next, one poly bar joining every gate of a cell between them, one
# n-well with its ntap rail above and one ptap rail below. Rail nets leave each strip on metal2 away from
# the gap, and each cell's output joins its drain strips on a metal2 bar in the gap, which runs on to the
# next cell's gate. The generator pads l = 0.15 fingers above and below alternately, so every pad row is
# joined on metal1 and the poly bar ties the two sides together.

proc via1v {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 and via2 stacked on a strip, for a footer node on metal3
proc stack {x y} {
    via1v $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pitch_of {l nf} {
    return [expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29}]
}

# pads of finger k: 1 below the channel, 2 above, 3 both
proc pad_sides {l nf top_only k} {
    if {$top_only} {
        return 2
    }
    if {$l < 0.2 && $nf > 1} {
        return [expr {$k % 2 ? 2 : 1}]
    }
    return 3
}

# metal1 over the pads on one side, grown past the minimum area
proc pad_row {x0 pitch l nf top_only side y0 y1 {reach {}}} {
    set half [expr {$l < 0.2 ? 0.145 : 0.155}]
    set low {}
    set high {}
    for {set k 0} {$k < $nf} {incr k} {
        if {[pad_sides $l $nf $top_only $k] & $side} {
            set centre [expr {$x0 + 0.145 + ($k + 0.5) * $pitch}]
            if {$low eq {}} {
                set low [expr {$centre - $half}]
            }
            set high [expr {$centre + $half}]
        }
    }
    if {$reach ne {}} {
        set low [expr {min($low, $reach)}]
        set high [expr {max($high, $reach)}]
    }
    set short [expr {0.37 - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2.0}]
        set high [expr {$high + $short / 2.0}]
    }
    rect metal1 $low $y0 $high $y1
}

# One strip's way out: a rail net on metal2 to its rail, a footer node up to metal3, any other net on
# metal2 to the gap bar.
proc strip {x net from to} {
    global vss_rail vddd_rail gap_bar foot_bar
    if {$net eq "vss" || $net eq "vddd"} {
        set rail [expr {$net eq "vss" ? $vss_rail : $vddd_rail}]
        via1v $x $from
        via1v $x $rail
        rect metal2 [expr {$x - 0.13}] [expr {min($from, $rail)}] [expr {$x + 0.13}] [expr {max($from, $rail)}]
    } elseif {[string match foot* $net]} {
        global foot_reach
        stack $x $foot_bar
        dict lappend foot_reach $net $x
    } else {
        via1v $x $to
        rect metal2 [expr {$x - 0.13}] [expr {min($to, $gap_bar) - 0.13}] [expr {$x + 0.13}] [expr {max($to, $gap_bar) + 0.13}]
    }
}

# nfet with its diffusion's top on n_top and its left edge at x; returns the diffusion's right edge
proc nfet {x kind name w nf nets} {
    global n_top
    set l 0.15
    set top_only [expr {$nf == 1}]
    set bottom [expr {$n_top - $w}]
    place $x [expr {$bottom - ($top_only ? 0.13 : 0.44)}] $kind $name w $w l $l nf $nf topc 1 botc [expr {!$top_only}] guard 0
    set pitch [pitch_of $l $nf]
    for {set s 0} {$s <= $nf} {incr s} {
        strip [expr {$x + 0.145 + $pitch * $s}] [lindex $nets $s] [expr {$bottom + 0.25}] [expr {$n_top - 0.25}]
    }
    if {!$top_only} {
        pad_row $x $pitch $l $nf 0 1 [expr {$bottom - 0.45}] [expr {$bottom - 0.16}]
    }
    return [expr {$x + $nf * $pitch + 0.29}]
}

# pfet with its diffusion's bottom on p_bottom and its left edge at x; the top pad row is returned as
# "y0 y1" through the variable named by top_pads
proc pfet {x kind name w l nf nets top_only top_pads} {
    global p_bottom
    upvar $top_pads pads
    set bottom_pads [expr {!$top_only}]
    place [expr {$x - 0.18}] [expr {$p_bottom - ($top_only ? 0.31 : 0.5)}] $kind $name w $w l $l nf $nf topc 1 botc $bottom_pads guard 0
    set pitch [pitch_of $l $nf]
    set top [expr {$p_bottom + $w}]
    # a narrow hold pfet takes both its vias at the middle, clear of its pad
    set inner [expr {$w < 1 ? $p_bottom + $w / 2.0 : $p_bottom + 0.25}]
    set outer [expr {$w < 1 ? $inner : $top - 0.25}]
    for {set s 0} {$s <= $nf} {incr s} {
        strip [expr {$x + 0.145 + $pitch * $s}] [lindex $nets $s] $outer $inner
    }
    if {$bottom_pads} {
        pad_row $x $pitch $l $nf 0 1 [expr {$p_bottom - 0.435}] [expr {$p_bottom - 0.205}]
    }
    set pads [list [expr {$top + 0.205}] [expr {$top + 0.495}]]
    return [expr {$x + $nf * $pitch + 0.29}]
}

# One cell: nfet and pfet from x with their gates joined. The input lands from the left on a via at the
# nfet's inner pad row, unless input is "top", when it is reached at the pfet's outer pad row. Returns
# the cell's right edge and the x of its input via.
proc cell {x input n_kind n_name n_w n_nf n_nets p_kind p_name p_w p_l p_nf p_nets} {
    global n_top p_bottom
    set p_top_only [expr {$p_nf == 1}]
    set n_right [nfet $x $n_kind $n_name $n_w $n_nf $n_nets]
    set p_right [pfet $x $p_kind $p_name $p_w $p_l $p_nf $p_nets $p_top_only top_pads]

    set n_pitch [pitch_of 0.15 $n_nf]
    set p_pitch [pitch_of $p_l $p_nf]
    set land [expr {$x - 0.35}]
    if {$input eq "left"} {
        pad_row $x $n_pitch 0.15 $n_nf [expr {$n_nf == 1}] 2 [expr {$n_top + 0.16}] [expr {$n_top + 0.39}] [expr {$land - 0.13}]
        via1v $land [expr {$n_top + 0.275}]
    } else {
        pad_row $x $n_pitch 0.15 $n_nf [expr {$n_nf == 1}] 2 [expr {$n_top + 0.16}] [expr {$n_top + 0.39}]
    }
    lassign $top_pads y0 y1
    if {$input eq "top"} {
        pad_row $x $p_pitch $p_l $p_nf $p_top_only 2 $y0 $y1 [expr {$land - 0.13}]
        via1v $land [expr {($y0 + $y1) / 2.0}]
    } elseif {$input eq "right"} {
        # the enable cell takes its gate from above, beyond the hold pfet's drain
        set land [expr {$p_right + 0.3}]
        pad_row $x $p_pitch $p_l $p_nf $p_top_only 2 $y0 $y1 [expr {$land + 0.13}]
        via1v $land [expr {($y0 + $y1) / 2.0}]
    } else {
        pad_row $x $p_pitch $p_l $p_nf $p_top_only 2 $y0 $y1
    }

    # one poly bar over both inner pad rows
    set half [expr {$p_l / 2.0 + 0.03}]
    set low [expr {$x + 0.145 + 0.5 * min($n_pitch, $p_pitch) - 0.2}]
    set high [expr {max($x + 0.145 + ($n_nf - 0.5) * $n_pitch + 0.2, $x + 0.145 + ($p_nf - 0.5) * $p_pitch + $half + 0.05)}]
    rect poly $low [expr {$n_top + 0.12}] $high [expr {$p_bottom - 0.12}]
    return [list [expr {max($n_right, $p_right, $land + 0.13)}] $land]
}

# output bar of a cell, from its first drain strip on to x1
proc output_bar {x0 x1} {
    global gap_bar
    rect metal2 [expr {$x0 - 0.13}] [expr {$gap_bar - 0.13}] [expr {$x1 + 0.13}] [expr {$gap_bar + 0.13}]
}

# Self-biased stage, its footers and hold pfet, replica, its footers and hold pfet, drivers. Three units
# each in the self-biased stage and the replica; their nfets are drawn as two fingers of 1.5 um, so that
# the footer node's via fits beside the drain's.
set foot_reach {}
set row_left [expr {$live + 3.625}]
set space 0.9
set x $row_left
lassign [cell $x top nfet_01v8_lvt stage_n 1.5 2 {foot1 loop_out foot1} \
    pfet_01v8_lvt stage_p 1.5 0.35 3 {vddd loop_out vddd loop_out}] right stage_input
set stage_drain [expr {$x + 0.145 + 0.48}]
set x [expr {$right + $space}]
lassign [cell $x right nfet_01v8 stage_foot 2 3 {vss foot1 vss foot1} \
    pfet_01v8 stage_hold 0.42 0.15 1 {vddd loop_out}] right hold1_gate
set x [expr {$right + $space}]
lassign [cell $x left nfet_01v8_lvt replica_n 1.5 2 {foot2 y foot2} \
    pfet_01v8_lvt replica_p 1.5 0.35 3 {vddd y vddd y}] right replica_input
output_bar $stage_drain $replica_input
set replica_drain [expr {$x + 0.145 + 0.48}]
set x [expr {$right + $space}]
lassign [cell $x right nfet_01v8 replica_foot 2 3 {vss foot2 vss foot2} \
    pfet_01v8 replica_hold 0.42 0.15 1 {vddd y}] right hold2_gate
set x [expr {$right + $space}]
lassign [cell $x left nfet_01v8 driver_n 1 2 {vss v vss} pfet_01v8 driver_p 1.5 0.15 2 {vddd v vddd}] right driver_input
output_bar $replica_drain $driver_input
set driver_drain [expr {$x + 0.145 + 0.48}]
set x [expr {$right + $space}]
lassign [cell $x left nfet_01v8 output_n 0.75 2 {vss out vss} pfet_01v8 output_p 1.5 0.15 2 {vddd out vddd}] right output_input
output_bar $driver_drain $output_input
set output_drain [expr {$x + 0.145 + 0.48}]
set row_right $right

# footer nodes
dict for {net columns} $foot_reach {
    rect metal3 [expr {[tcl::mathfunc::min {*}$columns] - 0.25}] [expr {$foot_bar - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$columns] + 0.25}] [expr {$foot_bar + 0.25}]
}

# rails, taps and the well
rect nwell [expr {$row_left - 0.8}] [expr {$p_bottom - 0.5}] [expr {$row_right + 0.6}] [expr {$vddd_rail + 0.6}]
set tap_low [expr {$row_left - 0.6}]
set tap_high [expr {$row_right + 0.4}]
rect ntap $tap_low [expr {$vddd_rail - 0.4}] $tap_high [expr {$vddd_rail + 0.4}]
rect locali [expr {$tap_low + 0.1}] [expr {$vddd_rail - 0.3}] [expr {$tap_high - 0.1}] [expr {$vddd_rail + 0.3}]
rect nsc [expr {$tap_low + 0.2}] [expr {$vddd_rail - 0.2}] [expr {$tap_high - 0.2}] [expr {$vddd_rail + 0.2}]
rect mcon [expr {$tap_low + 0.3}] [expr {$vddd_rail - 0.1}] [expr {$tap_high - 0.3}] [expr {$vddd_rail + 0.1}]
rect metal1 $tap_low [expr {$vddd_rail - 0.25}] [expr {$half_width - 1.12}] [expr {$vddd_rail + 0.25}]
rect ptap $tap_low [expr {$vss_rail - 0.4}] $tap_high [expr {$vss_rail + 0.4}]
rect locali [expr {$tap_low + 0.1}] [expr {$vss_rail - 0.3}] [expr {$tap_high - 0.1}] [expr {$vss_rail + 0.3}]
rect psc [expr {$tap_low + 0.2}] [expr {$vss_rail - 0.2}] [expr {$tap_high - 0.2}] [expr {$vss_rail + 0.2}]
rect mcon [expr {$tap_low + 0.3}] [expr {$vss_rail - 0.1}] [expr {$tap_high - 0.3}] [expr {$vss_rail + 0.1}]
rect metal1 [expr {-$half_width + 0.5}] [expr {$vss_rail - 0.25}] $tap_high [expr {$vss_rail + 0.25}]
via1 [expr {$half_width - 1.25}] $vddd_rail
via2 [expr {$half_width - 1.25}] $vddd_rail

# stage input down from the MIM's stub
rect metal2 [expr {$stub_x - 0.25}] [expr {$bar - 0.15}] [expr {$stage_input + 0.13}] [expr {$bar + 0.15}]
rect metal2 [expr {$stage_input - 0.13}] [expr {$p_bottom + 1.5}] [expr {$stage_input + 0.13}] [expr {$bar + 0.15}]

# stage output left to its pin, the last output right to its own
set loop_out_x [expr {$loop_in_pin + 1.2}]
output_bar $loop_out_x $stage_drain
via2 $loop_out_x $gap_bar
rect metal3 [expr {$loop_out_x - 0.25}] 0 [expr {$loop_out_x + 0.25}] [expr {$gap_bar + 0.25}]
set out_x 46.2
output_bar $output_drain $out_x
via2 $out_x $gap_bar
rect metal3 [expr {$out_x - 0.25}] 0 [expr {$out_x + 0.25}] [expr {$gap_bar + 0.25}]

# enable from the front channel down to its pin, with the hold gates on a metal2 line above the row
set en_x 17.975
foreach gate [list $hold1_gate $hold2_gate] {
    rect metal2 [expr {$gate - 0.13}] [expr {$p_bottom + 0.5}] [expr {$gate + 0.13}] [expr {$en_line + 0.13}]
}
rect metal2 [expr {$hold1_gate - 0.13}] [expr {$en_line - 0.13}] [expr {$en_x + 0.25}] [expr {$en_line + 0.13}]
via2 $en_x $en_line
riser front en $en_x 0.25

# PINS ON THE BOTTOM EDGE
label_port loop_in metal3 [expr {$loop_in_pin - 0.25}] 0 [expr {$loop_in_pin + 0.25}] 0.5
foreach {net x} [list en $en_x loop_out $loop_out_x out $out_x] {
    rect metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    label_port $net metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}

# SUPPLY STRAPS
set left_edge -$half_width
set right_edge $half_width
rect metal3 $left_edge 0 [expr {$left_edge + $strap}] $height
rect metal3 [expr {$right_edge - $strap}] 0 $right_edge $height
foreach channel {front} {
    touch $channel.vss [expr {$left_edge + 1.25}]
    via2 [expr {$left_edge + 1.25}] [dict get $track $channel.vss]
    via2 [expr {$left_edge + 0.75}] [dict get $track $channel.vss]
    touch $channel.vddd [expr {$right_edge - 1.25}]
    via2 [expr {$right_edge - 1.25}] [dict get $track $channel.vddd]
    via2 [expr {$right_edge - 0.75}] [dict get $track $channel.vddd]
}

# TRACKS
dict for {key span} $reach {
    lassign $span low high
    set y [dict get $track $key]
    rect metal2 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
}

# GUARD RING
# ptap around the block under the straps, tied to VSS up the left side
set inner 0.3
set outer 1.1
proc ring_band {x0 y0 x1 y1} {
    rect ptap $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}
set x0 [expr {$left_edge + $inner}]
set x1 [expr {$right_edge - $inner}]
set y1 [expr {$height - 1.1}]
ring_band $x0 $inner [expr {$x0 + 0.8}] [expr {$y1 + 0.8}]
ring_band [expr {$x1 - 0.8}] $inner $x1 [expr {$y1 + 0.8}]
ring_band $x0 $inner $x1 [expr {$inner + 0.8}]
ring_band $x0 $y1 $x1 [expr {$y1 + 0.8}]
for {set y 12.0} {$y < $height - 3} {set y [expr {$y + 6.0}]} {
    via1 [expr {$x0 + 0.4}] $y
    via2 [expr {$x0 + 0.4}] $y
}

# SUPPLY AND INPUT PORTS
label_port vss metal3 $left_edge 0 [expr {$left_edge + $strap}] $height
label_port vddd metal3 [expr {$right_edge - $strap}] 0 $right_edge $height
label_port lo_p metal4 [expr {-$pin_x - 0.5}] $pin_bottom [expr {-$pin_x + 0.5}] $height
label_port lo_n metal4 [expr {$pin_x - 0.5}] $pin_bottom [expr {$pin_x + 0.5}] $height

select top cell
gds write build/layout/vco_buffer.gds
quit -noprompt
