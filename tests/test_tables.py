import importlib.util
import os

import pytest

from romslice.tables import TableError, load_table

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(REPO, "tests", "cases", "gm_id_linear.csv")
TABLES = os.path.join(REPO, "tables")


def load_generator():
    spec = importlib.util.spec_from_file_location("table_generator", os.path.join(REPO, "tools", "tables.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()
SPICEINIT = os.path.join(REPO, ".spiceinit")


@pytest.fixture
def case():
    return load_table(CASE)


def damaged_copy(tmp_path, edit):
    with open(CASE) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "damaged.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


# known points

def test_interpolated_value_is_exact(case):
    assert case.lookup(0.5, 12, "vgs") == 0.625
    assert case.lookup(0.5, 12, "gm_gds") == 60
    assert case.lookup(0.5, 12, "ft_hz") == 1.5e9
    assert case.lookup(0.5, 12, "id_per_w") == pytest.approx(5e-6, rel=1e-12)
    assert case.lookup(1, 16, "vgs") == 0.625


def test_strong_inversion_branch_is_used(case):
    # gm/ID 16 is also on the weak-inversion side at VGS 0
    assert case.lookup(0.5, 16, "vgs") == 0.5
    assert case.lookup(0.5, 24, "vgs") == 0.25


def test_branch_starts_at_last_peak(case):
    assert case.gm_id_range(2) == (5, 19)
    assert case.lookup(2, 14.5, "vgs") == 0.875
    with pytest.raises(TableError):
        case.lookup(2, 20, "vgs")


# requests the table cannot answer

@pytest.mark.parametrize("gm_id", [24.5, 1.5, -1])
def test_out_of_range_gm_id_fails(case, gm_id):
    with pytest.raises(TableError, match="outside"):
        case.lookup(0.5, gm_id, "vgs")


@pytest.mark.parametrize("length", [0.35, 0.15, 0])
def test_unknown_length_fails(case, length):
    with pytest.raises(TableError, match="not tabled"):
        case.lookup(length, 10, "vgs")


@pytest.mark.parametrize("column", ["gm_id", "l", "gain"])
def test_unknown_column_fails(case, column):
    with pytest.raises(TableError):
        case.lookup(0.5, 10, column)


# damaged files

DAMAGE = {
    "last row dropped": lambda lines: lines[:-1],
    "last row cut short": lambda lines: lines[:-1] + [lines[-1].rsplit(",", 3)[0]],
    "header missing": lambda lines: lines[:2],
    "description missing": lambda lines: lines[:1] + lines[2:],
    "only the first line": lambda lines: lines[:1],
    "empty": lambda lines: [],
    "wrong first line": lambda lines: ["l,vgs"] + lines[1:],
    "row count missing": lambda lines: lines[:1] + [lines[1].replace(" rows=18", "")] + lines[2:],
    "column missing": lambda lines: lines[:2] + [lines[2].replace(",vdsat", "")] + lines[3:],
    "garbled number": lambda lines: lines[:5] + [lines[5].replace("0.5,", "0.5x,", 1)] + lines[6:],
    "number with underscore": lambda lines: lines[:5] + [lines[5].replace("0.5,", "0_5,", 1)] + lines[6:],
    "not a number": lambda lines: lines[:5] + [lines[5].replace(",0.1,", ",nan,")] + lines[6:],
    "empty field": lambda lines: lines[:5] + [lines[5].replace(",0.1,", ",,")] + lines[6:],
}


def test_repeated_vgs_fails(tmp_path):
    path = damaged_copy(tmp_path, lambda lines: lines[:4] + [lines[3]] + lines[5:])
    with pytest.raises(TableError, match="repeated"):
        load_table(path).lookup(0.5, 10, "vgs")


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_damaged_table_fails(tmp_path, damage):
    path = damaged_copy(tmp_path, DAMAGE[damage])
    with pytest.raises(TableError):
        load_table(path)


@pytest.mark.parametrize("keep", [1, 3, 4, 10, 0.5, 0.05, 0.01])
def test_truncated_table_fails(tmp_path, keep):
    # whole numbers drop that many bytes from the end, fractions keep that part of the file
    with open(CASE, "rb") as handle:
        text = handle.read()
    size = len(text) - keep if isinstance(keep, int) else int(len(text) * keep)
    path = tmp_path / "truncated.csv"
    path.write_bytes(text[:size])
    with pytest.raises(TableError):
        load_table(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        load_table(str(tmp_path / "none.csv"))


# generator failures

def test_generator_rejects_nan(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e6 0.1 nan\n")
    with pytest.raises(generator.RunError, match="NaN"):
        generator.read_columns(str(path), 3)


def test_generator_rejects_short_row(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e6 0.1 2e-9\n 1e6 0.2\n")
    with pytest.raises(generator.RunError, match="fields"):
        generator.read_columns(str(path), 3)


def test_generator_rejects_missing_output(tmp_path):
    with pytest.raises(generator.RunError, match="not written"):
        generator.read_columns(str(tmp_path / "dc.txt"), 3)


def test_generator_fails_on_unknown_model(monkeypatch):
    monkeypatch.setitem(generator.DEVICES, "nfet_01v8", "sky130_fd_pr__nokit_01v8")
    with pytest.raises(generator.RunError, match="ngspice failed"):
        generator.sweep("nfet_01v8", "tt", 1.8, 27, SPICEINIT)


def test_generator_fails_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(generator.RunError, match="ngspice not found"):
        generator.sweep("nfet_01v8", "tt", 1.8, 27, SPICEINIT)


# committed tables

def test_committed_tables_are_complete():
    for device in generator.DEVICES:
        for process, vdd, temp in generator.CORNERS:
            path = os.path.join(TABLES, generator.table_name(device, process))
            with open(path) as handle:
                assert handle.readline().rstrip("\n") == generator.FIRST_LINE
            table = load_table(path)
            assert table.meta["device"] == device
            assert table.meta["process"] == process
            assert table.lengths == generator.LENGTHS
            assert len(table.data["vgs"]) == len(generator.LENGTHS) * len(generator.vgs_grid())


def test_nfet_current_density():
    # The sweep gave 8.4 uA/um here, and the bounds are 30 % either side of it, so a
    # factor of 2 in the width normalization is caught.
    table = load_table(os.path.join(TABLES, "nfet_01v8_tt.csv"))
    assert 5.9e-6 < table.lookup(0.5, 10, "id_per_w") < 10.9e-6


def test_readme_summary_matches_tables():
    with open(os.path.join(TABLES, "README.md")) as handle:
        readme = handle.read()
    assert generator.summary(TABLES) in readme
