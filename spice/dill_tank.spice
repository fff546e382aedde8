* dill-tank top level: the analog part with the calibration logic
.subckt dill_tank vddc vddd vss ibias vctrl en ref lo_p lo_n div8 code3 code2 code1 code0 done cal_err
xanalog vddc vddd vss ibias vctrl en code3 code2 code1 code0 lo_p lo_n div8 vco_analog
xlogic ref en div8 code3 code2 code1 code0 done cal_err vddd vss cal_fsm

* WIRE ESTIMATES
* REF and EN cross the macro from their pins to the logic and every block. Without this load the
* 50 ohm source drove a bare gate, and the transient stalled at a REF edge (timestep too small).
xwire_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF of pin and route
xwire_en en vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF of pin and route
.ends dill_tank
