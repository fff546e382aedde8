drc off
cellname rename (UNNAMED) vco_div8

source layout/shapes.tcl

# ROWS
# Each column holds a pfet above an nfet with the same gate, their gate pads facing each other across
# a channel of metal2 tracks and joined by one metal1 link. Sources run out to the rails on metal1,
# drains come up to metal3 through a via stack on the strip, and series nodes are metal1 bars between
# neighbouring strips. Every wire of the first stage is a few um long, because each fF on its dynamic
# nodes costs speed at slow.
set ring 0.6
set nfet_top 2.9                  ;# top of every nfet's strips
set pfet_bottom 6.1               ;# bottom of every pfet's strips
set ntap {8.4 9.0}
set height 10.5
set rows {q_bar 3.8 x 4.3 y 4.8 io 5.3}
set vss_strap {-0.125 2.0}
set vddd_strap {7.0 9.3}
set pitch 1.4

# Offsets from a column's x: the strips' centres and the gate link, all on the pfet's grid. The nfet is
# placed 0.18 um right of the pfet so that their strips and pads line up.
set strip_x {left 0.325 right 0.765}
set link_x 0.545

set tracks [dict create]

proc track {net row} {
    global tracks
    dict set tracks $net [list $row 1e9 -1e9]
}

proc row_y {net} {
    global tracks rows
    return [dict get $rows [lindex [dict get $tracks $net] 0]]
}

proc reach {net x} {
    global tracks
    lassign [dict get $tracks $net] row low high
    dict set tracks $net [list $row [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# via stack from a strip's metal1 to metal3, then a metal3 column to the net's track
proc riser {net x y} {
    via1 $x $y
    via2 $x $y
    set track [row_y $net]
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $track)}] [expr {$x + 0.15}] [expr {max($y, $track)}]
    via2 $x $track
    reach $net $x
}

# STRIPS
# vddd and vss run to the rails, mid_* wait for their bar, - is wired by the caller, and the rest rise
# to their tracks.
proc strip {type net x bottom top} {
    global ntap ring nfet_top pfet_bottom
    if {$net eq "-"} {
        return
    } elseif {$net eq "vddd"} {
        rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [lindex $ntap 0]
    } elseif {$net eq "vss"} {
        rect metal1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] $bottom
    } elseif {![string match *mid_* $net]} {
        set y [expr {$type eq "p" ? $pfet_bottom + 0.25 : $nfet_top - 0.25}]
        riser $net $x $y
    }
}

# One column: {name width left right} of the pfet and of the nfet (either may be empty) and the gate net.
proc column {x pfet nfet gate} {
    global strip_x link_x nfet_top pfet_bottom
    set link [expr {$x + $link_x}]
    set link_top [expr {$nfet_top + 0.39}]
    set link_bottom $link_top
    if {[llength $pfet]} {
        lassign $pfet name width left right
        box ${x}um [expr {$pfet_bottom - 0.5}]um ${x}um [expr {$pfet_bottom - 0.5}]um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $width l 0.15 nf 1 topc 0 botc 1 guard 0
        set top [expr {$pfet_bottom + $width}]
        strip p $left [expr {$x + [dict get $strip_x left]}] $pfet_bottom $top
        strip p $right [expr {$x + [dict get $strip_x right]}] $pfet_bottom $top
        set link_top [expr {$pfet_bottom - 0.205}]
    }
    if {[llength $nfet]} {
        lassign $nfet name width left right
        set bottom [expr {$nfet_top - $width}]
        box [expr {$x + 0.18}]um [expr {$bottom - 0.13}]um [expr {$x + 0.18}]um [expr {$bottom - 0.13}]um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 topc 1 botc 0 guard 0
        strip n $left [expr {$x + [dict get $strip_x left]}] $bottom $nfet_top
        strip n $right [expr {$x + [dict get $strip_x right]}] $bottom $nfet_top
        set link_bottom [expr {$nfet_top + 0.16}]
    }
    set track [row_y $gate]
    rect metal1 [expr {$link - 0.145}] [expr {min($link_bottom, $track - 0.25)}] \
        [expr {$link + 0.145}] [expr {max($link_top, $track + 0.25)}]
    via1 $link $track
    reach $gate $link
}

# series node between the right strip of one column and the left strip of the next
proc bar {x type} {
    global nfet_top pfet_bottom pitch
    set y [expr {$type eq "p" ? $pfet_bottom + 0.6 : $nfet_top - 0.7}]
    rect metal1 [expr {$x + 0.65}] $y [expr {$x + $pitch + 0.44}] [expr {$y + 0.25}]
}

# TSPC STAGE
# Columns: N2 alone, P2 over N3, P1 over N1, P3 over N4, P4 over N5, P6 over N6. The output leaves on
# the io row, which carries the stage's clock on its left part.
proc stage {index x input output} {
    global pitch
    set s s${index}_
    foreach net {q_bar x y} {
        track $s$net $net
    }
    track $output io
    set c [lmap k {0 1 2 3 4 5} {expr {$x + $k * $pitch}}]
    column [lindex $c 0] {} [list ${s}xn2 0.84 ${s}y ${s}mid_b] ${s}x
    column [lindex $c 1] [list ${s}xp2 1 ${s}x ${s}mid_a] [list ${s}xn3 0.84 ${s}mid_b vss] $input
    column [lindex $c 2] [list ${s}xp1 1 ${s}mid_a vddd] [list ${s}xn1 0.42 vss ${s}x] ${s}q_bar
    column [lindex $c 3] [list ${s}xp3 0.84 vddd ${s}y] [list ${s}xn4 0.84 ${s}q_bar ${s}mid_c] $input
    column [lindex $c 4] [list ${s}xp4 1 ${s}q_bar vddd] [list ${s}xn5 0.84 ${s}mid_c vss] ${s}y
    column [lindex $c 5] [list ${s}xp6 1 vddd $output] [list ${s}xn6 0.42 vss $output] ${s}q_bar
    bar [lindex $c 1] p
    bar [lindex $c 0] n
    bar [lindex $c 3] n
    return [expr {$x + 6 * $pitch}]
}

# clock pin, just below the VDDD strap, down to the first stage's io row
set x 1.4
track clk io
reach clk 0.6
rect metal3 0.45 [row_y clk] 0.75 6.3
via2 0.6 [row_y clk]

set x [stage 1 $x clk div2]
set x [stage 2 $x div2 div4]
set x [stage 3 $x div4 div8_int]

# OUTPUT BUFFER
track div8_bar q_bar
column $x [list xbuf_p1 1 vddd div8_bar] [list xbuf_n1 0.42 vss div8_bar] div8_int
set x [expr {$x + $pitch}]
set out [expr {$x + [dict get $strip_x right]}]
foreach y [list [expr {$pfet_bottom + 0.25}] [expr {$nfet_top - 0.25}]] {
    via1 $out $y
    via2 $out $y
}
rect metal3 [expr {$out - 0.15}] [expr {$nfet_top - 0.25}] [expr {$out + 0.15}] [expr {$pfet_bottom + 0.25}]
column $x [list xbuf_p2 2 vddd -] [list xbuf_n2 1 vss -] div8_bar
set width [expr {$x + 2.2}]

# TRACKS
# Segments that share a row must stand apart.
set ends {}
dict for {net span} $tracks {
    lassign $span row low high
    set y [dict get $rows $row]
    rect metal2 [expr {$low - 0.25}] [expr {$y - 0.13}] [expr {$high + 0.25}] [expr {$y + 0.13}]
    lappend ends [list $row $low $high $net]
}
foreach a $ends {
    foreach b $ends {
        if {[lindex $a 0] eq [lindex $b 0] && [lindex $a 3] ne [lindex $b 3]
            && [lindex $b 1] >= [lindex $a 1] && [lindex $b 1] - [lindex $a 2] < 0.9} {
            error "tracks [lindex $a 3] and [lindex $b 3] meet on row [lindex $a 0]"
        }
    }
}

# WELL AND TAPS
rect nwell 1.2 [expr {$pfet_bottom - 0.6}] [expr {$width - 1.2}] [expr {[lindex $ntap 1] + 0.3}]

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
# The straps and pins run out to the ring's implant edge, the cell's bounding box. Via stacks every
# 2 um join the ntap strip and the ring's bottom side to the straps.
set outside -0.125
set far [expr {$width + 0.125}]
lassign $vss_strap vss_bottom vss_top
lassign $vddd_strap vddd_bottom vddd_top
rect metal3 $outside $vss_bottom $far $vss_top
rect metal3 $outside $vddd_bottom $far $vddd_top
rect metal2 1.6 $bottom [expr {$width - 1.6}] $top
rect metal2 0 0 $width $ring
set ntap_y [expr {($bottom + $top) / 2.0}]
for {set at 2.0} {$at < $width - 2.0} {set at [expr {$at + 2.0}]} {
    via1 $at $ntap_y
    via2 [expr {$at + 1.0}] $ntap_y
    via1 $at [expr {$ring / 2.0}]
    via2 [expr {$at + 1.0}] [expr {$ring / 2.0}]
}

# PORTS
set y [dict get $rows x]
rect metal3 $out [expr {$y - 0.3}] $far [expr {$y + 0.3}]
label_port div8 metal3 [expr {$width - 1.0}] [expr {$y - 0.3}] $far [expr {$y + 0.3}]
rect metal3 $outside 6.0 0.75 6.6
label_port clk metal3 $outside 6.0 0.75 6.6
label_port vddd metal3 $outside $vddd_bottom 1.0 $vddd_top
label_port vss metal3 $outside $vss_bottom 1.0 $vss_top

select top cell
gds write build/layout/vco_div8.gds
quit -noprompt
