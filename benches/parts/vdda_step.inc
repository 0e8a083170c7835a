* supply-step stimulus and load, shared by the vdda_step benches
.include spice/core.spice
.include spice/romslice.spice

* vdda moves toward 1.725 V, the middle of its range: up at a 1.5 V corner, down at 1.8 and
* 1.95 V. Each step takes 1 ns, and the return starts 50 ns after it, at the same clock phase.
.param vstep={vdd < 1.725 ? 0.05 : -0.05}
.param ramp=1n hold=50n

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
