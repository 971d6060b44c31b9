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


# ---------------------------------------------------------------------------
# VR at the sampling instants and the close of S2 after the clamp
# ---------------------------------------------------------------------------

SUPPLY_V   = 3.0
CLAMP_NS   = 100
SAMPLE_NS  = 500
VR_LEVEL_V = 1.0


def reset_lines() -> str:
    text = DECK.read_text()
    guard = text[text.index("* an aborted transient"):text.index("let complete")]
    guard += "let complete = stop gt 21.99e-6\n"
    start = text.index("* vr at the sampling instants")
    end = text.index('echo "reset_to_s2_ns = $&reset_to_s2"') + len('echo "reset_to_s2_ns = $&reset_to_s2"')
    return (guard + f"let half = {SUPPLY_V / 2}\n" + text[start:end]).replace("xdut.", "")


def phase(edges):
    """PWL of a phase from (rise, fall) pairs in seconds, 1 ns edges."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + 1e-9, SUPPLY_V), (fall, SUPPLY_V), (fall + 1e-9, 0.0)]
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def vr_wave(bumps):
    """PWL of vr, moved by bumps[cycle] volts from 450 to 550 ns of that cycle."""
    points = [(0.0, VR_LEVEL_V)]
    for cycle, bump in sorted(bumps.items()):
        start = cycle * 1e-6
        points += [(start + 450e-9, VR_LEVEL_V), (start + 451e-9, VR_LEVEL_V + bump),
                   (start + 549e-9, VR_LEVEL_V + bump), (start + 550e-9, VR_LEVEL_V)]
    return " ".join(f"{t:.12g} {v:.9f}" for t, v in points)


def run_reset(tmp_path, delays_ns, bumps, stop_us=22, vr_node="vr", skip_cycle=None):
    clamp = [(c * 1e-6, c * 1e-6 + CLAMP_NS * 1e-9) for c in range(22)]
    early = [(c * 1e-6 + (CLAMP_NS + delays_ns.get(c, 10.0)) * 1e-9, c * 1e-6 + SAMPLE_NS * 1e-9)
             for c in range(22) if c != skip_cycle]
    deck = tmp_path / "reset.sp"
    deck.write_text(
        "* stand-in for the macro\n"
        f"vphi1r phi1r 0 pwl({phase(clamp)})\n"
        f"vphi1e phi1e 0 pwl({phase(early)})\n"
        f"v{vr_node} {vr_node} 0 pwl({vr_wave(bumps)})\n"
        ".control\n"
        f"tran 1n {stop_us}u 0 1n\n"
        f"{reset_lines()}\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name in ("vr_deviation_uv", "reset_to_s2_ns"):
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, result.stdout[-2000:]
        figures[name] = float(found[0])
    return figures


@pytest.mark.parametrize("first, second", [(30e-6, -50e-6), (-50e-6, 30e-6)])
def test_worst_vr_deviation_in_both_orders(tmp_path, first, second):
    figures = run_reset(tmp_path, {}, {9: first, 15: second})
    assert figures["vr_deviation_uv"] == pytest.approx(50, abs=0.5)


def test_deviation_outside_the_samples_is_not_counted(tmp_path):
    # cycle 5 lies before the first counted sample
    figures = run_reset(tmp_path, {}, {5: 2e-3, 12: 20e-6})
    assert figures["vr_deviation_uv"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("first, second", [(4.0, 12.0), (12.0, 4.0)])
def test_shortest_delay_in_both_orders(tmp_path, first, second):
    figures = run_reset(tmp_path, {8: first, 17: second}, {})
    assert figures["reset_to_s2_ns"] == pytest.approx(4.0, abs=0.05)


def test_s2_before_the_clamp_ends_reads_negative(tmp_path):
    figures = run_reset(tmp_path, {11: -30.0}, {})
    assert figures["reset_to_s2_ns"] == pytest.approx(-30.0, abs=0.05)


def test_cycle_without_s2_voids_both_figures(tmp_path):
    figures = run_reset(tmp_path, {}, {}, skip_cycle=13)
    assert figures["reset_to_s2_ns"] == -1e6
    assert figures["vr_deviation_uv"] == 1e6


def test_missing_vr_voids_the_deviation(tmp_path):
    figures = run_reset(tmp_path, {}, {}, vr_node="elsewhere")
    assert figures["vr_deviation_uv"] == 1e6
    assert figures["reset_to_s2_ns"] == pytest.approx(10.0, abs=0.05)


def test_short_transient_voids_the_reset_figures(tmp_path):
    figures = run_reset(tmp_path, {}, {}, stop_us=21.95)
    assert figures["vr_deviation_uv"] == 1e6
    assert figures["reset_to_s2_ns"] == -1e6
