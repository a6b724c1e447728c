"""Shared helpers: the run folder, printing figures, refusing a measurement."""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """The data cannot give sound figures: nothing (or nothing more) is printed."""


def run_dir(argv=None):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return Path(argv[0])
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the argument")
    return Path(d)


def format_figures(figures):
    """Lines 'name = number' for a dict of figures (insertion order)."""
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def cli(measure, prog):
    """Run measure(run_folder) -> (figures, notes); print; exit 1 on MeasureError.

    Figures are printed only after the whole measurement has succeeded, so a
    refused run prints no figure at all.
    """
    try:
        figures, notes = measure(run_dir())
        lines = format_figures(figures)
    except MeasureError as e:
        print(f"{prog}: refused: {e}", file=sys.stderr)
        sys.exit(1)
    for n in notes:
        print(n)
    for line in lines:
        print(line)
    sys.stdout.flush()


def plot_safely(draw, path, notes):
    """Draw a review plot into path with matplotlib (Agg); a failure only adds a note.

    MEASURE_PLOT=0 in the environment skips it (the tests' command-line runs).
    """
    if os.environ.get("MEASURE_PLOT", "1") == "0":
        return
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig = draw(plt)
        fig.savefig(path, dpi=110)
        plt.close(fig)
        notes.append(f"plot: {path}")
    except Exception as e:  # the plot is a convenience: never costs a figure
        notes.append(f"plot skipped: {type(e).__name__}: {e}")


def read_plan(path, keys):
    """{name: number} of a plan file of 'name number' lines; every key in keys must be there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    plan = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: bad line {line!r}")
        try:
            plan[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: bad line {line!r}")
    for key in keys:
        if key not in plan:
            raise MeasureError(f"{path}: no {key}")
    return plan
