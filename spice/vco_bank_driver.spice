* Topology: two inverters per bank bit, giving each bit its switch gate drive and its inverted pull-up level
.subckt vco_bank_driver code3 code2 code1 code0 on3 on2 on1 on0 off3 off2 off1 off0 vddd vss
xoff0 code0 vss vss vddd vddd off0 sky130_fd_sc_hd__inv_4  $ pull-up line, 41 fF of bank wiring
xon0 off0 vss vss vddd vddd on0 sky130_fd_sc_hd__inv_2  $ one switch gate
xoff1 code1 vss vss vddd vddd off1 sky130_fd_sc_hd__inv_6  $ pull-up line, 56 fF of bank wiring
xon1 off1 vss vss vddd vddd on1 sky130_fd_sc_hd__inv_4  $ two switch gates
xoff2 code2 vss vss vddd vddd off2 sky130_fd_sc_hd__inv_4  $ pull-up line, 52 fF of bank wiring
xon2 off2 vss vss vddd vddd on2 sky130_fd_sc_hd__inv_6  $ four switch gates
xoff3 code3 vss vss vddd vddd off3 sky130_fd_sc_hd__inv_4  $ pull-up line and the inv_8's input, 48 fF of bank wiring
xon3 off3 vss vss vddd vddd on3 sky130_fd_sc_hd__inv_8  $ eight switch gates; a faster edge cost the buffer edges at slow
.ends vco_bank_driver
