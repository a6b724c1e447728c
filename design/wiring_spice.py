"""Writes spice/wiring.sp: lumped series R and L of each drawn stack's RF buses (b1, e1, c3), read from the
drawn GDS by design/wiring.py, and a record of each Ck's feed and plate inductance. Run by `make wiring`
with a python that has the klayout module ($PYTHON_EXE); --check compares a fresh file with the committed one.

Reduction. For each stack, design/wiring.py cuts b1, e1 and c3 into segments at every tap, feed and join
(each segment's R from the sheet resistance, its partial self inductance and its partial mutual inductance
to every parallel segment of the three buses by the closed forms of Grover and Ruehli), the network that
the row bench simulates. The labels of a port are tied together (the level above joins them) and are the
reference of their bus. Each port then takes a unit current at 28 GHz that leaves its bus in sixteen equal
parts, one into each instance, and the port's series impedance is the mean drop from its labels to its
sixteen taps; with the same pattern on the other buses, the mean drop across a bus per unit current of
another is their mutual impedance. This is the effective impedance that the port sees into the sixteen
instances in parallel less the ideal-bus case, in the limit where the instances' own impedance is large
against the bus's: the instances are equal, their terminal impedance at 28 GHz is 20 ohm (an emitter) to
a few hundred ohm (a base) or a current source (a collector) against under 1 ohm of bus, and the row bench
finds their currents within 0.23 dB of one another with the drawn buses, so the bus hardly moves the split.
It is also the series branch that takes the same complex power as the bus does with equal currents. The
real part of each mutual impedance, which a coupled pair of inductors cannot carry, is left out and printed.
"""
import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from design.wiring import (GDS, WiringError, Drawing, cross_width, network, read_collector_bus,  # noqa: E402
                           read_stack, series)

F0 = 28e9                      # the band's middle: the lumped R and L hold the buses' 28 GHz impedance
OMEGA = 2 * math.pi * F0
PORTS = ("b1", "e1", "c3")
PREFIX = {"stack_driver": "drv", "stack_output": "out"}
# each stack's emitter inductance in all, its coil in the top level and the e1 bus in series with it
EMITTER = {"stack_driver": ("xle_drv", 70e-12), "stack_output": ("xle_out", 20e-12)}
OUT = ROOT / "spice" / "wiring.sp"
TOP = ROOT / "spice" / "papstack28.sp"

# cap_rfcmim of the IHP SG13G2 ngspice models (capacitor models, section "rfcmim"): series elements from the
# top plate: Lskin in parallel with Rskin, Lmim = lplate + lfeed - lskin, Rmim, the MIM, then Lfeed to the
# bottom plate; the MIM is cmim_core (section "cmim") with CJ = cap_carea (1.5 fF/um2 at typical, the
# kit's capacitor corners) and CJSW 40 aF/um. Valid for w and l of 7 to 75 um and wfeed of 1 um to w - 1.2 um.
CAREA = 1.5e-15                # F/um2
CPERIM = 40e-18                # F/um


def rfcmim(w, l, wfeed):
    """The cap_rfcmim model's series elements for sides w, l and feed width wfeed (um): dict of H and ohm."""
    lplate = (0.353158 * l + 0.485684 * l / w) * 1e-12
    lfeed = (6.03468 + 0.0814268 * w - 0.821243 * math.log(wfeed) / math.log(1.55)) * 1e-12
    lskin = 1.18545e-12 + 6.95462e-14 * l
    rmim = 0.0463973 + 0.00219577 * l / w + 0.961292 / wfeed + 0.00307712 * l + 0.000217076 * l * l / w
    rskin = 0.154618 + 0.00702016 * l
    c = CAREA * w * l + CPERIM * 2 * (w + l)
    skin = 1 / (1 / rskin + 1 / (1j * OMEGA * lskin))
    z = skin + 1j * OMEGA * (lplate + lfeed - lskin) + rmim + 1j * OMEGA * lfeed
    return {"lplate": lplate, "lfeed": lfeed, "l_series": z.imag / OMEGA, "r_series": z.real, "c": c,
            "in_range": 7 <= w <= 75 and 7 <= l <= 75 and 1 <= wfeed <= w - 1.2}


def acting(c, l_series):
    """Capacitance (F) that a capacitor c with l_series in series presents at 28 GHz."""
    return c / (1 - OMEGA ** 2 * l_series * c)


# the reduction

def port_impedances(elements, couplings, ports):
    """Z (ohm) between ports at 28 GHz: ports [(name, label nodes, tap nodes)]. Z[q, p] is the mean drop
    from q's labels to q's taps for a unit current into p's labels that leaves equally at p's taps."""
    labels = {n for _, nodes, _ in ports for n in nodes}
    nodes = sorted({n for e in elements for n in e[1:3]} - labels - {"0"})
    if "0" in {n for e in elements for n in e[1:3]}:
        raise WiringError("a bus element runs to ground; the reduction takes the buses alone")
    index = {n: i for i, n in enumerate(nodes)}
    names = [e[0] for e in elements]
    branch = {n: len(nodes) + k for k, n in enumerate(names)}
    size = len(nodes) + len(elements)
    a = np.zeros((size, size), complex)
    for k, (name, n1, n2, r, l) in enumerate(elements):
        row = len(nodes) + k
        for node, sign in ((n1, 1), (n2, -1)):
            if node in index:
                a[index[node], branch[name]] += sign          # current leaving node n1, entering n2
                a[row, index[node]] += sign                   # V(n1) - V(n2)
        a[row, branch[name]] -= r + 1j * OMEGA * l
    inductance = {e[0]: e[4] for e in elements}
    for n1, n2, k in couplings:
        m = 1j * OMEGA * k * math.sqrt(inductance[n1] * inductance[n2])
        a[len(nodes) + names.index(n1), branch[n2]] -= m
        a[len(nodes) + names.index(n2), branch[n1]] -= m
    z = np.zeros((len(ports), len(ports)), complex)
    for p, (_, _, taps_p) in enumerate(ports):
        rhs = np.zeros(size, complex)
        for t in taps_p:
            rhs[index[t]] -= 1 / len(taps_p)                  # each instance draws its share
        v = np.linalg.solve(a, rhs)
        for q, (_, _, taps_q) in enumerate(ports):
            z[q, p] = -np.mean([v[index[t]] for t in taps_q])  # labels at 0 V
    return z


def loaded_impedance(elements, couplings, ports, p, z_inst):
    """Check of the reduction: the impedance (ohm) into port p's labels, tied together, with each of its
    taps through z_inst to ground and the other ports' labels grounded, less the ideal bus's z_inst / 16."""
    name, labels, taps = ports[p]
    grounded = {n for q, (_, nodes, _) in enumerate(ports) if q != p for n in nodes}
    rename = {n: "0" for n in grounded}
    rename.update({n: "port" for n in labels})
    loaded = [(e[0], rename.get(e[1], e[1]), rename.get(e[2], e[2]), e[3], e[4]) for e in elements]
    loaded += [(f"inst{i}", t, "0", z_inst, 0.0) for i, t in enumerate(taps)]
    nodes = sorted({n for e in loaded for n in e[1:3]} - {"0"})
    index = {n: i for i, n in enumerate(nodes)}
    names = [e[0] for e in loaded]
    size = len(nodes) + len(loaded)
    a = np.zeros((size, size), complex)
    for k, (_, n1, n2, r, l) in enumerate(loaded):
        row = len(nodes) + k
        for node, sign in ((n1, 1), (n2, -1)):
            if node in index:
                a[index[node], row] += sign
                a[row, index[node]] += sign
        a[row, row] -= r + 1j * OMEGA * l
    inductance = {e[0]: e[4] for e in elements}
    for n1, n2, k in couplings:
        m = 1j * OMEGA * k * math.sqrt(inductance[n1] * inductance[n2])
        a[len(nodes) + names.index(n1), len(nodes) + names.index(n2)] -= m
        a[len(nodes) + names.index(n2), len(nodes) + names.index(n1)] -= m
    rhs = np.zeros(size, complex)
    rhs[index["port"]] = 1
    return np.linalg.solve(a, rhs)[index["port"]] - z_inst / len(taps)


# each instance's impedance at 28 GHz for the check of the reduction: the output stack's base about
# 16 x (14.5 - j4.8) ohm (its input at 20 mA, intercell match) and the driver's about 16 x 37 ohm; an
# emitter about 1/gm, 26 mV over 1.25 and 0.375 mA; a collector a current source (the limit itself)
CHECK_LOAD = {"stack_output": {"b1": 16 * (14.5 - 4.8j), "e1": 20.8}, "stack_driver": {"b1": 16 * 37.0, "e1": 69.0}}


def read_cell(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise WiringError(f"no GDS {gds.relative_to(ROOT)} (make gds)")
    model = read_stack(str(gds), cell)
    buses = [model["buses"]["b1"], model["buses"]["e1"], read_collector_bus(str(gds), cell)]
    elements, couplings, nodes = network(buses, f"{PREFIX[cell]}_")
    ports = []
    for name in PORTS:
        feeds = [node for tag, node in nodes[name].items() if tag.startswith(f"feed_{name}")]
        row = "q3" if name == "c3" else "q1"
        taps = [node for tag, node in nodes[name].items() if tag.startswith(f"{row}_")]
        if not feeds or len(taps) != model["instances"]:
            raise WiringError(f"{cell}: {name} has {len(feeds)} labels and {len(taps)} taps")
        ports.append((name, feeds, taps))
    z = port_impedances(elements, couplings, ports)
    checks = {}
    for p, name in enumerate(PORTS):
        if name in CHECK_LOAD[cell]:
            checks[name] = (CHECK_LOAD[cell][name], loaded_impedance(elements, couplings, ports, p, CHECK_LOAD[cell][name]))
    return {"checks": checks, "gds": gds, "model": model, "z": z, "buses": buses, "capacitors": capacitors(gds, cell, model)}


def capacitors(gds, cell, model):
    """Each cmim of the cell, bottom first (Ck2 on b2, Ck3 on b3): its sides, the TopMetal1 feed width at
    its plate, cap_rfcmim's series R and L, and its drawn return to vss where design/wiring.py reads one."""
    drawing = Drawing(str(gds), cell)
    found = []
    for cell_, trans in drawing.devices("cmim"):
        mim = drawing.device_boxes(cell_, trans, 36)[0]
        plate = drawing.device_boxes(cell_, trans, GDS["TopMetal1"])[0]
        net = drawing.flat(GDS["TopMetal1"]).interacting(drawing.box_region(*plate))
        y = (plate[1] + plate[3]) / 2
        feed = [cross_width(drawing, net, x, y, "x") for x in (plate[0] - 0.3, plate[2] + 0.3)]
        feed = [f for f in feed if f > 0]
        if not feed:
            raise WiringError(f"{cell}: no TopMetal1 feed beside the cmim at ({mim[0]:.2f}, {mim[1]:.2f})")
        found.append({"w": mim[2] - mim[0], "l": mim[3] - mim[1], "y": y, "wfeed": min(feed), "mim": mim})
    found.sort(key=lambda c: c["y"])
    returns = {round(c["mim"][1], 3): c.get("return") for c in model["buses"]["b2"].get("caps", [])}
    for k, cap in enumerate(found):
        cap["name"] = f"ck{k + 2}"
        cap.update(rfcmim(cap["w"], cap["l"], cap["wfeed"]))
        ret = returns.get(round(cap["mim"][1], 3))
        cap["return"] = series(ret["legs"], ret["via_r"]) if ret else None
    return found


# the file

def fmt(x):
    return f"{x:.4g}"


def top_coil(name):
    """The value (H) of a coil instance in the top level."""
    text = TOP.read_text()
    hit = re.search(rf"^{name}\s+\S+\s+\S+\s+coil\s+l=(\S+)", text, re.M | re.I)
    if not hit:
        raise WiringError(f"no {name} coil in {TOP.relative_to(ROOT)}")
    value = hit.group(1).lower()
    scale = {"p": 1e-12, "n": 1e-9, "f": 1e-15}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def subckt(cell, data):
    z = data["z"]
    lines = [f".subckt wiring_{cell} b1 e1 c3 b1_row e1_row c3_row"]
    ls = {}
    for i, name in enumerate(PORTS):
        r, l = z[i, i].real, z[i, i].imag / OMEGA
        if not (r > 0 and l > 0):
            raise WiringError(f"{cell}: {name} reduces to {r} ohm and {l} H")
        ls[name] = l
        lines.append(f"r{name} {name} {name}_m {fmt(r)}")
        lines.append(f"l{name} {name}_m {name}_row {fmt(l * 1e12)}p")
    matrix = np.diag([ls[n] for n in PORTS])
    for i, j in ((0, 1), (0, 2), (1, 2)):
        m = (z[i, j] + z[j, i]).imag / 2 / OMEGA
        k = m / math.sqrt(ls[PORTS[i]] * ls[PORTS[j]])
        matrix[i, j] = matrix[j, i] = float(f"{k:.4f}") * math.sqrt(ls[PORTS[i]] * ls[PORTS[j]])
        lines.append(f"k{PORTS[i]}_{PORTS[j]} l{PORTS[i]} l{PORTS[j]} {k:.4f}")
    if np.linalg.eigvalsh(matrix).min() <= 0:
        raise WiringError(f"{cell}: the ports' inductance matrix is not positive definite")
    lines.append(f".ends wiring_{cell}")
    return lines


def describe(cell, data):
    """Comment lines: each port's figures and the reduction's leftovers."""
    z = data["z"]
    coil, total = EMITTER[cell]
    le = z[1, 1].imag / OMEGA
    out = [f"* {cell}, read from build/gds/{cell}.gds, {data['model']['instances']} instances a row:"]
    for i, name in enumerate(PORTS):
        out.append(f"*   {name}: {z[i, i].real * 1e3:.1f} mohm and {z[i, i].imag / OMEGA * 1e12:.2f} pH "
                   f"({abs(z[i, i]):.3f} ohm at 28 GHz)")
    for i, j in ((0, 1), (0, 2), (1, 2)):
        zm = (z[i, j] + z[j, i]) / 2
        out.append(f"*   {PORTS[i]} to {PORTS[j]}: {zm.imag / OMEGA * 1e12:+.2f} pH mutual (real part "
                   f"{zm.real * 1e3:+.1f} mohm, left out; the two ways differ by {abs(z[i, j] - z[j, i]) * 1e3:.2f} mohm)")
    out.append(f"*   {coil} in the top level is {total * 1e12:.0f} pH of emitter inductance less this e1 bus's "
               f"{le * 1e12:.2f} pH: {(total - le) * 1e12:.2f} pH")
    return out


def ck_record(cell, data):
    out = []
    for cap in data["capacitors"]:
        ret = cap["return"]
        drawn = (f"; its drawn Metal5 return to the vss label beside e1 adds {ret[1] * 1e12:.2f} pH and "
                 f"{ret[0] * 1e3:.0f} mohm (design/wiring.py)") if ret else ""
        total = cap["l_series"] + (ret[1] if ret else 0)
        out.append(f"*   {cell} {cap['name']}: {cap['w']:.3f} by {cap['l']:.3f} um, {cap['c'] * 1e15:.1f} fF, "
                   f"TopMetal1 feed {cap['wfeed']:.2f} um: plate {cap['lplate'] * 1e12:.2f} pH and feed "
                   f"{cap['lfeed'] * 1e12:.2f} pH a side, {cap['l_series'] * 1e12:.2f} pH and "
                   f"{cap['r_series']:.3f} ohm in series at 28 GHz{drawn}; it acts as "
                   f"{acting(cap['c'], cap['l_series']) * 1e15:.2f} fF"
                   + (f" ({acting(cap['c'], total) * 1e15:.2f} fF with the return)" if ret else "")
                   + ("" if cap["in_range"] else "; outside the model's range"))
    return out


def render(data):
    lines = [
        "* wiring: series R and L of the drawn stacks' RF buses, between each port's labels and its row of",
        "* sixteen instances, at 28 GHz. GENERATED by design/wiring_spice.py (make wiring) from the drawn GDS",
        "* (build/gds/stack_driver.gds, build/gds/stack_output.gds); do not edit, run make wiring.",
        "* Capacitance-only extraction leaves out every wire's R and L; the top level puts these branches",
        "* between each stack's ports and the nets of its matches, bias and emitter coil.",
        "* How: each bus cut into segments at every tap, feed and join, with R from the SG13G2 Process",
        "* Specification's sheet resistances (section 2.13) and partial self and mutual L by Grover's and",
        "* Ruehli's closed forms (the row bench's network, b1, e1 and c3 of a stack together); a unit current",
        "* into a port's labels leaves in sixteen equal parts at its instances, and the mean drop from the",
        "* labels to the instances is the port's series R + jwL (the port's impedance into the sixteen",
        "* instances in parallel less the ideal bus's, for instances whose impedance is large against the",
        "* bus's); the mean drop on another bus per unit current gives their mutual L. A stacked bus (the",
        "* output stack's c3 on Metal2 and Metal3) is one bar of both sheets in parallel.",
    ]
    for cell in PREFIX:
        lines += describe(cell, data[cell])
    lines += [
        "* Ck: feed and plate inductance from the kit's cap_rfcmim model equations (IHP SG13G2 ngspice models,",
        "* capacitor models, section rfcmim), taken outside their 7 to 75 um range. Ck sits inside the extracted",
        "* stack between its base bus and vss, so none of it can be placed in series here; the figures are a",
        "* record of what it would move:",
    ]
    for cell in PREFIX:
        lines += ck_record(cell, data[cell])
    lines.append("")
    for cell in PREFIX:
        lines += subckt(cell, data[cell])
        lines.append("")
    return "\n".join(lines)


def check_coils(data):
    """The top level's emitter coils are each stack's emitter inductance less its e1 bus (to 0.01 pH)."""
    errors = []
    for cell, (coil, total) in EMITTER.items():
        want = total - float(fmt(data[cell]["z"][1, 1].imag / OMEGA * 1e12)) * 1e-12
        have = top_coil(coil)
        if abs(have - want) > 0.006e-12:
            errors.append(f"{coil} is {have * 1e12:.3f} pH in spice/papstack28.sp, {want * 1e12:.2f} pH wanted "
                          f"({total * 1e12:.0f} pH less the e1 bus)")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="spice/wiring.sp from the drawn stacks' GDS")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--check", action="store_true", help="compare a fresh file with --out, write nothing")
    args = parser.parse_args(argv)
    try:
        data = {cell: read_cell(cell) for cell in PREFIX}
        text = render(data)
    except WiringError as e:
        print(f"wiring_spice: {e}", file=sys.stderr)
        return 1
    for cell in PREFIX:
        for i, name in enumerate(PORTS):
            if name in data[cell]["checks"]:
                load, z = data[cell]["checks"][name]
                print(f"wiring_spice: {cell} {name}: {fmt(data[cell]['z'][i, i].real)} ohm and "
                      f"{fmt(data[cell]['z'][i, i].imag / OMEGA * 1e12)} pH with equal currents; "
                      f"{fmt(z.real)} ohm and {fmt(z.imag / OMEGA * 1e12)} pH into instances of {load:.4g} ohm")
    errors = check_coils(data)
    if args.check:
        try:
            committed = Path(args.out).read_text()
        except OSError as e:
            errors.append(f"cannot read {args.out}: {e}")
        else:
            if committed != text:
                errors.append(f"{args.out} differs from a fresh one: run make wiring")
    else:
        Path(args.out).write_text(text)
        print(f"wiring_spice: wrote {os.path.relpath(args.out)}")
    for e in errors:
        print(f"wiring_spice: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
