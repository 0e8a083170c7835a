romslice calibrate bench: trim search with the input at -3 mV, then 1 mV either side of it
.include spice/core.spice
.include spice/romslice.spice

* clock counts: the edges that release rst_n and raise cal, the search's wake-up count from the
* release to the edge that starts it, the search, settling after done, each check
.param tclk=2.5n tedge=0.525n
.param nrst=2 ncal=6 nwake=49 nsearch=84 nsettle=4 ncheck=10
.param tlow={tedge+(nrst+nwake)*tclk+nsearch*tclk+nsettle*tclk+0.1n}
.param thigh={tlow+ncheck*tclk}
.param tstop={thigh+(ncheck+1)*tclk}
.csparam tstop={tstop}

* supplies and bias
vdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
ren vccd en 1k
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k

* watched rail: vtap - vref at -3 mV through the search, then -4 mV and -2 mV
.param rail_cal={vtrip-0.003/0.55} rail_low={vtrip-0.004/0.55} rail_high={vtrip-0.002/0.55}
vrail vrail 0 pwl(0 {rail_cal} {tlow} {rail_cal} {tlow+50p} {rail_low}
+ {thigh} {rail_low} {thigh+50p} {rail_high})

* clock, 200 Ohm and 50 ps edges; low at t = 0 so both latches start in reset
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clks clk 200

* reset released and cal raised while the clock is low, on vccd levels through 1 kOhm; cal stays
* high, so the search starts once the wake-up count is over
vrst rsts 0 pwl(0 0 {tedge+nrst*tclk+1.9n} 0 {tedge+nrst*tclk+1.95n} {vccd})
rrst rsts rst_n 1k
vcal cals 0 pwl(0 0 {tedge+(ncal-1)*tclk+1.9n} 0 {tedge+(ncal-1)*tclk+1.95n} {vccd})
rcal cals cal 1k

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
cflag flag 0 50f
cflag_n flag_n 0 50f

* trim search in Icarus, its inputs read at half of vccd as an inverter on vccd would read them.
* The bridge and co-simulation delays are set because they default to 1 ns, which would
* shift the logic's clock by most of a phase.
ain [clk rst_n en cal flag] [dclk drst_n den dcal dflag] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p
asearch [dclk drst_n den dcal dflag] [dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["trim_search.vvp"] delay=10p
aout [dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone] [bit6 bit5 bit4 bit3 bit2 bit1 bit0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=50p t_fall=50p

* trim bits through 1 kOhm, as an inverter of the logic would drive them
rt6 bit6 t6 1k
rt5 bit5 t5 1k
rt4 bit4 t4 1k
rt3 bit3 t3 1k
rt2 bit2 t2 1k
rt1 bit1 t1 1k
rt0 bit0 t0 1k

.control
set num_threads=1

* the logic is compiled in the run folder, so a change to rtl/ reaches every run
shell iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s trim_search -o trim_search.vvp $ROOT/rtl/trim_search.sv $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

save v(clk) v(flag) v(flag_n) v(vrail) v(vdda) v(vccd) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
* largest step 50 ps: the delay moves 1% and the run takes two thirds of the time (doc/notes.md)
tran 20p $&tstop 0 50p
write wave.raw v(clk) v(flag) v(flag_n) v(vrail) v(vdda) v(vccd) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
