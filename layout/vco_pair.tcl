drc off
cellname rename (UNNAMED) vco_pair

proc place {x y device name args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

source layout/shapes.tcl

# PAIR ROW
# One diffusion holds a dummy finger, eight two-finger units in the order ABBAABBA
# (A is lo_p and gate_p, B is lo_n and gate_n) and a second dummy. Odd strips are the
# tail, and each unit shares its drain strip.
place -4.89 0 nfet_01v8_lvt pair w 10 l 0.15 nf 18 topc 1 botc 1 guard 1 viagl 100 viagr 100
set order {p n n p p n n p}

proc strip {s} {
    return [expr {-4.32 + 0.48 * $s}]
}

proc finger {k} {
    return [expr {-4.08 + 0.48 * $k}]
}

# dummy gates to their outer strips
rect metal1 -4.435 0.395 -3.935 0.625
rect metal1 -4.435 0.395 -4.205 0.785
rect metal1 3.935 10.945 4.435 11.175
rect metal1 4.205 10.785 4.435 11.175

# DRAIN AND SOURCE BANDS
# One metal2 band per net across the fingers. Each strip drops a via column in its own band.
set band [dict create lo_n {0.985 3.935} tail {4.435 7.135} lo_p {7.635 10.585}]
dict for {net span} $band {
    lassign $span y0 y1
    rect metal2 -4.6 $y0 4.6 $y1
}

proc column {s net} {
    global band
    lassign [dict get $band $net] y0 y1
    set x [strip $s]
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.2}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
}

foreach s {0 18} {
    column $s tail
}
for {set j 0} {$j < 8} {incr j} {
    column [expr {2 * $j + 1}] tail
    column [expr {2 * $j + 2}] lo_[lindex $order $j]
}
column 17 tail

# GATE BUSES
# The generator alternates the gate pads between the top and bottom of the row, so each
# gate has a bus on both sides. The buses stand 0.6 um apart because the coupling between
# the two gates works against the divider.
set bus [dict create p_top 11.95 n_top 12.95 n_bottom -0.38 p_bottom -1.38]
foreach key {p_top p_bottom} {
    set y [dict get $bus $key]
    rect metal2 -6.1 [expr {$y - 0.2}] 4.4 [expr {$y + 0.2}]
}
foreach key {n_top n_bottom} {
    set y [dict get $bus $key]
    rect metal2 -4.4 [expr {$y - 0.2}] 6.1 [expr {$y + 0.2}]
}

for {set j 0} {$j < 8} {incr j} {
    set side [lindex $order $j]
    set x [finger [expr {2 * $j + 1}]]
    set y [dict get $bus ${side}_top]
    rect metal1 [expr {$x - 0.145}] 10.945 [expr {$x + 0.145}] [expr {$y + 0.25}]
    via1 $x $y
    set x [finger [expr {2 * $j + 2}]]
    set y [dict get $bus ${side}_bottom]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] 0.625
    via1 $x $y
}

# buses to the tabs on the bottom plates
foreach y {11.95 -1.38} {
    via2 -5.79 $y
}
foreach y {12.95 -0.38} {
    via2 5.79 $y
}
mirrored metal3 -6.45 -1.8 -5.3 13.4

# TANK NODES
# drain bands up to metal4 and out to the far MIM
foreach {net x0 x1} {lo_n -4.6 -1.05 lo_p 1.05 4.6} {
    lassign [dict get $band $net] y0 y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via3 [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
}
rect metal4 -6.9 0.985 -1.05 3.935
rect metal4 1.05 7.635 6.9 10.585

# COUPLING MIM FOOTPRINT
# The generator's cell is side + 1.86 wide and side + 0.4 high. The MIMs stay centred on
# the row, with their inner edges at 6.4 um from the axis.
set side 22
set inner 6.4
set middle 5.785   ;# centre of the tail band
set outer [expr {$inner + $side + 1.86}]
set mim_bottom [expr {$middle - ($side + 0.4) / 2.0}]
set mim_top [expr {$mim_bottom + $side + 0.4}]

# TAIL STRAP
# runs the full height to pass both drain bands alike
rect metal3 -0.6 $mim_bottom 0.6 $mim_top
rect via2 -0.45 4.635 0.45 6.935

# COUPLING MIMS
# The generator's metal4 strip on the bottom plate faces outwards, so that the straps
# from the row reach the top plates and the gate tabs meet the plates' inner edges.
place -$outer $mim_bottom cap_mim_m3_1 couple_p w $side l $side
select cell couple_p
sideways
place $inner $mim_bottom cap_mim_m3_1 couple_n w $side l $side

# BOTTOM-PLATE SHIELDS
# Each bottom plate lies over a metal2 sheet on the drain that drives it through the MIM.
# The plate's capacitance then adds to the coupling rather than loading the gate, which
# the fast corner needs. The sheets add about 13 fF to ground on each tank node.
set shield_top [expr {$mim_top + 0.515}]
rect metal2 [expr {-$outer - 0.54}] [expr {$mim_bottom - 0.485}] -6.45 $shield_top
rect metal2 -6.45 0.985 -4.6 3.935
rect metal2 6.45 [expr {$mim_bottom - 0.485}] [expr {$outer + 0.54}] $shield_top
rect metal2 4.6 7.635 6.45 10.585

# BIAS RESISTORS
# Each 38 um resistor is drawn as two 19 um halves in series, centred on the row beside
# the MIM. The inner half ends on the gate, the outer half on VG.
set gate_leg [expr {$outer + 1.29}]
set vg_leg [expr {$outer + 2.49}]
foreach {name x} [list bias_p_gate [expr {-$gate_leg - 0.35}] bias_p_vg [expr {-$vg_leg - 0.35}] \
        bias_n_gate $gate_leg bias_n_vg $vg_leg] {
    place $x -5.795 res_high_po_0p35 $name w 0.35 l 19 guard 0
}
mirrored metal1 [expr {-$vg_leg - 0.3}] -5.2 [expr {-$gate_leg - 0.05}] -4.5

foreach x [list [expr {-$gate_leg - 0.175}] [expr {$gate_leg + 0.175}]] {
    via1 $x 16.7
    rect metal2 [expr {$x - 0.25}] 15.4 [expr {$x + 0.25}] 16.83
    via2 $x 15.6
}
mirrored metal3 [expr {-$gate_leg - 0.425}] 15.35 [expr {-$outer + 0.06}] 15.85

# VG LINE
# kept 1.2 um above the shields
set vg_bottom [expr {$shield_top + 1.2}]
set vg_top [expr {$vg_bottom + 0.5}]
set vg_end [expr {$vg_leg + 0.3}]
mirrored metal1 -$vg_end 15.3 [expr {-$vg_leg - 0.05}] $vg_top
rect metal1 -$vg_end $vg_bottom $vg_end $vg_top

# PORTS
label_port lo_p metal4 2.5 8.6 3.5 9.6
label_port lo_n metal4 -3.5 1.96 -2.5 2.96
label_port vg metal1 -0.5 $vg_bottom 0.5 $vg_top
label_port tail metal3 -0.5 -4.2 0.5 -3.2
rect metal1 -5.005 5.3 -4.775 6.3
label_port vss metal1 -5.005 5.3 -4.775 6.3

select top cell
gds write build/layout/vco_pair.gds
quit -noprompt
