drc off
cellname rename (UNNAMED) vco_bank_driver

source layout/shapes.tcl

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# OUTLINE
# The pin tracks sit at the heights of the bank's gate pins plus 71 um (on0 at -41.5 um in the
# bank is 29.5 um here), so that every line reaches the bank on one straight metal3 wire.
set height 30.8
set row_left 2.5
set vss_low 14.0
set vddd_rail 16.72
set vss_high 19.44

# CELL ROWS
# The lower row holds bits 2 and 1 and routes down. The upper row, flipped about the shared
# VDDD rail, holds bits 3 and 0 and routes up. Each inverter gives the local x of the A and Y
# contacts that its wiring uses, chosen to keep the metal2 columns 0.69 um apart or more.
set cell_width {tapvpwrvgnd_1 0.46 fill_2 0.92 inv_2 1.38 inv_4 2.3 inv_6 3.22 inv_8 4.14}
set rows {
    low {
        tapvpwrvgnd_1 {} {} {}
        inv_4 off2 0.23 2.07
        inv_6 on2 0.23 2.95
        inv_6 off1 1.57 2.95
        inv_4 on1 0.23 2.07
        tapvpwrvgnd_1 {} {} {}
    }
    high {
        tapvpwrvgnd_1 {} {} {}
        inv_4 off3 0.23 2.07
        inv_8 on3 1.15 3.91
        inv_4 off0 0.69 2.07
        inv_2 on0 0.23 0.69
        fill_2 {} {} {}
        tapvpwrvgnd_1 {} {} {}
    }
}

# A contacts sit on the A bar 1.19 um into the cell, Y contacts 1.53 um in (1.19 um on the
# inv_8's end column).
proc contact_y {row local} {
    global vss_low vss_high
    return [expr {$row eq "low" ? $vss_low + $local : $vss_high - $local}]
}

set pin {}
foreach {row entries} $rows {
    set x $row_left
    foreach {cell name a_x y_x} $entries {
        if {$row eq "low"} {
            box ${x}um ${vss_low}um ${x}um ${vss_low}um
            getcell sky130_fd_sc_hd__$cell
        } else {
            box ${x}um ${vddd_rail}um ${x}um ${vddd_rail}um
            getcell sky130_fd_sc_hd__$cell v
        }
        if {$name ne ""} {
            identify x$name
            set y_local [expr {$cell eq "inv_8" ? 1.19 : 1.53}]
            dict set pin $name a [list [expr {$x + $a_x}] [contact_y $row 1.19]]
            dict set pin $name y [list [expr {$x + $y_x}] [contact_y $row $y_local]]
        }
        set x [expr {$x + [dict get $cell_width $cell]}]
    }
}
set width [expr {$x + 2.22}]

# GUARD RING
# ptap ring to VSS around the whole block, joined to both VGND rails. Its implant reaches
# 0.125 um past the diffusion, out to the cell edge.
set ring_in 0.125
set ring_out 0.625
proc ring_side {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    set xm [expr {($x0 + $x1) / 2.0}]
    set ym [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect psc [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
    } else {
        rect psc [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
    }
}
set right_in [expr {$width - $ring_out}]
set right_out [expr {$width - $ring_in}]
set top_in [expr {$height - $ring_out}]
set top_out [expr {$height - $ring_in}]
ring_side $ring_in $ring_in $right_out $ring_out
ring_side $ring_in $top_in $right_out $top_out
ring_side $ring_in $ring_in $ring_out $top_out
ring_side $right_in $ring_in $right_out $top_out

# SUPPLY STRAPS
# Metal3 over the three rails across the full width. The rails run on to via stacks beside
# the rows, VGND on to the ring.
foreach {net y} [list vss $vss_low vddd $vddd_rail vss $vss_high] {
    rect metal3 0 [expr {$y - 1.0}] $width [expr {$y + 1.0}]
    if {$net eq "vss"} {
        rect metal1 $ring_out [expr {$y - 0.24}] $right_in [expr {$y + 0.24}]
        set stacks [list 1.3 1.9 [expr {$width - 1.3}] [expr {$width - 1.9}]]
    } else {
        rect metal1 1.6 [expr {$y - 0.24}] [expr {$width - 1.6}] [expr {$y + 0.24}]
        set stacks [list 1.9 2.5 [expr {$width - 1.9}] [expr {$width - 2.5}]]
    }
    foreach {lower upper} $stacks {
        via1 $lower $y
        via2 $upper $y
        rect metal2 [expr {min($lower, $upper)}] [expr {$y - 0.13}] [expr {max($lower, $upper)}] [expr {$y + 0.13}]
    }
}

# SIGNAL WIRING
# Metal2 columns from each contact to a metal3 track, the tracks to the cell's edge: codes on
# the left, outputs on the right.
set tracks {
    on0 {29.5 right}
    on3 {28.5 right}
    code3 {27.0 left}
    code0 {25.5 left}
    off3 {22.2 right}
    off0 {21.2 right}
    off2 {12.2 right}
    off1 {11.2 right}
    on2 {10.2 right}
    code2 {8.5 left}
    code1 {7.0 left}
    on1 {2.2 right}
}

proc column {net x y} {
    global tracks width
    lassign [dict get $tracks $net] y_track side
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $y_track)}] [expr {$x + 0.15}] [expr {max($y, $y_track)}]
    via2 $x $y_track
    if {$side eq "left"} {
        rect metal3 0 [expr {$y_track - 0.2}] $x [expr {$y_track + 0.2}]
        label_port $net metal3 0 [expr {$y_track - 0.2}] 0.6 [expr {$y_track + 0.2}]
    } else {
        rect metal3 $x [expr {$y_track - 0.2}] $width [expr {$y_track + 0.2}]
        label_port $net metal3 [expr {$width - 0.6}] [expr {$y_track - 0.2}] $width [expr {$y_track + 0.2}]
    }
}

foreach bit {3 2 1 0} {
    lassign [dict get $pin off$bit a] x_code y_code
    lassign [dict get $pin off$bit y] x_off y_off
    lassign [dict get $pin on$bit a] x_gate y_gate
    lassign [dict get $pin on$bit y] x_on y_on

    mcon $x_code $y_code
    column code$bit $x_code $y_code

    # off output to the on inverter's input, tapped in the middle
    mcon $x_off $y_off
    mcon $x_gate $y_gate
    rect metal1 [expr {$x_off - 0.145}] [expr {min($y_off, $y_gate) - 0.145}] \
        [expr {$x_gate + 0.145}] [expr {max($y_off, $y_gate) + 0.145}]
    column off$bit [expr {($x_off + $x_gate) / 2.0}] [expr {($y_off + $y_gate) / 2.0}]

    mcon $x_on $y_on
    column on$bit $x_on $y_on
}

# PORTS
label_port vddd metal3 0 [expr {$vddd_rail - 1.0}] $width [expr {$vddd_rail + 1.0}]
foreach y [list $vss_low $vss_high] {
    label_port vss metal3 0 [expr {$y - 1.0}] $width [expr {$y + 1.0}]
}

select top cell
gds write build/layout/vco_bank_driver.gds
quit -noprompt
