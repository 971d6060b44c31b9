# ---------------------------------------------------------------------------
# spectrum.py - SFDR of held records
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path
from typing import List, Optional, Sequence

import numpy

RECORD_WORD      = "sfdr_sample"
RECORD_LENGTH    = 64
FUNDAMENTAL_BIN  = 29
SWING_MARGIN_V   = 0.2


class RecordError(RuntimeError):
    """The held record is missing, incomplete or unreadable."""


def read_samples(lines: Sequence[str]) -> numpy.ndarray:
    """Samples in index order; every index 0..63 exactly once, in order."""
    values: List[float] = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] != RECORD_WORD:
            continue
        where = f"line {number} '{line.strip()}'"
        if len(fields) != 3:
            raise RecordError(f"{where} is not '{RECORD_WORD} K VALUE'")
        try:
            index = int(fields[1])
        except ValueError:
            raise RecordError(f"{where} has no integer index") from None
        if index != len(values):
            if 0 <= index < len(values):
                raise RecordError(f"{where} repeats or goes back to index {index}")
            raise RecordError(f"{where} has index {index}, expected {len(values)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordError(f"{where} has no numeric value") from None
        if not math.isfinite(value):
            raise RecordError(f"{where} holds {fields[2]}")
        values.append(value)
    if len(values) != RECORD_LENGTH:
        raise RecordError(f"{len(values)} samples, not {RECORD_LENGTH}")
    return numpy.array(values)


def amplitudes(samples: numpy.ndarray) -> numpy.ndarray:
    """Single-sided sine amplitude of each bin, DC to Nyquist."""
    spectrum = numpy.abs(numpy.fft.rfft(samples)) / samples.size

    # An odd record has no Nyquist bin, so its last bin is doubled too
    if samples.size % 2:
        spectrum[1:] *= 2.0
    else:
        spectrum[1:-1] *= 2.0
    return spectrum


def fundamental_and_spur(samples: numpy.ndarray, fundamental_bin: int) -> tuple:
    """Amplitude of the fundamental and of the largest other bin, DC left out."""
    if samples.ndim != 1 or samples.size < 8:
        raise RecordError(f"a record of shape {samples.shape} is not a list of 8 or more samples")
    if not numpy.all(numpy.isfinite(samples)):
        raise RecordError("the record holds a value that is not finite")
    if not 1 <= fundamental_bin < samples.size / 2:
        raise RecordError(f"bin {fundamental_bin} is not between DC and Nyquist "
                          f"of {samples.size} samples")
    amplitude = amplitudes(samples)
    fundamental = float(amplitude[fundamental_bin])
    spur = float(numpy.delete(amplitude[1:], fundamental_bin - 1).max())
    if fundamental == 0.0:
        raise RecordError("the record has no fundamental")
    if spur == 0.0:
        raise RecordError("the record has no spur to compare with")
    return fundamental, spur


def sfdr_db(samples: Sequence[float], fundamental_bin: int) -> float:
    """SFDR of a coherent record of any length; no window."""
    if isinstance(fundamental_bin, bool) or not isinstance(fundamental_bin, (int, numpy.integer)):
        raise RecordError(f"fundamental bin {fundamental_bin!r} is not a whole number")
    fundamental, spur = fundamental_and_spur(numpy.asarray(samples, dtype=float),
                                             int(fundamental_bin))
    return 20.0 * math.log10(fundamental / spur)


def spectrum_figures(samples: numpy.ndarray,
                     vdd: Optional[float] = None) -> dict:
    """SFDR against the largest other bin, DC left out; no window."""
    if samples.shape != (RECORD_LENGTH,):
        raise RecordError(f"{samples.size} samples, not {RECORD_LENGTH}")
    fundamental, spur = fundamental_and_spur(samples, FUNDAMENTAL_BIN)
    figures = {"sfdr_db": 20.0 * math.log10(fundamental / spur)}

    # Fundamental against a sine of 0.2 V to VDD - 0.2 V
    if vdd is not None:
        full_scale = (vdd - 2.0 * SWING_MARGIN_V) / 2.0
        figures["fundamental_dbfs"] = 20.0 * math.log10(fundamental / full_scale)
    return figures


def main(environment=None) -> int:
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR", "")
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        try:
            lines = log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise RecordError(f"cannot read {log}: {error.strerror}") from None
        vdd = None
        if environment.get("SIGNOFF_VDD"):
            try:
                vdd = float(environment["SIGNOFF_VDD"])
            except ValueError:
                raise RecordError(f"SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}'") from None
            if not math.isfinite(vdd) or vdd <= 2.0 * SWING_MARGIN_V:
                raise RecordError(f"SIGNOFF_VDD is {vdd}")
        figures = spectrum_figures(read_samples(lines), vdd)
    except RecordError as error:
        print(f"spectrum: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
