"""Tests of design/wiring.py: closed-form R and L with known answers, and the GDS reader on a synthetic stack."""
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from design import wiring
from design.wiring import WiringError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")


# closed forms

def test_bar_against_grovers_value():
    # Grover's straight bar, 1000 um of 10 um by 1 um: 2e-7 l (ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l) = 1.1411 nH
    assert wiring.grover_bar(1000.0, 10.0, 1.0) == pytest.approx(1.1411e-9, rel=1e-4)
    assert wiring.bar_inductance(1000.0, 10.0, 1.0) == pytest.approx(1.1411e-9, rel=0.01)
    # the drawn buses' proportions: a 1 um Metal1 bus cut at 8.55 um and whole
    for length in (8.55, 140.0):
        assert wiring.bar_inductance(length, 1.0, 0.42) == pytest.approx(
            wiring.grover_bar(length, 1.0, 0.42), rel=0.01)
    # twice as long is more than twice the inductance, and never four times
    ratio = wiring.bar_inductance(200.0, 1.0, 0.42) / wiring.bar_inductance(100.0, 1.0, 0.42)
    assert 2.0 < ratio < 2.5


def test_mutual_of_two_parallel_bars():
    # equal filaments 100 um long, 10 um apart: 2e-7 l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l) = 41.86 pH
    assert wiring.mutual_parallel(0.0, 100.0, 0.0, 100.0, 10.0) == pytest.approx(41.86e-12, rel=1e-3)
    # either order, and falling with distance
    a = wiring.mutual_parallel(0.0, 30.0, 10.0, 70.0, 2.0)
    assert a == pytest.approx(wiring.mutual_parallel(10.0, 70.0, 0.0, 30.0, 2.0), rel=1e-12)
    assert wiring.mutual_parallel(0.0, 30.0, 10.0, 70.0, 4.0) < a
    # partial inductances add: a bar is its two halves and twice their mutual
    d = wiring.gmd_rectangle(1.0, 0.42)
    whole = wiring.mutual_parallel(0.0, 80.0, 0.0, 80.0, d)
    halves = (wiring.mutual_parallel(0.0, 40.0, 0.0, 40.0, d) + wiring.mutual_parallel(40.0, 80.0, 40.0, 80.0, d)
              + 2 * wiring.mutual_parallel(0.0, 40.0, 40.0, 80.0, d))
    assert halves == pytest.approx(whole, rel=1e-9)
    with pytest.raises(WiringError):
        wiring.mutual_parallel(0.0, 1.0, 0.0, 1.0, 0.0)


def test_resistance_from_sheet_resistance():
    # b1 of the first version: 139.8 um of 1 um Metal1 at 110 mohm/sq is 15.4 ohm
    assert wiring.resistance("Metal1", 139.8, 1.0) == pytest.approx(15.378, rel=1e-4)
    assert wiring.resistance("Metal2", 8.55, 4.8) == pytest.approx(0.088 * 8.55 / 4.8, rel=1e-12)
    assert wiring.resistance("Metal2", 8.55, 4.8) < wiring.resistance("Metal1", 8.55, 4.8)
    with pytest.raises(WiringError):
        wiring.resistance("Metal9", 1.0, 1.0)
    with pytest.raises(WiringError):
        wiring.resistance("Metal1", 1.0, 0.0)


def test_layer_heights_follow_the_stack():
    # Metal1's middle 0.64 + 0.21 um up, Metal2's 0.64 + 0.42 + 0.54 + 0.245
    assert wiring.centre_height("Metal1") == pytest.approx(0.85)
    assert wiring.centre_height("Metal2") == pytest.approx(1.845)


# the GDS reader, on a synthetic stack written for each test

def reader_python():
    assert shutil.which(PYTHON_EXE) or Path(PYTHON_EXE).is_file(), f"{PYTHON_EXE} not found"
    probe = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        probe = subprocess.run([PYTHON_EXE, "-c", "import pya"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{PYTHON_EXE} has no klayout module: {probe.stderr}"
    return PYTHON_EXE


def synthetic(tmp_path, leave_out=""):
    python = reader_python()
    gds = tmp_path / "stack_test.gds"
    subprocess.run([python, str(CASES / "synthetic_stack.py"), str(gds), leave_out], check=True)
    return python, gds


def read(python, gds, tmp_path, cell="stack_test"):
    out = tmp_path / "wiring.json"
    result = subprocess.run([python, str(ROOT / "design" / "wiring.py"), str(gds), cell, "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def test_synthetic_stack_read(tmp_path):
    python, gds = synthetic(tmp_path)
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    model = json.loads(out.read_text())
    buses = model["buses"]
    assert model["instances"] == 4
    assert buses["b1"]["spine"] == pytest.approx([0.0, -2.0, 40.0, -1.0])
    assert buses["e1"]["spine"] == pytest.approx([0.0, -6.0, 40.0, -2.5])
    b1 = {link["tag"]: link for link in buses["b1"]["links"]}
    assert [b1[f"q1_{i}"]["x"] for i in range(4)] == pytest.approx([5.0, 15.0, 25.0, 35.0])
    assert b1["feed_b1_0"]["x"] == pytest.approx(20.0) and b1["feed_b1_0"]["link"] == pytest.approx([5.5, 1.0])
    e1 = {link["tag"]: link for link in buses["e1"]["links"]}
    assert e1["q1_2"]["link"] == pytest.approx([1.7, 1.0])     # neck from the bus to the emitter
    ck = [link for link in buses["b2"]["links"] if link["tag"] == "ck_0"]
    assert ck[0]["x"] == pytest.approx(1.0)
    assert buses["b2"]["caps"][0]["w"] == pytest.approx(6.0)

    # segments between taps and feeds: b1 cut at 5, 15, 20, 25 and 35 um
    elements, couplings, nodes = wiring.network([buses["b1"], buses["e1"]], "q1_")
    segments = {name: (r, l) for name, _, _, r, l in elements if name.startswith("b1_seg")}
    assert sorted(round(r, 6) for r, _ in segments.values()) == pytest.approx(
        sorted([0.11 * 10, 0.11 * 5, 0.11 * 5, 0.11 * 10]))
    assert len(couplings) == 8 * 7 // 2
    assert all(abs(k) < 1 for _, _, k in couplings)


def test_strap_over_the_base_bus(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="strap")
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    buses = json.loads(out.read_text())["buses"]
    straps = buses["b1"]["straps"]
    assert len(straps) == 1 and straps[0]["metal"] == "Metal3"
    assert straps[0]["spine"] == pytest.approx([0.0, -2.5, 40.0, -0.5])
    assert [j["x"] for j in straps[0]["joins"]] == pytest.approx([10.0, 20.0, 30.0])
    # one Via1 (9 ohm) under two Via2 in parallel (4.5 ohm)
    assert all(j["r"] == pytest.approx(13.5) for j in straps[0]["joins"])
    assert all(bus["straps"] == [] for name, bus in buses.items() if name != "b1")
    elements, couplings, nodes = wiring.network([buses["b1"], buses["e1"]], "q1_")
    names = {e[0]: e for e in elements}
    assert names["b1_strap0_seg0"][3] == pytest.approx(0.088 * 10 / 2.0)
    assert names["b1_strap0_join1"][3] == pytest.approx(13.5)
    # the strap's segments couple to the bus below them
    assert any({a, b} == {"b1_strap0_seg0", "b1_seg1"} and k > 0.1 for a, b, k in couplings)


def test_missing_gds_fails(tmp_path):
    python = reader_python()
    result, out = read(python, tmp_path / "absent.gds", tmp_path)
    assert result.returncode == 1 and "no GDS" in result.stderr and not out.exists()


def test_missing_cell_fails(tmp_path):
    python, gds = synthetic(tmp_path)
    result, out = read(python, gds, tmp_path, cell="stack_output")
    assert result.returncode == 1 and "no cell stack_output" in result.stderr


@pytest.mark.parametrize("label, metal", [("b1", "Metal1"), ("e1", "Metal2"), ("b2", "Metal1"), ("c1", "Metal2")])
def test_missing_label_fails(tmp_path, label, metal):
    python, gds = synthetic(tmp_path, leave_out=label)
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 1 and f"no {metal} label {label}" in result.stderr and not out.exists()


def test_capacitor_without_its_cuts_fails(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="Via3")
    result, _ = read(python, gds, tmp_path)
    assert result.returncode == 1 and "has no cut from Metal4 down to Metal3" in result.stderr


def test_non_definite_inductance_refused():
    elements = [("a", "n1", "n2", 1.0, 1e-12), ("b", "n3", "n4", 1.0, 1e-12)]
    wiring.check_definite(elements, [("a", "b", 0.5)])
    with pytest.raises(WiringError, match="positive definite"):
        wiring.check_definite(elements, [("a", "b", 1.2)])


# where each element is drawn: Ck's landing and return, and a feed's stacks on up through a feeder

def test_ck_drawn_at_the_left_end_is_modelled_there(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="ck_end")
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    buses = json.loads(out.read_text())["buses"]
    cap = buses["b2"]["caps"][0]
    # the cmim's TopMetal1 meets b2's strap at its left end (x = 0), not at the bus's middle (x = 20)
    assert cap["on"] == "TopMetal1" and cap["x"] == pytest.approx(0.0, abs=1e-3)
    # in series with it: 6.2 um of its 2 um TopMetal1, from the plate's edge to the strap
    assert len(cap["legs"]) == 1
    assert cap["legs"][0]["length"] == pytest.approx(6.2) and cap["legs"][0]["width"] == pytest.approx(2.0)
    # its return: the Metal5 plane from the MIM to the vss label
    ret = cap["return"]
    assert ret["metal"] == "Metal5" and (ret["x"], ret["y"]) == pytest.approx((-13.0, 5.5))
    assert sum(leg["length"] for leg in ret["legs"]) == pytest.approx(1.0 + 3.5)
    elements, couplings, nodes = wiring.network([buses["b2"], buses["c1"]], "q2_")
    strap = nodes["b2:spine"]
    names = {e[0]: e for e in elements}
    # the landing is the strap's node at x = 0, its first node, and Ck's top is one bar away from it
    landing = nodes["b2"]["ck_0_landing"]
    assert landing == "q2_b2_strap0_s0"
    path = names["b2_ck_0_to_leg0"]
    assert path[1] == landing and path[2] == nodes["b2"]["ck_0"]
    assert path[3] == pytest.approx(0.018 * 6.2 / 2.0)
    assert path[4] == pytest.approx(wiring.bar_inductance(6.2, 2.0, 2.0))
    assert nodes["b2"]["ck_0_bottom"] != "0"
    assert [e for e in elements if e[2] == "0" and e[0].startswith("b2_ck_0_gnd")]
    # the strap from the landing to the first stitch (x = 1) is a bar of its own
    seg = [e for e in elements if e[0].startswith("b2_strap0_seg") and landing in e[1:3]]
    assert len(seg) == 1 and seg[0][3] == pytest.approx(0.018 * 1.0 / 1.6)
    assert min(strap) == pytest.approx(1.0)


def test_ck_drawn_at_the_middle_with_a_return_beside_e1(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="ck_middle")
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    cap = json.loads(out.read_text())["buses"]["b2"]["caps"][0]
    assert cap["on"] == "TopMetal1" and cap["x"] == pytest.approx(20.0, abs=1e-3)
    # the neck down from the plate (y = 13.2) to the strap's top edge (y = 9.3)
    assert [leg["axis"] for leg in cap["legs"]] == ["y"]
    assert cap["legs"][0]["length"] == pytest.approx(3.9, abs=2e-3) and cap["legs"][0]["width"] == pytest.approx(2.0)
    ret = cap["return"]
    assert (ret["x"], ret["y"]) == pytest.approx((44.0, -4.0))
    # along the row (21 um from the MIM's edge) and down beside the column (20 um) on 3 um Metal5
    assert [leg["axis"] for leg in ret["legs"]] == ["x", "y"]
    assert [leg["length"] for leg in ret["legs"]] == pytest.approx([21.0, 20.0])
    assert ret["legs"][1]["width"] == pytest.approx(3.0)


def test_strap_split_by_a_plate_is_one_strap(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="ck_split")
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    buses = json.loads(out.read_text())["buses"]
    # each bar alone is 17.2 um of the 40 um bus, under the half that makes a strap; joined through the
    # plate they are one strap over the whole bus, stitched at its four stacks (four Via and a TopVia1)
    straps = buses["b2"]["straps"]
    assert len(straps) == 1 and straps[0]["metal"] == "TopMetal1"
    assert straps[0]["spine"] == pytest.approx([0.0, 7.7, 40.0, 9.3])
    assert [j["x"] for j in straps[0]["joins"]] == pytest.approx([1.0, 10.0, 30.0, 39.0])
    assert all(j["r"] == pytest.approx(4 * 9.0 + 2.2) and j["below"] is None for j in straps[0]["joins"])
    # Ck lands on the strap at its plate's middle, with nothing in series: no via stack, no leg
    cap = buses["b2"]["caps"][0]
    assert cap["on"] == "TopMetal1" and cap["x"] == pytest.approx(20.0, abs=1e-3)
    assert cap["legs"] == [] and cap["via_r"] == 0.0
    elements, _, nodes = wiring.network([buses["b2"], buses["c1"]], "q2_")
    landing = nodes["b2"]["ck_0_landing"]
    assert landing.startswith("q2_b2_strap0_")
    # the strap runs through the plate: a TopMetal1 segment from each neighbouring stitch to the landing
    segs = [e for e in elements if e[0].startswith("b2_strap0_seg") and landing in e[1:3]]
    assert sorted(round(e[3], 6) for e in segs) == pytest.approx([0.018 * 10 / 1.6] * 2)


def test_capacitor_without_a_drawn_return(tmp_path):
    python, gds = synthetic(tmp_path)
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "no vss label on its bottom plate" in result.stdout
    buses = json.loads(out.read_text())["buses"]
    assert buses["b2"]["caps"][0]["return"] is None
    # the via stack's five single cuts stand in series with Ck: 4 x 9 + 2.2 ohm
    assert buses["b2"]["caps"][0]["via_r"] == pytest.approx(38.2)
    _, _, nodes = wiring.network([buses["b2"], buses["c1"]], "q2_")
    assert nodes["b2"]["ck_0_bottom"] == "0"


def test_b1_feed_stacks_go_on_up_to_the_top_strap(tmp_path):
    python, gds = synthetic(tmp_path, leave_out="b1_feed")
    result, out = read(python, gds, tmp_path)
    assert result.returncode == 0, result.stderr
    straps = json.loads(out.read_text())["buses"]["b1"]["straps"]
    assert [s["metal"] for s in straps] == ["Metal3", "TopMetal1"]
    feeder, top = straps
    assert [j["x"] for j in feeder["joins"]] == pytest.approx([10.0, 30.0])
    assert feeder["feeds"][0]["x"] == pytest.approx(20.0)
    # the TopMetal1 strap is joined at the feeder's two stacks, from the feeder up (Via3, Via4, TopVia1),
    # and at its own stitches from the bus up
    joins = {round(j["x"], 3): j for j in top["joins"]}
    assert sorted(joins) == [1.0, 10.0, 30.0, 39.0]
    assert joins[10.0]["below"] == 0 and joins[10.0]["r"] == pytest.approx(9.0 + 9.0 + 2.2)
    assert joins[1.0]["below"] is None and joins[1.0]["r"] == pytest.approx(4 * 9.0 + 2.2)
    buses = json.loads(out.read_text())["buses"]
    elements, _, nodes = wiring.network([buses["b1"], buses["e1"]], "q1_")
    join = {e[0]: e for e in elements}["b1_strap1_join1"]
    assert join[1].startswith("q1_b1_strap0_") and join[2].startswith("q1_b1_strap1_")


# the generated wiring file of the top level (design/wiring_spice.py)

def test_reduction_of_a_chain_tapped_at_each_node():
    from design import wiring_spice as ws
    w = ws.OMEGA
    # a feed at a, taps at b and c: the first segment carries the whole current, the second half of it
    elements = [("s1", "a", "b", 1.0, 10e-12), ("s2", "b", "c", 2.0, 4e-12)]
    z = ws.port_impedances(elements, [], [("p", ["a"], ["b", "c"])])
    z1, z2 = 1.0 + 1j * w * 10e-12, 2.0 + 1j * w * 4e-12
    assert z[0, 0] == pytest.approx(z1 + z2 / 4, rel=1e-9)


def test_reduction_of_two_coupled_buses():
    from design import wiring_spice as ws
    w = ws.OMEGA
    elements = [("s1", "a", "b", 0.5, 20e-12), ("s2", "c", "d", 0.25, 5e-12)]
    z = ws.port_impedances(elements, [("s1", "s2", -0.4)], [("p", ["a"], ["b"]), ("q", ["c"], ["d"])])
    m = -0.4 * math.sqrt(20e-12 * 5e-12)
    assert z[0, 0] == pytest.approx(0.5 + 1j * w * 20e-12, rel=1e-9)
    assert z[1, 1] == pytest.approx(0.25 + 1j * w * 5e-12, rel=1e-9)
    assert z[0, 1] == pytest.approx(1j * w * m, rel=1e-9)
    assert z[1, 0] == pytest.approx(z[0, 1], rel=1e-9)


def test_rfcmim_equations_at_a_valid_size():
    from design import wiring_spice as ws
    # cap_rfcmim at 10 by 10 um with a 2 um feed, by hand from the model's equations: lplate 0.353158 * 10 +
    # 0.485684 pH, lfeed 6.03468 + 0.814268 - 0.821243 ln 2 / ln 1.55 pH, rmim 0.0463973 + 0.00219577 +
    # 0.480646 + 0.0307712 + 0.00217076 ohm
    cap = ws.rfcmim(10.0, 10.0, 2.0)
    assert cap["lplate"] == pytest.approx(4.017264e-12, rel=1e-6)
    assert cap["lfeed"] == pytest.approx((6.84894 - 0.821243 * math.log(2) / math.log(1.55)) * 1e-12, rel=1e-6)
    assert cap["c"] == pytest.approx(150e-15 + 1.6e-15, rel=1e-9)
    assert cap["in_range"]
    # in series: the plate and a feed on each side, less a little of the skin branch's inductance
    assert cap["lplate"] + 2 * cap["lfeed"] - 1.9e-12 < cap["l_series"] < cap["lplate"] + 2 * cap["lfeed"]
    rskin, lskin = 0.154618 + 0.0702016, (1.18545 + 0.695462) * 1e-12
    skin = 1 / (1 / rskin + 1 / (1j * ws.OMEGA * lskin))
    assert cap["r_series"] == pytest.approx(0.5621810 + skin.real, rel=1e-6)
    assert cap["l_series"] == pytest.approx(cap["lplate"] + 2 * cap["lfeed"] - lskin + skin.imag / ws.OMEGA, rel=1e-6)
    assert not ws.rfcmim(5.72, 5.72, 1.64)["in_range"]


def test_committed_wiring_file_is_fresh():
    # the tests run after make extract, so the drawn stacks' GDS is there; a missing one fails here
    python = reader_python()
    for cell in ("stack_driver", "stack_output"):
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"no build/gds/{cell}.gds: run make extract"
    result = subprocess.run([python, str(ROOT / "design" / "wiring_spice.py"), "--check"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_top_level_puts_the_wiring_at_every_stack_port():
    text = (ROOT / "spice" / "papstack28.sp").read_text()
    assert re.search(r"^\.include\s+wiring\.sp\s*$", text, re.M)
    for stage, cell in (("drv", "stack_driver"), ("out", "stack_output")):
        ports = " ".join(f"{stage}_{p}" for p in ("b1", "e1", "c3"))
        rows = " ".join(f"{stage}_{p}_row" for p in ("b1", "e1", "c3"))
        assert re.search(rf"^x{stage}\s+{rows}\s+{stage}_t2\s+{stage}_t3\s+vss\s+{cell}\b", text, re.M)
        assert re.search(rf"^xwire_{stage}\s+{ports}\s+{rows}\s+wiring_{cell}\b", text, re.M)
