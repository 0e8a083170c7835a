import numpy as np
import pytest

from romslice.delay import (
    ClockEdgeError,
    DelayError,
    decisions,
    read_cycles,
    rising_edges,
    worst,
)

VDD = 1.8
PERIOD = 2.5e-9
RISE = 20e-12
NS = 1e-9
PS = 1e-12


def clock(start, stop, first_edge, cycles):
    """Clock breakpoints with 50% rising crossings at first_edge + k * PERIOD."""
    points = [(start, 0.0)]
    for cycle in range(cycles):
        rise = first_edge + cycle * PERIOD
        fall = rise + PERIOD / 2
        points += [
            (rise - RISE / 2, 0.0),
            (rise + RISE / 2, VDD),
            (fall - RISE / 2, VDD),
            (fall + RISE / 2, 0.0),
        ]
    points.append((stop, 0.0))
    return points


def swing(start, initial, ramps):
    """Output breakpoints: each ramp is (begin, end, final level)."""
    points = [(start, initial)]
    level = initial
    for begin, end, final in ramps:
        points += [(begin, level), (end, final)]
        level = final
    return points


def sample(grid, points):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def waveforms(start, stop, clock_points, flag_points, flag_n_points):
    breakpoints = [time for points in (clock_points, flag_points, flag_n_points) for time, _ in points]
    grid = np.union1d(np.linspace(start, stop, 2001), breakpoints)
    return (
        grid,
        sample(grid, clock_points),
        sample(grid, flag_points),
        sample(grid, flag_n_points),
    )


def toggling_run():
    """Edges at 1.0, 3.5 and 6.0 ns, flag rises after the first and falls after the second."""
    start, stop = 0.0, 8.5 * NS
    clk = clock(start, stop, 1.0 * NS, 3)
    # rise: flag reaches 90% at 1.29 ns, flag_n 10% at 1.24 ns
    # fall: flag_n reaches 90% at 3.69 ns, flag 10% at 3.81 ns
    flag = swing(start, 0.0, [(1.20 * NS, 1.30 * NS, VDD), (3.72 * NS, 3.82 * NS, 0.0)])
    flag_n = swing(start, VDD, [(1.15 * NS, 1.25 * NS, 0.0), (3.60 * NS, 3.70 * NS, VDD)])
    return waveforms(start, stop, clk, flag, flag_n)


def single_cycle(flag_done, flag_n_done):
    """Edge at 0 ns, outputs finish their 90% swing at the given times."""
    start, stop = -0.5 * NS, 2.5 * NS
    clk = clock(start, stop, 0.0, 1)
    flag_begin = flag_done - 0.9 * 50 * PS
    flag_n_begin = flag_n_done - 0.9 * 50 * PS
    flag = swing(start, 0.0, [(flag_begin, flag_begin + 50 * PS, VDD)])
    flag_n = swing(start, VDD, [(flag_n_begin, flag_n_begin + 50 * PS, 0.0)])
    return waveforms(start, stop, clk, flag, flag_n)


# edges and known crossings


def test_rising_edges_at_the_half_supply_crossing():
    t, clk, _, _ = toggling_run()
    assert rising_edges(t, clk, VDD) == pytest.approx([1.0 * NS, 3.5 * NS, 6.0 * NS], abs=1e-15)


def test_known_crossing_exact_to_a_picosecond():
    t, clk, flag, flag_n = toggling_run()
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1, 0, 0])
    assert reading.unjudged == []
    assert [cycle.right for cycle in reading.cycles] == [True, True, True]
    first, second, third = reading.delays
    assert first == pytest.approx(0.29 * NS, abs=PS)
    assert second == pytest.approx(0.31 * NS, abs=PS)
    assert third is None


def test_swapped_clock_edge_is_caught():
    t, clk, flag, flag_n = toggling_run()
    with pytest.raises(ClockEdgeError):
        read_cycles(t, VDD - clk, flag, flag_n, VDD, [1, 0, 0])


def test_output_done_before_its_edge_is_caught():
    start, stop = 0.0, 3.5 * NS
    clk = clock(start, stop, 1.0 * NS, 1)
    flag = swing(start, 0.0, [(0.90 * NS, 0.96 * NS, VDD)])
    flag_n = swing(start, VDD, [(1.15 * NS, 1.25 * NS, 0.0)])
    t, clk, flag, flag_n = waveforms(start, stop, clk, flag, flag_n)
    with pytest.raises(ClockEdgeError, match="flag"):
        read_cycles(t, clk, flag, flag_n, VDD, [1], period=PERIOD)


# the later of the two outputs


@pytest.mark.parametrize(
    "flag_done, flag_n_done",
    [(0.92 * NS, 0.80 * NS), (0.80 * NS, 0.92 * NS)],
    ids=["flag-later", "flag_n-later"],
)
def test_delay_is_the_later_output(flag_done, flag_n_done):
    t, clk, flag, flag_n = single_cycle(flag_done, flag_n_done)
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1], period=PERIOD)
    assert reading.delays[0] == pytest.approx(0.92 * NS, abs=PS)


# worst case


@pytest.mark.parametrize("values", [[0.30 * NS, None, 0.55 * NS], [0.55 * NS, None, 0.30 * NS]])
def test_worst_of_unequal_values(values):
    assert worst(values) == 0.55 * NS


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_over_cycles_in_both_orders(slow_first):
    start, stop = 0.0, 8.5 * NS
    clk = clock(start, stop, 1.0 * NS, 3)
    first, second = (0.45, 0.25) if slow_first else (0.25, 0.45)
    flag = swing(start, 0.0, [(1.0 * NS, (1.0 + first) * NS, VDD), (3.5 * NS, (3.5 + second) * NS, 0.0)])
    flag_n = swing(start, VDD, [(1.0 * NS, 1.1 * NS, 0.0), (3.5 * NS, 3.6 * NS, VDD)])
    t, clk, flag, flag_n = waveforms(start, stop, clk, flag, flag_n)
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1, 0, 0])
    # flag crosses 90% or 10% at nine tenths of its ramp
    assert worst(reading.delays) == pytest.approx(0.9 * 0.45 * NS, abs=PS)


def test_worst_of_nothing_raises():
    with pytest.raises(DelayError):
        worst([])
    with pytest.raises(DelayError):
        worst([None, None])


# decisions


def test_wrong_decision_is_counted():
    t, clk, flag, flag_n = toggling_run()
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1, 1, 0])
    assert reading.wrong == 1
    assert [cycle.right for cycle in reading.cycles] == [True, False, True]
    assert [cycle.decision for cycle in reading.cycles] == [1, 0, 0]


def test_missing_transition_gives_none():
    start, stop = 0.0, 8.5 * NS
    clk = clock(start, stop, 1.0 * NS, 3)
    t, clk, flag, flag_n = waveforms(start, stop, clk, [(start, 0.0), (stop, 0.0)],
                                     [(start, VDD), (stop, VDD)])
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1, 0, 0])
    assert reading.delays == [None, None, None]
    assert reading.wrong == 1


def test_output_at_no_valid_level_is_wrong():
    start, stop = 0.0, 3.5 * NS
    clk = clock(start, stop, 1.0 * NS, 1)
    flag = swing(start, 0.0, [(1.1 * NS, 1.3 * NS, 0.5 * VDD)])
    flag_n = swing(start, VDD, [(1.1 * NS, 1.3 * NS, 0.0)])
    t, clk, flag, flag_n = waveforms(start, stop, clk, flag, flag_n)
    reading = read_cycles(t, clk, flag, flag_n, VDD, [1], period=PERIOD)
    assert reading.cycles[0].decision is None
    assert reading.cycles[0].delay is None
    assert reading.wrong == 1


def test_last_edge_without_a_full_period_is_reported():
    t, clk, flag, flag_n = toggling_run()
    short = t <= 8.0 * NS
    found = decisions(t[short], clk[short], flag[short], flag_n[short], VDD)
    assert [decision.judged for decision in found] == [True, True, False]
    reading = read_cycles(t[short], clk[short], flag[short], flag_n[short], VDD, [1, 0, 0])
    assert len(reading.cycles) == 2
    assert reading.unjudged == [pytest.approx(6.0 * NS, abs=1e-15)]
    reading = read_cycles(t[short], clk[short], flag[short], flag_n[short], VDD, [1, 0])
    assert reading.unjudged == [pytest.approx(6.0 * NS, abs=1e-15)]


# missing and garbled input


def test_expected_count_must_match_the_edges():
    t, clk, flag, flag_n = toggling_run()
    with pytest.raises(DelayError, match="expected"):
        read_cycles(t, clk, flag, flag_n, VDD, [1, 0])
    with pytest.raises(DelayError):
        read_cycles(t, clk, flag, flag_n, VDD, [1, 0, 2])


def test_clock_without_rising_edge_raises():
    t = np.linspace(0, 5 * NS, 101)
    low = np.zeros_like(t)
    with pytest.raises(DelayError, match="no rising edge"):
        read_cycles(t, low, low, low + VDD, VDD, [])


@pytest.mark.parametrize("damage", ["length", "nan", "time", "supply"])
def test_garbled_waveforms_raise(damage):
    t, clk, flag, flag_n = toggling_run()
    vdd = VDD
    if damage == "length":
        flag = flag[:-1]
    elif damage == "nan":
        flag_n = flag_n.copy()
        flag_n[100] = np.nan
    elif damage == "time":
        t = t[::-1]
    else:
        vdd = 0.0
    with pytest.raises(DelayError):
        read_cycles(t, clk, flag, flag_n, vdd, [1, 0, 0])
