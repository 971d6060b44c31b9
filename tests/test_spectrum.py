# ---------------------------------------------------------------------------
# test_spectrum.py - SFDR of the held record
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT, SCRIPTS

import spectrum

AMPLITUDE_V = 1.45
MIDDLE_V    = 1.65


def record(spurs=(), phase=0.3, bins=64):
    """Coherent sine at bin 29 plus spurs given as (bin, dBc, phase)."""
    k = numpy.arange(bins)
    x = MIDDLE_V + AMPLITUDE_V * numpy.sin(2 * numpy.pi * 29 * k / 64 + phase)
    for spur_bin, dbc, spur_phase in spurs:
        x += (AMPLITUDE_V * 10 ** (dbc / 20)
              * numpy.cos(2 * numpy.pi * spur_bin * k / 64 + spur_phase))
    return x


def log_lines(samples, digits=12):
    lines = ["Circuit: dolhold sfdr", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"sfdr_sample {k} {v:.{digits}g}" for k, v in enumerate(samples)]
    lines.append("Note: Simulation executed from .control section")
    return lines


def run(folder, lines=None, vdd=None, capsys=None):
    if lines is not None:
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    environment = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    status = spectrum.main(environment)
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, out.err


# ---------------------------------------------------------------------------
# Planted spurs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("spur_bin", [2, 3, 15, 28, 30, 31, 32])
def test_planted_spur_reads_80_db(tmp_path, capsys, spur_bin):
    # A sine at Nyquist shows only its cosine part, so that one has phase 0.
    phase = 0.0 if spur_bin == 32 else 1.1
    status, figures, _ = run(tmp_path, log_lines(record([(spur_bin, -80, phase)])),
                             capsys=capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_spur_at_six_digits_reads_80_db(tmp_path, capsys):
    # ngspice echoes six significant digits.
    status, figures, _ = run(tmp_path, log_lines(record([(3, -80, 1.1)]), digits=6),
                             capsys=capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_spur_phase_does_not_matter(tmp_path, capsys):
    readings = []
    for phase in numpy.linspace(0, 2 * numpy.pi, 7):
        _, figures, _ = run(tmp_path, log_lines(record([(7, -80, phase)], phase=phase / 3)),
                            capsys=capsys)
        readings.append(figures["sfdr_db"])
    assert readings == pytest.approx([80] * 7, abs=0.1)


@pytest.mark.parametrize("large, small", [(5, 11), (11, 5)])
def test_larger_of_two_spurs_sets_sfdr(tmp_path, capsys, large, small):
    samples = record([(large, -74, 0.4), (small, -80, 2.0)])
    status, figures, _ = run(tmp_path, log_lines(samples), capsys=capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(74, abs=0.1)


def test_dc_offset_is_not_a_spur(tmp_path, capsys):
    samples = record([(9, -80, 0.0)]) + 0.3
    status, figures, _ = run(tmp_path, log_lines(samples), capsys=capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_fundamental_against_full_scale(tmp_path, capsys):
    status, figures, _ = run(tmp_path, log_lines(record([(3, -80, 0.0)])), vdd=3.3,
                             capsys=capsys)
    assert status == 0
    assert figures["fundamental_dbfs"] == pytest.approx(0.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_fundamental_only_with_supply(tmp_path, capsys):
    _, figures, _ = run(tmp_path, log_lines(record([(3, -80, 0.0)])), capsys=capsys)
    assert sorted(figures) == ["sfdr_db"]


def test_recorded_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "sfdr_record.log").read_text())
    status, figures, _ = run(tmp_path, capsys=capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_script_from_project_root(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "sfdr_record.log").read_text())
    result = subprocess.run([sys.executable, str(SCRIPTS / "spectrum.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sfdr_db", "fundamental_dbfs"]


# ---------------------------------------------------------------------------
# Broken records
# ---------------------------------------------------------------------------

def broken(change):
    lines = log_lines(record([(3, -80, 0.0)]))
    samples = [i for i, line in enumerate(lines) if line.startswith("sfdr_sample")]
    return change(lines, samples)


def drop(lines, samples, k=17):
    return lines[:samples[k]] + lines[samples[k] + 1:]


def repeat(lines, samples, k=17):
    return lines[:samples[k] + 1] + [lines[samples[k]]] + lines[samples[k] + 1:]


def swap(lines, samples, k=17):
    lines = list(lines)
    lines[samples[k]], lines[samples[k + 1]] = lines[samples[k + 1]], lines[samples[k]]
    return lines


def replace(lines, samples, text, k=17):
    lines = list(lines)
    lines[samples[k]] = text
    return lines


CASES_BROKEN = {
    "missing index":  lambda l, s: drop(l, s),
    "missing first":  lambda l, s: drop(l, s, 0),
    "missing last":   lambda l, s: drop(l, s, 63),
    "repeated index": lambda l, s: repeat(l, s),
    "out of order":   lambda l, s: swap(l, s),
    "extra sample":   lambda l, s: l + ["sfdr_sample 64 1.65"],
    "text value":     lambda l, s: replace(l, s, "sfdr_sample 17 v(vout)"),
    "nan value":      lambda l, s: replace(l, s, "sfdr_sample 17 nan"),
    "inf value":      lambda l, s: replace(l, s, "sfdr_sample 17 -inf"),
    "no value":       lambda l, s: replace(l, s, "sfdr_sample 17"),
    "two values":     lambda l, s: replace(l, s, "sfdr_sample 17 1.6 1.7"),
    "text index":     lambda l, s: replace(l, s, "sfdr_sample x 1.6"),
    "negative index": lambda l, s: replace(l, s, "sfdr_sample -1 1.6"),
    "no samples":     lambda l, s: [line for line in l if not line.startswith("sfdr_sample")],
}


@pytest.mark.parametrize("name", sorted(CASES_BROKEN))
def test_broken_record_fails(tmp_path, capsys, name):
    status, figures, err = run(tmp_path, broken(CASES_BROKEN[name]), capsys=capsys)
    assert status == 1
    assert figures == {}
    assert len(err.splitlines()) == 1


def test_failed_echo_log_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "sfdr_failed_echo.log").read_text())
    status, figures, err = run(tmp_path, capsys=capsys)
    assert status == 1
    assert figures == {}
    assert "line" in err and "sfdr_sample 17" in err


def test_missing_log_fails(tmp_path, capsys):
    status, figures, err = run(tmp_path, capsys=capsys)
    assert status == 1
    assert figures == {}
    assert "run.log" in err


def test_missing_folder_setting_fails(capsys):
    assert spectrum.main({}) == 1
    assert capsys.readouterr().out == ""


def test_flat_record_fails(tmp_path, capsys):
    status, figures, err = run(tmp_path, log_lines(numpy.full(64, MIDDLE_V)), capsys=capsys)
    assert status == 1
    assert "no fundamental" in err
