from pathlib import Path

import numpy as np
import pytest

from romslice.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "rc_step_binary.ngraw"
ASCII = CASES / "rc_step_ascii.ngraw"


def copy_with(tmp_path, source, change, name="changed.raw"):
    path = tmp_path / name
    path.write_bytes(change(source.read_bytes()))
    return path


def replaced(old, new):
    def change(content):
        assert old in content
        return content.replace(old, new, 1)

    return change


# reading


def test_binary_header_and_names():
    raw = read_raw(BINARY)
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)"]
    assert raw.points == 117
    assert raw["time"][0] == 0.0
    assert raw["time"][-1] == pytest.approx(5e-9)


def test_rc_step_matches_analytic_response():
    raw = read_raw(BINARY)
    time, out = raw["time"], raw["v(out)"]
    after = time > 1.1e-9
    expected = 1 - np.exp(-(time[after] - 1.005e-9) / 1e-9)
    assert np.max(np.abs(out[after] - expected)) < 1e-3
    assert np.all(out[time < 1e-9] == 0)


def test_ascii_matches_binary():
    binary, ascii = read_raw(BINARY), read_raw(ASCII)
    assert ascii.names == binary.names
    assert ascii.plotname == binary.plotname
    assert np.allclose(ascii.data, binary.data, rtol=1e-14, atol=1e-30)


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_voltage_lookup_by_node_name(path):
    raw = read_raw(path)
    assert np.array_equal(raw["out"], raw["v(out)"])
    assert np.array_equal(raw["V(OUT)"], raw["v(out)"])
    assert "clk" not in raw
    assert "in" in raw and "v(in)" in raw and "time" in raw


def test_vector_is_a_float_copy():
    raw = read_raw(BINARY)
    vector = raw["v(out)"]
    assert vector.dtype == np.float64
    vector[:] = 7.0
    assert raw["v(out)"][0] == 0.0


def test_plot_choice_in_a_file_with_two_plots(tmp_path):
    content = BINARY.read_bytes()
    first = content.replace(b"Plotname: Transient Analysis", b"Plotname: Operating Point", 1)
    path = tmp_path / "two.raw"
    path.write_bytes(first + content)
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)
    assert read_raw(path, plot="transient").plotname == "Transient Analysis"
    assert read_raw(path, plot=0).plotname == "Operating Point"
    with pytest.raises(RawFileError):
        read_raw(path, plot="noise")


# missing and garbled input


def test_unknown_variable_raises():
    raw = read_raw(BINARY)
    with pytest.raises(RawFileError, match="clk"):
        raw["v(clk)"]
    assert issubclass(RawFileError, ValueError)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawFileError):
        read_raw(tmp_path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_truncated_binary_block_raises(tmp_path):
    path = copy_with(tmp_path, BINARY, lambda content: content[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_fewer_points_than_header_raises(tmp_path):
    path = copy_with(tmp_path, BINARY, replaced(b"No. Points: 117", b"No. Points: 118"))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_raises(tmp_path):
    def drop_last_point(content):
        return content[: content.rindex(b"\n 116\t") + 1]

    path = copy_with(tmp_path, ASCII, drop_last_point)
    with pytest.raises(RawFileError, match="116 of 117"):
        read_raw(path)


def test_ascii_cut_inside_a_number_raises(tmp_path):
    path = copy_with(tmp_path, ASCII, lambda content: content.rstrip()[:-6])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_ascii_point_with_a_missing_value_raises(tmp_path):
    def drop_value(content):
        start = content.index(b"\n 5\t")
        line = content.index(b"\n", start + 1)
        end = content.index(b"\n", line + 1)
        return content[:line] + content[end:]

    path = copy_with(tmp_path, ASCII, drop_value)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: 117", b"No. Points: 1l7"),
        (b"No. Variables: 3", b"No. Variables: three"),
        (b"Variables:\n", b"Variable list\n"),
        (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
        (b"Flags: real\n", b""),
        (b"Plotname: Transient", b"Plotname\xff\xfe Transient"),
        (b"Title:", b"Titel:"),
        (b"Binary:\n", b"Binary\n"),
    ],
    ids=["points", "variables", "variable-list", "index", "flags", "bytes", "title", "data-line"],
)
def test_garbled_header_raises(tmp_path, old, new):
    path = copy_with(tmp_path, BINARY, replaced(old, new))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_header_cut_short_raises(tmp_path):
    path = copy_with(tmp_path, BINARY, lambda content: content[: content.index(b"Variables:")])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_trailing_garbage_raises(tmp_path):
    path = copy_with(tmp_path, BINARY, lambda content: content + b"\x01\x02garbage")
    with pytest.raises(RawFileError, match="unexpected bytes"):
        read_raw(path)


def test_complex_data_is_refused(tmp_path):
    path = copy_with(tmp_path, BINARY, replaced(b"Flags: real", b"Flags: complex"))
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)
