# ---------------------------------------------------------------------------
# trim_fit.py - trim code search from held-error measurements
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from typing import Callable, Dict, List, Mapping, Sequence

import numpy
from scipy import stats

CODE_MIN = 0
CODE_MAX = 31
CODE_NEUTRAL = 16
NEIGHBOUR_THRESHOLD_MV = 0.15


class SearchError(RuntimeError):
    """The measurements cannot give a trim code."""


@dataclass
class Line:
    slope: float
    intercept: float

    def zero(self) -> float:
        return -self.intercept / self.slope


@dataclass
class Search:
    code: int
    error_mv: float
    predicted: int
    line: Line
    neighbours: bool
    errors: Dict[int, float] = field(default_factory=dict)
    transients: List[List[int]] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Pure steps
# ---------------------------------------------------------------------------

def check_code(code: int) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)):
        raise SearchError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise SearchError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return int(code)


def fit_line(errors: Mapping[int, float]) -> Line:
    """Least-squares line of error against code over every point given."""
    if len(errors) < 2:
        raise SearchError("a line needs at least two codes")
    codes = sorted(errors)

    # Sorted points give the same line whatever order the codes came in.
    x = numpy.array(codes, dtype=float)
    y = numpy.array([errors[c] for c in codes], dtype=float)
    if not numpy.all(numpy.isfinite(y)):
        raise SearchError("a measured error is not finite")
    fit = stats.linregress(x, y)
    slope, intercept = float(fit.slope), float(fit.intercept)
    if not math.isfinite(slope) or slope == 0.0:
        raise SearchError("the held error does not move with the trim code")
    return Line(slope, intercept)


def round_code(value: float) -> int:
    if not math.isfinite(value):
        raise SearchError(f"predicted code {value} is not finite")
    return int(min(max(math.floor(value + 0.5), CODE_MIN), CODE_MAX))


def neighbours_of(code: int, known: Mapping[int, float]) -> List[int]:
    return [c for c in (code - 1, code + 1)
            if CODE_MIN <= c <= CODE_MAX and c not in known]


def needs_neighbours(error_mv: float,
                     threshold_mv: float = NEIGHBOUR_THRESHOLD_MV) -> bool:
    return abs(error_mv) > threshold_mv


def best_code(errors: Mapping[int, float], predicted: int) -> int:
    """Smallest |error|; a tie goes to the code nearer the prediction."""
    if not errors:
        raise SearchError("no code was measured")
    return min(errors, key=lambda c: (abs(errors[c]), abs(c - predicted), c))


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def search(measure: Callable[[Sequence[int]], Mapping[int, float]],
           first_codes: Sequence[int] = (8, 24),
           threshold_mv: float = NEIGHBOUR_THRESHOLD_MV) -> Search:
    """measure(codes) returns the signed held error in mV of each code, one
    transient a call."""
    first = [check_code(c) for c in first_codes]
    if len(first) != 2 or first[0] == first[1]:
        raise SearchError(f"the line needs two different codes, got {first}")

    errors: Dict[int, float] = {}
    transients: List[List[int]] = []

    def take(codes: List[int]) -> None:
        result = measure(list(codes))
        missing = [c for c in codes if c not in result]
        extra = [c for c in result if c not in codes]
        if missing or extra:
            raise SearchError(f"asked for codes {codes}, measured {sorted(result)}")
        for c in codes:
            value = float(result[c])
            if not math.isfinite(value):
                raise SearchError(f"held error at code {c} is {value}")
            errors[c] = value
        transients.append(list(codes))

    # Two-point line
    take(first)
    line = fit_line({c: errors[c] for c in first})
    predicted = round_code(line.zero())

    # Predicted code
    if predicted not in errors:
        take([predicted])

    # Neighbours
    used_neighbours = needs_neighbours(errors[predicted], threshold_mv)
    if used_neighbours:
        around = neighbours_of(predicted, errors)
        if around:
            take(around)

    code = best_code(errors, predicted)
    return Search(code=code, error_mv=errors[code], predicted=predicted,
                  line=line, neighbours=used_neighbours, errors=errors,
                  transients=transients)
