#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# net_capacitance.py - wiring capacitance per net of an extracted cell
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path
from typing import Dict, Iterable, Tuple

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CapacitanceError(RuntimeError):
    pass


def value(text: str, line: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise CapacitanceError(f"unread capacitance in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# every capacitor of the cell, as (net, net) -> farad
def couplings(text: str, cell: str) -> Dict[Tuple[str, str], float]:
    result: Dict[Tuple[str, str], float] = {}
    inside = found = False
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise CapacitanceError(f"short capacitor line: {line}")
            first, second = fields[1], fields[2]
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            result[key] = result.get(key, 0.0) + value(fields[3], line)
    if not found:
        raise CapacitanceError(f"no subcircuit {cell}")
    return result


def totals(caps: Dict[Tuple[str, str], float]) -> Dict[str, float]:
    result: Dict[str, float] = {}
    for (first, second), farad in caps.items():
        result[first] = result.get(first, 0.0) + farad
        result[second] = result.get(second, 0.0) + farad
    return result


def coupling(caps: Dict[Tuple[str, str], float], first: str, second: str) -> float:
    return caps.get(tuple(sorted((first, second))), 0.0)


def report(caps: Dict[Tuple[str, str], float], nets: Iterable[str],
           pairs: Iterable[Tuple[str, str]]) -> str:
    total = totals(caps)
    lines = [f"{'net':<16} {'fF':>8}"]
    for net in nets:
        if net not in total:
            raise CapacitanceError(f"net {net} has no capacitor")
        lines.append(f"{net:<16} {total[net] * 1e15:8.1f}")
    for first, second in pairs:
        for net in (first, second):
            if net not in total:
                raise CapacitanceError(f"net {net} has no capacitor")
        lines.append(f"{first + '-' + second:<16} {coupling(caps, first, second) * 1e15:8.2f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="wiring capacitance per net")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets to list (default: every net)")
    parser.add_argument("--cell", default="buffer")
    parser.add_argument("--pair", action="append", default=[], help="two nets as A,B")
    args = parser.parse_args(argv)

    try:
        caps = couplings(args.netlist.read_text(), args.cell)
        pairs = []
        for text in args.pair:
            names = text.split(",")
            if len(names) != 2:
                raise CapacitanceError(f"pair {text} is not two nets")
            pairs.append((names[0], names[1]))
        nets = args.nets or sorted(totals(caps))
        print(report(caps, nets, pairs))
    except (OSError, CapacitanceError) as error:
        print(f"net_capacitance.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
