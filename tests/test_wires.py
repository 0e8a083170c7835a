import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("wires", ROOT / "tools" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)


def test_totals_add_every_capacitor_on_a_net():
    total = wires.totals(CASES / "extracted_small.spice")
    assert total["outp"] == pytest.approx(3.5e-15)
    assert total["outm"] == pytest.approx(1.5e-15)
    assert total["xpreamp_tail"] == pytest.approx(0.5e-15)


def test_inner_net_is_reached_through_its_instance():
    text = wires.text("preamp", "preamplifier", "xpreamp", ["outp", "xpreamp_tail"],
                      wires.totals(CASES / "extracted_small.spice"))
    assert "cw_outp outp 0 3.5f" in text
    assert "cw_xpreamp_tail xpreamp.tail 0 0.5f" in text


def test_missing_net_fails():
    with pytest.raises(wires.WireError, match="no capacitance on vbp"):
        wires.text("cmfb", "cmfb", "xcmfb", ["vbp"], wires.totals(CASES / "extracted_small.spice"))


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(wires.WireError, match="no extraction"):
        wires.totals(tmp_path / "core.spice")
    (tmp_path / "core.spice").write_text("C0 outp vssa 2.5q\n")
    with pytest.raises(wires.WireError, match="not a number"):
        wires.totals(tmp_path / "core.spice")
    (tmp_path / "core.spice").write_text("X0 a b c d nfet\n")
    with pytest.raises(wires.WireError, match="no capacitor"):
        wires.totals(tmp_path / "core.spice")
