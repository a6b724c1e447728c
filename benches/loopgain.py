"""Loop gain of the two beta-helper loops, each opened at its follower's gate."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
LOOPS = {
    # name: (follower drain, follower gate); both nets keep their names through extraction
    "out": ("dfo", "co"),
    "drv": ("dfd", "cd"),
}

FIXTURE = """
* the whole driver, enabled, trim 100, no drive, 50 ohm ports
.include {root}/spice/papstack28.sp
.include {root}/spice/match_in.sp
.include {root}/spice/match_inter.sp
.include {root}/spice/match_out.sp
.include {root}/spice/coil.sp
xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28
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
rrfin rfin 0 50
rrfout rfout 0 50
"""

CONTROL = """
.options klu
.control
op
ac dec 40 10k 100g
let lg = -v(xpa.xbias.{gate}) / v(xpa.xbias.{gate}_lg)
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata loop_{name}.txt lg_re lg_im
.endc
.end
"""


class LoopError(Exception):
    pass


def open_loop(netlist, drain, gate):
    """Copy of the netlist with the follower's gate moved to GATE_lg and a series source from GATE.

    The source is Middlebrook's voltage injection: the follower's gate draws no DC current, so the
    operating point is the closed loop's, and the loop's return ratio is -v(GATE)/v(GATE_lg).
    """
    lines = netlist.splitlines()
    out, inside, hits = [], False, 0
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", "bias"]:
            inside = True
        elif inside and low[:1] == [".ends"]:
            out.append(f"vlg_{gate} {gate}_lg {gate} dc 0 ac 1")
            inside = False
        elif inside and low and low[0][0] in "xm" and len(low) > 4 and low[1] == drain and low[2] == gate:
            words[2] = f"{gate}_lg"
            line = " ".join(words)
            hits += 1
        out.append(line)
    if hits == 0:
        raise LoopError(f"no device with drain {drain} and gate {gate} in the bias subcircuit")
    return "\n".join(out) + "\n"


def read_loop(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise LoopError(f"cannot read {path}: {e}")
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise LoopError(f"{path}: unexpected shape {data.shape}")
    freq = data[:, 0]
    return freq, data[:, 1] + 1j * data[:, 3]


def margins(freq, loop):
    """(DC gain in dB, unity-gain frequency, phase margin in degrees) of a return ratio.

    Every downward crossing of unity counts, and the one with the least margin is returned.
    """
    mag = np.abs(loop)
    if not mag[0] > 1:
        raise LoopError(f"loop gain {mag[0]:.3g} at {freq[0]:.3g} Hz: the loop has no gain")
    down = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1)) + 1
    if len(down) == 0:
        raise LoopError("the loop gain never falls below 1 in the swept band")
    if mag[-1] >= 1:
        raise LoopError("the loop gain is above 1 at the top of the swept band")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    worst = None
    for k in down:
        # log-linear interpolation between the two points around the crossing
        x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
        y0, y1 = np.log10(mag[k - 1]), np.log10(mag[k])
        x = x0 - y0 * (x1 - x0) / (y1 - y0)
        pm = 180 + np.interp(x, [x0, x1], [phase[k - 1], phase[k]])
        if worst is None or pm < worst[1]:
            worst = (10 ** x, pm)
    return 20 * np.log10(mag[0]), worst[0], worst[1]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    figures = {}
    for name, (drain, gate) in LOOPS.items():
        deck = work / f"loop_{name}.sp"
        deck.write_text(f"* loopgain: {name} loop opened at {gate}\n" + header
                        + open_loop(netlist, drain, gate) + FIXTURE.format(root=ROOT)
                        + CONTROL.format(gate=gate, name=name))
        log = work / f"loop_{name}.log"
        with open(log, "w") as f:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=f, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if run.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
            raise LoopError(f"ngspice failed on {deck.name}, see {log.name}")
        gain_db, fu, pm = margins(*read_loop(work / f"loop_{name}.txt"))
        figures[f"pm_{name}_deg"] = pm
        figures[f"fu_{name}_mhz"] = fu / 1e6
        figures[f"dc_gain_{name}_db"] = gain_db
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as e:
        print(f"loopgain: {e}", file=sys.stderr)
        sys.exit(1)
