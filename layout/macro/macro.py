"""papstack28 macro, first part: every drawn leaf cell placed by instance from its GDS in build/gds/, and each
of their ports raised to TopMetal2, which no leaf cell uses, on a via stack placed where every metal between is
clear of the cell's other nets (or at the end of a straight piece of the port's own metal run out past the
cell's edge where no such place exists). Every cell's size and pins are read from its GDS at run time: each
port net's shapes come from KLayout's connectivity of the cell's metals and labels.

Not yet drawn: the coils' sites (site() below draws one, but no site is placed), the TopMetal1 and TopMetal2
wires between the ports, the vcc and vss rails, the macro's pins and the LEF abstract. The script is not run
by `make gds` (this folder keeps it out of the Makefile's LAYOUTS) and its GDS has no configuration yet.

Floor plan (signal left to right): rfin on the left edge, the input match, the driver stack, the intercell
match, the output stack, the output match, rfout on the right edge; the bias block below the two stacks,
mirrored so that the driver's reference loop is on the driver's side and the output's on the output stack's.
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
RAIL = 8.0                 # vcc and vss rails on TopMetal2, 128 mA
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
            if any(other != net and column.overlaps(c) for other, c in claimed):
                continue
            if any(f[0].enlarged(um(GAP), um(GAP)).overlaps(box) for f in found):
                continue
            found.append((box, start, core.bbox(), None))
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

    def lay(self, metal):
        return self.layout.layer(GDS[metal], 0)

    def box(self, net, metal, x1, y1, x2, y2):
        b = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.lay(metal)).insert(b)
        self.wires.setdefault(net, []).append((metal, b))
        return b

    def cuts(self, via, b):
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
        for i in range(nx):
            for j in range(ny):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                shapes.insert(pya.DBox(x, y, x + size, y + size))
        return nx * ny

    def pin(self, net, metal, b):
        self.pins.setdefault(net, []).append((metal, b))
        self.top.shapes(self.layout.layer(GDS[metal], 25)).insert(pya.DText(net, b.center().x, b.center().y))

    def tm2_to_tm1(self, net, x, y, half):
        """TopMetal1 and TopMetal2 squares at x, y joined by TopVia2."""
        b = pya.DBox(x - half, y - half, x + half, y + half)
        self.box(net, "TopMetal1", b.left, b.bottom, b.right, b.top)
        self.box(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
        self.cuts("TopVia2", b)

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
        macro.cuts(VIAS[METALS.index(start)], dbox(core, trans))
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
        macro.pin(net, term_layer, b)
        out[net] = (term_layer, b)
    return out


def width_for(net):
    return max(WIRE, math.ceil(NET_MA.get(net, SIGNAL_MA) / JMAX["TopMetal1"] + 1))


def stub(macro, net, pad, y, w):
    """A vertical TopMetal2 wire from a pad (metal, DBox) to the level y, with TopVia2 where the pad is
    TopMetal1."""
    metal, b = pad
    x = b.center().x
    if metal == "TopMetal1":
        macro.box(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
        macro.cuts("TopVia2", b)
    macro.box(net, "TopMetal2", x - w / 2, min(b.bottom, y - w / 2), x + w / 2, max(b.top, y + w / 2))
    return x


def join(macro, net, pads, y, extra_x=()):
    """Every pad joined by a vertical TopMetal2 stub to a TopMetal1 trunk at y, with TopVia2 at each stub."""
    w = width_for(net)
    xs = [stub(macro, net, pad, y, w) for pad in pads] + list(extra_x)
    macro.box(net, "TopMetal1", min(xs) - w / 2, y - w / 2, max(xs) + w / 2, y + w / 2)
    for x in xs:
        b = pya.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2)
        macro.box(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
        n = macro.cuts("TopVia2", b)
        assert n * IMAX_CUT["TopVia2"] >= NET_MA.get(net, SIGNAL_MA), net


def main():
    macro = Macro()
    sizes = {}
    for name in CELLS:
        lay = pya.Layout()
        lay.read(os.path.join("build", "gds", name + ".gds"))
        sizes[name] = lay.top_cell().dbbox()

    def dims(name):
        return sizes[name].width(), sizes[name].height()

    # floor plan
    wb, hb = dims("bias")
    wd, hd = dims("stack_driver")
    wo, ho = dims("stack_output")
    wm, hm = dims("match_in")
    y_bias = 40.0                       # over the vss rail and the logic pins' stubs
    y_stack = y_bias + hb + 80.0        # channel for the reference feeds between the bias and the stacks
    gap = 70.0                          # between the stacks: the intercell match, under its choke
    x_drv = 20.0 + wm + 10.0 + 100.0    # the input match and its series coil's site to the left
    x_out = x_drv + wd + gap
    x_bias = (x_drv + wd + x_out) / 2 - wb / 2
    place = {
        "match_in": (20.0, y_stack, True),
        "stack_driver": (x_drv, y_stack, True),
        "match_inter": (x_drv + wd + (gap - dims("match_inter")[0]) / 2, y_stack + hd + 20.0, False),
        "stack_output": (x_out, y_stack, False),
        "match_out": (x_out + wo + 120.0, y_stack, False),
        "bias": (x_bias, y_bias, True),
    }
    trans = {}
    for name, (x, y, mirror) in place.items():
        trans[name], _ = macro.place(os.path.join("build", "gds", name + ".gds"), x, y, mirror=mirror)

    # ports rise to TopMetal2
    pads = {}
    claimed = []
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
            side = "up" if port in ("c3",) else "down"
            found = find_drops(nets, every, port, count, claimed, side, width_for(net) / 2 + 2.5)
            if not found:
                raise SystemExit(f"{SCRIPT}: no via-stack site for {name}.{port}")
            for box, start, core, ext in found:
                b = drop_stack(macro, net, trans[name], box, start, core, ext)
                pads.setdefault(net, []).append(("TopMetal2", b))
                claimed.append((port, box if ext is None else ext))
            print(f"{SCRIPT}: {name}.{port} ({net}): {len(found)} site(s) from {found[0][1]}")
    for net, plist in sorted(pads.items()):
        print(net, [(round(b.center().x, 1), round(b.center().y, 1)) for _, b in plist])
    macro.write(SCRIPT)
    return macro, trans, pads


if __name__ == "__main__":
    main()
