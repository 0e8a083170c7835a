romslice rail step bench: lag of the tap behind 0.55 vrail and the divider's fast ratio on a 100 mV/ns rail edge
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source and the IP's own MIM on vref
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap

* rail falls 100 mV in 1 ns, starting 1 ns into the run
vrail vrail 0 pwl(0 {vtrip} 1n {vtrip} 2n {vtrip-0.1})

* clock low, latch in reset
vclk clks 0 0
rclk clks clk 200
.csparam clock_high={vdd}

xdivider vrail vtap 0 divider
xbias ibias en vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc vbp vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xtrim outp outm t0 t1 t2 t3 t4 t5 t6 vbn vdda 0 trimdac
.include benches/parts/inputs.inc
xlatch clk outp outm droop_n clear_n vdda 0 strongarm
.include spice/wires/preamp.spice
.include spice/wires/cmfb.spice
.include spice/wires/strongarm.spice

.control
set num_threads=1
save v(vrail) v(vtap) v(droop_n) v(clear_n)

optran 1 1 1 0 10u 0
op
if v(droop_n) > 0.8*clock_high and v(clear_n) > 0.8*clock_high
  echo "latch in reset"
else
  echo "error: latch not in reset with the clock low"
  quit 1
end

tran 2p 20n 0 10p

* half-way level of the tap's own fall, crossed by the tap and by 0.55 vrail
let tap_start = v(vtap)[0]
let tap_end = v(vtap)[length(v(vtap))-1]
let rail_start = v(vrail)[0]
let half = (tap_start + tap_end)/2
let scaled = 0.55*v(vrail)
let tap_cross = 1e99
let rail_cross = 1e99
meas tran tap_cross when v(vtap)=$&half fall=1
meas tran rail_cross when scaled=$&half fall=1

* tap step against 0.55 times the rail step, 0.2 ns after the edge ends
let tap_after = 1e99
let rail_after = 1e99
meas tran tap_after find v(vtap) at=2.2n
meas tran rail_after find v(vrail) at=2.2n

* A missing vector makes the test false, so the failure sits in the else branch.
foreach measure tap_cross rail_cross tap_after rail_after
  if abs($measure) < 1e30
  else
    echo "error: no value for $measure"
    quit 1
  end
end

let tap_lag_ps = (tap_cross - rail_cross)*1e12
let fast_ratio = (tap_after - tap_start)/(0.55*(rail_after - rail_start))
print tap_lag_ps
print fast_ratio
.endc
.end
