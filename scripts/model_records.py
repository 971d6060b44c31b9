#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py - long records of the model at every corner
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path
from typing import Callable, Dict, List, Optional, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_run                                         # noqa: E402
import spectrum                                          # noqa: E402

RECORD_LENGTH   = 1024
FUNDAMENTAL_BIN = 463        # prime, so every sample lands on its own phase
LEVELS          = 4096
RAIL_MARGIN_V   = 0.2
CODE_NEUTRAL    = 16
PERIOD_S        = 1e-6
PARAMS_NAME     = "model.params"


def input_levels(vdd: float, count: int = LEVELS) -> List[float]:
    span = vdd - 2 * RAIL_MARGIN_V
    return [RAIL_MARGIN_V + span * k / (count - 1) for k in range(count)]


def worst_error(rows: Sequence[Tuple[float, float]]) -> Tuple[float, float, float]:
    """Largest held error in mV, the input level where it falls, and the
    spread of the error over the record in mV."""
    if not rows:
        raise model_run.ModelError("no held values")
    errors = [((held - level) * 1e3, level) for level, held in rows]
    largest, level = max(errors, key=lambda pair: abs(pair[0]))
    values = [error for error, _ in errors]
    return largest, level, max(values) - min(values)


def corner_records(params_path: Path, folder: Path,
                   runner=model_run) -> Dict[str, float]:
    parameters = runner.read_params(params_path)
    vdd = parameters["vdd_v"]
    folder.mkdir(parents=True, exist_ok=True)
    runner.compile(folder)

    span = vdd - 2 * RAIL_MARGIN_V
    frequency = FUNDAMENTAL_BIN / RECORD_LENGTH / PERIOD_S
    held = runner.run_sine(params_path, span / 2, vdd / 2, frequency, 0.0,
                           RECORD_LENGTH, CODE_NEUTRAL, folder)
    figures = {"sfdr_1024_db": spectrum.sfdr_db(held, FUNDAMENTAL_BIN)}

    rows = runner.run_levels(params_path, input_levels(vdd), CODE_NEUTRAL, folder)
    largest, level, spread = worst_error(rows)
    figures.update({"error_4096_mv": largest, "error_4096_level_v": level,
                    "error_4096_spread_mv": spread})
    return figures


def corners(runs: Path) -> List[Tuple[str, Path]]:
    """Corner folders of a model bench run that hold a parameter file."""
    if not runs.is_dir():
        raise model_run.ModelError(f"no run folder {runs}")
    found = sorted((path.parent.name, path) for path in runs.glob(f"*/{PARAMS_NAME}"))
    if not found:
        raise model_run.ModelError(f"no {PARAMS_NAME} under {runs}")
    return found


def main(argv: Optional[Sequence[str]] = None) -> int:
    parser = argparse.ArgumentParser(description="Long records of the real-number model")
    parser.add_argument("runs", type=Path, help="the model bench's folder of corner runs")
    parser.add_argument("--folder", type=Path, default=Path("build/model_records"))
    parser.add_argument("--corners", default="",
                        help="comma-separated corners that must all be present")
    options = parser.parse_args(argv)
    try:
        found = corners(options.runs)
        wanted = [name for name in options.corners.split(",") if name]
        absent = [name for name in wanted if name not in dict(found)]
        if absent:
            raise model_run.ModelError(f"no parameters for {', '.join(absent)}")
        if wanted:
            found = [(name, dict(found)[name]) for name in wanted]
        print("| Corner | SFDR, 1024 samples | Largest held error, 4096 levels "
              "| At input level | Spread over the levels |")
        print("|---|---|---|---|---|")
        for name, params_path in found:
            figures = corner_records(params_path, options.folder / name)
            print(f"| {name} | {figures['sfdr_1024_db']:.1f} dB "
                  f"| {figures['error_4096_mv']:+.3f} mV "
                  f"| {figures['error_4096_level_v']:.4f} V "
                  f"| {figures['error_4096_spread_mv']:.3f} mV |")
    except (model_run.ModelError, spectrum.RecordError) as error:
        print(f"model_records: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
