romslice supply-step bench: vdda steps 50 mV toward mid-range and back during the alternating +-10 mV run
.include spice/core.spice
.include spice/romslice.spice

* supply steps
* vdda moves toward 1.725 V, the middle of its range: up at a 1.5 V corner, down at 1.8 and
* 1.95 V. Each step takes 1 ns, and the return starts 50 ns after it, at the same clock phase.
* The steps are 75 ns apart, and each starts 0.5 ns later in the clock period than the one
* before, so the five positions are 0.1, 0.6, 1.1, 1.6 and 2.1 ns after a rising edge (the
* last one runs through the next edge). The first starts after 8 settling clocks.
.param vstep={vdd < 1.725 ? 0.05 : -0.05}
.param first_step=20.625n step_pitch=75n phase_shift=0.5n
.param step1={first_step} step2={step1+step_pitch+phase_shift} step3={step2+step_pitch+phase_shift}
.param step4={step3+step_pitch+phase_shift} step5={step4+step_pitch+phase_shift}
.param ramp=1n hold=50n
vdd vdda 0 pwl(0 {vdd}
+ {step1} {vdd} {step1+ramp} {vdd+vstep} {step1+hold} {vdd+vstep} {step1+hold+ramp} {vdd}
+ {step2} {vdd} {step2+ramp} {vdd+vstep} {step2+hold} {vdd+vstep} {step2+hold+ramp} {vdd}
+ {step3} {vdd} {step3+ramp} {vdd+vstep} {step3+hold} {vdd+vstep} {step3+hold+ramp} {vdd}
+ {step4} {vdd} {step4+ramp} {vdd+vstep} {step4+hold} {vdd+vstep} {step4+hold+ramp} {vdd}
+ {step5} {vdd} {step5+ramp} {vdd+vstep} {step5+hold} {vdd+vstep} {step5+hold+ramp} {vdd})

* bias
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* watched rail, alternating +-10 mV from the start, stepping 0.1 ns after each rising edge
.param rail_m10={vtrip-0.01/0.55} rail_p10={vtrip+0.01/0.55}
vrail vrail 0 pwl(0 {rail_p10} 0.625n {rail_p10} 0.675n {rail_m10} 3.125n {rail_m10}
+ 3.175n {rail_p10} 5.625n {rail_p10} 5.675n {rail_m10}) r=0.675n

* clock, 200 Ohm and 50 ps edges, from a source at the nominal supply
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
tran 20p 400n
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(xdut.outp) v(xdut.outm) v(xdut.vcmref)
.endc
.end
