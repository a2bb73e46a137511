# ----------------------------------------------------------------------------
# counts.py : cuts, fingers, plates, wells and ring ties by net
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/counts.py LAYOUT.gds TOP [options]
#
#   --net NAME          cuts and gate fingers of the net labelled NAME
#   --all-nets          the same for every labelled net
#   --labels            the labels of the top cell, with their layers
#   --plate NAME NET LAYER X1 Y1 X2 Y2 AXIS
#                       metal of NET on LAYER (met1 .. met5) over the box
#                       (um): whether it covers the box, its narrowest
#                       width along AXIS (x or y) and its squares
#   --plates FILE       one plate a line: NAME NET LAYER X1 Y1 X2 Y2 AXIS
#                       CURRENT (CURRENT is read by the layout test, not here)
#   --nwell NET         least distance from any n-well to the diffusion of
#                       the gate fingers of NET
#   --ring NET AROUND   the closed p-tap ring on NET that is the innermost
#                       around the gate fingers of AROUND: its length, its
#                       licon and mcon ties per um, its longest run
#                       between two ties and the n-wells inside it
#   --wells             each deep n-well's tub (the deep n-well with the
#                       n-well over it, holes filled) and its isolated
#                       p-well (the deep n-well less the n-well): areas in
#                       um2 and perimeters in um
#
# Prints "key value", one a line, lengths in um. Nets are traced with
# KLayout's LayoutToNetlist over the kit's layers, as the kit's own KLayout
# LVS deck connects them: poly (less poly resistor bodies), n and p
# diffusion (less gates) and taps through licon to li, then mcon, met1,
# via, met2, via2, met3 (less MIM top plates), via3, met4, via4, met5;
# a MIM top plate (capm) joins via3 only, and a metal under its resistor
# marker (rm1 to rm4, purpose 13) is cut. Labels are texts on the
# conductors' label (5) and pin (16) purposes; Magic writes them on 5.
#
# What is counted:
# - pieces: disjoint nets carrying the label; labels: the distinct labels
#   on them (more than 1 when metal joins two pins)
# - licon_poly, licon_diff, licon_tap: licon cuts of the net over poly,
#   over source or drain diffusion and over a tap; licon_gate_end: those
#   over poly that is the end of a gate finger of the net (poly outside the
#   diffusion, touching a gate)
# - mcon, via1, via2, via3, via4: cuts of the net at each level, each cut
#   one polygon (Magic writes cut arrays as single squares); mcon_sd: the
#   net's mcon over diffusion, which leaves out those over taps
# - fingers: gates (poly over diffusion) whose poly is on the net, with the
#   widest finger (finger_w_max), the shortest length (finger_l_min), the
#   number of finger ends without a cut (gate_ends_open) and the fewest
#   cuts an end (gate_end_cuts_min; an end shared by several fingers, as
#   on a poly comb, counts its cuts divided by its fingers), and the most
#   poly squares between the first and the last cut of a one-finger end
#   (gate_head_sq_max: centres' distance along the finger over the end's
#   width), and the fewest cuts of an end that has one (cut_end_cuts_min,
#   for fingers contacted at one end). A finger whose ends have no cut is
#   not on the net, and not counted.
# - plate width: the metal of the net is cut across the axis at every
#   coordinate where its outline turns inside the box, and the narrowest
#   cut is the width; squares are the box's length along the other axis
#   over that width

import math
import os
import sys

import klayout.db as db

PROG = "counts.py"

CONDUCTORS = {"poly": 66, "li": 67, "met1": 68, "met2": 69, "met3": 70,
              "met4": 71, "met5": 72}
CUTS = [("mcon", (67, 44)), ("via1", (68, 44)), ("via2", (69, 44)),
        ("via3", (70, 44)), ("via4", (71, 44))]
FLAT = {"diff": (65, 20), "nwell": (64, 20), "psdm": (94, 20),
        "dnwell": (64, 18)}
METAL_NAMES = {"met1": "met1", "m1": "met1", "metal1": "met1",
               "met2": "met2", "m2": "met2", "metal2": "met2",
               "met3": "met3", "m3": "met3", "metal3": "met3",
               "met4": "met4", "m4": "met4", "metal4": "met4",
               "met5": "met5", "m5": "met5", "metal5": "met5"}


class Bad(Exception):
    pass


def fail(message):
    print(f"{PROG}: error: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Bad(f"{what}: \"{text}\" is not a number")
    if not math.isfinite(value):
        raise Bad(f"{what}: \"{text}\" is not a finite number")
    return value


def fmt(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.4f}".rstrip("0").rstrip(".") if value != 0 else "0"


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

def parse_plate(fields, where):
    if len(fields) != 8:
        raise Bad(f"{where}: a plate is NAME NET LAYER X1 Y1 X2 Y2 AXIS, "
                  f"got {len(fields)} fields")
    name, net, layer = fields[0], fields[1], fields[2].lower()
    if layer not in METAL_NAMES:
        raise Bad(f"{where}: layer \"{fields[2]}\" is not met1 .. met5")
    x1, y1, x2, y2 = (number(v, where) for v in fields[3:7])
    axis = fields[7].lower()
    if axis not in ("x", "y"):
        raise Bad(f"{where}: axis \"{fields[7]}\" is not x or y")
    if x2 <= x1 or y2 <= y1:
        raise Bad(f"{where}: plate {name} has an empty box")
    return {"name": name, "net": net, "layer": METAL_NAMES[layer],
            "box": (x1, y1, x2, y2), "axis": axis}


def read_plates(path):
    if not os.path.isfile(path):
        raise Bad(f"no plates file at {path}")
    plates = []
    with open(path) as fd:
        for n, line in enumerate(fd, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 9:
                raise Bad(f"{path}:{n}: expected NAME NET LAYER X1 Y1 X2 Y2 "
                          f"WIDTH_AXIS CURRENT, got {len(fields)} fields")
            plates.append(parse_plate(fields[:8], f"{path}:{n}"))
    if not plates:
        raise Bad(f"{path} names no plate")
    return plates


def parse_args(argv):
    if len(argv) < 3 or argv[1].startswith("-") or argv[2].startswith("-"):
        raise Bad("usage: counts.py LAYOUT.gds TOP [--net NAME] [--all-nets] "
                  "[--labels] [--plate NAME NET LAYER X1 Y1 X2 Y2 AXIS] "
                  "[--plates FILE] [--nwell NET] [--ring NET AROUND] [--wells]")
    opts = {"gds": argv[1], "top": argv[2], "nets": [], "all": False,
            "labels": False, "plates": [], "nwell": None, "ring": None,
            "wells": False}
    args = argv[3:]
    i = 0

    def take(n, option):
        nonlocal i
        values = args[i + 1:i + 1 + n]
        if len(values) != n:
            raise Bad(f"{option} needs {n} value(s)")
        i += n + 1
        return values

    while i < len(args):
        option = args[i]
        if option == "--net":
            opts["nets"].append(take(1, option)[0])
        elif option == "--all-nets":
            opts["all"] = True
            i += 1
        elif option == "--labels":
            opts["labels"] = True
            i += 1
        elif option == "--plate":
            opts["plates"].append(parse_plate(take(8, option), "--plate"))
        elif option == "--plates":
            opts["plates"].extend(read_plates(take(1, option)[0]))
        elif option == "--nwell":
            opts["nwell"] = take(1, option)[0]
        elif option == "--ring":
            opts["ring"] = tuple(take(2, option))
        elif option == "--wells":
            opts["wells"] = True
            i += 1
        else:
            raise Bad(f"unknown option \"{option}\"")
    return opts


# ----------------------------------------------------------------------------
# Layout and connectivity
# ----------------------------------------------------------------------------

def read_layout(path, top):
    if not os.path.isfile(path):
        raise Bad(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise Bad(f"{path} is empty")
    with open(path, "rb") as fd:
        head = fd.read(4)
    # a GDS stream opens with a HEADER record: length 6, type 0x00 0x02
    if head != b"\x00\x06\x00\x02":
        raise Bad(f"{path} is not a GDS stream (no HEADER record)")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(path, options)
    except RuntimeError as err:
        raise Bad(f"{path} is not a readable GDS file: "
                  f"{str(err).splitlines()[0]}")
    if not ends_with_endlib(path):
        raise Bad(f"{path} is truncated: it does not end in ENDLIB")
    if not layout.has_cell(top):
        names = sorted(c.name for c in layout.top_cells())
        raise Bad(f"{path} has no cell {top} (top cells: {' '.join(names)})")
    return layout, layout.cell(top)


def ends_with_endlib(path):
    # the last record of a GDS stream is ENDLIB (length 4, type 0x04 0x00),
    # possibly followed by zero padding, which takes its last zero byte
    with open(path, "rb") as fd:
        fd.seek(0, os.SEEK_END)
        size = fd.tell()
        fd.seek(max(0, size - 4096))
        tail = fd.read().rstrip(b"\x00")
    return tail.endswith(b"\x00\x04\x04")


class Trace:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def layer(ln, dt, name):
            return l2n.make_layer(layout.layer(ln, dt), name)

        def texts(ln, dt, name):
            return l2n.make_text_layer(layout.layer(ln, dt), name)

        diff = layer(65, 20, "diff")
        tap = layer(65, 44, "tap")
        poly = layer(66, 20, "poly")
        poly_res = layer(66, 13, "poly_res")
        licon = layer(66, 44, "licon")
        capm = layer(89, 44, "capm")
        capm2 = layer(97, 44, "capm2")
        self.raw = {"diff": diff, "tap": tap, "poly": poly, "licon": licon}

        poly_con = poly - poly_res
        sd = diff - poly - tap
        l2n.register(poly_con, "poly_con")
        l2n.register(sd, "sd")
        self.sd = sd

        cond = {"poly": poly_con}
        for name, ln in CONDUCTORS.items():
            if name == "poly":
                continue
            drawn = layer(ln, 20, name + "_drawn")
            marker = layer(ln, 13, name + "_res")
            c = drawn - marker
            if name == "met3":
                c = c - capm
            if name == "met4":
                c = c - capm2
            l2n.register(c, name)
            cond[name] = c
        self.cond = cond
        cuts = {name: layer(ln, dt, name) for name, (ln, dt) in CUTS}
        self.cuts = cuts

        for region in list(cond.values()) + list(cuts.values()) + [sd, tap, licon, capm, capm2]:
            l2n.connect(region)
        l2n.connect(poly_con, licon)
        l2n.connect(sd, licon)
        l2n.connect(tap, licon)
        l2n.connect(licon, cond["li"])
        stack = ["li", "mcon", "met1", "via1", "met2", "via2", "met3",
                 "via3", "met4", "via4", "met5"]
        for a, b in zip(stack, stack[1:]):
            ra = cond.get(a, cuts.get(a))
            rb = cond.get(b, cuts.get(b))
            l2n.connect(ra, rb)
        l2n.connect(capm, cuts["via3"])
        l2n.connect(capm2, cuts["via4"])

        self.labels = []
        for name, ln in CONDUCTORS.items():
            for dt in (5, 16):
                t = texts(ln, dt, f"{name}_t{dt}")
                l2n.connect(cond[name], t)
                it = top.begin_shapes_rec(layout.layer(ln, dt))
                while not it.at_end():
                    shape = it.shape()
                    if shape.is_text() and it.cell_index() == top.cell_index():
                        self.labels.append((shape.text_string, name, dt))
                    it.next()

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise Bad(f"no circuit for {top.name} after tracing")
        self.cache = {}

    def nets(self, name):
        # a net with several labels is named by all of them, comma-joined
        found = [n for n in self.circuit.each_net()
                 if n.name and name in n.name.split(",")]
        if not found:
            raise Bad(f"no label {name} on a conductor of {self.top.name}")
        return found

    def shapes(self, name, region):
        key = (name, id(region))
        if key not in self.cache:
            out = db.Region()
            for net in self.nets(name):
                out += self.l2n.shapes_of_net(net, region, True)
            self.cache[key] = out
        return self.cache[key]

    def gates(self, name):
        # gates of the net: its poly over source and drain diffusion
        poly = self.shapes(name, self.cond["poly"])
        return (poly & self.flat("diff")).merged(), poly

    def flat(self, which):
        # a drawn layer of the whole cell, flat and merged
        key = ("flat", which)
        if key not in self.cache:
            if which not in FLAT:
                raise Bad(f"internal: no flat layer {which}")
            region = db.Region(self.top.begin_shapes_rec(
                self.layout.layer(*FLAT[which])))
            region.merge()
            self.cache[key] = region
        return self.cache[key]


def um(trace, value):
    return value * trace.dbu


# ----------------------------------------------------------------------------
# Net figures
# ----------------------------------------------------------------------------

def cut_count(region):
    return region.merged().count()


def head_squares(gate, end, cuts):
    # poly squares of a finger end between its cut nearest the gate and its
    # farthest: the centres' distance along the finger over the end's width
    # across it (the finger runs along y where the end lies above or below
    # the gate)
    along_y = end.bottom >= gate.top or end.top <= gate.bottom
    centres = []
    for cut in cuts.each():
        c = cut.bbox().center()
        centres.append(c.y if along_y else c.x)
    width = end.width() if along_y else end.height()
    if width <= 0:
        return math.inf
    return (max(centres) - min(centres)) / width


def finger_figures(trace, name):
    gates, poly = trace.gates(name)
    out = {"fingers": gates.count()}
    if gates.is_empty():
        out.update({"finger_w_max": 0.0, "finger_l_min": 0.0,
                    "gate_ends": 0, "gate_ends_open": 0,
                    "gate_end_cuts_min": 0, "licon_gate_end": 0,
                    "gate_head_sq_max": 0.0, "cut_end_cuts_min": 0})
        return out
    poly_edges = poly.merged().edges()
    w_max, l_min = 0.0, math.inf
    for gate in gates.each():
        g = db.Region(gate)
        # the sides of a gate on the poly's own outline face the source and
        # drain: their length is twice the width
        w = (g.edges() & poly_edges).length() / 2.0
        if w <= 0:
            raise Bad(f"net {name}: a gate at {gate.bbox()} has no side on its poly")
        w_max = max(w_max, um(trace, w))
        l_min = min(l_min, um(trace, gate.area() / w))
    # finger ends: poly of the net outside the diffusion, touching a gate
    licon = trace.shapes(name, trace.raw["licon"]).merged()
    ends = (poly - trace.flat("diff")).merged()
    n_ends = n_open = 0
    cuts_total = 0
    cuts_min = cut_min = math.inf
    head_max = 0.0
    for piece in ends.each():
        p = db.Region(piece)
        touching = gates.interacting(p).count()
        if touching == 0:
            continue
        on_end = licon.overlapping(p)
        cuts = on_end.count()
        n_ends += touching
        cuts_total += cuts
        if cuts == 0:
            n_open += touching
        else:
            cut_min = min(cut_min, cuts // touching)
        cuts_min = min(cuts_min, cuts // touching)
        if touching == 1 and cuts >= 2:
            head_max = max(head_max, head_squares(gates.interacting(p).bbox(),
                                                  p.bbox(), on_end))
    out.update({"finger_w_max": w_max, "finger_l_min": l_min,
                "gate_ends": n_ends, "gate_ends_open": n_open,
                "gate_end_cuts_min": 0 if cuts_min is math.inf else int(cuts_min),
                "licon_gate_end": cuts_total, "gate_head_sq_max": head_max,
                "cut_end_cuts_min": 0 if cut_min is math.inf else int(cut_min)})
    return out


def net_figures(trace, name):
    nets = trace.nets(name)
    out = {"pieces": len(nets),
           "labels": len({t for n in nets for t in n.name.split(",")})}
    licon = trace.shapes(name, trace.raw["licon"]).merged()
    poly = trace.shapes(name, trace.cond["poly"])
    sd = trace.shapes(name, trace.sd)
    tap = trace.shapes(name, trace.raw["tap"])
    out["licon"] = licon.count()
    out["licon_poly"] = licon.overlapping(poly).count()
    out["licon_diff"] = licon.overlapping(sd).count()
    out["licon_tap"] = licon.overlapping(tap).count()
    for cut, _ in CUTS:
        out[cut] = cut_count(trace.shapes(name, trace.cuts[cut]))
    mcon = trace.shapes(name, trace.cuts["mcon"]).merged()
    out["mcon_sd"] = mcon.overlapping(trace.flat("diff")).count()
    out.update(finger_figures(trace, name))
    return out


# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------

def plate_figures(trace, plate):
    dbu = trace.dbu
    x1, y1, x2, y2 = (int(round(v / dbu)) for v in plate["box"])
    box = db.Box(x1, y1, x2, y2)
    metal = trace.shapes(plate["net"], trace.cond[plate["layer"]]).merged()
    inside = (metal & db.Region(box)).merged()
    covered = (db.Region(box) - metal).is_empty()
    # width along the axis, cut at every turn of the outline
    along_x = plate["axis"] == "x"
    lo, hi = (y1, y2) if along_x else (x1, x2)
    stops = {lo, hi}
    for poly in inside.each():
        for pt in poly.each_point_hull():
            v = pt.y if along_x else pt.x
            if lo < v < hi:
                stops.add(v)
        for h in range(poly.holes()):
            for pt in poly.each_point_hole(h):
                v = pt.y if along_x else pt.x
                if lo < v < hi:
                    stops.add(v)
    stops = sorted(stops)
    narrowest = math.inf
    for a, b in zip(stops, stops[1:]):
        if b - a < 2:
            mids = [a]
        else:
            mids = [(a + b) // 2]
        for m in mids:
            if along_x:
                slab = db.Region(db.Box(x1, m, x2, m + 1))
            else:
                slab = db.Region(db.Box(m, y1, m + 1, y2))
            cut = (inside & slab).merged()
            total = 0
            for piece in cut.each():
                bb = piece.bbox()
                total += bb.width() if along_x else bb.height()
            narrowest = min(narrowest, total)
    if narrowest is math.inf:
        narrowest = 0
    width = narrowest * dbu
    length = ((y2 - y1) if along_x else (x2 - x1)) * dbu
    squares = length / width if width > 0 else math.inf
    return {"covered": 1 if covered else 0, "width_um": width,
            "length_um": length, "squares": squares}


# ----------------------------------------------------------------------------
# n-well spacing
# ----------------------------------------------------------------------------

def fingers_diffusion(trace, name):
    gates, _ = trace.gates(name)
    if gates.is_empty():
        raise Bad(f"net {name} has no gate fingers")
    return trace.flat("diff").interacting(gates), gates


def nwell_distance(trace, name):
    diff, _ = fingers_diffusion(trace, name)
    nwell = trace.flat("nwell")
    if nwell.is_empty():
        return math.inf
    if not (nwell & diff).is_empty():
        return 0.0
    reach = int(max(trace.top.bbox().width(), trace.top.bbox().height()) + 10)
    pairs = nwell.separation_check(diff, reach, False, db.Region.Euclidian)
    best = math.inf
    for pair in pairs.each():
        best = min(best, pair.distance())
    return best * trace.dbu


# ----------------------------------------------------------------------------
# Deep n-wells
# ----------------------------------------------------------------------------

def drawn_layer(layout, top, which):
    # a drawn layer of the whole cell, flat and merged, without tracing
    region = db.Region(top.begin_shapes_rec(layout.layer(*FLAT[which])))
    region.merge()
    return region


def well_figures(layout, top):
    # one tub a deep n-well: the deep n-well with the n-well touching it,
    # holes filled (its junction to the substrate), and the isolated
    # p-well, the deep n-well less the n-well (its junction to the tub)
    dnw = drawn_layer(layout, top, "dnwell")
    if dnw.is_empty():
        raise Bad(f"{top.name} has no deep n-well")
    nwell = drawn_layer(layout, top, "nwell")
    out = {"dnw_count": dnw.count()}
    tub_area = tub_perim = pw_area = pw_perim = 0
    for piece in dnw.each():
        d = db.Region(piece)
        tub = (d + nwell.interacting(d)).merged()
        for poly in tub.each():
            hull = db.Polygon([p for p in poly.each_point_hull()])
            tub_area += hull.area()
            tub_perim += hull.perimeter()
        pw = (d - nwell).merged()
        pw_area += pw.area()
        pw_perim += pw.perimeter()
    dbu = layout.dbu
    out.update({"dnw_area_um2": tub_area * dbu * dbu,
                "dnw_perim_um": tub_perim * dbu,
                "pw_area_um2": pw_area * dbu * dbu,
                "pw_perim_um": pw_perim * dbu})
    return out


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def contour_length(points):
    total = 0.0
    for a, b in zip(points, points[1:] + points[:1]):
        total += math.hypot(b.x - a.x, b.y - a.y)
    return total


def position_on(points, x, y):
    # arc length along the closed contour to the point nearest (x, y)
    best, best_s, s = math.inf, 0.0, 0.0
    for a, b in zip(points, points[1:] + points[:1]):
        dx, dy = b.x - a.x, b.y - a.y
        seg = math.hypot(dx, dy)
        if seg == 0:
            continue
        t = max(0.0, min(1.0, ((x - a.x) * dx + (y - a.y) * dy) / (seg * seg)))
        px, py = a.x + t * dx, a.y + t * dy
        d = math.hypot(x - px, y - py)
        if d < best:
            best, best_s = d, s + t * seg
        s += seg
    return best_s


def longest_gap(positions, length):
    if len(positions) < 2:
        return length
    positions = sorted(positions)
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    gaps.append(length - positions[-1] + positions[0])
    return max(gaps)


def ring_figures(trace, net, around):
    _, gates = fingers_diffusion(trace, around)
    target = gates.bbox()
    ptap = (trace.shapes(net, trace.raw["tap"]) & trace.flat("psdm")).merged()
    best = None
    for poly in ptap.each():
        for h in range(poly.holes()):
            hole = db.Polygon([p for p in poly.each_point_hole(h)])
            if not (db.Region(target) - db.Region(hole)).is_empty():
                continue
            hull_area = db.Polygon([p for p in poly.each_point_hull()]).area()
            if best is None or hull_area < best[0]:
                best = (hull_area, poly)
    if best is None:
        raise Bad(f"no closed p-tap ring on {net} around the fingers of {around}")
    ring = best[1]
    hull = [p for p in ring.each_point_hull()]
    hole_perimeters = sum(contour_length([p for p in ring.each_point_hole(h)])
                          for h in range(ring.holes()))
    mean_perimeter = (contour_length(hull) + hole_perimeters) / 2.0
    width = ring.area() / mean_perimeter
    middle = db.Region(db.Polygon(hull)).sized(-int(round(width / 2)))
    if middle.count() != 1:
        raise Bad(f"the p-tap ring on {net} around {around} has no single centre line")
    centre = [p for p in list(middle.each())[0].each_point_hull()]
    length = contour_length(centre)
    rr = db.Region(ring)
    ties = {}
    licon = trace.shapes(net, trace.raw["licon"]).merged()
    ties["licon"] = licon.overlapping(rr)
    mcon = trace.shapes(net, trace.cuts["mcon"]).merged()
    ties["mcon"] = mcon.overlapping(rr)
    inner = db.Region()
    for h in range(ring.holes()):
        inner.insert(db.Polygon([p for p in ring.each_point_hole(h)]))
    out = {"ring_length_um": length * trace.dbu,
           "ring_width_um": width * trace.dbu,
           "ring_nwell_inside": trace.flat("nwell").interacting(inner).count()}
    gap = 0.0
    for kind, cuts in ties.items():
        pos = [position_on(centre, c.bbox().center().x, c.bbox().center().y)
               for c in cuts.each()]
        g = longest_gap(pos, length) * trace.dbu
        out[f"ring_{kind}"] = cuts.count()
        out[f"ring_{kind}_per_um"] = cuts.count() / (length * trace.dbu)
        out[f"ring_{kind}_gap_um"] = g
        gap = max(gap, g)
    out["ring_gap_um"] = gap
    return out


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    opts = parse_args(argv)
    layout, top = read_layout(opts["gds"], opts["top"])
    lines = []
    if opts["wells"]:
        for key, value in well_figures(layout, top).items():
            lines.append((key, fmt(value)))
    traced = (opts["labels"] or opts["nets"] or opts["all"] or opts["plates"]
              or opts["nwell"] or opts["ring"])
    if not traced:
        if not lines:
            raise Bad("nothing asked: give --net, --all-nets, --labels, --plate, "
                      "--plates, --nwell, --ring or --wells")
        sys.stdout.write("".join(f"{k} {v}\n" for k, v in lines))
        return
    trace = Trace(layout, top)
    if opts["labels"]:
        for text, layer, dt in sorted(set(trace.labels)):
            lines.append((f"label.{text}", f"{layer}/{dt}"))
    nets = list(opts["nets"])
    if opts["all"]:
        nets += sorted({t for t, _, _ in trace.labels} - set(nets))
    for name in nets:
        for key, value in net_figures(trace, name).items():
            lines.append((f"{name}.{key}", fmt(value)))
    for plate in opts["plates"]:
        for key, value in plate_figures(trace, plate).items():
            lines.append((f"plate.{plate['name']}.{key}", fmt(value)))
    if opts["nwell"]:
        lines.append((f"nwell_{opts['nwell']}_um",
                      fmt(nwell_distance(trace, opts["nwell"]))))
    if opts["ring"]:
        net, around = opts["ring"]
        for key, value in ring_figures(trace, net, around).items():
            lines.append((f"{net}.{key}", fmt(value)))
    if not lines:
        raise Bad("nothing asked: give --net, --all-nets, --labels, --plate, "
                  "--plates, --nwell, --ring or --wells")
    sys.stdout.write("".join(f"{k} {v}\n" for k, v in lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Bad as err:
        fail(str(err))
    except RuntimeError as err:
        fail(f"KLayout: {str(err).splitlines()[0]}")
    except BrokenPipeError:
        sys.exit(1)
