romslice CMFB loop bench: return ratios of the fast loop (vcmc) and the slow loop (vbp), latch in reset and after a decision
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* inputs at the channel's common mode, zero differential
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap
vrail vrail 0 {vtrip}

* clock at DC through 200 Ohm, raised to vdd for the second state
vclk clks 0 0
rclk clks clk 200
.csparam clock_high={vdd}

xdivider vrail vtap 0 divider
xbias ibias en vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc_gate vbp_gate vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xtrim outp outm t0 t1 t2 t3 t4 t5 t6 vbn vdda 0 trimdac
.include benches/parts/inputs.inc
xlatch clk outp outm droop_n clear_n vdda 0 strongarm
.include spice/wires/preamp.spice
.include spice/wires/cmfb.spice
.include spice/wires/strongarm.spice

* loop breaks, Tian: a voltage and a current injection at each, one at a time
* vcmc: load-bias diode to the controlled-load gates; vbp: integrator to the fixed-load gates
vinjc vcmc_gate vcmc dc 0 ac 0
iinjc 0 vcmc dc 0 ac 0
vinjb vbp_gate vbp dc 0 ac 0
iinjb 0 vbp dc 0 ac 0

* vbp held at its operating point for the fast path's own figures
* The resistor is open except in those runs, so the bias is not touched.
rhold vbp vbp_hold 1e12
chold vbp_hold 0 1

* decided state for the clock-high runs
* Gmin stepping drops the nodeset and can land on the metastable point, so the
* clock-high runs also hold the decision with 30 kOhm pulls. They are open in
* reset and carry no current once the latch has decided.
.nodeset v(droop_n)=0 v(clear_n)={vdd}
rhold_low droop_n 0 1e12
rhold_high clear_n vdda 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the AC runs instead of handing them an unsettled bias.
optran 1 1 1 0 10u 0

foreach state reset eval
  strcmp other $state eval
  if $other = 0
    alter vclk dc=$&clock_high
    alter rhold_low r=30k
    alter rhold_high r=30k
  end
  op
  let clock_level = v(clk)
  if clock_level < 0.5*clock_high
    if v(droop_n) > 0.8*clock_high and v(clear_n) > 0.8*clock_high
      echo "latch in reset"
    else
      echo "error: latch not in reset with the clock low"
      quit 1
    end
  else
    if v(droop_n) < 0.2*clock_high and v(clear_n) > 0.8*clock_high
      echo "latch decided, droop_n low"
    else
      echo "error: latch did not hold the forced decision with the clock high"
      quit 1
    end
  end

  * vcmc and vbp breaks, then vcmc again with vbp held
  foreach loop vcmc vbp held
    strcmp other $loop vbp
    if $other = 0
      set source = b
    else
      set source = c
    end
    strcmp other $loop held
    if $other = 0
      alter rhold r=1m
    end
    alter vinj$source acmag=1
    ac dec 40 1k 10g
    set voltage_plot = $curplot
    alter vinj$source acmag=0
    alter iinj$source acmag=1
    ac dec 40 1k 10g
    set current_plot = $curplot
    alter iinj$source acmag=0
    alter rhold r=1e12

    * T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(driven side)/v(gate side) for the
    * voltage injection and Ti = -i(driven side)/i(gate side) for the current one
    strcmp other $source b
    if $other = 0
      let tv = -{$voltage_plot}.v(vbp)/{$voltage_plot}.v(vbp_gate)
      let ti = -(1 + {$current_plot}.vinjb#branch)/{$current_plot}.vinjb#branch
    else
      let tv = -{$voltage_plot}.v(vcmc)/{$voltage_plot}.v(vcmc_gate)
      let ti = -(1 + {$current_plot}.vinjc#branch)/{$current_plot}.vinjc#branch
    end
    let ratio = (tv*ti - 1)/(tv + ti + 2)
    let gain = mag(ratio)
    let phase = cph(ratio)*180/pi
    wrdata loop_{$loop}_{$state}.txt gain phase
  end
end
.endc
.end
