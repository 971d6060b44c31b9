#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py - latch-up tie reach and wide-metal spacing
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Mapping, Optional, Sequence, Tuple

import klayout.db as db

KIT            = "ihp-sg13g2"
LAYER_TABLE    = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
TIE_REACH_UM   = 20.0
FINE_POINTS    = 256          # the 20 um reach falls short by at most 3 nm
REACH_STEPS    = 10
OCTAGON        = 1            # KLayout sizing mode that cuts convex corners at 45 degrees
LISTED_MAX     = 25
BUCKET_UM      = 20.0


@dataclass(frozen=True)
class SpaceRule:
    name: str
    kit_rule: str
    layers: Tuple[str, ...]
    width_um: float           # a line wider than this is wide
    run_um: float             # over a parallel run longer than this
    space_um: float           # the space must be at least this
    excluded: Tuple[str, ...] = ()


METAL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

SPACE_RULES = (
    SpaceRule("metal1_wide_space",    "M1.e",      ("Metal1",),      0.30,  1.0, 0.22),
    SpaceRule("metal2_5_wide_space",  "Mn.e",      METAL_LAYERS[1:], 0.39,  1.0, 0.24),
    SpaceRule("metal_10um_space",     "M1.f/Mn.f", METAL_LAYERS,     10.0, 10.0, 0.60),
    SpaceRule("topmetal2_wide_space", "TM2.bR",    ("TopMetal2",),   5.0,  50.0, 5.00,
              excluded=("IND",)),
)

LU_B           = "lu_b"

# kit layer names of every layer read
LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "pSD":         "pSD.drawing",
    "nSD.block":   "nSD.block",
    "NWell":       "NWell.drawing",
    "PWell.block": "PWell.block",
    "DigiSub":     "DigiSub.drawing",
    "IND":         "IND.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
}

CHECKS = (LU_B,) + tuple(rule.name for rule in SPACE_RULES)


class LayoutError(RuntimeError):
    """The layout, its top cell or the kit's layer table cannot be used."""


@dataclass
class Violation:
    layer: str
    x_um: float
    y_um: float
    detail: str

    def line(self, check: str) -> str:
        return f"{check}: {self.layer} at ({self.x_um:.3f}, {self.y_um:.3f}) um, {self.detail}"


@dataclass
class Result:
    violations: List[Violation]
    notes: List[str]


# ---------------------------------------------------------------------------
# Kit layer table
# ---------------------------------------------------------------------------

def kit_layer_table(environment: Mapping[str, str]) -> Path:
    root = environment.get("PDK_ROOT", "")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / KIT / LAYER_TABLE
    if not path.is_file():
        raise LayoutError(f"no layer table of the {KIT} kit at {path}")
    return path


def read_layer_table(path: Path) -> Dict[str, Tuple[int, int]]:
    """Layer and datatype of each name used here, from the kit's .lyp file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read the layer table {path}: {error}") from None
    sources: Dict[str, str] = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), source.strip())

    layers = {}
    for short, name in LAYER_NAMES.items():
        if name not in sources:
            raise LayoutError(f"the layer table {path} has no {name}")
        text = sources[name].split("@")[0]
        try:
            layer, datatype = (int(field) for field in text.split("/"))
        except ValueError:
            raise LayoutError(f"{name} in {path} has source '{sources[name]}'") from None
        layers[short] = (layer, datatype)
    return layers


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_layout(path: Path, top: str) -> Tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {' '.join(str(error).split())}") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path} holds no cells")
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    if cell.bbox().empty():
        raise LayoutError(f"cell {top} in {path} is empty")
    return layout, cell


def layer_regions(layout: db.Layout, cell: db.Cell, layers: Mapping[str, Tuple[int, int]],
                  store: db.DeepShapeStore) -> Dict[str, db.Region]:
    # layout.layer adds an empty layer where the layout has none
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)), store)
            for name, (layer, datatype) in layers.items()}


def flatten(region: db.Region) -> db.Region:
    # A hierarchical region hands out polygons cut into pieces, so they are merged flat again.
    flat = db.Region()
    for polygon in region.each():
        flat.insert(polygon)
    return flat.merged()


def to_dbu(value_um: float, dbu: float) -> int:
    return int(round(value_um / dbu))


def centre_um(box: db.Box, dbu: float) -> Tuple[float, float]:
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


def inscribed_polygon(radius: int, points: int) -> db.Polygon:
    """Regular polygon with its corners rounded towards the centre, so it stays inside the circle."""
    corners = []
    for k in range(points):
        angle = 2 * math.pi * k / points
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(corners)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def substrate_and_nplus(regions: Mapping[str, db.Region]) -> Tuple[db.Region, db.Region]:
    """Substrate ties and N+ areas outside a well, derived as in the kit's deck."""
    digisub = regions["DigiSub"]
    digisub_edge = digisub - digisub.sized(-1)
    not_pwell = regions["NWell"] + regions["PWell.block"] + digisub_edge

    activ = regions["Activ"]
    nplus = activ - (regions["pSD"] + regions["nSD.block"])
    pplus = activ & regions["pSD"]
    return (pplus - not_pwell).merged(), (nplus - not_pwell).merged()


def beyond_reach(ties: db.Region, nplus: db.Region, reach: int) -> db.Region:
    """Parts of the N+ area farther than the reach from every tie, flat."""
    # Octagon steps with their corners on the circle are fast and stay inside
    # the reach. Only N+ left outside them is checked against a fine circle,
    # with the ties near it, because that sum is slow on thousands of taps.
    flat_step = int(reach / REACH_STEPS * math.cos(math.pi / 8)) - 2
    grown = ties
    for _ in range(REACH_STEPS):
        grown = grown.sized(flat_step, OCTAGON)
    left = flatten(nplus - grown)
    if left.is_empty():
        return left

    near = flatten(ties).interacting(left.sized(reach + 1))
    return (left - near.minkowski_sum(inscribed_polygon(reach, FINE_POINTS))).merged()


def check_tie_reach(regions: Mapping[str, db.Region], dbu: float) -> Result:
    if regions["Activ"].is_empty():
        raise LayoutError("the layout has no Activ, so no N+ area can be told")
    ties, nplus = substrate_and_nplus(regions)
    notes = []
    if nplus.is_empty():
        notes.append("no N+ Activ outside a well")

    # Every part of N+ beyond the reach is flagged, not only N+ shapes that no
    # reach touches at all.
    beyond = beyond_reach(ties, nplus, to_dbu(TIE_REACH_UM, dbu))

    violations = []
    for polygon in beyond.each():
        box = polygon.bbox()
        violations.append(Violation(
            "N+ Activ", *centre_um(box, dbu),
            f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um beyond "
            f"{TIE_REACH_UM:g} um of a substrate tie (LU.b)"))
    return Result(violations, notes)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def space_violations(metal: db.Region, excluded: Sequence[db.Region], rule: SpaceRule,
                     layer: str, dbu: float) -> List[Violation]:
    candidates = metal
    for region in excluded:
        candidates = candidates - region

    # Opening by half the width keeps the parts wider than the width, as the kit's deck does.
    half = to_dbu(rule.width_um / 2, dbu)
    wide = candidates.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.separation_check(
        wide, to_dbu(rule.space_um, dbu), False, db.Region.Euclidian, None,
        to_dbu(rule.run_um, dbu) + 1, None)
    if pairs.is_empty():
        return []

    # pairs of one gap merge into one violation
    gaps = db.Region()
    buckets: Dict[Tuple[int, int], List[Tuple[db.Box, int]]] = {}
    bucket = to_dbu(BUCKET_UM, dbu)
    for pair in pairs.each():
        gaps.insert(pair.polygon(1))
        box = pair.bbox()
        for key in bucket_keys(box, bucket):
            buckets.setdefault(key, []).append((box, pair.distance()))
    gaps.merge()

    violations = []
    for polygon in gaps.each():
        box = polygon.bbox()
        space = min(distance
                    for key in bucket_keys(box, bucket)
                    for pair_box, distance in buckets.get(key, ())
                    if pair_box.touches(box))
        violations.append(Violation(
            layer, *centre_um(box, dbu),
            f"space {space * dbu:.3f} um beside a line wider than {rule.width_um:g} um, "
            f"at least {rule.space_um:g} um ({rule.kit_rule})"))
    return violations


def bucket_keys(box: db.Box, size: int):
    for i in range(box.left // size, box.right // size + 1):
        for j in range(box.bottom // size, box.top // size + 1):
            yield i, j


def check_space(regions: Mapping[str, db.Region], rule: SpaceRule, dbu: float) -> Result:
    if all(regions[layer].is_empty() for layer in METAL_LAYERS + ("TopMetal2",)):
        raise LayoutError("the layout has no metal on Metal1 to Metal5 or TopMetal2")
    drawn = [layer for layer in rule.layers if not regions[layer].is_empty()]
    notes = [f"{layer} has no shapes" for layer in rule.layers if layer not in drawn]

    excluded = [regions[layer] for layer in rule.excluded]
    violations = []
    for layer in drawn:
        violations += space_violations(regions[layer], excluded, rule, layer, dbu)
    return Result(violations, notes)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def check_layout(path: Path, top: str, environment: Mapping[str, str]
                 ) -> Tuple[Dict[str, Result], Dict[str, str]]:
    """Results by check, and the reason of each check that could not run."""
    layers = read_layer_table(kit_layer_table(environment))
    layout, cell = read_layout(path, top)
    dbu = layout.dbu
    store = db.DeepShapeStore()
    regions = layer_regions(layout, cell, layers, store)
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {top} has none of the layers "
                          f"{', '.join(sorted(LAYER_NAMES))}")

    results: Dict[str, Result] = {}
    failures: Dict[str, str] = {}
    try:
        results[LU_B] = check_tie_reach(regions, dbu)
    except LayoutError as error:
        failures[LU_B] = str(error)
    for rule in SPACE_RULES:
        try:
            results[rule.name] = check_space(regions, rule, dbu)
        except LayoutError as error:
            failures[rule.name] = str(error)
    return results, failures


def report(results: Mapping[str, Result], failures: Mapping[str, str]) -> None:
    for check in CHECKS:
        if check in failures:
            print(f"layout_rules: {check} cannot run: {failures[check]}", file=sys.stderr)
            continue
        result = results[check]
        for note in result.notes:
            print(f"note: {check}: {note}")
        for violation in result.violations[:LISTED_MAX]:
            print(violation.line(check))
        hidden = len(result.violations) - LISTED_MAX
        if hidden > 0:
            print(f"{check}: {hidden} more not listed")

    for check in CHECKS:
        if check in results:
            print(f"{check}_violations = {len(results[check].violations)}")


def arguments(argv: Optional[Sequence[str]]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on a layout.")
    parser.add_argument("gds", type=Path, help="layout file")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--strict", action="store_true",
                        help="exit with 1 when any rule has a violation (the stand-in gate of CI)")
    return parser.parse_args(argv)


def main(argv: Optional[Sequence[str]] = None, environment=None) -> int:
    environment = os.environ if environment is None else environment
    options = arguments(argv)
    try:
        results, failures = check_layout(options.gds, options.top, environment)
    except LayoutError as error:
        print(f"layout_rules: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    report(results, failures)
    if failures:
        return 1
    violated = [check for check in CHECKS if results[check].violations]
    if options.strict and violated:
        print(f"layout_rules: violations of {', '.join(violated)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
