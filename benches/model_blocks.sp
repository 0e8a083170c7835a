romslice model bench, transistor part: switching point at three codes and input-referred noise, clock low
.include spice/core.spice
.include spice/romslice.spice

* supplies and bias
* The bench resistors carry noisy=0 to keep their noise out of the figure.
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg noisy=0
cib ibias 0 100f

* reference, 10 kOhm source, the noise input
vrefs vrefs 0 dc {0.55*vtrip} ac 1
rref vrefs vref 10k noisy=0
vrail vrail 0 {vtrip}

* clock low, latch in reset
vclk clks 0 0
rclk clks clk 200 noisy=0

xdut vdda 0 vrail vref ibias clk flag flag_n t0 t1 t2 t3 t4 t5 t6 en romslice
cflag flag 0 50f
cflag_n flag_n 0 50f

* trim bits from the logic supply through 1 kOhm
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 {vccd}
rbit0 bit0 t0 1k noisy=0
rbit1 bit1 t1 1k noisy=0
rbit2 bit2 t2 1k noisy=0
rbit3 bit3 t3 1k noisy=0
rbit4 bit4 t4 1k noisy=0
rbit5 bit5 t5 1k noisy=0
rbit6 bit6 t6 1k noisy=0
ven ven 0 {vccd}
ren ven en 1k noisy=0
.csparam logic_high={vccd}
.csparam nominal_tap={0.55*vtrip}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the run instead of handing on an unsettled bias.
optran 1 1 1 0 10u 0

* Switching point of vtap - vref against the nominal ratio, by two secant steps from
* the balanced reference; a value that is never written stays at 1e99 and fails.
let points = vector(3)*0 + 1e99
let codes = vector(3)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let index = 0
let code = 0
let bits = 0
let bit = 0
let level = 0
let guess = 0
let first = 0
let second = 0
let gain = 0
let delta = 0.5e-3
let round = 0
let lowgain = 1e99

while index < 3
  let code = codes[index]
  let bits = code
  foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5 vbit6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = bit*logic_high
    alter $source dc = $&level
  end
  let guess = 0
  let round = 0
  while round < 3
    let level = nominal_tap - guess
    alter vrefs dc = $&level
    op
    let first = v(xdut.outp) - v(xdut.outm)
    let level = nominal_tap - guess - delta
    alter vrefs dc = $&level
    op
    let second = v(xdut.outp) - v(xdut.outm)
    let gain = (first - second)/delta
    if gain > 0
    else
      echo "error: no gain at code $&code"
      quit 1
    end
    let guess = guess + first/gain
    let round = round + 1
  end
  let points[index] = guess
  let index = index + 1
end
let offset_mv = points[1]*1e3
let step_mv = (points[2] - points[0])*1e3/127
print offset_mv step_mv

* noise at code 64, balanced; the output noise over the low-frequency gain
let bits = 64
foreach source vbit0 vbit1 vbit2 vbit3 vbit4 vbit5 vbit6
  let bit = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let level = bit*logic_high
  alter $source dc = $&level
end
let level = nominal_tap - points[1]
alter vrefs dc = $&level
op
ac lin 1 1k 1k
let lowgain = mag(v(xdut.outp,xdut.outm))/mag(v(vrefs))
noise v(xdut.outp,xdut.outm) vrefs dec 20 1k 5g 1
let noise_mv = onoise_total/lowgain*1e3
print noise_mv
quit 0
.endc
