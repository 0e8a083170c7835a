"""Common mode sampled ahead of the clock edges, and its settling after power-up."""

import numpy as np

from romslice.delay import DelayError, check_waveforms, rising_edges


class CommonModeError(ValueError):
    pass


class SettleError(CommonModeError):
    pass


def sample_times(t, clk, vdd, lead=50e-12):
    """Times `lead` ahead of every rising 50% clock crossing.

    An edge closer than `lead` to the start of the run has no sample and is
    left out, so the times and the values from sample_before_edges always
    match.
    """
    if not lead >= 0:
        raise CommonModeError(f"lead must not be negative, got {lead}")
    try:
        edges = rising_edges(t, clk, vdd)
    except DelayError as error:
        raise CommonModeError(str(error)) from None
    if edges.size == 0:
        raise CommonModeError("clock has no rising edge")
    times = edges - lead
    times = times[times >= t[0]]
    if times.size == 0:
        raise CommonModeError("every rising edge is closer than the lead to the start of the run")
    return times


def sample_before_edges(t, clk, vdd, signal, lead=50e-12):
    try:
        t, (clk, signal) = check_waveforms(t, clk, signal)
    except DelayError as error:
        raise CommonModeError(str(error)) from None
    return np.interp(sample_times(t, clk, vdd, lead), t, signal)


def settle_time(sample_times, samples, start, band=0.030, hold=400e-9):
    """Time from `start` to the first sample that stays settled.

    A sample is settled when it and every later sample lie within +-band and
    the run goes on for at least `hold` after it. Samples before `start` are
    not considered.
    """
    times = np.asarray(sample_times, dtype=float)
    values = np.asarray(samples, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise SettleError(f"{times.size} sample times for {values.size} samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SettleError("samples hold NaN or infinite values")
    if np.any(np.diff(times) < 0):
        raise SettleError("sample times must be non-decreasing")
    if not (band > 0 and hold >= 0 and np.isfinite(start)):
        raise SettleError(f"bad settling limits: start {start}, band {band}, hold {hold}")

    keep = times >= start
    times, values = times[keep], values[keep]
    if times.size == 0:
        raise SettleError("no sample after the start")

    outside = np.nonzero(np.abs(values) > band)[0]
    candidate = outside[-1] + 1 if outside.size else 0
    if candidate == times.size:
        raise SettleError(
            f"never settles: the last sample at {times[-1]:.4e} s is {values[-1]:+.4f} V"
        )
    covered = times[-1] - times[candidate]
    if covered < hold - 1e-15:
        raise SettleError(
            f"undecided: the run covers {covered:.4e} s after the sample at "
            f"{times[candidate]:.4e} s, the hold is {hold:.4e} s"
        )
    return float(times[candidate] - start)
