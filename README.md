# romslice

romslice is one threshold channel of an on-die supply-droop detector in SKY130. It watches a core rail of 1.6 to 1.95 V through a resistor divider, compares the tap with a reference on every rising edge of a 400 MHz clock, and raises `flag` for each cycle in which the rail sat below its threshold. Everything is hand-written SPICE on the kit's `nfet_01v8`, `pfet_01v8`, `res_high_po` and `cap_mim_m3_1`, sized from the gm/ID tables in `tables/`. The core (preamplifier, CMFB and StrongARM) is drawn by `layout/core.py` and extracted.

```
 vrail ──[9 x 2k ║ 1.7 pF]──┬──[11 x 2k ║ 1.2 pF]── vssa
                            │ vtap
                            ▼
 vref ──┬──────────► preamp (48/0.5 NMOS pair, split PMOS loads, res_high_po differential load)
   3.6 pF (refcap)          │ outp, outm            ▲ vcmc (fast)    ▲ vbp (slow)
                            ├──────────────────► cmfb: sense pair, tracking diodes (vcmref),
                            │                         reference pair, midpoint integrator
 t0..t6 ──► trim DAC ══════►│ (current steering, code 64 = no shift)
                            ▼
 clk ────────────► StrongARM ── droop_n, clear_n ──► NAND SR latch ──► flag, flag_n
 ibias ──────────► bias (diode, filtered vbn) ──► tail, sinks, tracking current, DAC
```

The preamplifier's positive input is `vref` and its negative input is `vtap`, so a droop drives `outp` above `outm`. The StrongARM node above the device driven by `outp` falls on a droop and is named `droop_n`. It sets the SR latch, and `clear_n` resets it.

## Divider and reference

The divider is 20 res_high_po units of 1.41 by 7.5 um, 9 over 11. A MIM across each section makes it a compensated attenuator (C_top R_top = (C_bot + C_tap) R_bot), so a fast rail edge reaches the tap by the capacitor ratio and a slow one by the resistor ratio. C_bot is about eight times the tap's other capacitance (mostly the input pair's, about 155 fF), because the MIMs move with the cap corner and the MOS input does not. The tap follows a 100 mV/ns rail edge within 5 ps at every corner.

`vref` gets 3.6 pF of MIM (`refcap`) behind the reference's own 10 kOhm. When the input pair swings from fully switched to balanced after a deep droop, its gate charge moves by 16 to 24 fC, and a smaller capacitor leaves vref off by more than the 10 mV overdrive at the next edge.

## Common-mode feedback

The output common mode is held on `vcmref`, the gate voltage of two diode-connected NMOS devices that carry the tracking current I_T (20 uA) and sit in the input pair's row. vcmref follows the NMOS threshold, so the StrongARM's input overdrive stays near 0.2 V at every corner.

The loop has two paths into the split PMOS loads:
- The fast path is the pseudo-differential sense pair on `outp` and `outm`. Its current I_S is mirrored into `vcmc`, where a reference pair gated by `vcmref` sinks I_R and a vbn mirror sinks I_L0. The load-bias diode at `vcmc` (two units) carries I_L0 + I_R - I_S and drives the controlled part of each load (four units, 40 uA).
- The slow path senses the midpoint of the differential load resistor, which is the linear average of the outputs, against one reference device on `vcmref`, and integrates the difference on a 0.45 pF MIM at `vbp`. `vbp` drives the fixed 60 uA part of each load.

At DC the integrator forces the true common mode onto `vcmref`, so the output conductance of the short PMOS devices and the square-law error of the sense pair drop out of the static error. The fast path settles the kickback of every clock edge within the half cycle. Sensing the midpoint also keeps the integrator right after a deep droop, when one output is cut off and the square-law pair reads the common mode far too high. `cmfb_loop` breaks each loop in turn (vcmc, then vbp) with the other closed, in both latch states, and reports the lowest margin over every downward unity crossing.

## SR latch and output stages

The NAND SR latch holds each decision for the rest of the cycle. Two inverters on each StrongARM output drive its NAND gates, so the gates load droop_n and clear_n alike whatever the latch holds; loaded straight, the gate about to flip held the previous decision against inputs of up to 0.66 mV. The NAND gates' 6 um pull-ups let a decision 1 mV from the calibration point reach both pins before the clock falls at ss, 1.5 V, 0 C, where flag rising waits for two NAND transitions. Each pin has its own inverter (8/4 um) driven from the latch's opposite node, so a route on flag or flag_n never loads the latch itself; every channel bench loads both pins with 50 fF. While en is low a 4 um device clears the latch, so flag is 0 and flag_n is 1 through a power-down, and a stray set pulse cannot raise flag.

## Power-down

`en` (vccd levels) runs the channel when high. When it falls, vbn is pulled to vssa, so the tail, the sinks, the tracking feed and the trim DAC stop; outmid is pulled to vssa, which takes outp and outm down through the load halves; vbp and vcmc are pulled to vdda, so no node floats on leakage; and the SR latch is cleared. The divider stays connected, so the tap needs no resettling. At wake-up a boost current into the bias diode and a bypass of the bias filter, each ended by its own RC section from en, bring vbn back within tens of nanoseconds, and a sink switched by a detector on outmid pulls vbp down until the outputs are near vcmref. The same detector holds droop_n high until then, through two 1 um PMOS fingers that share their drain, so no late set reaches the flag. The `powerdown` bench lowers en while a droop is flagged, keeps it low for 200 ns with the clock running and ibias stopped, then raises it with ibias and runs the alternating ±10 mV input.

## Supply steps

Every capacitor that holds a gate returns to its device's source rail: the integrating MIM at vbp sits on vdda, the fixed loads' source, so a step of vdda leaves their V_SG in place. The `vdda_step` bench moves vdda 50 mV toward the middle of its range in 1 ns and back 50 ns later, at 0.1, 1.1 and 2.1 ns after a rising edge, during the alternating run; `make targets` runs the same steps at five clock positions.

## Trim DAC

Seven bits t0 to t6 at vccd levels steer 130 unit sinks of about 0.38 uA (from vbn) between `outp` and `outm` through one cascode per output, so the common-mode current does not depend on the code. Code 64 is no shift, and each code step up moves the switching point of vtap - vref up by one step (0.43 to 0.56 mV over the corners, reach 26 to 34 mV either way). The benches other than calibrate run at code 64, with the bits driven through 1 kOhm.

## Trim search

The trim search (`rtl/trim_search.sv`, on vccd) finds the code that puts the channel's switching point on the input that the system holds during calibration. A rising edge of `cal` loads the code with 1000000 and runs a binary search from the most significant bit. Each bit is set with the lower bits clear, and the search waits 4 clocks (two for the DAC and preamplifier to settle, two for the flag's synchroniser) and then counts the flag over the next 8. It keeps the bit when the flag was low in at least 4 of them, that is when the switching point is still at or below the input. Seven bits take 84 clocks (210 ns at 400 MHz), after which `done` rises, the code holds, and the search stops its own clock with a kit clock gate (`sky130_fd_sc_hd__dlclkp_4`) until `cal` changes again. A `cal` edge during a search restarts it, and a `cal` that is already high when `rst_n` is released counts as a rising edge. `rst_n` clears the whole state at once, sets the code to 64 and `done` low.

The search also takes the channel's `en`. It ignores `cal` until 48 clocks after `en` and `rst_n` are both high (49 edges from the edge that launches `en`, 122.5 ns at 400 MHz, longer than the channel's 100 ns wake-up limit), because a search that votes while the tap and the bias are still settling keeps every bit it tries. A `cal` still high at the end of that count starts a search then, and a `cal` pulse that ends inside it is lost. When `en` falls during a search, the search stops at the next edge, `trim` goes back to the code that was in use before the search, and `done` stays low. A 6-bit LFSR behind its own clock gate counts the wake-up, so once it is over only the two gates, their clock buffer and one flip-flop see the free clock.

| port | direction | function |
|---|---|---|
| clk | input | channel clock, 400 MHz; the search runs on its rising edges |
| rst_n | input | asynchronous reset, active low |
| en | input | 1 runs the channel and the search, 0 powers the channel down and stops a search (from a register of the system) |
| cal | input | a rising edge starts a search (from a register of the system) |
| flag | input | the channel's decision, valid 1.2 ns after the edge |
| trim[6:0] | output | the code, t6 the most significant bit; 64 is no shift |
| done | output | high from 84 clocks after the start until the next search |

The logic goes through the kit's stock OpenROAD flow on sky130hd (`flow/`, run by `python3 -m romslice.trim_flow`), with a 2.5 ns clock, a 5% derate, the flag's input delay of 1.2 ns and three libraries: ss at 1.60 V and 100 C, ss at 1.60 V and -40 C (the rising arcs are slower cold), and ff at 1.95 V and -40 C. Each library is timed on its own after routing. The trim outputs have two clocks to reach the DAC, because the first vote on a new code is the decision of the edge two clocks later. The clock tree is drawn in the RTL: the free clock reaches one buffer, which drives the search's clock gate, the wake-up count's gate and the flip-flop that holds ready, and one buffer behind the search's gate drives the sequencer. `en`, like `cal`, is a register output of the system on `clk`, with an input delay of 0.1 to 0.6 ns.

## Calibration

The rail is held at the threshold that the channel will watch (or at a known level with vref at 0.55 of it), `rst_n` is released, and `cal` is raised. After `done` the code holds until the next calibration or reset. The calibrate bench runs this on the transistor channel, with the logic in Icarus through ngspice's d_cosim: vtap - vref sits at -3 mV during the search, and then 10 clocks each at -4 and -2 mV must decide right. Over 40 seeds at 1.5 V that leaves every seed's switching point within 1 mV of the calibration point (row `trim_residual`).

## Behavioural model

`model/romslice_model.sv` is the real-number model of the channel for long records in Icarus. At each rising clock edge it compares 0.55 vrail - vref, plus a seeded Gaussian noise draw, with the switching point OFFSET + (trim - 64) STEP, and sets `flag` after a delay of DELAY10 - TAU ln(|overdrive| / 10 mV), held above its value at 100 mV. A decision that would settle after the falling edge is lost and the flag keeps its value, as in the SR latch.

The model bench (`python3 -m romslice.model_bench`) takes the parameters at its own corner from transistor runs of the channel with the extracted core: the switching point at codes 0, 64 and 127 and the noise (.noise, an estimate) with the clock low, and the delay at 4, 20 and 100 mV of overdrive about the switching point, which it fits. It then compares the model's delay with the channel's at 2, 10 and 50 mV, which the fit never sees (`delay_error_pct`), and records the detection latency over 20 slow droop ramps (1 mV/ns of rail, `ramp_latency_ns`), from the tap crossing vref to the flag staying high. The bench stops with an error when the core it is given is not the extraction.

## Ports

| port | kind | range | function |
|---|---|---|---|
| vdda | supply | 1.5 to 1.95 V | analog supply of every block |
| vccd | supply | 1.6 to 1.95 V | digital supply of the trim search, which drives t0 to t6 |
| vssa | ground | 0 V | substrate and ground, shared with the trim search |
| vrail | analog input | 1.6 to 1.95 V | watched rail, top of the 40 kOhm divider |
| vref | analog input | 0.88 to 1.07 V | threshold times 0.55, from a source of about 10 kOhm |
| ibias | bias input | 20 uA | current into the pin, sunk by the bias diode |
| clk | digital input | 400 MHz, 50% duty | the latch evaluates while clk is high |
| en | digital input | vssa to vccd | 1 runs the channel, 0 powers it down (from a register of the system on clk) |
| t0 to t6 | digital inputs | vssa to vccd (1.6 to 1.95 V) | trim code, t6 the most significant bit; 64 is no shift |
| flag | digital output | vssa to vdda | 1 when vtap was below vref at the last rising edge |
| flag_n | digital output | vssa to vdda | complement of flag |

## Results

The figures below are from the `signoff run signoff/romslice.toml` of `bash .ci/run` in a clean clone of commit 05f4534 with an empty HOME, with the core extracted from its layout (C only) and the divider, reference filter, bias, trim DAC and SR latch as schematics with junction areas and estimated wire loads, and 50 fF on flag and on flag_n in every channel bench. The run covers the five locked corners and seven crossings kept as corners (tt, 1.8 V, 27 C and tt, 1.5 V, 100 C, ff, 1.5 V, 0 and 100 C and ff, 1.95 V, 0 C, each with res and cap high and vtrip 1.95 V; ss, 1.5 V, 0 C with res and cap high at vtrip 1.75 V and low at vtrip 1.95 V). Rows built on the core's sub-blocks (cmfb_loop, headroom, noise, rail_step, trimdac) run those sub-blocks as fingered schematics with the extraction's wire loads. The model rows come from the behavioural model in Icarus, with its parameters from the channel on the extracted core at the same corner, and the trim search's timing from its routed netlist. `signoff run signoff/core.toml` holds the drawn core to zero DRC errors in KLayout and Magic, an LVS match and its own delay row (`core_delay`, 0.221 ns at most 1 ns, at ss, 1.5 V, 0 C with the passives low). Both configurations ended SIGNOFF PASS, and all five planted faults were caught. `doc/datasheet.md` gives every row with its corner and the run's time stamp, from the same run.

| row | worst, limit and where | netlist | status |
|---|---|---|---|
| `function_typical` | 0 decisions (at most 0) at tt_1v80_27c | extracted core | pass |
| `function` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `delay` | 0.837211 ns (at most 1.2) at ss_1v50_0c_low_1v95; 12 values from 0.45284 to 0.83721 | extracted core | pass |
| `offset_sigma` | 3.322623 mV (at most 6) at tt_1v80_27c vdd=1.5, sigma of 40 samples | schematic | pass |
| `yield` | 0 share of seeds (at most 0.025) at ss_1v50_0c, mean of 40 samples | extracted core | pass |
| `cmfb_phase_margin` | 70.5472 deg (at least 55) at ss_1v50_0c_low_1v95; 12 values from 70.547 to 82.133 | schematic with extracted wire loads | pass |
| `output_cm` | 28.4098 mV (at most 30) at ss_1v50_100c; 12 values from 5.1492 to 28.41 | extracted core | pass |
| `noise` | 0.3117373 mV rms (at most 1) at ff_1v95_0c temp=100; 12 values from 0.2564 to 0.31174 | schematic with extracted wire loads | pass |
| `current` | 0.574077 mA (at most 0.9) at tt_1v80_27c | extracted core | pass |
| `startup` | 50.4742 ns (at most 200) at ss_1v50_100c; 12 values from 12.948 to 50.474 | extracted core | pass |
| `model_agreement` | 3.02249 % (at most 15) at ss_1v50_0c; 3 values from 1.8252 to 3.0225 | model | pass |
| `calibration` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `trim_logic` | 0 failures (at most 0) at tt_1v80_27c | model | pass |
| `trim_reset` | 0 outputs (at most 0) at tt_1v80_27c | model | pass |
| `trim_setup_slack` | 0.1206 ns (at least 0) at tt_1v80_27c | routed logic | pass |
| `trim_hold_slack` | 0.113 ns (at least 0) at tt_1v80_27c | routed logic | pass |
| `trim_route` | 0 violations (at most 0) at tt_1v80_27c | routed logic | pass |
| `recovery` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `recovery_delay` | 0.76633 ns (at most 1.2) at ss_1v50_0c_low_1v95; 12 values from 0.40036 to 0.76633 | extracted core | pass |
| `recovery_high` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `recovery_high_delay` | 0.914497 ns (at most 1.2) at ss_1v50_0c_low_1v95; 12 values from 0.43205 to 0.9145 | extracted core | pass |
| `cmfb_track` | 1.032145 V/V (at least 0.9, at most 1.1) at ff_1v95_0c_high_1v95; 12 values from 0.99704 to 1.0321 | schematic with extracted wire loads | pass |
| `rail_step` | -4.675 ps (at least -100, at most 100) at tt_1v50_100c_high_1v95; 12 values from -4.675 to 0.326 | schematic with extracted wire loads | pass |
| `trim_step` | 0.5737601 mV (at most 0.7) at ss_1v50_100c; 12 values from 0.4468 to 0.57376 | schematic with extracted wire loads | pass |
| `trim_range` | 26.78984 mV (at least 25) at ss_1v50_0c_low_1v95; 12 values from 26.79 to 34.698 | schematic with extracted wire loads | pass |
| `trim_dnl` | 0.07383465 LSB (at most 0.5) at ss_1v50_0c_low_1v95; 12 values from 0.04129 to 0.073835 | schematic with extracted wire loads | pass |
| `trim_current` | 55.83946 uA (at most 60) at ff_1v95_0c; 12 values from 50.004 to 55.839 | schematic | pass |
| `trim_load` | 3.779854 fF (at most 4) at ss_1v50_100c; 12 values from 3.1888 to 3.7799 | schematic | pass |
| `headroom` | 57.46247 mV (at least 50) at ss_1v50_0c; 12 values from 57.462 to 259.31 | schematic with extracted wire loads | pass |
| `ramp_latency` | 3.53918 ns (at most 5) at ss_1v50_100c; 3 values from 3.3492 to 3.5392 | model | pass |
| `trim_residual` | 0 decisions (at most 0) at tt_1v80_27c vdd=1.5 sample 1; 40 values from 0 to 0 | extracted core | pass |
| `supply_step` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `supply_step_delay` | 0.926496 ns (at most 1.2) at ss_1v50_0c_low_1v95; 12 values from 0.50927 to 0.9265 | extracted core | pass |
| `output_cm_mismatch` | 22.6475 mV (at most 30) at tt_1v80_27c sample 16; 20 values from 8.6928 to 22.648 | extracted core | pass |
| `standby` | 0.475749 uA (at most 1) at tt_1v80_27c | extracted core | pass |
| `standby_hot` | 2.99893 uA (at most 10) at ff_1v50_100c vdd=1.95 | extracted core | pass |
| `powerdown_flags` | 0 errors (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |
| `wakeup` | 48.4902 ns (at most 100) at ss_1v50_0c_low_1v95; 12 values from 13.489 to 48.49 | extracted core | pass |
| `powerdown_wrong` | 0 decisions (at most 0) at tt_1v80_27c; 12 values from 0 to 0 | extracted core | pass |

The delay row is the specification's headline figure, stated on the extracted core with 50 fF on each flag. Its design target of 0.9 ns at ss, 1.5 V, 100 C (stretch row `delay_stretch`) is met at 0.748 ns. The untrimmed offset sigma of 3.32 mV meets its design target of 5.0 mV and misses the 3 mV stretch. After the trim search every one of the 40 seeds decides right 1 mV either side of its calibration point. In power-down the channel draws 0.48 uA from vdda at tt, 1.8 V, 27 C and 3.0 uA at ff, 1.95 V, 100 C, and wakes within 13.5 to 48.5 ns of en rising (design target 50 ns). Through a 50 mV vdda step in 1 ns no decision is wrong and the delay stays under 0.93 ns, but the common mode sampled before the edge reaches 31.0 to 39.9 mV from its target (stretch row `supply_step_cm`, design target 30 mV). Over 20 mismatch samples at tt the sampled common mode stays within 8.7 to 22.6 mV of its target; the design notes explain why this row sits near its limit.

The trim search draws more from vccd than the plan's 0.25 mA while it runs, because the routed logic has more flip-flops than the plan counted, and once done its clock gate's own clock pin still switches at 400 MHz where the plan expected leakage (finding B3 of `doc/design_review.rst`).

Stretch rows and design targets that are missed are printed by the run and listed in `signoff/pending`, with the figures of `make targets` (doc/targets.md) for the benches that print only design targets. The corner crossings outside CI are in `doc/crossings.md`.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the run fails unless the row named is then missed.

| patch | slip | caught by |
|---|---|---|
| `divider_unit_length.patch` | the last unit of the divider's top section typed 5.7 um long instead of 7.5 um | `ramp_latency`: the model's switching point moves 10.3 mV, and the latency goes from 3.3 to 22 ns |
| `trimdac_short_units.patch` | the generator of the trim DAC types one unit sink too few in every bit | `trim_dnl`: 5.3 LSB at every corner |
| `layout_dummy_gate.patch` (signoff/core.toml) | each dummy gate drawn on the net of the device beside it | LVS of the core |
| `trim_stale_bits.patch` | a new search keeps the old code's bits | `trim_logic`: 144 failures |
| `integrator_on_vssa.patch` | the slow path's integrating MIM returned to vssa, so a vdda step lands on the fixed loads' V_SG | `supply_step`: a wrong decision at 8 of the 12 corners |

## Tools

The project needs:
- `signoff`, the sign-off command installed on the machine. It runs the benches at every corner and over mismatch, checks the drawn core (DRC in KLayout and Magic, LVS with Magic and netgen, C-only extraction) and holds each figure to the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; while rows or parts stand in `signoff/pending` it ends SIGNOFF OPEN.
- ngspice 45 with its shared library (the offset bench drives one ngspice a seed through it).
- The SKY130 PDK under `PDK_ROOT` (sky130A, `libs.tech/combined`, and the KLayout and Magic set-up that signoff uses).
- Python 3 with numpy, scipy, pytest, matplotlib and gdstk, installed into `.venv` by `make setup`.
- Icarus Verilog 13 (`iverilog`, `vvp`), for the model, the trim search's bench and the calibrate bench, which runs the search in ngspice's d_cosim (`simulation="ivlng"`).
- OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and Yosys on the path, for the trim search's flow on sky130hd, and the kit's sky130_fd_sc_hd Liberty and Verilog models under `PDK_ROOT`.
- KLayout, for the layout picture (`klayout -zz -r layout/plot.py`).
- GNU make.

## Running

On a fresh machine, from the repository root:

```
make setup
make check
```

`make setup` makes the Python environment. `make check` is the test command: pytest on the product code, then `make gds` and `signoff run` on each configuration in `signoff/`.

| target | what it does |
|---|---|
| `make sim CORNER=ss VDD=1.5 TEMP=100` | the whole channel for 100 alternating clocks at one corner, on the schematic (no extracted wiring) |
| `make mc SEEDS=40` | each seed's offset by bisection, at tt and 1.5 V |
| `make tables` | writes the gm/ID tables again |
| `make gds` | draws the core into build/gds/core.gds |
| `make drc`, `make lvs`, `make pex` | the core's DRC, LVS and C-only extraction (build/extracted/core.spice) |
| `make wires` | writes the sub-block benches' wire loads (`spice/wires/`) from the extraction |
| `make crossings` | each block's shortest bench at 22 corner crossings, written to doc/crossings.md |
| `make targets` | the benches that print design targets only (channel with 10 fF more on the outputs, supply steps at five clock positions, divider, latch, preamplifier AC), at every corner, written to doc/targets.md |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `make signoff`, and fails when that run or the model bench's delay curve is missing |
| `make rtl-test` | the trim search's Icarus bench around the model, outside sign-off |
| `make flow` | the trim search through the stock OpenROAD flow into build/flow, outside sign-off |

Measured on this machine (8 cores): the whole CI run (`bash .ci/run` in a clean clone of 05f4534 with an empty HOME, setup included) took 62 min 16 s, of which the rows of `signoff/romslice.toml` took 50 min 52 s and its planted faults 9 min 1 s, and `signoff/core.toml` about 2 minutes. That is over the 30 minutes that the issue allows; the design notes (Run time of CI) give the cause and what was tried, and `signoff/pending` lists it. In that clone, `make datasheet` ran without error after the CI run.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, `core.spice` and `romslice.spice` above them, the wire loads of the sub-block benches in `spice/wires/` (generated by `tools/wires.py`), `trimdac.spice` typed out by `tools/trimdac_netlist.py` |
| layout/ | `core.py`, the gdstk script that draws the core from the spice files, and `plot.py` for `doc/core_layout.png` |
| benches/ | the ngspice decks of every bench, with shared parts in `benches/parts/` |
| rtl/ | `trim_search.sv`, the trim search logic |
| model/ | `romslice_model.sv`, the behavioural model, and `model_tb.sv`, the model bench's Icarus top |
| flow/ | the stock OpenROAD flow's configuration and constraints for the trim search, and its sign-off timing script |
| romslice/ | product code: raw-file, delay, common-mode, loop-margin and table readers, the bisection and its ngspice driver, the bench figures, the deck builder, the model's fit and bench, the calibrate, trim logic and flow readers, the datasheet's figures |
| tools/ | the table, trim DAC netlist, wire-load, crossing and datasheet generators, and the setup script |
| tables/ | gm/ID, fT and gm/gds tables (generated by `tools/tables.py`) |
| signoff/ | the sign-off configurations (`romslice.toml`, `core.toml`), the copied lock and the pending list |
| tests/ | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | the datasheet and its plots (generated by `tools/datasheet.py`), the design review table, the design notes, the crossings and the layout picture |
