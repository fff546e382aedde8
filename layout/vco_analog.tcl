drc off
source layout/shapes.tcl

# BLOCKS
# Each block is read from its own GDS and placed by its origin. The tank runs down the macro's axis,
# x = 0, with lo_p on the left and lo_n on the right, and y = 0 is the top edge, where the inductor
# lands. The 1.8 V blocks that switch (buffer, divider, drivers) sit outside the tank's blocks.
foreach cell {vco_pair vco_varactor vco_bank vco_tail vco_bank_driver vco_buffer vco_div8} {
    if {[file exists build/layout/$cell.gds]} {gds read build/layout/$cell.gds}
}
load vco_analog -silent

proc block {cell placement} {
    lassign $placement orient x y
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# a point of a placed block in the macro's coordinates
proc at {placement x y} {
    lassign $placement orient x0 y0
    switch $orient {
        0   {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
        h   {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        90h {return [list [expr {$x0 - $y}] [expr {$y0 - $x}]]}
    }
}

# The pair is mirrored so that its lo_p plates are on the left. The bank is turned so that its tank
# bars run down the macro beside the axis, its gate lines at the top and its pull-ups at both ends.
# Below the bank every position follows the bank's length, which its unit size sets.
source layout/bank_sizes.tcl
set bank_top -154.975
set bank_bottom [expr {$bank_top - 4 * $pitch_x - 61.05}]
set buffer_height 39.7
set buffer_top [expr {$bank_bottom - 10.0}]
set buffer_bottom [expr {$buffer_top - $buffer_height}]
set divider_y [expr {$buffer_bottom - 12.0}]
set bottom_edge [expr {$divider_y - 14.0}]

set pair {h 0 -45.6}
set varactor {0 0 -89.2}
set bank [list 90h [expr {9.0 - 3 * $pitch_y}] [expr {$bank_top - 23.525}]]
set tail {h -52 -71.8}
set driver {90h -1.9 -134.0}
set buffer [list 0 0 $buffer_bottom]
set divider [list 0 52 $divider_y]
foreach cell {vco_pair vco_varactor vco_bank vco_tail vco_bank_driver vco_buffer vco_div8} \
        placement [list $pair $varactor $bank $tail $driver $buffer $divider] {
    block $cell $placement
}

# CONTACT STACKS
# Magic cuts each contact area into an array of vias. A via4 area must be at least 1.18 um a side.
proc stack {x0 y0 x1 y1 from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set margin {0.09 0.09 0.09 0.31}
    for {set level $from} {$level < $to} {incr level} {
        set grow [lindex $margin [expr {$level - 1}]]
        rect [lindex $metals [expr {$level - 1}]] [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        rect [lindex $metals $level] [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        rect [lindex $cuts [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
}

# stack centred on x y
proc contact {x y from to {half 0.3}} {
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $from $to
}

proc hline {layer x0 x1 y {width 0.6}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $width / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y0 y1 {width 0.6}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $width / 2.0}] [expr {max($y0, $y1)}]
}

# TANK BUS
# Two 2 um metal5 lines, mirrored about the axis, from the inductor pins down over the pair's and the
# varactor's top plates into the bank, and a second pair from the bank's far straps to the buffer's
# inputs. Over the bank the lines run only where they must. A line over a strap of the other net is a
# capacitance between lo_p and lo_n, which loads both alike.
set bus_inner 10.0
set bus_outer 12.0
set bus_x [expr {($bus_inner + $bus_outer) / 2.0}]
# the bank's straps of column 1 and column 4 in the macro's y
proc strap_y {column net} {
    global pitch_x plate bank
    set sign [expr {($column % 2 ? 1 : -1) * ($net eq "lo_p" ? -1 : 1)}]
    return [lindex [at $bank [expr {$column * $pitch_x + $sign * $plate}] 0] 1]
}
set bus_bottom [expr {$buffer_top + 2.0}]
set bank_reach [expr {[strap_y 1 lo_n] - 3.22}]
set feed_top [expr {[strap_y 4 lo_n] + 0.82}]
mirrored metal5 -$bus_outer $bank_reach -$bus_inner 0
mirrored metal5 -$bus_outer $bus_bottom -$bus_inner $feed_top

# pair and varactor: a metal4 tab below each coupling MIM's top plate (the pair's at y = -72.0, the
# varactor's 7.505 um plus its MIM's side below the varactor's origin), since no via4 may stand on a
# MIM's own contacts
set varactor_mim 16.7
foreach side {-1 1} {
    set x0 [expr {$side * $bus_x - 2.0}]
    set x1 [expr {$side * $bus_x + 2.0}]
    rect metal4 $x0 -75.0 $x1 -71.5
    stack [expr {$side * $bus_x - 0.65}] -74.5 [expr {$side * $bus_x + 0.65}] -72.9 4 5
    set edge [lindex [at $varactor 0 [expr {-7.505 - $varactor_mim}]] 1]
    rect metal4 $x0 [expr {$edge - 3.9}] $x1 [expr {$edge + 0.5}]
    stack [expr {$side * $bus_x - 0.65}] [expr {$edge - 3.4}] [expr {$side * $bus_x + 0.65}] [expr {$edge - 1.8}] 4 5
}

# bank: each line reaches 45 um into the bank, past a strap of each net, and lands on its own. The
# buffer's feeds leave from the bank's last straps, lo_n's 2 x plate above lo_p's, and each also runs
# over one strap of the other net, so the two feeds match.
foreach {side y} [list -1 [strap_y 1 lo_p] 1 [strap_y 1 lo_n] -1 [strap_y 4 lo_p] 1 [strap_y 4 lo_n]] {
    rect metal4 [expr {$side * $bus_x - 1.0}] [expr {$y - 0.8}] [expr {$side * $bus_x + 1.0}] [expr {$y + 0.8}]
    stack [expr {$side * $bus_x - 0.6}] [expr {$y - 0.6}] [expr {$side * $bus_x + 0.6}] [expr {$y + 0.6}] 4 5
}

# INDUCTOR AND LO PINS
# The inductor's ends land on the bus lines' tops and its centre tap on VDDC between them. The LO
# ports sit beside the inductor's pins on the same lines, so that they add almost no metal.
set lo_width 4.0
mirrored metal5 [expr {-$bus_outer - $lo_width}] -2.0 -$bus_inner 0
label_port lo_p metal5 -$bus_outer -2.0 -$bus_inner 0
label_port lo_n metal5 $bus_inner -2.0 $bus_outer 0
label_port lo_p metal5 [expr {-$bus_outer - $lo_width}] -2.0 -$bus_outer 0
label_port lo_n metal5 $bus_outer -2.0 [expr {$bus_outer + $lo_width}] 0

# VDDC
# From the centre tap down to a metal4 strap that crosses under both bus lines alike, out to the
# decoupling on each side and to the regulator's site on the right.
set vddc_y -6.25
rect metal5 -3.0 -4.0 3.0 0
stack -2.5 -3.6 2.5 -0.5 4 5
rect metal4 -2.81 -7.5 2.81 -0.19
label_port vddc metal5 -3.0 -2.0 3.0 0

# CORE BIAS AND CONTROL
# The tail block's tracks end beside the pair. The tail node runs on to the pair's strap, VG climbs to
# the end of the pair's gate line, VB drops to the varactor's bias bar, VDDC rises to the centre tap's
# strap and VCTRL leaves to the right.
proc track {net} {
    global tail
    set y [dict get {vss -1.6 vddd -2.9 tail -4.2 ibias -5.5 vg -8.1 vb -9.4 en -12.0 vddc -15.9} $net]
    return [lindex [at $tail 0 $y] 1]
}
set track_end -50.5

set y [track tail]
hline metal2 $track_end 0.5 $y 1.0
contact 0 $y 2 3 0.4
vline metal3 0 $y -50.0 1.2

set y [track vg]
set x -49.2
hline metal2 $track_end [expr {$x + 0.4}] $y 0.8
contact $x $y 2 3
vline metal3 $x $y -10.0
contact $x -10.0 1 3
hline metal1 [expr {$x - 0.3}] -41.7 -10.0

set y [track vb]
set x -47.5
hline metal2 $track_end [expr {$x + 0.4}] $y 0.8
contact $x $y 2 3
vline metal3 $x $y -125.0
contact $x -125.0 1 3
hline metal1 [expr {$x - 0.3}] -26.0 -125.0

# VDDC for the tail's tracking resistor, up a metal4 line beside the pair to the centre tap's strap
set y [track vddc]
set x -51.2
contact $x $y 2 4
vline metal4 $x $y $vddc_y 1.2

set vctrl_y -80.4
vline metal1 0 -83.2 $vctrl_y 2.0
contact 0 $vctrl_y 1 3
set right_edge 200.0
hline metal3 0 $right_edge $vctrl_y

# CORE GROUND
# The pair's ground leaves its row down the centre column, meets the varactor's below the pair and
# runs out to the right under the lo_n line, beside VCTRL.
set core_vss_y -78.4
vline metal1 6.94 -41.8 $core_vss_y 0.23
rect metal1 6.6 [expr {$core_vss_y - 0.3}] 7.3 -73.5
contact 6.95 $core_vss_y 1 2
vline metal1 -8.6 -84.1 $core_vss_y 0.23
rect metal1 -8.9 [expr {$core_vss_y - 0.3}] -8.3 -82.5
contact -8.6 $core_vss_y 1 2

# BANK DRIVERS
# The drivers sit above the bank's gate lines, turned so that each output drops straight onto its line
# (on lines inside the bank's edge, off lines along it).
foreach {net x y} {on3 -30.4 -171.5 on0 -31.4 -169.7 off3 -24.1 -155.275 off0 -23.1 -157.075
                   off2 -14.1 -156.475 off1 -13.1 -155.875 on2 -12.1 -170.9 on1 -4.1 -170.3} {
    vline metal3 $x -150.3 [expr {$y - 0.25}] 0.3
    via2 $x $y
}

# code inputs from the left edge, one metal2 line each above the drivers
set left_edge -200.0
foreach {net x y} {code3 -28.9 -129.0 code0 -27.4 -130.0 code2 -10.4 -131.0 code1 -8.9 -132.0} {
    hline metal2 $left_edge [expr {$x + 0.25}] $y 0.4
    via2 $x $y
    vline metal3 $x $y -134.3 0.3
    label_port $net metal2 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.6}] [expr {$y + 0.2}]
}

# SUPPLY GRID
# VSS runs on metal4 and VDDD on metal5: trunks down the left and right edges and straps along the
# bottom and across the top of the bank drivers, each block joined to them by short drops. VDDD stays
# off the tank bus's metal5 because no VDDD strap crosses the axis above the buffer.
set vss_left {-192 -188}
set vddd_left {-198 -194}
set vss_right {188 192}
set vddd_right {194 198}
set top_edge -3.0
foreach trunk [list $vss_left $vss_right] {
    rect metal4 [lindex $trunk 0] $bottom_edge [lindex $trunk 1] $top_edge
}
foreach trunk [list $vddd_left $vddd_right] {
    rect metal5 [lindex $trunk 0] $bottom_edge [lindex $trunk 1] $top_edge
}
set vss_bottom [list [expr {$bottom_edge + 3.0}] [expr {$bottom_edge + 6.0}]]
set vddd_bottom [list [expr {$bottom_edge + 8.0}] [expr {$bottom_edge + 11.0}]]
rect metal4 [lindex $vss_left 0] [lindex $vss_bottom 0] [lindex $vss_right 1] [lindex $vss_bottom 1]
rect metal5 [lindex $vddd_left 0] [lindex $vddd_bottom 0] [lindex $vddd_right 1] [lindex $vddd_bottom 1]
label_port vss metal4 [lindex $vss_left 0] -12 [lindex $vss_left 1] -5
label_port vddd metal5 [lindex $vddd_left 0] -12 [lindex $vddd_left 1] -5

# a metal2 line from x0 to a trunk, joined to it by a via stack up to the trunk's metal
proc feed {x0 y trunk top {width 0.8}} {
    set x [expr {([lindex $trunk 0] + [lindex $trunk 1]) / 2.0}]
    hline metal2 $x0 $x $y $width
    stack [expr {$x - 1.0}] [expr {$y - 0.6}] [expr {$x + 1.0}] [expr {$y + 0.6}] 2 $top
}

# tail block's rails, from the far end of its tracks
set far_end -180.0
feed $far_end [track vss] $vss_left 4
feed $far_end [track vddd] $vddd_left 5

# core ground, and the bank's ground from its own rail along the gate lines
feed -8.9 $core_vss_y $vss_right 4 0.6
set bank_rail [lindex [at $bank -6.4 15.87] 1]
hline metal2 [expr {[lindex [at $bank -6.4 15.87] 0] + 0.3}] -90.0 $bank_rail 0.26
feed -90.0 $bank_rail $vss_left 4 0.6

# drivers: their three vertical rails rise to a VDDD and a VSS strap
set driver_vddd_y -127.4
set driver_vss_y -125.6
foreach {x y top} {-18.62 -127.4 5 -15.9 -125.6 4 -21.34 -125.6 4} {
    vline metal3 $x -134.0 [expr {$y + 0.6}] 2.0
    stack [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] 3 $top
}
hline metal5 [lindex $vddd_left 0] -17.4 $driver_vddd_y 1.6
hline metal4 [lindex $vss_left 0] -15.0 $driver_vss_y 1.0

# IBIAS AND EN
foreach net {ibias en} {
    set y [track $net]
    hline metal2 $left_edge $far_end $y 0.8
    label_port $net metal2 $left_edge [expr {$y - 0.4}] [expr {$left_edge + 0.6}] [expr {$y + 0.4}]
}

label_port vctrl metal3 [expr {$right_edge - 0.6}] [expr {$vctrl_y - 0.3}] $right_edge [expr {$vctrl_y + 0.3}]

# BUFFER AND DIVIDER
# The bus lines step in to the buffer's inputs just below the bank. The buffer's loop is closed by a
# bridge between its two loop pins, and its output runs below it to the divider's clock pin.
foreach side {-1 1} {
    set x0 [expr {$side * 2.2}]
    set x1 [expr {$side * 3.6}]
    rect metal4 [expr {min($x0, $x1)}] [expr {$buffer_top - 1.0}] [expr {max($x0, $x1)}] [expr {$buffer_top + 3.4}]
    stack [expr {min($x0, $x1) + 0.1}] [expr {$buffer_top + 1.7}] [expr {max($x0, $x1) - 0.1}] [expr {$buffer_top + 3.1}] 4 5
    rect metal5 [expr {$side > 0 ? 2.0 : -$bus_outer}] [expr {$buffer_top + 1.4}] [expr {$side > 0 ? $bus_outer : -2.0}] [expr {$buffer_top + 3.4}]
}
rect metal3 -46.61 [expr {$buffer_bottom - 0.5}] -44.91 [expr {$buffer_bottom + 0.25}]

set clk_y [expr {$divider_y + 5.3}]
vline metal3 46.2 $buffer_bottom [expr {$clk_y - 0.3}] 0.5
hline metal3 46.0 52.2 $clk_y

# EN to the buffer: down the left edge from the tail's EN line
set en_x -199.4
set en_y [expr {$buffer_bottom - 2.3}]
vline metal3 17.975 $buffer_bottom [expr {$en_y - 0.3}] 0.5
via2 17.975 $en_y
hline metal2 $en_x 17.975 $en_y 0.4
via2 $en_x $en_y
via2 $en_x [track en]
vline metal3 $en_x $en_y [track en] 0.5

# DIV8 to the bottom edge
set div8_y [expr {$divider_y + 3.95}]
hline metal3 80.0 86.3 $div8_y
vline metal3 86.0 [expr {$div8_y - 0.3}] $bottom_edge 0.6
label_port div8 metal3 85.7 $bottom_edge 86.3 [expr {$bottom_edge + 0.6}]

# buffer's and divider's rails
set y [expr {$buffer_top - 2.2}]
stack 47.7 [expr {$y - 0.8}] 49.8 [expr {$y + 0.8}] 3 5
hline metal5 47.5 [lindex $vddd_right 1] $y 1.6
stack -49.8 [expr {$y - 0.8}] -47.7 [expr {$y + 0.8}] 3 4
hline metal4 [lindex $vss_left 0] -47.5 $y 1.6
stack 70.0 [expr {$divider_y + 6.2}] 72.0 [expr {$divider_y + 7.8}] 3 5
vline metal5 71.0 [expr {$divider_y + 7.8}] [lindex $vddd_bottom 1] 2.0
stack 62.0 [expr {$divider_y + 0.2}] 64.0 [expr {$divider_y + 1.8}] 3 4
vline metal4 63.0 [expr {$divider_y + 1.8}] [lindex $vss_bottom 1] 2.0

# DECOUPLING
# Arrays of 20 um (or 15 um) MIMs with every bottom plate on one metal3 sheet to VSS, which reaches 2.5 um below
# the array, where a metal4 line takes it to a VSS trunk. Each column's top plates rise through a
# metal4 tab to one metal5 strap along the top, clear of the bottom plates' metal4 strips.
set decap_count 0
proc decap {x0 y0 columns rows {unit 20}} {
    global decap_count
    set pitch_x [expr {$unit + 3.06}]
    set pitch_y [expr {$unit + 1.6}]
    set name decap[incr decap_count]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit nx $columns ny $rows bconnect 0
    select cell $name
    lassign [box values] llx lly
    set dx [expr {round($x0 * 200) - $llx}]
    set dy [expr {round($y0 * 200) - $lly}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear
    set x1 [expr {$x0 + $columns * $pitch_x - 1.2}]
    set top [expr {$y0 + $rows * $pitch_y}]
    rect metal3 $x0 [expr {$y0 - 2.5}] $x1 [expr {$top - 1.0}]
    stack [expr {$x0 + 0.5}] [expr {$y0 - 2.2}] [expr {$x1 - 0.5}] [expr {$y0 - 1.6}] 3 4
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x0 + $column * $pitch_x + 1.0}]
        set right [expr {$left + $unit - 1.2}]
        rect metal4 $left [expr {$top - 0.3}] $right [expr {$top + 1.6}]
        stack [expr {$left + 0.4}] [expr {$top + 0.1}] [expr {$right - 0.4}] [expr {$top + 1.3}] 4 5
    }
    rect metal5 $x0 [expr {$top - 0.2}] $x1 [expr {$top + 1.9}]
    return [list $x0 $y0 $x1 $top]
}

# VDDC: above the tail, beside the regulator's site and below it. The top straps drop to the metal4
# VDDC strap from the centre tap.
set vddc_left [decap -186 -44 6 2 15]
set vddc_site [decap 122 -76 2 3]
set vddc_right [decap 48 -150 5 3]
hline metal4 -186 186 $vddc_y 2.5
foreach array [list $vddc_left $vddc_site] {
    lassign $array x0 y0 x1 top
    set x [expr {$x1 - 1.1}]
    vline metal5 $x $top [expr {$vddc_y + 1.2}] 2.2
    stack [expr {$x - 0.7}] [expr {$vddc_y - 0.8}] [expr {$x + 0.7}] [expr {$vddc_y + 0.8}] 4 5
}
# The right array's riser runs on metal4, under the metal5 VDDD strap to the regulator's site.
set x 120
set top [lindex $vddc_right 3]
stack [expr {$x - 0.7}] [expr {$top + 0.1}] [expr {$x + 0.7}] [expr {$top + 1.6}] 4 5
vline metal4 $x $top $vddc_y 2.0
foreach array [list $vddc_left $vddc_site $vddc_right] trunk [list $vss_left $vss_right $vss_right] {
    lassign $array x0 y0
    hline metal4 [expr {$x0 < 0 ? $x0 + 2.0 : $x0}] [lindex $trunk [expr {$x0 < 0 ? 1 : 0}]] [expr {$y0 - 1.9}] 1.2
}

# VDDD: beside the bank on both sides, top straps out to the VDDD trunks
set vddd_left_array [decap -186 -272 4 6]
set vddd_right_array [decap 82 -272 4 5]
foreach array [list $vddd_left_array $vddd_right_array] vss_trunk [list $vss_left $vss_right] \
        vddd_trunk [list $vddd_left $vddd_right] {
    lassign $array x0 y0 x1 top
    hline metal4 [expr {$x0 < 0 ? $x0 + 2.0 : $x0}] [lindex $vss_trunk [expr {$x0 < 0 ? 1 : 0}]] [expr {$y0 - 1.9}] 1.2
    set far [lindex $vddd_trunk [expr {$x0 < 0 ? 0 : 1}]]
    rect metal5 [expr {min($far, $x0)}] [expr {$top - 0.2}] [expr {max($far, $x1)}] [expr {$top + 1.9}]
}

# REGULATOR SITE
# Kept empty for the regulated mode, between the centre tap's VDDC strap, the decoupling and the VDDD
# trunk, which a metal5 strap brings to its edge.
set site {48 -74 118 -9}
hline metal5 [lindex $site 2] [lindex $vddd_right 1] -40.0 2.0

# GUARD RING
# A ptap ring to VSS round the whole macro, and a ptap strip between the bank and the buffer.
proc ptap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
    }
}
set ring_x 201.0
set ring_top 1.0
set ring_bottom [expr {$bottom_edge - 1.0}]
ptap -$ring_x $ring_bottom $ring_x [expr {$ring_bottom + 0.5}]
ptap -$ring_x [expr {$ring_top - 0.5}] $ring_x $ring_top
ptap -$ring_x $ring_bottom [expr {-$ring_x + 0.5}] $ring_top
ptap [expr {$ring_x - 0.5}] $ring_bottom $ring_x $ring_top
foreach x {-190 190} {
    rect metal1 [expr {$x - 1.0}] $ring_bottom [expr {$x + 1.0}] [lindex $vss_bottom 0]
    stack [expr {$x - 0.8}] [expr {[lindex $vss_bottom 0] + 0.3}] [expr {$x + 0.8}] [expr {[lindex $vss_bottom 1] - 0.3}] 1 4
}
set y [expr {$bank_bottom - 3.75}]
ptap -85 [expr {$y - 0.25}] 85 [expr {$y + 0.25}]
stack -84.6 [expr {$y - 0.55}] -83.6 [expr {$y + 0.55}] 1 4
vline metal4 -84.1 [expr {$y - 0.55}] [expr {$buffer_top - 2.2}] 1.0

# ABSTRACT
# Every shape but the pins becomes an obstruction on its layer.
select top cell
gds write build/layout/vco_analog.gds
lef write build/layout/vco_analog.lef -hide
quit -noprompt
