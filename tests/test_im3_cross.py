"""The transistor two-tone points beside the envelope model at the same drives."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import envelope, im3_cross
from measure.common import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "im3_cross" / "backoff_10"


def params_file(path, beta):
    params = {name: 0.0 for name in envelope.PARAM_NAMES}
    for code in range(8):
        params[f"g_re_{code}"] = 10.0
    params["am_beta"] = beta
    envelope.write_params(path, params)
    return path


def cubic_im3_dbc(beta, pin_tone_dbm):
    """Small-drive IM3 of a / (1 + beta |a|^2) for two equal tones of amplitude A: 20 log(beta A^2)."""
    a = np.sqrt(50 * 1e-3 * 10 ** (pin_tone_dbm / 10))
    return 20 * np.log10(beta * a ** 2)


def test_error_is_model_less_transistor(tmp_path):
    beta = 5.0
    rows = im3_cross.compare(params_file(tmp_path / "p.txt", beta), [CASE], tmp_path)
    assert len(rows) == 1
    row = rows[0]
    assert row["backoff_db"] == 10
    assert row["im3_dbc"] == pytest.approx(-44.311)
    assert row["model_im3_dbc"] == pytest.approx(cubic_im3_dbc(beta, -25.5243), abs=0.05)
    assert row["error_db"] == pytest.approx(row["model_im3_dbc"] + 44.311, abs=1e-9)
    assert row["analysis_s"] == pytest.approx(279.3)


def test_miss_recorded_and_fails(tmp_path):
    out = tmp_path / "out.txt"
    code = im3_cross.main(["--params", str(params_file(tmp_path / "p.txt", 0.5)), "--out", str(out), str(CASE)])
    assert code == 1
    assert "MISSES" in out.read_text()


def test_missing_post_log_refused(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    (folder / "post.log").unlink()
    with pytest.raises(MeasureError):
        im3_cross.read_point(folder)


def test_garbled_figure_refused(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    (folder / "post.log").write_text((CASE / "post.log").read_text().replace("-44.311\n", "-44.3.11\n", 1))
    with pytest.raises(MeasureError):
        im3_cross.read_point(folder)
