romslice recovery bench: 20 clocks with the rail at 0.7 vtrip, then 10 mV above the threshold
.include spice/core.spice
.include spice/romslice.spice

vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* the rail returns 0.1 ns after the 20th rising edge, which decides at the 21st
vrail vrail 0 pwl(0 {0.7*vtrip} 48.125n {0.7*vtrip} 48.175n {vtrip+0.01/0.55})

vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda)
tran 20p 58.5n
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda)
.endc
.end
