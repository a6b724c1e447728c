"""Self-heating and reference density of the drawn devices, found by their nets in $SIGNOFF_NETLIST."""
import numpy as np

from netlist_bench import FIXTURE, PATH, ROOT, BenchError, inputs, npn_with, print_figures, run, simulate

# (figure stem, cell, collector, base, emitter, instances expected, Nx of each)
GROUPS = [
    ("ce_out", "stack_output", "c1", "b1", "e1", 16, 2),
    ("ce_drv", "stack_driver", "c1", "b1", "e1", 16, 1),
    ("ref_out", "bias", "eo", "bro", "vss", 5, 1),
    ("ref_drv", "bias", "ed", "brd", "vss", 2, 1),
]

CONTROL = """
.control
save {vectors}
* 40 ns from the operating point, read at the end
tran 50p 40n
wrdata thermal.txt {vectors}
.endc
.end
"""


def main():
    work, header, netlist = inputs()
    vectors, names = [], []
    for stem, cell, c, b, e, count, nx in GROUPS:
        found = npn_with(netlist, cell, c, b, e)
        if len(found) != count:
            raise BenchError(f"{stem}: {len(found)} npn13G2 on {c}, {b}, {e} in {cell}, {count} expected")
        for inst in found:
            node = f"{PATH[cell]}.{inst}"
            vectors += [f"v({node}.t)", f"@q.{node}.qnpn13g2[ie]"]
            names.append((stem, nx))
    text = ("* thermal: rises and currents of the common-emitter and reference devices\n" + header + netlist
            + FIXTURE.format(root=ROOT) + CONTROL.format(vectors=" ".join(vectors)))
    simulate(work, "thermal", text)
    try:
        data = np.loadtxt(work / "thermal.txt", ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read thermal.txt: {e}")
    if data.shape[1] != 2 * len(vectors) or data[-1, 0] < 39.9e-9:
        raise BenchError(f"thermal.txt holds {data.shape} and ends at {data[-1, 0]:.3g} s")
    values = data[-1, 1::2]   # wrdata writes time and value pairs; the last row is 40 ns
    rise, current = {}, {}
    for (stem, nx), t, i in zip(names, values[0::2], values[1::2]):
        rise.setdefault(stem, []).append(t)
        current.setdefault(stem, []).append(-i / nx)
    figures = {}
    for stem in ("ce_out", "ce_drv", "ref_out", "ref_drv"):
        figures[f"rise_{stem}_k"] = max(rise[stem])
    for stem in ("out", "drv"):
        figures[f"ref_density_ratio_{stem}"] = np.mean(current[f"ref_{stem}"]) / np.mean(current[f"ce_{stem}"])
        figures[f"iref_{stem}_ma"] = 1e3 * sum(current[f"ref_{stem}"])
    print_figures(figures)


if __name__ == "__main__":
    run(main, "thermal")
