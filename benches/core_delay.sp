romslice core delay bench: clock edge to droop_n or clear_n at 10 mV, on the core alone

.param vdiff=10m vcm={0.55*vtrip}
.csparam vdd={vdd}

* supply and bias, as the channel feeds the core
vdda vdda 0 {vdd}
ibias vdda ibias 20u
xbias ibias en vbn vdda 0 bias
* en high from the logic supply through 1 kOhm
vvccd vccd 0 {vccd}
ren vccd en 1k
.include spice/bias.spice

* clock, 200 Ohm source, 50 ps edges; 30 ns of CMFB settling before the first edge
vclock clock_source 0 pulse(0 {vdd} 30n 50p 50p 1.2n 2.5n)
rclock clock_source clk 200

* inputs at the channel's common mode through 10 kOhm each
* A step through 10 kOhm into the input pair's gates has not settled by the next edge, so the
* sign is held: positive (a droop, droop_n falls) for edges 1 to 4, negative from just after
* the fourth edge, with edges 5 to 7 left for settling and clear_n falling on edges 8 to 11.
vin sign 0 pwl(0 1 38.8n 1 38.85n -1)
bref ref_source 0 v={vcm} + v(sign)*{vdiff/2}
btap tap_source 0 v={vcm} - v(sign)*{vdiff/2}
rref ref_source inp 10k
rtap tap_source inm 10k

xcore inp inm clk vbn en droop_n clear_n outp outm vcmref vdda 0 core
cdroop droop_n 0 5f
cclear clear_n 0 5f

.control
set num_threads=1
let vhalf = vdd/2
tran 2p 56.5n
let delay_ns = 0
let bad = 0
let k = 1
while k le 11
  if k ge 5 and k le 7
    let k = k + 1
    continue
  end
  let tc = -1e9
  meas tran tc when v(clk)=vhalf rise=$&k > /dev/null
  if tc lt -1e8
    echo "missing: clock edge $&k"
    let bad = bad + 1
    let k = k + 1
    continue
  end
  let tout = -1e9
  let tother = -1e9
  let tlow = tc + 1.2n
  if k le 4
    meas tran tout when v(droop_n)=vhalf fall=1 td=$&tc > /dev/null
    meas tran tother find v(clear_n) at=$&tlow > /dev/null
  else
    meas tran tout when v(clear_n)=vhalf fall=1 td=$&tc > /dev/null
    meas tran tother find v(droop_n) at=$&tlow > /dev/null
  end
  if tout lt -1e8 or tout gt tlow or tother lt vhalf
    echo "missing: right decision within the high phase of edge $&k"
    let bad = bad + 1
  else
    let cycle_ns = (tout - tc)*1e9
    echo "edge $&k: $&cycle_ns ns"
    let delay_ns = (delay_ns + cycle_ns + abs(delay_ns - cycle_ns))/2
  end
  let k = k + 1
end
if bad gt 0
  echo "failed: $&bad edges without a delay"
  quit 1
end
print delay_ns
quit 0
.endc

.end
