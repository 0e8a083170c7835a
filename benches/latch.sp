* StrongARM and SR latch bench
* schematic sub-blocks of the core
.include spice/strongarm.spice


.param vbig=70m vsmall=14m vtiny=3m
.csparam vdd={vdd}

* supply and clock
vdda vdda 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclock clock_source clk 200

* preamplifier output model
* The diode sets vcmref as the channel does. It is buffered so that the input sources do not load it.
ibias 0 vcm 10u
xcm vcm vcm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
ecm cm_buffer 0 vcm 0 1
epos source_p cm_buffer vdiff 0 0.5
eneg source_m cm_buffer vdiff 0 -0.5
routp source_p outp 5k
routm source_m outm 5k
coutp outp 0 40f
coutm outm 0 40f

* kickback current sense
vkickp outp inp 0
vkickm outm inm 0

* Edge 0 clears the SR latch, edges 1 to 8 alternate at vbig, 9 to 12 at vsmall and 13 to 14
* at vtiny. Each step lands on a falling clock edge, 6 output time constants before the next
* decision.
vdiff vdiff 0 pwl(0 {-vbig} 2.5n {-vbig} 2.55n {vbig} 5n {vbig} 5.05n {-vbig}
+ 7.5n {-vbig} 7.55n {vbig} 10n {vbig} 10.05n {-vbig} 12.5n {-vbig} 12.55n {vbig}
+ 15n {vbig} 15.05n {-vbig} 17.5n {-vbig} 17.55n {vbig} 20n {vbig} 20.05n {-vbig}
+ 22.5n {-vbig} 22.55n {vsmall} 25n {vsmall} 25.05n {-vsmall} 27.5n {-vsmall} 27.55n {vsmall}
+ 30n {vsmall} 30.05n {-vsmall} 32.5n {-vsmall} 32.55n {vtiny} 35n {vtiny} 35.05n {-vtiny})

* en high from the logic supply through 1 kOhm
vvccd vccd 0 {vccd}
ren vccd en 1k

* latch under test
xlatch clk inp inm droop_n clear_n vdda 0 strongarm
.include spice/wires/strongarm.spice
xsr droop_n clear_n en flag flag_n vdda 0 srlatch
cflag flag 0 50f
cflag_n flag_n 0 50f
.nodeset v(xsr.state)=0 v(xsr.state_n)={vdd}

* NAND input switching level, with clear_n held low so that flag stays low and flag_n follows droop_n
vtrip trip_in 0 0
xsrtrip trip_in 0 en flag_trip flag_trip_n vdda 0 srlatch
cflag_trip flag_trip 0 50f
cflag_trip_n flag_trip_n 0 50f

.control
set num_threads=1
let vhalf = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let bad_wrong = 0
let bad_delay = 0
let bad_delay_small = 0
let bad_dip = 0
let bad_kick = 0
let bad_tau = 0
let bad_idd = 0

tran 2p 38.6n
let outhigh = (v(droop_n) + v(clear_n) + abs(v(droop_n) - v(clear_n)))/2
let outdiff = abs(v(droop_n) - v(clear_n))

let wrong = 0
let delay_ns = 0
let delay_small_ns = 0
let dip_v = vdd
let kick_mv = 0
let kick_fc = 0
let tau_ps = 0

let k = 1
while k le 14
  let edge = k + 1
  let tc = -1e9
  meas tran tc when v(clk)=vhalf rise=$&edge > /dev/null
  if tc lt -1e8
    echo "missing: clock edge $&k"
    let bad_wrong = bad_wrong + 1
    let bad_delay = bad_delay + 1
    let bad_delay_small = bad_delay_small + 1
    let bad_dip = bad_dip + 1
    let bad_kick = bad_kick + 1
    let bad_tau = bad_tau + 1
    let k = k + 1
    continue
  end
  let positive = k - 2*floor(k/2)

  let tsample = tc + 2.2n
  if k le 12
    * decision, sampled before the next edge
    let fsample = -1e9
    let fnsample = -1e9
    meas tran fsample find v(flag) at=$&tsample > /dev/null
    meas tran fnsample find v(flag_n) at=$&tsample > /dev/null
    if fsample lt -1e8 or fnsample lt -1e8
      echo "missing: flag sample after edge $&k"
      let bad_wrong = bad_wrong + 1
    else
      if positive gt 0.5
        let miss = (fsample lt vhalf) or (fnsample gt vhalf)
      else
        let miss = (fsample gt vhalf) or (fnsample lt vhalf)
      end
      let wrong = wrong + miss
    end

    * delay to the later of both outputs at 90% of their swing
    let tflag = -1e9
    let tflag_n = -1e9
    if positive gt 0.5
      meas tran tflag when v(flag)=v90 rise=1 td=$&tc > /dev/null
      meas tran tflag_n when v(flag_n)=v10 fall=1 td=$&tc > /dev/null
    else
      meas tran tflag when v(flag)=v10 fall=1 td=$&tc > /dev/null
      meas tran tflag_n when v(flag_n)=v90 rise=1 td=$&tc > /dev/null
    end
    let later = (tflag + tflag_n + abs(tflag - tflag_n))/2
    if tflag lt -1e8 or tflag_n lt -1e8 or later gt tsample
      echo "missing: output crossing within the cycle of edge $&k"
      if k le 8
        let bad_delay = bad_delay + 1
      else
        let bad_delay_small = bad_delay_small + 1
      end
    else
      let cycle_ns = (later - tc)*1e9
      if k le 8
        let delay_ns = (delay_ns + cycle_ns + abs(delay_ns - cycle_ns))/2
      else
        let delay_small_ns = (delay_small_ns + cycle_ns + abs(delay_small_ns - cycle_ns))/2
      end
    end

    * common dip of both outputs before they split
    let tend = tc + 1n
    let dipk = -1e9
    meas tran dipk min outhigh from=$&tc to=$&tend > /dev/null
    if dipk lt -1e8
      echo "missing: output dip after edge $&k"
      let bad_dip = bad_dip + 1
    else
      let dip_v = (dip_v + dipk - abs(dip_v - dipk))/2
    end
  end

  * kickback on both inputs
  let tbefore = tc - 50p
  let tkick = tc + 400p
  let tcharge = tc + 1.1n
  let inp0 = -1e9
  let inm0 = -1e9
  let inpmin = -1e9
  let inmmin = -1e9
  let qp = -1e9
  let qm = -1e9
  meas tran inp0 find v(inp) at=$&tbefore > /dev/null
  meas tran inm0 find v(inm) at=$&tbefore > /dev/null
  meas tran inpmin min v(inp) from=$&tbefore to=$&tkick > /dev/null
  meas tran inmmin min v(inm) from=$&tbefore to=$&tkick > /dev/null
  meas tran qp integ i(vkickp) from=$&tbefore to=$&tcharge > /dev/null
  meas tran qm integ i(vkickm) from=$&tbefore to=$&tcharge > /dev/null
  if inp0 lt -1e8 or inm0 lt -1e8 or inpmin lt -1e8 or inmmin lt -1e8 or qp lt -1e8 or qm lt -1e8
    echo "missing: kickback after edge $&k"
    let bad_kick = bad_kick + 1
  else
    let kickk = 1e3*((inp0 - inpmin) + (inm0 - inmmin) + abs((inp0 - inpmin) - (inm0 - inmmin)))/2
    let kick_mv = (kick_mv + kickk + abs(kick_mv - kickk))/2
    let qk = 1e15*(abs(qp) + abs(qm) + abs(abs(qp) - abs(qm)))/2
    let kick_fc = (kick_fc + qk + abs(kick_fc - qk))/2
  end

  * Regeneration time constant on the vtiny edges, from 100 mV to 400 mV of output difference.
  * With so small an input the outputs reach 100 mV only after the integration phase, and
  * 400 mV is still short of the point where the losing output turns back.
  if k gt 12
    let t100 = -1e9
    let t400 = -1e9
    meas tran t100 when outdiff=0.1 rise=1 td=$&tc > /dev/null
    meas tran t400 when outdiff=0.4 rise=1 td=$&tc > /dev/null
    let tfall = tc + 1.2n
    if t100 lt -1e8 or t400 lt -1e8 or t400 gt tfall
      echo "missing: regeneration crossing after edge $&k"
      let bad_tau = bad_tau + 1
    else
      let tauk = 1e12*(t400 - t100)/ln(4)
      let tau_ps = (tau_ps + tauk + abs(tau_ps - tauk))/2
    end
  end

  let k = k + 1
end

* average supply current over the vbig cycles
let tstart = -1e9
let tstop = -1e9
meas tran tstart when v(clk)=vhalf rise=2 > /dev/null
meas tran tstop when v(clk)=vhalf rise=10 > /dev/null
let idd = 1e9
if tstart gt -1e8 and tstop gt -1e8
  meas tran idd avg i(vdda) from=$&tstart to=$&tstop > /dev/null
end
if idd gt 1e8
  echo "missing: supply current"
  let bad_idd = 1
else
  let idd_ua = -1e6*idd
end

if bad_wrong eq 0
  print wrong
end
if bad_delay eq 0
  print delay_ns
end
if bad_delay_small eq 0
  print delay_small_ns
end
if bad_tau eq 0
  print tau_ps
end
if bad_dip eq 0
  print dip_v
end
if bad_kick eq 0
  print kick_mv
  print kick_fc
end
if bad_idd eq 0
  print idd_ua
end
let bad = bad_wrong + bad_delay + bad_delay_small + bad_dip + bad_kick + bad_tau + bad_idd
set tranbad = $&bad

dc vtrip 0 $&vdd 1m
let trip_v = -1e9
meas dc trip_v when v(flag_trip_n)=vhalf rise=1 > /dev/null
if trip_v lt -1e8
  echo "missing: NAND switching level"
  quit 1
end
print trip_v
if $tranbad gt 0
  echo "failed: $tranbad transient measures missing"
  quit 1
end
quit 0
.endc

.end
