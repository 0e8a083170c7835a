import re

import numpy as np
import pytest

from romslice.bench import (
    RATIO,
    BenchError,
    channel,
    check_log,
    expected_flags,
    judge,
    main,
    read_run,
    recovery,
    startup,
    supply_step,
    yield_bench,
)
from romslice.commonmode import SettleError

VDD = 1.8
VTRIP = 1.8
VREF = RATIO * VTRIP
NS = 1e-9
PS = 1e-12
MV = 1e-3
MA = 1e-3

# the clock of the bench decks: pulse(0 vdd 0.5n 50p 50p 1.2n 2.5n)
PERIOD = 2.5 * NS
FIRST_EDGE = 0.525 * NS
CLOCK_EDGE = 50 * PS
HIGH = 1.25 * NS

RAMP = 50 * PS
DELAY = 0.6 * NS
BASE_ERROR = 4 * MV
KICKBACK = -60 * MV
PULSE_CHARGE = 0.5 * 0.2 * NS * 1.0 * MA

CHANNEL_STOP = 301 * NS
YIELD_STOP = 86 * NS
RECOVERY_STOP = 58.5 * NS
STARTUP_STOP = 800 * NS
STEP_STOP = 400 * NS

CHANNEL_SAVED = ["v(clk)", "v(flag)", "v(flag_n)", "v(vrail)", "v(vrefs)", "v(vdda)",
                 "v(xdut.outp)", "v(xdut.outm)", "v(xdut.vcmref)", "i(vdd)", "i(vrail)"]
DECISION_SAVED = ["v(clk)", "v(flag)", "v(flag_n)", "v(vrail)", "v(vrefs)", "v(vdda)"]
STEP_SAVED = DECISION_SAVED + ["v(xdut.outp)", "v(xdut.outm)", "v(xdut.vcmref)"]
STARTUP_SAVED = ["v(clk)", "v(vdda)", "v(xdut.outp)", "v(xdut.outm)", "v(xdut.vcmref)"]

CHANNEL_FIGURES = {"wrong", "delay_ns", "cm_error_mv", "cm_sampled_min_mv", "cm_eval_min_mv",
                   "idd_ma"}
STEP_FIGURES = {"wrong", "delay_ns", "cm_error_mv"}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

CLEAN_LOG = """\
Note: No compatibility mode selected!


Circuit: romslice channel bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk                                          0
flag                                         0
flag_n                                     1.8

 Reference value :  3.01000e-07
binary raw file "wave.raw"
"""

TRANSIENT_OP = """\
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


# raw file writer


def write_raw(path, vectors):
    """Binary real transient plot in the layout ngspice writes, time first."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: synthetic bench run", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.astype("<f8").tobytes())


def write_run(folder, vectors, saved, log=CLEAN_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "wave.raw", {"time": vectors["time"],
                                    **{name: vectors[name] for name in saved}})
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def sampled(stop, pieces, step=25 * PS):
    """Sum of scaled piecewise-linear pieces per vector, on a grid through every breakpoint."""
    breakpoints = [time for parts in pieces.values() for _, points in parts for time, _ in points]
    grid = np.union1d(np.linspace(0.0, stop, int(round(stop / step)) + 1),
                      [time for time in breakpoints if 0.0 <= time <= stop])
    vectors = {"time": grid}
    for name, parts in pieces.items():
        vectors[name] = sum(scale * np.interp(grid, *zip(*points)) for scale, points in parts)
    return vectors


# waveform pieces


def edges_until(stop):
    return FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) // PERIOD) + 1)


def clock_points(edges, high=VDD):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - CLOCK_EDGE / 2, 0.0), (edge + CLOCK_EDGE / 2, high),
                   (edge + HIGH - CLOCK_EDGE / 2, high), (edge + HIGH + CLOCK_EDGE / 2, 0.0)]
    return points


def rail_points(edges, offsets, vref):
    # As in the decks, the rail steps 0.1 ns after an edge to the level of the next one.
    levels = [(vref + offset) / RATIO for offset in offsets]
    points = [(0.0, levels[0])]
    for edge, before, after in zip(edges, levels, levels[1:]):
        points += [(edge + 0.10 * NS, before), (edge + 0.15 * NS, after)]
    return points


def output_points(edges, levels, delays, glitches, initial):
    """Flag pair that reaches 90% of each new level `delay` after its edge."""
    flag = [(0.0, initial * VDD)]
    flag_n = [(0.0, (1 - initial) * VDD)]
    state = initial
    for index, (edge, level) in enumerate(zip(edges, levels)):
        if level != state:
            begin = edge + delays.get(index, DELAY) - 0.9 * RAMP
            flag += [(begin, state * VDD), (begin + RAMP, level * VDD)]
            flag_n += [(begin, (1 - state) * VDD), (begin + RAMP, (1 - level) * VDD)]
            state = level
        elif index in glitches:
            name, depth = glitches[index]
            points, held = (flag, state * VDD) if name == "flag" else (flag_n, (1 - state) * VDD)
            points += [(edge + 0.3 * NS, held), (edge + 0.4 * NS, depth * VDD),
                       (edge + 0.5 * NS, held)]
    return flag, flag_n


def error_points(edges, samples, spikes):
    """Common-mode error held at its sample value from 100 ps to 30 ps before each edge.

    Each evaluation dips to KICKBACK, and a cycle in `spikes` goes to its value in
    the middle of the clock-low phase, both away from the samples.
    """
    points = [(0.0, BASE_ERROR)]
    for index, edge in enumerate(edges):
        value = samples.get(index, BASE_ERROR)
        points += [(edge - 0.10 * NS, value), (edge - 0.03 * NS, value),
                   (edge + 0.05 * NS, BASE_ERROR), (edge + 0.15 * NS, BASE_ERROR),
                   (edge + 0.30 * NS, KICKBACK), (edge + 0.60 * NS, BASE_ERROR)]
        if index in spikes:
            points += [(edge + 1.7 * NS, BASE_ERROR), (edge + 1.8 * NS, spikes[index]),
                       (edge + 1.9 * NS, BASE_ERROR)]
    return points


def pulse_points(edges, stop):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 0.1 * NS, 0.0), (edge, -1.0 * MA), (edge + 0.1 * NS, 0.0)]
    return points + [(stop + NS, 0.0)]


def bench_run(stop, offsets, vref=VREF, levels=None, delays=None, glitches=None, initial=0,
              samples=None, spikes=None, vdd_current=-0.5 * MA, rail_current=-0.12 * MA):
    edges = edges_until(stop)
    assert len(offsets) == len(edges)
    levels = [int(offset < 0) for offset in offsets] if levels is None else levels
    flag, flag_n = output_points(edges, levels, delays or {}, glitches or {}, initial)
    error = error_points(edges, samples or {}, spikes or {})
    vcmref = [(0.0, 0.90), (stop, 0.92)]
    vdd_base = [(0.0, -2.0 * MA), (150 * NS, -2.0 * MA), (150.1 * NS, vdd_current),
                (stop, vdd_current)]
    return sampled(stop, {
        "v(clk)": [(1, clock_points(edges))],
        "v(flag)": [(1, flag)],
        "v(flag_n)": [(1, flag_n)],
        "v(vrail)": [(1, rail_points(edges, offsets, vref))],
        "v(vrefs)": [(1, [(0.0, vref), (stop, vref)])],
        "v(vdda)": [(1, [(0.0, VDD), (stop, VDD)])],
        # The outputs split with the flag pair, so neither alone is the common mode.
        "v(xdut.outp)": [(1, vcmref), (1, error), (0.1, flag), (-0.1, flag_n)],
        "v(xdut.outm)": [(1, vcmref), (1, error), (-0.1, flag), (0.1, flag_n)],
        "v(xdut.vcmref)": [(1, vcmref)],
        "i(vdd)": [(1, vdd_base), (1, pulse_points(edges, stop))],
        "i(vrail)": [(1, [(0.0, rail_current), (stop, rail_current)])],
    })


def channel_offsets(count):
    """Tap minus reference at each edge: 10 clocks at -50 mV, 10 at +50 mV, then -10/+10 mV."""
    return [-0.05 if index < 10 else 0.05 if index < 20 else (-0.01 if index % 2 == 0 else 0.01)
            for index in range(count)]


def yield_offsets(count):
    """10 clocks at -20 mV, then each sign of 20 mV held for two clocks, +20 mV first."""
    return [-0.02 if index < 10 else (0.02 if (index - 10) // 2 % 2 == 0 else -0.02)
            for index in range(count)]


def channel_levels(changes):
    levels = [int(offset < 0) for offset in channel_offsets(len(edges_until(CHANNEL_STOP)))]
    for index, level in changes.items():
        levels[index] = level
    return levels


def channel_folder(tmp_path, name="channel", log=CLEAN_LOG, **options):
    offsets = channel_offsets(len(edges_until(CHANNEL_STOP)))
    return write_run(tmp_path / name, bench_run(CHANNEL_STOP, offsets, **options),
                     CHANNEL_SAVED, log)


def yield_folder(tmp_path, name="yield", stop=YIELD_STOP, **options):
    offsets = yield_offsets(len(edges_until(stop)))
    return write_run(tmp_path / name, bench_run(stop, offsets, **options), DECISION_SAVED)


def recovery_offsets(count, vtrip, rail):
    # the rail returns after the 20th edge to 10 mV on the other side of the threshold
    before = RATIO * rail - RATIO * vtrip
    after = 0.01 if before < 0 else -0.01
    return [before if index < 20 else after for index in range(count)]


def recovery_folder(tmp_path, vtrip, rail, name="recovery", **options):
    count = len(edges_until(RECOVERY_STOP))
    offsets = recovery_offsets(count, vtrip, rail)
    run = bench_run(RECOVERY_STOP, offsets, vref=RATIO * vtrip,
                    initial=1 - int(offsets[0] < 0), **options)
    return write_run(tmp_path / name, run, DECISION_SAVED)


def startup_run(stop=STARTUP_STOP, supply=VDD, settle=150 * NS):
    """vdda ramps to `supply` in 100 ns; the common-mode error leaves 200 mV at `settle`."""
    edges = edges_until(stop)
    vdda = [(0.0, 0.0), (100 * NS, supply), (stop, supply)]
    spike = edges[100] + 1.8 * NS
    error = [(0.0, 0.2), (settle, 0.2), (settle + 2 * NS, 0.01), (spike - 0.1 * NS, 0.01),
             (spike, -0.2), (spike + 0.1 * NS, 0.01), (stop, 0.01)]
    return sampled(stop, {
        "v(clk)": [(1, clock_points(edges))],
        "v(vdda)": [(1, vdda)],
        "v(xdut.outp)": [(0.5, vdda), (1, error), (1, [(0.0, 0.1), (stop, 0.1)])],
        "v(xdut.outm)": [(0.5, vdda), (1, error), (1, [(0.0, -0.1), (stop, -0.1)])],
        "v(xdut.vcmref)": [(0.5, vdda)],
    })


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE_LINE.match(line.strip())]


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


# log


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    check_log(tmp_path)


@pytest.mark.parametrize(
    "added",
    [
        TRANSIENT_OP,
        "Error: no such vector xdut.vcmref\n",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-19\n"
        "\ntran simulation(s) aborted\n",
    ],
    ids=["transient-op", "error-line", "aborted"],
)
def test_troubled_log_fails(tmp_path, added):
    (tmp_path / "run.log").write_text(CLEAN_LOG.replace("\nInitial", f"\n{added}\nInitial"))
    with pytest.raises(BenchError):
        check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no ngspice log"):
        check_log(tmp_path)


# expected decisions


@pytest.mark.parametrize("first, second", [(-0.01, 0.01), (0.01, -0.01)])
def test_flag_expected_when_the_tap_is_below_the_reference(first, second):
    # rail near vtrip and above vrefs, so only the 0.55 tap decides
    t = np.array([0.0, 2.0, 2.05, 5.0]) * NS
    rail = (VREF + np.array([first, first, second, second])) / RATIO
    raw = {"time": t, "vrail": rail, "vrefs": np.full(4, VREF)}
    assert expected_flags(raw, np.array([1.5, 4.0]) * NS) == [int(first < 0), int(second < 0)]


def test_expected_values_follow_the_channel_pattern():
    offsets = channel_offsets(len(edges_until(CHANNEL_STOP)))
    run = bench_run(CHANNEL_STOP, offsets)
    raw = {name.removeprefix("v(").removesuffix(")"): vector for name, vector in run.items()}
    vdd, reading = judge(raw)
    assert vdd == pytest.approx(VDD)
    assert len(reading.cycles) == 120
    assert [cycle.expected for cycle in reading.cycles] == [1] * 10 + [0] * 10 + [1, 0] * 50
    assert reading.unjudged == [pytest.approx(FIRST_EDGE + 120 * PERIOD, abs=PS)]


# operating point


def undecided_start(run, railed, resolved=0.3 * NS):
    """Outputs of a run that starts decided at flag 1, put on a metastable start.

    `railed` stays at its final rail from t = 0, and the other output starts at 60% of
    the supply and reaches its rail `resolved` after the first edge.
    """
    t = run["time"]
    other = "v(flag_n)" if railed == "v(flag)" else "v(flag)"
    final = run[other][-1] if other == "v(flag_n)" else VDD
    start = np.interp(t, [0.0, FIRST_EDGE, FIRST_EDGE + resolved], [0.6 * VDD, 0.6 * VDD, final])
    early = t < FIRST_EDGE + resolved
    run[other] = np.where(early, start, run[other])
    return run


def channel_run(**options):
    return bench_run(CHANNEL_STOP, channel_offsets(len(edges_until(CHANNEL_STOP))), **options)


def raw_of(run):
    return {name.removeprefix("v(").removesuffix(")"): vector for name, vector in run.items()}


@pytest.mark.parametrize("railed", ["v(flag)", "v(flag_n)"])
def test_first_edge_resolves_an_undecided_start(railed):
    run = undecided_start(channel_run(initial=1), railed)
    vdd, reading = judge(raw_of(run))
    assert len(reading.cycles) == 120
    assert reading.wrong == 0
    assert reading.cycles[0].delay is None
    assert reading.cycles[20].delay == pytest.approx(DELAY, abs=PS)
    assert reading.unjudged == [pytest.approx(FIRST_EDGE + 120 * PERIOD, abs=PS)]


def test_undecided_start_resolved_wrong_is_counted():
    # flag low from t = 0 and flag_n from mid-supply to high give a clear at the first edge
    run = channel_run(levels=channel_levels({0: 0}))
    run["v(flag_n)"] = np.where(run["time"] < FIRST_EDGE, 0.5 * VDD, run["v(flag_n)"])
    vdd, reading = judge(raw_of(run))
    assert [number for number, cycle in enumerate(reading.cycles) if not cycle.right] == [0]
    assert reading.cycles[0].delay is None


def test_decided_start_keeps_the_first_delay():
    _, reading = judge(raw_of(channel_run()))
    assert reading.cycles[0].delay == pytest.approx(DELAY, abs=PS)


def test_undecided_start_with_one_edge_fails():
    run = channel_run()
    keep = run["time"] <= FIRST_EDGE + 0.5 * NS
    run = {name: vector[keep] for name, vector in run.items()}
    run["v(flag)"] = np.full(run["time"].size, 0.5 * VDD)
    with pytest.raises(ValueError):
        read_run(run["time"], run["v(clk)"], run["v(flag)"], run["v(flag_n)"], VDD, [1])


# channel


def test_clean_channel_run(tmp_path):
    figures, reading = channel(channel_folder(tmp_path))
    assert set(figures) == CHANNEL_FIGURES
    assert figures["wrong"] == 0
    assert reading.wrong == 0
    assert figures["delay_ns"] == pytest.approx(DELAY / NS, abs=PS / NS)
    assert figures["cm_error_mv"] == pytest.approx(BASE_ERROR / MV, abs=1e-6)
    assert figures["cm_sampled_min_mv"] == pytest.approx(BASE_ERROR / MV, abs=1e-6)
    assert figures["cm_eval_min_mv"] == pytest.approx(KICKBACK / MV, abs=1e-6)


@pytest.mark.parametrize("index", [20, 50, 51], ids=["first-alternating", "due-flag",
                                                     "due-no-flag"])
def test_injected_wrong_decision_is_counted(tmp_path, index):
    levels = channel_levels({index: index % 2})
    figures, reading = channel(channel_folder(tmp_path, levels=levels))
    assert figures["wrong"] == 1
    assert [number for number, cycle in enumerate(reading.cycles) if not cycle.right] == [index]


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_delay_is_the_worst_alternating_cycle(tmp_path, first, second):
    delays = {30: first * NS, 61: second * NS}
    figures, _ = channel(channel_folder(tmp_path, delays=delays))
    assert figures["delay_ns"] == pytest.approx(0.9, abs=PS / NS)


def test_delay_leaves_out_the_50_mv_cycles(tmp_path):
    figures, reading = channel(channel_folder(tmp_path, delays={10: 1.1 * NS, 45: 0.7 * NS}))
    assert reading.cycles[10].delay == pytest.approx(1.1 * NS, abs=PS)
    assert figures["delay_ns"] == pytest.approx(0.7, abs=PS / NS)


@pytest.mark.parametrize("first, second", [(27, -22), (-22, 27), (-27, 22), (22, -27)])
def test_cm_error_is_the_largest_sampled_distance(tmp_path, first, second):
    samples = {40: first * MV, 70: second * MV}
    figures, _ = channel(channel_folder(tmp_path, samples=samples, spikes={55: -0.2}))
    assert figures["cm_error_mv"] == pytest.approx(27, abs=1e-6)
    assert figures["cm_sampled_min_mv"] == pytest.approx(min(first, second), abs=1e-6)
    # the -200 mV spike falls while the clock is low, the kickback while it is high
    assert figures["cm_eval_min_mv"] == pytest.approx(KICKBACK / MV, abs=1e-6)


@pytest.mark.parametrize(
    "vdd_current, rail_current",
    [(-0.5 * MA, -0.12 * MA), (-0.12 * MA, -0.5 * MA), (-0.5 * MA, 0.12 * MA)],
    ids=["both-deliver", "rails-swapped", "rail-absorbs"],
)
def test_current_is_the_mean_from_both_rails(tmp_path, vdd_current, rail_current):
    # ngspice gives a source's current negative when it delivers power. The 2 mA
    # drawn before 150 ns lies outside the last 40 cycles.
    figures, _ = channel(channel_folder(tmp_path, vdd_current=vdd_current,
                                        rail_current=rail_current))
    known = -(vdd_current + rail_current) + PULSE_CHARGE / PERIOD
    assert figures["idd_ma"] == pytest.approx(known / MA, rel=1e-4)


def test_current_of_a_delivering_supply_is_positive(tmp_path):
    figures, _ = channel(channel_folder(tmp_path))
    assert figures["idd_ma"] == pytest.approx(0.66, rel=1e-4)


# yield


def test_clean_yield_run_has_no_miss(tmp_path):
    figures, reading = yield_bench(yield_folder(tmp_path))
    assert [cycle.expected for cycle in reading.cycles[8:16]] == [1, 1, 0, 0, 1, 1, 0, 0]
    assert figures == {"miss": 0, "wrong": 0, "late": 0,
                       "delay_ns": pytest.approx(DELAY / NS, abs=PS / NS)}


def test_wrong_decision_is_a_miss(tmp_path):
    levels = [int(offset < 0) for offset in yield_offsets(35)]
    levels[20] = 1 - levels[20]
    figures, _ = yield_bench(yield_folder(tmp_path, levels=levels))
    assert figures["miss"] == 1
    assert figures["wrong"] >= 1


@pytest.mark.parametrize("delay, miss", [(1.19, 0), (1.21, 1)])
def test_decision_later_than_the_limit_is_a_miss(tmp_path, delay, miss):
    figures, _ = yield_bench(yield_folder(tmp_path, delays={20: delay * NS}))
    assert figures["miss"] == miss
    assert figures["late"] == miss
    assert figures["delay_ns"] == pytest.approx(delay, abs=PS / NS)


@pytest.mark.parametrize("name, depth", [("flag", 0.3), ("flag_n", 0.7)])
def test_glitch_in_a_held_cycle_is_a_miss(tmp_path, name, depth):
    figures, reading = yield_bench(yield_folder(tmp_path, glitches={17: (name, depth)}))
    assert reading.cycles[17].expected == reading.cycles[16].expected
    assert reading.cycles[17].right
    assert figures["miss"] == 1
    assert figures["wrong"] == 1


def test_dip_short_of_half_the_supply_is_no_miss(tmp_path):
    figures, _ = yield_bench(yield_folder(tmp_path, glitches={17: ("flag", 0.6)}))
    assert figures["miss"] == 0


def test_decision_after_the_falling_edge_is_a_miss(tmp_path, capsys):
    folder = yield_folder(tmp_path, delays={20: 1.3 * NS})
    figures, _ = yield_bench(folder)
    assert figures["miss"] == 1
    capsys.readouterr()
    assert main(["yield", str(folder)]) == 0
    assert capsys.readouterr().out == "miss = 1\n"


def test_fast_decision_at_the_unjudged_last_edge_is_no_miss(tmp_path):
    # The deck stops 0.475 ns after its last edge, and a fast flag answering that
    # edge crosses half the supply inside the run.
    folder = yield_folder(tmp_path, delays={34: 0.35 * NS})
    figures, reading = yield_bench(folder)
    assert reading.unjudged == [pytest.approx(FIRST_EDGE + 34 * PERIOD, abs=PS)]
    assert figures["miss"] == 0


def test_flag_that_never_moves_is_a_miss(tmp_path):
    figures, _ = yield_bench(yield_folder(tmp_path, levels=[1] * 35))
    assert figures["miss"] == 1


# start-up


def test_settle_time_from_the_supply_at_90_percent(tmp_path):
    folder = write_run(tmp_path / "startup", startup_run(), STARTUP_SAVED)
    figures, reading = startup(folder)
    # first sample in the band: 50 ps before the edge at 153.025 ns; vdda at 90% at 90 ns
    assert reading is None
    assert figures["settle_ns"] == pytest.approx(152.975 - 90, abs=0.03)


def test_startup_run_too_short_after_settling_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "startup", startup_run(stop=500 * NS), STARTUP_SAVED)
    with pytest.raises(SettleError, match="undecided"):
        startup(folder)
    assert main(["startup", str(folder)]) == 1
    assert figure_lines(capsys.readouterr().out) == []


def test_supply_that_never_reaches_90_percent_fails(tmp_path):
    # vdda stalls at 1.0 V while the clock, driven from the bench supply, swings to 1.8 V
    folder = write_run(tmp_path / "startup", startup_run(supply=1.0), STARTUP_SAVED)
    with pytest.raises(BenchError, match="vdda"):
        startup(folder)


# recovery


RECOVERIES = [(VTRIP, 0.7 * VTRIP), (1.6, 1.95)]
RECOVERY_IDS = ["from-droop", "from-high-rail"]


@pytest.mark.parametrize("vtrip, rail", RECOVERIES, ids=RECOVERY_IDS)
def test_right_first_decision_gives_its_delay(tmp_path, vtrip, rail):
    folder = recovery_folder(tmp_path, vtrip, rail, delays={20: 0.7 * NS})
    figures, reading = recovery(folder, 20)
    assert reading.cycles[20].expected != reading.cycles[19].expected
    assert reading.cycles[20].expected == int(rail > vtrip)
    assert figures == {"wrong": 0, "delay_ns": pytest.approx(0.7, abs=PS / NS)}


@pytest.mark.parametrize("vtrip, rail", RECOVERIES, ids=RECOVERY_IDS)
def test_wrong_first_decision_gives_no_delay(tmp_path, vtrip, rail):
    count = len(edges_until(RECOVERY_STOP))
    levels = [int(offset < 0) for offset in recovery_offsets(count, vtrip, rail)]
    levels[20] = levels[19]
    folder = recovery_folder(tmp_path, vtrip, rail, levels=levels)
    figures, reading = recovery(folder, 20)
    assert reading.cycles[21].right
    assert figures == {"wrong": 1}


# supply steps

# the deck's five step starts, each 0.5 ns later in the period than the one before
STEP_STARTS = [(20.625 + 75.5 * index) * NS for index in range(5)]


def step_offsets(count):
    """Alternating +10 and -10 mV from the first edge, +10 mV first."""
    return [0.01 if index % 2 == 0 else -0.01 for index in range(count)]


def supply_points(depth, starts=STEP_STARTS):
    points = [(0.0, VDD)]
    for start in starts:
        points += [(start, VDD), (start + NS, VDD + depth), (start + 50 * NS, VDD + depth),
                   (start + 51 * NS, VDD)]
    return points + [(STEP_STOP + NS, VDD)]


def step_run(depth=-0.05, stop=STEP_STOP, **options):
    """bench_run with vdda stepping, and flags that swing between vssa and vdda."""
    run = bench_run(stop, step_offsets(len(edges_until(stop))), **options)
    vdda = np.interp(run["time"], *zip(*supply_points(depth)))
    run["v(vdda)"] = vdda
    for name in ("v(flag)", "v(flag_n)"):
        run[name] = run[name] * vdda / VDD
    return run


def step_folder(tmp_path, name="vdda_step", saved=STEP_SAVED, **options):
    return write_run(tmp_path / name, step_run(**options), saved)


def step_levels(changes):
    levels = [int(offset < 0) for offset in step_offsets(len(edges_until(STEP_STOP)))]
    for index, level in changes.items():
        levels[index] = level
    return levels


def test_clean_supply_step_run(tmp_path):
    figures, reading = supply_step(step_folder(tmp_path))
    assert len(reading.cycles) == 159
    assert [cycle.expected for cycle in reading.cycles[:4]] == [0, 1, 0, 1]
    assert figures == {"wrong": 0, "delay_ns": pytest.approx(DELAY / NS, abs=PS / NS),
                       "cm_error_mv": pytest.approx(BASE_ERROR / MV, abs=1e-6)}


@pytest.mark.parametrize("depth", [-0.3, 0.3], ids=["down", "up"])
def test_flags_are_judged_against_the_supply_of_the_moment(tmp_path, depth):
    # Edge 50 lies inside the second step. Against the nominal 1.8 V, a flag at 1.5 V
    # never reaches 90%, and one rising to 2.1 V passes 1.62 V 6 ps early.
    edge = FIRST_EDGE + 50 * PERIOD
    assert STEP_STARTS[1] + NS < edge < STEP_STARTS[1] + 50 * NS
    figures, reading = supply_step(step_folder(tmp_path, depth=depth, delays={50: 0.8 * NS}))
    assert reading.cycles[50].delay == pytest.approx(0.8 * NS, abs=0.5 * PS)
    assert figures["wrong"] == 0
    assert figures["delay_ns"] == pytest.approx(0.8, abs=0.5 * PS / NS)


@pytest.mark.parametrize("index", [3, 50, 51], ids=["settling", "due-no-flag", "due-flag"])
def test_wrong_decisions_count_over_the_whole_run(tmp_path, index):
    levels = step_levels({index: 1 - index % 2})
    figures, reading = supply_step(step_folder(tmp_path, levels=levels))
    assert figures["wrong"] == 1
    assert [number for number, cycle in enumerate(reading.cycles) if not cycle.right] == [index]


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_supply_step_delay_is_the_worst_cycle(tmp_path, first, second):
    figures, _ = supply_step(step_folder(tmp_path, delays={30: first * NS, 131: second * NS}))
    assert figures["delay_ns"] == pytest.approx(0.9, abs=PS / NS)


def test_settling_cycles_give_no_delay_and_no_common_mode(tmp_path):
    folder = step_folder(tmp_path, delays={2: 1.1 * NS, 45: 0.7 * NS}, samples={4: 0.05})
    figures, reading = supply_step(folder)
    assert reading.cycles[2].delay == pytest.approx(1.1 * NS, abs=PS)
    assert figures["delay_ns"] == pytest.approx(0.7, abs=PS / NS)
    assert figures["cm_error_mv"] == pytest.approx(BASE_ERROR / MV, abs=1e-6)
    figures, _ = supply_step(folder, first_cycle=2)
    assert figures["delay_ns"] == pytest.approx(1.1, abs=PS / NS)
    assert figures["cm_error_mv"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("first, second", [(27, -22), (-22, 27), (-27, 22), (22, -27)])
def test_supply_step_cm_is_the_largest_distance(tmp_path, first, second):
    figures, _ = supply_step(step_folder(tmp_path, samples={40: first * MV, 120: second * MV}))
    assert figures["cm_error_mv"] == pytest.approx(27, abs=1e-6)


def test_decision_settling_after_the_falling_edge_counts_as_wrong(tmp_path, capsys):
    figures, reading = supply_step(step_folder(tmp_path, delays={50: 1.4 * NS},
                                               samples={60: -12 * MV}))
    assert reading is None
    assert figures == {"wrong": 1, "delay_ns": pytest.approx(1.4, abs=PS / NS),
                       "cm_error_mv": pytest.approx(12, abs=1e-4)}
    assert "late decision" in capsys.readouterr().err


def test_supply_step_prints_its_figures(tmp_path, capsys):
    folder = step_folder(tmp_path, samples={60: -12 * MV}, delays={70: 0.75 * NS})
    assert main(["vdda_step", str(folder)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed == {"wrong": 0, "delay_ns": pytest.approx(0.75, abs=1e-5),
                       "cm_error_mv": pytest.approx(12, abs=1e-4)}


def test_recovery_keeps_its_first_cycle(tmp_path, capsys):
    # Without --first-cycle, recovery judges edge 20 and vdda_step starts at edge 8.
    folder = recovery_folder(tmp_path, VTRIP, 0.7 * VTRIP, delays={20: 0.7 * NS})
    assert main(["recovery", str(folder)]) == 0
    assert printed_figures(capsys.readouterr().out)["delay_ns"] == pytest.approx(0.7, abs=1e-5)


def broken_step(tmp_path, damage):
    if damage == "no-step":
        return step_folder(tmp_path, depth=0.0)
    if damage == "missing-vector":
        return step_folder(tmp_path, saved=[name for name in STEP_SAVED
                                            if name != "v(xdut.vcmref)"])
    if damage == "no-vdda":
        return step_folder(tmp_path, saved=[name for name in STEP_SAVED if name != "v(vdda)"])
    if damage == "short-run":
        return step_folder(tmp_path, stop=20 * NS)
    if damage == "no-log":
        return write_run(tmp_path / "vdda_step", step_run(), STEP_SAVED, log=None)
    if damage == "truncated-waves":
        folder = step_folder(tmp_path)
        content = (folder / "wave.raw").read_bytes()
        (folder / "wave.raw").write_bytes(content[:-1000])
        return folder
    if damage == "nan-flag":
        run = step_run()
        run["v(flag)"][np.searchsorted(run["time"], 200 * NS)] = np.nan
        return write_run(tmp_path / "vdda_step", run, STEP_SAVED)
    raise AssertionError(damage)


@pytest.mark.parametrize("damage", ["no-step", "missing-vector", "no-vdda", "short-run",
                                    "no-log", "truncated-waves", "nan-flag"])
def test_failed_supply_step_prints_no_figure(tmp_path, capsys, damage):
    folder = broken_step(tmp_path, damage)
    assert main(["vdda_step", str(folder)]) == 1
    captured = capsys.readouterr()
    assert figure_lines(captured.out) == []
    assert captured.err.startswith("vdda_step: ")


# command line


def test_channel_prints_every_figure(tmp_path, capsys):
    folder = channel_folder(tmp_path)
    figures, _ = channel(folder)
    assert main(["channel", str(folder)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert set(printed) == CHANNEL_FIGURES
    for name, value in figures.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


def test_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    folder = recovery_folder(tmp_path, VTRIP, 0.7 * VTRIP)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["recovery", "--first-cycle", "20"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed == {"wrong": 0, "delay_ns": pytest.approx(DELAY / NS, abs=1e-5)}


def broken_channel(tmp_path, damage):
    if damage == "no-log":
        return channel_folder(tmp_path, log=None)
    if damage == "transient-op":
        return channel_folder(tmp_path, log=CLEAN_LOG + TRANSIENT_OP)
    if damage == "error-line":
        return channel_folder(tmp_path, log=CLEAN_LOG + "Error: no such vector flag\n")
    if damage == "no-waves":
        folder = tmp_path / "channel"
        folder.mkdir()
        (folder / "run.log").write_text(CLEAN_LOG)
        return folder
    if damage == "truncated-waves":
        folder = channel_folder(tmp_path)
        content = (folder / "wave.raw").read_bytes()
        (folder / "wave.raw").write_bytes(content[:-1000])
        return folder
    if damage == "missing-vector":
        offsets = channel_offsets(len(edges_until(CHANNEL_STOP)))
        return write_run(tmp_path / "channel", bench_run(CHANNEL_STOP, offsets),
                         [name for name in CHANNEL_SAVED if name != "i(vrail)"])
    if damage == "short-run":
        stop = 40 * NS
        return write_run(tmp_path / "channel",
                         bench_run(stop, channel_offsets(len(edges_until(stop)))), CHANNEL_SAVED)
    if damage == "nan-current":
        offsets = channel_offsets(len(edges_until(CHANNEL_STOP)))
        run = bench_run(CHANNEL_STOP, offsets)
        run["i(vdd)"][np.searchsorted(run["time"], 250 * NS)] = np.nan
        return write_run(tmp_path / "channel", run, CHANNEL_SAVED)
    raise AssertionError(damage)


@pytest.mark.parametrize("damage", ["no-log", "transient-op", "error-line", "no-waves",
                                    "truncated-waves", "missing-vector", "short-run",
                                    "nan-current"])
def test_failed_channel_prints_no_figure(tmp_path, capsys, damage):
    folder = broken_channel(tmp_path, damage)
    assert main(["channel", str(folder)]) == 1
    captured = capsys.readouterr()
    assert figure_lines(captured.out) == []
    assert captured.err.startswith("channel: ")


def test_failed_yield_and_recovery_print_no_figure(tmp_path, capsys):
    short = yield_folder(tmp_path, stop=20 * NS)
    assert main(["yield", str(short)]) == 1
    folder = recovery_folder(tmp_path, VTRIP, 0.7 * VTRIP)
    assert main(["recovery", str(folder), "--first-cycle", "23"]) == 1
    assert figure_lines(capsys.readouterr().out) == []
