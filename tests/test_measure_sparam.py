"""Tests of measure/sparam.py on Touchstone files with known answers."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sparam
from measure.common import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def grids():
    wide = np.logspace(9, 11, 401)                 # 1 to 100 GHz, 200 a decade
    band = np.linspace(27e9, 29e9, 201)             # 10 MHz, 28 GHz on a point
    return wide, band


def write_s2p(path, f, s, fmt="RI", unit="Hz", option=True):
    """Touchstone v1 in fixed-form numbers; option=False leaves the option line out, so that
    the defaults (GHz S MA R 50) hold and unit and fmt must be GHz and MA."""
    scale = {"Hz": 1.0, "GHz": 1e9}[unit]
    lines = ["! synthetic 2-port"] + ([f"# {unit} S {fmt} R 50"] if option else [])
    for fi, si in zip(f, s):
        row = [fi / scale]
        for x in (si[0, 0], si[1, 0], si[0, 1], si[1, 1]):   # Touchstone order: 11 21 12 22
            if fmt == "RI":
                row += [x.real, x.imag]
            elif fmt == "MA":
                row += [abs(x), math.degrees(np.angle(x))]
            else:
                row += [20 * math.log10(max(abs(x), 1e-15)), math.degrees(np.angle(x))]
        lines.append(" ".join(f"{v:.12e}" for v in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_pair(folder, fn, **kw):
    wide, band = grids()
    write_s2p(folder / "sparam_wide.s2p", wide, fn(wide), **kw)
    write_s2p(folder / "sparam_band.s2p", band, fn(band), **kw)


def sm(s11, s21, s12, s22, n):
    s = np.empty((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def pad(f):
    """Matched 6 dB pad behind a 5.95 ps line: -60 deg at 28 GHz, mu = 4."""
    d = np.exp(-2j * np.pi * f * (60 / 360 / 28e9))
    return sm(0, 0.5 * d, 0.5 * d, 0, len(f))


def amp(f):
    """Amplifier-like: S21 >> S12, S11 != S22, and an S11 bump at 28.5 GHz."""
    n = len(f)
    s11 = 0.4 * np.exp(-1j * np.pi / 3) + 0.25 * np.exp(-((f - 28.5e9) / 0.3e9) ** 2)
    return sm(s11, 4 * np.exp(1j * np.radians(100)), 0.02 * np.exp(1j * np.radians(30)),
              0.3 * np.exp(-2j * np.pi / 3), n)


def swapped(fn):
    return lambda f: fn(f)[:, ::-1, ::-1]


def mu_geometric(s, n=1000):
    """Independent mu: radius from the origin of the load plane to the nearest load that
    makes |Gamma_in| = 1, by bisection on the radius (the Edwards-Sinsky meaning)."""
    th = np.linspace(0, 2 * np.pi, n, endpoint=False)
    def worst(r):
        gl = r * np.exp(1j * th)
        gin = s[0, 0] + s[0, 1] * s[1, 0] * gl / (1 - s[1, 1] * gl)
        return np.max(np.abs(gin))
    # the map is not monotonic in the radius: sweep outwards, then bisect the first crossing
    rs = np.linspace(0.0, 20.0, 2001)
    for lo, hi in zip(rs, rs[1:]):
        if worst(hi) >= 1:
            break
    else:
        return float("inf")
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if worst(mid) < 1 else (lo, mid)
    return lo


def test_pad_figures(tmp_path):
    write_pair(tmp_path, pad)
    figs, _ = sparam.measure(tmp_path)
    assert figs["s21_db"] == pytest.approx(-6.0206, abs=0.001)
    assert figs["s21_deg"] == pytest.approx(sparam.wrap_deg(-60.0), abs=0.01)
    assert figs["mu_min"] == pytest.approx(4.0, abs=1e-6)
    assert figs["s11_max_db"] < -200


def test_pad_in_db_format_and_ghz(tmp_path):
    write_pair(tmp_path, pad, fmt="DB", unit="GHz")
    figs, _ = sparam.measure(tmp_path)
    assert figs["s21_db"] == pytest.approx(-6.0206, abs=0.001)
    assert figs["mu_min"] == pytest.approx(4.0, abs=1e-6)


def test_amplifier_and_its_swap(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    write_pair(a, amp)
    write_pair(b, swapped(amp))
    fa, _ = sparam.measure(a)
    fb, _ = sparam.measure(b)
    assert fa["s21_db"] == pytest.approx(20 * math.log10(4), abs=0.001)
    assert fb["s21_db"] == pytest.approx(20 * math.log10(0.02), abs=0.001)
    assert fa["s21_deg"] == pytest.approx(sparam.wrap_deg(100.0), abs=0.01)
    assert fb["s21_deg"] == pytest.approx(sparam.wrap_deg(30.0), abs=0.01)
    # mu against the geometric meaning, at the frequency of the S11 bump and away from it
    # (the S-parameters are flat but for the bump, so these two points hold the least mu)
    fs = np.array([10e9, 28.5e9])
    for fn, figs in ((amp, fa), (swapped(amp), fb)):
        s = fn(fs)
        want = min(mu_geometric(s[i]) for i in range(len(fs)))
        assert figs["mu_min"] == pytest.approx(want, rel=2e-3)
    assert abs(fa["mu_min"] - fb["mu_min"]) > 0.1
    # S11 bump: 0.4 at -60 deg plus 0.25 at 28.5 GHz
    want11 = 20 * math.log10(abs(0.4 * np.exp(-1j * np.pi / 3) + 0.25))
    assert fa["s11_max_db"] == pytest.approx(want11, abs=0.01)
    assert fb["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=0.001)


def test_phase_window():
    c = sparam.NOMINAL_S21_DEG
    for d in (-179.0, -1.0, 0.0, 1.0, 179.0):
        assert sparam.wrap_deg(c + d + 720) == pytest.approx(c + d)
        assert sparam.wrap_deg(c + d - 360) == pytest.approx(c + d)
    assert sparam.wrap_deg(10.0, centre=-170.0) == pytest.approx(-350.0)


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), MEASURE_PLOT="0")
    return subprocess.run([sys.executable, "-m", "measure.sparam"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_no_option_line_takes_the_defaults(tmp_path):
    write_pair(tmp_path, amp, fmt="MA", unit="GHz", option=False)
    assert "#" not in (tmp_path / "sparam_band.s2p").read_text()
    figs, _ = sparam.measure(tmp_path)
    assert figs["s21_db"] == pytest.approx(20 * math.log10(4), abs=0.001)
    assert figs["s21_deg"] == pytest.approx(sparam.wrap_deg(100.0), abs=0.01)


def test_kept_case_without_option_line():
    f, s = sparam.load(CASES / "no_option_line.s2p")
    assert f == pytest.approx([27e9, 28e9, 29e9])
    polar = lambda m, d: m * np.exp(1j * np.radians(d))
    assert s[1, 0, 0] == pytest.approx(polar(0.31, -61.0))
    assert s[1, 1, 0] == pytest.approx(polar(4.1, 99.0))
    assert s[1, 0, 1] == pytest.approx(polar(0.02, 31.0))
    assert s[1, 1, 1] == pytest.approx(polar(0.26, -121.0))


@pytest.mark.parametrize("option", ["# GHz", "# MHz RI", "# RI GHz S", "# GHz S MA R 50"])
def test_partial_option_lines_take_the_defaults(tmp_path, option):
    text = (CASES / "no_option_line.s2p").read_text()
    scale = 1e3 if "MHz" in option else 1.0
    lines = [l for l in text.splitlines() if l.startswith("!")]
    for l in text.splitlines():
        if l.startswith("!"):
            continue
        v = [float(x) for x in l.split()]
        v[0] *= scale
        if "RI" in option:
            row = [v[0]]
            for m, d in zip(v[1::2], v[2::2]):
                row += [m * math.cos(math.radians(d)), m * math.sin(math.radians(d))]
            v = row
        lines.append(" ".join(f"{x:.9g}" for x in v))
    p = tmp_path / "x.s2p"
    p.write_text(option + "\n" + "\n".join(lines) + "\n")
    f, s = sparam.load(p)
    want_f, want_s = sparam.load(CASES / "no_option_line.s2p")
    assert f == pytest.approx(want_f)
    assert np.allclose(s, want_s, rtol=1e-7, atol=1e-9)


def test_scikit_rf_two_port_read_back(tmp_path):
    # a bundled two-port, written by scikit-rf's own writer at run time, with and without
    # its option line
    import skrf
    net = skrf.data.ring_slot
    net.write_touchstone(str(tmp_path / "ring"), form="ma")
    f, s = sparam.load(tmp_path / "ring.s2p")
    assert np.allclose(f, net.f) and np.allclose(s, net.s, rtol=1e-9, atol=1e-12)
    text = (tmp_path / "ring.s2p").read_text()
    bare = "\n".join(l for l in text.splitlines() if not l.startswith("#")) + "\n"
    (tmp_path / "bare.s2p").write_text(bare)
    f, s = sparam.load(tmp_path / "bare.s2p")
    assert np.allclose(f, net.f) and np.allclose(s, net.s, rtol=1e-9, atol=1e-12)
    # the same data cut inside its last number
    (tmp_path / "cut.s2p").write_text(bare.rstrip("\n")[:-3])
    with pytest.raises(MeasureError, match="line end"):
        sparam.load(tmp_path / "cut.s2p")


@pytest.mark.parametrize("option", ["# GHz Y MA R 50", "# GHz Z RI", "# GHz S MA R 75",
                                    "# GHz S MA R", "# GHz S MA R 50 RI", "# GHz S XY R 50"])
def test_option_line_not_s_at_50_ohm_refused(tmp_path, option):
    text = (CASES / "no_option_line.s2p").read_text()
    p = tmp_path / "x.s2p"
    p.write_text(option + "\n" + text)
    with pytest.raises(MeasureError):
        sparam.load(p)


def test_kept_option_line_of_y_parameters_refused():
    with pytest.raises(MeasureError, match="not S-parameters"):
        sparam.load(CASES / "y_parameters.s2p")


def test_cut_inside_the_last_number_refused(tmp_path):
    # the wide file's last number 4.290520e-01 cut to 4.290520e-0: without the refusal mu_min
    # reads far off (the S22 at 100 GHz grows tenfold)
    write_pair(tmp_path, amp)
    p = tmp_path / "sparam_wide.s2p"
    whole = p.read_text()
    p.write_text(whole.rstrip("\n")[:-1])
    assert p.read_text().split()[-1].endswith("e-0")
    with pytest.raises(MeasureError, match="line end"):
        sparam.measure(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode != 0 and " = " not in r.stdout
    # the same cut with a line end after it: the number is not whole
    p.write_text(whole.rstrip("\n")[:-1] + "\n")
    with pytest.raises(MeasureError, match="not whole"):
        sparam.measure(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode != 0 and " = " not in r.stdout


@pytest.mark.parametrize("case,match", [("cut_last_number.s2p", "line end"),
                                        ("cut_exponent.s2p", "not whole")])
def test_kept_cut_cases_refused(case, match):
    with pytest.raises(MeasureError, match=match):
        sparam.load(CASES / case)


def test_band_file_with_ports_swapped_refused(tmp_path):
    wide, band = grids()
    write_s2p(tmp_path / "sparam_wide.s2p", wide, amp(wide))
    write_s2p(tmp_path / "sparam_band.s2p", band, swapped(amp)(band))
    with pytest.raises(MeasureError, match="disagree"):
        sparam.measure(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode != 0 and " = " not in r.stdout


def test_band_and_wide_files_agree_where_grids_meet(tmp_path):
    wide, band = grids()
    # the wide grid meets the band grid at no common frequency: nearest points 0.1 to 5 MHz apart
    inside = wide[(wide > band[0]) & (wide < band[-1])]
    assert len(inside) >= sparam.MIN_MEETING
    assert np.min(np.abs(inside[:, None] - band[None, :]), axis=1).max() > 1e6
    # a sharp S11 bump near 28.5 GHz: the interpolation allowance holds it
    write_pair(tmp_path, amp)
    _, notes = sparam.measure(tmp_path)
    assert any(f"agree at {len(inside)} points" in n for n in notes)
    # a band file 0.1 dB off in S21 alone, or at 1 degree of S21, is refused
    for change in (10 ** (0.1 / 20), np.exp(1j * np.radians(1.0))):
        def off(f, change=change):
            s = amp(f)
            s[:, 1, 0] *= change
            return s
        write_s2p(tmp_path / "sparam_band.s2p", band, off(band))
        with pytest.raises(MeasureError, match="disagree at .* S21"):
            sparam.measure(tmp_path)


def test_grids_that_never_meet_refused(tmp_path):
    wide = np.logspace(9, 11, 401)
    wide = wide[(wide < 26.9e9) | (wide > 29.1e9)]
    band = np.linspace(27e9, 29e9, 201)
    write_s2p(tmp_path / "sparam_wide.s2p", wide, pad(wide))
    write_s2p(tmp_path / "sparam_band.s2p", band, pad(band))
    with pytest.raises(MeasureError, match="meet"):
        sparam.measure(tmp_path)


def test_cli_prints_figures(tmp_path):
    write_pair(tmp_path, pad)
    r = run_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    names = [l.split(" = ")[0] for l in r.stdout.splitlines() if " = " in l]
    assert names == ["s21_db", "s21_deg", "mu_min", "s11_max_db"]


@pytest.mark.parametrize("case", ["short_line", "word", "no_option_hz", "empty", "ohm75",
                                  "nan", "underscore", "cut_mantissa", "y_params",
                                  "option_after_data"])
def test_garbled_touchstone_refused(tmp_path, case):
    write_pair(tmp_path, pad)
    p = tmp_path / "sparam_band.s2p"
    lines = p.read_text().splitlines()
    if case == "short_line":
        lines[40] = " ".join(lines[40].split()[:8])
    elif case == "word":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan?", 1)
    elif case == "no_option_hz":
        # Hz data with no option line reads as GHz: the grid then misses 1 to 100 GHz
        lines = [l for l in lines if not l.startswith("#")]
    elif case == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan", 1)
    elif case == "underscore":
        lines[40] = lines[40].replace(lines[40].split()[3], "1_0", 1)
    elif case == "cut_mantissa":
        tok = lines[40].split()[3]
        lines[40] = lines[40].replace(tok, tok[:5], 1)
    elif case == "y_params":
        lines[1] = lines[1].replace(" S ", " Y ")
    elif case == "option_after_data":
        lines.insert(10, lines.pop(1))
    elif case == "empty":
        lines = []
    elif case == "ohm75":
        lines[1] = lines[1].replace("R 50", "R 75")
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sparam.measure(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout


def test_kept_garbled_case():
    with pytest.raises(MeasureError):
        sparam.load(CASES / "garbled.s2p")


def test_grid_without_28ghz_or_span_refused(tmp_path):
    wide, band = grids()
    write_s2p(tmp_path / "sparam_wide.s2p", wide, pad(wide))
    b2 = np.linspace(27.005e9, 29.005e9, 201)
    write_s2p(tmp_path / "sparam_band.s2p", b2, pad(b2))
    with pytest.raises(MeasureError, match="28 GHz"):
        sparam.measure(tmp_path)
    w2 = np.logspace(9, np.log10(50e9), 300)
    write_s2p(tmp_path / "sparam_wide.s2p", w2, pad(w2))
    write_s2p(tmp_path / "sparam_band.s2p", band, pad(band))
    with pytest.raises(MeasureError, match="cover"):
        sparam.measure(tmp_path)
