#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability_bench.py - loop margins with the inner loops opened
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Mapping, Optional, Sequence, Tuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain                                         # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Buffer and probes
# ---------------------------------------------------------------------------
BUFFER        = "buffer"
PROBE_CELL    = "buffer_probe"
BUFFER_PORTS  = ("vcm", "vr", "inn", "out", "phi1rb", "iref", "trim4", "trim3", "trim2",
                 "trim1", "trim0", "vdd", "vss")
PLOTTED_NETS  = ("a", "xota_c")

TEMPLATE      = ROOT / "benches" / "stability_top.sp"
NETLIST_NAME  = "cells_probe.spice"
DECK_NAME     = "stability.sp"
LOG_NAME      = "stability.log"
REPORT_NAME   = "stability_probe.log"

MOS_MODELS    = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# device subcircuits of the kit's ngspice models
KIT_DEVICES = frozenset((
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t",
    "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa",
    "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_svaricap") + MOS_MODELS)


@dataclass(frozen=True)
class Probe:
    gate: str
    forward: str
    model: str
    channel: Tuple[str, str]


# Extraction names the OTA's inner nets xota_<net>, and the schematic is
# flattened to the same names, so one description fits both netlists.
PROBES = (
    Probe("gn", "gn_fwd", "sg13_hv_nmos", ("v2n", "xota_nsplit")),
    Probe("gp", "gp_fwd", "sg13_hv_pmos", ("v2p", "xota_psplit")),
    Probe("xvr_fold", "xvr_fold_fwd", "sg13_hv_nmos", ("vr", "vss")),
)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: List[str]
    params: List[str]
    body: List[Tuple[int, str]]


@dataclass
class Element:
    name: str
    nodes: List[str]
    tail: List[str]
    line: int

    @property
    def kind(self) -> str:
        return self.name[0]

    @property
    def model(self) -> Optional[str]:
        return self.tail[0] if self.kind in "xmd" else None

    def text(self) -> str:
        return " ".join([self.name] + self.nodes + self.tail)


def read_text(path: Path, what: str) -> str:
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{what} {path} is unreadable: {error}") from None
    if not text.strip():
        raise BenchError(f"{what} {path} is empty")
    return text


def strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    for mark in (";", " $ "):
        if mark in line:
            line = line[:line.index(mark)]
    return line


def logical_lines(text: str) -> List[Tuple[int, str]]:
    lines: List[Tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: continuation with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def split_header(number: int, words: List[str]) -> Subcircuit:
    if len(words) < 2:
        raise BenchError(f"line {number}: .subckt without a name")
    ports: List[str] = []
    params: List[str] = []
    for word in words[2:]:
        if params or "=" in word or word == "params:":
            params.append(word)
        else:
            ports.append(word)
    return Subcircuit(words[1], ports, params, [])


def parse_subcircuits(text: str) -> Tuple[Dict[str, Subcircuit], List[str]]:
    """Subcircuits by name, and the nets declared global."""
    subcircuits: Dict[str, Subcircuit] = {}
    globals_: List[str] = ["0"]
    current: Optional[Subcircuit] = None
    for number, line in logical_lines(text):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"line {number}: .subckt inside subcircuit {current.name}")
            current = split_header(number, words)
            if current.name in subcircuits:
                raise BenchError(f"line {number}: subcircuit {current.name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current.name:
                raise BenchError(f"line {number}: .ends {words[1]} closes {current.name}")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".global":
            globals_ += words[1:]
        elif current is not None:
            current.body.append((number, line.lower()))
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return subcircuits, globals_


def parse_element(number: int, line: str) -> Element:
    words = line.split()
    name = words[0]
    kind = name[0]
    if kind == ".":
        raise BenchError(f"line {number}: '{name}' inside the buffer is not handled")
    if kind == "x":
        head = words[1:]
        for index, word in enumerate(head):
            if "=" in word or word == "params:":
                head = words[1:1 + index]
                break
        if len(head) < 2:
            raise BenchError(f"line {number}: '{line}' has no nodes or no subcircuit")
        count = len(head) - 1
    elif kind == "m":
        count = 4
    elif kind in "rcld":
        count = 2
    else:
        raise BenchError(f"line {number}: element '{name}' is of a kind that is not handled")
    if len(words) < 2 + count:
        raise BenchError(f"line {number}: '{line}' is incomplete")
    element = Element(name, words[1:1 + count], words[1 + count:], number)
    if kind in "xm":
        for word in element.tail[1:]:
            key, equals, value = word.partition("=")
            if not (key and equals and value) and word != "params:":
                raise BenchError(f"line {number}: '{word}' in '{line}' is not a parameter")
    if element.model in MOS_MODELS and len(element.nodes) != 4:
        raise BenchError(f"line {number}: {element.model} {name} has "
                         f"{len(element.nodes)} terminals, not 4")
    return element


# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

def flatten(subcircuits: Mapping[str, Subcircuit], globals_: Sequence[str],
            name: str) -> List[Element]:
    """The elements of a subcircuit, with inner instances expanded.

    Inner nets and elements are named after their instance path joined by
    underscores, as extraction names them (xota/c becomes xota_c).
    """
    if name not in subcircuits:
        raise BenchError(f"the netlist has no subcircuit {name}")
    top = subcircuits[name]
    if top.params:
        raise BenchError(f"subcircuit {name} has parameters, which are not handled")
    elements: List[Element] = []
    expand(subcircuits, set(globals_), top, {}, "", elements, [name])
    return elements


def expand(subcircuits, globals_, cell: Subcircuit, ports: Mapping[str, str],
           prefix: str, elements: List[Element], path: List[str]) -> None:
    def net(local: str) -> str:
        if local in ports:
            return ports[local]
        if local in globals_:
            return local
        return prefix + local

    for number, line in cell.body:
        element = parse_element(number, line)
        nodes = [net(node) for node in element.nodes]
        model = element.model
        if element.kind == "x" and model in subcircuits:
            inner = subcircuits[model]
            if model in path:
                raise BenchError(f"line {number}: subcircuit {model} instantiates itself")
            if inner.params or len(element.tail) > 1:
                raise BenchError(f"line {number}: parameters of subcircuit {model} "
                                 f"are not handled")
            if len(nodes) != len(inner.ports):
                raise BenchError(f"line {number}: {element.name} has {len(nodes)} nodes, "
                                 f"subcircuit {model} has {len(inner.ports)} ports")
            expand(subcircuits, globals_, inner, dict(zip(inner.ports, nodes)),
                   f"{prefix}{element.name}_", elements, path + [model])
            continue
        if element.kind == "x" and model not in KIT_DEVICES:
            raise BenchError(f"line {number}: subcircuit {model} of {element.name} "
                             f"is not in the netlist")
        renamed = element.name if not prefix else f"{element.kind}{prefix}{element.name}"
        elements.append(Element(renamed, nodes, element.tail, number))


def net_names(elements: Sequence[Element]) -> set:
    return {node for element in elements for node in element.nodes}


# ---------------------------------------------------------------------------
# Cascode search
# ---------------------------------------------------------------------------

def opened_devices(elements: Sequence[Element], probe: Probe) -> List[Element]:
    """The pieces of one probed device, which must be all that its gate net drives."""
    # Extraction swaps drain and source freely, so the channel is matched unordered.
    mos = [e for e in elements if e.model in MOS_MODELS]
    channel = sorted(probe.channel)
    found = [e for e in mos if e.model == probe.model and e.nodes[1] == probe.gate
             and sorted((e.nodes[0], e.nodes[2])) == channel]
    where = f"{probe.model} with gate {probe.gate} between {channel[0]} and {channel[1]}"
    if not found:
        raise BenchError(f"no {where}")

    others = [e for e in mos if e not in found
              and (e.nodes[1] == probe.gate or sorted((e.nodes[0], e.nodes[2])) == channel)]
    if others:
        listed = ", ".join(f"{e.name} ({e.model} on {' '.join(e.nodes)}, line {e.line})"
                           for e in others)
        raise BenchError(f"besides the {where}: {listed}")
    return found


def probe_subcircuit(subcircuits: Mapping[str, Subcircuit], globals_: Sequence[str]
                     ) -> Tuple[str, Dict[str, List[Element]]]:
    """The buffer as buffer_probe, its probed gates moved to ports of their own."""
    if BUFFER not in subcircuits:
        raise BenchError(f"the netlist has no subcircuit {BUFFER}")
    ports = subcircuits[BUFFER].ports
    if tuple(ports) != BUFFER_PORTS:
        raise BenchError(f"buffer ports are '{' '.join(ports)}', "
                         f"the bench expects '{' '.join(BUFFER_PORTS)}'")
    elements = flatten(subcircuits, globals_, BUFFER)
    nets = net_names(elements)

    names = [e.name for e in elements]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise BenchError(f"flattened buffer repeats element names: {', '.join(repeated)}")

    missing = [n for n in PLOTTED_NETS + tuple(p.gate for p in PROBES) if n not in nets]
    if missing:
        raise BenchError(f"buffer has no net {', '.join(missing)}")
    taken = [p.forward for p in PROBES if p.forward in nets]
    if taken:
        raise BenchError(f"buffer already has a net {', '.join(taken)}")

    found: Dict[str, List[Element]] = {}
    for probe in PROBES:
        found[probe.gate] = opened_devices(elements, probe)
        for element in found[probe.gate]:
            element.nodes[1] = probe.forward

    extra = []
    for probe in PROBES:
        extra += [probe.gate, probe.forward]
    extra += list(PLOTTED_NETS)
    lines = [f".subckt {PROBE_CELL} {' '.join(list(ports) + extra)}"]
    lines += [e.text() for e in elements]
    lines.append(f".ends {PROBE_CELL}")
    return "\n".join(lines) + "\n", found


def probe_netlist(text: str) -> Tuple[str, Dict[str, List[Element]]]:
    """The netlist with buffer_probe added after its own cells."""
    subcircuits, globals_ = parse_subcircuits(text)
    if PROBE_CELL in subcircuits:
        raise BenchError(f"the netlist already has a subcircuit {PROBE_CELL}")
    probe, found = probe_subcircuit(subcircuits, globals_)
    copy = (f"{text.rstrip()}\n\n"
            "* buffer with the gates of its boosted cascodes and of the VR shunt on ports of their own\n"
            f"{probe}")
    return copy, found


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def check_header(text: str, path: Path) -> None:
    if not re.search(r"^\s*\.param\s+vdd\s*=", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"header {path} sets no vdd parameter")


def build_deck(header: Path, netlist: Path, template: str) -> str:
    placed = [line for _, line in logical_lines(template)
              if line.lower().startswith("x") and PROBE_CELL in line.lower().split()]
    if len(placed) != 1:
        raise BenchError(f"the bench template places {PROBE_CELL} {len(placed)} times, not once")
    return ("dolhold stability, booster and follower loops opened on the buffer\n"
            f".include {header}\n"
            f".include {netlist}\n\n"
            f"{template.rstrip()}\n")


def output_files(folder: Path) -> List[Path]:
    files = []
    for loop in loop_gain.LOOPS:
        for level in loop_gain.levels(loop):
            for run in ("v", "i"):
                files.append(folder / f"loop_{loop}_{level}_{run}.txt")
    return files


def check_run(folder: Path, status: int, log: str) -> None:
    """Fails unless ngspice ended cleanly with every AC run written."""
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / LOG_NAME}")
    # A failed operating point falls back to a transient one, in which the
    # 1 TH choke of the servo stays open and out never reaches its level.
    if re.search(r"transient op", log, re.IGNORECASE):
        raise BenchError("the operating point fell back to a transient run")
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or re.search(r"aborted|interrupted|no such vector|not found", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    missing = [f.name for f in output_files(folder) if not f.is_file() or f.stat().st_size == 0]
    if missing:
        raise BenchError(f"ngspice wrote no {', '.join(missing)}")


def run_ngspice(folder: Path, deck: Path) -> Tuple[int, str]:
    for stale in output_files(folder):
        stale.unlink(missing_ok=True)
    log_path = folder / LOG_NAME
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    return status, log_path.read_text(errors="replace")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def environment_file(environment: Mapping[str, str], name: str) -> Path:
    text = environment.get(name, "")
    if not text:
        raise BenchError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{name} names no file: {text}")
    return path


def prepare(environment: Mapping[str, str], template: Path = TEMPLATE) -> Path:
    """Writes the edited netlist and the deck, and returns the deck."""
    header = environment_file(environment, "SIGNOFF_HEADER")
    netlist = environment_file(environment, "SIGNOFF_NETLIST")
    folder = Path(environment.get("SIGNOFF_DIR", ""))
    if not environment.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR is not a folder: '{folder}'")
    check_header(read_text(header, "header"), header)

    copy, found = probe_netlist(read_text(netlist, "netlist"))
    edited = folder / NETLIST_NAME
    edited.write_text(copy)
    with open(folder / REPORT_NAME, "w") as report:
        report.write(f"netlist {netlist}\n")
        for probe in PROBES:
            devices = found[probe.gate]
            report.write(f"{probe.gate} -> {probe.forward}: {len(devices)} {probe.model}\n")
            for device in devices:
                report.write(f"  {device.text()}\n")

    deck = folder / DECK_NAME
    deck.write_text(build_deck(header.resolve(), edited.resolve(),
                               read_text(template, "bench template")))
    return deck


def main(environment: Optional[Mapping[str, str]] = None) -> int:
    environment = os.environ if environment is None else environment
    try:
        deck = prepare(environment)
        status, log = run_ngspice(deck.parent, deck)
        check_run(deck.parent, status, log)
        figures = loop_gain.summary(loop_gain.analyse(str(deck.parent)))
    except (BenchError, loop_gain.LoopError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"stability_bench: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
