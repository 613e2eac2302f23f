"""Guard-ring rule check for sky130 layouts (KLayout Python).

Usage: $PYTHON_EXE lib/usrail/guardring.py FILE.gds CELL

Rule: every NMOS gate must sit inside the hole of a closed, contacted p-tap ring.
  gate  = poly (66/20) AND diff (65/20), outside nwell (64/20)
  p-tap = tap (65/44) AND psdm (94/20)
  ring  = a merged p-tap polygon with at least one hole that carries licon
          (66/44) covered by li1 (67/20); rings are invisible to LVS and RC
          extraction, so this is the only check that sees them.
Prints one line starting "GUARDRING PASS" or "GUARDRING FAIL" with counts.
Exit status: 0 pass, 1 fail, 2 unreadable input.
"""

import sys

import klayout.db as db

POLY = (66, 20)
DIFF = (65, 20)
NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)


def layer_region(layout, cell, spec):
    """Flattened, merged region of one GDS layer/datatype (empty if absent)."""
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nmos_gates(layout, cell):
    poly = layer_region(layout, cell, POLY)
    diff = layer_region(layout, cell, DIFF)
    nwell = layer_region(layout, cell, NWELL)
    # Gates are not merged: abutting fingers must stay separate devices.
    return (poly & diff) - nwell


def contacted_rings(layout, cell):
    """Ring polygons (with holes) that carry licon under li1, and their holes."""
    ptap = layer_region(layout, cell, TAP) & layer_region(layout, cell, PSDM)
    contacts = layer_region(layout, cell, LICON) & layer_region(layout, cell, LI1)
    rings = 0
    holes = db.Region()
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        if (db.Region(poly) & contacts).is_empty():
            continue
        rings += 1
        for h in range(poly.holes()):
            holes.insert(db.Polygon(list(poly.each_point_hole(h))))
    return rings, holes.merged()


def check(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LookupError("cell %s not in %s" % (cell_name, path))
    gates = nmos_gates(layout, cell)
    rings, holes = contacted_rings(layout, cell)
    outside = gates - gates.inside(holes)
    return gates.count(), rings, outside.count()


def main(argv):
    if len(argv) != 3:
        print("usage: guardring.py FILE.gds CELL", file=sys.stderr)
        return 2
    try:
        gates, rings, outside = check(argv[1], argv[2])
    except Exception as exc:  # unreadable file, bad format, missing cell
        print("GUARDRING ERROR unreadable input: %s" % exc)
        return 2
    verdict = "PASS" if outside == 0 else "FAIL"
    print("GUARDRING %s gates=%d rings=%d gates_outside=%d"
          % (verdict, gates, rings, outside))
    return 0 if outside == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
