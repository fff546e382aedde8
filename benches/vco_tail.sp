vco_tail mirror output and bias voltages with enable high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco_tail.spice
.param vdd=0.6 vddd=1.8
.options num_threads=1

* SUPPLIES AND INPUTS
vcore core_source 0 {vdd}
rcore core_source vddc 0.5
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5
venable enable_source 0 pulse(0 {vddd} 100n 100p 100p 10u 20u)
renable enable_source en 50
ibias vddd ibias_source dc 50u
rbias_source vddd ibias_source 10meg
rbias ibias_source ibias 100

* TAIL NODE
* Held at the pair's common source, about 0.15 V, instead of simulating the pair itself.
vtail tail_source 0 0.15
rtail tail_source tail 10

* BLOCK UNDER TEST
xdut tail vg vb ibias en vddd vddc 0 vco_tail

* PAIR GATE BIAS LOAD
xload_vg_p gate_p vg 0 sky130_fd_pr__res_high_po w=0.35 l=8.5
xload_vg_n gate_n vg 0 sky130_fd_pr__res_high_po w=0.35 l=8.5
xgate_p0 gate_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_p1 gate_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_n0 gate_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_n1 gate_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VARACTOR BIAS LOAD
xload_vb_p var_p vb 0 sky130_fd_pr__res_high_po w=0.35 l=38
xload_vb_n var_n vb 0 sky130_fd_pr__res_high_po w=0.35 l=38
xvar_p var_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xvar_n var_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
save i(vtail) v(vg) v(vb)
* Only the last 200 ns are kept, long after the enable edge, so a plain mean is the settled value.
tran 1n 1u 0.8u
let tail_ua = -1e6 * mean(i(vtail))
let vg_mv = 1000 * mean(v(vg))
let vb_mv = 1000 * mean(v(vb))
print tail_ua vg_mv vb_mv
.endc
.end
