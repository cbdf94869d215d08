"""Builds the originality gate's test layouts at test time (never committed), with KLayout.

    $PYTHON_EXE tests/cases/xor/make_cases.py KIT_GDS SWELK_GDS OUTDIR

KIT_GDS is the kit's sg13g2_stdcell GDS, SWELK_GDS a Swelk swinv_1 GDS. In OUTDIR:
  copy/swinv_1.gds          sg13g2_inv_1's Activ, GatPoly, Metal1 and prBoundary under the name
                            swinv_1, moved so that the boundary starts at (3, 7) um: equal
  <layer>_<side>/swinv_1.gds   the same copy with one layer changed by a 5 nm strip (side plus:
                            a strip added beside a shape; minus: a strip cut from a shape), the
                            other two layers equal to sg13g2_inv_1's
  nolayers/swinv_1.gds      a prBoundary and no Activ, GatPoly or Metal1
  kit_nolayers.gds          a "kit" whose one cell holds a prBoundary only
  near_a/kit.gds, near_b/kit.gds   two-cell "kits" made from SWELK_GDS: the cell near differs
                            from swinv_1 by a 5 nm Metal1 strip, the cell far by a whole rail;
                            in near_a the near cell is called kit_a, in near_b kit_b
  garbled.gds               a file that is no GDS
Prints one line a case: NAME AREA_NM2 (the changed area, for the changed-layer cases).
"""
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


def regions(path, name):
    src = db.Layout()
    src.read(path)
    cell = src.cell(name)
    out = {}
    mag = int(round(src.dbu / 0.001))
    for key, ld in list(LAYERS.items()) + [("prBoundary", BOUNDARY)]:
        idx = src.find_layer(*ld)
        reg = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        out[key] = reg.transformed(db.ICplxTrans(mag)).merged()
    return out


def write(path, cells):
    """cells: {cell name: {layer key: Region in nm}}."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    for cname, regs in cells.items():
        c = ly.create_cell(cname)
        for key, reg in regs.items():
            ld = BOUNDARY if key == "prBoundary" else LAYERS[key]
            c.shapes(ly.layer(*ld)).insert(reg)
    ly.write(path)


def moved(regs, dx, dy):
    return {k: r.transformed(db.Trans(dx, dy)) for k, r in regs.items()}


def strip(reg, side):
    """A 5 nm change of REG: plus adds a strip right of its first polygon's box where REG is
    empty, minus cuts a strip from the left of that box."""
    box = next(iter(reg.each())).bbox()
    if side == "plus":
        s = db.Region(db.Box(box.right, box.bottom, box.right + 5, box.top)) - reg
        return reg + s
    s = db.Region(db.Box(box.left, box.bottom, box.left + 5, box.top)) & reg
    return reg - s


def main():
    kit_gds, swelk_gds, out = sys.argv[1:4]
    inv = moved(regions(kit_gds, "sg13g2_inv_1"), 3000, 7000)
    write(os.path.join(out, "copy", "swinv_1.gds"), {"swinv_1": inv})
    print("copy 0")
    for lay in LAYERS:
        for side in ("plus", "minus"):
            regs = dict(inv)
            regs[lay] = strip(inv[lay], side).merged()
            area = (regs[lay] ^ inv[lay]).area()
            if area == 0:
                sys.exit("make_cases: %s_%s changed nothing" % (lay, side))
            write(os.path.join(out, "%s_%s" % (lay, side), "swinv_1.gds"), {"swinv_1": regs})
            print("%s_%s %d" % (lay, side, area))
    write(os.path.join(out, "nolayers", "swinv_1.gds"), {"swinv_1": {"prBoundary": inv["prBoundary"]}})
    write(os.path.join(out, "kit_nolayers.gds"), {"kit_x": {"prBoundary": inv["prBoundary"]}})

    sw = regions(swelk_gds, "swinv_1")
    near = dict(sw)
    near["Metal1"] = strip(sw["Metal1"], "plus").merged()
    far = dict(sw)
    rail = db.Region(db.Box(0, -240, sw["prBoundary"].bbox().right, 240))
    far["Metal1"] = (sw["Metal1"] - rail).merged()
    near_area = (near["Metal1"] ^ sw["Metal1"]).area()
    far_area = (far["Metal1"] ^ sw["Metal1"]).area()
    if not 0 < near_area < far_area:
        sys.exit("make_cases: near %d and far %d are not ordered" % (near_area, far_area))
    write(os.path.join(out, "near_a", "kit.gds"), {"kit_a": near, "kit_b": far})
    write(os.path.join(out, "near_b", "kit.gds"), {"kit_a": far, "kit_b": near})
    print("near %d" % near_area)
    print("far %d" % far_area)
    with open(os.path.join(out, "garbled.gds"), "w") as f:
        f.write("this is not a GDS stream\n")


if __name__ == "__main__":
    main()
