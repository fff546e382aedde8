drc off
cellname rename (UNNAMED) vco_div8

source layout/shapes.tcl

# ROWS
# Pfets stand in one n-well above a channel of metal2 tracks and nfets below it. Every terminal comes
# into the channel on its own metal1 column and drops a via onto its net's track. A device's columns
# are its two diffusion strips and, just past them, its gate, so that pfet and nfet columns never share
# an x.
set ring 0.6
set nfet_top 2.7                  ;# top of every nfet's diffusion strips
set pfet_origin 7.39              ;# the generator's pfet origin, strips from 0.31 above it
set rows {vss 3.2 mid_c 3.7 mid_b 4.2 y 4.7 io 5.2 q_bar 5.7 x 6.2 mid_a 6.7 vddd 7.2}
set vss_strap {0 2.2}
set vddd_strap {9.0 11.2}
set ntap {10.39 10.99}
set height 12.5

# Terminal offsets from the generator's origin: the two strips' centres and the gate column, with the
# gate pad's left edge, bottom and top.
set column {p {0.325 0.765 1.23} n {0.145 0.585 1.05}}
set pad_left {p 0.40 n 0.22}

# device pitch by the types of the previous and the next device
set pitch {pp 1.35 pn 1.5 np 1.15 nn 1.35}

# tracks: net -> {row x_min x_max}
set tracks [dict create]

proc tap_column {net x} {
    global tracks
    if {[dict exists $tracks $net]} {
        lassign [dict get $tracks $net] row low high
        dict set tracks $net [list $row [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        error "no track for $net"
    }
}

proc track {net row} {
    global tracks
    if {![dict exists $tracks $net]} {
        dict set tracks $net [list $row 1e9 -1e9]
    }
}

proc row_y {row} {
    global rows
    return [dict get $rows $row]
}

# One metal1 column from a terminal at height `from` to its net's track, with the via.
proc drop {net x from} {
    global tracks
    set y [row_y [lindex [dict get $tracks $net] 0]]
    set low [expr {min($from, $y - 0.25)}]
    set high [expr {max($from, $y + 0.25)}]
    rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    via1 $x $y
    tap_column $net $x
}

# DEVICES
set x 0
set previous ""

proc device {type name width left right gate} {
    global x previous pitch column pad_left nfet_top pfet_origin
    if {$previous ne ""} {
        set x [expr {$x + [dict get $pitch $previous$type]}]
    }
    set previous $type
    lassign [dict get $column $type] left_x right_x gate_x
    set pad [expr {$x + [dict get $pad_left $type]}]
    if {$type eq "p"} {
        set y $pfet_origin
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $width l 0.15 nf 1 topc 1 botc 0 guard 0
        set strip [expr {$y + 0.31}]
        set pad_bottom [expr {$y + $width + 0.515}]
        set pad_top [expr {$pad_bottom + 0.23}]
        set gate_end $pad_top
    } else {
        set y [expr {$nfet_top - 0.44 - $width}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 topc 0 botc 1 guard 0
        set strip $nfet_top
        set pad_bottom [expr {$y + 0.05}]
        set pad_top [expr {$pad_bottom + 0.23}]
        set gate_end $pad_bottom
    }
    # gate pad out past the right strip
    rect metal1 $pad $pad_bottom [expr {$x + $gate_x + 0.13}] $pad_top
    drop $left [expr {$x + $left_x}] $strip
    drop $right [expr {$x + $right_x}] $strip
    drop $gate [expr {$x + $gate_x}] $gate_end
}

# TSPC STAGE
# Clocked devices first and the output inverter last, so that the input and output share the io row.
proc stage {index input output} {
    foreach net {q_bar x y mid_a mid_b mid_c} {
        track s${index}_$net $net
    }
    track $output io
    set s s${index}_
    device p ${s}xp2 1    ${s}mid_a ${s}x     $input
    device n ${s}xn3 0.84 vss       ${s}mid_b $input
    device p ${s}xp3 0.84 vddd      ${s}y     $input
    device n ${s}xn4 0.84 ${s}mid_c ${s}q_bar $input
    device p ${s}xp1 1    vddd      ${s}mid_a ${s}q_bar
    device n ${s}xn1 0.42 vss       ${s}x     ${s}q_bar
    device p ${s}xp4 1    vddd      ${s}q_bar ${s}y
    device n ${s}xn2 0.84 ${s}mid_b ${s}y     ${s}x
    device p ${s}xp6 1    vddd      $output   ${s}q_bar
    device n ${s}xn5 0.84 vss       ${s}mid_c ${s}y
    device n ${s}xn6 0.42 vss       $output   ${s}q_bar
}

# supply columns between the blocks
set gaps {}
proc gap {} {
    global x previous gaps
    set x [expr {$x + 1.6}]
    lappend gaps [expr {$x - 0.3}]
    set previous ""
}

track vddd vddd
track vss vss
track clk io
set x 1.6
tap_column clk 0.8
stage 1 clk div2
gap
stage 2 div2 div4
gap
stage 3 div4 div8_int

# OUTPUT BUFFER
gap
track div8_bar q_bar
track div8 x
device p xbuf_p1 1    vddd div8_bar div8_int
device n xbuf_n1 0.42 vss  div8_bar div8_int
device p xbuf_p2 2    vddd div8     div8_bar
device n xbuf_n2 1    vss  div8     div8_bar
gap
set width [expr {$x + 1.0}]
tap_column div8 [expr {$width - 0.8}]
tap_column vddd 0.8
tap_column vddd [expr {$width - 0.8}]
tap_column vss 0.8
tap_column vss [expr {$width - 0.8}]

# TRACKS
# Segments that share a row must stand apart.
set ends {}
dict for {net span} $tracks {
    lassign $span row low high
    set y [row_y $row]
    rect metal2 [expr {$low - 0.25}] [expr {$y - 0.13}] [expr {$high + 0.25}] [expr {$y + 0.13}]
    lappend ends [list $row $low $high $net]
}
set ends [lsort -index 1 -real $ends]
foreach a $ends {
    foreach b $ends {
        if {[lindex $a 0] eq [lindex $b 0] && [lindex $a 3] ne [lindex $b 3]
            && [lindex $b 1] >= [lindex $a 1] && [lindex $b 1] - [lindex $a 2] < 0.9} {
            error "tracks [lindex $a 3] and [lindex $b 3] meet on row [lindex $a 0]"
        }
    }
}

# WELL AND TAPS
rect nwell 1.2 [expr {$pfet_origin - 0.2}] [expr {$width - 1.2}] [expr {[lindex $ntap 1] + 0.31}]

proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect metal1 $x0 $y0 $x1 $y1
}

lassign $ntap bottom top
tap ntap nsc 1.6 $bottom [expr {$width - 1.6}] $top

# guard ring
set inner [expr {$height - $ring}]
tap ptap psc 0 0 $width $ring
tap ptap psc 0 $inner $width $height
tap ptap psc 0 0 $ring $height
tap ptap psc [expr {$width - $ring}] 0 $width $height

# STRAPS
# Via stacks every 2 um from the ntap strip and the ring's bottom side to the metal3 straps, and one
# metal3 column from each supply track to its strap at the ends and between the blocks.
lassign $vss_strap vss_bottom vss_top
lassign $vddd_strap vddd_bottom vddd_top
rect metal3 0 $vss_bottom $width $vss_top
rect metal3 0 $vddd_bottom $width $vddd_top
rect metal2 1.6 $bottom [expr {$width - 1.6}] $top
rect metal2 0 0 $width $ring
set ntap_y [expr {($bottom + $top) / 2.0}]
for {set at 2.0} {$at < $width - 2.0} {set at [expr {$at + 2.0}]} {
    via1 $at $ntap_y
    via2 [expr {$at + 1.0}] $ntap_y
    via1 $at [expr {$ring / 2.0}]
    via2 [expr {$at + 1.0}] [expr {$ring / 2.0}]
}
foreach at $gaps {
    via2 $at [row_y vddd]
    rect metal3 [expr {$at - 0.25}] [row_y vddd] [expr {$at + 0.25}] [expr {$vddd_bottom + 0.5}]
    via2 $at [row_y vss]
    rect metal3 [expr {$at - 0.25}] [expr {$vss_top - 0.5}] [expr {$at + 0.25}] [row_y vss]
}

# PORTS
via2 0.8 [row_y io]
via2 [expr {$width - 0.8}] [row_y x]
label_port clk metal3 0 [expr {[row_y io] - 0.3}] 1.05 [expr {[row_y io] + 0.3}]
label_port div8 metal3 [expr {$width - 1.05}] [expr {[row_y x] - 0.3}] $width [expr {[row_y x] + 0.3}]
label_port vddd metal3 0 $vddd_bottom 1.0 $vddd_top
label_port vss metal3 0 $vss_bottom 1.0 $vss_top

select top cell
gds write build/layout/vco_div8.gds
quit -noprompt
