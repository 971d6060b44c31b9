# ---------------------------------------------------------------------------
# test_supply_step.py - held-output change for a VDD step in hold
# ---------------------------------------------------------------------------
import numpy
import pytest

import supply_step
from supply_step import RecordError

STEP_V = 0.01


def jump_record(time, size=STEP_V, directions=supply_step.DIRECTIONS):
    """The deck's supply difference: in each hold a step and its return
    after the read instant, 2 ns edges."""
    jump = numpy.zeros_like(time)
    for hold, direction in zip(supply_step.HOLD_STARTS_S, directions):
        start = hold + supply_step.STEP_DELAY_S
        back = hold + supply_step.RETURN_DELAY_S
        jump += direction * size * numpy.clip((time - start) / 2e-9, 0, 1)
        jump -= direction * size * numpy.clip((time - back) / 2e-9, 0, 1)
    return jump


def response_record(time, gains, peaks=(0.0, 0.0, 0.0), ring_s=20e-9):
    """Per level a settled change gain*step and a decaying ring of given peak
    right after the step; each level's offset carries on into the next."""
    out = numpy.full_like(time, 1.65)
    for hold, gain, peak, direction in zip(supply_step.HOLD_STARTS_S, gains, peaks,
                                           supply_step.DIRECTIONS):
        start = hold + supply_step.STEP_DELAY_S
        after = numpy.clip(time - start, 0, None)
        rising = numpy.clip((time - start) / 2e-9, 0, 1)
        out += direction * gain * STEP_V * rising
        out += direction * numpy.where(time > start, peak * numpy.exp(-after / ring_s), 0.0)
    return out


def record(gains, peaks=(0.0, 0.0, 0.0), step=0.5e-9, size=STEP_V, stop=supply_step.STOP_S,
           directions=supply_step.DIRECTIONS):
    time = numpy.arange(0, stop + step, step)
    return numpy.column_stack([time, response_record(time, gains, peaks),
                               jump_record(time, size, directions)])


def test_known_change_and_peak():
    figures = supply_step.step_figures(record((0.005, 0.008, 0.003), (0.0, 2e-4, 0.0)))
    assert figures["supply_step_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["supply_step_change_low_mv"] == pytest.approx(0.05, rel=1e-3)
    assert figures["supply_step_change_mid_mv"] == pytest.approx(0.08, rel=1e-3)
    assert figures["supply_step_change_high_mv"] == pytest.approx(0.03, rel=1e-3)
    assert figures["supply_step_change_mv"] == pytest.approx(0.08, rel=1e-3)
    assert figures["supply_step_change_mv_per_v"] == pytest.approx(8.0, rel=1e-3)
    # the ring of 0.2 mV adds to the settled 0.08 mV right after the step
    # the ring adds to the settled change once the 2 ns edge is up
    expected = 0.08 + 0.2 * numpy.exp(-0.1)
    assert figures["supply_step_peak_mid_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["supply_step_peak_mv"] == pytest.approx(expected, rel=0.01)


def test_halved_gain_halves_change():
    full = supply_step.step_figures(record((0.01, 0.01, 0.01)))
    half = supply_step.step_figures(record((0.005, 0.005, 0.005)))
    assert half["supply_step_change_mv"] == pytest.approx(full["supply_step_change_mv"] / 2, rel=1e-3)


def test_negative_gain_reads_as_its_size():
    figures = supply_step.step_figures(record((-0.006, 0.002, 0.001)))
    assert figures["supply_step_change_low_mv"] == pytest.approx(0.06, rel=1e-3)
    assert figures["supply_step_change_mv"] == pytest.approx(0.06, rel=1e-3)


@pytest.mark.parametrize("gains", [(0.002, 0.004, 0.009), (0.009, 0.004, 0.002)])
def test_worst_in_either_order(gains):
    figures = supply_step.step_figures(record(gains))
    assert figures["supply_step_change_mv"] == pytest.approx(0.09, rel=1e-3)


@pytest.mark.parametrize("peaks", [(3e-4, 1e-4, 0.0), (0.0, 1e-4, 3e-4)])
def test_worst_peak_in_either_order(peaks):
    figures = supply_step.step_figures(record((0.0, 0.0, 0.0), peaks))
    assert figures["supply_step_peak_mv"] == pytest.approx(0.3, rel=0.02)


def test_larger_step_reports_its_size():
    figures = supply_step.step_figures(record((0.005, 0.005, 0.005), size=0.1))
    assert figures["supply_step_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["supply_step_change_mv"] == pytest.approx(0.05, rel=1e-3)


def test_swapped_step_direction_fails():
    with pytest.raises(RecordError, match="no supply step"):
        supply_step.step_figures(record((0.005,) * 3, directions=(-1, 1, -1)))


def test_missing_step_fails():
    with pytest.raises(RecordError, match="no supply step"):
        supply_step.step_figures(record((0.005,) * 3, size=0.0))


def test_short_record_fails(tmp_path):
    path = tmp_path / supply_step.RECORD_NAME
    numpy.savetxt(path, record((0.005,) * 3, stop=4e-6))
    with pytest.raises(RecordError, match="ends at"):
        supply_step.read_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / supply_step.RECORD_NAME
    path.write_text("0 1 2\n1e-9 nan x\n")
    with pytest.raises(RecordError, match="cannot read"):
        supply_step.read_record(path)


def test_two_columns_fail(tmp_path):
    path = tmp_path / supply_step.RECORD_NAME
    numpy.savetxt(path, record((0.005,) * 3)[:, :2])
    with pytest.raises(RecordError, match="columns"):
        supply_step.read_record(path)


def test_main_prints_figures(tmp_path, capsys):
    numpy.savetxt(tmp_path / supply_step.RECORD_NAME, record((0.005, 0.008, 0.003)))
    (tmp_path / "run.log").write_text("...\nsupply_step_end\n")
    assert supply_step.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    out = capsys.readouterr().out
    assert "supply_step_change_mv = 0.0800" in out


def test_main_fails_without_end_word(tmp_path, capsys):
    numpy.savetxt(tmp_path / supply_step.RECORD_NAME, record((0.005,) * 3))
    (tmp_path / "run.log").write_text("Error: timestep too small\n")
    assert supply_step.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "stopped early" in capsys.readouterr().err


def test_main_fails_without_record(tmp_path):
    (tmp_path / "run.log").write_text("supply_step_end\n")
    assert supply_step.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_main_fails_without_folder():
    assert supply_step.main({}) == 1
