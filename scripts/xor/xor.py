"""Originality gate (Swelk specification, §6.3): no Swelk cell equals a kit cell.

    $PYTHON_EXE scripts/xor/xor.py --swelk DIR --cells "A B ..." --kit GDS --report FILE

For each Swelk cell (DIR/<cell>.gds, top cell <cell>) and each cell of the kit GDS, both moved
so that the lower-left corner of their prBoundary (189/4) is at 0 0, KLayout computes the XOR
of Activ (1/0), GatPoly (5/0) and Metal1 (8/0). A pair is equal when all three XORs are
empty. The report gives the cells compared, the pairs, and for each Swelk cell the least XOR
area found (the sum over the three layers) with its kit cell and the area of each layer's XOR.

Exit 1 when any Swelk cell equals a kit cell, or when a GDS is missing or unreadable, a cell
has no prBoundary, a Swelk cell holds none of the three layers, or the kit GDS holds no cell
with a prBoundary and one of the three layers.
"""
import argparse
import os
import sys

import klayout.db as db

LAYERS = (("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0))
BOUNDARY = (189, 4)
# Common database unit: 1 nm.
DBU = 0.001


class GateError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise GateError("no GDS %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # noqa: BLE001 - any read error fails the gate
        raise GateError("cannot read %s: %s" % (path, err))
    return layout


def shapes(layout, cell, where):
    """The cell's three layers and its prBoundary, flattened, in nm, the boundary's lower-left
    corner at 0 0. Returns {layer name: Region}."""
    mag = layout.dbu / DBU
    if abs(mag - round(mag)) > 1e-9:
        raise GateError("%s: database unit %g is not a whole number of nm" % (where, layout.dbu))
    scale = db.ICplxTrans(int(round(mag)))

    def region(layer, datatype):
        idx = layout.find_layer(layer, datatype)
        if idx is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(idx)).transformed(scale)

    bnd = region(*BOUNDARY)
    if bnd.is_empty():
        raise GateError("%s: cell %s has no prBoundary (189/4)" % (where, cell.name))
    box = bnd.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region(lay, dt).transformed(shift).merged() for name, lay, dt in LAYERS}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--swelk", required=True, help="folder of <cell>.gds")
    ap.add_argument("--cells", required=True, help="Swelk cell names, space-separated")
    ap.add_argument("--kit", required=True, help="the kit's sg13g2_stdcell GDS")
    ap.add_argument("--report", required=True)
    args = ap.parse_args()

    errors = []
    swelk = {}
    names = args.cells.split()
    if not names:
        errors.append("no Swelk cells named")
    for name in names:
        try:
            layout = read(os.path.join(args.swelk, name + ".gds"))
            cell = layout.cell(name)
            if cell is None:
                raise GateError("%s.gds holds no cell %s" % (name, name))
            regs = shapes(layout, cell, name + ".gds")
            if all(r.is_empty() for r in regs.values()):
                raise GateError("%s holds none of Activ, GatPoly, Metal1" % name)
            swelk[name] = regs
        except GateError as err:
            errors.append(str(err))

    kit = {}
    try:
        layout = read(args.kit)
        pb = layout.find_layer(*BOUNDARY)
        for cell in layout.each_cell():
            if pb is None or db.Region(cell.begin_shapes_rec(pb)).is_empty():
                continue  # a subcell without a boundary is no standard cell
            regs = shapes(layout, cell, "kit")
            if any(not r.is_empty() for r in regs.values()):
                kit[cell.name] = regs
        if not kit:
            raise GateError("the kit GDS %s holds no cell with a prBoundary and Activ, GatPoly or Metal1"
                            % args.kit)
    except GateError as err:
        errors.append(str(err))

    lines = ["# Originality (Swelk specification, §6.3): XOR of Activ, GatPoly, Metal1 against the kit",
             "swelk_cells\t%d" % len(swelk),
             "kit_cells\t%d" % len(kit),
             "pairs\t%d" % (len(swelk) * len(kit)),
             "# cell\tleast_xor_um2\tkit_cell\tActiv_um2\tGatPoly_um2\tMetal1_um2\tverdict"]
    equal = []
    for name in names:
        if name not in swelk:
            continue
        best = None
        for kname in sorted(kit):
            areas = [(swelk[name][lay] ^ kit[kname][lay]).area() for lay, _, _ in LAYERS]
            total = sum(areas)
            if total == 0:
                equal.append((name, kname))
            if best is None or total < best[0]:
                best = (total, kname, areas)
        if best is None:
            continue
        total, kname, areas = best
        um2 = lambda a: "%.6f" % (a * DBU * DBU)  # noqa: E731
        verdict = "EQUAL" if total == 0 else "differs"
        lines.append("\t".join([name, um2(total), kname] + [um2(a) for a in areas] + [verdict]))
    for name, kname in equal:
        errors.append("%s equals the kit cell %s in Activ, GatPoly and Metal1" % (name, kname))
    lines.append("result\t%s" % ("fail" if errors else "pass"))
    for e in errors:
        lines.append("# error: " + e)

    os.makedirs(os.path.dirname(os.path.abspath(args.report)), exist_ok=True)
    with open(args.report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if errors:
        for e in errors:
            print("FAIL xor: " + e)
        sys.exit(1)
    print("xor gate: pass (%d Swelk cells, %d kit cells)" % (len(swelk), len(kit)))


if __name__ == "__main__":
    main()
