"""S-parameter figures of the sparam bench, from its two Touchstone files.

The wide file (1 to 100 GHz) gives mu_min, the band file (27 to 29 GHz, 28 GHz on a point) gives
s21_db, s21_deg and s11_max_db. A garbled or incomplete file prints nothing and exits 1.
"""
import io
import math
import re
from pathlib import Path

import numpy as np

from .common import MeasureError, cli, plot_safely

# Nominal phase of S21 at 28 GHz (degrees): the centre of the fixed 360-degree window that
# s21_deg is printed in, so that mismatch never wraps it. Set from the tt run of the design
# with sixteen instances a position (signoff sim ... sparam --corner tt: -186.7 deg; 30
# mismatch samples -189.2 to -182.9 deg), rounded. The window is -367 to -7 deg.
NOMINAL_S21_DEG = -187.0

F0 = 28e9                  # figure frequency
BAND = (27e9, 29e9)        # S11 band
SPAN = (1e9, 100e9)        # stability span
FILES = ("sparam_wide.s2p", "sparam_band.s2p")
MAX_STEP_RATIO = 1.03      # coarsest allowed grid over the span (adjacent frequency ratio)
MIN_BAND_POINTS = 41       # at least 50 MHz spacing over 27-29 GHz
FTOL = 1.0                 # Hz: "exactly on a point"
MIN_MEETING = 3            # wide points inside the band file's span
AGREE_RTOL = 1e-4          # wide against band, beside the interpolation allowance
AGREE_ATOL = 1e-6

# Touchstone version 1 options and their defaults (GHz S MA R 50)
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
PARAMETERS = ("S", "Y", "Z", "H", "G")
FORMATS = ("DB", "MA", "RI")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _written_form(tok):
    """(digits after the point, exponent digits or None) of a number as written."""
    mantissa, _, exponent = tok.lower().partition("e")
    fraction = mantissa.partition(".")[2]
    return len(fraction), (len(exponent.lstrip("+-")) if exponent else None)


def parse_option(fields, where):
    """(unit, format) from the fields of an option line; refuses all but S-parameters at 50 ohm."""
    unit = parameter = fmt = ref = None
    i = 0
    while i < len(fields):
        tok = fields[i]
        if tok in UNITS and unit is None:
            unit = tok
        elif tok in PARAMETERS and parameter is None:
            parameter = tok
        elif tok in FORMATS and fmt is None:
            fmt = tok
        elif tok == "R" and ref is None and i + 1 < len(fields):
            i += 1
            ref = fields[i]
        else:
            raise MeasureError(f"{where}: option line {' '.join(fields)}: {tok} is not expected")
        i += 1
    if (parameter or "S") != "S":
        raise MeasureError(f"{where}: option line {' '.join(fields)} is not S-parameters")
    ref = ref or "50"
    if not NUMBER.fullmatch(ref) or abs(float(ref) - 50.0) > 1e-9:
        raise MeasureError(f"{where}: reference is {ref} ohm, not 50")
    return unit or "GHZ", fmt or "MA"


def check_touchstone(path):
    """Strict check of a 2-port Touchstone v1 file; returns its text with a full option line.

    Every data line must hold exactly 9 whole numbers (f and four complex S) and end with a line
    end, the options must be S-parameters at 50 ohm (Touchstone's defaults fill a missing option
    or option line), and frequencies must rise strictly.
    """
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    option = None
    lines = text.splitlines(keepends=True)
    data = []
    for n, raw in enumerate(lines, 1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise MeasureError(f"{path}:{n}: second option line")
            if data:
                raise MeasureError(f"{path}:{n}: option line after the data")
            option = (n - 1, parse_option(line[1:].upper().split(), f"{path}:{n}"))
            continue
        if line.startswith("["):
            raise MeasureError(f"{path}:{n}: Touchstone 2 keywords are not expected")
        fields = line.split()
        if len(fields) != 9 or not all(NUMBER.fullmatch(t) for t in fields):
            raise MeasureError(f"{path}:{n}: a 2-port data line needs 9 numbers: {raw.strip()!r}")
        if not raw.endswith(("\n", "\r")):
            raise MeasureError(f"{path}:{n}: the last data line has no line end (file cut short)")
        data.append((n, fields))
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    # A writer of fixed-form numbers (ngspice's %e) writes every number alike, so a number
    # cut inside its exponent (4.290520e-0 for 4.290520e-01) is caught even with a line end.
    forms = {_written_form(t) for t in data[0][1]}
    if len(forms) == 1 and next(iter(forms))[1] is not None:
        digits, exponent = next(iter(forms))
        for n, fields in data:
            for t in fields:
                d, e = _written_form(t)
                if d != digits or e is None or e < exponent:
                    raise MeasureError(f"{path}:{n}: number {t} is not whole "
                                       f"(the file writes {digits} digits and a "
                                       f"{exponent}-digit exponent)")
    freqs = [float(fields[0]) for _, fields in data]
    if not all(b > a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"{path}: frequencies do not rise strictly")
    unit, fmt = option[1] if option else ("GHZ", "MA")
    full = f"# {unit} S {fmt} R 50\n"
    if option:
        lines[option[0]] = full
    else:
        lines.insert(data[0][0] - 1, full)
    return "".join(lines)


def load(path):
    """(f in Hz, s[n,2,2]) from a 2-port Touchstone file, read by scikit-rf after a strict check."""
    import skrf
    text = check_touchstone(path)
    # scikit-rf reads option fields by position, so it is given the full option line
    fid = io.StringIO(text)
    fid.name = Path(path).name
    try:
        net = skrf.Network(fid)
    except Exception as e:  # scikit-rf raises many kinds
        raise MeasureError(f"{path}: scikit-rf cannot read it: {e}")
    if net.nports != 2:
        raise MeasureError(f"{path}: {net.nports} ports, not 2")
    if not np.allclose(net.z0, 50.0):
        raise MeasureError(f"{path}: ports are not 50 ohm")
    s = np.asarray(net.s, dtype=complex)
    f = np.asarray(net.f, dtype=float)
    if not np.all(np.isfinite(s)) or not np.all(np.isfinite(f)):
        raise MeasureError(f"{path}: non-finite values")
    return f, s


def mu_factor(s):
    """Edwards-Sinsky mu (port 1): (1-|S11|^2) / (|S22 - conj(S11)*D| + |S12*S21|).

    mu > 1 alone is the unconditional-stability test; a larger mu is more stable.
    """
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def wrap_deg(deg, centre=NOMINAL_S21_DEG):
    """deg in the window [centre-180, centre+180)."""
    return centre + ((deg - centre + 180.0) % 360.0) - 180.0


def db(x):
    """20 log10 |x|, floored at -300 dB so that a perfect match still prints."""
    return 20 * np.log10(np.maximum(np.abs(x), 1e-15))


def merge(parts):
    """Union of (f, s) parts, sorted; a frequency in two parts must agree."""
    f = np.concatenate([p[0] for p in parts])
    s = np.concatenate([p[1] for p in parts])
    order = np.argsort(f, kind="stable")
    f, s = f[order], s[order]
    keep = np.ones(len(f), dtype=bool)
    for i in range(1, len(f)):
        if abs(f[i] - f[i - 1]) <= FTOL:
            if not np.allclose(s[i], s[i - 1], rtol=1e-4, atol=1e-6):
                raise MeasureError(f"two files disagree at {f[i]:.6g} Hz")
            keep[i] = False
    return f[keep], s[keep]


def agree(wide, band):
    """Refuse a band file that the wide file contradicts where their grids meet.

    Each wide point inside the band file's span is compared with the band file interpolated
    linearly onto it. The allowance is half the band's local second difference (four times the
    largest error of linear interpolation) plus AGREE_RTOL of the value and AGREE_ATOL.
    Returns the number of points compared.
    """
    (fw, sw), (fb, sb) = wide, band
    inside = np.flatnonzero((fw > fb[0]) & (fw < fb[-1]))
    if len(inside) < MIN_MEETING or len(fb) < 4:
        raise MeasureError(f"the wide and band grids meet at {len(inside)} points, "
                           f"fewer than {MIN_MEETING}: their agreement cannot be checked")
    for iw in inside:
        i = int(np.searchsorted(fb, fw[iw], side="right"))
        x = (fw[iw] - fb[i - 1]) / (fb[i] - fb[i - 1])
        s = sb[i - 1] + (sb[i] - sb[i - 1]) * x
        lo = min(max(i - 2, 0), len(fb) - 4)
        curve = np.abs(np.diff(sb[lo:lo + 4], n=2, axis=0)).max(axis=0)
        allow = 0.5 * curve + AGREE_RTOL * np.abs(sw[iw]) + AGREE_ATOL
        bad = np.abs(sw[iw] - s) > allow
        if np.any(bad):
            k, m = np.argwhere(bad)[0]
            raise MeasureError(f"the wide and band files disagree at {fw[iw] / 1e9:.6g} GHz: "
                               f"S{k + 1}{m + 1} {sw[iw][k, m]:.6g} against {s[k, m]:.6g}")
    return len(inside)


def figures(f, s, centre=NOMINAL_S21_DEG):
    """The sparam figures from merged (f, s); refuses a grid that cannot give them."""
    lo, hi = SPAN
    if f[0] > lo + FTOL or f[-1] < hi - FTOL:
        raise MeasureError(f"grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover 1 to 100 GHz")
    span = (f >= lo - FTOL) & (f <= hi + FTOL)
    fs = f[span]
    ratio = np.max(fs[1:] / fs[:-1])
    if ratio > MAX_STEP_RATIO:
        raise MeasureError(f"grid too coarse for mu: adjacent ratio {ratio:.4f} > {MAX_STEP_RATIO}")
    i0 = np.flatnonzero(np.abs(f - F0) <= FTOL)
    if len(i0) != 1:
        raise MeasureError("28 GHz is not exactly on a point")
    i0 = i0[0]
    band = (f >= BAND[0] - FTOL) & (f <= BAND[1] + FTOL)
    fb = f[band]
    if (len(fb) < MIN_BAND_POINTS or fb[0] > BAND[0] + FTOL or fb[-1] < BAND[1] - FTOL):
        raise MeasureError(f"27-29 GHz grid too coarse or short: {len(fb)} points")
    s21 = s[i0, 1, 0]
    if abs(s21) == 0:
        raise MeasureError("S21 is zero at 28 GHz")
    mu = mu_factor(s[span])
    return {
        "s21_db": float(db(s21)),
        "s21_deg": float(wrap_deg(math.degrees(np.angle(s21)), centre)),
        "mu_min": float(np.min(mu)),
        "s11_max_db": float(np.max(db(s[band, 0, 0]))),
    }, {
        "mu_min_ghz": float(fs[np.argmin(mu)] / 1e9),
        "s21_deg_raw": float(math.degrees(np.angle(s21))),
    }


def measure(folder, files=FILES):
    folder = Path(folder)
    parts = [load(folder / name) for name in files]
    meeting = agree(*parts)
    f, s = merge(parts)
    figs, extra = figures(f, s)
    notes = [f"sparam: {len(f)} points; wide and band agree at {meeting} points where their "
             f"grids meet; mu least at {extra['mu_min_ghz']:.3f} GHz; "
             f"S21 phase (principal) {extra['s21_deg_raw']:.2f} deg, window centre {NOMINAL_S21_DEG:g}"]

    def draw(plt):
        fig, (a, b) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
        for (i, j), lab in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
            a.semilogx(f / 1e9, db(s[:, i, j]), ".", ms=2, label=lab)
        a.set_ylabel("dB"), a.legend(), a.grid(True, which="both")
        b.semilogx(f / 1e9, mu_factor(s), ".", ms=2)
        b.axhline(1, color="r"), b.set_ylabel("mu"), b.set_xlabel("GHz"), b.grid(True, which="both")
        return fig
    plot_safely(draw, folder / "sparam.png", notes)
    return figs, notes


def main():
    cli(measure, "measure.sparam")


if __name__ == "__main__":
    main()
