* NMOS cross-coupled LC core: the pair and the varactors, joined at the tank nodes
.subckt vco_core lo_p lo_n vctrl vg vb tail vss
xpair lo_p lo_n vg tail vss vco_pair
xvaractor lo_p lo_n vctrl vb vss vco_varactor

* WIRE ESTIMATES
* The blocks are drawn and extracted one by one, so these stand only for the routing between them.
xwire_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ tank routing between pair, varactors and bank
xwire_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ same as xwire_p
xwire_tail tail vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ source strap to the tail mirror
.ends vco_core
