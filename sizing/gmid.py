#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos"""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

LENGTHS_UM = [0.45, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 1.0
FIELDS = ["l_um", "vgs", "id", "gm", "gds", "cgg", "vth", "vdsat",
          "sfl", "sid", "gm_id", "id_w", "ft", "gain", "vn_flicker_10k_area", "vn_thermal"]


def sweep(device, corner, folder):
    """DC sweep of |VGS| at |VDS| = 1 V for every length, one ngspice run."""
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm1.nsg13_hv_{device}"
    names = ["ids", "gm", "gds", "cgg", "vth", "vdss", "sfl", "sid"]
    saves = " ".join(f"@{inst}[{name}]" for name in names)
    body = []
    for index, length in enumerate(LENGTHS_UM):
        body += [
            f"alterparam lsweep={length}u",
            "reset",
            f"save {saves}",
            f"dc vg 0 {sign * 3.3} {sign * 0.025}",
            f"wrdata sweep_{index}.txt {' '.join(f'@{inst}[{n}]' for n in names)}",
        ]
    deck = "\n".join([
        f"gm/ID sweep of sg13_hv_{device}",
        kit.header(corner),
        ".param lsweep=1u",
        f"XM1 d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={{lsweep}}",
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
        ".control",
        *[line for line in body if line],
        ".endc",
        ".end",
    ])
    kit.run(deck, folder, f"gmid_{device}")
    rows = []
    step = 0.025
    for index, length in enumerate(LENGTHS_UM):
        lines = (Path(folder) / f"sweep_{index}.txt").read_text().split("\n")
        for count, line in enumerate(filter(None, lines)):
            cols = [float(x) for x in line.split()]
            # wrdata gives x,y pairs for every vector
            ids, gm, gds, cgg, vth, vdsat, sfl, sid = cols[1::2]
            vgs = round(count * step, 4)
            ids = abs(ids)
            if ids < 1e-12 or gm <= 0:
                continue
            area = WIDTH_UM * length * 1e-12
            rows.append(dict(
                l_um=length, vgs=vgs, id=ids, gm=gm, gds=abs(gds), cgg=cgg,
                vth=abs(vth), vdsat=abs(vdsat), sfl=sfl, sid=sid,
                gm_id=gm / ids, id_w=ids / (WIDTH_UM * 1e-6),
                ft=gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0,
                gain=gm / abs(gds) if gds else 0.0,
                vn_flicker_10k_area=(sfl / 1e4) ** 0.5 / gm * area ** 0.5,
                vn_thermal=sid ** 0.5 / gm,
            ))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=kit.CORNERS)
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "sizing"))
    args = parser.parse_args()
    out = Path(args.out)
    for device in ("nmos", "pmos"):
        print(f"sweeping sg13_hv_{device} at {args.corner}", flush=True)
        rows = sweep(device, args.corner, out / "runs" / f"{device}_{args.corner}")
        target = out / f"gmid_hv_{device}_{args.corner}.csv"
        with target.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in FIELDS})
        print(f"wrote {target} ({len(rows)} points)")


if __name__ == "__main__":
    main()
