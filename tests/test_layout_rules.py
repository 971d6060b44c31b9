# ---------------------------------------------------------------------------
# test_layout_rules.py - LU.b and wide-metal spacing on small layouts
# ---------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import CASES, ROOT, SCRIPTS

import layout_rules

# layer and datatype as in the kit's layer table
KIT_LAYERS = {
    "Activ":       (1, 0),
    "pSD":         (14, 0),
    "nSD.block":   (7, 21),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
FIGURES = ("lu_b", "metal1_wide_space", "metal2_5_wide_space",
           "metal_10um_space", "topmetal2_wide_space")

CASE_LIST = tomllib.loads((CASES / "layout_rules.toml").read_text())["case"]
CASE_NAMES = [case["name"] for case in CASE_LIST]
PLACE_UM   = 0.002


def kit_environment():
    # without PDK_ROOT the kit tests fail rather than skip
    return {"PDK_ROOT": os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")}


def write_gds(path, shapes, top="buffer", offset=None):
    """Boxes in um on the kit's layers; with an offset they sit in a placed child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    target = top_cell
    if offset is not None:
        target = layout.create_cell("child")
        top_cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(*offset)))
    for layer, *box in shapes:
        target.shapes(layout.layer(*KIT_LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_script(*arguments, environment=None):
    environment = dict(os.environ if environment is None else environment)
    return subprocess.run([sys.executable, str(SCRIPTS / "layout_rules.py"), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return figures


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def test_layer_table_of_the_kit():
    table = layout_rules.read_layer_table(layout_rules.kit_layer_table(kit_environment()))
    assert table == KIT_LAYERS


def test_rule_values_agree_with_the_kit():
    path = (layout_rules.kit_layer_table(kit_environment()).parent
            / "drc" / "rule_decks" / "sg13g2_tech_default.json")
    kit = json.loads(path.read_text())["drc_rules"]
    rules = {rule.name: rule for rule in layout_rules.SPACE_RULES}
    assert layout_rules.TIE_REACH_UM == kit["LU_b"]
    for name, prefix in (("metal1_wide_space", "M1_e"), ("metal2_5_wide_space", "Mn_e"),
                         ("topmetal2_wide_space", "TM2_bR")):
        assert (rules[name].space_um, rules[name].width_um, rules[name].run_um) == \
               (kit[prefix], kit[prefix + "_w"], kit[prefix + "_cr"])
    for prefix in ("M1_f", "Mn_f"):
        assert (rules["metal_10um_space"].space_um, rules["metal_10um_space"].width_um,
                rules["metal_10um_space"].run_um) == (kit[prefix], kit[prefix + "_w"],
                                                       kit[prefix + "_cr"])


# ---------------------------------------------------------------------------
# Cases with known counts
# ---------------------------------------------------------------------------

def check_case(case, path, shift=(0.0, 0.0)):
    results, failures = layout_rules.check_layout(path, "buffer", kit_environment())
    layers = {shape[0] for shape in case["shapes"]}
    assert set(results) | set(failures) == set(FIGURES)
    assert ("lu_b" in results) == ("Activ" in layers), failures
    for figure in FIGURES[1:]:
        assert (figure in results) == bool(layers & set(METALS)), failures

    expect = case.get("expect", {})
    assert set(expect) <= set(results)
    counts = {figure: len(result.violations) for figure, result in results.items()}
    assert counts == {figure: expect.get(figure, 0) for figure in results}

    if "at" in case:
        violations = [v for result in results.values() for v in result.violations]
        places = {(round(v.x_um, 4), round(v.y_um, 4)) for v in violations}
        assert len(places) == 1
        x_um, y_um = places.pop()
        assert x_um == pytest.approx(case["at"][0] + shift[0], abs=PLACE_UM)
        assert y_um == pytest.approx(case["at"][1] + shift[1], abs=PLACE_UM)


@pytest.mark.parametrize("case", CASE_LIST, ids=CASE_NAMES)
def test_case(tmp_path, case):
    check_case(case, write_gds(tmp_path / "case.gds", case["shapes"]))


@pytest.mark.parametrize("case", CASE_LIST, ids=CASE_NAMES)
def test_case_in_a_placed_child_cell(tmp_path, case):
    offset = (103.5, -47.25)
    check_case(case, write_gds(tmp_path / "case.gds", case["shapes"], offset=offset), offset)


def test_every_figure_has_cases_on_both_sides():
    for figure in FIGURES:
        flagged = [c for c in CASE_LIST if c.get("expect", {}).get(figure)]
        assert len(flagged) >= 3, figure
    clean = [c for c in CASE_LIST if not c.get("expect")]
    assert len(clean) >= 20


def test_violation_line_names_layer_space_and_place(tmp_path):
    case = CASE_LIST[CASE_NAMES.index("metal2_width_over")]
    results, _ = layout_rules.check_layout(write_gds(tmp_path / "case.gds", case["shapes"]),
                                           "buffer", kit_environment())
    line = results["metal2_5_wide_space"].violations[0].line("metal2_5_wide_space")
    assert line.startswith("metal2_5_wide_space: Metal2 at (0.510, 10.000) um")
    assert "space 0.220 um" in line and "at least 0.24 um" in line
    assert " = " not in line


def test_long_list_is_cut_but_counted(tmp_path, capsys):
    shapes = list(CASE_LIST[CASE_NAMES.index("tie_at_19um")]["shapes"])
    for k in range(30):
        shapes += [["Metal1", 3.0 * k, 0.0, 3.0 * k + 0.5, 20.0],
                   ["Metal1", 3.0 * k + 0.7, 0.0, 3.0 * k + 0.86, 20.0]]
    path = write_gds(tmp_path / "a.gds", shapes)
    assert layout_rules.main([str(path), "buffer"], kit_environment()) == 0
    out = capsys.readouterr().out
    assert figures_of(out)["metal1_wide_space_violations"] == 30
    listed = [line for line in out.splitlines() if line.startswith("metal1_wide_space: Metal1 at")]
    assert len(listed) == layout_rules.LISTED_MAX
    assert f"metal1_wide_space: {30 - layout_rules.LISTED_MAX} more not listed" in out


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_prints_every_figure(tmp_path):
    shapes = (CASE_LIST[CASE_NAMES.index("tie_at_21um")]["shapes"]
              + CASE_LIST[CASE_NAMES.index("metal1_space_under")]["shapes"])
    result = run_script(write_gds(tmp_path / "buffer.gds", shapes), "buffer")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names == [f"{figure}_violations" for figure in FIGURES]
    assert figures_of(result.stdout) == {
        "lu_b_violations": 1, "metal1_wide_space_violations": 1,
        "metal2_5_wide_space_violations": 0, "metal_10um_space_violations": 0,
        "topmetal2_wide_space_violations": 0}
    assert "lu_b: N+ Activ at (0.500, 1.000) um" in result.stdout
    assert "metal1_wide_space: Metal1 at (0.6" in result.stdout
    assert "note: topmetal2_wide_space: TopMetal2 has no shapes" in result.stdout


def large_layout(path):
    """About 200 x 200 um: 1280 placed devices, 26000 metal pieces, one fault of each rule."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("buffer")
    layer = {name: layout.layer(*numbers) for name, numbers in KIT_LAYERS.items()}

    device = layout.create_cell("device")
    device.shapes(layer["Activ"]).insert(db.DBox(0, 0, 2, 1))
    device.shapes(layer["Metal1"]).insert(db.DBox(0.2, 0.2, 0.36, 0.8))
    for i in range(40):
        for j in range(32):
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(5.0 * i, 5.0 * j)))

    # substrate tie rows, each device within 15 um of one
    for j in range(0, 32, 6):
        top.shapes(layer["Activ"]).insert(db.DBox(0, 5.0 * j + 2.5, 200, 5.0 * j + 3.5))
        top.shapes(layer["pSD"]).insert(db.DBox(-0.2, 5.0 * j + 2.3, 200.2, 5.0 * j + 3.7))

    # narrow Metal2 and Metal3 routing in 2 um pieces
    for k in range(260):
        for n in range(50):
            top.shapes(layer["Metal2"]).insert(db.DBox(4.0 * n, 0.6 * k, 4.0 * n + 3.6, 0.6 * k + 0.2))
            if n < 50 and k < 250:
                top.shapes(layer["Metal3"]).insert(db.DBox(0.8 * k, 4.0 * n, 0.8 * k + 0.2,
                                                           4.0 * n + 3.6))

    # TopMetal2 wide rails at 6 um space
    for x in (0.0, 12.0, 24.0):
        top.shapes(layer["TopMetal2"]).insert(db.DBox(x, 0, x + 6, 160))

    # one fault of each rule above the devices
    faults = [("Activ", 100, 198, 102, 199),
              ("Metal1", 10, 170, 10.5, 180), ("Metal1", 10.7, 170, 10.86, 180),
              ("Metal4", 30, 170, 30.6, 180), ("Metal4", 30.82, 170, 31.02, 180),
              ("Metal5", 50, 170, 62, 182), ("Metal5", 62.5, 170, 63, 182),
              ("TopMetal2", 40, 0, 46, 60), ("TopMetal2", 50, 0, 52, 60)]
    for name, *box in faults:
        top.shapes(layer[name]).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_command_on_a_200um_layout(tmp_path):
    result = run_script(large_layout(tmp_path / "buffer.gds"), "buffer")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {
        "lu_b_violations": 1, "metal1_wide_space_violations": 1,
        "metal2_5_wide_space_violations": 1, "metal_10um_space_violations": 1,
        "topmetal2_wide_space_violations": 1}
    assert "lu_b: N+ Activ at (101.000, 198.500) um" in result.stdout


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def run_main(capsys, *arguments, environment=None):
    status = layout_rules.main([str(a) for a in arguments],
                               kit_environment() if environment is None else environment)
    out = capsys.readouterr()
    return status, figures_of(out.out), out.err


def good_shapes():
    return (CASE_LIST[CASE_NAMES.index("tie_at_19um")]["shapes"]
            + CASE_LIST[CASE_NAMES.index("metal1_space_over")]["shapes"])


def test_good_layout_passes(tmp_path, capsys):
    status, figures, err = run_main(capsys, write_gds(tmp_path / "a.gds", good_shapes()), "buffer")
    assert status == 0, err
    assert figures == {f"{figure}_violations": 0 for figure in FIGURES}


def test_strict_passes_a_good_layout(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", good_shapes())
    status, figures, err = run_main(capsys, path, "buffer", "--strict")
    assert status == 0, err
    assert figures == {f"{figure}_violations": 0 for figure in FIGURES}


@pytest.mark.parametrize("tie, metal", [("tie_at_21um", "metal1_space_over"),
                                       ("tie_at_19um", "metal1_space_under")])
def test_strict_fails_on_one_violation(tmp_path, capsys, tie, metal):
    shapes = (CASE_LIST[CASE_NAMES.index(tie)]["shapes"]
              + CASE_LIST[CASE_NAMES.index(metal)]["shapes"])
    path = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = run_main(capsys, path, "buffer")
    assert status == 0
    assert sum(figures.values()) == 1
    status, figures, err = run_main(capsys, path, "buffer", "--strict")
    assert status == 1
    assert sum(figures.values()) == 1
    assert "violations of" in err


def test_missing_gds_fails(tmp_path, capsys):
    status, figures, err = run_main(capsys, tmp_path / "missing.gds", "buffer")
    assert status == 1
    assert figures == {}
    assert "missing.gds" in err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00" * 64],
                         ids=["empty", "text", "zeros"])
def test_unreadable_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "broken.gds"
    path.write_bytes(content)
    status, figures, err = run_main(capsys, path, "buffer")
    assert status == 1
    assert figures == {}
    assert "cannot read" in err


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", good_shapes()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) * 2 // 3])
    status, figures, _ = run_main(capsys, path, "buffer")
    assert status == 1
    assert figures == {}


def test_folder_as_gds_fails(tmp_path, capsys):
    status, figures, _ = run_main(capsys, tmp_path, "buffer")
    assert status == 1
    assert figures == {}


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", good_shapes(), top="other")
    status, figures, err = run_main(capsys, path, "buffer")
    assert status == 1
    assert figures == {}
    assert "no cell buffer" in err


def test_empty_top_cell_fails(tmp_path, capsys):
    status, figures, err = run_main(capsys, write_gds(tmp_path / "a.gds", []), "buffer")
    assert status == 1
    assert figures == {}
    assert "empty" in err


def test_layout_on_other_layers_fails(tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell("buffer")
    cell.shapes(layout.layer(99, 0)).insert(db.DBox(0, 0, 10, 10))
    cell.shapes(layout.layer(8, 5)).insert(db.DBox(0, 0, 10, 10))
    layout.write(str(tmp_path / "a.gds"))
    status, figures, err = run_main(capsys, tmp_path / "a.gds", "buffer")
    assert status == 1
    assert figures == {}
    assert "none of the layers" in err


def test_metal_only_layout_fails_lu_b(tmp_path, capsys):
    shapes = CASE_LIST[CASE_NAMES.index("metal1_space_under")]["shapes"]
    status, figures, err = run_main(capsys, write_gds(tmp_path / "a.gds", shapes), "buffer")
    assert status == 1
    assert "lu_b_violations" not in figures
    assert figures["metal1_wide_space_violations"] == 1
    assert "lu_b cannot run" in err


def test_activ_only_layout_fails_metal_checks(tmp_path, capsys):
    shapes = CASE_LIST[CASE_NAMES.index("tie_at_21um")]["shapes"]
    status, figures, err = run_main(capsys, write_gds(tmp_path / "a.gds", shapes), "buffer")
    assert status == 1
    assert figures == {"lu_b_violations": 1}
    assert err.count("cannot run") == 4


def test_unknown_kit_fails(tmp_path, capsys):
    (tmp_path / "nokit").mkdir()
    path = write_gds(tmp_path / "a.gds", good_shapes())
    status, figures, err = run_main(capsys, path, "buffer",
                                    environment={"PDK_ROOT": str(tmp_path / "nokit")})
    assert status == 1
    assert figures == {}
    assert "layer table" in err


def test_unset_kit_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", good_shapes())
    status, figures, err = run_main(capsys, path, "buffer", environment={})
    assert status == 1
    assert figures == {}
    assert "PDK_ROOT" in err


def layer_table_text(sources):
    entries = "".join(f"<properties><name>{name}</name><source>{source}</source></properties>"
                      for name, source in sources.items())
    return f"<layer-properties>{entries}</layer-properties>"


def kit_sources(**changes):
    sources = {layout_rules.LAYER_NAMES[short]: f"{layer}/{datatype}"
               for short, (layer, datatype) in KIT_LAYERS.items()}
    sources.update({name.replace("_", "."): value for name, value in changes.items()})
    return {name: value for name, value in sources.items() if value is not None}


LAYER_TABLES = {
    "cut":           "<layer-properties><properties><name>Activ.drawing</name>",
    "no layers":     "<layer-properties/>",
    "bad source":    layer_table_text(kit_sources(Metal1_drawing="eight")),
    "three numbers": layer_table_text(kit_sources(Metal1_drawing="8/0/1")),
    "no Metal3":     layer_table_text(kit_sources(Metal3_drawing=None)),
}


def test_stand_in_layer_table_reads(tmp_path, capsys):
    table = tmp_path / "kit" / layout_rules.KIT / layout_rules.LAYER_TABLE
    table.parent.mkdir(parents=True)
    table.write_text(layer_table_text(kit_sources()))
    path = write_gds(tmp_path / "a.gds", good_shapes())
    status, figures, err = run_main(capsys, path, "buffer",
                                    environment={"PDK_ROOT": str(tmp_path / "kit")})
    assert status == 0, err
    assert len(figures) == 5


@pytest.mark.parametrize("name", sorted(LAYER_TABLES))
def test_garbled_layer_table_fails(tmp_path, capsys, name):
    table = tmp_path / "kit" / layout_rules.KIT / layout_rules.LAYER_TABLE
    table.parent.mkdir(parents=True)
    table.write_text(LAYER_TABLES[name])
    path = write_gds(tmp_path / "a.gds", good_shapes())
    status, figures, err = run_main(capsys, path, "buffer",
                                    environment={"PDK_ROOT": str(tmp_path / "kit")})
    assert status == 1
    assert figures == {}
    assert "sg13g2.lyp" in err


def test_command_fails_on_missing_gds(tmp_path):
    result = run_script(tmp_path / "missing.gds", "buffer")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}
    assert "missing.gds" in result.stderr
