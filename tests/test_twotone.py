"""Tests of measure/twotone.py on synthetic two-tone transients with known tone and IM3 levels."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import twotone
from measure.common import MeasureError
from measure.rawfile import read_raw, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "twotone"
BIN = 140e6
F1, F2 = 199 * BIN, 201 * BIN
PERIOD = 1 / BIN
START = 25e-9
RS = RL = 50.0
F0 = 28e9
PIN_TONE = -12.5 - 10 - 10 * math.log10(2)     # the plan of plan_backoff10.txt


def peak(dbm_value, r=RL):
    return math.sqrt(2 * r * 1e-3 * 10 ** (dbm_value / 10))


def synth(folder, pout=(10.0, 9.0), im3=(-40.0, -50.0), pin=(PIN_TONE, PIN_TONE),
          freq_error=0.0, drift=None, empty_dbc=None, per_cycle=90, plan="plan_backoff10.txt"):
    """Write twotone.raw and the plan; pout in dBm a tone, im3 (lower, upper) in dBm below
    pout[0]. drift: (dB, tau) of an IM3 tail that decays from the start of the recording."""
    end = START + 2 * PERIOD + 1 / F0
    n = int(end * F0 * per_cycle)
    rng = np.random.default_rng(3)
    h = 1 + 0.3 * rng.uniform(-1, 1, n)
    t = np.concatenate([[0.0], np.cumsum(h)])
    t *= end / t[-1]
    w1, w2 = 2 * np.pi * F1 * (1 + freq_error), 2 * np.pi * F2
    src = (math.sqrt(8 * RS * 1e-3 * 10 ** (pin[0] / 10)) * np.sin(w1 * t)
           + math.sqrt(8 * RS * 1e-3 * 10 ** (pin[1] / 10)) * np.sin(w2 * t))
    scale = np.ones_like(t)
    if drift is not None:
        db, tau = drift
        scale = 10 ** (db * np.exp(-np.clip(t - START, 0, None) / tau) / 20)
    out = (peak(pout[0]) * np.sin(w1 * t + 0.4) + peak(pout[1]) * np.sin(w2 * t - 1.1)
           + scale * peak(pout[0] + im3[0]) * np.sin((2 * w1 - w2) * t + 2.0)
           + scale * peak(pout[0] + im3[1]) * np.sin((2 * w2 - w1) * t - 0.3)
           + 0.4 * np.sin(2 * np.pi * 2 * F1 * t) + 0.05 + 0.02 * np.sin(2 * np.pi * BIN * t))
    if empty_dbc is not None:
        out = out + peak(pout[0] + empty_dbc) * np.sin(2 * np.pi * 200 * BIN * t)
    write_raw(folder / "twotone.raw", {"time": t, "v(src)": src, "v(rfout)": out})
    shutil.copy(CASES / plan, folder / "twotone_plan.txt")


def expected(pout=(10.0, 9.0), im3=(-40.0, -50.0)):
    mean = 10 * math.log10((10 ** (pout[0] / 10) + 10 ** (pout[1] / 10)) / 2)
    low, high = pout[0] + im3[0] - mean, pout[0] + im3[1] - mean
    return mean, low, high


@pytest.mark.parametrize("im3", [(-40.0, -50.0), (-52.0, -43.0)])
def test_known_tones_and_im3(tmp_path, im3):
    synth(tmp_path, im3=im3)
    figs, notes = twotone.measure(tmp_path, plot=False)
    mean, low, high = expected(im3=im3)
    assert figs["pin_tone_dbm"] == pytest.approx(PIN_TONE, abs=0.01)
    assert figs["pout_tone_dbm"] == pytest.approx(mean, abs=0.01)
    assert figs["im3_low_dbc"] == pytest.approx(low, abs=0.02)
    assert figs["im3_high_dbc"] == pytest.approx(high, abs=0.02)
    assert figs["im3_dbc"] == pytest.approx(max(low, high), abs=0.02)
    assert figs["oip3_dbm"] == pytest.approx(mean - max(low, high) / 2, abs=0.02)
    assert figs["gain_tone_db"] == pytest.approx(mean - PIN_TONE, abs=0.02)
    # the two sides are 9 dB apart: a swap or a wrong pick is far outside the tolerance
    assert abs(low - high) > 5


def test_output_doubled_reads_6_db_more(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    synth(a)
    synth(b, pout=(16.0206, 15.0206))
    fa, _ = twotone.measure(a, plot=False)
    fb, _ = twotone.measure(b, plot=False)
    assert fb["pout_tone_dbm"] - fa["pout_tone_dbm"] == pytest.approx(6.0206, abs=0.01)
    assert fb["im3_dbc"] == pytest.approx(fa["im3_dbc"], abs=0.02)


@pytest.mark.parametrize("pin", [(PIN_TONE - 6.02, PIN_TONE - 6.02), (PIN_TONE, PIN_TONE + 0.2),
                                 (PIN_TONE + 3.01, PIN_TONE + 3.01)])
def test_drive_off_the_plan_refused(tmp_path, pin):
    # a source at half amplitude, one tone off, or the total taken as each tone's power
    synth(tmp_path, pin=pin)
    with pytest.raises(MeasureError, match="available"):
        twotone.measure(tmp_path, plot=False)


def test_tone_off_its_bin_refused(tmp_path):
    synth(tmp_path, freq_error=2e-4)
    with pytest.raises(MeasureError, match="available"):
        twotone.measure(tmp_path, plot=False)


def test_unsettled_im3_refused(tmp_path):
    # IM3 falls with a 5 ns tail from 3 dB high: the last two periods disagree by about 1 dB
    synth(tmp_path, drift=(3.0, 5e-9))
    with pytest.raises(MeasureError, match="unsettled: im3_low"):
        twotone.measure(tmp_path, plot=False)
    # a tail that has died out by the last two periods passes
    synth(tmp_path, drift=(3.0, 0.3e-9))
    figs, _ = twotone.measure(tmp_path, plot=False)
    assert figs["im3_low_dbc"] == pytest.approx(expected()[1], abs=0.02)


def test_im3_near_the_floor_refused(tmp_path):
    synth(tmp_path, empty_dbc=-55.0)
    with pytest.raises(MeasureError, match="no product reaches"):
        twotone.measure(tmp_path, plot=False)


def test_truncated_waveform_refused(tmp_path):
    synth(tmp_path)
    vec = read_raw(tmp_path / "twotone.raw")
    keep = vec["time"] < START + 1.5 * PERIOD
    write_raw(tmp_path / "twotone.raw", {k: v[keep] for k, v in vec.items()})
    with pytest.raises(MeasureError, match="truncated"):
        twotone.measure(tmp_path, plot=False)


def test_cut_raw_file_refused(tmp_path):
    synth(tmp_path)
    path = tmp_path / "twotone.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated"):
        twotone.measure(tmp_path, plot=False)


@pytest.mark.parametrize("missing", ["v(src)", "v(rfout)"])
def test_missing_vector_refused(tmp_path, missing):
    synth(tmp_path)
    vec = read_raw(tmp_path / "twotone.raw")
    del vec[missing]
    write_raw(tmp_path / "twotone.raw", vec)
    with pytest.raises(MeasureError, match=r"vector v\("):
        twotone.measure(tmp_path, plot=False)


@pytest.mark.parametrize("plan,match", [("plan_no_bin.txt", "no bin_hz"),
                                        ("plan_garbled.txt", "bad line"),
                                        ("plan_off_bin.txt", "not a whole number")])
def test_bad_plan_refused(tmp_path, plan, match):
    synth(tmp_path, plan=plan)
    with pytest.raises(MeasureError, match=match):
        twotone.measure(tmp_path, plot=False)


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), MEASURE_PLOT="0")
    return subprocess.run([sys.executable, "-m", "measure.twotone"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure_names(stdout):
    return [line.split(" = ")[0] for line in stdout.splitlines() if " = " in line]


def test_cli_prints_figures_and_refuses(tmp_path):
    synth(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure_names(r.stdout) == ["pin_tone_dbm", "pout_tone_dbm", "im3_dbc", "im3_low_dbc",
                                      "im3_high_dbc", "oip3_dbm", "gain_tone_db"]
    (tmp_path / "twotone.raw").unlink()
    r = run_cli(tmp_path)
    assert r.returncode == 1 and figure_names(r.stdout) == []
