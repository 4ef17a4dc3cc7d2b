#!/usr/bin/env python3
"""Decks of the level shifter benches: power-up and hold

Both decks hold the same 11 power-on resets and 209 shifters, 19 to a reset as in the core,
each input from its own unpowered kit inverter.
"""
import argparse
from pathlib import Path

GROUPS, BITS = 11, 19

HOLD_HEADER = """dogtap level shifter hold bench
* Written by benches/levelshift_decks.py (make decks).
* VDDA is up and VDDD is off, so no input drives a shifter, and each latch must keep the state
* it starts in: OUT high in every other shifter, OUT low in the rest. Eleven released power-on
* resets drive 19 shifters each, as in the core, and every device draws its own mismatch.

* supplies, with the core supply off
VDDA vdda 0 {vdd}
VDDD vddd 0 0

* power-on resets
"""

POWERUP_HEADER = """dogtap level shifter power-up bench
* Written by benches/levelshift_decks.py (make decks).
* VDDA ramps in 10 ms with VDDD off. Eleven power-on resets drive 19 shifters each, as in
* the core, and every device draws its own mismatch.

.param tramp=10m

* supplies, with the core supply held off
VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VDDD vddd 0 0

* power-on resets
"""

POWERUP_CONTROL = """
* The truncation tolerance is tightened, because otherwise the time step collapses
* at the release of some resets at ss_cold.
* KLU solver: it halves the run time of this deck against Sparse 1.3, with the same shifter counts
.option klu
.option method=gear reltol=1e-4 trtol=1
.control
* save the nodes read below
save v(vdda)
foreach group 0 1 2 3 4 5 6 7 8 9 10
  save v(porb{$group})
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    save v(out{$group}_{$bit})
  end
end

* Hold the step to 2 us. With 10 us the solver steps over the onset of a release edge
* in 0.16 us, and Newton lands some latches of that reset in their other state. At 2 us the
* step across every edge is a few nanoseconds.
tran 5u 10m 0 2u

* count the outputs high at the end of the ramp
let last = length(time) - 1
let threshold = v(vdda)[last] / 2
let high = 0
foreach group 0 1 2 3 4 5 6 7 8 9 10
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let high = high + (v(out{$group}_{$bit})[last] gt threshold)
  end
end
echo "shifters_high = $&high"

* find the release level of each reset and the time step across its edge
let half = v(vdda) / 2
let releases = vector(11)
let steps = vector(11)
let index = 0
foreach group 0 1 2 3 4 5 6 7 8 9 10
  unlet release_at
  meas tran release_at when v(porb{$group})=half rise=last
  let lower = 0
  let upper = last
  while upper - lower > 1
    let middle = floor((lower + upper) / 2)
    if time[middle] < release_at
      let lower = middle
    else
      let upper = middle
    end
  end
  let releases[index] = v(vdda)[upper]
  let steps[index] = time[upper] - time[lower]
  let release_level = v(vdda)[upper]
  echo "reset $group released at $&release_level V"
  let index = index + 1
end
let release_low = vecmin(releases)
let release_high = vecmax(releases)
let release_step = vecmax(steps) * 1e9
echo "por_release_low_v = $&release_low"
echo "por_release_high_v = $&release_high"
echo "release_step_ns = $&release_step"
.endc
.end
"""

HOLD_CONTROL = """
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


def circuit(header):
    """The deck's header, the resets and the shifters, as lines, and the shifter names."""
    lines = [header.rstrip("\n")]
    for group in range(GROUPS):
        lines.append(f"XPOR{group} porb{group} vdda 0 por")
    lines += ["", "* shifters, each input from its own unpowered kit inverter"]
    names = []
    for group in range(GROUPS):
        for bit in range(BITS):
            name = f"{group}_{bit}"
            names.append(name)
            lines.append(f"XIN{name} in{name} 0 vddd 0 sg13g2_inv_1")
            lines.append(f"XLS{name} in{name} out{name} outb{name} porb{group} vddd vdda 0 levelshift")
    return lines, names


def powerup(path):
    lines, names = circuit(POWERUP_HEADER)
    lines.append(POWERUP_CONTROL.rstrip("\n"))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}: {len(names)} shifters")


def hold(path):
    lines, names = circuit(HOLD_HEADER)
    lines += ["", "* starting states, OUT high in every other shifter"]
    saves, counts, high_count = [], [], 0
    for index, name in enumerate(names):
        high = index % 2 == 0
        high_count += high
        qb, q = ("0", "{vdd}") if high else ("{vdd}", "0")
        lines.append(f".ic v(xls{name}.qb)={qb} v(xls{name}.q)={q}")
        saves += [f"v(out{name})", f"v(xls{name}.qb)"]
        counts.append(COUNT.format(name=name, sense="lt" if high else "gt"))
        if high:
            counts.append(WORST)
    lines.append(HOLD_CONTROL.format(saves=" ".join(saves), counts="\n".join(counts)).rstrip("\n"))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}: {len(names)} shifters, {high_count} holding OUT high")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("powerup", type=Path, help="power-up deck to write")
    parser.add_argument("hold", type=Path, help="hold deck to write")
    args = parser.parse_args()
    powerup(args.powerup)
    hold(args.hold)


if __name__ == "__main__":
    main()
