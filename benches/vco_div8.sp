vco_div8 highest input frequency divided by exactly 8, stepped upward
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tspc_div2.spice
.include ../spice/vco_div8.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=0.6 vddd=1.8 freq=2.0e9
.options num_threads=1

* SUPPLY
vlogic logic_source 0 {vddd}
rlogic logic_source vddd 0.5

* DRIVE
* A full-swing sine, starting low, into the buffer's output driver (vco_buffer XP6 and XN6).
vdrive drive_source 0 sin({vddd/2} {vddd/2} {freq} 0 0 -90)
rdrive drive_source drive 1k
xdrive_p clk drive vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_n clk drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BLOCK UNDER TEST
xdut clk div8 vddd 0 vco_div8
xdiv8_load div8 0 0 vddd vddd div8_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(drive_source) v(div8) v(vddd)

* SWEEP
* One transient a step. Each holds the settling cycles, the counted window and one cycle to spare.
let start_ghz = 2.0
let step_mhz = 50
let steps = 49
let settle_cycles = 64
let window_cycles = 256
print start_ghz step_mhz steps settle_cycles window_cycles
let index = 0
while index < steps
  let f = 1e9 * start_ghz + 1e6 * step_mhz * index
  alterparam freq = $&f
  reset
  let tmax = 0.02 / f
  let tstop = (settle_cycles + window_cycles + 1) / f
  tran $&tmax $&tstop 0 $&tmax
  if index = 0
    meas tran vddd_v find v(vddd) at=$&tmax
  end
  set file = div8_step_{$&index}.txt
  wrdata $file v(drive_source) v(div8)
  let index = index + 1
end
.endc
.end
