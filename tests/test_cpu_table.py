"""doc/cpu_table.py: sums ngspice analysis times of a run folder by configuration and bench."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import cpu_table  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_by_bench_and_splices(tmp_path):
    run = tmp_path / "run"
    write(run / "papstack28/spec/vswr/fast_hot_0/run.log", "Total analysis time (seconds) = 60.5\n")
    write(run / "papstack28/spec/vswr/fast_hot_90/run.log", "Total analysis time (seconds) = 70.5\n")
    # a command bench: two ngspice logs in one run folder make one run
    write(run / "papstack28/spec/model/tt/a.log", "Total analysis time (seconds) = 100\n")
    write(run / "papstack28/spec/model/tt/b.log", "Total analysis time (seconds) = 20\n")
    groups, silent = cpu_table.collect(run)
    assert groups[("papstack28", "spec", "vswr")] == [60.5, 70.5]
    assert groups[("papstack28", "spec", "model")] == [120.0]
    lines, total = cpu_table.table(groups, silent, 50.0, "here", {("papstack28", "vswr"): 15})
    assert total == pytest.approx(251.0)
    assert "| papstack28 | spec | vswr | 2 | 70 | 131 | 2.6 | 15 min |" in lines
    readme = tmp_path / "README.md"
    readme.write_text(f"a\n{cpu_table.START}\nstale table\n{cpu_table.END}\nb\n")
    cpu_table.splice(readme, lines)
    text = readme.read_text()
    assert "stale table" not in text and text.startswith("a\n") and text.endswith("\nb\n")


def test_a_run_without_analysis_fails(tmp_path):
    write(tmp_path / "run/papstack28/spec/dcop/tt/run.log", "ngspice crashed\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc/cpu_table.py"), str(tmp_path / "run"),
                             "--reference", "50", "--machine", "here"], capture_output=True, text=True)
    assert result.returncode == 1 and "no ngspice analysis time" in result.stderr


def test_readme_without_markers_fails(tmp_path):
    write(tmp_path / "run/papstack28/spec/dcop/tt/run.log", "Total analysis time (seconds) = 1\n")
    (tmp_path / "README.md").write_text("no markers\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc/cpu_table.py"), str(tmp_path / "run"),
                             "--reference", "50", "--machine", "here", "--readme", str(tmp_path / "README.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no cpu markers" in result.stderr
