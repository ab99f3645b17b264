"""A cell with one poly contact and a PSDM box whose lower edge lies GAP um
above the contact's top edge (a negative gap overlaps them), or no PSDM."""

import sys

import klayout.db as db

path, name, gap = sys.argv[1], sys.argv[2], sys.argv[3]
layout = db.Layout()
layout.dbu = 0.005
cell = layout.create_cell(name)


def box(layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


box((66, 20), 0.0, 0.0, 0.27, 0.27)
box((66, 44), 0.05, 0.05, 0.22, 0.22)
box((95, 20), -0.05, -0.05, 0.32, 0.32)
if gap != "none":
    bottom = 0.22 + float(gap)
    box((94, 20), -0.5, bottom, 0.8, bottom + 1.0)
layout.write(path)
