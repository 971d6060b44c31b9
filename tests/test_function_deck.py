# ---------------------------------------------------------------------------
# test_function_deck.py - held-error measurement of the function bench
# ---------------------------------------------------------------------------
# The measurement part of benches/function.sp (from the aborted-run guard to
# the error_mv line) runs in ngspice on stand-in sources with a known answer.
import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "function.sp"


def measurement_lines() -> str:
    text = DECK.read_text()
    start = text.index("* an aborted transient")
    end = text.index('echo "error_mv = $&worst"') + len('echo "error_mv = $&worst"')
    return text[start:end]


def run(tmp_path, vout_node="vout", offset_mv=1.0, stop_us=22):
    deck = tmp_path / "stub.sp"
    deck.write_text(
        "* stand-in for the macro\n"
        "vinsrc vinsrc 0 pwl(0 1.0 10u 1.0 10.002u 2.0 22u 2.0)\n"
        f"bout {vout_node} 0 v = v(vinsrc) + {offset_mv / 1000:g}\n"
        "rload vinsrc 0 1k\n"
        ".control\n"
        f"tran 10n {stop_us}u 0 10n\n"
        f"{measurement_lines()}\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.findall(r"^error_mv = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("offset_mv", [1.0, -2.0])
def test_known_offset_is_read_in_mv(tmp_path, offset_mv):
    assert run(tmp_path, offset_mv=offset_mv) == pytest.approx(abs(offset_mv), abs=0.01)


@pytest.mark.parametrize("stop_us", [15, 21.95])
def test_short_transient_voids_the_figure(tmp_path, stop_us):
    # 21.95 us still holds every sampling instant, so only the guard catches it
    assert run(tmp_path, stop_us=stop_us) == 1e6


def test_failed_measure_voids_the_figure(tmp_path):
    assert run(tmp_path, vout_node="elsewhere") == 1e6
