# ---------------------------------------------------------------------------
# model_bench.py - model parameters from transistors, and agreement
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
import time
from pathlib import Path
from typing import Dict, List, Mapping, Optional, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_run                                         # noqa: E402
import spectrum                                          # noqa: E402
from ngspice_shared import NgspiceError, Session         # noqa: E402
from trim_search import (MeasurementError, SetupError,  # noqa: E402
                         bench_environment, environment_number, parse_number,
                         prepare_session)

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
# Cycle k tracks from k us; CLK falls at the pin 501 ns later. Levels and
# codes change 950 ns into a cycle, after its read and before the next track.
PERIOD_S       = 1e-6
FALL_S         = 501e-9
READ_S         = 400e-9
CHANGE_S       = 950e-9
EDGE_S         = 2e-9
LONG_HOLD_S    = 2.5e-6
SETTLED_S      = 2.0e-6      # into the lengthened hold: the final value
DROOP_FROM_S   = 1.0e-6
CODE_NEUTRAL   = 16
CODE_LOW       = 8
CODE_HIGH      = 24
BITS           = (4, 3, 2, 1, 0)
RAIL_MARGIN_V  = 0.2
GAIN_POINTS    = 7
RESIDUAL_FLOOR_V = 1e-6
TAIL_S         = (150e-9, 200e-9, 250e-9, 300e-9, 350e-9, 400e-9, 1e-6, 2e-6)

# cycle: level, code, lengthened hold
SCHEDULE = (
    ("mid",  CODE_NEUTRAL, False),
    ("mid",  CODE_NEUTRAL, False),
    ("mid",  CODE_NEUTRAL, False),   # 2: transistor held error, mid-scale
    ("mid",  CODE_LOW,     False),
    ("mid",  CODE_LOW,     False),   # 4: offset at the low code
    ("mid",  CODE_HIGH,    False),
    ("mid",  CODE_HIGH,    False),   # 6: offset at the high code
    ("low",  CODE_NEUTRAL, False),
    ("low",  CODE_NEUTRAL, False),   # 8: transistor held error, low
    ("high", CODE_NEUTRAL, True),    # 9: rising step, slew, settling, droop
    ("high", CODE_NEUTRAL, False),   # 10: transistor held error, high
    ("low",  CODE_NEUTRAL, True),    # 11: falling step, slew, settling, droop
)
REFERENCE_CYCLES = {"mid": 2, "low": 8, "high": 10}
OFFSET_CYCLES    = {CODE_LOW: 4, CODE_HIGH: 6}
STEP_CYCLES      = {"rise": 9, "fall": 11}
PEDESTAL_CYCLES  = (2, 8, 10)

RECORD_WORD    = "model_record"
CLOSE_WORD     = "done"
MODEL_SFDR_BIN = 29
MODEL_SFDR_LENGTH = 64
SINE_FREQUENCY = MODEL_SFDR_BIN / MODEL_SFDR_LENGTH / PERIOD_S


# In the macro's transient the supply rises in 10 ns (a step at zero stopped
# ngspice at ff_hot), and the input follows it so that the pin never stands
# above the supply; the servo's operating point takes the supply as DC.
SUPPLY_RISE_S = 10e-9
SUPPLIES = ("vdd     vdd    0     {vdd}\n"
            "vss     vss    0     0\n"
            "vref    vref   0     {vdd}\n"
            "iref    vref   iref  dc 10u\n"
            "vcmsrc  vcmsrc 0     {vdd/2}\n"
            "rcm     vcmsrc vcm   1k\n")


class ParameterError(RuntimeError):
    """A block measurement gives a parameter that the model cannot take."""


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def cycle_starts() -> List[float]:
    starts, at = [], 0.0
    for _, _, long_hold in SCHEDULE:
        starts.append(at)
        at += FALL_S + LONG_HOLD_S - 1e-9 if long_hold else PERIOD_S
    return starts


def stop_time() -> float:
    return cycle_starts()[-1] + FALL_S + SETTLED_S + 50e-9


def levels(vdd: float) -> Dict[str, float]:
    return {"low": RAIL_MARGIN_V, "mid": vdd / 2, "high": vdd - RAIL_MARGIN_V}


def ns(seconds: float) -> str:
    return f"{seconds * 1e9:.3f}n"


def clock_source() -> str:
    """CLK rises at each cycle's start and is half way down 501 ns later."""
    points: List[str] = []
    for start in cycle_starts():
        fall = start + FALL_S - EDGE_S / 2
        points += [ns(start), "0", ns(start + EDGE_S), "{vdd}",
                   ns(fall), "{vdd}", ns(fall + EDGE_S), "0"]
    return "vclk    clksrc 0     pwl(" + " ".join(points) + ")\n"


def stepped_source(name: str, values: Sequence[str], rise_s: float = 0.0) -> str:
    """A PWL that holds values[k] through cycle k, changing 950 ns into k - 1,
    and rises from zero over rise_s at the start where that is given."""
    starts = cycle_starts()
    points = ["0 0", f"{ns(rise_s)} {values[0]}"] if rise_s > 0 else [f"0 {values[0]}"]
    for k in range(1, len(values)):
        if values[k] == values[k - 1]:
            continue
        edge = starts[k - 1] + CHANGE_S
        points += [f"{ns(edge)} {values[k - 1]}", f"{ns(edge + EDGE_S)} {values[k]}"]
    return f"{name} pwl(" + " ".join(points) + ")"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def macro_deck(header: Path, netlist: Path, macro_text: str) -> str:
    level_words = {"low": f"{RAIL_MARGIN_V}", "mid": "{vdd/2}",
                   "high": f"{{vdd - {RAIL_MARGIN_V}}}"}
    inputs = [level_words[level] for level, _, _ in SCHEDULE]
    trims = ""
    for bit in BITS:
        values = ["{vdd}" if (code >> bit) & 1 else "0" for _, code, _ in SCHEDULE]
        trims += stepped_source(f"vtrim{bit}  trimsrc{bit} 0    ", values) + "\n"
        trims += f"rtrim{bit}  trimsrc{bit} trim{bit} 1k\n"
    saved = ("v(vout) v(vinsrc) v(clk) v(vdd) v(vcmsrc) v(xdut.x) "
             "v(xdut.phi1e) v(xdut.phi1) v(xdut.phi2)")
    return ("dolhold model bench, macro\n"
            f".include {header}\n"
            f".include {netlist}\n\n"
            f"{macro_text.rstrip()}\n\n"
            "* ---------------------------------------------------------------------------\n"
            "* Harness\n"
            "* ---------------------------------------------------------------------------\n"
            f".save {saved}\n\n"
            f"{SUPPLIES.replace('{vdd}', 'pwl(0 0 10n {vdd})', 1)}"
            f"{clock_source()}"
            "rclk    clksrc clk   100\n"
            f"{stepped_source('vinsrc  vinsrc 0    ', inputs, SUPPLY_RISE_S)}\n"
            "rin     vinsrc vin   500\n"
            "cload   vout   0     2p\n\n"
            "* trim pins\n"
            f"{trims}\n"
            "xdut vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss dolhold\n"
            ".end\n")


def follower_nodesets(vdd: float) -> str:
    """The VR follower's nodes near their levels at this supply, under both
    names, as plain numbers (a nodeset on a missing node with an expression
    stops ngspice)."""
    vr, gate, drain = vdd / 2 - 0.45, vdd / 2 + 0.4, vdd - 0.8
    lines = [f".nodeset v(vr)={vr:.4g}"]
    for prefix in ("xdut.xvr_", "xdut.xvr."):
        lines.append(f".nodeset v({prefix}vrs)={vr:.4g} v({prefix}vg)={gate:.4g} "
                     f"v({prefix}vlevel)={gate:.4g} v({prefix}fold)=0.75 v({prefix}d1)={drain:.4g}")
    return "\n".join(lines) + "\n"


def servo_deck(header: Path, netlist: Path, nodesets: str = "") -> str:
    trims = "".join(f".param bit{b} = {(CODE_NEUTRAL >> b) & 1}\n" for b in BITS)
    pins = "".join(f"vtrim{b}  trimsrc{b} 0     {{vdd*bit{b}}}\n"
                   f"rtrim{b}  trimsrc{b} trim{b} 1k\n" for b in BITS)
    return ("dolhold model bench, buffer servo\n"
            f".include {header}\n"
            f".include {netlist}\n\n"
            ".param vtarget = {vdd/2}\n"
            f"{trims}\n"
            f"{SUPPLIES}"
            "ccm     vcm    0     10p\n"
            f"{pins}\n"
            "* servo holds the output at vtarget and opens above 1 mHz\n"
            "vtarget target 0     {vtarget}\n"
            "eerror  error  0     out target 1\n"
            "rservo  error  slow  1g\n"
            "cservo  slow   0     1\n"
            "einn    servo  vr    slow 0 1\n"
            "vstim   inn    servo dc 0 ac 1\n\n"
            "xdut vcm vr inn out vss iref trim4 trim3 trim2 trim1 trim0 vdd vss buffer\n"
            "cload   out    0     2.4p\n\n"
            "* 10 Gohm from every node to ground; it moved the servo's input by\n"
            "* 8 uV at ff_cold against 100 Gohm.\n"
            ".option rshunt=1e10\n"
            f"{nodesets}"
            ".end\n")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def parse_records(lines: Sequence[str], names: Sequence[str]) -> Dict[str, float]:
    """Exactly one line 'model_record NAME VALUE done' for each name."""
    found: Dict[str, float] = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != RECORD_WORD:
            continue
        what = f"{RECORD_WORD} line '{line.strip()}'"
        if len(fields) != 4 or fields[3] != CLOSE_WORD:
            raise MeasurementError(f"{what} is not '{RECORD_WORD} NAME VALUE {CLOSE_WORD}'")
        name = fields[1]
        if name not in names:
            raise MeasurementError(f"{what} names no expected figure")
        if name in found:
            raise MeasurementError(f"{what} repeats {name}")
        found[name] = parse_number(fields[2], what)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {RECORD_WORD} line for {', '.join(missing)}")
    return found


def record(session, name: str, expression: str) -> List[str]:
    session.command(f"let {name} = {expression}")
    return session.command(f'echo "{RECORD_WORD} {name} $&{name} {CLOSE_WORD}"')


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

def gain_levels(vdd: float) -> List[float]:
    span = vdd - 2 * RAIL_MARGIN_V
    return [RAIL_MARGIN_V + span * k / (GAIN_POINTS - 1) for k in range(GAIN_POINTS)]


class ServoStarts:
    """The servo deck under each Newton start in turn. An operating point
    that falls back to a transient run leaves the 1 F integrator open, so
    the servo misses its level; the next start is then tried, and the
    measurement fails when none converges."""

    def __init__(self, session, decks: Sequence[Path]):
        if not decks:
            raise SetupError("the servo has no deck")
        self.session = session
        self.decks = list(decks)
        self.loaded: Optional[Path] = None

    def operating_point(self, params: Mapping[str, float]) -> None:
        for deck in self.decks:
            if deck != self.loaded:
                if self.loaded is not None:
                    self.session.command("remcirc")
                self.session.command(f"source {deck}")
                self.loaded = deck
            for name, value in params.items():
                self.session.command(f"alterparam {name} = {value:.6g}")
            self.session.command("reset")
            if not transient_op(self.session.command("op")):
                return
        raise MeasurementError("the servo's operating point fell back to a transient "
                               f"run from each of its {len(self.decks)} Newton starts")

    def close(self) -> None:
        if self.loaded is not None:
            self.session.command("remcirc")


def transient_op(lines: Sequence[str]) -> bool:
    return any("transient op" in line.lower() for line in lines)


def code_params(code: int) -> Dict[str, float]:
    return {f"bit{bit}": (code >> bit) & 1 for bit in BITS}


def measure_servo(session, decks: Sequence[Path], vdd: float) -> Dict[str, float]:
    """Gain and input difference of the buffer at each output level, and the
    input difference at mid-scale for the two fitting codes."""
    starts = ServoStarts(session, decks)
    out: List[str] = []
    names: List[str] = []
    for index, level in enumerate(gain_levels(vdd)):
        starts.operating_point({"vtarget": level, **code_params(CODE_NEUTRAL)})
        out += record(session, f"servo_out_{index}", "v(out)")
        out += record(session, f"servo_input_{index}", "v(inn) - v(vr)")
        if transient_op(session.command("ac dec 5 0.1 1k")):
            raise MeasurementError(f"the servo's AC run at {level:.3g} V fell back to "
                                   "a transient operating point")
        session.command(f"meas ac servo_gain_{index} find vdb(out) at=1")
        out += session.command(f'echo "{RECORD_WORD} servo_gain_{index} '
                               f'$&servo_gain_{index} {CLOSE_WORD}"')
        names += [f"servo_out_{index}", f"servo_input_{index}", f"servo_gain_{index}"]
    for code in (CODE_LOW, CODE_HIGH):
        starts.operating_point({"vtarget": vdd / 2, **code_params(code)})
        out += record(session, f"servo_code_{code}", "v(inn) - v(vr)")
        names.append(f"servo_code_{code}")
    starts.close()
    return parse_records(out, names)


def measure_macro(session, deck: Path, vdd: float, timeout_s: float,
                  reltol: Optional[float] = None) -> Dict[str, float]:
    """Held errors, offsets per code, pedestal, delays, slew, settling and
    droop from one transient of the whole macro."""
    session.command(f"source {deck}")
    if reltol is not None:
        session.command(f"option reltol={reltol:g}")
    stop = stop_time()
    session.background(f"tran 1n {ns(stop)} uic", timeout_s)
    out: List[str] = []
    names: List[str] = []
    out += record(session, "stop", "time[length(time)-1]")
    names.append("stop")
    half = vdd / 2
    starts = cycle_starts()

    def find(name: str, vector: str, at: float) -> None:
        session.command(f"meas tran {name} find {vector} at={ns(at)}")
        out.extend(session.command(f'echo "{RECORD_WORD} {name} $&{name} {CLOSE_WORD}"'))
        names.append(name)

    def when(name: str, vector: str, edge: str, start: float) -> None:
        session.command(f"meas tran {name} when {vector}={half:.6g} {edge}=1 from={ns(start)}")
        out.extend(session.command(f'echo "{RECORD_WORD} {name} $&{name} {CLOSE_WORD}"'))
        names.append(name)

    # held errors and offsets, 400 ns after CLK falls
    session.command("let error_mv = 1000*(v(vout) - v(vinsrc))")
    for cycle in sorted(set(REFERENCE_CYCLES.values()) | set(OFFSET_CYCLES.values())):
        find(f"held_{cycle}", "error_mv", starts[cycle] + FALL_S + READ_S)
        find(f"input_{cycle}", "v(vinsrc)", starts[cycle] + FALL_S + READ_S)

    # edges, sampling instant and top-plate step
    for cycle in sorted(set(PEDESTAL_CYCLES) | set(STEP_CYCLES.values())):
        begin = starts[cycle] + FALL_S - 100e-9
        when(f"clk_fall_{cycle}", "v(clk)", "fall", begin)
        when(f"sample_{cycle}", "v(xdut.phi1e)", "fall", begin)
        when(f"open_{cycle}", "v(xdut.phi1)", "fall", begin)
        when(f"hold_{cycle}", "v(xdut.phi2)", "rise", begin)
    # meas keeps seven digits, so the top plate is read against VCM in uV
    session.command("let x_uv = 1e6*(v(xdut.x) - v(vcmsrc))")
    for cycle in PEDESTAL_CYCLES:
        session.command(f"let x_before_at = sample_{cycle} - 1n")
        session.command(f"let x_after_at = open_{cycle} - 0.2n")
        session.command(f"meas tran x_before_{cycle} find x_uv at=$&x_before_at")
        session.command(f"meas tran x_after_{cycle} find x_uv at=$&x_after_at")
        out += record(session, f"x_step_uv_{cycle}", f"x_after_{cycle} - x_before_{cycle}")
        names.append(f"x_step_uv_{cycle}")

    # lengthened holds: the held error along the tail, and the slew
    for direction, cycle in STEP_CYCLES.items():
        fall = starts[cycle] + FALL_S
        session.command(f"let park_at = hold_{cycle} - 0.5n")
        session.command(f"meas tran park_{cycle} find v(vout) at=$&park_at")
        out += record(session, f"park_v_{cycle}", f"park_{cycle}")
        names.append(f"park_v_{cycle}")
        for delay in TAIL_S:
            find(f"tail_{cycle}_{round(delay * 1e9)}", "error_mv", fall + delay)
        find(f"final_{cycle}", "v(vout)", fall + SETTLED_S)
        for share in (20, 80):
            session.command(f"let target_{share} = park_{cycle} + 0.{share}*(final_{cycle} - park_{cycle})")
            edge = "rise" if direction == "rise" else "fall"
            session.command(f"meas tran cross_{share}_{cycle} when v(vout)=$&target_{share} "
                            f"{edge}=1 from=$&hold_{cycle}")
            out += session.command(f'echo "{RECORD_WORD} cross_{share}_{cycle} '
                                   f'$&cross_{share}_{cycle} {CLOSE_WORD}"')
            names.append(f"cross_{share}_{cycle}")
    session.command("remcirc")
    found = parse_records(out, names)
    if abs(found["stop"] - stop) > 1e-3 * stop:
        raise MeasurementError(f"the transient ended at {found['stop']:g} s, not {stop:g} s")
    return found


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def mean(values: Sequence[float]) -> float:
    return sum(values) / len(values)


def bounded(name: str, value: float, low: float, high: float) -> float:
    if not (math.isfinite(value) and low <= value <= high):
        raise ParameterError(f"{name} is {value:g}, outside {low:g} to {high:g}")
    return value


def settling_tau(step_v: float, slew_vps: float, residual_v: float,
                 elapsed_s: float) -> float:
    """Time constant for which the model, slewing from the start of hold and
    then settling exponentially, is short of its target by residual_v after
    elapsed_s. The residual grows with tau, so a bisection finds it."""
    step = abs(step_v)
    residual = abs(residual_v)
    if residual == 0.0 or residual >= step:
        raise ParameterError(f"settling residual {residual_v:g} V of a "
                             f"{step_v:g} V step cannot be fitted")

    def short_by(tau: float) -> float:
        linear = min(step, slew_vps * tau)
        start = (step - linear) / slew_vps
        if elapsed_s <= start:
            return step - slew_vps * elapsed_s
        return linear * math.exp(-(elapsed_s - start) / tau)

    low, high = 1e-12, elapsed_s
    if short_by(low) > residual:
        raise ParameterError(f"slewing alone leaves more than {residual_v:g} V "
                             f"after {elapsed_s:g} s")
    if short_by(high) < residual:
        raise ParameterError(f"settling residual {residual_v:g} V needs a time "
                             f"constant above {elapsed_s:g} s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if short_by(middle) < residual:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def derive_parameters(servo: Mapping[str, float], macro: Mapping[str, float],
                      vdd: float) -> Tuple[Dict[str, float], Dict[str, float]]:
    cycles = sorted(set(PEDESTAL_CYCLES) | set(STEP_CYCLES.values()))
    sample_delay = mean([macro[f"sample_{c}"] - macro[f"clk_fall_{c}"] for c in cycles])
    hold_delay = mean([macro[f"hold_{c}"] - macro[f"clk_fall_{c}"] for c in cycles])
    bounded("sampling delay", sample_delay, 0.0, 50e-9)
    bounded("hold delay", hold_delay, sample_delay, 100e-9)

    # Offset per code from the held errors through the hold network. Their
    # ratio to the buffer's own input differences at the same codes is the
    # offset gain, which also scales the buffer's gain error. It comes out
    # near 1.25, above the hold loop's small-signal 1/beta of 1.04 to 1.11.
    held_low = macro[f"held_{OFFSET_CYCLES[CODE_LOW]}"] / 1000
    held_high = macro[f"held_{OFFSET_CYCLES[CODE_HIGH]}"] / 1000
    input_low = servo[f"servo_code_{CODE_LOW}"]
    input_high = servo[f"servo_code_{CODE_HIGH}"]
    if input_high == input_low:
        raise ParameterError("the two trim codes give the same buffer input")
    offset_gain = bounded("offset gain", (held_high - held_low) / (input_high - input_low), 1.0, 2.0)
    offset_step = (held_high - held_low) / (CODE_HIGH - CODE_LOW)

    step_uv = [macro[f"x_step_uv_{c}"] for c in PEDESTAL_CYCLES]
    pedestal = -offset_gain * mean(step_uv) * 1e-6

    # droop over the second half of each lengthened hold, from the held error
    droop = {}
    for direction, cycle in STEP_CYCLES.items():
        change_mv = macro[f"tail_{cycle}_2000"] - macro[f"tail_{cycle}_1000"]
        droop[direction] = change_mv * 1e-3 / (SETTLED_S - DROOP_FROM_S)
    rise, fall = STEP_CYCLES["rise"], STEP_CYCLES["fall"]
    droop_high_level = macro[f"final_{rise}"]
    droop_low_level = macro[f"final_{fall}"]
    if droop_high_level <= droop_low_level:
        raise ParameterError("the rising step ends below the falling one")

    def droop_at(level: float) -> float:
        share = (level - droop_low_level) / (droop_high_level - droop_low_level)
        return droop["fall"] + share * (droop["rise"] - droop["fall"])

    park = mean([macro[f"park_v_{c}"] for c in STEP_CYCLES.values()])
    offset = (held_low + held_high) / 2 - pedestal - droop_at(vdd / 2) * (READ_S - sample_delay)

    # Slew between 20 and 80 % of each step, then the time constant of an
    # exponential tail that leaves the transistors' residual at the read
    # instant. The tail rings, and an exponential cannot pass its target, so a
    # residual beyond the final value is taken as 1 uV short of it.
    parameters: Dict[str, float] = {}
    diagnostics: Dict[str, float] = {"pedestal_spread_uv": max(step_uv) - min(step_uv)}
    for direction, cycle in STEP_CYCLES.items():
        final = macro[f"final_{cycle}"]
        step = final - macro[f"park_v_{cycle}"]
        rising = direction == "rise"
        if (step > 0) != rising:
            raise ParameterError(f"the {direction} step moves by {step:g} V")
        duration = macro[f"cross_80_{cycle}"] - macro[f"cross_20_{cycle}"]
        slew = bounded(f"{direction} slew", 0.6 * abs(step) / duration if duration > 0 else -1,
                       1e5, 1e10)
        settled_at_read_mv = (macro[f"tail_{cycle}_2000"]
                              - droop[direction] * 1e3 * (SETTLED_S - READ_S))
        short_v = (settled_at_read_mv - macro[f"tail_{cycle}_400"]) * 1e-3 * math.copysign(1, step)
        tau = settling_tau(step, slew, max(short_v, RESIDUAL_FLOOR_V), READ_S - hold_delay)
        parameters[f"slew_{direction}_vps"] = slew
        parameters[f"tau_{direction}_s"] = tau
        diagnostics[f"residual_{direction}_mv"] = short_v * 1e3

    vcm = vdd / 2
    parameters.update({
        "vdd_v": vdd, "vcm_v": vcm,
        "sample_delay_s": sample_delay, "hold_delay_s": hold_delay,
        "park_v": park, "pedestal_v": pedestal, "offset_v": offset,
        "offset_step_v": offset_step, "offset_gain": offset_gain,
        "droop_low_level_v": droop_low_level, "droop_low_vps": droop["fall"],
        "droop_high_level_v": droop_high_level, "droop_high_vps": droop["rise"],
        "gain_points": GAIN_POINTS,
    })
    for index in range(GAIN_POINTS):
        parameters[f"gain_level_v_{index}"] = servo[f"servo_out_{index}"]
        parameters[f"gain_db_{index}"] = servo[f"servo_gain_{index}"]
    return parameters, diagnostics


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def model_figures(parameters: Mapping[str, float], macro: Mapping[str, float],
                  folder: Path) -> Dict[str, float]:
    params_path = folder / "model.params"
    model_run.write_params(params_path, parameters)
    model_run.compile(folder)
    vdd = parameters["vdd_v"]
    targets = levels(vdd)

    # each level twice, the second one read, as in the transistor transient
    order = ("mid", "low", "high")
    stimulus = [targets[level] for level in order for _ in range(2)]
    held = model_run.run_levels(params_path, stimulus, CODE_NEUTRAL, folder)
    figures: Dict[str, float] = {}
    worst = 0.0
    for index, level in enumerate(order):
        model_input, model_held = held[2 * index + 1]
        model_error = (model_held - model_input) * 1000
        transistor_error = macro[f"held_{REFERENCE_CYCLES[level]}"]
        figures[f"transistor_{level}_mv"] = transistor_error
        figures[f"model_{level}_mv"] = model_error
        worst = max(worst, abs(model_error - transistor_error))
    figures["error_mv"] = worst

    # 64-sample coherent record of a full-scale sine
    span = vdd - 2 * RAIL_MARGIN_V
    samples = model_run.run_sine(params_path, span / 2, vdd / 2, SINE_FREQUENCY, 0.0,
                                 MODEL_SFDR_LENGTH, CODE_NEUTRAL, folder)
    figures["sfdr_db"] = model_run.sfdr_db(samples, MODEL_SFDR_BIN)
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(argv: Optional[Sequence[str]]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="Model parameters from block simulations, and the model against transistors")
    parser.add_argument("--macro", type=Path, default=ROOT / "cells" / "dolhold.spice")
    parser.add_argument("--timeout", type=float, default=1800.0,
                        help="seconds before the transient counts as failed")
    parser.add_argument("--reltol", type=float, default=None,
                        help="reltol of the macro transient in place of the header's")
    return parser.parse_args(argv)


def run(options: argparse.Namespace, environment: Mapping[str, str],
        session_factory=Session) -> Dict[str, float]:
    header, netlist, folder, osdi = bench_environment(environment)
    vdd = environment_number(environment, "SIGNOFF_VDD")
    if not options.macro.is_file():
        raise SetupError(f"no macro netlist at {options.macro}")

    # The follower's nodesets let the cold corners converge but stopped
    # Newton at tt, so each operating point tries both starts.
    servo = folder / "model_servo.sp"
    servo.write_text(servo_deck(header.resolve(), netlist.resolve(), follower_nodesets(vdd)))
    servo_plain = folder / "model_servo_plain.sp"
    servo_plain.write_text(servo_deck(header.resolve(), netlist.resolve()))
    macro = folder / "model_macro.sp"
    macro.write_text(macro_deck(header.resolve(), netlist.resolve(),
                                options.macro.read_text()))

    started = time.process_time()
    with open(folder / "ngspice.log", "w") as transcript, \
            open(folder / "model_bench.log", "w") as log:
        session = session_factory(transcript=transcript, workdir=str(folder))
        prepare_session(session, osdi)
        servo_figures = measure_servo(session, (servo, servo_plain), vdd)
        macro_figures = measure_macro(session, macro, vdd, options.timeout, options.reltol)
        for name, value in {**servo_figures, **macro_figures}.items():
            log.write(f"{name} = {value:.9g}\n")
        parameters, diagnostics = derive_parameters(servo_figures, macro_figures, vdd)
        for name, value in {**parameters, **diagnostics}.items():
            log.write(f"parameter {name} = {value:.9g}\n")
        log.write(f"transistor runs took {time.process_time() - started:.1f} CPU s\n")
        log.flush()
        figures = model_figures(parameters, macro_figures, folder)

    figures.update(diagnostics)
    figures["trim_step_mv"] = abs(parameters["offset_step_v"]) * 1000
    figures["pedestal_mv"] = parameters["pedestal_v"] * 1000
    figures["offset_mv"] = parameters["offset_v"] * 1000
    figures["offset_gain"] = parameters["offset_gain"]
    figures["slew_rise_v_per_us"] = parameters["slew_rise_vps"] * 1e-6
    figures["slew_fall_v_per_us"] = parameters["slew_fall_vps"] * 1e-6
    figures["tau_rise_ns"] = parameters["tau_rise_s"] * 1e9
    figures["tau_fall_ns"] = parameters["tau_fall_s"] * 1e9
    figures["gain_min_db"] = min(parameters[f"gain_db_{k}"] for k in range(GAIN_POINTS))
    return figures


def main(argv: Optional[Sequence[str]] = None, environment=None,
         session_factory=Session) -> int:
    options = arguments(argv)
    try:
        figures = run(options, os.environ if environment is None else environment,
                      session_factory)
    except (NgspiceError, MeasurementError, SetupError, ParameterError,
            model_run.ModelError, spectrum.RecordError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"model_bench: {type(error).__name__}: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
