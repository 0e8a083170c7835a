# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix. Figures come from the simulations named in each entry, on the schematic unless the entry names the extracted core. "The CI sign-off run" is `signoff run signoff/romslice.toml` inside `bash .ci/run` in a clean clone of commit aaeb5fa, with the core extracted.

## Output common mode with replica-biased fixed loads

The first CMFB split each PMOS load into a fixed part of 80 uA, mirrored from a PMOS diode in a one-fifth replica of the preamplifier half-circuit, and a 20 uA part controlled from vcmc. The operating point of bias, preamp and cmfb at zero input put the output common mode 63 mV under vcmref at tt, 1.8 V, 27 C and 141 mV under it at ss, 1.5 V, 0 C.

Cause: the replica diode sits at V_SD = V_SG (1.16 V at ss, 0 C) while the loads sit at vdda - vcmref (0.66 V), and the pfet's output conductance at L 0.5 made the fixed part 20 to 30% short. The fast loop closes the difference only down to dI/(gm_sense), about 8 mV/uA with a loop fast enough for the kickback, so a few microamps of load error already miss the 30 mV row.

Fix: the fixed part's gate is now driven by a slow integrating path (a copy of the sense current against one reference device, on a 1 pF capacitor at vbp). The integrator forces I_S = I_R at DC, whatever the load currents are, and the fast path through vcmc is unchanged.

## Integrator node away from the diode level

The first integrating path took a PMOS copy of the load-bias diode at vcmc into a node that drove the fixed-load diode through an NMOS. The same operating point left 20 to 47 mV of error.

Cause: the copy's drain sat at about 0.8 V while the diode's sat at V_SG, and the pfet at L 0.25 moves by 20% or more over that difference.

Fix: integrate directly on vbp, pulled up by a copy of the sense diode and down by a reference device on vcmref. The fixed loads run at the diodes' current density, so vbp rests at the level of the sense node and every compared pair sees matched drain voltages.

## Half-width copy

With the copy drawn as one 2/0.25 device against a 4/0.25 diode the error was still 15 to 36 mV low at every corner.

Cause: the narrow-width effect makes a 2 um device carry less than half of a 4 um one.

Fix: every PMOS of the fast path and the slow-path copy is built from one unit, 2/0.25, repeated. The error at zero input is now 4 mV or less at all five corners, across the input common-mode range of 0.88 to 1.07 V.

## Common mode collapses after a deep droop

With the slow path on a copy of the square-law sense current, the recovery bench (20 clocks at 0.7 vtrip, then 10 mV above the threshold) decided wrong at the first edge after the return at every corner. At tt the outputs sat at 1.11 V and 0.21 V during the droop, a common mode of 0.66 V against vcmref at 0.95 V, and were still 89 mV the wrong way round at the edge.

Cause: with one output cut off, the pseudo-differential pair sees only the high output and reads the common mode far too high, so both paths pull the outputs down. After the return the common mode climbs back at the 20 uA that the controlled loads have in hand.

Fix: the differential load resistor is split in two, and the slow path senses its midpoint (`outmid`), the linear average of the outputs. The integrator now holds the true common mode during the droop, and recovery passes at every corner.

## Recovery limited by the tap's capacitance

With the midpoint fix, recovery still failed at ss with a 16/0.5 um input pair (input capacitance 41 to 50 fF from the preamplifier AC bench). At ss, 1.5 V, 0 C the tap was still 5 mV short of its final value at the edge and the outputs 31 mV the wrong way round.

Cause: 11 kOhm of divider at the high resistor corner into the pair's Cgs and its Miller-multiplied Cgd.

Fix: a 10/0.5 um pair. The choice is a trade against the offset row, measured with `make mc SEEDS=40` at tt, 1.5 V:

| input pair | offset sigma | recovery |
|---|---|---|
| 8/0.5 | 6.09 mV | right at every corner |
| 10/0.5 | 5.45 mV | fails at ss, 100 C only |
| 12/0.5 | 5.00 mV | fails at tt and both ss corners |

The faster slow path of the next note then made 10/0.5 recover at every corner. A PMOS neutralizing device from each input to the opposite output was tried and raised the input capacitance from 35 to 37 to 43 fF, because its gate-to-well capacitance outweighs the Miller charge it returns, so it was taken out.

## Common mode after a 50 mV input

`channel` read 47 to 60 mV of common-mode error at ss, 1.5 V, 100 C, all of it in the first sample of the alternating cycles. The input had just stepped from +50 mV to -10 mV.

Cause: at 50 mV the outputs swing about 300 mV apart, and the square-law sense pair reads the common mode high by about V_d^2/(8 V_ov). The slow path corrects that during the 10 cycles, and its correction is left over once the swing is small. With 1 pF it decayed over several cycles (77 mV with 4 pF).

Fix: the integrating capacitor is now 0.3 pF. Alone, that cut the phase margin at ff, 1.95 V, 0 C to 51 degrees, so the fast path's PMOS units went from 2/0.25 to 2/0.15, which moves its poles from about 0.77 GHz to 1 GHz and more. The error is now 18.9 mV at worst and the margin 98 degrees. The shorter controlled loads raised the offset sigma from 5.45 to 5.72 mV.

## Offset steps that disagree

`make mc SEEDS=40` failed one seed in 40 with the plan's 6-clock steps: at -3.98 mV the last four decisions read 0 0 1 1.

Cause: every step starts from a fresh operating point, and the threshold drifts by some tens of microvolts while the bias filter (20 kOhm and 0.4 pF) and the integrator settle into the clocked state. At the last bisection steps that drift is larger than the step. With 8 clocks another seed still disagreed.

Fix: each step runs 12 clocks and decides on the last 4. All 40 seeds agree.

## Forced decision in the loop bench

`cmfb_loop` could not hold the forced decision at ff, 1.95 V, 0 C once the fast path used 0.15 um devices.

Cause: the operating point with the clock high drops the nodeset during gmin stepping, and the 100 kOhm pulls that hold the decision were too weak there.

Fix: 30 kOhm pulls. They carry no current once the latch has decided, and the bench still checks the state of each operating point.

## Preamplifier gain against recovery

The preamplifier gain target is 6 to 8 with the latch attached. With 14 um halves of the differential load (about 18 kOhm in all) `preamp_ac` reads 4.7 to 6.3, lowest at ff, 1.5 V, 100 C. Longer halves were tried with `preamp_ac` and `recovery` at the five corners:

| halves | gain over the corners | recovery |
|---|---|---|
| 14 um | 4.7 to 6.3 | right at every corner |
| 16 um | 5.1 to 6.8 | wrong at ss, 1.5 V, 100 C |
| 18 um | 5.4 to 7.3 | not run |
| 19 um | 5.5 to 7.6 | wrong at ss, 1.5 V, 100 C and one more corner |

Cause: the gain moves with gm over temperature and with the resistor corner, a ratio of about 1.36 from ff, 1.5 V, 100 C (hot, low resistance) to ss, 1.5 V, 0 C, which is wider than the 6 to 8 window. A higher gain also multiplies the Miller capacitance at the tap, and the tap of the 11 kOhm divider then settles too late after a deep droop.

Status: the 14 um halves stay, so every locked row and both recovery rows hold. The gain target is printed as a stretch row and listed in `signoff/pending`. A gain that holds over the corners needs a bias whose gm tracks the load resistor, which the external ibias does not give.

## Tail in triode at the slow corners

The headroom bench read -67 mV at ss, 1.5 V, 0 C and -86 mV at 100 C with the first cut's 10/0.5 pair on a 70/1 tail, worst at the tail with the input 10 mV under the reference (0.88 V common mode). The tail carried 138 to 143 uA instead of 200 uA, and its current followed the input common mode.

Cause: at 0.88 V, ss and 100 uA a side, the small pair needs most of the input level as V_GS and leaves the tail about 70 mV, under its V_dsat of 134 mV.

Fix: a wider pair and a tail at a lower current density, with the bias diode and every vbn mirror moved to the tail's density (32/1 for 20 uA). Measured with `signoff sim signoff/romslice.toml headroom` at ss_1v50_0c:

| pair | tail | least margin |
|---|---|---|
| 40/0.5 | 280/1 | 47.8 mV |
| 40/0.5 | 320/1 | 51.3 mV |
| 48/0.5 | 320/1 | 59.7 mV |

The 48/0.5 pair on the 320/1 tail stays. The next device, the slow path's reference (xiref), has 104 mV. The larger pair raised the preamplifier gain from about 6 to 11.7 at ss, 1.5 V, 0 C, so the load halves went from 19.3 to 15 um at the kit's 0.69 um width (gain 6.8 to 10.1 over the corners).

## Integrating capacitor out of inversion

The slow path's integrating capacitor was an NMOS gate (6/6) from vbp to vssa. vbp sits near 0.39 V at ss, 1.5 V, 0 C, under the threshold, where the gate gave 0.14 pF instead of 0.3 pF and a different value at every corner.

Fix: a MIM of 12.25 by 12.25 um (0.3 pF), which does not depend on its bias. The slow loop's margin was 61 to 80 degrees over the twelve corners (`cmfb_loop`, before the stronger fast path), and the lowest margin is 77.8 to 86.9 degrees in the CI sign-off run.

## Tap lag with the larger pair

With the 48/0.5 pair the plain chain lagged the rail by 1078 ps at tt, and its fast ratio (tap step over 0.55 times the rail step, 0.2 ns after a 1 ns edge) was 0.349 (`rail_step`). The channel decided wrong on the first alternating cycles at every corner.

Cause: 9.9 kOhm of chain into about 155 fF at the tap.

Fix: a MIM across each section, C_top R_top = (C_bot + C_tap) R_bot, with C_bot of 1.2 pF (about 8 C_tap) so that the MIMs' cap-corner shift, which the MOS input does not share, moves the fast ratio by less than 0.5%. The first sizing took C_tap from `preamp_ac` (107 fF) and read a fast ratio of 0.987 at tt, because that bench left vref floating behind 10 kOhm, which hides part of the pair's Cgs. C_top was sized again from the C_tap read back from `rail_step`, which carries the reference filter. The tap now leads or lags by 4.7 ps at most at every corner (`rail_step` in the CI sign-off run).

## Reference disturbed after a deep droop

With about 1 pF of MIM on vref, `recovery` and `recovery_high` decided wrong at six and seven of the twelve corners. The tap was within 4 mV of 0.55 vrail at the deciding edge, while vref was 12 to 22 mV off its source.

Cause: when the pair swings from fully switched to balanced, its gate charge on vref moves by 16 to 24 fC (the tail steps through Cgs, the outputs through Cgd). Behind 10 kOhm and 1.1 pF that decays in about 11 ns, much longer than the cycle. The tap is held by its 2.9 pF of compensation and stays close.

Fix: the reference filter (refcap) has 3.6 pF, two MIMs of 30 um a side. With 1.8 pF one corner still failed. Both recovery benches are now right at every corner, also on the extracted core in the CI sign-off run.

## Loop reader on a loop that never reaches unity

`cmfb_loop` failed at ff, 1.5 V, 0 C with res and cap high and vtrip 1.95 V, because the reader found no downward crossing in the vcmc break with the latch in reset.

Cause: with the slow path closed, the fast loop's return ratio is band-pass, and at that corner its peak stays just under 1. Such a loop cannot oscillate and has no margin to read.

Fix: `romslice.loop` lets a loop whose gain stays under 1 at every frequency set no margin, fails a loop still at or above 1 at the last frequency, and fails when no loop crosses at all. pm_deg is the lowest margin over every downward crossing of both breaks in both latch states.

## Common mode of the extracted core

On the first extracted core the sampled common mode missed its design target of 20 mV with 10 fF more on each output (`channel_loaded`), and at ff, 1.95 V, 0 C the plain `channel` read 27.5 mV against the 30 mV row. Steady samples differed by decision: -34 mV in flag-high cycles and -9 mV in flag-low ones.

Cause: the extraction showed 0.92 fF from droop_n to vbp and 1.04 fF from clear_n to msense, where their met3 trunks ran side by side. Each droop_n fall put about 1.8 fC on the integrator node, which shifted the fixed loads for the rest of the cycle. The remaining error came from the weak fast path, about 3 dB of loop gain, so each kick decayed over more than half a cycle.

Fix, in recorded steps, with `channel_loaded` at ss, 1.5 V, 100 C on the extracted core:

| step | channel_loaded |
|---|---|
| first extraction | 29.5 mV |
| latch trunks kept three pitches from the CMFB's high-impedance nodes in layout/core.py | 29.5 mV (channel at ff, 1.95 V, 0 C from 27.5 to 15.9 mV) |
| load halves 15 to 12.5 um (gain 6.8 to 10.1 before, 5.6 to 8.4 after), so the 50 mV segment swings the outputs less | 25.1 mV |
| three controlled-load units a side against the diode's two | 20.9 mV |
| four units a side | 17.3 mV |
| fixed loads 20 to 15 um, back to the diodes' current density | 14.8 mV |

The slow loop's margin rose from 59 to 81 degrees at ss, 1.5 V, 0 C with the stronger fast path.

## Offset with the larger pair and the stretch row

The offset sigma fell from 5.72 mV (10/0.5 pair) to 2.62 mV with the 48/0.5 pair, the compensated divider and the 15 um load halves (`signoff sim signoff/romslice.toml offset`, 40 seeds at tt, 1.5 V, schematic core, no trim DAC). That met the 3 mV stretch. With the stronger fast path (four 2/0.15 controlled-load units a side), the shorter load halves and the trim DAC at code 64, the CI sign-off run reads 3.65 mV (schematic core, as the specification states the row), which meets the design target of 5.0 mV and misses the stretch.

Cause, not separated by runs: the controlled loads are short PMOS devices chosen for the fast path's poles, and their mismatch goes straight into the differential current. Eight of them now carry 40 uA a side where four carried 20 uA. The lower gain passes more of the StrongARM's offset, and the DAC's unit sinks add their own at code 64. The stretch is left as a printed miss, because the common-mode target needs the stronger fast path, and the trim removes the offset once the search is built.

## Trim DAC

Met on the way to the trim DAC, each with its fix, from `signoff sim` runs of its bench on the schematic sub-blocks with their wire loads:

| failure | cause | fix |
|---|---|---|
| feed current 2 to 24% low over the corners | one 1.6/1 feed device in weak inversion, with its narrow-width threshold shift | four 5.4/1 in series at the bias diode's L and density |
| 4.4 to 26 fF on each output | switches and per-bit cascodes on the outputs, switches in triode letting the sink drains through | every bit steers into a sum node behind one cascode per output |
| 6.7 fF on one output at the end codes | a cascode with no current leaves its sum node on the output | one fixed unit on each side, with the half-step unit moved so the null stays at code 64 |
| 4.1 to 5.5 fF with long unit sinks | the units' drain charge passes the cascode at about C over its gm/gds | 0.42/4 units, the highest cascode bias that the headroom allows |
| cascode in triode at ff, 100 C, 1.95 V | a long diode stack for the cascode bias followed the supply | the cascode gate from a copy of the cascode on a 0.42/3 diode |
| 6 to 7% spread of reach and current | a 2/1 PMOS mirror | 4/4 |
| 13 fF at ff, 1.5 V, 100 C | a second cascode under each bit ran out of headroom at a 0.89 V output | dropped |

The 0.42/4 units leave about 4% mismatch each, so 2 of 20 mismatch samples at tt came out with a DNL above 1 LSB. This stays listed in `signoff/pending`.

## Drawing the core

Met while drawing the core with layout/core.py, each mended in the script:

| check | cause | fix |
|---|---|---|
| via2 enclosure (Magic via2.4a, KLayout via2.5) | 0.32 um met2 pads on the rail-to-trunk vias left 0.06 um where 0.085 um is needed on one pair of sides | 0.5 um pads |
| met3 minimum area | a supply trunk that touched one rail only was 0.4 by 0.4 um | trunks at least 0.6 um long |
| licon to p-diffusion (Magic licon.9, psdm.5a) | the gate bar's poly contact sat 0.23 um from p-diffusion | the bar starts 0.16 um above the diffusion |
| off-grid shapes (KLayout x.1b) | halved coordinates on the resistor heads | every coordinate snapped to 5 nm |
| met1 width on 0.35 um resistor heads | 0.25 um of met1 under via1 | at least 0.34 um |
| LVS: the MIM's bottom plate off vssa | with a wide resistor row the plate missed the right vssa trunk | that trunk always spans the plate |
| wrong decisions in core_delay | a sign flip every edge through 10 kOhm into the 48/0.5 pair's gates had not settled by the next edge | each sign is held for four edges, with three edges of settling between |

## Run time of the transient benches

With the trim search on transistors, the calibrate bench took about 2 minutes a corner (`signoff sim signoff/romslice.toml calibrate`, one run alone), so its 12 corners and 40 seeds would not have fitted into the 30 minutes of CI.

Cause: the benches printed every 5 ps, and ngspice caps its internal step at the print step. The edges need no such cap, because the truncation-error control already shortens the step there.

Fix: a 20 ps print step in channel, channel_loaded, yield, recovery, recovery_high, calibrate and the model bench, and a clock period over 125 in the offset bisection. At ss, 1.5 V, 0 C the channel bench went from 106 s to 37 s, its delay from 0.6338 to 0.6347 ns and its sampled common mode from 10.64 to 10.68 mV (`signoff sim` of the channel bench, extracted core, with each step). The offset sigma of the 40 seeds went from 3.646 to 3.641 mV (sign-off runs before and after).

## Trim search timing

Met while taking the search logic through the stock flow at 2.5 ns, each seen in the flow's timing at the three libraries:

| failure | cause | fix |
|---|---|---|
| 7 ps of setup slack at ss, 1.60 V, -40 C | an or4 took 1.25 ns there, and the bit index was compared in front of the code register | no gates of three or four series PMOS, a one-hot bit pointer and a thermometer vote tally |
| the clock gate's enable missed setup | with busy on the gated clock, its enable launched late | the enable from flip-flops right at the gate's output, through one kit gate |
| the enable missed setup by 0.6 ns | the flow's clock tree added about 0.9 ns of latency behind the gate | the gate and one buffer placed in the RTL, tree synthesis limited to the free clock's single sink |
| 0.13 ns of hold at ss, -40 C | the sequencer restarted straight from the cal pin, at the late clock behind the buffer | it restarts one clock after the edge from a flip-flop, in its second phase, so done still comes 84 clocks after cal |
| 178 uA once done | six clkbuf_8 of the flow's tree on the free clock | only the gate on the free clock |

The search then took en, with a wake-up count of 48 clocks in front of cal and an abort that shows the code held before the search. Each step below is a run of `python3 -m romslice.trim_flow` (timing at the three libraries):

| failure | cause | fix |
|---|---|---|
| setup short by 0.65 ns at ss, 1.60 V, -40 C | a 7-bit binary wake-up count rippled through four half adders after a flip-flop with 1.05 ns of clock to output | a 6-bit LFSR that shifts through one gate |
| setup short by 0.41 ns into the clock gate's enable | a second gate and two synchroniser flip-flops on the free clock made tree synthesis build a tree of three clkbuf_16 (0.87 ns of latency) | en taken like cal, from a register of the system on clk, so it needs no synchroniser; one clock buffer drawn in the RTL is the free clock's single sink |
| setup short by 0.11 ns into ready | ready sits on the free clock, ahead of the count behind its gate, and compared the whole LFSR state | a flip-flop marks the state before the last, and ready takes it through one gate |
| setup short by 12 ps and 48 ps into the code and held registers | restoring the code on an abort added a mux to the code's own loop, and then held's load enable passed three gates and a mux2_4 | trim shows held through an output mux after an abort, and held loads from one flip-flop, fresh |

The final run met setup by 0.12 ns (ss, 1.60 V, -40 C) and hold by 0.11 ns (ff, 1.95 V, -40 C) with no violations. The free clock's buffer, the wake-up gate's clock pin and ready toggle on every edge, so the current from vccd once done rose from 35.5 to 90.6 uA in the flow's power report at tt, and 0.85 mA while searching.

## Output stages on the SR latch

Driven straight from the NAND gates, the flags took 1.26 ns into 50 fF in the latch bench at ss, 1.5 V, 0 C (1.32 ns in the channel), because flag_n can fall only after flag has turned on the hold device in its stack.

Fix: each pin has an inverter driven from the latch's opposite node, so the latch's own load stays fixed. In the channel at ss, 1.5 V, 0 C (`signoff sim ... channel`, extracted core), 4/2 and 6/3 stages on 2 um gates gave 0.86 and 0.82 ns, 8/4 stages on 2 um gates 0.83 ns and 8/4 stages on 3 um gates 0.77 ns. The 3 um gates load droop_n and clear_n more, and the StrongARM time constant rose from 166 to 208 ps at ss, 1.5 V, 0 C (latch bench, a design target that was already missed).

## Metastable latch at the operating point

With the output stages, an SR latch left on its metastable point by the operating point no longer shows mid-rail flags. At ff, 1.95 V, 0 C the channel started with flag at 1.81 V and flag_n at 1.70 V, and the reader failed the first edge. Breaking the symmetry of the latch (a 0.5 to 1 um hold PMOS on one side, a 3.5 um set NMOS) fixed some corners and broke others, and yield at ss, 1.5 V, 0 C stayed metastable.

Fix: the reader judges the first edge without a delay when the run starts with no valid flag level, and reads the rest from the next falling clock edge. The latch bench sets the latch's own nodes at the operating point.

## Power-down clear of the SR latch

With a 1 um clear device, a 0.5 ns droop_n pulse while en was low raised flag to 1.96 V at ff, 1.95 V, 100 C, through the 3 um set PMOS (standalone deck of the SR latch). A 2 um clear holds it at 1.2 mV.

## Supply steps

With the integrator MIM on vssa, a 50 mV vdda step in 1 ns put the sampled common mode 196 mV off at ss, 1.5 V, 0 C, with 4 wrong decisions and 1.25 ns of delay (vdda_step, extracted core, the planted fault's patch). With the MIM on vdda there are no wrong decisions and the delay stays under 0.93 ns at every corner (CI run of 05f4534, extracted core). The common mode sampled just after a downward vdda ramp still reaches 31.0 to 39.9 mV against the 30 mV design target, and recovers within about two cycles. That stretch row (`supply_step_cm`) is listed in `signoff/pending`.

## Drawn core: dummies, clock trunk, mirrored trunks, tap ring

A dummy whose two diffusion ends were one net extracted with the whole tail diffusion. The pair's dummies are now devices of the schematic, with the tail strip they share and their gate and outer end on vssa, and a plain dummy lies wholly on the rail. Per net, the junction areas of the extraction now equal the schematic's (xpreamp.tail 77.04 um² in both, against 80.9 um² more on one dummy before), from a one-off comparison of `signoff extract` against the schematic's ad and as.

clk now runs on the StrongARM's centre line, vcmc and sense each have a trunk on both sides of the axis, and a p-tap ring surrounds the input pair and the CMFB row. The systematic offset (mismatch off, tt, 1.5 V, 27 C, bisection to 1.2 uV with `romslice.offset` on the channel) was:

| layout | schematic | extracted | layout share |
|---|---|---|---|
| fingered core before these repairs | +0.018 mV | -0.311 mV | -0.33 mV |
| after | +0.019 mV | +0.073 mV | +0.054 mV |

## Common mode under mismatch

With the slow path's midpoint pair, its reference device and the midpoint mirror at 0.42/0.5, the sampled common mode at code 64 left its target by up to 58 mV over 20 samples (sigma 28 mV, trimdac bench), because these devices set the common mode at DC.

Fix: they load only outmid and vbp, so they were sized for matching. The midpoint pair and the reference are 0.7/1 (threshold sigma 6 mV against 16 mV at 0.42/0.5), and the midpoint diode and copy are 8 and 4 fingers of 4/0.5. With equal widths the samples then sat at −22 to −7 mV at tt, because the latch's kick leaves the common mode sampled before the edge about 15 mV under the DC level, and mismatch took some past 30 mV. A reference 0.75 wide, 7% more current than a side of the pair, held outmid 11 to 21 mV above vcmref at DC and centred the samples at tt, but the full sign-off run of the integrated core then gave 32.1 mV at ss, 1.5 V, 100 C on nominal devices (row `output_cm`), because the latch's kick leaves the sampled common mode about 12 mV under the cycle's average at tt and ff and 7 to 13 mV over it at ss. The reference is now 0.725 wide, which puts the DC level 2 to 7 mV above vcmref at five corners (operating point of the sub-blocks) and gave 21.6 mV at ss, 1.5 V, 100 C and 11.7 mV at tt (`signoff sim ... channel`, extracted core). The tracking diodes stay at 0.42/0.5: a wider diode at the same current would lower vcmref with it. The fixed loads became 8 fingers of 2/0.25 in the kit's 1 to 3 um bin, which hold vbp 31 mV above one 15 um device at ss, 1.5 V, 0 C and leave the reference device its headroom. The sampled common mode at ss, 1.5 V, 0 C rose from about 10 mV to 23.4 mV on the extracted core (channel bench), still inside its 30 mV row.

## Power-down: standby through the controlled loads

With vbn grounded, outmid pulled to vssa and vbp pulled to vdda, vcmc was left to the load-bias diode and crept up on the sinks' leakage. 200 ns after en fell the controlled loads still carried 1.3 uA into the grounded outputs at tt, over the 1 uA row.

Fix: vcmc gets its own pull-up to vdda while en is low. The schematic then drew 0.365 uA at tt, 1.8 V, 27 C and 1.90 uA at ff, 1.95 V, 100 C (powerdown bench).

## Power-down: wake-up

ibias alone needs about 80 ns to charge the mirror gates to 0.65 V, and the vbn filter adds a 50 ns time constant, so the plan's fast path was needed: a boost of 83 uA (ss, 1.5 V, 0 C) to 200 uA (ff, 1.95 V) into the bias diode and a bypass across the filter, each ended by its own RC section from the buffered en. The boost ends 10 to 26 ns after en rises and the bypass 26 to 64 ns after (bias alone with its mirrors, five corners); the boost must end first, because its excess at the fast corners lifts the diode by up to 0.13 V and vbn settles back through the bypass. en low empties both sections at once, so a short power-down still gives a whole wake-up.

vbp then limited the wake-up: the integrator pulls it down from vdda with its own 10 uA only. A sink of 32/1 from vbn, switched by a detector on outmid, now adds its current while outmid sits well under vcmref. The detector is a tracking-diode device on outmid against a long PMOS, so it lets go 0.14 to 0.24 V under vcmref (operating points at four corners) and the 60 mV kickback dips never reach it. The schematic's wake-up was then 13.5 to 28.5 ns over the corners.

## Power-down: late set at wake-up

At wake-up the outputs rise through the latch's input range in about a nanosecond. A rise inside a clock-high phase gave a late set on the next cycle's input at ff, 1.5 V, 0 C and tt, 1.5 V, 100 C with the passives high (powerdown bench). Fix: the detector also holds droop_n high until the outputs are up, so clear_n wins every evaluation until then. The hold PMOS is 1 um wide, because 0.42 um lost against the latch's pull-down at the start of evaluation at 1.5 V, and an equal device that is always off sits on clear_n so both latch nodes carry one load.

## Power-down: hold on droop_n too weak at ff, 1.95 V, 0 C

After the SR latch's buffers and the 0.45 pF integrator, the full sign-off run gave one flag error at ff, 1.95 V, 0 C with the passives high (powerdown bench, extracted core): 11 ns after en rose, the outputs rose through the StrongARM's input range inside a clock-high phase, and the latch set flag on the next cycle's input, which had already reached the preamplifier. The 1 um hold PMOS was on throughout, but against a 90 mV preamplifier output at 1.95 V the StrongARM pulled droop_n down to 0.16 V through it.

Fix: the hold and its always-off twin on clear_n have twice the width. In a copy of that run's deck, a 2 um hold kept droop_n above 1.56 V through the same evaluation (1.69 V at 3 um), and `signoff sim ... powerdown` at that corner gave no flag error and a wake-up of 13.5 ns. Drawn as one 2 um device, the hold added about 1 fF to each latch node: the delay at ss, 1.5 V, 0 C with the passives low went from 0.884 to 0.901 ns (`signoff sim ... channel --samples 0`, extracted core), and the CI run of b1869be gave one wrong check decision in the calibrate bench there (next section). The hold is now two 1 um fingers that share their drain on droop_n, so its drain junction is that of the old 1 um device (0.36 against 0.325 um²), with the same result at ff, 1.95 V, 0 C.

## Check decisions 1 mV from the calibration point at ss, 1.5 V, 0 C

The calibrate bench reads each check decision at the clock's fall, 1.25 ns after the edge, and needs both flags within 10% of their rails. At ss, 1.5 V, 0 C with the passives low, the first check decision after the search (1 mV below the calibration point, flag rising) reached 90% 1.225 ns after its edge in the full sign-off run before the hold change, 1.257 ns with the 2 um hold (one wrong decision, CI in a clean clone of b1869be) and 1.241 ns with the two-finger hold. Flag rising waits for two NAND transitions, state rising through the 3 um set PMOS into about 25 fF and then state_n falling through the 2 um hold NMOS and its stack.

| SR latch change (calibrate at that corner, extracted core) | first check decision |
|---|---|
| none (3 um NAND PMOS, 2 um hold NMOS, buffers 1/1 and 3/1.5) | 1.241 ns |
| first buffer 0.7/0.7; 0.5/0.5 with the second 2/1; 0.7/0.7 with the second 2/1 | a wrong decision; a wrong decision; 1.237 ns |
| hold NMOS 3 um | 1.246 ns |
| NAND PMOS 4 um and hold NMOS 3 um; the same with the second buffer 4/2 | 1.212 and 1.233 ns |
| NAND PMOS 4 um, hold and stack NMOS 4 um | 1.221 ns |
| NAND PMOS 4 um, hold NMOS 3 um, output stages 6/3 | 1.235 ns |
| NAND PMOS 5 um and 6 um, hold NMOS 3 um | 1.197 and 1.185 ns |

Smaller buffers lighten droop_n and clear_n but slow the path after them more than they speed the StrongARM. Fix: NAND PMOS 6 um and hold NMOS 3 um, and the power-down clear on state 4 um, so it keeps the ratio to the set PMOS that held a stray set pulse off at ff, 1.95 V, 100 C. The decision then settles at 1.191 ns (`signoff sim ... calibrate --samples 0`), and the channel's delay at 10 mV there fell from 0.901 to 0.837 ns (CI run of 05f4534, extracted core). With the buffers carrying the NAND gates' load, the StrongARM time constant is 96.6 to 137 ps at ss, 1.5 V over 0 to 100 C (latch bench, `make targets` of 5c9c74b), inside its 150 ps design target.

## Largest time step of the long transient benches

With the supply-step and power-down benches and 20 mismatch samples of the channel, the sign-off rows would have passed the 30 minutes of CI. ngspice takes the print step as its largest step when none is given. A largest step of 50 ps in the channel, calibrate, yield, start-up, supply-step and power-down benches took the channel bench at ss, 1.5 V, 0 C from 55 s to 35 s, with its delay from 0.7377 to 0.7452 ns and its sampled common mode from 23.36 to 23.41 mV, and the calibrate bench from 87 to 56 s (`signoff sim` with the extracted core, before and after). The recovery benches and the model bench keep the 20 ps step, because their rows read a single decision's delay.

## Common mode under mismatch: attempts

The row `output_cm_mismatch` (every one of 20 samples within 30 mV at tt, 1.8 V, 27 C) is met by the final netlist (20 samples at 8.7 to 22.6 mV, `signoff sim ... channel --samples 20` on the extracted core), but not reliably. The common mode's DC level under mismatch is set by the midpoint pair, the reference device and the midpoint mirror, and its sigma was 10.4 mV on the schematic and 11.5 mV on the extracted core over 60 samples (operating point with the clock low, the channel's own stimulus). The sample before the edge follows the DC level within about 1 mV of sigma.

| attempt | result |
|---|---|
| midpoint pair and reference 0.7/1, reference 0.75 wide | 20 samples of the channel at 7.0 to 36.8 mV, 4 over 30 mV (sign-off run of the integrated core) |
| midpoint pair and reference 2.8/1 | DC sigma 4.8 mV over 40 samples, but the slow loop's phase margin fell to 31 deg at tt and 21 deg at ss, 1.5 V, 0 C (`cmfb_loop`, row limit 55 deg), because the pair's gm grew |
| midpoint pair and reference 1.4/2 | margin 69 and 58 deg, but the reference kept only 37 mV of headroom over vbp at ss, 1.5 V, 0 C (`headroom`, row limit 50 mV) |

| midpoint pair 0.7/1, reference 0.725 wide, fixed loads as 8 fingers of 2/0.25 | 20 samples at 5.9 to 24.8 mV in the full sign-off run with the SR latch's buffers and the 0.45 pF integrator; 5.6 to 32.3 mV, 2 over 30 mV, in the next (CI in a clean clone of b1869be), whose only change of the channel was the latch's hold on droop_n |

The pair's gm sets the slow loop's gain, and vbp sits at 0.34 V at ss, 1.5 V, 0 C, so neither more area at the same W/L nor a longer reference fits this slow path. Centring the samples (the reference 0.725 wide puts the DC level a few mV above vcmref, which offsets the latch's kick) brought one run inside the row, but with a sigma of about 11 mV a sample beyond 30 mV comes about once in ten, and which devices take which draw changes whenever the netlist does: a change to the hold devices of the StrongARM, which do not touch the common mode, moved the worst of the 20 samples from 24.8 to 32.3 mV. The row passes with the final netlist's draws, and a change of the netlist may take it over again. A fix needs more room under vbp (wider fixed loads, which load the outputs) or a slow path whose gain does not follow the pair's gm, and belongs with the trim DAC's redesign, which changes the load on the outputs.

## SR latch holding its previous decision

After this issue's output stages, the calibrate bench gave one wrong check decision at ss, 1.5 V, 0 C (three corners) and none that moved the flag at ff, 1.5 V, 100 C (`signoff run`, extracted core). The search itself ran as designed, but it dropped a bit whose input lay 0.13 mV on the clear side, because the latch kept its previous decision for several cycles.

Cause: in a NAND SR latch, the gate whose output is about to flip has its other input high, so it has gain, and its 3 um input devices feed the output swing back into the one StrongARM output that must fall. The gate on the other side is held and has no gain, so the extra load is one-sided and favours the previous decision. Ramps of 0.02 mV a clock at code 64 showed hysteresis of 0.36 mV at tt, 0.37 mV at ss, 1.5 V, 0 C, 0.53 mV at ss, 1.5 V, 100 C and 0.66 mV at ff, 1.5 V, 100 C, against a trim step of 0.45 to 0.56 mV. A 20 ps time step gave the same result as 50 ps.

Fix: two inverters on each StrongARM output ahead of the NAND gates (1/1 um, then 3/1.5 um), so the gates load droop_n and clear_n the same whatever the latch holds. On a copy, the hysteresis fell to 0.02 mV at ff, 1.5 V, 100 C and 0.15 mV at ss, 1.5 V, 0 C, and calibrate passed at all twelve corners (`signoff sim ... calibrate --samples 0`, extracted core). The two stages add about 0.1 ns to the delay (0.763 to 0.858 ns at ss, 1.5 V, 0 C, channel).

## First decision after a high rail at ss, 1.5 V, 0 C

recovery_high at ss, 1.5 V, 0 C with res and cap low and vtrip 1.95 V was 0.988 ns at the last landing. With this issue's slow path and SR latch, the first decision after the 1.95 V rail returned settled about 1.5 ns after the edge, after the clock had fallen (extracted core). When the preamplifier leaves saturation, the tail node must fall about 0.1 V before the other input device takes over, so both outputs rise and the common mode overshoots to 1.27 V. The integrator followed the overshoot, pushed vbp 56 mV up and left the outputs at 0.78 V at the next edge, where the StrongARM pair (threshold 0.75 V there) nearly turns off. The schematic core without wire loads gave 0.83 ns, and without the wire loads on vcmc and sense the extracted core gave 1.12 ns. The power-down hold is off around the edge.

| attempt (extracted core, that corner) | first decision |
|---|---|
| slow path at its earlier sizes | 1.176 ns |
| SR latch gates 2 um, set and clear devices 1 to 1.5 um, set PMOS 5 um | 1.45 to 1.51 ns |
| StrongARM pair 4, 5, 6 and 7 um | 1.42, 1.29, 1.08 and 0.98 ns |
| StrongARM pair as two fingers of 3.25 um a side | 1.236 ns, and the sampled common mode at ss, 1.5 V, 100 C rose from 21.6 to 34.1 mV, because the wider pair kicks harder |
| vcmc and sense trunks one slot further apart | 5.7 against 7.3 fF between them, too little to matter |
| integrating MIM 0.2, 0.45 and 0.6 pF | late, 0.964 and 0.852 ns |

Fix: the integrating MIM is 0.45 pF (15 by 15 um), and the core grew from 46.81 to 49.56 um wide. The figure at that corner is 0.960 ns (`signoff sim ... recovery_high`). The larger capacitor lets the common mode after the +50 mV cycles of the channel bench settle more slowly: at ss, 1.5 V, 100 C the first alternating samples reach 28 mV against 22 mV before, while the steady ripple fell from 11 to 19 mV to 13 to 15 mV.

## Supply-step reader and a late decision

With the integrator capacitor returned to vssa (the planted fault), a decision at tt settled after the falling edge, and the supply-step reader stopped with an error instead of a figure, so the fault was not counted as caught. A decision that settles after the clock falls is lost by the SR latch, so the reader now counts it as a wrong decision with its settling time as the delay, as the yield reader counts such a seed a miss.

## Run time of CI

The issue allows 30 minutes for the whole CI run. In a clean clone of b1869be with an empty HOME, `bash .ci/run` took 49 min 16 s on this machine (8 cores), of which the rows of `signoff/romslice.toml` took 40 min 48 s and its planted faults 6 min 33 s. The final run, of 05f4534, took 62 min 16 s (rows 50 min 52 s, faults 9 min 1 s) with nothing else running, and had no more to simulate, so runs on this machine also vary by about a quarter. The full `make signoff` just before it took 54 min 48 s for the rows, with other runs beside it.

Cause: most of it is device evaluation. ngspice's own account of the channel bench at ss, 1.5 V, 0 C (`rusage all`, one run) gave 24.4 s of its 31.7 s in loading the matrix, over 31,196 Newton iterations at 8,623 time points. Without the trim DAC's 175 devices (127 of them unit sinks, one instance each) the same run took 17.2 s against 33.7 s. Eight runs at once each take about twice as long as one alone on this machine: the channel bench 66 s against 32 s, the calibrate bench 106 s against 66 s (82 s each with four at once), with no steal time in vmstat. The last landing's 23.5 minutes were measured before this issue added the supply-step and power-down benches and the channel's 20 mismatch samples.

| attempt (channel at ss, 1.5 V, 0 C, one run, extracted core) | time | delay, common mode |
|---|---|---|
| as run, 50 ps largest step | 33.7 s | 0.858 ns, 26.1 mV |
| `.option bypass=1`; KLU; both | 30.4 s; 36.6 s; 29.3 s | 0.858 ns, 26.2 mV; -; - |
| reltol 2e-3; with bypass | 34.3 s; 29.2 s | 0.864 ns; 0.871 ns |
| gear integration; trtol 14 | 45.4 s; 41.2 s | 0.859 ns; 0.864 ns |
| calibrate bench with a largest step of 100, 200 and 500 ps | 66 s each, as at 50 ps | |
| offset bisection with a 50 ps largest step (two seeds at once) | 57 s against 79 s | offsets unchanged to 0.1 uV |

The edges, not the step limit, set the time points, and no solver option saves more than about 13%. Only the offset bisection's step was changed. The time falls where the devices do: the trim DAC's redesign (thermometer-coded upper bits or larger units) is the next issue, and the CI time stays in `signoff/pending` until then.

