"""Two-tone figures of the twotone bench, from a DFT over the last common period of its raw file.

The tones and their third-order products sit on exact bins of the common period, so no window is
applied. The period before the last must give the same IM3 within REPEAT_DB, and the same tone
power within TONE_REPEAT_DB, or nothing is printed.
"""
import math
from pathlib import Path

import numpy as np

from .common import MeasureError, cli, plot_safely, read_plan as common_read_plan
from .rawfile import read_raw

SAMPLES = 64            # uniform samples a cycle of the upper tone
DRIVE_TOL_DB = 0.05     # each tone's available power against the plan's
REPEAT_DB = 0.3         # IM3 of the last two periods, each side
TONE_REPEAT_DB = 0.05   # output tone power of the last two periods
FLOOR_MARGIN_DB = 20.0  # IM3 above the largest bin that no product reaches
PURITY_DB = 40.0        # the source's tones above anything else it holds
BIN_TOL = 1e-6          # a tone's frequency over the bin, off a whole number
NEEDED = ("time", "v(src)", "v(rfout)")
PLAN_KEYS = ("f1_hz", "f2_hz", "bin_hz", "period_s", "start_s", "periods",
             "rsrc_ohm", "rload_ohm", "ip1_dbm", "backoff_db")


def read_plan(path):
    return common_read_plan(path, PLAN_KEYS)


def bins(plan):
    """Bin numbers of the lower and upper tone on the common period 1/bin_hz."""
    base = plan["bin_hz"]
    if not base > 0:
        raise MeasureError(f"bin_hz {base} is not positive")
    # the deck prints the period with six digits: it only confirms bin_hz
    if abs(plan["period_s"] * base - 1) > 1e-5:
        raise MeasureError(f"period_s {plan['period_s']:.6g} is not 1/bin_hz")
    k = []
    for key in ("f1_hz", "f2_hz"):
        ratio = plan[key] / base
        if abs(ratio - round(ratio)) > BIN_TOL * ratio or round(ratio) < 1:
            raise MeasureError(f"{key} {plan[key]:.7g} is not a whole number of bin_hz {base:.7g}")
        k.append(int(round(ratio)))
    k1, k2 = k
    if not 0 < k1 < k2 or 2 * k1 - k2 < 1:
        raise MeasureError(f"tones on bins {k1} and {k2}: need 0 < k1 < k2 < 2 k1")
    return k1, k2


def spectrum(t, x, start, period, n):
    """Peak amplitude of each bin of x over [start, start + period], from n uniform samples."""
    tu = start + np.arange(n) / n * period
    xu = np.interp(tu, t, x)
    spec = np.abs(np.fft.rfft(xu)) * 2.0 / n
    spec[0] /= 2.0
    return spec


def dbm(peak, r):
    """dBm of a sine of the given peak amplitude into r (r/4 for an open-circuit source)."""
    if not peak > 0:
        raise MeasureError(f"no signal on a bin that needs one (amplitude {peak})")
    return 10 * math.log10(peak ** 2 / (2 * r)) + 30


def read_period(t, src, out, start, period, n, k1, k2, rs, rl):
    """Figures of one common period."""
    s = spectrum(t, src, start, period, n)
    o = spectrum(t, out, start, period, n)
    low, high = 2 * k1 - k2, 2 * k2 - k1
    tones = {k: dbm(s[k], 4 * rs) for k in (k1, k2)}
    others = np.delete(s, [0, k1, k2])
    purity = 20 * math.log10(min(s[k1], s[k2]) / max(others.max(), 1e-300))
    pout = [dbm(o[k], rl) for k in (k1, k2)]
    pout_tone = 10 * math.log10(np.mean([10 ** (p / 10) for p in pout]))
    pin_tone = 10 * math.log10(np.mean([10 ** (p / 10) for p in tones.values()]))
    # the even bins about the tones: none of the products of bins k1 and k2 falls there
    empty = [k for k in range(low - 1, high + 2) if (k - k1) % 2 == 1]
    floor = max(o[k] for k in empty)
    return {
        "pin1": tones[k1], "pin2": tones[k2], "pin_tone": pin_tone, "purity": purity,
        "pout1": pout[0], "pout2": pout[1], "pout_tone": pout_tone,
        "im3_low": dbm(o[low], rl) - pout_tone, "im3_high": dbm(o[high], rl) - pout_tone,
        "floor": (dbm(floor, rl) - pout_tone) if floor > 0 else -math.inf,
        "spectrum": o,
    }


def analyse(vec, plan):
    """Figures (dict, in print order) and notes (lines) from the vectors and the plan."""
    for name in NEEDED:
        if name not in vec:
            raise MeasureError(f"vector {name} not in the waveform")
    k1, k2 = bins(plan)
    period = 1.0 / plan["bin_hz"]
    start = plan["start_s"]
    periods = int(round(plan["periods"]))
    if periods < 2:
        raise MeasureError(f"{periods} common period recorded: two are needed to judge settling")
    rs, rl = plan["rsrc_ohm"], plan["rload_ohm"]
    t = vec["time"]
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not rise strictly")
    end = start + periods * period
    if t[0] > start or t[-1] < end * (1 - 1e-9):
        raise MeasureError(f"truncated waveform: {t[0]:.9g} s to {t[-1]:.9g} s, "
                           f"the plan records {start:.9g} s to {end:.9g} s")
    n = SAMPLES * k2
    last = read_period(t, vec["v(src)"], vec["v(rfout)"], end - period, period, n, k1, k2, rs, rl)
    before = read_period(t, vec["v(src)"], vec["v(rfout)"], end - 2 * period, period, n,
                         k1, k2, rs, rl)

    want = plan["ip1_dbm"] - plan["backoff_db"] - 10 * math.log10(2)
    for key, f in (("pin1", plan["f1_hz"]), ("pin2", plan["f2_hz"])):
        if abs(last[key] - want) > DRIVE_TOL_DB:
            raise MeasureError(f"the tone at {f:.7g} Hz is {last[key]:.3f} dBm available, the "
                               f"plan's is {want:.3f} dBm")
    if last["purity"] < PURITY_DB:
        raise MeasureError(f"v(src) holds more than its two tones: the largest other bin is "
                           f"{last['purity']:.1f} dB below them")

    notes = [f"tones on bins {k1} and {k2} of {plan['bin_hz']:.7g} Hz, IM3 on bins "
             f"{2 * k1 - k2} and {2 * k2 - k1}, period {period:.7g} s",
             f"plan: {want:.3f} dBm available a tone, {plan['backoff_db']:g} dB below "
             f"{plan['ip1_dbm']:g} dBm in total",
             "period  pout1_dBm  pout2_dBm  im3_low_dBc  im3_high_dBc  floor_dBc"]
    for name, p in (("before", before), ("last", last)):
        notes.append(f"{name:6s} {p['pout1']:10.3f} {p['pout2']:10.3f} {p['im3_low']:12.2f} "
                     f"{p['im3_high']:13.2f} {p['floor']:10.1f}")
    for side in ("im3_low", "im3_high"):
        if abs(last[side] - before[side]) > REPEAT_DB:
            raise MeasureError(f"unsettled: {side} moves {last[side] - before[side]:+.2f} dB "
                               f"from one common period to the next")
    for side in ("pout1", "pout2"):
        if abs(last[side] - before[side]) > TONE_REPEAT_DB:
            raise MeasureError(f"unsettled: {side} moves {last[side] - before[side]:+.3f} dB "
                               f"from one common period to the next")
    worst = max(last["im3_low"], last["im3_high"])
    if worst - last["floor"] < FLOOR_MARGIN_DB:
        raise MeasureError(f"IM3 at {worst:.1f} dBc stands only {worst - last['floor']:.1f} dB "
                           "above the bins that no product reaches")

    figs = {
        "pin_tone_dbm": last["pin_tone"],
        "pout_tone_dbm": last["pout_tone"],
        "im3_dbc": worst,
        "im3_low_dbc": last["im3_low"],
        "im3_high_dbc": last["im3_high"],
        "oip3_dbm": last["pout_tone"] - worst / 2,
        "gain_tone_db": last["pout_tone"] - last["pin_tone"],
    }
    return figs, notes, last["spectrum"]


def measure(folder, plot=True):
    folder = Path(folder)
    plan = read_plan(folder / "twotone_plan.txt")
    vec = read_raw(folder / "twotone.raw")
    figs, notes, spec = analyse(vec, plan)
    if plot:
        plot_safely(lambda plt: draw(plt, spec, plan, figs), folder / "twotone.png", notes)
    return figs, notes


def draw(plt, spec, plan, figs):
    """Output spectrum about the tones, in dBm into the load."""
    k1, k2 = bins(plan)
    ks = np.arange(3 * k1 - 2 * k2 - 2, 3 * k2 - 2 * k1 + 3)
    with np.errstate(divide="ignore"):
        p = 10 * np.log10(spec[ks] ** 2 / (2 * plan["rload_ohm"])) + 30
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.vlines(ks * plan["bin_hz"] / 1e9, -200, p, lw=2)
    ax.set_ylim(max(p.min(), figs["pout_tone_dbm"] - 120) - 5, figs["pout_tone_dbm"] + 5)
    ax.set_xlabel("GHz"), ax.set_ylabel("output, dBm"), ax.grid(True)
    ax.set_title(f"two tones {plan['backoff_db']:g} dB below the input 1 dB point, "
                 f"IM3 {figs['im3_dbc']:.1f} dBc")
    return fig


def main():
    cli(measure, "measure.twotone")


if __name__ == "__main__":
    main()
