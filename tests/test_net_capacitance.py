# ---------------------------------------------------------------------------
# test_net_capacitance.py - wiring capacitance sums of an extracted cell
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import net_capacitance as capacitance                     # noqa: E402
from net_capacitance import CapacitanceError              # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def caps():
    return capacitance.couplings((CASES / "net_capacitance.spice").read_text(), "buffer")


def test_totals_per_net():
    total = capacitance.totals(caps())
    assert total["a"] == pytest.approx(13e-15)
    assert total["b"] == pytest.approx(5.5e-15)
    assert total["vss"] == pytest.approx(14.5e-15)


def test_coupling_in_both_orders():
    found = caps()
    assert capacitance.coupling(found, "a", "vss") == pytest.approx(11e-15)
    assert capacitance.coupling(found, "vss", "a") == pytest.approx(11e-15)
    assert capacitance.coupling(found, "a", "b") == pytest.approx(2e-15)


def test_other_cell_is_left_out():
    assert capacitance.coupling(caps(), "a", "b") < 1e-14


def test_report_lists_nets_and_pairs():
    text = capacitance.report(caps(), ["b", "a"], [("b", "a")])
    assert text.splitlines()[1].split() == ["b", "5.5"]
    assert text.splitlines()[2].split() == ["a", "13.0"]
    assert text.splitlines()[3].split() == ["b-a", "2.00"]


def test_missing_cell_fails():
    with pytest.raises(CapacitanceError, match="no subcircuit"):
        capacitance.couplings((CASES / "net_capacitance.spice").read_text(), "nocell")


def test_garbled_value_fails():
    text = ".subckt buffer a b\nCw0 a b 2x\n.ends buffer\n"
    with pytest.raises(CapacitanceError, match="unread"):
        capacitance.couplings(text, "buffer")


def test_unknown_net_fails():
    with pytest.raises(CapacitanceError, match="no capacitor"):
        capacitance.report(caps(), ["out"], [])


def test_missing_file_fails(tmp_path, capsys):
    assert capacitance.main([str(tmp_path / "none.spice"), "a"]) == 1
    assert "net_capacitance.py" in capsys.readouterr().err
