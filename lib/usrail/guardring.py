"""Guard-ring check of an ESD clamp on sky130 that follows the wiring (KLayout Python).

Usage: $PYTHON_EXE lib/usrail/guardring.py FILE.gds CELL --lu-dist UM [--net VSS] [--vdd VDD]

The cell is flattened (recursive shape iterators) and extracted with
klayout.db.LayoutToNetlist, so a ring counts only if its wiring ties it to the ground.

  discharge device  an NMOS finger (gate = poly AND diff, diff under nsdm, outside nwell;
                    KLayout's MOS3 extractor) whose source/drain diffusions sit one on the
                    net labelled --vdd and the other on the net labelled --net: the devices
                    that carry the ESD current. Logic NMOS do not count.
  ring              a p-tap polygon (tap AND psdm, outside nwell) with a hole, contacted
                    (licon on the tap, under li1).
  tied ring         a ring whose net carries the --net label. P-taps are never joined
                    through the substrate: only licon, li1, the vias and the metals do.

PASS when all of these hold, FAIL naming each one that does not:
  - there is a discharge device                            "no discharge device"
  - there is a ring                                        "no p-tap ring"
  - every ring around a discharge gate is on --net         "ring net not VSS"
  - every discharge gate lies inside a tied ring's hole    "gates outside"
  - every point of every discharge source/drain lies within --lu-dist of a licon cut of
    the tied ring(s) around it (of any tied ring when none is around it)  "beyond LU"

Latch-up distance. It is measured from the ring's licon cuts, not from the tap edge, as
Magic measures LU.2: a tap ties the substrate only where it is contacted, and a cut is
never nearer than its tap, so this is the stricter reading. The covered area is a union
of Minkowski sums of the cuts with a polygon inscribed in the circle (vertices rounded
towards the centre), so it never reaches farther than the true Euclidean distance. To
keep that union cheap, cuts in a straight row are summed as one bar; a point reached from
a bar at radius sqrt(r^2 - (g/2)^2), g the widest gap the bar bridges, is within r of a
real cut (Pythagoras), so the bar is summed with that smaller radius. Together the two
under-reach by at most about 7 nm at 15 um.

Output: exactly one line "GUARDRING PASS key=value ..." (exit 0) or "GUARDRING FAIL
key=value ... reason=\"...\"" (exit 1); "GUARDRING ERROR ..." (exit 2) for unreadable
input or bad arguments. The fields:
  discharge_gates  discharge NMOS fingers found
  rings            contacted p-tap rings (around discharge devices or not)
  ring_nets        their nets: port labels ("+" between the labels of a shorted net),
                   "floating" when unlabelled, "none" when there is no ring
  gates_outside    discharge gates not inside the hole of a tied ring
  diff_beyond_lu   discharge source/drain pieces with a point beyond --lu-dist
  max_dist_um      the largest distance from a discharge diffusion point to its ring's
                   licon cuts, rounded up to 0.01 um ("inf": no tied ring, "none": no
                   discharge device)
  lu_dist_um       the --lu-dist it was checked against
"""

import argparse
import math
import sys

import klayout.db as db

# sky130 GDS layer/datatype pairs.
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
CAPM = (89, 44)    # MiM top plate over met3
CAPM2 = (97, 44)   # MiM top plate over met4

# Metals bottom-up: name, GDS layer, the cut to the next metal up, and the MiM top plate
# lying between this metal and the next (a cut over the plate lands on the plate).
METALS = [
    ("li1", 67, (67, 44), None),    # mcon
    ("met1", 68, (68, 44), None),   # via
    ("met2", 69, (69, 44), None),   # via2
    ("met3", 70, (70, 44), CAPM),   # via3
    ("met4", 71, (71, 44), CAPM2),  # via4
    ("met5", 72, None, None),
]
METAL_DATATYPE = 20
# Port texts: Magic writes them on the label datatype (5); other tools use the pin (16)
# or drawing (20) one. A text on any of them names the metal it sits on.
TEXT_DATATYPES = (5, 16, 20)

CIRCLE_VERTICES = 128      # of the polygon inscribed in the latch-up circle
JOIN_LOSS_UM = 0.002       # largest reach a bar may lose by bridging a gap between cuts
DIST_RESOLUTION_UM = 0.01  # of the reported largest distance


class InputError(Exception):
    """Unreadable input or bad arguments: exit 2."""


# ---- layers ------------------------------------------------------------------------------

def read_cell(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # missing file, not a GDS, truncated
        raise InputError("cannot read %s: %s" % (path, first_line(exc)))
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError("no cell %s in %s" % (cell_name, path))
    return layout, cell


def shapes(layout, cell, spec):
    """Polygons of one layer over the whole hierarchy, flattened (empty if absent)."""
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


class Geometry:
    """The derived layers, flat. The netlist extractor gets its own copies (register
    takes ownership of a region), so these stay plain flat regions for the check."""

    def __init__(self, layout, cell):
        get = lambda spec: shapes(layout, cell, spec)
        diff, tap, nwell, poly = get(DIFF), get(TAP), get(NWELL), get(POLY)
        nsdm, psdm = get(NSDM), get(PSDM)
        # Source/drain are the diffusion with the gates cut out, so that the two sides of
        # a transistor are separate conductors.
        sd = diff - poly
        self.ngate = ((diff & nsdm) - nwell) & poly
        self.nsd = sd & nsdm
        self.psd = sd - nsdm
        self.ptap = (tap & psdm) - nwell
        # n-taps (and p-taps drawn in an nwell) are kept apart from the p-taps: a butted
        # p/n tap is a junction, not a wire.
        self.otap = tap - self.ptap
        self.licon = get(LICON)
        self.metals = {name: get((gds, METAL_DATATYPE)) for name, gds, _, _ in METALS}
        self.cuts = {name: get(cut) for name, _, cut, _ in METALS if cut}
        self.plates = {name: get(plate) for name, _, _, plate in METALS if plate}
        self.labels = {(name, dt): texts(layout, cell, (gds, dt))
                       for name, gds, _, _ in METALS for dt in TEXT_DATATYPES}


# ---- netlist -----------------------------------------------------------------------------

class Netlist:
    """Flat netlist of the cell: NMOS devices and nets named by the port texts."""

    MOS = db.DeviceClassMOS3Transistor

    def __init__(self, geo, cell_name, dbu):
        self.l2n = db.LayoutToNetlist(cell_name, dbu)
        self.layer = {}
        self._connect(geo)
        self._extract_nmos(geo)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell_name)

    def _add(self, name, region):
        # Flat regions must be registered before connect/extract_devices; the extractor
        # owns what it registers, so it is given a copy.
        copy = region.dup()
        self.l2n.register(copy, name)
        self.layer[name] = copy
        return copy

    def _wire(self, a, b=None):
        self.l2n.connect(self.layer[a]) if b is None else \
            self.l2n.connect(self.layer[a], self.layer[b])

    def _connect(self, geo):
        self._add("licon", geo.licon)
        self._wire("licon")
        for name in ("nsd", "psd", "ptap", "otap"):
            self._add(name, getattr(geo, name))
            self._wire(name)
            self._wire(name, "licon")
        for name, gds, _, _ in METALS:
            self._add(name, geo.metals[name])
            self._wire(name)
            for dt in TEXT_DATATYPES:
                labels = geo.labels[(name, dt)]
                if not labels.is_empty():
                    copy = labels.dup()
                    self.l2n.register(copy, "%s_text%d" % (name, dt))
                    self.l2n.connect(self.layer[name], copy)
        self._wire("licon", "li1")
        for (lower, _, _, _), (upper, _, _, _) in zip(METALS, METALS[1:]):
            self._connect_cut(geo, lower, upper)

    def _connect_cut(self, geo, lower, upper):
        cuts = geo.cuts[lower]
        plate = geo.plates.get(lower, db.Region())
        if not plate.is_empty():
            # A cut over a MiM top plate joins the plate to the metal above, not to the
            # metal below: wired as an ordinary via it would short the capacitor.
            self._add(lower + "_capm", plate)
            self._add(lower + "_cut_capm", cuts & plate)
            self._wire(lower + "_capm")
            self._wire(lower + "_cut_capm")
            self._wire(lower + "_capm", lower + "_cut_capm")
            self._wire(lower + "_cut_capm", upper)
            cuts = cuts - plate
        self._add(lower + "_cut", cuts)
        self._wire(lower + "_cut")
        self._wire(lower, lower + "_cut")
        self._wire(lower + "_cut", upper)

    def _extract_nmos(self, geo):
        # The gate terminal sits on the gate shape itself, wired to nothing else: gate
        # nets play no part here, and leaving poly out of the wiring keeps a poly
        # resistor from shorting its two ends.
        gate = self._add("ngate", geo.ngate)
        self._wire("ngate")
        self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                 {"SD": self.layer["nsd"], "G": gate, "tG": gate})

    @staticmethod
    def names(net):
        """Port labels of a net; KLayout joins different labels of one net with commas."""
        if net is None or not net.name:
            return set()
        return set(net.name.split(","))

    def names_at(self, layer, point):
        return self.names(self.l2n.probe_net(self.layer[layer], point))

    def discharge_gates(self, vdd, vss):
        """Gate shapes of the NMOS with one diffusion on vdd and the other on vss."""
        gates = db.Region()
        count = 0
        for device in self.circuit.each_device():
            s = self.names(device.net_for_terminal(self.MOS.TERMINAL_S))
            d = self.names(device.net_for_terminal(self.MOS.TERMINAL_D))
            # A net carrying both labels is a short, not a discharge path.
            shorted = {vdd, vss} <= s or {vdd, vss} <= d
            if not shorted and (vdd in s and vss in d or vdd in d and vss in s):
                ref = device.terminal_ref(self.MOS.TERMINAL_G)
                for region in self.l2n.shapes_of_terminal(ref).values():
                    gates += region
                count += 1
        return count, gates


# ---- rings -------------------------------------------------------------------------------

class Ring:
    def __init__(self, polygon, contacts, names):
        self.polygon = polygon
        self.contacts = contacts   # licon cuts on the tap, under li1
        self.names = names         # port labels of the ring's net
        self.hole = db.Region([db.Polygon(list(polygon.each_point_hole(h)))
                               for h in range(polygon.holes())])

    def net(self):
        # "+" joins the labels of one shorted net; "," separates the rings in ring_nets.
        return "+".join(sorted(self.names)) if self.names else "floating"


def find_rings(geo, netlist):
    """Contacted p-tap rings, each with the labels of its net."""
    cuts = geo.licon & geo.metals["li1"]
    rings = []
    for polygon in geo.ptap.merged().each():
        if polygon.holes() == 0:
            continue
        contacts = cuts & db.Region(polygon)
        if contacts.is_empty():
            continue
        # The middle of a cut lies on the tap: the ring's net is probed there.
        probe = next(contacts.each()).bbox().center()
        rings.append(Ring(polygon, contacts, netlist.names_at("ptap", probe)))
    return rings


# ---- latch-up distance -------------------------------------------------------------------

class LatchUp:
    """Distances from diffusions to licon cuts, in dbu, never understated."""

    def __init__(self, dbu):
        self.loss = JOIN_LOSS_UM / dbu          # reach a bar may lose by bridging gaps
        self.resolution = DIST_RESOLUTION_UM / dbu

    def reach(self, cuts, radius):
        """Region no farther than radius from the cuts (and nowhere farther)."""
        # The widest gap a bar may bridge: sqrt(r^2 - (gap/2)^2) >= r - loss. At small
        # radii the loss is held to r/8, so that even the middle of a bridged 2-D array of
        # cuts (half a gap from a cut both ways) stays within r of a cut.
        loss = min(self.loss, radius / 8.0)
        max_gap = 2 * math.sqrt(2 * radius * loss - loss * loss)
        boxes = [(p.bbox(), 0) for p in cuts.each() if p.is_box()]
        bars = join_rows(join_rows(boxes, max_gap, True), max_gap, False)
        circles = {}
        region = db.Region()
        for bar, gap in bars:
            r = int(math.sqrt(radius * radius - (gap / 2.0) ** 2))
            if r not in circles:
                circles[r] = inscribed_circle(r)
            region.insert(circles[r].minkowski_sum(bar, False))
        for p in cuts.each():
            if not p.is_box():
                region.insert(p.minkowski_sum(inscribed_circle(int(radius)), False))
        return region.merged()

    def beyond(self, diffusions, cuts, radius):
        """Diffusion polygons with some part farther than radius from every cut."""
        rest = diffusions - self.reach(cuts, radius)
        return db.Region() if rest.is_empty() else diffusions.interacting(rest)

    def largest(self, diffusions, cuts, lo, hi=None):
        """Smallest radius, to the resolution, at which the cuts reach all of the
        diffusions, given that they do not at lo and do at hi (None: unknown)."""
        if hi is None:
            box = diffusions.bbox() + cuts.bbox()
            hi = math.hypot(box.width(), box.height()) + 1
        while hi - lo > self.resolution:
            mid = (lo + hi) / 2
            if self.beyond(diffusions, cuts, mid).is_empty():
                hi = mid
            else:
                lo = mid
        return hi

    def measure(self, diffusions, tied, lu):
        """(number of diffusion polygons beyond lu, largest distance or None).

        A diffusion is measured from the cuts of the tied rings whose hole holds it, or
        from every tied ring's cuts when no hole does."""
        if diffusions.is_empty():
            return 0, None
        if not tied:
            return diffusions.count(), None
        count, worst = 0, 0
        for owners, group in group_by_ring(diffusions, tied).items():
            cuts = db.Region()
            for i in owners:
                cuts += tied[i].contacts
            n = self.beyond(group, cuts, lu).count()
            count += n
            worst = max(worst, self.largest(group, cuts, lu) if n
                        else self.largest(group, cuts, 0, lu))
        return count, worst


def group_by_ring(diffusions, tied):
    """{indexes of the tied rings around: diffusion polygons}; all rings when none is."""
    owners = {}
    for i, ring in enumerate(tied):
        for polygon in diffusions.inside(ring.hole).each():
            owners.setdefault(polygon, []).append(i)
    groups = {}
    for polygon in diffusions.each():
        key = tuple(owners.get(polygon, range(len(tied))))
        groups.setdefault(key, db.Region()).insert(polygon)
    return groups


def inscribed_circle(radius):
    """Polygon inside the circle (dbu): vertices on it, rounded towards the centre."""
    points = []
    for k in range(CIRCLE_VERTICES):
        a = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))))
    return db.Polygon(points)


def join_rows(items, max_gap, horizontal):
    """Joins boxes of the same extent across a row when the gap along it is <= max_gap.

    items: [(Box, widest gap bridged so far)]; returns the same for the joined boxes."""
    def across(box):
        return (box.bottom, box.top) if horizontal else (box.left, box.right)

    def along(box):
        return (box.left, box.right) if horizontal else (box.bottom, box.top)

    rows = {}
    for box, gap in items:
        rows.setdefault(across(box), []).append((box, gap))
    joined = []
    for row in rows.values():
        row.sort(key=lambda item: along(item[0])[0])
        box, gap = row[0]
        for nbox, ngap in row[1:]:
            step = along(nbox)[0] - along(box)[1]
            if step <= max_gap:
                box, gap = box + nbox, max(gap, ngap, step)
            else:
                joined.append((box, gap))
                box, gap = nbox, ngap
        joined.append((box, gap))
    return joined


# ---- the check ---------------------------------------------------------------------------

def check(path, cell_name, lu_dist, vss, vdd):
    """Returns (reasons, fields): no reasons is a pass."""
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    geo = Geometry(layout, cell)
    netlist = Netlist(geo, cell.name, dbu)
    n_gates, gates = netlist.discharge_gates(vdd, vss)
    rings = find_rings(geo, netlist)
    tied = [r for r in rings if vss in r.names]
    around = [r for r in rings if not gates.inside(r.hole).is_empty()]

    holes = db.Region()
    for r in tied:
        holes += r.hole
    outside = gates.merged().not_inside(holes).count()
    # The discharge diffusions: the source/drain pieces touching a discharge gate.
    diffusions = geo.nsd.merged().interacting(gates)
    n_beyond, worst = LatchUp(dbu).measure(diffusions, tied, lu_dist / dbu)

    reasons = []
    if n_gates == 0:
        reasons.append("no discharge device (NMOS from %s to %s)" % (vdd, vss))
    if not rings:
        reasons.append("no p-tap ring (contacted tap AND psdm with a hole, outside nwell)")
    for r in around:
        if vss not in r.names:
            reasons.append("ring net not %s (%s)" % (vss, r.net()))
    if outside:
        reasons.append("%d discharge gates outside any %s-tied ring" % (outside, vss))
    if n_beyond:
        far = "no %s-tied ring" % vss if worst is None \
            else "largest %s um" % distance_text(worst, n_gates, dbu)
        reasons.append("%d discharge n-diffusions beyond LU distance %g um of a ring licon (%s)"
                       % (n_beyond, lu_dist, far))

    fields = [
        ("discharge_gates", n_gates),
        ("rings", len(rings)),
        ("ring_nets", ",".join(sorted({r.net() for r in rings})) or "none"),
        ("gates_outside", outside),
        ("diff_beyond_lu", n_beyond),
        ("max_dist_um", distance_text(worst, n_gates, dbu)),
        ("lu_dist_um", "%g" % lu_dist),
    ]
    return reasons, fields


def distance_text(worst, n_gates, dbu):
    if n_gates == 0:
        return "none"
    if worst is None:
        return "inf"
    # Rounded up: the figure never understates the distance.
    return "%.2f" % (math.ceil(round(worst * dbu / DIST_RESOLUTION_UM, 6)) * DIST_RESOLUTION_UM)


# ---- command line ------------------------------------------------------------------------

def first_line(exc):
    text = str(exc).strip()
    return text.splitlines()[0] if text else type(exc).__name__


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise InputError("bad arguments: %s (usage: guardring.py FILE.gds CELL --lu-dist UM"
                         " [--net VSS] [--vdd VDD])" % message)


def parse(argv):
    parser = Arguments(prog="guardring.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("cell")
    # No default: the number comes from lib/layout/sky130_rules.tcl (lu.ptap.dist).
    parser.add_argument("--lu-dist", type=float, required=True)
    parser.add_argument("--net", default="VSS")
    parser.add_argument("--vdd", default="VDD")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.lu_dist) and args.lu_dist > 0):
        raise InputError("bad arguments: --lu-dist must be a positive number of um")
    return args


def main(argv):
    try:
        args = parse(argv[1:])
        reasons, fields = check(args.gds, args.cell, args.lu_dist, args.net, args.vdd)
    except InputError as exc:
        print("GUARDRING ERROR %s" % exc)
        return 2
    except Exception as exc:  # the extraction itself failed: no verdict can be given
        print("GUARDRING ERROR %s: %s" % (type(exc).__name__, first_line(exc)))
        return 2
    line = " ".join("%s=%s" % field for field in fields)
    if reasons:
        print('GUARDRING FAIL %s reason="%s"' % (line, "; ".join(reasons)))
        return 1
    print("GUARDRING PASS %s" % line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
