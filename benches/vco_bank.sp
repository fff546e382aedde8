dill-tank switched bank, admittance at 2.4 GHz at every code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tank_inductor.spice
.include ../spice/vco_bank_driver.spice
.include ../spice/vco_bank.spice
.options num_threads=1

.param vdd=0.6 vddd=1.8
.param bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* CODE
vcode3 code3_source 0 {bit3*vddd}
rcode3 code3_source code3 50
vcode2 code2_source 0 {bit2*vddd}
rcode2 code2_source code2 50
vcode1 code1_source 0 {bit1*vddd}
rcode1 code1_source code1 50
vcode0 code0_source 0 {bit0*vddd}
rcode0 code0_source code0 50

* BANK AND DRIVERS
xdriver code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd 0 vco_bank_driver
xdut lo_p lo_n on3 on2 on1 on0 off3 off2 off1 off0 0 vco_bank

* TANK
* The tank inductors hold lo_p and lo_n at VDDC as in the oscillator. A second pair, driven alone,
* gives their own admittance, which is taken off the measured one.
xinductor_p lo_p vddc tank_inductor
xinductor_n lo_n vddc tank_inductor
iprobe lo_n lo_p dc 0 ac 1
xreference_p reference_p vddc tank_inductor
xreference_n reference_n vddc tank_inductor
ireference reference_n reference_p dc 0 ac 1

.control
set num_threads=1
save lo_p lo_n reference_p reference_n
setplot const
let g_bank = vector(16)
let c_side = vector(16)

* ADMITTANCE AT EVERY CODE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cv = $code
  let b3 = floor(cv/8)
  let b2 = floor((cv-8*b3)/4)
  let b1 = floor((cv-8*b3-4*b2)/2)
  let b0 = cv-8*b3-4*b2-2*b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  ac lin 1 2.4g 2.4g
  let y_bank = 1/(v(lo_p)-v(lo_n)) - 1/(v(reference_p)-v(reference_n))
  let const.g_bank[$code] = real(y_bank)
  * each side holds twice the differential capacitance
  let const.c_side[$code] = 2*imag(y_bank)/(2*pi*2.4e9)
end

* FIGURES
setplot const
let c_code0_ff = 1e15*c_side[0]
let c_code15_ff = 1e15*c_side[15]
echo "c_code0_ff = $&c_code0_ff"
echo "c_code15_ff = $&c_code15_ff"
let largest_step_ff = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cv = $code
  let step_ff = 1e15*(c_side[cv]-c_side[cv-1])
  if abs(step_ff) > abs(largest_step_ff)
    let largest_step_ff = step_ff
  end
end
echo "largest_step_ff = $&largest_step_ff"

* BIT WEIGHTS
let c_bit0_ff = 1e15*(c_side[1]-c_side[0])
let c_bit1_ff = 1e15*(c_side[2]-c_side[0])
let c_bit2_ff = 1e15*(c_side[4]-c_side[0])
let c_bit3_ff = 1e15*(c_side[8]-c_side[0])
echo "c_bit0_ff = $&c_bit0_ff"
echo "c_bit1_ff = $&c_bit1_ff"
echo "c_bit2_ff = $&c_bit2_ff"
echo "c_bit3_ff = $&c_bit3_ff"
let switched_g = g_bank[15]-g_bank[0]
let switched_b = 2*pi*2.4e9*(c_side[15]-c_side[0])/2
if switched_g > 0
  let q_switched = switched_b/switched_g
  echo "q_switched = $&q_switched"
end
.endc
.end
