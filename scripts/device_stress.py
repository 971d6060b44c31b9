#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# device_stress.py - terminal spans and well bias of switch devices
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import numpy

RAW_NAME   = "stress.raw"
DECK_NAME  = "run.sp"
CELLS_NAME = "cells.spice"

# cells whose devices are judged, with the devices each must hold
REQUIRED = {
    "switch_boot": ("xs1", "xiso", "xbl1", "xbl2", "xbi", "xbh"),
    "hold":        ("xcs", "xs2", "xs3n", "xs3p", "xs4n", "xs4p", "xs5n"),
}

# terminals of the kit devices, in instance order
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim":     ("plus", "minus"),
    "rppd":         ("1", "2", "bulk"),
    "rhigh":        ("1", "2", "bulk"),
    "rsil":         ("1", "2", "bulk"),
    "isolbox":      ("isosub", "nwell", "bn"),
}
NMOS = ("sg13_hv_nmos", "sg13_lv_nmos")

# Estimated wire loads stand for routing and wells, not for devices, so they
# are left out of the spans.
WIRE_LOADS = ("cparasitic",)

GROUND = ("0", "gnd")

# the top plate, judged against the rails of its cell
PLATE = ("hold", "x", "vdd", "vss")


class StressError(RuntimeError):
    """A netlist, device or waveform the figures need is missing or unreadable."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: Tuple[str, ...]
    model: str


@dataclass
class Subckt:
    name: str
    ports: Tuple[str, ...]
    elements: List[Element]


def logical_lines(text: str) -> List[str]:
    """Lines joined over '+' continuations, comments removed, lower case."""
    lines: List[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line: str) -> Element:
    """Element with its nodes and model; only subcircuit instances are read."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields = line.split()
    if fields[0][0] != "x":
        raise StressError(f"element '{fields[0]}' is not a subcircuit instance: '{line}'")
    plain = [k for k, field in enumerate(fields) if "=" not in field]
    last = plain[-1]
    if last < 2 or plain != list(range(last + 1)):
        raise StressError(f"unreadable instance line '{line}'")
    return Element(fields[0], tuple(fields[1:last]), fields[last])


def parse_netlist(texts: Sequence[str]) -> Tuple[Dict[str, Subckt], List[Element]]:
    """Subcircuits by name, and the top-level subcircuit instances."""
    subckts: Dict[str, Subckt] = {}
    top: List[Element] = []
    current: Optional[Subckt] = None
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None:
                    raise StressError(f"subcircuit {fields[1]} opens inside {current.name}")
                if len(fields) < 2:
                    raise StressError(f"unreadable line '{line}'")
                ports = tuple(f for f in fields[2:] if "=" not in f)
                current = Subckt(fields[1], ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise StressError("'.ends' without a subcircuit")
                if current.name in subckts:
                    raise StressError(f"subcircuit {current.name} is defined twice")
                subckts[current.name] = current
                current = None
            elif fields[0].startswith("."):
                continue
            elif current is not None:
                if fields[0][0] == "x":
                    current.elements.append(parse_instance(line))
                else:
                    current.elements.append(Element(fields[0], (), ""))
            elif fields[0][0] == "x":
                top.append(parse_instance(line))
    if current is not None:
        raise StressError(f"subcircuit {current.name} is not closed")
    return subckts, top


@dataclass
class Device:
    path: Tuple[str, ...]
    cell: str
    model: str
    terminals: Dict[str, str]

    @property
    def name(self) -> str:
        return ".".join(self.path)


@dataclass
class Instance:
    path: Tuple[str, ...]
    bindings: Dict[str, str]


def find_devices(subckts: Dict[str, Subckt], top: List[Element],
                 cells: Sequence[str]) -> Tuple[List[Device], Dict[str, List[Instance]]]:
    """Leaf devices of every instance of the cells, with net names as saved."""
    devices: List[Device] = []
    instances: Dict[str, List[Instance]] = {cell: [] for cell in cells}

    def net(node: str, path: Tuple[str, ...], bindings: Dict[str, str]) -> str:
        if node in GROUND:
            return "0"
        if node in bindings:
            return bindings[node]
        return ".".join(path + (node,))

    def walk(element: Element, path: Tuple[str, ...], bindings: Dict[str, str],
             cell: Optional[str]) -> None:
        subckt = subckts[element.model]
        if len(element.nodes) != len(subckt.ports):
            raise StressError(f"{'.'.join(path)} has {len(element.nodes)} nodes, "
                              f"{subckt.name} has {len(subckt.ports)} ports")
        inner = dict(zip(subckt.ports, element.nodes))
        inner = {port: net(node, path[:-1], bindings) for port, node in inner.items()}
        if subckt.name in cells:
            if cell is not None:
                raise StressError(f"{subckt.name} sits inside {cell} at {'.'.join(path)}")
            cell = subckt.name
            instances[cell].append(Instance(path, inner))
        for child in subckt.elements:
            child_path = path + (child.name,)
            if not child.model:
                if cell is not None:
                    raise StressError(f"{'.'.join(child_path)} is not a kit device instance")
                continue
            if child.model in subckts:
                walk(child, child_path, inner, cell)
                continue
            if cell is None:
                continue
            if child.model in WIRE_LOADS:
                continue
            names = TERMINALS.get(child.model)
            if names is None:
                raise StressError(f"{'.'.join(child_path)} uses {child.model}, "
                                  f"whose terminals are not known")
            if len(names) != len(child.nodes):
                raise StressError(f"{'.'.join(child_path)} has {len(child.nodes)} nodes, "
                                  f"{child.model} has {len(names)}")
            terminals = {name: net(node, path, inner) for name, node in zip(names, child.nodes)}
            devices.append(Device(child_path, cell, child.model, terminals))

    for element in top:
        if element.model in subckts:
            walk(element, (element.name,), {}, None)
    return devices, instances


def check_required(devices: List[Device], instances: Dict[str, List[Instance]],
                   required: Dict[str, Sequence[str]]) -> None:
    names = {device.name for device in devices}
    for cell, expected in required.items():
        if not instances.get(cell):
            raise StressError(f"no instance of {cell} in the netlist")
        for path in (instance.path for instance in instances[cell]):
            missing = [d for d in expected if ".".join(path + (d,)) not in names]
            if missing:
                raise StressError(f"{'.'.join(path)} ({cell}) lacks {', '.join(missing)}")


def read_design(folder: Path) -> Tuple[Dict[str, Subckt], List[Element]]:
    texts = []
    for name in (CELLS_NAME, DECK_NAME):
        path = folder / name
        try:
            texts.append(path.read_text(errors="replace"))
        except OSError as error:
            raise StressError(f"cannot read {path}: {error.strerror}") from None
    return parse_netlist(texts)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_raw(path: Path) -> Dict[str, numpy.ndarray]:
    """Real vectors of an ngspice raw file (binary or ASCII), by lower-case name."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    header: Dict[str, str] = {}
    names: List[str] = []
    position = 0
    in_variables = False
    body = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            body = line
            break
        if in_variables and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise StressError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise StressError(f"{path}: unreadable header line '{line.strip()}'")
        in_variables = key == "Variables"
        header[key] = value.strip()
    if body is None:
        raise StressError(f"{path}: no data section")
    if "complex" in header.get("Flags", "").lower():
        raise StressError(f"{path}: complex data, a transient was expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise StressError(f"{path}: {len(names)} variables listed, {count} announced")
    if points < 2:
        raise StressError(f"{path}: {points} points")

    if body == "Binary:":
        size = count * points * 8
        if len(data) - position != size:
            raise StressError(f"{path}: {len(data) - position} bytes of data, {size} expected")
        table = numpy.frombuffer(data, dtype="<f8", count=count * points,
                                 offset=position).reshape(points, count)
    else:
        fields = data[position:].decode("ascii", errors="replace").split()
        if len(fields) != points * (count + 1):
            raise StressError(f"{path}: {len(fields)} values, {points * (count + 1)} expected")
        try:
            rows = numpy.array(fields, dtype=object).reshape(points, count + 1)
            if any(rows[k, 0] != str(k) for k in range(points)):
                raise ValueError
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise StressError(f"{path}: unreadable values") from None
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: non-finite values")
    if names[0] != "time" or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: the first vector is not a rising time")

    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = table[:, column]
    return vectors


def waveform(vectors: Dict[str, numpy.ndarray], net: str, who: str) -> numpy.ndarray:
    if net == "0":
        return numpy.zeros_like(vectors["time"])
    if net not in vectors:
        raise StressError(f"no waveform of net {net} ({who})")
    return vectors[net]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def device_span(device: Device, vectors: Dict[str, numpy.ndarray]) -> Tuple[float, str, str]:
    """Largest voltage between two terminals at one time, and that pair."""
    names = list(device.terminals)
    stack = numpy.vstack([waveform(vectors, device.terminals[name], f"{device.name} {name}")
                          for name in names])
    high = stack.argmax(axis=0)
    low = stack.argmin(axis=0)
    spread = stack.max(axis=0) - stack.min(axis=0)
    worst = int(spread.argmax())
    return float(spread[worst]), names[int(high[worst])], names[int(low[worst])]


def junctions(devices: List[Device]) -> List[Tuple[str, str, str]]:
    """(p side, n side, label) of every junction of the isolated wells."""
    found = []
    for box in (d for d in devices if d.model == "isolbox"):
        well, ring, substrate = (box.terminals[t] for t in ("isosub", "nwell", "bn"))
        found.append((well, ring, f"well to NWell ({box.name})"))
        found.append((substrate, ring, f"substrate to NWell ({box.name})"))
        for mos in (d for d in devices if d.model in NMOS and d.terminals["b"] == well):
            for side in ("d", "s"):
                found.append((well, mos.terminals[side], f"well to {side} of {mos.name}"))
    return found


def supply_settled(devices: List[Device], vectors: Dict[str, numpy.ndarray]) -> int:
    """First point at which the NWell supply of the wells is within 1 mV of its end value."""
    rings = {box.terminals["nwell"] for box in devices if box.model == "isolbox"}
    first = 0
    for ring in rings:
        supply = waveform(vectors, ring, "NWell ring")
        first = max(first, int(numpy.argmax(supply >= supply[-1] - 1e-3)))
    return first


def stress_figures(devices: List[Device], vectors: Dict[str, numpy.ndarray],
                   plate: Tuple[str, str, str]) -> Tuple[dict, List[str]]:
    if not devices:
        raise StressError("no device to judge")
    notes = []
    spans = []
    for device in devices:
        value, high, low = device_span(device, vectors)
        spans.append((value, device, high, low))
    spans.sort(key=lambda item: -item[0])
    value, device, high, low = spans[0]
    notes.append(f"largest span {value:.4f} V on {device.name} ({device.cell}), {high} to {low}")
    for value, device, high, low in spans[1:4]:
        notes.append(f"next {value:.4f} V on {device.name} ({device.cell}), {high} to {low}")
    figures = {"max_device_v": spans[0][0]}

    pairs = junctions(devices)
    if not pairs:
        raise StressError("no isolated well among the devices")
    time = vectors["time"]
    settled = supply_settled(devices, vectors)
    worst = (-math.inf, "", 0.0)
    running = (-math.inf, "")
    for anode, cathode, label in pairs:
        bias = waveform(vectors, anode, label) - waveform(vectors, cathode, label)
        k = int(bias.argmax())
        if bias[k] > worst[0]:
            worst = (float(bias[k]), label, float(time[k]))
        after = float(bias[settled:].max())
        if after > running[0]:
            running = (after, label)
    figures["well_forward_v"] = max(0.0, worst[0])
    notes.append(f"largest well bias {worst[0]:.4f} V forward, {worst[1]}, "
                 f"at {worst[2] * 1e6:.4f} us")
    notes.append(f"after the supply has settled {running[0]:.4f} V forward, {running[1]}")

    top, high, low = plate
    x = waveform(vectors, top, "top plate")
    above = float(numpy.max(x - waveform(vectors, high, "top plate rail")))
    below = float(numpy.max(waveform(vectors, low, "top plate rail") - x))
    figures["x_excursion_v"] = max(0.0, above, below)
    return figures, notes


def plate_nets(instances: Dict[str, List[Instance]]) -> Tuple[str, str, str]:
    """Saved names of the top plate and its rails, from the first instance of its cell."""
    cell, *ports = PLATE
    if not instances.get(cell):
        raise StressError(f"no instance of {cell} for the top plate")
    bindings = instances[cell][0].bindings
    missing = [port for port in ports if port not in bindings]
    if missing:
        raise StressError(f"{cell} has no port {', '.join(missing)}")
    return tuple(bindings[port] for port in ports)


def main(environment=None) -> int:
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR", "")
        if not folder:
            raise StressError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        subckts, top = read_design(folder)
        devices, instances = find_devices(subckts, top, tuple(REQUIRED))
        check_required(devices, instances, REQUIRED)
        plate = plate_nets(instances)
        vectors = read_raw(folder / RAW_NAME)
        figures, notes = stress_figures(devices, vectors, plate)
    except StressError as error:
        print(f"device_stress: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
