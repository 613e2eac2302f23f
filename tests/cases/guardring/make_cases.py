"""Draws the small layouts the guard-ring check is tested on (KLayout Python).

Usage: $PYTHON_EXE tests/cases/guardring/make_cases.py OUTDIR [CASE ...]

Writes OUTDIR/CASE.gds (top cell "rclamp") for every case, or for the ones named. The
layouts are drawn at test time so that no GDS is committed; they are small and not DRC
clean, but physically meaningful: an NMOS (nsdm over diff, poly gates, contacted
source/drain strips, met1 buses to the ports) inside a contacted p-tap ring (psdm over
tap, licon, li1, mcon, met1). The NMOS is drawn in a subcell so the check must flatten.

Cases (what the check must say is in tests/guardring.test):
  good          4-finger NMOS, drain bus VDD, source bus VSS tied to the ring's met1
  ring_float    good with every ring mcon removed: tap, licon, li1 kept, tied to nothing
  ring_vdd      the ring's met1 joined to the VDD bus instead of the VSS one
  ring_ntap     the ring's implant nsdm instead of psdm: an n-tap
  ring_gap      the ring opened by a 1 um gap: no hole
  ring_cap      the ring reaches VSS only through a MiM capacitor (via3 on capm)
  ring_far      no ring around a 50-finger, 36 um block; a tied ring 2 um outside it
  no_device     the ring and the labelled buses, no transistor
  logic_only    the NMOS drain on an unlabelled net: not a discharge device
  logic_outside good plus a logic NMOS (drain unlabelled) outside the ring
  lu_inside     the middle of the drain 14.9 um from the nearest ring licon
  lu_licon      the same at 15.1 um from the licon, 14.885 um from the tap edge
  lu_past       the tap edge itself 15.1 um from the middle of the drain
"""

import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "met1.label": (68, 5), "met4.label": (71, 5),
}

CUT = 0.17        # licon / mcon square
CUT_PITCH = 0.34
GATE_L = 0.15
SD_W = 0.5        # source/drain strip between gates
STRIP = 0.3       # li1 / met1 strip over a source/drain
BUS = 0.5         # met1 bus width
BUS_GAP = 1.0     # diffusion to bus
RING_W = 0.6      # tap (and li1, met1) band of the ring
LICON_IN = (RING_W - CUT) / 2   # tap inner edge to licon inner edge: 0.215


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rclamp")

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name + ".label")).insert(db.DText(text, db.DTrans(x, y)))

    def cuts(self, cell, name, x1, y1, x2, y2, pitch=CUT_PITCH):
        """A row or column of cut squares centred on the line (x1,y1)-(x2,y2)."""
        n = max(1, int(max(abs(x2 - x1), abs(y2 - y1)) / pitch) + 1)
        for i in range(n):
            t = i / (n - 1) if n > 1 else 0.5
            x, y = x1 + t * (x2 - x1), y1 + t * (y2 - y1)
            self.box(cell, name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def write(self, path):
        self.layout.write(path)


def nmos(d, name, nf, w, at):
    """nf fingers of W=w, gates vertical; even strips are sources (bus below), odd ones
    drains (bus above). Returns the bus boxes {'source': .., 'drain': ..} in the top cell
    and the diffusion box; the drawing is a subcell placed with its diffusion's lower
    left corner at `at`."""
    cell = d.layout.create_cell(name)
    pitch = SD_W + GATE_L
    length = nf * pitch + SD_W
    d.box(cell, "diff", 0, 0, length, w)
    d.box(cell, "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    for i in range(nf):
        x = SD_W + i * pitch
        d.box(cell, "poly", x, -0.13, x + GATE_L, w + 0.13)
    d.box(cell, "poly", SD_W, -0.6, length - SD_W, -0.4)   # the gates tied below
    for i in range(nf + 1):
        xc = i * pitch + SD_W / 2
        x1, x2 = xc - STRIP / 2, xc + STRIP / 2
        d.cuts(cell, "licon", xc, 0.3, xc, w - 0.3)
        d.box(cell, "li1", x1, 0.1, x2, w - 0.1)
        d.cuts(cell, "mcon", xc, 0.3, xc, w - 0.3)
        if i % 2:   # drain: up to the drain bus
            d.box(cell, "met1", x1, 0.1, x2, w + BUS_GAP + BUS)
        else:       # source: down to the source bus
            d.box(cell, "met1", x1, -BUS_GAP - BUS, x2, w - 0.1)
    d.box(cell, "met1", 0, w + BUS_GAP, length, w + BUS_GAP + BUS)
    d.box(cell, "met1", 0, -BUS_GAP - BUS, length, -BUS_GAP)
    x0, y0 = at
    d.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    return {
        "diff": db.DBox(x0, y0, x0 + length, y0 + w),
        "drain": db.DBox(x0, y0 + w + BUS_GAP, x0 + length, y0 + w + BUS_GAP + BUS),
        "source": db.DBox(x0, y0 - BUS_GAP - BUS, x0 + length, y0 - BUS_GAP),
    }


def band(d, layer, inner, outer, gap=False):
    """The four rectangles between two boxes; gap: a 1 um opening in the top one."""
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    X1, Y1, X2, Y2 = outer.left, outer.bottom, outer.right, outer.top
    xm = (x1 + x2) / 2
    tops = [(X1, xm - 0.5), (xm + 0.5, X2)] if gap else [(X1, X2)]
    for a, b in tops:
        d.box(d.top, layer, a, y2, b, Y2)
    d.box(d.top, layer, X1, Y1, X2, y1)
    d.box(d.top, layer, X1, y1, x1, y2)
    d.box(d.top, layer, x2, y1, X2, y2)


def ring(d, hole, implant="psdm", mcon=True, gap=False):
    """A p-tap ring around the hole box (the tap's inner edge): tap, li1 and met1 bands
    RING_W wide, the implant over the tap by 0.125 um, rows of licon (and mcon) along
    the middle of the band with one cut centred on each side's middle.
    gap: a 1 um opening in the top side."""
    outer = around(hole, RING_W)
    for layer in ("tap", "li1", "met1"):
        band(d, layer, hole, outer, gap)
    band(d, implant, around(hole, -0.125), around(outer, 0.125), gap)
    for name in ("licon",) + (("mcon",) if mcon else ()):
        side_cuts(d, name, hole, gap)


def side_cuts(d, name, hole, gap):
    """Cuts along the middle of each ring side, symmetric about the side's middle."""
    x1, y1, x2, y2 = hole.left, hole.bottom, hole.right, hole.top
    c = RING_W / 2
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    hx, hy = (x2 - x1) / 2, (y2 - y1) / 2
    nx, ny = int(hx / CUT_PITCH), int(hy / CUT_PITCH)
    for k in range(-nx, nx + 1):
        x = xm + k * CUT_PITCH
        for y in (y1 - c, y2 + c):
            if gap and y == y2 + c and abs(x - xm) < 0.5 + CUT:
                continue
            d.box(d.top, name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for k in range(-ny, ny + 1):
        y = ym + k * CUT_PITCH
        for x in (x1 - c, x2 + c):
            d.box(d.top, name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def tie(d, bus, hole):
    """A met1 strap from a bus to the ring's met1 on the left side."""
    d.box(d.top, "met1", hole.left - RING_W / 2, bus.bottom, bus.left + 0.1, bus.top)


def around(box, margin):
    return db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def clamp(d, nf=4, w=5.0, at=(0.0, 0.0), drain="VDD", source="VSS"):
    dev = nmos(d, "nfet_%d" % nf, nf, w, at)
    if drain:
        d.label("met1", drain, dev["drain"].center().x, dev["drain"].center().y)
    if source:
        d.label("met1", source, dev["source"].center().x, dev["source"].center().y)
    return dev


def block(dev):
    """The device with its buses."""
    return dev["diff"] + dev["drain"] + dev["source"]


# ---- the cases ---------------------------------------------------------------------------

def case_good(d, **ring_args):
    dev = clamp(d)
    hole = around(block(dev), 1.0)
    ring(d, hole, **ring_args)
    tie(d, dev["source"], hole)
    return dev, hole


def case_ring_float(d):
    case_good(d, mcon=False)


def case_ring_vdd(d):
    dev = clamp(d)
    hole = around(block(dev), 1.0)
    ring(d, hole)
    tie(d, dev["drain"], hole)


def case_ring_ntap(d):
    case_good(d, implant="nsdm")


def case_ring_gap(d):
    case_good(d, gap=True)


def case_ring_cap(d):
    """The ring's met1 climbs to a met3 plate under a MiM top plate whose via3 reaches a
    met4 strap labelled VSS: tied through a capacitor, which is no tie."""
    dev = clamp(d)
    hole = around(block(dev), 1.0)
    ring(d, hole)
    x, y = hole.right + 3.0, hole.center().y
    d.box(d.top, "met1", hole.right, y - 0.5, x + 1.0, y + 0.5)
    for cut, metal in (("via", "met2"), ("via2", "met3")):
        d.box(d.top, cut, x + 0.3, y - 0.1, x + 0.5, y + 0.1)
        d.box(d.top, metal, x - 0.5, y - 3.0, x + 5.5, y + 3.0)
    d.box(d.top, "capm", x + 0.5, y - 2.5, x + 5.0, y + 2.5)
    d.cuts(d.top, "via3", x + 1.5, y, x + 4.0, y, 0.8)
    d.box(d.top, "met4", x + 0.8, y - 2.0, x + 4.7, y + 2.0)
    d.label("met4", "VSS", x + 2.75, y)


def case_ring_far(d):
    dev = clamp(d, nf=50, w=36.0)
    hole = around(block(dev), 2.0)
    ring(d, hole)
    tie(d, dev["source"], hole)


def case_no_device(d):
    hole = db.DBox(0, 0, 10, 10)
    ring(d, hole)
    d.box(d.top, "met1", 2, 2, 8, 2.5)
    d.box(d.top, "met1", 2, 7, 8, 7.5)
    tie(d, db.DBox(2, 2, 8, 2.5), hole)
    d.label("met1", "VSS", 5, 2.25)
    d.label("met1", "VDD", 5, 7.25)


def case_logic_only(d):
    dev = clamp(d, drain=None)
    hole = around(block(dev), 1.0)
    ring(d, hole)
    tie(d, dev["source"], hole)
    # VDD exists, on a pad of its own that the transistor does not reach.
    d.box(d.top, "met1", hole.right + 3, 0, hole.right + 4, 1)
    d.label("met1", "VDD", hole.right + 3.5, 0.5)


def case_logic_outside(d):
    dev, hole = case_good(d)
    other = nmos(d, "nfet_logic", 1, 1.0, (hole.right + 3.0, 0.0))
    # Its source on VSS through a strap, its drain on an unlabelled net.
    d.box(d.top, "met1", hole.right, other["source"].bottom,
          other["source"].right, other["source"].top)


def case_lu(d, licon_dist):
    """A 1-finger NMOS whose drain strip is centred on the middle of a square ring, the
    nearest licon's inner edge licon_dist from that middle on all four sides: the drain's
    middle is the diffusion point farthest from the ring's licons."""
    w = 2.0
    # The drain strip (index 1) centred on the origin.
    dev = clamp(d, nf=1, w=w, at=(-(SD_W + GATE_L) - SD_W / 2, -w / 2))
    half = licon_dist - LICON_IN
    hole = db.DBox(-half, -half, half, half)
    ring(d, hole)
    tie(d, dev["source"], hole)


CASES = {
    "good": case_good,
    "ring_float": case_ring_float,
    "ring_vdd": case_ring_vdd,
    "ring_ntap": case_ring_ntap,
    "ring_gap": case_ring_gap,
    "ring_cap": case_ring_cap,
    "ring_far": case_ring_far,
    "no_device": case_no_device,
    "logic_only": case_logic_only,
    "logic_outside": case_logic_outside,
    "lu_inside": lambda d: case_lu(d, 14.9),
    "lu_licon": lambda d: case_lu(d, 15.1),
    "lu_past": lambda d: case_lu(d, 15.1 + LICON_IN),
}


def main(argv):
    if len(argv) < 2:
        print("usage: make_cases.py OUTDIR [CASE ...]", file=sys.stderr)
        return 2
    outdir, names = argv[1], argv[2:] or list(CASES)
    unknown = [n for n in names if n not in CASES]
    if unknown:
        print("make_cases.py: unknown case(s) %s" % " ".join(unknown), file=sys.stderr)
        return 2
    os.makedirs(outdir, exist_ok=True)
    for name in names:
        d = Drawing()
        CASES[name](d)
        d.write(os.path.join(outdir, name + ".gds"))
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
