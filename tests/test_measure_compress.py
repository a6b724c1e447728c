"""Tests of measure/compress.py on synthetic transients with known answers."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import compress
from measure.common import MeasureError
from measure.rawfile import read_raw, write_raw

ROOT = Path(__file__).resolve().parents[1]
F0 = 28e9
T = 1 / F0
RS = RL = 50.0
G_DB = 14.0
P = 2.0                      # Rapp smoothness
OP1_DBM = 9.37               # chosen 1 dB output compression point
SMALL = [-30.0, -25.0, -20.0]
BIG = [-13.0 + i for i in range(15)]   # 1 dB steps, -13 to +1 dBm available
VCE_DC = 1.0                 # every position's DC Vce
SWING_DRV = [1.0, 0.5, 0.2]  # each position's Vce swing per volt of output swing
SWING_OUT = [0.6, 0.6, 0.6]
BASE_MV = {"drv": (10.0, -20.0), "out": (10.0, -20.0)}   # b2, b3 DC shift, mV a volt of output
CURRENTS = {"drv": (6.0, 1.5), "out": (16.0, 4.0)}   # emitter coil current: mA idle, mA a volt^2 of output


def rapp_vsat():
    """Vsat of the Rapp curve whose 1 dB point is OP1_DBM (analytic)."""
    x = (10 ** (P / 10) - 1) ** (1 / (2 * P))           # (Vlin/Vsat) at 1 dB compression
    vlin = math.sqrt(2 * RL * 1e-3 * 10 ** ((OP1_DBM + 1) / 10))
    return vlin / x


def ip1_dbm():
    return OP1_DBM + 1 - G_DB


def synth(folder, dwell_small=90, dwell_big=90, tau_cycles=5.0, drift_db=0.3,
          drv_swing=SWING_DRV, out_swing=SWING_OUT, per_cycle=50, levels=None,
          base_mv=BASE_MV, freq_error=0.0, currents=CURRENTS):
    """Write compress.raw and compress_plan.txt; return the step levels.

    freq_error moves every waveform off the plan's F0 (the plan still says F0).
    """
    levels = levels or SMALL + BIG
    dwells = [dwell_small] * len(SMALL) + [dwell_big] * (len(levels) - len(SMALL))
    ncyc = sum(dwells)
    # time: nonuniform around T/per_cycle so that the resampling is exercised
    n = ncyc * per_cycle
    rng = np.random.default_rng(1)
    h = T / per_cycle * (1 + 0.3 * rng.uniform(-1, 1, n))
    t = np.concatenate([[0.0], np.cumsum(h)])
    t *= ncyc * T / t[-1]
    # v(dbm): each level holds, then ramps to the next over the last half cycle of its step
    tb, lv = [0.0], [levels[0]]
    c = 0
    for i, (lvl, d) in enumerate(zip(levels, dwells)):
        c += d
        if i + 1 < len(levels):
            tb += [(c - 0.5) * T, c * T]
            lv += [lvl, levels[i + 1]]
    tb.append(ncyc * T)
    lv.append(levels[-1])
    dbm = np.interp(t, tb, lv)
    # step start times, for the drift
    starts = np.cumsum([0] + dwells[:-1]) * T
    since = t - starts[np.searchsorted(starts, t, side="right") - 1]
    w = 2 * np.pi * F0 * (1 + freq_error)
    pav = 1e-3 * 10 ** (dbm / 10)
    vs = np.sqrt(8 * RS * pav)
    src = vs * np.sin(w * t)
    vlin = np.sqrt(2 * RL * pav * 10 ** (G_DB / 10))
    vsat = rapp_vsat()
    x = vlin / vsat
    vo = vlin / (1 + x ** (2 * P)) ** (1 / (2 * P))
    vo = vo * 10 ** (drift_db * np.exp(-since / (tau_cycles * T)) / 20)  # settles to 0 dB
    phi = 0.4 * x ** 2                                                     # AM-PM
    rfout = (vo * np.sin(w * t + 1.0 + phi) + 0.3 * vo * np.sin(2 * w * t + 0.2)
             + 0.1 * vo * np.sin(3 * w * t) + 0.01)
    vec = {"time": t, "v(dbm)": dbm, "v(src)": src, "v(rfout)": rfout}
    # stacks: Vce_i = VCE_DC + a_i * vo * sin: the peaks, and their spread, follow the drive
    for name, swing, e in (("drv", drv_swing, "drv_e1_row"), ("out", out_swing, "out_e1_row")):
        e1 = 0.02 * np.sin(w * t)
        acc = e1.copy()
        nodes = [e1]
        for a in swing:
            vce = VCE_DC + a * vo * np.sin(w * t - 0.5)
            acc = acc + vce
            nodes.append(acc.copy())
        stage = "xdrv" if name == "drv" else "xout"
        vec[f"v(xpa.{e})"] = nodes[0]
        vec[f"v(xpa.{stage}.c1)"] = nodes[1]
        vec[f"v(xpa.{stage}.c2)"] = nodes[2]
        vec[f"v(xpa.{name}_c3_row)"] = nodes[3]
        vec[f"v(xpa.{stage}.b2)"] = 1.6 + base_mv[name][0] * 1e-3 * vo
        vec[f"v(xpa.{stage}.b3)"] = 2.4 + base_mv[name][1] * 1e-3 * vo
    # stack currents through the emitter coils, with a 28 GHz ripple that the cycle mean removes
    for name, stage in (("drv", "drv"), ("out", "out")):
        if currents and name in currents:
            idle, rise = currents[name]
            vec[f"i(l.xpa.xle_{stage}.lcoil)"] = 1e-3 * (idle + rise * vo ** 2) * (1 + 0.3 * np.sin(w * t))
    write_raw(folder / "compress.raw", vec)
    (folder / "compress_plan.txt").write_text(
        f"f0_hz {F0:.10e}\nrsrc_ohm {RS}\nrload_ohm {RL}\ncycles {ncyc}\n"
        f"steps {len(levels)}\nsmall_steps {len(SMALL)}\n")
    return levels, dwells


def vo_at(pin_dbm):
    """Settled output amplitude at an available drive (the Rapp curve)."""
    vlin = math.sqrt(2 * RL * 1e-3 * 10 ** (pin_dbm / 10) * 10 ** (G_DB / 10))
    x = vlin / rapp_vsat()
    return vlin / (1 + x ** (2 * P)) ** (1 / (2 * P))


def spread_of(peaks_by_stack):
    out = 0.0
    for p in peaks_by_stack:
        m = sum(p) / 3
        out = max(out, max(abs(v - m) / m * 100 for v in p))
    return out


def expected_vce(swing, pin):
    vo = vo_at(pin)
    return [VCE_DC + a * vo for a in swing]


def test_rapp_op1db(tmp_path):
    synth(tmp_path)
    figs, notes = compress.measure(tmp_path, plot=False)
    assert figs["gain_db"] == pytest.approx(G_DB, abs=0.01)
    assert figs["op1db_dbm"] == pytest.approx(OP1_DBM, abs=0.05)
    assert figs["ip1db_dbm"] == pytest.approx(ip1_dbm(), abs=0.05)
    # psat: the top step (+1 dBm available) of the Rapp curve
    assert figs["psat_dbm"] == pytest.approx(10 * math.log10(vo_at(1.0) ** 2 / (2 * RL)) + 30, abs=0.02)
    assert figs["drive_past_p1db_db"] == pytest.approx(1.0 - ip1_dbm(), abs=0.05)
    # base DC shift, lowest to top step: the synthetic b3 falls 20 mV a volt of output swing
    assert figs["out_b3_shift_mv"] == pytest.approx(-20 * (vo_at(1.0) - vo_at(-30.0)), rel=0.01)


def test_vce_spread_at_the_step_next_above_op1db(tmp_path):
    synth(tmp_path)
    figs, _ = compress.measure(tmp_path, plot=False)
    step = math.ceil(ip1_dbm())          # the step at or next above the 1 dB drive
    assert step - ip1_dbm() > 0.1        # (the test's crossing is not on a step)
    drv = expected_vce(SWING_DRV, step)
    out = expected_vce(SWING_OUT, step)
    want = spread_of([drv, out])
    assert figs["vce_peak_spread_pct"] == pytest.approx(want, abs=0.2)
    # the steps either side give answers apart by more than the tolerance: edges told apart
    for other in (step - 1, step + 1):
        assert abs(spread_of([expected_vce(SWING_DRV, other), out]) - want) > 1.0
    for i in range(3):
        assert figs[f"vce_peak_drv{i + 1}_v"] == pytest.approx(drv[i], rel=3e-3)
        assert figs[f"vce_peak_out{i + 1}_v"] == pytest.approx(out[i], rel=3e-3)


@pytest.mark.parametrize("drv,out,where", [
    ([2.0, 1.6, 1.4], [1.5, 1.5, 1.5], 0),
    ([1.4, 1.6, 2.0], [1.5, 1.5, 1.5], 2),
    ([1.5, 1.5, 1.5], [1.2, 1.3, 1.9], 2),
    ([1.5, 1.5, 1.5], [1.9, 1.3, 1.2], 0),
])
def test_vce_spread_picks_the_worst_in_either_order(drv, out, where):
    got, at = compress.vce_spread({"drv": drv, "out": out})
    assert got == pytest.approx(spread_of([drv, out]), abs=1e-9)
    bad = drv if drv[0] != drv[1] else out
    stack = "drv" if bad is drv else "out"
    assert at == f"{stack}{where + 1}"


def test_vce_spread_end_to_end_both_orders(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    synth(a, drv_swing=[0.6, 0.6, 0.6], out_swing=[1.2, 0.5, 0.3])
    synth(b, drv_swing=[0.3, 0.5, 1.2], out_swing=[0.6, 0.6, 0.6])
    fa, na = compress.measure(a, plot=False)
    fb, nb = compress.measure(b, plot=False)
    step = math.ceil(ip1_dbm())
    want = spread_of([expected_vce([1.2, 0.5, 0.3], step)])
    assert fa["vce_peak_spread_pct"] == pytest.approx(want, abs=0.2)
    assert fb["vce_peak_spread_pct"] == pytest.approx(want, abs=0.2)
    assert any("worst at out1" in n for n in na)
    assert any("worst at drv3" in n for n in nb)


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), MEASURE_PLOT="0")
    return subprocess.run([sys.executable, "-m", "measure.compress"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure_names(stdout):
    return [l.split(" = ")[0] for l in stdout.splitlines() if " = " in l]


def test_cli_prints_figures(tmp_path):
    synth(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    names = figure_names(r.stdout)
    for n in ("gain_db", "op1db_dbm", "psat_dbm", "vce_peak_spread_pct", "vce_peak_max_v",
              "out_b2_shift_mv", "out_b3_shift_mv", "drv_comp_db", "out_comp_db",
              "drv_b2_shift_p1db_mv", "drv_b3_shift_p1db_mv",
              "out_b2_shift_p1db_mv", "out_b3_shift_p1db_mv",
              "iout_op1db_ma", "iout_top_ma", "idrv_op1db_ma", "idrv_top_ma"):
        assert n in names


@pytest.mark.parametrize("currents", [
    {"drv": (6.0, 1.5), "out": (16.0, 4.0)},
    {"drv": (16.0, 4.0), "out": (6.0, 1.5)},
])
def test_stack_currents_at_op1db_and_top_steps(tmp_path, currents):
    synth(tmp_path, currents=currents)
    figs, _ = compress.measure(tmp_path, plot=False)
    step = math.ceil(ip1_dbm())
    for stack, prefix in (("out", "iout"), ("drv", "idrv")):
        idle, rise = currents[stack]
        assert figs[f"{prefix}_op1db_ma"] == pytest.approx(idle + rise * vo_at(step) ** 2, rel=1e-3)
        assert figs[f"{prefix}_top_ma"] == pytest.approx(idle + rise * vo_at(BIG[-1]) ** 2, rel=1e-3)
    # the steps either side differ by more than the tolerance
    idle, rise = currents["out"]
    assert abs(rise * (vo_at(step + 1) ** 2 - vo_at(step) ** 2)) > 0.01 * figs["iout_op1db_ma"]


def test_stack_currents_missing_or_wrong_sign(tmp_path):
    synth(tmp_path, currents={"drv": (6.0, 1.5)})
    figs, notes = compress.measure(tmp_path, plot=False)
    assert "idrv_top_ma" in figs and "iout_top_ma" not in figs and "iout_op1db_ma" not in figs
    assert any("iout_op1db_ma and iout_top_ma not printed" in n for n in notes)
    synth(tmp_path, currents={"drv": (6.0, 1.5), "out": (-16.0, -4.0)})
    with pytest.raises(MeasureError, match="not positive"):
        compress.measure(tmp_path, plot=False)


def test_top_step_current_without_op1db(tmp_path):
    # the plan stops short of 1 dB compression: no OP1dB step, but the top step's current stands
    synth(tmp_path, levels=SMALL + BIG[:6])
    figs, notes = compress.measure(tmp_path, plot=False)
    idle, rise = CURRENTS["out"]
    assert figs["iout_top_ma"] == pytest.approx(idle + rise * vo_at(BIG[5]) ** 2, rel=1e-3)
    assert "iout_op1db_ma" not in figs
    assert any(n.startswith("iout_op1db_ma not printed: the OP1dB drive is unknown") for n in notes)


def test_stack_current_still_moving_is_not_printed(tmp_path):
    synth(tmp_path)
    vec = read_raw(tmp_path / "compress.raw")
    # the output current creeps 3 % over the top step with no sign of levelling off
    name = "i(l.xpa.xle_out.lcoil)"
    top_start = vec["time"][-1] - 90 * T
    creep = np.clip((vec["time"] - top_start) / (90 * T), 0, None)
    vec[name] = vec[name] * (1 + 0.03 * creep)
    write_raw(tmp_path / "compress.raw", vec)
    figs, notes = compress.measure(tmp_path, plot=False)
    assert "iout_top_ma" not in figs and "iout_op1db_ma" in figs
    assert any(n.startswith("iout_top_ma not printed") for n in notes)


def test_truncated_waveform_refused(tmp_path):
    synth(tmp_path)
    # the simulation stopped early: a whole file, but shorter than the plan
    vec = read_raw(tmp_path / "compress.raw")
    keep = vec["time"] < 0.8 * vec["time"][-1]
    write_raw(tmp_path / "compress.raw", {k: v[keep] for k, v in vec.items()})
    with pytest.raises(MeasureError, match="truncated"):
        compress.measure(tmp_path, plot=False)
    r = run_cli(tmp_path)
    assert r.returncode != 0 and figure_names(r.stdout) == []


def test_cut_raw_file_refused(tmp_path):
    synth(tmp_path)
    p = tmp_path / "compress.raw"
    data = p.read_bytes()
    p.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated"):
        compress.measure(tmp_path, plot=False)
    r = run_cli(tmp_path)
    assert r.returncode != 0 and figure_names(r.stdout) == []


def test_unsettled_steps_not_printed(tmp_path):
    # the large steps drift slowly (tau 60 cycles, 1 dB): the last two windows disagree
    synth(tmp_path, tau_cycles=60.0, drift_db=1.0)
    figs, notes = compress.measure(tmp_path, plot=False)
    assert "op1db_dbm" not in figs and "psat_dbm" not in figs
    assert "vce_peak_spread_pct" not in figs
    r = run_cli(tmp_path)
    assert r.returncode == 0
    names = figure_names(r.stdout)
    assert "op1db_dbm" not in names and "psat_dbm" not in names


def test_unsettled_small_signal_prints_nothing(tmp_path):
    synth(tmp_path, dwell_small=40, tau_cycles=40.0, drift_db=1.0)
    figs, _ = compress.measure(tmp_path, plot=False)
    assert figs == {}


def test_steps_short_of_compression(tmp_path):
    # the plan stops before 1 dB compression: no OP1dB, no psat, no spread
    synth(tmp_path, levels=SMALL + BIG[:6])
    figs, notes = compress.measure(tmp_path, plot=False)
    assert figs["gain_db"] == pytest.approx(G_DB, abs=0.01)
    assert "op1db_dbm" not in figs and "psat_dbm" not in figs


def test_not_far_enough_past_p1db_no_psat(tmp_path):
    top = math.ceil(ip1_dbm()) + 1       # < 3 dB past the 1 dB drive
    synth(tmp_path, levels=SMALL + [l for l in BIG if l <= top])
    figs, _ = compress.measure(tmp_path, plot=False)
    assert figs["op1db_dbm"] == pytest.approx(OP1_DBM, abs=0.05)
    assert "psat_dbm" not in figs


def test_source_off_by_a_factor_refused(tmp_path):
    synth(tmp_path)
    vec = read_raw(tmp_path / "compress.raw")
    vec["v(src)"] = vec["v(src)"] / 2          # e.g. a deck that forgot the 50 ohm divider
    write_raw(tmp_path / "compress.raw", vec)
    with pytest.raises(MeasureError, match="available"):
        compress.measure(tmp_path, plot=False)


def test_plan_starting_too_high_refused(tmp_path):
    # a design 15 dB hotter: the small steps already compress and 1 dB compression falls
    # between the last small step and the first 1 dB step: no gain_db, no OP1dB
    synth(tmp_path, levels=[l + 15 for l in SMALL + BIG])
    figs, notes = compress.measure(tmp_path, plot=False)
    assert "gain_db" not in figs and "op1db_dbm" not in figs
    a = tmp_path / "a"
    a.mkdir()
    # small steps still linear, but the first 1 dB step is already past 1 dB compression
    synth(a, levels=SMALL + [l + 10 for l in BIG])
    figs, notes = compress.measure(a, plot=False)
    assert figs["gain_db"] == pytest.approx(G_DB, abs=0.01)
    assert "op1db_dbm" not in figs and "psat_dbm" not in figs


@pytest.mark.parametrize("error", [+2e-3, -2e-3, 1.0, -0.5])
def test_source_off_the_plan_frequency_refused(tmp_path, error):
    synth(tmp_path, freq_error=error)
    with pytest.raises(MeasureError, match="off the plan's f0_hz"):
        compress.measure(tmp_path, plot=False)
    r = run_cli(tmp_path)
    assert r.returncode == 1 and figure_names(r.stdout) == []


def test_source_frequency_known_answer(tmp_path):
    for error in (0.0, 2e-3, -2e-3, 2e-5):
        synth(tmp_path, freq_error=error)
        vec = read_raw(tmp_path / "compress.raw")
        got = compress.source_frequency(vec["time"], vec["v(src)"])
        assert got == pytest.approx(F0 * (1 + error), rel=1e-7)
    # 20 ppm off passes, and the figures stand
    figs, notes = compress.measure(tmp_path, plot=False)
    assert figs["op1db_dbm"] == pytest.approx(OP1_DBM, abs=0.05)
    assert any("+20.0 ppm" in n for n in notes)


def test_source_without_a_steady_sine_refused(tmp_path):
    synth(tmp_path)
    vec = read_raw(tmp_path / "compress.raw")
    flat = dict(vec, **{"v(src)": np.zeros_like(vec["time"])})
    write_raw(tmp_path / "compress.raw", flat)
    with pytest.raises(MeasureError, match="crosses zero"):
        compress.measure(tmp_path, plot=False)
    # a sine that jumps half a period part way
    t = vec["time"]
    half = t > t[-1] / 2
    vec["v(src)"] = np.where(half, -vec["v(src)"], vec["v(src)"])
    write_raw(tmp_path / "compress.raw", vec)
    with pytest.raises(MeasureError, match="steady sine"):
        compress.measure(tmp_path, plot=False)


# per-cycle reading

@pytest.mark.parametrize("points", [45, 30])
def test_sine_amplitude_reads_within_two_millidecibels(points):
    # a 0.731 V sine on the transient's uneven time steps, about 45 (and 30) points a cycle
    cycles = 40
    rng = np.random.default_rng(7)
    h = T / points * (1 + 0.4 * rng.uniform(-1, 1, cycles * points))
    t = np.concatenate([[0.0], np.cumsum(h)])
    t *= (cycles + 0.5) * T / t[-1]
    amplitude = 0.731
    x = amplitude * np.sin(2 * np.pi * F0 * t + 0.9) + 0.2
    phasor, mean, _ = compress.per_cycle(t, x, F0, cycles)
    error_db = 20 * np.log10(np.abs(phasor) / amplitude)
    assert np.abs(error_db).max() < 0.002
    assert mean == pytest.approx(0.2, abs=1e-4)
    # linear resampling, as before, reads low by more than the tolerance
    tu = np.arange(cycles * compress.SAMPLES) / compress.SAMPLES / F0
    xu = np.interp(tu, t, x).reshape(cycles, compress.SAMPLES)
    linear = 2.0 / compress.SAMPLES * np.abs(xu @ np.exp(-2j * np.pi * np.arange(compress.SAMPLES)
                                                       / compress.SAMPLES))
    assert (20 * np.log10(linear / amplitude)).mean() < -0.005


# settling: an exponential tail with a free time constant

TAIL_TAU = 15e-9   # s: the slowest tails seen in the first version's model bench


def tail_step(dwell, rest_db, tau=TAIL_TAU, sign=1.0, noise_db=0.0, seed=3):
    """Gain a cycle (dB) of one step whose tail decays with tau and still has rest_db to go
    after the step, each cycle's value the tail's mean over that cycle; and the tail's mean
    over the last window, which is the change a reading of the step still has to make."""
    tau_cycles = tau * F0
    start_db = rest_db * math.exp(dwell / tau_cycles)
    c = np.arange(dwell + 1)
    edge = np.exp(-c / tau_cycles)
    mean = sign * start_db * tau_cycles * (edge[:-1] - edge[1:])
    last = sign * start_db * tau_cycles * (edge[-compress.WINDOW - 1] - edge[-1]) / compress.WINDOW
    gain = G_DB + mean + np.random.default_rng(seed).normal(0, noise_db, dwell) if noise_db else G_DB + mean
    return gain, last


def old_rest(gain):
    """The first version's test: the means of the last six 10-cycle windows, fitted by an
    exponential with the thermal node's 5 ns held fixed."""
    n = len(gain) // 10
    means = gain[len(gain) - n * 10:].reshape(n, 10).mean(axis=1)[-6:]
    tail = np.exp(np.arange(5, -1, -1) * 10 * T / 5e-9)
    (_, amplitude), *_ = np.linalg.lstsq(np.column_stack([np.ones(6), tail]), means, rcond=None)
    return -amplitude


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fifteen_nanosecond_tail_that_the_old_test_passed_is_unsettled(sign):
    # 500 cycles (17.9 ns) of dwell, 0.05 dB still to go
    gain, last = tail_step(500, 0.05, sign=sign)
    assert abs(old_rest(gain)) < compress.SETTLE_DB
    test = compress.step_settling(gain, T)
    assert not test.settled
    assert test.rest == pytest.approx(-last, rel=0.02)      # gain falling: the rest is negative
    assert np.sign(test.rest) == -sign
    assert test.tau == pytest.approx(TAIL_TAU, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_tail_passes(sign):
    gain, last = tail_step(2000, 0.005, sign=sign)
    test = compress.step_settling(gain, T)
    assert test.settled, test.reason
    assert test.rest == pytest.approx(-last, rel=0.02)
    assert abs(test.bound) < compress.SETTLE_DB


@pytest.mark.parametrize("rest_db, dwell, settled", [(0.05, 500, False), (0.005, 2000, True),
                                                     (0.0, 300, True), (0.03, 1000, False)])
def test_settling_with_reading_noise(rest_db, dwell, settled):
    gain, last = tail_step(dwell, rest_db, noise_db=2e-4) if rest_db else (
        G_DB + np.random.default_rng(5).normal(0, 2e-4, dwell), 0.0)
    test = compress.step_settling(gain, T)
    assert test.settled == settled, test
    if not settled:
        assert abs(test.bound) >= abs(last) * 0.8


@pytest.mark.parametrize("total_db, settled", [(0.02, False), (-0.02, False), (0.01, True), (0.002, True)])
def test_straight_drift_runs_on_over_the_longest_tail(total_db, settled):
    # a steady slope with no curvature: no time constant can be told, so the drift is taken to run on over the
    # longest tail allowed, SPAN_TAUS times the fitted tail's span (200 cycles here, 21 ns); the first rule took
    # TAU_MAX, 50 ns, and so refused drifts of 0.01 dB over a step that the run's length cannot tell from a tail
    gain = G_DB - np.linspace(0, total_db, 400)
    test = compress.step_settling(gain, T)
    slope = total_db / (399 * T)
    longest = min(compress.TAU_MAX, compress.SPAN_TAUS * 200 * T)
    assert test.settled == settled
    # an exponential of that tau bent through the straight tail reads a little under slope times tau
    assert test.bound * total_db < 0
    assert 0.75 * abs(slope) * longest < abs(test.bound) <= abs(slope) * longest


def test_ill_conditioned_fit_is_unsettled():
    # 300 cycles of a 15 ns tail with 0.019 dB to go, under reading noise: the best fit alone would pass,
    # but longer time constants within the tail's reach fit about as well and leave more than the limit to go
    gain, last = tail_step(300, 0.019, noise_db=2e-4, seed=4)
    test = compress.step_settling(gain, T)
    assert abs(test.rest) < compress.SETTLE_DB < abs(test.bound)
    assert not test.settled and "ill-conditioned" in test.reason


@pytest.mark.parametrize("rest_db", [0.03, 0.05])
def test_slow_tail_with_more_than_the_limit_to_go_is_unsettled(rest_db):
    # a 15 ns tail, within the longest that a 150-cycle fit can tell, with more than 0.02 dB still to go
    gain, last = tail_step(300, rest_db, noise_db=1e-4, seed=4)
    test = compress.step_settling(gain, T)
    assert not test.settled and abs(test.bound) >= abs(last) * 0.8


def test_too_short_a_tail_is_never_settled():
    gain = np.full(2 * compress.MIN_TAIL - 2, G_DB)
    test = compress.step_settling(gain, T)
    assert not test.settled and math.isnan(test.rest) and "too short" in test.reason
    gain[5] = np.nan
    assert not compress.step_settling(np.full(200, np.nan), T).settled


def test_settling_limit_in_other_units():
    # a current in mA with 1 % to go after 30 ns, against a 0.5 % and a 2 % limit
    current, last = tail_step(840, 0.2, tau=10e-9)
    current = current - G_DB + 20.0
    assert not compress.step_settling(current, T, limit=0.1).settled
    assert compress.step_settling(current, T, limit=0.4).settled


def step_rows(notes):
    rows = [n.split() for n in notes if n.startswith("step ") and "pin_dBm" not in n]
    return [(float(r[4]), float(r[5]), r[7]) for r in rows]       # drift, rest, settled


def test_thermal_tail_end_to_end(tmp_path):
    short, long, slow = tmp_path / "short", tmp_path / "long", tmp_path / "slow"
    short.mkdir(), long.mkdir(), slow.mkdir()
    tau_cycles = 5e-9 * F0
    # short dwell: every step's two windows agree within 0.02 dB, yet 0.18 dB is still to come
    synth(short, dwell_small=80, dwell_big=80, tau_cycles=tau_cycles, drift_db=0.3)
    figs, notes = compress.measure(short, plot=False)
    assert figs == {}
    rows = step_rows(notes)
    assert len(rows) == len(SMALL + BIG)
    for drift, rest, settled in rows:
        assert abs(drift) <= 0.02 and settled == "NO"
    r = run_cli(short)
    assert r.returncode == 0 and figure_names(r.stdout) == []
    # long dwell (25 ns): settled, and OP1dB as without the tail
    levels = SMALL + [l for l in BIG if -8 <= l <= 0]
    synth(long, dwell_small=700, dwell_big=700, tau_cycles=tau_cycles, drift_db=0.3,
          per_cycle=40, levels=levels)
    figs, notes = compress.measure(long, plot=False)
    assert all(settled == "yes" and abs(rest) < 0.01 for _, rest, settled in step_rows(notes))
    assert figs["op1db_dbm"] == pytest.approx(OP1_DBM, abs=0.05)
    # a 15 ns tail with 0.16 dB to settle at each step: 500 cycles leave about 0.05 dB
    synth(slow, dwell_small=500, dwell_big=500, tau_cycles=TAIL_TAU * F0, drift_db=0.16,
          per_cycle=40, levels=levels)
    figs, notes = compress.measure(slow, plot=False)
    assert figs == {}
    assert all(settled == "NO" and rest < -0.03 for _, rest, settled in step_rows(notes))


@pytest.mark.parametrize("peaks,want,where", [
    ({"drv": [1.2, 1.5, 1.9], "out": [1.7, 1.8, 1.6]}, 1.9, "drv3"),
    ({"drv": [1.9, 1.5, 1.2], "out": [1.6, 1.8, 1.7]}, 1.9, "drv1"),
    ({"drv": [1.7, 1.8, 1.6], "out": [1.2, 1.95, 1.5]}, 1.95, "out2"),
    ({"drv": [1.6, 1.8, 1.7], "out": [1.5, 1.2, 1.95]}, 1.95, "out3"),
])
def test_vce_max_picks_the_highest_in_either_order(peaks, want, where):
    assert compress.vce_max(peaks) == (pytest.approx(want), where)


@pytest.mark.parametrize("drv,out,want", [
    ([1.0, 0.5, 0.2], [0.6, 0.6, 0.6], ("drv", 0)),
    ([0.2, 0.5, 1.0], [0.6, 0.6, 0.6], ("drv", 2)),
    ([0.6, 0.6, 0.6], [0.3, 1.3, 0.5], ("out", 1)),
    ([0.6, 0.6, 0.6], [0.5, 0.3, 1.3], ("out", 2)),
])
def test_vce_peak_max_at_the_p1db_step(tmp_path, drv, out, want):
    synth(tmp_path, drv_swing=drv, out_swing=out)
    figs, notes = compress.measure(tmp_path, plot=False)
    step = math.ceil(ip1_dbm())          # the step that vce_peak_spread_pct uses
    stack, i = want
    swing = drv if stack == "drv" else out
    assert figs["vce_peak_max_v"] == pytest.approx(VCE_DC + swing[i] * vo_at(step), rel=3e-3)
    assert figs["vce_peak_max_v"] == max(figs[f"vce_peak_{s}{k}_v"] for s in ("drv", "out")
                                         for k in (1, 2, 3))
    assert any(f"highest peak at {stack}{i + 1}," in n for n in notes)
    # the steps either side would read apart by more than the tolerance
    for other in (step - 1, step + 1):
        assert abs(swing[i] * (vo_at(other) - vo_at(step))) > 0.02 * (1 + swing[i] * vo_at(step))


@pytest.mark.parametrize("base_mv", [
    {"drv": (30.0, -5.0), "out": (-12.0, 45.0)},
    {"drv": (-12.0, 45.0), "out": (30.0, -5.0)},
])
def test_base_shift_at_p1db_and_top_step(tmp_path, base_mv):
    synth(tmp_path, base_mv=base_mv)
    figs, _ = compress.measure(tmp_path, plot=False)
    step = math.ceil(ip1_dbm())
    for stack in ("drv", "out"):
        for k, name in enumerate(("b2", "b3")):
            a = base_mv[stack][k]
            assert figs[f"{stack}_{name}_shift_p1db_mv"] == pytest.approx(
                a * (vo_at(step) - vo_at(SMALL[0])), rel=0.01)
            assert figs[f"{stack}_{name}_shift_mv"] == pytest.approx(
                a * (vo_at(BIG[-1]) - vo_at(SMALL[0])), rel=0.01)


def test_base_shift_at_p1db_without_a_settled_top_step(tmp_path):
    # the top step cut to 30 cycles: too short to judge, so only the top-step shifts go
    levels = SMALL + BIG
    synth(tmp_path, levels=levels)
    vec = read_raw(tmp_path / "compress.raw")
    plan = (tmp_path / "compress_plan.txt").read_text()
    ncyc = 90 * len(levels) - 60
    keep = np.searchsorted(vec["time"], ncyc * T) + 1
    write_raw(tmp_path / "compress.raw", {k: v[:keep] for k, v in vec.items()})
    (tmp_path / "compress_plan.txt").write_text(plan.replace(f"cycles {90 * len(levels)}",
                                                             f"cycles {ncyc}"))
    figs, _ = compress.measure(tmp_path, plot=False)
    assert "op1db_dbm" in figs and "psat_dbm" not in figs
    assert "out_b3_shift_p1db_mv" in figs and "out_b3_shift_mv" not in figs
