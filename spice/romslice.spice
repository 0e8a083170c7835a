* romslice threshold channel
.subckt romslice vdda vssa vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en
xdivider vrail vtap vssa divider
xrefcap vref vssa refcap
xbias ibias en vbn vdda vssa bias

* vref on inp and vtap on inm, so a droop drives outp above outm and sets flag
xcore vref vtap clk vbn en droop_n clear_n outp outm vcmref vdda vssa core
xsr droop_n clear_n en flag flag_n vdda vssa srlatch

* offset trim on the preamplifier outputs, code 64 is no shift
xtrim outp outm t0 t1 t2 t3 t4 t5 t6 vbn vdda vssa trimdac

* route from the core to the SR latch
cw_droop_n droop_n vssa 2f
cw_clear_n clear_n vssa 2f
.ends romslice
