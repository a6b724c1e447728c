"""Bias block layout: multiplier and mirror in the middle, each loop and divider chain at the edge facing its stack."""
import math

import pya

from common import Block, vias_fitting, snap

# Floor plan, bottom to top: the references with their followers and the leg switches, the lv multiplier, the hv
# nmos cascodes, the hv pmos mirror with the followers' cascodes and the mirror's resistors, the chain switches with
# the beta helpers' pmos, the loops' resistors with the chains' Vbe multipliers and the enable nmos, and the divider
# chains' resistors. The left edge faces the output stack and holds its loop and chain, the right edge faces the
# driver stack and holds the driver's. Each reference takes the bottom corner of its edge, level with its stack's
# common-emitter row.
#
# Capacitors: every MIM lies over device rows (the kit's MIM rules, MIM.a to MIM.g, keep no device out from under a
# MIM; the rows use Metal1 to Metal4 only). A band is a thin row of the capacitors' pins, and their plates cover the
# rows above it: the loops' capacitors over the references and the multiplier, the 3 pF t2 bypasses over the pmos
# rows, the t3 bypasses over the resistor and chain rows, each loop's capacitors on its own side of the middle.
#
# Wiring: each pin rises on a via stack to a vertical Metal3 strap that ends on its net's Metal4 rail, in the
# channel above the row (drains, sources, collectors, upper resistor ends) or below it (gates, bases, emitters,
# lower resistor ends, capacitor plates). Rails whose spans do not meet share a track, and the rails of one net in
# different channels meet on a vertical Metal5 trunk near the middle of its straps.

# DC current density at 85 C: SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# Metal1 1 mA/um above 0.36 um, Metal2 to Metal5 2 mA/um above 0.3 um, Via1 to Via4 0.4 mA a cut.
JMAX_M1 = 1.0
JMAX_MN = 2.0
IMAX_VIA = 0.4

# largest DC current of each net (mA) at ff 85 C 3.465 V with 20 % more; the rest carry under 0.3 mA
NET_MA = {
    "vcc": 10.0, "vss": 10.0, "co": 4.0, "eo": 4.0, "cd": 1.0, "ed": 1.0, "pd": 0.3, "xm": 0.3, "ni": 0.2,
    "notop": 1.2, "ndtop": 0.5, "out_t3": 1.2, "out_t2": 1.2, "drv_t3": 0.5, "drv_t2": 0.5,
    "no1": 1.2, "no2": 1.2, "no3": 1.2, "nbo": 1.2, "nd1": 0.5, "nd2": 0.5, "nd3": 0.5,
}
PORTS = ["vcc", "vss", "iref", "en", "trim2", "trim1", "trim0", "drv_b1", "drv_t2", "drv_t3",
         "out_b1", "out_t2", "out_t3", "eo", "co", "ed", "cd", "bco", "bcd", "fgo", "fgd", "cfo", "cfd"]

STRAP = 0.3          # Metal3 strap, 0.6 mA
STRAP_NPN = 0.8      # collector and emitter straps of an npn13G2, 1.6 mA
# largest DC current of one pin (mA), with 20 % more: a reference npn13G2's collector and emitter, a chain
# resistor's ends at ff 85 C 3.465 V, and every other pin
PIN_MA = {"npn": 0.6, "chain": 1.2, "other": 0.3}
RAIL_SPACE = 0.3     # Metal4 and Metal5 space 0.21 um (0.24 um beside a wide rail)
ROW_SPACE = 0.3      # from a row's pads to the nearest rail: only the capacitors' risers hold Metal4 in a row
UNIT_SPACE = 0.6     # between placed units of a row
GROUP_SPACE = 4.0
TRUNK_SPACE = 0.6


def rail_width(net):
    return max(0.5, round(NET_MA.get(net, 0.3) / JMAX_MN + 0.05, 1))


# devices: (name, pcell, parameters, pins); m=N devices of the schematic are drawn as N units named NAME_k
def mos(name, kind, w, l, d, g, s, m=1):
    pcell = {"lv": "nmos", "hvn": "nmosHV", "hvp": "pmosHV"}[kind]
    units = []
    for k in range(m):
        unit = name if m == 1 else f"{name}_{k + 1}"
        units.append((unit, pcell, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, {"s": s, "d": d, "g": g}))
    return units


def dummy(kind, w, l, count=1):
    rail = "vcc" if kind == "hvp" else "vss"
    units = [u for _ in range(count) for u in mos("dummy", kind, w, l, rail, rail, rail)]
    return [(name, pcell, params, dict(nets, ma=0.0)) for name, pcell, params, nets in units]


def npn(name, c, b, e):
    return [(name, "npn13G2", {"Nx": 1}, {"c": c, "b": b, "e": e})]


def res(name, kind, w, l, lower, upper):
    return [(name, kind, {"w": f"{w}u", "l": f"{l}u"}, {"lower": lower, "upper": upper})]


def cap(name, side, top, bottom):
    return [(name, "cmim", {"w": f"{side}u", "l": f"{side}u"}, {"top": top, "bottom": bottom})]


def tap(kind="ptap1"):
    net = "vcc" if kind == "ntap1" else "vss"
    return [("tap", kind, {"w": "1u", "l": "1u"}, {"tap": net})]


def common_centroid(groups):
    """Units of several devices in one row, mirrored about its middle; a device of odd count takes the centre."""
    half = []
    centre = []
    for name, count, unit in groups:
        if count % 2:
            centre.append(unit(name, 0))
        half += [(k / (count // 2) if count > 1 else 0, name, unit) for k in range(count // 2)]
    half.sort(key=lambda item: (item[0], item[1]))
    left = [item[2](item[1], k + 1) for k, item in enumerate(half)]
    right = [item[2](item[1], len(half) + k + 1) for k, item in enumerate(reversed(half))]
    return left + centre + right


def reference(tag, count, c, bc, e, b):
    """Cascodes at both ends and the references in the middle of one row."""
    letters = "abcdefgh"[:count]
    cascodes = [f"xqc{tag}{letter}" for letter in letters]
    refs = [f"xqr{tag}{letter}" for letter in letters]
    half = (count + 1) // 2
    row = []
    for name in cascodes[:half]:
        row += npn(name, c, bc, e)
    for name in refs:
        row += npn(name, e, b, "vss")
    for name in cascodes[half:]:
        row += npn(name, c, bc, e)
    return row


def ratio_chain(tag, top, t3, nb, n1, t2, n2, lengths, width):
    row = res("dummy", "rhigh", width, lengths[0], "vss", "vss")
    row += res(f"xra{tag}", "rhigh", width, lengths[0], t3, top)
    row += res(f"xrb{tag}", "rhigh", width, lengths[1], n1, nb)
    row += res(f"xrc{tag}", "rhigh", width, lengths[2], n2, t2)
    row += res("dummy", "rhigh", width, lengths[2], "vss", "vss")
    return row


def series(name, kind, w, l, count, first, last):
    """One resistor as a serpentine of equal units, joined end to end by Metal1 links."""
    units = []
    for k in range(count):
        entry = first if k == 0 else f"~{name}_{k}"
        exit_ = last if k == count - 1 else f"~{name}_{k + 1}"
        lower, upper = (exit_, entry) if k % 2 == 0 else (entry, exit_)
        units += res(name if count == 1 else f"{name}_{k + 1}", kind, w, l, lower, upper)
    return units


def multiplier_pairs(tag, r1_length, units, nodes):
    """r1 and r2 of each Vbe multiplier in equal 0.5u units, so that k = 1 + 1/units holds over process and
    temperature; a dummy strip at each end."""
    row = res("dummy", "rhigh", 0.5, r1_length, "vss", "vss")
    for k, (top, base, bottom) in enumerate(nodes, 1):
        row += res(f"xr1{tag}{k}", "rhigh", 0.5, r1_length, top, base)
        row += series(f"xr2{tag}{k}", "rhigh", 0.5, r1_length, units, base, bottom)
    row += res("dummy", "rhigh", 0.5, r1_length, "vss", "vss")
    return row


OUT_NODES = [("no1", "no1b", "out_t2"), ("no2", "no2b", "no3"), ("no3", "no3b", "vss")]
DRV_NODES = [("nd1", "nd1b", "drv_t2"), ("nd2", "nd2b", "nd3"), ("nd3", "nd3b", "vss")]


def with_taps(units, every, kind="ptap1"):
    """A tap between every few units, counted out from the middle so that a mirrored row stays mirrored."""
    middle = len(units) // 2
    out = []
    for k, unit in enumerate(units):
        out.append(unit)
        edge = k + 1 - middle
        if k + 1 < len(units) and abs(edge) % every == 0:
            out += tap(kind)
    return out


# largest DC current of a multiplier unit (6.25 uA at code 100, 7.5 uA at ff) and of a pmos mirror unit (100 uA),
# with margin (mA)
UNIT_MA = 0.02
PMOS_MA = 0.15

# lv multiplier units: 16 in, 28 + 4 + 2 + 1 out, each output unit with its own switch
LV_NETS = {"xmi": ("ni", "ni", "vss"), "xmm": ("xm", "ni", "sm"), "xmt2": ("xt2", "ni", "st2"),
           "xmt1": ("xt1", "ni", "st1"), "xmt0": ("xt0", "ni", "st0")}
SWITCH_NETS = {"xsm": ("sm", "en"), "xst2": ("st2", "trim2"), "xst1": ("st1", "trim1"), "xst0": ("st0", "trim0")}
# hv cascode units 1.25u/2u: the input replica and one a leg unit
CASCODE_NETS = {"xmic": ("iref", "iref", "ni"), "xmcm": ("pd", "g2", "xm"), "xmc2": ("pd", "g2", "xt2"),
                "xmc1": ("pd", "g2", "xt1"), "xmc0": ("pd", "g2", "xt0")}


def lv_unit(name, k):
    d, g, s = LV_NETS[name]
    return (f"{name}_{k}", "nmos", {"w": "1u", "l": "2u", "ng": 1}, {"s": s, "d": d, "g": g, "ma": UNIT_MA})


def switch_unit(name, k):
    d, g = SWITCH_NETS[name]
    return (f"{name}_{k}", "nmos", {"w": "2u", "l": "0.13u", "ng": 1}, {"s": "vss", "d": d, "g": g, "ma": UNIT_MA})


def cascode_unit(name, k):
    d, g, s = CASCODE_NETS[name]
    return (f"{name}_{k}", "nmosHV", {"w": "1.25u", "l": "2u", "ng": 1}, {"s": s, "d": d, "g": g, "ma": UNIT_MA})


# sizes shared with the schematic
PMOS_W = 20            # pmos mirror unit width, L = 1u
RXO = (1.25, 0.85)     # output chain's disable resistor, above and below the t3 tap
RXD = (2.0, 1.3)       # driver chain's
RATIO_O = (1.3, 1.5, 0.96)     # 4u wide
RATIO_O_W = 4
RATIO_D = (3.86, 3.67, 2.61)   # 4u wide
RATIO_D_W = 4
RG_L = 3.3
CCO, CKO, CCD, CKD = 36, 12, 20, 14
CS = 26

# pmos mirror units: 2 in, 31 and 7 out, and a part unit on each output (co 11.15u, cd 15u wide)
PMOS_NETS = {"xmpd": "pdq", "xmpo": "co", "xmpr": "cd", "xmpp": "co", "xmph": "cd"}
PMOS_PART_W = {"xmpp": 11.15, "xmph": PMOS_W * 0.75}


def pmos_unit(name, k):
    return (f"{name}_{k}", "pmosHV", {"w": f"{PMOS_W}u", "l": "1u", "ng": 1},
            {"s": "vcc", "d": PMOS_NETS[name], "g": "pd", "ma": PMOS_MA})


def pmos_part(name):
    return (name, "pmosHV", {"w": f"{PMOS_PART_W[name]:g}u", "l": "1u", "ng": 1},
            {"s": "vcc", "d": PMOS_NETS[name], "g": "pd", "ma": PMOS_MA})


def mirror_array():
    """The pmos mirror's units in common centroid, with the two part units inside it.

    A part unit cannot be mirrored, so each stands beside the middle of the array, next to the odd
    unit of the other output: xmph (cd) left of xmpo's odd unit (co) and xmpp (co) right of xmpr's
    odd unit (cd), 6.3 um either side of the middle. Weighted by width, cd's centroid then lies
    0.25 um from the array's middle and co's 0.02 um, against 8.9 and 1.5 um with the part units
    drawn past the array's end (88 and 92 um from its middle).
    """
    units = common_centroid([("xmpd", 2, pmos_unit), ("xmpo", 31, pmos_unit), ("xmpr", 7, pmos_unit)])
    names = [unit[0] for unit in units]
    first, second = names.index("xmpo_0"), names.index("xmpr_0")
    assert second == first + 1 and first == len(units) // 2 - 1, names
    return units[:first] + [pmos_part("xmph")] + units[first:second + 1] + [pmos_part("xmpp")] + units[second + 1:]


def rows():
    """Each row: groups at the left edge, in the middle and at the right edge."""
    multiplier = common_centroid([("xmi", 16, lv_unit), ("xmm", 28, lv_unit), ("xmt2", 4, lv_unit),
                                  ("xmt1", 2, lv_unit), ("xmt0", 1, lv_unit)])
    switches = common_centroid([("xsm", 28, switch_unit), ("xst2", 4, switch_unit), ("xst1", 2, switch_unit),
                                ("xst0", 1, switch_unit)])
    cascodes = common_centroid([("xmic", 16, cascode_unit), ("xmcm", 28, cascode_unit), ("xmc2", 4, cascode_unit),
                                ("xmc1", 2, cascode_unit), ("xmc0", 1, cascode_unit)])
    mirror = mirror_array()
    # bottom device row: each reference in the corner that faces its stack, its follower beside it, the leg
    # switches between them
    references = [
        ("left", tap() + reference("o", 5, "co", "bco", "eo", "bro") + tap()),
        ("left", tap() + npn("xqfo", "cfo", "fgo", "bus_o") + tap()),
        ("middle", tap() + with_taps(dummy("lv", 2, 0.13, 2) + switches + dummy("lv", 2, 0.13, 2), 8) + tap()),
        ("right", tap() + npn("xqfd", "cfd", "fgd", "bus_d") + tap()),
        ("right", tap() + reference("d", 2, "cd", "bcd", "ed", "brd") + tap()),
    ]
    vbe_o = ("left", tap() + npn("xmo1", "no1", "no1b", "out_t2") + npn("xmo2", "no2", "no2b", "no3")
             + npn("xmo3", "no3", "no3b", "vss") + tap())
    vbe_d = ("right", tap() + npn("xmd1", "nd1", "nd1b", "drv_t2") + npn("xmd2", "nd2", "nd2b", "nd3")
             + npn("xmd3", "nd3", "nd3b", "vss") + tap())
    multiplier_row = [
        ("middle", tap() + with_taps(dummy("lv", 1, 2, 2) + multiplier + dummy("lv", 1, 2, 2), 8) + tap()),
    ]
    nmos_hv = [
        ("middle", tap() + with_taps(dummy("hvn", 1.25, 2, 2) + cascodes + dummy("hvn", 1.25, 2, 2), 8) + tap()),
    ]
    enable_n = ("middle", tap() + mos("xmgs", "hvn", 1, 0.45, "g2", "enb", "vss")
                + mos("xinv1", "hvn", 4, 0.45, "enb1", "en", "vss") + mos("xinv2n", "hvn", 1, 0.45, "en2", "enb1", "vss")
                + mos("xinv3n", "hvn", 4, 0.45, "enb", "en2", "vss") + tap())
    pmos_hv = [
        ("left", tap() + mos("xmfco", "hvn", 10, 0.5, "dfo", "out_t3", "cfo") + tap()),
        ("middle", tap("ntap1") + with_taps(dummy("hvp", PMOS_W, 1, 2) + mirror + dummy("hvp", PMOS_W, 1, 2), 6, "ntap1")
         + tap("ntap1")),
        ("middle", tap() + res("xrpd", "rppd", 1, 8, "pd", "pdq") + res("xrg", "rhigh", 0.5, RG_L, "g2", "iref") + tap()),
        ("right", tap() + mos("xmfcd", "hvn", 10, 0.5, "dfd", "drv_t3", "cfd") + tap()),
    ]
    switches_hv = [
        ("left", tap("ntap1") + with_taps(mos("xswo", "hvp", 20, 0.45, "notop", "enb", "vcc", 8), 4, "ntap1")
         + tap("ntap1") + with_taps(mos("xswo2", "hvp", 20, 0.45, "nbo", "enb", "out_t3", 8), 4, "ntap1")
         + tap("ntap1")),
        ("left", tap("ntap1") + mos("xpfo", "hvp", 4, 2, "dfo", "dfo", "vcc", 4)
         + mos("xpio", "hvp", 14.86, 2, "out_t2", "dfo", "vcc", 4) + tap("ntap1")),
        ("middle", tap("ntap1") + mos("xmpu", "hvp", 1, 0.45, "pd", "en2", "vcc")
         + mos("xinv2p", "hvp", 2, 0.45, "en2", "enb1", "vcc") + mos("xinv3p", "hvp", 8, 0.45, "enb", "en2", "vcc")
         + tap("ntap1")),
        ("right", tap("ntap1") + mos("xpfd", "hvp", 4, 2, "dfd", "dfd", "vcc", 4)
         + mos("xpid", "hvp", 16.5, 2, "drv_t2", "dfd", "vcc", 4) + tap("ntap1")),
        ("right", tap("ntap1") + with_taps(mos("xswd2", "hvp", 20, 0.45, "nbd", "enb", "drv_t3", 8), 4, "ntap1")
         + tap("ntap1") + with_taps(mos("xswd", "hvp", 20, 0.45, "ndtop", "enb", "vcc", 8), 4, "ntap1")
         + tap("ntap1")),
    ]
    # the output feed: two strings of five units in parallel, each joined end to end in Metal1
    feed_o = series("xrfoa", "rppd", 1, 2.5, 5, "bus_o", "out_b1") + series("xrfob", "rppd", 1, 2.5, 5, "bus_o", "out_b1")
    # loop resistors: feeds, level shifts and trickles. A resistor that the schematic writes as one device is drawn as
    # equal units in series (xtro, xtrd, xrkd, xrinv1), no unit longer than the shift's 23.25 um units that set the
    # row's height; LVS merges the series units
    resistors = [
        ("left", tap() + feed_o + series("xrbfo", "rppd", 1, 2.5, 16, "bus_o", "bro") + tap()),
        ("left", tap() + series("xrcfo", "rppd", 1, 4, 6, "out_t2", "bco") + series("xtro", "rhigh", 0.5, 17.5, 2, "vcc", "co")
         + series("xrso", "rppd", 0.5, 23.25, 4, "co", "fgo") + series("xrko", "rhigh", 0.5, 15, 3, "fgo", "vss") + tap()),
        vbe_o,
        ("middle", tap() + series("xrinv1", "rhigh", 0.5, 20, 5, "vcc", "enb1") + tap()),
        enable_n,
        vbe_d,
        ("right", tap() + series("xtrd", "rhigh", 0.5, 15, 2, "vcc", "cd") + series("xrsd", "rppd", 0.5, 23.25, 4, "cd", "fgd")
         + series("xrkd", "rhigh", 0.5, 17.5, 2, "fgd", "vss") + tap()),
        ("right", tap() + series("xrcfd", "rppd", 0.5, 4, 8, "drv_t2", "bcd") + res("xrfd", "rppd", 0.5, 4, "drv_b1", "bus_d")
         + series("xrbfd", "rppd", 0.5, 4, 8, "bus_d", "brd") + tap()),
    ]
    # divider chains: ratio resistors, the multipliers' resistors and their npn13G2
    chains = [
        ("left", tap() + res("xrxo", "rhigh", 0.5, RXO[0], "notop", "vcc") + res("xrxo2", "rhigh", 0.5, RXO[1], "nbo", "out_t3")
         + ratio_chain("o", "notop", "out_t3", "nbo", "no1", "out_t2", "no2", RATIO_O, RATIO_O_W)
         + multiplier_pairs("o", 3.83, 15, OUT_NODES) + tap()),
        ("right", tap() + multiplier_pairs("d", 5.07, 11, DRV_NODES)
         + ratio_chain("d", "ndtop", "drv_t3", "nbd", "nd1", "drv_t2", "nd2", RATIO_D, RATIO_D_W)
         + res("xrxd2", "rhigh", 0.5, RXD[1], "nbd", "drv_t3") + res("xrxd", "rhigh", 0.5, RXD[0], "ndtop", "vcc") + tap()),
    ]
    # capacitor bands: each group at x um from the left edge, in the columns that the trunks leave free (the
    # trunks gather over the edge groups and over the multiplier's middle; a trunk crossing a plate moves aside)
    loop_caps = ("band", [(40.0, cap("xcko", CKO, "fgo", "vss") + cap("xcffo", 8, "bus_o", "bro")),
                          (88.0, cap("xcco", CCO, "co", "vss")), (150.0, cap("xcso", CS, "co", "fgo")),
                          (199.0, cap("xcsd", CS, "cd", "fgd"))])
    low_caps = ("band", [(89.0, cap("xct2o", 45, "out_t2", "vss")), (141.0, cap("xct2d", 45, "drv_t2", "vss")),
                         (199.0, cap("xcffd", 6, "bus_d", "brd") + cap("xckd", CKD, "fgd", "vss"))])
    high_caps = ("band", [(89.0, cap("xct3o", 45, "out_t3", "vss")), (141.0, cap("xct3d", 45, "drv_t3", "vss")),
                          (199.0, cap("xccd", CCD, "cd", "vss"))])
    return [loop_caps, ("npn", references), ("npn", multiplier_row), ("nmos", nmos_hv), low_caps, ("pmos", pmos_hv),
            ("pmos", switches_hv), high_caps, ("res", resistors), ("npn", chains)]


class Pin:
    """Where a device terminal leaves: its pad box (relative to the device), layer of the pin, direction, strap."""
    def __init__(self, net, side, pad, strap, source, current=PIN_MA["other"]):
        self.net, self.side, self.pad, self.strap, self.source = net, side, pad, strap, source
        self.current = current


def pins_of(block, cell, pcell, nets):
    """Pads and straps of each terminal, relative to the PCell's origin, from the PCell's own pin shapes."""
    def boxes(layer, purpose=2):
        return sorted((s.dbbox() for s in cell.shapes(block.layout.layer(layer, purpose)).each()),
                      key=lambda b: (b.left, b.bottom))
    pins = []
    if pcell == "npn13G2":
        collector = boxes(8)[0] if boxes(8)[0].bottom > 0 else boxes(8)[1]
        pins.append(Pin(nets["c"], "up", (-0.4, collector.top + 0.1, 0.4, collector.top + 0.9), STRAP_NPN, "Metal1",
                        PIN_MA["npn"]))
        pins.append(Pin(nets["b"], "down", (0.35, -2.26, 0.75, -1.46), 0.4, "Metal1"))
        pins.append(Pin(nets["e"], "down", (-0.85, -0.7, -0.05, 0.7), STRAP_NPN, "Metal2", PIN_MA["npn"]))
    elif pcell in ("nmos", "nmosHV", "pmosHV"):
        strips = boxes(8)
        gate = boxes(5)[0]
        for strip, terminal, shift in ((strips[0], "s", -0.05), (strips[-1], "d", 0.05)):
            cx = strip.center().x + shift
            pad = (cx - 0.15, strip.top + 0.2, cx + 0.15, strip.top + 1.0)
            pins.append(Pin(nets[terminal], "up", pad, STRAP, "Metal1", nets.get("ma", PIN_MA["other"])))
        cx = gate.center().x
        pad = (cx - 0.15, gate.bottom - 1.62, cx + 0.15, gate.bottom - 0.82)
        pins.append(Pin(nets["g"], "down", pad, STRAP, "GatPoly"))
    elif pcell in ("rhigh", "rppd"):
        lower, upper = sorted(boxes(8), key=lambda b: b.bottom)
        cx = lower.center().x
        width = min(1.6, lower.width() - 0.1) if lower.width() > 0.5 else STRAP
        current = PIN_MA["chain"] if lower.width() > 3 else PIN_MA["other"]
        for net, side, pin in ((nets["lower"], "down", lower), (nets["upper"], "up", upper)):
            if net.startswith("~"):
                pins.append(Pin(net, "link", (pin.left, pin.bottom, pin.right, pin.top), 0, "Metal1"))
            elif side == "down":
                pad = (cx - width / 2, pin.bottom - 1.0, cx + width / 2, pin.bottom - 0.2)
                pins.append(Pin(net, side, pad, width, "Metal1", current))
            else:
                pad = (cx - width / 2, pin.top + 0.2, cx + width / 2, pin.top + 1.0)
                pins.append(Pin(net, side, pad, width, "Metal1", current))
    elif pcell in ("ptap1", "ntap1"):
        pin = boxes(8)[0]
        cx = pin.center().x
        # a well or substrate tap carries no DC current
        pins.append(Pin(nets["tap"], "up", (cx - 0.15, pin.top + 0.2, cx + 0.15, pin.top + 1.0), STRAP, "Metal1", 0.0))
    elif pcell == "cmim":
        side = cell.dbbox_per_layer(block.layout.layer(36, 0)).width()
        pins.append(Pin(nets["bottom"], "down", (1.0, -2.6, 2.0, -1.6), 1.0, "Metal5"))
        pins.append(Pin(nets["top"], "down", (side - 3.0, -4.2, side - 1.0, -2.2), 2.0, "TopMetal1"))
    return pins


def draw_riser(block, pin, x, y):
    """Metal from the pin up to a Metal3 pad, with the tab that joins the pad to the pin."""
    x1, y1, x2, y2 = pin.pad[0] + x, pin.pad[1] + y, pin.pad[2] + x, pin.pad[3] + y
    cuts = vias_fitting("Via2", x2 - x1) * vias_fitting("Via2", y2 - y1)
    assert pin.strap * JMAX_MN + 1e-9 >= pin.current and cuts * IMAX_VIA >= pin.current
    if pin.source == "Metal1":
        assert (x2 - x1) * JMAX_M1 + 1e-9 >= pin.current
        # tab from the pin to the pad
        if pin.side == "up":
            block.rect("Metal1", x1, y1 - 0.3, x2, y2)
        else:
            block.rect("Metal1", x1, y1, x2, y2 + 0.3)
        block.stack("Metal1", "Metal3", x1, y1, x2, y2)
    elif pin.source == "Metal2":
        block.stack("Metal2", "Metal3", x1, y1, x2, y2)
    elif pin.source == "GatPoly":
        cx = (x1 + x2) / 2
        poly = block.layout.layer(5, 0)
        contact = block.layout.layer(6, 0)
        # poly from the gate's end down to a contact
        block.top.shapes(poly).insert(pyadbox(cx - 0.2, y2 + 0.1, cx + 0.2, y2 + 0.82))
        block.top.shapes(contact).insert(pyadbox(cx - 0.08, y2 + 0.38, cx + 0.08, y2 + 0.54))
        block.rect("Metal1", x1, y1, x2, y2 + 0.64)
        block.stack("Metal1", "Metal3", x1, y1, x2, y2)
    elif pin.source == "Metal5":
        block.rect("Metal5", x1, y1, x2, y2 + 1.1)
        block.stack("Metal3", "Metal5", x1, y1, x2, y2)
    elif pin.source == "TopMetal1":
        block.rect("TopMetal1", x1, y1, x2, y2 + 2.8)
        block.stack("Metal3", "TopMetal1", x1, y1, x2, y2)
    return x1, y1, x2, y2


def pyadbox(x1, y1, x2, y2):
    return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def main():
    block = Block("bias")
    layout_rows = []     # per row: its kind, and its groups of units with their pins and extents over the row base
    for kind, groups in rows():
        units = []
        for align, group in groups:
            group_units = []
            widths = [float(params["w"][:-1]) for _, pcell, params, _ in group if pcell in ("nmosHV", "pmosHV")]
            tallest = max(widths) if widths else 1.0
            for name, pcell, params, nets in group:
                if pcell in ("ptap1", "ntap1"):
                    params = dict(params, l=f"{max(1.0, tallest):g}u")
                cell = block.layout.create_cell(pcell, "SG13_dev", params)
                box = cell.dbbox()
                pins = pins_of(block, cell, pcell, nets)
                low = min([0.0] + [p.pad[1] - box.bottom for p in pins])
                high = max([box.height()] + [p.pad[3] - box.bottom for p in pins])
                group_units.append((name, pcell, cell, box, pins, low, high))
            units.append((align, group_units))
        layout_rows.append((kind, units))

    # row heights, and x of every unit
    def space_of(group):
        return 3.0 if all(unit[1] == "cmim" for unit in group) else UNIT_SPACE

    def span_of(kind, group):
        space = space_of(group)
        return sum(unit[3].width() for unit in group) + space * (len(group) - 1)

    width = 0.0
    for kind, units in layout_rows:
        if kind == "band":
            continue
        sides = {"left": 0.0, "middle": 0.0, "right": 0.0}
        for align, group in units:
            sides[align] += span_of(kind, group) + GROUP_SPACE
        width = max(width, sides["left"] + sides["middle"] + sides["right"] + GROUP_SPACE)
    x_of = {}
    row_extent = []
    for r, (kind, units) in enumerate(layout_rows):
        middle = sum(span_of(kind, group) + GROUP_SPACE for align, group in units if align == "middle") - GROUP_SPACE
        left = sum(span_of(kind, group) + GROUP_SPACE for align, group in units if align == "left")
        right = sum(span_of(kind, group) + GROUP_SPACE for align, group in units if align == "right")
        # the middle groups are centred where the edge groups leave room, else pushed aside by the wider edge
        cursor = {"left": 0.0, "middle": min(max((width - middle) / 2, left), width - right - middle), "right": None}
        cursor["right"] = width - right + GROUP_SPACE
        for g, (align, group) in enumerate(units):
            space = space_of(group)
            x = align if kind == "band" else cursor[align]
            for u, unit in enumerate(group):
                box = unit[3]
                x_of[(r, g, u)] = snap(x - box.left)
                x += box.width() + space
            if kind != "band":
                cursor[align] = x - space + GROUP_SPACE
        low = min(unit[5] for align, group in units for unit in group)
        high = max(unit[6] for align, group in units for unit in group)
        if kind == "band":
            # a band is as tall as its capacitors' pins; the plates lie over the rows above
            high = max(p.pad[3] - unit[3].bottom for align, group in units for unit in group for p in unit[4])
        row_extent.append((low, high))

    # rails: channel k lies under row k; its lower half takes the up pins of row k-1, its upper half the down
    # pins of row k. Each rail spans only its net's straps (and its trunk), and rails whose spans do not meet
    # share a track, so that a channel is as tall as its busiest stretch rather than its count of nets.
    spans = {}           # (channel, half, net) -> [x1, x2] of the straps on it
    load = {}            # (channel, half, net) -> sum of its pins' largest currents (mA)
    for r, (kind, units) in enumerate(layout_rows):
        for g, (_, group) in enumerate(units):
            for u, (name, pcell, cell, box, pins, low, high) in enumerate(group):
                x = x_of[(r, g, u)]
                for pin in pins:
                    if pin.side == "link":
                        continue
                    cx = snap(x + pin.pad[0]) / 2 + snap(x + pin.pad[2]) / 2
                    key = (r + 1, 0, pin.net) if pin.side == "up" else (r, 1, pin.net)
                    load[key] = load.get(key, 0.0) + pin.current
                    span = spans.setdefault(key, [cx - pin.strap / 2, cx + pin.strap / 2])
                    span[0] = min(span[0], cx - pin.strap / 2)
                    span[1] = max(span[1], cx + pin.strap / 2)

    # a band's plates block the trunks over the channels they reach (cover: rows above the band), found by
    # routing again with more cover until every plate ends below the first channel whose trunks may pass
    cover = {r: 1 for r, (kind, _) in enumerate(layout_rows) if kind == "band"}
    straps = spans
    while True:
        spans = {key: list(span) for key, span in straps.items()}
        # trunks: the rails of a net in more than one channel half are joined by a vertical Metal5 trunk near the
        # middle of its straps; Metal5 is free in the rows and channels, except at the capacitors' risers
        by_net = {}
        for key, span in spans.items():
            by_net.setdefault(key[2], []).append((key, span))
        blocked = []         # (x1, x2, first channel, last channel) already taken on Metal5
        for r, (kind, units) in enumerate(layout_rows):
            for g, (_, group) in enumerate(units):
                for u, unit in enumerate(group):
                    if unit[1] != "cmim":
                        continue
                    x = x_of[(r, g, u)]
                    # the plates, crossed by a trunk from below the row to above it; a band's plates cover the
                    # channels of the next cover[r] rows
                    top = r + cover[r] if kind == "band" else r + 0.5
                    blocked.append((x + unit[3].left - 1.0, x + unit[3].right + 1.0, r + 0.5, top))
                    for pin in unit[4]:
                        blocked.append((x + pin.pad[0] - 1.0, x + pin.pad[2] + 1.0, r, r + 0.5))
        trunk_x = {}
        for net in sorted(by_net, key=lambda n: (-len(by_net[n]), n)):
            entries = by_net[net]
            if len(entries) < 2:
                continue
            w = rail_width(net)
            lo_ch, hi_ch = min(k[0] for k, _ in entries), max(k[0] for k, _ in entries)
            centres = sorted((s[0] + s[1]) / 2 for _, s in entries)
            want = centres[len(centres) // 2]
            for step in range(4000):
                tx1 = snap(want + (step // 2 + 1) * 0.5 * (1 if step % 2 else -1) - w / 2) if step else snap(want - w / 2)
                tx2 = tx1 + w
                if all(tx2 + TRUNK_SPACE <= a or tx1 >= b + TRUNK_SPACE or hi_ch < c1 or lo_ch > c2
                       for a, b, c1, c2 in blocked):
                    break
            else:
                raise RuntimeError(f"no room for the trunk of {net}")
            blocked.append((tx1, tx2, lo_ch, hi_ch))
            trunk_x[net] = (tx1, tx2)
            for key, span in entries:
                span[0], span[1] = min(span[0], tx1), max(span[1], tx2)

        # a rail carries at most its own pins' currents to its trunk, and at most the net's whole current
        def key_width(key):
            current = min(NET_MA.get(key[2], 0.3), load[key])
            return max(0.5, math.ceil((current / JMAX_MN) * 10 - 1e-9) / 10)

        # tracks: first fit, widest rails first
        tracks = {}          # (channel, half) -> list of [width, [(x1, x2, key)]]
        for key in sorted(spans, key=lambda k: (-key_width(k), spans[k][0], k)):
            x1, x2 = spans[key]
            lanes = tracks.setdefault(key[:2], [])
            for lane in lanes:
                if all(x2 + RAIL_SPACE <= a or x1 >= b + RAIL_SPACE for a, b, _ in lane[1]):
                    lane[1].append((x1, x2, key))
                    lane[0] = max(lane[0], key_width(key))
                    break
            else:
                lanes.append([key_width(key), [(x1, x2, key)]])

        rail_y = {}          # (channel, half, net) -> (y1, y2)
        row_base = []
        channel_y = []       # where each channel starts
        y = 0.0
        for r in range(len(layout_rows) + 1):
            channel_y.append(y)
            for half in (0, 1):
                for lane_width, members in tracks.get((r, half), []):
                    y += RAIL_SPACE
                    for _, _, key in members:
                        rail_y[key] = (snap(y), snap(y + key_width(key)))
                    y += lane_width
            y += ROW_SPACE
            if r < len(layout_rows):
                low, high = row_extent[r]
                row_base.append(snap(y - low))
                y += high - low + ROW_SPACE

        reach = {r: r + cover[r] + 1 for r in cover}
        short = [r for r in cover if any(row_base[r] + unit[3].height() + 0.6 > channel_y[reach[r]]
                                         for _, group in layout_rows[r][1] for unit in group)]
        if not short:
            break
        for r in short:
            cover[r] += 1

    # devices, risers and straps
    links = {}           # series links between neighbouring resistor units, in Metal1
    for r, (kind, units) in enumerate(layout_rows):
        base = row_base[r]
        for g, (_, group) in enumerate(units):
            for u, (name, pcell, cell, box, pins, low, high) in enumerate(group):
                x = x_of[(r, g, u)]
                y = base - box.bottom
                block.top.insert(pya_inst(cell, x, y))
                for pin in pins:
                    if pin.side == "link":
                        links.setdefault(pin.net, []).append(
                            (pin.pad[0] + x, pin.pad[1] + y, pin.pad[2] + x, pin.pad[3] + y))
                        continue
                    x1, y1, x2, y2 = draw_riser(block, pin, x, y)
                    cx = (x1 + x2) / 2
                    if pin.side == "up":
                        key = (r + 1, 0, pin.net)
                        ry = rail_y[key]
                        sy1, sy2 = y1, ry[1]
                    else:
                        key = (r, 1, pin.net)
                        ry = rail_y[key]
                        sy1, sy2 = ry[0], y2
                    block.rect("Metal3", cx - pin.strap / 2, sy1, cx + pin.strap / 2, sy2)
                    block.vias("Via3", cx - pin.strap / 2, ry[0], cx + pin.strap / 2, ry[1])

        # one NWell over each pmos group and one thick-oxide layer over each hv group, so that no gap between
        # units falls under the wells' and the oxide's spacing rules
        if kind != "band":
            for g, (_, group) in enumerate(units):
                if not any(unit[1] in ("nmosHV", "pmosHV") for unit in group):
                    continue
                first, last = x_of[(r, g, 0)] + group[0][3].left, x_of[(r, g, len(group) - 1)] + group[-1][3].right
                tall = max(unit[3].height() for unit in group)
                block.top.shapes(block.layout.layer(44, 0)).insert(
                    pyadbox(first - 0.3, base - 0.3, last + 0.3, base + tall + 0.3))
                if any(unit[1] == "pmosHV" for unit in group):
                    block.top.shapes(block.layout.layer(31, 0)).insert(
                        pyadbox(first - 0.8, base - 0.8, last + 0.8, base + tall + 0.8))

    for net, ends in links.items():
        assert len(ends) == 2 and abs(ends[0][1] - ends[1][1]) < 1e-6, net
        block.rect("Metal1", min(e[0] for e in ends), ends[0][1], max(e[2] for e in ends), ends[0][3])

    for net, (tx1, tx2) in trunk_x.items():
        ys = [rail_y[key] for key, _ in by_net[net]]
        block.top.shapes(block.layer("Metal5")).insert(pyadbox(tx1, min(y[0] for y in ys), tx2, max(y[1] for y in ys)))
        for ry in ys:
            block.vias("Via4", tx1, ry[0], tx2, ry[1])
    for key, span in spans.items():
        ry = rail_y[key]
        block.rect("Metal4", span[0], ry[0], span[1], ry[1])

    # port and probe labels on the first rail of each net
    for net in PORTS:
        key, span = sorted(by_net[net])[0]
        ry = rail_y[key]
        block.label("Metal4", net, (span[0] + span[1]) / 2, (ry[0] + ry[1]) / 2)

    block.write("layout/bias.py")


def pya_inst(cell, x, y):
    return pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y)))


if __name__ == "__main__":
    main()
