"""Writes doc/datasheet.md and its plots from the last sign-off run (make datasheet)."""

import argparse
import datetime
import hashlib
import io
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402
from PIL import Image  # noqa: E402

from romslice.datasheet import (  # noqa: E402
    DatasheetError,
    per_corner,
    read_delay_curve,
    read_printed,
    read_values,
    residual,
    results,
    sample_offsets,
    trim_search,
)
from romslice.loop import LoopError, downward_crossings, read_loop  # noqa: E402
from romslice.rawfile import RawFileError, read_raw  # noqa: E402

CONFIG = "signoff/romslice.toml"
CORE_CONFIG = "signoff/core.toml"
RUN = "build/signoff/romslice"
CORE_RUN = "build/signoff/core"
OUTPUTS = ["doc/datasheet.md", "doc/datasheet_delay.png", "doc/datasheet_channel.png",
           "doc/datasheet_cmfb_loop.png", "doc/datasheet_offset.png", "doc/datasheet_trimdac.png"]

# the model row's corners
DELAY_CORNERS = ("tt_1v80_27c", "ss_1v50_100c", "ss_1v50_0c")
WAVE_CORNER = "ss_1v50_0c"
# from the last +50 mV clock into the alternating +-10 mV part, which starts at 48.175 ns
WAVE_WINDOW_NS = (45.0, 58.5)
LOOP_CORNERS = ("ss_1v50_0c", "ff_1v95_0c")
MODEL_CORNERS = DELAY_CORNERS
MODEL_FIGURES = ("offset_mv", "step_mv", "noise_mv", "delay10_ns", "tau_ps", "delay_error_pct",
                 "ramp_latency_ns", "ramp_latency_mean_ns")
LOOP_STATE = "eval"
OFFSET_CORNER = "tt_1v80_27c"
CALIBRATION_INPUT_MV = -3.0

FIGURE_SIZE = (5.0, 3.2)
DPI = 100
COLORS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b"]

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                     "axes.grid": True, "grid.alpha": 0.3})


# run identity

def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    return done.stdout


def checkout():
    commit = git("rev-parse", "--short", "HEAD").strip()
    # The datasheet's own outputs are left out, or a second run would always read dirty.
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:].strip() not in OUTPUTS]
    return commit, bool(changed)


def run_identity(folder):
    report = ROOT / folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no report.json in {folder}; run make signoff first")
    try:
        inputs = json.loads(report.read_text()).get("inputs", {})
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: {error}") from None
    written = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)

    # The GDS is rebuilt with a new time stamp on every make gds, so only sources are compared.
    differ = []
    sources = {path: digest for path, digest in inputs.items() if not path.startswith("build/")}
    for path, digest in sources.items():
        try:
            actual = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()
        except OSError:
            actual = None
        if actual != digest:
            differ.append(path)
    return {"folder": folder, "written": written.strftime("%Y-%m-%d %H:%M UTC"),
            "sources": len(sources), "differ": differ}


def describe_run(run, commit, dirty):
    tree = "with uncommitted changes" if dirty else "with no uncommitted change"
    text = (f"the sign-off run in `{run['folder']}`, whose report.json was written on "
            f"{run['written']}, read with the checkout at commit {commit} {tree}")
    if run["differ"]:
        listed = ", ".join(f"`{path}`" for path in run["differ"])
        verb = "differs" if len(run["differ"]) == 1 else "differ"
        text += (f". {len(run['differ'])} of the run's {run['sources']} source inputs {verb} "
                 f"from that checkout ({listed})")
    else:
        text += f". All {run['sources']} source inputs of the run match that checkout"
    return text


# figures

def number(value):
    return f"{value:.4g}"


def cell(text):
    return text.replace("|", "\\|")


def result_line(result):
    text = f"`{result.name}`" if result.text == result.name else cell(result.text)
    limit = f"{result.limit.text} {result.unit}"
    if result.worst is None:
        return f"| {text} | {limit} | not measured | | {result.tag} | {result.status} |"
    return (f"| {text} | {limit} | {number(result.worst.value)} {result.unit} | "
            f"{cell(result.worst.where)} | {result.tag} | {result.status} |")


def result_table(rows):
    lines = ["| row | limit | worst | where | netlist | status |", "|---|---|---|---|---|---|"]
    return "\n".join(lines + [result_line(row) for row in rows])


def delay_curves(folder):
    folder = Path(folder)
    files = [folder / corner / "delay_curve.csv" for corner in DELAY_CORNERS]
    files = [path for path in files if path.is_file()]
    if not files:
        shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        raise DatasheetError(f"no delay_curve.csv under {shown}/CORNER/ for any of "
                             f"{', '.join(DELAY_CORNERS)}; the model bench writes it")
    return {path.parent.name: read_delay_curve(path) for path in files}


def channel_wave(run):
    path = ROOT / run / "spec" / "channel" / WAVE_CORNER / "wave.raw"
    if not path.is_file():
        raise DatasheetError(f"no channel waveform at {path}")
    try:
        raw = read_raw(path)
        wave = {name: raw[name] for name in
                ("time", "clk", "vrail", "vrefs", "flag", "flag_n", "xdut.outp", "xdut.outm")}
    except RawFileError as error:
        raise DatasheetError(f"{path}: {error}") from None
    keep = (wave["time"] >= WAVE_WINDOW_NS[0] * 1e-9) & (wave["time"] <= WAVE_WINDOW_NS[1] * 1e-9)
    if np.count_nonzero(keep) < 100:
        raise DatasheetError(f"{path}: the waveform does not cover {WAVE_WINDOW_NS} ns")
    return {name: values[keep] for name, values in wave.items()}


def loops(run):
    found = {}
    for corner in LOOP_CORNERS:
        for where in ("vcmc", "vbp"):
            for state in ("reset", "eval"):
                path = ROOT / run / "spec" / "cmfb_loop" / corner / f"loop_{where}_{state}.txt"
                try:
                    frequency, gain, phase = read_loop(path)
                    crossings = downward_crossings(frequency, gain, phase)
                except LoopError as error:
                    raise DatasheetError(str(error)) from None
                if not crossings:
                    raise DatasheetError(f"{path}: the gain never falls through 1")
                lowest = min(crossings, key=lambda crossing: crossing[1])
                found[corner, where, state] = (frequency, gain, phase, lowest)
    return found


# plots

def save(figure, path):
    # A 64-colour palette keeps each picture well under 60 kB with no visible loss.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_delay(curves, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for color, (corner, curve) in zip(COLORS, curves.items()):
        overdrive = np.array(curve["overdrive_mv"])
        order = np.argsort(overdrive)
        fit = np.array([role == "fit" for role in curve["role"]])
        channel = np.array(curve["channel_ns"])
        axes.plot(overdrive[order], np.array(curve["model_ns"])[order], "-", color=color, label=corner)
        axes.plot(overdrive[~fit], channel[~fit], "o", color=color)
        axes.plot(overdrive[fit], channel[fit], "s", color=color, markerfacecolor="none")
    axes.plot([], [], "-", color="black", label="model")
    axes.plot([], [], "o", color="black", label="extracted channel, check")
    axes.plot([], [], "s", color="black", markerfacecolor="none", label="extracted channel, fit")
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100, 200])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.set_xlim(0.8 * min(min(curve["overdrive_mv"]) for curve in curves.values()),
                  1.25 * max(max(curve["overdrive_mv"]) for curve in curves.values()))
    axes.set_xlabel("overdrive at the preamplifier input (mV)")
    axes.set_ylabel("clock 50% to flag 90% (ns)")
    axes.set_title("Delay against overdrive: model (lines) and extracted channel (markers)")
    axes.legend()
    save(figure, path)


def plot_channel(wave, path):
    figure, (rail, logic, outputs) = plt.subplots(3, 1, sharex=True, figsize=(5.0, 4.4))
    time = wave["time"] * 1e9
    rail.plot(time, wave["vrail"], color=COLORS[0], label="vrail")
    rail.plot(time, wave["vrefs"] / 0.55, "--", color="gray", label="threshold (vref / 0.55)")
    rail.set_ylabel("V")
    rail.legend(loc="upper right")
    logic.plot(time, wave["clk"], color="gray", label="clk")
    logic.plot(time, wave["flag"], color=COLORS[1], label="flag")
    logic.plot(time, wave["flag_n"], color=COLORS[2], label="flag_n")
    logic.set_ylabel("V")
    logic.set_ylim(-0.15, 1.5 * np.max(wave["clk"]))
    logic.legend(loc="upper center", ncol=3)
    outputs.plot(time, wave["xdut.outp"], color=COLORS[3], label="outp")
    outputs.plot(time, wave["xdut.outm"], color=COLORS[4], label="outm")
    low, high = min(np.min(wave["xdut.outp"]), np.min(wave["xdut.outm"])), max(
        np.max(wave["xdut.outp"]), np.max(wave["xdut.outm"]))
    outputs.set_ylim(low - 0.05, high + 0.4 * (high - low))
    outputs.set_ylabel("V")
    outputs.set_xlabel("time (ns)")
    outputs.legend(loc="upper center", ncol=2)
    rail.set_title(f"Channel at {WAVE_CORNER}, +10 and -10 mV at the tap (extracted)")
    save(figure, path)


def plot_loops(found, path):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.0))
    for color, corner in zip(COLORS, LOOP_CORNERS):
        for style, where in (("-", "vcmc"), ("--", "vbp")):
            frequency, gain, phase, (unity, margin) = found[corner, where, LOOP_STATE]
            label = f"{where}, {corner}: {margin:.1f} deg at {unity / 1e6:.0f} MHz"
            gain_axes.semilogx(frequency, 20 * np.log10(gain), style, color=color, label=label)
            phase_axes.semilogx(frequency, phase, style, color=color)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    gain_axes.set_ylabel("return ratio (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(loc="lower left")
    gain_axes.set_title("CMFB loop broken at vcmc and vbp, clk high (schematic, extracted wire loads)")
    save(figure, path)


def plot_offsets(before, after, step, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    limit = np.ceil(np.max(np.abs(before)))
    left.hist(before, bins=np.arange(-limit, limit + 1, 1.0), color=COLORS[0], edgecolor="white")
    left.set_xlabel("switching point, vtap - vref (mV)")
    left.set_ylabel("seeds")
    left.set_title(f"untrimmed, {len(before)} seeds (schematic)")
    # A seed beyond the DAC's reach leaves more than a step, and its bar must show.
    low, high = min(-step, np.min(after)), max(0.0, np.max(after))
    bins = np.arange(low, high + step / 16, step / 8)
    right.hist(after, bins=bins, color=COLORS[2], edgecolor="white")
    right.set_xlabel("residual after the search (mV)")
    right.set_title(f"trimmed, step {step:.3g} mV (model)")
    figure.suptitle(f"Offset at {OFFSET_CORNER}, 1.5 V", fontsize=8)
    save(figure, path)


def plot_trimdac(steps, reaches, step_limit, reach_limit, path):
    corners = list(steps)
    figure, (left, right) = plt.subplots(1, 2, sharey=True, figsize=(5.0, 3.4))
    position = np.arange(len(corners))
    left.plot([steps[corner] for corner in corners], position, "o", color=COLORS[0])
    left.axvline(step_limit, color=COLORS[1], linestyle="--")
    left.set_xlabel("largest step (mV)")
    left.set_title(f"limit {step_limit:g} mV (dashed)")
    right.plot([reaches[corner] for corner in corners], position, "o", color=COLORS[2])
    right.axvline(reach_limit, color=COLORS[1], linestyle="--")
    right.set_xlabel("reach either way (mV)")
    right.set_title(f"limit {reach_limit:g} mV (dashed)")
    left.margins(x=0.15)
    right.margins(x=0.15)
    left.set_yticks(position, corners)
    left.invert_yaxis()
    figure.suptitle("Trim DAC at the preamplifier input, per corner (schematic)", fontsize=8)
    save(figure, path)


# document

PORTS = """\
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
| trim[6:0] | digital outputs | vssa to vccd | the code in use (64 is no shift), readable so that a system can store it |"""

OPERATING = """\
| quantity | range |
|---|---|
| analog supply vdda | 1.5 to 1.95 V |
| digital supply vccd | 1.6 to 1.95 V |
| watched rail vrail | 1.6 to 1.95 V |
| temperature | 0 to 100 C |
| clock | 400 MHz, 50% duty |
| bias current ibias | 20 uA |"""


def document(parts):
    rows, core_rows = parts["rows"], parts["core_rows"]
    binding = [row for row in rows if not row.stretch]
    stretch = [row for row in rows if row.stretch]
    steps, reaches, dnl = parts["steps"], parts["reaches"], parts["dnl"]
    step_low, step_high = min(steps.values()), max(steps.values())
    before, after = parts["before"], parts["after"]
    calibration = next(row for row in rows if row.name == "calibration")
    run_text, core_text = parts["run_text"], parts["core_text"]
    curve_source = parts["curve_source"]

    lines = [
        "# romslice datasheet",
        "",
        "romslice is one threshold channel of an on-die supply-droop detector in SKY130. It watches "
        "a core rail of 1.6 to 1.95 V through a 40 kOhm res_high_po divider of ratio 0.55, compares "
        "the tap with a reference on every rising edge of a 400 MHz clock, and raises `flag` for each "
        "cycle in which the rail sat below its threshold (vref / 0.55).",
        "",
        "A MIM capacitor across each section of the divider makes it a compensated attenuator, so the "
        "tap follows fast rail edges. A fully differential preamplifier with an NMOS input pair drives "
        "a StrongARM latch, and a NAND SR latch holds each decision as `flag` and `flag_n` for the rest "
        "of the cycle, each pin driven by its own inverter. Continuous-time common-mode feedback holds the preamplifier's outputs on "
        "`vcmref`, the gate voltage of diode-connected NMOS devices that track the input pair's "
        "threshold. Its fast path is a pseudo-differential sense pair, and its slow path integrates "
        "the midpoint of the load resistor, so the static error drops out.",
        "",
        "A 7-bit current-steering trim DAC at the preamplifier outputs moves the switching point by "
        f"{step_low:.2f} to {step_high:.2f} mV a code over the corners, with code 64 as no shift. "
        "A small search logic on vccd sets the code during calibration. The preamplifier, CMFB and "
        "StrongARM form the drawn core, which is extracted. The divider, reference capacitor, bias, "
        "trim DAC and SR latch are schematics.",
        "",
        "`en` low powers the channel down: the bias line and the preamplifier's midpoint go to vssa, "
        "the load gates to vdda, the SR latch is cleared and the divider stays connected. At wake-up "
        "a timed boost and a bypass of the bias filter bring vbn back, and a sink switched by the "
        "preamplifier's midpoint pulls vbp down, within the 100 ns wake-up row.",
        "",
        "## Ports",
        "",
        PORTS,
        "",
        "The trim search reads `flag` and drives `trim[6:0]` into the DAC's bits, which the channel's "
        "netlist (`spice/romslice.spice`) takes as t0 to t6, t6 the most significant.",
        "",
        "## Operating range",
        "",
        OPERATING,
        "",
        "## Results",
        "",
        f"The channel's rows are from {run_text}. Each row is reduced to its worst value over "
        "the corners of the run, which is the value with the least margin to its limit, and shown with "
        "the corner where it occurs. The limits and the status (met, missed or not measured) are the "
        "run's own, and a row that the configuration has gained since the run reads not in this run.",
        "",
        "The netlist column gives what each figure was measured on:",
        "- extracted: the whole channel with the core extracted from its layout (C only), and the "
        "divider, reference capacitor, bias, trim DAC and SR latch as schematics with junction areas "
        "and estimated wire loads.",
        "- schematic: schematic blocks, and where a bench is built on the core's sub-blocks, the wire "
        "loads of the core's extraction.",
        "- model: the behavioural model in Icarus, or a rule of the model applied to schematic figures.",
        "- routed: the trim search's netlist after the stock OpenROAD flow.",
        "",
        "Note that the run's own values.csv gives schematic for every row, because "
        "`signoff/romslice.toml` is a configuration of kind models. The tags here follow the bench "
        "that each row runs. Corner names give process, vdda and temperature, and for the crossings "
        "kept as corners also the corner of the passives and vtrip (`ss_1v50_0c_low_1v95` is ss, "
        "1.5 V and 0 C with res and cap low and vtrip 1.95 V).",
        "",
        "### Rows of the specification",
        "",
        result_table(binding),
        "",
        "### Stretch rows and design targets",
        "",
        "These rows are printed by the run and gate nothing.",
        "",
        result_table(stretch),
        "",
        "### Drawn core",
        "",
        f"The core's own row is from {core_text}.",
        "",
        result_table(core_rows),
        "",
        "| check | status | result |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {status} | {text} |" for name, status, text in parts["core_checks"]]
    lines += [
        "",
        "![Drawn core](core_layout.png)",
        "",
        "The picture is drawn from `build/gds/core.gds` by `klayout -zz -r layout/plot.py`, with cuts "
        "and implants hidden.",
        "",
        "## Delay against overdrive",
        "",
        "![Delay against overdrive](datasheet_delay.png)",
        "",
        "The model's delay curve is fitted at 4, 20 and 100 mV (open squares) and checked against the "
        "channel with the extracted core at 2, 10 and 50 mV (filled circles), which the fit never sees. "
        "The line is tagged model and the points extracted. "
        f"They are read from `{curve_source}`.",
        "",
        "The model bench takes the parameters at its own corner from runs of the channel with the "
        "extracted core: the switching point at code 64 and the step per code with the clock low, "
        "the input-referred noise from .noise (an estimate), and the delay fit. The ramp latency is "
        "the model's, from the tap crossing vref to flag high for good, over 20 ramps of 1 mV/ns on "
        "the rail that start at different phases of the clock "
        f"(`{parts['model_folder']}`).",
        "",
        "| corner | offset | step | noise | delay at 10 mV | tau | model error | ramp latency, worst and mean |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in parts["model"].items():
        lines.append(f"| {corner} | {figures['offset_mv']:.3f} mV | {figures['step_mv']:.3f} mV | "
                     f"{figures['noise_mv']:.3f} mV | {figures['delay10_ns']:.3f} ns | "
                     f"{figures['tau_ps']:.1f} ps | {figures['delay_error_pct']:.2f} % | "
                     f"{figures['ramp_latency_ns']:.2f} and {figures['ramp_latency_mean_ns']:.2f} ns |")
    lines += [
        "",
        "## Channel waveform",
        "",
        "![Channel waveform](datasheet_channel.png)",
        "",
        f"The channel bench at {WAVE_CORNER} on the extracted core, from its last clock at +50 mV into "
        "the alternating +10 and -10 mV part (`" + parts["wave_path"] + "`). The rail steps 0.1 ns after "
        "each rising edge of clk and the next edge decides on it, so `flag` goes high one cycle after "
        "the rail falls below the threshold.",
        "",
        "## Common-mode feedback loop",
        "",
        "![CMFB loop](datasheet_cmfb_loop.png)",
        "",
        "The loop bench breaks the fast loop at vcmc and the slow loop at vbp in turn, each with the "
        "other closed. With the integrator closed, the return ratio at vcmc is band-pass, and the "
        "margin is read where the gain falls through unity. The plot shows both breaks with clk high "
        "at the slow, cold corner and a fast corner. The margins in both latch states are these "
        f"(`{parts['loop_folder']}`):",
        "",
        "| corner | break | clk low | clk high |",
        "|---|---|---|---|",
    ]
    for (corner, where), margins in parts["loop_margins"].items():
        lines.append(f"| {corner} | {where} | {margins['reset']:.1f} deg | {margins['eval']:.1f} deg |")
    lines += [
        "",
        "## Calibration",
        "",
        "The trim search sets the DAC's code so that the switching point lands on the input that the "
        "channel sees during calibration. It runs as follows:",
        "",
        "1. The rail is held at the threshold that the channel will watch, with vref at 0.55 vtrip, "
        "and clk runs at 400 MHz. The calibrate bench holds the tap 3 mV below the reference instead "
        "(vtap - vref = -3 mV), so that the end point is known.",
        "2. rst_n is pulsed low. The search clears its state, sets the code to 64 and done low.",
        "3. A rising edge on cal starts the search. It loads 1000000 and, from t6 down, sets each bit "
        "with every lower bit cleared, waits 4 clocks for the DAC and the preamplifier to settle, and "
        "counts `flag` over the next 8 clocks. The bit stays set when `flag` was low in at least 4 of "
        "them, because the switching point is then still at or below the input.",
        "4. After 84 clocks (210 ns) done rises. The code holds, and the search gates its own clock "
        "until cal changes again. A system can then read and store trim[6:0].",
        "",
        "A cal edge during a search restarts it, and rst_n stops it. `flag` passes two flip-flops "
        "before the vote counter, because near the switching point the latches can resolve late or "
        "leave a runt on `flag`. The 4-clock wait covers the two clocks that the flip-flops add.",
        "",
        f"The search draws {parts['flow']['vccd_search_ma']:.2f} mA from vccd while it runs and "
        f"{parts['flow']['vccd_done_ua']:.1f} uA once done, beside the channel's "
        f"{parts['idd_ma']:.3f} mA from vdda and the rail at tt_1v80_27c. These are the flow's power "
        "report of the routed logic at tt, 1.8 V, 25 C and 400 MHz, with a toggle rate of 0.1 while "
        "searching. Once done only the clock gate's own clock pin switches, and the report still "
        "counts the stopped gated net, so the figure once done reads high "
        f"(`{parts['flow_log']}`).",
        "",
    ]
    if calibration.worst is None:
        lines += ["The calibrate row is not measured in this run, so the procedure has no transistor "
                  "figure here yet.", ""]
    else:
        lines += [f"On the transistor channel, the calibrate bench gives {number(calibration.worst.value)} "
                  f"{calibration.unit} at 1 mV either side of the calibration point "
                  f"(worst at {calibration.worst.where}).", ""]
    lines += [
        "### Trim DAC",
        "",
        "Each code step up moves the switching point of vtap - vref up by one step. The trimdac bench "
        "finds the switching point at every code, with the preamplifier and the core's wire loads, "
        "and prints the largest step between adjacent codes, the smaller of the two reaches from "
        "code 64 and the largest DNL.",
        "",
        "| corner | largest step | reach either way | DNL |",
        "|---|---|---|---|",
    ]
    for corner in steps:
        lines.append(f"| {corner} | {steps[corner]:.3f} mV | {reaches[corner]:.1f} mV | "
                     f"{dnl[corner]:.3f} LSB |")
    lines += [
        "",
        "![Trim DAC](datasheet_trimdac.png)",
        "",
        "### Offset before and after the trim",
        "",
        "![Offset before and after the trim](datasheet_offset.png)",
        "",
        f"On the left are the untrimmed switching points of the {len(before)} seeds of the offset "
        f"bench at {OFFSET_CORNER} and 1.5 V, on the channel with the core's schematic "
        f"(`{parts['offset_folder']}`). Their sigma is {np.std(before, ddof=1):.2f} mV and they "
        f"span {min(before):.2f} to {max(before):.2f} mV. On the right is what the search leaves "
        "of each, tagged model because it is the search rule applied to those offsets and not a "
        "transistor run. The search ends at the largest code whose switching point, offset + "
        f"(code - 64) step, is at or below the calibration input of {CALIBRATION_INPUT_MV:g} mV, "
        "clamped to 0 to 127, and the residual is that switching point less the input. The step is "
        f"the trimdac bench's step_mv at {OFFSET_CORNER} in the same run ({parts['offset_step']:.3f} mV). "
        f"The codes come out at {min(parts['codes'])} to {max(parts['codes'])} and the residuals at "
        f"{min(after):.3f} to {max(after):.3f} mV.",
        "",
        "This file and its plots are generated by `make datasheet` (`tools/datasheet.py`) from the "
        "runs named above, so changes belong in the generator.",
        "",
    ]
    return "\n".join(lines)


def gather(arguments):
    run, core_run = arguments.run, arguments.core_run
    if not (ROOT / run / "spec" / "table.md").is_file():
        raise DatasheetError(f"no sign-off run in {run} (spec/table.md is missing); run make signoff first")

    rows = results(arguments.config, ROOT / run, ROOT)
    named = {row.name: row for row in rows}
    for name in ("trim_step", "trim_range", "calibration"):
        if name not in named:
            raise DatasheetError(f"{arguments.config} has no row {name}")
    core_rows = results(arguments.core_config, ROOT / core_run, ROOT)
    commit, dirty = checkout()
    values = read_values(ROOT / run / "spec" / "values.csv")

    steps, reaches, dnl = (per_corner(values, name) for name in ("trim_step", "trim_range", "trim_dnl"))
    if not steps or set(steps) != set(reaches) or set(steps) != set(dnl):
        raise DatasheetError("the trim DAC's step, reach and DNL are not given at the same corners")
    if OFFSET_CORNER not in steps:
        raise DatasheetError(f"no trim_step at {OFFSET_CORNER}, which the trimmed offsets need")

    offset_folder = f"{run}/spec/offset"
    offsets = sample_offsets(ROOT / offset_folder)
    before = np.array(list(offsets.values()))
    step = steps[OFFSET_CORNER]
    after = np.array([residual(offset, step, CALIBRATION_INPUT_MV) for offset in before])
    codes = [trim_search(offset, step, CALIBRATION_INPUT_MV) for offset in before]

    curve_folder = (Path(arguments.delay_curve).resolve() if arguments.delay_curve
                    else ROOT / run / "spec" / "model")
    curves = delay_curves(curve_folder)
    curve_source = curve_folder.relative_to(ROOT) if curve_folder.is_relative_to(ROOT) else curve_folder

    model_folder = f"{run}/spec/model"
    model_figures = {}
    for corner in MODEL_CORNERS:
        model_figures[corner] = read_printed(ROOT / model_folder / corner / "command.log", MODEL_FIGURES)
    flow_logs = sorted((ROOT / run / "spec" / "trim_flow").glob("*/command.log"))
    if len(flow_logs) != 1:
        raise DatasheetError(f"{len(flow_logs)} trim_flow runs in {run}/spec/trim_flow, not one")
    flow = read_printed(flow_logs[0], ("vccd_search_ma", "vccd_done_ua"))
    idd = [value.value for value in values if value.row == "current"]
    if len(idd) != 1:
        raise DatasheetError(f"{len(idd)} values of the current row, not one")

    found = loops(run)
    margins = {}
    for (corner, where, state), (_, _, _, (_, margin)) in found.items():
        margins.setdefault((corner, where), {})[state] = margin

    core_report = json.loads((ROOT / core_run / "report.json").read_text())
    core_checks = []
    for check in ("drc", "lvs", "pex"):
        for item in core_report.get("checks", {}).get(check, {}).get("items", []):
            core_checks.append((f"{check} {item['name']}", item["status"], item["text"]))
    if not core_checks:
        raise DatasheetError(f"{core_run}/report.json holds no DRC, LVS or extraction result")

    return {
        "rows": rows, "core_rows": core_rows,
        "run_text": describe_run(run_identity(run), commit, dirty),
        "core_text": describe_run(run_identity(core_run), commit, dirty),
        "steps": steps, "reaches": reaches, "dnl": dnl,
        "step_limit": named["trim_step"].limit.high, "reach_limit": named["trim_range"].limit.low,
        "before": before, "after": after, "codes": codes, "offset_step": step,
        "offset_folder": offset_folder,
        "curves": curves, "curve_source": str(curve_source),
        "wave": channel_wave(run), "wave_path": f"{run}/spec/channel/{WAVE_CORNER}/wave.raw",
        "loops": found, "loop_margins": margins, "loop_folder": f"{run}/spec/cmfb_loop",
        "core_checks": core_checks,
        "model": model_figures, "model_folder": model_folder,
        "flow": flow, "flow_log": str(flow_logs[0].relative_to(ROOT)), "idd_ma": idd[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--core-config", default=CORE_CONFIG)
    parser.add_argument("--run", default=RUN, help="sign-off run folder, relative to the repository")
    parser.add_argument("--core-run", default=CORE_RUN)
    parser.add_argument("--delay-curve", help="folder of CORNER/delay_curve.csv in place of the "
                        "model bench's, for trying the plot")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    # Everything is read before anything is written, so a failure leaves doc/ as it was.
    try:
        parts = gather(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    plot_delay(parts["curves"], out / "datasheet_delay.png")
    plot_channel(parts["wave"], out / "datasheet_channel.png")
    plot_loops(parts["loops"], out / "datasheet_cmfb_loop.png")
    plot_offsets(parts["before"], parts["after"], parts["offset_step"], out / "datasheet_offset.png")
    plot_trimdac(parts["steps"], parts["reaches"], parts["step_limit"], parts["reach_limit"],
                 out / "datasheet_trimdac.png")
    (out / "datasheet.md").write_text(document(parts))
    print(f"wrote {arguments.out}/datasheet.md and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
