"""Facts about a cell's GDS for the LEF gate (scripts/lef/gate.tcl), read with KLayout.

    $PYTHON_EXE scripts/lef/gds.py CELL GDS

Prints, in integer nm in the frame of the cell's prBoundary (its lower-left corner at 0 0):
    boundary X0 Y0 X1 Y1          the prBoundary (189/4) as found in the GDS, before the shift
    net LABEL LAYER X0 Y0 X1 Y1   one rectangle of net LABEL on LAYER (Metal1 or Metal2), one line
                                  a rectangle: the Metal1 (8/0) polygon under Metal1 text (8/25)
                                  LABEL and all that it reaches through Via1 (19/0), Metal2 (10/0)
                                  and Via1 again
    m1 X0 Y0 X1 Y1                one rectangle of all of the cell's Metal1
    m2 X0 Y0 X1 Y1                one rectangle of all of the cell's Metal2 (none if it has none)
    end
Exits 1 with a message when the file, the cell, its prBoundary or its Metal1 is missing, or a
polygon is not made of rectangles.
"""
import sys

import klayout.db as db

METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
TEXT = (8, 25)
BOUNDARY = (189, 4)


def fail(msg):
    print("lef_gds: " + msg, file=sys.stderr)
    sys.exit(1)


def rects(region, scale):
    """Rectangles that make up REGION (merged), in nm."""
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                fail("a polygon is not made of rectangles: %s" % poly)
            out.append(tuple(scale(v) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def main():
    if len(sys.argv) != 3:
        fail("usage: lef_gds.py CELL GDS")
    name, path = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # noqa: BLE001 - any read error fails the gate
        fail("cannot read %s: %s" % (path, err))
    cell = layout.cell(name)
    if cell is None:
        fail("%s holds no cell %s" % (path, name))
    nm = layout.dbu * 1000.0

    def scale(v):
        f = v * nm
        if abs(f - round(f)) > 1e-6:
            fail("coordinate %s dbu is off the 1 nm grid" % v)
        return int(round(f))

    def region(key):
        idx = layout.find_layer(*key)
        if idx is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(idx))

    bnd = region(BOUNDARY)
    if bnd.is_empty():
        fail("%s: %s has no prBoundary (189/4)" % (path, name))
    box = bnd.bbox()
    if bnd.merged().count() != 1 or bnd.merged().area() != box.area():
        fail("%s: %s: the prBoundary is not one rectangle" % (path, name))
    m1 = region(METAL1)
    if m1.is_empty():
        fail("%s: %s has no Metal1 (8/0)" % (path, name))
    shift = db.Trans(-box.left, -box.bottom)
    m1.transform(shift)
    v1 = region(VIA1)
    v1.transform(shift)
    m2 = region(METAL2)
    m2.transform(shift)
    print("boundary %d %d %d %d" % tuple(scale(v) for v in (box.left, box.bottom, box.right, box.top)))

    tidx = layout.find_layer(*TEXT)
    labels = {}
    if tidx is not None:
        it = cell.begin_shapes_rec(tidx)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                t = shape.text.transformed(it.trans()).transformed(shift)
                labels.setdefault(t.string, []).append(t.trans.disp)
            it.next()
    merged = m1.merged()
    merged2 = m2.merged()
    for label in sorted(labels):
        net = db.Region()
        for p in labels[label]:
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            hit = merged.interacting(probe)
            if hit.is_empty():
                fail("%s: %s: text %s at (%d, %d) lies on no Metal1" % (path, name, label, p.x, p.y))
            net += hit
        # Through Via1 to Metal2 and back, until the net grows no more.
        net2 = db.Region()
        while True:
            vias = v1.interacting(net)
            grown2 = merged2.interacting(vias)
            grown1 = merged.interacting(v1.interacting(grown2)) + net
            if grown1.merged().area() == net.merged().area() and grown2.merged().area() == net2.merged().area():
                break
            net, net2 = grown1.merged(), grown2.merged()
        for r in rects(net, scale):
            print("net %s Metal1 %d %d %d %d" % ((label,) + r))
        for r in rects(net2, scale):
            print("net %s Metal2 %d %d %d %d" % ((label,) + r))
    for r in rects(m1, scale):
        print("m1 %d %d %d %d" % r)
    for r in rects(m2, scale):
        print("m2 %d %d %d %d" % r)
    print("end")


if __name__ == "__main__":
    main()
