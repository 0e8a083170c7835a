romslice preamplifier AC bench: differential gain, bandwidth and inm input capacitance, latch attached
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap

* the rail at vtrip carries the AC, as a droop would reach the tap
vrail vrail 0 dc {vtrip} ac 1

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

* inm pin current, read through a 0 V meter that ngspice inserts for .probe
.probe i(xpreamp,2)

.control
set num_threads=1

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the run instead of handing the AC an unsettled bias.
optran 1 1 1 0 10u 0

op
if v(droop_n) > 0.8*clock_high and v(clear_n) > 0.8*clock_high
  echo "latch in reset"
else
  echo "error: latch not in reset with the clock low"
  quit 1
end

ac dec 40 1k 10g

* gain from the preamplifier's own pins, so the divider and reference source
* poles stay out of the bandwidth
let response = mag(v(outp,outm)/v(vtap,vref))
let gain = response[0]
let corner = gain/sqrt(2)
let bandwidth = 1e99
meas ac bandwidth when response=$&corner fall=1

* input capacitance at 100 MHz
let admittance = xpreamp:inm#branch/v(vtap)
let capacitance = imag(admittance)/(2*pi*real(frequency))
let cin = 1e99
meas ac cin find capacitance at=100meg

let bw_mhz = bandwidth/1e6
let cin_ff = cin*1e15

* A missing vector makes the test false, so the failure sits in the else branch.
foreach measure bandwidth cin
  if abs($measure) < 1e30
  else
    echo "error: no value for $measure"
    quit 1
  end
end
foreach figure gain bw_mhz cin_ff
  if abs($figure) < 1e30
    print $figure
  else
    echo "error: no value for $figure"
    quit 1
  end
end
.endc
.end
