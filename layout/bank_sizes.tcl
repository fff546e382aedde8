# Sizes and pitches of the bank, read by the bank's script and by the macro's, which lands the tank bus
# on the bank's straps.
set switch_width 14.2
set unit_side 3.8
set lsb_side 3.85
set plate [expr {2.38 + $unit_side / 2.0}]  ;# plate centres from the switch
set pitch_x [expr {2 * $unit_side + 6.4}]  ;# 1.2 um between neighbouring bottom plates
set pitch_y [expr {$switch_width + 13.1}]
