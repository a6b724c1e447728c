"""Envelope model of papstack28: parameter files, the numpy reference, the fits and Icarus runs."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "papstack28_env.sv"
BENCH = ROOT / "model" / "tb_env.sv"
IMAGE = "papstack28_env.vvp"

TRIM_CODES = 8
PARAM_NAMES = (
    tuple(f"g_re_{code}" for code in range(TRIM_CODES))
    + tuple(f"g_im_{code}" for code in range(TRIM_CODES))
    + ("g_re_dis", "g_im_dis", "am_beta", "am_gamma", "pm_alpha", "pm_beta")
)
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
NONZERO_DIGIT = re.compile(r"^[+-]?[0-9.]*[1-9]")
SMALLEST_NORMAL = 2.2250738585072014e-308
# The model's drive range: incident wave up to 0 dBm available from 50 ohm (|a|^2 = 0.05 V^2 rms),
# 12.5 dB past the input 1 dB point at typical and above every drive that a bench or record uses.
# Neither denominator may reach zero inside it; the model stops if one does beyond it.
DRIVE_MAX_V2 = 0.05
FAILURE = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)

DB = 20.0 / math.log(10.0)
GAUSS_NEWTON_STEPS = 12
HALVINGS = 20
POUT_LIMIT_DB = 0.5        # largest output-power error of an AM-AM fit
ROOT_MARGIN = math.sqrt(2)  # amplitude: a two-tone envelope peaks 3 dB above its mean power
PM_GRID = 121              # pm_beta grid points, log-spaced
PM_GRID_SPAN = (1e-3, 1e3)  # pm_beta times the largest r^2
PM_REFINE = 60             # golden-section steps


class ModelError(Exception):
    """The model cannot be run, or its parameters cannot be read or fitted."""


# parameter files

def lowest_denominator(beta, gamma, x_max=DRIVE_MAX_V2):
    """Smallest value of 1 + beta x + gamma x^2 over 0 <= x <= x_max, and where it is."""
    candidates = [0.0, x_max]
    if gamma > 0 and 0 < -beta / (2 * gamma) < x_max:
        candidates.append(-beta / (2 * gamma))
    return min((1.0 + beta * x + gamma * x * x, x) for x in candidates)


def check_denominators(params, where):
    """Refuse parameters whose AM-AM or AM-PM denominator reaches zero within the drive range:
    past that zero the output flips sign and then grows without bound."""
    for label, beta, gamma in (("AM-AM", params["am_beta"], params["am_gamma"]),
                               ("AM-PM", params["pm_beta"], 0.0)):
        value, x = lowest_denominator(float(beta), float(gamma))
        if not value > 0:
            dbm = 10 * math.log10(x / 50) + 30 if x > 0 else -math.inf
            raise ModelError(f"{where}: the {label} denominator reaches zero within the drive range "
                             f"({value:.3g} at {dbm:.1f} dBm available; the range ends at "
                             f"{10 * math.log10(DRIVE_MAX_V2 / 50) + 30:.1f} dBm)")


def check_params(params, where):
    unknown = sorted(set(params) - set(PARAM_NAMES))
    if unknown:
        raise ModelError(f"{where}: unknown name {unknown[0]}")
    for name in PARAM_NAMES:
        if name not in params:
            raise ModelError(f"{where}: no {name}")
        if not math.isfinite(float(params[name])):
            raise ModelError(f"{where}: {name} is not finite")
    check_denominators(params, where)


def write_params(path, params, comments=()):
    check_params(params, path)
    lines = [f"# {line}".rstrip() for comment in comments for line in str(comment).splitlines()]
    lines += [f"{name} {float(params[name])!r}" for name in PARAM_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a file of 'name value' lines; '#' starts a comment at a line's start or after a blank.

    Refused with a ModelError: a byte other than printable ASCII, tab, CR and LF (a NUL cuts a
    value in C's readers); a last line with no line end (a file cut short); a '#' inside a name or
    value; a value that overflows or underflows to zero or below the smallest normal double; an
    unknown, repeated or missing name; and denominators that reach zero within the drive range.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise ModelError(f"cannot read parameter file {path}: {e}")
    for offset, byte in enumerate(data):
        if not (32 <= byte <= 126 or byte in (9, 10, 13)):
            line = data[:offset].count(b"\n") + 1
            what = "a NUL byte" if byte == 0 else f"byte 0x{byte:02x}"
            raise ModelError(f"{path}:{line}: {what}, which is not text")
    if data and not data.endswith(b"\n"):
        last = data.count(b"\n") + 1
        raise ModelError(f"{path}:{last}: the last line has no line end (file cut short?)")
    params = {}
    for number, line in enumerate(data.decode("ascii").split("\n"), 1):
        fields = []
        for token in line.split():
            if token.startswith("#"):
                break
            fields.append(token)
        if not fields:
            continue
        where = f"{path}:{number}"
        hashed = [token for token in fields if "#" in token]
        if hashed:
            raise ModelError(f"{where}: '#' inside {hashed[0]}")
        if len(fields) == 1:
            raise ModelError(f"{where}: no value for {fields[0]}")
        if len(fields) > 2:
            raise ModelError(f"{where}: {fields[2]} after the value")
        name, value = fields
        if name not in PARAM_NAMES:
            raise ModelError(f"{where}: unknown name {name}")
        if name in params:
            raise ModelError(f"{where}: repeated name {name}")
        if not NUMBER.fullmatch(value):
            raise ModelError(f"{where}: {value} is not a number")
        params[name] = float(value)
        if not math.isfinite(params[name]):
            raise ModelError(f"{where}: {value} overflows")
        if abs(params[name]) < SMALLEST_NORMAL and (params[name] != 0 or NONZERO_DIGIT.match(value)):
            raise ModelError(f"{where}: {value} underflows")
    for name in PARAM_NAMES:
        if name not in params:
            raise ModelError(f"{path}: no {name}")
    check_denominators(params, path)
    return params


# numpy reference

def gain(params, code=4, en=True):
    """Small-signal gain of a trim code, or of the disabled state."""
    if not en:
        return complex(params["g_re_dis"], params["g_im_dis"])
    if code not in range(TRIM_CODES):
        raise ModelError(f"trim code {code} is not 0 to {TRIM_CODES - 1}")
    return complex(params[f"g_re_{code}"], params[f"g_im_{code}"])


def response(params, a, code=4, en=True):
    a = np.asarray(a, dtype=complex)
    g = gain(params, code, en)
    if not en:
        return g * a
    r2 = a.real * a.real + a.imag * a.imag
    phi = params["pm_alpha"] * r2 / (1.0 + params["pm_beta"] * r2)
    denominator = 1.0 + params["am_beta"] * r2 + params["am_gamma"] * r2 * r2
    return g * a * np.exp(1j * phi) / denominator


# AM-AM fit

def amplitudes(r_in, other, label):
    r_in = np.asarray(r_in, dtype=float).ravel()
    other = np.asarray(other, dtype=float).ravel()
    if r_in.size != other.size or r_in.size < 2:
        raise ModelError(f"{label}: need two or more points of input and output alike")
    if not (np.all(np.isfinite(r_in)) and np.all(np.isfinite(other)) and np.all(r_in > 0)):
        raise ModelError(f"{label}: amplitudes must be finite and input amplitudes positive")
    return r_in, other


def amam_error_db(x, loss_db, beta, gamma):
    """Measured minus modelled output power (dB); loss_db is 20 log10(|G| r_in / r_out)."""
    denominator = 1.0 + beta * x + gamma * x * x
    if np.any(denominator <= 0):
        return None
    return DB * np.log(denominator) - loss_db


def refine_amam(x, loss_db, beta, gamma, free_gamma):
    """Gauss-Newton on the output-power error in dB, each step halved until the error falls."""
    error = amam_error_db(x, loss_db, beta, gamma)
    if error is None:
        return None
    for _ in range(GAUSS_NEWTON_STEPS):
        denominator = 1.0 + beta * x + gamma * x * x
        columns = [DB * x / denominator]
        if free_gamma:
            columns.append(DB * x * x / denominator)
        step = np.linalg.lstsq(np.column_stack(columns), -error, rcond=None)[0]
        if not free_gamma:
            step = np.append(step, 0.0)
        scale = 1.0
        for _ in range(HALVINGS):
            trial = amam_error_db(x, loss_db, beta + scale * step[0], gamma + scale * step[1])
            if trial is not None and trial @ trial < error @ error:
                beta, gamma, error = beta + scale * step[0], gamma + scale * step[1], trial
                break
            scale /= 2
        else:
            break
    return beta, gamma, error


def fit_amam(r_in, r_out, g_abs):
    """(am_beta, am_gamma) from input and output amplitudes (V rms) and the small-signal |G|."""
    r_in, r_out = amplitudes(r_in, r_out, "AM-AM fit")
    if not (g_abs > 0 and math.isfinite(g_abs)) or np.any(r_out <= 0):
        raise ModelError("AM-AM fit: |G| and output amplitudes must be positive")
    x = r_in * r_in
    y = g_abs * r_in / r_out - 1.0
    loss_db = DB * np.log(g_abs * r_in / r_out)

    # Saleh's form first: gamma held at zero
    beta = float(x @ y / (x @ x))
    held = refine_amam(x, loss_db, beta, 0.0, free_gamma=False)
    if held is None:
        raise ModelError("AM-AM fit: the output does not fall with drive as the form needs")
    beta, gamma = np.linalg.lstsq(np.column_stack([x, x * x]), y, rcond=None)[0]
    free = refine_amam(x, loss_db, float(beta), float(gamma), free_gamma=True)

    # Gamma is kept at zero or above because a negative gamma puts a root in the denominator, past
    # which the output blows up. It goes negative only where the held fit misses POUT_LIMIT_DB, the
    # free fit meets it, and the root lies beyond ROOT_MARGIN times the largest drive.
    # Every answer must also keep the denominator above zero over the model's drive range, and a
    # fit that cannot is refused rather than written: past the zero the output turns over by 180 deg.
    def admissible(beta, gamma):
        return lowest_denominator(beta, gamma, max(DRIVE_MAX_V2, (ROOT_MARGIN * r_in.max()) ** 2))[0] > 0

    if (free is not None and free[1] >= 0 and free[2] @ free[2] <= held[2] @ held[2]
            and admissible(free[0], free[1])):
        return float(free[0]), float(free[1])
    if free is not None and free[1] < 0 and np.abs(held[2]).max() > POUT_LIMIT_DB >= np.abs(free[2]).max():
        beta, gamma = free[0], free[1]
        x_root = (-beta - math.sqrt(beta * beta - 4 * gamma)) / (2 * gamma)
        if x_root > (ROOT_MARGIN * r_in.max()) ** 2 and admissible(beta, gamma):
            return float(beta), float(gamma)
    if not admissible(held[0], 0.0):
        raise ModelError(f"AM-AM fit: am_beta {held[0]:.4g} puts the denominator's zero within the drive range "
                         "(the data expands with drive); no parameters written")
    return float(held[0]), 0.0


# AM-PM fit

def ampm_cost(x, phase, beta):
    shape = x / (1.0 + beta * x)
    alpha = float(shape @ phase / (shape @ shape))
    residual = alpha * shape - phase
    return float(residual @ residual), alpha


def fit_ampm(r_in, phase_rad):
    """(pm_alpha, pm_beta) from input amplitudes (V rms) and phase relative to small signal."""
    r_in, phase = amplitudes(r_in, phase_rad, "AM-PM fit")
    order = np.argsort(r_in)
    x = r_in[order] ** 2
    phase = np.unwrap(phase[order])

    # log grid over pm_beta >= 0, then golden section between the best point's neighbours
    betas = np.concatenate([[0.0], np.geomspace(*PM_GRID_SPAN, PM_GRID) / x.max()])
    costs = [ampm_cost(x, phase, beta)[0] for beta in betas]
    best = int(np.argmin(costs))
    low, high = betas[max(best - 1, 0)], betas[min(best + 1, len(betas) - 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = ampm_cost(x, phase, left)[0], ampm_cost(x, phase, right)[0]
    for _ in range(PM_REFINE):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = ampm_cost(x, phase, left)[0]
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = ampm_cost(x, phase, right)[0]
    candidates = [(costs[best], betas[best]), (cost_left, left), (cost_right, right)]
    beta = min(candidates)[1]
    if not lowest_denominator(beta, 0.0)[0] > 0:
        raise ModelError(f"AM-PM fit: pm_beta {beta:.4g} puts the denominator's zero within the drive range")
    return ampm_cost(x, phase, beta)[1], float(beta)


# Icarus runs

def compile_model(workdir):
    """The model and its bench compiled into workdir, once unless a source is newer."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / IMAGE
    for source in (MODEL, BENCH):
        if not source.is_file():
            raise ModelError(f"no model source {source}")
    newest = max(MODEL.stat().st_mtime, BENCH.stat().st_mtime)
    if image.is_file() and image.stat().st_mtime >= newest:
        return image
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ModelError("iverilog is not on PATH")
    image.unlink(missing_ok=True)
    result = subprocess.run(
        [iverilog, "-g2012", "-s", "tb_env", "-o", str(image), str(MODEL), str(BENCH)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed ({result.returncode}): {(result.stdout + result.stderr).strip()}")
    return image


def run_model(params_path, rows, workdir):
    """Outputs of the SystemVerilog model for rows of (en, code, a)."""
    workdir = Path(workdir)
    image = compile_model(workdir)
    vvp = shutil.which("vvp")
    if vvp is None:
        raise ModelError("vvp is not on PATH")

    # stimulus
    lines = []
    for en, code, a in rows:
        a = complex(a)
        if code not in range(TRIM_CODES):
            raise ModelError(f"trim code {code} is not 0 to {TRIM_CODES - 1}")
        if not (math.isfinite(a.real) and math.isfinite(a.imag)):
            raise ModelError(f"input {a} is not finite")
        lines.append(f"{int(bool(en))} {code} {a.real:.17e} {a.imag:.17e}")
    stimulus = (workdir / "stimulus.txt").resolve()
    answer = (workdir / "response.txt").resolve()
    stimulus.write_text("".join(line + "\n" for line in lines))
    answer.unlink(missing_ok=True)

    result = subprocess.run(
        [vvp, "-n", str(image), f"+params={Path(params_path).resolve()}",
         f"+stimulus={stimulus}", f"+response={answer}"],
        cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise ModelError(f"vvp failed ({result.returncode}): {' | '.join(failures) or output.strip()}")

    # response
    try:
        text = answer.read_text()
    except OSError as e:
        raise ModelError(f"no response from the model: {e}")
    found = text.split("\n")
    if found and found[-1] == "":
        found.pop()
    if len(found) != len(lines):
        raise ModelError(f"{answer}: {len(found)} lines for {len(lines)} states")
    out = np.empty(len(found), dtype=complex)
    for index, line in enumerate(found):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            out[index] = complex(float(fields[0]), float(fields[1]))
        except ValueError:
            raise ModelError(f"{answer}:{index + 1}: garbled line {line!r}")
        if not np.isfinite(out[index]):
            raise ModelError(f"{answer}:{index + 1}: not finite: {line!r}")
    return out
