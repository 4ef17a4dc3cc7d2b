"""Tests of the bench measurements"""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

LSB = 2.5 / 1024


def exponential(t_edge, start, final, tau, t_end=8e-6, points=4000, ringing=0.0):
    time = [t_end * k / points for k in range(points + 1)]
    value = []
    for t in time:
        if t < t_edge:
            value.append(start)
        else:
            decay = math.exp(-(t - t_edge) / tau)
            value.append(final + (start - final) * decay * math.cos(ringing * (t - t_edge)))
    return time, value


def run_cli(kind, case_files):
    folder = Path(tempfile.mkdtemp())
    try:
        for target, source in case_files.items():
            shutil.copy(CASES / source, folder / target)
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), kind],
                                capture_output=True, text=True, env=env)
        return result.returncode, result.stdout
    finally:
        shutil.rmtree(folder)


class DnlTest(unittest.TestCase):

    def test_known_staircase(self):
        print("dnl: staircase with known steps")
        levels, refs = measure.read_log(CASES / "dnl_known.log")
        worst, smallest = measure.dnl(levels, (refs[0][0] - refs[0][1]) / 1024)
        self.assertAlmostEqual(worst, 0.25, places=5)
        self.assertAlmostEqual(smallest, 0.75, places=5)

    def test_ideal_staircase_and_doubled_lsb(self):
        print("dnl: ideal staircase, and the same read with twice the LSB")
        levels = {code: 0.25 + code * LSB for code in range(511, 517)}
        worst, smallest = measure.dnl(levels, LSB)
        self.assertAlmostEqual(worst, 0.0, places=9)
        self.assertAlmostEqual(smallest, 1.0, places=9)
        worst, smallest = measure.dnl(levels, 2 * LSB)
        self.assertAlmostEqual(worst, 0.5, places=9)
        self.assertAlmostEqual(smallest, 0.5, places=9)

    def test_swapped_interval_fails(self):
        print("dnl: an interval interpolated in the wrong order")
        levels, refs = measure.read_log(CASES / "dnl_swapped.log")
        worst, smallest = measure.dnl(levels, (refs[0][0] - refs[0][1]) / 1024)
        self.assertAlmostEqual(smallest, -1.0, places=5)
        self.assertAlmostEqual(worst, 2.0, places=5)

    def test_worst_in_both_orders(self):
        print("dnl: the worst step found in either order")
        for steps in ([1.4, 0.5], [0.5, 1.4]):
            levels = {19: 0.0, 20: steps[0] * LSB, 21: (steps[0] + steps[1]) * LSB}
            worst, smallest = measure.dnl(levels, LSB)
            self.assertAlmostEqual(worst, 0.5, places=9)
            self.assertAlmostEqual(smallest, 0.5, places=9)

    def test_separate_ranges_are_not_joined(self):
        print("dnl: codes 24 and 511 are not a step")
        levels = {23: 0.0, 24: LSB, 511: 1.0, 512: 1.0 + LSB}
        worst, _ = measure.dnl(levels, LSB)
        self.assertAlmostEqual(worst, 0.0, places=9)

    def test_bad_inputs_fail(self):
        print("dnl: garbled, missing and non-numeric inputs")
        with self.assertRaises(measure.MeasureError):
            measure.read_log(CASES / "dnl_garbled.log")
        with self.assertRaises(measure.MeasureError):
            measure.dnl({}, LSB)
        with self.assertRaises(measure.MeasureError):
            measure.dnl({19: 0.0, 20: float("nan")}, LSB)
        with self.assertRaises(measure.MeasureError):
            measure.dnl({19: 0.0, 21: LSB}, LSB)
        with self.assertRaises(measure.MeasureError):
            measure.dnl({19: 0.0, 20: LSB}, 0.0)

    def test_command_line(self):
        print("dnl: command line on a good, a garbled and an incomplete log")
        precise = {"run.log": "dnl_precise.log", "levels.txt": "dnl_precise_levels.txt"}
        code, out = run_cli("dnl", precise)
        self.assertEqual(code, 0, out)
        self.assertIn("dnl_max_lsb = 0.2500", out)
        self.assertIn("step_min_lsb = 0.7500", out)
        for stage, weight in enumerate(["0.240000", "0.280000", "0.220000", "0.260000"]):
            self.assertIn(f"weight_stage{stage} = {weight}", out)
        code, out = run_cli("dnl", {"run.log": "dnl_garbled.log", "levels.txt": "dnl_precise_levels.txt"})
        self.assertNotEqual(code, 0)
        self.assertNotIn("dnl_max_lsb =", out)
        code, out = run_cli("dnl", {"run.log": "dnl_norefs.log", "levels.txt": "dnl_precise_levels.txt"})
        self.assertNotEqual(code, 0)
        code, out = run_cli("dnl", {})
        self.assertNotEqual(code, 0)

    def test_precise_levels(self):
        print("dnl: levels from the twelve-digit file, which must belong to the log's codes")
        levels, refs = measure.read_log(CASES / "dnl_precise.log")
        rounded, _ = measure.dnl(levels, (refs[0][0] - refs[0][1]) / 1024)
        self.assertGreater(abs(rounded - 0.25), 5e-5)
        levels, refs = measure.refine(levels, refs, CASES / "dnl_precise_levels.txt")
        worst, smallest = measure.dnl(levels, (refs[0][0] - refs[0][1]) / 1024)
        self.assertAlmostEqual(worst, 0.25, places=9)
        self.assertAlmostEqual(smallest, 0.75, places=9)
        for case in ("dnl_precise_misplaced.txt", "dnl_precise_short.txt"):
            code, out = run_cli("dnl", {"run.log": "dnl_precise.log", "levels.txt": case})
            self.assertNotEqual(code, 0, case)
            self.assertNotIn("dnl_max_lsb =", out)
        code, out = run_cli("dnl", {"run.log": "dnl_precise.log"})
        self.assertNotEqual(code, 0)


class WeightTest(unittest.TestCase):

    @staticmethod
    def staircase(intervals):
        """Levels of whole intervals, each given by its first code, span and stage weights."""
        levels = {}
        for start, span, stage_weights in intervals:
            level = 0.25 + start * LSB
            levels[start] = level
            for code, stage in zip(range(start + 1, start + 5), (1, 2, 3, 0)):
                level += stage_weights[stage] * span
                levels[code] = level
        return levels

    def test_known_weights(self):
        print("weights: known staircase, stages switched in the order 1, 2, 3, 0")
        levels, _ = measure.read_log(CASES / "dnl_known.log")
        found = measure.weights(levels, [20])
        for weight, expected in zip(found, [0.225, 0.3125, 0.1875, 0.275]):
            self.assertAlmostEqual(weight, expected, places=6)

    def test_average_over_intervals(self):
        print("weights: three intervals of unequal span, averaged stage by stage")
        levels = self.staircase([(20, 4.0 * LSB, [0.225, 0.3125, 0.1875, 0.275]),
                                 (512, 4.4 * LSB, [0.245, 0.265, 0.235, 0.255]),
                                 (1004, 3.6 * LSB, [0.25, 0.2625, 0.2375, 0.25])])
        found = measure.weights(levels, [20, 512, 1004])
        for weight, expected in zip(found, [0.24, 0.28, 0.22, 0.26]):
            self.assertAlmostEqual(weight, expected, places=9)
        self.assertAlmostEqual(sum(found), 1.0, places=9)

    def test_swapped_stages(self):
        print("weights: an interval interpolated in the order 0 2 1 3")
        levels, _ = measure.read_log(CASES / "dnl_swapped.log")
        found = measure.weights(levels, [20])
        for weight, expected in zip(found, [0.25, 0.5, -0.25, 0.5]):
            self.assertAlmostEqual(weight, expected, places=6)

    def test_unequal_intervals_both_orders(self):
        print("weights: a wide and a narrow stage 2 in either interval, with the worst step found")
        wide = [0.2, 0.225, 0.375, 0.2]
        narrow = [0.275, 0.275, 0.175, 0.275]
        for first, second in ((wide, narrow), (narrow, wide)):
            levels = self.staircase([(20, 4 * LSB, first), (512, 4 * LSB, second)])
            for starts in ([20, 512], [512, 20]):
                found = measure.weights(levels, starts)
                for weight, expected in zip(found, [0.2375, 0.25, 0.275, 0.2375]):
                    self.assertAlmostEqual(weight, expected, places=9)
            worst, smallest = measure.dnl(levels, LSB)
            self.assertAlmostEqual(worst, 0.5, places=9)
            self.assertAlmostEqual(smallest, 0.7, places=9)

    def test_bad_inputs_fail(self):
        print("weights: missing codes, a misplaced start, a flat interval and non-numeric levels")
        levels = self.staircase([(20, 4 * LSB, [0.25] * 4)])
        for starts in ([], [20, 512], [19], [21]):
            with self.assertRaises(measure.MeasureError):
                measure.weights(levels, starts)
        with self.assertRaises(measure.MeasureError):
            measure.weights({code: levels[code] for code in levels if code != 22}, [20])
        with self.assertRaises(measure.MeasureError):
            measure.weights({code: 0.3 for code in range(20, 25)}, [20])
        with self.assertRaises(measure.MeasureError):
            measure.weights(levels | {23: float("nan")}, [20])

    def test_command_line_gap(self):
        print("weights: command line on a log without code 1006")
        code, out = run_cli("dnl", {"run.log": "dnl_gap.log", "levels.txt": "dnl_gap_levels.txt"})
        self.assertNotEqual(code, 0)
        self.assertIn("1006", out)
        self.assertNotIn("weight_stage", out)
        self.assertNotIn("dnl_max_lsb =", out)


class SettleTest(unittest.TestCase):
    band = 1.22e-3

    def test_exponential_rise_and_fall(self):
        print("settle: single-pole rise and fall against tau ln(V/band)")
        tau = 0.2e-6
        expected = tau * math.log(2.5 / self.band)
        for start, final in ((0.25, 2.75), (2.75, 0.25)):
            time, value = exponential(1e-6, start, final, tau)
            settle, level = measure.settle_time(time, value, 1e-6, 8e-6, self.band, 0.5e-6)
            self.assertAlmostEqual(level, final, places=6)
            self.assertAlmostEqual(settle, expected, delta=0.01e-6)

    def test_twice_the_time_constant(self):
        print("settle: twice the time constant gives twice the time")
        results = []
        for tau in (0.2e-6, 0.4e-6):
            time, value = exponential(1e-6, 0.25, 2.75, tau)
            results.append(measure.settle_time(time, value, 1e-6, 8e-6, self.band, 0.5e-6)[0])
        self.assertAlmostEqual(results[1] / results[0], 2.0, delta=0.02)

    def test_ringing_both_sides(self):
        print("settle: ringing around the final value, against a dense search")
        for start, final in ((0.25, 2.75), (2.75, 0.25)):
            time, value = exponential(1e-6, start, final, 0.3e-6, ringing=2 * math.pi * 2e6)
            settle, _ = measure.settle_time(time, value, 1e-6, 8e-6, self.band, 0.5e-6)
            outside = [t for t, v in zip(time, value) if abs(v - final) > self.band]
            self.assertAlmostEqual(settle, outside[-1] - 1e-6, delta=2 * (time[1] - time[0]))

    def test_edge_matters(self):
        print("settle: the time counts from the given edge")
        time, value = exponential(1e-6, 0.25, 2.75, 0.2e-6)
        early, _ = measure.settle_time(time, value, 0.5e-6, 8e-6, self.band, 0.5e-6)
        late, _ = measure.settle_time(time, value, 1e-6, 8e-6, self.band, 0.5e-6)
        self.assertAlmostEqual(early - late, 0.5e-6, delta=0.01e-6)

    def test_bad_waveforms_fail(self):
        print("settle: garbled, short, unsettled and misplaced waveforms")
        time, value = exponential(1e-6, 0.25, 2.75, 0.2e-6)
        broken = list(value)
        broken[100] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, broken, 1e-6, 8e-6, self.band, 0.5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time[:5], value[:5], 1e-6, 8e-6, self.band, 0.5e-6)
        reversed_time = list(time)
        reversed_time[10], reversed_time[11] = reversed_time[11], reversed_time[10]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(reversed_time, value, 1e-6, 8e-6, self.band, 0.5e-6)
        slow_time, slow_value = exponential(1e-6, 0.25, 2.75, 3e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(slow_time, slow_value, 1e-6, 8e-6, self.band, 0.5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 9e-6, 12e-6, self.band, 0.5e-6)

    def test_overshoot_of_ringing(self):
        print("overshoot: ringing rise and fall against the first peak of the formula")
        tau, omega = 0.3e-6, 2 * math.pi * 2e6
        peak = math.pi - math.atan(1 / (omega * tau))
        expected = 2.5 * math.exp(-peak / (omega * tau)) * abs(math.cos(peak))
        for start, final in ((0.25, 2.75), (2.75, 0.25)):
            time, value = exponential(1e-6, start, final, tau, ringing=omega)
            found = measure.overshoot(time, value, 1e-6, 8e-6, final)
            self.assertAlmostEqual(found, expected, delta=0.002 * expected)

    def test_overshoot_direction(self):
        print("overshoot: a clean step has none, and a bump counts only beyond the final value")
        for start, final in ((0.25, 2.75), (2.75, 0.25)):
            time, value = exponential(1e-6, start, final, 0.2e-6)
            self.assertEqual(measure.overshoot(time, value, 1e-6, 8e-6, final), 0.0)
            bumped = list(value)
            bumped[3000] = final + 0.05 * (1 if final > start else -1)
            self.assertAlmostEqual(measure.overshoot(time, bumped, 1e-6, 8e-6, final), 0.05, places=9)
            bumped[3000] = final - 0.05 * (1 if final > start else -1)
            self.assertEqual(measure.overshoot(time, bumped, 1e-6, 8e-6, final), 0.0)

    def test_overshoot_bad_inputs(self):
        print("overshoot: non-numeric, empty and flat waveforms")
        time, value = exponential(1e-6, 0.25, 2.75, 0.2e-6)
        broken = list(value)
        broken[2000] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.overshoot(time, broken, 1e-6, 8e-6, 2.75)
        with self.assertRaises(measure.MeasureError):
            measure.overshoot([], [], 1e-6, 8e-6, 2.75)
        with self.assertRaises(measure.MeasureError):
            measure.overshoot(time, [2.75] * len(time), 1e-6, 8e-6, 2.75)
        with self.assertRaises(measure.MeasureError):
            measure.overshoot(time, value, 8.5e-6, 9e-6, 2.75)

    def test_command_line_garbled(self):
        print("settle: command line on a garbled waveform file")
        code, out = run_cli("settle", {"run.log": "settle_params.log", "settle.txt": "settle_garbled.txt"})
        self.assertNotEqual(code, 0)
        self.assertNotIn("rise_us =", out)
        code, out = run_cli("settle", {"settle.txt": "settle_garbled.txt"})
        self.assertNotEqual(code, 0)


class NoisePartsTest(unittest.TestCase):

    def test_counts(self):
        print("noise: resistor flicker generators, two of them negative")
        found, negative = measure.flicker_parts(CASES / "noise_parts.txt")
        self.assertEqual(found, 4)
        self.assertEqual(negative, 2)

    def test_bad_inputs_fail(self):
        print("noise: garbled and missing summaries")
        with self.assertRaises(measure.MeasureError):
            measure.flicker_parts(CASES / "noise_parts_garbled.txt")
        code, out = run_cli("noise", {"noise_parts.txt": "noise_parts_garbled.txt"})
        self.assertNotEqual(code, 0)
        self.assertNotIn("rppd_flicker_negative =", out)
        code, out = run_cli("noise", {})
        self.assertNotEqual(code, 0)

    def test_command_line(self):
        print("noise: command line on a good summary")
        code, out = run_cli("noise", {"noise_parts.txt": "noise_parts.txt"})
        self.assertEqual(code, 0, out)
        self.assertIn("rppd_flicker_generators = 4", out)
        self.assertIn("rppd_flicker_negative = 2", out)


class StabilityTest(unittest.TestCase):
    codes = [16, 512, 1008, 144, 272, 350, 400, 640, 768, 896]
    main_codes = [16, 512, 1008]

    def test_known_margins(self):
        print("stability: least margins over the main codes and over all codes")
        result = measure.phase_margins(CASES / "stability_margins.log", self.codes, [10, 100],
                                       self.main_codes)
        self.assertEqual(result[10], (61.0, 58.5))
        self.assertEqual(result[100], (52.0, 49.5))

    def test_line_order(self):
        print("stability: the same margins with the lines in reverse order")
        lines = (CASES / "stability_margins.log").read_text().splitlines()
        folder = Path(tempfile.mkdtemp())
        try:
            (folder / "run.log").write_text("\n".join(reversed(lines)) + "\n")
            result = measure.phase_margins(folder / "run.log", self.codes, [10, 100],
                                           self.main_codes)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(result[10], (61.0, 58.5))
        self.assertEqual(result[100], (52.0, 49.5))

    def test_bad_logs_fail(self):
        print("stability: a missing code and a garbled line")
        for case in ("stability_missing.log", "stability_garbled.log"):
            with self.assertRaises(measure.MeasureError):
                measure.phase_margins(CASES / case, self.codes, [10, 100], self.main_codes)
            code, out = run_cli("stability", {"run.log": case})
            self.assertNotEqual(code, 0)
            self.assertNotIn("pm_10p_deg =", out)

    def test_command_line(self):
        print("stability: command line on a good log")
        code, out = run_cli("stability", {"run.log": "stability_margins.log"})
        self.assertEqual(code, 0, out)
        self.assertIn("pm_100p_deg = 52.00", out)
        self.assertIn("pm_sweep_100p_deg = 49.50", out)


class OperatingPointsTest(unittest.TestCase):

    def test_counts(self):
        print("ops: iterations per code, and the code that took gmin stepping")
        found = measure.operating_points(CASES / "ops_stepped.log")
        self.assertEqual(found, [(200, 20, False), (201, 3105, True), (202, 27, False)])

    def test_bad_logs_fail(self):
        for case in ("ops_unfinished.log", "ops_garbled.log", "ops_swapped.log", "ops_nocount.log"):
            print(f"ops: {case} is refused")
            with self.assertRaises(measure.MeasureError):
                measure.operating_points(CASES / case)
            code, out = run_cli("ops", {"run.log": case})
            self.assertNotEqual(code, 0)
            self.assertNotIn("op_stepped_codes =", out)

    def test_command_line(self):
        print("ops: command line on a good log")
        code, out = run_cli("ops", {"run.log": "ops_stepped.log"})
        self.assertEqual(code, 0, out)
        self.assertIn("codes stepped: 201", out)
        self.assertIn("op_codes = 3", out)
        self.assertIn("op_stepped_codes = 1", out)
        self.assertIn("op_iterations_max = 3105", out)


class MarginTest(unittest.TestCase):

    def test_least_per_device(self):
        print("margins: least Vds - Vdsat of each device and its code, lines in both orders")
        for case in ("margins_known.log", "margins_reversed.log"):
            least = measure.saturation_margins(CASES / case)
            self.assertAlmostEqual(least["summer.xmcnl"][0], 0.010, places=9)
            self.assertEqual(least["summer.xmcnl"][1], 0)
            self.assertAlmostEqual(least["summer.xmbl"][0], 0.040, places=9)
            self.assertEqual(least["summer.xmbl"][1], 1023)
            self.assertAlmostEqual(least["buffer.xmop"][0], 0.030, places=9)
            self.assertEqual(least["buffer.xmop"][1], 1023)

    def test_command_line(self):
        print("margins: command line figures of the summer and the output pair")
        code, out = run_cli("margins", {"run.log": "margins_known.log"})
        self.assertEqual(code, 0, out)
        self.assertIn("summer_margin_mv = 10.0", out)
        self.assertIn("output_margin_mv = 30.0", out)

    def test_bad_logs_fail(self):
        for case in ("margins_garbled.log", "margins_missing.log", "margins_novdsat.log"):
            print(f"margins: {case} is refused")
            with self.assertRaises(measure.MeasureError):
                measure.saturation_margins(CASES / case)
            code, out = run_cli("margins", {"run.log": case})
            self.assertNotEqual(code, 0)
            self.assertNotIn("summer_margin_mv =", out)
        code, out = run_cli("margins", {"run.log": "ops_stepped.log"})
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main(verbosity=1)
