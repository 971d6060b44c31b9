#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_gain.py - loop margins from double-injection AC runs
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

LOOPS = ("hold", "lower", "upper", "follower")
LEVELS = 3

# The VR follower's loop does not see the output level, so it is opened at
# mid-scale alone (level 1) to keep the bench short.
FOLLOWER_LEVELS = (1,)


class LoopError(Exception):
    pass


def read_columns(path, vectors):
    if not os.path.isfile(path):
        raise LoopError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"unreadable {path}: {error}") from None
    if data.shape[1] != 3 * vectors or data.shape[0] < 10:
        raise LoopError(f"{path}: expected {vectors} complex vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency is not increasing")
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return frequency, values


def loop_gain(v_junction, v_return, i_return, i_forward):
    # Middlebrook double injection: voltage and current ratios combined
    t_voltage = -v_return / v_junction
    t_current = i_return / i_forward
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margin(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls below one")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    # a negative-feedback loop starts between an integrator (-90) and flat (0)
    if not -0.75 * np.pi < phase[0] < 0.25 * np.pi:
        raise LoopError("loop is not negative feedback at the lowest frequency")
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = np.exp(x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + np.degrees(phase_at)


def lag(frequency, response, at):
    """Phase lag in degrees of a node response at one frequency, against its low end."""
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:g} Hz lies outside the swept range")
    phase = np.unwrap(np.angle(response))
    return float(np.degrees(phase[0] - np.interp(np.log(at), np.log(frequency), phase)))


def levels(loop):
    return FOLLOWER_LEVELS if loop == "follower" else tuple(range(LEVELS))


def analyse(folder):
    results = {}
    for loop in LOOPS:
        for level in levels(loop):
            stem = os.path.join(folder, f"loop_{loop}_{level}")
            voltage_vectors = 4 if loop == "hold" else 2
            frequency, voltages = read_columns(stem + "_v.txt", voltage_vectors)
            frequency_i, currents = read_columns(stem + "_i.txt", 2)
            if len(frequency_i) != len(frequency) or np.any(frequency_i != frequency):
                raise LoopError(f"{stem}: voltage and current runs differ in frequency")
            gain = loop_gain(voltages[0], voltages[1], currents[0], currents[1])
            crossover, phase_margin = margin(frequency, gain)
            entry = {"crossover": crossover, "margin": phase_margin}
            if loop == "hold":
                # The pair's drain-gate feedthrough leaves a zero beside the
                # mirror poles, so their lag at the crossover is recorded.
                entry["mirror_lag"] = lag(frequency, voltages[2] / voltages[0], crossover)
                entry["cross_lag"] = lag(frequency, voltages[3] / voltages[0], crossover)
            results[(loop, level)] = entry
    return results


def summary(results):
    hold = [results[("hold", level)] for level in range(LEVELS)]
    boosters = [results[(loop, level)] for loop in ("lower", "upper") for level in range(LEVELS)]
    follower = [results[("follower", level)] for level in FOLLOWER_LEVELS]
    return {
        "phase_margin_deg": min(entry["margin"] for entry in hold),
        "booster_margin_deg": min(entry["margin"] for entry in boosters),
        "crossover_min_mhz": min(entry["crossover"] for entry in hold) / 1e6,
        "crossover_max_mhz": max(entry["crossover"] for entry in hold) / 1e6,
        "mirror_lag_deg": max(entry["mirror_lag"] for entry in hold),
        "cross_lag_deg": max(entry["cross_lag"] for entry in hold),
        "booster_ugf_min_mhz": min(entry["crossover"] for entry in boosters) / 1e6,
        "follower_margin_deg": min(entry["margin"] for entry in follower),
        "follower_crossover_mhz": min(entry["crossover"] for entry in follower) / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = summary(analyse(folder))
    except LoopError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
