romslice power-down bench: en falls during a droop, 200 ns off with the clock running, wake-up into -10/+10 mV
.include spice/core.spice
.include spice/romslice.spice

* supplies, with the bias source on a supply of its own so that i(vdd) is the channel's current alone
vdd vdda 0 {vdd}
vbiasrail biasrail 0 {vdd}

* ibias stops while en is low and returns with it
iib biasrail ibias pwl(0 20u 19.5n 20u 19.55n 0 219.5n 0 219.55n 20u)
rib biasrail ibias 1meg
cib ibias 0 100f

* en from vccd through 1 kOhm, low from 19.5 to 219.5 ns
vvccd vccd 0 {vccd}
ven en_source 0 pwl(0 {vccd} 19.5n {vccd} 19.55n 0 219.5n 0 219.55n {vccd})
ren en_source en 1k

* trim code 64, each bit through 1 kOhm
rt6 vccd t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* watched rail: -50 mV through the power-down, then +10 mV for the first edge after en rises
* (220.525 ns) and -10/+10 mV alternating from there; steps 0.1 ns after each rising edge
.param rail_m50={vtrip-0.05/0.55}
.param rail_m10={vtrip-0.01/0.55} rail_p10={vtrip+0.01/0.55}
vrail vrail 0 pwl(0 {rail_m50} 218.125n {rail_m50} 218.175n {rail_p10} 220.625n {rail_p10}
+ 220.675n {rail_m10} 223.125n {rail_m10} 223.175n {rail_p10}) r=218.175n

* clock, 200 Ohm and 50 ps edges, running through the power-down
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
cflag flag 0 50f
cflag_n flag_n 0 50f

.control
set num_threads=1
save v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(en) i(vdd)
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 20p 440n 0 50p
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vrefs) v(vdda) v(en) i(vdd)
.endc
.end
