"""Figures of the power-down bench: standby current, flags held off, wake-up time and decisions after it."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from romslice.bench import WAVES, BenchError, check_log, expected_flags, supply
from romslice.delay import HIGH, LOW, check_waveforms, completion_time, crossings, decisions
from romslice.rawfile import read_raw

LIMIT = 1.2e-9
PROOF = 40
CLEAR_ALLOWANCE = 2e-9
STANDBY_WINDOW = 100e-9


@dataclass(frozen=True)
class Step:
    edge: float
    expected: int
    level: int | None
    settle: float | None

    @property
    def right(self):
        return self.level == self.expected

    @property
    def valid(self):
        return self.right and self.settle is not None and self.settle <= LIMIT


def enable_edges(t, en, vccd):
    """Times where en falls through and then rises back through half of vccd."""
    falls = crossings(t, en, 0.5 * vccd, rising=False)
    rises = crossings(t, en, 0.5 * vccd, rising=True)
    if falls.size == 0:
        raise BenchError("en never falls")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError("en never rises after it falls")
    return float(falls[0]), float(rises[0])


def standby_current(t, current, stop, window=STANDBY_WINDOW):
    """Mean current drawn from a source over `window` before `stop`.

    ngspice gives a source that delivers current a negative current, so the sign is turned.
    """
    keep = (t >= stop - window) & (t <= stop)
    if np.count_nonzero(keep) < 2 or t[keep][-1] - t[keep][0] < 0.99 * window:
        raise BenchError(f"the power-down holds less than {window * 1e9:.0f} ns of waveform")
    drawn = -current[keep]
    return float(np.trapezoid(drawn, t[keep]) / (t[keep][-1] - t[keep][0]))


def held_off_errors(t, flag, flag_n, vdd, start, stop):
    """Intervals inside [start, stop] where flag is not below or flag_n not above half of vdd."""
    keep = (t >= start) & (t <= stop)
    bad = (flag[keep] >= 0.5 * vdd) | (flag_n[keep] <= 0.5 * vdd)
    if bad.size == 0:
        raise BenchError("no waveform inside the power-down")
    return int(bad[0]) + int(np.count_nonzero(bad[1:] & ~bad[:-1]))


def steps_after(t, clk, flag, flag_n, vdd, expected, start):
    """Each judged edge after `start` with its level and the time both outputs took to swing.

    The level is read as the channel bench reads it, just before the next edge. A decision that
    moves the pair settles when the later of flag and flag_n passes 90% of its swing. A pair that
    does not move, or moves before its edge, has no settle time.
    """
    found = decisions(t, clk, flag, flag_n, vdd)
    starts = crossings(t, clk, LOW * vdd, rising=True)
    steps = []
    previous = None
    for decision, value in zip(found, expected):
        if decision.edge <= start or not decision.judged:
            previous = decision.level
            continue
        settle = None
        if decision.level is not None and previous is not None and decision.level != previous:
            begin = starts[starts <= decision.edge]
            begin = begin[-1] if begin.size else decision.edge
            rising = decision.level == 1
            times = [
                completion_time(t, flag, (HIGH if rising else LOW) * vdd, rising, begin,
                                decision.sample_time),
                completion_time(t, flag_n, (LOW if rising else HIGH) * vdd, not rising, begin,
                                decision.sample_time),
            ]
            if all(time is not None and time >= decision.edge for time in times):
                settle = max(times) - decision.edge
        steps.append(Step(decision.edge, value, decision.level, settle))
        previous = decision.level
    return steps


def wake_index(steps, proof=PROOF):
    """Index of the first step that starts `proof` valid decisions in a row, or None."""
    first = None
    run = 0
    for index in range(len(steps) - 1, -1, -1):
        run = run + 1 if steps[index].valid else 0
        if run >= proof:
            first = index
    return first


def flag_rises(t, flag, vdd, start, stop):
    """Upward crossings of flag through half of vdd inside (start, stop)."""
    times = crossings(t, flag, 0.5 * vdd, rising=True)
    return int(np.count_nonzero((times > start) & (times < stop)))


def powerdown(folder, proof=PROOF):
    raw = read_raw(os.path.join(folder, WAVES))
    t = raw["time"]
    t, (clk, flag, flag_n, en, current) = check_waveforms(
        t, raw["clk"], raw["flag"], raw["flag_n"], raw["en"], raw["i(vdd)"], error=BenchError)
    vdd = supply(raw)
    vccd = float(os.environ.get("SIGNOFF_VCCD", np.max(en)))
    if not vccd > 0:
        raise BenchError(f"en never rises above 0 V (vccd {vccd})")
    off, on = enable_edges(t, en, vccd)

    edges = np.array([decision.edge for decision in decisions(t, clk, flag, flag_n, vdd)])
    expected = expected_flags(raw, edges)
    steps = steps_after(t, clk, flag, flag_n, vdd, expected, on)
    if len(steps) < proof:
        raise BenchError(f"only {len(steps)} judged edges after en rises, {proof} needed")
    if not any(step.right for step in steps):
        raise BenchError("no right decision after en rises")
    first = wake_index(steps, proof)
    if first is None:
        raise BenchError(f"no {proof} right decisions within {LIMIT * 1e9:.1f} ns in a row "
                         "after en rises")

    # Flags with no decision behind them: a rise between en rising and the first edge, and a set
    # where the input asked for none before the wake-up point (after it they count as wrong).
    woken = steps[first:]
    errors = held_off_errors(t, flag, flag_n, vdd, off + CLEAR_ALLOWANCE, on)
    errors += flag_rises(t, flag, vdd, on, steps[0].edge)
    errors += sum(1 for step in steps[:first] if step.level == 1 and step.expected == 0)

    figures = {
        "idd_off_ua": standby_current(t, current, on) * 1e6,
        "flag_errors": errors,
        "wakeup_ns": (woken[0].edge - on) * 1e9,
        "wrong": sum(1 for step in woken if not step.right),
        "delay_ns": max(step.settle for step in woken if step.valid) * 1e9,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        check_log(args.folder)
        figures = powerdown(args.folder)
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise BenchError(f"figures not finite: {', '.join(bad)}")
    except Exception as error:  # every failure must fail the bench, never print a figure
        print(f"powerdown: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
