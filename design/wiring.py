"""Resistance and partial inductance of a drawn stack's RF buses, read from its GDS."""
import argparse
import json
import math
import os
import sys

# Sheet resistance, typical, ohm/sq: SG13G2 Process Specification, section 2.13 (Resistances, Line
# Width Deltas, Temperature Coefficients), RSMET1 to RSMET5 and RSTM1
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018}

# Thickness, um: the same document, section 2.16 (Layer Thickness Values), TMET1 to TTM1, and the
# isolators under each metal, TILD0 to TILDTM1
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0}
BELOW = {"Metal1": 0.64, "Metal2": 0.54, "Metal3": 0.54, "Metal4": 0.54, "Metal5": 0.54,
         "TopMetal1": 0.85}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# GDS layers (drawing, and 25 for text) and the cuts between metals
GDS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUTS = {"Metal1": 19, "Metal2": 29, "Metal3": 49, "Metal4": 66, "Metal5": 125}   # cut above each metal
MIM = 36
TEXT = 25

# Resistance a cut, typical, ohm: the same document, section 2.14 (Contact & Via Resistances), RVIA1 to
# RVIA4 and RTV1
CUT_OHM = {"Metal1": 9.0, "Metal2": 9.0, "Metal3": 9.0, "Metal4": 9.0, "Metal5": 2.2}   # cut above each metal
STRAP_SHARE = 0.5     # an upper bar over at least this share of a spine, joined to it by cuts, is its strap
JOIN_GAP = 1.0        # um: cuts further apart than this along a spine are separate joins

MU0_4PI = 1e-7            # H/m
UM = 1e-6


class WiringError(Exception):
    """The GDS lacks a shape or label that the bus model needs, or the model cannot be built."""


def centre_height(metal):
    """Height of a metal's middle above the substrate, um."""
    z = 0.0
    for name in METALS:
        z += BELOW[name]
        if name == metal:
            return z + THICKNESS[name] / 2
        z += THICKNESS[name]
    raise WiringError(f"unknown metal {metal}")


# closed-form partial inductance

def _g(u, d):
    return u * math.asinh(u / d) - math.hypot(u, d)


def mutual_parallel(a1, b1, a2, b2, d):
    """Partial mutual inductance (H) of two parallel filaments along one axis, the first from a1 to
    b1 and the second from a2 to b2 (um), d um apart: the Neumann integral in closed form, as in
    Ruehli's "Inductance calculations in a complex integrated circuit environment" (partial
    inductances of parallel filaments) and Grover's "Inductance Calculations" (parallel filaments
    of unequal length)."""
    if not d > 0:
        raise WiringError(f"filaments {d} um apart")
    value = _g(b1 - a2, d) - _g(b1 - b2, d) - _g(a1 - a2, d) + _g(a1 - b2, d)
    return MU0_4PI * value * UM


def gmd_rectangle(width, thickness):
    """Geometric mean distance of a rectangle's cross-section from itself (Grover, "Inductance
    Calculations", the geometric mean distance of a rectangle: about 0.2235 of its sides' sum)."""
    return 0.2235 * (width + thickness)


def bar_inductance(length, width, thickness):
    """Partial self inductance (H) of a straight bar, as two filaments at the cross-section's GMD."""
    return mutual_parallel(0.0, length, 0.0, length, gmd_rectangle(width, thickness))


def grover_bar(length, width, thickness):
    """Grover's closed form for a straight bar of rectangular section ("Inductance Calculations",
    straight conductors of rectangular cross-section): 2e-7 l (ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l)."""
    s = width + thickness
    return 2 * MU0_4PI * length * UM * (math.log(2 * length / s) + 0.5 + 0.2235 * s / length)


def resistance(metal, length, width):
    if metal not in SHEET:
        raise WiringError(f"no sheet resistance for {metal}")
    if not (length >= 0 and width > 0):
        raise WiringError(f"bar of {length} by {width} um on {metal}")
    return SHEET[metal] * length / width


def conductor(metals):
    """(sheet resistance ohm/sq, thickness um, height of the middle um) of one outline drawn on each of
    metals and joined along its length by cuts: the sheets in parallel, and for the inductance one bar
    from the lowest metal's bottom to the highest's top."""
    for metal in metals:
        if metal not in SHEET:
            raise WiringError(f"no sheet resistance for {metal}")
    low, high = min(metals, key=METALS.index), max(metals, key=METALS.index)
    bottom = centre_height(low) - THICKNESS[low] / 2
    top = centre_height(high) + THICKNESS[high] / 2
    return 1 / sum(1 / SHEET[m] for m in metals), top - bottom, (top + bottom) / 2


def bus_conductor(bus, feed=False):
    """The bus's (sheet, thickness, height): its own metal, or its stack of metals for the spine and the
    labelled tabs of a stacked bus (the taps' strips are on the bus's own metal alone)."""
    if bus.get("stack") and (feed or feed is None):
        return conductor(bus["stack"])
    return SHEET[bus["metal"]], THICKNESS[bus["metal"]], centre_height(bus["metal"])


# the GDS

def _box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


class Drawing:
    """Flat shapes, labels and device instances of one cell of a GDS file."""

    def __init__(self, path, cell):
        try:
            import klayout.db as db
        except ImportError:
            try:
                import pya as db
            except ImportError:
                raise WiringError("the klayout module is not on this python; run it with $PYTHON_EXE")
        self.db = db
        if not os.path.isfile(path):
            raise WiringError(f"no GDS {path} (make gds)")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as e:
            raise WiringError(f"cannot read {path}: {e}")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise WiringError(f"{path} has no cell {cell}")
        self.path, self.name, self.dbu = path, cell, self.layout.dbu
        self._flat = {}

    def layer(self, number, purpose=0):
        return self.layout.find_layer(number, purpose)

    def flat(self, number):
        if number not in self._flat:
            index = self.layer(number)
            region = self.db.Region()
            if index is not None:
                region = self.db.Region(self.top.begin_shapes_rec(index))
            self._flat[number] = region.merged()
        return self._flat[number]

    def labels(self, name):
        """[(metal, x, y)] of every label called name on a metal's text layer, in the top cell."""
        found = []
        for metal, number in GDS.items():
            index = self.layer(number, TEXT)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    found.append((metal, shape.text.x * self.dbu, shape.text.y * self.dbu))
        return found

    def devices(self, prefix):
        """[(cell, transformation)] of every instance whose cell name starts with prefix."""
        return [(inst.cell, inst.trans) for inst in self.top.each_inst()
                if inst.cell.name.startswith(prefix)]

    def device_boxes(self, cell, trans, number):
        index = self.layer(number)
        if index is None:
            return []
        region = self.db.Region(cell.begin_shapes_rec(index)).merged().transformed(trans)
        return [_box(polygon.bbox(), self.dbu) for polygon in region.each()]

    def polygon_at(self, metal, x, y):
        """The merged polygon of a metal that holds the point, as a one-polygon region."""
        point = self.db.Point(round(x / self.dbu), round(y / self.dbu))
        for polygon in self.flat(GDS[metal]).each():
            if polygon.inside(point) or any(e.contains(point) for e in polygon.each_edge()):
                return self.db.Region(polygon)
        raise WiringError(f"{self.name}: no {metal} under the point ({x:.3f}, {y:.3f})")

    def box_region(self, x1, y1, x2, y2):
        return self.db.Region(self.db.Box(round(x1 / self.dbu), round(y1 / self.dbu),
                                          round(x2 / self.dbu), round(y2 / self.dbu)))


def npn_rows(drawing):
    """Rows of npn13G2 instances, bottom first, each sorted by x: dicts with E, B and C boxes.

    E is the Metal2 emitter, B the Metal1 strips below it and C those above it."""
    found = drawing.devices("npn13G2")
    if not found:
        raise WiringError(f"{drawing.name}: no npn13G2 instance")
    devices = []
    for cell, trans in found:
        emitters = drawing.device_boxes(cell, trans, GDS["Metal2"])
        if len(emitters) != 1:
            raise WiringError(f"{drawing.name}: an npn13G2 with {len(emitters)} Metal2 emitter shapes")
        e = emitters[0]
        metal1 = drawing.device_boxes(cell, trans, GDS["Metal1"])
        base = [b for b in metal1 if b[3] <= e[1] + 1e-6]
        collector = [b for b in metal1 if b[1] >= e[3] - 1e-6]
        if not base or not collector:
            raise WiringError(f"{drawing.name}: an npn13G2 at ({e[0]:.2f}, {e[1]:.2f}) without its B or C strip")
        devices.append({"E": e, "B": min(base, key=lambda b: b[1]), "C": max(collector, key=lambda b: b[3]),
                        "x": (e[0] + e[2]) / 2, "y": (e[1] + e[3]) / 2})
    rows = {}
    for device in devices:
        rows.setdefault(round(device["y"], 1), []).append(device)
    return [sorted(rows[y], key=lambda d: d["x"]) for y in sorted(rows)]


def spine_of(drawing, region):
    """The widest horizontal slab of a net's polygon: the bus itself, without its necks and tabs."""
    slabs = region.decompose_trapezoids_to_region(drawing.db.Polygon.TD_htrapezoids)
    boxes = [_box(p.bbox(), drawing.dbu) for p in slabs.each()]
    if not boxes:
        raise WiringError(f"{drawing.name}: an empty bus")
    widest = max(boxes, key=lambda b: (b[2] - b[0], b[3] - b[1]))
    # the spine runs on through whatever the net holds in its band, such as a strap at its end
    outer = _box(region.bbox(), drawing.dbu)
    band = (region & drawing.box_region(outer[0], widest[1], outer[2], widest[3])).merged()
    for polygon in band.each():
        box = _box(polygon.bbox(), drawing.dbu)
        if box[0] <= widest[0] + 1e-6 and box[2] >= widest[2] - 1e-6:
            return (box[0], widest[1], box[2], widest[3])
    return widest


def vertical_link(drawing, net, spine, x1, x2, y, what):
    """(length, width) of the net's vertical strip between the spine and height y, over x1 to x2.
    None where y lies on the spine."""
    if spine[1] - 1e-6 <= y <= spine[3] + 1e-6:
        return None
    low, high = (spine[3], y) if y > spine[3] else (y, spine[1])
    strip = net & drawing.box_region(x1, low, x2, high)
    if strip.is_empty():
        raise WiringError(f"{drawing.name}: {what} is not joined to its bus")
    box = _box(strip.bbox(), drawing.dbu)
    if box[1] > low + 1e-3 or box[3] < high - 1e-3:
        raise WiringError(f"{drawing.name}: {what} is not joined to its bus over the whole gap")
    length = high - low
    return length, strip.area() * drawing.dbu ** 2 / length


def read_bus(drawing, name, metal, point, taps, feeds=()):
    """One bus: the net of a metal that holds point, its spine, and links to each tap and feed.

    taps: [(tag, terminal box)] on this metal, each joined to the spine directly or by a strip;
    feeds: [(tag, x, y)] points on the net (labels, capacitor landings). Nodes are the taps' and
    feeds' x on the spine."""
    net = drawing.polygon_at(metal, *point)
    spine = spine_of(drawing, net)
    links = []
    for tag, (x1, y1, x2, y2) in taps:
        touch = net & drawing.box_region(x1, y1, x2, y2)
        if touch.is_empty():
            raise WiringError(f"{drawing.name}: {tag} does not touch the {name} net on {metal}")
        y = y1 if y1 > spine[3] else (y2 if y2 < spine[1] else (spine[1] + spine[3]) / 2)
        links.append({"tag": tag, "x": (x1 + x2) / 2, "link": vertical_link(drawing, net, spine, x1, x2, y, tag)})
    straps = straps_of(drawing, metal, spine)
    for tag, x, y, *on in feeds:
        if on and on[0] != metal:
            # a feed on an upper bar that straps the bus, such as a feeder joined to it at a few points
            bars = [k for k, strap in enumerate(straps) if strap["metal"] == on[0]
                    and strap["spine"][0] - 1e-6 <= x <= strap["spine"][2] + 1e-6
                    and strap["spine"][1] - 1e-6 <= y <= strap["spine"][3] + 1e-6]
            if not bars:
                raise WiringError(f"{drawing.name}: {tag} on {on[0]} lies on no strap of the {name} bus")
            straps[bars[0]].setdefault("feeds", []).append({"tag": tag, "x": x})
            continue
        if not spine[0] - 1e-6 <= x <= spine[2] + 1e-6:
            raise WiringError(f"{drawing.name}: {tag} at x {x:.3f} lies beyond the {name} bus")
        strip = None
        if not spine[1] - 1e-6 <= y <= spine[3] + 1e-6:
            # the strip's width at the feed point's height
            line = net & drawing.box_region(spine[0] - 1, y - 0.005, spine[2] + 1, y + 0.005)
            hits = [_box(p.bbox(), drawing.dbu) for p in line.each() if p.bbox().left * drawing.dbu <= x + 1e-6
                    and p.bbox().right * drawing.dbu >= x - 1e-6]
            if not hits:
                raise WiringError(f"{drawing.name}: {tag} is not on the {name} net")
            strip = vertical_link(drawing, net, spine, hits[0][0], hits[0][2], y, tag)
        links.append({"tag": tag, "x": x, "link": strip})
    return {"name": name, "metal": metal, "spine": spine, "links": links, "straps": straps}


def _clusters(boxes):
    """Groups of cut boxes along x, split where the gap between neighbours passes JOIN_GAP."""
    groups = []
    for box in sorted(boxes):
        if groups and box[0] - max(b[2] for b in groups[-1]) <= JOIN_GAP:
            groups[-1].append(box)
        else:
            groups.append([box])
    return groups


def plates(drawing):
    """Boxes of every cmim's TopMetal1 top plate."""
    found = []
    for cell, trans in drawing.devices("cmim"):
        found += drawing.device_boxes(cell, trans, GDS["TopMetal1"])
    return found


def through_plates(drawing, polygon, bar, tops, tol=1e-6):
    """A bar of an upper metal's polygon, run on along its band through each capacitor top plate that
    meets an end of it, spans the band and is part of the polygon, and on along the collinear bar beyond
    that plate: a strap that a plate splits is one strap, the plate a part of it. A plate at the strap's
    end with nothing of the band beyond it adds nothing."""
    x1, y1, x2, y2 = bar
    far = 1e4
    grown = True
    while grown:
        grown = False
        for top in tops:
            if not (top[1] <= y1 + tol and top[3] >= y2 - tol):
                continue
            if not (drawing.box_region(*top) - polygon).is_empty():
                continue
            for side in (1, -1):
                end = x2 if side > 0 else x1
                edge = top[2] if side > 0 else top[0]
                if not top[0] - tol <= end <= top[2] + tol or (edge - end) * side <= tol:
                    continue
                probe = drawing.box_region(edge, y1, edge + far, y2) if side > 0 else \
                    drawing.box_region(edge - far, y1, edge, y2)
                beyond = [_box(p.bbox(), drawing.dbu) for p in (polygon & probe).merged().each()]
                beyond = [b for b in beyond if abs((b[0] if side > 0 else b[2]) - edge) < 2 * drawing.dbu
                          and b[1] <= y1 + tol and b[3] >= y2 - tol]
                if not beyond:
                    continue
                if side > 0:
                    x2 = beyond[0][2]
                else:
                    x1 = beyond[0][0]
                grown = True
    return (x1, y1, x2, y2)


def straps_of(drawing, metal, spine):
    """Bars on upper metals that run along a spine and are joined to it by stacks of cuts.

    Each is {"metal", "spine", "joins": [{"x", "r", "below"}]}: a join's r is its via stack's resistance
    from the level it stands on, each level's cuts in parallel, and below is that level: None for the
    spine, else the index of the strap it stands on. A stack goes on up through a strap where cuts
    continue above it within a join's reach, so that one stack can join a feeder and a strap above it.
    A stack that stops short of a long bar joins nothing. A TopMetal1 strap drawn as collinear bars
    joined through a capacitor's top plate is one strap over its whole run (through_plates)."""
    straps = []
    level = METALS.index(metal)
    tops = plates(drawing)
    reach = drawing.box_region(*spine)
    # [(x, r since the level below, region of the stack's top cuts, level below)] for each group of
    # cuts standing on the spine
    cuts = drawing.flat(CUTS[metal]) & reach if metal in CUTS else drawing.db.Region()
    stacks = []
    for group in _clusters([_box(p.bbox(), drawing.dbu) for p in cuts.each()]):
        region = drawing.db.Region()
        for box in group:
            region.insert(drawing.box_region(*box))
        x = sum((b[0] + b[2]) / 2 for b in group) / len(group)
        stacks.append((x, CUT_OHM[metal] / len(group), region, None))
    for upper in METALS[level + 1:]:
        found, rising = {}, []
        shapes = drawing.flat(GDS[upper])
        for x, r, region, below in stacks:
            for polygon in shapes.interacting(region).each():
                slabs = drawing.db.Region(polygon).decompose_trapezoids_to_region(drawing.db.Polygon.TD_htrapezoids)
                widest = max((_box(p.bbox(), drawing.dbu) for p in slabs.each()), key=lambda b: b[2] - b[0])
                on = drawing.db.Region(polygon)
                if upper == "TopMetal1":
                    widest = through_plates(drawing, on, widest, tops)
                if widest[2] - widest[0] >= STRAP_SHARE * (spine[2] - spine[0]):
                    found.setdefault(widest, []).append({"x": x, "r": r, "below": below})
                    nxt, r_next = ("strap", widest), 0.0
                    # on a long bar the stack goes on only where cuts stand within a join's reach
                    foot = _box(region.bbox(), drawing.dbu)
                    on = on & drawing.box_region(foot[0] - JOIN_GAP, foot[1] - JOIN_GAP,
                                                 foot[2] + JOIN_GAP, foot[3] + JOIN_GAP)
                else:
                    nxt, r_next = below, r
                if upper in CUTS:
                    above = drawing.flat(CUTS[upper]) & on
                    if not above.is_empty():
                        rising.append((x, r_next + CUT_OHM[upper] / above.count(), above, nxt))
        index = {}
        for bar, joins in found.items():
            index[bar] = len(straps)
            straps.append({"metal": upper, "spine": bar, "joins": sorted(joins, key=lambda j: j["x"])})
        stacks = [(x, r, region, index[nxt[1]] if isinstance(nxt, tuple) else nxt)
                  for x, r, region, nxt in rising]
        if not stacks:
            break
    return straps


def _inside(box, x, y, tol=1e-6):
    return box[0] - tol <= x <= box[2] + tol and box[1] - tol <= y <= box[3] + tol


def cross_width(drawing, net, x, y, axis):
    """Width of the net's metal through the point (x, y), across a leg that runs along axis."""
    far = 1e4
    thin = 2 * drawing.dbu
    if axis == "x":
        line = net & drawing.box_region(x - thin, y - far, x + thin, y + far)
    else:
        line = net & drawing.box_region(x - far, y - thin, x + far, y + thin)
    for polygon in line.each():
        box = _box(polygon.bbox(), drawing.dbu)
        if _inside(box, x, y, 2 * thin):
            return box[3] - box[1] if axis == "x" else box[2] - box[0]
    return 0.0


SAMPLES = 8           # cross-sections a leg is read at: its resistance is their series sum


def _leg(drawing, net, a, b, axis):
    """A straight leg from point a to point b along axis, read from the net: (length, width), or None
    where a point of it has no metal. The width is the harmonic mean of SAMPLES cross-sections, so
    that a leg that narrows on the way keeps its series resistance."""
    k = 0 if axis == "x" else 1
    length = abs(b[k] - a[k])
    if length < 1e-3:
        return 0.0, 0.0
    inverse = 0.0
    for i in range(SAMPLES):
        t = (i + 0.5) / SAMPLES
        x, y = a[0] + t * (b[0] - a[0]), a[1] + t * (b[1] - a[1])
        w = cross_width(drawing, net, x, y, axis)
        if w <= 0:
            return None
        inverse += 1 / w / SAMPLES
    return length, 1 / inverse


def route(drawing, net, metal, start, end, what):
    """Straight legs of one net's metal from the edge of the box start to the point end: one leg where
    end lies across from a side of start, else two (along x then y, or along y then x, whichever the
    metal holds). [{"metal", "axis", "a", "b", "length", "width"}]: the metal from a to b as a bar."""
    cx, cy = (start[0] + start[2]) / 2, (start[1] + start[3]) / 2
    ex, ey = end

    def edge_point(target):
        """Where a straight line from the box toward target leaves it."""
        tx, ty = target
        if start[1] - 1e-6 <= ty <= start[3] + 1e-6:
            return (min(max(tx, start[0]), start[2]), ty)
        return (tx if start[0] - 1e-6 <= tx <= start[2] + 1e-6 else cx, min(max(ty, start[1]), start[3]))

    if _inside(start, ex, ey):
        return []
    plans = []
    if start[1] - 1e-6 <= ey <= start[3] + 1e-6:
        plans.append([(edge_point(end), end, "x")])
    elif start[0] - 1e-6 <= ex <= start[2] + 1e-6:
        plans.append([(edge_point(end), end, "y")])
    else:
        plans.append([((start[2] if ex > cx else start[0], cy), (ex, cy), "x"), ((ex, cy), end, "y")])
        plans.append([((cx, start[3] if ey > cy else start[1]), (cx, ey), "y"), ((cx, ey), end, "x")])
    for plan in plans:
        legs = []
        for a, b, axis in plan:
            leg = _leg(drawing, net, a, b, axis)
            if leg is None:
                break
            if leg[0] > 0:
                legs.append({"metal": metal, "axis": axis, "a": list(a), "b": list(b),
                             "length": leg[0], "width": leg[1]})
        else:
            return legs
    raise WiringError(f"{drawing.name}: {what} has no straight {metal} path from ({cx:.2f}, {cy:.2f}) "
                      f"to ({ex:.2f}, {ey:.2f})")


def _descend(drawing, cuts, upper, where):
    """Follow a via stack down from the metal upper, whose cuts below it are the region cuts, one level
    at a time: yields (metal, polygon region, resistance so far). Each level's cuts are those under the
    stack's polygon within a join's reach of the cuts above, so that a long bar's other stacks are not
    taken for this one."""
    r = 0.0
    while True:
        lower = METALS[METALS.index(upper) - 1]
        r += CUT_OHM[lower] / cuts.count()
        polygon = drawing.flat(GDS[lower]).interacting(cuts)
        if polygon.is_empty():
            raise WiringError(f"{drawing.name}: {where} has cuts from {upper} onto no {lower}")
        yield lower, polygon, r
        if lower not in CUTS or METALS.index(lower) == 0:
            return
        foot = _box(cuts.bbox(), drawing.dbu)
        below = METALS[METALS.index(lower) - 1]
        cuts = drawing.flat(CUTS[below]) & polygon & drawing.box_region(
            foot[0] - JOIN_GAP, foot[1] - JOIN_GAP, foot[2] + JOIN_GAP, foot[3] + JOIN_GAP)
        if cuts.is_empty():
            raise WiringError(f"{drawing.name}: {where} has no cut from {lower} down to {below}")
        upper = lower


def capacitor(drawing, cell, trans, bus, net_bus):
    """Where a cmim's top plate comes onto a bus, read along its drawn TopMetal1, or None where it comes
    onto another net.

    The landing is where the plate's TopMetal1 meets a TopMetal1 strap of the bus, or else the via
    stack nearest the plate under that TopMetal1, followed down to the bus or one of its straps.
    Returns {"x", "y", "on", "legs", "via_r", "w", "l", "mim", "bottom"}: legs are the TopMetal1 from
    the plate's edge to the landing (in series with the capacitor), via_r the stack's resistance."""
    mim = drawing.device_boxes(cell, trans, MIM)
    plate = drawing.device_boxes(cell, trans, GDS["TopMetal1"])
    bottom = drawing.device_boxes(cell, trans, GDS["Metal5"])
    if not mim or not plate or not bottom:
        raise WiringError(f"{drawing.name}: a cmim without its MIM, TopMetal1 plate or Metal5 bottom plate")
    mim, plate = mim[0], plate[0]
    where = f"the cmim at ({mim[0]:.2f}, {mim[1]:.2f})"
    plate_region = drawing.box_region(*plate)
    net = drawing.flat(GDS["TopMetal1"]).interacting(plate_region)
    found = {"w": mim[2] - mim[0], "l": mim[3] - mim[1], "mim": list(mim), "plate": list(plate)}
    for strap in bus.get("straps", []):
        if strap["metal"] != "TopMetal1":
            continue
        band = strap["spine"]
        band_region = drawing.box_region(*band)
        if (net & band_region).is_empty():
            continue
        yc = (band[1] + band[3]) / 2
        if not (plate_region.sized(1) & band_region).is_empty():
            # the plate sits on the strap: beside its end, at the plate's edge that faces the strap;
            # above or below it, across from the plate's middle
            if plate[1] < band[3] and plate[3] > band[1]:
                x = plate[2] if band[2] - plate[2] > plate[0] - band[0] else plate[0]
                if band[0] < plate[0] - 1e-6 and band[2] > plate[2] + 1e-6:
                    # the strap runs on through the plate to both sides: the plate's middle
                    x = (plate[0] + plate[2]) / 2
            else:
                x = (plate[0] + plate[2]) / 2
            x = min(max(x, band[0]), band[2])
            return dict(found, x=x, y=yc, on="TopMetal1", legs=[], via_r=0.0)
        pieces = [drawing.db.Region(p) for p in ((net - plate_region) - band_region).each()]
        near = plate_region.sized(1)
        joined = [p for p in pieces if not (p & near).is_empty() and not (p.sized(1) & band_region).is_empty()]
        if not joined:
            raise WiringError(f"{drawing.name}: {where} shares its TopMetal1 with the {bus['name']} strap, "
                              "but no piece of it runs from the plate to the strap")
        path = max(joined, key=lambda p: p.area())
        meet = _box((path.sized(1) & band_region).bbox(), drawing.dbu)
        x = min(max((meet[0] + meet[2]) / 2, band[0]), band[2])
        if meet[2] - meet[0] <= 2 * drawing.dbu:
            # the path meets an end of the strap
            x = band[0] if abs(x - band[0]) < abs(x - band[2]) else band[2]
        y = (meet[1] + meet[3]) / 2
        legs = route(drawing, net, "TopMetal1", plate, (x, y), where)
        return dict(found, x=x, y=yc, on="TopMetal1", legs=legs, via_r=0.0)
    # the via stack nearest the plate under its TopMetal1
    cuts = drawing.flat(CUTS["Metal5"]) & (net - plate_region)
    if cuts.is_empty():
        raise WiringError(f"{drawing.name}: {where} has no cut from TopMetal1 down to Metal5")
    cx, cy = (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2
    groups = []
    for box in sorted((_box(p.bbox(), drawing.dbu) for p in cuts.each()), key=lambda b: (b[0], b[1])):
        for group in groups:
            if any(abs(box[0] - g[0]) <= JOIN_GAP + (g[2] - g[0]) and abs(box[1] - g[1]) <= JOIN_GAP + (g[3] - g[1])
                   for g in group):
                group.append(box)
                break
        else:
            groups.append([box])

    def centre(group):
        return (sum(b[0] + b[2] for b in group) / 2 / len(group), sum(b[1] + b[3] for b in group) / 2 / len(group))

    group = min(groups, key=lambda g: math.hypot(centre(g)[0] - cx, centre(g)[1] - cy))
    x, y = centre(group)
    stack = drawing.db.Region()
    for box in group:
        stack.insert(drawing.box_region(*box))
    for metal, polygon, r in _descend(drawing, stack, "TopMetal1", where):
        on_strap = [s for s in bus.get("straps", []) if s["metal"] == metal
                    and not (polygon & drawing.box_region(*s["spine"])).is_empty()]
        if on_strap:
            band = on_strap[0]["spine"]
            landing = dict(found, x=min(max(x, band[0]), band[2]), y=(band[1] + band[3]) / 2, on=metal, via_r=r)
            break
        if metal == bus["metal"]:
            if (polygon & net_bus).is_empty():
                return None
            landing = dict(found, x=x, y=y, on=metal, via_r=r)
            break
    else:
        return None
    landing["legs"] = route(drawing, net, "TopMetal1", plate, (x, y), where)
    return landing


def ground_return(drawing, cap, reference):
    """The drawn path from a cmim's Metal5 bottom plate to a vss label on its net, or None where no vss
    label is on it. Of several, the label nearest the reference point (the e1 port) is taken, so that
    the path runs as far toward the stack's emitter as it is drawn. A label on another metal counts
    where a via stack at the label joins it to the bottom plate's Metal5.

    Returns {"x", "y", "metal", "legs", "via_r", "gap_um"}: legs on Metal5 from the MIM's edge to
    the label, via_r the label's stack, gap_um the straight distance from the label to the reference,
    which nothing drawn in the cell bridges."""
    mim = cap["mim"]
    net = drawing.polygon_at("Metal5", (mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2)
    ends = []
    for metal, x, y in drawing.labels("vss"):
        point = drawing.box_region(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
        if metal == "Metal5":
            if not (net & point).is_empty():
                ends.append((metal, x, y, 0.0))
            continue
        # a via stack from the label's metal up or down to Metal5 at the label
        i, j = sorted((METALS.index(metal), METALS.index("Metal5")))
        r, joined = 0.0, True
        for level in METALS[i:j]:
            reach = drawing.box_region(x - JOIN_GAP, y - JOIN_GAP, x + JOIN_GAP, y + JOIN_GAP)
            shape = drawing.flat(GDS[level]) & point
            cuts = drawing.flat(CUTS[level]) & reach
            if shape.is_empty() or cuts.is_empty():
                joined = False
                break
            r += CUT_OHM[level] / cuts.count()
        if joined and not (net & point).is_empty():
            ends.append((metal, x, y, r))
    if not ends:
        return None
    rx, ry = reference
    metal, x, y, r = min(ends, key=lambda e: math.hypot(e[1] - rx, e[2] - ry))
    legs = route(drawing, net, "Metal5", mim, (x, y), f"the return of the cmim at ({mim[0]:.2f}, {mim[1]:.2f})")
    return {"x": x, "y": y, "metal": metal, "legs": legs, "via_r": r, "gap_um": math.hypot(x - rx, y - ry)}


def read_stack(path, cell):
    """Bus models of the output stack's Q1 row (b1, e1) and Q2 row (b2 with its Ck, and the c1 tie)."""
    drawing = Drawing(path, cell)
    rows = npn_rows(drawing)
    if len(rows) < 2:
        raise WiringError(f"{cell}: {len(rows)} rows of npn13G2, two or more needed")

    def label(name, metal):
        found = [l for l in drawing.labels(name) if l[0] == metal]
        if not found:
            raise WiringError(f"{cell}: no {metal} label {name}")
        return found

    q1, q2 = rows[0], rows[1]
    b1 = drawing.labels("b1")
    if not b1:
        raise WiringError(f"{cell}: no Metal1 label b1, nor one on a strap above it")
    e1 = [l for l in drawing.labels("e1") if l[0] != "Metal1"]
    if not e1:
        raise WiringError(f"{cell}: no Metal2 label e1, nor one on a strap above it")
    b2 = label("b2", "Metal1")
    c1 = label("c1", "Metal2")
    buses = {
        "b1": read_bus(drawing, "b1", "Metal1", ((q1[0]["B"][0] + q1[0]["B"][2]) / 2, (q1[0]["B"][1] + q1[0]["B"][3]) / 2),
                       [(f"q1_{i}", d["B"]) for i, d in enumerate(q1)],
                       [(f"feed_b1_{k}", x, y, m) for k, (m, x, y) in enumerate(b1)]),
        "e1": read_bus(drawing, "e1", "Metal2", ((q1[0]["E"][0] + q1[0]["E"][2]) / 2, (q1[0]["E"][1] + q1[0]["E"][3]) / 2),
                       [(f"q1_{i}", d["E"]) for i, d in enumerate(q1)],
                       [(f"feed_e1_{k}", x, y, m) for k, (m, x, y) in enumerate(e1)]),
        "c1": read_bus(drawing, "c1", "Metal2", c1[0][1:], [(f"q2_{i}", d["E"]) for i, d in enumerate(q2)]),
    }
    # each Ck where its TopMetal1 meets b2 or a strap of it, and its drawn return to vss
    taps_b2 = [(f"q2_{i}", d["B"]) for i, d in enumerate(q2)]
    bare = read_bus(drawing, "b2", "Metal1", b2[0][1:], taps_b2)
    net_b2 = drawing.polygon_at("Metal1", *b2[0][1:])
    caps = [c for c in (capacitor(drawing, cell_, trans, bare, net_b2) for cell_, trans in drawing.devices("cmim"))
            if c is not None]
    if not caps:
        raise WiringError(f"{cell}: no cmim lands on the b2 bus")
    feeds = [(f"ck_{k}", c["x"], c["y"], c["on"]) for k, c in enumerate(caps)]
    buses["b2"] = read_bus(drawing, "b2", "Metal1", b2[0][1:], taps_b2, feeds)
    reference = min(((x, y) for _, x, y in e1), key=lambda p: p[1])
    for k, c in enumerate(caps):
        c["tag"] = f"ck_{k}"
        c["return"] = ground_return(drawing, c, reference)
    buses["b2"]["caps"] = caps
    # the c1 tie takes each Q1 collector's current at its column
    buses["c1"]["columns"] = [d["x"] for d in q1]
    return {"gds": path, "cell": cell, "instances": len(q1), "rows": {"q1": ["b1", "e1"], "q2": ["b2", "c1"]},
            "buses": buses}


def read_collector_bus(path, cell):
    """The c3 bus of a drawn stack: the bus over the top row's collectors, read on the metal of its
    labelled tabs, with a strip from each collector's cuts and a link to each tab's label. A bar of the
    bus's own outline on a metal above it, joined to it by cuts along its length, is one conductor with
    it (a stacked bus, bus["stack"]), not a strap."""
    drawing = Drawing(path, cell)
    rows = npn_rows(drawing)
    if len(rows) < 3:
        raise WiringError(f"{cell}: {len(rows)} rows of npn13G2, three needed")
    labels = drawing.labels("c3")
    lowest = min((METALS.index(m) for m, _, _ in labels), default=None)
    if lowest is None:
        raise WiringError(f"{cell}: no label c3")
    metal = METALS[lowest]
    feeds = sorted({(round(x, 4), round(y, 4)) for m, x, y in labels if m == metal})
    net = drawing.polygon_at(metal, *feeds[0])
    # each collector's strip on the bus's metal: the net over the column of its Metal1 C strip, tapped
    # at the middle of the cuts under it
    spine = spine_of(drawing, net)
    taps = []
    for i, device in enumerate(rows[-1]):
        c = device["C"]
        strip = net & drawing.box_region(c[0], c[1], c[2], spine[1])
        if strip.is_empty():
            raise WiringError(f"{cell}: the collector of q3_{i} does not reach the c3 bus on {metal}")
        cuts = drawing.flat(CUTS[METALS[lowest - 1]]) & strip if lowest > 0 else drawing.db.Region()
        if cuts.is_empty():
            raise WiringError(f"{cell}: the c3 strip of q3_{i} has no cut down to its collector")
        sx1, sy1, sx2, _ = _box(strip.bbox(), drawing.dbu)
        cy = (cuts.bbox().bottom + cuts.bbox().top) / 2 * drawing.dbu
        taps.append((f"q3_{i}", (sx1, sy1, sx2, cy)))
    bus = read_bus(drawing, "c3", metal, feeds[0], taps, [(f"feed_c3_{k}", x, y) for k, (x, y) in enumerate(feeds)])
    stacked = [s for s in bus["straps"] if all(abs(a - b) < 0.01 for a, b in zip(s["spine"], bus["spine"]))]
    if stacked:
        bus["stack"] = [metal] + [s["metal"] for s in stacked]
        bus["straps"] = [s for s in bus["straps"] if s not in stacked]
    if bus["straps"]:
        raise WiringError(f"{cell}: the c3 bus has a strap that is not its own outline; the reader takes none")
    return bus


def summary(model):
    """Lines that say where each Ck was read and what lies in series with it."""
    lines = []
    for cap in model["buses"]["b2"].get("caps", []):
        r, l = series(cap["legs"], cap["via_r"])
        lines.append(f"{cap['tag']} ({cap['w']:.2f} by {cap['l']:.2f} um) lands on b2's {cap['on']} at x {cap['x']:.3f} um "
                     f"(b2 runs {model['buses']['b2']['spine'][0]:.3f} to {model['buses']['b2']['spine'][2]:.3f} um): "
                     f"{r:.4g} ohm and {l * 1e12:.3g} pH from its plate, {len(cap['legs'])} TopMetal1 legs, "
                     f"{cap['via_r']:.3g} ohm of cuts")
        ret = cap["return"]
        if ret is None:
            lines.append(f"{cap['tag']} return: no vss label on its bottom plate's Metal5; the bottom plate is ideal ground")
        else:
            r, l = series(ret["legs"], ret["via_r"])
            lines.append(f"{cap['tag']} return: to the {ret['metal']} vss label at ({ret['x']:.2f}, {ret['y']:.2f}), "
                         f"{r:.4g} ohm and {l * 1e12:.3g} pH; that label is {ret['gap_um']:.1f} um from the e1 port, "
                         "not drawn")
    for name, bus in model["buses"].items():
        for k, strap in enumerate(bus.get("straps", [])):
            lines.append(f"{name} strap{k} on {strap['metal']}: joins at "
                         + ", ".join(f"{j['x']:.2f}" + ("" if j.get("below") is None else f" (on strap{j['below']})")
                                     for j in strap["joins"]))
    return lines


def series(legs, via_r):
    """Resistance (ohm) and partial self inductance (H) of a path's legs and cuts in series."""
    r, l = via_r, 0.0
    for leg in legs:
        r += resistance(leg["metal"], leg["length"], leg["width"])
        l += bar_inductance(leg["length"], leg["width"], THICKNESS[leg["metal"]])
    return r, l


# the network of a row

def _bar_length(a, b):
    return abs(b - a)


def _path(name, start, end, legs, via_r):
    """Elements of a path in series from node start to node end: its cuts, then each leg as a bar."""
    parts = ([("via", via_r, 1e-15)] if via_r > 0 else []) + [
        (f"leg{i}", resistance(leg["metal"], leg["length"], leg["width"]),
         bar_inductance(leg["length"], leg["width"], THICKNESS[leg["metal"]])) for i, leg in enumerate(legs)]
    if not parts:
        # the plate sits on its landing: a short
        parts = [("short", 1e-6, 1e-15)]
    elements, node = [], start
    for i, (part, r, l) in enumerate(parts):
        after = end if i == len(parts) - 1 else f"{start}_{name}_{i}"
        elements.append((f"{name}_{part}", node, after, r, l))
        node = after
    return elements


def network(buses, prefix):
    """Series R and L between a bus's nodes, the links to taps and feeds, and the mutual coupling of
    the spines' segments.

    Returns (elements, couplings, nodes): elements [(name, node1, node2, R ohm, L H)], couplings
    [(name1, name2, k)], and nodes {bus: {tag: node}, bus + ":spine": {x: node}}."""
    elements, lines, nodes = [], [], {}
    for bus in buses:
        metal, (x1, y1, x2, y2) = bus["metal"], bus["spine"]
        sheet, thickness, height = bus_conductor(bus, None)
        width = y2 - y1
        joins = [join for strap in bus.get("straps", []) for join in strap["joins"]]
        xs = sorted({round(link["x"], 4) for link in bus["links"]} | {round(j["x"], 4) for j in joins})
        spine_node = {x: f"{prefix}{bus['name']}_s{i}" for i, x in enumerate(xs)}
        for i, (a, b) in enumerate(zip(xs, xs[1:])):
            name = f"{bus['name']}_seg{i}"
            elements.append((name, spine_node[a], spine_node[b], sheet * resistance(metal, b - a, width) / SHEET[metal],
                             bar_inductance(b - a, width, thickness)))
            lines.append((name, a, b, (y1 + y2) / 2, height, width, thickness))
        nodes[bus["name"]] = {}
        nodes[bus["name"] + ":spine"] = spine_node
        for link in bus["links"]:
            at = spine_node[round(link["x"], 4)]
            if link["link"] is None:
                nodes[bus["name"]][link["tag"]] = at
                continue
            length, width_link = link["link"]
            end = f"{prefix}{bus['name']}_{link['tag']}"
            link_sheet, link_thickness, _ = bus_conductor(bus, link["tag"].startswith("feed"))
            elements.append((f"{bus['name']}_{link['tag']}", at, end,
                             link_sheet * resistance(metal, length, width_link) / SHEET[metal],
                             bar_inductance(length, width_link, link_thickness)))
            nodes[bus["name"]][link["tag"]] = end
        strap_nodes = []
        for k, strap in enumerate(bus.get("straps", [])):
            s_metal, (s1, t1, s2, t2) = strap["metal"], strap["spine"]
            strap_xs = sorted({round(j["x"], 4) for j in strap["joins"]} |
                              {round(f["x"], 4) for f in strap.get("feeds", [])})
            strap_node = {x: f"{prefix}{bus['name']}_strap{k}_s{i}" for i, x in enumerate(strap_xs)}
            strap_nodes.append(strap_node)
            for i, (a, b) in enumerate(zip(strap_xs, strap_xs[1:])):
                name = f"{bus['name']}_strap{k}_seg{i}"
                elements.append((name, strap_node[a], strap_node[b], resistance(s_metal, b - a, t2 - t1),
                                 bar_inductance(b - a, t2 - t1, THICKNESS[s_metal])))
                lines.append((name, a, b, (t1 + t2) / 2, centre_height(s_metal), t2 - t1, THICKNESS[s_metal]))
            for feed in strap.get("feeds", []):
                nodes[bus["name"]][feed["tag"]] = strap_node[round(feed["x"], 4)]
        for k, strap in enumerate(bus.get("straps", [])):
            for i, join in enumerate(strap["joins"]):
                x = round(join["x"], 4)
                below = join.get("below")
                if below is None:
                    start = spine_node[x]
                elif x in strap_nodes[below]:
                    start = strap_nodes[below][x]
                else:
                    raise WiringError(f"{bus['name']}: a join at x {x} stands on strap{below}, which has no node there")
                # a via stack: its resistance, and an inductance too small to matter beside the bars
                elements.append((f"{bus['name']}_strap{k}_join{i}", start, strap_nodes[k][x], join["r"], 1e-15))
        # each capacitor: the drawn metal from its landing to its top plate, and from its bottom plate
        # to vss where that is drawn (ideal ground where not); these legs' mutual coupling is left out
        for cap in bus.get("caps", []):
            tag = cap["tag"]
            landing = nodes[bus["name"]][tag]
            nodes[bus["name"]][f"{tag}_landing"] = landing
            top = f"{prefix}{bus['name']}_{tag}_top"
            elements += _path(f"{bus['name']}_{tag}_to", landing, top, cap["legs"], cap["via_r"])
            nodes[bus["name"]][tag] = top
            ret = cap.get("return")
            if ret is None:
                nodes[bus["name"]][f"{tag}_bottom"] = "0"
            else:
                bottom = f"{prefix}{bus['name']}_{tag}_bottom"
                elements += _path(f"{bus['name']}_{tag}_gnd", bottom, "0", ret["legs"], ret["via_r"])
                nodes[bus["name"]][f"{tag}_bottom"] = bottom
    couplings = []
    inductance = {e[0]: e[4] for e in elements}
    for i, (n1, a1, b1, y1, z1, w1, t1) in enumerate(lines):
        for n2, a2, b2, y2, z2, w2, t2 in lines[i + 1:]:
            d = math.hypot(y1 - y2, z1 - z2)
            if d < 1e-6:
                d = gmd_rectangle(w1, t1)
            k = mutual_parallel(a1, b1, a2, b2, d) / math.sqrt(inductance[n1] * inductance[n2])
            couplings.append((n1, n2, k))
    check_definite(elements, couplings)
    return elements, couplings, nodes


def check_definite(elements, couplings):
    """Refuse an inductance matrix that is not positive definite: ngspice would run it and oscillate."""
    import numpy as np
    names = [e[0] for e in elements]
    index = {n: i for i, n in enumerate(names)}
    matrix = np.diag([e[4] for e in elements])
    for a, b, k in couplings:
        m = k * math.sqrt(matrix[index[a], index[a]] * matrix[index[b], index[b]])
        matrix[index[a], index[b]] = matrix[index[b], index[a]] = m
    if np.linalg.eigvalsh(matrix).min() <= 0:
        raise WiringError("the partial inductance matrix is not positive definite")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bus R and L of a drawn stack, from its GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True, help="JSON file of the buses")
    args = parser.parse_args(argv)
    try:
        model = read_stack(args.gds, args.cell)
        for row, names in model["rows"].items():
            network([model["buses"][n] for n in names], f"{row}_")
    except WiringError as e:
        print(f"wiring: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        json.dump(model, f, indent=1)
    print(f"wiring: {args.cell}: {model['instances']} instances a row, buses {', '.join(model['buses'])}: "
          f"written to {os.path.relpath(args.out)}")
    for line in summary(model):
        print(f"wiring: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
