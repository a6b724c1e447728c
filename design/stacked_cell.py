#!/usr/bin/env python3
"""Stacked-cell design of the base capacitors Ck2 and Ck3 of both stacks.

Run from the project root as `python3 design/stacked_cell.py`. It regenerates
doc/stacked_cell.png (do not edit that file by hand); doc/stacked_cell.md explains the method.
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stacked_cell"
PLOT = ROOT / "doc" / "stacked_cell.png"
GENERATOR = "design/stacked_cell.py"

# ---------------------------------------------------------------------------------------
# Design inputs: the stacks as they stand in spice/stack_output.sp, spice/stack_driver.sp
# and spice/papstack28.sp.  Change them here when the netlists change.
# ---------------------------------------------------------------------------------------

F0 = 28e9                  # design frequency, Hz
W0 = 2 * math.pi * F0
F_SWEEP = (20e9, 40e9, 41)  # ngspice AC sweep: start, stop, points
FIT_HALF_SPAN = 2e9        # least squares over F0 +- this
TEMP_C = 27.0
VCE_DC = 1.1               # DC Vce of each stacked device, V (about VCC/3)
N_PAR = 16                 # npn13G2 instances in parallel at each stack position
DESIGN_COMPRESSION_DB = 1.0  # gm0 compression of every output-stack device at its OP1dB
RAPP_P = 2.0               # smoothness of the Rapp limiter used for the gm0 compression
OP1DB_TARGET_DBM = 10.0    # output stack's target OP1dB at typical
DRIVER_TARGET_MW = (1.7, 2.5)  # power the driver stack is meant to deliver
R_LOAD = 50.0

# Bias, which the netlists do not show: instance currents (0.625 mA per Nx in the output stack,
# 0.375 mA per Nx in the driver) and the output stack's load line of 65 ohm for the stack,
# 21.7 ohm a cell, at 20 mA.  The knee is where the first cut's 135 ohm line put it,
# Vknee = 1.1 V - 0.72 V, so the 65 ohm line limits on current with about 0.43 V of swing a
# cell, which keeps the peak Vce into a 3:1 load under the model's measured 2.0 V.  The driver
# keeps the same DC Vce and knee; its load line is derived in design() (Ropt None here): the
# Ropt a cell at which the driver's 1 dB point delivers sqrt(1.7 x 2.5) mW, at most
# (Vce - Vknee)/Ic so that the current, not the knee, limits.
BIAS = {
    "output": dict(ic_inst=1.25e-3, ropt=65.0 / 3),
    "driver": dict(ic_inst=0.375e-3, ropt=None),
}
VKNEE = 0.38

# Wiring of the drawn stacks: capacitance to AC ground (vss and the bypassed t2 and t3 taps) of
# the base buses b2 and b3 and of the inner collector nodes c1 and c2, from `signoff extract` of
# build/gds/stack_output.gds and stack_driver.gds (C only).  Ck is solved beside it, so the
# netlists' Ck is the drawn capacitor itself.  Re-read these after a layout change.  The driver's
# values are those of its unstrapped buses: with the straps' 17.9 and 21.9 fF no load line of the
# driver reaches its power, so its Ck stand as solved before (design notes).
WIRING = {
    "output": dict(b=(26.68e-15, 33.42e-15), c=(19.82e-15, 21.70e-15)),
    "driver": dict(b=(12.38e-15, 12.59e-15), c=(15.21e-15, 16.36e-15)),
}

# The output stack's Ck are not this method's 50 ohm optimum: they are chosen where the peak Vce binds,
# at the worst phase of a 3:1 load at fast_hot, by vswr runs on the extracted core that balance the
# three positions' peaks there (runs/ck_vswr.log). The report prints the method's Ck beside them.
# {(stack, cell): (side um, where it was chosen)}
CHOSEN_ELSEWHERE = {
    ("output", 2): (5.11, "3:1 at 90 deg, fast_hot, runs/ck_vswr.log"),
    ("output", 3): (1.58, "3:1 at 90 deg, fast_hot, runs/ck_vswr.log"),
}

# Everything else is read from the netlists at run time (read_netlists): Nx and the count
# of instances at each position, the feed resistors, the present Ck,
# Le of each stack, and the elements of match_inter and match_out.
SPICE = ROOT / "spice"

# Kit facts (IHP SG13G2).  cap_cmim: capacitors_mod.lib, model cmim_core CJ = cap_carea =
# 1.5 fF/um^2 and CJSW = 40 aF/um at cap_typ, 55 mohm in series.  Smallest MIM: DRC rule
# MIM.a, width >= 1.14 um, and MIM.f, area >= 1.30 um^2 (sg13g2_maximal.drc; the PyCell's
# cmim_minLW is 1.14 um).  A square therefore needs a side >= 1.1402 um, 1.145 um on the grid.
CMIM_CA = 1.5e-15          # F/um^2
CMIM_CP = 40e-18           # F/um
CMIM_RS = 0.055            # ohm
CMIM_MIN_WIDTH = 1.14      # um
CMIM_MIN_AREA = 1.30       # um^2
GRID = 0.005               # um

# Refusal threshold of the fit: rms misfit over the window, relative to each Y-parameter's
# own rms size.  The npn13G2 fits within about 1 %; garbled data cannot come near 5 %.
MAX_FIT_ERROR = 0.05
MIN_FIT_POINTS = 3


# ---------------------------------------------------------------------------------------
# Equivalent circuit (Fig. 1) and its fit
# ---------------------------------------------------------------------------------------

class FitError(ValueError):
    """The Y-parameters cannot be fitted: too few points, garbled, or a bad misfit."""


@dataclass(frozen=True)
class EqCircuit:
    """Fig. 1 of the paper with base, emitter and collector; SI units, R may be inf."""
    cbe: float
    rbe: float
    cbc: float
    rbc: float
    cce: float
    rce: float
    lce: float
    gm0: float
    tau: float

    def scaled(self, n: float) -> "EqCircuit":
        """n identical devices in parallel (a stack position is eight instances)."""
        return EqCircuit(self.cbe * n, self.rbe / n, self.cbc * n, self.rbc / n,
                         self.cce * n, self.rce / n, self.lce / n, self.gm0 * n, self.tau)

    def with_gm0(self, gm0: float) -> "EqCircuit":
        return replace(self, gm0=gm0)


def _g(r: float) -> float:
    return 0.0 if math.isinf(r) else 1.0 / r


def branch_admittances(p: EqCircuit, f):
    """Ybe, Ybc, Yce and gm of Fig. 1 at frequency f (Hz, scalar or array); (16a)-(16c)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    ybe = _g(p.rbe) + 1j * w * p.cbe
    ybc = _g(p.rbc) + 1j * w * p.cbc
    yce = 1j * w * p.cce + 1.0 / (p.rce + 1j * w * p.lce)
    gm = p.gm0 * np.exp(-1j * w * p.tau)
    return ybe, ybc, yce, gm


def model_y(p: EqCircuit, f) -> np.ndarray:
    """Forward model: common-emitter Y (port 1 base, port 2 collector), shape (N, 2, 2)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    ybe, ybc, yce, gm = branch_admittances(p, f)
    y = np.empty((f.size, 2, 2), dtype=complex)
    y[:, 0, 0] = ybe + ybc
    y[:, 0, 1] = -ybc
    y[:, 1, 0] = gm - ybc
    y[:, 1, 1] = yce + ybc
    return y


# fit vector: Gbe mS, Cbe fF, Gbc mS, Cbc fF, Cce fF, Rce ohm, Lce pH, gm0 mS, tau ps
_UNITS = np.array([1e-3, 1e-15, 1e-3, 1e-15, 1e-15, 1.0, 1e-12, 1e-3, 1e-12])


def _from_vector(x) -> EqCircuit:
    v = [float(a) for a in np.asarray(x, dtype=float) * _UNITS]
    return EqCircuit(cbe=v[1], rbe=(math.inf if v[0] <= 0 else 1 / v[0]),
                     cbc=v[3], rbc=(math.inf if v[2] <= 0 else 1 / v[2]),
                     cce=v[4], rce=v[5], lce=v[6], gm0=v[7], tau=v[8])


def _to_vector(p: EqCircuit) -> np.ndarray:
    v = np.array([_g(p.rbe), p.cbe, _g(p.rbc), p.cbc, p.cce, p.rce, p.lce, p.gm0, p.tau])
    return v / _UNITS


def _check_input(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.ndim != 1 or y.shape != (f.size, 2, 2):
        raise FitError(f"need f of shape (N,) and Y of shape (N, 2, 2), got {f.shape} "
                       f"and {y.shape}")
    if not np.iscomplexobj(y):
        raise FitError("Y-parameters must be complex")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise FitError("non-finite frequency or Y-parameter")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("frequencies must be positive and strictly increasing")
    return f, y.astype(complex)


def _initial_guesses(f, y):
    """Direct extraction at each frequency, then per-branch least squares (starting points)."""
    w = 2 * np.pi * f
    ybe = y[:, 0, 0] + y[:, 0, 1]
    ybc = -y[:, 0, 1]
    gm = y[:, 1, 0] - y[:, 0, 1]
    yce = y[:, 1, 1] + y[:, 0, 1]

    def rc(yb):
        g = max(float(np.mean(yb.real)), 0.0)
        return g, max(float(np.sum(w * yb.imag) / np.sum(w * w)), 1e-18)

    gbe, cbe = rc(ybe)
    gbc, cbc = rc(ybc)
    ph = np.unwrap(np.angle(gm))
    tau = float(-np.sum(w * ph) / np.sum(w * w))
    gm0 = max(float(np.mean((gm * np.exp(1j * w * tau)).real)), 1e-9)

    starts = []
    # Cce || (Rce + j w Lce), Levy linearisation: Yce a + j w Yce b - j w c + w^2 d = 1
    # with a = Rce, b = Lce, c = Cce Rce, d = Cce Lce.
    rows = np.concatenate([np.stack([yce.real, -w * yce.imag, np.zeros_like(w), w * w], 1),
                           np.stack([yce.imag, w * yce.real, -w, np.zeros_like(w)], 1)])
    rhs = np.concatenate([np.ones_like(w), np.zeros_like(w)])
    try:
        a, b, c, _d = np.linalg.lstsq(rows, rhs, rcond=None)[0]
        if a > 0 and b >= 0 and c >= 0:
            starts.append((c / a, a, b))
    except np.linalg.LinAlgError:
        pass
    gce = float(np.mean(yce.real))
    starts.append((max(float(np.sum(w * yce.imag) / np.sum(w * w)), 0.0),
                   1.0 / gce if gce > 0 else 1e6, 0.0))
    return [EqCircuit(cbe, _inv(gbe), cbc, _inv(gbc), cce, rce, lce, gm0, tau)
            for cce, rce, lce in starts]


def _inv(g):
    return math.inf if g <= 0 else 1.0 / g


def fit_error(p: EqCircuit, f, y) -> float:
    """rms misfit over (f, y), each Y-parameter relative to its own rms size."""
    res = _residual_terms(p, f, y)
    return float(np.sqrt(np.mean(np.abs(res) ** 2)))


def _residual_terms(p, f, y):
    scale = np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    scale = np.where(scale > 0, scale, 1.0)
    return ((model_y(p, f) - y) / scale).reshape(-1)


@dataclass
class FitResult:
    circuit: EqCircuit
    error: float              # rms relative misfit over the window
    window: tuple             # (f_lo, f_hi) used, Hz
    points: int
    resolved: dict            # element -> True if doubling it moves Y by more than 1 %


def fit_equivalent_circuit(f, y, f0: float = F0, half_span: float = FIT_HALF_SPAN) -> FitResult:
    """Least-squares fit of Fig. 1 to common-emitter Y-parameters near f0.

    Raises FitError on malformed, too short or garbled data (misfit above MAX_FIT_ERROR).
    """
    from scipy.optimize import least_squares

    f, y = _check_input(f, y)
    sel = np.abs(f - f0) <= half_span * (1 + 1e-9)
    if np.count_nonzero(sel) < MIN_FIT_POINTS:
        raise FitError(f"only {np.count_nonzero(sel)} frequencies within "
                       f"{half_span / 1e9:g} GHz of {f0 / 1e9:g} GHz, need {MIN_FIT_POINTS}")
    fw, yw = f[sel], y[sel]

    lo = np.array([0, 0, 0, 0, 0, 1e-3, 0, 0, -np.inf])
    hi = np.full(9, np.inf)
    best = None
    for start in _initial_guesses(fw, yw):
        x0 = np.clip(_to_vector(start), lo + 1e-12, None)
        x0[5] = max(x0[5], 1e-2)
        sol = least_squares(lambda x: _split(_residual_terms(_from_vector(x), fw, yw)),
                            x0, bounds=(lo, hi), x_scale="jac", method="trf",
                            xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)
        if best is None or sol.cost < best.cost:
            best = sol
    p = _from_vector(best.x)
    err = fit_error(p, fw, yw)
    if not np.isfinite(err) or err > MAX_FIT_ERROR:
        raise FitError(f"misfit {err:.1%} over {fw[0] / 1e9:g}-{fw[-1] / 1e9:g} GHz exceeds "
                       f"{MAX_FIT_ERROR:.0%}: the data do not follow the equivalent circuit")
    return FitResult(p, err, (float(fw[0]), float(fw[-1])), int(fw.size),
                     _resolved(p, fw, yw))


def _split(z):
    return np.concatenate([z.real, z.imag])


def _resolved(p: EqCircuit, f, y) -> dict:
    base = model_y(p, f)
    scale = np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    out = {}
    for name in ("cbe", "rbe", "cbc", "rbc", "cce", "rce", "lce", "gm0", "tau"):
        v = getattr(p, name)
        if v == 0 or math.isinf(v):
            out[name] = False
            continue
        moved = model_y(replace(p, **{name: 2 * v}), f)
        out[name] = bool(np.sqrt(np.mean(np.abs((moved - base) / scale) ** 2)) > 0.01)
    return out


# ---------------------------------------------------------------------------------------
# The stacked cell, section IV-A, (5)-(16), and the common-emitter first cell
# ---------------------------------------------------------------------------------------

@dataclass
class CellPoint:
    pin: float       # W
    pout: float      # W
    padd: float      # W, (12) less the loss in Zk
    ropt: float
    vm: float
    zl: complex
    zin: complex
    zk: complex
    ik: complex
    ck: float        # F, cap_cmim part of the base termination (nan for Q1)


def cg_cell(p: EqCircuit, vm: float, ropt: float, zk: complex, f: float = F0) -> CellPoint:
    """Common-base (common-gate) stacked cell for a given base termination Zk.

    Vm is the collector-emitter voltage amplitude (phase reference), Ropt = -Vm/Im (5).
    """
    ybe, ybc, yce, gm = branch_admittances(p, f)
    gr = gm * ropt
    iin = vm * (1 / ropt - yce + ybe / gr)                              # (13)
    vin = vm / gr * (1 + zk * ybe + zk * ybc + zk * gr * ybc)          # (14)
    ik = vm / gr * (ybe + (1 + gr) * ybc)                              # (15)
    pin = 0.5 * (vin * np.conj(iin)).real
    zl = ((1 + gr) * (1 + zk * ybc) + zk * ybe) / (gm - gr * yce - (1 + gr) * ybc)  # (9)
    zin = (1 + zk * ybe + zk * (1 + gr) * ybc) / (ybe + gm - gr * yce)  # (10), times Ygs
    padd = added_power_eq12(p, vm, ropt, f) - 0.5 * abs(ik) ** 2 * zk.real
    return CellPoint(float(pin), float(pin + padd), float(padd), ropt, vm, complex(zl),
                     complex(zin), complex(zk), complex(ik), math.nan)


def added_power_eq12(p: EqCircuit, vm: float, ropt: float, f: float = F0) -> float:
    """(12): the power the device adds with a lossless base termination."""
    w = 2 * math.pi * f
    gm = p.gm0 * np.exp(-1j * w * p.tau)
    g2 = abs(gm) ** 2
    rds = p.rce / (p.rce ** 2 + (w * p.lce) ** 2)
    term_ds = ropt * rds
    term_gs = _g(p.rbe) / (g2 * ropt)
    term_gd = (1 + ropt * 2 * gm.real + g2 * ropt ** 2) / (g2 * ropt) * _g(p.rbc)
    return float(vm ** 2 / (2 * ropt) * (1 - term_ds - term_gs - term_gd))


def ce_cell(p: EqCircuit, vm: float, ropt: float, ze: complex, f: float = F0) -> CellPoint:
    """Common-emitter first cell (Q1) at the same (Vm, Ropt, gm), emitter to ground by ze.

    Nodal analysis of Fig. 1: the intrinsic Vbe = -Vm/(gm Ropt) and Vce = Vm are fixed by
    the operating point, the emitter current through ze (the Le coil) lifts all three
    terminals.  A lossless ze leaves the added power at (12).
    """
    ybe, ybc, yce, gm = branch_admittances(p, f)
    vbe = -vm / (gm * ropt)
    vce = vm
    ie = vbe * ybe + vce * yce + gm * vbe          # into ze from the emitter node
    ve = ze * ie
    vb, vc = ve + vbe, ve + vce
    iin = vbe * ybe + (vbe - vce) * ybc            # into the base from the driving source
    il = (vbe - vce) * ybc - vce * yce - gm * vbe  # out of the collector into its load
    pin = 0.5 * (vb * np.conj(iin)).real
    pout = 0.5 * (vc * np.conj(il)).real
    return CellPoint(float(pin), float(pout), float(pout - pin), ropt, vm, complex(vc / il),
                     complex(vb / iin), 0j, 0j, math.nan)


def zk_for_pin(p: EqCircuit, vm: float, ropt: float, pin: float, yfix: complex = 0j,
               f: float = F0):
    """Base termination for a cell input power: (7) in general form.

    Zk = 1/(yfix + j w Ck), where yfix holds everything at the base other than Ck (the feed
    resistor's admittance and the wire capacitance).  Returns the CellPoint of the root with
    the least loss in Zk and Ck >= 0, or None when no Ck >= 0 gives this input power.
    With yfix = 0 this is exactly (7): Ck = Im(Ik Iin*)/(w (2 Pin - (Vm/Ropt) Re(Iin*/gm))).
    """
    w = 2 * math.pi * f
    ybe, ybc, yce, gm = branch_admittances(p, f)
    gr = gm * ropt
    iin = vm * (1 / ropt - yce + ybe / gr)
    ik = vm / gr * (ybe + (1 + gr) * ybc)
    a = ik * np.conj(iin)
    q = 2 * pin - vm / ropt * (np.conj(iin) / gm).real
    g, b0 = yfix.real, yfix.imag
    if q == 0:
        return None
    if g == 0:
        roots = [a.imag / q]
    else:
        disc = a.imag ** 2 - 4 * q * (q * g * g - a.real * g)
        if disc < 0:
            return None
        s = math.sqrt(disc)
        roots = [(a.imag + s) / (2 * q), (a.imag - s) / (2 * q)]
    best = None
    for btot in roots:
        ck = (btot - b0) / w
        if ck < 0:
            continue
        zk = 1 / complex(g, btot)
        pt = cg_cell(p, vm, ropt, zk, f)
        pt.ck = ck
        if best is None or pt.padd > best.padd:
            best = pt
    return best


def pin_min(p: EqCircuit, vm: float, ropt: float, f: float = F0) -> float:
    """(8): the input power with the base AC-grounded (Zk = 0)."""
    return cg_cell(p, vm, ropt, 0j, f).pin


# ---------------------------------------------------------------------------------------
# Large signal (III-B): gm0 compression by a Rapp limiter
# ---------------------------------------------------------------------------------------

def operating_point(p_ss: EqCircuit, ropt: float, ic: float, compression_db: float,
                    vknee: float = VKNEE, p: float = RAPP_P):
    """(circuit with compressed gm0, Vm) at a gm0 compression in dB; see module docstring."""
    imax = min(ic, (VCE_DC - vknee) / ropt)
    k = 10 ** (-compression_db / 20)
    u = (10 ** (compression_db * p / 10) - 1) ** (1 / (2 * p))
    im = imax * u * k
    return p_ss.with_gm0(p_ss.gm0 * k), ropt * im


# ---------------------------------------------------------------------------------------
# Kit helpers
# ---------------------------------------------------------------------------------------

def cmim_capacitance(w_um: float, l_um: float) -> float:
    """cap_cmim capacitance at cap_typ (cmim_core: CJ area plus CJSW perimeter)."""
    return CMIM_CA * w_um * l_um + CMIM_CP * 2 * (w_um + l_um)


def cmim_min_side() -> float:
    side = max(CMIM_MIN_WIDTH, math.sqrt(CMIM_MIN_AREA))
    return math.ceil(side / GRID - 1e-9) * GRID


def cmim_square_for(c: float) -> float:
    """Side (um, on the grid) of the square cap_cmim nearest to capacitance c (F)."""
    a = (-4 * CMIM_CP + math.sqrt((4 * CMIM_CP) ** 2 + 4 * CMIM_CA * c)) / (2 * CMIM_CA)
    return round(round(a / GRID) * GRID, 3)


def cmim_z(w_um: float, l_um: float, f: float = F0) -> complex:
    return CMIM_RS + 1 / (1j * 2 * math.pi * f * cmim_capacitance(w_um, l_um))


def coil_z(l: float, f: float = F0, q: float = 15.0, f0: float = 28e9,
           ohm_per_nh: float = 0.8) -> complex:
    """spice/coil.sp: (L + Rdc) in parallel with Rpar chosen for Q at f0."""
    rdc = ohm_per_nh * l * 1e9
    xl = 2 * math.pi * f0 * l
    rpar = xl / (1 / q - rdc / xl)
    zs = rdc + 1j * 2 * math.pi * f * l
    return zs * rpar / (zs + rpar)


# ---------------------------------------------------------------------------------------
# The design as it stands, read from spice/*.sp (never written)
# ---------------------------------------------------------------------------------------

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix: 70p, 0.256n, 7.55u, 1.2k, 3meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def _instances(path: Path) -> dict:
    """Instance lines of a netlist: name -> (nodes and model, {param: text})."""
    out, lines = {}, []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    for line in lines:
        if line.startswith("."):
            continue
        toks = line.split()
        pos = [t for t in toks[1:] if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in toks[1:] if "=" in t)
        out[toks[0].lower()] = (pos, par)
    return out


def _need(inst: dict, name: str, path: Path):
    if name not in inst:
        sys.exit(f"{path.relative_to(ROOT)}: no instance {name}; update read_netlists()")
    return inst[name]


def _wl_um(par: dict) -> tuple:
    return spice_value(par["w"]) * 1e6, spice_value(par["l"]) * 1e6


def e1_bus_l(spice_dir: Path, cell: str) -> float:
    """The e1 bus's inductance (H) that the generated wiring file puts in series with the emitter coil, or 0
    where the top level includes no wiring file: the coil and the bus make the stack's emitter inductance."""
    top = (spice_dir / "papstack28.sp").read_text()
    if not re.search(r"^\.include\s+wiring\.sp\s*$", top, re.M | re.I):
        return 0.0
    text = (spice_dir / "wiring.sp").read_text()
    body = re.search(rf"^\.subckt\s+wiring_{cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    hit = re.search(r"^le1\s+\S+\s+\S+\s+(\S+)", body.group(1), re.M | re.I) if body else None
    if not hit:
        sys.exit(f"spice/wiring.sp: no le1 in wiring_{cell}; run make wiring")
    return spice_value(hit.group(1))


def read_netlists(spice_dir: Path = SPICE) -> dict:
    """The parts of the drawn design this script needs, from the netlists as they stand."""
    top_path = spice_dir / "papstack28.sp"
    top = _instances(top_path)
    design_in = {}
    for name, fname, le_inst in (("output", "stack_output.sp", "xle_out"),
                                 ("driver", "stack_driver.sp", "xle_drv")):
        path = spice_dir / fname
        inst = _instances(path)
        nx = {}
        for key, (pos, par) in inst.items():
            m = re.fullmatch(r"xq([123])[a-z]+", key)
            if m and pos[-1].lower() == "npn13g2":
                nx.setdefault(int(m.group(1)), []).append(int(spice_value(par.get("nx", "1"))))
        counts = {k: len(v) for k, v in nx.items()}
        sizes = {n for v in nx.values() for n in v}
        if sorted(counts) != [1, 2, 3] or set(counts.values()) != {N_PAR} or len(sizes) != 1:
            sys.exit(f"{fname}: expected {N_PAR} equal npn13G2 at each of three positions, "
                     f"found {counts} with Nx {sorted(sizes)}")
        design_in[name] = dict(
            nx=sizes.pop(),
            rfeed=[_wl_um(_need(inst, f"xrfeed{k}", path)[1]) for k in (2, 3)],
            ck_now=[_wl_um(_need(inst, f"xck{k}", path)[1]) for k in (2, 3)],
            cwire_b=list(WIRING[name]["b"]),
            cwire_c=list(WIRING[name]["c"]),
            le=spice_value(_need(top, le_inst, top_path)[1]["l"]) + e1_bus_l(spice_dir, fname[:-3]),
        )
    # the matches' capacitors and resistors from their cells, their coils from the top level; the
    # output block, a cap_rfcmim, is taken as a plain MIM of its size here (its feed's few pH left out)
    p_in = spice_dir / "match_inter.sp"
    inter = _instances(p_in)
    design_in["inter"] = dict(choke_l=spice_value(_need(top, "xchoke_drv", top_path)[1]["l"]),
                              cap_wl=_wl_um(_need(inter, "xcseries", p_in)[1]))
    p_out = spice_dir / "match_out.sp"
    outm = _instances(p_out)
    design_in["out"] = dict(choke_l=spice_value(_need(top, "xchoke_out", top_path)[1]["l"]),
                            series_l=spice_value(_need(top, "xlseries_out", top_path)[1]["l"]),
                            cap_wl=_wl_um(_need(outm, "xcblock", p_out)[1]),
                            stab_l=(spice_value(top["xlstab_out"][1]["l"])
                                    if "xlstab_out" in top else None),
                            stab_r=(_wl_um(outm["xrstab"][1]) if "xrstab" in outm else None))
    return design_in


# ---------------------------------------------------------------------------------------
# ngspice: one instance, its Y-parameters, the feed resistor and a reference MIM
# ---------------------------------------------------------------------------------------

def _kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set; it must point at the directory holding ihp-sg13g2")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerHBT.lib").is_file():
        sys.exit(f"no ngspice models under {kit}")
    return kit / "models", kit / "osdi"


def write_deck(name: str, s: dict) -> Path:
    """ngspice deck: the instance's bias and Y-parameters, and the rppd resistors s["res"]
    ({tag: (w um, l um)}) at 28 GHz with their far end AC-grounded."""
    models, osdi = _kit_paths()
    out = BUILD / name
    f1, f2, n = F_SWEEP
    res = s["res"]
    r_lines = "\n".join(f"vr{t} r{t} 0 dc 0.1 ac 0\nxr{t} r{t} 0 0 rppd w={w:g}u l={l:g}u"
                         for t, (w, l) in res.items())
    r_dc = "\n".join(f"let rdc_{t} = -0.1/vr{t}#branch" for t in res)
    r_dcn = " ".join(f"rdc_{t}" for t in res)
    r_on = "\n".join(f"alter vr{t} acmag = 1" for t in res)
    r_off = "\n".join(f"alter vr{t} acmag = 0" for t in res)
    r_ac = "\n".join(f"let yr_{t} = -vr{t}#branch" for t in res)
    r_acn = " ".join(f"yr_{t}" for t in res)
    def column(k: int) -> str:
        return (f"ac lin {n} {f1:g} {f2:g}\n"
                + "".join(f"let y{row}{k} = -v{node}#branch\n" for row, node in ((1, "b"), (2, "c"), (3, "s")))
                + f"wrdata {out}_port{k}.txt y1{k} y2{k} y3{k}")

    deck = f"""* {name} stack: one npn13G2 instance for the stacked-cell fit
* generated by {GENERATOR}; do not edit
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp {TEMP_C:g}

* instance: port 1 base, port 2 collector, emitter grounded, substrate on its own source
vb b 0 dc 0.85 ac 0
vc c 0 dc {VCE_DC:g} ac 0
vs s 0 dc 0 ac 0
xq c b 0 s npn13G2 Nx={s['nx']}

* rppd resistors as drawn (base feeds, stabiliser), far end AC-grounded
{r_lines}

* reference cap_cmim, to check the sizing formula of the script
vk k 0 dc 0 ac 0
xk k 0 cap_cmim w=4u l=4u

.control
pre_osdi {osdi}/r3_cmc.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vb 0.70 1.00 0.0002
meas dc vbe_op find v(b) when vc#branch=-{s['ic_inst']:.6g}
alter vb dc = $&vbe_op
op
let ic_op = -vc#branch
let ib_op = -vb#branch
let vbe = v(b)
{r_dc}
wrdata {out}_op.txt vbe ic_op ib_op {r_dcn}
alter vb acmag = 1
{r_on}
alter vk acmag = 1
ac lin {n} {f1:g} {f2:g}
let y11 = -vb#branch
let y21 = -vc#branch
let y31 = -vs#branch
{r_ac}
let yk = -vk#branch
wrdata {out}_port1.txt y11 y21 y31 {r_acn} yk
alter vb acmag = 0
{r_off}
alter vk acmag = 0
alter vc acmag = 1
{column(2)}
alter vc acmag = 0
alter vs acmag = 1
{column(3)}
quit
.endc
.end
"""
    path = BUILD / f"{name}.sp"
    path.write_text(deck)
    return path


def _read_wrdata(path: Path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return names, data


def run_instance(name: str, s: dict) -> dict:
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    deck = write_deck(name, s)
    log = BUILD / f"{name}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILD, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        sys.exit(f"ngspice failed on {deck}, see {log}")
    out = BUILD / name
    names, op = _read_wrdata(Path(f"{out}_op.txt"))
    op = dict(zip(names, op[0]))             # real vectors: one column each
    vbe, ic, ib = op["vbe"], op["ic_op"], op["ib_op"]
    if abs(ic - s["ic_inst"]) > 0.01 * s["ic_inst"]:
        sys.exit(f"{name}: bias search missed, Ic = {ic * 1e3:.3f} mA")
    cols = {}
    for port in (1, 2, 3):
        names, d = _read_wrdata(Path(f"{out}_port{port}.txt"))
        freq = d[:, 0]
        for i, nm in enumerate(names[1::2]):
            cols[nm] = d[:, 1 + 2 * i] + 1j * d[:, 2 + 2 * i]
    y = np.empty((freq.size, 2, 2), dtype=complex)
    ycs = -cols["y23"]                       # collector-substrate admittance
    y[:, 0, 0] = cols["y11"]
    y[:, 0, 1] = cols["y12"]
    y[:, 1, 0] = cols["y21"]
    y[:, 1, 1] = cols["y22"] - ycs           # substrate goes to the intercell node instead
    i0 = int(np.argmin(np.abs(freq - F0)))
    ck_ref = cols["yk"][i0].imag / (2 * math.pi * freq[i0])
    if abs(ck_ref / cmim_capacitance(4, 4) - 1) > 0.01:
        sys.exit(f"cap_cmim 4x4 is {ck_ref * 1e15:.2f} fF in ngspice, script formula "
                 f"{cmim_capacitance(4, 4) * 1e15:.2f} fF: update CMIM_CA/CMIM_CP")
    return dict(f=freq, y=y, ycs=ycs, ycs0=complex(ycs[i0]), yb_sub0=complex(-cols["y13"][i0]),
                yres={t: complex(cols[f"yr_{t}"][i0]) for t in s["res"]},
                rdc={t: float(op[f"rdc_{t}"]) for t in s["res"]}, vbe=vbe, ic=ic, ib=ib)


# ---------------------------------------------------------------------------------------
# Stack design: the chain (1)-(4) at a drive level
# ---------------------------------------------------------------------------------------

def chain(dev: EqCircuit, s: dict, compression_db: float, yfix=None) -> dict:
    """Q1 (CE with Le), Q2 and Q3 (CB, Ck from the general (7)) at one gm0 compression.

    yfix: the base admittances of Q2 and Q3 other than Ck (default s["yfix"]).
    """
    yfix = s["yfix"] if yfix is None else yfix
    p, vm = operating_point(dev, s["ropt"], N_PAR * s["ic_inst"], compression_db)
    c1 = ce_cell(p, vm, s["ropt"], coil_z(s["le"]))
    c2 = zk_for_pin(p, vm, s["ropt"], c1.pout, yfix[0])
    c3 = zk_for_pin(p, vm, s["ropt"], c2.pout, yfix[1]) if c2 is not None else None
    return dict(circuit=p, vm=vm, cells=[c1, c2, c3], compression_db=compression_db)


def curves(p: EqCircuit, vm: float, ropt: float, yfix: complex, pin_hi: float):
    """Added power and Ck against cell input power, with the feed resistor and lossless."""
    lo = pin_min(p, vm, ropt) * 1.02
    grid = np.logspace(math.log10(lo), math.log10(pin_hi), 240)
    out = {"pin": grid}
    for key, y in (("lossy", yfix), ("lossless", 1j * yfix.imag)):
        pa, ck = [], []
        for pin in grid:
            pt = zk_for_pin(p, vm, ropt, float(pin), y)
            pa.append(math.nan if pt is None else pt.padd)
            ck.append(math.nan if pt is None else pt.ck)
        out[key] = (np.array(pa), np.array(ck))
    return out


def interstage(inter: dict, zin_q1_out: complex) -> tuple:
    """match_inter as drawn, loaded by the output stack's Q1: the share of the driver's
    output power that reaches Q1, and the impedance the driver's c3 sees."""
    yc = 1 / coil_z(inter["choke_l"])
    ib = 1 / (cmim_z(*inter["cap_wl"]) + zin_q1_out)     # branch current for 1 V at c3
    p_q1 = 0.5 * abs(ib) ** 2 * zin_q1_out.real
    p_all = 0.5 * (yc + ib).real
    return p_q1 / p_all, 1 / (yc + ib)


def output_network(out: dict, z_stab_r: complex) -> tuple:
    """match_out as drawn, from the output stack's c3 into 50 ohm (with the low-frequency
    stabiliser at rfout if drawn): its impedance and the share of the power at c3 that
    reaches the 50 ohm load."""
    y_rf = 1 / R_LOAD
    if out["stab_l"] is not None:
        y_rf += 1 / (coil_z(out["stab_l"]) + z_stab_r)
    zs = coil_z(out["series_l"]) + cmim_z(*out["cap_wl"]) + 1 / y_rf
    yc = 1 / coil_z(out["choke_l"])
    i_s = 1 / zs                                          # for 1 V at c3
    v_rf = i_s / y_rf
    p_load = 0.5 * abs(v_rf) ** 2 / R_LOAD
    return 1 / (yc + i_s), p_load / (0.5 * (yc + i_s).real)


def gamma(z: complex, zopt: complex) -> complex:
    """Power-wave reflection of an actual load z against the wanted load zopt."""
    return (z - zopt) / (z + np.conj(zopt))


def dbm(p_w: float) -> float:
    return 10 * math.log10(p_w / 1e-3) if p_w > 0 else -math.inf


def design() -> dict:
    from scipy.optimize import brentq

    BUILD.mkdir(parents=True, exist_ok=True)
    net = read_netlists()
    res = {}
    for name in ("output", "driver"):
        s = dict(net[name], **BIAS[name])
        s["res"] = {"feed2": s["rfeed"][0], "feed3": s["rfeed"][1]}
        if name == "output" and net["out"]["stab_r"] is not None:
            s["res"]["stab"] = net["out"]["stab_r"]
        sim = run_instance(name, s)
        fit = fit_equivalent_circuit(sim["f"], sim["y"])
        s["yfix"] = [sim["yres"][f"feed{k}"] + 1j * W0 * s["cwire_b"][k - 2] for k in (2, 3)]
        ysub = N_PAR * sim["ycs0"]
        res[name] = dict(stack=s, sim=sim, fit=fit, pos=fit.circuit.scaled(N_PAR), ysub=ysub,
                         ynode=[ysub + 1j * W0 * c for c in s["cwire_c"]])

    # Output stack at its 1 dB point.
    o = res["output"]
    o["chain"] = chain(o["pos"], o["stack"], DESIGN_COMPRESSION_DB)
    o["z_load_drawn"], o["eta_out"] = output_network(
        net["out"], 1 / o["sim"]["yres"]["stab"] if "stab" in o["sim"]["yres"] else 0j)

    # Driver load line: Ropt a cell such that the driver's 1 dB point delivers the target.
    d = res["driver"]
    r_knee = (VCE_DC - VKNEE) / (N_PAR * d["stack"]["ic_inst"])

    def p1db(ropt):
        ch = chain(d["pos"], dict(d["stack"], ropt=ropt), 1.0)
        return ch["cells"][2].pout if ch["cells"][2] is not None else math.nan

    def ropt_for(p_target):
        if p1db(r_knee) <= p_target:
            return r_knee
        grid = np.linspace(0.1 * r_knee, r_knee, 46)
        vals = np.array([p1db(r) - p_target for r in grid])
        for a, b, va, vb in zip(grid[:-1], grid[1:], vals[:-1], vals[1:]):
            if np.isfinite(va) and np.isfinite(vb) and va < 0 <= vb:
                return brentq(lambda r: p1db(r) - p_target, a, b, xtol=1e-3)
        sys.exit(f"no driver load line delivers {p_target * 1e3:.2f} mW at its 1 dB point")

    d["ropt_range"] = [ropt_for(pw * 1e-3) for pw in DRIVER_TARGET_MW]
    d["stack"]["ropt"] = ropt_for(math.sqrt(DRIVER_TARGET_MW[0] * DRIVER_TARGET_MW[1]) * 1e-3)
    d["ropt_knee"] = r_knee

    # Driver operating point: the drive at which it delivers, through match_inter as drawn,
    # what the output stack's Q1 takes at the output stack's 1 dB point.
    q1 = o["chain"]["cells"][0]
    eta, z_drv_load = interstage(net["inter"], q1.zin)
    need = q1.pin / eta

    def delivered(c):
        ch = chain(d["pos"], d["stack"], c)
        return (ch["cells"][2].pout if ch["cells"][2] is not None else math.nan) - need

    c_lo, c_hi = 1e-4, 6.0
    d["drive_found"] = delivered(c_lo) < 0 < delivered(c_hi)
    if d["drive_found"]:
        c_drv = brentq(delivered, c_lo, c_hi, xtol=1e-5)
    else:
        c_drv = c_hi if delivered(c_hi) < 0 else c_lo
    d["chain"] = chain(d["pos"], d["stack"], c_drv)
    d["chain_1db"] = chain(d["pos"], d["stack"], 1.0)
    d["need"], d["eta_inter"], d["z_load_drawn"] = need, eta, z_drv_load

    # What-ifs for the report: Q1 without Le, and the feed resistors doubled.
    for name, r in res.items():
        ch, s = r["chain"], r["stack"]
        r["q1_no_le"] = ce_cell(ch["circuit"], ch["vm"], s["ropt"], 0j)
        yx2 = [complex(y.real / 2, y.imag) for y in s["yfix"]]
        r["rfeed_x2"] = chain(r["pos"], s, ch["compression_db"], yx2)["cells"][1:]
        c3 = ch["cells"][2]
        r["curves"] = [curves(ch["circuit"], ch["vm"], s["ropt"], s["yfix"][k],
                              max(c3.pin if c3 else 1e-3, ch["cells"][0].pout) * 2.5)
                       for k in (0, 1)]
    return res


# ---------------------------------------------------------------------------------------
# Reporting
# ---------------------------------------------------------------------------------------

def label(name: str, k: int, pt: CellPoint) -> str:
    return f"{name} Q{k} at {dbm(pt.pin):+.1f} dBm"


def ck_choice(ck: float) -> dict:
    """cap_cmim for a solved Ck (F), or the changed termination when it is below the kit.

    At or above the smallest legal MIM: one square.  Between half of it and it: two equal
    squares in series, each sized for 2 Ck (a series pair halves the capacitance and keeps
    every plate legal).  Below half of it: no Ck at all; the base is then terminated by the
    feed resistor with its own and the wire capacitance, and the report says so.
    """
    amin = cmim_min_side()
    cmin = cmim_capacitance(amin, amin)
    if ck >= cmin:
        a = max(cmim_square_for(ck), amin)
        return dict(side=a, n_series=1, c_drawn=cmim_capacitance(a, a), note="")
    if ck >= cmin / 2:
        a = max(cmim_square_for(2 * ck), amin)
        return dict(side=a, n_series=2, c_drawn=cmim_capacitance(a, a) / 2,
                    note=f"below the smallest MIM: two cap_cmim w=l={a:.3f}u in series")
    return dict(side=0.0, n_series=0, c_drawn=0.0,
                note="below half the smallest MIM: leave Ck out, feed resistor and wire only")


def fmt_z(z: complex) -> str:
    return f"{z.real:7.1f}{z.imag:+8.1f}j"


def report(res: dict) -> list:
    rows = []
    print("\nFitted equivalent circuit (Fig. 1), one instance, "
          f"{res['output']['fit'].window[0] / 1e9:g}-{res['output']['fit'].window[1] / 1e9:g} GHz")
    print(f"{'stack':7} {'Nx':>2} {'Ic mA':>6} {'Vbe V':>6} {'Cbe fF':>7} {'Rbe ohm':>8} "
          f"{'Cbc fF':>7} {'Rbc ohm':>8} {'Cce fF':>7} {'Rce ohm':>8} {'Lce pH':>7} "
          f"{'gm0 mS':>7} {'tau ps':>7} {'misfit':>6}  Ccs fF  Rcs ohm")
    for name, r in res.items():
        p, s, sim = r["fit"].circuit, r["stack"], r["sim"]
        rs = r["fit"].resolved
        ycs = sim["ycs0"]
        lce = f"{p.lce * 1e12:7.1f}" if rs["lce"] else "    n/r"
        print(f"{name:7} {s['nx']:>2} {sim['ic'] * 1e3:6.3f} {sim['vbe']:6.4f} "
              f"{p.cbe * 1e15:7.2f} {p.rbe:8.0f} {p.cbc * 1e15:7.2f} {p.rbc:8.0f} "
              f"{p.cce * 1e15:7.2f} {p.rce:8.0f} {lce} {p.gm0 * 1e3:7.2f} "
              f"{p.tau * 1e12:7.3f} {r['fit'].error:6.2%}  {ycs.imag / W0 * 1e15:6.2f} "
              f"{1 / ycs.real:7.0f}")
    print("  n/r: not resolved at 28 GHz (w Lce << Rce; doubling it moves Y by < 1 %).")
    print("  Ccs, Rcs: collector-substrate, taken out of Y22 and put on the intercell node.")

    for name, r in res.items():
        ch, s = r["chain"], r["stack"]
        p = ch["circuit"]
        print(f"\n{name} stack, position of {N_PAR} x Nx={s['nx']}: gm0 compression "
              f"{ch['compression_db']:.2f} dB, Vm {ch['vm']:.3f} V a cell "
              f"({3 * ch['vm']:.2f} V a stack), Ropt {s['ropt']:.1f} ohm a cell "
              f"({3 * s['ropt']:.0f} ohm a stack), Le {s['le'] * 1e12:.0f} pH")
        ibp = N_PAR * r["sim"]["ib"]
        for k in (2, 3):
            w, l = s["rfeed"][k - 2]
            rdc = r["sim"]["rdc"][f"feed{k}"]
            print(f"  Q{k} feed resistor rppd w={w:g}u l={l:g}u: {rdc:.0f} ohm DC, "
                  f"{fmt_z(1 / r['sim']['yres'][f'feed{k}'])} ohm at 28 GHz; base current of a "
                  f"position {ibp * 1e6:.1f} uA, IbR {ibp * rdc * 1e3:.1f} mV (typ)")
        print(f"  cell  Pin dBm  Pout dBm  Padd mW  {'ZL ohm':>16} {'Zin ohm':>16} "
              f"{'Zk ohm':>16}  Ck fF   loss in Zk mW")
        for k, pt in enumerate(ch["cells"], 1):
            if pt is None:
                print(f"  Q{k}    no Ck >= 0 reaches this input power")
                continue
            zk = "      (Le)      " if k == 1 else fmt_z(pt.zk)
            ck = "   -  " if k == 1 else f"{pt.ck * 1e15:6.2f}"
            loss = 0.5 * abs(pt.ik) ** 2 * pt.zk.real
            print(f"  Q{k}   {dbm(pt.pin):7.2f}  {dbm(pt.pout):8.2f}  {pt.padd * 1e3:7.3f}  "
                  f"{fmt_z(pt.zl)} {fmt_z(pt.zin)} {zk}  {ck}   {loss * 1e3:6.3f}")
        c1, c2, c3 = ch["cells"]
        pdc = N_PAR * s["ic_inst"] * VCE_DC
        p12 = added_power_eq12(p, ch["vm"], s["ropt"])
        print(f"  added power (12), lossless base: {p12 * 1e3:.3f} mW"
              f" a cell; generated Vm^2/2Ropt {ch['vm'] ** 2 / 2 / s['ropt'] * 1e3:.3f} mW;"
              f" PAE of a cell {c2.padd / pdc:.1%}" if c2 else "")
        if c3 is not None:
            print(f"  stack: Pin {dbm(c1.pin):.2f} dBm -> Pout {dbm(c3.pout):.2f} dBm, "
                  f"large-signal gain {10 * math.log10(c3.pout / c1.pin):.2f} dB")
        # intercell nodes: no matching network in the drawn stack
        for k, (a, b) in enumerate(((c1, c2), (c2, c3)), 1):
            if a is None or b is None:
                continue
            zact = 1 / (1 / b.zin + r["ynode"][k - 1])
            g = gamma(zact, a.zl)
            print(f"  node c{k}: Q{k} wants {fmt_z(a.zl)}, gets Zin(Q{k + 1}) || node "
                  f"{fmt_z(zact)}: |G| {abs(g):.2f}, mismatch "
                  f"{-10 * math.log10(max(1 - abs(g) ** 2, 1e-12)):.2f} dB")
        if c3 is not None:
            zl3_ext = 1 / (1 / c3.zl - r["ysub"])
            zd = r["z_load_drawn"]
            g = gamma(1 / (1 / zd + r["ysub"]), c3.zl)
            what = "match_out" if name == "output" else "match_inter + output Q1"
            print(f"  node c3: Q3 wants {fmt_z(c3.zl)} ({fmt_z(zl3_ext)} outside its "
                  f"substrate); {what} as drawn gives {fmt_z(zd)}: |G| {abs(g):.2f}")
            if name == "output":
                print(f"  match_out as drawn passes {r['eta_out']:.0%} of the power at c3 to "
                      f"50 ohm: {dbm(c3.pout * r['eta_out']):.2f} dBm at rfout before mismatch")
        if name == "driver" and not r["drive_found"]:
            print(f"  WARNING: the driver cannot deliver {r['need'] * 1e3:.2f} mW between "
                  f"0 and 6 dB of gm0 compression; its Ck are read at the limit")
        if name == "driver":
            print(f"  driver must deliver {r['need'] * 1e3:.2f} mW (output Q1 takes "
                  f"{res['output']['chain']['cells'][0].pin * 1e3:.2f} mW, match_inter "
                  f"passes {r['eta_inter']:.0%}); it does so at {ch['compression_db']:.2f} dB "
                  f"of gm0 compression; at its own 1 dB point it would deliver "
                  f"{r['chain_1db']['cells'][2].pout * 1e3:.2f} mW")
        if name == "driver":
            lo, hi = r["ropt_range"]
            c1d = r["chain_1db"]["cells"]
            print(f"  driver load line: {s['ropt']:.1f} ohm a cell ({3 * s['ropt']:.0f} ohm a "
                  f"stack) delivers {math.sqrt(DRIVER_TARGET_MW[0] * DRIVER_TARGET_MW[1]):.2f} mW"
                  f" at its 1 dB point; {DRIVER_TARGET_MW[0]:g} to {DRIVER_TARGET_MW[1]:g} mW "
                  f"take {lo:.0f} to {hi:.0f} ohm a cell; knee limit {r['ropt_knee']:.0f} ohm")
            if all(c is not None for c in c1d):
                print(f"  at the driver's own 1 dB point Ck2 would be {c1d[1].ck * 1e15:.1f} fF "
                      f"(Pin {dbm(c1d[1].pin):+.1f} dBm), Ck3 {c1d[2].ck * 1e15:.1f} fF "
                      f"(Pin {dbm(c1d[2].pin):+.1f} dBm)")
        q0 = r["q1_no_le"]
        print(f"  without Le, Q1 would take {dbm(q0.pin):.2f} dBm (Zin {fmt_z(q0.zin)} ohm) "
              f"instead of {dbm(c1.pin):.2f} dBm: Le {s['le'] * 1e12:.0f} pH costs "
              f"{dbm(c1.pin) - dbm(q0.pin):.1f} dB of Q1 gain")
        x2, x3 = r["rfeed_x2"]
        if x2 is not None and x3 is not None and c3 is not None:
            print(f"  feed resistors doubled: Q2 {x2.padd * 1e3:.3f} mW, Q3 {x3.padd * 1e3:.3f} mW"
                  f" added (now {c2.padd * 1e3:.3f}, {c3.padd * 1e3:.3f}), Ck2 "
                  f"{x2.ck * 1e15:.1f} fF, Ck3 {x3.ck * 1e15:.1f} fF, IbR "
                  f"{2 * ibp * r['sim']['rdc']['feed3'] * 1e3:.0f} mV at typical")
        for k in (2, 3):
            pt = ch["cells"][k - 1]
            if pt is None:
                continue
            ch_ck = ck_choice(pt.ck)
            now = s["ck_now"][k - 2]
            chosen, basis = CHOSEN_ELSEWHERE.get((name, k), (ch_ck["side"], "stacked-cell plot point"))
            rows.append(dict(stack=name, cell=f"Q{k}", label=label(name, k, pt),
                             chosen_um=chosen, basis=basis,
                             now_wl=list(now), now_ff=cmim_capacitance(*now) * 1e15,
                             pin_dbm=dbm(pt.pin), ck_ff=pt.ck * 1e15, side_um=ch_ck["side"],
                             c_drawn_ff=ch_ck["c_drawn"] * 1e15, padd_mw=pt.padd * 1e3,
                             n_series=ch_ck["n_series"], note=ch_ck["note"], ropt=pt.ropt,
                             zl=[pt.zl.real, pt.zl.imag],
                             zin=[pt.zin.real, pt.zin.imag], zk=[pt.zk.real, pt.zk.imag]))

    cmin = cmim_min_side()
    print(f"\nChosen base capacitors (cap_cmim squares on the {GRID * 1e3:.0f} nm grid; "
          f"smallest legal {cmin:.3f} um = {cmim_capacitance(cmin, cmin) * 1e15:.2f} fF;"
          " Ck is in parallel with the feed resistor and the extracted wiring)")
    print(f"{'stack':7} {'cell':4} {'Pin dBm':>8} {'Ck fF':>7} {'w=l um':>9} {'drawn fF':>8} "
          f"{'Padd mW':>8}  {'label':26} netlist now")
    for r in rows:
        side = f"{r['side_um']:7.3f}" if r["side_um"] else "   none"
        side += "x2" if r["n_series"] == 2 else "  "
        print(f"{r['stack']:7} {r['cell']:4} {r['pin_dbm']:8.2f} {r['ck_ff']:7.2f} {side} "
              f"{r['c_drawn_ff']:8.2f} {r['padd_mw']:8.3f}  {chr(34) + r['label'] + chr(34):26} "
              f"w=l={r['now_wl'][0]:g}u, {r['now_ff']:.1f} fF"
              + (f"  ({r['note']})" if r["note"] else "")
              + (f"  chosen w=l={r['chosen_um']:g}u at {r['basis']}" if r["basis"] != "stacked-cell plot point" else ""))
    return rows


def plot(res: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, figsize=(9.0, 6.4), sharex="col")
    cmin = cmim_capacitance(cmim_min_side(), cmim_min_side()) * 1e15
    for col, name in enumerate(("output", "driver")):
        r = res[name]
        ch = r["chain"]
        cv = r["curves"][0]
        x = np.array([dbm(p) for p in cv["pin"]])
        ax_p, ax_c = axes[0, col], axes[1, col]
        same = np.allclose(r["stack"]["yfix"][0], r["stack"]["yfix"][1], rtol=1e-6)
        tag = "" if same else " (Q2)"
        ax_p.plot(x, cv["lossy"][0] * 1e3, "C0", label="base with feed resistor" + tag)
        ax_c.plot(x, cv["lossy"][1] * 1e15, "C1", label="base with feed resistor" + tag)
        if not same:
            c3v = r["curves"][1]
            x3 = np.array([dbm(p) for p in c3v["pin"]])
            ax_p.plot(x3, c3v["lossy"][0] * 1e3, "C2", label="base with feed resistor (Q3)")
            ax_c.plot(x3, c3v["lossy"][1] * 1e15, "C2", label="base with feed resistor (Q3)")
        ax_p.plot(x, cv["lossless"][0] * 1e3, "C0--", lw=0.9, label="lossless base, (12)")
        ax_c.plot(x, cv["lossless"][1] * 1e15, "C1--", lw=0.9, label="lossless base, (7)")
        ax_c.axhline(cmin, color="0.4", ls=":", lw=1.0,
                     label=f"smallest cap_cmim, {cmin:.2f} fF")
        lines = []
        for k, mk in ((2, "o"), (3, "s")):
            pt = ch["cells"][k - 1]
            if pt is None:
                continue
            xp = dbm(pt.pin)
            for ax, yv in ((ax_p, pt.padd * 1e3), (ax_c, pt.ck * 1e15)):
                ax.plot(xp, yv, "k" + mk, ms=5)
                ax.annotate(f"Q{k}", (xp, yv), textcoords="offset points", xytext=(5, 4),
                            fontsize=8)
            lines.append(f"{label(name, k, pt)}: Ck {pt.ck * 1e15:.1f} fF, "
                         f"{pt.padd * 1e3:.2f} mW added")
            if (name, k) in CHOSEN_ELSEWHERE:
                side, where = CHOSEN_ELSEWHERE[(name, k)]
                c_ff = cmim_capacitance(side, side) * 1e15
                ax_c.plot(xp, c_ff, "k" + mk, ms=5, mfc="none")
                lines.append(f"  drawn: {c_ff:.1f} fF, chosen at {where.split(',')[0]}")
        ax_c.text(0.98, 0.97, "\n".join(lines), transform=ax_c.transAxes, ha="right",
                  va="top", fontsize=7, bbox=dict(fc="white", ec="0.7", lw=0.5))
        pins = [c.pin for c in ch["cells"][1:] if c is not None]
        lo = max(x[0], dbm(min(pins)) - 8)
        hi = dbm(max(pins)) + 4
        ax_c.set_xlim(lo, hi)
        ok = (x >= lo) & (x <= hi)
        top = np.nanmax(cv["lossless"][0][ok]) * 1e3
        ax_p.set_ylim(0, top * 1.12)
        ax_c.set_ylim(1, 1e3)
        ax_c.set_yscale("log")
        ax_p.set_title(f"{name} stack: {N_PAR} x npn13G2 Nx={r['stack']['nx']}, "
                       f"Ropt {r['stack']['ropt']:.0f} ohm/cell, gm0 -{ch['compression_db']:.2f} dB",
                       fontsize=8.5)
        ax_p.set_ylabel("added power of a cell (mW)")
        ax_c.set_ylabel("optimum Ck: cap_cmim (fF)")
        ax_c.set_xlabel("cell input power (dBm)")
        for ax in (ax_p, ax_c):
            ax.grid(True, which="both", lw=0.4, alpha=0.5)
            ax.legend(fontsize=7, loc="lower left")
    fig.text(0.995, 0.005, f"generated by {GENERATOR}: stacked-cell method, (7) and (12), "
             "at 28 GHz; points at the output stack's 1 dB point; open: drawn Ck chosen at 3:1", ha="right", va="bottom",
             fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=90, metadata={"Software": GENERATOR,
                                        "Description": f"generated by {GENERATOR}, do not edit"})
    plt.close(fig)


def main() -> int:
    t0 = time.time()
    res = design()
    rows = report(res)
    plot(res)
    summary = dict(generator=GENERATOR, rows=rows, fits={
        n: dict(asdict(r["fit"].circuit), misfit=r["fit"].error,
                resolved=r["fit"].resolved) for n, r in res.items()})
    (BUILD / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"\nplot: {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size / 1024:.0f} kB); decks "
          f"and raw output: {BUILD.relative_to(ROOT)}/; {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
