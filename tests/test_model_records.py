# ---------------------------------------------------------------------------
# test_model_records.py - long model records and parameter reading
# ---------------------------------------------------------------------------
import math
import shutil

import pytest

from conftest import CASES

import model_records
import model_run
from model_run import ModelError

PARAMS = CASES / "model_params.txt"


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_read_params_gives_the_written_values(tmp_path):
    entries = model_run.read_params(PARAMS)
    copy = tmp_path / "copy.params"
    model_run.write_params(copy, entries)
    assert model_run.read_params(copy) == entries
    assert entries["vdd_v"] > 0


@pytest.mark.parametrize("change", ["drop", "repeat", "garble", "nan"])
def test_read_params_refuses_a_broken_file(tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("tau_fall_s"))
    if change == "drop":
        del lines[index]
    elif change == "repeat":
        lines.append(lines[index])
    elif change == "garble":
        lines[index] = "tau_fall_s = 2O e-9"
    else:
        lines[index] = "tau_fall_s = nan"
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        model_run.read_params(broken)


def test_read_params_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model_run.read_params(tmp_path / "absent.params")


# ---------------------------------------------------------------------------
# Worst error over the levels
# ---------------------------------------------------------------------------

def test_worst_error_picks_the_largest_magnitude_in_either_order():
    rows = [(0.2, 0.2 + 0.1e-3), (1.65, 1.65 - 0.4e-3), (3.1, 3.1 + 0.3e-3)]
    for ordered in (rows, rows[::-1]):
        largest, level, spread = model_records.worst_error(ordered)
        assert largest == pytest.approx(-0.4)
        assert level == 1.65
        assert spread == pytest.approx(0.7)


def test_worst_error_keeps_the_sign():
    largest, level, _ = model_records.worst_error([(0.2, 0.2 + 2e-3), (3.1, 3.1 - 1e-3)])
    assert largest == pytest.approx(2.0) and level == 0.2


def test_worst_error_of_nothing_fails():
    with pytest.raises(ModelError):
        model_records.worst_error([])


def test_levels_span_the_full_scale():
    levels = model_records.input_levels(3.3)
    assert len(levels) == 4096
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(3.1)
    assert all(b > a for a, b in zip(levels, levels[1:]))


# ---------------------------------------------------------------------------
# Records on the model
# ---------------------------------------------------------------------------

def test_records_of_the_case_parameters(tmp_path, capsys):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path / "run"
    (folder / "tt").mkdir(parents=True)
    shutil.copy(PARAMS, folder / "tt" / "model.params")
    assert model_records.main([str(folder), "--folder", str(tmp_path / "records"),
                               "--corners", "tt"]) == 0
    row = capsys.readouterr().out.splitlines()[-1].split("|")
    assert row[1].strip() == "tt"
    assert 60 < float(row[2].split()[0]) < 200
    assert math.isfinite(float(row[3].split()[0]))


def test_a_corner_without_parameters_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(PARAMS, tmp_path / "tt" / "model.params")
    assert model_records.main([str(tmp_path), "--corners", "tt,ss_cold"]) == 1
    assert model_records.main([str(tmp_path / "absent")]) == 1
