#!/usr/bin/env python3
"""Settling, DNL, interpolation weight, noise, phase-margin and saturation figures from the bench runs"""
import math
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def _finite(values, what):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what}: value {value!r} is not a finite number")


def settle_time(time, value, t_edge, t_end, band, final_window):
    """Time from t_edge until value stays within band of its final value.

    The final value is the mean over the last final_window seconds before t_end.
    """
    if len(time) != len(value) or len(time) < 10:
        raise MeasureError("settle: too few or unequal samples")
    _finite(time, "settle time axis")
    _finite(value, "settle waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("settle: time axis does not increase")
    if not time[0] <= t_edge < t_end - final_window <= time[-1] + 1e-15:
        raise MeasureError("settle: edge or window outside the waveform")

    # final value from the end of the window
    window = [v for t, v in zip(time, value) if t_end - final_window <= t <= t_end]
    if len(window) < 3:
        raise MeasureError("settle: final window holds too few samples")
    final = sum(window) / len(window)
    if max(window) - min(window) > band:
        raise MeasureError("settle: still moving at the end of the window")

    # last sample outside the band
    last_out = None
    for index, (t, v) in enumerate(zip(time, value)):
        if t_edge <= t <= t_end and abs(v - final) > band:
            last_out = index
    if last_out is None:
        return 0.0, final
    if last_out + 1 >= len(time):
        raise MeasureError("settle: waveform ends outside the band")

    # interpolate the band crossing after it
    t0, v0 = time[last_out], value[last_out]
    t1, v1 = time[last_out + 1], value[last_out + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return crossing - t_edge, final


def overshoot(time, value, t_edge, t_end, final):
    """Largest excursion beyond the final value in the step's own direction, never below 0.

    The direction is taken from the level at the edge against the final value.
    """
    if len(time) != len(value) or not time:
        raise MeasureError("overshoot: no samples or unequal samples")
    _finite(list(time) + list(value) + [final], "overshoot")
    inside = [v for t, v in zip(time, value) if t_edge <= t <= t_end]
    if len(inside) < 3:
        raise MeasureError("overshoot: too few samples after the edge")
    if inside[0] == final:
        raise MeasureError("overshoot: no step at the edge")
    direction = 1.0 if final > inside[0] else -1.0
    return max(0.0, max(direction * (v - final) for v in inside))


def dnl(levels, lsb):
    """Step-by-step DNL of consecutive codes.

    levels maps code to output voltage; lsb is the ideal step. Returns the
    largest |DNL| and the smallest step, both in LSB.
    """
    if not levels:
        raise MeasureError("dnl: no levels")
    _finite(list(levels.values()) + [lsb], "dnl")
    if lsb <= 0:
        raise MeasureError("dnl: ideal LSB is not positive")
    codes = sorted(levels)
    worst = 0.0
    smallest = math.inf
    runs = 0
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            continue
        step = (levels[high] - levels[low]) / lsb
        worst = max(worst, abs(step - 1.0))
        smallest = min(smallest, step)
        runs += 1
    if runs == 0:
        raise MeasureError("dnl: no two consecutive codes")
    return worst, smallest


def weights(levels, starts):
    """Interpolation weight of each stage, averaged over the intervals from each start.

    An interval runs from code 4k to 4(k + 1). Its steps switch stages 1, 2, 3 and 0 in
    that order, as the thermometer of D[1:0] and the XOR with D[2] give, and a stage's
    weight is its step over the interval's span. Returns the weights of stages 0 to 3.
    """
    if not starts:
        raise MeasureError("weights: no intervals")
    totals = [0.0] * 4
    for start in starts:
        if start % 4:
            raise MeasureError(f"weights: code {start} does not begin an interval")
        missing = [code for code in range(start, start + 5) if code not in levels]
        if missing:
            raise MeasureError(f"weights: codes {missing} of the interval from {start} were not measured")
        interval = [levels[code] for code in range(start, start + 5)]
        _finite(interval, f"weights of the interval from {start}")
        span = interval[4] - interval[0]
        if span <= 0:
            raise MeasureError(f"weights: the interval from {start} does not rise")

        # weigh each step by the span, stage 0 last
        steps = [high - low for low, high in zip(interval, interval[1:])]
        for stage, step in zip((1, 2, 3, 0), steps):
            totals[stage] += step / span
    return [total / len(starts) for total in totals]


def read_log(path):
    """Level lines ('level CODE VOLTS') and reference lines ('refs VREFH VREFL')."""
    text = Path(path).read_text()
    levels = {}
    refs = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("level", "refs"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasureError(f"unreadable line: {line!r}") from error
        if len(numbers) != 2:
            raise MeasureError(f"unreadable line: {line!r}")
        if words[0] == "level":
            code = int(numbers[0])
            if code in levels:
                raise MeasureError(f"code {code} measured twice")
            levels[code] = numbers[1]
        else:
            refs.append(tuple(numbers))
    return levels, refs


def read_rows(path, width):
    """Rows of numbers of a wrdata file, each exactly width wide."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasureError(f"unreadable line in {path}: {line!r}") from error
        if len(numbers) != width:
            raise MeasureError(f"{path}: expected {width} numbers, got {len(numbers)}")
        rows.append(numbers)
    return rows


def read_table(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs per vector)."""
    rows = read_rows(path, 2 * columns)
    if not rows:
        raise MeasureError(f"{path} is empty")
    time = [row[0] for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(columns)]


def flicker_parts(path):
    """Resistor body flicker generators of an ngspice noise summary.

    Returns how many there are and how many are negative or not a number.
    ngspice prints a density, the root of the power, so a negative power
    shows as nan.
    """
    found = 0
    negative = 0
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, number = line.rpartition("=")
        if not equals or not name.strip():
            raise MeasureError(f"unreadable line in {path}: {line!r}")
        try:
            value = float(number)
        except ValueError as error:
            raise MeasureError(f"unreadable line in {path}: {line!r}") from error
        if "_body 1/f noise" not in name:
            continue
        found += 1
        if not math.isfinite(value) or value < 0:
            negative += 1
    return found, negative


def refine(levels, refs, path):
    """Levels and references at full precision from the bench's wrdata file.

    The file holds one row per operating point, in the log's order: the scale, then
    V(out), V(refh) and V(refl). The log prints six digits, 10 uV at the pin, so it only
    checks that the rows belong to its codes.
    """
    rows = [numbers[1:] for numbers in read_rows(path, 4)]
    if len(rows) != len(levels) or len(rows) != len(refs):
        raise MeasureError(f"{path}: {len(rows)} rows for {len(levels)} levels and {len(refs)} reference lines")
    precise, exact_refs = {}, []
    for (code, rounded), (high, low), row in zip(levels.items(), refs, rows):
        _finite(row, f"{path} row of code {code}")
        for printed, value in zip((rounded, high, low), row):
            if abs(printed - value) > 1e-5 * max(1.0, abs(value)):
                raise MeasureError(f"{path}: row of code {code} reads {value}, the log {printed}")
        precise[code] = row[0]
        exact_refs.append((row[1], row[2]))
    return precise, exact_refs


# whole intervals of the dnl bench, by their first code
DNL_INTERVALS = (20, 512, 1004)


def main_dnl(folder):
    levels, refs = read_log(folder / "run.log")
    if not refs:
        raise MeasureError("no reference voltages in the log")
    levels, refs = refine(levels, refs, folder / "levels.txt")

    # ideal LSB from the reference pins, one per operating point
    lsb = sum(high - low for high, low in refs) / len(refs) / 1024
    worst, smallest = dnl(levels, lsb)
    stage_weights = weights(levels, DNL_INTERVALS)
    print(f"measured {len(levels)} codes, ideal LSB {lsb * 1e3:.4f} mV")
    print(f"dnl_max_lsb = {worst:.4f}")
    print(f"step_min_lsb = {smallest:.4f}")
    for stage, weight in enumerate(stage_weights):
        print(f"weight_stage{stage} = {weight:.6f}")


def main_settle(folder):
    params = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = re.match(r"\s*settle_(\w+)\s+([-+0-9.eE]+)\s*$", line)
        if match:
            params[match.group(1)] = float(match.group(2))
    for key in ("rise_edge", "fall_edge", "end", "band", "window"):
        if key not in params:
            raise MeasureError(f"settle parameter {key} missing from the log")
    time, (load,) = read_table(folder / "settle.txt", 1)
    rise, high = settle_time(time, load, params["rise_edge"], params["fall_edge"],
                             params["band"], params["window"])
    fall, low = settle_time(time, load, params["fall_edge"], params["end"],
                            params["band"], params["window"])
    over_rise = overshoot(time, load, params["rise_edge"], params["fall_edge"], high)
    over_fall = overshoot(time, load, params["fall_edge"], params["end"], low)
    print(f"final levels at the load {low:.5f} V and {high:.5f} V")
    print(f"rise_us = {rise * 1e6:.4f}")
    print(f"fall_us = {fall * 1e6:.4f}")
    print(f"rise_overshoot_mv = {over_rise * 1e3:.3f}")
    print(f"fall_overshoot_mv = {over_fall * 1e3:.3f}")


def main_noise(folder):
    found, negative = flicker_parts(folder / "noise_parts.txt")
    print(f"rppd_flicker_generators = {found}")
    print(f"rppd_flicker_negative = {negative}")


def phase_margins(path, codes, loads, main_codes):
    """Least phase margin per load over the main codes and over all codes.

    The log holds lines 'margin CODE LOAD_PF UNITY_HZ DC_GAIN_DB MARGIN_DEG'.
    """
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "margin":
            continue
        try:
            code, load = int(words[1]), int(words[2])
            unity, gain, margin = (float(word) for word in words[3:6])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"unreadable line: {line!r}") from error
        if len(words) != 6:
            raise MeasureError(f"unreadable line: {line!r}")
        _finite([unity, gain, margin], f"margin at code {code}, {load} pF")
        if unity <= 0 or gain <= 0:
            raise MeasureError(f"no unity-gain crossing at code {code}, {load} pF")
        if (code, load) in found:
            raise MeasureError(f"code {code} at {load} pF measured twice")
        found[(code, load)] = margin
    missing = [(code, load) for code in codes for load in loads if (code, load) not in found]
    if missing:
        raise MeasureError(f"no margin for {missing}")
    result = {}
    for load in loads:
        result[load] = (min(found[(code, load)] for code in main_codes),
                        min(found[(code, load)] for code in codes))
    return result


def main_stability(folder):
    main_codes = [16, 512, 1008]
    # 144 and 272 had the least margin of ten codes from 16 to 1008 at every corner
    codes = main_codes + [144, 272]
    result = phase_margins(folder / "run.log", codes, [10, 100], main_codes)
    for load, (main, sweep) in result.items():
        print(f"pm_{load}p_deg = {main:.2f}")
        print(f"pm_sweep_{load}p_deg = {sweep:.2f}")


def operating_points(path):
    """Each code's iterations and whether it left direct Newton iteration.

    The log holds 'op begin CODE', ngspice's notes, 'Total iterations = N' (counted afresh
    after the reset before each point) and 'op end CODE VOLTS' for each operating point,
    in order. Any note of gmin or source stepping inside a point marks that point.
    """
    found, code, stepped, iterations = [], None, False, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.startswith("op begin"):
            if code is not None:
                raise MeasureError(f"code {code} has no end")
            code, stepped, iterations = int(words[2]), False, None
        elif "stepping" in line.lower() and code is not None:
            stepped = True
        elif line.startswith("Total iterations ="):
            if code is None:
                raise MeasureError("iterations outside an operating point")
            try:
                iterations = int(words[3])
            except (IndexError, ValueError) as error:
                raise MeasureError(f"unreadable line: {line!r}") from error
        elif line.startswith("op end"):
            if code is None or len(words) != 4 or words[2] != str(code):
                raise MeasureError(f"unmatched line: {line!r}")
            if iterations is None:
                raise MeasureError(f"code {code} has no iteration count")
            try:
                _finite([float(words[3])], f"pin at code {code}")
            except ValueError as error:
                raise MeasureError(f"unreadable line: {line!r}") from error
            found.append((code, iterations, stepped))
            code = None
    if code is not None or not found:
        raise MeasureError("no complete operating point in the log")
    return found


def main_ops(folder):
    found = operating_points(folder / "run.log")
    stepped = [code for code, _, stepping in found if stepping]
    print("codes stepped: " + (" ".join(str(code) for code in stepped) or "none"))
    print(f"op_codes = {len(found)}")
    print(f"op_stepped_codes = {len(stepped)}")
    print(f"op_iterations_max = {max(iterations for _, iterations, _ in found)}")


def saturation_margins(path):
    """Least Vds - Vdsat of each device over the codes, with the code where it is least.

    The log holds lines 'sat CODE DEVICE VDS VDSAT' for each device at each code.
    """
    least, codes, counts = {}, set(), {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "sat":
            continue
        if len(words) != 5:
            raise MeasureError(f"unreadable line: {line!r}")
        try:
            code, vds, vdsat = int(words[1]), float(words[3]), float(words[4])
        except ValueError as error:
            raise MeasureError(f"unreadable line: {line!r}") from error
        _finite([vds, vdsat], f"{words[2]} at code {code}")
        if vdsat <= 0:
            raise MeasureError(f"{words[2]} at code {code}: Vdsat {vdsat} is not positive")
        codes.add(code)
        counts[words[2]] = counts.get(words[2], 0) + 1
        margin = vds - vdsat
        if words[2] not in least or margin < least[words[2]][0]:
            least[words[2]] = (margin, code)
    if not least:
        raise MeasureError("no saturation margins in the log")
    short = [device for device, count in counts.items() if count != len(codes)]
    if short:
        raise MeasureError(f"devices not measured at every code: {short}")
    return least


def main_margins(folder):
    least = saturation_margins(folder / "run.log")
    for device, (margin, code) in sorted(least.items(), key=lambda item: item[1][0]):
        print(f"margin {device:16s} {1e3 * margin:8.1f} mV at code {code}")
    summer = [margin for device, (margin, _) in least.items() if device.startswith("summer.")]
    output = [margin for device, (margin, _) in least.items() if device.startswith("buffer.")]
    if not summer or not output:
        raise MeasureError("summer or output devices missing from the log")
    print(f"summer_margin_mv = {1e3 * min(summer):.1f}")
    print(f"output_margin_mv = {1e3 * min(output):.1f}")


MODES = {"stability": main_stability, "ops": main_ops, "margins": main_margins, "dnl": main_dnl, "settle": main_settle, "noise": main_noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: measure.py {'|'.join(MODES)}   (reads $SIGNOFF_DIR or the current folder)")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        MODES[argv[1]](folder)
    except (MeasureError, OSError) as error:
        print(f"measure.py {argv[1]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
