# ---------------------------------------------------------------------------
# supply_step.py - held-output change for a VDD step in hold
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path
from typing import Dict, Mapping, Optional

import numpy

import records

RECORD_NAME       = "supply_step.txt"
END_WORD          = "supply_step_end"

# ---------------------------------------------------------------------------
# Bench timing, as in benches/supply_step.sp
# ---------------------------------------------------------------------------
LEVELS            = ("low", "mid", "high")
HOLD_STARTS_S     = (2.501e-6, 3.501e-6, 4.501e-6)    # falling clock edges
STEP_DELAY_S      = 0.1e-6                             # step after the edge
READ_DELAY_S      = 0.4e-6                             # read after the edge
BASE_LEAD_S       = 1e-9                               # base before the step
RETURN_DELAY_S    = 0.48e-6                            # step back after the edge
STEP_WIDTH_S      = 2e-9
STOP_S            = 5e-6
DIRECTIONS        = (1, 1, 1)

STEP_TOLERANCE    = 0.02        # of the step, for the supply record itself


class RecordError(RuntimeError):
    """The record is missing, garbled or does not show the bench's step."""


def read_record(path: Path) -> numpy.ndarray:
    """Columns time, response (stepped less quiet output) and jump (supply)."""
    return records.read_columns(path, ("time", "response", "jump"), STOP_S, RecordError)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def step_figures(data: numpy.ndarray) -> Dict[str, float]:
    """Change at the read instant and peak after the step, in mV, per level
    and worst, with the step's own size in mV."""
    time, response, jump = data[:, 0], data[:, 1], data[:, 2]
    figures: Dict[str, float] = {}
    worst_change = worst_peak = 0.0
    size = None
    for level, hold, direction in zip(LEVELS, HOLD_STARTS_S, DIRECTIONS):
        step_at = hold + STEP_DELAY_S
        base_at = step_at - BASE_LEAD_S
        read_at = hold + READ_DELAY_S
        moved = (float(numpy.interp(read_at, time, jump))
                 - float(numpy.interp(base_at, time, jump)))
        if direction * moved <= 0:
            raise RecordError(f"the {level} hold shows no supply step "
                              f"{'up' if direction > 0 else 'down'}")
        if size is None:
            size = abs(moved)
        elif abs(abs(moved) - size) > STEP_TOLERANCE * size:
            raise RecordError(f"the {level} hold steps the supply by {abs(moved):g} V, "
                              f"the first by {size:g} V")
        window = (time > step_at - STEP_WIDTH_S) & (time <= read_at)
        settled = (time > step_at + STEP_WIDTH_S) & (time <= read_at)
        if numpy.any(numpy.abs(jump[settled] - jump[settled][0]) > STEP_TOLERANCE * size):
            raise RecordError(f"the {level} hold: the supply moves again before the read")
        if window.sum() < 10:
            raise RecordError(f"the {level} hold: too few points after the step")
        base = float(numpy.interp(base_at, time, response))
        change = abs(float(numpy.interp(read_at, time, response)) - base) * 1e3
        peak = float(numpy.max(numpy.abs(response[window] - base))) * 1e3
        figures[f"supply_step_change_{level}_mv"] = change
        figures[f"supply_step_peak_{level}_mv"] = peak
        worst_change = max(worst_change, change)
        worst_peak = max(worst_peak, peak)
    figures["supply_step_mv"] = size * 1e3
    figures["supply_step_change_mv"] = worst_change
    figures["supply_step_peak_mv"] = worst_peak
    figures["supply_step_change_mv_per_v"] = worst_change / size
    return figures


def main(environment: Optional[Mapping[str, str]] = None) -> int:
    environment = os.environ if environment is None else environment
    try:
        folder = records.finished_run(environment, END_WORD, RecordError)
        figures = step_figures(read_record(folder / RECORD_NAME))
    except RecordError as error:
        print(f"supply_step: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
