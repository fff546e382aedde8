* NMOS cross-coupled LC core: the pair and the varactors, joined at the tank nodes
.subckt vco_core lo_p lo_n vctrl vg vb tail vss
xpair lo_p lo_n vg tail vss vco_pair
xvaractor lo_p lo_n vctrl vb vss vco_varactor
.ends vco_core
