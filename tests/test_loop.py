import numpy as np
import pytest

from romslice.loop import (
    LoopError,
    cmfb_figures,
    downward_crossings,
    main,
    read_columns,
    second_pole,
    worst_margin,
)

FREQUENCY = np.logspace(3, 10, 281)


def response(ratio):
    """Gain and continuous phase in degrees, as the bench writes them."""
    return np.abs(ratio), np.degrees(np.unwrap(np.angle(ratio)))


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def band_pass(gain, zero, pole1, pole2):
    s = 1j * FREQUENCY
    return gain * (s / zero) / ((1 + s / zero) * (1 + s / pole1) * (1 + s / pole2))


def dense_crossings(ratio_of, start, stop):
    """Downward unity crossings of ratio_of(frequency) on a fine grid, with their margins."""
    dense = np.logspace(np.log10(start), np.log10(stop), 400001)
    ratio = ratio_of(dense)
    gain = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    index = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    return [(dense[i], 180 + phase[i]) for i in index]


def write_loop(path, ratio):
    gain, phase = response(ratio)
    lines = ["frequency gain phase"]
    lines += [f"{f:.8e} {g:.8e} {p:.8e}" for f, g, p in zip(FREQUENCY, gain, phase)]
    path.write_text("\n".join(lines) + "\n")


# crossings


def test_single_pole_crossing_and_margin_match_the_closed_form():
    # |T| = 1 at f = fp*sqrt(A^2 - 1); the phase there is -atan(sqrt(A^2 - 1))
    found = downward_crossings(FREQUENCY, *response(single_pole(20.0, 1e6)))
    assert len(found) == 1
    where, margin = found[0]
    root = np.sqrt(20.0**2 - 1)
    assert where == pytest.approx(1e6 * root, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(root)), abs=0.2)


def test_band_pass_upward_crossing_is_not_read():
    # rises through 1 near 15 MHz, falls through it again near 1 GHz
    ratio = band_pass(8.0, 2e6, 150e6, 1.2e9)
    found = downward_crossings(FREQUENCY, *response(ratio))
    assert len(found) == 1
    where, margin = found[0]
    dense = np.logspace(8, 10, 200001)
    s = 1j * dense
    exact = 8.0 * (s / 2e6) / ((1 + s / 2e6) * (1 + s / 150e6) * (1 + s / 1.2e9))
    index = np.argmin(np.abs(np.abs(exact) - 1))
    assert where == pytest.approx(dense[index], rel=5e-3)
    # 90 degrees of the zero, less the three poles, at the crossing
    expected = 180 + 90 - sum(np.degrees(np.arctan(dense[index] / p)) for p in (2e6, 150e6, 1.2e9))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < 90


def test_every_downward_crossing_of_one_loop_is_read():
    # a resonance with Q 10 at 1 GHz lifts the gain over 1 again after the first fall
    s = 1j * FREQUENCY
    ratio = single_pole(3.0, 100e6) / (1 + s / (10 * 1e9) + (s / 1e9) ** 2)
    found = downward_crossings(FREQUENCY, *response(ratio))
    expected = dense_crossings(
        lambda f: 3.0 / (1 + 1j * f / 100e6) / (1 + 1j * f / 10e9 - (f / 1e9) ** 2), 1e3, 1e10)
    assert len(found) == len(expected) == 2
    for (where, margin), (exact, exact_margin) in zip(found, expected):
        assert where == pytest.approx(exact, rel=5e-3)
        assert margin == pytest.approx(exact_margin, abs=1)
    assert found[1][1] < found[0][1]
    assert worst_margin({"peaked": (FREQUENCY, *response(ratio))})[1] == pytest.approx(found[1][0])


def test_loop_under_unity_sets_no_margin_but_cannot_stand_alone():
    under = (FREQUENCY, *response(band_pass(0.8, 2e6, 150e6, 1.2e9)))
    closed = (FREQUENCY, *response(single_pole(20.0, 1e6) / (1 + 1j * FREQUENCY / 30e6)))
    for loops in ({"under": under, "closed": closed}, {"closed": closed, "under": under}):
        assert worst_margin(loops)[0] == "closed"
    with pytest.raises(LoopError, match="no loop's gain falls through 1"):
        worst_margin({"under": under})


def test_gain_over_unity_at_the_last_frequency_is_undecided():
    rising = (FREQUENCY, *response(single_pole(20.0, 1e6) * (1 + 1j * FREQUENCY / 1e7) * 100))
    with pytest.raises(LoopError, match="last frequency"):
        worst_margin({"rising": rising})


def test_worst_margin_is_the_lowest_in_either_order():
    poor = (FREQUENCY, *response(single_pole(20.0, 1e6) / (1 + 1j * FREQUENCY / 30e6)))
    good = (FREQUENCY, *response(single_pole(20.0, 1e6)))
    low = downward_crossings(*poor)[0][1]
    high = downward_crossings(*good)[0][1]
    assert low < high - 20
    for loops in ({"poor": poor, "good": good}, {"good": good, "poor": poor}):
        name, _, margin = worst_margin(loops)
        assert name == "poor"
        assert margin == pytest.approx(low)


def test_second_pole_of_two_real_poles():
    # poles at 1 MHz and 100 MHz: 135 degrees of lag near 100 MHz
    ratio = 10 / ((1 + 1j * FREQUENCY / 1e6) * (1 + 1j * FREQUENCY / 100e6))
    gain, phase = response(ratio)
    assert second_pole(FREQUENCY, phase) == pytest.approx(100e6, rel=0.05)


@pytest.mark.parametrize("damage", ["order", "length", "gain"])
def test_garbled_arrays_raise(damage):
    gain, phase = response(single_pole(20.0, 1e6))
    frequency = FREQUENCY.copy()
    if damage == "order":
        frequency = frequency[::-1]
    elif damage == "length":
        gain = gain[:-1]
    else:
        gain = -gain
    with pytest.raises(LoopError):
        downward_crossings(frequency, gain, phase)


# files


def test_written_file_reads_back(tmp_path):
    write_loop(tmp_path / "loop.txt", single_pole(20.0, 1e6))
    columns = read_columns(tmp_path / "loop.txt")
    assert set(columns) == {"frequency", "gain", "phase"}
    assert columns["frequency"] == pytest.approx(FREQUENCY, rel=1e-7)


@pytest.mark.parametrize(
    "text, message",
    [
        ("frequency gain phase\n1e3 1 0\n", "fewer than two"),
        ("freq gain phase\n1e3 1 0\n1e4 1 0\n", "header"),
        ("frequency gain phase\n1e3 1 0\n1e4 1\n", "columns"),
        ("frequency gain phase\n1e3 1 0\n1e4 x 0\n", "not a number"),
        ("frequency gain phase\n1e3 1 0\n1e4 nan 0\n", "NaN"),
    ],
)
def test_garbled_file_raises(tmp_path, text, message):
    (tmp_path / "loop.txt").write_text(text)
    with pytest.raises(LoopError, match=message):
        read_columns(tmp_path / "loop.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(LoopError, match="no loop data"):
        read_columns(tmp_path / "loop.txt")


def bench_folder(tmp_path):
    fast = band_pass(8.0, 2e6, 150e6, 1.2e9)
    slow = single_pole(1e4, 1e3) / (1 + 1j * FREQUENCY / 10e6)
    held = single_pole(2.0, 300e6) / (1 + 1j * FREQUENCY / 1.5e9)
    for state in ("reset", "eval"):
        write_loop(tmp_path / f"loop_vcmc_{state}.txt", fast)
        write_loop(tmp_path / f"loop_vbp_{state}.txt", slow)
        write_loop(tmp_path / f"loop_held_{state}.txt", held)
    return tmp_path


def test_bench_figures_take_the_lowest_break(tmp_path):
    figures, where = cmfb_figures(bench_folder(tmp_path))
    slow = downward_crossings(*read_columns(tmp_path / "loop_vbp_reset.txt").values())
    exact = dense_crossings(lambda f: 1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 10e6), 1e3, 1e10)
    assert figures["pm_deg"] == pytest.approx(slow[0][1])
    assert figures["pm_deg"] == pytest.approx(exact[0][1], abs=0.5)
    assert where.startswith("vbp_")
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_bench_without_a_loop_file_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    (folder / "loop_vbp_eval.txt").unlink()
    assert main([str(folder)]) == 1
    assert "no loop data" in capsys.readouterr().err
    assert main([str(bench_folder(tmp_path))]) == 0
    assert "pm_deg = " in capsys.readouterr().out
