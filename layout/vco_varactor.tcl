load vco_varactor

# Centre an instance on (x, y) in um. The kit's devices are drawn about their own origin.
# Magic's "move by" drops negative distances here, so the move is split into directions.
proc place {name x y} {
    select cell $name
    set b [box values]
    set dx [expr {round($x * 200 - ([lindex $b 0] + [lindex $b 2]) / 2.0)}]
    set dy [expr {round($y * 200 - ([lindex $b 1] + [lindex $b 3]) / 2.0)}]
    if {$dx < 0} {move left [expr {-$dx}]i} else {move right ${dx}i}
    if {$dy < 0} {move down [expr {-$dy}]i} else {move up ${dy}i}
}

source layout/shapes.tcl

# VARACTOR ROW
# One six-finger device per side, mirrored about x = 0, with a shorted dummy at each end of the row.
foreach {name fingers x} {dummy_l 2 -7.24 var_p 6 -2.94 var_n 6 2.94 dummy_r 2 7.24} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 9 l 0.5 nf $fingers topc 1 botc 0 guard 1 viagl 100 viagr 100
    place $name $x 0
}

# dummy gate, diffusion and ring
mirrored metal1 -8.715 4.2 -5.765 4.735

# gates to the control bus
mirrored metal1 -5.145 4.505 -0.735 5.7
rect metal1 -5.145 5.6 5.145 6.2

# diffusion straps
mirrored metal1 -5.425 -6.6 -0.455 -4.655

# COUPLING MIMS
# Each MIM keeps its inner edge at x = 0.5 and its top edge at y = -7.5 whatever its side, so that the
# straps from the devices and from the bias resistors reach its bottom plate.
set side 16.7
set mim_x [expr {0.5 + ($side + 1.86) / 2.0}]
set mim_y [expr {-7.5 - ($side + 0.4) / 2.0}]
set plate_left [expr {-0.5 - $side - 1.86}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 couple_p w $side l $side
place couple_p -$mim_x $mim_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 couple_n w $side l $side
select cell couple_n
sideways
place couple_n $mim_x $mim_y

# straps to the bottom plates
mirrored metal3 -5.3 -7.5 -0.6 -5.55
mirrored metal2 -5.2 -6.55 -0.7 -5.65
mirrored via1 -5.1 -6.45 -0.8 -5.75
mirrored via2 -5.1 -6.45 -0.8 -5.75

# BIAS RESISTORS
foreach {name x} {bias_p -26.31 bias_n 26.31} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 38 guard 0
    place $name $x -15.655
}

# upper ends to the bottom plates
mirrored metal1 -26.435 4.4 -21.9 5.395
mirrored metal1 -24.1 -6.6 -21.9 5.395
mirrored metal2 -24.1 -6.55 -21.9 -5.65
mirrored via1 -24.0 -6.45 -22.0 -5.75
mirrored via2 -24.0 -6.45 -22.0 -5.75
mirrored metal3 -24.2 -7.5 [expr {$plate_left + 1.0}] -5.55

# lower ends joined for VB
rect metal1 -26.435 -37.3 26.435 -36.4

# PORTS
label_port lo_p metal4 -14 -20 -12 -18
label_port lo_n metal4 12 -20 14 -18
label_port vctrl metal1 -1 5.6 1 6.2
label_port vb metal1 -1 -37.3 1 -36.4
label_port vss metal1 -8.715 -1 -8.485 1

gds write build/layout/vco_varactor.gds
quit -noprompt
