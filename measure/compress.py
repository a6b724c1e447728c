"""Compression figures of the compress bench, read cycle by cycle from its raw file.

Each cycle gives one gain, from the fundamental of the source's open-circuit voltage and of the
output into 50 ohm. A step counts only when the drift of its last 10-cycle windows, extrapolated
over the kit's thermal time constant, leaves under SETTLE_DB to go, and a figure that rests on a
missing or unsettled step is not printed.
"""
import math
from pathlib import Path

import numpy as np

from .common import MeasureError, cli, plot_safely, read_plan as common_read_plan
from .rawfile import read_raw

SAMPLES = 64          # uniform samples a cycle for the per-cycle DFT
WINDOW = 10           # cycles in a settling window
SETTLE_WINDOWS = 6    # last windows fitted for the settling test
TAU = 5e-9            # s: the kit's thermal node (rth cth)
SETTLE_DB = 0.02      # largest gain change still to come at the end of a step
FREQ_TOL = 2e-4       # relative error of the source's frequency against the plan's f0_hz
DRIVE_TOL_DB = 0.05   # measured available power against the plan's v(dbm)
REACH_DB = 3.0        # steps must reach this far past the P1dB drive for psat
SS_SPREAD_DB = 0.25   # the small-signal steps must agree within this
FLAT = 1e-6           # dB: v(dbm) standing still

STACKS = {
    "drv": ("v(xpa.drv_e1)", "v(xpa.xdrv.c1)", "v(xpa.xdrv.c2)", "v(xpa.drv_c3)"),
    "out": ("v(xpa.out_e1)", "v(xpa.xout.c1)", "v(xpa.xout.c2)", "v(xpa.out_c3)"),
}
BASES = ("v(xpa.xdrv.b2)", "v(xpa.xdrv.b3)", "v(xpa.xout.b2)", "v(xpa.xout.b3)")
NEEDED = ("time", "v(dbm)", "v(src)", "v(rfout)")


PLAN_KEYS = ("f0_hz", "rsrc_ohm", "rload_ohm", "cycles", "steps", "small_steps")


def read_plan(path):
    return common_read_plan(path, PLAN_KEYS)


def per_cycle(t, x, f0, ncyc):
    """Fundamental phasor (peak) and mean of x over each cycle, from uniform resampling."""
    tu = (np.arange(ncyc * SAMPLES) / SAMPLES) / f0
    xu = np.interp(tu, t, x).reshape(ncyc, SAMPLES)
    e = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    return 2.0 / SAMPLES * (xu @ e), xu.mean(axis=1), xu


def find_steps(dbm_u):
    """Runs of cycles where the drive level stands still: list of (first, last+1, level)."""
    lo, hi = dbm_u.min(axis=1), dbm_u.max(axis=1)
    flat = (hi - lo) < FLAT
    steps = []
    c = 0
    n = len(flat)
    while c < n:
        if not flat[c]:
            c += 1
            continue
        start, level = c, dbm_u[c, 0]
        while c < n and flat[c] and abs(dbm_u[c, 0] - level) < FLAT:
            c += 1
        steps.append((start, c, float(level)))
    return steps


def source_frequency(t, x):
    """Frequency of x from its rising zero crossings, fitted as equally spaced.

    Refuses a waveform whose crossings stray from that fit by more than a tenth of a period
    (not one steady sine), so that the fit cannot count a missed or extra crossing.
    """
    below = x < 0
    up = np.flatnonzero(below[:-1] & ~below[1:])
    if len(up) < 3:
        raise MeasureError(f"v(src) crosses zero upwards {len(up)} times: no frequency")
    tc = t[up] - x[up] * (t[up + 1] - t[up]) / (x[up + 1] - x[up])
    n = np.arange(len(tc)) - (len(tc) - 1) / 2
    period, mid = np.polyfit(n, tc - tc.mean(), 1)
    if not period > 0:
        raise MeasureError("v(src) has no rising period")
    stray = np.max(np.abs(tc - tc.mean() - mid - period * n))
    if stray > 0.1 * period:
        raise MeasureError(f"v(src) is not a steady sine: a crossing strays {stray / period:.2f} "
                           "of a period from its place")
    return 1.0 / period


def settling(gain, spacing):
    """(drift, rest) in dB from one step's gains, cycle by cycle.

    drift is the last 10-cycle window's mean against the one before. rest is the change still
    to come after the last window: an exponential of time constant TAU with free amplitude and
    asymptote is fitted to the means of the last SETTLE_WINDOWS windows, spacing seconds apart.
    """
    n = len(gain) // WINDOW
    if n < SETTLE_WINDOWS:
        return float("nan"), float("nan")
    means = gain[len(gain) - n * WINDOW:].reshape(n, WINDOW).mean(axis=1)[-SETTLE_WINDOWS:]
    drift = float(means[-1] - means[-2])
    tail = np.exp(np.arange(SETTLE_WINDOWS - 1, -1, -1) * spacing / TAU)
    basis = np.column_stack([np.ones(SETTLE_WINDOWS), tail])
    (_, amplitude), *_ = np.linalg.lstsq(basis, means, rcond=None)
    return drift, float(-amplitude)


def vce_spread(peaks):
    """peaks: {stack: [p1, p2, p3]} -> (largest % distance from its stack's mean, where)."""
    worst, where = -1.0, None
    for stack, p in peaks.items():
        p = np.asarray(p, dtype=float)
        m = p.mean()
        if not m > 0:
            raise MeasureError(f"{stack}: mean peak Vce {m} is not positive")
        d = np.abs(p - m) / m * 100.0
        i = int(np.argmax(d))
        if d[i] > worst:
            worst, where = float(d[i]), f"{stack}{i + 1}"
    return worst, where


def vce_max(peaks):
    """peaks: {stack: [p1, p2, p3]} -> (largest peak Vce, where)."""
    best, where = -math.inf, None
    for stack, p in peaks.items():
        i = int(np.argmax(p))
        if p[i] > best:
            best, where = float(p[i]), f"{stack}{i + 1}"
    return best, where


def crossing(pin, comp, k):
    """Drive where compression reaches 1 dB, between settled steps k-1 and k (sorted).

    A quadratic through k-1, k and a third settled neighbour when there is one, else linear;
    the root is taken inside [pin[k-1], pin[k]].
    """
    x0, x1 = pin[k - 1], pin[k]
    y0, y1 = comp[k - 1] - 1.0, comp[k] - 1.0
    lin = x0 - y0 * (x1 - x0) / (y1 - y0)
    third = k + 1 if k + 1 < len(pin) else (k - 2 if k >= 2 else None)
    if third is None:
        return lin
    idx = sorted((k - 1, k, third))
    a, b, c = np.polyfit(pin[idx], comp[idx] - 1.0, 2)
    if abs(a) < 1e-12:
        return lin
    roots = np.roots([a, b, c])
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and x0 - 1e-9 <= r.real <= x1 + 1e-9]
    if not roots:
        return lin
    return min(roots, key=lambda r: abs(r - lin))


def analyse(vec, plan):
    """Figures (dict, in print order) and notes (lines) from the vectors and the plan."""
    for name in NEEDED:
        if name not in vec:
            raise MeasureError(f"vector {name} not in the waveform")
    f0 = plan["f0_hz"]
    rs, rl = plan["rsrc_ohm"], plan["rload_ohm"]
    ncyc = int(round(plan["cycles"]))
    t = vec["time"]
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not rise strictly")
    tend = ncyc / f0
    if t[0] > 0 or t[-1] < tend * (1 - 1e-9):
        raise MeasureError(f"truncated waveform: ends at {t[-1]:.9g} s of {tend:.9g} s planned")

    fsrc = source_frequency(t, vec["v(src)"])
    if abs(fsrc / f0 - 1) > FREQ_TOL:
        raise MeasureError(f"v(src) runs at {fsrc:.7g} Hz, {(fsrc / f0 - 1) * 100:+.3f}% off "
                           f"the plan's f0_hz {f0:.7g}")
    src, _, _ = per_cycle(t, vec["v(src)"], f0, ncyc)
    out, _, _ = per_cycle(t, vec["v(rfout)"], f0, ncyc)
    _, _, dbm_u = per_cycle(t, vec["v(dbm)"], f0, ncyc)
    if np.any(np.abs(src) == 0) or np.any(np.abs(out) == 0):
        raise MeasureError("a cycle without drive or output")
    pavs = np.abs(src) ** 2 / (8 * rs)
    pout = np.abs(out) ** 2 / (2 * rl)
    gain = 10 * np.log10(pout / pavs)

    runs = find_steps(dbm_u)
    if len(runs) != int(plan["steps"]):
        raise MeasureError(f"{len(runs)} drive steps found, {int(plan['steps'])} planned")
    steps = []
    for first, stop, level in runs:
        n = stop - first
        last = slice(stop - WINDOW, stop)
        st = {"first": first, "stop": stop, "level": level, "cycles": n}
        st["pin"] = 10 * math.log10(np.mean(pavs[last])) + 30
        st["pout"] = 10 * math.log10(np.mean(pout[last])) + 30
        st["gain"] = st["pout"] - st["pin"]
        if abs(st["pin"] - level) > DRIVE_TOL_DB:
            raise MeasureError(f"step at {level:g} dBm: the source delivers {st['pin']:.3f} dBm available")
        st["drift"], st["rest"] = settling(gain[first:stop], WINDOW / f0)
        st["settled"] = abs(st["rest"]) < SETTLE_DB
        steps.append(st)
    steps.sort(key=lambda s: s["pin"])
    pin = np.array([s["pin"] for s in steps])
    if np.any(np.diff(pin) < 0.1):
        raise MeasureError("two steps at one drive level")

    notes = [f"source at {fsrc:.7g} Hz, {(fsrc / f0 - 1) * 1e6:+.1f} ppm of the plan",
             "step  pin_dBm  pout_dBm  gain_dB  drift_dB  rest_dB  cycles  settled"]
    for s in steps:
        notes.append(f"step {s['pin']:8.3f} {s['pout']:9.3f} {s['gain']:8.3f} "
                     f"{s['drift']:9.4f} {s['rest']:8.4f} {s['cycles']:7d}  "
                     f"{'yes' if s['settled'] else 'NO'}")
    figs = {}

    nsmall = int(plan["small_steps"])
    small = steps[:nsmall]
    if not all(s["settled"] for s in small):
        notes.append("gain_db not printed: a small-signal step is unsettled")
        return figs, notes
    gss = float(np.mean([s["gain"] for s in small]))
    ss_spread = float(np.ptp([s["gain"] for s in small]))
    if ss_spread > SS_SPREAD_DB:
        notes.append(f"gain_db not printed: the small-signal steps disagree by {ss_spread:.3f} dB "
                     "(already compressing: the plan starts too high for this design)")
        return figs, notes
    figs["gain_db"] = gss
    figs["gain_ss_spread_db"] = ss_spread

    comp = np.array([gss - s["gain"] for s in steps])
    over = np.flatnonzero(comp >= 1.0)
    if len(over) == 0:
        notes.append("op1db_dbm not printed: the steps never reach 1 dB compression")
        return figs, notes
    k = int(over[0])
    if k - 1 < nsmall or pin[k] - pin[k - 1] > 1.5:
        notes.append("op1db_dbm not printed: 1 dB compression is not bracketed by two of the "
                     "1 dB steps (the plan starts too high for this design)")
        return figs, notes
    if not all(s["settled"] for s in steps[:k + 1]):
        notes.append("op1db_dbm not printed: a step up to the 1 dB crossing is unsettled")
        return figs, notes
    usable = (k + 1 < len(steps) and steps[k + 1]["settled"])
    ip1 = crossing(pin[:k + 2] if usable else pin[:k + 1],
                   comp[:k + 2] if usable else comp[:k + 1], k)
    figs["op1db_dbm"] = float(ip1 + gss - 1.0)
    figs["ip1db_dbm"] = float(ip1)

    top = steps[-1]
    figs["drive_past_p1db_db"] = float(top["pin"] - ip1)
    if top["pin"] - ip1 >= REACH_DB - 1e-9 and all(s["settled"] for s in steps[k:]):
        figs["psat_dbm"] = float(max(s["pout"] for s in steps))
    else:
        notes.append("psat_dbm not printed: steps past P1dB unsettled or short of "
                     f"{REACH_DB:g} dB past the P1dB drive")

    # the step at or next above the OP1dB drive
    j = int(np.flatnonzero(pin >= ip1 - 1e-9)[0])
    sj = steps[j]
    t0, t1 = (sj["stop"] - WINDOW) / f0, sj["stop"] / f0
    win = (t >= t0) & (t <= t1)
    if all(n in vec for st in STACKS.values() for n in st):
        peaks = {}
        for stack, (e1, c1, c2, c3) in STACKS.items():
            vce = [vec[c1] - vec[e1], vec[c2] - vec[c1], vec[c3] - vec[c2]]
            peaks[stack] = [float(np.max(v[win])) for v in vce]
        spread, where = vce_spread(peaks)
        highest, at = vce_max(peaks)
        figs["vce_peak_spread_pct"] = spread
        figs["vce_peak_max_v"] = highest
        for stack, p in peaks.items():
            for i, v in enumerate(p):
                figs[f"vce_peak_{stack}{i + 1}_v"] = v
        notes.append(f"vce spread worst at {where}, highest peak at {at}, "
                     f"step at {sj['pin']:.3f} dBm")
        # stage compression hint: each stage's fundamental voltage gain against small signal
        drv, _, _ = per_cycle(t, vec["v(xpa.drv_c3)"], f0, ncyc)
        def vg(num, den, s):
            sl = slice(s["stop"] - WINDOW, s["stop"])
            return float(np.mean(np.abs(num[sl])) / np.mean(np.abs(den[sl])))
        for name, num, den in (("drv", drv, src), ("out", out, drv)):
            ss = np.mean([vg(num, den, s) for s in small])
            figs[f"{name}_comp_db"] = float(20 * math.log10(ss / vg(num, den, sj)))
        figs["drv_swing_v"] = float(np.mean(np.abs(drv[sj["stop"] - WINDOW:sj["stop"]])))
    else:
        notes.append("vce_peak_spread_pct not printed: stack nodes not in the waveform")

    # common-base bases: DC shift from the lowest step, at the top step and at the OP1dB drive
    low = steps[0]
    if low["settled"] and all(b in vec for b in BASES):
        for b in BASES:
            _, mean, _ = per_cycle(t, vec[b], f0, ncyc)
            name = b[len("v(xpa.x"):-1].replace(".", "_")
            base = np.mean(mean[low["stop"] - WINDOW:low["stop"]])
            for step, suffix in ((top, ""), (sj, "_p1db")):
                if step["settled"]:
                    shift = np.mean(mean[step["stop"] - WINDOW:step["stop"]]) - base
                    figs[f"{name}_shift{suffix}_mv"] = float(shift * 1e3)
    else:
        notes.append("base shifts not printed: base nodes not in the waveform or the lowest "
                     "step unsettled")
    return figs, notes


def measure(folder, plot=True):
    folder = Path(folder)
    plan = read_plan(folder / "compress_plan.txt")
    vec = read_raw(folder / "compress.raw")
    figs, notes = analyse(vec, plan)
    if plot:
        plot_safely(lambda plt: draw(plt, vec, plan, figs), folder / "compress.png", notes)
    return figs, notes


def draw(plt, vec, plan, figs):
    """Gain cycle by cycle against time, and output power against drive."""
    f0, ncyc = plan["f0_hz"], int(round(plan["cycles"]))
    src, _, _ = per_cycle(vec["time"], vec["v(src)"], f0, ncyc)
    out, _, _ = per_cycle(vec["time"], vec["v(rfout)"], f0, ncyc)
    pin = 10 * np.log10(np.abs(src) ** 2 / (8 * plan["rsrc_ohm"])) + 30
    pout = 10 * np.log10(np.abs(out) ** 2 / (2 * plan["rload_ohm"])) + 30
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 7))
    a.plot(np.arange(ncyc) / f0 * 1e9, pout - pin, lw=0.6)
    a.set_xlabel("ns"), a.set_ylabel("gain, dB (cycle by cycle)"), a.grid(True)
    b.plot(pin, pout, ".", ms=1)
    if "op1db_dbm" in figs:
        b.axhline(figs["op1db_dbm"], color="r", lw=0.6)
    b.set_xlabel("available input, dBm"), b.set_ylabel("output, dBm"), b.grid(True)
    return fig


def main():
    cli(measure, "measure.compress")


if __name__ == "__main__":
    main()
