"""The model bench's analysis on a synthetic Saleh device with known parameters, written as its raw file."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from netlist_bench import BenchError  # noqa: E402

G0 = cmath.rect(10 ** (22.0 / 20), math.radians(170.0))
BETA = 30.7       # 1/V^2: 1 dB compression near -11.0 dBm available, the plan's IP1
ALPHA = 5.0       # rad/V^2: about 0.8 deg of AM-PM at the 1 dB point
SAMPLES = 40      # time points a cycle


def s21_states():
    states = {f"c{c:03b}": G0 * (1 + 0.03 * (c - 4)) for c in range(8)}
    states["dis"] = complex(1e-3, -2e-4)
    return states


def synth(folder, alpha=ALPHA, drift_db=0.0, drift_step=None):
    """model.raw and model_plan.txt of an ideal Saleh device driven by the bench's own plan."""
    plan, _, cycles = model.plan_text()
    tc = 1 / model.F0
    t = np.arange(cycles * SAMPLES + SAMPLES) * tc / SAMPLES
    levels = [model.IP1 + d for d, _ in model.PLAN]
    ends = np.cumsum([n for _, n in model.PLAN])
    starts = np.concatenate([[0], ends[:-1]])
    tb, lv = [0.0], [levels[0]]
    for i, end in enumerate(ends[:-1]):
        tb += [(end - 0.5) * tc, end * tc]
        lv += [levels[i], levels[i + 1]]
    tb.append(t[-1])
    lv.append(levels[-1])
    dbm = np.interp(t, tb, lv)
    vs = np.sqrt(8 * model.RS * 1e-3 * 10 ** (dbm / 10))
    w = 2 * np.pi * model.F0
    r = vs / 2 / math.sqrt(2)
    amplitude = abs(G0) * r / (1 + BETA * r ** 2)
    if drift_step is not None:
        since = t - starts[drift_step] * tc
        inside = (t >= starts[drift_step] * tc) & (t < ends[drift_step] * tc)
        amplitude = amplitude * np.where(inside, 10 ** (drift_db * np.exp(-since / 20e-9) / 20), 1.0)
    phase = cmath.phase(G0) + alpha * r ** 2
    vec = {"time": t, "v(dbm)": dbm, "v(src)": vs * np.sin(w * t),
           "v(rfout)": math.sqrt(2) * amplitude * np.sin(w * t + phase)}
    write_raw(folder / "model.raw", vec)
    (folder / "model_plan.txt").write_text(plan)


def op1db_exact():
    r2 = (10 ** (1 / 20) - 1) / BETA
    return 10 * math.log10(r2 / 50) + 30 + 20 * math.log10(abs(G0)) - 1


def test_recovers_a_known_device(tmp_path):
    synth(tmp_path)
    figures, notes = model.compare(tmp_path, s21_states())
    # The bench takes the small-signal gain as the mean of its three small steps, as compress does, where this
    # device is already 0.004 to 0.03 dB compressed; the fit then reads am_beta about 4 % low, and both 1 dB
    # points, taken against that mean, about 0.05 dB high.
    assert figures["am_beta"] == pytest.approx(BETA, rel=0.06)
    assert figures["pm_alpha"] == pytest.approx(ALPHA, rel=0.05)
    assert figures["gain_db"] == pytest.approx(22.0, abs=0.03)
    assert figures["pout_error_db"] < 0.02
    assert figures["op1db_dbm"] == pytest.approx(op1db_exact(), abs=0.08)
    assert figures["op1db_transistor_dbm"] == pytest.approx(op1db_exact(), abs=0.08)
    assert figures["ampm_op1db_deg"] == pytest.approx(math.degrees(ALPHA * (10 ** (1 / 20) - 1) / BETA), abs=0.05)
    assert (tmp_path / "params.txt").is_file()
    rows = (tmp_path / "model_steps.txt").read_text().splitlines()
    assert rows[2].split() == ["pin_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg", "settled"]
    assert len(rows) == 3 + len(model.PLAN)


def test_other_codes_follow_their_s21(tmp_path):
    from measure import envelope
    synth(tmp_path)
    model.compare(tmp_path, s21_states())
    params = envelope.read_params(tmp_path / "params.txt")
    g7 = complex(params["g_re_7"], params["g_im_7"])
    g4 = complex(params["g_re_4"], params["g_im_4"])
    assert abs(g7 / g4) == pytest.approx(1.09, rel=1e-6)
    assert complex(params["g_re_dis"], params["g_im_dis"]) == pytest.approx(s21_states()["dis"])


def test_am_pm_sign_swapped(tmp_path):
    synth(tmp_path, alpha=-ALPHA)
    figures, _ = model.compare(tmp_path, s21_states())
    assert figures["pm_alpha"] == pytest.approx(-ALPHA, rel=0.05)
    assert figures["ampm_op1db_deg"] < 0


def test_unsettled_step_prints_nothing(tmp_path):
    # a 0.3 dB tail of 20 ns on the step at the 1 dB point
    synth(tmp_path, drift_db=0.3, drift_step=7)
    with pytest.raises(model.Unmet, match="unsettled"):
        model.compare(tmp_path, s21_states())


def test_missing_raw_refused(tmp_path):
    synth(tmp_path)
    (tmp_path / "model.raw").unlink()
    with pytest.raises(BenchError):
        model.compare(tmp_path, s21_states())
