romslice CMFB loop bench: common-mode loop gain broken at vcmc, latch in reset and after a decision

* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* inputs at the channel's common mode, zero differential
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
vrail vrail 0 {vtrip}

* clock at DC through 200 Ohm, raised to vdd for the second state
vclk clks 0 0
rclk clks clk 200
.csparam clock_high={vdd}

xdivider vrail vtap 0 divider
xbias ibias vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc_gate vbp vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xlatch clk outp outm droop_n clear_n vdda 0 strongarm

* loop break between the load-bias diode (vcmc) and the controlled-load gates
* The slow path through vbp stays closed while the fast loop is broken here.
vinj vcmc_gate vcmc dc 0 ac 1
iinj 0 vcmc dc 0 ac 0

* decided state for the clock-high runs
* Gmin stepping drops the nodeset and can land on the metastable point, so the
* clock-high runs also hold the decision with 30 kOhm pulls. They are open in
* reset and carry no current once the latch has decided.
.nodeset v(droop_n)=0 v(clear_n)={vdd}
rhold_low droop_n 0 1e12
rhold_high clear_n vdda 1e12

.control
set num_threads=1

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the AC runs instead of handing them an unsettled bias.
optran 1 1 1 0 10u 0

* reset, clock low
op
if v(droop_n) > 0.8*clock_high and v(clear_n) > 0.8*clock_high
  echo "latch in reset"
else
  echo "error: latch not in reset with the clock low"
  quit 1
end
ac dec 40 1k 10g
set reset_voltage = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
set reset_current = $curplot

* evaluation, clock high, droop_n decided low
alter vclk dc=$&clock_high
alter rhold_low r=30k
alter rhold_high r=30k
alter vinj acmag=1
alter iinj acmag=0
op
if v(droop_n) < 0.2*clock_high and v(clear_n) > 0.8*clock_high
  echo "latch decided, droop_n low"
else
  echo "error: latch did not hold the forced decision with the clock high"
  quit 1
end
ac dec 40 1k 10g
set eval_voltage = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
set eval_current = $curplot

* loop gain, Tian: T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Tv = -v(vcmc)/v(vcmc_gate) with the voltage injected, Ti = -i(cmfb side)/i(preamp side)
* with the current injected, both currents taken along the wire from vcmc to vcmc_gate.
let tv = -{$reset_voltage}.v(vcmc)/{$reset_voltage}.v(vcmc_gate)
let ti = -(1 + {$reset_current}.vinj#branch)/{$reset_current}.vinj#branch
let loop_reset = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$eval_voltage}.v(vcmc)/{$eval_voltage}.v(vcmc_gate)
let ti = -(1 + {$eval_current}.vinj#branch)/{$eval_current}.vinj#branch
let loop_eval = (tv*ti - 1)/(tv + ti + 2)

let pm_deg = 1e99
let ugf_mhz = 1e99
let dc_gain_db = 1e99
let p2_mhz = 1e99
foreach state reset eval
  let gain = mag(loop_{$state})
  let phase = cph(loop_{$state})*180/pi

  * With the slow path closed the loop rises from a low gain at 1 kHz, so the
  * crossings that count go down. The first and the last are checked.
  let first = 1e99
  meas ac first when gain=1 fall=1
  if abs(first) < 1e30
  else
    echo "error: loop gain never falls through 1, latch $state"
    quit 1
  end

  * ngspice 45 crashes on fall=last without a crossing, hence the check above.
  let last = 1e99
  meas ac last when gain=1 fall=last
  let phase_first = 1e99
  let phase_last = 1e99
  meas ac phase_first find phase at=$&first
  meas ac phase_last find phase at=$&last

  * second pole: where the phase has fallen 135 degrees below its 1 kHz value,
  * i.e. 45 degrees past a dominant pole's 90
  let target = phase[0] - 135
  let pole = 1e99
  meas ac pole when phase=$&target fall=1

  * A missing vector makes the test false, so the failure sits in the else branch.
  foreach measure last phase_first phase_last pole
    if abs($measure) < 1e30
    else
      echo "error: no value for $measure, latch $state"
      quit 1
    end
  end

  * each figure is the lower of the two states
  let pm_deg = min(pm_deg, 180 + min(phase_first, phase_last))
  let ugf_mhz = min(ugf_mhz, last/1e6)
  let dc_gain_db = min(dc_gain_db, db(gain[0]))
  let p2_mhz = min(p2_mhz, pole/1e6)
end

foreach figure pm_deg ugf_mhz dc_gain_db p2_mhz
  if abs($figure) < 1e30
    print $figure
  else
    echo "error: no value for $figure"
    quit 1
  end
end
.endc
.end
