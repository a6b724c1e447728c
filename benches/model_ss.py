"""model_ss: the envelope model's small-signal gains, fitted from one AC point at 28 GHz in each state."""
import sys

import numpy as np

from netlist_bench import ROOT, BenchError, inputs, print_figures, run
from states import CODES, STATES, cpu_seconds, small_signal

sys.path.insert(0, str(ROOT))
from measure import envelope  # noqa: E402

# about -47 dBm available: far below any compression
SMALL = 1e-3


def small_signal_params(s21):
    """Model parameters with the gains of every state and no AM-AM or AM-PM."""
    params = {"am_beta": 0.0, "am_gamma": 0.0, "pm_alpha": 0.0, "pm_beta": 0.0,
              "g_re_dis": s21["dis"].real, "g_im_dis": s21["dis"].imag}
    for code, state in enumerate(CODES):
        params[f"g_re_{code}"] = s21[state].real
        params[f"g_im_{code}"] = s21[state].imag
    return params


def model_gains(params_path, work):
    """{state: complex gain} of the SystemVerilog model at small signal."""
    rows = [(state != "dis", 4 if state == "dis" else int(state[1:], 2), complex(SMALL, 0)) for state in STATES]
    out = envelope.run_model(params_path, rows, work)
    return {state: out[i] / SMALL for i, state in enumerate(STATES)}


def db(g):
    return 20 * np.log10(abs(g))


def main():
    work, header, netlist = inputs()
    s21, analysis_s = small_signal(work, header, netlist)
    params_path = work / "params.txt"
    envelope.write_params(params_path, small_signal_params(s21),
                          ["small-signal gains of the envelope model: S21 at 28 GHz in each trim code and disabled",
                           "written by benches/model_ss.py; no AM-AM or AM-PM here (the model bench fits those)"])
    try:
        gains = model_gains(params_path, work)
    except envelope.ModelError as e:
        raise BenchError(f"model run: {e}")
    lines = ["# small-signal gain at 28 GHz: transistors (AC) and the envelope model, written by benches/model_ss.py",
             "state gain_db phase_deg model_gain_db model_phase_deg"]
    for state in STATES:
        g, m = s21[state], gains[state]
        lines.append(f"{state} {db(g):.6f} {np.degrees(np.angle(g)):.4f} {db(m):.6f} {np.degrees(np.angle(m)):.4f}")
    (work / "model_ss.txt").write_text("\n".join(lines) + "\n")
    figures = {"gain_db": db(gains["c100"]), "phase_deg": float(np.degrees(np.angle(gains["c100"])))}
    for state in STATES:
        figures[f"gain_db_{state}"] = db(gains[state])
    steps = [db(gains[b]) - db(gains[a]) for a, b in zip(CODES, CODES[1:])]
    figures["gain_step_min_db"] = min(steps)
    figures["gain_step_max_db"] = max(steps)
    figures["fit_error_db"] = max(abs(db(gains[s]) - db(s21[s])) for s in STATES)
    figures["analysis_s"] = analysis_s
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run(main, "model_ss")
