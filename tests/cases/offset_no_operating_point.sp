Behavioural comparator with two supplies fighting for the offset driver test
* Vdda and Vclash drive the same node, so no operating point exists.
.param voffset=3.217m
Vdda vdda 0 1.8
Vclash vdda 0 1.5
Vclk clk 0 PULSE(0 1.8 0.2n 50p 50p 1.2n 2.5n)
Vin inp 0 0
Btarget target 0 V = v(inp) < voffset ? v(vdda) : 0
Ssample target hold clk 0 sample
.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12
Chold hold 0 10f
Bflag flag 0 V = v(vdda) * (0.5 + 0.5 * tanh(40 * (v(hold) - 0.9)))
Bflag_n flag_n 0 V = v(vdda) - v(flag)
.end
