"""Compression figures of the compress bench, read cycle by cycle from its raw file.

Each cycle gives one gain, from the fundamental of the source's open-circuit voltage and of the
output into 50 ohm. A step counts only when an exponential with a free time constant, fitted to
the later part of its per-cycle gain, leaves under SETTLE_DB to go, and a figure that rests on a
missing or unsettled step is not printed.
"""
import math
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasureError, cli, plot_safely, read_plan as common_read_plan
from .rawfile import read_raw

SAMPLES = 64          # uniform samples a cycle for the per-cycle DFT
WINDOW = 10           # cycles a reading is averaged over, at the end of each step
SETTLE_DB = 0.02      # largest gain change still to come at the end of a step
TAIL_FRACTION = 0.5   # later part of a step that the settling fit sees
MIN_TAIL = 30         # cycles: a shorter later part is not fitted, and the step is unsettled
TAU_GRID = 121        # time constants tried, log-spaced
TAU_MIN_CYCLES = 0.5
# The longest tail a step may still have. A drift too straight to show its curvature is extrapolated over
# it, so it bounds what the test can see: about three times the slowest tail found in the first version
# (free fits of 8 to 18 ns, over the thermal node's 5 ns and the bias loops' 9 ns).
TAU_MAX = 50e-9       # s
# ... and no longer than SPAN_TAUS times the fitted tail's own span: over a span S an exponential of time constant
# tau departs from a straight line by about S/(8 tau) of its change, 4 % at 3 S, under the reading noise, so a
# longer tau cannot be told from a drift and would only extrapolate the drift (a 150-cycle tail, 5.4 ns, fits taus
# up to 16 ns, over the thermal node's 5 ns and the bias loops' 3 to 6 ns); vswr's test takes the same bound
SPAN_TAUS = 3.0
GOLDEN_STEPS = 60
F_PLAUSIBLE = 4.0     # a time constant is plausible while its residual stays within this F-ratio
NOISE_FLOOR = 1e-6    # per-cycle reading noise assumed when the data fits exactly
FREQ_TOL = 2e-4       # relative error of the source's frequency against the plan's f0_hz
DRIVE_TOL_DB = 0.05   # measured available power against the plan's v(dbm)
REACH_DB = 3.0        # steps must reach this far past the P1dB drive for psat
SS_SPREAD_DB = 0.25   # the small-signal steps must agree within this
FLAT = 1e-6           # dB: v(dbm) standing still

STACKS = {
    "drv": ("v(xpa.drv_e1_row)", "v(xpa.xdrv.c1)", "v(xpa.xdrv.c2)", "v(xpa.drv_c3_row)"),
    "out": ("v(xpa.out_e1_row)", "v(xpa.xout.c1)", "v(xpa.xout.c2)", "v(xpa.out_c3_row)"),
}
# emitter coils' branch currents, as ngspice names them in a raw file and in a save line
CURRENTS = {
    "iout": ("i(l.xpa.xle_out.lcoil)", "l.xpa.xle_out.lcoil#branch"),
    "idrv": ("i(l.xpa.xle_drv.lcoil)", "l.xpa.xle_drv.lcoil#branch"),
}
CURRENT_SETTLE = 0.01  # a stack current's own distance still to go, relative to its value
BASES = ("v(xpa.xdrv.b2)", "v(xpa.xdrv.b3)", "v(xpa.xout.b2)", "v(xpa.xout.b3)")
NEEDED = ("time", "v(dbm)", "v(src)", "v(rfout)")


PLAN_KEYS = ("f0_hz", "rsrc_ohm", "rload_ohm", "cycles", "steps", "small_steps")


def read_plan(path):
    return common_read_plan(path, PLAN_KEYS)


def per_cycle(t, x, f0, ncyc, linear=False):
    """Fundamental phasor (peak) and mean of x over each cycle, from uniform resampling.

    The resampling is a cubic spline through the simulator's points: linear interpolation at
    the transient's 45 points a cycle reads a sine's amplitude about 0.014 dB low. A piecewise
    linear signal (the drive level) takes linear=True, where a spline would ring at its corners.
    """
    tu = (np.arange(ncyc * SAMPLES) / SAMPLES) / f0
    if linear:
        xu = np.interp(tu, t, x)
    else:
        xu = CubicSpline(t, x)(tu)
    xu = xu.reshape(ncyc, SAMPLES)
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


Settling = namedtuple("Settling", "settled rest bound tau drift reason")


def _tail_fit(u, y, tau):
    """Constant plus exponential of time constant tau through (u, y): (residual sum, c, a)."""
    decay = np.exp(-u / tau)
    basis = np.column_stack([np.ones_like(u), decay])
    (c, a), *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = basis @ (c, a) - y
    return float(residual @ residual), float(c), float(a)


def step_settling(values, period, limit=SETTLE_DB):
    """Settling test of one step's per-cycle readings (values, one a cycle, period seconds apart).

    The later part of the step (TAIL_FRACTION of it, at least MIN_TAIL cycles) is fitted by least
    squares with c + a exp(-t / tau), tau free from half a cycle to TAU_MAX or SPAN_TAUS times the tail's
    span, whichever is shorter. rest is the fitted
    asymptote minus the fit's mean over the last WINDOW cycles, which is what a reading of the
    step still has to move. Every tau whose residual lies within F_PLAUSIBLE of the best is also
    plausible, and bound is the largest rest among them: a tail too slow for its window to show
    its curvature leaves the longest taus plausible, so its bound is large. The step is settled
    when |bound| < limit. Returns Settling(settled, rest, bound, tau, drift, reason); rest, bound
    and tau are nan where the tail is too short or the values are not finite.
    """
    y = np.asarray(values, dtype=float).ravel()
    n = len(y)
    drift = float(y[-WINDOW:].mean() - y[-2 * WINDOW:-WINDOW].mean()) if n >= 2 * WINDOW else math.nan
    start = int(n * (1 - TAIL_FRACTION))
    tail = y[start:]
    if len(tail) < MIN_TAIL:
        return Settling(False, math.nan, math.nan, math.nan, drift,
                        f"tail of {len(tail)} cycles, under {MIN_TAIL}: too short to fit")
    if not np.all(np.isfinite(tail)):
        return Settling(False, math.nan, math.nan, math.nan, drift, "non-finite readings")
    if not period > 0:
        raise MeasureError(f"settling: period {period} is not positive")
    u = np.arange(len(tail), dtype=float)          # cycles from the tail's first
    last = u[-WINDOW:]
    offset = float(np.mean(tail))
    tail = tail - offset

    def rest_of(tau, c, a):
        return c - (c + a * float(np.mean(np.exp(-last / tau))))

    taus = np.geomspace(TAU_MIN_CYCLES, min(TAU_MAX / period, SPAN_TAUS * len(tail)), TAU_GRID)
    fits = [_tail_fit(u, tail, tau) for tau in taus]
    sums = np.array([f[0] for f in fits])
    best = int(np.argmin(sums))

    # golden section in log tau between the best grid point's neighbours
    low = math.log(taus[max(best - 1, 0)])
    high = math.log(taus[min(best + 1, len(taus) - 1)])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left = _tail_fit(u, tail, math.exp(left))[0]
    cost_right = _tail_fit(u, tail, math.exp(right))[0]
    for _ in range(GOLDEN_STEPS):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = _tail_fit(u, tail, math.exp(left))[0]
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = _tail_fit(u, tail, math.exp(right))[0]
    candidates = [(sums[best], taus[best])] + [(cost, math.exp(x)) for cost, x in
                                               ((cost_left, left), (cost_right, right))]
    best_sum, best_tau = min(candidates)
    _, c, a = _tail_fit(u, tail, best_tau)
    rest = rest_of(best_tau, c, a)

    # plausible time constants: the residual within an F-ratio of the best, over a noise floor
    dof = max(len(tail) - 3, 1)
    allowed = max(best_sum, len(tail) * NOISE_FLOOR ** 2) * (1 + F_PLAUSIBLE / dof)
    bound = rest
    for tau, (total, c_tau, a_tau) in zip(taus, fits):
        if total <= allowed:
            r = rest_of(tau, c_tau, a_tau)
            if abs(r) > abs(bound):
                bound = r
    if not math.isfinite(bound):
        return Settling(False, rest, bound, best_tau * period, drift, "fit gives no finite rest")
    settled = abs(bound) < limit
    reason = "" if settled else (
        f"{bound:+.4g} still to go" if abs(rest) >= limit
        else f"ill-conditioned: best fit leaves {rest:+.4g}, a plausible time constant {bound:+.4g}")
    return Settling(settled, rest, bound, best_tau * period, drift, reason)


def settling(gain, spacing):
    """(drift, bound) of step_settling, for callers that pass the 10-cycle window spacing."""
    result = step_settling(gain, spacing / WINDOW)
    return result.drift, result.bound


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


def stack_currents(vec, t, f0, ncyc, steps, figs, notes):
    """Each stack's average current (mA) at the named steps, which size the current buses.

    A step given as None (its drive unknown), unsettled, or whose current still moves by more than
    CURRENT_SETTLE of its value, prints nothing."""
    for stack, names in CURRENTS.items():
        found = [name for name in names if name in vec]
        if not found:
            notes.append(f"{stack}_op1db_ma and {stack}_top_ma not printed: no {names[0]} in the waveform")
            continue
        _, mean, _ = per_cycle(t, vec[found[0]], f0, ncyc)
        for suffix, step in steps.items():
            name = f"{stack}_{suffix}_ma"
            if step is None:
                notes.append(f"{name} not printed: the OP1dB drive is unknown")
                continue
            cycles = mean[step["first"]:step["stop"]] * 1e3
            value = float(np.mean(cycles[-WINDOW:]))
            if not value > 0:
                raise MeasureError(f"{found[0]}: stack current {value:.4g} mA at the {suffix} step "
                                   "is not positive")
            test = step_settling(cycles, 1 / f0, limit=CURRENT_SETTLE * value)
            if not step["settled"] or not test.settled:
                notes.append(f"{name} not printed: the step is unsettled"
                             + (f" ({test.reason})" if test.reason else ""))
                continue
            figs[name] = value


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
    _, _, dbm_u = per_cycle(t, vec["v(dbm)"], f0, ncyc, linear=True)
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
        test = step_settling(gain[first:stop], 1 / f0)
        st.update(drift=test.drift, rest=test.rest, bound=test.bound, tau=test.tau,
                  settled=test.settled, why=test.reason)
        steps.append(st)
    steps.sort(key=lambda s: s["pin"])
    pin = np.array([s["pin"] for s in steps])
    if np.any(np.diff(pin) < 0.1):
        raise MeasureError("two steps at one drive level")

    notes = [f"source at {fsrc:.7g} Hz, {(fsrc / f0 - 1) * 1e6:+.1f} ppm of the plan",
             "step  pin_dBm  pout_dBm  gain_dB  drift_dB  rest_dB  cycles  settled  bound_dB  tau_ns"]
    for s in steps:
        notes.append(f"step {s['pin']:8.3f} {s['pout']:9.3f} {s['gain']:8.3f} "
                     f"{s['drift']:9.4f} {s['rest']:8.4f} {s['cycles']:7d}  "
                     f"{'yes' if s['settled'] else 'NO':>3} {s['bound']:9.4f} {s['tau'] * 1e9:7.2f}"
                     + (f"  {s['why']}" if s['why'] else ""))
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
        stack_currents(vec, t, f0, ncyc, {"op1db": None, "top": steps[-1]}, figs, notes)
        return figs, notes
    k = int(over[0])
    if k - 1 < nsmall or pin[k] - pin[k - 1] > 1.5:
        notes.append("op1db_dbm not printed: 1 dB compression is not bracketed by two of the "
                     "1 dB steps (the plan starts too high for this design)")
        stack_currents(vec, t, f0, ncyc, {"op1db": None, "top": steps[-1]}, figs, notes)
        return figs, notes
    if not all(s["settled"] for s in steps[:k + 1]):
        notes.append("op1db_dbm not printed: a step up to the 1 dB crossing is unsettled")
        stack_currents(vec, t, f0, ncyc, {"op1db": None, "top": steps[-1]}, figs, notes)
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
        drv, _, _ = per_cycle(t, vec["v(xpa.drv_c3_row)"], f0, ncyc)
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

    stack_currents(vec, t, f0, ncyc, {"op1db": sj, "top": top}, figs, notes)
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
