"""papstack28 macro: every drawn leaf cell placed by instance from its GDS in build/gds/, the eight coils' sites,
the vcc and vss rails, the wiring and the pins; writes build/gds/papstack28_macro.gds, doc/layout_papstack28_macro.png
and the LEF abstract build/lef/papstack28_macro.lef (run by `make gds` after the leaf cells).

Ports: each leaf cell's ports rise to TopMetal2, which no leaf cell uses, on a via stack placed where every metal
between is clear of the cell's other nets (or at the end of a straight piece of the port's own metal run out past
the cell's edge where no such place exists). Every cell's size and pins are read from its GDS at run time: each
port net's shapes come from KLayout's connectivity of the cell's metals and labels.

Coil sites: the kit's inductor2 PCell at each coil's value gives the keep-out octagon, drawn on the no-fill
layers of every metal and of Activ and GatPoly; nothing of the macro is drawn inside a site's box. Each coil's
two terminals are TopMetal2 pins labelled with their nets (the macro's LVS schematic, spice/papstack28_macro.sp,
has them as pins; the level above joins them through its coils). The coils are simulated as lumped models.

Floor plan, from the bottom: the logic, vcc and vss pins on the bottom edge and the vss rail; a row with the
input series coil, the two emitter coils under their stacks' emitter pads and the bias block; channel A; the RF
row (rfin on the left edge, the input match, the driver stack, the intercell match in the gap, the output stack,
the output match, rfout on the right edge); channel B; a row with the input stabiliser coil, the two chokes over
their stacks' collector pads, the output series coil and the output stabiliser coil. Every pad or terminal reaches its
net's TopMetal1 track in the channel next to it by a straight TopMetal2 stub, with TopVia2 where they meet; vss
and vcc rise from channel A to channel B right of the output stack. The script checks the spacing between nets
on the two top metals and that no wire enters a site before it writes anything, and stops on a finding.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from common import Block, snap  # noqa: E402

import pya  # noqa: E402

SCRIPT = "layout/macro/macro.py"
NAME = "papstack28_macro"

# DC current density at 85 C: SG13G2 Process Specification, section 2.15 Maximum Current Densities (given for
# 11 years at 105 C, which covers 85 C): Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um,
# Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA a cut, TopVia2 10 mA a cut.
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
        "TopMetal2": 16.0}
IMAX_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# largest DC current of each macro net (mA) with 20 % more: the stacks at compress's top step at trim 111
# (layout/stack_output.py and layout/stack_driver.py size their buses the same way), the bias block's rails
# (layout/bias.py), and 1.2 mA for every other net, the bias block's largest pin current
STACK_OUT_MA = 34.5 * 1.2          # the output stack's average current into a 3:1 load at fast_hot
STACK_DRV_MA = 8.79 * 1.094 * 1.2
BIAS_MA = 10.0
NET_MA = {"vcc": STACK_OUT_MA + STACK_DRV_MA + BIAS_MA, "vss": STACK_OUT_MA + STACK_DRV_MA + BIAS_MA,
          "out_e1": STACK_OUT_MA, "out_c3": STACK_OUT_MA, "drv_e1": STACK_DRV_MA, "drv_c3": STACK_DRV_MA}
SIGNAL_MA = 1.2

# metal rules used here (SG13G2 layout rules): minimum width and space
WIDTH = {"Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
WIDE_SPACE = 0.24          # Metal2 to Metal5 beside a wide line
# via cuts: size, space, enclosure by the metal below and above
CUT = {"Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05), "Via3": (0.19, 0.29, 0.05, 0.05),
       "Via4": (0.19, 0.29, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
GDS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66,
       "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
TEXT = (63, 0)

DROP = 3.0                 # via-stack pad to TopMetal2: one TopVia2 and 3 x 3 TopVia1 (10 and 12.6 mA)
WIRE = 4.0                 # TopMetal1 and TopMetal2 wires: 60 mA and more, above every net's current
RAIL = 8.0                 # the vss rail along the bottom on TopMetal1: 120 mA, twice the macro's supply current
GAP = 6.0                  # between a wire and another net's wire or cell, over TopMetal2's 2 um space

# coils (spice/papstack28.sp): the kit's two-port inductor PCell (inductor2), 4 um TopMetal2 at the PCell's
# 2.1 um space; turns and inner diameter chosen for the value by the current-sheet expression for an octagonal
# spiral (Mohan, Hershenson, Boyd and Lee, IEEE JSSC 1999, c1 = 1.07, c2 = 2.29, c4 = 0.19). The coils are
# simulated as their lumped models; the footprint gives area and spacing only.
COIL_W, COIL_S = 4.0, 2.1
D_MIN = 15.48              # the PCell's smallest inner diameter
COILS = {   # name: (value in nH, terminal a's net, terminal b's net)
    "lstab_in": (1.0, "rfin", "in_stab"),
    "lseries_in": (0.05, "in_lser", "drv_b1"),
    "le_drv": (0.06038, "drv_e1", "vss"),
    "choke_drv": (0.2, "vcc", "drv_c3"),
    "le_out": (0.01216, "out_e1", "vss"),
    "choke_out": (0.465, "vcc", "out_c3"),
    "lseries_out": (0.17, "out_c3", "out_lser"),
    "lstab_out": (1.5, "rfout", "out_stab"),
}

# ports of each leaf cell's schematic and the macro net on each (spice/papstack28.sp)
CELLS = {
    "match_in": {"rfin": "rfin", "lser": "in_lser", "stab": "in_stab", "vss": "vss"},
    "stack_driver": {"b1": "drv_b1", "e1": "drv_e1", "c3": "drv_c3", "t2": "drv_t2", "t3": "drv_t3", "vss": "vss"},
    "match_inter": {"in": "drv_c3", "out": "out_b1", "vss": "vss"},
    "stack_output": {"b1": "out_b1", "e1": "out_e1", "c3": "out_c3", "t2": "out_t2", "t3": "out_t3", "vss": "vss"},
    "match_out": {"lser": "out_lser", "rfout": "rfout", "stab": "out_stab", "vss": "vss"},
    "bias": {n: n for n in ["trim0", "vcc", "vss", "iref", "en", "trim2", "trim1", "drv_b1", "drv_t2", "drv_t3",
                            "out_b1", "out_t2", "out_t3"]},
}
PINS = ["rfin", "rfout", "vcc", "vss", "iref", "en", "trim2", "trim1", "trim0"]
# coil terminals that are not among PINS are macro pins too: the level above joins them through its coils
COIL_PINS = ["in_stab", "in_lser", "drv_b1", "drv_e1", "drv_c3", "out_e1", "out_c3", "out_lser", "out_stab"]


def coil_inductance_nh(n, d_in, w=COIL_W, s=COIL_S):
    d_out = d_in + 2 * n * w + 2 * (n - 1) * s
    d_avg, rho = (d_in + d_out) / 2, (d_out - d_in) / (d_out + d_in)
    return 4e-7 * math.pi * n * n * d_avg * 1e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho * rho) * 1e9


def coil_geometry(value_nh):
    """Turns and inner diameter of the smallest octagon with the value and an inner diameter of at least
    0.4 of the outer one (a hollow coil keeps its Q); the PCell's smallest where the value is below it."""
    best = None
    for n in range(1, 6):
        lo, hi = D_MIN, 1000.0
        if coil_inductance_nh(n, lo) > value_nh:
            d_in = lo
        else:
            for _ in range(60):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if coil_inductance_nh(n, mid) < value_nh else (lo, mid)
            d_in = hi
        d_out = d_in + 2 * n * COIL_W + 2 * (n - 1) * COIL_S
        if d_in < 0.4 * d_out and n > 1:
            continue
        if best is None or d_out < best[2]:
            best = (n, round(d_in, 2), d_out)
    return best


# ---------------------------------------------------------------------------------------------------------
# leaf cells: port nets and their shapes, from the cell's own metals and labels

def cell_nets(layout, cell):
    """{net: {metal: Region}} of every labelled net, and {metal: Region} of all metal, in the cell's frame."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    lay = {}
    order = [x for pair in zip(METALS, VIAS + [None]) for x in pair if x]
    for name in order:
        index = layout.find_layer(GDS[name], 0)
        lay[name] = l2n.make_layer(index if index is not None else layout.layer(GDS[name], 0), name)
        l2n.connect(lay[name])
    for a, b in zip(order, order[1:]):
        l2n.connect(lay[a], lay[b])
    for name in METALS:
        index = layout.find_layer(GDS[name], 25)
        if index is not None:
            l2n.connect(lay[name], l2n.make_text_layer(index, name + "_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = {}
    for net in circuit.each_net():
        if net.name:
            nets[net.name] = {m: l2n.shapes_of_net(net, lay[m], True) for m in METALS}
    every = {m: pya.Region(cell.begin_shapes_rec(layout.find_layer(GDS[m], 0))).merged()
             if layout.find_layer(GDS[m], 0) is not None else pya.Region() for m in METALS}
    return nets, every


def um(v):
    return int(round(v * 1000))


def find_drops(nets, every, net, count, claimed, side, half=WIRE / 2 + 2.5):
    """Up to count via-stack sites to TopMetal2 on the net, each a DROP square clear of the cell's other nets
    on every metal above the one it starts from; a site's column to the cell's edge on side ('down' or 'up')
    must not cross a column claimed by another net. Returns [(box in um, start metal)]."""
    size = um(DROP)
    found = []
    bbox = pya.Box()
    for m in METALS:
        bbox += every[m].bbox()
    for start in ["TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1"]:
        own = nets[net][start]
        if own.is_empty():
            continue
        cands = []
        step = um(0.5)
        for poly in own.each():
            pb = poly.bbox()
            for x in range(pb.left, pb.right - size + 1, step):
                for y in range(pb.bottom, pb.top - size + 1, step):
                    cands.append(pya.Box(x, y, x + size, y + size))
            if pb.width() < size or pb.height() < size:   # a thin line: the pad overhangs it on the metals above
                for x in range(pb.left, pb.right + 1, step):
                    cands.append(pya.Box(x - size // 2, pb.center().y - size // 2, x + size // 2, pb.center().y + size // 2))
                for y in range(pb.bottom, pb.top + 1, step):
                    cands.append(pya.Box(pb.center().x - size // 2, y - size // 2, pb.center().x + size // 2, y + size // 2))
        for box in cands:
            if len(found) >= count:
                break
            # the first cut lands inside the net's metal where it starts
            cut = CUT[VIAS[METALS.index(start)]]
            inner = box.enlarged(-um(cut[2]), -um(cut[2]))
            core = pya.Region(box) & own
            if core.is_empty() or (core.bbox().width() < um(cut[0] + 2 * cut[2])) or \
                    (core.bbox().height() < um(cut[0] + 2 * cut[2])):
                continue
            ok = True
            for m in METALS[METALS.index(start):METALS.index("TopMetal2")]:
                pad = box if m != start else core.bbox()
                others = every[m] - nets[net][m]
                if not (others & pya.Region(pad.enlarged(um(SPACE[m] + 0.05), um(SPACE[m] + 0.05)))).is_empty():
                    ok = False
                    break
            if not ok:
                continue
            cx = box.center().x
            column = pya.Box(cx - um(half), bbox.bottom - um(50), cx + um(half), box.top) if side == "down" \
                else pya.Box(cx - um(half), box.bottom, cx + um(half), bbox.top + um(50))
            if any(other != net and (column.overlaps(c) or box.enlarged(um(GAP), um(GAP)).overlaps(c))
                   for other, c in claimed):
                continue
            if any(f[0].enlarged(um(GAP), um(GAP)).overlaps(box) for f in found):
                continue
            found.append((box, start, core, None))
            claimed.append((net, column))          # a later port's pad may not sit in this column either
        if len(found) >= count:
            break
    if not found:
        found = extend_out(nets, every, net, bbox, claimed)
    return found


def extend_out(nets, every, net, bbox, claimed):
    """A straight piece of the net's own metal from one of its shapes out past the cell's box, clear of the
    cell's other nets, with a DROP pad at its end outside: [(pad box, metal, extension box)]."""
    size = um(DROP)
    best = None
    for metal in ["Metal4", "Metal5", "Metal3", "Metal2", "TopMetal1", "Metal1"]:
        others = (every[metal] - nets[net][metal]).sized(um(SPACE[metal] + 0.05))
        for poly in nets[net][metal].each():
            pb = poly.bbox()
            w = min(pb.height(), um(2.0))
            hgt = min(pb.width(), um(2.0))
            cy, cx = pb.center().y, pb.center().x
            strips = {
                "right": pya.Box(pb.right - w, cy - w // 2, bbox.right + um(GAP) + size, cy + w // 2),
                "left": pya.Box(bbox.left - um(GAP) - size, cy - w // 2, pb.left + w, cy + w // 2),
                "up": pya.Box(cx - hgt // 2, pb.top - hgt, cx + hgt // 2, bbox.top + um(GAP) + size),
                "down": pya.Box(cx - hgt // 2, bbox.bottom - um(GAP) - size, cx + hgt // 2, pb.bottom + hgt),
            }
            for side, strip in strips.items():
                if (strip.width() if side in ("up", "down") else strip.height()) < um(max(WIDTH.get(metal, 0.2), 0.3)):
                    continue
                if not (others & pya.Region(strip)).is_empty():
                    continue
                length = strip.width() if side in ("left", "right") else strip.height()
                c = strip.center()
                pad = {"right": pya.Box(strip.right - size, c.y - size // 2, strip.right, c.y + size // 2),
                       "left": pya.Box(strip.left, c.y - size // 2, strip.left + size, c.y + size // 2),
                       "up": pya.Box(c.x - size // 2, strip.top - size, c.x + size // 2, strip.top),
                       "down": pya.Box(c.x - size // 2, strip.bottom, c.x + size // 2, strip.bottom + size)}[side]
                if any(other != net and pad.enlarged(um(WIRE / 2 + 2.5), um(WIRE / 2 + 2.5)).overlaps(c)
                       for other, c in claimed):
                    continue
                if best is None or length < best[0]:
                    best = (length, pad, metal, strip)
    return [(best[1], best[2], None, best[3])] if best else []


# ---------------------------------------------------------------------------------------------------------
# drawing

class Macro(Block):
    def __init__(self):
        super().__init__(NAME)
        self.wires = {}            # net: [(metal, DBox)] of the macro's own metal, for the LEF and checks
        self.pins = {}             # net: [(metal, DBox)] labelled
        self.sites = []            # (name, DBox of the keep-out)
        self.terms = {}            # coil name: {net: ("TopMetal2", terminal DBox)}
        self.routes = []           # (net, metal, DBox) of the wiring between cells, for the checks below
        self.placed = {}           # via: [DBox] of the cuts drawn by this script

    def lay(self, metal):
        return self.layout.layer(GDS[metal], 0)

    def box(self, net, metal, x1, y1, x2, y2):
        b = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.lay(metal)).insert(b)
        self.wires.setdefault(net, []).append((metal, b))
        return b

    def cuts(self, via, b, inside=None):
        """A centred array of cuts in the box b (um); where inside (a Region in dbu) is given, only the cuts
        that lie wholly in it."""
        size, space, below, above = CUT[via]
        enc = max(below, above)
        nx = max(0, math.floor((b.width() - 2 * enc + space) / (size + space) + 1e-9))
        ny = max(0, math.floor((b.height() - 2 * enc + space) / (size + space) + 1e-9))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {via} in {b}")
        pitch = size + space
        x0 = (b.left + b.right - (nx * pitch - space)) / 2
        y0 = (b.bottom + b.top - (ny * pitch - space)) / 2
        shapes = self.top.shapes(self.lay(via))
        count = 0
        for i in range(nx):
            for j in range(ny):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                cut = pya.DBox(x, y, x + size, y + size)
                if inside is not None and not (pya.Region(cut.to_itype(0.001)) - inside).is_empty():
                    continue
                # where two via squares of one net overlap, a cut too near one already drawn is left out
                near = cut.enlarged(space - 0.001, space - 0.001)
                if any(near.overlaps(c) for c in self.placed.setdefault(via, [])):
                    count += any(b.contains(c.p1) and b.contains(c.p2) and near.overlaps(c) for c in self.placed[via])
                    continue
                self.placed[via].append(cut)
                shapes.insert(cut)
                count += 1
        if count < 1:
            raise ValueError(f"no {via} cut fits in {b}")
        return count

    def pin(self, net, metal, b):
        self.pins.setdefault(net, []).append((metal, b))
        self.top.shapes(self.layout.layer(GDS[metal], 25)).insert(pya.DText(net, b.center().x, b.center().y))

    def place(self, path, x, y, mirror=False, rot=0):
        """A leaf cell from its GDS, with the lower left corner of its box at x, y; returns the instance's
        transformation and the cell."""
        options = pya.LoadLayoutOptions()
        options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
        before = set(c.cell_index() for c in self.layout.each_cell())
        self.layout.read(path, options)
        name = os.path.splitext(os.path.basename(path))[0]
        cell = [c for c in self.layout.each_cell() if c.cell_index() not in before and c.name.startswith(name)
                and c.parent_cells() == 0][0]
        # mirror: left for right (KLayout's mirror is about the x axis, so with a half turn)
        trans = pya.DCplxTrans(1.0, rot + (180 if mirror else 0), mirror, 0, 0)
        bb = cell.dbbox().transformed(trans)
        trans = pya.DCplxTrans(pya.DVector(snap(x - bb.left), snap(y - bb.bottom))) * trans
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans, cell


def dbox(box, trans):
    return pya.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000).transformed(trans)


def drop_stack(macro, net, trans, box, start, core, ext):
    """Via stack from the cell's metal 'start' up to a TopMetal2 pad over the site box (cell frame, dbu), on
    the net's own metal where core is given, or at the end of an extension of that metal (ext)."""
    b = dbox(box, trans)
    if ext is not None:
        e = dbox(ext, trans)
        macro.box(net, start, e.left, e.bottom, e.right, e.top)
        macro.box(net, start, b.left, b.bottom, b.right, b.top)
        macro.cuts(VIAS[METALS.index(start)], b)
    else:
        # the first cuts only where the net's own metal encloses them by the via's endcap enclosure
        inside = core.merged().sized(-um(CUT[VIAS[METALS.index(start)]][2])).transformed(
            trans.to_itrans(0.001))
        macro.cuts(VIAS[METALS.index(start)], dbox(core.bbox(), trans), inside)
    levels = METALS[METALS.index(start):]
    for i, metal in enumerate(levels):
        if i > 0:
            macro.box(net, metal, b.left, b.bottom, b.right, b.top)
    for metal in levels[:-1]:
        via = VIAS[METALS.index(metal)]
        if metal == start:
            continue
        macro.cuts(via, b)
    return b


BOTTOM = ("lseries_in", "le_drv", "le_out")                            # coils in the bottom row, turned
TOP = ("lstab_in", "choke_drv", "choke_out", "lseries_out", "lstab_out")  # coils in the top row


def site(macro, name, x, y, flip):
    """A coil's keep-out footprint from the kit's inductor PCell at its value, with the lower left corner of its
    box at x, y, terminals on the bottom face (or the top face when flip); returns {net: terminal DBox}."""
    value, net_a, net_b = COILS[name]
    turns, d_in, _ = coil_geometry(value)
    scratch = Block("scratch_" + name)
    cell, _ = scratch.device("inductor2", 0.0, 0.0, w=f"{COIL_W}u", s=f"{COIL_S}u", d=f"{d_in}u", nr_r=turns)
    lay = scratch.layout
    keep = cell.dbbox_per_layer(lay.layer(27, 0))
    term_layer = "TopMetal2" if turns == 1 else "TopMetal1"
    pins = pya.Region(cell.begin_shapes_rec(lay.layer(GDS[term_layer], 2))).merged()
    octagon = [p for p in pya.Region(cell.begin_shapes_rec(lay.layer(8, 23))).each()][0]
    trans = pya.DCplxTrans(1.0, 180 if flip else 0, False, 0, 0)
    bb = keep.transformed(trans)
    trans = pya.DCplxTrans(pya.DVector(snap(x - bb.left), snap(y - bb.bottom))) * trans
    outline = octagon.to_dtype(lay.dbu).transformed(trans)
    outline = pya.DPolygon([pya.DPoint(snap(p.x), snap(p.y)) for p in outline.each_point_hull()])
    for layer, purpose in NOFILL:
        macro.top.shapes(macro.layout.layer(layer, purpose)).insert(outline)
    box = keep.transformed(trans)
    macro.top.shapes(macro.layout.layer(*TEXT)).insert(
        pya.DText(f"{name} {value * 1000:g} pH site: inductor2 w={COIL_W} s={COIL_S} d={d_in} turns={turns}",
                  box.left + 5, box.center().y))
    macro.sites.append((name, box))
    terms = sorted((p.bbox().to_dtype(lay.dbu).transformed(trans) for p in pins.each()), key=lambda b: b.center().x)
    # the PCell's pin a (LA) is the left one unrotated
    nets = [net_a, net_b] if not flip else [net_b, net_a]
    out = {}
    for net, t in zip(nets, terms):
        # the terminal pad: the PCell's pin box, 4 um long outside the keep-out
        y1, y2 = (t.bottom - 3.0, box.bottom) if not flip else (box.top, t.top + 3.0)
        b = macro.box(net, term_layer, t.left, y1, t.right, y2)
        if term_layer == "TopMetal1":          # the pin on TopMetal2 over it, joined by TopVia2
            macro.box(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
            macro.cuts("TopVia2", b)
        macro.pin(net, "TopMetal2", b)
        out[net] = ("TopMetal2", b)
    macro.terms[name] = out
    return out


def width_for(net):
    """A track's or stub's width: the net's current at TopMetal1's density with 1 um more, at least WIRE."""
    return max(WIRE, math.ceil(NET_MA.get(net, SIGNAL_MA) / JMAX["TopMetal1"] + 1))


# which way each port's column runs from its pad: to the channel below the cell ("down") or above it ("up")
UP = {("bias", p) for p in ["drv_b1", "drv_t2", "drv_t3", "out_b1", "out_t2", "out_t3"]} | \
     {("stack_driver", "c3"), ("stack_driver", "vss"), ("stack_output", "c3"), ("stack_output", "vss"),
      ("match_in", "vss"), ("match_in", "rfin"), ("match_in", "stab"),
      ("match_out", "lser"), ("match_out", "rfout"), ("match_out", "stab"), ("match_out", "vss")}

PITCH_GAP = 6.0            # between two tracks of a channel, and between a row and the channel's first track


class Channel:
    """Horizontal TopMetal1 tracks between two rows, each held by one net over an x interval; a track is
    shared by nets whose intervals lie GAP apart."""

    def __init__(self, y0):
        self.y0 = y0
        self.tracks = []           # [y, width, [(x1, x2, net)]]

    def take(self, net, x1, x2, w):
        for t in self.tracks:
            if t[1] >= w and all(x2 + w / 2 + GAP < a or x1 - w / 2 - GAP > b for a, b, _ in t[2]):
                t[2].append((x1, x2, net))
                return t[0]
        y = (self.tracks[-1][0] + self.tracks[-1][1] / 2 if self.tracks else self.y0) + PITCH_GAP + w / 2
        self.tracks.append([y, w, [(x1, x2, net)]])
        return y

    def top(self):
        return self.tracks[-1][0] + self.tracks[-1][1] / 2 + PITCH_GAP if self.tracks else self.y0


def main():
    macro = Macro()
    sizes = {}
    for name in CELLS:
        lay = pya.Layout()
        lay.read(os.path.join("build", "gds", name + ".gds"))
        sizes[name] = lay.top_cell().dbbox()

    def dims(name):
        return sizes[name].width(), sizes[name].height()

    # coil sites' sizes: a scratch macro draws each once
    scratch = Macro()
    ssize = {}
    for name in COILS:
        site(scratch, name, 300.0 * len(scratch.sites), 0.0, False)
        ssize[name] = (scratch.sites[-1][1].width(), scratch.sites[-1][1].height())

    # ports rise to TopMetal2, in each cell's own frame
    cellpads = {}
    for name in ["stack_driver", "stack_output", "match_in", "match_inter", "match_out", "bias"]:
        lay = pya.Layout()
        lay.read(os.path.join("build", "gds", name + ".gds"))
        nets, every = cell_nets(lay, lay.top_cell())
        claimed = []               # columns of this cell's ports, in its own frame
        for port, net in CELLS[name].items():
            if port not in nets:
                raise SystemExit(f"{SCRIPT}: {name} has no labelled net {port}")
            count = max(1, math.ceil(NET_MA.get(net, SIGNAL_MA) / 10.0)) if name.startswith("stack") and \
                port in ("e1", "c3") else 1
            side = "up" if (name, port) in UP else "down"
            found = find_drops(nets, every, port, count, claimed, side, width_for(net) / 2 + 2.5)
            if not found:
                raise SystemExit(f"{SCRIPT}: no via-stack site for {name}.{port}")
            for box, start, core, ext in found:
                claimed.append((port, box if ext is None else ext))
            cellpads[(name, port)] = (net, side, found)

    # mirrored left for right: the input match with its rfin pad on the left, the driver with b1, e1 and c3 at
    # its end next to the intercell gap, and the bias block with the driver's feeds on its left, nearer the
    # driver (the driver's base gets 60 fF of macro wiring so, against 89 fF unmirrored; papstack28_macro
    # extracted, signoff extract signoff/papstack28_macro.toml papstack28_macro)
    MIRROR = {"match_in": True, "stack_driver": True, "match_inter": False, "stack_output": False,
              "match_out": False, "bias": True}

    def pads_of(name, trans):
        """{port: [TopMetal2 pad DBox]} of a placed cell, drawing its via stacks."""
        out = {}
        for (cell, port), (net, side, found) in cellpads.items():
            if cell == name:
                out[port] = [drop_stack(macro, net, trans, box, start, core, ext) for box, start, core, ext in found]
        return out

    def rel(name, port, mirror):
        """Centre of a port's first pad relative to the cell's placed lower left corner."""
        trans = pya.DCplxTrans(1.0, 180 if mirror else 0, mirror, 0, 0)
        bb = sizes[name].transformed(trans)
        c = dbox(cellpads[(name, port)][2][0][0], trans).center()
        return c.x - bb.left, c.y - bb.bottom

    def px_rel(cell, port):
        trans = pya.DCplxTrans(1.0, 180 if MIRROR[cell] else 0, MIRROR[cell], 0, 0)
        bb = sizes[cell].transformed(trans)
        return [dbox(f[0], trans).center().x - bb.left for f in cellpads[(cell, port)][2]]

    # sites' terminal x, relative to the keep-out box's left edge: the top row's terminals on the bottom face,
    # the bottom row's (turned by half a turn) on the top face
    term_rel = {}
    flipped = Macro()
    for name in COILS:
        flip = name in BOTTOM
        site(flipped, name, 300.0 * len(flipped.sites), 0.0, flip)     # apart, each on its own
        b = flipped.sites[-1][1]
        for net, (metal, t) in flipped.terms[name].items():
            term_rel[(name, net)] = t.center().x - b.left

    # floor plan, from the bottom: the logic pins and the vss rail; the bottom row (the input stabiliser and
    # series coils, the two emitter coils under their stacks' emitter pads, the bias block); channel A; the
    # RF row (rfin, input match, driver, intercell match, output stack, output match, rfout); channel B; the
    # top row (the two chokes over their stacks' collectors, the output series and stabiliser coils).
    wb, hb = dims("bias")
    wd, hd = dims("stack_driver")
    wo, ho = dims("stack_output")
    wm, hm = dims("match_in")
    y_rail = 16.0                       # centre of the vss rail (RAIL wide), under the trim pins' pads
    y_bias = 44.0                       # over the rail; the trim pins' pads lie up to 9 um below the block
    top_a = y_bias + hb                 # the bottom row's top: sites top-aligned with the bias block
    # the bottom row starts at x0, as far right as the driver's choke needs to clear the input stabiliser
    # coil's site at the top row's left end, and further where that coil finds no place for its terminals
    x_start = 0.0
    while True:
        x0 = x_start
        for _ in range(2):
            xs = {"lseries_in": x0}
            xs["le_drv"] = xs["lseries_in"] + ssize["lseries_in"][0] + 25.0  # the driver's t2 column between
            xs["le_out"] = xs["le_drv"] + ssize["le_drv"][0] + 40.0           # the stacks' gap above
            xs["bias"] = xs["le_out"] + ssize["le_out"][0] + 10.0             # 10 um between keep-out boxes
            # the stacks: each emitter coil's emitter terminal under its stack's leftmost emitter pad (its vss
            # terminal, 6.1 um to the left, clear of the pads' columns)
            x_drv = xs["le_drv"] + term_rel[("le_drv", "drv_e1")] - min(px_rel("stack_driver", "e1"))
            x_out = max(xs["le_out"] + term_rel[("le_out", "out_e1")] - min(px_rel("stack_output", "e1")),
                        x_drv + wd + 36.0)                                   # room for the intercell match
            # the driver's choke with its collector terminal over the driver's leftmost collector pad
            choke_drv = x_drv + min(px_rel("stack_driver", "c3")) - term_rel[("choke_drv", "drv_c3")]
            x0 += max(0.0, ssize["lstab_in"][0] + 10.0 - choke_drv)
        # the input match with its series-coil pad over the series coil's terminal
        x_min = xs["lseries_in"] + term_rel[("lseries_in", "in_lser")] - rel("match_in", "lser", True)[0]
        # the input stabiliser coil where its two terminals lie nearest the input match's rfin and stab pads, 10 um
        # from the match's other columns, and clear of the driver's choke
        mi = {CELLS["match_in"][p]: x_min + min(px_rel("match_in", p)) for p in ("rfin", "stab", "vss")}
        best = None
        room = choke_drv - 10.0 - ssize["lstab_in"][0]
        cands = [k / 2 for k in range(int(2 * room) + 1)] + \
            [snap(mi[n] - term_rel[("lstab_in", n)]) for n in COILS["lstab_in"][1:]]
        for x in cands:
            if not 0.0 <= x <= room:
                continue
            terms = {n: x + term_rel[("lstab_in", n)] for n in COILS["lstab_in"][1:]}
            if any(abs(t - v) < 10.0 for n, t in terms.items() for m, v in mi.items() if m != n):
                continue
            # a terminal's column on its pad's column, or far enough from it to leave no notch between them
            if any(0.01 < abs(t - mi[n]) < 6.5 for n, t in terms.items()):
                continue
            cost = sum(abs(t - mi[n]) for n, t in terms.items())
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is not None:
            break
        x_start += 5.0
    # terminals going to channel A (below the RF row) and channel B (above it): net: [(x, cell or site, port)]
    gap_x = x_drv + wd + 4.0                                             # the intercell match in the gap
    x_mi = gap_x + (x_out - x_drv - wd - 8.0 - dims("match_inter")[0]) / 2
    # the bias block moved right until each column it raises to channel A is 12 um from the stacks' columns
    # coming down into it
    down = [x_drv + v for p in ("b1", "e1", "t2", "t3") for v in px_rel("stack_driver", p)] + \
        [x_out + v for p in ("b1", "e1", "t2", "t3") for v in px_rel("stack_output", p)]
    ups = [v for p in ("drv_b1", "drv_t2", "drv_t3", "out_b1", "out_t2", "out_t3", "vcc") for v in px_rel("bias", p)]
    while any(abs(xs["bias"] + u - d) < 12.0 for u in ups for d in down):
        xs["bias"] += 1.0
    # vss and vcc from channel A up to channel B, right of the output stack and its t2 pad
    x_link_0 = max(x_out + wo, x_out + max(px_rel("stack_output", "t2"))) + 14.0
    x_link_rail = xs["le_drv"] + ssize["le_drv"][0] + 20.0             # vss from channel A down to the rail
    # top row: the input stabiliser coil, each choke over its stack's collector pads, then the output series
    # and stabiliser coils
    tx = {"lstab_in": best[1]}
    tx["choke_drv"] = choke_drv
    c3_out = px_rel("stack_output", "c3")
    tx["choke_out"] = max(x_out + sum(c3_out) / len(c3_out) - term_rel[("choke_out", "out_c3")],
                          tx["choke_drv"] + ssize["choke_drv"][0] + 10.0)
    tx["lseries_out"] = tx["choke_out"] + ssize["choke_out"][0] + 10.0
    tx["lstab_out"] = tx["lseries_out"] + ssize["lseries_out"][0] + 10.0
    x_mo = max(tx["lseries_out"] + term_rel[("lseries_out", "out_lser")] - rel("match_out", "lser", False)[0],
               x_link_0 + 24.0)              # room for the two links
    x_cell = {"match_in": x_min, "stack_driver": x_drv, "match_inter": x_mi, "stack_output": x_out,
              "match_out": x_mo, "bias": xs["bias"]}

    def px(cell, port):
        trans = pya.DCplxTrans(1.0, 180 if MIRROR[cell] else 0, MIRROR[cell], 0, 0)
        bb = sizes[cell].transformed(trans)
        return [dbox(f[0], trans).center().x - bb.left + x_cell[cell] for f in cellpads[(cell, port)][2]]

    def columns():
        A, B = {}, {}
        for (cell, port), (net, side, found) in cellpads.items():
          if cell == "bias":
              if port in ("drv_b1", "drv_t2", "drv_t3", "out_b1", "out_t2", "out_t3", "vcc"):
                  A.setdefault(net, []).extend(px(cell, port))
          elif cell == "match_inter":
              (B if port in ("in", "vss") else A).setdefault(net, []).extend(px(cell, port))
          else:
              (B if (cell, port) in UP else A).setdefault(net, []).extend(px(cell, port))
        for name in BOTTOM:
            for net in COILS[name][1:]:
                A.setdefault(net, []).append(xs[name] + term_rel[(name, net)])
        for name in TOP:
            for net in COILS[name][1:]:
                B.setdefault(net, []).append(tx[name] + term_rel[(name, net)])
        # vss and vcc rise from channel A to channel B at the first places right of the output stack that are
        # 12 um from every other column
        taken = [v for d in (A, B) for vals in d.values() for v in vals]
        x_link_vss = x_link_0
        while any(abs(x_link_vss - v) < 12.0 for v in taken):
            x_link_vss += 1.0
        x_link_vcc = x_link_vss + 12.0
        while any(abs(x_link_vcc - v) < 12.0 for v in taken):
            x_link_vcc += 1.0
        return A, B, x_link_vss, x_link_vcc

    # the output match moved right until both links have room left of it
    while True:
        A, B, x_link_vss, x_link_vcc = columns()
        if x_link_vcc + 12.0 < x_cell["match_out"]:
            break
        x_cell["match_out"] += 1.0
    x_mo = x_cell["match_out"]
    A["vss"] += [x_link_vss, x_link_rail]
    B["vss"].append(x_link_vss)
    A["vcc"].append(x_link_vcc)
    B["vcc"].append(x_link_vcc)
    B["rfin"].append(0.0)               # the rfin pin on the left edge
    x_right = max(xs["bias"] + wb, tx["lstab_out"] + ssize["lstab_out"][0], x_mo + wm) + 10.0
    B["rfout"].append(x_right)          # the rfout pin on the right edge

    chan_a, chan_b = Channel(top_a), None
    # vss takes channel A's lowest track: the emitter coils' vss terminals sit beside their emitter terminals
    # and rise no further than it, under the stacks' emitter pads coming down
    ya = {net: chan_a.take(net, min(v), max(v), width_for(net))
          for net, v in sorted(A.items(), key=lambda kv: (kv[0] != "vss", min(kv[1])))}
    y_rf = chan_a.top()
    h_rf = max(hd, ho, hm)
    chan_b = Channel(y_rf + h_rf)
    yb = {net: chan_b.take(net, min(v), max(v), width_for(net))
          for net, v in sorted(B.items(), key=lambda kv: min(kv[1]))}
    top_b = chan_b.top()

    # cells and sites
    trans = {}
    y_cell = {"match_in": y_rf, "stack_driver": y_rf, "stack_output": y_rf, "match_out": y_rf, "bias": y_bias,
              "match_inter": y_rf + (ho - dims("match_inter")[1]) / 2}
    pads = {}
    for name in CELLS:
        trans[name], _ = macro.place(os.path.join("build", "gds", name + ".gds"), x_cell[name], y_cell[name],
                                     mirror=MIRROR[name])
        for port, boxes in pads_of(name, trans[name]).items():
            pads[(name, port)] = boxes
    for name in BOTTOM:
        site(macro, name, xs[name], top_a - ssize[name][1], True)
    for name in TOP:
        site(macro, name, tx[name], top_b, False)

    def route(net, metal, x1, y1, x2, y2):
        b = macro.box(net, metal, x1, y1, x2, y2)
        macro.routes.append((net, metal, b))
        return b

    def drop(net, x, y_from, y_to, w, ws, amps):
        """A TopMetal2 stub from y_from to a TopMetal1 track at y_to (w wide), with TopVia2 where they meet."""
        size, space, below, above = CUT["TopVia2"]
        cols = math.floor((ws - 2 * below + space) / (size + space) + 1e-9)
        rows = math.ceil(amps / IMAX_CUT["TopVia2"] / cols - 1e-9)
        h = max(w, snap(rows * (size + space) - space + 2 * below + 0.01))   # taller than the track where
        # the stub's width holds too few cuts for its current
        route(net, "TopMetal2", x - ws / 2, min(y_from, y_to - h / 2), x + ws / 2, max(y_from, y_to + h / 2))
        b = pya.DBox(x - ws / 2, y_to - h / 2, x + ws / 2, y_to + h / 2)
        # TopMetal1 on to the pad or terminal where it would end nearer to it than TopMetal1's space (a notch)
        t1 = pya.DBox(b.left, min(b.bottom, y_from) if y_from < b.bottom and b.bottom - y_from < 2.5 else b.bottom,
                      b.right, max(b.top, y_from) if y_from > b.top and y_from - b.top < 2.5 else b.top)
        route(net, "TopMetal1", t1.left, t1.bottom, t1.right, t1.top)
        n = macro.cuts("TopVia2", b)
        assert n * IMAX_CUT["TopVia2"] >= amps, (net, n, amps)

    def pin(net, b):
        macro.pin(net, "TopMetal2", b)

    # every pad and terminal to its channel's track, and the tracks
    for chan, ys in (("A", ya), ("B", yb)):
        for net, y in ys.items():
            w = width_for(net)
            xs_net = []
            for (cell, port), boxes in pads.items():
                pnet = CELLS[cell][port]
                if pnet != net:
                    continue
                go = ("B" if port in ("in", "vss") else "A") if cell == "match_inter" else \
                    ("A" if cell == "bias" else ("B" if (cell, port) in UP else "A"))
                if cell == "bias" and port not in ("drv_b1", "drv_t2", "drv_t3", "out_b1", "out_t2", "out_t3", "vcc"):
                    continue
                if go != chan:
                    continue
                # a pad's current: a stack's e1 and c3 share it among their pads; the bias block's supply pads
                # carry its own; every other port a signal's
                amps = NET_MA[net] / len(boxes) if cell.startswith("stack") and port in ("e1", "c3") else \
                    BIAS_MA if cell == "bias" and port in ("vcc", "vss") else SIGNAL_MA
                for b in boxes:
                    drop(net, b.center().x, b.center().y, y, w, max(WIRE, math.ceil(amps / JMAX["TopMetal2"])), amps)
                    xs_net.append(b.center().x)
            for name, terms in macro.terms.items():
                if net in terms and ((chan == "A") == (name in BOTTOM)):
                    t = terms[net][1]
                    # a coil carries its stack node's current (a choke its stack's, an emitter coil its
                    # stack's), not the whole rail's
                    amps = max(NET_MA.get(n, SIGNAL_MA) for n in COILS[name][1:] if n not in ("vcc", "vss"))
                    drop(net, t.center().x, t.top if chan == "A" else t.bottom, y, w, t.width(), amps)
                    xs_net.append(t.center().x)
            if net == "vss":
                for xl in ([x_link_vss, x_link_rail] if chan == "A" else [x_link_vss]):
                    drop(net, xl, y, y, w, w, NET_MA["vss"])
                    xs_net.append(xl)
            if net == "vcc":
                drop(net, x_link_vcc, y, y, w, w, NET_MA["vcc"])
                xs_net.append(x_link_vcc)
            if net == "rfin":
                xs_net.append(w / 2)
                drop(net, w / 2, y, y, w, w, SIGNAL_MA)
                pin(net, route(net, "TopMetal2", 0.0, y - w / 2, w, y + w / 2))
            if net == "rfout":
                xs_net.append(x_right - w / 2)
                drop(net, x_right - w / 2, y, y, w, w, SIGNAL_MA)
                pin(net, route(net, "TopMetal2", x_right - w, y - w / 2, x_right, y + w / 2))
            route(net, "TopMetal1", min(xs_net) - w / 2, y - w / 2, max(xs_net) + w / 2, y + w / 2)
    # the links between the channels, and vss down to the rail
    for net, xl in (("vss", x_link_vss), ("vcc", x_link_vcc)):
        w = width_for(net)
        route(net, "TopMetal2", xl - w / 2, ya[net] - w / 2, xl + w / 2, yb[net] + w / 2)
    # the bottom: the vss rail from the link to the bias block's vss column, and every logic, vcc and vss pin
    # straight down to the bottom edge from its pad
    w = RAIL
    route("vss", "TopMetal2", x_link_rail - w / 2, y_rail - w / 2, x_link_rail + w / 2, ya["vss"] + w / 2)
    rail_x = [x_link_rail]
    for port in ["vss", "vcc", "iref", "en", "trim2", "trim1", "trim0"]:
        b = pads[("bias", port)][0]
        net = CELLS["bias"][port]
        wp = width_for(net)
        x = b.center().x
        route(net, "TopMetal2", x - wp / 2, 0.0, x + wp / 2, b.center().y)
        pin(net, route(net, "TopMetal2", x - wp / 2, 0.0, x + wp / 2, wp))
        if port == "vss":
            rail_x.append(x)
            sq = pya.DBox(x - wp / 2, y_rail - w / 2, x + wp / 2, y_rail + w / 2)
            route(net, "TopMetal1", sq.left, sq.bottom, sq.right, sq.top)
            macro.cuts("TopVia2", sq)
    sq = pya.DBox(x_link_rail - w / 2, y_rail - w / 2, x_link_rail + w / 2, y_rail + w / 2)
    route("vss", "TopMetal1", sq.left, sq.bottom, sq.right, sq.top)
    macro.cuts("TopVia2", sq)
    route("vss", "TopMetal1", min(rail_x) - w / 2, y_rail - w / 2, max(rail_x) + w / 2, y_rail + w / 2)

    problems = check(macro)
    macro.write(SCRIPT)
    write_lef(macro, os.path.join("build", "lef", NAME + ".lef"))
    if problems:
        raise SystemExit(f"{SCRIPT}: {len(problems)} wiring findings")
    return macro


# LEF pin kinds: (DIRECTION, USE); coil terminals and RF pins are analog
PIN_USE = {"rfin": ("INPUT", "ANALOG"), "rfout": ("OUTPUT", "ANALOG"), "vcc": ("INOUT", "POWER"),
           "vss": ("INOUT", "GROUND"), "iref": ("INPUT", "ANALOG"), "en": ("INPUT", "SIGNAL"),
           "trim2": ("INPUT", "SIGNAL"), "trim1": ("INPUT", "SIGNAL"), "trim0": ("INPUT", "SIGNAL")}


def write_lef(macro, path):
    """The macro's LEF abstract: its box from the origin, every labelled pin shape as a PIN port on its metal, and
    obstructions covering everything else: the whole box on Metal1 to TopMetal1 (the leaf cells and the
    wiring's TopMetal1), and each TopMetal2 shape that is not a pin."""
    box = macro.top.dbbox()
    assert box.left >= 0 and box.bottom >= 0, box
    w, h = math.ceil(box.right / 0.005) * 0.005, math.ceil(box.top / 0.005) * 0.005
    pin_region = pya.Region()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"# generated by {SCRIPT} with build/gds/{NAME}.gds", f"MACRO {NAME}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {NAME} 0 0 ;", f"  SIZE {w:.3f} BY {h:.3f} ;"]
    for net in PINS + COIL_PINS:
        direction, use = PIN_USE.get(net, ("INOUT", "ANALOG"))
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, b in macro.pins[net]:
            lines += [f"      LAYER {metal} ;", f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"]
            pin_region.insert(b.to_itype(0.001))
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    for metal in METALS[:-1]:
        lines += [f"    LAYER {metal} ;", f"      RECT 0.000 0.000 {w:.3f} {h:.3f} ;"]
    tm2 = pya.Region(macro.top.begin_shapes_rec(macro.lay("TopMetal2"))).merged() - pin_region
    lines += ["    LAYER TopMetal2 ;"]
    for poly in tm2.each():
        for part in poly.decompose_trapezoids():
            b = part.bbox().to_dtype(0.001)
            lines += [f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"]
    lines += ["  END", f"END {NAME}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines))
    print(f"{SCRIPT}: wrote {path}")


def check(macro):
    """Spacing of the wiring between nets on TopMetal1 and TopMetal2, and wiring clear of the leaf cells'
    TopMetal1 and of the coils' keep-out boxes; any finding stops the script."""
    problems = []
    for metal in ["TopMetal1", "TopMetal2"]:
        regs = {}
        for net, shapes in macro.wires.items():
            for m, b in shapes:
                if m == metal:
                    regs.setdefault(net, pya.Region()).insert(b.to_itype(0.001))
        names = sorted(regs)
        for i, a in enumerate(names):
            ra = regs[a].merged().sized(um(SPACE[metal]) - 1)
            for bnet in names[i + 1:]:
                hit = ra & regs[bnet]
                if not hit.is_empty():
                    hb = hit.bbox().to_dtype(0.001)
                    near = hb.enlarged(SPACE[metal], SPACE[metal])
                    sa = [str(b) for m, b in macro.wires[a] if m == metal and near.overlaps(b)]
                    sb = [str(b) for m, b in macro.wires[bnet] if m == metal and b.enlarged(0.01, 0.01).overlaps(hb)]
                    problems.append(f"{metal} {a} near {bnet} at {hb}: {sa[:3]} / {sb[:3]}")
    leaf = pya.Region(macro.top.begin_shapes_rec(macro.lay("TopMetal1")))
    own = pya.Region()
    for net, shapes in macro.wires.items():
        for m, b in shapes:
            if m == "TopMetal1":
                own.insert(b.to_itype(0.001))
    leaf = leaf - own
    for net, metal, b in macro.routes:
        if metal == "TopMetal1":
            hit = pya.Region(b.to_itype(0.001)).sized(um(SPACE[metal]) - 1) & leaf
            if not hit.is_empty():
                problems.append(f"TopMetal1 wire of {net} near a leaf cell's TopMetal1 at {hit.bbox().to_dtype(0.001)}")
        for name, site_box in macro.sites:
            if site_box.enlarged(-0.01, -0.01).overlaps(b):
                problems.append(f"{metal} wire of {net} in {name}'s keep-out at {b}")
    for p in problems:
        print(f"{SCRIPT}: {p}")
    return problems


if __name__ == "__main__":
    main()
