"""Peak Vce of every stacked position into a mismatched load, from the vswr bench's raw file.

Each waveform is resampled cycle by cycle through a cubic spline. A figure is printed only when
its tail is settled: the last windows' means are fitted with a constant and an exponential of
free time constant, no longer than SPAN_TAUS times the fitted span, and the most that any time
constant fitting about as well leaves to go must stay under SETTLE_MV of peak Vce and SETTLE_DB
of load power.
"""
import math
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from .common import MeasureError, cli, plot_safely, read_plan as common_read_plan
from .compress import source_frequency
from .rawfile import read_raw

SAMPLES = 128         # uniform samples a cycle
WINDOW = 10           # cycles in a settling window
MIN_WINDOWS = 8       # fewest windows the tail fit may use
TAU_MIN = 0.2e-9      # s, shortest time constant fitted, under one window's spacing (0.36 ns)
TAU_POINTS = 240      # time constants tried, log-spaced from TAU_MIN to the span's limit
# Longest time constant fitted, in fitted spans (250 cycles, 8.6 ns, at the bench's 520).
# Over a span S an exponential of time constant tau bends from its chord by about S / (8 tau) of
# its change over S: at 3 S that is 4 %, under a hundredth of a mV for the few tenths of a mV
# that a settled run still drifts, so the run cannot tell longer time constants from a straight
# drift, and fitting them only multiplies that drift by tau / S. The earlier limit, 300 ns, read
# 0.2 mV of drift over 250 cycles as 5 to 6 mV still to come, where the same runs held to 1,500
# cycles moved by 1.0 mV at most (design review, finding 46). 3 S (26 ns at 520 cycles) lies
# above the slowest tails fitted in this design (8 to 18 ns, design review finding 34; the bias
# loops now settle within 3 to 6 ns and the thermal node is about 5 ns), and a straight drift is
# still read as three times its change over the span: 1.7 mV over 250 cycles is unsettled.
SPAN_TAUS = 3.0
F_PLAUSIBLE = 4.0     # a time constant is plausible while its residual stays within this F-ratio
NOISE_FLOOR = 1e-6    # reading noise (V or dB) assumed when the window means fit exactly
SETTLE_MV = 5.0       # peak Vce still to come, mV
SETTLE_DB = 0.02      # load power still to come, dB
FREQ_TOL = 2e-4       # relative error of the source's frequency against the plan's f0_hz
DRIVE_TOL_DB = 0.05   # measured available power against the plan's pin_dbm
GAMMA_TOL = 0.02      # load reflection magnitude against the plan
PHASE_TOL_DEG = 2.0   # load reflection angle against the plan
Z0 = 50.0

STACKS = {
    "drv": ("v(xpa.drv_e1_row)", "v(xpa.xdrv.c1)", "v(xpa.xdrv.c2)", "v(xpa.drv_c3_row)"),
    "out": ("v(xpa.out_e1_row)", "v(xpa.xout.c1)", "v(xpa.xout.c2)", "v(xpa.out_c3_row)"),
}
NEEDED = ("time", "v(src)", "v(rfout)", "i(vload)") + tuple(n for s in STACKS.values() for n in s)
PLAN_KEYS = ("f0_hz", "rsrc_ohm", "pin_dbm", "cycles", "ramp_cycles", "phase_deg", "gamma_mag")


def read_plan(path):
    plan = common_read_plan(path, PLAN_KEYS)
    if not plan["f0_hz"] > 0 or not plan["rsrc_ohm"] > 0:
        raise MeasureError(f"{path}: f0_hz and rsrc_ohm must be positive")
    if not 0 < plan["gamma_mag"] < 1:
        raise MeasureError(f"{path}: gamma_mag {plan['gamma_mag']} is not between 0 and 1")
    return plan


def resample(t, x, f0, first, stop):
    """Cycles first..stop-1 of x at SAMPLES points a cycle: array (cycles, SAMPLES)."""
    tu = (first + np.arange((stop - first) * SAMPLES) / SAMPLES) / f0
    lo = np.searchsorted(t, tu[0] - 2 / f0)
    hi = np.searchsorted(t, tu[-1] + 2 / f0, side="right")
    spline = CubicSpline(t[lo:hi], x[lo:hi])
    return spline(tu).reshape(stop - first, SAMPLES)


def fundamental(xu):
    """Peak phasor of the fundamental of each cycle (rows of xu)."""
    e = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    return 2.0 / SAMPLES * (xu @ e)


Tail = namedtuple("Tail", "rest bound tau tau_max")


def _fit(y, age, tau):
    """a + c exp(age / tau) through y by least squares: (residual sum, -c), -c being what is
    still to come after the last mean."""
    basis = np.column_stack([np.ones(len(y)), np.exp(age / tau)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = basis @ coef - y
    return float(residual @ residual), float(-coef[1])


def tail_fit(values, spacing):
    """What is still to come after the last of equally spaced window means: Tail(rest, bound, tau,
    tau_max).

    values are fitted by a + c exp((t_last - t)/tau), a and c by least squares, for time
    constants from TAU_MIN to tau_max = SPAN_TAUS times the fitted span. rest is -c of the best
    fit and tau its time constant. Every tau whose residual lies within F_PLAUSIBLE of the best
    (over a NOISE_FLOOR) is as plausible, and bound is the largest -c among them, which is what
    the test holds against its limit: a noisy tail whose best fit happens to be short is judged by
    the slowest tail that fits it as well. A straight drift fits best at tau_max and so reads as
    SPAN_TAUS times its change over the span.
    """
    y = np.asarray(values, dtype=float)
    if len(y) < MIN_WINDOWS or not np.all(np.isfinite(y)):
        raise MeasureError(f"{len(y)} settling windows, at least {MIN_WINDOWS} needed")
    if not spacing > 0:
        raise MeasureError(f"settling windows {spacing} s apart")
    age = (len(y) - 1 - np.arange(len(y))) * spacing
    tau_max = SPAN_TAUS * age[0]
    logs = np.linspace(math.log(TAU_MIN), math.log(tau_max), TAU_POINTS)
    fits = [_fit(y, age, math.exp(x)) for x in logs]
    ssr = np.array([f[0] for f in fits])
    i = int(np.argmin(ssr))
    # refine between the grid's neighbours of the best point
    lo, hi = logs[max(i - 1, 0)], logs[min(i + 1, len(logs) - 1)]
    best = minimize_scalar(lambda x: _fit(y, age, math.exp(x))[0], bounds=(lo, hi),
                           method="bounded", options={"xatol": 1e-4})
    x = best.x if best.fun <= ssr[i] else logs[i]
    best_ssr, rest = _fit(y, age, math.exp(x))

    dof = max(len(y) - 3, 1)
    allowed = max(best_ssr, len(y) * NOISE_FLOOR ** 2) * (1 + F_PLAUSIBLE / dof)
    bound = rest
    for total, r in fits:
        if total <= allowed and abs(r) > abs(bound):
            bound = r
    return Tail(rest, bound, math.exp(x), tau_max)


def rest_to_go(values, spacing):
    """(rest, tau) of tail_fit: the best fit's change still to come and its time constant."""
    tail = tail_fit(values, spacing)
    return tail.rest, tail.tau


def analyse(vec, plan):
    """Figures (dict, in print order) and notes (lines) from the vectors and the plan."""
    for name in NEEDED:
        if name not in vec:
            raise MeasureError(f"vector {name} not in the waveform")
    f0, rs = plan["f0_hz"], plan["rsrc_ohm"]
    ncyc = int(round(plan["cycles"]))
    ramp = int(round(plan["ramp_cycles"]))
    t = vec["time"]
    if len(t) < 4 or not np.all(np.diff(t) > 0):
        raise MeasureError("time does not rise strictly")
    if t[0] > 0 or t[-1] < ncyc / f0 * (1 - 1e-9):
        raise MeasureError(f"truncated waveform: ends at {t[-1]:.9g} s of {ncyc / f0:.9g} s planned")
    hold = ncyc - ramp
    nwin = hold // WINDOW // 2
    if nwin < MIN_WINDOWS:
        raise MeasureError(f"{hold} cycles held after the ramp: the tail fit needs "
                           f"{2 * MIN_WINDOWS * WINDOW}")
    first = ncyc - nwin * WINDOW

    fsrc = source_frequency(t, vec["v(src)"])
    if abs(fsrc / f0 - 1) > FREQ_TOL:
        raise MeasureError(f"v(src) runs at {fsrc:.7g} Hz, {(fsrc / f0 - 1) * 100:+.3f}% off "
                           f"the plan's f0_hz {f0:.7g}")

    def cycles(name):
        return resample(t, vec[name], f0, first, ncyc)

    src = fundamental(cycles("v(src)"))
    vout = fundamental(cycles("v(rfout)"))
    iout = fundamental(cycles("i(vload)"))
    last = slice(len(src) - WINDOW, len(src))

    pin = 10 * math.log10(np.mean(np.abs(src[last]) ** 2) / (8 * rs)) + 30
    if abs(pin - plan["pin_dbm"]) > DRIVE_TOL_DB:
        raise MeasureError(f"the source delivers {pin:.3f} dBm available, the plan says "
                           f"{plan['pin_dbm']:g} dBm")
    if np.any(np.abs(iout) == 0):
        raise MeasureError("a cycle without load current")
    zload = np.mean(vout[last] / iout[last])
    g = (zload - Z0) / (zload + Z0)
    want = plan["gamma_mag"] * np.exp(1j * math.radians(plan["phase_deg"]))
    dphase = math.degrees(np.angle(g / want))
    if abs(abs(g) - plan["gamma_mag"]) > GAMMA_TOL or abs(dphase) > PHASE_TOL_DEG:
        raise MeasureError(f"the load reflects {abs(g):.3f} at {math.degrees(np.angle(g)):.1f} deg, "
                           f"the plan says {plan['gamma_mag']:g} at {plan['phase_deg']:g} deg")
    power = 0.5 * np.real(vout * np.conj(iout))
    if np.any(power <= 0):
        raise MeasureError("the load takes no power in some cycle")
    pdb = 10 * np.log10(power) + 30

    spacing = WINDOW / f0
    notes = [f"source at {fsrc:.7g} Hz; {pin:.3f} dBm available; load "
             f"{zload.real:.2f}{zload.imag:+.2f}j ohm, gamma {abs(g):.3f} at "
             f"{math.degrees(np.angle(g)):.1f} deg; last {nwin} windows of {WINDOW} cycles fitted, "
             f"time constants up to {SPAN_TAUS * (nwin - 1) * spacing * 1e9:.1f} ns",
             "quantity      last  rest_to_go       bound  tau_ns  settled"]
    means = pdb.reshape(nwin, WINDOW).mean(axis=1)
    tail = tail_fit(means, spacing)
    power_ok = abs(tail.bound) < SETTLE_DB
    notes.append(f"pload_dbm {means[-1]:9.4f} {tail.rest:+10.4f} {tail.bound:+10.4f} dB "
                 f"{tail.tau * 1e9:7.2f}  {'yes' if power_ok else 'NO'}")

    figs = {}
    peaks = {}
    all_ok = power_ok
    for stack, (e1, c1, c2, c3) in STACKS.items():
        nodes = [cycles(n) for n in (e1, c1, c2, c3)]
        for k in range(3):
            per_cycle = (nodes[k + 1] - nodes[k]).max(axis=1)
            means = per_cycle.reshape(nwin, WINDOW).mean(axis=1)
            tail = tail_fit(means, spacing)
            ok = abs(tail.bound) * 1e3 < SETTLE_MV
            all_ok &= ok
            name = f"{stack}{k + 1}"
            peak = float(per_cycle[last].max())
            notes.append(f"vce_{name}      {peak:9.4f} {tail.rest * 1e3:+10.2f} "
                         f"{tail.bound * 1e3:+10.2f} mV {tail.tau * 1e9:7.2f}  "
                         f"{'yes' if ok else 'NO'}")
            if ok:
                peaks[name] = peak
    if all_ok:
        where = max(peaks, key=peaks.get)
        figs["vce_vswr_max_v"] = peaks[where]
        notes.append(f"highest peak Vce at {where}")
    else:
        notes.append("vce_vswr_max_v not printed: the tail is not settled")
    for name, peak in peaks.items():
        figs[f"vce_peak_{name}_v"] = peak
    if power_ok:
        figs["pload_dbm"] = float(10 * math.log10(np.mean(power[last])) + 30)
    return figs, notes


def measure(folder, plot=True):
    folder = Path(folder)
    plan = read_plan(folder / "vswr_plan.txt")
    vec = read_raw(folder / "vswr.raw")
    figs, notes = analyse(vec, plan)
    if plot:
        plot_safely(lambda plt: draw(plt, vec), folder / "vswr.png", notes)
    return figs, notes


def draw(plt, vec):
    """Each output position's Vce against time."""
    fig, ax = plt.subplots(figsize=(7, 4))
    e1, c1, c2, c3 = STACKS["out"]
    nodes = [vec[n] for n in (e1, c1, c2, c3)]
    for k in range(3):
        ax.plot(vec["time"] * 1e9, nodes[k + 1] - nodes[k], lw=0.3, label=f"out{k + 1}")
    ax.set_xlabel("ns"), ax.set_ylabel("Vce, V"), ax.grid(True), ax.legend(fontsize=7)
    return fig


def main():
    cli(measure, "measure.vswr")


if __name__ == "__main__":
    main()
