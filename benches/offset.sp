romslice offset bench circuit: the bisection driver moves vin by alter and runs the transients
.include spice/core.spice
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice
.include spice/romslice.spice

vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* vin is the tap minus the reference, in series with the reference source
vrefs vrefs 0 {0.55*vtrip}
vin vrefs vrefin dc 0
rref vrefin vref 10k
vrail vrail 0 {vtrip}

vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
.include benches/parts/inputs.inc
cflag flag 0 50f
cflag_n flag_n 0 50f
.end
