"""row: one position's sixteen npn13G2 with the drawn buses' R and L, at the stack's operating point, 28 GHz."""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from netlist_bench import FIXTURE, ROOT, BenchError, inputs, npn_with, print_figures, run, simulate
from states import cpu_seconds

sys.path.insert(0, str(ROOT))
from design.wiring import WiringError, network  # noqa: E402

CELL = "stack_output"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
NX = 2
F0 = 28e9
AC_DRIVE = 1e-3        # A into each column of the c1 tie, V at the b1 feed: the answer is relative
VB_SWEEP = (0.70, 1.05, 0.5e-3)

# stack operating point: 40 ns from the operating point of the whole driver, read at the end, as dcop
OPERATING_POINT = """
.control
save l.xpa.xle_out.lcoil#branch v(xpa.out_e1_row) v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.xout.b2)
tran 50p 40n
wrdata row_op.txt l.xpa.xle_out.lcoil#branch v(xpa.out_e1_row) v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.xout.b2)
.endc
.end
"""


def wiring(work):
    """The buses of the drawn output stack, read from its GDS by a python with the klayout module."""
    out = work / "wiring.json"
    python = os.environ.get("PYTHON_EXE", "python3")
    result = subprocess.run([python, str(ROOT / "design" / "wiring.py"), str(GDS), CELL, "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    (work / "wiring.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"design/wiring.py failed: {(result.stdout + result.stderr).strip()}")
    try:
        return json.loads(out.read_text())
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {out}: {e}")


def operating_point(work, header, netlist):
    """Stack current a Q1 instance (A), and the DC voltages of c1, c2 and b2 above e1 (V)."""
    count = len(npn_with(netlist, CELL, "c1", "b1", "e1"))
    text = "* row: the output stack's operating point\n" + header + netlist + FIXTURE.format(root=ROOT) + OPERATING_POINT
    simulate(work, "row_op", text)
    try:
        data = np.loadtxt(work / "row_op.txt", ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read row_op.txt: {e}")
    if data.shape[1] != 10 or data[-1, 0] < 39.9e-9:
        raise BenchError(f"row_op.txt holds {data.shape} and ends at {data[-1, 0]:.3g} s")
    current, e1, c1, c2, b2 = data[-1, 1::2]
    if not current > 0:
        raise BenchError(f"output stack current {current} A")
    return {"instance_a": current / count, "stack_a": current, "count": count,
            "vc1": c1 - e1, "vc2": c2 - e1, "vb2": b2 - e1}


def emitter_coil():
    """The output stack's emitter coil from the top level: (value text)."""
    text = (ROOT / "spice" / "papstack28.sp").read_text()
    hit = re.search(r"^xle_out\s+out_e1\s+vss\s+coil\s+l=(\S+)", text, re.M | re.I)
    if not hit:
        raise BenchError("no xle_out coil in spice/papstack28.sp")
    return hit.group(1)


def passives(elements, couplings):
    lines = []
    for name, a, b, r, l in elements:
        lines.append(f"r{name} {a} {name}_m {r:.6g}")
        lines.append(f"l{name} {name}_m {b} {l:.6g}")
    for i, (a, b, k) in enumerate(couplings):
        lines.append(f"k{i} l{a} l{b} {k:.6f}")
    return "\n".join(lines) + "\n"


def q1_deck(header, model, op, vb=None):
    """Q1 row: b1 fed at its label(s), emitters through e1 to the emitter coil, collectors held at DC."""
    buses = model["buses"]
    elements, couplings, nodes = network([buses["b1"], buses["e1"]], "q1_")
    n = model["instances"]
    lines = ["* row q1: the output stack's common-emitter row with its b1 and e1 buses", header.rstrip(),
             f".include {ROOT}/spice/coil.sp", passives(elements, couplings)]
    for i in range(n):
        lines.append(f"xq{i} c{i} {nodes['b1'][f'q1_{i}']} {nodes['e1'][f'q1_{i}']} 0 npn13G2 Nx={NX}")
        lines.append(f"vc{i} c{i} 0 dc {op['vc1']:.6g}")
    feeds_b = [t for t in nodes["b1"] if t.startswith("feed_b1")]
    feeds_e = [t for t in nodes["e1"] if t.startswith("feed_e1")]
    for t in feeds_b:
        lines.append(f"v{t} {nodes['b1'][t]} bfeed dc 0")
    for t in feeds_e:
        lines.append(f"x{t} {nodes['e1'][t]} 0 coil l={emitter_coil()}")
    current = " + ".join(f"i(vc{i})" for i in range(n))
    if vb is None:
        lines += ["vb bfeed 0 dc 0.8", ".control", f"dc vb {VB_SWEEP[0]} {VB_SWEEP[1]} {VB_SWEEP[2]}",
                  f"let itotal = -({current})", "wrdata row_q1_dc.txt itotal", ".endc", ".end"]
    else:
        lines += [f"vb bfeed 0 dc {vb:.9g} ac 1", ".control", "op",
                  f"let itotal = -({current})", "print itotal", f"ac lin 1 {F0:g} {F0:g}"]
        lines += [f"let ic{i} = -i(vc{i})" for i in range(n)]
        lines += [f"wrdata row_q1_ac.txt {' '.join(f'ic{i}' for i in range(n))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def q2_deck(header, model, op):
    """Q2 row: each Q1 collector a current source into the c1 tie at its column, b2 with its Ck."""
    buses = model["buses"]
    elements, couplings, nodes = network([buses["b2"], buses["c1"]], "q2_")
    n = model["instances"]
    lines = ["* row q2: the output stack's first common-base row with its b2 bus, Ck and the c1 tie",
             header.rstrip(), passives(elements, couplings)]
    for i in range(n):
        lines.append(f"xq{i} c{i} {nodes['b2'][f'q2_{i}']} {nodes['c1'][f'q2_{i}']} 0 npn13G2 Nx={NX}")
        lines.append(f"vc{i} c{i} 0 dc {op['vc2']:.6g}")
    # Q1 collectors: a DC sink of one instance's current and an equal RF current at each column
    spine = nodes["c1:spine"]
    for i, x in enumerate(buses["c1"]["columns"]):
        node = spine.get(round(x, 4))
        if node is None:
            raise BenchError(f"column {i} at x {x:.3f} is not a node of the c1 tie")
        lines.append(f"iq1_{i} {node} 0 dc {op['instance_a']:.6g} ac {AC_DRIVE:g}")
    # each Ck between its top plate, reached along its drawn TopMetal1 from where it lands on b2, and
    # its bottom plate, returned along its drawn Metal5 to vss (ideal ground where none is drawn)
    for cap in buses["b2"]["caps"]:
        top, bottom = nodes["b2"][cap["tag"]], nodes["b2"][cap["tag"] + "_bottom"]
        lines.append(f"x{cap['tag']} {top} {bottom} cap_cmim w={cap['w']:.4f}u l={cap['l']:.4f}u")
    # the base's DC from the operating point through a feed that is open at 28 GHz
    lines.append(f"lbias {nodes['b2'][buses['b2']['caps'][0]['tag'] + '_landing']} bdc 1u")
    lines.append(f"vbias bdc 0 dc {op['vb2']:.6g}")
    current = " + ".join(f"i(vc{i})" for i in range(n))
    lines += [".control", "op", f"let itotal = -({current})", "print itotal", f"ac lin 1 {F0:g} {F0:g}"]
    lines += [f"let ic{i} = -i(vc{i})" for i in range(n)]
    lines += [f"wrdata row_q2_ac.txt {' '.join(f'ic{i}' for i in range(n))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """The one value that a deck printed under name."""
    hits = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if len(hits) != 1:
        raise BenchError(f"{log.name}: {name} printed {len(hits)} times")
    try:
        return float(hits[0])
    except ValueError:
        raise BenchError(f"{log.name}: {name} = {hits[0]} is not a number")


def read_ac(path, count):
    """Complex collector currents from a wrdata file of one AC point: frequency, then (re, im) a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path.name}: {e}")
    if data.shape != (1, 3 * count) or abs(data[0, 0] - F0) > 1:
        raise BenchError(f"{path.name}: {data.shape} values, {1, 3 * count} expected at {F0:g} Hz")
    values = data[0, 1::3] + 1j * data[0, 2::3]
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise BenchError(f"{path.name}: a collector current is zero or not finite")
    return values


def spread(currents):
    """(largest minus smallest magnitude in dB, largest minus smallest phase in deg about their mean)."""
    magnitude = 20 * np.log10(np.abs(currents))
    mean = np.mean(currents / np.abs(currents))
    phase = np.degrees(np.angle(currents / mean))
    return float(np.ptp(magnitude)), float(np.ptp(phase))


def row_figures(rows):
    """Each row's spreads and the worst of them, and a table of every instance against its row's mean."""
    figures = {}
    lines = ["# collector current of each instance at 28 GHz, relative to the row's mean, written by benches/row.py",
             "row instance magnitude_db phase_deg"]
    for name, currents in rows.items():
        drive, phase = spread(currents)
        figures[f"{name}_drive_spread_db"] = drive
        figures[f"{name}_phase_spread_deg"] = phase
        mean = np.mean(currents)
        for i, c in enumerate(currents):
            lines.append(f"{name} {i} {20 * math.log10(abs(c / mean)):.4f} {math.degrees(np.angle(c / mean)):.3f}")
    figures["row_drive_spread_db"] = max(figures[f"{name}_drive_spread_db"] for name in rows)
    figures["row_phase_spread_deg"] = max(figures[f"{name}_phase_spread_deg"] for name in rows)
    return figures, lines


def bias_for(work, target):
    """b1 feed voltage that gives the row its operating current, from the DC sweep's file."""
    try:
        data = np.loadtxt(work / "row_q1_dc.txt", ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read row_q1_dc.txt: {e}")
    vb, current = data[:, 0], data[:, 1]
    if not (np.all(np.diff(current) > 0) and current[0] < target < current[-1]):
        raise BenchError(f"the b1 sweep gives {current[0]:.4g} to {current[-1]:.4g} A, not {target:.4g} A, "
                         "or is not monotonic")
    return float(np.interp(target, current, vb))


def main():
    work, header, netlist = inputs()
    try:
        model = wiring(work)
    except WiringError as e:
        raise BenchError(str(e))
    op = operating_point(work, header, netlist)
    if model["instances"] != op["count"]:
        raise BenchError(f"the drawn row holds {model['instances']} instances, the netlist {op['count']}")

    # Q1: the b1 voltage that carries the stack's current, then 28 GHz
    target = op["stack_a"]
    simulate(work, "row_q1_dc", q1_deck(header, model, op))
    vb = bias_for(work, target)
    log = simulate(work, "row_q1", q1_deck(header, model, op, vb))
    held = printed(log, "itotal")
    if abs(held / target - 1) > 0.01:
        raise BenchError(f"the Q1 row carries {held * 1e3:.4f} mA at its bias, the stack {target * 1e3:.4f} mA")
    q1 = read_ac(work / "row_q1_ac.txt", model["instances"])
    log = simulate(work, "row_q2", q2_deck(header, model, op))
    held = printed(log, "itotal")
    if abs(held / target - 1) > 0.01:
        raise BenchError(f"the Q2 row carries {held * 1e3:.4f} mA at its bias, the stack {target * 1e3:.4f} mA")
    q2 = read_ac(work / "row_q2_ac.txt", model["instances"])

    figures, lines = row_figures({"q1": q1, "q2": q2})
    (work / "row_currents.txt").write_text("\n".join(lines) + "\n")
    figures["instance_ma"] = op["instance_a"] * 1e3
    figures["b1_bias_v"] = vb
    figures["cpu_s"] = cpu_seconds()
    print(f"row: {model['instances']} instances a row of {CELL}, {op['instance_a'] * 1e3:.4f} mA each at the "
          f"stack's operating point; b1 fed at {vb:.4f} V")
    print_figures(figures)


if __name__ == "__main__":
    run(main, "row")
