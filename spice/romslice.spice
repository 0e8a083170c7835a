* romslice threshold channel
.subckt romslice vdda vssa vrail vref ibias clk flag flag_n
xdivider vrail vtap vssa divider
xbias ibias vbn vdda vssa bias

* reference filter, about 1 pF of MIM behind the 10 kOhm source
* Without it the reset kick of the large input pair has not decayed by the next edge.
xcref vref vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* vref on inp and vtap on inm, so a droop drives outp above outm and sets flag
xcore vref vtap clk vbn droop_n clear_n outp outm vcmref vdda vssa core
xsr droop_n clear_n flag flag_n vdda vssa srlatch

* route from the core to the SR latch
cw_droop_n droop_n vssa 2f
cw_clear_n clear_n vssa 2f
.ends romslice
