import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD. They go
# over the segment's pSD area, as on the kit's own devices.
ADDED = {
    "rhigh_segment": [NSD, EXTBLOCK],
    "rppd_segment": [EXTBLOCK],
}


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    for cell in layout.each_cell():
        added = ADDED.get(cell.name)
        if added is None:
            continue
        area = db.Region(cell.shapes(psd))
        if area.is_empty() or db.Region(cell.shapes(polyres)).is_empty():
            raise SystemExit(f"{source}: resistor cell {cell.name} has no pSD or PolyRes shapes")
        for layer in added:
            cell.shapes(layout.layer(*layer)).insert(area)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: resistor_layers.py SOURCE.gds TARGET.gds")
    fix(sys.argv[1], sys.argv[2])
