# ---------------------------------------------------------------------------
# test_plot_datasheet.py - settling and trim-temperature plot inputs
# ---------------------------------------------------------------------------
import numpy
import pytest

from conftest import CASES

import plot_datasheet
from plot_datasheet import PlotError


def case_lines():
    return (CASES / "trim_temperature.log").read_text().splitlines()


# ---------------------------------------------------------------------------
# Trim search log
# ---------------------------------------------------------------------------

def test_trim_log_gives_signed_errors_by_temperature():
    kept, temps, before, after = plot_datasheet.trim_series(case_lines())
    assert kept == 11
    assert list(temps) == [-40, 0, 27, 85, 125]
    assert before[0] == pytest.approx(2.5479)
    assert after[0] == pytest.approx(-0.3743)
    assert after[-1] == pytest.approx(-0.0584)


def test_search_lines_before_the_kept_code_are_not_measurements():
    kept, measured = plot_datasheet.read_trim_log(case_lines())
    assert set(measured[27.0]) == {16, 11}
    assert measured[27.0][11] == pytest.approx(-0.2215)


def test_trim_log_without_a_kept_code_fails():
    with pytest.raises(PlotError, match="keeps no code"):
        plot_datasheet.read_trim_log([l for l in case_lines() if "kept" not in l])


def test_trim_log_without_code_16_at_one_temperature_fails():
    lines = [l for l in case_lines() if not ("85 C code 16" in l)]
    with pytest.raises(PlotError, match="85"):
        plot_datasheet.read_trim_log(lines)


def test_repeated_measurement_fails():
    lines = case_lines()
    repeated = [l for l in lines if "125 C code 11" in l]
    with pytest.raises(PlotError, match="twice"):
        plot_datasheet.read_trim_log(lines + repeated)


def test_sample_folders_sort_by_number(tmp_path):
    bench = tmp_path / "trim_temperature"
    for name in ("tt_sample_10", "tt_sample_2", "tt", "ss_cold_sample_1"):
        (bench / name).mkdir(parents=True)
    labels = [label for label, _ in plot_datasheet.sample_folders(str(tmp_path))]
    assert labels == ["no mismatch", "sample 2", "sample 10"]


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.sample_folders(str(tmp_path))


# ---------------------------------------------------------------------------
# Settling waveform
# ---------------------------------------------------------------------------

def settle_record(fall_shift=0.0, tau=40e-9):
    """Rising step to 3.1 V and falling step to 0.2 V, each settling exponentially."""
    time = numpy.arange(0, 8e-6, 1e-9)
    vout = numpy.full(time.shape, 1.65)
    clock = numpy.zeros(time.shape)
    for (start, end), fall, final in zip(((2.0e-6, 5.0e-6), (5.0e-6, 8.0e-6)),
                                         plot_datasheet.CLOCK_FALLS_S, (3.1, 0.2)):
        track = (time >= start) & (time < fall + fall_shift)
        clock[track] = 3.3
        hold = (time >= fall) & (time < end)
        vout[hold] = final + 0.5 * numpy.exp(-(time[hold] - fall) / tau)
    return numpy.column_stack([time, vout, clock])


def test_read_instant_error_is_the_distance_to_the_late_value():
    steps = plot_datasheet.settle_errors(settle_record())
    expected = 0.5 * numpy.exp(-400e-9 / 40e-9) * 1e3
    for _, _, read in steps:
        assert read == pytest.approx(expected, rel=1e-3)


def test_slower_settling_reads_a_larger_error():
    fast = plot_datasheet.settle_errors(settle_record(tau=40e-9))[1][2]
    slow = plot_datasheet.settle_errors(settle_record(tau=80e-9))[1][2]
    assert slow > 100 * fast


def test_clock_at_another_time_fails():
    with pytest.raises(PlotError, match="clk"):
        plot_datasheet.settle_errors(settle_record(fall_shift=50e-9))


def test_short_or_garbled_waveform_fails(tmp_path):
    path = tmp_path / "settle_wave.txt"
    numpy.savetxt(path, settle_record()[:3000])
    with pytest.raises(PlotError, match="ends"):
        plot_datasheet.read_settle_wave(str(path))
    path.write_text("0 1.65\n1e-9 1.65\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_settle_wave(str(path))
