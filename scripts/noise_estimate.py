# ---------------------------------------------------------------------------
# noise_estimate.py - held-output noise from the noise bench
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path
from typing import Dict, List, Mapping, Optional, Sequence, Tuple

import numpy

BOLTZMANN          = 1.380649e-23
KELVIN             = 273.15

SPECTRUM_NAME      = "noise_spectrum.txt"
TOTALS_NAME        = "noise_totals.txt"
BAND_TOTALS_NAME   = "noise_totals_1khz.txt"
RECORD_WORDS       = ("noise_level", "noise_gain", "noise_cs")
END_WORD           = "noise_end"
TOTAL_PREFIX       = "onoise_total"

LEVEL_TOLERANCE_V  = 0.01
AGREEMENT          = 0.01
FLICKER_EDGE_HZ    = 1e3
DENSITY_AT_HZ      = 1e5

# top-level instances of the hold configuration
GROUPS             = ("xbuffer", "xhold", "xswitch", "xclock")
POLY_NOISE         = "body thermal noise"
JUNCTION_NOISE     = ("_ibd", "_ibs")


class NoiseError(RuntimeError):
    """A record, spectrum or total is missing, garbled or not physical."""


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def integrate_power(frequency: Sequence[float], density: Sequence[float],
                    low: Optional[float] = None, high: Optional[float] = None) -> float:
    """Integral of density squared (V2) between low and high.

    Each interval is taken as a power law between its end points, which is
    exact for white, 1/f and single-pole slopes alike.
    """
    f = numpy.asarray(frequency, dtype=float)
    s = numpy.asarray(density, dtype=float) ** 2
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError("the spectrum needs at least two points")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(s))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if numpy.any(f <= 0) or numpy.any(numpy.diff(f) <= 0):
        raise NoiseError("the frequencies are not positive and rising")
    low = f[0] if low is None else low
    high = f[-1] if high is None else high
    if not f[0] <= low < high <= f[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum")

    total = 0.0
    for i in range(f.size - 1):
        f1, f2 = max(f[i], low), min(f[i + 1], high)
        if f2 <= f1:
            continue
        if s[i] <= 0 or s[i + 1] <= 0:
            # linear between the points where the log of zero is undefined
            slope = (s[i + 1] - s[i]) / (f[i + 1] - f[i])
            s1 = s[i] + slope * (f1 - f[i])
            s2 = s[i] + slope * (f2 - f[i])
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s[i + 1] / s[i]) / math.log(f[i + 1] / f[i])
        if abs(exponent + 1.0) < 1e-9:
            total += s[i] * f[i] * math.log(f2 / f1)
        else:
            rise = exponent + 1.0
            total += s[i] * f[i] * ((f2 / f[i]) ** rise - (f1 / f[i]) ** rise) / rise
    if not math.isfinite(total):
        raise NoiseError("the spectrum integrates to a value that is not finite")
    return total


def density_at(frequency: Sequence[float], density: Sequence[float], at: float) -> float:
    f = numpy.asarray(frequency, dtype=float)
    if not f[0] <= at <= f[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the spectrum")
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(f),
                                        numpy.log(numpy.asarray(density, dtype=float)))))


def sampled_noise(temperature_c: float, sampling: float, noise_gain: float) -> float:
    """kT/C of the top plate, Cs/beta, referred to the output by 1/beta (V2)."""
    if not (sampling > 0 and noise_gain >= 1.0 and temperature_c > -KELVIN):
        raise NoiseError(f"Cs {sampling:g} F, 1/beta {noise_gain:g} and "
                         f"{temperature_c:g} C give no sampled noise")
    top_plate = sampling * noise_gain
    return BOLTZMANN * (temperature_c + KELVIN) / top_plate * noise_gain ** 2


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_records(lines: Sequence[str]) -> Dict[str, float]:
    """Each record word exactly once with one finite number, then the end word."""
    found: Dict[str, float] = {}
    ended = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == END_WORD:
            ended = True
        if fields[0] not in RECORD_WORDS:
            continue
        if fields[0] in found:
            raise NoiseError(f"'{fields[0]}' is printed twice")
        if len(fields) != 2:
            raise NoiseError(f"line '{line.strip()}' is not '{fields[0]} VALUE'")
        try:
            value = float(fields[1])
        except ValueError:
            raise NoiseError(f"line '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise NoiseError(f"line '{line.strip()}' holds {fields[1]}")
        found[fields[0]] = value
    missing = [w for w in RECORD_WORDS if w not in found]
    if missing:
        raise NoiseError(f"the run log has no {', '.join(missing)}")
    if not ended:
        raise NoiseError(f"the run log has no '{END_WORD}': the deck stopped early")
    return found


def read_temperatures(lines: Sequence[str]) -> List[float]:
    pattern = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
    temps = []
    for line in lines:
        match = pattern.search(line)
        if match:
            try:
                temps.append(float(match.group(1)))
            except ValueError:
                raise NoiseError(f"temperature '{match.group(1)}' is not a number") from None
    return temps


def read_spectrum(path: Path) -> Tuple[numpy.ndarray, numpy.ndarray]:
    rows = []
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise NoiseError(f"{path.name} line {number}: '{line.strip()}' is not numeric") from None
        if len(values) != 2:
            raise NoiseError(f"{path.name} line {number}: {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path.name} holds {len(rows)} points")
    data = numpy.array(rows)
    if numpy.any(data[:, 1] < 0) or not numpy.all(numpy.isfinite(data)):
        raise NoiseError(f"{path.name} holds a negative or non-finite density")
    return data[:, 0], data[:, 1]


def read_totals(path: Path) -> Tuple[float, Dict[str, float]]:
    """ngspice's integrated output noise and each generator's share (V rms).

    ngspice also prints a line for each device, which holds a wrong value for
    the kit's compiled models; only the generators (entries that no other
    entry extends by '_NAME') are kept. A generator printed twice (the kit's
    two flicker terms) adds up in power, and a negative one stays negative.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    values: Dict[str, List[float]] = defaultdict(list)
    total = None
    for line in text.splitlines():
        if not line.startswith(TOTAL_PREFIX):
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise NoiseError(f"{path.name}: '{line.strip()}' is not NAME = VALUE")
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"{path.name}: '{line.strip()}' holds no number") from None
        if not math.isfinite(number):
            raise NoiseError(f"{path.name}: '{line.strip()}' is not finite")
        if name == TOTAL_PREFIX:
            if total is not None:
                raise NoiseError(f"{path.name} prints {TOTAL_PREFIX} twice")
            total = number
        elif name.startswith(TOTAL_PREFIX + "_"):
            values[name[len(TOTAL_PREFIX) + 1:]].append(number)
    if total is None:
        raise NoiseError(f"{path.name} has no {TOTAL_PREFIX}")

    devices = set()
    for name in values:
        for cut in [m.start() for m in re.finditer("_", name)]:
            if name[:cut] in values:
                devices.add(name[:cut])
    generators = {}
    for name, numbers in values.items():
        if name in devices:
            continue
        power = sum(v * v for v in numbers)
        generators[name] = -math.sqrt(power) if min(numbers) < 0 else math.sqrt(power)
    if not generators:
        raise NoiseError(f"{path.name} lists no noise generator")
    return total, generators


def group_of(generator: str) -> str:
    parts = generator.split(".")
    if len(parts) > 1 and parts[1] in GROUPS:
        return parts[1]
    return "bench"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def check_generators(total: float, generators: Mapping[str, float], band: str) -> None:
    """The generators must account for ngspice's total.

    A negative one (the kit's fully-on switch can show negative thermal noise)
    or one that ngspice leaves out would make the total read low.
    """
    negative = sorted((v, n) for n, v in generators.items() if v < 0)
    if negative:
        value, name = negative[0]
        raise NoiseError(f"{band}: {len(negative)} noise generators are negative, "
                         f"{name} at {value:g} V")
    summed = math.sqrt(sum(v * v for v in generators.values()))
    if abs(summed - total) > AGREEMENT * total:
        raise NoiseError(f"{band}: the generators add up to {summed:g} V, "
                         f"ngspice's total is {total:g} V")


def group_power(generators: Mapping[str, float]) -> Dict[str, float]:
    groups: Dict[str, float] = {group: 0.0 for group in GROUPS + ("bench",)}
    for name, value in generators.items():
        groups[group_of(name)] += value * value
    return groups


def is_gate_junction(generator: str) -> bool:
    """Junction shot noise of a buffer device, which reaches the output
    below 1 kHz only through the follower's floating gate."""
    return group_of(generator) == "xbuffer" and generator.endswith(JUNCTION_NOISE)


def estimate(lines: Sequence[str], spectrum: Tuple[numpy.ndarray, numpy.ndarray],
             full: Tuple[float, Dict[str, float]], band: Tuple[float, Dict[str, float]],
             vdd: Optional[float] = None) -> Dict[str, float]:
    """Figures in uV rms at the output (density in nV per root hertz).

    The total counts every generator from 1 kHz up and the buffer's own from
    1 Hz up. Below 1 kHz the floating top plate turns the off switches'
    junction shot noise into a 1/f2 density, which the macro resets in every
    track phase, so the hold cell is left out there. The follower's held
    gate floats in the same way and is refreshed by phi1r, so the buffer's
    junction shot noise is left out below 1 kHz too.
    """
    records = read_records(lines)
    temps = read_temperatures(lines)
    if not temps:
        raise NoiseError("the run log names no analysis temperature")
    if max(temps) - min(temps) > 1e-6:
        raise NoiseError(f"the analyses ran at {sorted(set(temps))} C")
    if vdd is not None and abs(records["noise_level"] - vdd / 2) > LEVEL_TOLERANCE_V:
        raise NoiseError(f"out sits at {records['noise_level']:g} V, not at {vdd / 2:g} V")

    # spectrum against ngspice's own integration
    frequency, density = spectrum
    full_total, full_generators = full
    band_total, band_generators = band
    check_generators(full_total, full_generators, "from 1 Hz")
    check_generators(band_total, band_generators, "from 1 kHz")
    full_power = integrate_power(frequency, density)
    band_power = integrate_power(frequency, density, low=FLICKER_EDGE_HZ)
    for power, total, what in ((full_power, full_total, "1 Hz"),
                               (band_power, band_total, "1 kHz")):
        if abs(math.sqrt(power) - total) > AGREEMENT * total:
            raise NoiseError(f"the spectrum integrates to {math.sqrt(power):g} V from "
                             f"{what}, ngspice's total is {total:g} V")

    poly = [v for n, v in full_generators.items() if n.endswith(POLY_NOISE) and v > 0]
    if not poly:
        raise NoiseError("no poly resistor makes thermal noise")

    full_groups = group_power({n: v for n, v in full_generators.items() if not is_gate_junction(n)})
    band_groups = group_power({n: v for n, v in band_generators.items() if not is_gate_junction(n)})
    junction_full = sum(v * v for n, v in full_generators.items() if is_gate_junction(n))
    junction_band = sum(v * v for n, v in band_generators.items() if is_gate_junction(n))
    buffer_low = max(full_groups["xbuffer"] - band_groups["xbuffer"], 0.0)
    junction_low = max(junction_full - junction_band, 0.0)
    hold_low = max(full_groups["xhold"] - band_groups["xhold"], 0.0)
    in_band = band_power + buffer_low
    sampled_power = sampled_noise(temps[0], records["noise_cs"], records["noise_gain"])

    micro = 1e6
    return {
        "noise_gain": records["noise_gain"],
        "cs_pf": records["noise_cs"] * 1e12,
        "top_plate_pf": records["noise_cs"] * (records["noise_gain"] - 1.0) * 1e12,
        "ktc_noise_uv": math.sqrt(sampled_power) * micro,
        "buffer_noise_uv": math.sqrt(full_groups["xbuffer"] + junction_band) * micro,
        "buffer_flicker_below_1khz_uv": math.sqrt(buffer_low) * micro,
        "gate_junction_below_1khz_uv": math.sqrt(junction_low) * micro,
        "hold_noise_above_1khz_uv": math.sqrt(band_groups["xhold"]) * micro,
        "hold_noise_below_1khz_uv": math.sqrt(hold_low) * micro,
        "output_noise_above_1khz_uv": math.sqrt(band_power) * micro,
        "hold_loop_noise_uv": math.sqrt(in_band) * micro,
        "total_noise_uv": math.sqrt(sampled_power + in_band) * micro,
        "density_100khz_nv": density_at(frequency, density, DENSITY_AT_HZ) * 1e9,
        "poly_noise_uv": math.sqrt(sum(v * v for v in poly)) * micro,
        "bench_noise_uv": math.sqrt(full_groups["bench"]) * micro,
    }


def main(environment: Optional[Mapping[str, str]] = None) -> int:
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR", "")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        try:
            lines = (folder / "run.log").read_text(errors="replace").splitlines()
        except OSError as error:
            raise NoiseError(f"cannot read {folder / 'run.log'}: {error.strerror}") from None
        vdd = None
        if environment.get("SIGNOFF_VDD"):
            try:
                vdd = float(environment["SIGNOFF_VDD"])
            except ValueError:
                raise NoiseError(f"SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}'") from None
        figures = estimate(lines, read_spectrum(folder / SPECTRUM_NAME),
                           read_totals(folder / TOTALS_NAME),
                           read_totals(folder / BAND_TOTALS_NAME), vdd)
    except NoiseError as error:
        print(f"noise_estimate: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
