# ---------------------------------------------------------------------------
# test_psrr.py - held-output supply rejection
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

import psrr
from psrr import RecordError

RIPPLE_V = 0.01
SUPPLY_V = 3.3


def supply_ripple(time, amplitude=RIPPLE_V):
    """The deck's ripple: per hold a step up and down and two sine bursts."""
    ripple = numpy.zeros_like(time)
    for hold in psrr.HOLD_STARTS_S:
        up, down = hold + 0.3e-6, hold + 1.3e-6
        ripple += amplitude * numpy.clip((time - up) / 20e-9, 0, 1)
        ripple -= amplitude * numpy.clip((time - down) / 20e-9, 0, 1)
        for frequency, start, stop in ((1e6, 2.3e-6, 3.3e-6), (1e7, 3.35e-6, 3.95e-6)):
            inside = (time > hold + start) & (time < hold + stop)
            ripple += numpy.where(inside, amplitude * numpy.sin(
                2 * math.pi * frequency * (time - hold - start)), 0.0)
    return ripple


def response(time, ripple, gains):
    """vout change: per level a DC gain, and gains at 1 and 10 MHz with a phase."""
    out = numpy.zeros_like(time)
    for hold, (dc, at_1mhz, at_10mhz) in zip(psrr.HOLD_STARTS_S, gains):
        inside = (time >= hold) & (time < hold + 4e-6)
        steps = inside & (time < hold + 2.3e-6)
        out += numpy.where(steps, dc * ripple, 0.0)
        for gain, frequency, start, stop in ((at_1mhz, 1e6, 2.3e-6, 3.3e-6),
                                             (at_10mhz, 1e7, 3.35e-6, 3.95e-6)):
            window = (time > hold + start) & (time < hold + stop)
            shifted = RIPPLE_V * numpy.sin(2 * math.pi * frequency * (time - hold - start) + 0.7)
            out += numpy.where(window, gain * shifted, 0.0)
    return out


def records(gains, step=2e-9, ripple_amplitude=RIPPLE_V, stop=psrr.STOP_S):
    quiet_time = numpy.arange(0, stop + step, step)
    ripple_time = numpy.arange(0, stop + step, step * 0.7)
    droop = lambda t: 1.65 - 20.0 * t
    quiet = numpy.column_stack([quiet_time, droop(quiet_time),
                                numpy.full(quiet_time.shape, SUPPLY_V)])
    moved = supply_ripple(ripple_time, ripple_amplitude)
    rippled = numpy.column_stack([ripple_time,
                                  droop(ripple_time) + response(ripple_time, moved, gains),
                                  SUPPLY_V + moved])
    return quiet, rippled


def decibels(gain):
    return 20 * math.log10(abs(gain))


def test_known_gains_give_their_decibels():
    gains = [(-0.012, 0.02, 0.2)] * 3
    figures = psrr.rejection(*records(gains))
    assert figures["held_change_mid_mv_per_v"] == pytest.approx(-12.0, rel=0.01)
    assert figures["psrr_dc_mid_db"] == pytest.approx(decibels(0.012), abs=0.1)
    assert figures["psrr_1mhz_mid_db"] == pytest.approx(decibels(0.02), abs=0.3)
    assert figures["psrr_10mhz_mid_db"] == pytest.approx(decibels(0.2), abs=0.3)


def test_sign_of_the_held_change_follows_the_response():
    figures = psrr.rejection(*records([(0.012, 0.02, 0.2)] * 3))
    assert figures["held_change_low_mv_per_v"] == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_level_is_picked_in_either_order(order):
    values = [(-0.002, 0.004, 0.05), (-0.02, 0.002, 0.3), (-0.005, 0.03, 0.1)]
    gains = [values[i] for i in order]
    figures = psrr.rejection(*records(gains))
    assert figures["psrr_dc_db"] == pytest.approx(decibels(0.02), abs=0.1)
    assert figures["psrr_1mhz_db"] == pytest.approx(decibels(0.03), abs=0.3)
    assert figures["psrr_10mhz_db"] == pytest.approx(decibels(0.3), abs=0.3)
    level = psrr.LEVELS[order.index(1)]
    assert figures[f"psrr_dc_{level}_db"] == figures["psrr_dc_db"]


def test_no_ripple_on_the_supply_fails():
    with pytest.raises(RecordError, match="step"):
        psrr.rejection(*records([(-0.012, 0.02, 0.2)] * 3, ripple_amplitude=0.0))


def test_steps_that_disagree_fail():
    quiet, rippled = records([(-0.012, 0.02, 0.2)] * 3)
    hold = psrr.HOLD_STARTS_S[1]
    late = (rippled[:, 0] > hold + 1.3e-6) & (rippled[:, 0] < hold + 2.3e-6)
    rippled[late, 1] += 300e-6
    with pytest.raises(RecordError, match="step down"):
        psrr.rejection(quiet, rippled)


def test_ripple_at_the_wrong_times_fails():
    quiet, rippled = records([(-0.012, 0.02, 0.2)] * 3)
    shifted = rippled.copy()
    shifted[:, 2] = numpy.interp(rippled[:, 0] + 0.5e-6, rippled[:, 0], rippled[:, 2])
    with pytest.raises(RecordError):
        psrr.rejection(quiet, shifted)


def write(path, data):
    numpy.savetxt(path, data)


def test_short_or_garbled_record_fails(tmp_path):
    quiet, rippled = records([(-0.012, 0.02, 0.2)] * 3)
    write(tmp_path / "short.txt", quiet[: len(quiet) // 2])
    with pytest.raises(RecordError, match="ends"):
        psrr.read_record(tmp_path / "short.txt")
    write(tmp_path / "two.txt", quiet[:, :2])
    with pytest.raises(RecordError, match="columns"):
        psrr.read_record(tmp_path / "two.txt")
    text = (tmp_path / "short.txt").read_text().replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(RecordError):
        psrr.read_record(tmp_path / "garbled.txt")


def test_main_needs_the_end_word(tmp_path, capsys):
    quiet, rippled = records([(-0.012, 0.02, 0.2)] * 3)
    write(tmp_path / psrr.QUIET_NAME, quiet)
    write(tmp_path / psrr.RIPPLE_NAME, rippled)
    (tmp_path / "run.log").write_text("stopped\n")
    assert psrr.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "psrr_end" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("psrr_end\n")
    assert psrr.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_dc_db"]) == pytest.approx(decibels(0.012), abs=0.1)
