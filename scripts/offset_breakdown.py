#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_breakdown.py - buffer input offset by device group
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import Dict, List, Mapping, Sequence, Tuple

ROOT = Path(__file__).resolve().parents[1]

RECORD_WORD = "offset_record"
CLOSE_WORD  = "done"
MODELS      = ("sg13_hv_nmos", "sg13_hv_pmos")
MISMATCH    = "sg13g2_moshv_mismatch.lib"

# device groups of the buffer, by instance path below it
GROUPS = (
    ("ota pair",         r"xota\.x(in[12]|tail)$"),
    ("ota sinks",        r"xota\.x(sink[ab]|clamp[ab])$"),
    ("ota nmos mirrors", r"xota\.x(refa|refb|cross|outn)_\w+$"),
    ("ota pmos mirror",  r"xota\.x(refp|outp)_\w+$"),
    ("booster_lower",    r"xlower\.\w+$"),
    ("booster_upper",    r"xupper\.\w+$"),
    ("bias",             r"xbias\.\w+$"),
    ("trim_dac",         r"xtrim\.\w+$"),
)


class BreakdownError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuits(text: str) -> Dict[str, List[List[str]]]:
    cells: Dict[str, List[List[str]]] = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current].append(fields)
    return cells


def size(value: str, what: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)u", value, re.IGNORECASE)
    if not match:
        raise BreakdownError(f"{what}: size '{value}' is not in um")
    return float(match.group(1))


def devices(text: str, top: str = "buffer") -> List[Tuple[str, str, float, float]]:
    """(path, model, w in um, l in um) of every MOS device below top."""
    cells = subcircuits(text)
    if top not in cells:
        raise BreakdownError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell: str, path: Tuple[str, ...]) -> None:
        for fields in cells[cell]:
            positional = [f for f in fields[1:] if "=" not in f]
            model = positional[-1]
            name = ".".join(path + (fields[0],))
            if model in cells:
                walk(model, path + (fields[0],))
            elif model in MODELS:
                params = dict(f.split("=", 1) for f in fields if "=" in f)
                if "w" not in params or "l" not in params:
                    raise BreakdownError(f"{name}: no w or l")
                found.append((name, model, size(params["w"], name), size(params["l"], name)))
    walk(top, ())
    if not found:
        raise BreakdownError(f"no MOS device below {top}")
    return found


def group_of(path: str) -> str:
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise BreakdownError(f"device {path} belongs to no group")


# ---------------------------------------------------------------------------
# Kit mismatch
# ---------------------------------------------------------------------------

def mismatch_constants(text: str) -> Dict[str, Tuple[float, float]]:
    """Threshold (V um) and current factor (um) sigma constants of each model."""
    values = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    constants = {}
    for model in MODELS:
        kit = model.replace("sg13_", "sg13g2_")
        try:
            constants[model] = (float(values[f"{kit}_delvto_mm"]),
                                float(values[f"{kit}_factuo_mm"]))
        except (KeyError, ValueError):
            raise BreakdownError(f"no mismatch constants for {model}") from None
    return constants


def sigmas(model: str, w: float, l: float,
           constants: Mapping[str, Tuple[float, float]]) -> Tuple[float, float]:
    area = w * l
    if not area > 0:
        raise BreakdownError(f"device area {area} um2")
    threshold, factor = constants[model]
    return threshold / math.sqrt(area), factor / math.sqrt(area)


# ---------------------------------------------------------------------------
# Deck and results
# ---------------------------------------------------------------------------

def servo_circuit(bench: str) -> str:
    """The ota bench's circuit, its servo target moved to mid-supply."""
    circuit = bench.split(".control")[0]
    circuit, count = re.subn(r"^\.param vtarget\s*=.*$", ".param vtarget = {vdd/2}",
                             circuit, flags=re.MULTILINE)
    if count != 1:
        raise BreakdownError("the ota bench has no single '.param vtarget' line")
    return circuit


def control(found: Sequence[Tuple[str, str, float, float]],
            constants: Mapping[str, Tuple[float, float]]) -> str:
    # The offset is formed in mV inside ngspice: echo gives six digits, which
    # resolve only 10 uV of a 1.65 V node.
    offset = "let offset_mv = 1000*(v(inn) - v(vr))"
    lines = [".control", "set num_threads=1", "op", offset,
             f'echo "{RECORD_WORD} base none $&offset_mv {CLOSE_WORD}"']
    for path, model, w, l in found:
        threshold, factor = sigmas(model, w, l, constants)
        device = f"@n.xdut.{path}.n{model}"
        for kind, parameter, moved, rest in (("vth", "delvto", threshold, 0),
                                             ("beta", "factuo", 1 + factor, 1)):
            lines += [f"alter {device}[{parameter}] = {moved:.6g}", "op",
                      offset, f'echo "{RECORD_WORD} {kind} {path} $&offset_mv {CLOSE_WORD}"',
                      f"alter {device}[{parameter}] = {rest}"]
    return "\n".join(lines + [".endc", ".end", ""])


def parse(lines: Sequence[str], found: Sequence[Tuple[str, str, float, float]]
          ) -> Tuple[float, Dict[Tuple[str, str], float]]:
    """Input offset in mV at rest, and each device's move of it in mV."""
    offsets: Dict[Tuple[str, str], float] = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != RECORD_WORD:
            continue
        if fields[-1] != CLOSE_WORD or len(fields) != 5:
            raise BreakdownError(f"record '{line.strip()}' is cut or garbled")
        key = (fields[1], fields[2])
        if key in offsets:
            raise BreakdownError(f"record {key} is repeated")
        try:
            value = float(fields[3])
        except ValueError:
            raise BreakdownError(f"record '{line.strip()}' holds no numbers") from None
        if not math.isfinite(value):
            raise BreakdownError(f"record '{line.strip()}' is not finite")
        offsets[key] = value
    expected = {("base", "none")} | {(k, p) for p, *_ in found for k in ("vth", "beta")}
    missing = sorted(expected - set(offsets))
    if missing:
        raise BreakdownError(f"no record for {missing[:3]} ({len(missing)} in all)")
    base = offsets.pop(("base", "none"))
    return base, {key: value - base for key, value in offsets.items()}


def groups(moves: Mapping[Tuple[str, str], float]) -> Dict[str, Tuple[float, float]]:
    """Root sum of squares of the threshold and current factor moves by group."""
    sums: Dict[str, List[float]] = {name: [0.0, 0.0] for name, _ in GROUPS}
    for (kind, path), value in moves.items():
        sums[group_of(path)][0 if kind == "vth" else 1] += value * value
    return {name: (math.sqrt(v), math.sqrt(b)) for name, (v, b) in sums.items()}


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def run(environment: Mapping[str, str]) -> Dict[str, float]:
    try:
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        folder = Path(environment["SIGNOFF_DIR"])
    except KeyError as error:
        raise BreakdownError(f"{error.args[0]} is not set") from None
    header_text = header.read_text()
    models = re.search(r"^\s*\.lib\s+(\S+)/cornerMOShv\.lib", header_text, re.MULTILINE)
    if not models:
        raise BreakdownError("the header loads no cornerMOShv.lib")
    constants = mismatch_constants((Path(models.group(1)) / MISMATCH).read_text())

    found = devices(netlist.read_text())
    for path, *_ in found:
        group_of(path)
    deck = folder / "offset_breakdown.sp"
    deck.write_text(f"offset breakdown\n.include {header.resolve()}\n"
                    f".include {netlist.resolve()}\n"
                    + servo_circuit((ROOT / "benches" / "ota.sp").read_text())
                    + control(found, constants))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                            capture_output=True, timeout=1800)
    (folder / "offset_breakdown.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice exited with {result.returncode}")
    failed = [l for l in result.stdout.splitlines() + result.stderr.splitlines()
              if l.startswith("Error") or "Transient op" in l]
    if failed:
        raise BreakdownError(f"ngspice: {failed[0]}")
    base, moves = parse(result.stdout.splitlines(), found)

    rows = groups(moves)
    total = math.sqrt(sum(v * v + b * b for v, b in rows.values()))
    with open(folder / "offset_breakdown.txt", "w") as table:
        table.write(f"offset at rest {base:+.4f} mV at the input\n")
        for (kind, path), value in sorted(moves.items(), key=lambda item: -abs(item[1])):
            table.write(f"{kind:4s} {path:24s} {value:+.4f} mV\n")
    figures = {"offset_rest_mv": base, "offset_total_mv": total}
    for name, (threshold, factor) in rows.items():
        key = name.replace(" ", "_")
        figures[f"{key}_vth_mv"] = threshold
        figures[f"{key}_beta_mv"] = factor
    return figures


def main() -> int:
    try:
        figures = run(os.environ)
    except (BreakdownError, OSError, subprocess.TimeoutExpired) as error:
        print(f"offset_breakdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
