"""Makes a damaged copy of a cell's GDS for the LEF gate's tests, at test time (never committed).

    $PYTHON_EXE tests/cases/lef/edit_gds.py IN CELL OUT OP ...

OPs, applied in order to Metal1 (8/0), coordinates in um:
    add X0 Y0 X1 Y1         paint a rectangle
    cut X0 Y0 X1 Y1         erase a rectangle
    movenet LABEL DX DY     move the Metal1 polygon under text (8/25) LABEL and the text itself
Every other layer is copied unchanged.
"""
import sys

import klayout.db as db


def main():
    src, name, out = sys.argv[1:4]
    ops = sys.argv[4:]
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(name)
    if cell is None:
        sys.exit("edit_gds: %s holds no cell %s" % (src, name))
    cell.flatten(True)
    m1 = ly.layer(8, 0)
    tx = ly.layer(8, 25)
    reg = db.Region(cell.shapes(m1)).merged()
    um = lambda v: int(round(float(v) / ly.dbu))  # noqa: E731
    i = 0
    while i < len(ops):
        op = ops[i]
        if op in ("add", "cut"):
            box = db.Region(db.Box(*[um(v) for v in ops[i + 1:i + 5]]))
            reg = (reg + box) if op == "add" else (reg - box)
            i += 5
        elif op == "movenet":
            label, dx, dy = ops[i + 1], um(ops[i + 2]), um(ops[i + 3])
            hit = None
            for s in cell.shapes(tx).each():
                if s.is_text() and s.text_string == label:
                    p = s.text_pos
                    hit = reg.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                    s.text = s.text.moved(dx, dy)
                    break
            if hit is None or hit.is_empty():
                sys.exit("edit_gds: no Metal1 under text %s" % label)
            reg = (reg - hit) + hit.moved(dx, dy)
            i += 4
        else:
            sys.exit("edit_gds: unknown op %s" % op)
        reg = reg.merged()
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(reg)
    ly.write(out)


if __name__ == "__main__":
    main()
