dill-tank tank resonance, per-side capacitance and losses
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.options num_threads=1

.param vdd=0.6 vddd=1.8
.param vctrl_level=0.6 pair_on=1 bit3=1 bit2=0 bit1=0 bit0=0

* SUPPLIES AND EDGE SOURCES
vvddc vddc_pad 0 {vdd}
rvddc vddc_pad vddc 0.5
vvddd vddd_pad 0 {vddd}
rvddd vddd_pad vddd 0.5
vvctrl vctrl_pad 0 {vctrl_level}
rvctrl vctrl_pad vctrl 100
ven_bias en_bias_pad 0 {vddd}
ren_bias en_bias_pad en_bias 50
ven_tail en_tail_pad 0 {pair_on*vddd}
ren_tail en_tail_pad en_tail 50
vcode3 code3_pad 0 {bit3*vddd}
rcode3 code3_pad code3 50
vcode2 code2_pad 0 {bit2*vddd}
rcode2 code2_pad code2 50
vcode1 code1_pad 0 {bit1*vddd}
rcode1 code1_pad code1 50
vcode0 code0_pad 0 {bit0*vddd}
rcode0 code0_pad code0 50
ibias_tail 0 ibias_tail 50u
rbias_tail ibias_tail 0 1meg
ibias_bias 0 ibias_bias 50u
rbias_bias ibias_bias 0 1meg

* TANK
xcore lo_p lo_n vctrl vg vb tail 0 vco_core
xbank lo_p lo_n on3 on2 on1 on0 off3 off2 off1 off0 0 vco_bank
xbank_driver code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd 0 vco_bank_driver
xind_p lo_p vddc tank_inductor
xind_n lo_n vddc tank_inductor

* BIAS
* The pair's tail comes from its own vco_tail copy so that pair_on=0 turns the pair off while VG and VB stay at their operating point.
xtail tail vg_spare vb_spare ibias_tail en_tail vddd vddc 0 vco_tail
xbias 0 vg vb ibias_bias en_bias vddd vddc 0 vco_tail

* LOADS
* The buffer is enabled with the bias, so its input pair loads the tank at its operating point whether the
* pair's tail is on or off, and the divider and the DIV8 load stand behind it as in the macro.
xlo_load_p lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlo_load_n lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbuffer lo_p lo_n en_bias buffer_out buffer_loop buffer_loop vddd 0 vco_buffer
xdivider buffer_out div8 vddd 0 vco_div8
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1

* DIFFERENTIAL INJECTION
iinject lo_n lo_p dc 0 ac 1
rinject lo_p lo_n 10meg

.control
set num_threads=1
save lo_p lo_n
setplot const
let inductance = 5e-9
let series_r = 7.54
let c_mid = vector(16)
let f_mid = vector(16)
let c_code8 = vector(3)

* CAPACITANCE AT MID CONTROL
* C and f come from the biased pair. Its negative conductance only moves the real part.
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
  alterparam vctrl_level = 0.6
  alterparam pair_on = 1
  reset
  ac lin 1401 1.7g 3.1g
  let zim = imag(v(lo_p)-v(lo_n))
  let f0 = -1
  meas ac f0 when zim=0 fall=1
  let w0 = 2*pi*f0
  let const.f_mid[$code] = f0
  let const.c_mid[$code] = inductance/(series_r^2+w0^2*inductance^2)
  let cff = 1e15*const.c_mid[$code]
  echo "c_code{$code}_ff = $&cff"
end

setplot const
let f_code0_ghz = f_mid[0]/1e9
let f_code15_ghz = f_mid[15]/1e9
echo "f_code0_ghz = $&f_code0_ghz"
echo "f_code15_ghz = $&f_code15_ghz"
let largest_step_ff = 0
let largest_step_mhz = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cv = $code
  let step_ff = 1e15*(c_mid[cv]-c_mid[cv-1])
  let step_mhz = 1e-6*(f_mid[cv-1]-f_mid[cv])
  if abs(step_ff) > abs(largest_step_ff)
    let largest_step_ff = step_ff
  end
  if abs(step_mhz) > abs(largest_step_mhz)
    let largest_step_mhz = step_mhz
  end
end
echo "largest_step_ff = $&largest_step_ff"
echo "largest_step_mhz = $&largest_step_mhz"

* LOSSES ACROSS THE CONTROL RANGE
* Rp and Q are taken with the pair's tail off to leave out its negative resistance.
foreach millivolts 200 600 1000
  foreach code 0 8 15
    let cv = $code
    let b3 = floor(cv/8)
    let b2 = floor((cv-8*b3)/4)
    let b1 = floor((cv-8*b3-4*b2)/2)
    let b0 = cv-8*b3-4*b2-2*b1
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    let level = $millivolts/1000
    alterparam vctrl_level = $&level

    alterparam pair_on = 1
    reset
    ac lin 1401 1.7g 3.1g
    let zim = imag(v(lo_p)-v(lo_n))
    let f0 = -1
    meas ac f0 when zim=0 fall=1
    let w0 = 2*pi*f0
    let cside = inductance/(series_r^2+w0^2*inductance^2)
    let cff = 1e15*cside
    let fghz = f0/1e9
    echo "c_code{$code}_vctrl{$millivolts}mv_ff = $&cff"
    echo "f_code{$code}_vctrl{$millivolts}mv_ghz = $&fghz"
    if $code = 8
      let slot = (level-0.2)/0.4
      let const.c_code8[slot] = cside
    end

    alterparam pair_on = 0
    reset
    ac lin 1401 1.7g 3.1g
    let zdiff = v(lo_p)-v(lo_n)
    let zim = imag(zdiff)
    let zre = real(zdiff)
    let f0 = -1
    let rdiff = -1
    meas ac f0 when zim=0 fall=1
    meas ac rdiff find zre when zim=0 fall=1
    let w0 = 2*pi*f0
    let cside = inductance/(series_r^2+w0^2*inductance^2)
    let rp = rdiff/2
    let q = w0*cside*rp
    echo "rp_code{$code}_vctrl{$millivolts}mv_ohm = $&rp"
    echo "q_code{$code}_vctrl{$millivolts}mv = $&q"
  end
end

* VARACTOR SHARE AT CODE 8
setplot const
let span = c_code8[2]-c_code8[0]
let varactor_swing_ff = 1e15*span
let varactor_share_below = (c_code8[1]-c_code8[0])/span
let varactor_share_above = (c_code8[2]-c_code8[1])/span
echo "varactor_swing_ff = $&varactor_swing_ff"
echo "varactor_share_below = $&varactor_share_below"
echo "varactor_share_above = $&varactor_share_above"
.endc
.end
