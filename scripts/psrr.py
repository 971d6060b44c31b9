# ---------------------------------------------------------------------------
# psrr.py - held-output supply rejection from the psrr bench
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path
from typing import Dict, Mapping, Optional, Sequence, Tuple

import numpy

import records

QUIET_NAME        = "psrr_quiet.txt"
RIPPLE_NAME       = "psrr_ripple.txt"
END_WORD          = "psrr_end"

# ---------------------------------------------------------------------------
# Bench timing, as in benches/psrr.sp
# ---------------------------------------------------------------------------
LEVELS            = ("low", "mid", "high")
HOLD_STARTS_S     = (2.5e-6, 7.0e-6, 11.5e-6)
STOP_S            = 15.5e-6
GRID_S            = 0.25e-9

BASE_S            = 0.25e-6     # before the step up
UP_READ_S         = 1.2e-6      # 0.9 us after the step up
DOWN_BASE_S       = 1.25e-6     # before the step down
DOWN_READ_S       = 2.2e-6      # 0.9 us after the step down
SINES             = ((1e6, 2.35e-6, 3.3e-6), (1e7, 3.45e-6, 3.95e-6))

STEP_TOLERANCE    = 0.01        # of the ripple, for the supply record itself
AGREEMENT         = 0.1         # up against down step, relative
AGREEMENT_FLOOR_V = 2e-6


class RecordError(RuntimeError):
    """A waveform is missing, garbled or does not show the expected ripple."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_record(path: Path) -> numpy.ndarray:
    """Columns time, vout, vdd; time rising and covering the whole bench."""
    return records.read_columns(path, ("time", "vout", "vdd"), STOP_S, RecordError)


def difference(quiet: numpy.ndarray, ripple: numpy.ndarray) -> Tuple[numpy.ndarray, ...]:
    """Both records on one grid; vout and vdd of the rippled run less the quiet one."""
    time = numpy.arange(0.0, STOP_S, GRID_S)
    out = (numpy.interp(time, ripple[:, 0], ripple[:, 1])
           - numpy.interp(time, quiet[:, 0], quiet[:, 1]))
    supply = (numpy.interp(time, ripple[:, 0], ripple[:, 2])
              - numpy.interp(time, quiet[:, 0], quiet[:, 2]))
    return time, out, supply


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def value_at(time: numpy.ndarray, values: numpy.ndarray, at: float) -> float:
    return float(numpy.interp(at, time, values))


def sine_amplitude(time: numpy.ndarray, values: numpy.ndarray, frequency: float,
                   start: float, stop: float) -> float:
    """Amplitude at one frequency, an offset and a slope fitted alongside."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 20:
        raise RecordError(f"the window {start:g} to {stop:g} s holds too few points")
    t = time[window] - start
    basis = numpy.column_stack([numpy.sin(2 * math.pi * frequency * t),
                                numpy.cos(2 * math.pi * frequency * t),
                                numpy.ones_like(t), t])
    coefficients, *_ = numpy.linalg.lstsq(basis, values[window], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def decibels(ratio: float) -> float:
    return 20.0 * math.log10(max(abs(ratio), 1e-12))


def level_figures(time: numpy.ndarray, out: numpy.ndarray, supply: numpy.ndarray,
                  hold: float) -> Dict[str, float]:
    def step(base: float, read: float) -> Tuple[float, float]:
        moved = value_at(time, supply, hold + read) - value_at(time, supply, hold + base)
        held = value_at(time, out, hold + read) - value_at(time, out, hold + base)
        return moved, held

    up_supply, up_out = step(BASE_S, UP_READ_S)
    down_supply, down_out = step(DOWN_BASE_S, DOWN_READ_S)
    ripple = up_supply
    if ripple <= 0:
        raise RecordError(f"the hold at {hold:g} s shows no supply step")
    quiet_supply = max(abs(value_at(time, supply, hold + BASE_S)),
                       abs(value_at(time, supply, hold + DOWN_READ_S)))
    if (quiet_supply > STEP_TOLERANCE * ripple
            or abs(down_supply + ripple) > STEP_TOLERANCE * ripple):
        raise RecordError(f"the hold at {hold:g} s: the supply record does not show "
                          "the step at the bench's times")

    # the two steps must agree, or the difference holds numerical noise
    if abs(up_out + down_out) > max(AGREEMENT * abs(up_out), AGREEMENT_FLOOR_V):
        raise RecordError(f"the hold at {hold:g} s: step up moves out by {up_out:g} V, "
                          f"step down by {down_out:g} V")
    gain = (up_out / up_supply + down_out / down_supply) / 2.0

    figures = {"gain": gain}
    for frequency, start, stop in SINES:
        applied = sine_amplitude(time, supply, frequency, hold + start, hold + stop)
        if abs(applied - ripple) > STEP_TOLERANCE * ripple:
            raise RecordError(f"the hold at {hold:g} s: the supply record shows "
                              f"{applied:g} V at {frequency:g} Hz, not {ripple:g} V")
        held = sine_amplitude(time, out, frequency, hold + start, hold + stop)
        figures[f"{frequency:g}"] = held / applied
    return figures


def rejection(quiet: numpy.ndarray, ripple: numpy.ndarray) -> Dict[str, float]:
    """Held-output change per volt of supply, in dB, at each level; worst last."""
    time, out, supply = difference(quiet, ripple)
    figures: Dict[str, float] = {}
    worst = {"dc": -math.inf, "1mhz": -math.inf, "10mhz": -math.inf}
    for level, hold in zip(LEVELS, HOLD_STARTS_S):
        found = level_figures(time, out, supply, hold)
        figures[f"held_change_{level}_mv_per_v"] = found["gain"] * 1e3
        for key, ratio in (("dc", found["gain"]), ("1mhz", found["1e+06"]),
                           ("10mhz", found["1e+07"])):
            value = decibels(ratio)
            figures[f"psrr_{key}_{level}_db"] = value
            worst[key] = max(worst[key], value)
    for key, value in worst.items():
        figures[f"psrr_{key}_db"] = value
    return figures


def main(environment: Optional[Mapping[str, str]] = None) -> int:
    environment = os.environ if environment is None else environment
    try:
        folder = records.finished_run(environment, END_WORD, RecordError)
        figures = rejection(read_record(folder / QUIET_NAME),
                            read_record(folder / RIPPLE_NAME))
    except RecordError as error:
        print(f"psrr: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
