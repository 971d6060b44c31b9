# ---------------------------------------------------------------------------
# records.py - wrdata records of the post scripts
# ---------------------------------------------------------------------------
from pathlib import Path
from typing import Mapping, Sequence

import numpy


def read_columns(path: Path, columns: Sequence[str], stop_s: float,
                 error: type) -> numpy.ndarray:
    """A wrdata record with one column per name, time first and rising, that
    reaches stop_s; anything else raises error."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise error(f"cannot read {path.name}: {problem}") from None
    names = ", ".join(columns[:-1]) + " and " + columns[-1]
    if data.shape[1] != len(columns) or data.shape[0] < 100:
        raise error(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} "
                    f"columns, not {names}")
    if not numpy.all(numpy.isfinite(data)):
        raise error(f"{path.name} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise error(f"{path.name}: time does not rise")
    if data[-1, 0] < stop_s * (1 - 1e-6):
        raise error(f"{path.name} ends at {data[-1, 0]:g} s, not {stop_s:g} s")
    return data


def finished_run(environment: Mapping[str, str], end_word: str, error: type) -> Path:
    """The run folder of a post script, once its run.log shows the deck's
    last word; anything else raises error."""
    folder = environment.get("SIGNOFF_DIR", "")
    if not folder:
        raise error("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as problem:
        raise error(f"cannot read {folder / 'run.log'}: {problem.strerror}") from None
    if end_word not in log.split():
        raise error(f"the run log has no '{end_word}': the deck stopped early")
    return folder
