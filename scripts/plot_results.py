#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_results.py - datasheet plots from a sign-off run folder
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gain  # noqa: E402
import spectrum   # noqa: E402


def buffer_source(folder):
    """'extracted buffer core' or 'schematic', from the run's cell netlist."""
    for name in ("cells.spice", "cells_probe.spice"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                head = handle.read(4000)
            return "extracted buffer core" if "buffer, extracted" in head else "schematic"
    raise SystemExit(f"plot_results: no cell netlist in {folder}")


def plot_spectrum(run_log, output, axes_module):
    with open(run_log) as handle:
        samples = spectrum.read_samples(handle.read().splitlines())
    magnitude = np.abs(np.fft.rfft(samples))
    fundamental = int(np.argmax(magnitude[1:]) + 1)
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[fundamental])
    figure, axes = axes_module.subplots(figsize=(5, 3), dpi=100)
    axes.stem(np.arange(1, len(level)) / 64, level[1:], basefmt=" ", bottom=-130)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.grid(True, alpha=0.3)
    source = buffer_source(os.path.dirname(run_log))
    axes.set_title(f"held samples, 64-point record, tt ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def plot_loop(folder, output, axes_module):
    figure, axes = axes_module.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for loop in loop_gain.LOOPS:
        stem = os.path.join(folder, f"loop_{loop}_1")
        vectors = 4 if loop == "hold" else 2
        frequency, voltages = loop_gain.read_columns(stem + "_v.txt", vectors)
        _, currents = loop_gain.read_columns(stem + "_i.txt", 2)
        gain = loop_gain.loop_gain(voltages[0], voltages[1], currents[0], currents[1])
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=loop)
        axes[1].semilogx(frequency, phase, label=loop)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"loops at mid-scale output, tt ({buffer_source(folder)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="spec folder of a sign-off run, build/signoff/dolhold/spec")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(options.out, exist_ok=True)
    plot_spectrum(os.path.join(options.run, "sfdr", "tt", "run.log"),
                  os.path.join(options.out, "sfdr_spectrum.png"), pyplot)
    plot_loop(os.path.join(options.run, "stability", "tt"),
              os.path.join(options.out, "loop_gain.png"), pyplot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
