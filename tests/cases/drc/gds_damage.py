"""Damaged copies of a built layout for the DRC tests, at test time (never committed), with KLayout.
  gds_damage.py add IN.gds OUT.gds LAYER/DATATYPE X0 Y0 X1 Y1 [LAYER/DATATYPE X0 Y0 X1 Y1 ...]
      adds each box (um, from the origin of the top cell) to the layout's top cell
  gds_damage.py replace IN.gds OUT.gds CELL DONOR.gds
      gives cell CELL of IN the content (shapes and instances) of DONOR's top cell
Exits 1 with the reason when an input is missing or unusable.
"""
import sys

import klayout.db as db


def top_of(ly, path):
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"gds_damage: {path} has {len(tops)} top cells, not 1")
    return tops[0]


def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        sys.exit(f"gds_damage: cannot read {path}: {e}")
    return ly


def add(src, dst, args):
    if not args or len(args) % 5:
        sys.exit("gds_damage: add takes boxes of five fields: LAYER/DATATYPE X0 Y0 X1 Y1")
    ly = read(src)
    top = top_of(ly, src)
    for i in range(0, len(args), 5):
        layer, datatype = (int(v) for v in args[i].split("/"))
        x0, y0, x1, y1 = (float(v) for v in args[i + 1:i + 5])
        if not (x0 < x1 and y0 < y1):
            sys.exit(f"gds_damage: empty box {args[i:i + 5]}")
        top.shapes(ly.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    ly.write(dst)


def replace(src, dst, name, donor_path):
    ly = read(src)
    cell = ly.cell(name)
    if cell is None:
        sys.exit(f"gds_damage: {src} has no cell {name}")
    donor_ly = read(donor_path)
    donor = top_of(donor_ly, donor_path)
    if donor_ly.dbu != ly.dbu:
        sys.exit(f"gds_damage: {donor_path} has another database unit ({donor_ly.dbu}, not {ly.dbu})")
    cell.clear()
    # Layers are matched by layer and datatype; the donor's subcells come along.
    cell.copy_tree(donor)
    ly.write(dst)


def main():
    a = sys.argv[1:]
    if len(a) >= 3 and a[0] == "add":
        add(a[1], a[2], a[3:])
    elif len(a) == 5 and a[0] == "replace":
        replace(a[1], a[2], a[3], a[4])
    else:
        sys.exit(__doc__)


main()
