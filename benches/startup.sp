romslice start-up bench: vdda and vrail ramp from 0 in 100 ns with the clock running
.include spice/core.spice
.include spice/romslice.spice

vdd vdda 0 pwl(0 0 100n {vdd})
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
vrail vrail 0 pwl(0 0 100n {vtrip})

vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 10p 800n 0 50p
write wave.raw v(clk) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
.endc
.end
