#!/usr/bin/env python3
"""Device sizes of the buffer: stages, summer and output pair"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

TABLES = kit.ROOT / "build" / "sizing"
KT = 1.380649e-23 * 300.15
TABLE_WIDTH = 10.0         # um, width of the swept device

# figures taken from the budgets
STAGES = 4
I_BIAS = 5e-6              # IBN and IBP from the bias cell
I_TAIL = 10e-6
SLEW = 4.9e6               # V/s, typical
F_END = 1.3e6              # end-region unity-gain frequency, typical
I_FOLD = STAGES * I_TAIL   # one fold source takes a whole pair type's tails while slewing
I_CASCODE = 20e-6          # each summer branch
I_QUIESCENT = 120e-6       # output pair, set by the phase margin at ff_hot without load current
I_REPLICA = 5e-6           # class-AB bias branches
I_BRANCH = 2.5e-6          # cascode and fold bias branches

# cascode bias from replicas of the sink-and-cascode and mirror-and-cascode stacks
# Each replica of a sink or of the mirror is this much wider than its share, so it runs in
# triode at about 0.7 of its Vdsat. The rppd drop on top sets the margin that the real
# device keeps above its Vdsat, because the cascode replica matches the cascodes' VGS.
REPLICA_WIDE = 1.1
COPY_SCALE = 4
DROP_SINK = 0.135          # V, about 75 mV above Vdsat on the sinks at every corner
DROP_MIRROR = 0.17         # V, the mirror carries 1.5 times the fold current at the top codes

# kit figures
SHEET_RPPD = 260.0
CONTACT_RPPD = 35e-6       # Ohm m, at each end
CAP_AREA = 1.5e-3          # F/m2, cmim
AVT = {"nmos": 7e-3, "pmos": 4.5e-3}       # V um, one device
ABETA = {"nmos": 0.5e-2, "pmos": 0.4e-2}   # um, one device
ARSH = 1.5e-2                              # um, one rppd

BUDGET_SETTLING = "settling: SR 4.9 V/us, end-region unity gain 1.3 MHz"
BUDGET_STABILITY = "stability: 50 degrees with 10 pF and 100 pF"
BUDGET_ERROR = "pin error: 3 sigma 3.8 mV, 1 mV systematic"
BUDGET_NOISE = "noise: pairs 50 nV flicker, 15 nV thermal"
BUDGET_HEADROOM = "headroom at ss_cold, 3.0 V"
BUDGET_CURRENT = "current: tails 8 x 10 uA, summer 40 uA, bias 40 uA share"


class Table:
    """gm/ID table of one device type at one corner."""

    def __init__(self, device, corner="tt"):
        path = TABLES / f"gmid_hv_{device}_{corner}.csv"
        if not path.exists():
            sys.exit(f"missing {path}: run sizing/gmid.py --corner {corner}")
        self.rows = {}
        with path.open() as handle:
            for row in csv.DictReader(handle):
                values = {key: float(value) for key, value in row.items()}
                self.rows.setdefault(values["l_um"], []).append(values)
        self.lengths = sorted(self.rows)

    def tabulated(self, length, key, target, field):
        """Field where key reaches target above the gm/ID peak, at a swept length."""
        rows = sorted(self.rows[length], key=lambda row: row["vgs"])
        peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
        pairs = sorted((row[key], row[field]) for row in rows[peak:])
        for (x1, y1), (x2, y2) in zip(pairs, pairs[1:]):
            if x1 <= target <= x2:
                return y1 + (y2 - y1) * (target - x1) / (x2 - x1)
        raise ValueError(f"{key}={target} outside the table at L={length}")

    def around(self, length):
        """Swept lengths around a length, with the log weight of the upper one."""
        if length in self.lengths or length > self.lengths[-1]:
            return [min(length, self.lengths[-1])], 0.0
        upper = min(x for x in self.lengths if x > length)
        lower = max(x for x in self.lengths if x < length)
        return [lower, upper], math.log(length / lower) / math.log(upper / lower)

    def density(self, length, gm_id):
        """Current per width (A/m) at a gm/ID; beyond the sweep it scales as 1/L."""
        probe, weight = self.around(length)
        scaled = [self.tabulated(x, "gm_id", gm_id, "id_w") * x for x in probe]
        return (scaled[0] * (1 - weight) + scaled[-1] * weight) / length

    def at_density(self, length, id_w, field):
        """Field at a current per width, for any length."""
        probe, weight = self.around(length)
        values = [self.tabulated(x, "id_w", id_w * length / x, field) for x in probe]
        return values[0] * (1 - weight) + values[-1] * weight

    def width(self, current, length, gm_id):
        """Width in um for a current at a gm/ID."""
        return current / self.density(length, gm_id) * 1e6


def snap(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def nearest(value, step):
    return round(round(value / step) * step, 4)


def rppd_length(resistance, width):
    return (resistance - 2 * CONTACT_RPPD / (width * 1e-6)) / SHEET_RPPD * width


def rppd_value(length, width):
    return SHEET_RPPD * length / width + 2 * CONTACT_RPPD / (width * 1e-6)


def current_match(kind, gm_id, area):
    """Sigma of the current ratio of two matched devices."""
    return math.hypot(gm_id * AVT[kind], ABETA[kind]) * math.sqrt(2 / area)


class Sizes:
    def __init__(self):
        self.devices = []
        self.notes = []

    def add(self, names, cell, width, length, reason, budget, fingers=1):
        self.devices.append(dict(names=names, cell=cell, w=width, l=length, ng=fingers,
                                 reason=reason, budget=budget))

    def note(self, text):
        self.notes.append(text)


def size(nmos, pmos):
    sizes = Sizes()
    c_miller = STAGES * I_TAIL / SLEW
    gm_end = 2 * math.pi * F_END * c_miller

    # size tails and bias copies at gm/ID 10 for low drops
    tail_n = snap(nmos.width(I_TAIL, 2, 10), 0.5)
    tail_p = snap(pmos.width(I_TAIL, 1, 10), 0.5)
    diode_n, diode_p = tail_n * I_BIAS / I_TAIL, tail_p * I_BIAS / I_TAIL
    sizes.add(["XMNT"], "stage", tail_n, 2, "10 uA tail, gm/ID 10", BUDGET_HEADROOM + ", input range")
    sizes.add(["XMPT"], "stage", tail_p, 1, "10 uA tail, gm/ID 10", BUDGET_HEADROOM + ", input range")
    sizes.add(["XMBN", "XMNA"], "summer", diode_n, 2, "IBN diode and 5 uA copy", BUDGET_CURRENT)
    sizes.add(["XMBP", "XMPA"], "summer", diode_p, 1, "IBP diode and 5 uA copy", BUDGET_CURRENT)
    # copy the replica currents with four times the length, because the triode replicas
    # turn a ratio error between two copies into a shift of the cascode bias; the width is
    # read at the diode's VGS, since a long copy carries another current per square
    copy = f"2.5 uA copy, {COPY_SCALE} x long for matching"
    vgs_n = nmos.at_density(2, I_BIAS / (diode_n * 1e-6), "vgs")
    vgs_p = pmos.at_density(1, I_BIAS / (diode_p * 1e-6), "vgs")
    copy_n = snap(I_BRANCH / nmos.tabulated(COPY_SCALE * 2, "vgs", vgs_n, "id_w") * 1e6, 0.1)
    copy_p = snap(I_BRANCH / pmos.tabulated(COPY_SCALE * 1, "vgs", vgs_p, "id_w") * 1e6, 0.1)
    sizes.add(["XMNP", "XMND"], "summer", copy_n, COPY_SCALE * 2, copy, BUDGET_HEADROOM)
    sizes.add(["XMPF", "XMPC"], "summer", copy_p, COPY_SCALE * 1, copy, BUDGET_HEADROOM)

    # check the select gates against the tap impedance at mid-scale
    drive = kit.CORNERS["tt"]["vdd"] - 1.5
    select_n, select_p = 2.0, 4.0
    on_n = TABLE_WIDTH / select_n / nmos.tabulated(0.45, "vgs", drive, "gm")
    on_p = TABLE_WIDTH / select_p / pmos.tabulated(0.45, "vgs", drive, "gm")
    on = on_n * on_p / (on_n + on_p)
    sizes.add(["XSN1", "XSN0"], "stage", select_n, 0.45, f"select, {on / 1e3:.1f} kOhm with its pMOS", BUDGET_NOISE)
    sizes.add(["XSP1", "XSP0"], "stage", select_p, 0.45, f"select, {on / 1e3:.1f} kOhm with its nMOS", BUDGET_NOISE)

    # take the pair areas from their offset share
    sigma_n, sigma_p = 0.6e-3, 0.45e-3
    length_n, length_p = 6, 3
    pair_n = snap((AVT["nmos"] / sigma_n) ** 2 / length_n, 2)
    pair_p = snap((AVT["pmos"] / sigma_p) ** 2 / length_p, 2)
    vth_n = AVT["nmos"] / math.sqrt(length_n * pair_n)
    vth_p = AVT["pmos"] / math.sqrt(length_p * pair_p)
    sizes.add(["XMN1", "XMN2"], "stage", pair_n, length_n, f"pair, {1e3 * vth_n:.2f} mV sigma Vth", BUDGET_ERROR, 2)
    sizes.add(["XMP1", "XMP2"], "stage", pair_p, length_p, f"pair, {1e3 * vth_p:.2f} mV sigma Vth", BUDGET_ERROR, 2)

    # degenerate the pairs down to their Gm; the nMOS pairs get 15% more, because at the
    # upper end the signal mirror carries 1.5 times the fold current and dominates the pin error
    half = I_TAIL / 2
    gm_n = half * nmos.at_density(length_n, half / (pair_n * 1e-6), "gm_id")
    gm_p = half * pmos.at_density(length_p, half / (pair_p * 1e-6), "gm_id")
    target_n, target_p = 1.15 * gm_end / STAGES, gm_end / STAGES
    body_n = 0.1   # gmb/gm of the nMOS pair near the upper end; the pMOS bulks sit on their sources
    resistor_n = (gm_n / target_n - 1) / (gm_n * (1 + body_n))
    resistor_p = (gm_p / target_p - 1) / gm_p
    length_rn = snap(rppd_length(resistor_n, 1), 1)
    length_rp = snap(rppd_length(resistor_p, 1), 1)
    value_rn, value_rp = rppd_value(length_rn, 1), rppd_value(length_rp, 1)
    sizes.add(["XRN1", "XRN2"], "stage", 1, length_rn, f"{value_rn / 1e3:.1f} kOhm for {1e6 * target_n:.1f} uS", BUDGET_SETTLING)
    sizes.add(["XRP1", "XRP2"], "stage", 1, length_rp, f"{value_rp / 1e3:.1f} kOhm for {1e6 * target_p:.1f} uS", BUDGET_SETTLING)
    pair_gm_n = gm_n / (1 + gm_n * (1 + body_n) * value_rn)
    pair_gm_p = gm_p / (1 + gm_p * value_rp)

    # size the fold sources long, at a gm/ID that leaves the cascodes room under GN at ff_hot
    length_fold = 12
    fold = snap(nmos.width(I_FOLD, length_fold, 10), 12.5)
    sizes.add(["XMBL", "XMBR"], "summer", fold, length_fold, "40 uA fold source, gm/ID 10", BUDGET_ERROR + "; " + BUDGET_HEADROOM, 16)
    sizes.add(["XMNF"], "summer", round(fold * I_BRANCH / I_FOLD, 3), length_fold, "fold bias diode, 1/16 of a source", BUDGET_CURRENT)

    # size the signal mirror so that it and its cascode fit under GP
    length_mirror = 6
    mirror = snap(pmos.width(I_FOLD, length_mirror, 6), 12)
    sizes.add(["XMPL", "XMPR"], "summer", mirror, length_mirror, "signal mirror, gm/ID 6 at 40 uA, 60 uA at the top", BUDGET_ERROR + "; " + BUDGET_STABILITY, 14)

    # size the cascodes for small drops at 40 uA, which they carry at one end of the range
    cascode_p = snap(pmos.width(I_FOLD, 0.5, 12), 4)
    cascode_n = nearest(nmos.width(I_FOLD, 1, 18), 10)
    sizes.add(["XMCPL", "XMCPR"], "summer", cascode_p, 0.5, "20 to 40 uA cascode, gm/ID 12", BUDGET_HEADROOM, 8)
    sizes.add(["XMCNL", "XMCNR"], "summer", cascode_n, 1, "20 to 40 uA cascode, gm/ID 18", BUDGET_HEADROOM, 6)

    # bias the cascodes from replica stacks at 1/16 of the 40 uA density
    share = I_BRANCH / I_FOLD
    mirror_diode = round(mirror * share, 3)
    sizes.add(["XMPD"], "summer", mirror_diode, length_mirror, "mirror replica diode, 1/16", BUDGET_HEADROOM)
    sizes.add(["XMPM"], "summer", round(REPLICA_WIDE * mirror_diode, 3), length_mirror, f"mirror replica, {REPLICA_WIDE:g} x wide", BUDGET_HEADROOM)
    sizes.add(["XMNR"], "summer", round(REPLICA_WIDE * fold * share, 3), length_fold, f"sink replica, {REPLICA_WIDE:g} x wide", BUDGET_HEADROOM)
    sizes.add(["XMPP"], "summer", round(cascode_p * share, 3), 0.5, "cascode replica, 1/16", BUDGET_HEADROOM)
    sizes.add(["XMNC"], "summer", round(cascode_n * share, 3), 1, "cascode replica, 1/16", BUDGET_HEADROOM)
    for names, drop in ((["XRM"], DROP_SINK), (["XRPM"], DROP_MIRROR)):
        length = snap(rppd_length(drop / I_BRANCH, 1), 1)
        sizes.add(names, "summer", 1, length, f"{rppd_value(length, 1) / 1e3:.1f} kOhm, {1e3 * drop:.0f} mV margin drop", BUDGET_HEADROOM)

    # clamp the summing nodes with two small diodes, which carry 40 uA only far below VDDA
    sizes.add(["XKL1", "XKL2", "XKR1", "XKR2"], "summer", 4, 1, "slew clamp, off in normal operation", BUDGET_SETTLING)

    # size the class-AB control pair and the floating source alike
    ab_p = snap(pmos.width(I_CASCODE / 2, 1, 10), 1)
    ab_n = snap(nmos.width(I_CASCODE / 2, 1, 10), 0.5)
    sizes.add(["XMABP", "XMFP"], "summer", ab_p, 1, "10 uA, gm/ID 10", BUDGET_STABILITY, 2)
    sizes.add(["XMABN", "XMFN"], "summer", ab_n, 1, "10 uA, gm/ID 10", BUDGET_STABILITY)
    sizes.add(["XMRP2"], "summer", ab_p * I_REPLICA / (I_CASCODE / 2), 1, "control pMOS replica at 5 uA", BUDGET_STABILITY)
    sizes.add(["XMRN2"], "summer", ab_n * I_REPLICA / (I_CASCODE / 2), 1, "control nMOS replica at 5 uA", BUDGET_STABILITY)

    # split the output pair into fingers of one replica current each
    ratio = round(I_QUIESCENT / I_REPLICA)
    finger_p = snap(pmos.width(I_QUIESCENT, 0.45, 10) / ratio, 0.25)
    finger_n = snap(nmos.width(I_QUIESCENT, 0.45, 11) / ratio, 0.1)
    quiescent = f"{1e6 * I_QUIESCENT:.0f} uA quiescent"
    sizes.add(["XMOP"], "buffer", round(ratio * finger_p, 3), 0.45, quiescent + ", gm/ID 10", BUDGET_STABILITY, ratio)
    sizes.add(["XMON"], "buffer", round(ratio * finger_n, 3), 0.45, quiescent + ", gm/ID 11", BUDGET_STABILITY, ratio)
    sizes.add(["XMRP1"], "summer", finger_p, 0.45, f"one of {ratio} output fingers", BUDGET_STABILITY)
    sizes.add(["XMRN1"], "summer", finger_n, 0.45, f"one of {ratio} output fingers", BUDGET_STABILITY)

    # size the Miller capacitors for the slew rate and their zero resistors
    side = round(math.sqrt(c_miller / 2 / CAP_AREA) * 1e6, 1)
    sizes.add(["XCCP", "XCCN"], "buffer", side, side, f"{1e12 * c_miller / 2:.2f} pF each", BUDGET_SETTLING)
    zero = 5e6
    length_rz = snap(rppd_length(1 / (2 * math.pi * zero * c_miller / 2), 4), 5)
    sizes.add(["XRZP", "XRZN"], "buffer", 4, length_rz, f"{rppd_value(length_rz, 4) / 1e3:.1f} kOhm, zero near {zero / 1e6:.0f} MHz", BUDGET_STABILITY)

    # estimate what the sizes give
    sizes.note(f"Miller {1e12 * c_miller:.2f} pF, SR {STAGES * I_TAIL / c_miller / 1e6:.2f} V/us")
    sizes.note(f"pair gm {1e6 * gm_n:.1f} uS (n), {1e6 * gm_p:.1f} uS (p); degenerated "
               f"{1e6 * pair_gm_n:.1f} uS and {1e6 * pair_gm_p:.1f} uS; drops "
               f"{half * value_rn:.2f} V and {half * value_rp:.2f} V")
    sizes.note(f"end-region unity gain {STAGES * pair_gm_n / (2 * math.pi * c_miller) / 1e6:.2f} MHz (upper), "
               f"{STAGES * pair_gm_p / (2 * math.pi * c_miller) / 1e6:.2f} MHz (lower)")
    gm_id_mirror = pmos.at_density(length_mirror, I_FOLD / (mirror * 1e-6), "gm_id")
    cgg_area = pmos.at_density(length_mirror, I_FOLD / (mirror * 1e-6), "cgg") / (TABLE_WIDTH * length_mirror)
    mirror_cap = 2 * mirror * length_mirror * cgg_area
    sizes.note(f"mirror pole {gm_id_mirror * I_FOLD / (2 * math.pi * mirror_cap) / 1e6:.1f} MHz "
               f"with {1e12 * mirror_cap:.1f} pF of gates")
    match_mirror = current_match("pmos", gm_id_mirror, mirror * length_mirror)
    match_fold = current_match("nmos", nmos.at_density(length_fold, I_FOLD / (fold * 1e-6), "gm_id"),
                               fold * length_fold)
    for end, mirror_current, transconductance, vth, drop in (
            ("lower", I_CASCODE, STAGES * pair_gm_p, vth_p, half * value_rp),
            ("upper", I_FOLD + I_CASCODE, STAGES * pair_gm_n, vth_n, half * value_rn)):
        summer = math.hypot(match_mirror * mirror_current, match_fold * I_FOLD) / transconductance
        resistor = drop * ARSH / math.sqrt(1 * (length_rp if end == "lower" else length_rn))
        pairs = math.hypot(vth, resistor) * math.sqrt(2) / math.sqrt(STAGES)
        sizes.note(f"pin error sigma at the {end} end: summer {1e3 * summer:.2f} mV, pairs {1e3 * pairs:.2f} mV, "
                   f"3 sigma {3e3 * math.hypot(summer, pairs):.2f} mV")
    thermal = math.sqrt(4 * KT * (value_rn + value_rp) / (2 * STAGES))
    sizes.note(f"degeneration thermal noise at mid-scale {1e9 * thermal:.1f} nV/rtHz")
    return sizes


def carried(text):
    """Instance parameters as a netlist carries them."""
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("X"):
            found[words[0].upper()] = dict(re.findall(r"(\w+)=([\d.]+)u?\b", " ".join(words)))
    return found


def check(sizes):
    """Count the sizes that differ from the netlists."""
    netlists = {cell: carried((kit.ROOT / "spice" / f"{cell}.spice").read_text())
                for cell in ("stage", "summer", "buffer")}
    problems = 0
    for device in sizes.devices:
        for name in device["names"]:
            params = netlists[device["cell"]].get(name)
            if params is None:
                print(f"  {device['cell']}.{name}: missing")
                problems += 1
                continue
            for key in ("w", "l", "ng"):
                have = float(params.get(key, 1))
                if abs(have - device[key]) > 1e-3 * max(1.0, device[key]):
                    print(f"  {device['cell']}.{name}: {key}={have:g} in the netlist, {device[key]:g} here")
                    problems += 1
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare with spice/stage, summer and buffer")
    args = parser.parse_args()
    print("reading the gm/ID tables at tt", flush=True)
    sizes = size(Table("nmos"), Table("pmos"))
    print(f"{'cell':7s} {'instance':12s} {'w':>8s} {'l':>7s} {'ng':>3s}  {'reason':36s} budget")
    for device in sizes.devices:
        print(f"{device['cell']:7s} {'/'.join(device['names']):12s} {device['w']:8.3f} {device['l']:7.2f} "
              f"{device['ng']:3d}  {device['reason']:36s} {device['budget']}")
    print()
    for note in sizes.notes:
        print(note)
    if args.check:
        print("comparing with the netlists", flush=True)
        problems = check(sizes)
        print("the netlists carry these sizes" if not problems else f"{problems} sizes differ")
        sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
