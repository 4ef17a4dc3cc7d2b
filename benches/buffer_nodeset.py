#!/usr/bin/env python3
"""Nodesets of the bias cell and buffer from follower sweeps

The follower (bias cell, buffer, pin load) is swept over the output level at every locked
corner and at each of the supplies that the benches use (3.0, 3.3 and 3.6 V). Each node
becomes a piecewise-linear curve of the target level; the deck blends the corners by vddd,
which sets each locked corner apart, and interpolates linearly in vdd between supplies.
"""
import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit

BLOCKS = ["bias", "stage", "summer", "buffer"]
LOW, HIGH, STEP = 0.2, 2.8, 0.025

# supplies of the sweeps: both ends of the range and the typical value
SUPPLIES = [3.0, 3.3, 3.6]

# largest error of the piecewise-linear fit against the sweep, in volts
TOLERANCE = 0.002

# follower nets that the benches set elsewhere or that are sources here
SKIP = {"vdda", "level", "sel", "selb", "out", "load", "ref0", "ref1"}

DECK = """buffer follower sweep
{header}
{includes}

* follower at the pin, every stage on REF0, the taps behind a tree's resistance
VDDA vdda 0 {{vdd}}
VLEVEL level 0 {low}
RTAP0 level ref0 10k
RTAP1 level ref1 10k
VSEL sel 0 0
VSELB selb 0 {{vdd}}
XBIAS ibn ibp vdda 0 bias
XBUF ref0 ref1 sel sel sel sel selb selb selb selb out out ibn ibp vdda 0 buffer
RSERIES out load 100
RLOAD load 0 10k

.control
set filetype=ascii
dc VLEVEL {low} {high} {step}
write {raw} all
.endc
.end
"""


def read_raw(path):
    """Node voltages of an ascii rawfile by name, one value per sweep point."""
    lines = Path(path).read_text().splitlines()
    names, count, numbers = [], 0, []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Values:"):
            numbers = " ".join(lines[index + 1:]).split()
            break
    row = count + 1
    if not names or not numbers or len(numbers) % row:
        sys.exit(f"{path}: {len(numbers)} numbers for {count} variables")
    points = [numbers[k:k + row] for k in range(0, len(numbers), row)]
    return {name: [float(point[k + 1]) for point in points] for k, name in enumerate(names)}


def sweep(name, supply, folder):
    """Every node voltage of the follower over the levels at one corner and supply."""
    label = f"{name}_{supply:.1f}".replace(".", "v")
    raw = Path(folder) / f"{label}.raw"
    includes = "\n".join(f".include {kit.ROOT / 'spice' / block}.spice" for block in BLOCKS)
    corner = dict(kit.CORNERS[name], vdd=supply)
    deck = DECK.format(header=kit.header(corner), includes=includes, raw=raw.name,
                       low=LOW, high=HIGH, step=STEP)
    kit.run(deck, folder, label)
    found = read_raw(raw)
    levels = found.get("v(v-sweep)")
    expected = round((HIGH - LOW) / STEP) + 1
    if levels is None or len(levels) != expected or abs(levels[0] - LOW) > 1e-9:
        sys.exit(f"sweep at {label}: {raw} does not hold the {expected} levels")
    return {key[2:-1]: value for key, value in found.items() if key.startswith("v(")}


def parents():
    """Instance paths whose nets get nodesets: the bias cell, the buffer and its blocks."""
    paths = {"", "xbias", "xbuf"}
    for line in (kit.ROOT / "spice" / "buffer.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Xx" and words[-1] in BLOCKS:
            paths.add("xbuf." + words[0].lower())
    return paths


def simplify(levels, values):
    """Breakpoints of a piecewise-linear fit within TOLERANCE of every swept value."""
    kept = [0]
    start = 0
    while start < len(levels) - 1:
        end = start + 1
        while end + 1 < len(levels):
            trial = end + 1
            slope = (values[trial] - values[start]) / (levels[trial] - levels[start])
            if any(abs(values[start] + slope * (levels[k] - levels[start]) - values[k]) > TOLERANCE
                   for k in range(start + 1, trial)):
                break
            end = trial
        kept.append(end)
        start = end
    return [(levels[k], values[k]) for k in kept]


def curve(points):
    """The fit as a function of vtarget, flat beyond the swept levels.

    Each piece enters as a clamped term, because ngspice refuses a function call inside a
    conditional expression.
    """
    terms = [f"{points[0][1]:.4f}"]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        slope = (y1 - y0) / (x1 - x0)
        if abs(slope) * (x1 - x0) < 5e-5:
            continue
        terms.append(f"{slope:+.4f} * (min(max(vtarget, {x0:.3f}), {x1:.3f}) - {x0:.3f})")
    return " ".join(terms)


def hats(variable, points):
    """Weights of linear interpolation in a variable between points, flat beyond the ends.

    Each weight is 1 at its own point and 0 at its neighbours, so the weights sum to 1.
    """
    found = []
    for index, point in enumerate(points):
        rise = fall = None
        if index > 0:
            rise = f"({variable} - {points[index - 1]}) / {point - points[index - 1]:.4f}"
        if index < len(points) - 1:
            fall = f"({points[index + 1]} - {variable}) / {points[index + 1] - point:.4f}"
        if rise and fall:
            found.append(f"max(0, min({rise}, {fall}))")
        else:
            found.append(f"max(0, min(1, {rise or fall}))")
    return found


def rail(supply):
    """Name of the deck parameter that weights a swept supply, rail_30 for 3.0 V."""
    return f"rail_{round(supply * 10)}"


def supply_weights():
    """Linear interpolation in vdd between the swept supplies."""
    return dict(zip(SUPPLIES, hats("vdd", SUPPLIES)))


def weights(corners):
    """Blend of the corners by the logic supply, which sets each corner's vddd apart."""
    order = sorted(corners, key=lambda name: kit.CORNERS[name]["vddd"])
    supply = [kit.CORNERS[name]["vddd"] for name in order]
    if len(set(supply)) != len(supply):
        sys.exit("two corners share a vddd, so the blend can't tell them apart")
    return dict(zip(order, hats("vddd", supply)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target")
    parser.add_argument("--prefix", default="xdut", help="instance path of dogtap_core")
    args = parser.parse_args()
    corners = list(kit.CORNERS)
    cases = [(name, supply) for name in corners for supply in SUPPLIES]

    # sweep the follower at every corner and supply
    results = {}
    with tempfile.TemporaryDirectory(prefix="buffer_nodeset_") as scratch:
        for name, supply in cases:
            print(f"sweeping the follower at {name}, {supply} V", flush=True)
            results[name, supply] = sweep(name, supply, scratch)
    levels = results[cases[0]]["v-sweep"]
    inner = parents()
    nodes = sorted(node for node in set.intersection(*(set(result) for result in results.values()))
                   if node not in SKIP and node != "v-sweep" and node.rpartition(".")[0] in inner)

    # one piecewise-linear curve per corner, supply and node, weighted by vddd and vdd
    blends = weights(corners)
    rails = supply_weights()
    lines = [f"* nodesets of the bias cell and buffer under {args.prefix}, written by benches/buffer_nodeset.py",
             f"* from follower sweeps at {', '.join(corners)} and {', '.join(f'{s} V' for s in SUPPLIES)},",
             "* blended by vddd between corners and by vdd between supplies"]
    lines += [f".param blend_{name}={{{blends[name]}}}" for name in corners]
    lines += [f".param {rail(supply)}={{{rails[supply]}}}" for supply in SUPPLIES]
    pieces = 0
    for node in nodes:
        typical = results["tt", 3.3][node]
        vdd_side = sum(typical) / len(levels) > 3.3 / 2
        terms = []
        for name, supply in cases:
            values = results[name, supply][node]
            if vdd_side:
                values = [supply - value for value in values]
            points = simplify(levels, values)
            pieces += len(points) - 1
            terms.append(f"blend_{name} * {rail(supply)} * ({curve(points)})")
        body = " + ".join(terms)
        expression = f"vdd - ({body})" if vdd_side else body
        lines.append(f".nodeset v({args.prefix}.{node})={{{expression}}}")
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.target} ({len(nodes)} nodesets, {pieces} pieces)")


if __name__ == "__main__":
    main()
