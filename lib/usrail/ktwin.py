"""Independent twins of the layout checks, with KLayout and the kit's own KLayout decks.

Usage:
  $PYTHON_EXE lib/usrail/ktwin.py drc GDS CELL DIR --deck DRC_DECK [--threads N]
  $PYTHON_EXE lib/usrail/ktwin.py lvs GDS CELL SCHEMATIC DIR --deck LVS_DECK [--threads N]
                                      [--substrate VSS]
  $PYTHON_EXE lib/usrail/ktwin.py ring GDS CELL --lu-dist UM [--net VSS] [--vdd VDD]
  $PYTHON_EXE lib/usrail/ktwin.py area GDS CELL [--detector mim|mos|mom] [--mim-w UM]
                                      [--mos-l UM --mos-wf UM]

Magic's drc(full), netgen and guardring.py are the sign-off; this file measures the same
figures another way on the same GDS, so a wrong sign-off figure shows up as a
disagreement:

  drc  The kit's KLayout DRC deck (libs.tech/klayout/drc/sky130A_mr.drc) in batch, with
       its front-end, back-end and off-grid/angle groups on (feol, beol, offgrid). Left
       off: the seal-ring group (there is no seal ring in a cell) and the floating-metal
       group (an optional check, not a rule of the manual). The deck has no density
       rules: those are chip-level (met_min_ca_density.lydrc, windows over the whole die
       after fill) and say nothing about one 48 x 98 um cell.
       The report (DIR/drc.lyrdb) is read back; every rule that fired is printed with
       its count and the bounding box of its markers (um).
  lvs  The kit's KLayout LVS deck (libs.tech/klayout/lvs/sky130.lvs): its own device
       extraction and its own comparison against the cell's schematic. The schematic
       (usrail's rendered netlist, sky130_fd_pr devices called as subcircuits) is
       written out as plain SPICE elements the deck's reader turns into devices
       (DIR/schematic.cir); nothing is taken from Magic. Besides the deck's verdict, a
       device census of both sides per device class: devices after KLayout joins
       parallel fingers, gate fingers as drawn, total W (MOS) or area (MIM), and the L
       values; and every device pair the comparison did not match.
  ring A guard-ring check written apart from guardring.py (which extracts a netlist with
       KLayout's LayoutToNetlist and measures with Minkowski sums of the cuts):
       - nets are grown from the port labels shape by shape through touching
         conductors (diffusion and tap, licon, li1, mcon, metal1-5 and their vias; a via3
         over a MiM plate lands on the plate), with no netlist extractor;
       - discharge fingers: n-gates (diff AND nsdm AND poly, outside nwell) with a
         source/drain on the --vdd net and one on the --net net;
       - a ring: a p-tap polygon (tap AND psdm, outside nwell) with a hole; tied where a
         licon of the --net net sits on it; those licons are its contacts;
       - every finger inside a tied ring's hole, and every point of every discharge
         source/drain within --lu-dist of a tied contact. The largest distance is found
         by branch and bound over the diffusion rectangles (the distance to the nearest
         cut moves by at most a cell's half-diagonal about its centre), to 5 nm.
  area The twins of the layout's areas (tests/xcheck.test), from the GDS alone:
       - the cell: the bounding box of every drawn shape, through the hierarchy, merged
         (text labels left out); Magic's figure is its own box of the top cell;
       - the detector (--detector), found by what it is, not by the layout script's
         record (::layout_detector_box): mom, the instance of the cell CELL_mom; mos, the
         instance of the one cell whose gate (diff AND poly) measures --mos-l by --mos-wf,
         the MOS cap with its guard ring; mim, the instances of the cells whose capm is
         --mim-w square, and the metal3 merged with their bottom plates (the plate
         straps down into the VSS rail). The box of what was found.

Output lines, parsed by tests/xcheck_layout.test (area: tests/xcheck.test):
  KTWIN_DRC_GROUPS feol=N beol=N offgrid=N      rules each group registered (0: it did not run)
  KTWIN_DRC_RULE RULE COUNT X0 Y0 X1 Y1          one per rule with errors
  KTWIN_DRC_BOX RULE X0 Y0 X1 Y1                 each marker's box (um)
  KTWIN_DRC_TOTAL N
  KTWIN_LVS_CENSUS CLASS side=layout|schematic devices=N fingers=N size=S l=L1,L2,...
  KTWIN_LVS_PAIR STATUS CLASS layout=NAME schematic=NAME params=K:LAYOUT/SCHEMATIC,...
  KTWIN_LVS_VERDICT match|mismatch deck_exit=N
  KTWIN_RING PASS|FAIL fingers=N rings=N tied=N outside=N beyond=N worst_um=D [reason="..."]
  KTWIN_AREA_MM2 A                               the cell's box
  KTWIN_DETECTOR KIND parts=N box=X0,Y0,X1,Y1 mm2=A   the detector's box (um) and area
  KTWIN_ERROR TEXT                               (exit 2) the tool did not run through
"""

import argparse
import heapq
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


class TwinError(Exception):
    pass


def run_klayout(deck, defines, log_path):
    """klayout -b -r DECK -rd K=V ...; the log goes to log_path. Returns the exit code."""
    cmd = ["klayout", "-b", "-r", deck]
    for key, value in defines:
        cmd += ["-rd", "%s=%s" % (key, value)]
    with open(log_path, "w") as log:
        log.write("# %s\n" % " ".join(cmd))
        log.flush()
        try:
            return subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        except OSError as exc:
            raise TwinError("cannot run klayout: %s" % exc)


def um(x):
    return "%.3f" % x


# ---- DRC ---------------------------------------------------------------------------------

# A rule of each group the twin turns on: the deck registers a category for every rule it
# runs, errors or not, so a group whose rules are missing from the report did not run.
GROUP_PROBES = {
    "feol": re.compile(r"^(poly|difftap|nsdm|psdm|licon|capm|nwell)\."),
    "beol": re.compile(r"^(li|ct|m[1-5]|via[2-4]?)\."),
    "offgrid": re.compile(r"(_OFFGRID|_angle)$"),
}


def value_box(value):
    for test, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"),
                      ("is_box", "box"), ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def drc(args):
    if not os.path.isfile(args.gds):
        raise TwinError("no GDS %s" % args.gds)
    report = os.path.join(args.dir, "drc.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    code = run_klayout(args.deck, [
        ("input", os.path.abspath(args.gds)), ("top_cell", args.cell),
        ("report", os.path.abspath(report)),
        ("feol", "true"), ("beol", "true"), ("offgrid", "true"),
        ("seal", "false"), ("floating_met", "false"),
        ("thr", args.threads)], os.path.join(args.dir, "drc.log"))
    if code != 0 or not os.path.isfile(report):
        raise TwinError("KLayout DRC exit %d, report %s (see %s)" % (
            code, "written" if os.path.isfile(report) else "missing",
            os.path.join(args.dir, "drc.log")))
    database = rdb.ReportDatabase("twin")
    database.load(report)
    groups = {name: 0 for name in GROUP_PROBES}
    total = 0
    lines = []
    for category in database.each_category():
        name = category.name()
        for group, probe in GROUP_PROBES.items():
            if probe.search(name):
                groups[group] += 1
        boxes = []
        for item in database.each_item_per_category(category.rdb_id()):
            box = db.DBox()
            for value in item.each_value():
                b = value_box(value)
                if b is not None:
                    box += b
            boxes.append(box)
        if not boxes:
            continue
        total += len(boxes)
        whole = db.DBox()
        for b in boxes:
            whole += b
        lines.append("KTWIN_DRC_RULE %s %d %s %s %s %s" % (
            name, len(boxes), um(whole.left), um(whole.bottom), um(whole.right), um(whole.top)))
        for b in boxes:
            lines.append("KTWIN_DRC_BOX %s %s %s %s %s" % (
                name, um(b.left), um(b.bottom), um(b.right), um(b.top)))
    print("KTWIN_DRC_GROUPS %s" % " ".join("%s=%d" % kv for kv in sorted(groups.items())))
    for line in lines:
        print(line)
    print("KTWIN_DRC_TOTAL %d" % total)


# ---- LVS ---------------------------------------------------------------------------------

def spice_lines(text):
    """Logical lines: '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise TwinError("continuation before any line: %s" % raw)
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(text, what):
    if not NUMBER.match(text):
        raise TwinError("%s: not a plain number: %s" % (what, text))
    return float(text)


def element(line):
    """An X line as (name, nets, model, {param: value})."""
    words = line.split()
    params = {}
    positional = []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
        else:
            positional.append(w)
    if len(positional) < 2:
        raise TwinError("instance without nets and model: %s" % line)
    return words[0], positional[:-1], positional[-1], params


MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RES = re.compile(r"^sky130_fd_pr__res_x?high_po_(\d+)p(\d+)$")
MIM = {"sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr__model__cap_mim",
       "sky130_fd_pr__cap_mim_m3_2": "sky130_fd_pr__model__cap_mim_m4"}
# Parameters that change nothing the deck compares: diffusion geometry and finger count
# (w is the total width with nf; the deck joins fingers into one device).
DROPPED = {"ad", "as", "pd", "ps", "nf"}


def schematic_elements(text, cell):
    """usrail's schematic of CELL as SPICE elements the deck's reader makes devices of:
    M for MOS (W, L in um), R for the poly resistors (width from the device name), C for
    MIM caps (area and perimeter of the top plate). Anything else is an error. Returns
    (text, {DEVICE NAME: nf}): the fingers the schematic asks of each MOS."""
    nfs = {}
    out = ["* %s, written by ktwin.py from usrail's schematic for the kit's KLayout LVS" % cell]
    inside = False
    found = False
    for line in spice_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                out.append(line)
            continue
        if low.startswith(".ends"):
            if inside:
                out.append(".ends %s" % cell)
            inside = False
            continue
        if not inside:
            continue
        if not low.startswith("x"):
            raise TwinError("schematic line the twin does not translate: %s" % line)
        name, nets, model, params = element(line)
        base = name[1:]
        unknown = set(params) - DROPPED - {"w", "l"}
        if unknown:
            raise TwinError("%s: parameters the twin does not translate: %s" % (name, sorted(unknown)))
        what = "%s %s" % (name, model)
        if MOS.match(model):
            if len(nets) != 4:
                raise TwinError("%s: a MOS needs 4 nets" % name)
            w = number(params.get("w", ""), what + " w")
            l = number(params.get("l", ""), what + " l")
            out.append("M%s %s %s W=%.6gu L=%.6gu" % (base, " ".join(nets), model, w, l))
            nfs[base.upper()] = int(number(params.get("nf", "1"), what + " nf"))
        elif RES.match(model):
            if len(nets) != 3:
                raise TwinError("%s: a poly resistor needs 3 nets (ends, body)" % name)
            m = RES.match(model)
            width = float("%s.%s" % m.groups())
            l = number(params.get("l", ""), what + " l")
            out.append("R%s %s %s L=%.6gu W=%.6gu" % (base, " ".join(nets), model, l, width))
        elif model in MIM:
            if len(nets) != 2:
                raise TwinError("%s: a MIM cap needs 2 nets" % name)
            w = number(params.get("w", ""), what + " w")
            l = number(params.get("l", ""), what + " l")
            out.append("C%s %s %s A=%.6gp P=%.6gu" % (base, " ".join(nets), MIM[model], w * l,
                                                      2 * (w + l)))
        else:
            raise TwinError("%s: no translation for device %s" % (name, model))
    if not found:
        raise TwinError("no .subckt %s in the schematic" % cell)
    return "\n".join(out) + "\n", nfs


def device_size(device):
    """(size, L): total W for a MOS, top-plate area for a cap, W for a resistor."""
    cls = device.device_class()
    names = [p.name for p in cls.parameter_definitions()]
    get = lambda n: device.parameter(n) if n in names else None
    if isinstance(cls, (db.DeviceClassMOS3Transistor, db.DeviceClassMOS4Transistor)):
        return get("W"), get("L")
    if isinstance(cls, db.DeviceClassCapacitor):
        return get("A"), None
    if isinstance(cls, db.DeviceClassResistor):
        return get("W"), get("L")
    return None, None


def is_mos(device):
    return isinstance(device.device_class(),
                      (db.DeviceClassMOS3Transistor, db.DeviceClassMOS4Transistor))


def layout_fingers(device):
    """Gates KLayout found for this device: its own and those it joined into it."""
    return 1 + len(list(device.each_combined_abstract()))


def census(netlist, cell, fingers):
    """{CLASS: [devices, fingers, total size, {L values}]} of the cell's circuit; fingers
    counts MOS gates only (fingers(device) gives a device's)."""
    circuit = netlist.circuit_by_name(cell.upper()) or netlist.circuit_by_name(cell)
    if circuit is None:
        raise TwinError("no circuit %s in the netlist" % cell)
    out = {}
    for device in circuit.each_device():
        entry = out.setdefault(device.device_class().name.upper(), [0, 0, 0.0, set()])
        size, length = device_size(device)
        entry[0] += 1
        entry[1] += fingers(device) if is_mos(device) else 0
        entry[2] += size or 0.0
        if length is not None:
            entry[3].add(round(length, 4))
    return out


def pair_params(a, b):
    if a is None or b is None:
        return ""
    cls = a.device_class()
    diffs = []
    for p in cls.parameter_definitions():
        if not p.is_primary:
            continue
        va = a.parameter(p.name)
        names = [q.name for q in b.device_class().parameter_definitions()]
        vb = b.parameter(p.name) if p.name in names else None
        diffs.append("%s:%.6g/%s" % (p.name, va, "-" if vb is None else "%.6g" % vb))
    return ",".join(diffs)


STATUS = {db.NetlistCrossReference.Match: "match",
          db.NetlistCrossReference.MatchWithWarning: "warning",
          db.NetlistCrossReference.Mismatch: "mismatch",
          db.NetlistCrossReference.NoMatch: "nomatch",
          db.NetlistCrossReference.Skipped: "skipped"}


def lvs(args):
    if not os.path.isfile(args.gds):
        raise TwinError("no GDS %s" % args.gds)
    with open(args.schematic) as f:
        converted, nfs = schematic_elements(f.read(), args.cell)
    schematic = os.path.abspath(os.path.join(args.dir, "schematic.cir"))
    with open(schematic, "w") as f:
        f.write(converted)
    report = os.path.abspath(os.path.join(args.dir, "lvs.lvsdb"))
    if os.path.exists(report):
        os.remove(report)
    # The deck's own switches, as its run_lvs.py sets them by default.
    code = run_klayout(args.deck, [
        ("input", os.path.abspath(args.gds)), ("schematic", schematic), ("report", report),
        ("target_netlist", os.path.abspath(os.path.join(args.dir, "extracted.cir"))),
        ("thr", args.threads), ("run_mode", "deep"), ("lvs_sub", args.substrate),
        ("spice_net_names", "true"), ("spice_comments", "false"), ("scale", "false"),
        # parallel devices joined on the schematic side too (XC1 and XC2 are one cap in
        # the layout), as netgen does
        ("verbose", "false"), ("schematic_simplify", "true"), ("net_only", "false"),
        ("top_lvl_pins", "false"), ("combine", "false"), ("purge", "false"),
        ("purge_nets", "false")], os.path.join(args.dir, "lvs.log"))
    if not os.path.isfile(report):
        raise TwinError("KLayout LVS exit %d and no report (see %s)" % (
            code, os.path.join(args.dir, "lvs.log")))
    result = db.LayoutVsSchematic()
    result.read(report)
    layout, reference = result.netlist(), result.reference
    sides = {"layout": census(layout, args.cell, layout_fingers),
             "schematic": census(reference, args.cell,
                                 lambda d: nfs.get(d.expanded_name().upper(), 1))}
    for cls in sorted(set(sides["layout"]) | set(sides["schematic"])):
        for side in ("layout", "schematic"):
            n, f, size, lengths = sides[side].get(cls, [0, 0, 0.0, set()])
            print("KTWIN_LVS_CENSUS %s side=%s devices=%d fingers=%d size=%.6g l=%s" % (
                cls, side, n, f, size, ",".join("%g" % x for x in sorted(lengths)) or "-"))
    xref = result.xref()
    circuits_ok = True
    for cp in xref.each_circuit_pair():
        if cp.status() not in (db.NetlistCrossReference.Match,
                               db.NetlistCrossReference.MatchWithWarning):
            circuits_ok = False
        for dp in xref.each_device_pair(cp):
            if dp.status() == db.NetlistCrossReference.Match:
                continue
            a, b = dp.first(), dp.second()
            cls = (a or b).device_class().name.upper()
            print("KTWIN_LVS_PAIR %s %s layout=%s schematic=%s params=%s" % (
                STATUS.get(dp.status(), str(dp.status())), cls,
                a.expanded_name() if a else "-", b.expanded_name() if b else "-",
                pair_params(a, b) or "-"))
    with open(os.path.join(args.dir, "lvs.log")) as f:
        log = f.read()
    said_match = "Congratulations! Netlists match" in log
    said_mismatch = "Netlists don't match" in log
    if said_match == said_mismatch:
        raise TwinError("KLayout LVS gave no verdict (exit %d, see lvs.log)" % code)
    match = said_match and code == 0 and circuits_ok
    print("KTWIN_LVS_VERDICT %s deck_exit=%d" % ("match" if match else "mismatch", code))


# ---- guard ring ----------------------------------------------------------------------------

# GDS layer/datatype pairs, sky130.
L_DIFF, L_TAP, L_NWELL, L_POLY = (65, 20), (65, 44), (64, 20), (66, 20)
L_NSDM, L_PSDM, L_LICON, L_CAPM = (93, 44), (94, 20), (66, 44), (89, 44)
# Conductors from li1 up: (name, GDS layer), drawn on datatype 20, labelled on 5 (Magic)
# or 16 (pin); and the cuts between them.
METAL_STACK = [("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72)]
LABEL_DATATYPES = (5, 16)
CUTS = [("mcon", (67, 44), "li1", "met1"), ("via", (68, 44), "met1", "met2"),
        ("via2", (69, 44), "met2", "met3"), ("via3", (70, 44), "met3", "met4"),
        ("via4", (71, 44), "met4", "met5")]


def flat(layout, cell, spec, texts=False):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Texts() if texts else db.Region()
    it = cell.begin_shapes_rec(index)
    return db.Texts(it) if texts else db.Region(it)


class Flood:
    """Nets found by growing a seed through touching conductors, layer pair by layer
    pair, until nothing more is reached: no netlist extractor involved."""

    def __init__(self, layout, cell):
        get = lambda spec: flat(layout, cell, spec)
        diff, tap, nwell, poly = get(L_DIFF), get(L_TAP), get(L_NWELL), get(L_POLY)
        nsdm, psdm, licon = get(L_NSDM), get(L_PSDM), get(L_LICON)
        sd = diff - poly
        self.nsd = (sd & nsdm).merged()
        self.ngate = ((diff & nsdm & poly) - nwell).merged()
        self.ptap = ((tap & psdm) - nwell).merged()
        self.layers = {"nsd": self.nsd, "psd": (sd - nsdm).merged(),
                       "ptap": self.ptap, "otap": (tap - self.ptap).merged(), "licon": licon}
        self.labels = {}
        for name, gds in METAL_STACK:
            self.layers[name] = get((gds, 20)).merged()
            self.labels[name] = db.Texts()
            for datatype in LABEL_DATATYPES:
                self.labels[name] += flat(layout, cell, (gds, datatype), texts=True)
        # A via3 over a MiM top plate lands on the plate, not on the met3 under it.
        capm = get(L_CAPM).merged()
        self.layers["capm"] = capm
        self.pairs = [(x, "licon") for x in ("nsd", "psd", "ptap", "otap")] + [("licon", "li1")]
        for name, spec, lower, upper in CUTS:
            cuts = get(spec)
            if name == "via3":
                self.layers["via3_capm"] = cuts & capm
                self.pairs += [("capm", "via3_capm"), ("via3_capm", upper)]
                cuts = cuts - capm
            self.layers[name] = cuts
            self.pairs += [(lower, name), (name, upper)]

    def net(self, label):
        """{layer: the shapes of that layer on the net carrying the label}."""
        reached = {name: db.Region() for name in self.layers}
        size = {name: 0 for name in self.layers}
        for name, texts in self.labels.items():
            named = db.Texts([t for t in texts.each() if t.string == label])
            if not named.is_empty():
                reached[name] = self.layers[name].interacting(named)
                size[name] = reached[name].count()
        # Each directed pair is grown again only when its source has grown since.
        steps = [(b, a) for a, b in reversed(self.pairs)] + [(a, b) for a, b in self.pairs]
        used = {}
        grown = True
        while grown:
            grown = False
            for src, dst in steps:
                if size[src] == 0 or used.get((src, dst)) == size[src]:
                    continue
                used[(src, dst)] = size[src]
                new = self.layers[dst].interacting(reached[src])
                if new.count() > size[dst]:
                    reached[dst], size[dst] = new, new.count()
                    grown = True
        return reached


def probe(cell, cuts):
    """(value, h, near): the distance from the cell's centre to the nearest cut (um), the
    cell's half-diagonal, and the cuts that can be nearest to some point of the cell
    (a cut nearest to p in the cell lies within value + 2h of the centre). Boxes are
    (x0, y0, x1, y1) tuples; value is inf without cuts."""
    x0, y0, x1, y1 = cell
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    h = math.hypot(x1 - x0, y1 - y0) / 2
    dists = []
    for b in cuts:
        dx = b[0] - x if b[0] > x else (x - b[2] if x > b[2] else 0.0)
        dy = b[1] - y if b[1] > y else (y - b[3] if y > b[3] else 0.0)
        dists.append(math.sqrt(dx * dx + dy * dy))
    if not dists:
        return math.inf, h, []
    value = min(dists)
    reach = value + 2 * h
    return value, h, [b for b, d in zip(cuts, dists) if d <= reach]


def halves(cell):
    x0, y0, x1, y1 = cell
    if x1 - x0 >= y1 - y0:
        mid = (x0 + x1) / 2
        return [(x0, y0, mid, y1), (mid, y0, x1, y1)]
    mid = (y0 + y1) / 2
    return [(x0, y0, x1, mid), (x0, mid, x1, y1)]


def farthest(rects, cuts, eps=0.005):
    """The largest distance (um) from a point of the rectangles to the nearest cut, at
    most eps below the true one. The distance moves by at most the half-diagonal h of a
    cell about the cell's centre, so cells are searched best bound first, halved across
    their longer side, and dropped once their bound cannot beat the best by eps."""
    best = -1.0
    heap = []
    count = 0
    for r in rects:
        value, h, near = probe(r, cuts)
        if value == math.inf:
            return math.inf
        best = max(best, value)
        heap.append((-(value + h), count, r, near))
        count += 1
    heapq.heapify(heap)
    while heap:
        bound, _, cell, near = heapq.heappop(heap)
        if -bound <= best + eps:
            break
        for half in halves(cell):
            value, h, sub = probe(half, near)
            best = max(best, value)
            count += 1
            heapq.heappush(heap, (-(value + h), count, half, sub))
    return best


def beyond_limit(rect, cuts, limit):
    """Whether a point of rect lies farther than limit from every cut. Cells that can
    neither prove it nor rule it out are halved down to 1 nm, where the bound decides
    (the strict side)."""
    cells = [(rect, cuts)]
    while cells:
        nxt = []
        for cell, near in cells:
            value, h, sub = probe(cell, near)
            if value > limit:
                return True
            if value + h <= limit:
                continue
            if h < 0.001:
                return True
            nxt += [(half, sub) for half in halves(cell)]
        cells = nxt
    return False


def ring(args):
    if not os.path.isfile(args.gds):
        raise TwinError("no GDS %s" % args.gds)
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        raise TwinError("no cell %s in %s" % (args.cell, args.gds))
    dbu = layout.dbu
    flood = Flood(layout, cell)
    vss, vdd = flood.net(args.net), flood.net(args.vdd)
    shorted = any(not (vss[k] & vdd[k]).is_empty() for k in flood.layers)
    # Discharge fingers: n-gates between a VDD and a VSS source/drain.
    gates = flood.ngate.interacting(vss["nsd"]).interacting(vdd["nsd"])
    # Rings: p-tap polygons with a hole; tied where a licon of the VSS net sits on them.
    rings = [p for p in flood.ptap.each() if p.holes() > 0]
    tied = [p for p in rings if not (vss["licon"] & db.Region(p)).is_empty()]
    holes = db.Region()
    contacts = db.Region()
    for p in tied:
        holes.insert([db.Polygon(list(p.each_point_hole(h))) for h in range(p.holes())])
        contacts += vss["licon"] & db.Region(p)
    outside = gates.not_inside(holes).count()
    # Latch-up distance: from every point of the discharge diffusions to the nearest
    # tied contact, searched cell by cell (branch and bound), not by growing the cuts.
    box = lambda p: (p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu,
                     p.bbox().top * dbu)
    cuts = [box(p) for p in contacts.each()]
    # (a polygon that is not a box is cut into trapezoids, each measured by its box: a
    # box only adds points, so the distance is never understated)
    strips = [box(t) for p in flood.nsd.interacting(gates).each() for t in p.decompose_trapezoids()]
    beyond = sum(1 for r in strips if beyond_limit(r, cuts, args.lu_dist))
    worst = farthest(strips, cuts) if strips else None
    reasons = []
    if shorted:
        reasons.append("%s and %s shorted" % (args.net, args.vdd))
    if gates.is_empty():
        reasons.append("no discharge fingers")
    if not tied:
        reasons.append("no p-tap ring tied to %s" % args.net)
    if outside:
        reasons.append("%d fingers outside a tied ring" % outside)
    if beyond:
        reasons.append("%d discharge diffusions beyond %g um of a tied contact" % (beyond, args.lu_dist))
    print("KTWIN_RING %s fingers=%d rings=%d tied=%d outside=%d beyond=%d worst_um=%s%s" % (
        "FAIL" if reasons else "PASS", gates.count(), len(rings), len(tied), outside, beyond,
        "none" if worst is None else "inf" if worst == math.inf else "%.3f" % worst,
        ' reason="%s"' % "; ".join(reasons) if reasons else ""))


# ---- areas ---------------------------------------------------------------------------------

L_M3 = (70, 20)


def near(a, b, tol=0.006):
    return abs(a - b) <= tol


def dims_are(box, a, b):
    """Whether a box (um) measures a by b, either way round."""
    w, h = box.width(), box.height()
    return (near(w, a) and near(h, b)) or (near(w, b) and near(h, a))


def cells_with(layout, spec, test):
    """Indexes of the cells holding (in themselves or below) a polygon of layer spec whose
    box (um) passes test."""
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return set()
    found = set()
    for cell in layout.each_cell():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if any(test(p.bbox().to_dtype(layout.dbu)) for p in region.each()):
            found.add(cell.cell_index())
    return found


def detector_parts(layout, top, args):
    """(instances of the detector's cells, extra region of the top cell's shapes) (dbu)."""
    if args.detector == "mom":
        wanted = {c.cell_index() for c in layout.each_cell() if c.name == args.cell + "_mom"}
    elif args.detector == "mos":
        if args.mos_l is None or args.mos_wf is None:
            raise TwinError("--detector mos needs --mos-l and --mos-wf")
        diff = (65, 20)
        poly_index = layout.find_layer(db.LayerInfo(*L_POLY))
        diff_index = layout.find_layer(db.LayerInfo(*diff))
        wanted = set()
        for cell in layout.each_cell():
            if cell.cell_index() == top.cell_index():
                continue
            gates = (db.Region(cell.begin_shapes_rec(diff_index)) &
                     db.Region(cell.begin_shapes_rec(poly_index))).merged()
            if any(dims_are(g.bbox().to_dtype(layout.dbu), args.mos_l, args.mos_wf) for g in gates.each()):
                wanted.add(cell.cell_index())
    elif args.detector == "mim":
        if args.mim_w is None:
            raise TwinError("--detector mim needs --mim-w")
        wanted = cells_with(layout, L_CAPM, lambda b: dims_are(b, args.mim_w, args.mim_w))
        wanted.discard(top.cell_index())
    else:
        raise TwinError("unknown detector %s" % args.detector)
    instances = [i for i in top.each_inst() if i.cell_index in wanted]
    if any(i.is_regular_array() for i in instances):
        raise TwinError("%s detector: an arrayed instance" % args.detector)
    extra = db.Region()
    if args.detector == "mim" and instances:
        # the metal3 merged with the caps' bottom plates: the plates, the metal3 between
        # them and the straps down into the rail
        capm = db.Region()
        for i in instances:
            capm.insert(drawn(layout, i, [layout.find_layer(db.LayerInfo(*L_CAPM))]))
        extra = flat(layout, top, L_M3).merged().interacting(capm)
    return instances, extra


def drawn(layout, inst, indexes=None):
    """The drawn shapes of an instance's cell (labels left out), where it is placed."""
    cell = layout.cell(inst.cell_index)
    region = db.Region()
    for index in (layout.layer_indexes() if indexes is None else indexes):
        region.insert(cell.begin_shapes_rec(index))
    return region.transformed(inst.cplx_trans)


def area(args):
    if not os.path.isfile(args.gds):
        raise TwinError("no GDS %s" % args.gds)
    layout = db.Layout()
    layout.read(args.gds)
    tops = [c.name for c in layout.top_cells()]
    if tops != [args.cell]:
        raise TwinError("top cells %s, expected only %s" % (tops, args.cell))
    top = layout.cell(args.cell)
    shapes = db.Region()
    for index in layout.layer_indexes():
        shapes.insert(top.begin_shapes_rec(index))
    box = shapes.merged().bbox().to_dtype(layout.dbu)
    print("KTWIN_AREA_MM2 %.10g" % (box.width() * box.height() * 1e-6))
    if args.detector is None:
        return
    instances, extra = detector_parts(layout, top, args)
    expected = {"mom": 1, "mos": 1, "mim": 2}[args.detector]
    if len(instances) != expected:
        raise TwinError("%s detector: %d instances of its cells, expected %d" % (
            args.detector, len(instances), expected))
    whole = extra.bbox()
    for i in instances:
        whole += drawn(layout, i).bbox()
    d = whole.to_dtype(layout.dbu)
    print("KTWIN_DETECTOR %s parts=%d box=%s,%s,%s,%s mm2=%.10g" % (
        args.detector, len(instances) + extra.count(), um(d.left), um(d.bottom), um(d.right),
        um(d.top), d.width() * d.height() * 1e-6))


# ---- command line ------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="ktwin.py")
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("drc")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("dir")
    p.add_argument("--deck", required=True)
    p.add_argument("--threads", default="1")
    p = sub.add_parser("lvs")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("schematic")
    p.add_argument("dir")
    p.add_argument("--deck", required=True)
    p.add_argument("--threads", default="1")
    p.add_argument("--substrate", default="VSS")
    p = sub.add_parser("ring")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("--lu-dist", type=float, required=True)
    p.add_argument("--net", default="VSS")
    p.add_argument("--vdd", default="VDD")
    p = sub.add_parser("area")
    p.add_argument("gds")
    p.add_argument("cell")
    p.add_argument("--detector", choices=["mim", "mos", "mom"])
    p.add_argument("--mim-w", type=float)
    p.add_argument("--mos-l", type=float)
    p.add_argument("--mos-wf", type=float)
    args = parser.parse_args(argv[1:])
    try:
        if args.what in ("ring", "area"):
            {"ring": ring, "area": area}[args.what](args)
            return 0
        if not os.path.isfile(args.deck):
            raise TwinError("no deck %s" % args.deck)
        os.makedirs(args.dir, exist_ok=True)
        {"drc": drc, "lvs": lvs}[args.what](args)
    except TwinError as exc:
        print("KTWIN_ERROR %s" % exc)
        return 2
    except Exception as exc:  # a crash is no figure
        print("KTWIN_ERROR %s: %s" % (type(exc).__name__, str(exc).strip().splitlines()[0] if str(exc).strip() else ""))
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
