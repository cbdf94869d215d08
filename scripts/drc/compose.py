"""Composes Swelk test layouts from built cell GDS files (KLayout Python).

  compose.py --gds-dir DIR --out OUT.gds --top NAME --row "c1 c2 ..." [--row ...]
  compose.py --gds-dir DIR --out OUT.gds --top NAME --pairs "c1 c2 ..."

--row: one row a flag, bottom row first; each row after the first is flipped about the rail it
shares with the row below (row 2 shares VDD, row 3 VSS, ...), as rows are in a placed block.
--pairs: the abutment array of specification §6.1: a middle row in which every ordered pair of
the cells named (a cell beside itself too) stands side by side once, a flipped row above it that
shares its VDD rail and a flipped row below it that shares its VSS rail, each in the reverse
order so that cells meet new neighbours across the rails.
--promote: copies each placed cell's Metal1 labels (8/25) up to the top cell, renamed
<label><position in the row>, except the supply labels (VDD, VSS), which keep their names; an
LVS of the composed layout then has named top-level pins.
Cell widths are read from each cell's prBoundary (189/4).
"""
import argparse
import sys

import klayout.db as db


def euler_sequence(cells):
    """A sequence in which every ordered pair (a, b) of cells, a == b included, is adjacent once."""
    n = len(cells)
    if n == 1:
        return [cells[0], cells[0]]
    unused = {a: list(range(n)) for a in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop(0))
        else:
            seq.append(stack.pop())
    seq.reverse()
    return [cells[i] for i in seq]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--row", action="append", default=[])
    ap.add_argument("--pairs")
    ap.add_argument("--promote", action="store_true")
    a = ap.parse_args()

    if a.pairs:
        seq = euler_sequence(a.pairs.split())
        rev = list(reversed(seq))
        rows = [(rev, -1), (seq, 0), (rev, 1)]
    else:
        rows = [(r.split(), i) for i, r in enumerate(a.row)]
    if not rows or any(not r for r, _ in rows):
        sys.exit("compose: no rows")

    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(a.top)
    bnd = out.layer(189, 4)
    cells = {}
    height = None
    for name in sorted({c for r, _ in rows for c in r}):
        src = db.Layout()
        src.read(f"{a.gds_dir}/{name}.gds")
        sc = src.cell(name)
        if sc is None:
            sys.exit(f"compose: {name}.gds has no cell {name}")
        box = db.Region(sc.begin_shapes_rec(src.layer(189, 4))).bbox()
        if box.empty():
            sys.exit(f"compose: {name} has no prBoundary")
        c = out.create_cell(name)
        c.copy_tree(sc)
        cells[name] = (c, box.width(), box.height())
        height = box.height() if height is None else height
        if box.height() != height:
            sys.exit(f"compose: {name} is not one row high")

    text_layer = out.layer(8, 25)
    for r, k in rows:
        x = 0
        flipped = k % 2 != 0
        # Row k spans [k*H, (k+1)*H]; a flipped row is mirrored about its own middle.
        for pos, name in enumerate(r):
            c, w, _ = cells[name]
            if flipped:
                t = db.Trans(db.Trans.M0, db.Vector(x, (k + 1) * height))
            else:
                t = db.Trans(db.Trans.R0, db.Vector(x, k * height))
            top.insert(db.CellInstArray(c.cell_index(), t))
            if a.promote:
                for sh in c.shapes(text_layer).each():
                    if not sh.is_text():
                        continue
                    txt = sh.text.transformed(t)
                    if txt.string not in ("VDD", "VSS"):
                        txt.string = f"{txt.string}{pos}"
                    top.shapes(text_layer).insert(txt)
            x += w
    out.write(a.out)
    # The rows as placed, bottom row first, for the tests that check the array's coverage.
    with open(a.out + ".rows", "w") as f:
        for r, k in rows:
            f.write(f"{k}\t{'flipped' if k % 2 else 'upright'}\t{' '.join(r)}\n")
    print(f"compose: {a.out}: " + " | ".join(" ".join(r) for r, _ in rows))


if __name__ == "__main__":
    main()
