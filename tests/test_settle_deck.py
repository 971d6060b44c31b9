# ---------------------------------------------------------------------------
# test_settle_deck.py - measures of the settle bench on known waveforms
# ---------------------------------------------------------------------------
import re
import subprocess

import pytest

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "settle.sp"
STAND_IN = CASES / "settle_stand_in.spice"
NAMES = ("rise_error_mv", "fall_error_mv", "moving_error_mv", "error_mv",
         "rise_slope_mv_per_ns", "fall_slope_mv_per_ns", "moving_slope_mv_per_ns",
         "slope_mv_per_ns", "rise_slew_v_per_us", "fall_slew_v_per_us", "slew_ratio",
         "vr_error_mv", "input_slope_v_per_us")


def run(tmp_path, stop="11u", vout_node="vout", vr_node="vr", **params):
    stand_in = STAND_IN.read_text()
    for name, value in params.items():
        stand_in, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}",
                                  stand_in, flags=re.MULTILINE)
        assert count == 1, name
    stand_in = stand_in.replace("vout     vout    vss", f"vout     {vout_node}    vss")
    stand_in = stand_in.replace("vvr      vr      vss", f"vvr      {vr_node}      vss")
    (tmp_path / "stand_in.spice").write_text(stand_in)

    bench = DECK.read_text()
    assert bench.count(".include ../cells/dolhold.spice") == 1
    assert bench.count("tran 1n 11u uic") == 1
    bench = bench.replace(".include ../cells/dolhold.spice", ".include stand_in.spice")
    bench = bench.replace("tran 1n 11u uic", f"tran 1n {stop} uic")
    (tmp_path / "settle.sp").write_text("settle measures on a stand-in\n.param vdd = 3.3\n" + bench)

    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, (name, result.stdout[-3000:])
        figures[name] = float(found[0])
    return figures


def test_known_waveform(tmp_path):
    figures = run(tmp_path)
    expected = {
        "rise_error_mv": 0.52, "fall_error_mv": 0.15, "moving_error_mv": 0.33,
        "error_mv": 0.52,
        "rise_slope_mv_per_ns": 0.02, "fall_slope_mv_per_ns": 0.05,
        "moving_slope_mv_per_ns": 0.03, "slope_mv_per_ns": 0.05,
        "rise_slew_v_per_us": 8.0, "fall_slew_v_per_us": 6.0, "slew_ratio": 0.75,
        "vr_error_mv": 0.4,
        # full-scale sine of 2.9 V at 453.125 kHz through mid-scale
        "input_slope_v_per_us": 3.14159265 * 453.125e3 * 2.9 * 1e-6,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=1e-3), name


def test_worst_figures_in_the_other_order(tmp_path):
    figures = run(tmp_path, rise_rate=5, fall_rate=9, rise_slope=0.06, fall_slope=0.01,
                  move_slope=0.04, rise_vr=0.5, move_vr=0.2)
    assert figures["slope_mv_per_ns"] == pytest.approx(0.06, rel=0.01)
    assert figures["moving_slope_mv_per_ns"] == pytest.approx(0.04, rel=0.01)
    assert figures["error_mv"] == pytest.approx(0.56, rel=0.01)
    assert figures["fall_error_mv"] == pytest.approx(0.19, rel=0.01)
    assert figures["rise_slew_v_per_us"] == pytest.approx(5.0, rel=0.01)
    assert figures["fall_slew_v_per_us"] == pytest.approx(9.0, rel=0.01)
    assert figures["slew_ratio"] == pytest.approx(1.8, rel=0.01)
    assert figures["vr_error_mv"] == pytest.approx(0.5, rel=0.01)


def test_short_transient_voids_every_figure(tmp_path):
    figures = run(tmp_path, stop="10.6u")
    assert figures["error_mv"] == 1e6
    assert figures["slope_mv_per_ns"] == 1e6
    assert figures["rise_slew_v_per_us"] == -1e6
    assert figures["slew_ratio"] == -1e6


def test_dead_output_voids_every_figure(tmp_path):
    # vout then holds 0 V throughout, which would read as perfect settling
    figures = run(tmp_path, vout_node="elsewhere")
    assert figures["error_mv"] == 1e6
    assert figures["slope_mv_per_ns"] == 1e6
    assert figures["rise_slew_v_per_us"] == -1e6
    assert figures["slew_ratio"] == -1e6


def test_missing_probe_voids_its_figure(tmp_path):
    figures = run(tmp_path, vr_node="level")
    assert figures["vr_error_mv"] == 1e6
    assert figures["error_mv"] == pytest.approx(0.52, rel=0.01)
