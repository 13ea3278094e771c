#!/usr/bin/env python3
"""CKRAW's load as the sustaining circuit's benches see it."""
import re
import sys

# The benches of the sustaining circuit alone (sustain_ac, the trim's AC searches, compare)
# load CKRAW with the Liberty capacitance of the clkready netlist's pins on it, not with the
# netlist: its 1370 transistors make each AC operating point about 25 times slower. At the AC
# operating point CKRAW rests at a rail, where a gate's input is this capacitance.
NET = "CKRAW"
# With a net and cells named, the same for another net, leaving out the pins of those cells: the
# clock root's output without the root and the gate, which the held-ready decks draw in kit cells
# (benches/clkready_held.sp)


def fail(text):
    raise ValueError(f"ckraw_load: {text}")


def read(path, what):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        fail(f"cannot read the {what} {path}: {e.strerror}")


def subckt_pins(text):
    """Pin order of each .subckt line, '+' continuations joined: {name: [pins]}."""
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                fail(f"a .subckt line without a name: '{line}'")
            name = words[1]
            pins[name] = words[2:]
        elif name and words and words[0] == "+":
            pins[name] += words[1:]
        else:
            name = None
    return pins


def pins_on(netlist, kit, net=NET, skip=()):
    """(cell, pin) of every instance pin on net inside the netlist's subcircuits, but of cells in skip."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell, nodes = words[-1], words[1:-1]
        if cell not in kit:
            fail(f"cell {cell} of '{line}' is not in the kit's SPICE")
        if cell in skip:
            continue
        if len(nodes) != len(kit[cell]):
            fail(f"'{line}' has {len(nodes)} nodes, {cell} has {len(kit[cell])} pins")
        found += [(cell, pin) for node, pin in zip(nodes, kit[cell]) if node == net]
    if not found:
        fail(f"no instance pin on {net}")
    return found


def capacitance(liberty, cell, pin):
    """A pin's capacitance (pF) in the Liberty text, from its own cell's group."""
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        fail(f"no cell {cell} in the Liberty")
    end = liberty.find("cell (", start + 1)
    group = liberty[start:end if end > 0 else len(liberty)]
    at = group.find(f'pin ("{pin}")')
    if at < 0:
        fail(f"no pin {pin} of {cell} in the Liberty")
    end = group.find("pin (", at + 1)
    m = re.search(r"\n\s*capacitance : ([^;\n]*);", group[at:end if end > 0 else len(group)])
    try:
        return float(m.group(1))
    except (AttributeError, ValueError):
        fail(f"no capacitance of {cell} {pin} in the Liberty")


def main(argv):
    if len(argv) < 5 or len(argv) == 6:
        sys.exit("usage: ckraw_load.py NETLIST KIT_SPICE LIBERTY OUT [NET SKIP_CELL...]")
    netlist, kit_spice, liberty, out = argv[1:5]
    net, skip = (argv[5], argv[6:]) if len(argv) > 5 else (NET, [])
    name = f"clkready_{net.lower()}"
    kit = subckt_pins(read(kit_spice, "kit's SPICE"))
    text = read(netlist, "netlist")
    # a skipped cell must be there: a renamed cell would otherwise be counted twice
    for cell in skip:
        if not any(line.split() and line.split()[-1] == cell and net in line.split()[1:-1]
                   for line in text.splitlines()):
            fail(f"no {cell} on {net} to leave out")
    pins = pins_on(text, kit, net, skip)
    lib = read(liberty, "Liberty")
    total = sum(capacitance(lib, cell, pin) for cell, pin in pins)
    counts = {}
    for cell, pin in pins:
        counts[f"{cell} {pin}"] = counts.get(f"{cell} {pin}", 0) + 1
    with open(out, "w") as fh:
        fh.write(f"* clkready's load on {net}, from tools/ckraw_load.py (generated, never committed)\n")
        for pin, count in sorted(counts.items()):
            fh.write(f"* {count} x {pin}\n")
        fh.write(f".subckt {name} {net} VSS\nC1 {net} VSS {total * 1e3:.4g}f\n.ends {name}\n")
    print(f"ckraw_load: {len(pins)} pins on {net}, {total * 1e3:.2f} fF")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as e:
        sys.exit(str(e))
