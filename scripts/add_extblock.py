# ---------------------------------------------------------------------------
# add_extblock.py - EXTBlock over the rppd cells that Magic writes
# ---------------------------------------------------------------------------
# python3 scripts/add_extblock.py build/gds/buffer.gds

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(psd)) if psd is not None else db.Region()
        if region.is_empty():
            raise SystemExit(f"add_extblock.py: {cell.name} has no pSD")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(region.merged())
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py FILE.gds")
    print(f"add_extblock.py: {add_extblock(sys.argv[1])} rppd cells")
