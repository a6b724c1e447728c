"""Merge the parallel MOS units of an extracted netlist into one instance with m, as the schematic writes them.

Magic extracts a mirror of forty units as forty instances, each a PSP evaluation, which makes the compression
transient several times as slow as on the schematic. Units with the same nets, model and sizes are merged into
one line with m=N. Wiring capacitors under MIN_WIRE_F between two nets are left out: in the bias block they are
three quarters of the capacitors and about 3 % of the capacitance, and every net they join is a DC node.
npn13G2 instances, resistors and capacitors are left as extracted, so the npn13G2 keep their own mismatch draws.

usage: python3 extract/merge_parallel.py IN.spice OUT.spice
"""
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MIN_WIRE_F = 0.5e-15


def merge(text):
    lines = text.splitlines()
    # join continuation lines first
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, groups, order = [], {}, []
    dropped = [0, 0.0, 0.0]
    for line in joined:
        words = line.split()
        if words and words[0][:2].lower() == "cw" and len(words) == 4:
            value = float(words[3])
            dropped[2] += value
            if value < MIN_WIRE_F:
                dropped[0] += 1
                dropped[1] += value
                continue
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].lower() in MOS:
            if any(w.lower().startswith("m=") for w in words[6:]):
                raise SystemExit(f"merge_parallel: {words[0]} already has m")
            key = tuple(words[1:])
            if key not in groups:
                groups[key] = [words[0]]
                order.append(key)
                out.append(key)
            else:
                groups[key].append(words[0])
        else:
            out.append(line)
    merged = []
    for item in out:
        if isinstance(item, tuple):
            names = groups[item]
            merged.append(" ".join([names[0], *item] + ([f"m={len(names)}"] if len(names) > 1 else [])))
        else:
            merged.append(item)
    units = sum(len(v) for v in groups.values())
    return "\n".join(merged) + "\n", units, len(groups), dropped


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    text, units, lines, dropped = merge(src.read_text())
    if units == 0:
        raise SystemExit(f"merge_parallel: no MOS instance in {src}")
    dst.write_text(f"* {src.name} with parallel MOS units merged by extract/merge_parallel.py\n" + text)
    print(f"merge_parallel: {units} MOS units in {lines} instances; {dropped[0]} wiring capacitors under "
          f"{MIN_WIRE_F * 1e15:g} fF left out, {dropped[1] * 1e15:.1f} of {dropped[2] * 1e15:.1f} fF; written to {dst}")


if __name__ == "__main__":
    main()
