#!/usr/bin/env python3
"""Sizes and netlists of the resistor string and its switch trees"""
import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
import switch

SIZING = kit.ROOT / "build" / "sizing"
SPICE = kit.ROOT / "spice"
NOISE_BENCH = kit.ROOT / "benches" / "rppd_unit.sp"

# string unit and the kit's rppd figures
UNITS = 256
UNIT_OHMS = 93.75
REF_OHMS = 50.0
VREFL, VREFH = 0.25, 2.75
SHEET_OHMS = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0, "ss_hot": 286.0}
CONTACT_OHM_UM = 35.0
WIDTH_OFFSET_UM = 0.012
SMM_RSH = 1.5
SMM_WL = 0.01
TC1_BODY, TC1_CONTACT = 170e-6, -950e-6
LENGTH_GRID_UM = 0.005
UNIT_WIDTHS_UM = range(1, 13)

# The architecture carries 0.5 % per unit. Size for 0.4 % so that a 30-sample
# run, which scatters sigma by about 13 %, still reads inside it.
SIGMA_TARGET = 0.4

# path resistance: 20 kOhm budget, less 10 % for extraction at the locked corners
PATH_BUDGET = 20e3
PATH_TARGET = 18e3
SETTLE_BUDGET_NS = 300.0
LEAK_BUDGET_V = 0.24e-3
TAP_WIRE_F = 2e-15
TREE_WIDTH_UM = 128 * switch.LEAF_PITCH_UM
LEVEL_COUNT = [128, 64, 32, 16, 8, 4, 2, 1]


def unit_length(width):
    """Drawn length of a unit of UNIT_OHMS at typical, on the layout grid."""
    body = UNIT_OHMS - 2 * CONTACT_OHM_UM / width
    length = body * (width + WIDTH_OFFSET_UM) / SHEET_OHMS["tt"]
    return round(round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM, 3)


def unit_ohms(width, length, corner="tt"):
    temp = switch.CORNERS[corner]["temp"] - 27
    body = SHEET_OHMS[corner] * length / (width + WIDTH_OFFSET_UM) * (1 + TC1_BODY * temp)
    return body + 2 * CONTACT_OHM_UM / width * (1 + TC1_CONTACT * temp)


def unit_sigma(width, length):
    """Relative sigma (%) of one unit: sheet, width and length terms of r3_cmc, contacts fixed."""
    body = SHEET_OHMS["tt"] * length / (width + WIDTH_OFFSET_UM)
    share = body / unit_ohms(width, length)
    sheet = SMM_RSH / math.sqrt(length * width)
    across = 100 * SMM_WL / math.sqrt(length) / width
    along = 100 * SMM_WL / math.sqrt(width) / length
    return share * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def string_thevenin(unit, corner, vin):
    """Source resistance of the tap at vin, references included."""
    total = UNITS * unit_ohms(unit[0], unit[1], corner)
    share = (vin - VREFL) / (VREFH - VREFL)
    low, high = total * share + REF_OHMS, total * (1 - share) + REF_OHMS
    return low * high / (low + high)


def read_csv(name):
    path = SIZING / name
    if not path.exists():
        sys.exit(f"{path} is missing: run sizing/switch.py first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def load_conductance():
    """Per-micron on-conductance by corner, device, width and channel voltage."""
    table = defaultdict(dict)
    for row in read_csv("switch_ron.csv"):
        key = (row["corner"], row["device"], float(row["w_um"]))
        table[key][round(float(row["vin"]), 3)] = float(row["g"]) / float(row["w_um"])
    return table


def conductance(table, corner, device, width, vin):
    """On-conductance of one device, interpolated in width between the swept ones."""
    widths = sorted({key[2] for key in table if key[:2] == (corner, device)})
    lower = max([w for w in widths if w <= width] or [widths[0]])
    upper = min([w for w in widths if w >= width] or [widths[-1]])
    per_um = table[(corner, device, lower)][vin]
    if upper != lower:
        share = (width - lower) / (upper - lower)
        per_um += share * (table[(corner, device, upper)][vin] - per_um)
    return per_um * width


def path_resistance(table, widths, corner, vin):
    return sum(1 / (conductance(table, corner, "nmos", wn, vin) +
                    conductance(table, corner, "pmos", wp, vin)) for wn, wp in widths)


def worst_path(table, widths, unit, corners):
    """Largest tap plus tree resistance over the corners and the tap voltages."""
    worst = (0.0, None, None, 0.0)
    for corner in corners:
        for vin in sorted(table[(corner, "nmos", 1.0)]):
            if VREFL - 1e-6 <= vin <= VREFH + 1e-6:
                tree = path_resistance(table, widths, corner, vin)
                total = tree + string_thevenin(unit, corner, vin)
                if total > worst[0]:
                    worst = (total, corner, vin, tree)
    return worst


def tree_area(widths):
    return sum(count * (wn + wp) for count, (wn, wp) in zip(LEVEL_COUNT, widths))


def load_capacitance():
    """Terminal capacitance per micron by corner, device and state, at mid-rail."""
    table = defaultdict(list)
    for row in read_csv("switch_cap.csv"):
        if 1.0 < float(row["vin"]) < 2.0:
            key = (row["corner"], row["device"], row["state"])
            table[key].append(float(row["c"]) / float(row["w_um"]))
    return {key: max(values) for key, values in table.items()}


def off_leakage_per_um(device):
    """Drain current at VGS = 0 and VDS = 1 V at ff_hot, per micron, from the gm/ID table."""
    path = SIZING / f"gmid_hv_{device}_ff_hot.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run sizing/gmid.py --corner ff_hot first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == switch.LENGTH_UM]
    row = min(rows, key=lambda row: float(row["vgs"]))
    return float(row["id_w"]) * 1e-6


# netlist text
def header(title):
    return [f"* {title}", "* written by sizing/size_string.py", ""]


def wrap(head, names, per_line=20):
    """A long node list on continuation lines."""
    lines = [head]
    for start in range(0, len(names), per_line):
        lines.append("+ " + " ".join(names[start:start + per_line]))
    return lines


def transistor(name, drain, gate, source, device, width, reason=""):
    bulk = "VSSA" if device == "nmos" else "VDDA"
    line = (f"X{name} {drain} {gate} {source} {bulk} sg13_hv_{device} "
            f"w={width:g}u l={switch.LENGTH_UM:g}u ng={switch.fingers(width)}")
    return line + (f" ; {reason}" if reason else "")


def transmission_gate(name, left, right, on_high, on_low, widths, reasons=("", "")):
    """nMOS gate on_high and pMOS gate on_low, so the gate conducts while on_high is high."""
    wn, wp = widths
    return [transistor(f"N{name}", left, on_high, right, "nmos", wn, reasons[0]),
            transistor(f"P{name}", left, on_low, right, "pmos", wp, reasons[1])]


def write_rstring(width, length, sigma):
    lines = header("resistor string")
    lines += wrap(".subckt rstring", [f"T{k}" for k in range(UNITS + 1)] + ["VSSA"])
    lines += ["", "* units, terminal 1 toward the higher tap"]
    for k in range(1, UNITS + 1):
        reason = (f"{unit_ohms(width, length):.2f} Ohm for 24 kOhm, sigma {sigma:.2f} %"
                  " for the pin error budget" if k == 1 else "")
        lines.append(f"XR{k} T{k} T{k - 1} VSSA rppd w={width:g}u l={length:g}u b=0"
                     + (f" ; {reason}" if reason else ""))
    lines += ["", "* tap wires to the tree leaves"]
    for k in range(UNITS + 1):
        lines.append(f"XC{k} T{k} VSSA cparasitic c={TAP_WIRE_F * 1e15:g}f")
    lines += ["", ".ends rstring", ""]
    (SPICE / "rstring.spice").write_text("\n".join(lines))


def tree_lines(widths, reasons):
    """Body of the 128-leaf tree. The leaves are level 0, and n{k}_{j} is node j of level k."""
    def node(level, index):
        return f"T{index}" if level == 0 else ("TOP" if level == 7 else f"n{level}_{index}")

    lines = []
    for level in range(7):
        lines += ["", f"* level {level + 1}, select A{level}"]
        for index in range(128 >> level):
            parent = node(level + 1, index // 2)
            high, low = ((f"AB{level}", f"A{level}") if index % 2 == 0
                         else (f"A{level}", f"AB{level}"))
            lines += transmission_gate(f"{level + 1}_{index}", node(level, index), parent,
                                       high, low, widths[level],
                                       reasons[level] if index == 0 else ("", ""))
    lines += ["", "* root"]
    lines += transmission_gate("root", "TOP", "OUT", "EN", "ENB", widths[7], reasons[7])

    lines += ["", "* node wires"]
    for level in range(1, 8):
        for index in range(128 >> level):
            name = node(level, index)
            load = switch.wire_load(level) * 1e15
            lines.append(f"XC{name} {name} VSSA cparasitic c={load:g}f")
    lines += ["", "* select line wires"]
    line_load = switch.WIRE_F_PER_UM * TREE_WIDTH_UM * 1e15
    for level in range(7):
        for name in (f"A{level}", f"AB{level}"):
            lines.append(f"XC{name} {name} VSSA cparasitic c={line_load:g}f")
    return lines


def write_tree7(widths, reasons):
    taps = [f"T{k}" for k in range(128)]
    select = [f"A{k}" for k in range(7)] + [f"AB{k}" for k in range(7)]
    lines = header("128-leaf switch tree")
    lines += wrap(".subckt tree7", taps + ["OUT"] + select + ["EN", "ENB", "VDDA", "VSSA"])
    lines += tree_lines(widths, reasons)
    lines += ["", ".ends tree7", ""]
    (SPICE / "tree7.spice").write_text("\n".join(lines))


def write_tree_even(widths, top_widths, reasons):
    taps = [f"T{2 * k}" for k in range(129)]
    select = [f"A{k}" for k in range(8)] + [f"AB{k}" for k in range(8)]
    inner_select = [f"A{k}" for k in range(7)] + [f"AB{k}" for k in range(7)]
    lines = header("even switch tree")
    lines += wrap(".subckt tree_even", taps + ["REF0"] + select + ["VDDA", "VSSA"])
    lines += ["", "* taps 0 to 254, root on while A7 is low"]
    lines += wrap("Xtree", taps[:-1] + ["REF0"] + inner_select
                  + ["AB7", "A7", "VDDA", "VSSA", "tree7"])
    lines += ["", "* tap 256 while A7 is high"]
    lines += transmission_gate("256", "T256", "REF0", "A7", "AB7", top_widths, reasons)
    line_load = switch.WIRE_F_PER_UM * TREE_WIDTH_UM * 1e15
    lines += ["", "* select line wires",
              f"XCA7 A7 VSSA cparasitic c={line_load:g}f",
              f"XCAB7 AB7 VSSA cparasitic c={line_load:g}f",
              "", ".ends tree_even", ""]
    (SPICE / "tree_even.spice").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-write", action="store_true", help="print the sizes only")
    args = parser.parse_args()

    # string unit
    print("string unit", flush=True)
    fitting = [w for w in UNIT_WIDTHS_UM if unit_sigma(w, unit_length(w)) <= SIGMA_TARGET]
    if not fitting:
        sys.exit(f"no unit width reaches {SIGMA_TARGET} %")
    width = fitting[0]
    length = unit_length(width)
    sigma = unit_sigma(width, length)
    unit = (width, length)
    ohms = unit_ohms(width, length)
    print(f"  rppd w={width} um l={length:.3f} um: {ohms:.2f} Ohm, {UNITS * ohms / 1e3:.2f} kOhm"
          f" in all, sigma {sigma:.3f} % (pin error: string 1.2 mV at 0.5 %)", flush=True)
    for corner in switch.CORNERS:
        mid = string_thevenin(unit, corner, (VREFL + VREFH) / 2)
        print(f"  {corner}: unit {unit_ohms(width, length, corner):.2f} Ohm,"
              f" mid-scale tap {mid / 1e3:.2f} kOhm", flush=True)

    # check the noise bench against the unit
    bench = re.search(r"wunit=([\d.]+)u\s+lunit=([\d.]+)u", NOISE_BENCH.read_text())
    if not bench or not (math.isclose(float(bench.group(1)), width)
                         and math.isclose(float(bench.group(2)), length)):
        sys.exit(f"{NOISE_BENCH.name} must carry wunit={width:g}u lunit={length:g}u")

    # tree widths
    print("switch trees", flush=True)
    table = load_conductance()
    candidates = []
    for wn in switch.LEAF_WN_UM:
        for ratio in switch.P_RATIOS:
            widths = switch.level_widths(wn, wn * ratio)
            worst = worst_path(table, widths, unit, kit.CORNERS)
            crossing = worst_path(table, widths, unit, switch.CROSSINGS)
            candidates.append((tree_area(widths), wn, wn * ratio, widths, worst, crossing))
            print(f"  leaf {wn}/{wn * ratio:g} um: gate width {tree_area(widths):.0f} um,"
                  f" worst path {worst[0] / 1e3:.1f} kOhm at {worst[1]} {worst[2]:.2f} V,"
                  f" {crossing[0] / 1e3:.1f} kOhm at {crossing[1]} {crossing[2]:.2f} V",
                  flush=True)
    fitting = [c for c in candidates if c[4][0] <= PATH_TARGET and c[5][0] <= PATH_BUDGET]
    if not fitting:
        sys.exit(f"no tree keeps the path under {PATH_TARGET / 1e3:.0f} kOhm")
    area, wn, wp, widths, worst, crossing = min(fitting, key=lambda c: c[0])
    print(f"  chosen leaf {wn}/{wp:g} um, {area:.0f} um of gate width a tree", flush=True)
    print(f"  worst tap plus tree {worst[0] / 1e3:.2f} kOhm (tree {worst[3] / 1e3:.2f})"
          f" at {worst[1]}, {worst[2]:.2f} V (REF node: at most {PATH_BUDGET / 1e3:.0f} kOhm)",
          flush=True)
    print(f"  crossing {crossing[1]}: {crossing[0] / 1e3:.2f} kOhm at {crossing[2]:.2f} V",
          flush=True)
    for level, (level_wn, level_wp) in enumerate(widths):
        print(f"  level {level + 1 if level < 7 else 'root'}: nMOS {level_wn:g} um,"
              f" pMOS {level_wp:g} um, {LEVEL_COUNT[level]} gates", flush=True)

    # settling from the delay table
    settle = [row for row in read_csv("switch_delay.csv")
              if float(row["wn_um"]) == wn and float(row["wp_um"]) == wp]
    if not settle:
        sys.exit(f"no delay rows for leaf {wn}/{wp}: run sizing/switch.py --designs {wn}/{wp}")
    slowest = max(settle, key=lambda row: float(row["t_settle_ns"]))
    print(f"  path settling {float(slowest['t_settle_ns']):.0f} ns worst ({slowest['corner']},"
          f" {slowest['step']}, 6 kOhm tap, 1 pF) (REF node: {SETTLE_BUDGET_NS:.0f} ns)",
          flush=True)

    # REF0 switch load: root on, tap-256 gate off
    caps = load_capacitance()
    ref_load = max(caps[(corner, "nmos", "on")] * widths[7][0] / 2
                   + caps[(corner, "pmos", "on")] * widths[7][1] / 2
                   + caps[(corner, "nmos", "off")] * widths[0][0]
                   + caps[(corner, "pmos", "off")] * widths[0][1] for corner in kit.CORNERS)
    print(f"  switch load on REF0 {ref_load * 1e15:.0f} fF, half of the root channel counted"
          " (REF node: at most 2 pF with the buffer)", flush=True)

    # leakage bound from the off siblings along the path and the tap-256 gate
    off_gates = widths[:7] + [widths[0]]
    leak = sum(off_leakage_per_um("nmos") * level_wn + off_leakage_per_um("pmos") * level_wp
               for level_wn, level_wp in off_gates)
    ff_path = max(path_resistance(table, widths, "ff_hot", vin)
                  + string_thevenin(unit, "ff_hot", vin)
                  for vin in sorted(table[("ff_hot", "nmos", 1.0)]) if VREFL <= vin <= VREFH)
    print(f"  off leakage into the path {leak * 1e9:.2f} nA at ff_hot and 1 V, REF error"
          f" {leak * ff_path * 1e3:.4f} mV (leakage: {LEAK_BUDGET_V * 1e3:.2f} mV)", flush=True)

    if args.no_write:
        return

    # netlists
    sigma = unit_sigma(width, length)
    write_rstring(width, length, sigma)
    ratio = wp / wn
    reasons = [(f"1/sqrt(gate count {LEVEL_COUNT[k]}) taper, path {worst[0] / 1e3:.1f} kOhm"
                f" at {worst[1]} (REF node 20 kOhm)",
                f"{ratio:g} x nMOS, carries the path alone near REFH") for k in range(8)]
    write_tree7(widths, reasons)
    write_tree_even(widths, widths[0],
                    ("leaf size, the only gate on its path, small for leakage into REF0",
                     f"{ratio:g} x nMOS, conducts alone at REFH"))
    gates = 2 * (sum(LEVEL_COUNT[:7]) + 1) + 1
    print(f"wrote spice/rstring.spice, spice/tree7.spice, spice/tree_even.spice"
          f" ({gates} transmission gates with the odd tree)", flush=True)


if __name__ == "__main__":
    main()
