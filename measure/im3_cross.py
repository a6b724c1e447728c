"""Transistor two-tone points beside the envelope model at the same drives, with the model's error at each."""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from .common import MeasureError
from .im3 import two_tone

COLUMNS = ("backoff_db", "pin_tone_dbm", "pout_tone_dbm", "im3_dbc", "model_im3_dbc", "error_db")
NEEDED = ("pin_tone_dbm", "pout_tone_dbm", "im3_dbc", "im3_low_dbc", "im3_high_dbc")
# a model error on IM3 beyond this is recorded as a miss
TOLERANCE_DB = 1.0


def read_point(folder):
    """Figures of one twotone run folder (post.log and the plan), and its analysis time from run.log."""
    folder = Path(folder)
    figures = {}
    try:
        post = (folder / "post.log").read_text()
        run = (folder / "run.log").read_text(errors="replace")
        plan = (folder / "twotone_plan.txt").read_text()
    except OSError as e:
        raise MeasureError(f"cannot read the twotone run in {folder}: {e}")
    for name, value in re.findall(r"^(\w+) = (\S+)$", post, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{folder}/post.log: {name} = {value} is not a number")
    missing = [n for n in NEEDED if n not in figures]
    if missing:
        raise MeasureError(f"{folder}/post.log prints no {', '.join(missing)}")
    backoff = re.findall(r"^backoff_db\s+(\S+)$", plan, re.M)
    seconds = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", run)
    if len(backoff) != 1 or not seconds:
        raise MeasureError(f"{folder}: no back-off in the plan or no analysis time in run.log")
    figures["backoff_db"] = float(backoff[0])
    figures["analysis_s"] = float(seconds[-1])
    return figures


def compare(params, folders, workdir):
    points = sorted((read_point(f) for f in folders), key=lambda p: -p["backoff_db"])
    model = two_tone(params, [p["pin_tone_dbm"] for p in points], workdir)
    rows = []
    for p, m in zip(points, model):
        # both sides of the model are equal, as it has no memory; the transistors' worse side is compared
        error = max(m["im3_low"], m["im3_high"]) - p["im3_dbc"]
        rows.append({**p, "model_im3_dbc": max(m["im3_low"], m["im3_high"]), "error_db": error,
                     "model_pout_tone_dbm": m["pout_tone"]})
    return rows


def format_rows(rows, command):
    lines = ["# two-tone IM3 of the transistors (extracted core, typical) and of the envelope model at the same drives",
             f"# written by: {command}",
             "# tones 280 MHz apart about 28 GHz; drive is the total available power below the plan's input 1 dB point",
             f"# a model error over {TOLERANCE_DB:g} dB is a miss"]
    for r in rows:
        verdict = "holds" if abs(r["error_db"]) <= TOLERANCE_DB else "MISSES"
        lines.append(f"# {r['backoff_db']:g} dB back-off: transistor IM3 {r['im3_low_dbc']:.3f} dBc low and "
                     f"{r['im3_high_dbc']:.3f} dBc high, model output {r['model_pout_tone_dbm']:.3f} dBm a tone, "
                     f"ngspice analysis {r['analysis_s']:.1f} s, {verdict}")
    lines.append(" ".join(COLUMNS))
    for r in rows:
        lines.append(" ".join(f"{r[c]:.3f}" for c in COLUMNS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m measure.im3_cross")
    parser.add_argument("--params", required=True, help="the model bench's parameter file at typical")
    parser.add_argument("--out", required=True)
    parser.add_argument("folders", nargs="+", help="twotone run folders (post.log, run.log, twotone_plan.txt)")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="im3_cross_") as workdir:
            rows = compare(args.params, args.folders, workdir)
    except MeasureError as e:
        print(f"measure.im3_cross: refused: {e}", file=sys.stderr)
        return 1
    text = format_rows(rows, "python3 -m measure.im3_cross " + " ".join(argv))
    Path(args.out).write_text(text)
    print(text, end="")
    return 0 if all(abs(r["error_db"]) <= TOLERANCE_DB for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
