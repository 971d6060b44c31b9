# ---------------------------------------------------------------------------
# test_model.py - real-number model, its bench and its runner
# ---------------------------------------------------------------------------
import math
import subprocess
from types import SimpleNamespace

import numpy
import pytest
from scipy import integrate, optimize

from conftest import CASES

import model_run
import spectrum
from model_run import ModelError

# settled by 400 ns and free of gain error and droop unless a test says otherwise
BASE = {
    "vdd_v":              3.3,
    "vcm_v":              1.65,
    "sample_delay_s":     1e-9,
    "hold_delay_s":       2.5e-9,
    "park_v":             1.65,
    "pedestal_v":         0.0,
    "offset_v":           0.0,
    "offset_step_v":      0.0,
    "offset_gain":         1.0,
    "slew_rise_vps":      20e6,
    "slew_fall_vps":      20e6,
    "tau_rise_s":         10e-9,
    "tau_fall_s":         10e-9,
    "droop_low_level_v":  0.2,
    "droop_low_vps":      0.0,
    "droop_high_level_v": 3.1,
    "droop_high_vps":     0.0,
    **model_run.gain_curve([0.2, 3.1], [200.0, 200.0]),
}

PLANTED = {"offset_v": 2e-3, "pedestal_v": -0.5e-3, "offset_step_v": 0.6e-3}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model_run.compile(folder)
    return folder


def held(bench, tmp_path, levels, code=16, read_ns=400.0, **changes):
    params = model_run.write_params(tmp_path / "params.txt", {**BASE, **changes})
    return [value for _, value in model_run.run_levels(params, levels, code, bench, read_ns)]


def reference_output(held_value, levels_v, gains_db, offset_gain, vcm):
    """Output solving v = h - n * integral from vcm to v of 10^(-gain/20)."""
    def inverse_gain(x):
        return 10 ** (-numpy.interp(x, levels_v, gains_db) / 20)

    def residue(v):
        area, _ = integrate.quad(inverse_gain, vcm, v, points=levels_v, epsabs=1e-15,
                                 epsrel=1e-12, limit=200)
        return v - held_value + offset_gain * area

    return optimize.brentq(residue, held_value - 0.5, held_value + 0.5, xtol=1e-13)


# ---------------------------------------------------------------------------
# Held value
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, error_mv", [(20, 2.0 - 0.5 + 2.4), (10, 2.0 - 0.5 - 3.6)])
def test_planted_offset_pedestal_and_trim(bench, tmp_path, code, error_mv):
    levels = [0.5, 1.65, 2.9]
    values = held(bench, tmp_path, levels, code, **PLANTED)
    assert values == pytest.approx([v + error_mv * 1e-3 for v in levels], abs=1e-7)


def test_input_at_sampling_is_reported(bench, tmp_path):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    rows = model_run.run_levels(params, [0.7, 2.3, 1.1], 16, bench)
    assert [level for level, _ in rows] == pytest.approx([0.7, 2.3, 1.1], abs=1e-12)


def test_flat_low_gain_by_hand(bench, tmp_path):
    # 40 dB is a gain of 100, so v - vcm = (h - vcm) / (1 + 1.5 / 100)
    levels = [0.4, 2.9]
    values = held(bench, tmp_path, levels, 20, offset_gain=1.5, **PLANTED,
                  **model_run.gain_curve([0.2, 3.1], [40.0, 40.0]))
    expected = [1.65 + (v + 3.9e-3 - 1.65) / 1.015 for v in levels]
    assert values == pytest.approx(expected, abs=1e-7)


def test_sloped_gain_curve_against_quadrature(bench, tmp_path):
    levels_v, gains_db = [0.4, 1.65, 2.9], [40.0, 60.0, 34.0]
    inputs = [0.25, 1.0, 2.2, 3.05]
    values = held(bench, tmp_path, inputs, offset_gain=1.2,
                  **model_run.gain_curve(levels_v, gains_db))
    expected = [reference_output(v, levels_v, gains_db, 1.2, 1.65) for v in inputs]
    assert values == pytest.approx(expected, abs=1e-7)
    assert abs(values[-1] - inputs[-1]) > 10e-3


def test_gain_below_one_does_not_converge(bench, tmp_path):
    with pytest.raises(ModelError, match="does not converge"):
        held(bench, tmp_path, [2.5], offset_gain=2.0,
             **model_run.gain_curve([0.2, 3.1], [0.0, 0.0]))


# ---------------------------------------------------------------------------
# Slewing and settling
# ---------------------------------------------------------------------------

STEP = {"slew_rise_vps": 10e6, "tau_rise_s": 20e-9, "slew_fall_vps": 5e6, "tau_fall_s": 40e-9}


def stepped(read_ns):
    """Output of a step from park at 1.65 V read read_ns after the clock edge.

    The hold starts 2.5 ns after the edge and vout moves on a 1 ns grid from
    there, so a read at a whole ns sees the grid point 0.5 ns before it.
    """
    elapsed = read_ns - 3.0
    rise = 3.1 - 0.2 * math.exp(-(elapsed - 125.0) / 20.0) if elapsed > 125.0 \
        else 1.65 + 10e-3 * elapsed
    fall = 0.2 + 0.2 * math.exp(-(elapsed - 250.0) / 40.0) if elapsed > 250.0 \
        else 1.65 - 5e-3 * elapsed
    return [rise, fall]


@pytest.mark.parametrize("read_ns", [100, 150, 225, 245, 400])
def test_slew_then_exponential(bench, tmp_path, read_ns):
    assert held(bench, tmp_path, [3.1, 0.2], read_ns=read_ns, **STEP) \
        == pytest.approx(stepped(read_ns), abs=1e-9)


def test_rising_step_settles_to_1_mv_by_hand(bench, tmp_path):
    # 1.25 V of slew at 10 V/us, then 0.2 V to 1 mV at 20 ns: 125 + 20 ln 200 ns
    settled_ns = 2.5 + 125.0 + 20.0 * math.log(200.0)
    assert settled_ns == pytest.approx(233.47, abs=0.01)
    before = held(bench, tmp_path, [3.1], read_ns=225, **STEP)[0]
    after = held(bench, tmp_path, [3.1], read_ns=245, **STEP)[0]
    assert 3.1 - before > 1e-3 > 3.1 - after
    assert 3.1 - before == pytest.approx(1.565e-3, abs=1e-6)
    assert 3.1 - after == pytest.approx(0.576e-3, abs=1e-6)


# ---------------------------------------------------------------------------
# Droop
# ---------------------------------------------------------------------------

DROOP = {"droop_low_level_v": 0.5, "droop_low_vps": 2e4,
         "droop_high_level_v": 2.8, "droop_high_vps": -3e4}


def test_droop_sign_and_rate(bench, tmp_path):
    # 0.3 V and 3.0 V lie beyond the droop points and take their rates
    levels = [0.3, 1.65, 3.0]
    early = held(bench, tmp_path, levels, read_ns=250, **DROOP)
    late = held(bench, tmp_path, levels, read_ns=450, **DROOP)
    drift = [b - a for a, b in zip(early, late)]
    assert drift[0] == pytest.approx(2e4 * 200e-9, abs=1e-8)
    assert drift[2] == pytest.approx(-3e4 * 200e-9, abs=1e-8)

    # Between the points dv/dt = a + b v, so v + a/b decays as exp(b t) from
    # the sampling instant 1 ns after the edge; the reads see the grid points
    # 0.5 ns before them.
    b = (-3e4 - 2e4) / (2.8 - 0.5)
    a = 2e4 - b * 0.5
    mid = (1.65 + a / b) * (math.exp(b * 448.5e-9) - math.exp(b * 248.5e-9))
    assert mid == pytest.approx(-0.99245e-3, abs=0.01e-6)
    assert drift[1] == pytest.approx(mid, abs=1e-6)


def test_droop_levels_in_order(bench, tmp_path):
    with pytest.raises(ModelError, match="droop_high_level_v"):
        held(bench, tmp_path, [1.0], droop_low_level_v=2.8, droop_high_level_v=0.5)


# ---------------------------------------------------------------------------
# Gain curve order
# ---------------------------------------------------------------------------

def test_increasing_gain_levels_run(bench, tmp_path):
    assert len(held(bench, tmp_path, [1.0],
                    **model_run.gain_curve([0.2, 1.65, 3.1], [80.0, 100.0, 70.0]))) == 1


@pytest.mark.parametrize("levels_v", [[3.1, 1.65, 0.2], [0.2, 3.1, 1.65], [0.2, 1.65, 1.65]])
def test_gain_levels_out_of_order_fail(bench, tmp_path, levels_v):
    with pytest.raises(ModelError, match="gain_level_v_"):
        held(bench, tmp_path, [1.0], **model_run.gain_curve(levels_v, [80.0, 100.0, 70.0]))


# ---------------------------------------------------------------------------
# Broken parameter files
# ---------------------------------------------------------------------------

def base_text():
    return (CASES / "model_params.txt").read_text()


def replaced(name, value):
    lines = []
    for line in base_text().splitlines():
        if line.split("=")[0].strip() == name:
            line = f"{name} = {value}" if value is not None else ""
        lines.append(line)
    return "\n".join(lines) + "\n"


BROKEN = {
    "missing entry":          (lambda: replaced("tau_fall_s", None), "tau_fall_s is missing"),
    "missing gain entry":     (lambda: replaced("gain_db_3", None), "gain_db_3 is missing"),
    "text value":             (lambda: replaced("offset_v", "2mV"), "offset_v is not a number"),
    "empty value":            (lambda: replaced("offset_v", ""), "is not 'name = value'"),
    "two values":             (lambda: replaced("offset_v", "1e-3 2e-3"), "offset_v is not a number"),
    "nan value":              (lambda: replaced("pedestal_v", "nan"), "pedestal_v is not a number"),
    "inf value":              (lambda: replaced("pedestal_v", "-inf"), "pedestal_v is not a number"),
    "overflow value":         (lambda: replaced("pedestal_v", "1e999"), "pedestal_v is not finite"),
    "repeated entry":         (lambda: base_text() + "offset_gain = 1.2\n", "offset_gain repeated"),
    "unknown entry":          (lambda: base_text() + "offset_gain_2 = 1.2\n", "unknown entry offset_gain_2"),
    "gain beyond points":     (lambda: base_text() + "gain_db_5 = 60\n", "unknown entry gain_db_5"),
    "no equal sign":          (lambda: base_text() + "vdd_v 3.3\n", "is not 'name = value'"),
    "bad name":               (lambda: base_text() + "vdd v = 3.3\n", "is not an entry name"),
    "one gain point":         (lambda: replaced("gain_points", "1"), "gain_points"),
    "seventeen gain points":  (lambda: replaced("gain_points", "17"), "gain_points"),
    "fractional gain points": (lambda: replaced("gain_points", "4.5"), "gain_points"),
    "offset gain below one":   (lambda: replaced("offset_gain", "0.9"), "offset_gain"),
    "zero slew":              (lambda: replaced("slew_fall_vps", "0"), "slew_fall_vps"),
    "negative tau":           (lambda: replaced("tau_rise_s", "-2e-8"), "tau_rise_s"),
    "negative delay":         (lambda: replaced("sample_delay_s", "-1e-9"), "sample_delay_s"),
    "delay of 500 ns":        (lambda: replaced("hold_delay_s", "500e-9"), "hold_delay_s"),
    "hold before sample":     (lambda: replaced("hold_delay_s", "1e-9"), "hold_delay_s"),
    "empty file":             (lambda: "", "vdd_v is missing"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_parameter_file_fails(bench, tmp_path, name):
    text, words = BROKEN[name]
    params = tmp_path / "params.txt"
    params.write_text(text())
    with pytest.raises(ModelError, match=words):
        model_run.run_levels(params, [1.0], 16, bench)


def test_case_file_runs(bench):
    assert len(model_run.run_levels(CASES / "model_params.txt", [1.0, 2.0], 16, bench)) == 2


def test_comments_and_blank_lines(bench, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# header\n\n" + base_text().replace("\n", "   # note\n\n"))
    plain = model_run.run_levels(CASES / "model_params.txt", [1.2], 16, bench)
    assert model_run.run_levels(params, [1.2], 16, bench) == plain


def test_vvp_exits_non_zero_on_missing_entry(bench, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(replaced("vcm_v", None))
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("code 16\nlevels\n1.0\n")
    result = subprocess.run(["vvp", "-n", str(bench / model_run.COMPILED_NAME),
                             f"+params={params}", f"+stimulus={stimulus}",
                             f"+out={tmp_path / 'held.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "vcm_v is missing" in result.stdout + result.stderr


def test_missing_parameter_file_fails(bench, tmp_path):
    with pytest.raises(ModelError, match="cannot open parameter file"):
        model_run.run_levels(tmp_path / "absent.txt", [1.0], 16, bench)


# ---------------------------------------------------------------------------
# Broken stimulus
# ---------------------------------------------------------------------------

STIMULUS_BROKEN = {
    "code out of range":  (["code 32", "levels", "1.0"], "outside 0 to 31"),
    "code not a number":  (["code x", "levels", "1.0"], "is not 'code N'"),
    "no code line":       (["levels", "1.0"], "is not 'code N'"),
    "text level":         (["code 3", "levels", "1.0", "high"], "level is not a number"),
    "two levels a line":  (["code 3", "levels", "1.0 2.0"], "is not one level"),
    "blank level":        (["code 3", "levels", "1.0", "", "2.0"], "is not one level"),
    "no levels":          (["code 3", "levels"], "no levels"),
    "short sine":         (["code 3", "sine 1.45 1.65 1e5 0"], "is not 'levels' or 'sine"),
    "fractional cycles":  (["code 3", "sine 1.45 1.65 1e5 0 2.5"], "cycle count"),
    "text amplitude":     (["code 3", "sine big 1.65 1e5 0 2"], "amplitude is not a number"),
    "line after sine":    (["code 3", "sine 1.45 1.65 1e5 0 2", "1.0"], "follows the sine line"),
    "unknown kind":       (["code 3", "ramp"], "is not 'levels' or 'sine"),
}


@pytest.mark.parametrize("name", sorted(STIMULUS_BROKEN))
def test_broken_stimulus_fails(bench, tmp_path, name):
    lines, words = STIMULUS_BROKEN[name]
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    with pytest.raises(ModelError, match=words):
        model_run.run(params, lines, 1, bench)


@pytest.mark.parametrize("read_ns", [0.0, 499.0, -5.0])
def test_read_time_outside_hold_fails(bench, tmp_path, read_ns):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    with pytest.raises(ModelError, match="read_ns"):
        model_run.run_levels(params, [1.0], 16, bench, read_ns=read_ns)


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    (lambda m: m.pop("tau_rise_s"), "missing: tau_rise_s"),
    (lambda m: m.pop("gain_db_1"), "missing: gain_db_1"),
    (lambda m: m.update(tau_rise_s=float("nan")), "tau_rise_s is nan"),
    (lambda m: m.update(droop_low_vps=float("inf")), "droop_low_vps is inf"),
    (lambda m: m.update(offset_v="2mV"), "offset_v is '2mV'"),
    (lambda m: m.update(extra_v=1.0), "unknown parameters: extra_v"),
    (lambda m: m.update(gain_points=2.5), "gain_points is 2.5"),
    (lambda m: m.update(gain_points=17), "gain_points is 17"),
    (lambda m: m.pop("gain_points"), "missing: gain_points"),
])
def test_write_params_refuses(tmp_path, change, words):
    mapping = dict(BASE)
    change(mapping)
    with pytest.raises(ModelError, match=words):
        model_run.write_params(tmp_path / "params.txt", mapping)
    assert not (tmp_path / "params.txt").exists()


def test_written_values_read_back(tmp_path):
    path = model_run.write_params(tmp_path / "params.txt", {**BASE, "tau_rise_s": 1.2e-9})
    entries = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        entries[name.strip()] = value.strip()
    assert list(entries) == model_run.parameter_names(2)
    assert float(entries["tau_rise_s"]) == 1.2e-9
    assert entries["gain_points"] == "2"


@pytest.mark.parametrize("lines, cycles, words", [
    (["held 0 1.0 1.0", "held 1 2.0 2.0"], 3, "2 held values, not 3"),
    (["held 0 1.0 1.0", "held 2 2.0 2.0"], 3, "is not 'held 1"),
    (["held 0 1.0 1.0", "held 0 1.0 1.0"], 2, "is not 'held 1"),
    (["held 0 1.0 nan"], 1, "not finite"),
    (["held 0 1.0 x"], 1, "not a number"),
    (["held 0 1.0"], 1, "is not 'held 0"),
    (["held 0 1.0 1.0", "done"], 1, "is not 'held 1"),
])
def test_garbled_held_file_fails(lines, cycles, words):
    with pytest.raises(ModelError, match=words):
        model_run.parse_held(lines, cycles)


def fake_vvp(monkeypatch, returncode=0, stdout="", write=None):
    def run(command, **options):
        if write is not None:
            out = next(a for a in command if a.startswith("+out="))[len("+out="):]
            with open(out, "w") as handle:
                handle.write(write)
        return SimpleNamespace(returncode=returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(model_run.subprocess, "run", run)


@pytest.mark.parametrize("returncode, stdout, write, words", [
    (0, "", None, "wrote no held.txt"),
    (0, "", "held 0 1.0 1.0\n", "1 held values, not 2"),
    (0, "ERROR: vin is undefined\n", "held 0 1.0 1.0\nheld 1 2.0 2.0\n", "vvp failed"),
    (0, "FATAL: stop\n", "held 0 1.0 1.0\nheld 1 2.0 2.0\n", "vvp failed"),
    (1, "", "held 0 1.0 1.0\nheld 1 2.0 2.0\n", "exit 1"),
])
def test_failed_run_raises(bench, tmp_path, monkeypatch, returncode, stdout, write, words):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    fake_vvp(monkeypatch, returncode, stdout, write)
    with pytest.raises(ModelError, match=words):
        model_run.run_levels(params, [1.0, 2.0], 16, bench)


def test_stale_held_file_is_not_read(bench, tmp_path, monkeypatch):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    model_run.run_levels(params, [1.0, 2.0], 16, bench)
    fake_vvp(monkeypatch)
    with pytest.raises(ModelError, match="wrote no held.txt"):
        model_run.run_levels(params, [1.0, 2.0], 16, bench)


def test_time_out_raises(bench, tmp_path):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    with pytest.raises(ModelError, match="ran over"):
        model_run.run_levels(params, [1.0] * 2000, 16, bench, timeout_s=0.05)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog is not installed"):
        model_run.compile(tmp_path / "build")


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dolhold_model(; endmodule\n")
    monkeypatch.setattr(model_run, "SOURCES", (broken,))
    with pytest.raises(ModelError, match="iverilog failed"):
        model_run.compile(tmp_path / "build")


@pytest.mark.parametrize("code", [-1, 32, 2.5, True])
def test_bad_code_refused(bench, tmp_path, code):
    params = model_run.write_params(tmp_path / "params.txt", BASE)
    with pytest.raises(ModelError, match="trim code"):
        model_run.run_levels(params, [1.0], code, bench)


# ---------------------------------------------------------------------------
# Sine record and SFDR
# ---------------------------------------------------------------------------

def coherent(length, fundamental_bin, spurs=(), amplitude=1.45, middle=1.65, phase=0.3):
    k = numpy.arange(length)
    x = middle + amplitude * numpy.sin(2 * numpy.pi * fundamental_bin * k / length + phase)
    for harmonic, dbc, spur_phase in spurs:
        x += amplitude * 10 ** (dbc / 20) * numpy.sin(
            2 * numpy.pi * harmonic * fundamental_bin * k / length + spur_phase)
    return x


@pytest.mark.parametrize("length, fundamental_bin", [(64, 29), (1024, 463), (1024, 5), (125, 31)])
def test_third_harmonic_at_80_dbc(length, fundamental_bin):
    samples = coherent(length, fundamental_bin, [(3, -80, 0.7)])
    assert model_run.sfdr_db(samples, fundamental_bin) == pytest.approx(80, abs=0.1)


@pytest.mark.parametrize("large, small", [(2, 3), (3, 2)])
def test_larger_harmonic_sets_sfdr(large, small):
    samples = coherent(1024, 463, [(large, -72, 0.2), (small, -85, 1.9)])
    assert model_run.sfdr_db(samples, 463) == pytest.approx(72, abs=0.1)


@pytest.mark.parametrize("samples, fundamental_bin, words", [
    (coherent(64, 29)[:7], 3, "8 or more"),
    (numpy.append(coherent(63, 29), numpy.nan), 29, "not finite"),
    (coherent(64, 29), 0, "between DC and Nyquist"),
    (coherent(64, 29), 32, "between DC and Nyquist"),
    (coherent(64, 29), 29.0, "whole number"),
    (numpy.full(64, 1.65), 29, "no fundamental"),
    (numpy.zeros((8, 8)), 3, "8 or more"),
])
def test_sfdr_refuses_garbled_record(samples, fundamental_bin, words):
    with pytest.raises(spectrum.RecordError, match=words):
        model_run.sfdr_db(samples, fundamental_bin)


def test_sine_record_against_reference(bench, tmp_path):
    # vin moves on the bench's 1 ns grid, and the sampling instant 502 ns into
    # each cycle falls on a grid point, so the model keeps the value set at 501 ns
    levels_v, gains_db = [0.2, 0.6, 1.65, 2.7, 3.1], [46.0, 70.0, 90.0, 66.0, 40.0]
    changes = {**PLANTED, "offset_gain": 1.3, **model_run.gain_curve(levels_v, gains_db)}
    params = model_run.write_params(tmp_path / "params.txt", {**BASE, **changes})
    frequency = 29e6 / 64
    stimulus = ["code 18", f"sine 1.45 1.65 {frequency!r} 0.3 64"]
    rows = model_run.run(params, stimulus, 64, bench)
    inputs = numpy.array([row[0] for row in rows])
    instants = numpy.arange(64) * 1e-6 + 501e-9
    assert inputs == pytest.approx(1.65 + 1.45 * numpy.sin(2 * numpy.pi * frequency * instants
                                                           + 0.3), abs=1e-9)

    expected = [reference_output(v + 2.7e-3, levels_v, gains_db, 1.3, 1.65) for v in inputs]
    values = model_run.run_sine(params, 1.45, 1.65, frequency, 0.3, 64, 18, bench)
    assert values == pytest.approx([row[1] for row in rows], abs=1e-12)
    assert values == pytest.approx(expected, abs=1e-7)
    assert model_run.sfdr_db(values, 29) == pytest.approx(model_run.sfdr_db(expected, 29),
                                                          abs=0.05)
    assert 50 < model_run.sfdr_db(values, 29) < 90


def test_command_line_sine(bench, capsys):
    status = model_run.main(["sine", str(CASES / "model_params.txt"), "--folder", str(bench)])
    out = capsys.readouterr().out
    assert status == 0
    assert out.startswith("sfdr_db = ")
    assert float(out.split(" = ")[1]) > 70


def test_command_line_reports_failure(bench, tmp_path, capsys):
    params = tmp_path / "params.txt"
    params.write_text(replaced("vdd_v", "three"))
    assert model_run.main(["levels", str(params), "1.0", "--folder", str(bench)]) == 1
    assert "vdd_v is not a number" in capsys.readouterr().err
