#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_run.py - runs of the real-number dolhold model in Icarus
# ---------------------------------------------------------------------------
import argparse
import math
import numbers
import shutil
import subprocess
import sys
from pathlib import Path
from typing import List, Mapping, Optional, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum                                          # noqa: E402
from spectrum import sfdr_db                             # noqa: E402,F401

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "dolhold.sv", ROOT / "model" / "dolhold_tb.sv")

COMPILED_NAME  = "dolhold_tb.vvp"
STIMULUS_NAME  = "stimulus.txt"
HELD_NAME      = "held.txt"

SCALAR_NAMES = (
    "vdd_v", "vcm_v", "sample_delay_s", "hold_delay_s", "park_v",
    "pedestal_v", "offset_v", "offset_step_v", "offset_gain",
    "slew_rise_vps", "slew_fall_vps", "tau_rise_s", "tau_fall_s",
    "droop_low_level_v", "droop_low_vps", "droop_high_level_v", "droop_high_vps",
)
GAIN_POINTS_MIN = 2
GAIN_POINTS_MAX = 16
CODE_MAX        = 31
READ_MAX_NS     = 499.0

COMPILE_TIMEOUT_S = 120.0
RUN_TIMEOUT_S     = 600.0


class ModelError(RuntimeError):
    """The model could not be built or run, or its output is unusable."""


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_names(gain_points: int) -> List[str]:
    names = list(SCALAR_NAMES) + ["gain_points"]
    for k in range(gain_points):
        names += [f"gain_level_v_{k}", f"gain_db_{k}"]
    return names


def gain_curve(levels_v: Sequence[float], gains_db: Sequence[float]) -> dict:
    """Entries of a gain curve given as two lists, for write_params."""
    if len(levels_v) != len(gains_db):
        raise ModelError(f"{len(levels_v)} gain levels against {len(gains_db)} gains")
    entries = {"gain_points": len(levels_v)}
    for k, (level, gain) in enumerate(zip(levels_v, gains_db)):
        entries[f"gain_level_v_{k}"] = level
        entries[f"gain_db_{k}"] = gain
    return entries


def whole_number(value, what: str) -> int:
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or value != int(value)):
        raise ModelError(f"{what} is {value!r}, not a whole number")
    return int(value)


def write_params(path, mapping: Mapping[str, float]) -> Path:
    """Write every entry of the model's parameter file, refusing a gap."""
    if "gain_points" not in mapping:
        raise ModelError("parameters missing: gain_points")
    points = whole_number(mapping["gain_points"], "gain_points")
    if not GAIN_POINTS_MIN <= points <= GAIN_POINTS_MAX:
        raise ModelError(f"gain_points is {points}, not {GAIN_POINTS_MIN} to {GAIN_POINTS_MAX}")

    names = parameter_names(points)
    missing = [name for name in names if name not in mapping]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(mapping) - set(names))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")

    lines = []
    width = max(len(name) for name in names)
    for name in names:
        try:
            value = float(mapping[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name} is {mapping[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        text = str(points) if name == "gain_points" else repr(value)
        lines.append(f"{name:<{width}} = {text}")

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path) -> dict:
    """Entries of a parameter file that write_params wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equal, value = (part.strip() for part in text.partition("="))
        if not equal or not name:
            raise ModelError(f"{path} line {number}: '{line.strip()}' is not 'name = value'")
        if name in entries:
            raise ModelError(f"{path} line {number}: {name} repeated")
        entries[name] = finite(value, f"{path} line {number}: {name}")
    points = whole_number(entries.get("gain_points", float("nan")), f"{path}: gain_points")
    missing = [name for name in parameter_names(points) if name not in entries]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return entries


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise ModelError(f"{name} is not installed")
    return found


def compile(folder) -> Path:                             # noqa: A001
    """Build the bench and model into FOLDER with iverilog -g2012."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / COMPILED_NAME
    compiled.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(compiled)] + [str(s) for s in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"iverilog ran over {COMPILE_TIMEOUT_S:.0f} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "error" in output.lower() or not compiled.exists():
        raise ModelError(f"iverilog failed (exit {result.returncode}): {output}")
    return compiled


def compiled_bench(folder) -> Path:
    compiled = Path(folder) / COMPILED_NAME
    if (not compiled.exists()
            or compiled.stat().st_mtime < max(s.stat().st_mtime for s in SOURCES)):
        return compile(folder)
    return compiled


def parse_held(lines: Sequence[str], cycles: int) -> List[Tuple[float, float]]:
    """Rows 'held K INPUT HELD' for K = 0 .. cycles - 1 in order."""
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{HELD_NAME} line {number} '{line.strip()}'"
        if len(fields) != 4 or fields[0] != "held" or fields[1] != str(len(rows)):
            raise ModelError(f"{where} is not 'held {len(rows)} INPUT HELD'")
        try:
            values = (float(fields[2]), float(fields[3]))
        except ValueError:
            raise ModelError(f"{where} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{where} holds a value that is not finite")
        rows.append(values)
    if len(rows) != cycles:
        raise ModelError(f"{len(rows)} held values, not {cycles}")
    return rows


def run(params_path, stimulus: Sequence[str], cycles: int, folder,
        read_ns: float = 400.0, timeout_s: float = RUN_TIMEOUT_S) -> List[Tuple[float, float]]:
    """One bench run; (input at sampling, held value) for each cycle."""
    if not 0.0 < read_ns < READ_MAX_NS:
        raise ModelError(f"read_ns {read_ns} is not above 0 and below {READ_MAX_NS:g}")
    folder = Path(folder).resolve()
    compiled = compiled_bench(folder)
    stimulus_path = folder / STIMULUS_NAME
    held_path = folder / HELD_NAME
    stimulus_path.write_text("\n".join(stimulus) + "\n")
    held_path.unlink(missing_ok=True)

    command = [tool("vvp"), "-n", str(compiled), f"+params={Path(params_path).resolve()}",
               f"+stimulus={stimulus_path.resolve()}", f"+out={held_path.resolve()}",
               f"+read_ns={read_ns!r}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s,
                                cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp ran over {timeout_s:.0f} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"vvp failed (exit {result.returncode}): {output}")
    if not held_path.exists():
        raise ModelError(f"vvp wrote no {HELD_NAME}: {output}")
    return parse_held(held_path.read_text().splitlines(), cycles)


def code_line(code: int) -> str:
    code = whole_number(code, "trim code")
    if not 0 <= code <= CODE_MAX:
        raise ModelError(f"trim code {code} is not 0 to {CODE_MAX}")
    return f"code {code}"


def finite(value: float, what: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}")
    return value


def run_levels(params_path, levels: Sequence[float], code: int, folder,
               read_ns: float = 400.0, timeout_s: float = RUN_TIMEOUT_S
               ) -> List[Tuple[float, float]]:
    """Held value of each input level, one level a clock cycle."""
    if len(levels) == 0:
        raise ModelError("no input levels")
    stimulus = [code_line(code), "levels"]
    stimulus += [repr(finite(level, "input level")) for level in levels]
    return run(params_path, stimulus, len(levels), folder, read_ns, timeout_s)


def run_sine(params_path, amplitude: float, offset: float, frequency: float, phase: float,
             cycles: int, code: int, folder, read_ns: float = 400.0,
             timeout_s: float = RUN_TIMEOUT_S) -> List[float]:
    """Held values of a continuous sine input, one a clock cycle."""
    cycles = whole_number(cycles, "cycle count")
    if cycles < 1:
        raise ModelError(f"cycle count {cycles} is below 1")
    values = [finite(amplitude, "amplitude"), finite(offset, "offset"),
              finite(frequency, "frequency"), finite(phase, "phase")]
    stimulus = [code_line(code), "sine " + " ".join(repr(v) for v in values) + f" {cycles}"]
    return [held for _, held in run(params_path, stimulus, cycles, folder, read_ns, timeout_s)]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(argv: Optional[Sequence[str]]) -> argparse.Namespace:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    common.add_argument("--code", type=int, default=16)
    common.add_argument("--read-ns", type=float, default=400.0)
    parser = argparse.ArgumentParser(description="Run the real-number dolhold model.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    levels = kinds.add_parser("levels", parents=[common], help="held value of each level")
    levels.add_argument("params", type=Path)
    levels.add_argument("levels", type=float, nargs="+")

    sine = kinds.add_parser("sine", parents=[common], help="SFDR of a coherent sine record")
    sine.add_argument("params", type=Path)
    sine.add_argument("--cycles", type=int, default=spectrum.RECORD_LENGTH)
    sine.add_argument("--bin", type=int, default=spectrum.FUNDAMENTAL_BIN)
    sine.add_argument("--amplitude", type=float, default=1.45)
    sine.add_argument("--offset", type=float, default=1.65)
    sine.add_argument("--phase", type=float, default=0.3)
    return parser.parse_args(argv)


def main(argv: Optional[Sequence[str]] = None) -> int:
    options = arguments(argv)
    try:
        if options.kind == "levels":
            for level, held in run_levels(options.params, options.levels, options.code,
                                          options.folder, options.read_ns):
                print(f"{level:.6f} V held {held:.6f} V error {(held - level) * 1e3:.4f} mV")
        else:
            frequency = options.bin * 1e6 / options.cycles
            held = run_sine(options.params, options.amplitude, options.offset, frequency,
                            options.phase, options.cycles, options.code, options.folder,
                            options.read_ns)
            print(f"sfdr_db = {sfdr_db(held, options.bin):.3f}")
    except (ModelError, spectrum.RecordError) as error:
        print(f"model_run: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
