"""The row bench's reading of its simulations, on written files with known answers."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import row  # noqa: E402
from netlist_bench import BenchError  # noqa: E402


def currents(magnitudes, degrees):
    return np.array([cmath.rect(m, math.radians(d)) for m, d in zip(magnitudes, degrees)])


def test_spread_known_answer():
    drive, phase = row.spread(currents([1.0, 2.0, 1.5], [-4.0, 6.0, 1.0]))
    assert drive == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert phase == pytest.approx(10.0, abs=1e-9)
    # across the +-180 deg cut the spread stays the small one
    _, phase = row.spread(currents([1.0, 1.0], [178.0, -178.0]))
    assert phase == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_row_figures_take_the_worst_row_either_way(order):
    wide = currents([1.0, 1.4, 1.0], [0.0, 0.5, 0.0])        # 2.92 dB, 0.5 deg
    skewed = currents([1.0, 1.1, 1.0], [-3.0, 0.0, 4.0])     # 0.83 dB, 7 deg
    rows = {order[0]: wide, order[1]: skewed}
    figures, lines = row.row_figures(rows)
    assert figures["row_drive_spread_db"] == pytest.approx(20 * math.log10(1.4), abs=1e-9)
    assert figures["row_phase_spread_deg"] == pytest.approx(7.0, abs=1e-9)
    assert figures[f"{order[0]}_drive_spread_db"] > figures[f"{order[1]}_drive_spread_db"]
    assert len(lines) == 2 + 6


def write_ac(path, values, frequency=row.F0):
    columns = []
    for v in values:
        columns += [frequency, v.real, v.imag]
    path.write_text(" ".join(f"{c:.9e}" for c in columns) + "\n")


def test_read_ac(tmp_path):
    values = currents([1e-3, 2e-3, 3e-3, 4e-3], [0.0, 10.0, 20.0, 30.0])
    write_ac(tmp_path / "ac.txt", values)
    assert row.read_ac(tmp_path / "ac.txt", 4) == pytest.approx(values, rel=1e-8)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "frequency", "zero"])
def test_read_ac_refuses(tmp_path, case):
    path = tmp_path / "ac.txt"
    values = currents([1e-3] * 4, [0.0] * 4)
    if case == "garbled":
        path.write_text("2.8e10 1e-3 0 2.8e10 x 0\n")
    elif case == "short":
        write_ac(path, values[:3])
    elif case == "frequency":
        write_ac(path, values, frequency=2.8e9)
    elif case == "zero":
        write_ac(path, np.concatenate([values[:3], [0j]]))
    with pytest.raises(BenchError):
        row.read_ac(path, 4)


def test_bias_for(tmp_path):
    vb = np.arange(0.70, 1.0, 0.01)
    current = 1e-15 * np.exp(vb / 0.026)
    np.savetxt(tmp_path / "row_q1_dc.txt", np.column_stack([vb, current]))
    target = 1e-15 * math.exp(0.848 / 0.026)
    assert row.bias_for(tmp_path, target) == pytest.approx(0.848, abs=1e-3)
    with pytest.raises(BenchError):
        row.bias_for(tmp_path, 1e6)                   # beyond the sweep
    np.savetxt(tmp_path / "row_q1_dc.txt", np.column_stack([vb, current[::-1]]))
    with pytest.raises(BenchError):
        row.bias_for(tmp_path, target)                # not monotonic
    (tmp_path / "row_q1_dc.txt").unlink()
    with pytest.raises(BenchError):
        row.bias_for(tmp_path, target)


def test_printed(tmp_path):
    log = tmp_path / "row.log"
    log.write_text("Note: x\nitotal = 1.615000e-02\n")
    assert row.printed(log, "itotal") == pytest.approx(0.01615)
    log.write_text("itotal = 1e-2\nitotal = 2e-2\n")
    with pytest.raises(BenchError):
        row.printed(log, "itotal")
    log.write_text("itotal = nope\n")
    with pytest.raises(BenchError):
        row.printed(log, "itotal")


def test_q2_deck_puts_ck_where_drawn():
    """Ck between its top plate, one TopMetal1 bar from its landing at the strap's left end, and its
    bottom plate, one Metal5 bar from vss; the base's DC feed at the landing."""
    b2 = {"name": "b2", "metal": "Metal1", "spine": [0.0, 8.0, 20.0, 9.0],
          "links": [{"tag": "q2_0", "x": 5.0, "link": None}, {"tag": "q2_1", "x": 15.0, "link": None}],
          "straps": [{"metal": "TopMetal1", "spine": [0.0, 7.7, 20.0, 9.3], "feeds": [{"tag": "ck_0", "x": 0.0}],
                      "joins": [{"x": 1.0, "r": 38.2, "below": None}, {"x": 19.0, "r": 38.2, "below": None}]}],
          "caps": [{"tag": "ck_0", "w": 6.0, "l": 6.0, "via_r": 0.0,
                    "legs": [{"metal": "TopMetal1", "axis": "x", "a": [-6.2, 8.5], "b": [0.0, 8.5],
                              "length": 6.2, "width": 2.0}],
                    "return": {"x": -13.0, "y": 5.5, "metal": "Metal5", "via_r": 0.0, "gap_um": 30.0,
                               "legs": [{"metal": "Metal5", "axis": "x", "a": [-12.0, 8.5], "b": [-13.0, 8.5],
                                         "length": 1.0, "width": 10.0}]}}]}
    c1 = {"name": "c1", "metal": "Metal2", "spine": [4.0, 4.0, 16.0, 5.0], "straps": [], "columns": [5.0, 15.0],
          "links": [{"tag": "q2_0", "x": 5.0, "link": None}, {"tag": "q2_1", "x": 15.0, "link": None}]}
    model = {"instances": 2, "buses": {"b2": b2, "c1": c1}}
    op = {"vc2": 1.0, "instance_a": 1e-3, "vb2": 2.0}
    deck = row.q2_deck("* header\n", model, op).splitlines()
    cap = [line for line in deck if line.startswith("xck_0 ")]
    assert cap == ["xck_0 q2_b2_ck_0_top q2_b2_ck_0_bottom cap_cmim w=6.0000u l=6.0000u"]
    assert "lbias q2_b2_strap0_s0 bdc 1u" in deck
    assert "rb2_ck_0_to_leg0 q2_b2_strap0_s0 b2_ck_0_to_leg0_m 0.0558" in deck
    assert any(line.startswith("lb2_ck_0_gnd_leg0 b2_ck_0_gnd_leg0_m 0 ") for line in deck)
