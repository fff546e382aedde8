drc off
cellname rename (UNNAMED) vco_tail

proc place {x y device name args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

source layout/shapes.tcl

# ROUTING CHANNEL
# Every net has one metal2 track under the devices. Terminals come down on metal1 and
# the MIM plates on metal4, so nothing crosses a track on its own layer.
set left -1.5
set right 133.16
set track {}
set y -1.6
foreach net {vss vddd tail ibias pbias vg vb foot en en_b copy vddc} {
    dict set track $net $y
    set half [expr {$net eq "tail" ? 0.5 : 0.4}]
    rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    set y [expr {$y - 1.3}]
}

proc drop {x0 x1 top net} {
    global track
    set y [dict get $track $net]
    rect metal1 $x0 [expr {$y - 0.25}] $x1 $top
    via1 [expr {($x0 + $x1) / 2.0}] $y
}

proc capdrop {x x0 x1 top net} {
    global track
    set y [dict get $track $net]
    rect metal4 $x0 [expr {$y + 0.45}] $x1 $top
    via3 $x [expr {$y + 0.75}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 1.05}]
    via2 $x $y
}

# Gate pad of a single-finger device: up over the guard ring, then down its right side.
proc gatedrop {x y pad ringtop ringright net} {
    lassign $pad px0 py0 px1 py1
    set top [expr {$y + $ringtop + 0.45}]
    set column [expr {$x + $ringright + 0.3}]
    rect metal1 [expr {$x + $px0}] [expr {$y + $py0}] [expr {$x + $px1}] $top
    rect metal1 [expr {$x + $px0}] [expr {$top - 0.3}] [expr {$column + 0.3}] $top
    drop $column [expr {$column + 0.3}] $top $net
}

# TAIL MIRROR
# Twenty-three fingers in one diffusion: dummy, two IBIAS copies, eight tail units, the two
# reference units, nine tail units, dummy. Odd strips are sources. The ninth unit on the
# right has the last drain strip to itself, so the right dummy is shorted to the tail.
set pitch 1.29
set fingers 23
place 0 0 nfet_01v8_lvt mirror w 20 l 1 nf $fingers topc 1 botc 0 guard 1 viagl 100 viagr 100
set drains {0 vss 2 copy 12 ibias 22 tail 23 tail}
for {set s 0} {$s <= $fingers} {incr s} {
    set x0 [expr {0.455 + $pitch * $s}]
    if {[dict exists $drains $s]} {
        set net [dict get $drains $s]
    } elseif {$s % 2 == 1} {
        set net vss
    } else {
        set net tail
    }
    drop $x0 [expr {$x0 + 0.23}] 0.6 $net
}

# mirror gate line and reference diode
rect metal1 [expr {0.735 + $pitch}] 20.635 [expr {1.695 + $pitch * 21}] 20.865
set x0 [expr {0.455 + $pitch * 12}]
rect metal1 $x0 20.4 [expr {$x0 + 0.23}] 20.7

# dummy gates to the end strips, ring to the left one
set x0 [expr {0.455 + $pitch * $fingers}]
rect metal1 0.455 20.4 0.685 20.865
rect metal1 0.455 20.635 1.695 20.865
rect metal1 [expr {0.735 + $pitch * 22}] 20.635 [expr {$x0 + 0.23}] 20.865
rect metal1 $x0 20.4 [expr {$x0 + 0.23}] 20.865
rect metal1 -0.115 10.0 0.685 10.5

# PAIR REPLICA
# The generator alternates the gate pads of l = 0.2 fingers, so the drain reaches
# one pad at each end, and the left source joins the right one on metal2.
set x 33.5
set width 7
set top [expr {0.785 + $width}]
set middle [expr {0.785 + $width / 2.0}]
place $x 0 nfet_01v8_lvt replica w $width l 0.2 nf 2 topc 1 botc 0 guard 1 viagl 100
rect metal1 [expr {$x + 0.945}] [expr {$top - 0.085}] [expr {$x + 1.175}] [expr {$top + 0.39}]
rect metal1 [expr {$x + 0.945}] [expr {$top + 0.16}] [expr {$x + 1.45}] [expr {$top + 0.39}]
rect metal1 [expr {$x + 0.67}] 0.395 [expr {$x + 1.175}] 0.625
drop [expr {$x + 0.945}] [expr {$x + 1.175}] 0.8 vg
drop [expr {$x + 1.435}] [expr {$x + 1.665}] 0.8 foot
via1 [expr {$x + 0.57}] $middle
via1 [expr {$x + 1.55}] $middle
rect metal2 [expr {$x + 0.44}] [expr {$middle - 0.13}] [expr {$x + 1.68}] [expr {$middle + 0.13}]
drop [expr {$x - 0.115}] [expr {$x + 0.115}] 0.1 vss

# RESISTORS
# top terminal and guard ring on VSS
foreach {x name length net} {37.5 xfoot 7.55 foot 41.5 xvb 19.8 vb} {
    place $x 0 res_high_po_1p41 $name l $length viagl 100
    set link [expr {$length + 3.35}]
    rect metal1 [expr {$x - 0.115}] $link [expr {$x + 0.8}] [expr {$link + 0.5}]
    drop [expr {$x - 0.115}] [expr {$x + 0.115}] 0.1 vss
    drop [expr {$x + 1.0}] [expr {$x + 1.5}] 0.7 $net
}

# PMOS COPIES
# ten two-finger units: dummy, VG, diode, VG, VB, VG, VG, diode, VG, dummy
set x 46.5
set width 4
set fingers 20
set gate [expr {$width + 0.68}]
place $x 0 pfet_01v8 copies w $width l 1 nf $fingers topc 1 botc 0 guard 1 viagl 100 viagr 100
set drains {1 vddd 3 vg 5 pbias 7 vg 9 vb 11 vg 13 vg 15 pbias 17 vg 19 vddd}
for {set s 0} {$s <= $fingers} {incr s} {
    set x0 [expr {$x + 0.455 + $pitch * $s}]
    set net [expr {$s % 2 == 0 ? "vddd" : [dict get $drains $s]}]
    drop $x0 [expr {$x0 + 0.23}] 0.6 $net
}
rect metal1 [expr {$x + 0.735 + $pitch * 2}] $gate [expr {$x + 1.695 + $pitch * ($fingers - 3)}] [expr {$gate + 0.23}]
foreach s {5 15} {
    set x0 [expr {$x + 0.455 + $pitch * $s}]
    rect metal1 $x0 [expr {$width + 0.4}] [expr {$x0 + 0.23}] [expr {$gate + 0.07}]
}

# dummy gates to the end strips, end strips to the ring
set x1 [expr {$x + 0.455 + $pitch * $fingers}]
rect metal1 [expr {$x + 0.455}] [expr {$width + 0.4}] [expr {$x + 0.685}] [expr {$gate + 0.23}]
rect metal1 [expr {$x + 0.455}] $gate [expr {$x + 1.695 + $pitch}] [expr {$gate + 0.23}]
rect metal1 [expr {$x + 0.735 + $pitch * ($fingers - 2)}] $gate [expr {$x1 + 0.23}] [expr {$gate + 0.23}]
rect metal1 $x1 [expr {$width + 0.4}] [expr {$x1 + 0.23}] [expr {$gate + 0.23}]
rect metal1 [expr {$x - 0.115}] 1.3 [expr {$x + 0.685}] 1.7
rect metal1 $x1 1.3 [expr {$x1 + 0.8}] 1.7

# VG TRACKING RESISTOR
# Two legs above the copies, joined at the top, low enough to keep clear of the macro's decoupling above
# the block. No guard ring, so that their lower terminals reach the tracks on metal3 over the copies.
proc m3drop {x y net} {
    global track
    via1 $x $y
    via2 $x $y
    set bottom [dict get $track $net]
    rect metal3 [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $bottom
}
set x 55.0
set y 8.5
set length 7.85
set leg 3.0
place $x $y res_high_po_1p41 xtrack0 l $length guard 0
place [expr {$x + $leg}] $y res_high_po_1p41 xtrack1 l $length guard 0
set top [expr {$y + $length + 2.6}]
rect metal1 [expr {$x + 0.05}] $top [expr {$x + $leg + 1.36}] [expr {$top + 0.6}]
m3drop [expr {$x + 0.7}] [expr {$y + 1.0}] vg
m3drop [expr {$x + $leg + 0.7}] [expr {$y + 1.0}] vddc

# Everything to the right moved by the four fingers that the copies gained.
set shift [expr {4 * $pitch}]

# COPY CASCODE, START COPY AND VG PRECHARGE
# Above the decoupling caps, whose plates leave metal1 free, so the terminals come down to their
# tracks in metal1 beneath them. The cascode's odd strips are drains on PBIAS and its even strips
# sources on the copy's drain; its gate line crosses the ring's right side, which has no metal1.
set y 13.0
set x [expr {89.0 + $shift}]
set fingers 4
place $x $y nfet_01v8_lvt cascode w 10 l 1 nf $fingers topc 1 botc 0 guard 1 viagl 100
for {set s 0} {$s <= $fingers} {incr s} {
    set x0 [expr {$x + 0.455 + $pitch * $s}]
    drop $x0 [expr {$x0 + 0.23}] [expr {$y + 0.6}] [expr {$s % 2 == 0 ? "copy" : "pbias"}]
}
set top [expr {$y + 10.635}]
set column [expr {$x + 0.455 + $pitch * $fingers + 0.92}]
rect metal1 [expr {$x + 0.735}] $top [expr {$column + 0.3}] [expr {$top + 0.23}]
drop $column [expr {$column + 0.3}] [expr {$top + 0.23}] vg
drop [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.1}] vss

# left strip is the source, tied to the ring
foreach {x device name width length source drain gate pad ringtop ringright} {
    98.0  nfet_01v8_lvt xstart     2    1 vss  pbias ibias {0.735 2.635 1.695 2.865} 3.345 2.515
    102.5 pfet_01v8     xprecharge 0.42 8 vddd vg    en    {0.735 1.1 8.695 1.33}    1.87  9.43
} {
    set x [expr {$x + $shift}]
    place $x $y $device $name w $width l $length nf 1 topc 1 botc 0 guard 1 viagl 100
    set x1 [expr {$x + 0.455 + $length + 0.29}]
    rect metal1 [expr {$x - 0.115}] [expr {$y + 0.55}] [expr {$x + 0.685}] [expr {$y + 0.85}]
    drop [expr {$x + 0.455}] [expr {$x + 0.685}] [expr {$y + 0.6}] $source
    drop $x1 [expr {$x1 + 0.23}] [expr {$y + 0.6}] $drain
    gatedrop $x $y $pad $ringtop $ringright $gate
}

# ENABLE AND CLAMPS
# left strip is the source, tied to the ring
foreach {x device name width source drain gate pad ringtop} {
    71.5 pfet_01v8 xpclamp 1    vddd pbias en   {0.645 1.68 0.935 1.91}  2.395
    75.5 pfet_01v8 xen_invp 0.84 vddd en_b  en   {0.645 1.52 0.935 1.75}  2.235
    79.5 nfet_01v8 xen_invn 0.42 vss  en_b  en   {0.645 1.055 0.935 1.285} 1.765
    83.5 nfet_01v8 xclamp 2    vss  ibias en_b {0.645 2.635 0.935 2.865} 3.345
} {
    set x [expr {$x + $shift}]
    place $x 0 $device $name w $width l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100
    rect metal1 [expr {$x - 0.115}] 0.55 [expr {$x + 0.685}] 0.85
    drop [expr {$x + 0.455}] [expr {$x + 0.685}] 0.6 $source
    drop [expr {$x + 0.895}] [expr {$x + 1.125}] 0.6 $drain
    gatedrop $x 0 $pad $ringtop 1.665 $gate
}

# DECOUPLING
# The bottom plate comes out on the generator's metal4 strip at the right. The caps
# stand 1.5 um up because the via stack on the VSS track must keep capm.11 from the plate.
foreach {x name net} {88.5 xdecouple_mirror ibias 101.5 xdecouple_vg vg 114.5 xdecouple_vb vb} {
    set x [expr {$x + $shift}]
    place $x 1.5 cap_mim_m3_1 $name w 10 l 10
    capdrop [expr {$x + 5.2}] [expr {$x + 4.9}] [expr {$x + 5.5}] 2.5 $net
    capdrop [expr {$x + 11.6}] [expr {$x + 11.36}] [expr {$x + 11.84}] 2.5 vss
}

# PORTS
foreach net {tail vg vb ibias en vddd vddc vss} {
    set y [dict get $track $net]
    box ${left}um [expr {$y - 0.3}]um [expr {$left + 0.6}]um [expr {$y + 0.3}]um
    label $net c metal2
    port make
}

select top cell
gds write build/layout/vco_tail.gds
quit -noprompt
