"""The base capacitors in the stack netlists are the ones read off the stacked-cell plot, or, for the output
stack, the ones chosen at the worst 3:1 phase that the stacked-cell script names."""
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
        # the output stack's Ck are chosen at the worst 3:1 phase (design/stacked_cell.py,
        # CHOSEN_ELSEWHERE); the driver's are the plot points
        if row["basis"] == "stacked-cell plot point":
            assert row["n_series"] == 1, row
            assert row["chosen_um"] == row["side_um"], row["label"]
        assert row["now_wl"][0] == pytest.approx(row["chosen_um"], abs=0.0025), row["label"]
        assert row["now_wl"][1] == pytest.approx(row["chosen_um"], abs=0.0025), row["label"]
    assert sorted((r["stack"], r["basis"] == "stacked-cell plot point") for r in rows) == [
        ("driver", True), ("driver", True), ("output", False), ("output", False)]
