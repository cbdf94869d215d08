"""Checks built cells against the template table (Swelk specification §3), with KLayout:
  template_check.py TEMPLATE.tsv CELLS.tsv GDSDIR [CELL]
(with CELL, that cell alone)
For each cell: the prBoundary is a whole number of sites wide and one row high; the VDD and VSS
Metal1 rails are rail_width wide, centred on the top and bottom edges, full width; NWell starts at
nwell_edge; pSD covers the full width just above psd_edge and, but in swtap, not mid-cell just below
it; a cell with taps has the ptap1 ring's
bottom strip (p+ Activ under VSS) and the ntap1 strip (Activ under VDD, inside NWell) over its full
width. Prints one line a failure; exit 1 on any, or when a file is missing.
"""
import sys

import klayout.db as db


def table(path):
    rows = []
    with open(path) as f:
        for line in f:
            if line.strip() and not line.lstrip().startswith("#"):
                rows.append(line.rstrip("\n").split("\t"))
    return rows


def main():
    tpl_path, cells_path, gds_dir = sys.argv[1:4]
    t = {r[0]: r[1] for r in table(tpl_path)}
    um = lambda k: float(t[k])
    rows = table(cells_path)
    head = rows[0]
    cells = [dict(zip(head, r)) for r in rows[1:]]
    if len(sys.argv) > 4:
        cells = [c for c in cells if c["cell"] == sys.argv[4]]
        if not cells:
            print(f"TEMPLATE FAIL: no cell {sys.argv[4]} in {cells_path}")
            sys.exit(1)
    bad = []
    for c in cells:
        name = c["cell"]
        ly = db.Layout()
        try:
            ly.read(f"{gds_dir}/{name}.gds")
        except Exception as e:
            bad.append(f"{name}: cannot read its GDS: {e}")
            continue
        cell = ly.cell(name)
        if cell is None:
            bad.append(f"{name}: no cell {name} in its GDS")
            continue
        d = 1 / ly.dbu
        reg = lambda l, dt: db.Region(cell.begin_shapes_rec(ly.layer(l, dt))).merged()
        box = lambda x0, y0, x1, y1: db.Region(db.Box(round(x0 * d), round(y0 * d), round(x1 * d), round(y1 * d)))
        H, S = um("row_height"), um("site_width")
        b = reg(189, 4).bbox()
        W = b.width() / d
        if b.left != 0 or b.bottom != 0 or abs(b.height() / d - H) > 1e-6:
            bad.append(f"{name}: prBoundary {b} is not at the origin one row high")
        if abs(W / S - round(W / S)) > 1e-6 or W <= 0:
            bad.append(f"{name}: width {W} is not a whole number of sites")
        rw = um("rail_width") / 2
        m1 = reg(8, 0)
        for rail, y in (("VSS", 0.0), ("VDD", H)):
            want = box(0, y - rw, W, y + rw)
            if not (want - m1).is_empty():
                bad.append(f"{name}: the {rail} rail does not cover y {y - rw:.3f}..{y + rw:.3f} over the full width")
            # Nothing of the rail's Metal1 reaches past rail_width/2 from the edge inside the row
            # except where a strap leaves it: checked as the rail's own extent outside the cell.
            outside = m1 & box(0, y - rw - 0.2, W, y - rw) if y == 0.0 else m1 & box(0, y + rw, W, y + rw + 0.2)
            if not outside.is_empty():
                bad.append(f"{name}: Metal1 beyond the {rail} rail's width outside the row")
        nw = reg(31, 0)
        if nw.is_empty() or abs(nw.bbox().bottom / d - um("nwell_edge")) > 1e-6:
            bad.append(f"{name}: NWell does not start at the NWell edge {um('nwell_edge')}")
        psd = reg(14, 0)
        e = um("psd_edge")
        if not (box(0, e, W, e + 0.02) - psd).is_empty():
            bad.append(f"{name}: pSD does not cover the full width just above the pSD edge {e}")
        # Below the edge, mid-cell, there is no pSD (swtap, with no NMOS, is pSD all through).
        if c.get("kind") != "tap" and not (psd & box(W / 2 - 0.01, e - 0.02, W / 2 + 0.01, e)).is_empty():
            bad.append(f"{name}: pSD reaches below the pSD edge {e} mid-cell")
        if c.get("tapless") != "1":
            act = reg(1, 0)
            pb, nh = um("ptap_bottom_half"), um("ntap_half")
            if not (box(0, -pb, W, pb) - act).is_empty() or not (box(0, -pb, W, pb) - psd).is_empty():
                bad.append(f"{name}: no ptap1 ring bottom strip (p+ Activ) under VSS over the full width")
            strip = box(0, H - nh, W, H + nh)
            if not (strip - act).is_empty() or not (strip & psd).is_empty() or not (strip - nw).is_empty():
                bad.append(f"{name}: no ntap1 strip (n+ Activ in NWell) under VDD over the full width")
    for line in bad:
        print(f"TEMPLATE FAIL: {line}")
    if bad:
        sys.exit(1)
    print(f"TEMPLATE PASS: {', '.join(c['cell'] for c in cells)}")


main()
