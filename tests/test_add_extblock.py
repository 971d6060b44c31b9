# ---------------------------------------------------------------------------
# test_add_extblock.py - EXTBlock added over Magic's rppd cells
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

import add_extblock


def write_layout(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    psd = layout.layer(14, 0)
    poly = layout.layer(5, 0)
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        cell.shapes(poly).insert(db.Box(0, 0, 1000, 8860))
        for box in boxes:
            cell.shapes(psd).insert(box)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def extblock_of(path, name):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    assert layer is not None
    return db.Region(layout.cell(name).shapes(layer))


def test_extblock_equals_psd(tmp_path):
    path = tmp_path / "one.gds"
    write_layout(path, {"rppd_A": [db.Box(-180, -180, 1180, 9040)], "sg13_hv_nmos_B": []})
    assert add_extblock.add_extblock(str(path)) == 1
    region = extblock_of(path, "rppd_A")
    assert region.bbox() == db.Box(-180, -180, 1180, 9040)
    assert region.area() == 1360 * 9220


def test_every_rppd_cell(tmp_path):
    path = tmp_path / "two.gds"
    write_layout(path, {"rppd_A": [db.Box(0, 0, 100, 100)], "rppd_B": [db.Box(0, 0, 200, 50)]})
    assert add_extblock.add_extblock(str(path)) == 2
    assert extblock_of(path, "rppd_B").area() == 200 * 50


def test_rppd_without_psd_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write_layout(path, {"rppd_A": []})
    with pytest.raises(SystemExit):
        add_extblock.add_extblock(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        add_extblock.add_extblock(str(tmp_path / "none.gds"))
