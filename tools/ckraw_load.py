#!/usr/bin/env python3
"""CKRAW's load as the sustaining circuit's benches see it."""
import re
import sys

# The benches of the sustaining circuit alone (sustain_ac, the trim's AC searches, compare)
# load CKRAW with the Liberty capacitance of the clkready netlist's pins on it, not with the
# netlist: its 1370 transistors make each AC operating point about 25 times slower. At the AC
# operating point CKRAW rests at a rail, where a gate's input is this capacitance.
NET = "CKRAW"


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


def pins_on(netlist, kit, net=NET):
    """(cell, pin) of every instance pin on net inside the netlist's subcircuits."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell, nodes = words[-1], words[1:-1]
        if cell not in kit:
            fail(f"cell {cell} of '{line}' is not in the kit's SPICE")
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
    if len(argv) != 5:
        sys.exit("usage: ckraw_load.py NETLIST KIT_SPICE LIBERTY OUT")
    netlist, kit_spice, liberty, out = argv[1:]
    kit = subckt_pins(read(kit_spice, "kit's SPICE"))
    pins = pins_on(read(netlist, "netlist"), kit)
    lib = read(liberty, "Liberty")
    total = sum(capacitance(lib, cell, pin) for cell, pin in pins)
    counts = {}
    for cell, pin in pins:
        counts[f"{cell} {pin}"] = counts.get(f"{cell} {pin}", 0) + 1
    with open(out, "w") as fh:
        fh.write("* clkready's load on CKRAW, from tools/ckraw_load.py (generated, never committed)\n")
        for name, count in sorted(counts.items()):
            fh.write(f"* {count} x {name}\n")
        fh.write(f".subckt clkready_ckraw {NET} VSS\nC1 {NET} VSS {total * 1e3:.4g}f\n.ends clkready_ckraw\n")
    print(f"ckraw_load: {len(pins)} pins on {NET}, {total * 1e3:.2f} fF")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as e:
        sys.exit(str(e))
