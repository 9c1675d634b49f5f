"""Add the EXTBlock and nSD layers that Magic leaves out of its rhigh resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
MARKS = [(7, 0), (111, 0)]  # nSD and EXTBlock, each over the resistor's pSD


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marks = [layout.layer(*mark) for mark in MARKS]
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    if not resistors:
        sys.exit(f"error: {path} holds no rhigh cell to mark")
    for cell in resistors:
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"error: {cell.name} in {path} has no pSD to copy")
        for mark in marks:
            cell.shapes(mark).insert(region)
    layout.write(path)
    print(f"{path}: nSD and EXTBlock added to {len(resistors)} rhigh cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_marks.py LAYOUT.gds")
    main(sys.argv[1])
