* channel stimulus, load and waveform record, shared by the channel benches
.include spice/core.spice
.include spice/romslice.spice

* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* watched rail; steps 0.1 ns after each rising edge, the pattern from 48.175 ns repeats
.param rail_m50={vtrip-0.05/0.55} rail_p50={vtrip+0.05/0.55}
.param rail_m10={vtrip-0.01/0.55} rail_p10={vtrip+0.01/0.55}
vrail vrail 0 pwl(0 {rail_m50} 23.125n {rail_m50} 23.175n {rail_p50} 48.125n {rail_p50}
+ 48.175n {rail_m10} 50.625n {rail_m10} 50.675n {rail_p10} 53.125n {rail_p10} 53.175n {rail_m10}) r=48.175n

* clock, 200 Ohm and 50 ps edges; low at t = 0 so both latches start in reset
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref) i(vdd) i(vrail)
* ngspice caps its internal step at the print step; 5 ps tripled the run time and moved the
* delay by 0.15%
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 20p 301n 0 50p
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref) i(vdd) i(vrail)
.endc
