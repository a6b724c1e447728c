"""Coil model: DC resistance and quality factor at 28 GHz, from ngspice."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

DECK = """coil check
.include {coil}
x1 a 0 coil l={l}
v1 a 0 dc {vdc} ac 1
.control
op
let rdc = -v(a)/i(v1)
print rdc
ac lin 1 28g 28g
let z = v(a)/(-i(v1))
let q = imag(z)/real(z)
let leff = imag(z)/(2*3.14159265*28e9)
print q leff
.endc
.end
"""


def run_coil(tmp_path, inductance):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "coil.sp"
    deck.write_text(DECK.format(coil=ROOT / "spice" / "coil.sp", l=inductance, vdc=0.1))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    values = {}
    for name in ("rdc", "q", "leff"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"ngspice printed no {name}:\n{result.stdout}\n{result.stderr}"
        values[name] = float(match.group(1))
    return values


@pytest.mark.parametrize("inductance", [0.256e-9, 1.15e-9])
def test_choke_keeps_rail(tmp_path, inductance):
    # a series-R model with Q 15 would show 2*pi*28G*L/15 ohm at DC
    values = run_coil(tmp_path, inductance)
    series_model = 2 * math.pi * 28e9 * inductance / 15
    assert values["rdc"] == pytest.approx(0.8e9 * inductance, rel=0.01)
    assert values["rdc"] < series_model / 5


@pytest.mark.parametrize("inductance", [0.05e-9, 0.4e-9, 1.5e-9])
def test_quality_factor_at_28_ghz(tmp_path, inductance):
    values = run_coil(tmp_path, inductance)
    assert values["q"] == pytest.approx(15, abs=0.05)
    assert values["leff"] == pytest.approx(inductance, rel=0.02)
