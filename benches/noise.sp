romslice noise bench: input-referred noise estimate, preamplifier by .noise to 5 GHz plus a latch share
* schematic sub-blocks of the core
.include spice/preamp.spice
.include spice/cmfb.spice
.include spice/strongarm.spice


* supplies and bias
* The bench resistors carry noisy=0 to keep their noise out of the figure.
vdd vdda 0 {vdd}
iib vdda ibias 20u
rib vdda ibias 1meg noisy=0
cib ibias 0 100f

* reference, 10 kOhm source, the noise input
vrefs vrefs 0 dc {0.55*vtrip} ac 1
rref vrefs vref 10k noisy=0
xrefcap vref 0 refcap

* rail at vtrip, the divider's own resistors make noise
vrail vrail 0 {vtrip}

* clock, low for .noise and pulsed for the integration window
vclk clks 0 dc 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
rclk clks clk 200 noisy=0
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

* A zero step turns off the transient operating point, so a DC solution that
* fails stops the run instead of handing .noise an unsettled bias.
optran 1 1 1 0 10u 0

op
if v(droop_n) > 0.8*clock_high and v(clear_n) > 0.8*clock_high
  echo "latch in reset"
else
  echo "error: latch not in reset with the clock low"
  quit 1
end
let kelvin = @rref[temp] + 273.15
set reset_plot = $curplot

* low-frequency gain from the reference source
ac lin 1 1k 1k
let gain = mag(v(outp,outm))/mag(v(vrefs))
set gain_plot = $curplot

* preamplifier, divider, bias and CMFB
noise v(outp,outm) vrefs dec 20 1k 5g 1
set noise_plot = $curplot
let divider_noise = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let divider_noise = divider_noise + onoise_total_r.xdivider.xu{$unit}.rbody^2 + onoise_total_r.xdivider.xu{$unit}.rhead^2
end
let divider_share = sqrt(divider_noise)/onoise_total

* integration window, clock 50% to the outputs 50 mV below the supply
save v(clk) v(droop_n) v(clear_n) @m.xlatch.xinp.msky130_fd_pr__nfet_01v8[gm] @m.xlatch.xinm.msky130_fd_pr__nfet_01v8[gm]
tran 2p 3n
let outputs = (v(droop_n) + v(clear_n))/2
let half = clock_high/2
let level = clock_high - 0.05
let clock_edge = 1e99
let window_end = 1e99
meas tran clock_edge when v(clk)=$&half rise=1
meas tran window_end when outputs=$&level fall=1

* pair transconductance averaged over the window
* The clock-high operating point would not do, because there the latch sits at
* its metastable point with the pair in triode.
let pair_gm = (@m.xlatch.xinp.msky130_fd_pr__nfet_01v8[gm] + @m.xlatch.xinm.msky130_fd_pr__nfet_01v8[gm])/2
let gm_latch = 1e99
meas tran gm_latch avg pair_gm from=$&clock_edge to=$&window_end

let gain = {$gain_plot}.gain
let output_noise = {$noise_plot}.onoise_total
let divider_share = {$noise_plot}.divider_share
let kelvin = {$reset_plot}.kelvin

* A missing vector makes the test false, so the failure sits in the else branch.
foreach measure gain output_noise divider_share clock_edge window_end kelvin gm_latch
  if abs($measure) < 1e30
  else
    echo "error: no value for $measure"
    quit 1
  end
end

* latch share, an estimate from the pair's thermal noise over the window
* v^2 = 2*4kT*gamma/gm * 1/(2*T_int) with gamma = 1, referred back through the preamplifier gain
let boltzmann = 1.380649e-23
let integration = window_end - clock_edge
let vn_pre = output_noise/gain
let vn_latch = sqrt(4*boltzmann*kelvin/(gm_latch*integration))/gain

let integration_ps = integration*1e12
echo "gain $&gain, divider share of the output noise $&divider_share, integration window $&integration_ps ps"
if divider_share > 0 and integration > 0 and gm_latch > 0
else
  echo "error: divider noise, integration window or latch gm not positive"
  quit 1
end

let vn_pre_mv = vn_pre*1e3
let vn_latch_mv = vn_latch*1e3
let vn_mv = sqrt(vn_pre^2 + vn_latch^2)*1e3
foreach figure vn_pre_mv vn_latch_mv vn_mv
  if abs($figure) < 1e30
    print $figure
  else
    echo "error: no value for $figure"
    quit 1
  end
end
.endc
.end
