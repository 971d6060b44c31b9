# ---------------------------------------------------------------------------
# test_offset_breakdown.py - device groups and records of the offset breakdown
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import offset_breakdown as breakdown                      # noqa: E402
from offset_breakdown import BreakdownError               # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = {"sg13_hv_nmos": (0.007, 0.005), "sg13_hv_pmos": (0.0045, 0.004)}


def netlist():
    return (CASES / "offset_buffer.spice").read_text()


def test_devices_found_through_the_hierarchy():
    found = breakdown.devices(netlist())
    assert [d[0] for d in found] == ["xota.xin1", "xota.xin2", "xota.xrefa_bot",
                                     "xlower.xload1", "xtrim.xunit0"]
    assert found[0] == ("xota.xin1", "sg13_hv_pmos", 48.0, 5.0)


def test_every_device_has_a_group():
    groups = [breakdown.group_of(d[0]) for d in breakdown.devices(netlist())]
    assert groups == ["ota pair", "ota pair", "ota nmos mirrors", "booster_lower", "trim_dac"]


def test_device_outside_the_groups_fails():
    with pytest.raises(BreakdownError, match="no group"):
        breakdown.group_of("xota.xspare")


def test_missing_top_cell_fails():
    with pytest.raises(BreakdownError, match="no subcircuit buffer"):
        breakdown.devices(".subckt ota a b\n.ends ota\n")


def test_size_without_unit_fails():
    text = ".subckt buffer a\nxm1 a a a a sg13_hv_nmos w=3 l=1u\n.ends buffer\n"
    with pytest.raises(BreakdownError, match="not in um"):
        breakdown.devices(text)


def test_pelgrom_sigmas():
    threshold, factor = breakdown.sigmas("sg13_hv_nmos", 4.0, 4.0, CONSTANTS)
    assert threshold == pytest.approx(1.75e-3)
    assert factor == pytest.approx(1.25e-3)
    threshold, _ = breakdown.sigmas("sg13_hv_pmos", 48.0, 5.0, CONSTANTS)
    assert threshold == pytest.approx(0.0045 / math.sqrt(240))


def test_kit_constants_read():
    text = (".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_nmos_factuo_mm  = 0.005\n"
            ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n.param sg13g2_hv_pmos_factuo_mm  = 0.004\n")
    assert breakdown.mismatch_constants(text) == CONSTANTS
    with pytest.raises(BreakdownError, match="sg13_hv_pmos"):
        breakdown.mismatch_constants(text.split(".param sg13g2_hv_pmos")[0])


FOUND = [("xota.xin1", "sg13_hv_pmos", 48.0, 5.0), ("xlower.xload1", "sg13_hv_nmos", 5.0, 2.0)]


def records(base=0.01, moves=(0.3, -0.01, 0.4, 0.02)):
    """Offsets in mV, as the deck forms them."""
    lines = [f"offset_record base none {base} done"]
    keys = [("vth", "xota.xin1"), ("beta", "xota.xin1"),
            ("vth", "xlower.xload1"), ("beta", "xlower.xload1")]
    for (kind, path), move in zip(keys, moves):
        lines.append(f"offset_record {kind} {path} {base + move:.6g} done")
    return lines


def test_records_give_moves_in_millivolts():
    base, moves = breakdown.parse(records(), FOUND)
    assert base == pytest.approx(0.01)
    assert moves[("vth", "xota.xin1")] == pytest.approx(0.3)
    assert moves[("beta", "xlower.xload1")] == pytest.approx(0.02)


def test_groups_add_in_squares_whatever_the_order():
    moves = {("vth", "xota.xin1"): 0.3, ("vth", "xota.xin2"): -0.4,
             ("beta", "xota.xin1"): 0.1, ("vth", "xlower.xload1"): 2.0}
    forward = breakdown.groups(moves)
    backward = breakdown.groups(dict(reversed(list(moves.items()))))
    assert forward == backward
    assert forward["ota pair"] == pytest.approx((0.5, 0.1))
    assert forward["booster_lower"] == pytest.approx((2.0, 0.0))
    assert forward["bias"] == (0.0, 0.0)


@pytest.mark.parametrize("change, reason", [
    (lambda r: r[:-1], "no record"),
    (lambda r: r + [r[1]], "repeated"),
    (lambda r: r[:1] + [r[1][:-6]] + r[2:], "cut or garbled"),
    (lambda r: r[:1] + [r[1].replace(" done", " 0.31 done")] + r[2:], "cut or garbled"),
    (lambda r: r[:1] + [r[1].rsplit(" ", 2)[0] + " done"] + r[2:], "cut or garbled"),
    (lambda r: r[:1] + [r[1].rsplit(" ", 2)[0] + " x done"] + r[2:], "no numbers"),
    (lambda r: r[:1] + [r[1].rsplit(" ", 2)[0] + " nan done"] + r[2:], "not finite"),
])
def test_garbled_records_fail(change, reason):
    with pytest.raises(BreakdownError, match=reason):
        breakdown.parse(change(records()), FOUND)


def test_servo_target_moved_to_mid_supply():
    bench = (Path(__file__).resolve().parents[1] / "benches" / "ota.sp").read_text()
    circuit = breakdown.servo_circuit(bench)
    assert ".param vtarget = {vdd/2}" in circuit
    assert ".control" not in circuit
    with pytest.raises(BreakdownError, match="vtarget"):
        breakdown.servo_circuit(bench.replace(".param vtarget", "* vtarget"))


def test_missing_environment_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert breakdown.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_records_print_beyond_six_digits():
    # a 10 uV move of a 1.65 V node needs more than the six digits of echo
    text = breakdown.control([("xota.xtail", "sg13_hv_pmos", 48.0, 2.0)], CONSTANTS)
    lines = text.splitlines()
    assert lines.count("let offset_mv = 1000*(v(inn) - v(vr))") == 3
    assert sum("$&offset_mv done" in line for line in lines) == 3
