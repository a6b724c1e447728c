"""Tests of measure/vswr.py on synthetic transients with known answers."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import vswr
from measure.common import MeasureError
from measure.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
F0 = 28e9
T = 1 / F0
RS = 50.0
PIN_DBM = -8.0
CYCLES = 400
RAMP = 20
VDC = 1.1
# peak Vce of each position when settled: drv1 drv2 drv3 out1 out2 out3
PEAKS = (1.30, 1.35, 1.40, 1.80, 1.85, 1.93)
# the bench's own length (benches/vswr.sp): 520 cycles after a 20-cycle ramp, so the test fits
# the last 25 windows of 10 cycles, 250 cycles
BENCH_CYCLES = 520
FITTED_CYCLES = 250


def load_z(phase_deg, mag=0.5):
    g = mag * np.exp(1j * math.radians(phase_deg))
    return 50 * (1 + g) / (1 - g)


def synth(folder, peaks=PEAKS, phase=90.0, plan_phase=None, tau=1e-9, drift_v=0.05,
          power_drift=0.0, power_tau=None, freq_error=0.0, pin=PIN_DBM, vload_peak=1.0,
          cycles=CYCLES, per_cycle=45, plan_extra=None, drop=None, creep_v=0.0, noise_v=0.0,
          seed=46):
    """Write vswr.raw and vswr_plan.txt.

    Each position's Vce is VDC plus a sine whose peak settles to peaks[k] as
    peaks[k] - drift_v exp(-t'/tau) after the ramp; the load voltage's amplitude settles
    likewise by power_drift (relative) with power_tau. creep_v adds a straight drift of the
    peaks, creep_v over the last FITTED_CYCLES (ending at peaks[k]), and noise_v a random
    offset (rms, fixed seed) held over each 10-cycle window, so that each window mean carries it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    n = cycles * per_cycle
    rng = np.random.default_rng(3)
    h = T / per_cycle * (1 + 0.3 * rng.uniform(-1, 1, n))
    t = np.concatenate([[0.0], np.cumsum(h)])
    t *= (cycles + 1) * T / t[-1]
    f = F0 * (1 + freq_error)
    w = 2 * math.pi * f
    ramp = np.clip(t / (RAMP * T), 0, 1)
    after = np.clip(t - RAMP * T, 0, None)
    asrc = math.sqrt(8 * RS * 1e-3 * 10 ** (pin / 10))
    vec = {"time": t, "v(src)": ramp * asrc * np.sin(w * t)}
    ptau = power_tau or tau
    vamp = vload_peak * ramp * (1 - power_drift * np.exp(-after / ptau))
    z = load_z(phase)
    vec["v(rfout)"] = vamp * np.sin(w * t)
    vec["i(vload)"] = vamp / abs(z) * np.sin(w * t - np.angle(z))
    creep = creep_v * (t / T - cycles) / FITTED_CYCLES
    window = np.minimum(np.floor(t / T / 10).astype(int), cycles // 10)
    noise = noise_v * np.random.default_rng(seed).standard_normal(cycles // 10 + 1)[window]
    for s, stack in enumerate(("drv", "out")):
        e1, c1, c2, c3 = vswr.STACKS[stack]
        level = np.zeros_like(t)
        vec[e1] = level.copy()
        for k, node in enumerate((c1, c2, c3)):
            peak = peaks[3 * s + k] - drift_v * np.exp(-after / tau) + creep + noise
            vce = VDC + ramp * (peak - VDC) * np.sin(w * t + 0.3 * k)
            level = level + vce
            vec[node] = level.copy()
    if drop:
        del vec[drop]
    write_raw(folder / "vswr.raw", vec)
    lines = [f"f0_hz {F0:.6g}", f"rsrc_ohm {RS:g}", f"pin_dbm {PIN_DBM:g}", f"cycles {cycles}",
             f"ramp_cycles {RAMP}", f"phase_deg {phase if plan_phase is None else plan_phase:g}",
             "gamma_mag 0.5"]
    (folder / "vswr_plan.txt").write_text("\n".join(lines + (plan_extra or [])) + "\n")
    return folder


def run(folder):
    return vswr.measure(folder, plot=False)


def test_known_peaks_and_power(tmp_path):
    figs, notes = run(synth(tmp_path))
    assert figs["vce_vswr_max_v"] == pytest.approx(1.93, abs=1e-3)
    for name, want in zip(("drv1", "drv2", "drv3", "out1", "out2", "out3"), PEAKS):
        assert figs[f"vce_peak_{name}_v"] == pytest.approx(want, abs=1e-3), name
    z = load_z(90.0)
    p = 0.5 * 1.0 ** 2 * (1 / z).real                     # V peak 1 V across z
    assert figs["pload_dbm"] == pytest.approx(10 * math.log10(p) + 30, abs=0.01)
    assert any("highest peak Vce at out3" in n for n in notes)


@pytest.mark.parametrize("phase", [0.0, 135.0, 180.0, 270.0])
def test_power_follows_the_load(tmp_path, phase):
    figs, _ = run(synth(tmp_path, phase=phase))
    p = 0.5 * (1 / load_z(phase)).real
    assert figs["pload_dbm"] == pytest.approx(10 * math.log10(p) + 30, abs=0.01)


def test_worst_position_in_either_order(tmp_path):
    first = (1.97, 1.35, 1.40, 1.80, 1.85, 1.60)
    figs, notes = run(synth(tmp_path / "a", peaks=first))
    assert figs["vce_vswr_max_v"] == pytest.approx(1.97, abs=1e-3)
    assert any("at drv1" in n for n in notes)
    figs, notes = run(synth(tmp_path / "b", peaks=tuple(reversed(first))))
    assert figs["vce_vswr_max_v"] == pytest.approx(1.97, abs=1e-3)
    assert any("at out3" in n for n in notes)


def test_rest_to_go_free_tau():
    spacing = 10 * T
    age = np.arange(27)[::-1] * spacing
    for tau, amp in ((2e-9, 0.004), (15e-9, 0.004), (15e-9, -0.02)):
        y = 1.9 - amp * np.exp(-(age[0] - age) / tau - 5e-9 / tau)
        rest, fitted = vswr.rest_to_go(y, spacing)
        assert rest == pytest.approx(amp * math.exp(-(age[0] + 5e-9) / tau), rel=0.02)
        assert fitted == pytest.approx(tau, rel=0.05)


def test_straight_drift_is_unsettled():
    spacing = 10 * T
    y = 1.9 + 1e-4 * np.arange(27)                       # 0.1 mV a window, no curvature
    rest, _ = vswr.rest_to_go(y, spacing)
    assert rest * 1e3 > vswr.SETTLE_MV


def bench_means(seed=46, creep_v=0.0, noise_v=0.0, tau=None, to_go_v=0.0):
    """The 25 window means that the bench's 520 cycles leave to the fit, as volts: a straight
    creep_v over the 250 fitted cycles, noise_v rms (fixed seed), and a tail of time constant tau
    with to_go_v still to come at the run's end."""
    n = FITTED_CYCLES // 10
    centre = (BENCH_CYCLES - FITTED_CYCLES + 10 * np.arange(n) + 5) * T   # each window's middle
    y = 1.9 + creep_v * (centre / T - BENCH_CYCLES) / FITTED_CYCLES
    y = y + noise_v * np.random.default_rng(seed).standard_normal(n)
    if tau:
        y = y - to_go_v * np.exp((BENCH_CYCLES * T - centre) / tau)
    return y


def test_flat_tail_with_a_small_drift_is_settled():
    # 0.05 mV of noise and 0.2 mV of drift over the fitted span, thirty fixed seeds: a fit free up
    # to 300 ns read 14 of these 30 tails as 5.4 to 8.5 mV still to come
    for seed in range(46, 76):
        tail = vswr.tail_fit(bench_means(seed, creep_v=0.2e-3, noise_v=0.05e-3), 10 * T)
        assert tail.tau_max == pytest.approx(3 * 24 * 10 * T)
        assert abs(tail.bound) * 1e3 < 1.0, seed


@pytest.mark.parametrize("noise_v", [0.0, 0.05e-3])
def test_15ns_tail_with_5mv_to_go_is_unsettled(noise_v):
    y = bench_means(creep_v=0.0, noise_v=noise_v, tau=15e-9, to_go_v=5e-3)
    tail = vswr.tail_fit(y, 10 * T)
    assert abs(tail.bound) * 1e3 >= vswr.SETTLE_MV


def test_flat_tail_prints_its_figure(tmp_path):
    # the same tail as a waveform; with this seed a fit free up to 300 ns withheld the figure,
    # reading 6.8 mV still to come
    figs, notes = run(synth(tmp_path, drift_v=0.0, creep_v=0.2e-3, noise_v=0.05e-3,
                            cycles=BENCH_CYCLES, seed=49))
    assert figs["vce_vswr_max_v"] == pytest.approx(1.93, abs=2e-4)
    assert any("last 25 windows" in n for n in notes)


def test_15ns_tail_with_5mv_to_go_withholds_the_figure(tmp_path):
    # 5 mV still to come at the run's end, 500 cycles after the ramp
    to_go = 5e-3 * math.exp((BENCH_CYCLES - RAMP) * T / 15e-9)
    figs, notes = run(synth(tmp_path, tau=15e-9, drift_v=to_go, cycles=BENCH_CYCLES))
    assert "vce_vswr_max_v" not in figs
    assert any("not printed" in n for n in notes)


def test_slow_tail_withholds_the_figure(tmp_path):
    # 15 ns tail: at the end about 13 mV is left to go, and a fixed 5 ns fit would call it done
    figs, notes = run(synth(tmp_path, tau=15e-9, drift_v=0.05))
    assert "vce_vswr_max_v" not in figs
    assert any("not printed" in n for n in notes)


def test_fast_tail_is_settled(tmp_path):
    figs, _ = run(synth(tmp_path, tau=2e-9, drift_v=0.2))
    assert figs["vce_vswr_max_v"] == pytest.approx(1.93, abs=1e-3)


def test_unsettled_power_withholds(tmp_path):
    figs, _ = run(synth(tmp_path, tau=1e-9, power_drift=0.05, power_tau=15e-9))
    assert "pload_dbm" not in figs
    assert "vce_vswr_max_v" not in figs


def test_wrong_load_phase_refused(tmp_path):
    with pytest.raises(MeasureError, match="load reflects"):
        run(synth(tmp_path, phase=90.0, plan_phase=270.0))


def test_wrong_frequency_refused(tmp_path):
    with pytest.raises(MeasureError, match="off the plan"):
        run(synth(tmp_path, freq_error=1e-3))


def test_wrong_drive_refused(tmp_path):
    with pytest.raises(MeasureError, match="available"):
        run(synth(tmp_path, pin=PIN_DBM - 0.2))


def test_missing_vector_refused(tmp_path):
    with pytest.raises(MeasureError, match="not in the waveform"):
        run(synth(tmp_path, drop="v(xpa.xout.c2)"))


def test_missing_raw_refused(tmp_path):
    synth(tmp_path)
    (tmp_path / "vswr.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        run(tmp_path)


def test_truncated_raw_refused(tmp_path):
    synth(tmp_path)
    raw = tmp_path / "vswr.raw"
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(MeasureError, match="truncated"):
        run(tmp_path)


def test_short_run_refused(tmp_path):
    synth(tmp_path, cycles=300)
    plan = tmp_path / "vswr_plan.txt"
    plan.write_text(plan.read_text().replace("cycles 300", "cycles 400"))
    with pytest.raises(MeasureError, match="truncated waveform"):
        run(tmp_path)


@pytest.mark.parametrize("text", ["f0_hz 28e9\n", "f0_hz 28e9 x\nrsrc_ohm 50\n", "garbage\n", ""])
def test_garbled_plan_refused(tmp_path, text):
    synth(tmp_path)
    (tmp_path / "vswr_plan.txt").write_text(text)
    with pytest.raises(MeasureError):
        run(tmp_path)


def test_command_line_exit(tmp_path):
    env = dict(os.environ, MEASURE_PLOT="0")
    ok = subprocess.run([sys.executable, "-m", "measure.vswr", str(synth(tmp_path / "ok"))],
                        cwd=ROOT, env=env, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    value = re.search(r"^vce_vswr_max_v = (\S+)$", ok.stdout, re.M)
    assert value and float(value.group(1)) == pytest.approx(1.93, abs=1e-3)
    bad = tmp_path / "bad"
    bad.mkdir()
    out = subprocess.run([sys.executable, "-m", "measure.vswr", str(bad)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert out.returncode != 0
    assert "=" not in out.stdout
