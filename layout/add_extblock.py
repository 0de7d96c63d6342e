import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock. The kit's deck wants it 0.18 um around the
# whole resistor poly, heads included (Rppd.d, Rhi.e), and no gap or notch under 0.31 um
# (EXTB.b), which the segments of a snake leave unless the gaps are closed.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
CLOSE_UM = 0.16


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly_layer = layout.layer(*GATPOLY)
    res_layer = layout.layer(*POLYRES)
    block_layer = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    close = round(CLOSE_UM / layout.dbu)

    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(res_layer))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(poly_layer)) + bodies).merged()
        block = poly.interacting(bodies).sized(grow).sized(close).sized(-close)
        block -= db.Region(cell.shapes(block_layer))
        cell.shapes(block_layer).insert(block.merged())
        added += block.count()

    if added:
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(path, options)
    return added


def main():
    for path in sys.argv[1:]:
        print(f"{path}: {add_extblock(path)} EXTBlock shapes added")


if __name__ == "__main__":
    main()
