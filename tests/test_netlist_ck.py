"""The base capacitors in the stack netlists are the ones read off the stacked-cell plot."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import stacked_cell as sc  # noqa: E402


def test_netlist_ck_equals_plot_points(capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    rows = sc.report(sc.design())
    capsys.readouterr()
    assert len(rows) == 4
    for row in rows:
        assert row["n_series"] == 1, row
        assert row["now_wl"][0] == pytest.approx(row["side_um"], abs=0.0025), row["label"]
        assert row["now_wl"][1] == pytest.approx(row["side_um"], abs=0.0025), row["label"]
