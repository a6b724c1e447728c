"""Small-signal gain of the whole driver at 28 GHz in each trim code and disabled, one AC point each."""
import os
import re

import numpy as np

from netlist_bench import INCLUDES, ROOT, BenchError, simulate

F0 = 28e9
CODES = [f"c{c:03b}" for c in range(8)]
STATES = CODES + ["dis"]

# the whole driver with its logic pins set by parameters, so that alterparam and reset step the state
FIXTURE = INCLUDES + """.param st_en = 1 st_b2 = 1 st_b1 = 0 st_b0 = 0
xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28
vvcc vcc 0 dc {{vdd}}
iiref 0 iref dc 100u
riref iref 0 100meg
ven en_s 0 dc {{vlogic*st_en}}
vtrim2 trim2_s 0 dc {{vlogic*st_b2}}
vtrim1 trim1_s 0 dc {{vlogic*st_b1}}
vtrim0 trim0_s 0 dc {{vlogic*st_b0}}
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
vrf rfsrc 0 dc 0 ac 1
rrfin rfsrc rfin 50
rrfout rfout 0 50
"""

# S21 into 50 ohm from a 1 V open-circuit source behind 50 ohm is 2 v(rfout)
# alterparam takes one parameter a command
STEP = """alterparam st_en = {en}
alterparam st_b2 = {b2}
alterparam st_b1 = {b1}
alterparam st_b0 = {b0}
reset
ac lin 1 {f0} {f0}
let s21_re_{state} = real(2 * v(rfout))
let s21_im_{state} = imag(2 * v(rfout))
print s21_re_{state} s21_im_{state}
"""


def state_bits(state):
    """(en, b2, b1, b0) of a state name."""
    if state == "dis":
        return 0, 1, 0, 0
    return (1,) + tuple(int(b) for b in state[1:])


def deck(header, netlist):
    steps = "".join(STEP.format(state=s, f0=F0, **dict(zip(("en", "b2", "b1", "b0"), state_bits(s))))
                    for s in STATES)
    return ("* small-signal gain at 28 GHz in each trim code and disabled\n" + header + netlist
            + FIXTURE.format(root=ROOT) + ".control\n" + steps + "rusage time\n.endc\n.end\n")


def read_s21(log):
    """{state: complex S21} from the printed lines; every state must be there once."""
    text = log.read_text(errors="replace")
    found = {}
    for part in ("re", "im"):
        for state in STATES:
            hits = re.findall(rf"^s21_{part}_{state}\s*=\s*(\S+)", text, re.M)
            if len(hits) != 1:
                raise BenchError(f"{log.name}: s21_{part}_{state} printed {len(hits)} times")
            try:
                found.setdefault(state, {})[part] = float(hits[0])
            except ValueError:
                raise BenchError(f"{log.name}: s21_{part}_{state} = {hits[0]} is not a number")
    s21 = {s: complex(v["re"], v["im"]) for s, v in found.items()}
    for s, g in s21.items():
        if not np.isfinite(g) or g == 0:
            raise BenchError(f"S21 of {s} is {g}")
    return s21


def analysis_seconds(log):
    """Total analysis time from ngspice's rusage line."""
    hits = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not hits:
        raise BenchError(f"{log.name}: no analysis time printed")
    return float(hits[-1])


def small_signal(work, header, netlist):
    """{state: S21} at 28 GHz, and the analysis time in seconds."""
    log = simulate(work, "states", deck(header, netlist))
    return read_s21(log), analysis_seconds(log)


def cpu_seconds():
    """CPU time of this bench so far, its simulators and model runs included."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system
