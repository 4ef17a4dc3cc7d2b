#!/usr/bin/env python3
"""Level shifter hold bench"""
import argparse
from pathlib import Path

GROUPS, BITS = 11, 19

HEADER = """dogtap level shifter hold bench
* Written by benches/levelshift_hold.py (make decks).
* VDDA is up and VDDD is off, so no input drives a shifter, and each latch must keep the state
* it starts in: OUT high in every other shifter, OUT low in the rest. Eleven released power-on
* resets drive 19 shifters each, as in the core, and every device draws its own mismatch.

* supplies, with the core supply off
VDDA vdda 0 {vdd}
VDDD vddd 0 0

* power-on resets
"""

CONTROL = """
* The states are set with .ic, not .nodeset, because an operating point with nodesets falls
* back to gmin stepping at ss_cold and lands every latch at its metastable point.
.option klu
.option method=gear reltol=1e-4
.control
save v(vdda) i(vdda) {saves}
tran 1u 3m 0 20u

* count the shifters that left their state
let last = length(time) - 1
let threshold = v(vdda)[last] / 2
let lost = 0
let worst = 0
{counts}
let worst = worst * 1000
echo "shifters_lost = $&lost"
echo "qb_low_worst_mv = $&worst"
let supply = -i(vdda)[last] * 1e6
echo "hold_current_ua = $&supply"
.endc
.end
"""

COUNT = """let node = v(xls{name}.qb)[last]
let lost = lost + (v(out{name})[last] {sense} threshold)"""

WORST = """let worst = worst + (node - worst) * (node gt worst)"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    args = parser.parse_args()

    print(f"writing {args.deck}")
    lines = [HEADER.rstrip("\n")]
    for group in range(GROUPS):
        lines.append(f"XPOR{group} porb{group} vdda 0 por")

    # shifters and their inputs
    lines += ["", "* shifters, each input from its own unpowered kit inverter"]
    names, saves, counts = [], [], []
    for group in range(GROUPS):
        for bit in range(BITS):
            name = f"{group}_{bit}"
            names.append(name)
            lines.append(f"XIN{name} in{name} 0 vddd 0 sg13g2_inv_1")
            lines.append(f"XLS{name} in{name} out{name} outb{name} porb{group} vddd vdda 0 levelshift")

    # starting states
    lines += ["", "* starting states, OUT high in every other shifter"]
    for index, name in enumerate(names):
        high = index % 2 == 0
        qb, q = ("0", "{vdd}") if high else ("{vdd}", "0")
        lines.append(f".ic v(xls{name}.qb)={qb} v(xls{name}.q)={q}")
        saves += [f"v(out{name})", f"v(xls{name}.qb)"]
        counts.append(COUNT.format(name=name, sense="lt" if high else "gt"))
        if high:
            counts.append(WORST)

    lines.append(CONTROL.format(saves=" ".join(saves), counts="\n".join(counts)).rstrip("\n"))
    args.deck.write_text("\n".join(lines) + "\n")
    print(f"wrote {len(names)} shifters, {sum(1 for index in range(len(names)) if index % 2 == 0)} holding OUT high")


if __name__ == "__main__":
    main()
