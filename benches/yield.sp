romslice yield bench: 10 clocks to settle, then each sign of 20 mV held for two clocks
.include spice/core.spice
.include spice/romslice.spice

vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* rail steps 0.1 ns after a rising edge; from 23.175 ns the 10 ns pattern repeats
.param rail_m20={vtrip-0.02/0.55} rail_p20={vtrip+0.02/0.55}
vrail vrail 0 pwl(0 {rail_m20} 23.125n {rail_m20} 23.175n {rail_p20} 28.125n {rail_p20}
+ 28.175n {rail_m20} 33.125n {rail_m20} 33.175n {rail_p20}) r=23.175n

vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda)
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 20p 86n 0 50p
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda)
.endc
.end
