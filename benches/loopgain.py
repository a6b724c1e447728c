"""Loop gain of the two beta-helper loops, each opened at its follower's base."""
import numpy as np

from netlist_bench import FIXTURE, ROOT, BenchError, inputs, print_figures, run, simulate

LOOPS = {
    # name: (follower collector, follower base); both nets keep their names through extraction
    "out": ("cfo", "fgo"),
    "drv": ("cfd", "fgd"),
}

CONTROL = """
* no KLU: with it the operating point failed at fast_hot
.control
op
* first run: the series voltage source alone
ac dec 40 10k 100g
let vb = v(xpa.xbias.{gate}_lg)
let ib = i(v.xpa.xbias.vlg_{gate})
* second run: the shunt current source alone
alter @v.xpa.xbias.vlg_{gate}[acmag] = 0
alter @i.xpa.xbias.ilg_{gate}[acmag] = 1
ac dec 40 10k 100g
let vi = v(xpa.xbias.{gate}_lg)
let vb_re = real(ac1.vb)
let vb_im = imag(ac1.vb)
let ib_re = real(ac1.ib)
let ib_im = imag(ac1.ib)
let vi_re = real(vi)
let vi_im = imag(vi)
wrdata loop_{name}.txt vb_re vb_im ib_re ib_im vi_re vi_im
.endc
.end
"""


def open_loop(netlist, drain, gate):
    """Copy of the netlist with the follower's base moved to GATE_lg, a series voltage source from GATE and a
    shunt current source into GATE_lg.

    The sources carry no DC (the follower's base current flows through the series source), so the operating
    point is the closed loop's. GATE is driven through the level shift's resistors, whose impedance is not small
    against the base's, so a voltage injection alone misreads the loop: the two injections of Tian's method give
    the return ratio exactly.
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
            out.append(f"ilg_{gate} 0 {gate}_lg dc 0 ac 0")
            inside = False
        elif inside and low and low[0][0] in "xm" and len(low) > 4 and low[1] == drain and low[2] == gate:
            words[2] = f"{gate}_lg"
            line = " ".join(words)
            hits += 1
        out.append(line)
    if hits == 0:
        raise BenchError(f"no device with collector {drain} and base {gate} in the bias subcircuit")
    return "\n".join(out) + "\n"


def return_ratio(vb, ib, vi):
    """Return ratio of a loop broken at one node, from the two injections of Tian's method.

    The loop's driving side a has a Thevenin source H*v(b) behind Za; its loaded side b has Zb to ground. The series
    source makes v(b) - v(a) = 1, and vb, ib are v(b) and the source's branch current (ngspice's sign: from b
    through the source to a). The shunt source drives 1 A into b, and vi is v(b) then. With D = 1 - H + Za/Zb:
    vb = 1/D, ib = -1/(D*Zb), vi = Za/D; the return ratio is T = -H*Zb/(Za + Zb).
    """
    vb, ib, vi = (np.asarray(x, dtype=complex) for x in (vb, ib, vi))
    if np.any(vb == 0) or np.any(ib == 0):
        raise BenchError("an injection left the loop without signal")
    d = 1 / vb
    za = vi * d
    zb = -vb / ib
    h = 1 + za / zb - d
    return -h * zb / (za + zb)


def read_loop(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read {path}: {e}")
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 10:
        raise BenchError(f"{path}: unexpected shape {data.shape}")
    # wrdata writes a frequency column before each vector's value
    freq = data[:, 0]
    vb = data[:, 1] + 1j * data[:, 3]
    ib = data[:, 5] + 1j * data[:, 7]
    vi = data[:, 9] + 1j * data[:, 11]
    return freq, return_ratio(vb, ib, vi)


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
