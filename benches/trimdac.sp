romslice trim DAC bench: switching point at every code, referred to the preamplifier input
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice

* supplies and bias
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg
cib ibias 0 100f

* reference, 10 kOhm source; its level is moved to find each switching point
vrefs vrefs 0 {0.55*vtrip}
rref vrefs vref 10k
xrefcap vref 0 refcap

vrail vrail 0 {vtrip}

* clock low, latch in reset
vclk clks 0 0
rclk clks clk 200

xdivider vrail vtap 0 divider
xbias ibias en vbn vdda 0 bias
xpreamp vref vtap outp outm outmid vcmc vbp vbn vdda 0 preamp
xcmfb outp outm outmid vcmc vbp vcmref vbn vdda 0 cmfb
xlatch clk outp outm droop_n clear_n vdda 0 strongarm
.include spice/wires/preamp.spice
.include spice/wires/cmfb.spice
.include spice/wires/strongarm.spice

* trim bits from the logic supply through 1 kOhm
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
rbit0 bit0 t0 1k
rbit1 bit1 t1 1k
rbit2 bit2 t2 1k
rbit3 bit3 t3 1k
rbit4 bit4 t4 1k
rbit5 bit5 t5 1k
rbit6 bit6 t6 1k

* en high
ven ven 0 {vccd}
ren ven en 1k

* meters on the DAC's ground and outputs; the ground carries all of the DAC's current
vground dacground 0 0
vmeterp outp dacp 0
vmeterm outm dacm 0
xdac dacp dacm t0 t1 t2 t3 t4 t5 t6 vbn vdda dacground trimdac

* differential AC probe for the capacitance the DAC adds to each output
iprobe outm outp dc 0 ac 1u

.csparam logic_high={vccd}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the run instead of handing on an unsettled bias.
optran 1 1 1 0 10u 0

* Declared before the first op so that they stay in the constant plot.
* A value that is never written stays at 1e99 and fails the checks at the end.
let points = vector(128)*0 + 1e99
let supply = vector(128)*0 + 1e99
let output_current = vector(128)*0 + 1e99
let code = 0
let bits = 0
let bit = 0
let level = 0
let guess = 0
let first = 0
let second = 0
let third = 0
let tap = 0
let point = 0
let gain = 0
let delta = 0.5e-3
let rounds = 0
let common_error = 1e99

* the tap does not depend on the reference or the code
op
let tap = v(vtap)
destroy all

while code < 128
  let bits = code
  foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5 vbit6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = bit*logic_high
    alter $source dc = $&level
  end

  * start from the step before, or from no shift at the first code
  if code > 1
    let guess = points[code-1] + (points[code-1] - points[code-2])
  else
    if code = 1
      let guess = points[0]
    end
  end

  * The first code starts 30 mV from its crossing, so it takes a second round from there.
  let rounds = 1
  if code = 0
    let rounds = 2
  end
  while rounds > 0
    * Two points 0.5 mV apart give the gain and a first crossing, and a third point at that
    * crossing corrects for the gain's change over the reach, to well under 1 uV.
    let level = tap - guess
    alter vrefs dc = $&level
    op
    let first = v(outp) - v(outm)
    let supply[code] = i(vground)
    let output_current[code] = i(vmeterp) + i(vmeterm)
    let level = tap - guess - delta
    alter vrefs dc = $&level
    op
    let second = v(outp) - v(outm)
    let gain = (first - second)/delta
    if gain > 0
    else
      echo "error: no gain at code $&code"
      quit 1
    end
    let point = guess + first/gain
    let level = tap - point
    alter vrefs dc = $&level
    op
    let third = v(outp) - v(outm)
    let points[code] = point + third/gain
    let guess = points[code]
    let rounds = rounds - 1
  end
  if code = 64
    let common_error = 1000*((v(outp) + v(outm))/2 - v(vcmref))
  end
  destroy all
  let code = code + 1
end

* capacitance at 100 MHz at the switching points of both end codes and code 64
let capacitance = vector(6)*0 + 1e99
let index = 0
foreach setting 0 64 127
  let code = $setting
  let bits = code
  foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5 vbit6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = bit*logic_high
    alter $source dc = $&level
  end
  let level = tap - points[code]
  alter vrefs dc = $&level
  ac lin 1 100meg 100meg
  let capacitance[index] = real(imag(i(vmeterp)/v(dacp))/(2*pi*real(frequency)))
  let capacitance[index+1] = real(imag(i(vmeterm)/v(dacm))/(2*pi*real(frequency)))
  destroy all
  let index = index + 2
end

let steps = points[1,127] - points[0,126]
let step_mv = 1000*maximum(steps)
let mean_step = (points[127] - points[0])/127
let dnl_lsb = maximum(abs(steps/mean_step - 1))
let reach_low = points[64] - points[0]
let reach_high = points[127] - points[64]
if reach_high < reach_low
  let range_mv = 1000*reach_high
else
  let range_mv = 1000*reach_low
end
let offset64_mv = 1000*points[64]
let idd_ua = 1e6*maximum(supply)
let output_spread_na = 1e9*(maximum(output_current) - minimum(output_current))
let cm_error_mv = common_error
let cap_ff = 1e15*maximum(capacitance)

foreach figure step_mv range_mv dnl_lsb idd_ua cap_ff offset64_mv output_spread_na cm_error_mv
  if abs($figure) < 1e30
  else
    echo "error: no value for $figure"
    quit 1
  end
end
foreach figure step_mv range_mv dnl_lsb idd_ua cap_ff offset64_mv output_spread_na cm_error_mv
  print $figure
end
.endc
.end
