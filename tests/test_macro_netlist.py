"""The macro's LVS schematic (spice/papstack28_macro.sp) and the simulated top level (spice/papstack28.sp)
connect the same leaf instances to the same nets, once the generated wiring's ports are joined to their rows
and the coils are taken out; every coil terminal and every port of the top level is a macro pin."""
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"


def subckt(path, name):
    """Ports and instances (name, nets, subcircuit) of one subcircuit, continuation lines joined."""
    lines, out = [], None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, instances = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, out = words[2:], True
        elif words[0].lower() == ".ends" and out:
            break
        elif out and words[0].lower().startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            instances.append((words[0], nets[:-1], nets[-1]))
    assert ports is not None, f"no subcircuit {name} in {path.name}"
    return ports, instances


def wiring_ports(name):
    ports, _ = subckt(SPICE / "wiring.sp", name)
    half = len(ports) // 2
    return ports[:half], ports[half:]


def test_macro_connects_what_the_top_level_connects():
    top_ports, top = subckt(SPICE / "papstack28.sp", "papstack28")
    macro_ports, macro = subckt(SPICE / "papstack28_macro.sp", "papstack28_macro")
    # the wiring's ports joined to their rows: each row net is its port net
    alias = {}
    for _, nets, cell in top:
        if cell.startswith("wiring_"):
            outer, inner = wiring_ports(cell)
            assert len(nets) == len(outer) + len(inner)
            for a, b in zip(nets[:len(outer)], nets[len(outer):]):
                alias[b] = a
    coils = [(name, nets) for name, nets, cell in top if cell == "coil"]
    assert len(coils) == 8
    for name, nets in coils:
        for net in nets:
            assert net in macro_ports, f"{name}'s terminal {net} is no macro pin"
    for port in top_ports:
        assert port in macro_ports
    leaves_top = sorted((cell, tuple(alias.get(n, n) for n in nets)) for _, nets, cell in top
                        if cell != "coil" and not cell.startswith("wiring_"))
    leaves_macro = sorted((cell, tuple(nets)) for _, nets, cell in macro)
    assert leaves_top == leaves_macro
    # no pin of the macro that neither the top level nor a coil needs
    needed = set(top_ports) | {n for _, nets in coils for n in nets}
    assert set(macro_ports) == needed
