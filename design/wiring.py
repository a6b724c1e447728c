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


def straps_of(drawing, metal, spine):
    """Bars on upper metals that run along a spine and are joined to it by stacks of cuts.

    Each is {"metal", "spine", "joins": [{"x", "r"}]}: a join's r is its via stack's resistance, each
    level's cuts in parallel. A stack that stops short of a long bar joins nothing."""
    straps = []
    level = METALS.index(metal)
    reach = drawing.box_region(*spine)
    # [(x, r so far, region of the stack's top)] for each group of cuts standing on the spine
    cuts = drawing.flat(CUTS[metal]) & reach if metal in CUTS else drawing.db.Region()
    stacks = []
    for group in _clusters([_box(p.bbox(), drawing.dbu) for p in cuts.each()]):
        region = drawing.db.Region()
        for box in group:
            region.insert(drawing.box_region(*box))
        x = sum((b[0] + b[2]) / 2 for b in group) / len(group)
        stacks.append((x, CUT_OHM[metal] / len(group), region))
    for upper in METALS[level + 1:]:
        below = METALS[METALS.index(upper) - 1]
        found, rising = {}, []
        shapes = drawing.flat(GDS[upper])
        for x, r, region in stacks:
            for polygon in shapes.interacting(region).each():
                slabs = drawing.db.Region(polygon).decompose_trapezoids_to_region(drawing.db.Polygon.TD_htrapezoids)
                widest = max((_box(p.bbox(), drawing.dbu) for p in slabs.each()), key=lambda b: b[2] - b[0])
                if widest[2] - widest[0] >= STRAP_SHARE * (spine[2] - spine[0]):
                    found.setdefault(widest, []).append({"x": x, "r": r})
                elif upper in CUTS:
                    above = drawing.flat(CUTS[upper]) & drawing.db.Region(polygon)
                    if not above.is_empty():
                        rising.append((x, r + CUT_OHM[upper] / above.count(), above))
        for bar, joins in found.items():
            if len(joins) >= 1:
                straps.append({"metal": upper, "spine": bar, "joins": sorted(joins, key=lambda j: j["x"])})
        stacks = rising
        if not stacks:
            break
    return straps


def capacitor_landings(drawing, bus_metal="Metal1"):
    """[(x, y, w, l)] where each cmim's top plate comes down to bus_metal, with the MIM's sides."""
    landings = []
    for cell, trans in drawing.devices("cmim"):
        mim = drawing.device_boxes(cell, trans, MIM)
        plate = drawing.device_boxes(cell, trans, GDS["TopMetal1"])
        if not mim or not plate:
            raise WiringError(f"{drawing.name}: a cmim without its MIM or TopMetal1 plate")
        net = drawing.flat(GDS["TopMetal1"]).interacting(drawing.box_region(*plate[0]))
        upper = "TopMetal1"
        for lower in reversed(METALS[:METALS.index(upper)]):
            cuts = drawing.flat(CUTS[lower]).interacting(net)
            if cuts.is_empty():
                raise WiringError(f"{drawing.name}: the cmim at ({mim[0][0]:.2f}, {mim[0][1]:.2f}) has no "
                                  f"cut from {upper} down to {lower}")
            net = drawing.flat(GDS[lower]).interacting(cuts)
            upper = lower
            if lower == bus_metal:
                box = _box(cuts.bbox(), drawing.dbu)
                landings.append(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2,
                                 mim[0][2] - mim[0][0], mim[0][3] - mim[0][1]))
                break
    return landings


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
    net_b2 = drawing.polygon_at("Metal1", *b2[0][1:])
    caps = [c for c in capacitor_landings(drawing)
            if not (net_b2 & drawing.box_region(c[0] - 0.01, c[1] - 0.01, c[0] + 0.01, c[1] + 0.01)).is_empty()]
    if not caps:
        raise WiringError(f"{cell}: no cmim lands on the b2 bus")
    buses["b2"] = read_bus(drawing, "b2", "Metal1", b2[0][1:], [(f"q2_{i}", d["B"]) for i, d in enumerate(q2)],
                           [(f"ck_{k}", x, y) for k, (x, y, _, _) in enumerate(caps)])
    buses["b2"]["caps"] = [{"tag": f"ck_{k}", "w": w, "l": l} for k, (_, _, w, l) in enumerate(caps)]
    # the c1 tie takes each Q1 collector's current at its column
    buses["c1"]["columns"] = [d["x"] for d in q1]
    return {"gds": path, "cell": cell, "instances": len(q1), "rows": {"q1": ["b1", "e1"], "q2": ["b2", "c1"]},
            "buses": buses}


# the network of a row

def _bar_length(a, b):
    return abs(b - a)


def network(buses, prefix):
    """Series R and L between a bus's nodes, the links to taps and feeds, and the mutual coupling of
    the spines' segments.

    Returns (elements, couplings, nodes): elements [(name, node1, node2, R ohm, L H)], couplings
    [(name1, name2, k)], and nodes {bus: {tag: node}, bus + ":spine": {x: node}}."""
    elements, lines, nodes = [], [], {}
    for bus in buses:
        metal, (x1, y1, x2, y2) = bus["metal"], bus["spine"]
        width, thickness = y2 - y1, THICKNESS[metal]
        joins = [join for strap in bus.get("straps", []) for join in strap["joins"]]
        xs = sorted({round(link["x"], 4) for link in bus["links"]} | {round(j["x"], 4) for j in joins})
        spine_node = {x: f"{prefix}{bus['name']}_s{i}" for i, x in enumerate(xs)}
        for i, (a, b) in enumerate(zip(xs, xs[1:])):
            name = f"{bus['name']}_seg{i}"
            elements.append((name, spine_node[a], spine_node[b], resistance(metal, b - a, width),
                             bar_inductance(b - a, width, thickness)))
            lines.append((name, a, b, (y1 + y2) / 2, centre_height(metal), width, thickness))
        nodes[bus["name"]] = {}
        nodes[bus["name"] + ":spine"] = spine_node
        for link in bus["links"]:
            at = spine_node[round(link["x"], 4)]
            if link["link"] is None:
                nodes[bus["name"]][link["tag"]] = at
                continue
            length, width_link = link["link"]
            end = f"{prefix}{bus['name']}_{link['tag']}"
            elements.append((f"{bus['name']}_{link['tag']}", at, end, resistance(metal, length, width_link),
                             bar_inductance(length, width_link, thickness)))
            nodes[bus["name"]][link["tag"]] = end
        for k, strap in enumerate(bus.get("straps", [])):
            s_metal, (s1, t1, s2, t2) = strap["metal"], strap["spine"]
            strap_xs = sorted({round(j["x"], 4) for j in strap["joins"]} |
                              {round(f["x"], 4) for f in strap.get("feeds", [])})
            strap_node = {x: f"{prefix}{bus['name']}_strap{k}_s{i}" for i, x in enumerate(strap_xs)}
            for i, (a, b) in enumerate(zip(strap_xs, strap_xs[1:])):
                name = f"{bus['name']}_strap{k}_seg{i}"
                elements.append((name, strap_node[a], strap_node[b], resistance(s_metal, b - a, t2 - t1),
                                 bar_inductance(b - a, t2 - t1, THICKNESS[s_metal])))
                lines.append((name, a, b, (t1 + t2) / 2, centre_height(s_metal), t2 - t1, THICKNESS[s_metal]))
            for feed in strap.get("feeds", []):
                nodes[bus["name"]][feed["tag"]] = strap_node[round(feed["x"], 4)]
            for i, join in enumerate(strap["joins"]):
                x = round(join["x"], 4)
                # a via stack: its resistance, and an inductance too small to matter beside the bars
                elements.append((f"{bus['name']}_strap{k}_join{i}", spine_node[x], strap_node[x], join["r"], 1e-15))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
