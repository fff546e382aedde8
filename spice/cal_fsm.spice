.subckt cal_fsm ref en div8 code3 code2 code1 code0 done cal_err vddd vss

* INPUT BUFFERS
xref_first ref vss vss vddd vddd ref_bar sky130_fd_sc_hd__inv_1          $ one std-cell gate on the pin
xref_second ref_bar vss vss vddd vddd ref_buffered sky130_fd_sc_hd__inv_1 $ only a bridge behind it
xen_first en vss vss vddd vddd en_bar sky130_fd_sc_hd__inv_1             $ one std-cell gate on the pin
xen_second en_bar vss vss vddd vddd en_buffered sky130_fd_sc_hd__inv_1   $ only a bridge behind it
xdiv8_first div8 vss vss vddd vddd div8_bar sky130_fd_sc_hd__inv_1       $ one std-cell gate on the divider output
xdiv8_second div8_bar vss vss vddd vddd div8_buffered sky130_fd_sc_hd__inv_1 $ only a bridge behind it

* LOGIC
ainputs [ref_buffered en_buffered div8_buffered] [ref_digital en_digital div8_digital] input_bridge
.model input_bridge adc_bridge in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=20p fall_delay=20p

* The d_cosim vectors run from the top bit down: ref, en, div8 in and
* code3 to cal_err, then window and count6 to count0 out, as in the cosim
* wrapper module. The 300 ps output delay stands for the clock-to-output of
* the sky130hd flops.
alogic [ref_digital en_digital div8_digital]
+ [code3_digital code2_digital code1_digital code0_digital done_digital cal_err_digital
+ window_digital count6_digital count5_digital count4_digital count3_digital count2_digital
+ count1_digital count0_digital] calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/fsm/cal_fsm.so" delay=300p

aoutputs [code3_digital code2_digital code1_digital code0_digital done_digital cal_err_digital]
+ [code3_raw code2_raw code1_raw code0_raw done_raw cal_err_raw] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p

* PROBES
* The count window and the count each step decided on, for observation only:
* nothing drives from these nodes, and they are no ports of the subcircuit.
aprobes [window_digital count6_digital count5_digital count4_digital count3_digital count2_digital
+ count1_digital count0_digital]
+ [window_probe count6_probe count5_probe count4_probe count3_probe count2_probe count1_probe count0_probe]
+ output_bridge

* OUTPUT DRIVERS
xcode3_first code3_raw vss vss vddd vddd code3_bar sky130_fd_sc_hd__inv_1  $ only the driver behind it
xcode3_second code3_bar vss vss vddd vddd code3 sky130_fd_sc_hd__inv_4     $ bank driver gates and the route
xcode2_first code2_raw vss vss vddd vddd code2_bar sky130_fd_sc_hd__inv_1  $ only the driver behind it
xcode2_second code2_bar vss vss vddd vddd code2 sky130_fd_sc_hd__inv_4     $ bank driver gates and the route
xcode1_first code1_raw vss vss vddd vddd code1_bar sky130_fd_sc_hd__inv_1  $ only the driver behind it
xcode1_second code1_bar vss vss vddd vddd code1 sky130_fd_sc_hd__inv_4     $ bank driver gates and the route
xcode0_first code0_raw vss vss vddd vddd code0_bar sky130_fd_sc_hd__inv_1  $ only the driver behind it
xcode0_second code0_bar vss vss vddd vddd code0 sky130_fd_sc_hd__inv_4     $ bank driver gates and the route
xdone_first done_raw vss vss vddd vddd done_bar sky130_fd_sc_hd__inv_1     $ only the driver behind it
xdone_second done_bar vss vss vddd vddd done sky130_fd_sc_hd__inv_4        $ macro pin and its route
xerror_first cal_err_raw vss vss vddd vddd cal_err_bar sky130_fd_sc_hd__inv_1 $ only the driver behind it
xerror_second cal_err_bar vss vss vddd vddd cal_err sky130_fd_sc_hd__inv_4    $ macro pin and its route

* WIRE ESTIMATES
xwire_code3 code3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2      $ about 9 fF of route to the bank
xwire_code2 code2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2      $ about 9 fF of route to the bank
xwire_code1 code1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2      $ about 9 fF of route to the bank
xwire_code0 code0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2      $ about 9 fF of route to the bank
xwire_done done vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2        $ about 9 fF of route to the pin
xwire_error cal_err vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ about 9 fF of route to the pin
xwire_div8 div8_buffered vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF from the divider corner to the logic

.ends cal_fsm
