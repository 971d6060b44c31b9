# ---------------------------------------------------------------------------
# test_model_bench.py - model parameters from block records
# ---------------------------------------------------------------------------
import math

import pytest

import model_bench
from model_bench import (CODE_HIGH, CODE_LOW, OFFSET_CYCLES, PEDESTAL_CYCLES,
                         READ_S, REFERENCE_CYCLES, STEP_CYCLES, ParameterError)
from trim_search import MeasurementError

VDD        = 3.3
GAIN       = 1.25
STEP_V     = 0.6e-3
OFFSET_V   = 0.3e-3
PEDESTAL_V = -0.1e-3
DROOP_VPS  = {"rise": 8.0, "fall": -5.0}
SLEW_VPS   = {"rise": 9e6, "fall": 6e6}
TAU_S      = {"rise": 30e-9, "fall": 35e-9}
HOLD_S     = 9e-9
PARK_V     = 1.64


def short_of_target(step, slew, tau, elapsed):
    linear = min(step, slew * tau)
    start = (step - linear) / slew
    return linear * math.exp(-(elapsed - start) / tau)


def planted(gain=GAIN, step=STEP_V, offset=OFFSET_V, pedestal=PEDESTAL_V,
            tau=None, droop=None):
    """Records of a stand-in macro with known parameters."""
    tau = dict(TAU_S, **(tau or {}))
    droop = dict(DROOP_VPS, **(droop or {}))
    servo, macro = {}, {}
    for index, level in enumerate(model_bench.gain_levels(VDD)):
        servo[f"servo_out_{index}"] = level
        servo[f"servo_input_{index}"] = -offset / gain
        servo[f"servo_gain_{index}"] = 100.0 + index
    for code in (CODE_LOW, CODE_HIGH):
        servo[f"servo_code_{code}"] = (offset + step * (code - 16)) / gain
    mid_droop = (droop["rise"] + droop["fall"]) / 2
    for code, cycle in OFFSET_CYCLES.items():
        held = offset + step * (code - 16) + pedestal + mid_droop * (READ_S - 0.8e-9)
        macro[f"held_{cycle}"] = held * 1e3
    starts = model_bench.cycle_starts()
    for cycle in sorted(set(PEDESTAL_CYCLES) | set(STEP_CYCLES.values())):
        fall = starts[cycle] + model_bench.FALL_S
        macro[f"clk_fall_{cycle}"] = fall
        macro[f"sample_{cycle}"] = fall + 0.8e-9
        macro[f"open_{cycle}"] = fall + 4.6e-9
        macro[f"hold_{cycle}"] = fall + HOLD_S
    for cycle in PEDESTAL_CYCLES:
        macro[f"x_step_uv_{cycle}"] = -pedestal / gain * 1e6
    finals = {"rise": VDD - 0.2, "fall": 0.2}
    for direction, cycle in STEP_CYCLES.items():
        final = finals[direction]
        size = abs(final - PARK_V)
        macro[f"park_v_{cycle}"] = PARK_V
        macro[f"final_{cycle}"] = final
        hold = macro[f"hold_{cycle}"]
        macro[f"cross_20_{cycle}"] = hold + 0.2 * size / SLEW_VPS[direction]
        macro[f"cross_80_{cycle}"] = hold + 0.8 * size / SLEW_VPS[direction]
        settled_mv = -0.2
        sign = 1 if direction == "rise" else -1
        short = short_of_target(size, SLEW_VPS[direction], tau[direction], READ_S - HOLD_S)
        macro[f"tail_{cycle}_2000"] = settled_mv
        macro[f"tail_{cycle}_1000"] = settled_mv - droop[direction] * 1e-3
        at_read = settled_mv - droop[direction] * 1e3 * (2e-6 - READ_S)
        macro[f"tail_{cycle}_400"] = at_read - sign * short * 1e3
    return servo, macro


# ---------------------------------------------------------------------------
# Settling time constant
# ---------------------------------------------------------------------------

def test_settling_tau_known_answer():
    for tau in (12e-9, 20e-9, 45e-9):
        residual = short_of_target(1.45, 9e6, tau, 391e-9)
        assert model_bench.settling_tau(1.45, 9e6, residual, 391e-9) == pytest.approx(tau, rel=1e-4)


def test_settling_tau_grows_with_residual():
    small = model_bench.settling_tau(1.45, 9e6, 1e-6, 391e-9)
    large = model_bench.settling_tau(1.45, 9e6, 1e-3, 391e-9)
    assert large > 1.3 * small


@pytest.mark.parametrize("residual", [0.0, 1.45, 2.0])
def test_settling_tau_refuses_an_impossible_residual(residual):
    with pytest.raises(ParameterError):
        model_bench.settling_tau(1.45, 9e6, residual, 391e-9)


def test_settling_tau_refuses_a_step_still_slewing():
    # 1 V/us cannot cover 1.45 V in 391 ns, whatever the time constant
    with pytest.raises(ParameterError):
        model_bench.settling_tau(1.45, 1e6, 0.9, 391e-9)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_parameters_of_a_planted_macro():
    parameters, diagnostics = model_bench.derive_parameters(*planted(), VDD)
    assert parameters["offset_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert parameters["offset_step_v"] == pytest.approx(STEP_V, rel=1e-6)
    assert parameters["pedestal_v"] == pytest.approx(PEDESTAL_V, rel=1e-6)
    assert parameters["offset_v"] == pytest.approx(OFFSET_V, rel=1e-6)
    assert parameters["hold_delay_s"] == pytest.approx(HOLD_S, rel=1e-6)
    assert parameters["sample_delay_s"] == pytest.approx(0.8e-9, rel=1e-6)
    assert parameters["park_v"] == pytest.approx(PARK_V)
    for direction in ("rise", "fall"):
        assert parameters[f"slew_{direction}_vps"] == pytest.approx(SLEW_VPS[direction], rel=1e-6)
        assert parameters[f"tau_{direction}_s"] == pytest.approx(TAU_S[direction], rel=1e-3)
        assert diagnostics[f"residual_{direction}_mv"] > 0
    assert parameters["droop_high_vps"] == pytest.approx(DROOP_VPS["rise"], rel=1e-6)
    assert parameters["droop_low_vps"] == pytest.approx(DROOP_VPS["fall"], rel=1e-6)
    assert parameters["droop_high_level_v"] == pytest.approx(VDD - 0.2)
    assert [parameters[f"gain_db_{k}"] for k in range(7)] == [100.0 + k for k in range(7)]


def test_parameters_follow_a_doubled_gain_and_a_reversed_step():
    parameters, _ = model_bench.derive_parameters(*planted(gain=1.6, step=-1.2e-3), VDD)
    assert parameters["offset_gain"] == pytest.approx(1.6, rel=1e-6)
    assert parameters["offset_step_v"] == pytest.approx(-1.2e-3, rel=1e-6)
    assert parameters["pedestal_v"] == pytest.approx(PEDESTAL_V, rel=1e-6)


def test_pedestal_sign_follows_the_top_plate():
    parameters, _ = model_bench.derive_parameters(*planted(pedestal=0.25e-3), VDD)
    assert parameters["pedestal_v"] == pytest.approx(0.25e-3, rel=1e-6)
    assert parameters["offset_v"] == pytest.approx(OFFSET_V, rel=1e-6)


def test_a_tail_past_its_final_value_takes_the_floor():
    servo, macro = planted()
    cycle = STEP_CYCLES["fall"]
    at_read = macro[f"tail_{cycle}_2000"] - DROOP_VPS["fall"] * 1e3 * 1.6e-6
    macro[f"tail_{cycle}_400"] = at_read - 0.3
    parameters, diagnostics = model_bench.derive_parameters(servo, macro, VDD)
    assert diagnostics["residual_fall_mv"] == pytest.approx(-0.3)
    floor = model_bench.settling_tau(abs(0.2 - PARK_V), SLEW_VPS["fall"],
                                     model_bench.RESIDUAL_FLOOR_V, READ_S - HOLD_S)
    assert parameters["tau_fall_s"] == pytest.approx(floor, rel=1e-3)


def test_a_offset_gain_below_one_fails():
    with pytest.raises(ParameterError):
        model_bench.derive_parameters(*planted(gain=0.8), VDD)


def test_a_rising_step_that_falls_fails():
    servo, macro = planted()
    cycle = STEP_CYCLES["rise"]
    macro[f"final_{cycle}"] = 1.0
    with pytest.raises(ParameterError):
        model_bench.derive_parameters(servo, macro, VDD)


def test_codes_that_give_one_input_fail():
    servo, macro = planted()
    servo[f"servo_code_{CODE_HIGH}"] = servo[f"servo_code_{CODE_LOW}"]
    with pytest.raises(ParameterError):
        model_bench.derive_parameters(servo, macro, VDD)


def test_a_missing_record_fails():
    servo, macro = planted()
    del macro[f"tail_{STEP_CYCLES['rise']}_400"]
    with pytest.raises(KeyError):
        model_bench.derive_parameters(servo, macro, VDD)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_records_are_read_by_name():
    lines = ["model_record held_2 -0.1899 done", "noise", "model_record stop 1.5551e-05 done"]
    assert model_bench.parse_records(lines, ["held_2", "stop"]) == {"held_2": -0.1899,
                                                                     "stop": 1.5551e-05}


@pytest.mark.parametrize("lines", [
    ["model_record held_2 -0.1899 done"],
    ["model_record held_2 -0.1899 done", "model_record held_2 -0.1899 done",
     "model_record stop 1e-5 done"],
    ["model_record held_2 -0.18", "model_record stop 1e-5 done"],
    ["model_record held_2 nan done", "model_record stop 1e-5 done"],
    ["model_record held_2 abc done", "model_record stop 1e-5 done"],
    ["model_record held_9 1 done", "model_record held_2 1 done", "model_record stop 1e-5 done"],
])
def test_missing_repeated_or_garbled_records_fail(lines):
    with pytest.raises(MeasurementError):
        model_bench.parse_records(lines, ["held_2", "stop"])


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def pwl_points(source):
    words = source[source.index("pwl(") + 4:source.rindex(")")].split()
    return list(zip(words[0::2], words[1::2]))


def seconds(word):
    assert word.endswith("n")
    return float(word[:-1]) * 1e-9


def test_clock_falls_501_ns_into_each_cycle():
    points = pwl_points(model_bench.clock_source())
    times = [seconds(t) for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    falls = [(times[k] + times[k + 1]) / 2 for k in range(len(points) - 1)
             if points[k][1] == "{vdd}" and points[k + 1][1] == "0"]
    starts = model_bench.cycle_starts()
    assert falls == pytest.approx([s + 501e-9 for s in starts], abs=1e-12)
    lengths = [b - a for a, b in zip(starts, starts[1:])]
    long_cycles = [k for k, length in enumerate(lengths) if length > 1.5e-6]
    assert long_cycles == sorted(STEP_CYCLES.values())[:1]


def test_levels_hold_through_each_read():
    source = model_bench.stepped_source("v", ["a", "a", "b", "c"])
    points = pwl_points(source)
    starts = model_bench.cycle_starts()
    changes = [seconds(t) for t, _ in points[1:]]
    assert changes[0] == pytest.approx(starts[1] + 950e-9)
    assert changes[2] == pytest.approx(starts[2] + 950e-9)
    for start in starts[:4]:
        read = start + 501e-9 + READ_S
        assert all(abs(change - read) > 40e-9 for change in changes)


def test_reference_cycles_hold_code_16_at_their_levels():
    for level, cycle in REFERENCE_CYCLES.items():
        assert model_bench.SCHEDULE[cycle][:2] == (level, 16)
        assert model_bench.SCHEDULE[cycle - 1][:2] == (level, 16)
    for code, cycle in OFFSET_CYCLES.items():
        assert model_bench.SCHEDULE[cycle][:2] == ("mid", code)
        assert model_bench.SCHEDULE[cycle - 1][:2] == ("mid", code)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

class SilentSession:
    """A session whose transient stops with an ngspice error."""

    def __init__(self, **_):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def background(self, text, timeout_s):
        from ngspice_shared import NgspiceError
        raise NgspiceError("doAnalyses: TRAN: Timestep too small")


def environment(tmp_path, fake_kit):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {fake_kit / 'models' / 'cornerMOShv.lib'} mos_tt\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
            "SIGNOFF_CORNER": "tt"}


def test_a_setup_without_netlist_fails(tmp_path, fake_kit, capsys):
    broken = environment(tmp_path, fake_kit)
    del broken["SIGNOFF_NETLIST"]
    assert model_bench.main([], broken, SilentSession) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_a_failed_simulation_fails_the_command(tmp_path, fake_kit, capsys):
    assert model_bench.main([], environment(tmp_path, fake_kit), SilentSession) == 1
    assert "model_bench:" in capsys.readouterr().err


def test_a_failed_model_run_fails_the_command(tmp_path, fake_kit, monkeypatch, capsys):
    servo, macro = planted()
    monkeypatch.setattr(model_bench, "measure_servo", lambda *a, **k: servo)
    monkeypatch.setattr(model_bench, "measure_macro", lambda *a, **k: macro)

    def broken_compile(folder):
        raise model_bench.model_run.ModelError("iverilog failed")
    monkeypatch.setattr(model_bench.model_run, "compile", broken_compile)
    assert model_bench.main([], environment(tmp_path, fake_kit), SilentSession) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_agreement_is_the_worst_level_in_either_order(tmp_path, fake_kit, monkeypatch, capsys):
    servo, macro = planted()
    for first, second in ((0.05, -0.20), (-0.20, 0.05)):
        macro["held_2"], macro["held_8"], macro["held_10"] = 0.2, first, second
        monkeypatch.setattr(model_bench, "measure_servo", lambda *a, **k: servo)
        monkeypatch.setattr(model_bench, "measure_macro", lambda *a, **k: dict(macro))
        assert model_bench.main([], environment(tmp_path, fake_kit), SilentSession) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        model_low, model_high = float(printed["model_low_mv"]), float(printed["model_high_mv"])
        expected = max(abs(model_low - first), abs(model_high - second),
                       abs(float(printed["model_mid_mv"]) - float(printed["transistor_mid_mv"])))
        assert float(printed["error_mv"]) == pytest.approx(expected, abs=2e-4)
        assert float(printed["error_mv"]) > 0.35
        assert float(printed["trim_step_mv"]) == pytest.approx(STEP_V * 1e3, rel=1e-3)


# ---------------------------------------------------------------------------
# Newton starts of the servo
# ---------------------------------------------------------------------------

class ServoSession:
    """Operating points that fall back to a transient run under the decks
    named in failing; every other command succeeds."""

    def __init__(self, failing):
        self.failing = set(failing)
        self.loaded = None
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("source "):
            self.loaded = text.split()[1]
        if text == "op" and self.loaded in self.failing:
            return ["Warning: source stepping failed", "Note: Transient op started",
                    "Note: Transient op finished successfully"]
        return []


def test_servo_falls_back_to_the_next_start():
    session = ServoSession({"first.sp"})
    starts = model_bench.ServoStarts(session, ["first.sp", "second.sp"])
    starts.operating_point({"vtarget": 1.65, "bit4": 1})
    assert session.loaded == "second.sp"
    assert session.commands.count("op") == 2
    # the parameters are set again on the second deck before its reset
    second = session.commands.index("source second.sp")
    assert session.commands[second + 1:second + 4] == ["alterparam vtarget = 1.65",
                                                      "alterparam bit4 = 1", "reset"]


def test_servo_keeps_a_start_that_converges():
    session = ServoSession({"second.sp"})
    starts = model_bench.ServoStarts(session, ["first.sp", "second.sp"])
    for level in (0.2, 3.1):
        starts.operating_point({"vtarget": level})
    assert "source second.sp" not in session.commands
    assert session.commands.count("source first.sp") == 1


def test_servo_without_a_converging_start_fails():
    session = ServoSession({"first.sp", "second.sp"})
    starts = model_bench.ServoStarts(session, ["first.sp", "second.sp"])
    with pytest.raises(model_bench.MeasurementError, match="transient"):
        starts.operating_point({"vtarget": 1.65})


def test_follower_nodesets_follow_the_supply():
    low, high = model_bench.follower_nodesets(2.7), model_bench.follower_nodesets(3.6)
    assert "v(vr)=0.9\n" in low and "v(vr)=1.35\n" in high
    assert "v(xdut.xvr_d1)=1.9" in low and "v(xdut.xvr.d1)=2.8" in high
    assert "{" not in low + high
