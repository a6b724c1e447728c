"""Tests of design/stacked_cell.py: the equivalent-circuit fit and the stacked-cell equations.

Fast and without ngspice.  The known circuits below are typed in; the one case file,
tests/cases/stacked_cell/npn13g2_nx4_2ma_y.txt, holds ngspice Y-parameters of one npn13G2
instance near 28 GHz, so the fit is also exercised on real HBT data.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import stacked_cell as sc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stacked_cell"
F = np.linspace(20e9, 40e9, 41)
W0 = 2 * math.pi * 28e9

# A stack position where every element of Fig. 1 matters at 28 GHz (w Lce is close to Rce),
# so a factor of 2 in any one of them moves the Y-parameters visibly.
KNOWN = sc.EqCircuit(cbe=160e-15, rbe=300.0, cbc=55e-15, rbc=2000.0, cce=20e-15, rce=60.0,
                     lce=300e-12, gm0=0.30, tau=0.8e-12)
NAMES = ("cbe", "rbe", "cbc", "rbc", "cce", "rce", "lce", "gm0", "tau")


def rel(a, b):
    return abs(a - b) / abs(b)


# ---------------------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------------------

def test_fit_recovers_every_element():
    fit = sc.fit_equivalent_circuit(F, sc.model_y(KNOWN, F))
    assert fit.error < 1e-4
    for name in NAMES:
        assert rel(getattr(fit.circuit, name), getattr(KNOWN, name)) < 0.01, name
    assert all(fit.resolved.values())
    assert fit.window == (26e9, 30e9) and fit.points == 9


def test_fit_tau_sign_and_value():
    # gm = gm0 exp(-j w tau): a positive tau is a phase lag of Y21 - Y12.
    y = sc.model_y(KNOWN, [28e9])
    assert np.angle(y[0, 1, 0] - y[0, 0, 1]) == pytest.approx(-W0 * 0.8e-12, rel=1e-9)
    fit = sc.fit_equivalent_circuit(F, sc.model_y(KNOWN, F))
    assert fit.circuit.tau > 0
    assert fit.circuit.tau == pytest.approx(0.8e-12, rel=0.01)
    # the fit does not impose the sign: a lead comes back as a negative tau
    lead = sc.fit_equivalent_circuit(F, sc.model_y(sc.replace(KNOWN, tau=-0.8e-12), F))
    assert lead.circuit.tau == pytest.approx(-0.8e-12, rel=0.01)


def test_fit_tolerates_small_noise():
    rng = np.random.default_rng(7)
    y = sc.model_y(KNOWN, F)
    y = y * (1 + 1e-3 * (rng.standard_normal(y.shape) + 1j * rng.standard_normal(y.shape)))
    fit = sc.fit_equivalent_circuit(F, y)
    for name in NAMES:
        assert rel(getattr(fit.circuit, name), getattr(KNOWN, name)) < 0.2, name


def test_fit_on_ngspice_npn13g2():
    d = np.loadtxt(CASES / "npn13g2_nx4_2ma_y.txt")
    f = d[:, 0]
    y = (d[:, 1::2] + 1j * d[:, 2::2]).reshape(-1, 2, 2)
    fit = sc.fit_equivalent_circuit(f, y)
    p = fit.circuit
    assert fit.error < 0.01
    assert p.cbe == pytest.approx(20.8e-15, rel=0.05)
    assert p.cbc == pytest.approx(7.2e-15, rel=0.05)
    assert p.gm0 == pytest.approx(43.5e-3, rel=0.05)
    assert p.tau == pytest.approx(0.73e-12, rel=0.1)
    assert 1000 < p.rbe < 5000 and p.rbc > 5000
    assert not fit.resolved["lce"]  # w Lce << Rce for the HBT: Lce is not seen at 28 GHz


def test_forward_model_against_nodal_analysis():
    # The forward model used for both synthesis and fitting is checked on its own: Y of
    # Fig. 1 built element by element and solved port by port (other port shorted).
    w = 2 * math.pi * 28e9
    p = KNOWN
    ybe = 1 / p.rbe + 1j * w * p.cbe
    ybc = 1 / p.rbc + 1j * w * p.cbc
    yce = 1j * w * p.cce + 1 / (p.rce + 1j * w * p.lce)
    gm = p.gm0 * np.exp(-1j * w * p.tau)
    elements = [("y", "b", None, ybe), ("y", "b", "c", ybc), ("y", "c", None, yce),
                ("g", "c", None, "b", None, gm)]
    y = np.empty((2, 2), dtype=complex)
    for j, port in enumerate(("b", "c")):
        other = "c" if port == "b" else "b"
        v, i_drive = _solve(["b", "c"], elements + [("y", other, None, 1e12)], (port, 1.0))
        y[j, j] = i_drive
        y[1 - j, j] = -1e12 * v[other]      # current into the shorted port
    assert np.allclose(sc.model_y(p, [28e9])[0], y, rtol=1e-9)


@pytest.mark.parametrize("case", ["two points", "garbled", "nan", "shape", "order", "real"])
def test_fit_refuses_bad_input(case):
    y = sc.model_y(KNOWN, F)
    f = F
    if case == "two points":
        f = np.array([27.5e9, 28.5e9])
        y = sc.model_y(KNOWN, f)
    elif case == "garbled":
        rng = np.random.default_rng(1)
        y = 1e-2 * (rng.standard_normal(y.shape) + 1j * rng.standard_normal(y.shape))
    elif case == "nan":
        y = y.copy()
        y[20, 1, 0] = np.nan
    elif case == "shape":
        y = y[:, :, 0]
    elif case == "order":
        f = F[::-1]
    elif case == "real":
        y = y.real
    with pytest.raises(sc.FitError):
        sc.fit_equivalent_circuit(f, y)


def test_scaling_to_a_position():
    p = KNOWN.scaled(1 / 8)
    assert np.allclose(sc.model_y(p.scaled(8), F), sc.model_y(KNOWN, F), rtol=1e-12)
    assert np.allclose(8 * sc.model_y(p, F), sc.model_y(KNOWN, F), rtol=1e-12)


# ---------------------------------------------------------------------------------------
# Cell equations
# ---------------------------------------------------------------------------------------

def test_ck_known_answer():
    # Only Cbe (20 fF) and a real gm of 0.4 S; Vm = 1 V, Ropt = 50 ohm.  Then Im = 20 mA and
    # |Vbe| = Vm/(gm Ropt) = 50 mV.  With Ck = Cbe the base sits at the middle of a
    # capacitive divider, so the emitter swings 2 x 50 mV = 0.1 V in phase with the 20 mA
    # it carries: Pin = 0.1 x 0.02 / 2 = 1 mW.  In general Ck = x Cbe/(2 Pin - x) with
    # x = Vm^2/(gm Ropt^2) = 1 mW, so 2 mW gives Ck = Cbe/3.
    p = sc.EqCircuit(cbe=20e-15, rbe=math.inf, cbc=0.0, rbc=math.inf, cce=0.0, rce=1e30,
                     lce=0.0, gm0=0.4, tau=0.0)
    pt = sc.zk_for_pin(p, 1.0, 50.0, 1e-3)
    assert pt.ck == pytest.approx(20e-15, rel=1e-9)
    assert pt.zk == pytest.approx(1 / (1j * W0 * 20e-15), rel=1e-9)
    assert sc.zk_for_pin(p, 1.0, 50.0, 2e-3).ck == pytest.approx(20e-15 / 3, rel=1e-9)
    assert sc.pin_min(p, 1.0, 50.0) == pytest.approx(0.5e-3, rel=1e-9)   # (8)
    assert sc.zk_for_pin(p, 1.0, 50.0, 0.4e-3) is None                    # below (8)


def test_ck_with_feed_resistor_round_trip():
    # A lossy base (feed resistor plus wire capacitance): the Ck solved from Pin gives that
    # Pin back, and the added power drops by exactly the loss in Zk.
    yfix = 1 / 1100.0 + 1j * W0 * 3e-15
    vm, ropt = 0.56, 45.0
    for ck in (20e-15, 70e-15, 200e-15):
        zk = 1 / (yfix + 1j * W0 * ck)
        fwd = sc.cg_cell(KNOWN, vm, ropt, zk)
        back = sc.zk_for_pin(KNOWN, vm, ropt, fwd.pin, yfix)
        assert back.ck == pytest.approx(ck, rel=1e-6)
        loss = 0.5 * abs(fwd.ik) ** 2 * zk.real
        assert fwd.padd == pytest.approx(sc.added_power_eq12(KNOWN, vm, ropt) - loss, rel=1e-9)
    # no feed resistor: the general solution is (7) as printed
    pin = 5e-3
    pt = sc.zk_for_pin(KNOWN, vm, ropt, pin)
    ybe, ybc, yce, gm = sc.branch_admittances(KNOWN, 28e9)
    iin = vm * (1 / ropt - yce + ybe / (gm * ropt))
    ik = vm / (gm * ropt) * (ybe + (1 + gm * ropt) * ybc)
    zk7 = (2 * pin - vm / ropt * (np.conj(iin) / gm).real) / (1j * (ik * np.conj(iin)).imag)
    assert pt.zk == pytest.approx(zk7, rel=1e-9)


def _solve(nodes, elements, drive):
    """Tiny nodal solver: admittances between nodes (0 is ground), VCCS, one voltage drive."""
    n = len(nodes)
    idx = {name: i for i, name in enumerate(nodes)}
    a = np.zeros((n + 1, n + 1), dtype=complex)
    b = np.zeros(n + 1, dtype=complex)

    def stamp(i, j, y):
        for u, v, s in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if u is not None and v is not None:
                a[u, v] += s * y

    for kind, *args in elements:
        if kind == "y":
            i, j, y = args
            stamp(idx.get(i), idx.get(j), y)
        else:  # current g (Vcp - Vcn) flowing from node o to node r inside the element
            o, r, cp, cn, g = args
            for node, sign in ((o, 1), (r, -1)):
                if node in idx:
                    for c, sc_ in ((cp, 1), (cn, -1)):
                        if c in idx:
                            a[idx[node], idx[c]] += sign * sc_ * g
    node, v = drive
    a[idx[node], n] = 1
    a[n, idx[node]] = 1
    b[n] = v
    x = np.linalg.solve(a, b)
    return {name: x[i] for name, i in idx.items()}, -x[n]


def test_common_base_closed_forms_against_nodal_analysis():
    # Load the cell with (9) and the base with Zk, drive the emitter with (14): a plain
    # nodal solution must give Vce = Vm, Im = -Vm/Ropt, the input current (13), Zin (10),
    # and an added power of (12) less the loss in Zk.
    vm, ropt = 0.56, 45.0
    zk = 8 - 70j
    pt = sc.cg_cell(KNOWN, vm, ropt, zk)
    ybe, ybc, yce, gm = sc.branch_admittances(KNOWN, 28e9)
    vin = pt.zin * (vm * (1 / ropt - yce + ybe / (gm * ropt)))
    v, iin = _solve(["e", "b", "c"],
                    [("y", "b", "e", ybe), ("y", "b", "c", ybc), ("y", "c", "e", yce),
                     ("g", "c", "e", "b", "e", gm), ("y", "b", None, 1 / zk),
                     ("y", "c", None, 1 / pt.zl)], ("e", vin))
    assert v["c"] - v["e"] == pytest.approx(vm, abs=1e-9)
    assert gm * (v["b"] - v["e"]) == pytest.approx(-vm / ropt, abs=1e-9)
    assert v["e"] / iin == pytest.approx(pt.zin, rel=1e-9)
    pin = 0.5 * (v["e"] * np.conj(iin)).real
    pout = 0.5 * abs(v["c"]) ** 2 * (1 / pt.zl).real
    assert pin == pytest.approx(pt.pin, rel=1e-9)
    assert pout - pin == pytest.approx(pt.padd, rel=1e-9)
    assert pt.padd == pytest.approx(sc.added_power_eq12(KNOWN, vm, ropt)
                                    - 0.5 * abs(pt.ik) ** 2 * zk.real, rel=1e-9)


@pytest.mark.parametrize("le", [0.0, 20e-12, 40e-12])
def test_common_emitter_first_cell_against_nodal_analysis(le):
    vm, ropt = 0.56, 45.0
    pt = sc.ce_cell(KNOWN, vm, ropt, 1j * W0 * le)
    ybe, ybc, yce, gm = sc.branch_admittances(KNOWN, 28e9)
    elements = [("y", "b", "e", ybe), ("y", "b", "c", ybc), ("y", "c", "e", yce),
                ("g", "c", "e", "b", "e", gm), ("y", "c", None, 1 / pt.zl)]
    if le:
        elements.append(("y", "e", None, 1 / (1j * W0 * le)))
        nodes = ["b", "e", "c"]
    else:
        elements = [(k, *[None if a == "e" else a for a in rest]) for k, *rest in elements]
        nodes = ["b", "c"]
    v, iin = _solve(nodes, elements, ("b", 1.0))
    ve = v.get("e", 0.0)
    scale = vm / (v["c"] - ve)              # the solution is linear: scale to Vce = Vm
    assert (v["b"] / iin) == pytest.approx(pt.zin, rel=1e-9)
    assert gm * (v["b"] - ve) * scale == pytest.approx(-vm / ropt, rel=1e-9)
    pin = 0.5 * abs(scale) ** 2 * (v["b"] * np.conj(iin)).real
    assert pin == pytest.approx(pt.pin, rel=1e-9)
    # an ideal Le is lossless: the added power is (12) with or without it
    assert pt.padd == pytest.approx(sc.added_power_eq12(KNOWN, vm, ropt), rel=1e-9)


def test_compression_model():
    p, vm = sc.operating_point(KNOWN, 45.0, 16e-3, 1.0, vknee=0.38)
    assert p.gm0 == pytest.approx(KNOWN.gm0 * 10 ** (-1 / 20), rel=1e-12)
    assert p.tau == KNOWN.tau and p.cbe == KNOWN.cbe          # only gm0 moves (III-B)
    assert vm == pytest.approx(45.0 * 16e-3 * 0.77942, rel=1e-4)  # Rapp p = 2 at 1 dB
    # a softer drive: less swing, and the swing follows the Rapp curve
    _, vm_small = sc.operating_point(KNOWN, 45.0, 16e-3, 0.1, vknee=0.38)
    u = (10 ** 0.02 - 1) ** 0.25
    assert vm_small == pytest.approx(0.72 * u * 10 ** (-0.1 / 20), rel=1e-9) and vm_small < vm
    # a high load line is limited by the knee, not by the current
    _, vm_knee = sc.operating_point(KNOWN, 90.0, 16e-3, 1.0, vknee=0.38)
    assert vm_knee == pytest.approx(vm, rel=1e-9)


# ---------------------------------------------------------------------------------------
# Kit sizing
# ---------------------------------------------------------------------------------------

def test_cmim_sizing():
    assert sc.cmim_capacitance(4, 4) == pytest.approx(24.64e-15, rel=1e-9)  # ngspice: 24.64 fF
    assert sc.cmim_min_side() == pytest.approx(1.145)      # 1.14 um fails the 1.30 um^2 area
    assert sc.cmim_square_for(24.64e-15) == pytest.approx(4.0)
    side = sc.cmim_square_for(73.6e-15)
    assert abs(side / 0.005 - round(side / 0.005)) < 1e-9
    assert abs(sc.cmim_capacitance(side, side) - 73.6e-15) < 0.05e-15
    cmin = sc.cmim_capacitance(1.145, 1.145)
    assert sc.ck_choice(2 * cmin)["n_series"] == 1
    assert sc.ck_choice(0.7 * cmin)["n_series"] == 2
    assert sc.ck_choice(0.7 * cmin)["c_drawn"] >= cmin / 2
    assert sc.ck_choice(0.3 * cmin)["n_series"] == 0


# ---------------------------------------------------------------------------------------
# Reading the design from the netlists
# ---------------------------------------------------------------------------------------

def test_spice_value():
    for text, value in (("70p", 70e-12), ("0.256n", 0.256e-9), ("7.55u", 7.55e-6),
                        ("3meg", 3e6), ("1.2k", 1.2e3), ("2", 2.0), ("6fF", 6e-15),
                        ("1e-3", 1e-3), ("1m", 1e-3)):
        assert sc.spice_value(text) == pytest.approx(value, rel=1e-12), text
    with pytest.raises(ValueError):
        sc.spice_value("w=4u")


def _write_design(d: Path, per_position=sc.N_PAR):
    d.mkdir()
    (d / "papstack28.sp").write_text(
        "* top\n.subckt papstack28 a b\nxle_drv drv_e1 vss coil l=70p\n"
        "xle_out out_e1 vss\n+ coil l=20p\nxchoke_drv vcc drv_c3 coil l=0.256n ; a comment\n"
        "xchoke_out vcc out_c3 coil l=1.15n\nxlseries_out out_c3 out_lser coil l=0.4n\n.ends\n")
    for fname, nx, w, ck in (("stack_output.sp", 4, "1u", "8u"),
                             ("stack_driver.sp", 2, "0.5u", "6u")):
        lines = ["* stack", ".subckt s b1 e1 c3 t2 t3 vss"]
        for pos, (c, b, e) in enumerate((("c1", "b1", "e1"), ("c2", "b2", "c1"),
                                         ("c3", "b3", "c2")), 1):
            for i in range(per_position):
                lines.append(f"xq{pos}{'abcdefghijklmnop'[i]} {c} {b} {e} vss npn13G2 Nx={nx}")
        lines += [f"xck2 b2 vss cap_cmim w={ck} l={ck}   ; a comment",
                  "xck3 b3 vss cap_cmim w=3u l=3u",
                  f"xrfeed2 t2 b2 vss rppd w={w} l=4u", f"xrfeed3 t3 b3 vss rppd w={w} l=4u",
                  ".ends"]
        (d / fname).write_text("\n".join(lines) + "\n")
    (d / "match_inter.sp").write_text(
        ".subckt match_inter in out vss\nxcseries in out cap_cmim w=7.55u l=7.55u\n.ends\n")
    (d / "match_out.sp").write_text(
        ".subckt match_out lser rfout stab vss\nxcblock lser rfout vss cap_rfcmim w=26u l=26u wfeed=2u\n.ends\n")


def test_read_netlists(tmp_path):
    _write_design(tmp_path / "spice")
    net = sc.read_netlists(tmp_path / "spice")
    assert net["output"]["nx"] == 4 and net["driver"]["nx"] == 2
    assert net["output"]["le"] == pytest.approx(20e-12)
    assert net["driver"]["le"] == pytest.approx(70e-12)
    assert net["driver"]["rfeed"] == [(0.5, 4.0), (0.5, 4.0)]
    assert net["output"]["ck_now"] == [(8.0, 8.0), (3.0, 3.0)]
    assert net["output"]["cwire_b"] == [pytest.approx(c) for c in sc.WIRING["output"]["b"]]
    assert net["driver"]["cwire_c"] == [pytest.approx(c) for c in sc.WIRING["driver"]["c"]]
    assert net["inter"]["choke_l"] == pytest.approx(0.256e-9)
    assert net["out"]["choke_l"] == pytest.approx(1.15e-9) and net["out"]["series_l"] == pytest.approx(0.4e-9)
    assert net["inter"]["cap_wl"] == (pytest.approx(7.55), pytest.approx(7.55))
    assert net["out"]["stab_l"] is None and net["out"]["stab_r"] is None


def test_read_netlists_refuses_an_uneven_stack(tmp_path):
    _write_design(tmp_path / "spice", per_position=7)
    with pytest.raises(SystemExit):
        sc.read_netlists(tmp_path / "spice")


def test_output_design_point():
    # 20 mA on a 65 ohm line, limited by the current: Vm = Ropt Imax u/10**(1/20) at 1 dB
    out = sc.BIAS["output"]
    assert sc.N_PAR * out["ic_inst"] == pytest.approx(20e-3)
    assert 3 * out["ropt"] == pytest.approx(65.0)
    assert (sc.VCE_DC - sc.VKNEE) / out["ropt"] > sc.N_PAR * out["ic_inst"]
    _, vm = sc.operating_point(KNOWN, out["ropt"], sc.N_PAR * out["ic_inst"], 1.0)
    assert vm == pytest.approx(65.0 / 3 * 20e-3 * 0.77942, rel=1e-4)
    assert 3 * vm == pytest.approx(1.013, abs=0.002)
