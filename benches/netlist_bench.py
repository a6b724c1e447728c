"""Shared parts of the command benches that edit or search a copy of $SIGNOFF_NETLIST."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

# the top level and the undrawn blocks (the coils); every other block comes from $SIGNOFF_NETLIST
INCLUDES = """
.include {root}/spice/papstack28.sp
.include {root}/spice/coil.sp
"""

# the whole driver, enabled, trim 100, from the rail and the reference
DRIVER = INCLUDES + """xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28
vvcc vcc 0 dc {{vdd}}
iiref 0 iref dc 100u
riref iref 0 100meg
ven en_s 0 dc {{vlogic}}
vtrim2 trim2_s 0 dc {{vlogic}}
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
"""

# no drive, 50 ohm ports
FIXTURE = DRIVER + """rrfin rfin 0 50
rrfout rfout 0 50
"""

# where each block sits in the top level
PATH = {"bias": "xpa.xbias", "stack_driver": "xpa.xdrv", "stack_output": "xpa.xout"}


class BenchError(Exception):
    pass


def inputs():
    """(run folder, header text, netlist text) from signoff's environment."""
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        return (work, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (KeyError, OSError) as e:
        raise BenchError(f"no signoff run folder, header or netlist: {e}")


def subckt(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        words = raw.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", name]:
            inside = True
        elif inside and low[:1] == [".ends"]:
            return lines
        elif inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif inside:
            lines.append(raw)
    raise BenchError(f"no subcircuit {name} in the netlist")


def npn_with(netlist, cell, c, b, e):
    """Names of the npn13G2 instances of a cell whose collector, base and emitter are c, b and e."""
    found = []
    for line in subckt(netlist, cell):
        w = [x.lower() for x in line.split()]
        if len(w) > 5 and w[0][0] == "x" and w[5] == "npn13g2" and w[1:4] == [c, b, e]:
            found.append(w[0])
    if not found:
        raise BenchError(f"no npn13G2 in {cell} with c, b, e on {c}, {b}, {e}")
    return found


def simulate(work, name, text):
    """Run one deck in the run folder; fail on a non-zero exit or an error line."""
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as f:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=f, stderr=subprocess.STDOUT)
    if run.returncode != 0 or re.search(r"^\s*error", log.read_text(errors="replace"), re.I | re.M):
        raise BenchError(f"ngspice failed on {deck.name}, see {log.name}")
    return log


def print_figures(figures):
    """Print 'name = value' lines, once every value is known to be a finite number."""
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{key} is not a number")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def run(main, name):
    """Run a bench's main; a BenchError is printed and exits non-zero."""
    try:
        main()
    except BenchError as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
