# romslice

romslice is one threshold channel of an on-die supply-droop detector in SKY130. It watches a core rail of 1.6 to 1.95 V through a resistor divider, compares the tap with a reference on every rising edge of a 400 MHz clock, and raises `flag` for each cycle in which the rail sat below its threshold. Everything is hand-written SPICE on the kit's `nfet_01v8`, `pfet_01v8` and `res_high_po`, sized from the gm/ID tables in `tables/`.

```
 vrail ──[9 x 2k]──┬──[11 x 2k]── vssa
                   │ vtap
                   ▼
 vref ──────► preamp (NMOS pair, split PMOS loads, 18 kOhm differential load)
                   │ outp, outm            ▲ vcmc (fast)    ▲ vbp (slow)
                   ├──────────────────► cmfb: sense pair, tracking diodes (vcmref),
                   │                         reference pair, midpoint integrator
                   ▼
 clk ───────► StrongARM ── droop_n, clear_n ──► NAND SR latch ──► flag, flag_n
 ibias ─────► bias (diode, filtered vbn) ──► tail, sinks, tracking current
```

The preamplifier's positive input is `vref` and its negative input is `vtap`, so a droop drives `outp` above `outm`. The StrongARM node above the device driven by `outp` falls on a droop and is named `droop_n`. It sets the SR latch, and `clear_n` resets it.

## Common-mode feedback

The output common mode is held on `vcmref`, the gate voltage of two diode-connected NMOS devices that carry the tracking current I_T (20 uA) and sit in the input pair's row. vcmref follows the NMOS threshold, so the StrongARM's input overdrive stays near 0.2 V at every corner.

The loop has two paths into the split PMOS loads:
- The fast path is the plan's pseudo-differential sense pair on `outp` and `outm`. Its current I_S is mirrored into `vcmc`, where a reference pair gated by `vcmref` sinks I_R and a vbn mirror sinks I_L0. The load-bias diode at `vcmc` carries I_L0 + I_R - I_S and drives the controlled 20 uA part of each load.
- The slow path senses the midpoint of the differential load resistor, which is the linear average of the outputs, against one reference device on `vcmref`, and integrates the difference on a 0.3 pF capacitor at `vbp`. `vbp` drives the fixed 80 uA part of each load.

At DC the integrator forces the true common mode onto `vcmref`, so the output conductance of the short PMOS devices and the square-law error of the sense pair drop out of the static error. The fast path handles the kickback of every clock edge. Sensing the midpoint also keeps the integrator right after a deep droop, when one output is cut off and the square-law pair reads the common mode far too high.

## Ports

| port | kind | range | function |
|---|---|---|---|
| vdda | supply | 1.5 to 1.95 V | analog supply of every block |
| vssa | ground | 0 V | substrate and ground |
| vrail | analog input | 1.6 to 1.95 V | watched rail, top of the 40 kOhm divider |
| vref | analog input | 0.88 to 1.07 V | threshold times 0.55, from a source of about 10 kOhm |
| ibias | bias input | 20 uA | current into the pin, sunk by the bias diode |
| clk | digital input | 400 MHz, 50% duty | the latch evaluates while clk is high |
| flag | digital output | vssa to vdda | 1 when vtap was below vref at the last rising edge |
| flag_n | digital output | vssa to vdda | complement of flag |

## Results

Every figure below is from the schematic with estimated wire loads, from `signoff run signoff/romslice.toml` at the five locked corners (tt 1.8 V 27 C, ss 1.5 V 0 and 100 C, ff 1.95 V 0 C, ff 1.5 V 100 C). No layout is drawn yet, so none is extracted, and the delay row, which the specification states on the extracted core, is met on the schematic only.

| row | limit | worst (schematic) | where |
|---|---|---|---|
| wrong decisions, 100 clocks at +-10 mV | 0 | 0 | every corner |
| delay at 10 mV | 1.2 ns | 0.575 ns | ss_1v50_0c |
| offset sigma, 40 seeds at 1.5 V | 6 mV | 5.72 mV | tt_1v80_27c |
| yield at +-20 mV, 40 seeds | 1 of 40 | 0 of 40 | ss_1v50_0c |
| CMFB phase margin | 55 deg | 98.3 deg | ff_1v95_0c |
| output common mode from target | 30 mV | 18.9 mV | ss_1v50_0c |
| input-referred noise (estimate) | 1 mV rms | 0.57 mV rms | ff_1v95_0c at 100 C |
| current from both rails | 0.9 mA | 0.425 mA | tt_1v80_27c |
| start-up settling | 200 ns | 13.0 ns | ff_1v95_0c |
| recovery from 0.7 vtrip, first decision | right within 1.2 ns | right, 0.705 ns | ss_1v50_100c |
| recovery from a 1.95 V rail at vtrip 1.6 V | right within 1.2 ns | right, 0.774 ns | ss_1v50_0c |
| output common mode over vcmref shift | 0.9 to 1.1 | 1.06 | ss_1v50_100c |
| model against transistors | 15% | not built | |

Stretch rows, printed and gating nothing: the delay at ss_1v50_100c is 0.532 ns against 0.9 ns, and the offset sigma of 5.72 mV misses the 3 mV stretch. The design targets of the review runs are printed the same way. The preamplifier gain is 4.7 to 6.3 against a target of 6 to 8, its input capacitance 26.5 to 32.3 fF against 30 fF, its bandwidth at least 796 MHz, the divider's own tap error sigma 1.36 mV, and the StrongARM time constant at most 143 ps at ss, 1.5 V, 0 C.

What is not built yet (the layout, extraction, the behavioural model, the datasheet, the planted faults and the offset trim) is listed in `signoff/pending`, which CI prints.

## Tools

The project needs:
- `signoff`, the sign-off command installed on the machine. It runs the benches at every corner and over mismatch and holds each figure to the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; while rows or parts stand in `signoff/pending` it ends SIGNOFF OPEN.
- ngspice 45 with its shared library (the offset bench drives one ngspice a seed through it).
- The SKY130 PDK under `PDK_ROOT` (sky130A, `libs.tech/combined`).
- Python 3 with numpy, scipy, pytest and matplotlib, installed into `.venv` by `make setup`.
- GNU make.

## Running

On a fresh machine, from the repository root:

```
make setup
make check
```

`make setup` makes the Python environment. `make check` is the test command: pytest on the product code, then `signoff run` on each configuration in `signoff/`. The main job is `make sim CORNER=ss VDD=1.5 TEMP=100`, the whole channel for 100 alternating clocks at one corner, and `make mc SEEDS=40` finds each seed's offset by bisection. `make tables` writes the gm/ID tables again. `make gds`, `drc`, `lvs`, `pex` and `datasheet` are not built yet and exit with an error.

Measured on this machine (8 cores): a 100-clock channel run (`make sim CORNER=ss VDD=1.5 TEMP=100`) takes 12 s, and the whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, setup included) took 1 min 54 s and 2 min 22 s in two runs, of which `signoff run` is about 1 min 40 s to 2 min. `make mc SEEDS=40` takes about a minute.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, `core.spice` and `romslice.spice` above them |
| benches/ | the ngspice decks of every bench |
| romslice/ | product code: raw-file, delay, common-mode and table readers, the bisection and its ngspice driver, the bench figures, the deck builder |
| tools/ | the table generator and the setup script |
| tables/ | gm/ID, fT and gm/gds tables (generated by `tools/tables.py`) |
| signoff/ | the sign-off configuration, the copied lock and the pending list |
| tests/ | pytest cases, with their inputs in `tests/cases/` |
| doc/ | the design review table and the design notes |
