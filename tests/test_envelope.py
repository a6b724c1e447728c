"""Tests of the envelope model: the fits, the SystemVerilog model against numpy, strict parameters."""
import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import envelope
from measure.envelope import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "envelope"

G_ABS = 10 ** (12 / 20)
AM_BETA = 7.7         # 1/V^2: 1 dB input compression near -5 dBm
AM_GAMMA = 20.0       # 1/V^4
PM_ALPHA = 3.0        # rad/V^2
PM_BETA = 10.0        # 1/V^2
DRIVE_DBM = np.arange(-30.0, 1.0, 1.0)
R_IN = np.sqrt(50 * 1e-3 * 10 ** (DRIVE_DBM / 10))   # V rms


def known_params(am_gamma=AM_GAMMA):
    params = {}
    for code in range(8):
        g = cmath.rect(10 ** ((9 + 0.5 * code) / 20), 0.7 + 0.05 * code)
        params[f"g_re_{code}"] = g.real
        params[f"g_im_{code}"] = g.imag
    params.update(g_re_dis=-0.031, g_im_dis=0.042, am_beta=AM_BETA, am_gamma=am_gamma,
                  pm_alpha=PM_ALPHA, pm_beta=PM_BETA)
    return params


def amam(r, beta, gamma):
    return G_ABS * r / (1 + beta * r**2 + gamma * r**4)


def ampm(r, alpha, beta):
    return alpha * r**2 / (1 + beta * r**2)


def worst_pout_error_db(r, r_out, beta, gamma):
    """Largest output-power error up to the 1 dB point of the measured curve."""
    compression = 20 * np.log10(r_out / (G_ABS * r))
    upto = compression >= -1.0
    return np.abs(20 * np.log10(amam(r, beta, gamma)[upto] / r_out[upto])).max()


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("envelope")


@pytest.fixture(scope="module")
def saleh_file(workdir):
    path = workdir / "saleh.txt"
    envelope.write_params(path, known_params(am_gamma=0.0), comments=["Saleh's AM-AM, gamma zero"])
    return path


# AM-AM fit

def test_fit_amam_recovers_known_curve():
    beta, gamma = envelope.fit_amam(R_IN, amam(R_IN, AM_BETA, AM_GAMMA), G_ABS)
    assert beta == pytest.approx(AM_BETA, rel=1e-6)
    assert gamma == pytest.approx(AM_GAMMA, rel=1e-4)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_fit_amam_with_noise(seed):
    rng = np.random.default_rng(seed)
    r_out = amam(R_IN, AM_BETA, AM_GAMMA) * 10 ** (rng.normal(0, 0.02, R_IN.size) / 20)
    beta, gamma = envelope.fit_amam(R_IN, r_out, G_ABS)
    assert beta == pytest.approx(AM_BETA, rel=0.1)
    assert gamma >= 0
    assert worst_pout_error_db(R_IN, r_out, beta, gamma) < 0.1


def test_fit_amam_holds_gamma_at_zero_when_data_allows():
    r_out = amam(R_IN, AM_BETA, -5.0)
    beta, gamma = envelope.fit_amam(R_IN, r_out, G_ABS)
    assert gamma == 0.0
    assert worst_pout_error_db(R_IN, r_out, beta, gamma) < 0.5


def test_fit_amam_takes_negative_gamma_when_data_demands():
    r = np.sqrt(50 * 1e-3 * 10 ** (np.arange(-30.0, 2.5, 1.0) / 10))
    beta, gamma = envelope.fit_amam(r, amam(r, AM_BETA, -60.0), G_ABS)
    assert beta == pytest.approx(AM_BETA, rel=1e-6)
    assert gamma == pytest.approx(-60.0, rel=1e-4)


def test_fit_amam_refuses_negative_gamma_with_root_near_drive():
    r = np.sqrt(50 * 1e-3 * 10 ** (np.arange(-30.0, 4.5, 1.0) / 10))
    beta, gamma = envelope.fit_amam(r, amam(r, AM_BETA, -60.0), G_ABS)
    assert gamma == 0.0


def test_fit_amam_refuses_bad_data():
    with pytest.raises(ModelError):
        envelope.fit_amam(R_IN[:1], R_IN[:1], G_ABS)
    with pytest.raises(ModelError):
        envelope.fit_amam(R_IN, -amam(R_IN, AM_BETA, 0.0), G_ABS)


# AM-PM fit

@pytest.mark.parametrize("sign", [1, -1])
def test_fit_ampm_recovers_known_curve(sign):
    alpha, beta = envelope.fit_ampm(R_IN, ampm(R_IN, sign * PM_ALPHA, PM_BETA))
    assert alpha == pytest.approx(sign * PM_ALPHA, rel=1e-4)
    assert beta == pytest.approx(PM_BETA, rel=1e-3)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_fit_ampm_with_noise(seed):
    rng = np.random.default_rng(seed)
    phase = ampm(R_IN, PM_ALPHA, PM_BETA) + rng.normal(0, math.radians(0.1), R_IN.size)
    alpha, beta = envelope.fit_ampm(R_IN, phase)
    assert alpha == pytest.approx(PM_ALPHA, rel=0.2)
    assert beta >= 0
    assert np.abs(ampm(R_IN, alpha, beta) - ampm(R_IN, PM_ALPHA, PM_BETA)).max() < math.radians(0.3)


# parameter files

def test_params_round_trip(tmp_path):
    params = known_params()
    path = tmp_path / "params.txt"
    envelope.write_params(path, params, comments=["first line\nsecond line"])
    assert envelope.read_params(path) == params


@pytest.mark.parametrize("case, message", [
    ("missing_name.txt", "no pm_alpha"),
    ("unknown_name.txt", "unknown name am_delta"),
    ("not_a_number.txt", "20.0x is not a number"),
    ("repeated_name.txt", "repeated name g_re_3"),
])
def test_bad_params_stop_the_run(workdir, case, message):
    with pytest.raises(ModelError, match=message):
        envelope.read_params(CASES / case)
    with pytest.raises(ModelError, match=message):
        envelope.run_model(CASES / case, [(True, 4, 0.01)], workdir)


@pytest.mark.parametrize("case, message", [
    ("negative_am_beta.txt", "AM-AM denominator reaches zero within the drive range"),
    ("am_root_in_drive_range.txt", "AM-AM denominator reaches zero within the drive range"),
    ("negative_pm_beta.txt", "AM-PM denominator reaches zero within the drive range"),
    ("cut_last_value.txt", "last line has no line end"),
    ("underflow.txt", "1e-999 underflows"),
    ("subnormal.txt", "3e-310 underflows"),
    ("hash_in_number.txt", "'#' inside"),
    ("nul_byte.txt", "a NUL byte"),
])
def test_params_that_break_the_model_are_refused_by_both_readers(workdir, case, message):
    with pytest.raises(ModelError, match=message):
        envelope.read_params(CASES / case)
    with pytest.raises(ModelError, match=message):
        envelope.run_model(CASES / case, [(True, 4, 0.01)], workdir)


@pytest.mark.parametrize("case, am_beta, am_gamma, pm_beta", [
    ("accepted_edges.txt", AM_BETA, -60.0, 0.0),
    ("accepted_expanding.txt", -2.0, 0.0, PM_BETA),
])
def test_legal_edges_are_read_alike_by_both_readers(workdir, case, am_beta, am_gamma, pm_beta):
    params = envelope.read_params(CASES / case)
    assert (params["am_beta"], params["am_gamma"], params["pm_beta"]) == (am_beta, am_gamma, pm_beta)
    a = np.sqrt(50 * 1e-3 * 10 ** (np.array([-30.0, -10.0, -3.0]) / 10)).astype(complex)
    out = envelope.run_model(CASES / case, [(True, 4, x) for x in a], workdir)
    assert np.all(np.abs(out - envelope.response(params, a)) <= 1e-9 * np.abs(out))


def test_model_stops_past_a_denominator_zero_beyond_the_range(workdir):
    # accepted_edges.txt's AM-AM denominator reaches zero near +6.2 dBm available
    a = math.sqrt(50 * 1e-3 * 10 ** (7.0 / 10))
    with pytest.raises(ModelError, match="reaches a denominator's zero"):
        envelope.run_model(CASES / "accepted_edges.txt", [(True, 4, 0.01), (True, 4, a)], workdir)


def test_writer_refuses_a_denominator_zero(tmp_path):
    params = known_params()
    params["am_beta"] = -43.8
    with pytest.raises(ModelError, match="AM-AM denominator"):
        envelope.write_params(tmp_path / "params.txt", params)
    assert not (tmp_path / "params.txt").exists()


def test_fit_refuses_expanding_data():
    # a device that expands: am_beta -43.8 through -5 dBm; its denominator's zero is at -3.4 dBm
    r = np.sqrt(50 * 1e-3 * 10 ** (np.arange(-30.0, -4.5, 1.0) / 10))
    with pytest.raises(ModelError, match="within the drive range"):
        envelope.fit_amam(r, amam(r, -43.8, 0.0), G_ABS)
    # gentle expansion, zero far past the range: fitted and written
    beta, gamma = envelope.fit_amam(r, amam(r, -2.0, 0.0), G_ABS)
    assert beta == pytest.approx(-2.0, rel=1e-4) and gamma == pytest.approx(0.0, abs=1e-9)


def test_fit_never_returns_a_root_inside_the_range():
    # the free fit's negative am_gamma would put its zero at -0.2 dBm: Saleh's form is kept instead
    r = np.sqrt(50 * 1e-3 * 10 ** (np.arange(-30.0, -3.0, 1.0) / 10))
    beta, gamma = envelope.fit_amam(r, amam(r, AM_BETA, -600.0), G_ABS)
    assert envelope.lowest_denominator(beta, gamma)[0] > 0
    assert gamma == 0.0


def test_missing_params_file_stops_the_run(workdir):
    path = workdir / "absent.txt"
    with pytest.raises(ModelError):
        envelope.read_params(path)
    with pytest.raises(ModelError, match="cannot open parameter file"):
        envelope.run_model(path, [(True, 4, 0.01)], workdir)


def test_missing_simulator_raises(tmp_path, monkeypatch, saleh_file):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog"):
        envelope.run_model(saleh_file, [(True, 4, 0.01)], tmp_path / "run")


@pytest.mark.parametrize("text, output, returncode", [
    ("1.0e+00 0.0e+00\n", "", 0),
    ("1.0e+00 0.0e+00\n1.0e+00 abc\n", "", 0),
    ("1.0e+00 0.0e+00\n1.0e+00 0.0e+00 1.0e+00\n", "", 0),
    ("1.0e+00 0.0e+00\nnan 0.0e+00\n", "", 0),
    ("1.0e+00 0.0e+00\n1.0e+00 0.0e+00\n", "ERROR: tb_env.sv:1: something\n", 0),
    ("1.0e+00 0.0e+00\n1.0e+00 0.0e+00\n", "", 1),
])
def test_bad_runs_raise(tmp_path, monkeypatch, saleh_file, text, output, returncode):
    envelope.compile_model(tmp_path)

    def fake_vvp(command, **kwargs):
        answer = next(arg for arg in command if arg.startswith("+response="))
        Path(answer.split("=", 1)[1]).write_text(text)
        return subprocess.CompletedProcess(command, returncode, output, "")

    monkeypatch.setattr(envelope.subprocess, "run", fake_vvp)
    with pytest.raises(ModelError):
        envelope.run_model(saleh_file, [(True, 4, 0.01), (True, 4, 0.02)], tmp_path)


# SystemVerilog model

def test_model_small_signal_gain(workdir, saleh_file):
    params = known_params(am_gamma=0.0)
    a = 1e-6 * cmath.rect(1, 0.3)
    rows = [(True, code, a) for code in range(8)] + [(False, 0, a), (False, 7, a)]
    out = envelope.run_model(saleh_file, rows, workdir)
    for (en, code, _), value in zip(rows, out):
        g = envelope.gain(params, code, en)
        assert 20 * math.log10(abs(value / a)) == pytest.approx(20 * math.log10(abs(g)), abs=1e-6)
        assert cmath.phase(value / a / g) == pytest.approx(0.0, abs=1e-6)


def test_model_one_db_compression(workdir, saleh_file):
    r1 = math.sqrt((10 ** (1 / 20) - 1) / AM_BETA)
    rows = [(True, code, cmath.rect(r1, angle)) for code in (0, 4, 7) for angle in (0.0, 2.0)]
    out = envelope.run_model(saleh_file, rows, workdir)
    params = known_params(am_gamma=0.0)
    for (en, code, a), value in zip(rows, out):
        ratio = value / (envelope.gain(params, code, en) * a)
        assert 20 * math.log10(abs(ratio)) == pytest.approx(-1.0, abs=1e-9)
        assert cmath.phase(ratio) == pytest.approx(ampm(r1, PM_ALPHA, PM_BETA), abs=1e-9)


def test_model_matches_reference(workdir):
    params = known_params()
    path = workdir / "known.txt"
    envelope.write_params(path, params)
    r = np.sqrt(50 * 1e-3 * 10 ** (np.arange(-40.0, 11.0, 2.5) / 10))
    a = r * np.exp(1j * np.linspace(-3.0, 3.0, r.size))
    states = [(True, 0), (True, 3), (True, 7), (False, 0)]
    rows = [(en, code, value) for en, code in states for value in a]
    out = envelope.run_model(path, rows, workdir)
    expected = np.concatenate([envelope.response(params, a, code, en) for en, code in states])
    assert np.all(np.abs(out - expected) <= 1e-9 * np.abs(expected))


def test_verilator_lint():
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not on PATH"
    result = subprocess.run([verilator, "--lint-only", "-Wall", str(envelope.MODEL)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
