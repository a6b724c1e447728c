"""Tests of benches/loopgain.py: Tian's return ratio and the margins, on loops with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loopgain import margins, read_loop, return_ratio  # noqa: E402
from netlist_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loopgain"


def injections(h, za, zb):
    """What the two ngspice runs read on a loop a = H*v(b) behind Za, b loaded by Zb (ngspice's branch sign)."""
    d = 1 - h + za / zb
    return 1 / d, -1 / (d * zb), za / d


def test_return_ratio_of_a_known_loop():
    # H = -50 behind 2 kohm into 1 kohm: T = 50 * 1k / 3k
    t = return_ratio(*injections(np.array([-50.0]), 2e3, 1e3))
    assert t[0] == pytest.approx(50 / 3, rel=1e-9)


def test_return_ratio_both_orders_of_impedance():
    # a source impedance above the load's (where a voltage injection alone misreads) and below it
    for za, zb in ((2e3, 1e3), (1e3, 2e3)):
        t = return_ratio(*injections(np.array([-10.0 + 0j]), za, zb))
        assert t[0] == pytest.approx(10 * zb / (za + zb), rel=1e-9)


def test_return_ratio_sign():
    # positive feedback gives a negative return ratio
    t = return_ratio(*injections(np.array([10.0]), 1e3, 1e3))
    assert t[0].real == pytest.approx(-5.0, rel=1e-9)


def test_return_ratio_without_signal_fails():
    with pytest.raises(BenchError):
        return_ratio(np.array([0.0]), np.array([1.0]), np.array([1.0]))


def two_pole(freq, gain, f1, f2):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def test_margins_of_two_poles():
    # DC gain 1000, poles at 1 kHz and 1 MHz: crossing near 786 kHz with about 52 deg of margin
    freq = np.logspace(1, 9, 801)
    gain_db, fu, pm = margins(freq, two_pole(freq, 1000, 1e3, 1e6))
    assert gain_db == pytest.approx(60, abs=0.01)
    assert fu == pytest.approx(786e3, rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(fu / 1e3) + np.arctan(fu / 1e6)), abs=0.2)


def worst_by_brute_force(freq, loop):
    fine = np.logspace(np.log10(freq[0]), np.log10(freq[-1]), 200001)
    mag = np.exp(np.interp(np.log(fine), np.log(freq), np.log(np.abs(loop))))
    phase = np.interp(np.log(fine), np.log(freq), np.degrees(np.unwrap(np.angle(loop))))
    down = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    return min(180 + phase[k] for k in down), len(down)


def test_margins_takes_the_worst_crossing():
    # a resonant peak makes the loop cross unity three times; the last downward crossing has the least margin
    freq = np.logspace(3, 10, 1401)
    s = 1j * freq
    w0 = 2 * np.pi * 3e8
    peak = w0 ** 2 / ((2 * np.pi * s) ** 2 + 2 * 0.05 * w0 * 2 * np.pi * s + w0 ** 2)
    loop = 50 / (1 + s / 1e6) * peak
    expected, crossings = worst_by_brute_force(freq, loop)
    assert crossings == 2
    gain_db, fu, pm = margins(freq, loop)
    assert pm == pytest.approx(expected, abs=0.5)
    assert fu > 2.5e8 and pm < 0


def test_margins_refuses_a_loop_without_gain():
    freq = np.logspace(3, 9, 100)
    with pytest.raises(BenchError):
        margins(freq, two_pole(freq, 0.5, 1e4, 1e6))


def test_margins_refuses_a_loop_above_unity_at_the_top():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(BenchError):
        margins(freq, two_pole(freq, 1e6, 1e9, 1e10))


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "missing.txt"])
def test_read_loop_refuses_bad_files(name):
    with pytest.raises(BenchError):
        read_loop(CASES / name)
