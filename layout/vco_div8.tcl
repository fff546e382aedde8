drc off
cellname rename (UNNAMED) vco_div8

source layout/shapes.tcl

# ROWS
# Each column holds a pfet above an nfet with the same gate, joined by a poly strip across a channel
# of four metal2 tracks. Sources run out to the rails, drains come into the channel on a metal1
# column stepped outside the gate contact, and series nodes are metal1 bars between neighbouring
# strips. The first stage's dynamic nodes are what limits the divider at slow: each fF of wiring on
# them costs tens of MHz, so every wire is kept short and on the lowest layer that reaches.
set ring 0.6
set nfet_top 2.6                  ;# top of every nfet's strips
set pfet_bottom 4.4               ;# bottom of every pfet's strips
set rows {x 3.05 q_bar 3.55 io 3.95}
set ntap {6.7 7.3}
set height 8.8
set vss_strap {-0.125 2.1}
set vddd_strap {5.9 8.1}
set pitch 1.3

# Offsets from a column's x, on the pfet's grid: strip centres, the stepped drain columns and the
# gate. The nfet stands 0.18 um right of the pfet, so that strips and gates line up.
set strip_x {left 0.325 right 0.765}
set drain_x {left 0.1 right 0.99}
set gate_x 0.545

set tracks [dict create]
set local [dict create]                 ;# nets joined in metal1 at a height, with no track

proc track {net row} {
    global tracks
    dict set tracks $net [list $row 1e9 -1e9]
}

proc row_y {net} {
    global tracks rows local
    if {[dict exists $local $net]} {
        return [dict get $local $net]
    }
    return [dict get $rows [lindex [dict get $tracks $net] 0]]
}

proc reach {net x} {
    global tracks local
    if {[dict exists $local $net]} {
        return
    }
    lassign [dict get $tracks $net] row low high
    dict set tracks $net [list $row [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# poly contact, and its via where the gate has a track
proc gate_contact {x y {via 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    if {$via} {
        via1 $x $y
    }
}

# STRIPS
# vddd and vss run to the rails, mid_* wait for their bar, - is wired by the caller, and the rest step
# out at the channel end of the strip and run to their tracks.
proc strip {type side net x bottom top} {
    global ntap ring strip_x drain_x
    set centre [expr {$x + [dict get $strip_x $side]}]
    if {$net eq "-" || [string match *mid_* $net]} {
        return
    } elseif {$net eq "vddd"} {
        rect metal1 [expr {$centre - 0.115}] $top [expr {$centre + 0.115}] [lindex $ntap 0]
        return
    } elseif {$net eq "vss"} {
        rect metal1 [expr {$centre - 0.115}] $ring [expr {$centre + 0.115}] $bottom
        return
    }
    set column [expr {$x + [dict get $drain_x $side]}]
    set y [row_y $net]
    if {$type eq "p"} {
        set end $bottom
        set step [list $end [expr {$end + 0.23}]]
    } else {
        set end $top
        set step [list [expr {$end - 0.23}] $end]
    }
    rect metal1 [expr {min($centre, $column) - 0.115}] [lindex $step 0] \
        [expr {max($centre, $column) + 0.115}] [lindex $step 1]
    rect metal1 [expr {$column - 0.115}] [expr {min([lindex $step 0], $y - 0.25)}] \
        [expr {$column + 0.115}] [expr {max([lindex $step 1], $y + 0.25)}]
    via1 $column $y
    reach $net $column
}

# One column: {name width left right} of the pfet and of the nfet (the pfet may be empty) and the gate
# net, or the pfet's and the nfet's gate nets where they differ. A split gate has a contact for each
# device, the pfet's on the higher track.
proc column {x pfet nfet gates} {
    global gate_x nfet_top pfet_bottom local
    set gate_centre [expr {$x + $gate_x}]
    lassign [list [lindex $gates 0] [lindex $gates end]] pfet_gate nfet_gate
    set nfet_track [row_y $nfet_gate]
    set poly_top [expr {$nfet_track + 0.1}]
    if {[llength $pfet]} {
        lassign $pfet name width left right
        box ${x}um [expr {$pfet_bottom - 0.31}]um ${x}um [expr {$pfet_bottom - 0.31}]um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $width l 0.15 nf 1 topc 0 botc 0 guard 0
        set top [expr {$pfet_bottom + $width}]
        strip p left $left $x $pfet_bottom $top
        strip p right $right $x $pfet_bottom $top
        if {$pfet_gate eq $nfet_gate} {
            set poly_top $pfet_bottom
        } else {
            set pfet_track [row_y $pfet_gate]
            if {$pfet_track - $nfet_track < 0.75} {
                error "split gate at $x: $pfet_gate must lie two tracks above $nfet_gate"
            }
            rect poly [expr {$gate_centre - 0.075}] [expr {$pfet_track - 0.1}] \
                [expr {$gate_centre + 0.075}] $pfet_bottom
            gate_contact $gate_centre $pfet_track
            reach $pfet_gate $gate_centre
        }
    }
    lassign $nfet name width left right
    set bottom [expr {$nfet_top - $width}]
    box [expr {$x + 0.18}]um [expr {$bottom - 0.13}]um [expr {$x + 0.18}]um [expr {$bottom - 0.13}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 topc 0 botc 0 guard 0
    strip n left $left $x $bottom $nfet_top
    strip n right $right $x $bottom $nfet_top
    rect poly [expr {$gate_centre - 0.075}] $nfet_top [expr {$gate_centre + 0.075}] $poly_top
    gate_contact $gate_centre $nfet_track [expr {![dict exists $local $nfet_gate]}]
    reach $nfet_gate $gate_centre
}

# series node between the right strip of one column and the left strip of the next
proc bar {x type} {
    global nfet_top pfet_bottom pitch
    set y [expr {$type eq "p" ? $pfet_bottom + 0.4 : $nfet_top - 0.65}]
    rect metal1 [expr {$x + 0.65}] $y [expr {$x + $pitch + 0.44}] [expr {$y + 0.25}]
}

# drain column that joins a pfet's and an nfet's right strips across the channel
proc output {x net} {
    global drain_x strip_x nfet_top pfet_bottom
    set centre [expr {$x + [dict get $strip_x right]}]
    set column [expr {$x + [dict get $drain_x right]}]
    rect metal1 [expr {$centre - 0.115}] $pfet_bottom [expr {$column + 0.115}] [expr {$pfet_bottom + 0.23}]
    rect metal1 [expr {$centre - 0.115}] [expr {$nfet_top - 0.23}] [expr {$column + 0.115}] $nfet_top
    rect metal1 [expr {$column - 0.115}] [expr {$nfet_top - 0.23}] [expr {$column + 0.115}] \
        [expr {$pfet_bottom + 0.23}]
    if {$net ne "-"} {
        via1 $column [row_y $net]
        reach $net $column
    }
    return $column
}

# TSPC STAGE
# Columns: N3 alone, P3 over N2 (split gate), P4 over N5, P2 over N4, P1 over N1, P6 over N6. The y
# node then stays within two columns and is joined in metal1 alone, and the output leaves on the io
# row, which carries the stage's clock on its left part.
proc stage {index x input output} {
    global pitch
    set s s${index}_
    global local rows
    foreach net {q_bar x} {
        track $s$net $net
    }
    dict set local ${s}y [dict get $rows q_bar]
    track $output io
    set c [lmap k {0 1 2 3 4 5} {expr {$x + $k * $pitch}}]
    column [lindex $c 0] {} [list ${s}xn3 0.84 vss ${s}mid_b] $input
    column [lindex $c 1] [list ${s}xp3 0.84 vddd -] [list ${s}xn2 0.84 ${s}mid_b -] [list $input ${s}x]
    set y_column [output [lindex $c 1] -]
    set y [row_y ${s}y]
    rect metal1 [expr {$y_column - 0.115}] [expr {$y - 0.115}] [expr {[lindex $c 2] + 0.545}] [expr {$y + 0.115}]
    column [lindex $c 2] [list ${s}xp4 2 vddd ${s}q_bar] [list ${s}xn5 0.84 vss ${s}mid_c] ${s}y
    column [lindex $c 3] [list ${s}xp2 1 ${s}x ${s}mid_a] [list ${s}xn4 0.84 ${s}mid_c ${s}q_bar] $input
    column [lindex $c 4] [list ${s}xp1 1 ${s}mid_a vddd] [list ${s}xn1 0.42 vss ${s}x] ${s}q_bar
    column [lindex $c 5] [list ${s}xp6 1 vddd -] [list ${s}xn6 0.42 vss -] ${s}q_bar
    output [lindex $c 5] $output
    bar [lindex $c 0] n
    bar [lindex $c 2] n
    bar [lindex $c 3] p
    return [expr {$x + 6 * $pitch}]
}

# clock in from the pin's via on the io row
set x 1.4
track clk io
reach clk 0.6
via2 0.6 [row_y clk]

set x [stage 1 $x clk div2]
set x [stage 2 $x div2 div4]
set x [stage 3 $x div4 div8_int]

# OUTPUT BUFFER
track div8_bar x
column $x [list xbuf_p1 1 vddd -] [list xbuf_n1 0.42 vss -] div8_int
output $x div8_bar
set x [expr {$x + $pitch}]
column $x [list xbuf_p2 2 vddd -] [list xbuf_n2 1 vss -] div8_bar
set out [output $x -]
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
rect nwell 1.2 [expr {$pfet_bottom - 0.31}] [expr {$width - 1.2}] [expr {[lindex $ntap 1] + 0.3}]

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
for {set at 2.0} {$at < $width - 2.9} {set at [expr {$at + 2.0}]} {
    via1 $at $ntap_y
    via2 [expr {$at + 1.0}] $ntap_y
    via1 $at [expr {$ring / 2.0}]
    via2 [expr {$at + 1.0}] [expr {$ring / 2.0}]
}

# PORTS
# clk comes in just below the VDDD strap and drops to the io row; div8 leaves at the io row's height.
set y [row_y clk]
set pin [expr {[lindex $vddd_strap 0] - 0.6}]
rect metal3 0.45 $y 0.75 $pin
rect metal3 $outside [expr {$pin - 0.3}] 0.75 [expr {$pin + 0.3}]
label_port clk metal3 $outside [expr {$pin - 0.3}] 0.75 [expr {$pin + 0.3}]
set y [dict get $rows io]
via1 $out $y
via2 $out $y
rect metal3 $out [expr {$y - 0.3}] $far [expr {$y + 0.3}]
label_port div8 metal3 [expr {$width - 1.0}] [expr {$y - 0.3}] $far [expr {$y + 0.3}]
label_port vddd metal3 $outside $vddd_bottom 1.0 $vddd_top
label_port vss metal3 $outside $vss_bottom 1.0 $vss_top

select top cell
gds write build/layout/vco_div8.gds
quit -noprompt
