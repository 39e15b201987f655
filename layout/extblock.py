# ----------------------------------------------------------------------------
# extblock.py    Adds EXTBlock over every rppd cell of a GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    # Magic writes the resistor implant but no EXTBlock, which the DRC deck
    # needs over the whole body and heads. The pSD box of the resistor cell
    # already encloses its poly by 0.18 um.
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            continue
        cell.shapes(extblock).insert(region.bbox())

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
