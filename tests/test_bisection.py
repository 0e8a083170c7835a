import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from romslice.bisection import BisectionError, bisect_offset
from romslice.offset import OffsetBench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LOW, HIGH, STEPS = -0.040, 0.040, 10


class Comparator:
    """Flags below its offset, four decisions per call."""

    def __init__(self, offset):
        self.offset = offset
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return [1 if value < self.offset else 0] * 4


def seeded_offset(seed):
    return np.random.default_rng(seed).normal(0.0, 0.010)


OFFSETS = np.random.default_rng(2024).uniform(-0.030, 0.030, 8)


# search


@pytest.mark.parametrize("offset", OFFSETS, ids=[f"{value * 1e3:+.3f}mV" for value in OFFSETS])
def test_known_offset_within_the_requested_bound(offset):
    # The two end checks come on top of the steps, so the final interval is
    # (high - low) / 2**steps wide and the midpoint lies within half of it.
    found = bisect_offset(Comparator(offset), LOW, HIGH, STEPS)
    assert abs(found - offset) <= (HIGH - LOW) / 2**STEPS


@pytest.mark.parametrize("offset", OFFSETS, ids=[f"{value * 1e3:+.3f}mV" for value in OFFSETS])
def test_known_offset_within_half_the_final_interval(offset):
    comparator = Comparator(offset)
    found = bisect_offset(comparator, LOW, HIGH, STEPS)
    assert abs(found - offset) <= (HIGH - LOW) / 2 ** (STEPS - 1)
    assert comparator.calls[:2] == [LOW, HIGH]
    assert len(comparator.calls) == STEPS + 2


def test_same_seed_gives_the_same_offset():
    first = bisect_offset(Comparator(seeded_offset(11)), LOW, HIGH, STEPS)
    again = bisect_offset(Comparator(seeded_offset(11)), LOW, HIGH, STEPS)
    other = bisect_offset(Comparator(seeded_offset(12)), LOW, HIGH, STEPS)
    assert first == again
    assert other != first


# missing and disagreeing decisions


@pytest.mark.parametrize("empty", [None, []], ids=["none", "empty"])
def test_step_without_decision_raises(empty):
    comparator = Comparator(0.005)

    def decide(value):
        return empty if len(comparator.calls) == 4 else comparator(value)

    with pytest.raises(BisectionError, match="no decision"):
        bisect_offset(decide, LOW, HIGH, STEPS)


def test_disagreeing_decisions_raise():
    comparator = Comparator(0.005)

    def decide(value):
        decisions = comparator(value)
        return [1, 0, 1, 1] if len(comparator.calls) == 3 else decisions

    with pytest.raises(BisectionError, match="disagree"):
        bisect_offset(decide, LOW, HIGH, STEPS)


@pytest.mark.parametrize("offset", [-0.050, 0.050], ids=["never-flags", "always-flags"])
def test_ends_that_do_not_bracket_raise(offset):
    with pytest.raises(BisectionError, match="end"):
        bisect_offset(Comparator(offset), LOW, HIGH, STEPS)


@pytest.mark.parametrize("bad", [[2], ["1"], [True]])
def test_decision_that_is_not_a_bit_raises(bad):
    with pytest.raises(BisectionError):
        bisect_offset(lambda value: bad, LOW, HIGH, STEPS)


def test_bad_limits_raise():
    with pytest.raises(BisectionError):
        bisect_offset(Comparator(0.0), 0.040, -0.040, STEPS)
    with pytest.raises(BisectionError):
        bisect_offset(Comparator(0.0), LOW, HIGH, 0)


# offset driver


def run_driver(tmp_path, deck, *extra):
    out = tmp_path / "offset.txt"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "romslice.offset", "--deck", str(CASES / deck), "--source", "vin",
         "--clock-period", "2.5e-9", "--out", str(out), *extra],
        cwd=tmp_path, env=environment, capture_output=True, text=True,
    )
    return result, out


def test_driver_finds_the_known_offset(tmp_path):
    result, out = run_driver(tmp_path, "offset_comparator.sp")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("offset_mv = ")
    offset = float(lines[0].split("=")[1])
    assert abs(offset - 3.217) <= 0.1
    assert out.read_text().splitlines()[-1] == lines[0]


@pytest.mark.parametrize("deck", ["offset_late_failure.sp", "offset_no_operating_point.sp"])
def test_driver_fails_when_the_transient_fails(tmp_path, deck):
    result, out = run_driver(tmp_path, deck)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
    assert "no decision" in result.stderr
    assert out.read_text().splitlines()[-1].startswith("error = ")


def test_driver_fails_on_a_missing_deck_or_source(tmp_path):
    result, _ = run_driver(tmp_path, "absent.sp")
    assert result.returncode != 0 and "not found" in result.stderr
    result, _ = run_driver(tmp_path, "offset_comparator.sp", "--source", "vmissing")
    assert result.returncode != 0 and "vmissing" in result.stderr


class ShortRun:
    """Stands in for ngspice and ends every transient after 7 ns without a message."""

    def __init__(self):
        self.time = np.linspace(0.0, 7e-9, 701)

    def command(self, text):
        return []

    def current_plot(self):
        return "tran1"

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "v(clk)":
            return 1.8 * (np.mod(self.time, 2.5e-9) < 1.25e-9)
        return np.full_like(self.time, 1.8 if name in ("v(flag)", "v(vdda)") else 0.0)


def test_transient_that_stops_early_gives_no_decision():
    bench = OffsetBench(ShortRun(), CASES / "offset_comparator.sp", "vin", 2.5e-9)
    assert bench.decide(0.0) is None
    assert "stopped" in bench.reason


def test_driver_checks_a_probe_at_zero_input(tmp_path):
    result, out = run_driver(tmp_path, "offset_comparator.sp", "--probe", "v(vdda)")
    assert result.returncode == 0, result.stderr
    probe = [line for line in out.read_text().splitlines() if line.startswith("probe = ")]
    assert probe == ["probe = 1.8 before, 1.8 after"]


def test_driver_fails_on_a_probe_it_cannot_read(tmp_path):
    result, _ = run_driver(tmp_path, "offset_comparator.sp", "--probe", "v(nowhere)")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
