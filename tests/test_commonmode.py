import numpy as np
import pytest

from romslice.commonmode import (
    CommonModeError,
    SettleError,
    sample_before_edges,
    sample_times,
    settle_time,
)

VDD = 1.8
PERIOD = 2.5e-9
NS = 1e-9


def square_clock(t, first_edge, rise=20e-12):
    """Clock with 50% rising crossings at first_edge + k * PERIOD and 50% duty."""
    phase = np.mod(t - first_edge + rise / 2, PERIOD)
    high = PERIOD / 2
    return VDD * np.clip(
        np.minimum(phase / rise, (high + rise - phase) / rise), 0.0, 1.0
    ) * (t >= first_edge - rise / 2)


def fine_grid(stop):
    return np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)


# sampling


def test_samples_taken_a_lead_before_each_edge():
    t = fine_grid(20 * NS)
    clk = square_clock(t, 1.0 * NS)
    ramp = t * 1e6
    values = sample_before_edges(t, clk, VDD, ramp, lead=50e-12)
    edges = 1.0 * NS + PERIOD * np.arange(8)
    assert values == pytest.approx((edges - 50e-12) * 1e6, abs=1e-9)
    assert sample_times(t, clk, VDD) == pytest.approx(edges - 50e-12, abs=1e-15)


def test_edge_closer_than_the_lead_to_the_start_has_no_sample():
    t = fine_grid(10 * NS)
    clk = square_clock(t, 0.03 * NS)
    times = sample_times(t, clk, VDD, lead=50e-12)
    assert times[0] == pytest.approx(2.48 * NS, abs=1e-15)
    assert len(sample_before_edges(t, clk, VDD, t, lead=50e-12)) == len(times)


def test_no_rising_edge_raises():
    t = fine_grid(5 * NS)
    with pytest.raises(CommonModeError, match="no rising edge"):
        sample_before_edges(t, np.zeros_like(t), VDD, t)


@pytest.mark.parametrize("damage", ["length", "nan", "lead"])
def test_garbled_sampling_input_raises(damage):
    t = fine_grid(5 * NS)
    clk = square_clock(t, 1.0 * NS)
    signal, lead = np.zeros_like(t), 50e-12
    if damage == "length":
        signal = signal[:-3]
    elif damage == "nan":
        signal[10] = np.nan
    else:
        lead = -1e-12
    with pytest.raises(CommonModeError):
        sample_before_edges(t, clk, VDD, signal, lead=lead)


# settling


def test_known_settle_time_found_exactly():
    times = np.arange(0, 1000) * PERIOD
    samples = np.where(times < 110 * NS, 0.2, 0.01)
    assert settle_time(times, samples, start=10 * NS) == pytest.approx(100 * NS, abs=1e-18)


def test_spikes_between_samples_still_settle():
    t = fine_grid(1000 * NS)
    clk = square_clock(t, 1.0 * NS)
    decay = 0.3 * np.exp(-t / (40 * NS))
    # A 0.5 V spike in the middle of every clock-low phase, far from the samples
    spike_phase = np.mod(t - 1.0 * NS - 0.75 * PERIOD, PERIOD)
    spikes = 0.5 * (spike_phase < 100e-12)
    signal = decay + spikes
    assert np.max(np.abs(signal[t > 500 * NS])) > 0.4
    times = sample_times(t, clk, VDD)
    values = sample_before_edges(t, clk, VDD, signal)
    settled = settle_time(times, values, start=0.0)
    first = times[np.argmax(0.3 * np.exp(-times / (40 * NS)) <= 0.030)]
    assert settled == pytest.approx(first, abs=1e-15)


def test_late_drift_fails():
    times = np.arange(0, 1000) * PERIOD
    samples = np.where(times < 50 * NS, 0.2, 0.0)
    samples[times > 2000 * NS] = 0.05
    # the drift lies well past the hold window of the early candidate at 50 ns
    assert 2000 * NS - 50 * NS > 400 * NS
    with pytest.raises(SettleError, match="never settles"):
        settle_time(times, samples, start=0.0)


def test_drift_that_returns_moves_the_candidate():
    times = np.arange(0, 1000) * PERIOD
    samples = np.zeros_like(times)
    samples[(times > 1000 * NS) & (times < 1100 * NS)] = 0.05
    later = times[times >= 1100 * NS][0]
    assert settle_time(times, samples, start=0.0) == pytest.approx(later, abs=1e-18)


def test_run_without_a_sample_fails():
    with pytest.raises(SettleError, match="no sample"):
        settle_time([], [], start=0.0)
    with pytest.raises(SettleError, match="no sample"):
        settle_time([1 * NS, 2 * NS], [0.0, 0.0], start=5 * NS)


def test_run_shorter_than_the_hold_is_undecided():
    times = np.arange(0, 100) * PERIOD
    samples = np.where(times < 20 * NS, 0.2, 0.0)
    with pytest.raises(SettleError, match="undecided"):
        settle_time(times, samples, start=0.0)


@pytest.mark.parametrize("damage", ["length", "nan", "order", "band"])
def test_garbled_settling_input_raises(damage):
    times = np.arange(0, 400) * PERIOD
    samples = np.zeros_like(times)
    band = 0.030
    if damage == "length":
        samples = samples[:-1]
    elif damage == "nan":
        samples[3] = np.nan
    elif damage == "order":
        times = times[::-1]
    else:
        band = 0.0
    with pytest.raises(SettleError):
        settle_time(times, samples, start=0.0, band=band)
