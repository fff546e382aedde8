drc off
cellname rename (UNNAMED) vco_pair

proc place {x y device name args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

source layout/shapes.tcl

# PAIR ROW
# One diffusion holds a dummy finger, twelve two-finger units in the order ABBAABBAABBA
# (A is lo_p and gate_p, B is lo_n and gate_n) and a second dummy. Odd strips are the
# tail, and each unit shares its drain strip.
set order {p n n p p n n p p n n p}
set fingers [expr {2 * [llength $order] + 2}]
set width 7
set pitch 0.49
set edge [expr {$pitch * $fingers / 2.0}]   ;# strip centre at each end
set bottom 0.785                            ;# the generator's diffusion edge above the origin
set top [expr {$bottom + $width}]
set middle [expr {$bottom + $width / 2.0}]
place [expr {-$edge - 0.57}] 0 nfet_01v8_lvt pair w $width l 0.2 nf $fingers topc 1 botc 1 guard 1 viagl 100 viagr 100

proc strip {s} {
    global edge pitch
    return [expr {-$edge + $pitch * $s}]
}

proc finger {k} {
    return [expr {[strip $k] + 0.245}]
}

# dummy gates to their outer strips
set x [strip 0]
rect metal1 [expr {$x - 0.115}] 0.395 [expr {[finger 0] + 0.145}] 0.625
rect metal1 [expr {$x - 0.115}] 0.395 [expr {$x + 0.115}] $bottom
set x [strip $fingers]
rect metal1 [expr {[finger [expr {$fingers - 1}]] - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.115}] [expr {$top + 0.39}]
rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$top + 0.39}]

# DRAIN AND SOURCE BANDS
# One metal2 band per net across the fingers. Each strip drops a via column in its own band.
# The bands are kept narrow and the drain bands at the ends of the fingers, because every
# strip of the other nets passes under them. That took 1.8 fF off each drain to the tail.
set band_end [expr {$edge + 0.28}]
set drain_height 1.0
set tail_height 1.6
set band [dict create \
    lo_n [list [expr {$bottom + 0.2}] [expr {$bottom + 0.2 + $drain_height}]] \
    tail [list [expr {$middle - $tail_height / 2.0}] [expr {$middle + $tail_height / 2.0}]] \
    lo_p [list [expr {$top - 0.2 - $drain_height}] [expr {$top - 0.2}]]]
dict for {net span} $band {
    lassign $span y0 y1
    rect metal2 -$band_end $y0 $band_end $y1
}

proc column {s net} {
    global band
    lassign [dict get $band $net] y0 y1
    set x [strip $s]
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.2}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
}

foreach s [list 0 [expr {$fingers - 1}] $fingers] {
    column $s tail
}
for {set j 0} {$j < [llength $order]} {incr j} {
    column [expr {2 * $j + 1}] tail
    column [expr {2 * $j + 2}] lo_[lindex $order $j]
}

# GATE BUSES
# The generator alternates the gate pads between the top and bottom of the row, so each
# gate has a bus on both sides. The buses stand 0.6 um apart because the coupling between
# the two gates works against the divider.
set bus [dict create p_top [expr {$top + 1.165}] n_top [expr {$top + 2.165}] n_bottom -0.38 p_bottom -1.38]
set long_end [expr {$edge + 1.78}]
set short_end [expr {$edge + 0.08}]
foreach key {p_top p_bottom} {
    set y [dict get $bus $key]
    rect metal2 -$long_end [expr {$y - 0.2}] $short_end [expr {$y + 0.2}]
}
foreach key {n_top n_bottom} {
    set y [dict get $bus $key]
    rect metal2 -$short_end [expr {$y - 0.2}] $long_end [expr {$y + 0.2}]
}

for {set j 0} {$j < [llength $order]} {incr j} {
    set side [lindex $order $j]
    set x [finger [expr {2 * $j + 1}]]
    set y [dict get $bus ${side}_top]
    rect metal1 [expr {$x - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    via1 $x $y
    set x [finger [expr {2 * $j + 2}]]
    set y [dict get $bus ${side}_bottom]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] 0.625
    via1 $x $y
}

# buses to the tabs on the bottom plates
set tab [expr {$edge + 1.47}]
foreach key {p_top p_bottom} {
    via2 -$tab [dict get $bus $key]
}
foreach key {n_top n_bottom} {
    via2 $tab [dict get $bus $key]
}
mirrored metal3 [expr {-$edge - 2.13}] -1.8 [expr {-$edge - 0.98}] [expr {$top + 2.615}]

# COUPLING MIM FOOTPRINT
# The generator's cell is side + 1.86 wide and side + 0.4 high. Each side stacks its two
# MIMs about the row's centre line, with their inner edges 2.08 um past the row. The
# 1.4 um between the cells keeps the bottom plates apart by capm.2b.
set side 30
set split 1.4
set inner [expr {$edge + 2.08}]
set outer [expr {$inner + $side + 1.86}]
set height [expr {$side + 0.4}]
set mim_bottom [expr {$middle - $split / 2.0 - $height}]
set mim_top [expr {$middle + $split / 2.0 + $height}]

# TANK NODES
# Drain bands go up to metal4 and out to the top plates. A metal4 spine along the inner
# edges reaches the second MIM of the stack.
foreach {net x0 x1} [list lo_n -$band_end -1.05 lo_p 1.05 $band_end] {
    lassign [dict get $band $net] y0 y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via3 [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
}
lassign [dict get $band lo_n] low_bottom low_top
lassign [dict get $band lo_p] high_bottom high_top
rect metal4 [expr {-$inner - 0.5}] $low_bottom -1.05 $low_top
rect metal4 1.05 $high_bottom [expr {$inner + 0.5}] $high_top
mirrored metal4 [expr {-$inner - 1.0}] $low_bottom [expr {-$inner - 0.1}] $high_top

# TAIL STRAP
# runs well past both drain bands to pass them alike
rect metal3 -0.6 [expr {$bottom - 5.4}] 0.6 [expr {$top + 5.4}]
lassign [dict get $band tail] y0 y1
rect via2 -0.45 [expr {$y0 + 0.2}] 0.45 [expr {$y1 - 0.2}]

# COUPLING MIMS
# The generator's metal4 strip on the bottom plate faces outwards, so that the spines
# reach the top plates and the gate tabs meet the plates' inner edges.
foreach {index y} [list 0 [expr {$middle + $split / 2.0}] 1 $mim_bottom] {
    place -$outer $y cap_mim_m3_1 couple_p$index w $side l $side
    select cell couple_p$index
    sideways
    place $inner $y cap_mim_m3_1 couple_n$index w $side l $side
}

# BOTTOM-PLATE SHIELDS
# Each bottom plate lies over a metal2 sheet on the drain that drives it through the MIM.
# The plate's capacitance then adds to the coupling rather than loading the gate, which
# the fast corner needs.
set shield_top [expr {$mim_top + 0.515}]
rect metal2 [expr {-$outer - 0.54}] [expr {$mim_bottom - 0.485}] [expr {-$inner - 0.05}] $shield_top
rect metal2 [expr {-$inner - 0.05}] $low_bottom -$band_end $low_top
rect metal2 [expr {$inner + 0.05}] [expr {$mim_bottom - 0.485}] [expr {$outer + 0.54}] $shield_top
rect metal2 $band_end $high_bottom [expr {$inner + 0.05}] $high_top

# BIAS RESISTORS
# One resistor a side beside the upper MIM. The lower end takes a metal3 tab to the
# bottom plate's outer edge, and the upper end rises to the VG line.
set res_length 8.5
set leg [expr {$outer + 1.29}]
set res_bottom [expr {$shield_top - $res_length - 4.16}]
place [expr {-$leg - 0.35}] $res_bottom res_high_po_0p35 bias_p w 0.35 l $res_length guard 0
place $leg $res_bottom res_high_po_0p35 bias_n w 0.35 l $res_length guard 0

foreach x [list [expr {-$leg - 0.175}] [expr {$leg + 0.175}]] {
    via1 $x [expr {$res_bottom + 1.46}]
    rect metal2 [expr {$x - 0.25}] [expr {$res_bottom + 0.16}] [expr {$x + 0.25}] [expr {$res_bottom + 1.59}]
    via2 $x [expr {$res_bottom + 0.36}]
}
mirrored metal3 [expr {-$leg - 0.425}] [expr {$res_bottom + 0.11}] [expr {-$outer + 0.06}] [expr {$res_bottom + 0.61}]

# VG LINE
# kept 1.2 um above the shields
set vg_bottom [expr {$shield_top + 1.2}]
set vg_top [expr {$vg_bottom + 0.5}]
set vg_end [expr {$leg + 0.3}]
mirrored metal1 -$vg_end [expr {$res_bottom + $res_length + 2.3}] [expr {-$leg - 0.05}] $vg_top
rect metal1 -$vg_end $vg_bottom $vg_end $vg_top

# PORTS
set y [expr {($high_bottom + $high_top) / 2.0}]
label_port lo_p metal4 2.5 [expr {$y - 0.5}] 3.5 [expr {$y + 0.5}]
set y [expr {($low_bottom + $low_top) / 2.0}]
label_port lo_n metal4 -3.5 [expr {$y - 0.5}] -2.5 [expr {$y + 0.5}]
label_port vg metal1 -0.5 $vg_bottom 0.5 $vg_top
label_port tail metal3 -0.5 -4.2 0.5 -3.2
set x [expr {-$edge - 0.57}]
rect metal1 [expr {$x - 0.115}] [expr {$middle - 0.5}] [expr {$x + 0.115}] [expr {$middle + 0.5}]
label_port vss metal1 [expr {$x - 0.115}] [expr {$middle - 0.5}] [expr {$x + 0.115}] [expr {$middle + 0.5}]

select top cell
gds write build/layout/vco_pair.gds
quit -noprompt
