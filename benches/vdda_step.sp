romslice supply-step bench: vdda steps 50 mV toward mid-range and back during the alternating +-10 mV run
.include benches/parts/vdda_step.inc

* supply steps at three positions, 0.1, 1.1 and 2.1 ns after a rising edge (the last one runs
* through the next edge), 76 ns apart after 8 settling clocks; make targets runs all five
.param first_step=20.625n step_pitch=75n phase_shift=1.0n
.param step1={first_step}
.param step2={step1+step_pitch+phase_shift}
.param step3={step2+step_pitch+phase_shift}
vdd vdda 0 pwl(0 {vdd}
+ {step1} {vdd} {step1+ramp} {vdd+vstep} {step1+hold} {vdd+vstep} {step1+hold+ramp} {vdd}
+ {step2} {vdd} {step2+ramp} {vdd+vstep} {step2+hold} {vdd+vstep} {step2+hold+ramp} {vdd}
+ {step3} {vdd} {step3+ramp} {vdd+vstep} {step3+hold} {vdd+vstep} {step3+hold+ramp} {vdd})

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 20p 260n 0 50p
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
.endc
.end
