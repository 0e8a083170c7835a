"""Decisions and clock-to-output delay of the comparator flag pair."""

from dataclasses import dataclass

import numpy as np

HIGH = 0.9
LOW = 0.1


class DelayError(ValueError):
    pass


class ClockEdgeError(DelayError):
    pass


class LateDecisionError(ClockEdgeError):
    """Outputs that settle after the falling edge that follows their rising edge."""

    def __init__(self, edge, done, fall):
        super().__init__(f"outputs settle at {done:.4e} s, after the falling edge at {fall:.4e} s "
                         f"that follows the rising edge at {edge:.4e} s")
        self.edge, self.done, self.fall = edge, done, fall


@dataclass(frozen=True)
class Decision:
    edge: float
    sample_time: float
    level: int | None
    judged: bool


@dataclass(frozen=True)
class Cycle:
    edge: float
    expected: int
    decision: int | None
    right: bool
    delay: float | None


@dataclass
class Reading:
    cycles: list
    unjudged: list

    @property
    def wrong(self):
        return sum(1 for cycle in self.cycles if not cycle.right)

    @property
    def delays(self):
        return [cycle.delay for cycle in self.cycles]


def crossings(t, y, level, rising=True):
    """Interpolated times where y passes level in one direction."""
    difference = np.asarray(y, dtype=float) - level
    before, after = difference[:-1], difference[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    start, stop = t[index], t[index + 1]
    fraction = before[index] / (before[index] - after[index])
    return start + (stop - start) * fraction


def check_waveforms(t, *waveforms, error=DelayError):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise error("time needs at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise error("time must be finite and non-decreasing")
    arrays = []
    for waveform in waveforms:
        array = np.asarray(waveform, dtype=float)
        if array.shape != t.shape:
            raise error(f"waveform has {array.size} points, time has {t.size}")
        if not np.all(np.isfinite(array)):
            raise error("waveform holds NaN or infinite values")
        arrays.append(array)
    return t, arrays


def rising_edges(t, clk, vdd):
    """50% upward crossings of the clock, linearly interpolated."""
    if not vdd > 0:
        raise DelayError(f"supply must be positive, got {vdd}")
    t, (clk,) = check_waveforms(t, clk)
    return crossings(t, clk, 0.5 * vdd, rising=True)


def _edge_starts(t, clk, vdd, edges):
    # The decision is sampled where the next clock edge starts (its 10% point),
    # before the outputs can respond to it.
    starts = crossings(t, clk, LOW * vdd, rising=True)
    result = []
    for edge in edges:
        earlier = starts[starts <= edge]
        result.append(earlier[-1] if earlier.size else t[0])
    return np.array(result)


def flag_level(flag, flag_n, vdd):
    """1 or 0 where both outputs sit within 10% of their rails, None otherwise."""
    if flag > HIGH * vdd and flag_n < LOW * vdd:
        return 1
    if flag < LOW * vdd and flag_n > HIGH * vdd:
        return 0
    return None


def _period(edges, period):
    if period is not None:
        if not period > 0:
            raise DelayError(f"clock period must be positive, got {period}")
        return float(period)
    if edges.size < 2:
        raise DelayError("a single rising edge and no clock period given")
    return float(np.median(np.diff(edges)))


def decisions(t, clk, flag, flag_n, vdd, period=None):
    """Flag level at the end of every rising-edge cycle.

    The level is sampled just before the next rising edge, or at the end of the
    run for the last edge, which is judged only when a full clock period
    follows it. Level 1 means flag above 90% and flag_n below 10% of vdd, 0 the
    mirror, None anything else.
    """
    edges = rising_edges(t, clk, vdd)
    t, (clk, flag, flag_n) = check_waveforms(t, clk, flag, flag_n)
    if edges.size == 0:
        raise DelayError("clock has no rising edge")
    period = _period(edges, period)
    starts = _edge_starts(t, clk, vdd, edges)

    result = []
    for index, edge in enumerate(edges):
        if index + 1 < edges.size:
            sample_time, judged = starts[index + 1], True
        else:
            sample_time = t[-1]
            judged = t[-1] - edge >= period * (1 - 1e-9)
        level = flag_level(np.interp(sample_time, t, flag), np.interp(sample_time, t, flag_n), vdd)
        result.append(Decision(float(edge), float(sample_time), level, bool(judged)))
    return result


def completion_time(t, waveform, level, rising, start, stop):
    """First time that waveform passes level in one direction inside [start, stop], or None."""
    times = crossings(t, waveform, level, rising)
    times = times[(times >= start) & (times <= stop)]
    return times[0] if times.size else None


def read_cycles(t, clk, flag, flag_n, vdd, expected, period=None):
    """Judge every rising clock edge against its expected flag value.

    `expected` holds one value per rising edge from the first, either for
    every edge in the run or for the judged ones only. An edge without a full
    clock period after it is listed in `unjudged`.
    """
    found = decisions(t, clk, flag, flag_n, vdd, period)
    t, (clk, flag, flag_n) = check_waveforms(t, clk, flag, flag_n)
    judged = [decision for decision in found if decision.judged]
    expected = list(expected)
    if len(expected) not in (len(found), len(judged)):
        raise DelayError(
            f"{len(expected)} expected values for {len(found)} rising edges "
            f"({len(judged)} judged)"
        )
    for value in expected:
        if value not in (0, 1):
            raise DelayError(f"expected values must be 0 or 1, got {value!r}")

    edges = np.array([decision.edge for decision in found])
    starts = _edge_starts(t, clk, vdd, edges)
    falls = crossings(t, clk, 0.5 * vdd, rising=False)

    cycles = []
    for index, decision in enumerate(judged):
        if index == 0:
            before = flag_level(np.interp(starts[0], t, flag), np.interp(starts[0], t, flag_n), vdd)
        else:
            before = judged[index - 1].level
        delay = None
        if decision.level is not None and decision.level != before:
            delay = _delay(t, flag, flag_n, vdd, decision, starts[index], falls)
        cycles.append(
            Cycle(decision.edge, expected[index], decision.level,
                  decision.level == expected[index], delay)
        )
    unjudged = [decision.edge for decision in found if not decision.judged]
    return Reading(cycles, unjudged)


def _delay(t, flag, flag_n, vdd, decision, start, falls):
    rising = decision.level == 1
    completions = {
        "flag": completion_time(t, flag, (HIGH if rising else LOW) * vdd, rising, start,
                            decision.sample_time),
        "flag_n": completion_time(t, flag_n, (LOW if rising else HIGH) * vdd, not rising, start,
                              decision.sample_time),
    }
    for name, time in completions.items():
        if time is None or time < decision.edge:
            raise ClockEdgeError(
                f"{name} completes its swing before the rising edge at {decision.edge:.4e} s"
            )
    done = max(completions.values())

    # The latch holds its outputs while the clock is low, so a swing that ends
    # after the falling edge belongs to the next rising edge (an inverted clock).
    later = falls[falls > decision.edge]
    if later.size and done > later[0]:
        raise LateDecisionError(float(decision.edge), float(done), float(later[0]))
    return float(done - decision.edge)


def worst(values):
    present = [value for value in values if value is not None]
    if not present:
        raise DelayError("no delay to take the worst of")
    return max(present)
