#!/usr/bin/env python3
"""Logic synthesis to sg13g2_stdcell and SPICE netlists"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
MODULES = ["dogtap_register", "dogtap_decode"]


def kit_cells():
    """Pin order of every kit cell, from its SPICE subcircuit line."""
    pins = {}
    for line in CELL_SPICE.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match:
            pins[match.group(1)] = match.group(2).split()
    return pins


def kit_transistors():
    """Transistors of every kit cell as (drain, gate, source, kind)."""
    cells = {}
    name = None
    for line in CELL_SPICE.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1)
            cells[name] = []
        elif name and re.match(r"\.ends", line, re.I):
            name = None
        elif name and line[:1] in "Xx":
            words = line.split()
            kind = "p" if "pmos" in line else "n"
            cells[name].append((words[1], words[2], words[3], kind))
    return cells


def switch_level(transistors, values):
    """Level of every driven node of a static CMOS cell.

    A node that a rail reaches only through a device of the other kind sits a
    threshold short of that rail, 0.82 or 0.18 of the supply.
    """
    values = dict(values)
    changed = True
    while changed:
        changed = False
        links = {}
        for drain, gate, source, kind in transistors:
            if round(values.get(gate, -1)) == (1 if kind == "n" else 0):
                links.setdefault(drain, []).append((source, kind))
                links.setdefault(source, []).append((drain, kind))
        for rail, level, weak, strong_kind in (("VDD", 1, 0.82, "p"), ("VSS", 0, 0.18, "n")):
            for only_strong in (True, False):
                reached = {rail}
                frontier = [rail]
                while frontier:
                    node = frontier.pop()
                    for other, kind in links.get(node, ()):
                        if only_strong and kind != strong_kind:
                            continue
                        if other not in reached and other not in ("VDD", "VSS"):
                            reached.add(other)
                            frontier.append(other)
                for node in reached:
                    if node not in values:
                        values[node] = level if only_strong else weak
                        changed = True
    return values


def minterms(variables, table):
    """A 0/1 parameter expression from a truth table over the variables."""
    terms = []
    for combination, level in table.items():
        if level:
            factors = [variable if bit else f"(1 - {variable})"
                       for variable, bit in zip(variables, combination)]
            if level != 1:
                factors.insert(0, f"{level:g}")
            terms.append(" * ".join(factors) if factors else "1")
    return " + ".join(terms) if terms else "0"


def write_nodeset(module, design, instances, bit_name, pins, port_levels, target, parent, prefix):
    """Nodesets of every net and cell node from the levels at the inputs.

    The kit's transistor models carry no Newton limiting, so an operating
    point of the logic from zero costs thousands of iterations of the whole
    DAC. Starting every node at its logic level avoids that.
    """
    transistors = kit_transistors()
    known = {}
    for port, expressions in port_levels.items():
        for bit, expression in zip(design["ports"][port]["bits"], expressions):
            known[bit] = expression
    params = []
    nodesets = []
    done = set()
    pending = list(instances)
    while pending:
        progress = False
        for instance, cell in list(pending):
            kind = cell["type"]
            cell_inputs = [pin for pin in pins[kind] if pin not in ("VDD", "VSS", "X", "Y", "Q", "Q_N")]
            nets = {pin: cell["connections"][pin][0] for pin in cell["connections"]}
            given = [pin for pin in cell_inputs if nets[pin] in known]
            free = [pin for pin in cell_inputs if nets[pin] not in known]

            # truth table of every node over the given inputs, where the free ones don't matter
            nodes = {t[0] for t in transistors[kind]} | {t[2] for t in transistors[kind]} | set(pins[kind])
            nodes -= {"VDD", "VSS", *cell_inputs}

            # a floating node leaks toward the rail of the devices around it
            network = {}
            for drain, _, source, device in transistors[kind]:
                for node in (drain, source):
                    network.setdefault(node, set()).add(device)
            leak = {node: 1 if network.get(node) == {"p"} else 0 for node in nodes}
            tables = {}
            for index in range(2 ** len(cell_inputs)):
                levels_in = {pin: (index >> position) & 1 for position, pin in enumerate(cell_inputs)}
                levels = switch_level(transistors[kind], dict(levels_in, VDD=1, VSS=0))
                key = tuple(levels_in[pin] for pin in given)
                for node in sorted(nodes):
                    level = levels.get(node, leak[node])
                    table = tables.setdefault(node, {})
                    if table.get(key, level) != level:
                        table[key] = None
                    else:
                        table.setdefault(key, level)
            variables = [known[nets[pin]] for pin in given]

            for node, table in tables.items():
                if (instance, node) in done or None in table.values():
                    continue
                expression = minterms(variables, table)
                done.add((instance, node))
                progress = True
                if node in nets:
                    name = f"{module}_{bit_name[nets[node]].lower()}"
                    params.append(f".param {name} = {{{expression}}}")
                    known[nets[node]] = name
                else:
                    nodesets.append((f"{prefix}.{instance}.{node.lower()}", expression))
            if not free:
                pending.remove((instance, cell))
                progress = True
        if not progress:
            sys.exit(f"{module}: the logic has a loop that no input level breaks, no nodeset written")

    ports = {bit for port in design["ports"].values() for bit in port["bits"]}
    lines = [f"* nodesets of {module} from the code, written by synth/synth.py"]
    lines += params
    for bit, name in known.items():
        if name.startswith(module):
            # a port net takes the name of the net it joins one level up
            scope = parent if bit in ports else prefix
            lines.append(f".nodeset v({scope}.{bit_name[bit].lower()})={{vddd * {name}}}")
    lines += [f".nodeset v({node})={{vddd * ({expression})}}" for node, expression in nodesets]
    target.write_text("\n".join(lines) + "\n")


def synthesise(module, out):
    script = "; ".join([
        f"read_slang {ROOT / 'rtl' / (module + '.sv')}",
        f"synth -top {module} -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        f"tee -o {out / (module + '.stat')} stat -liberty {LIBERTY}",
        f"write_verilog -noattr {out / (module + '.v')}",
        f"write_json {out / (module + '.json')}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=env)
    if result.returncode != 0:
        sys.exit(f"yosys failed on {module}:\n{result.stdout}{result.stderr}")


def port_names(name, width):
    base = name.upper()
    return [base] if width == 1 else [f"{base}{index}" for index in range(width)]


def to_spice(module, out, pins):
    design = json.loads((out / (module + ".json")).read_text())["modules"][module]

    # name every bit
    bit_name = {}
    ports = []
    for name, port in design["ports"].items():
        names = port_names(name, len(port["bits"]))
        ports += names
        for bit, net in zip(port["bits"], names):
            if bit in bit_name:
                sys.exit(f"{module}: ports {bit_name[bit]} and {net} share a net")
            bit_name[bit] = net
    for name, net in design["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in bit_name:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                bit_name[bit] = f"n_{clean}_{index}"
    bit_name["0"] = "VSSD"
    bit_name["1"] = "VDDD"

    lines = [f"* {module}", f"* written by synth/synth.py from rtl/{module}.sv; do not edit",
             f".subckt {module} {' '.join(ports)} VDDD VSSD"]
    used = set()
    instances = [(f"x{index}", cell) for index, (_, cell) in enumerate(sorted(design["cells"].items()))]
    for instance, cell in instances:
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"{module}: cell {kind} has no SPICE subcircuit in the kit")
        used.add(kind)
        nets = []
        for pin in pins[kind]:
            if pin == "VDD":
                nets.append("VDDD")
            elif pin == "VSS":
                nets.append("VSSD")
            elif pin in cell["connections"]:
                nets.append(bit_name[cell["connections"][pin][0]])
            else:
                sys.exit(f"{module}: pin {pin} of {kind} is unconnected")
        lines.append(f"{instance} {' '.join(nets)} {kind}")
    lines.append(f".ends {module}")
    (out / (module + ".spice")).write_text("\n".join(lines) + "\n")
    # decode under a bench's dogtap_core, register under a bench's dogtap at reset
    if module == "dogtap_decode":
        levels = {"d": [f"bit(code, {index})" for index in range(10)]}
        write_nodeset(module, design, instances, bit_name, pins, levels,
                      out / "dogtap_decode_nodeset.inc", "xdut", "xdut.xdec")
    else:
        levels = {"din": [f"bit(c1, {index})" for index in range(10)],
                  "load": ["1"], "rst_n": ["0"], "clk": ["0"]}
        write_nodeset(module, design, instances, bit_name, pins, levels,
                      out / "dogtap_register_nodeset.inc", "xdut", "xdut.xreg")
    return used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pins = kit_cells()
    cells = set()
    for module in MODULES:
        print(f"synthesising {module}", flush=True)
        synthesise(module, out)
        cells |= to_spice(module, out, pins)
        print(f"wrote {out / (module + '.spice')}")
    (out / "cells.txt").write_text("\n".join(sorted(cells)) + "\n")
    print("kit cells used:", " ".join(sorted(cells)))


if __name__ == "__main__":
    main()
