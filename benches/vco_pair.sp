dill-tank pair negative conductance at 2.4 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_pair.spice
.include ../spice/vco_tail.spice
.include ../spice/tank_inductor.spice
.options num_threads=1

.param vdd=0.6 vddd=1.8
.param enable=1

* SUPPLIES
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* BIAS
* The tail, VG and VB come from one vco_tail, so enable low turns off both the tail and the gate bias.
venable enable_source 0 {enable*vddd}
renable enable_source en 50
ibias 0 ibias 50u
rbias ibias 0 1meg
* VG's tracking resistor returns its current to VDDC through its own sense source, which the tail's figure
* takes out of the core rail's current.
vtrack_sense vddc vddc_track 0
xbias tail vg vb ibias en vddd vddc_track 0 vco_tail

* TANK AND LOADS
xind_p lo_p vddc tank_inductor
xind_n lo_n vddc tank_inductor
xmixer_p lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmixer_n lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

xdut lo_p lo_n vg tail 0 vco_pair

* DIFFERENTIAL INJECTION
iinject lo_n lo_p dc 0 ac 1

.control
set num_threads=1
save lo_p lo_n tail vg vcore#branch vtrack_sense#branch

* TAIL ON
op
let tail_mv = 1000*v(tail)
let vg_mv = 1000*v(vg)
let tail_ua = -1e6*(i(vcore)+i(vtrack_sense))
echo "tail_mv = $&tail_mv"
echo "vg_mv = $&vg_mv"
echo "tail_ua = $&tail_ua"
ac lin 1 2.4g 2.4g
let g_on = real(1/(v(lo_p)-v(lo_n)))
setplot const
let g_on = ac1.g_on

* TAIL OFF
alterparam enable = 0
reset
ac lin 1 2.4g 2.4g
let g_off = real(1/(v(lo_p)-v(lo_n)))

* FIGURE
let gm_eff_ms = 2000*(g_off-const.g_on)
echo "gm_eff_ms = $&gm_eff_ms"
.endc
.end
