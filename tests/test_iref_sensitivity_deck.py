# ---------------------------------------------------------------------------
# test_iref_sensitivity_deck.py - held error and trim pins of the IREF bench
# ---------------------------------------------------------------------------
import re
import subprocess

import pytest

from conftest import ROOT

DECK     = ROOT / "benches" / "iref_sensitivity.sp"
SUPPLY_V = 3.3
NAMES    = ("error_mv", "cycle_change_uv", "code_read")


def deck_lines(start: str, end: str) -> str:
    text = DECK.read_text()
    first = text.index(start)
    last = text.index(end, first) + len(end)
    return text[first:last]


def run(tmp_path, code=16, offset_mv=1.0, drift_uv_per_us=0.0, stop_us=10, vout_node="vout"):
    trim = deck_lines("btrim4", "rtrim0   trimsrc0 trim0  1k")
    measurement = deck_lines("* an aborted transient", 'echo "code_read = $&code_read"')
    offset_v = offset_mv * 1e-3
    drift_v_per_s = drift_uv_per_us        # 1 uV/us is 1 V/s
    deck = tmp_path / "stub.sp"
    deck.write_text(
        "* stand-in for the macro\n"
        f".param code = {code}\n"
        f"vdd vdd 0 pwl(0 0 5u {SUPPLY_V})\n"
        f"{trim}\n"
        "rload4 trim4 0 1g\nrload3 trim3 0 1g\nrload2 trim2 0 1g\n"
        "rload1 trim1 0 1g\nrload0 trim0 0 1g\n"
        "binsrc vinsrc 0 v = v(vdd) / 2\n"
        f"bout {vout_node} 0 v = v(vinsrc) + {offset_v:.12g} + {drift_v_per_s:.12g} * time\n"
        "rout vinsrc 0 1k\n"
        ".control\n"
        f"tran 10n {stop_us}u 0 10n\n"
        f"{measurement}\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, result.stdout[-2000:]
        figures[name] = float(found[0])
    return figures


# ---------------------------------------------------------------------------
# Held error and its move over one cycle
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [0.5, -2.0])
def test_known_offset_is_read_in_mv_with_its_sign(tmp_path, offset_mv):
    figures = run(tmp_path, offset_mv=offset_mv)
    assert figures["error_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert figures["cycle_change_uv"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("drift", [3.0, -3.0])
def test_drift_over_one_cycle_is_read_in_uv(tmp_path, drift):
    figures = run(tmp_path, offset_mv=0.2, drift_uv_per_us=drift)
    assert figures["cycle_change_uv"] == pytest.approx(3.0, abs=0.05)
    assert figures["error_mv"] == pytest.approx(0.2 + drift * 9.901e-3, abs=1e-4)


def test_short_transient_voids_the_figures(tmp_path):
    figures = run(tmp_path, stop_us=9.95)
    assert figures["error_mv"] == 1e6
    assert figures["cycle_change_uv"] == 1e6


def test_failed_measure_voids_the_figures(tmp_path):
    figures = run(tmp_path, vout_node="elsewhere")
    assert figures["error_mv"] == 1e6


# ---------------------------------------------------------------------------
# Trim pins from the code
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 5, 16, 20, 31])
def test_pins_carry_the_code(tmp_path, code):
    # 1 and 16, 5 and 20 are each other's bit reversal
    assert run(tmp_path, code=code)["code_read"] == pytest.approx(code, abs=1e-3)
