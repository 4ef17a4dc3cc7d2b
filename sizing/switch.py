#!/usr/bin/env python3
"""Transmission-gate on-resistance and delay tables of sg13_hv"""
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

# Slow devices at 105 C and 3.0 V are not a locked corner, but they give the
# highest mid-rail on-resistance, so the tables carry them as a crossing.
CROSSINGS = {"ss_hot": dict(mos="ss", res="wcs", cap="wcs", temp=105, vdd=3.0, vddd=1.08)}
CORNERS = {**kit.CORNERS, **CROSSINGS}

LENGTH_UM = 0.45
WIDTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
VIN_STEP = 0.05
PROBE_V = 1e-3
CAP_FREQ = 1e6

# tree path for the delay table
LEVELS = 8
REF_LOAD = 1e-12
SOURCE_OHMS = 6e3
STEPS = [("full_rise", 0.25, 2.75), ("full_fall", 2.75, 0.25),
         ("half_rise", 0.25, 1.5), ("half_fall", 2.75, 1.5)]
SETTLE_V = 1.22e-3

# Widths grow by sqrt(2) a level, as 1/sqrt(gate count), which gives the least
# total gate width for a given path resistance.
TAPER = 2 ** 0.5
LEAF_WN_UM = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0]
P_RATIOS = [2.0, 3.0, 4.0]

# wire estimate of the tree floorplan
LEAF_PITCH_UM = 4.0
WIRE_F_PER_UM = 0.15e-15
VIA_F = 1e-15


def wire_load(level):
    """Estimated wire capacitance of a tree node whose children are 2**(level-1) leaves apart."""
    return VIA_F + WIRE_F_PER_UM * LEAF_PITCH_UM * 2 ** (level - 1)


def level_widths(wn, wp, taper=TAPER):
    """Widths of each level, leaves first and root last, rounded to 0.05 um."""
    return [(round(wn * taper ** k * 20) / 20, round(wp * taper ** k * 20) / 20)
            for k in range(LEVELS)]


def header(corner):
    """Model libraries of a locked corner or of a crossing."""
    return kit.header(corner if corner in kit.CORNERS else CROSSINGS[corner])


def fingers(width):
    """Gate fingers of a switch device, at most 10 um each."""
    return max(1, math.ceil(width / 10.0 - 1e-9))


def device(kind, name, drain, source, on, width):
    """One hv switch device with its gate at the on or off level."""
    size = f"w={width}u l={LENGTH_UM}u ng={fingers(width)}"
    if kind == "nmos":
        gate = "vdd" if on else "0"
        return f"X{name} {drain} {gate} {source} 0 sg13_hv_nmos {size}"
    gate = "0" if on else "vdd"
    return f"X{name} {drain} {gate} {source} vdd sg13_hv_pmos {size}"


def conductance(corner, folder):
    """Small-signal on-conductance of each device against its channel voltage."""
    vdd = CORNERS[corner]["vdd"]
    lines = [f"switch on-conductance at {corner}", header(corner),
             "Vdd vdd 0 {vdd}", "Vin a 0 0"]
    probes = []
    for kind in ("nmos", "pmos"):
        for index, width in enumerate(WIDTHS_UM):
            tag = f"{kind[0]}{index}"
            lines.append(f"Vp{tag} d{tag} a {PROBE_V}")
            lines.append(device(kind, tag, f"d{tag}", "a", True, width))
            probes.append((kind, width, f"i(Vp{tag})"))
    lines += [".control", f"dc Vin 0 {vdd:.3f} {VIN_STEP}",
              "wrdata conductance.txt " + " ".join(p[2] for p in probes),
              ".endc", ".end"]
    kit.run("\n".join(lines), folder, "conductance")
    rows = []
    for line in filter(None, (Path(folder) / "conductance.txt").read_text().split("\n")):
        cols = [float(x) for x in line.split()]
        vin = round(cols[0], 4)
        for (kind, width, _), current in zip(probes, cols[1::2]):
            g = abs(current) / PROBE_V
            rows.append(dict(corner=corner, device=kind, w_um=width, vin=vin,
                             g=g, r_on=1 / g if g > 0 else math.inf))
    return rows


def capacitance(corner, folder):
    """Terminal capacitance of each device, off (one side) and on (both sides tied)."""
    vdd = CORNERS[corner]["vdd"]
    rows = []
    for vin in (0.25, vdd / 2, 2.75):
        lines = [f"switch capacitance at {corner}", header(corner),
                 "Vdd vdd 0 {vdd}", f"Vin a 0 {vin} ac 1", f"Vfar far 0 {vin}"]
        probes = []
        for kind in ("nmos", "pmos"):
            for index, width in enumerate(WIDTHS_UM):
                tag = f"{kind[0]}{index}"
                lines.append(f"Vf{tag} f{tag} a 0")
                lines.append(device(kind, f"f{tag}", f"f{tag}", "far", False, width))
                lines.append(f"Vo{tag} o{tag} a 0")
                lines.append(device(kind, f"o{tag}", f"o{tag}", f"o{tag}", True, width))
                probes.append((kind, width, "off", f"i(Vf{tag})"))
                probes.append((kind, width, "on", f"i(Vo{tag})"))
        lines += [".control", f"ac lin 1 {CAP_FREQ} {CAP_FREQ}",
                  "wrdata capacitance.txt " + " ".join(f"imag({p[3]})" for p in probes),
                  ".endc", ".end"]
        kit.run("\n".join(lines), folder, "capacitance")
        cols = [float(x) for x in
                (Path(folder) / "capacitance.txt").read_text().split("\n")[0].split()]
        for (kind, width, state, _), current in zip(probes, cols[1::2]):
            rows.append(dict(corner=corner, device=kind, w_um=width, state=state,
                             vin=round(vin, 3), c=abs(current) / (2 * math.pi * CAP_FREQ)))
    return rows


def gate(name, left, right, on, wn, wp):
    """Transmission gate, on or off."""
    return [device("nmos", f"n{name}", left, right, on, wn),
            device("pmos", f"p{name}", left, right, on, wp)]


def delay(corner, folder, designs):
    """Settling of one tree path (eight gates, off siblings, wire loads) into the REF load."""
    vdd = CORNERS[corner]["vdd"]
    rows = []
    for wn, wp in designs:
        widths = level_widths(wn, wp)
        for step, start, final in STEPS:
            lines = [f"tree path delay at {corner}", header(corner),
                     ".option method=gear reltol=1e-4",
                     "Vdd vdd 0 {vdd}",
                     f"Vtap src 0 pwl(0 {start} 10n {start} 11n {final})",
                     f"Rtap src n0 {SOURCE_OHMS}",
                     f"Vside side 0 {vdd / 2}"]
            for level, (level_wn, level_wp) in enumerate(widths):
                lines += gate(f"on{level}", f"n{level}", f"n{level + 1}", True,
                              level_wn, level_wp)
                if level < LEVELS - 1:
                    lines += gate(f"off{level}", f"n{level + 1}", "side", False,
                                  level_wn, level_wp)
                    lines.append(f"Cw{level} n{level + 1} 0 {wire_load(level + 1)}")
            lines.append(f"Cref n{LEVELS} 0 {REF_LOAD}")
            edge = final - SETTLE_V if final > start else final + SETTLE_V
            lines += [".control", "tran 0.2n 500n",
                      f"meas tran settle when v(n{LEVELS})={edge} cross=last",
                      "if settle > 0",
                      "  echo \"found = $&settle\"",
                      "end",
                      ".endc", ".end"]
            found = kit.values(kit.run("\n".join(lines), folder, "delay"))
            if "found" not in found:
                raise RuntimeError(f"no settling event for {wn}/{wp} {step} at {corner}")
            rows.append(dict(corner=corner, wn_um=wn, wp_um=wp, step=step,
                             t_settle_ns=round((found["found"] - 10e-9) * 1e9, 2)))
            print(f"  {corner} leaf {wn}/{wp} um {step}: "
                  f"{rows[-1]['t_settle_ns']:.1f} ns", flush=True)
    return rows


def write(rows, target):
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {target} ({len(rows)} rows)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "sizing"))
    parser.add_argument("--designs", default="",
                        help="leaf nMOS/pMOS widths for the delay table, as 1/3,1.5/4.5 (um)")
    args = parser.parse_args()
    out = Path(args.out)
    designs = [(wn, wn * ratio) for wn in LEAF_WN_UM for ratio in P_RATIOS]
    if args.designs:
        designs = [tuple(float(x) for x in item.split("/")) for item in args.designs.split(",")]
    ron, cap, settle = [], [], []
    for corner in CORNERS:
        folder = out / "runs" / f"switch_{corner}"
        print(f"on-conductance at {corner}", flush=True)
        ron += conductance(corner, folder)
        print(f"terminal capacitance at {corner}", flush=True)
        cap += capacitance(corner, folder)
        print(f"path settling at {corner}", flush=True)
        settle += delay(corner, folder, designs)
    write(ron, out / "switch_ron.csv")
    write(cap, out / "switch_cap.csv")
    write(settle, out / "switch_delay.csv")


if __name__ == "__main__":
    main()
