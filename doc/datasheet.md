# romslice datasheet

romslice is one threshold channel of an on-die supply-droop detector in SKY130. It watches a core rail of 1.6 to 1.95 V through a 40 kOhm res_high_po divider of ratio 0.55, compares the tap with a reference on every rising edge of a 400 MHz clock, and raises `flag` for each cycle in which the rail sat below its threshold (vref / 0.55).

A MIM capacitor across each section of the divider makes it a compensated attenuator, so the tap follows fast rail edges. A fully differential preamplifier with an NMOS input pair drives a StrongARM latch, and a NAND SR latch holds each decision as `flag` and `flag_n` for the rest of the cycle, each pin driven by its own inverter. Continuous-time common-mode feedback holds the preamplifier's outputs on `vcmref`, the gate voltage of diode-connected NMOS devices that track the input pair's threshold. Its fast path is a pseudo-differential sense pair, and its slow path integrates the midpoint of the load resistor, so the static error drops out.

A 7-bit current-steering trim DAC at the preamplifier outputs moves the switching point by 0.45 to 0.57 mV a code over the corners, with code 64 as no shift. A small search logic on vccd sets the code during calibration. The preamplifier, CMFB and StrongARM form the drawn core, which is extracted. The divider, reference capacitor, bias, trim DAC and SR latch are schematics.

`en` low powers the channel down: the bias line and the preamplifier's midpoint go to vssa, the load gates to vdda, the SR latch is cleared and the divider stays connected. At wake-up a timed boost and a bypass of the bias filter bring vbn back, and a sink switched by the preamplifier's midpoint pulls vbp down, within the 100 ns wake-up row.

## Ports

| port | kind | range | function |
|---|---|---|---|
| vdda | supply | 1.5 to 1.95 V | analog supply of every block |
| vccd | supply | 1.6 to 1.95 V | digital supply of the trim search |
| vssa | ground | 0 V | substrate and ground, shared with the trim search |
| vrail | analog input | 1.6 to 1.95 V | watched rail, top of the 40 kOhm divider |
| vref | analog input | 0.88 to 1.07 V | threshold times 0.55, from a source of about 10 kOhm |
| ibias | bias input | 20 uA | current into the pin, sunk by the bias diode |
| clk | digital input | 400 MHz, 50% duty | the latch evaluates while clk is high, and the trim search runs on its rising edges |
| en | digital input | vssa to vccd | 1 runs the channel; 0 powers it down (flag 0, flag_n 1, under 1 uA from vdda at tt) and stops a trim search, from a register of the system on clk |
| rst_n | digital input | vssa to vccd | asynchronous reset of the trim search, which sets the code to 64 and done low |
| cal | digital input | vssa to vccd | a rising edge starts a trim search |
| flag | digital output | vssa to vdda | 1 when vtap was below vref at the last rising edge of clk |
| flag_n | digital output | vssa to vdda | complement of flag |
| done | digital output | vssa to vccd | high once a search has finished, until the next one starts |
| trim[6:0] | digital outputs | vssa to vccd | the code in use (64 is no shift), readable so that a system can store it |

The trim search reads `flag` and drives `trim[6:0]` into the DAC's bits, which the channel's netlist (`spice/romslice.spice`) takes as t0 to t6, t6 the most significant.

## Operating range

| quantity | range |
|---|---|
| analog supply vdda | 1.5 to 1.95 V |
| digital supply vccd | 1.6 to 1.95 V |
| watched rail vrail | 1.6 to 1.95 V |
| temperature | 0 to 100 C |
| clock | 400 MHz, 50% duty |
| bias current ibias | 20 uA |

## Results

The channel's rows are from the sign-off run in `build/signoff/romslice`, whose report.json was written on 2026-12-25 21:41 UTC, read with the checkout at commit 05f4534 with no uncommitted change. All 34 source inputs of the run match that checkout. Each row is reduced to its worst value over the corners of the run, which is the value with the least margin to its limit, and shown with the corner where it occurs. The limits and the status (met, missed or not measured) are the run's own, and a row that the configuration has gained since the run reads not in this run.

The netlist column gives what each figure was measured on:
- extracted: the whole channel with the core extracted from its layout (C only), and the divider, reference capacitor, bias, trim DAC and SR latch as schematics with junction areas and estimated wire loads.
- schematic: schematic blocks, and where a bench is built on the core's sub-blocks, the wire loads of the core's extraction.
- model: the behavioural model in Icarus, or a rule of the model applied to schematic figures.
- routed: the trim search's netlist after the stock OpenROAD flow.

Note that the run's own values.csv gives schematic for every row, because `signoff/romslice.toml` is a configuration of kind models. The tags here follow the bench that each row runs. Corner names give process, vdda and temperature, and for the crossings kept as corners also the corner of the passives and vtrip (`ss_1v50_0c_low_1v95` is ss, 1.5 V and 0 C with res and cap low and vtrip 1.95 V).

### Rows of the specification

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| wrong decisions in 100 clocks at 400 MHz against alternating +10 and -10 mV | at most 0 decisions | 0 decisions | tt_1v80_27c | extracted | met |
| wrong decisions in 100 clocks at 400 MHz against alternating +10 and -10 mV | at most 0 decisions | 0 decisions | every corner | extracted | met |
| clock 50% to flag at 90% of its swing, 10 mV overdrive, worst cycle of 100 | at most 1.2 ns | 0.8372 ns | ss_1v50_0c_low_1v95 | extracted | met |
| untrimmed offset at the preamplifier input, by bisection, 40 seeds at 1.5 V | at most 6 mV | 3.323 mV | tt_1v80_27c vdd=1.5, sigma of 40 samples | schematic | met |
| seeds with a wrong or late decision at +20 and -20 mV, 400 MHz; at most 1 of 40 | at most 0.025 share of seeds | 0 share of seeds | ss_1v50_0c, mean of 40 samples | extracted | met |
| phase margin of the common-mode feedback loop | at least 55 deg | 70.55 deg | ss_1v50_0c_low_1v95 | schematic | met |
| largest distance of the preamplifier output common mode from its target | at most 30 mV | 28.41 mV | ss_1v50_100c | extracted | met |
| input-referred noise, an estimate from .noise integrated to 5 GHz | at most 1 mV rms | 0.3117 mV rms | ff_1v95_0c temp=100 | schematic | met |
| total current from both rails at 400 MHz | at most 0.9 mA | 0.5741 mA | tt_1v80_27c | extracted | met |
| supply ramp to the preamplifier output common mode held within 30 mV of its target | at most 200 ns | 50.47 ns | ss_1v50_100c | extracted | met |
| behavioural model against the transistors, worst of 2, 10 and 50 mV overdrive | at most 15 % | 3.022 % | ss_1v50_0c | model | met |
| wrong decisions 1 mV either side of the calibration point, after the trim search has run on the transistor channel | at most 0 decisions | 0 decisions | every corner | extracted | met |
| self-checking bench of the trim search around the behavioural model, in Icarus | at most 0 failures | 0 failures | tt_1v80_27c | model | met |
| outputs of the trim search still unknown after reset, in Icarus | at most 0 outputs | 0 outputs | tt_1v80_27c | model | met |
| worst setup slack of the routed trim search at the slow and fast corners with a 5% derate | at least 0 ns | 0.1206 ns | tt_1v80_27c | routed | met |
| worst hold slack of the routed trim search at the slow and fast corners with a 5% derate | at least 0 ns | 0.113 ns | tt_1v80_27c | routed | met |
| routing and design-rule violations of the routed trim search | at most 0 violations | 0 violations | tt_1v80_27c | routed | met |
| first decision after 20 clocks with the rail at 0.7 vtrip, 10 mV above the threshold | at most 0 decisions | 0 decisions | every corner | extracted | met |
| delay of that first decision | at most 1.2 ns | 0.7663 ns | ss_1v50_0c_low_1v95 | extracted | met |
| first decision after 20 clocks at a 1.95 V rail with vtrip 1.6 V, 10 mV below the threshold | at most 0 decisions | 0 decisions | every corner | extracted | met |
| delay of that first decision | at most 1.2 ns | 0.9145 ns | ss_1v50_0c_low_1v95 | extracted | met |
| output common-mode shift over a vcmref shift of about 20 mV | at least 0.9, at most 1.1 V/V | 1.032 V/V | ff_1v95_0c_high_1v95 | schematic | met |
| lag of the tap behind 0.55 vrail at the half-way point of a 100 mV fall in 1 ns | at least -100, at most 100 ps | -4.675 ps | tt_1v50_100c_high_1v95 | schematic | met |
| largest step of the switching point between adjacent trim codes, at the preamplifier input | at most 0.7 mV | 0.5738 mV | ss_1v50_100c | schematic | met |
| smaller of the reaches from code 64 to codes 0 and 127, at the preamplifier input | at least 25 mV | 26.79 mV | ss_1v50_0c_low_1v95 | schematic | met |
| largest differential nonlinearity of the trim DAC; under 1 LSB it is monotonic | at most 0.5 LSB | 0.07383 LSB | ss_1v50_0c_low_1v95 | schematic | met |
| current of the trim DAC from vdda, sinks and bias together, largest over the codes | at most 60 uA | 55.84 uA | ff_1v95_0c | schematic | met |
| capacitance the trim DAC adds to each preamplifier output at 100 MHz, codes 0, 64 and 127, route included | at most 4 fF | 3.78 fF | ss_1v50_100c | schematic | met |
| least \|V_DS\| - \|V_DSAT\| of the preamplifier and CMFB devices, clock low, at +10 and -10 mV | at least 50 mV | 57.46 mV | ss_1v50_0c | schematic | met |
| model: tap crossing vref to flag high for good, rail falling 1 mV/ns, worst of 20 clock phases; two clock periods | at most 5 ns | 3.539 ns | ss_1v50_100c | model | met |
| wrong decisions 1 mV either side of the calibration point after the search, every one of 40 seeds at 1.5 V | at most 0 decisions | 0 decisions | every one of 40 samples | extracted | met |
| wrong decisions at +10 and -10 mV while vdda steps 50 mV in 1 ns toward mid-range and back, steps 0.1, 1.1 and 2.1 ns after an edge | at most 0 decisions | 0 decisions | every corner | extracted | met |
| clock 50% to flag at 90% of its swing through the supply steps, worst cycle | at most 1.2 ns | 0.9265 ns | ss_1v50_0c_low_1v95 | extracted | met |
| common mode 50 ps before the edge from its target, every one of 20 mismatch samples | at most 30 mV | 22.65 mV | tt_1v80_27c sample 16 | extracted | met |
| current from vdda with en low, the clock running and ibias stopped, mean of the last 100 ns of 200 ns | at most 1 uA | 0.4757 uA | tt_1v80_27c | extracted | met |
| current from vdda with en low, the clock running and ibias stopped, mean of the last 100 ns of 200 ns | at most 10 uA | 2.999 uA | ff_1v50_100c vdd=1.95 | extracted | met |
| stretches with flag above or flag_n below half of vdda from 2 ns after en falls until en rises, flag rises between en rising and the next clock edge, and sets against the input before the wake-up point | at most 0 errors | 0 errors | every corner | extracted | met |
| en rising to the first of 40 decisions in a row at -10 and +10 mV that are right and settled within 1.2 ns | at most 100 ns | 48.49 ns | ss_1v50_0c_low_1v95 | extracted | met |
| wrong decisions from the wake-up point to the end of the run | at most 0 decisions | 0 decisions | every corner | extracted | met |

### Stretch rows and design targets

These rows are printed by the run and gate nothing.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| `delay_stretch` | at most 0.9 ns | 0.7476 ns | ss_1v50_100c | extracted | met |
| `offset_sigma_stretch` | at most 3 mV | 3.323 mV | tt_1v80_27c vdd=1.5, sigma of 40 samples | schematic | missed |
| tap step over 0.55 times the rail step, 0.2 ns after a 1 ns edge | at least 0.99, at most 1.01 of 0.55 | 1.006 of 0.55 | ff_1v50_100c_high_1v95 | schematic | met |
| common mode 50 ps before the edge from its target through the supply steps | at most 30 mV | 39.89 mV | ss_1v50_100c | extracted | missed |
| design target of the wake-up time | at most 50 ns | 48.49 ns | ss_1v50_0c_low_1v95 | extracted | met |

### Drawn core

The core's own row is from the sign-off run in `build/signoff/core`, whose report.json was written on 2026-12-25 20:42 UTC, read with the checkout at commit 05f4534 with no uncommitted change. All 7 source inputs of the run match that checkout.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| clock edge to droop_n or clear_n at 10 mV differential input, on the extracted core | at most 1 ns | 0.2208 ns | ss_1v50_0c_low_1v95 | extracted | met |

| check | status | result |
|---|---|---|
| drc core | pass | no violation |
| lvs core | pass | 138 devices and 12 ports match |
| pex core | pass | 443.9 fF and 0 resistors of wiring in build/signoff/core/netlists/core.spice |

![Drawn core](core_layout.png)

The picture is drawn from `build/gds/core.gds` by `klayout -zz -r layout/plot.py`, with cuts and implants hidden.

## Delay against overdrive

![Delay against overdrive](datasheet_delay.png)

The model's delay curve is fitted at 4, 20 and 100 mV (open squares) and checked against the channel with the extracted core at 2, 10 and 50 mV (filled circles), which the fit never sees. The line is tagged model and the points extracted. They are read from `build/signoff/romslice/spec/model`.

The model bench takes the parameters at its own corner from runs of the channel with the extracted core: the switching point at code 64 and the step per code with the clock low, the input-referred noise from .noise (an estimate), and the delay fit. The ramp latency is the model's, from the tap crossing vref to flag high for good, over 20 ramps of 1 mV/ns on the rail that start at different phases of the clock (`build/signoff/romslice/spec/model`).

| corner | offset | step | noise | delay at 10 mV | tau | model error | ramp latency, worst and mean |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | -0.001 mV | 0.475 mV | 0.222 mV | 0.544 ns | 56.6 ps | 1.83 % | 3.35 and 1.97 ns |
| ss_1v50_100c | 0.024 mV | 0.548 mV | 0.245 mV | 0.744 ns | 51.9 ps | 2.65 % | 3.54 and 2.16 ns |
| ss_1v50_0c | 0.027 mV | 0.442 mV | 0.192 mV | 0.794 ns | 63.8 ps | 3.02 % | 3.41 and 2.13 ns |

## Channel waveform

![Channel waveform](datasheet_channel.png)

The channel bench at ss_1v50_0c on the extracted core, from its last clock at +50 mV into the alternating +10 and -10 mV part (`build/signoff/romslice/spec/channel/ss_1v50_0c/wave.raw`). The rail steps 0.1 ns after each rising edge of clk and the next edge decides on it, so `flag` goes high one cycle after the rail falls below the threshold.

## Common-mode feedback loop

![CMFB loop](datasheet_cmfb_loop.png)

The loop bench breaks the fast loop at vcmc and the slow loop at vbp in turn, each with the other closed. With the integrator closed, the return ratio at vcmc is band-pass, and the margin is read where the gain falls through unity. The plot shows both breaks with clk high at the slow, cold corner and a fast corner. The margins in both latch states are these (`build/signoff/romslice/spec/cmfb_loop`):

| corner | break | clk low | clk high |
|---|---|---|---|
| ss_1v50_0c | vcmc | 77.9 deg | 78.2 deg |
| ss_1v50_0c | vbp | 74.4 deg | 74.1 deg |
| ff_1v95_0c | vcmc | 79.9 deg | 80.3 deg |
| ff_1v95_0c | vbp | 82.2 deg | 82.0 deg |

## Calibration

The trim search sets the DAC's code so that the switching point lands on the input that the channel sees during calibration. It runs as follows:

1. The rail is held at the threshold that the channel will watch, with vref at 0.55 vtrip, and clk runs at 400 MHz. The calibrate bench holds the tap 3 mV below the reference instead (vtap - vref = -3 mV), so that the end point is known.
2. rst_n is pulsed low. The search clears its state, sets the code to 64 and done low.
3. A rising edge on cal starts the search. It loads 1000000 and, from t6 down, sets each bit with every lower bit cleared, waits 4 clocks for the DAC and the preamplifier to settle, and counts `flag` over the next 8 clocks. The bit stays set when `flag` was low in at least 4 of them, because the switching point is then still at or below the input.
4. After 84 clocks (210 ns) done rises. The code holds, and the search gates its own clock until cal changes again. A system can then read and store trim[6:0].

A cal edge during a search restarts it, and rst_n stops it. `flag` passes two flip-flops before the vote counter, because near the switching point the latches can resolve late or leave a runt on `flag`. The 4-clock wait covers the two clocks that the flip-flops add.

The search draws 0.85 mA from vccd while it runs and 90.6 uA once done, beside the channel's 0.574 mA from vdda and the rail at tt_1v80_27c. These are the flow's power report of the routed logic at tt, 1.8 V, 25 C and 400 MHz, with a toggle rate of 0.1 while searching. Once done only the clock gate's own clock pin switches, and the report still counts the stopped gated net, so the figure once done reads high (`build/signoff/romslice/spec/trim_flow/tt_1v80_27c/command.log`).

On the transistor channel, the calibrate bench gives 0 decisions at 1 mV either side of the calibration point (worst at every corner).

### Trim DAC

Each code step up moves the switching point of vtap - vref up by one step. The trimdac bench finds the switching point at every code, with the preamplifier and the core's wire loads, and prints the largest step between adjacent codes, the smaller of the two reaches from code 64 and the largest DNL.

| corner | largest step | reach either way | DNL |
|---|---|---|---|
| tt_1v80_27c | 0.495 mV | 30.0 mV | 0.041 LSB |
| ss_1v50_100c | 0.574 mV | 34.7 mV | 0.070 LSB |
| ss_1v50_0c | 0.464 mV | 28.0 mV | 0.064 LSB |
| ff_1v95_0c | 0.475 mV | 28.6 mV | 0.048 LSB |
| ff_1v50_100c | 0.568 mV | 34.3 mV | 0.045 LSB |
| tt_1v80_27c_high_1v95 | 0.494 mV | 29.7 mV | 0.050 LSB |
| tt_1v50_100c_high_1v95 | 0.563 mV | 33.9 mV | 0.051 LSB |
| ff_1v50_0c_high_1v95 | 0.457 mV | 27.7 mV | 0.042 LSB |
| ff_1v50_100c_high_1v95 | 0.568 mV | 34.3 mV | 0.043 LSB |
| ff_1v95_0c_high_1v95 | 0.474 mV | 28.6 mV | 0.047 LSB |
| ss_1v50_0c_high_1v75 | 0.448 mV | 27.3 mV | 0.061 LSB |
| ss_1v50_0c_low_1v95 | 0.447 mV | 26.8 mV | 0.074 LSB |

![Trim DAC](datasheet_trimdac.png)

### Offset before and after the trim

![Offset before and after the trim](datasheet_offset.png)

On the left are the untrimmed switching points of the 40 seeds of the offset bench at tt_1v80_27c and 1.5 V, on the channel with the core's schematic (`build/signoff/romslice/spec/offset`). Their sigma is 3.32 mV and they span -7.23 to 7.30 mV. On the right is what the search leaves of each, tagged model because it is the search rule applied to those offsets and not a transistor run. The search ends at the largest code whose switching point, offset + (code - 64) step, is at or below the calibration input of -3 mV, clamped to 0 to 127, and the residual is that switching point less the input. The step is the trimdac bench's step_mv at tt_1v80_27c in the same run (0.495 mV). The codes come out at 43 to 72 and the residuals at -0.477 to -0.008 mV.

This file and its plots are generated by `make datasheet` (`tools/datasheet.py`) from the runs named above, so changes belong in the generator.
