dill-tank varactor capacitance swing at 2.4 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_varactor.spice
.include ../spice/vco_tail.spice
.include ../spice/tank_inductor.spice
.options num_threads=1

.param vdd=0.6 vddd=1.8
.param vctrl_level=0.6

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* CONTROL AND BIAS
* VB comes from the project's vco_tail with IBIAS and enable as in use, so it follows the resistor corner.
vvctrl vctrl_source 0 {vctrl_level}
rvctrl vctrl_source vctrl 100
venable enable_source 0 {vddd}
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
xbias 0 vg vb ibias en vddd vddc 0 vco_tail

* TANK AND LOADS
xind_p lo_p vddc tank_inductor
xind_n lo_n vddc tank_inductor
xmixer_p lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

xdut lo_p lo_n vctrl vb 0 vco_varactor

* DIFFERENTIAL INJECTION
iinject lo_n lo_p dc 0 ac 1

.control
set num_threads=1
save lo_p lo_n vb
op
let vb_mv = 1000*v(vb)
echo "vb_mv = $&vb_mv"
setplot const
let susceptance = vector(3)

* SWEEP OF THE CONTROL
* The inductor and the loads are the same at every step, so differences of the per-side
* susceptance give the varactor's own capacitance.
foreach millivolts 200 600 1000
  let level = $millivolts/1000
  alterparam vctrl_level = $&level
  reset
  ac lin 1 2.4g 2.4g
  let slot = (level-0.2)/0.4
  let const.susceptance[slot] = imag(2/(v(lo_p)-v(lo_n)))
end

* FIGURES
setplot const
let omega = 2*pi*2.4e9
let swing = (susceptance[2]-susceptance[0])/omega
let varactor_swing_ff = 1e15*swing
echo "varactor_swing_ff = $&varactor_swing_ff"
if swing > 0
  let share_below = (susceptance[1]-susceptance[0])/(omega*swing)
  let share_above = (susceptance[2]-susceptance[1])/(omega*swing)
  let share_min = share_below
  if share_above < share_below
    let share_min = share_above
  end
  echo "share_below = $&share_below"
  echo "share_above = $&share_above"
  echo "share_min = $&share_min"
end
.endc
.end
