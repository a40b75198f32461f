#!/usr/bin/env python3
"""Add estimated wire loads to a schematic netlist written by xschem.

The rule: every net inside a cell that is not a supply carries 0.5 fF to vssa
for each device terminal on it (a 5 um run of metal 1 at about 0.1 fF/um),
and at least 1 fF. MOS bulk terminals are not counted. A drawn and extracted
cell does not go through this script.
"""

import re
import sys

FF_PER_TERMINAL = 0.5
MINIMUM_FF = 1.0
SUPPLIES = {"vdda", "vssa", "vddd", "vssd", "0", "gnd"}
GROUND = "vssa"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def device_nodes(line):
    """Nodes of one device line, without a MOS bulk."""
    tokens = re.sub(r"""\S+=('[^']*'|"[^"]*"|\{[^}]*\})""", " ", line).split()
    name = tokens[0].lower()
    if name[0] in "cr":
        return tokens[1:3]
    if name[0] == "x":
        positional = [t for t in tokens[1:] if "=" not in t]
        nodes, model = positional[:-1], positional[-1].lower()
        if ("fet" in model) and len(nodes) == 4:
            nodes = nodes[:3]
        return nodes
    if name[0] == "m":
        return tokens[1:4]
    if name[0] == "d":
        return tokens[1:3]
    raise ValueError(f"wireload: device kind not handled: {tokens[0]}")


def add_wire_loads(text):
    out = []
    cell = None
    ports = []
    counts = {}
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if cell is not None:
                raise ValueError("wireload: nested .subckt")
            cell, ports, counts = stripped.split()[1], stripped.split()[2:], {}
        elif lower.startswith(".ends"):
            if cell is None:
                raise ValueError("wireload: .ends without .subckt")
            if GROUND not in [p.lower() for p in ports]:
                raise ValueError(f"wireload: cell {cell} has no {GROUND} port")
            out.append(f"* estimated wire loads, {FF_PER_TERMINAL} fF a terminal and at least {MINIMUM_FF} fF")
            for net in sorted(counts):
                farads = max(MINIMUM_FF, FF_PER_TERMINAL * counts[net])
                label = re.sub(r"[^A-Za-z0-9_]", "_", net)
                out.append(f"Cw_{label} {net} {GROUND} {farads:g}f")
            cell = None
        elif cell is not None and stripped and stripped[0] not in "*.":
            for node in device_nodes(stripped):
                if node.lower() not in SUPPLIES:
                    counts[node] = counts.get(node, 0) + 1
        out.append(line)
    if not any(l.strip().lower().startswith(".subckt") for l in out):
        raise ValueError("wireload: no .subckt found")
    if cell is not None:
        raise ValueError(f"wireload: {cell} has no .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: wireload.py RAW_NETLIST OUT_NETLIST")
    with open(argv[1]) as handle:
        text = handle.read()
    result = add_wire_loads(text)
    with open(argv[2], "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main(sys.argv)
