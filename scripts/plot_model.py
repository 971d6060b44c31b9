#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py - gain and model error curves for the datasheet
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_run                                         # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def gain_points(params_path: Path):
    parameters = model_run.read_params(params_path)
    count = int(parameters["gain_points"])
    levels = [parameters[f"gain_level_v_{k}"] for k in range(count)]
    gains = [parameters[f"gain_db_{k}"] for k in range(count)]
    return levels, gains


def held_errors(held_path: Path, count: int):
    if not held_path.is_file():
        raise model_run.ModelError(f"no held record {held_path}")
    rows = model_run.parse_held(held_path.read_text().splitlines(), count)
    return [level for level, _ in rows], [(held - level) * 1e3 for level, held in rows]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet curves of the model bench")
    parser.add_argument("runs", type=Path, help="the model bench's folder of corner runs")
    parser.add_argument("records", type=Path, help="the folder of make model-records")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", default="", help="the run named in the titles")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    def draw(series, xlabel, ylabel, title, name, marker=None):
        figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
        for corner, (x, y) in series.items():
            axes.plot(x, y, marker=marker, markersize=3, linewidth=1, label=corner)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
        axes.set_title(f"{title} {options.label}", fontsize=9)
        figure.tight_layout()
        figure.savefig(options.out / name)

    try:
        gains = {corner: gain_points(options.runs / corner / "model.params")
                 for corner in CORNERS}
        errors = {corner: held_errors(options.records / corner / model_run.HELD_NAME, 4096)
                  for corner in CORNERS}
        draw(gains, "output level (V)", "open-loop gain (dB)",
             "buffer gain, DC servo, extracted core", "gain_level.png", marker="o")
        draw(errors, "input level (V)", "held error (mV)",
             "held error, 4096 levels, code 16, model", "model_error_level.png")
    except (model_run.ModelError, KeyError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
