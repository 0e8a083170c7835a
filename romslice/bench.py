"""Figures of the channel, yield, start-up, recovery and supply-step benches, read from their waveforms."""

import argparse
import os
import sys

import numpy as np

from romslice.commonmode import sample_before_edges, sample_times, settle_time
from romslice.delay import (ClockEdgeError, Cycle, LateDecisionError, Reading, crossings, decisions, flag_level,
                            read_cycles, rising_edges, worst)
from romslice.rawfile import read_raw

RATIO = 0.55
WAVES = "wave.raw"


class BenchError(RuntimeError):
    pass


def check_log(folder, name="run.log"):
    # ngspice falls back to a transient operating point without saying so in the
    # waveforms, and that leaves both latches in an arbitrary state.
    log = os.path.join(folder, name)
    if not os.path.isfile(log):
        raise BenchError(f"no ngspice log at {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if "Transient op started" in text:
        raise BenchError("the operating point did not converge (transient op was used)")
    for line in text.splitlines():
        if line.strip().lower().startswith("error") or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice reported: {line.strip()}")


def supply(raw):
    vdda = raw["vdda"]
    return float(np.median(vdda))


def nominal_supply(raw):
    # The supply the corner asks for; the clock source runs at it from t = 0.
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return float(np.max(raw["clk"]))


def expected_flags(raw, edges):
    # The decision is judged against the ideal sources: flag is due when the
    # tap, at its nominal ratio, sat below the reference at the edge.
    t = raw["time"]
    vtap = RATIO * np.interp(edges, t, raw["vrail"])
    vref = np.interp(edges, t, raw["vrefs"])
    return [int(tap < ref) for tap, ref in zip(vtap, vref)]


def read_run(t, clk, flag, flag_n, vdd, expected):
    """read_cycles, for a run whose operating point may leave the SR latch undecided.

    The operating point of a bistable latch can be its metastable point, where the output
    stages sit anywhere between the rails. The first edge then only resolves it, so that
    edge is judged but has no delay, and the cycles after it are read from the falling clock
    edge that follows it.
    """
    if flag_level(flag[0], flag_n[0], vdd) is not None:
        return read_cycles(t, clk, flag, flag_n, vdd, expected)
    found = decisions(t, clk, flag, flag_n, vdd)
    first = found[0]
    # cut where the clock falls after the first edge, well ahead of the next one
    falls = crossings(t, clk, 0.5 * vdd, rising=False)
    falls = falls[falls > first.edge]
    if not first.judged or falls.size == 0:
        raise BenchError("the run ends before the first decision")
    keep = t >= falls[0]
    period = float(np.median(np.diff([decision.edge for decision in found])))
    rest = read_cycles(t[keep], clk[keep], flag[keep], flag_n[keep], vdd, list(expected)[1:],
                       period=period)
    cycle = Cycle(first.edge, expected[0], first.level, first.level == expected[0], None)
    return Reading([cycle] + rest.cycles, rest.unjudged)


def judge(raw):
    t = raw["time"]
    vdd = supply(raw)
    edges = rising_edges(t, raw["clk"], vdd)
    reading = read_run(t, raw["clk"], raw["flag"], raw["flag_n"], vdd, expected_flags(raw, edges))
    return vdd, reading


def common_mode(raw):
    return (raw["xdut.outp"] + raw["xdut.outm"]) / 2 - raw["xdut.vcmref"]


def supply_current(raw, start):
    t = raw["time"]
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise BenchError("no waveform left for the current average")
    current = -(raw["i(vdd)"] + raw["i(vrail)"])[keep]
    return float(np.trapezoid(current, t[keep]) / (t[keep][-1] - t[keep][0]))


def channel(folder, first_alternating=20, current_cycles=40):
    raw = read_raw(os.path.join(folder, WAVES))
    vdd, reading = judge(raw)
    cycles = reading.cycles
    if len(cycles) < first_alternating + 2:
        raise BenchError(f"only {len(cycles)} judged cycles")
    alternating = cycles[first_alternating:]
    t = raw["time"]
    period = float(np.median(np.diff([cycle.edge for cycle in cycles])))

    cm = common_mode(raw)
    times = sample_times(t, raw["clk"], vdd)
    samples = sample_before_edges(t, raw["clk"], vdd, cm)
    window = times > alternating[0].edge - period / 2
    if not np.any(window):
        raise BenchError("no common-mode sample in the alternating cycles")

    # Lowest common mode while the latch evaluates, i.e. the kickback dip.
    high = (raw["clk"] > 0.5 * vdd) & (t > alternating[0].edge)
    figures = {
        "wrong": reading.wrong,
        "delay_ns": worst([cycle.delay for cycle in alternating if cycle.right]) * 1e9,
        "cm_error_mv": float(np.max(np.abs(samples[window]))) * 1e3,
        "cm_sampled_min_mv": float(np.min(samples[window])) * 1e3,
        "cm_eval_min_mv": float(np.min(cm[high])) * 1e3,
        "idd_ma": supply_current(raw, t[-1] - current_cycles * period) * 1e3,
    }
    return figures, reading


def held_glitches(raw, vdd, cycles, unjudged=()):
    """Cycles that hold the previous decision but whose flag crossed half the supply."""
    t = raw["time"]
    end = unjudged[0] if unjudged else t[-1]
    times = np.concatenate([crossings(t, raw[name], 0.5 * vdd, rising)
                            for name in ("flag", "flag_n") for rising in (True, False)])
    found = []
    for previous, cycle, following in zip(cycles, cycles[1:], cycles[2:] + [None]):
        if cycle.expected != previous.expected:
            continue
        stop = following.edge if following else end
        if np.any((times > cycle.edge) & (times < stop)):
            found.append(cycle)
    return found


def yield_bench(folder, settle_cycles=10, limit_ns=1.2):
    raw = read_raw(os.path.join(folder, WAVES))
    try:
        vdd, reading = judge(raw)
    except ClockEdgeError as error:
        # Outputs still moving after the clock fell are later than half a period,
        # so the seed has missed; the bench clock itself is known to be upright.
        print(f"yield: late decision: {error}", file=sys.stderr)
        return {"miss": 1}, None
    judged = reading.cycles[settle_cycles:]
    if not judged:
        raise BenchError("no judged cycle after the settling clocks")
    late = [cycle for cycle in judged if cycle.delay is not None and cycle.delay > limit_ns * 1e-9]
    glitched = held_glitches(raw, vdd, reading.cycles[settle_cycles - 1:], reading.unjudged)
    wrong = [cycle for cycle in judged if not cycle.right or cycle in glitched]
    figures = {"miss": int(bool(late or wrong)), "wrong": len(wrong), "late": len(late)}
    delays = [cycle.delay for cycle in judged if cycle.right and cycle.delay is not None]
    if delays:
        figures["delay_ns"] = max(delays) * 1e9
    return figures, reading


def startup(folder, level=0.9):
    raw = read_raw(os.path.join(folder, WAVES))
    t = raw["time"]
    vdda = raw["vdda"]
    final = nominal_supply(raw)
    above = np.nonzero(vdda >= level * final)[0]
    if above.size == 0:
        raise BenchError("vdda never reaches 90% of its final value")
    start = float(t[above[0]])
    cm = common_mode(raw)
    times = sample_times(t, raw["clk"], final)
    samples = sample_before_edges(t, raw["clk"], final, cm)
    return {"settle_ns": settle_time(times, samples, start) * 1e9}, None


def recovery(folder, first_cycle):
    raw = read_raw(os.path.join(folder, WAVES))
    vdd, reading = judge(raw)
    if len(reading.cycles) <= first_cycle:
        raise BenchError(f"only {len(reading.cycles)} judged cycles")
    cycle = reading.cycles[first_cycle]
    figures = {"wrong": int(not cycle.right)}
    if cycle.right:
        if cycle.delay is None:
            raise BenchError("the first decision after the return did not move the flag")
        figures["delay_ns"] = cycle.delay * 1e9
    return figures, reading


def supply_step(folder, first_cycle=8, least_step=0.04):
    raw = read_raw(os.path.join(folder, WAVES))
    t = raw["time"]
    vdda = raw["vdda"]
    # The deck holds vdda at the corner's supply until the first step, and the clock
    # source stays there throughout.
    vdd = float(vdda[0])
    if not vdd > 0:
        raise BenchError(f"vdda starts at {vdd} V")
    if np.max(np.abs(vdda - vdd)) < least_step:
        raise BenchError(f"vdda never moves {least_step * 1e3:.0f} mV from {vdd} V")

    edges = rising_edges(t, raw["clk"], vdd)
    if len(edges) <= first_cycle + 1:
        raise BenchError(f"only {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    times = sample_times(t, raw["clk"], vdd)
    samples = sample_before_edges(t, raw["clk"], vdd, common_mode(raw))
    window = times > edges[first_cycle] - period / 2
    if not np.any(window):
        raise BenchError("no common-mode sample after the settling cycles")
    cm_error_mv = float(np.max(np.abs(samples[window]))) * 1e3

    # Flags are read as a share of the supply at each instant, so a flag that just follows
    # the step is neither a decision nor a late swing.
    scale = vdd / vdda
    try:
        reading = read_run(t, raw["clk"], raw["flag"] * scale, raw["flag_n"] * scale, vdd,
                           expected_flags(raw, edges))
    except LateDecisionError as error:
        # A decision still settling after the clock fell is lost by the SR latch. It counts as
        # one wrong decision, with its settling time as the delay; the cycles after it are not read.
        print(f"vdda_step: late decision: {error}; counted as one wrong decision, "
              "the rest of the run not read", file=sys.stderr)
        return {"wrong": 1, "delay_ns": (error.done - error.edge) * 1e9,
                "cm_error_mv": cm_error_mv}, None
    cycles = reading.cycles
    if len(cycles) <= first_cycle + 1:
        raise BenchError(f"only {len(cycles)} judged cycles")
    judged = cycles[first_cycle:]
    figures = {
        "wrong": reading.wrong,
        "delay_ns": worst([cycle.delay for cycle in judged if cycle.right]) * 1e9,
        "cm_error_mv": cm_error_mv,
    }
    return figures, reading


BENCHES = {
    "channel": lambda folder, args: channel(folder),
    "yield": lambda folder, args: yield_bench(folder),
    "startup": lambda folder, args: startup(folder),
    "recovery": lambda folder, args: recovery(folder, args.first_cycle),
    "vdda_step": lambda folder, args: supply_step(folder, args.first_cycle),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first-cycle", type=int, default=None,
                        help="recovery: index of the first decision after the return (20); "
                             "vdda_step: first cycle of the delay and the common mode (8)")
    args = parser.parse_args(argv)
    if args.first_cycle is None:
        args.first_cycle = 8 if args.bench == "vdda_step" else 20
    try:
        check_log(args.folder)
        figures, reading = BENCHES[args.bench](args.folder, args)
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise BenchError(f"figures not finite: {', '.join(bad)}")
    except Exception as error:  # every failure must fail the bench, never print a figure
        print(f"{args.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if reading is not None and reading.unjudged:
        print(f"note: {len(reading.unjudged)} edge(s) at the end of the run not judged",
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
