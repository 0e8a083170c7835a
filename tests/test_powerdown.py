import numpy as np
import pytest

from romslice.bench import RATIO, BenchError
from romslice.powerdown import PROOF, Step, main, powerdown, wake_index
from test_bench import CLEAN_LOG, write_raw

VDD = 1.8
VCCD = 1.8
VTRIP = 1.8
NS = 1e-9
PS = 1e-12
UA = 1e-6

# the clock and en of benches/powerdown.sp
FIRST_EDGE = 0.525 * NS
PERIOD = 2.5 * NS
HIGH = 1.25 * NS
EDGE = 50 * PS
OFF = 19.5 * NS
ON = 219.5 * NS
STOP = 440 * NS
FIRST_AWAKE = 88
DELAY = 0.7 * NS
RAMP = 50 * PS
STANDBY = -0.7 * UA
EN_RISE = ON + EDGE / 2
SAVED = ["v(clk)", "v(flag)", "v(flag_n)", "v(vrail)", "v(vrefs)", "v(vdda)", "v(en)", "i(vdd)"]


def edges_until(stop):
    return FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) // PERIOD) + 1)


def offsets(count):
    """Tap minus reference at each edge: -50 mV up to en rising, then +10 mV and -10 mV in turn."""
    return [-0.05 if index < FIRST_AWAKE else (0.01 if (index - FIRST_AWAKE) % 2 == 0 else -0.01)
            for index in range(count)]


def ramps(events, initial, grid):
    """Level 0 or 1 that starts to move at each event's time and takes RAMP to get there."""
    points = [(grid[0], initial)]
    level = initial
    for time, new in sorted(events):
        if new == level:
            continue
        points += [(time, level), (time + RAMP, new)]
        level = new
    points.append((grid[-1] + NS, level))
    return np.interp(grid, *zip(*points))


def powerdown_run(stop=STOP, off=OFF, on=ON, decide=None, clear=0.3 * NS, glitches=(),
                  standby=STANDBY, step=5 * PS):
    """Synthetic run: `decide(index, edge, expected)` gives (level, delay) of each edge after en
    rises, or None to keep the flag."""
    edges = edges_until(stop)
    grid = np.union1d(np.arange(0.0, stop, step), [stop])
    gaps = offsets(len(edges))
    expected = [int(gap < 0) for gap in gaps]

    clock = [(0.0, 0.0)]
    for edge in edges:
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD), (edge + HIGH - EDGE / 2, VDD),
                  (edge + HIGH + EDGE / 2, 0.0)]
    rail = [(0.0, (VTRIP * RATIO + gaps[0]) / RATIO)]
    for edge, before, after in zip(edges, gaps, gaps[1:]):
        rail += [(edge + 0.10 * NS, (VTRIP * RATIO + before) / RATIO),
                 (edge + 0.15 * NS, (VTRIP * RATIO + after) / RATIO)]

    events = []
    for index, edge in enumerate(edges):
        if edge < off:
            events.append((edge + DELAY - 0.9 * RAMP, expected[index]))
        elif edge > on and decide is not None:
            choice = decide(index, edge, expected[index])
            if choice is not None:
                level, delay = choice
                events.append((edge + delay - 0.9 * RAMP, level))
    events.append((off + clear, 0))
    flag = ramps(events, 0, grid)
    for start, stop_time in glitches:
        inside = (grid >= start) & (grid <= stop_time)
        flag[inside] = 1.0

    en = np.interp(grid, [0.0, off, off + EDGE, on, on + EDGE, stop + NS],
                   [VCCD, VCCD, 0.0, 0.0, VCCD, VCCD])
    current = np.interp(grid, [0.0, off, off + 2 * NS, off + 20 * NS, stop + NS],
                        [-0.5e-3, -0.5e-3, -40 * UA, standby, standby])
    current = np.where(grid > on + NS, -0.5e-3, current)
    return {
        "time": grid,
        "v(clk)": np.interp(grid, *zip(*clock)),
        "v(flag)": VDD * flag,
        "v(flag_n)": VDD * (1 - flag),
        "v(vrail)": np.interp(grid, *zip(*rail)),
        "v(vrefs)": np.full_like(grid, VTRIP * RATIO),
        "v(vdda)": np.full_like(grid, VDD),
        "v(en)": en,
        "i(vdd)": current,
    }


def awake_after(count, delay=DELAY):
    """Undecided for `count` edges after en rises, then right with `delay`."""
    def decide(index, edge, expected):
        return None if index < FIRST_AWAKE + count else (expected, delay)
    return decide


def write_run(folder, vectors, saved=SAVED, log=CLEAN_LOG):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "wave.raw", {"time": vectors["time"], **{name: vectors[name] for name in saved}})
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCCD", raising=False)


def figures_of(tmp_path, **options):
    return powerdown(write_run(tmp_path / "run", powerdown_run(**options)))


# figures with known answers


def test_awake_at_once(tmp_path):
    figures = figures_of(tmp_path, decide=awake_after(0))
    assert figures["idd_off_ua"] == pytest.approx(0.7, abs=1e-3)
    assert figures["flag_errors"] == 0
    # the first edge after en rises keeps the flag at 0, so the second one is the first proof
    assert figures["wakeup_ns"] == pytest.approx((FIRST_EDGE + 89 * PERIOD - EN_RISE) / NS, abs=0.01)
    assert figures["wrong"] == 0
    assert figures["delay_ns"] == pytest.approx(DELAY / NS, abs=0.01)


def test_wakeup_counts_undecided_edges(tmp_path):
    figures = figures_of(tmp_path, decide=awake_after(12))
    assert figures["wakeup_ns"] == pytest.approx((FIRST_EDGE + 101 * PERIOD - EN_RISE) / NS, abs=0.01)


def test_standby_current_is_what_vdda_delivers(tmp_path):
    assert figures_of(tmp_path, decide=awake_after(0), standby=-1.4 * UA)["idd_off_ua"] == (
        pytest.approx(1.4, abs=1e-3))
    assert figures_of(tmp_path, decide=awake_after(0), standby=0.3 * UA)["idd_off_ua"] == (
        pytest.approx(-0.3, abs=1e-3))


def test_late_decisions_push_wakeup_out(tmp_path):
    def decide(index, edge, expected):
        return (expected, 1.3 * NS if index < FIRST_AWAKE + 20 else DELAY)
    figures = figures_of(tmp_path, decide=decide)
    assert figures["wakeup_ns"] == pytest.approx((FIRST_EDGE + 108 * PERIOD - EN_RISE) / NS, abs=0.01)
    assert figures["wrong"] == 0


def test_wrong_flag_while_waking_and_wrong_after_proof(tmp_path):
    def decide(index, edge, expected):
        if index == FIRST_AWAKE + 4 or index == FIRST_AWAKE + 70:
            return (1 - expected, DELAY)
        return (expected, DELAY)
    figures = figures_of(tmp_path, decide=decide)
    # edge 92 expects 0 and sets the flag; edge 93 keeps it without a move
    assert figures["wakeup_ns"] == pytest.approx((FIRST_EDGE + 94 * PERIOD - EN_RISE) / NS, abs=0.01)
    assert figures["flag_errors"] == 1
    assert figures["wrong"] == 1


def test_delay_is_the_worst_after_wakeup_in_both_orders(tmp_path):
    for slow in (FIRST_AWAKE + 10, FIRST_AWAKE + 60):
        def decide(index, edge, expected, slow=slow):
            return (expected, 0.95 * NS if index == slow else DELAY)
        assert figures_of(tmp_path, decide=decide)["delay_ns"] == pytest.approx(0.95, abs=0.01)


# flags held off


def test_flag_held_through_the_power_down_is_counted(tmp_path):
    figures = figures_of(tmp_path, decide=awake_after(0),
                         glitches=[(50 * NS, 60 * NS), (150 * NS, 150.5 * NS)])
    assert figures["flag_errors"] == 2


def test_clear_inside_the_allowance_is_not_counted(tmp_path):
    assert figures_of(tmp_path, decide=awake_after(0), clear=1.5 * NS)["flag_errors"] == 0
    assert figures_of(tmp_path, decide=awake_after(0), clear=5 * NS)["flag_errors"] == 1


def test_stale_flag_at_wakeup_is_counted(tmp_path):
    figures = figures_of(tmp_path, decide=awake_after(0), glitches=[(ON + 0.2 * NS, ON + 0.8 * NS)])
    assert figures["flag_errors"] == 1


# wake index


def steps(pattern):
    return [Step(index * PERIOD, 1, 1 if mark in "vl" else 0, 0.5 * NS if mark == "v" else
                 1.5 * NS if mark == "l" else None) for index, mark in enumerate(pattern)]


def test_wake_index_takes_the_first_full_run():
    assert wake_index(steps("wwv" + "v" * 5), proof=5) == 2
    assert wake_index(steps("vvwl" + "v" * 5 + "w" + "v" * 6), proof=5) == 4
    assert wake_index(steps("v" * 4 + "w"), proof=5) is None


# inputs that must fail


def test_main_prints_figures(tmp_path, capsys):
    folder = write_run(tmp_path / "run", powerdown_run(decide=awake_after(0)))
    assert main([str(folder)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["idd_off_ua", "flag_errors", "wakeup_ns", "wrong", "delay_ns"]


@pytest.mark.parametrize("case", ["no en", "no log", "en stays high", "en never rises",
                                  "run ends early", "no decision", "garbled"])
def test_bad_runs_fail_without_figures(tmp_path, capsys, case):
    folder = tmp_path / "run"
    vectors = powerdown_run(decide=awake_after(0))
    if case == "no en":
        write_run(folder, vectors, saved=[name for name in SAVED if name != "v(en)"])
    elif case == "no log":
        write_run(folder, vectors, log=None)
    elif case == "en stays high":
        write_run(folder, {**vectors, "v(en)": np.full_like(vectors["time"], VCCD)})
    elif case == "en never rises":
        write_run(folder, powerdown_run(on=STOP + NS, decide=awake_after(0)))
    elif case == "run ends early":
        write_run(folder, powerdown_run(stop=ON + 60 * NS, decide=awake_after(0)))
    elif case == "no decision":
        half = np.where(vectors["time"] > ON, 0.5 * VDD, vectors["v(flag)"])
        write_run(folder, {**vectors, "v(flag)": half, "v(flag_n)": half})
    else:
        folder.mkdir(parents=True)
        (folder / "wave.raw").write_bytes(open("tests/cases/powerdown_garbled.ngraw", "rb").read())
        (folder / "run.log").write_text(CLEAN_LOG)
    assert main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "powerdown:" in captured.err
