"""Delay fit of the behavioural model, its agreement with the transistors, and its readers."""

import math
import re

import numpy as np

from romslice.bench import read_run

FIT_MV = (4.0, 20.0, 100.0)
CHECK_MV = (2.0, 10.0, 50.0)
REFERENCE_MV = 10.0


class ModelError(ValueError):
    pass


def fit_delay(overdrives_mv, delays_ns):
    """Least-squares fit of delay = delay10 - tau * ln(overdrive / 10 mV).

    Returns (delay10_ns, tau_ns). A regenerative latch gains a time constant for every
    factor e less overdrive, so the curve is a straight line in the log of the overdrive.
    """
    overdrives = np.asarray(overdrives_mv, dtype=float)
    delays = np.asarray(delays_ns, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1:
        raise ModelError("overdrives and delays must be two lists of one length")
    if overdrives.size < 2:
        raise ModelError("the fit needs at least two overdrives")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise ModelError("overdrives and delays must be finite")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise ModelError("overdrives and delays must be positive")
    if np.unique(overdrives).size < 2:
        raise ModelError("the fit needs two different overdrives")
    x = np.log(overdrives / REFERENCE_MV)
    slope, intercept = np.polyfit(x, delays, 1)
    return float(intercept), float(-slope)


def model_delay(overdrive_mv, delay10_ns, tau_ns, delay_min_ns=0.0):
    """The model's delay at one overdrive, as romslice_model.sv computes it."""
    magnitude = max(abs(overdrive_mv), 1e-6)
    return max(delay10_ns - tau_ns * math.log(magnitude / REFERENCE_MV), delay_min_ns)


def error_pct(model_ns, channel_ns):
    """Worst relative error of the model over the channel's delays, in percent."""
    if set(model_ns) != set(channel_ns):
        raise ModelError(f"model points {sorted(model_ns)} differ from channel points "
                         f"{sorted(channel_ns)}")
    if not channel_ns:
        raise ModelError("no delay to compare")
    worst = None
    for overdrive, channel in channel_ns.items():
        if not channel > 0 or not math.isfinite(channel):
            raise ModelError(f"channel delay at {overdrive} mV is {channel}")
        error = abs(model_ns[overdrive] - channel) / channel * 100
        if not math.isfinite(error):
            raise ModelError(f"model delay at {overdrive} mV is {model_ns[overdrive]}")
        worst = error if worst is None else max(worst, error)
    return worst


def level_delays(t, clk, flag, flag_n, vdd, expected, levels, settle_cycles):
    """Mean delay of each overdrive level of an alternating run, in ns.

    `levels` lists (overdrive_mv, first_edge, count): the decisions of edges first_edge to
    first_edge + count - 1, of which the first settle_cycles are left out. Every decision
    of a level must be right and move the flag.
    """
    # the operating point can leave the SR latch undecided, which the first edge resolves
    reading = read_run(t, clk, flag, flag_n, vdd, expected)
    cycles = reading.cycles
    result = {}
    for overdrive, first, count in levels:
        if count <= settle_cycles:
            raise ModelError(f"level {overdrive} mV has no cycle after settling")
        if first + count > len(cycles):
            raise ModelError(f"level {overdrive} mV runs past the {len(cycles)} judged cycles")
        kept = cycles[first + settle_cycles:first + count]
        wrong = [cycle.edge for cycle in kept if not cycle.right]
        if wrong:
            raise ModelError(f"{len(wrong)} wrong decision(s) at {overdrive} mV")
        if any(cycle.delay is None for cycle in kept):
            raise ModelError(f"a decision at {overdrive} mV did not move the flag")
        result[overdrive] = float(np.mean([cycle.delay for cycle in kept])) * 1e9
    return result


DELAY_LINE = re.compile(r"^delay overdrive_mv=(\S+) delay_ns=(\S+)$")
RAMP_LINE = re.compile(r"^ramp index=(\d+) latency_ns=(\S+)$")


def read_model_log(text, ramps):
    """Delays and ramp latencies printed by model_tb.sv; anything else is an error."""
    delays = {}
    latencies = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD info") or "$finish called" in line:
            continue
        match = DELAY_LINE.match(line)
        if match:
            delays[float(match.group(1))] = _number(match.group(2), line)
            continue
        match = RAMP_LINE.match(line)
        if match:
            latencies[int(match.group(1))] = _number(match.group(2), line)
            continue
        if line == "done":
            finished = True
            continue
        raise ModelError(f"model bench printed: {line}")
    if not finished:
        raise ModelError("the model bench did not finish")
    missing = [overdrive for overdrive in FIT_MV + CHECK_MV if overdrive not in delays]
    if missing:
        raise ModelError(f"no model delay at {missing} mV")
    if sorted(latencies) != list(range(ramps)):
        raise ModelError(f"{len(latencies)} of {ramps} ramp latencies")
    return delays, [latencies[index] for index in range(ramps)]


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise ModelError(f"not finite in: {line}")
    return value


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Figures printed by an ngspice deck as `name = value`; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            found[match.group(1)] = _number(match.group(2), line)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing from the log: {', '.join(missing)}")
    return found
