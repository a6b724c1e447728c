"""S-parameter figures of the sparam bench, from its two Touchstone files.

The wide file (1 to 100 GHz) gives mu_min, the band file (27 to 29 GHz, 28 GHz on a point) gives
s21_db, s21_deg and s11_max_db. A garbled or incomplete file prints nothing and exits 1.
"""
import math
import sys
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


def _numeric(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def check_touchstone(path):
    """Strict check of a 2-port Touchstone v1 file before parsing.

    Every data line must hold exactly 9 numbers (f and four complex S); the option line must
    say S-parameters at 50 ohm; frequencies must rise strictly.
    """
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    option = None
    freqs = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise MeasureError(f"{path}:{n}: second option line")
            option = line[1:].upper().split()
            continue
        if line.startswith("["):
            raise MeasureError(f"{path}:{n}: Touchstone 2 keywords are not expected")
        fields = line.split()
        if len(fields) != 9 or not all(_numeric(t) for t in fields):
            raise MeasureError(f"{path}:{n}: a 2-port data line needs 9 numbers: {raw.strip()!r}")
        freqs.append(float(fields[0]))
    if option is None:
        raise MeasureError(f"{path}: no option line")
    if "S" not in option or "R" not in option:
        raise MeasureError(f"{path}: option line {' '.join(option)} is not S-parameters with R")
    r = option[option.index("R") + 1] if option.index("R") + 1 < len(option) else ""
    if not _numeric(r) or abs(float(r) - 50.0) > 1e-9:
        raise MeasureError(f"{path}: reference is {r} ohm, not 50")
    if len(freqs) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    if not all(b > a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"{path}: frequencies do not rise strictly")


def load(path):
    """(f in Hz, s[n,2,2]) from a 2-port Touchstone file, read by scikit-rf after a strict check."""
    import skrf
    check_touchstone(path)
    try:
        net = skrf.Network(str(path))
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
    f, s = merge(parts)
    figs, extra = figures(f, s)
    notes = [f"sparam: {len(f)} points; mu least at {extra['mu_min_ghz']:.3f} GHz; "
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
