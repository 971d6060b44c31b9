# ---------------------------------------------------------------------------
# noise_breakdown.py - held-output noise by device group
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path
from typing import Dict, List, Mapping, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise_estimate                                    # noqa: E402
from noise_estimate import NoiseError                    # noqa: E402

# ---------------------------------------------------------------------------
# Device groups
# ---------------------------------------------------------------------------
# First match wins; paths are the schematic's instance names below the top.
GROUPS: Tuple[Tuple[str, str], ...] = (
    ("pair",                 r"^xbuffer\.xota\.(xin1|xin2|xtail)$"),
    ("sinks",                r"^xbuffer\.xota\.(xsinka|xsinkb|xclampa|xclampb)$"),
    ("mirrors",              r"^xbuffer\.xota\.(xref\w+|xcross\w+|xout[np]_tri)$"),
    ("output cascodes",      r"^xbuffer\.xota\.xout[np]_(cas|spl)$"),
    ("upper booster",        r"^xbuffer\.xupper\."),
    ("lower booster",        r"^xbuffer\.xlower\."),
    ("trim DAC and replica", r"^xbuffer\.(xtrim\.|xbias\.(xrtail|xrin1|xrin2|xrdiode|xrmirror|xunit|xstep)$)"),
    ("VR",                   r"^xbuffer\.xvr\."),
    ("bias",                 r"^xbuffer\.xbias\."),
    ("hold switches",        r"^xhold\."),
    ("input switch",         r"^xswitch\."),
    ("clock generator",      r"^xclock\."),
)
OTHER = "other"

# generator names: a one-letter device kind, the instance path, then the
# generator
GENERATOR = re.compile(r"^[a-z]\.(?P<path>.+)$")


def device_path(generator: str) -> str:
    """Instance path of the kit device that holds a generator: the kind
    letter and the generator's own name (after the last dot) dropped."""
    match = GENERATOR.match(generator)
    if not match:
        raise NoiseError(f"generator '{generator}' names no device")
    parts = match.group("path").split(".")
    if len(parts) < 3:
        raise NoiseError(f"generator '{generator}' is not below a cell instance")
    return ".".join(parts[:-1])


def group_of(generator: str) -> str:
    path = device_path(generator)
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return OTHER


def from_1khz(generator: str) -> bool:
    return (group_of(generator) in ("hold switches", "input switch")
            or noise_estimate.is_gate_junction(generator))


def breakdown(full: Mapping[str, float], band: Mapping[str, float]) -> Dict[str, float]:
    """uV rms at the output per group: generators of the hold loop from 1 Hz,
    the hold cell's, the input switch's and the buffer's junction shot noise
    from 1 kHz, as the estimate counts them; groups in the table's order,
    then other and the total."""
    power: Dict[str, float] = {name: 0.0 for name, _ in GROUPS}
    power[OTHER] = 0.0
    for generator, value in full.items():
        if not from_1khz(generator):
            power[group_of(generator)] += value * value
    for generator, value in band.items():
        if from_1khz(generator):
            power[group_of(generator)] += value * value
    result = {name: math.sqrt(value) * 1e6 for name, value in power.items()}
    result["total"] = math.sqrt(sum(power.values())) * 1e6
    return result


def corner_breakdown(folder: Path) -> Dict[str, float]:
    _, full = noise_estimate.read_totals(folder / noise_estimate.TOTALS_NAME)
    _, band = noise_estimate.read_totals(folder / noise_estimate.BAND_TOTALS_NAME)
    for name, value in list(full.items()) + list(band.items()):
        if value < 0:
            raise NoiseError(f"{folder.name}: generator {name} is negative ({value:g} V)")
    return breakdown(full, band)


def table(rows: Mapping[str, Mapping[str, float]]) -> List[str]:
    corners = list(rows)
    lines = ["| Group | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in [g for g, _ in GROUPS] + [OTHER, "total"]:
        lines.append(f"| {name} | " + " | ".join(f"{rows[c][name]:.1f}" for c in corners) + " |")
    return lines


def main(argv: Sequence[str] = None) -> int:
    parser = argparse.ArgumentParser(description="held-output noise by device group, uV rms")
    parser.add_argument("folder", type=Path, help="the noise bench's spec folder, one subfolder a corner")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    arguments = parser.parse_args(argv)
    try:
        rows = {corner: corner_breakdown(arguments.folder / corner)
                for corner in arguments.corners.split(",")}
    except NoiseError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
