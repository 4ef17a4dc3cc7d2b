#!/usr/bin/env python3
"""Sizes of the bias cell and its start-up"""
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

SIZING = kit.ROOT / "build" / "sizing"
CORNERS = ("tt", "ss_cold", "ff_hot")
BOLTZMANN_T = 1.380649e-23 * 300.15

# currents
OUTPUT_A = 5e-6
CORE_A = 2.5e-6
MIRROR_L_UM = 8.0

# rppd, as the kit models it
SHEET_OHMS = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0}
TC1, TC2 = 170e-6, 0.4e-6
CONTACT_OHM_UM = 35.0
WIDTH_OFFSET_UM = 0.012
RPPD_W_UM = 0.5

# rhigh for the filters, as the kit models it
RHIGH_SHEET_OHMS = {"tt": 1360.0, "ss_cold": 1700.0, "ff_hot": 1020.0}
RHIGH_TC1, RHIGH_TC2 = -2300e-6, 2.1e-6
RHIGH_CONTACT_OHM_UM = 80.0
# The subckt and its model each take 0.04 um off the drawn width.
RHIGH_WIDTH_OFFSET_UM = -0.08
RHIGH_W_UM = 0.5

# filter, start-up and release
FILTER_HZ = 2e3
NOISE_HZ = 10e3
CHARGE_US = 5.0
FILTER_SWING_V = 1.2
INVERTER_SWITCH_V = 1.5
MOSCAP_W_UM, MOSCAP_L_UM = 40.0, 20.0
PULLUP_STACK = 4
PULLUP_L_UM = 60.0
# The tables stop at 3.3 V, so the pull-up is allowed 0.25 uA for 3.6 V and the cold corner.
PULLUP_MAX_A = 0.25e-6
DETECT_MARGIN = 3.0
RELEASE_US = 30.0
DELAY_L_UM = 40.0
CMIM_F_UM2 = 1.5e-15
MIN_W_UM = 0.45

# mirror gm/ID: strong inversion for matching and a low gm for the filter noise
MIRROR_GM_ID = 4.0

# P2 must stay this far into saturation at ss_cold and 3.0 V
HEADROOM_MARGIN_V = 0.25


def table(device, corner, length):
    path = SIZING / f"gmid_hv_{device}_{corner}.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run sizing/gmid.py --corner {corner} first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length]
    rows = [{key: float(value) for key, value in row.items()} for row in rows]
    return sorted(rows, key=lambda row: row["vgs"])


def at_density(rows, density, key):
    """Interpolate a column at a current density (A/m)."""
    for low, high in zip(rows, rows[1:]):
        if low["id_w"] <= density <= high["id_w"]:
            share = (density - low["id_w"]) / (high["id_w"] - low["id_w"])
            return low[key] + share * (high[key] - low[key])
    raise ValueError(f"density {density:.3g} A/m outside the table")


def at_vgs(rows, vgs, key):
    for low, high in zip(rows, rows[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return low[key] + share * (high[key] - low[key])
    raise ValueError(f"vgs {vgs:.3f} V outside the table")


def rppd_ohms(length, corner="tt", width=RPPD_W_UM):
    rise = kit.CORNERS[corner]["temp"] - 27
    body = SHEET_OHMS[corner] * length / (width + WIDTH_OFFSET_UM)
    return body * (1 + TC1 * rise + TC2 * rise ** 2) + 2 * CONTACT_OHM_UM / width


def rppd_length(ohms, width=RPPD_W_UM):
    return round((ohms - 2 * CONTACT_OHM_UM / width) * (width + WIDTH_OFFSET_UM) / SHEET_OHMS["tt"])


def rhigh_ohms(length, corner="tt", width=RHIGH_W_UM):
    rise = kit.CORNERS[corner]["temp"] - 27
    body = RHIGH_SHEET_OHMS[corner] * length / (width + RHIGH_WIDTH_OFFSET_UM)
    return (body + 2 * RHIGH_CONTACT_OHM_UM / width) * (1 + RHIGH_TC1 * rise + RHIGH_TC2 * rise ** 2)


def rhigh_length(ohms, corner="tt", width=RHIGH_W_UM):
    """Length that gives ohms at a corner, rounded up to a whole micron."""
    rise = kit.CORNERS[corner]["temp"] - 27
    body = ohms / (1 + RHIGH_TC1 * rise + RHIGH_TC2 * rise ** 2) - 2 * RHIGH_CONTACT_OHM_UM / width
    return math.ceil(body * (width + RHIGH_WIDTH_OFFSET_UM) / RHIGH_SHEET_OHMS[corner])


def filter_poles():
    """Filter poles of spice/bias.spice from an AC run of the cell at each corner.

    The filter nodes become ports, and a test current into PG and NG gives the
    response from each mirror gate to its filtered output.
    """
    netlist = (kit.ROOT / "spice" / "bias.spice").read_text()
    header = ".subckt bias IBN IBP VDDA VSSA"
    if header not in netlist:
        sys.exit(f"spice/bias.spice has no line '{header}'")
    netlist = netlist.replace(header, header + " PG PF NG NF", 1)
    poles = {}
    for corner in CORNERS:
        deck = "\n".join([
            "bias filter poles",
            kit.header(corner),
            netlist,
            "Vdda vdda 0 {vdd}",
            "Vibn ibn 0 1.5",
            "Vibp ibp 0 1.5",
            "Xbias ibn ibp vdda 0 pg pf ng nf bias",
            "Ipg pg 0 dc 0 ac 1",
            "Ing 0 ng dc 0 ac 1",
            ".control", "op",
            "let output_current = i(Vibn)",
            "print output_current",
            "ac dec 50 10 1meg",
            "let response_p = db(v(pf) / v(pg))",
            "let response_n = db(v(nf) / v(ng))",
            "meas ac pole_p when response_p=-3.0103",
            "meas ac pole_n when response_n=-3.0103",
            ".endc", ".end"])
        found = kit.values(kit.run(deck, kit.ROOT / "build" / "work" / "bias" / "poles", corner))
        # check that the operating point found the core on
        if not 0.8 * OUTPUT_A < found.get("output_current", 0) < 1.2 * OUTPUT_A:
            sys.exit(f"bias cell off at {corner} in the filter pole run")
        poles[corner] = (found["pole_p"], found["pole_n"])
    return poles


def core_current(rows, width, ohms):
    """Solve I = Vgs(I / W) / R for a Vgs/R cell by bisection."""
    low, high = 1e-8, 50e-6
    for _ in range(60):
        current = math.sqrt(low * high)
        vgs = at_density(rows, current / (width * 1e-6), "vgs")
        if vgs / ohms > current:
            low = current
        else:
            high = current
    return current


def size_core():
    """Pick the M1 operating point whose Vgs/R current moves least over the corners."""
    tables = {corner: table("nmos", corner, MIRROR_L_UM) for corner in CORNERS}
    best = None
    for step in range(60):
        vgs = 0.75 + 0.01 * step
        density = at_vgs(tables["tt"], vgs, "id_w")
        width = CORE_A / density * 1e6
        ohms = vgs / CORE_A
        length = rppd_length(ohms)
        ratios = {corner: core_current(tables[corner], width, rppd_ohms(length, corner))
                  / core_current(tables["tt"], width, rppd_ohms(length)) for corner in CORNERS}
        spread = max(abs(math.log(ratio)) for ratio in ratios.values())
        if best is None or spread < best[0]:
            best = (spread, vgs, width, length, ratios)
    return best[1:]


def headroom(vgs_m1_ss, width_m2, length_m2, width_p):
    """VDDA - V(D) less the saturation voltage of P2, at ss_cold and 3.0 V."""
    deck = "\n".join([
        "M2 follower at ss_cold",
        kit.header("ss_cold"),
        f"XM2 d d s 0 sg13_hv_nmos w={width_m2}u l={length_m2}u",
        f"Vs s 0 {vgs_m1_ss:.4f}",
        f"I1 0 d {CORE_A}",
        ".control", "op", "print v(d)", ".endc", ".end"])
    text = kit.run(deck, kit.ROOT / "build" / "work" / "bias" / "sizing", "follower")
    drain = float(text.split("v(d) =")[-1].split()[0])
    rows = table("pmos", "ss_cold", MIRROR_L_UM)
    density = CORE_A / (width_p * 1e-6)
    return 3.0 - drain - at_density(rows, density, "vdsat"), drain


def main():
    print("sizing the bias cell", flush=True)

    # pick the core nMOS and resistor
    vgs, width_m1, length_r1, ratios = size_core()
    width_m1 = round(width_m1 * 4) / 4
    print(f"\nM1       w={width_m1}u l={MIRROR_L_UM:g}u   Vgs {vgs:.2f} V at tt, least spread of Vgs/R;"
          " budget: settling, bias no lower than 0.7 of typical at ss_cold")
    print(f"R1       rppd w={RPPD_W_UM}u l={length_r1}u   {rppd_ohms(length_r1) / 1e3:.0f} kOhm = Vgs / {CORE_A * 1e6:g} uA")
    for corner in CORNERS:
        print(f"         {corner:8s} core current {ratios[corner]:.3f} of tt (table, Vds 1 V)")

    # size the pMOS mirror
    prows = table("pmos", "tt", MIRROR_L_UM)
    strong = next(row for row in prows if row["gm_id"] <= MIRROR_GM_ID)
    width_p = round(CORE_A / strong["id_w"] * 1e6)
    density = CORE_A / (width_p * 1e-6)
    print(f"P1-P3    w={width_p:g}u l={MIRROR_L_UM:g}u   |Vgs| {at_density(prows, density, 'vgs'):.2f} V,"
          f" gm/ID {at_density(prows, density, 'gm_id'):.1f} /V; budget: noise, mirrors in strong inversion")

    # size the nMOS leg apart from M1
    nrows = table("nmos", "tt", MIRROR_L_UM)
    strong = next(row for row in nrows if row["gm_id"] <= MIRROR_GM_ID)
    width_n3 = round(CORE_A / strong["id_w"] * 2e6) / 2
    ndensity = CORE_A / (width_n3 * 1e-6)
    print(f"N3       w={width_n3:g}u l={MIRROR_L_UM:g}u   Vgs {at_density(nrows, ndensity, 'vgs'):.2f} V,"
          f" gm/ID {at_density(nrows, ndensity, 'gm_id'):.1f} /V; budget: noise, mirrors in strong inversion")

    # widen the follower until P2 has headroom
    width_m2, length_m2 = 1.0, 2.0
    vgs_ss = at_density(table("nmos", "ss_cold", MIRROR_L_UM), CORE_A / (width_m1 * 1e-6), "vgs")
    while True:
        margin, drain = headroom(vgs_ss, width_m2, length_m2, width_p)
        if margin >= HEADROOM_MARGIN_V or width_m2 >= 8:
            break
        width_m2 *= 2
    print(f"M2       w={width_m2:g}u l={length_m2:g}u   V(D) {drain:.2f} V at ss_cold, P2 {margin:.2f} V"
          " beyond saturation at 3.0 V; budget: headroom at ss_cold, 3.0 V")

    # scale the outputs
    ratio = OUTPUT_A / CORE_A
    print(f"PO       w={ratio * width_p:g}u l={MIRROR_L_UM:g}u ng={ratio:g}   {ratio:g} x P1, {OUTPUT_A * 1e6:g} uA into IBN")
    print(f"NO       w={ratio * width_n3:g}u l={MIRROR_L_UM:g}u ng={ratio:g}   {ratio:g} x N3, {OUTPUT_A * 1e6:g} uA out of IBP")
    total = 3 * CORE_A + 2 * OUTPUT_A + PULLUP_MAX_A
    print(f"         cell current {total * 1e6:.1f} uA with outputs; budget: bias cell and buffer bias branches 40 uA")

    # size the filters
    capacitance = CORE_A * CHARGE_US * 1e-6 / FILTER_SWING_V
    capacitance = math.floor(capacitance * 1e12) * 1e-12
    # rhigh spreads from 0.63 to 1.45 of typical, so the lowest corner sets the length
    least_ohms = 1 / (2 * math.pi * FILTER_HZ * capacitance)
    length_filter = max(rhigh_length(least_ohms, corner) for corner in CORNERS)
    ohms = rhigh_ohms(length_filter)
    # gate capacitance per um2 at the mirror operating points, from the 10 um wide sweep
    ncgg = at_density(nrows, ndensity, "cgg") / (10 * MIRROR_L_UM)
    pcgg = at_density(prows, density, "cgg") / (10 * MIRROR_L_UM)
    count = round(capacitance / (min(ncgg, pcgg) * MOSCAP_W_UM * MOSCAP_L_UM))
    gm_out = ratio * CORE_A * max(at_density(prows, density, "gm_id"), at_density(nrows, ndensity, "gm_id"))
    resistor_noise = gm_out * math.sqrt(4 * BOLTZMANN_T / ohms) / (2 * math.pi * NOISE_HZ * capacitance)
    print(f"RP, RN   rhigh w={RHIGH_W_UM}u l={length_filter}u   {ohms / 1e6:.2f} MOhm, at least {least_ohms / 1e6:.2f} MOhm"
          f" over the corners for {FILTER_HZ / 1e3:g} kHz with the design capacitance; budget: noise at 10 kHz, bias lines filtered")
    for corner in CORNERS:
        print(f"         {corner:8s} {rhigh_ohms(length_filter, corner) / 1e6:.2f} MOhm")
    print(f"         body {2 * RHIGH_W_UM * length_filter:.0f} um2 for both")
    print(f"CP, CN   MOS w={MOSCAP_W_UM:g}u l={MOSCAP_L_UM:g}u m={count}   {capacitance * 1e12:.0f} pF,"
          f" charged by {CORE_A * 1e6:g} uA in {CHARGE_US:g} us; budget: startup 50 us after the ramp")
    print(f"         filter resistor at the output {resistor_noise * 1e12:.2f} pA/rtHz at 10 kHz")

    # read the poles back from the netlist
    for corner, (pole_p, pole_n) in filter_poles().items():
        print(f"         {corner:8s} netlist poles {pole_p / 1e3:.2f} kHz at PF, {pole_n / 1e3:.2f} kHz at NF (AC run)")

    # size the start-up
    # scale the 8 um device to the stack length, at the largest |Vgs| in the tables
    pullup = [at_vgs(table("pmos", corner, MIRROR_L_UM), 3.3, "id_w") * MIN_W_UM * 1e-6
              * MIRROR_L_UM / (PULLUP_STACK * PULLUP_L_UM) for corner in CORNERS]
    print(f"PU1-PU4  w={MIN_W_UM}u l={PULLUP_L_UM:g}u x {PULLUP_STACK} in series   {min(pullup) * 1e9:.0f} to"
          f" {max(pullup) * 1e9:.0f} nA at 3.3 V over the corners; budget: start-up static current under 1 uA")
    for detect_l in (4.0, 3.0, 2.0, 1.0):
        sink = CORE_A * (MIN_W_UM / detect_l) / (width_m1 / MIRROR_L_UM)
        if sink >= DETECT_MARGIN * PULLUP_MAX_A:
            break
    print(f"MD       w={MIN_W_UM}u l={detect_l:g}u   sinks up to {sink * 1e6:.2f} uA when on,"
          f" {sink / PULLUP_MAX_A:.1f} x the pull-up (>= {DETECT_MARGIN:g})")
    print(f"MS       w={MIN_W_UM}u l=1u   feeds R1 from PG, current limited by R1")
    print(f"LK       w={MIN_W_UM}u l=40u   holds D at G while the core is off, weak enough for the core to override")

    # set the release delay
    delay = CORE_A * (MIN_W_UM / DELAY_L_UM) / (width_p / MIRROR_L_UM)
    cmim = delay * RELEASE_US * 1e-6 / INVERTER_SWITCH_V
    side = round(math.sqrt(cmim / CMIM_F_UM2) * 2) / 2
    print(f"I1P      w={MIN_W_UM}u l={DELAY_L_UM:g}u   {delay * 1e9:.0f} nA copy of the core into the delay node")
    print(f"CD       cmim w={side}u l={side}u   {cmim * 1e15:.0f} fF, bypass held {RELEASE_US:g} us after the core is on;"
          " budget: startup 50 us after the ramp")


if __name__ == "__main__":
    main()
