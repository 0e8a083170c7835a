Behavioural comparator whose transient stops at 7 ns for the offset driver test
* The switch closes on its own control node after 7 ns and chatters until the timestep is too small.
.param voffset=3.217m
Vdda vdda 0 1.8
Vclk clk 0 PULSE(0 1.8 0.2n 50p 50p 1.2n 2.5n)
Vin inp 0 0
Btarget target 0 V = v(inp) < voffset ? v(vdda) : 0
Ssample target hold clk 0 sample
.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12
Chold hold 0 10f
Bflag flag 0 V = v(vdda) * (0.5 + 0.5 * tanh(40 * (v(hold) - 0.9)))
Bflag_n flag_n 0 V = v(vdda) - v(flag)
Venable enable 0 PWL(0 0 7n 0 7.01n 1.8)
Rchatter enable chatter 1k
Cchatter chatter 0 1f
Schatter chatter 0 chatter 0 chatter
.model chatter sw vt=0.9 vh=0 ron=1e-3 roff=1e12
.end
