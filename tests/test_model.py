#!/usr/bin/env python3
# =============================================================================
#  test_model.py   known-answer tests of the model parameter extraction
# =============================================================================

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.dont_write_bytecode = True

import benchrun      # noqa: E402
import extract       # noqa: E402
import model_bench   # noqa: E402
import trim          # noqa: E402

LSB = 1.6 / 1024


# =============================================================================
#  Front-end fit
# =============================================================================

class FitTest(unittest.TestCase):

    def test_known_gain_offset_cubic(self):
        gain, offset, cubic = 1.0053, 80e-6, -1.2e-4
        outputs = [gain * x + offset + cubic * x ** 3 for x in extract.LEVELS]
        found = extract.fit_cubic(extract.LEVELS, outputs)
        self.assertAlmostEqual(found[0], gain, delta=1e-9)
        self.assertAlmostEqual(found[1], offset, delta=1e-12)
        self.assertAlmostEqual(found[2], cubic, delta=1e-9)

    def test_negative_gain_and_offset_keep_their_sign(self):
        outputs = [-0.5 * x - 2e-3 + 0.01 * x ** 3 for x in extract.LEVELS]
        gain, offset, cubic = extract.fit_cubic(extract.LEVELS, outputs)
        self.assertAlmostEqual(gain, -0.5, delta=1e-9)
        self.assertAlmostEqual(offset, -2e-3, delta=1e-12)
        self.assertAlmostEqual(cubic, 0.01, delta=1e-9)

    def test_levels_span_ninety_percent(self):
        self.assertAlmostEqual(min(extract.LEVELS), -0.72, delta=1e-12)
        self.assertAlmostEqual(max(extract.LEVELS), 0.72, delta=1e-12)

    def test_too_few_levels_fail(self):
        with self.assertRaises(extract.ExtractError):
            extract.fit_cubic([0.1, 0.1, 0.2, 0.2], [0.1, 0.1, 0.2, 0.2])
        with self.assertRaises(extract.ExtractError):
            extract.fit_cubic([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3])


# =============================================================================
#  Top-plate load
# =============================================================================

class LoadTest(unittest.TestCase):

    def test_parasitic_from_a_known_step(self):
        groups, moved, cp = 1618e-15, 101.2e-15, 102e-15
        plate = 0.2 - 0.6
        top = moved * plate / (groups + cp)
        self.assertAlmostEqual(extract.parasitic(moved, plate, top, groups), cp, delta=1e-18)
        self.assertAlmostEqual(extract.parasitic(moved, -plate, -top, groups), cp, delta=1e-18)

    def test_half_step_doubles_the_load(self):
        groups, moved = 1618e-15, 101.2e-15
        top = moved * 0.4 / groups
        self.assertAlmostEqual(extract.total_load(moved, 0.4, top / 2), 2 * groups, delta=1e-18)

    def test_step_against_the_plate_fails(self):
        with self.assertRaises(extract.ExtractError):
            extract.parasitic(101e-15, -0.4, 0.02, 1618e-15)
        with self.assertRaises(extract.ExtractError):
            extract.parasitic(101e-15, 0.0, 0.0, 1618e-15)

    def test_figures_from_readings(self):
        read = readings()
        figures = extract.frontend_figures(read, {"vdd": 1.2})
        self.assertAlmostEqual(figures["parasitic_reset_p"], 90e-15, delta=1e-19)
        self.assertAlmostEqual(figures["parasitic_p"], 100e-15, delta=1e-19)
        self.assertAlmostEqual(figures["parasitic_n"], 104e-15, delta=1e-19)
        ratio = 0.5 * ((SUM + 90e-15) / (SUM + 100e-15) + (SUM + 92e-15) / (SUM + 104e-15))
        self.assertAlmostEqual(figures["load_ratio"], ratio, delta=1e-12)
        self.assertAlmostEqual(figures["frontend_gain"], 1.005 * ratio, delta=1e-9)
        self.assertAlmostEqual(figures["settle_s"], 120e-9, delta=1e-15)
        self.assertAlmostEqual(figures["settle_enable_s"], 190e-9, delta=1e-15)
        self.assertAlmostEqual(figures["decide_s"], 5e-9, delta=1e-15)

    def test_clock_low_in_the_held_evaluation_fails(self):
        read = readings()
        read["eval_clock"] = 0.0
        with self.assertRaises(extract.ExtractError):
            extract.frontend_figures(read, {"vdd": 1.2})


UNIT = 6.32e-15
WEIGHTS = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
SUM = 256 * UNIT


def readings():
    """Front-end readings of a circuit with known loads, gain and timing."""
    read = {}
    for side in "pn":
        for group, units in WEIGHTS.items():
            read[f"cap_{side}_{group}"] = units * UNIT
    moved = WEIGHTS[extract.MOVED_GROUP] * UNIT
    for prefix, cp_p, cp_n in (("", 90e-15, 92e-15), ("eval_", 100e-15, 104e-15)):
        read[prefix + "plate_p_before"], read[prefix + "plate_p_after"] = 0.6, 0.2
        read[prefix + "plate_n_before"], read[prefix + "plate_n_after"] = 0.6, 1.0
        read[prefix + "top_p_before"] = read[prefix + "top_n_before"] = 0.6
        read[prefix + "top_p_after"] = 0.6 - moved * 0.4 / (SUM + cp_p)
        read[prefix + "top_n_after"] = 0.6 + moved * 0.4 / (SUM + cp_n)
    for index, level in enumerate(extract.LEVELS):
        read[f"held_{index}"] = 1.005 * level + 1e-4
    read.update({"enable_rise": 4.0e-6, "clock_rise_1": 4.19e-6, "ready_rise": 4.195e-6,
                 "ready_fall": 4.2e-6, "clock_rise_2": 4.32e-6, "eval_clock": 1.2})
    return read


# =============================================================================
#  Comparator trip point and trim step
# =============================================================================

class ComparatorTest(unittest.TestCase):

    def test_step_follows_the_model_formula(self):
        bisection = {"trip_middle_v": 3.9e-3, "trip_code_v": -0.05e-3, "code": 27}
        figures = extract.comparator_figures(bisection)
        self.assertAlmostEqual(figures["comparator_offset_v"], 3.9e-3, delta=1e-12)
        self.assertAlmostEqual(figures["trim_step_v"], -0.79e-3, delta=1e-12)
        trip = figures["comparator_offset_v"] - (27 - 32) * figures["trim_step_v"]
        self.assertAlmostEqual(trip, -0.05e-3, delta=1e-12)

    def test_second_code_moves_against_the_offset(self):
        self.assertEqual(extract.second_code(-3.9), 27)
        self.assertEqual(extract.second_code(2.4), 35)
        self.assertEqual(extract.second_code(0.1), 33)
        self.assertEqual(extract.second_code(-80.0), 1)

    def test_second_code_takes_the_chosen_code(self):
        self.assertEqual(extract.second_code(-3.9, 30), 30)
        self.assertEqual(extract.second_code(-3.9, 36), 36)
        self.assertEqual(extract.second_code(-3.9, 0), 0)
        self.assertEqual(extract.second_code(-3.9, 63), 63)
        self.assertEqual(extract.second_code(-3.9, 32), 27)
        self.assertEqual(extract.second_code(0.1, 32), 33)

    def test_chosen_code_out_of_range_fails(self):
        for chosen in (-1, 64, 30.0, "30", True):
            with self.subTest(chosen=chosen), self.assertRaises(extract.ExtractError):
                extract.second_code(-3.9, chosen)


# =============================================================================
#  Offsets that the production trim reads on the model
# =============================================================================

def comparator(gain, front, middle, step):
    return {"frontend_gain": gain, "frontend_offset_v": front, "comparator_offset_v": middle,
            "trim_step_v": step}


def model_decisions(params):
    """decide() of trim.py on the model's first decision, without noise."""
    def decide(code, vin_uv, count):
        trip = params["comparator_offset_v"] - (code - 32) * params["trim_step_v"]
        sampled = params["frontend_gain"] * vin_uv * 1e-6 + params["frontend_offset_v"]
        return [1 if sampled > trip else 0] * count
    return decide


class InputOffsetTest(unittest.TestCase):

    def test_known_offsets(self):
        reading = extract.input_offsets(comparator(1.06, 0.2e-3, 3.9e-3, -0.79e-3), 27)
        self.assertAlmostEqual(reading["offset_untrimmed_mv"], (0.2 - 3.9) / 1.06, delta=1e-9)
        self.assertAlmostEqual(reading["residual_mv"], (0.2 - 3.9 + 3.95) / 1.06, delta=1e-9)
        self.assertAlmostEqual(reading["step_mv"], 0.79 / 1.06, delta=1e-9)

    def test_both_signs_follow_the_trim(self):
        for params, code in ((comparator(1.06, 0.2e-3, 3.9e-3, -0.79e-3), 27),
                             (comparator(1.06, -0.1e-3, -2.5e-3, -0.8e-3), 35)):
            with self.subTest(middle=params["comparator_offset_v"]):
                reading = extract.input_offsets(params, code)
                found = trim.trim(model_decisions(params), count=1)
                self.assertEqual(found["trim_code"], code)
                self.assertAlmostEqual(reading["offset_untrimmed_mv"], found["offset_untrimmed_mv"],
                                       delta=0.02)
                self.assertAlmostEqual(reading["residual_mv"], found["residual_mv"], delta=0.02)
                self.assertAlmostEqual(reading["step_mv"], found["step_mv"], delta=0.04)

    def test_opposite_offset_reads_opposite(self):
        plus = extract.input_offsets(comparator(1.06, 0.0, 3.9e-3, -0.79e-3), 32)
        minus = extract.input_offsets(comparator(1.06, 0.0, -3.9e-3, -0.79e-3), 32)
        self.assertLess(plus["offset_untrimmed_mv"], -3.6)
        self.assertGreater(minus["offset_untrimmed_mv"], 3.6)

    def test_missing_or_garbled_parameters_fail(self):
        good = comparator(1.06, 0.2e-3, 3.9e-3, -0.79e-3)
        broken = []
        for name in good:
            without = dict(good)
            del without[name]
            broken.append((without, 27))
        broken += [(dict(good, frontend_gain=0.0), 27), (dict(good, frontend_gain=-1.06), 27),
                   (dict(good, comparator_offset_v=math.nan), 27), (dict(good, trim_step_v="-0.79m"), 27),
                   (good, 64), (good, -1), (good, 27.0)]
        for params, code in broken:
            with self.subTest(params=params, code=code), self.assertRaises(extract.ExtractError):
                extract.input_offsets(params, code)


# =============================================================================
#  Files and netlists
# =============================================================================

class FileTest(unittest.TestCase):

    def test_ideal_file_reads(self):
        params = extract.read(os.path.join(CASES, "ideal.txt"))
        self.assertEqual(set(params), set(extract.NAMES))
        self.assertAlmostEqual(params["cap_p_8"], 128 * UNIT, delta=1e-20)

    def test_missing_garbled_and_unknown_fail(self):
        for name in ("missing.txt", "garbled.txt", "unknown.txt", "absent.txt"):
            with self.subTest(name=name), self.assertRaises((extract.ExtractError, OSError)):
                extract.read(os.path.join(CASES, name))

    def test_write_then_read(self):
        params = extract.read(os.path.join(CASES, "ideal.txt"))
        params["trim_code"] = -1
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            extract.write(path, params, ["a note"])
            self.assertEqual(extract.read(path), params)
            del params["noise_v"]
            with self.assertRaises(extract.ExtractError):
                extract.write(path, params)

    def test_array_units_by_group(self):
        units = extract.array_units(os.path.join(ROOT, "circuit", "cdac.spice"))
        self.assertEqual({group: len(names) for group, names in units.items()}, WEIGHTS)

    def test_unit_off_the_array_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            with open(path, "w") as handle:
                handle.write(".subckt cassar_cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 VSSA\n"
                             "xc8_0 TOP B8 cap_cmim w=2u l=2u\n"
                             "xc8_1 B8 VSSA cap_cmim w=2u l=2u\n.ends\n")
            with self.assertRaises(extract.ExtractError):
                extract.array_units(path)

    def test_readings_missing_or_garbled_fail(self):
        good = "\n".join(f"{name} = 1.0" for name in readings()) + "\n"
        self.assertEqual(len(extract.frontend_readings(good)), len(readings()))
        for broken in (good.replace("held_3 = 1.0\n", ""), good.replace("held_3 = 1.0", "held_3 = nan?"),
                       good + "held_3 = 2.0\n"):
            with self.assertRaises(benchrun.BenchError):
                extract.frontend_readings(broken)


# =============================================================================
#  Model runs
# =============================================================================

class ModelTest(unittest.TestCase):

    def test_ideal_model_codes(self):
        """Inputs at code centres give exactly 512 plus the code offset."""
        offsets = [-300, -1, 0, 64, 400]
        with tempfile.TemporaryDirectory() as folder:
            inputs = os.path.join(folder, "inputs.txt")
            with open(inputs, "w") as handle:
                handle.writelines(f"{(k + 0.5) * LSB:.9f}\n" for k in offsets)
            codes = model_bench.run_model(os.path.join(CASES, "ideal.txt"), inputs,
                                          os.path.join(folder, "codes.txt"), folder)
        self.assertEqual(codes, [512 + k for k in offsets])

    def test_garbled_parameters_fail_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = os.path.join(folder, "inputs.txt")
            with open(inputs, "w") as handle:
                handle.write("0.1\n")
            with self.assertRaises(benchrun.BenchError):
                model_bench.run_model(os.path.join(CASES, "garbled.txt"), inputs,
                                      os.path.join(folder, "codes.txt"), folder)

    def test_record_has_no_zero_and_its_amplitude(self):
        record = model_bench.sine_inputs()
        self.assertEqual(len(record), 1024)
        self.assertGreater(min(abs(value) for value in record), 5e-3)
        self.assertAlmostEqual(max(abs(value) for value in record), 0.8 * 10 ** (-1 / 20), delta=1e-3)
        self.assertLess(max(abs(value) for value in record), 0.8)


if __name__ == "__main__":
    unittest.main()
