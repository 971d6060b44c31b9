#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py - settling and trim-temperature plots
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from typing import Dict, List, Sequence, Tuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_results import buffer_source  # noqa: E402

# ---------------------------------------------------------------------------
# Settle bench timing, as in benches/settle_wave.sp
# ---------------------------------------------------------------------------
SETTLE_NAME    = "settle_wave.txt"
CLOCK_FALLS_S  = (2.501e-6, 5.501e-6)   # rising step, falling step, at the pin
READ_AFTER_S   = 400e-9
LATE_AFTER_S   = 2.0e-6
WINDOW_S       = (-0.2e-6, 1.0e-6)
SETTLING_MV    = 0.5
EDGE_TOLERANCE = 5e-9

# ---------------------------------------------------------------------------
# Trim search log
# ---------------------------------------------------------------------------
TRIM_LOG       = "trim_search.log"
HELD_LINE      = re.compile(r"^r\d+ (\S+) V (\S+) C code\s+(\d+): held error (\S+) mV")
KEPT_LINE      = re.compile(r"kept (\d+)\s*$")
NEUTRAL_CODE   = 16


class PlotError(RuntimeError):
    """A run folder or log is missing or does not read as expected."""


def read_trim_log(lines: Sequence[str]) -> Tuple[int, Dict[float, Dict[int, float]]]:
    """The kept code and, after the search, the held error by temperature and code."""
    kept = None
    measured: Dict[float, Dict[int, float]] = {}
    for line in lines:
        match = KEPT_LINE.search(line)
        if match:
            if kept is not None:
                raise PlotError("the log keeps a code twice")
            kept = int(match.group(1))
            continue
        match = HELD_LINE.match(line)
        if not match or kept is None:
            continue
        try:
            temp, error = float(match.group(2)), float(match.group(4))
        except ValueError:
            raise PlotError(f"line '{line.strip()}' holds no number") from None
        code = int(match.group(3))
        codes = measured.setdefault(temp, {})
        if code in codes:
            raise PlotError(f"code {code} at {temp:g} C is measured twice")
        codes[code] = error
    if kept is None:
        raise PlotError("the log keeps no code")
    if not measured:
        raise PlotError("the log holds no measurement after the search")
    for temp, codes in measured.items():
        if NEUTRAL_CODE not in codes or kept not in codes:
            raise PlotError(f"at {temp:g} C the log lacks code {NEUTRAL_CODE} or {kept}")
    return kept, measured


def trim_series(lines: Sequence[str]) -> Tuple[int, np.ndarray, np.ndarray, np.ndarray]:
    """Temperatures, error before and after trim (mV), sorted by temperature."""
    kept, measured = read_trim_log(lines)
    temps = np.array(sorted(measured))
    before = np.array([measured[t][NEUTRAL_CODE] for t in temps])
    after = np.array([measured[t][kept] for t in temps])
    return kept, temps, before, after


def sample_folders(run: str) -> List[Tuple[str, str]]:
    """(label, folder) of each run under spec/trim_temperature, samples in order."""
    bench = os.path.join(run, "trim_temperature")
    if not os.path.isdir(bench):
        raise PlotError(f"no folder {bench}")
    found = []
    for name in os.listdir(bench):
        match = re.fullmatch(r"tt(?:_sample_(\d+))?", name)
        if match:
            number = int(match.group(1)) if match.group(1) else 0
            label = f"sample {number}" if match.group(1) else "no mismatch"
            found.append((number, label, os.path.join(bench, name)))
    if not found:
        raise PlotError(f"{bench} holds no tt run")
    return [(label, folder) for _, label, folder in sorted(found)]


# ---------------------------------------------------------------------------
# Settling waveform
# ---------------------------------------------------------------------------

def read_settle_wave(path: str) -> np.ndarray:
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 100 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} is not time, vout and clk with time rising")
    if data[-1, 0] < CLOCK_FALLS_S[-1] + LATE_AFTER_S:
        raise PlotError(f"{path} ends before the late reading of the falling step")
    return data


def settle_errors(data: np.ndarray) -> List[Tuple[np.ndarray, np.ndarray, float]]:
    """Per step: time from the clock edge (ns), vout less its late value (mV),
    and that difference at the read instant."""
    steps = []
    clock = data[:, 2]
    middle = clock.max() / 2
    falling = np.nonzero((clock[:-1] >= middle) & (clock[1:] < middle))[0]
    for fall in CLOCK_FALLS_S:
        if falling.size == 0 or np.min(np.abs(data[falling, 0] - fall)) > EDGE_TOLERANCE:
            raise PlotError(f"clk does not fall at {fall * 1e9:g} ns")
        late = np.interp(fall + LATE_AFTER_S, data[:, 0], data[:, 1])
        window = (data[:, 0] >= fall + WINDOW_S[0]) & (data[:, 0] <= fall + WINDOW_S[1])
        time = (data[window, 0] - fall) * 1e9
        error = (data[window, 1] - late) * 1e3
        read = (np.interp(fall + READ_AFTER_S, data[:, 0], data[:, 1]) - late) * 1e3
        steps.append((time, error, read))
    return steps


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_settling(folder: str, output: str, name: str, pyplot) -> None:
    data = read_settle_wave(os.path.join(folder, SETTLE_NAME))
    source = buffer_source(folder)
    figure, axes = pyplot.subplots(2, 2, figsize=(5, 3), dpi=100, sharex=True)
    for column, (label, fall, (time, error, read)) in enumerate(
            zip(("rising step", "falling step"), CLOCK_FALLS_S, settle_errors(data))):
        window = (data[:, 0] >= fall + WINDOW_S[0]) & (data[:, 0] <= fall + WINDOW_S[1])
        axes[0, column].plot(time, data[window, 1], linewidth=1)
        axes[0, column].set_title(label, fontsize=8)
        axes[1, column].plot(time, error, linewidth=1)
        axes[1, column].axhspan(-SETTLING_MV, SETTLING_MV, color="tab:green", alpha=0.15)
        axes[1, column].set_ylim(-2, 2)
        axes[1, column].annotate(f"{read:+.3f} mV", (READ_AFTER_S * 1e9, 1.3), fontsize=7)
        for row in (0, 1):
            axes[row, column].axvline(READ_AFTER_S * 1e9, color="tab:red", linewidth=0.8)
            axes[row, column].grid(True, alpha=0.3)
            axes[row, column].tick_params(labelsize=7)
        axes[1, column].set_xlabel("ns after clock fall", fontsize=7)
    axes[0, 0].set_ylabel("vout (V)", fontsize=7)
    axes[1, 0].set_ylabel("vout - final (mV)", fontsize=7)
    figure.suptitle(f"settling, tt, {source}\nrun {name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_trim_temperature(runs: Sequence[str], output: str, name: str, pyplot) -> None:
    folders = []
    for run in runs:
        folders += sample_folders(run)
    sources = {buffer_source(folder) for _, folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs mix {', '.join(sorted(sources))}")
    figure, axes = pyplot.subplots(1, 2, figsize=(5, 3), dpi=100, sharey=True)
    for index, (label, folder) in enumerate(folders):
        try:
            with open(os.path.join(folder, TRIM_LOG)) as handle:
                kept, temps, before, after = trim_series(handle.read().splitlines())
        except OSError as error:
            raise PlotError(f"cannot read {folder}/{TRIM_LOG}: {error.strerror}") from None
        style = dict(marker="o", markersize=3, linewidth=1, color=f"C{index}")
        if label == "no mismatch":
            style.update(color="black", linestyle="--")
        axes[0].plot(temps, before, label=label, **style)
        axes[1].plot(temps, after, label=f"{label}, code {kept}", **style)
    axes[0].set_title("before trim (code 16)", fontsize=8)
    axes[1].set_title("after trim at 27 C", fontsize=8)
    for axis in axes:
        axis.axhspan(-1.5, 1.5, color="tab:green", alpha=0.1)
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("temperature (C)", fontsize=7)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("mid-scale error (mV)", fontsize=7)
    axes[1].legend(fontsize=5, loc="upper center", ncol=2)
    figure.suptitle(f"mid-scale error at 3.3 V, tt, {sources.pop()}\nrun {name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet plots from make runs.")
    parser.add_argument("plot", choices=("settling", "trim-temperature"))
    parser.add_argument("runs", nargs="+", help="spec folders of the runs")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--name", required=True, help="run named in the title")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    try:
        if options.plot == "settling":
            if len(options.runs) != 1:
                raise PlotError("the settling plot takes one run")
            plot_settling(os.path.join(options.runs[0], "settle_wave", "tt"),
                          options.out, options.name, pyplot)
        else:
            plot_trim_temperature(options.runs, options.out, options.name, pyplot)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
