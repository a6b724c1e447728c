"""Loop gain of the two beta-helper loops, each opened at its follower's gate."""
import numpy as np

from netlist_bench import FIXTURE, ROOT, BenchError, inputs, print_figures, run, simulate

LOOPS = {
    # name: (follower drain, follower gate); both nets keep their names through extraction
    "out": ("dfo", "co"),
    "drv": ("dfd", "cd"),
}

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
        raise BenchError(f"no device with drain {drain} and gate {gate} in the bias subcircuit")
    return "\n".join(out) + "\n"


def read_loop(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path}: {e}")
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise BenchError(f"{path}: unexpected shape {data.shape}")
    freq = data[:, 0]
    return freq, data[:, 1] + 1j * data[:, 3]


def margins(freq, loop):
    """(DC gain in dB, unity-gain frequency, phase margin in degrees) of a return ratio.

    Every downward crossing of unity counts, and the one with the least margin is returned.
    """
    mag = np.abs(loop)
    if not mag[0] > 1:
        raise BenchError(f"loop gain {mag[0]:.3g} at {freq[0]:.3g} Hz: the loop has no gain")
    down = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1)) + 1
    if len(down) == 0:
        raise BenchError("the loop gain never falls below 1 in the swept band")
    if mag[-1] >= 1:
        raise BenchError("the loop gain is above 1 at the top of the swept band")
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
    work, header, netlist = inputs()
    figures = {}
    for name, (drain, gate) in LOOPS.items():
        simulate(work, f"loop_{name}", f"* loopgain: {name} loop opened at {gate}\n" + header
                 + open_loop(netlist, drain, gate) + FIXTURE.format(root=ROOT)
                 + CONTROL.format(gate=gate, name=name))
        gain_db, fu, pm = margins(*read_loop(work / f"loop_{name}.txt"))
        figures[f"pm_{name}_deg"] = pm
        figures[f"fu_{name}_mhz"] = fu / 1e6
        figures[f"dc_gain_{name}_db"] = gain_db
    print_figures(figures)


if __name__ == "__main__":
    run(main, "loopgain")
