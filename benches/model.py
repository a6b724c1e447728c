"""model: one stepped-drive transient of the whole driver, the AM-AM and AM-PM fit, and the envelope model
over the same steps."""
import math
import sys

import numpy as np

from netlist_bench import DRIVER, ROOT, BenchError, inputs, print_figures, run, simulate
from states import CODES, analysis_seconds, cpu_seconds, small_signal

sys.path.insert(0, str(ROOT))
from measure import envelope  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.compress import (WINDOW, crossing, find_steps, per_cycle, read_plan, step_settling,  # noqa: E402
                              source_frequency, FREQ_TOL, DRIVE_TOL_DB, SS_SPREAD_DB)
from measure.rawfile import read_raw  # noqa: E402

F0 = 28e9
RS = RL = 50.0
# dBm: the plan's reference drive, 0.5 dB above the extracted core's typical input 1 dB point with the wiring
# file in (about -11.5 dBm; compress read -11.8 dBm before the wiring, CI of eea6ac0), so that fast_hot's, about
# 0.7 dB above typical's, still has a step past it (with -12.5 dBm it had none in that run)
IP1 = -11.0
# (dB from IP1, cycles). Three small-signal steps, then a climb to one step past the 1 dB point at the fastest
# corner. measure.compress's free time-constant fit judges every step; with the bias loops' tail cut it leaves
# under 0.02 dB to go at 250 to 300 cycles a step (tt, extracted core).
PLAN = [(-25, 150), (-20, 70), (-15, 70), (-8, 150), (-4, 250), (-2, 300), (-1, 300), (0, 300), (1, 300),
        (2, 300)]
SMALL_STEPS = 3
FINE_DB = 0.01   # drive step of the model's own 1 dB search

# the source: open-circuit amplitude sqrt(8 Rs Pavs) behind Rs, as the compress bench; ngspice's default sparse solver,
# as compress (KLU found no operating point of the extracted core with the wiring file and the drawn matches)
DRIVE = """
vdbm dbm 0 pwl({pwl})
bsrc src 0 v = sqrt(8*{rs}*1e-3*exp(0.2302585092994046*v(dbm)))*sin(6.283185307179586*{f0}*time)
rsrc src rfin {rs}
rload rfout 0 {rl}
.options method=trap reltol=1e-4
.control
save time v(dbm) v(src) v(rfout)
tran {tmax} {tstop} 0 {tmax}
set filetype=binary
write model.raw
rusage time
.endc
.end
"""


def plan_text():
    """The compress-style plan file and the pwl of the drive level."""
    tc = 1 / F0
    cycles = sum(n for _, n in PLAN)
    points, end = [f"0 {IP1 + PLAN[0][0]:g}"], 0
    for (level, n), (nxt, _) in zip(PLAN, PLAN[1:]):
        end += n
        points.append(f"{(end - 0.5) * tc:.9e} {IP1 + level:g} {end * tc:.9e} {IP1 + nxt:g}")
    plan = (f"f0_hz {F0:g}\nrsrc_ohm {RS:g}\nrload_ohm {RL:g}\ncycles {cycles}\nsteps {len(PLAN)}\n"
            f"small_steps {SMALL_STEPS}\n")
    return plan, " ".join(points), cycles


def deck(header, netlist):
    plan, pwl, cycles = plan_text()
    tc = 1 / F0
    text = ("* model: stepped-drive transient at 28 GHz, trim 100\n" + header + netlist + DRIVER.format(root=ROOT)
            + DRIVE.format(pwl=pwl, rs=RS, rl=RL, f0=F0, tmax=f"{tc / 45:.6e}", tstop=f"{(cycles + 1) * tc:.9e}"))
    return plan, text


def steps_of(vec, plan):
    """Settled phasors of each drive step: list of dicts sorted by drive (incident and output envelope, V rms)."""
    f0, ncyc = plan["f0_hz"], int(round(plan["cycles"]))
    for name in ("time", "v(dbm)", "v(src)", "v(rfout)"):
        if name not in vec:
            raise BenchError(f"vector {name} not in the waveform")
    t = vec["time"]
    if t[0] > 0 or t[-1] < ncyc / f0 * (1 - 1e-9):
        raise BenchError(f"truncated waveform: ends at {t[-1]:.9g} s")
    fsrc = source_frequency(t, vec["v(src)"])
    if abs(fsrc / f0 - 1) > FREQ_TOL:
        raise BenchError(f"v(src) runs at {fsrc:.7g} Hz against {f0:.7g} Hz planned")
    src, _, _ = per_cycle(t, vec["v(src)"], f0, ncyc)
    out, _, _ = per_cycle(t, vec["v(rfout)"], f0, ncyc)
    _, _, dbm_u = per_cycle(t, vec["v(dbm)"], f0, ncyc, linear=True)
    # incident wave at the input: half the open-circuit source; peak to rms
    a_in, a_out = src / 2 / math.sqrt(2), out / math.sqrt(2)
    if np.any(a_in == 0) or np.any(a_out == 0):
        raise BenchError("a cycle without drive or output")
    gain = 20 * np.log10(np.abs(a_out / a_in))
    runs = find_steps(dbm_u)
    if len(runs) != int(plan["steps"]):
        raise BenchError(f"{len(runs)} drive steps found, {int(plan['steps'])} planned")
    steps = []
    for first, stop, level in runs:
        last = slice(stop - WINDOW, stop)
        s = {"a_in": complex(np.mean(a_in[last])), "a_out": complex(np.mean(a_out[last])), "cycles": stop - first}
        s["pin"] = 10 * math.log10(abs(s["a_in"]) ** 2 / 50) + 30
        s["pout"] = 10 * math.log10(abs(s["a_out"]) ** 2 / 50) + 30
        if abs(s["pin"] - level) > DRIVE_TOL_DB:
            raise BenchError(f"step at {level:g} dBm: the source delivers {s['pin']:.3f} dBm available")
        test = step_settling(gain[first:stop], 1 / f0)
        s.update(drift=test.drift, rest=test.rest, bound=test.bound, tau=test.tau, settled=test.settled)
        steps.append(s)
    return sorted(steps, key=lambda s: s["pin"]), fsrc


def dbm(a):
    return 10 * np.log10(np.abs(a) ** 2 / 50) + 30


def model_p1db(params_path, work, g100, ip1_guess):
    """The model's own input and output 1 dB points and its AM-PM there, from a fine drive sweep."""
    pin = np.arange(ip1_guess - 4, ip1_guess + 4, FINE_DB)
    a = np.sqrt(50 * 10 ** ((pin - 30) / 10)).astype(complex)
    out = envelope.run_model(params_path, [(True, 4, x) for x in a], work)
    comp = 20 * np.log10(abs(g100)) - 20 * np.log10(np.abs(out / a))
    over = np.flatnonzero(comp >= 1.0)
    if len(over) == 0 or over[0] == 0:
        raise BenchError("the model's 1 dB point is not inside its sweep")
    k = over[0]
    w = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
    ip1 = pin[k - 1] + w * FINE_DB
    phase = np.degrees(np.angle(out / a / g100))
    return ip1, ip1 + 20 * math.log10(abs(g100)) - 1.0, phase[k - 1] + w * (phase[k] - phase[k - 1])


def main():
    work, header, netlist = inputs()
    plan_lines, text = deck(header, netlist)
    (work / "model_plan.txt").write_text(plan_lines)
    s21, ss_s = small_signal(work, header, netlist)
    log = simulate(work, "model", text)
    try:
        figures, notes = compare(work, s21)
    except Unmet as e:
        print("\n".join(e.notes))
        print(f"model: pout_error_db not printed: {e}")
        return
    figures["analysis_s"] = analysis_seconds(log) + ss_s
    figures["cpu_s"] = cpu_seconds()
    print("\n".join(notes))
    print_figures(figures)


class Unmet(Exception):
    """A figure that rests on a missing or unsettled step is not printed, so its row fails."""

    def __init__(self, reason, notes):
        super().__init__(reason)
        self.notes = notes


def compare(work, s21):
    """Figures and notes from the run folder's raw file and plan, and the AC S21 of each state.

    Writes params.txt and model_steps.txt into the folder.
    """
    try:
        plan = read_plan(work / "model_plan.txt")
        steps, fsrc = steps_of(read_raw(work / "model.raw"), plan)
    except MeasureError as e:
        raise BenchError(str(e))
    notes = [f"source at {fsrc:.7g} Hz",
             "step  pin_dBm  pout_dBm  gain_dB  phase_deg  drift_dB  rest_dB  cycles  settled  bound_dB  tau_ns"]

    small = steps[:SMALL_STEPS]
    g = np.array([s["a_out"] / s["a_in"] for s in steps])
    g0 = complex(np.mean(g[:SMALL_STEPS]))
    phase = np.angle(g / g0)
    for s, ph in zip(steps, phase):
        notes.append(f"step {s['pin']:8.3f} {s['pout']:9.3f} {s['pout'] - s['pin']:8.3f} {math.degrees(ph):9.3f} "
                     f"{s['drift']:9.4f} {s['rest']:8.4f} {s['cycles']:7d}  {'yes' if s['settled'] else 'NO':>3} "
                     f"{s['bound']:9.4f} {s['tau'] * 1e9:7.2f}")
    if not all(s["settled"] for s in small):
        raise Unmet("a small-signal step is unsettled", notes)
    spread = float(np.ptp(20 * np.log10(np.abs(g[:SMALL_STEPS]))))
    if spread > SS_SPREAD_DB:
        raise Unmet(f"the small-signal steps disagree by {spread:.3f} dB", notes)
    pin = np.array([s["pin"] for s in steps])
    pout = np.array([s["pout"] for s in steps])
    comp = 20 * np.log10(abs(g0)) - 20 * np.log10(np.abs(g))
    over = np.flatnonzero(comp >= 1.0)
    if len(over) == 0 or over[0] <= SMALL_STEPS:
        raise Unmet("1 dB compression is not bracketed by the large steps", notes)
    k = int(over[0])
    if k + 1 >= len(steps):
        raise Unmet("no step past the one at the 1 dB point", notes)
    if not all(s["settled"] for s in steps[:k + 2]):
        raise Unmet("a step up to one past the 1 dB point is unsettled", notes)
    ip1 = crossing(pin[:k + 2], comp[:k + 2], k)
    op1 = ip1 + 20 * math.log10(abs(g0)) - 1.0
    ampm_tr = math.degrees(np.interp(ip1, pin[:k + 2], phase[:k + 2]))

    # fit over every step up to one past the 1 dB point
    fit = slice(0, k + 2)
    r_in, r_out = np.abs([s["a_in"] for s in steps[fit]]), np.abs([s["a_out"] for s in steps[fit]])
    am_beta, am_gamma = envelope.fit_amam(r_in, r_out, abs(g0))
    pm_alpha, pm_beta = envelope.fit_ampm(r_in, phase[fit])
    params = {"am_beta": am_beta, "am_gamma": am_gamma, "pm_alpha": pm_alpha, "pm_beta": pm_beta,
              "g_re_dis": s21["dis"].real, "g_im_dis": s21["dis"].imag}
    for code, state in enumerate(CODES):
        gc = g0 * s21[state] / s21["c100"]
        params[f"g_re_{code}"], params[f"g_im_{code}"] = gc.real, gc.imag
    params_path = work / "params.txt"
    envelope.write_params(params_path, params, [
        "envelope model parameters, written by benches/model.py at this run's corner",
        "code 100 gain from the transient's small-signal steps, the other codes scaled by their AC S21 at 28 GHz",
        "against code 100's, disabled from its own AC S21; AM-AM and AM-PM fitted over the steps up to one past",
        "the 1 dB point"])

    # the SystemVerilog model over the same steps, and at the transistors' own 1 dB drive
    a_p1 = complex(math.sqrt(50 * 10 ** ((ip1 - 30) / 10)), 0)
    try:
        out = envelope.run_model(params_path, [(True, 4, s["a_in"]) for s in steps] + [(True, 4, a_p1)], work)
        ip1_m, op1_m, ampm_m = model_p1db(params_path, work, complex(params["g_re_4"], params["g_im_4"]), ip1)
    except envelope.ModelError as e:
        raise BenchError(f"model run: {e}")
    pout_m = dbm(out[:-1])
    phase_m = np.angle(out[:-1] / np.array([s["a_in"] for s in steps]) / g0)
    err = pout_m - pout
    below = err[:k]
    err_p1 = float(dbm(out[-1]) - op1)
    lines = ["# model bench steps: transistors (cycle by cycle, last 10 cycles of each step) and the envelope model",
             "# written by benches/model.py; phases against the small-signal steps",
             "pin_dbm pout_dbm phase_deg model_pout_dbm model_phase_deg settled"]
    for s, p, pm, phm in zip(steps, phase, pout_m, phase_m):
        lines.append(f"{s['pin']:.4f} {s['pout']:.4f} {math.degrees(p):.4f} {pm:.4f} {math.degrees(phm):.4f} "
                     f"{int(s['settled'])}")
    (work / "model_steps.txt").write_text("\n".join(lines) + "\n")

    figures = {
        "pout_error_db": max(float(np.max(np.abs(below))), abs(err_p1)),
        "op1db_dbm": op1_m,
        "ip1db_dbm": ip1_m,
        "ampm_op1db_deg": ampm_m,
        "op1db_transistor_dbm": op1,
        "ampm_op1db_transistor_deg": ampm_tr,
        "op1db_error_db": op1_m - op1,
        "pout_error_past_db": float(abs(err[k + 1])),
        "gain_db": 20 * math.log10(abs(g0)),
        "am_beta": am_beta, "am_gamma": am_gamma, "pm_alpha": pm_alpha, "pm_beta": pm_beta,
        "points_compared": float(k + 1),
    }
    return figures, notes


if __name__ == "__main__":
    run(main, "model")
