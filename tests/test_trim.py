#!/usr/bin/env python3
# =============================================================================
#  test_trim.py   synthetic-comparator tests of scripts/trim.py
# =============================================================================

import io
import os
import random
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "trim")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.dont_write_bytecode = True

import trim  # noqa: E402

STEP = 0.65  # mV a code


# =============================================================================
#  Synthetic comparator
# =============================================================================

class Comparator:
    """Offset that moves by STEP a code, Gaussian input noise, optional hangs."""

    def __init__(self, offset_mv, polarity=+1, noise_mv=0.0, seed=1, hang_mv=0.0, step=STEP):
        self.offset_mv = offset_mv
        self.polarity = polarity
        self.noise_mv = noise_mv
        self.hang_mv = hang_mv
        self.step = step
        self.random = random.Random(seed)
        self.calls = 0

    def offset_at(self, code):
        return self.offset_mv - self.polarity * self.step * (code - trim.MIDDLE)

    def __call__(self, code, vin_uv, count):
        self.calls += 1
        decisions = []
        for _ in range(count):
            level = vin_uv / 1000.0 + self.offset_at(code) + self.random.gauss(0.0, self.noise_mv)
            if abs(level) < self.hang_mv:
                decisions.append(None)
            else:
                decisions.append(1 if level > 0 else 0)
        return decisions

    def best(self):
        return min(range(trim.TOP + 1), key=lambda code: abs(self.offset_at(code)))


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# =============================================================================
#  Search and offset, noiseless
# =============================================================================

class SearchTest(unittest.TestCase):

    def check(self, offset_mv, code, found=None, polarity=+1):
        comparator = Comparator(offset_mv, polarity)
        self.assertEqual(comparator.best(), code)
        result = trim.trim(comparator, polarity=polarity)
        self.assertEqual(result["trim_code"], code)
        self.assertTrue(result["in_range"])
        self.assertAlmostEqual(result["offset_untrimmed_mv"], offset_mv, delta=0.011)
        self.assertAlmostEqual(result["residual_mv"], comparator.offset_at(code), delta=0.011)
        self.assertEqual(result["timeouts"], 0)
        if found is not None:
            self.assertEqual(trim.search(trim.Voter(comparator), polarity), found)
        return result

    def test_positive_next_code_better(self):
        # Code 39 leaves +0.45 mV and code 40 leaves -0.20 mV
        result = self.check(5.0, 40, found=39)
        self.assertAlmostEqual(result["residual_mv"], -0.20, delta=0.011)

    def test_negative_search_code_better(self):
        # Code 27 leaves +0.25 mV and code 28 leaves -0.40 mV
        result = self.check(-3.0, 27, found=27)
        self.assertAlmostEqual(result["residual_mv"], 0.25, delta=0.011)

    def test_carry_stays_at_32(self):
        self.check(0.3, 32, found=32)

    def test_carry_below_stays_at_31(self):
        self.check(-0.4, 31, found=31)

    def test_carry_from_31_to_32(self):
        # Code 31 leaves +0.45 mV, code 32 leaves -0.20 mV
        self.check(-0.2, 32, found=31)

    def test_other_polarity(self):
        # Code 24 leaves -0.20 mV and code 25 leaves +0.45 mV
        self.check(5.0, 24, found=24, polarity=-1)
        self.check(-5.0, 40, found=39, polarity=-1)

    def test_residual_within_half_step(self):
        for tenths in range(-180, 181, 7):
            comparator = Comparator(tenths / 10.0)
            result = trim.trim(comparator)
            self.assertEqual(result["trim_code"], comparator.best(), msg=f"{tenths / 10.0} mV")
            self.assertLessEqual(abs(result["residual_mv"]), STEP / 2 + 0.011)

    def test_bad_resolution(self):
        for resolution, span in ((0.0, 40960.0), (-20.0, 40960.0), (50000.0, 40960.0)):
            with self.assertRaises(trim.TrimError):
                trim.offset(trim.Voter(Comparator(1.0)), trim.MIDDLE, resolution, span)

    def test_offset_sign(self):
        voter = trim.Voter(Comparator(1.234))
        self.assertAlmostEqual(trim.offset(voter, trim.MIDDLE), 1.234, delta=0.011)
        voter = trim.Voter(Comparator(-1.234))
        self.assertAlmostEqual(trim.offset(voter, trim.MIDDLE), -1.234, delta=0.011)

    def test_bisection_is_bounded(self):
        comparator = Comparator(2.0)
        trim.offset(trim.Voter(comparator), trim.MIDDLE)
        self.assertEqual(comparator.calls, 12)


# =============================================================================
#  Range and polarity
# =============================================================================

class StepTest(unittest.TestCase):

    def test_step_and_range_of_a_linear_bank(self):
        for offset_mv, polarity in ((5.0, +1), (-7.3, +1), (4.1, -1), (0.1, +1)):
            result = trim.trim(Comparator(offset_mv, polarity=polarity), polarity=polarity)
            self.assertAlmostEqual(result["step_mv"], STEP, delta=0.05, msg=str(offset_mv))
            self.assertAlmostEqual(result["range_mv"], 32 * STEP, delta=0.5, msg=str(offset_mv))

    def test_range_follows_the_mean_step(self):
        # A bank whose step grows with the distance from code 32
        class Growing(Comparator):
            def offset_at(self, code):
                distance = code - trim.MIDDLE
                return self.offset_mv - self.step * distance * (1 + 0.01 * abs(distance))
        comparator = Growing(10.0)
        result = trim.trim(comparator)
        found = trim.search(trim.Voter(comparator))
        far = max(found, found + 1, key=lambda c: abs(c - 32))
        mean = (comparator.offset_at(32) - comparator.offset_at(far)) / (far - 32)
        self.assertAlmostEqual(result["range_mv"], 32 * mean, delta=0.5)
        local = comparator.offset_at(found) - comparator.offset_at(found + 1)
        self.assertAlmostEqual(result["step_mv"], local, delta=0.05)

    def test_report_prints_step_and_range(self):
        output = io.StringIO()
        trim.report(trim.trim(Comparator(5.0)), output)
        self.assertRegex(output.getvalue(), r"trim_step_mv = 0\.6\d+\n")
        self.assertRegex(output.getvalue(), r"trim_range_mv = 2\d\.\d+\n")

    def test_no_step_at_the_top_code(self):
        self.assertEqual(trim.step_and_range({32: 1.0, 63: -19.0}, 63), (None, None))


class RangeTest(unittest.TestCase):

    def test_beyond_top(self):
        result = trim.trim(Comparator(21.0))
        self.assertEqual(result["trim_code"], 63)
        self.assertFalse(result["in_range"])

    def test_beyond_bottom(self):
        # Code 1 is closer than code 0 here, yet both are short of the offset
        result = trim.trim(Comparator(-21.0))
        self.assertEqual(result["trim_code"], 0)
        self.assertFalse(result["in_range"])

    def test_edge_codes_in_range(self):
        self.assertEqual(trim.trim(Comparator(19.6))["trim_code"], 62)
        self.assertEqual(trim.trim(Comparator(-19.9))["trim_code"], 1)

    def test_wide_residual(self):
        # Code 63 leaves 9.85 mV, past the narrow first bisection
        result = trim.trim(Comparator(30.0))
        self.assertEqual(result["trim_code"], 63)
        self.assertAlmostEqual(result["residual_mv"], 9.85, delta=0.011)

    def test_beyond_bisection(self):
        with self.assertRaises(trim.TrimError):
            trim.trim(Comparator(45.0))

    def test_wrong_polarity_goes_to_rail(self):
        for offset_mv, rail in ((5.0, 0), (-5.0, 63)):
            result = trim.trim(Comparator(offset_mv, polarity=+1), polarity=-1)
            self.assertEqual(result["trim_code"], rail)
            self.assertFalse(result["in_range"])
            self.assertTrue(trim.trim(Comparator(offset_mv, polarity=+1))["in_range"])

    def test_bad_polarity(self):
        with self.assertRaises(trim.TrimError):
            trim.trim(Comparator(1.0), polarity=0)


# =============================================================================
#  Noise and timeouts
# =============================================================================

class NoiseTest(unittest.TestCase):

    def test_fixed_seed_is_stable(self):
        first = trim.trim(Comparator(3.3, noise_mv=0.2, seed=11))
        second = trim.trim(Comparator(3.3, noise_mv=0.2, seed=11))
        self.assertEqual(first, second)

    def test_noise_keeps_the_code(self):
        for seed in range(1, 9):
            comparator = Comparator(3.3, noise_mv=0.2, seed=seed)
            result = trim.trim(comparator)
            self.assertLessEqual(abs(result["trim_code"] - comparator.best()), 1)
            self.assertLessEqual(abs(result["residual_mv"]), 0.6)
            self.assertAlmostEqual(result["offset_untrimmed_mv"], 3.3, delta=0.2)

    def test_majority(self):
        self.assertEqual(trim.majority([1, 1, 0]), 1)
        self.assertEqual(trim.majority([0, 1, 0]), 0)
        self.assertIsNone(trim.majority([1, 0, None]))

    def test_timeout_is_not_a_zero(self):
        # Two timeouts would outvote the single 1 if they counted as 0
        self.assertEqual(trim.majority([1, None, None]), 1)
        self.assertEqual(trim.majority([0, None, None]), 0)

    def test_timeouts_counted(self):
        pattern = [None, None, 1, 1, 0]
        voter = trim.Voter(lambda code, vin_uv, count: list(pattern), count=5)
        self.assertEqual(voter.vote(32, 0.0), 1)
        self.assertEqual(voter.timeouts, 2)

    def test_hangs_near_balance(self):
        comparator = Comparator(5.0, noise_mv=0.2, seed=3, hang_mv=0.1)
        result = trim.trim(comparator)
        self.assertGreater(result["timeouts"], 0)
        self.assertLessEqual(abs(result["trim_code"] - comparator.best()), 1)

    def test_tie_clears_the_bit(self):
        # Code 32 ties, every code below looks low, so the search ends at 31
        def decide(code, vin_uv, count):
            if code == 32:
                return [1, 0, None]
            return [1, 1, 1]
        self.assertEqual(trim.search(trim.Voter(decide, count=3)), 31)

    def test_tie_ends_the_bisection(self):
        # Balanced at -20.48 mV of input, so the offset is +20.48 mV
        def decide(code, vin_uv, count):
            if vin_uv == -20480.0:
                return [1, 0, None]
            return [1] * 3 if vin_uv > -20480.0 else [0] * 3
        voter = trim.Voter(decide, count=3)
        self.assertEqual(trim.offset(voter, trim.MIDDLE), 20.48)
        self.assertEqual(voter.calls, 2)

    def test_all_timed_out_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.trim(lambda code, vin_uv, count: [None] * count)

    def test_bad_decisions_fail(self):
        for decisions in ([1] * 14, [1] * 14 + [2], [1] * 14 + ["1"], [True] * 15):
            voter = trim.Voter(lambda code, vin_uv, count: decisions)
            with self.assertRaises(trim.TrimError):
                voter.vote(32, 0.0)

    def test_even_count_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.Voter(Comparator(1.0), count=14)


class ShortTrimTest(unittest.TestCase):
    """Single decisions for the untrimmed offset and a narrow span at c and c+1."""

    def test_same_code_fewer_decisions(self):
        for offset_mv in (-12.3, -4.1, 0.4, 3.35, 7.9, 16.2):
            full = Comparator(offset_mv, noise_mv=0.15, seed=5)
            short = Comparator(offset_mv, noise_mv=0.15, seed=5)
            wide = trim.trim(full, count=3, resolution=200, span=25600, near_span=5120)
            narrow = trim.trim(short, count=3, resolution=200, span=25600, untrimmed_count=1,
                               near_span=1600)
            self.assertLessEqual(abs(narrow["trim_code"] - full.best()), 1, msg=str(offset_mv))
            self.assertLessEqual(abs(narrow["residual_mv"]), STEP / 2 + 0.35, msg=str(offset_mv))
            self.assertAlmostEqual(narrow["offset_untrimmed_mv"], offset_mv, delta=0.6, msg=str(offset_mv))
            self.assertLess(narrow["runs"], wide["runs"], msg=str(offset_mv))

    def test_wide_residual_falls_back(self):
        # Code 63 leaves 9.85 mV, past the 1.6 mV first span
        result = trim.trim(Comparator(30.0), untrimmed_count=1, near_span=1600)
        self.assertEqual(result["trim_code"], 63)
        self.assertAlmostEqual(result["residual_mv"], 9.85, delta=0.011)

    def test_single_hang_is_a_tie(self):
        # The untrimmed offset's lone decision hangs at 1.6 mV of input
        def decide(code, vin_uv, count):
            if code == trim.MIDDLE and count == 1 and vin_uv == -1600.0:
                return [None]
            return Comparator(1.6, step=STEP)(code, vin_uv, count)
        result = trim.trim(decide, untrimmed_count=1)
        self.assertEqual(result["offset_untrimmed_mv"], 1.6)
        self.assertEqual(result["timeouts"], 1)

    def test_voted_hang_everywhere_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.trim(lambda code, vin_uv, count: [None] * count, untrimmed_count=1)


class EarlyVoteTest(unittest.TestCase):

    def vote(self, pattern, count=3):
        return trim.Voter(lambda code, vin_uv, n: list(pattern), count=count).vote(32, 0.0)

    def test_decided_majority_ends_a_vote(self):
        self.assertEqual(self.vote([1, 1]), 1)
        self.assertEqual(self.vote([0, 0]), 0)
        self.assertEqual(self.vote([0, 1, 1]), 1)
        self.assertEqual(self.vote([None, 0, 0, 0], count=5), 0)

    def test_undecided_short_vote_fails(self):
        for pattern in ([1], [1, 0], [None, 1], []):
            with self.assertRaises(trim.TrimError, msg=str(pattern)):
                self.vote(pattern)

    def test_vote_past_its_majority_fails(self):
        with self.assertRaises(trim.TrimError):
            self.vote([1, 1, 1, 1], count=5)


# =============================================================================
#  Residual measured apart from the choice
# =============================================================================

NOISE_UV = 190.0
BENCH = dict(count=3, resolution=100, span=25600)


def garbled(answer, every=1):
    """Comparator whose every nth single decision, one of the residual's, comes back as answer."""
    comparator = Comparator(5.0, noise_mv=0.19, seed=2)
    singles = []

    def decide(code, vin_uv, count):
        if count == 1:
            singles.append(vin_uv)
            if len(singles) % every == 0:
                return list(answer)
        return comparator(code, vin_uv, count)
    return decide


class TripFitTest(unittest.TestCase):

    def test_balanced_decisions(self):
        # Four ones and four zeros at one input: the trip point is that input
        # and the error is sigma over the square root of 8 times 2/pi
        points = [(-250.0, 1)] * 4 + [(-250.0, 0)] * 4
        trip, error = trim.trip_fit(points, 190.0)
        self.assertAlmostEqual(trip, -250.0, delta=0.01)
        self.assertAlmostEqual(error, 190.0 / (8 * 2 / trim.math.pi) ** 0.5, delta=0.01)

    def test_shift_and_mirror(self):
        points = [(-100.0, 0), (-100.0, 1), (0.0, 0), (0.0, 1), (0.0, 1), (100.0, 1), (100.0, 1)]
        trip, _ = trim.trip_fit(points, 150.0)
        self.assertLess(trip, -10.0)
        shifted, _ = trim.trip_fit([(x + 700.0, d) for x, d in points], 150.0)
        self.assertAlmostEqual(shifted, trip + 700.0, delta=0.01)
        mirrored, _ = trim.trip_fit([(-x, 1 - d) for x, d in points], 150.0)
        self.assertAlmostEqual(mirrored, -trip, delta=0.01)

    def test_agreeing_decisions_have_no_fit(self):
        self.assertIsNone(trim.trip_fit([(0.0, 1), (50.0, 1)], 190.0))
        self.assertIsNone(trim.trip_fit([], 190.0))

    def test_bad_sigma_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.trip_fit([(0.0, 1), (0.0, 0)], 0.0)


class ResidualTest(unittest.TestCase):

    def check(self, offset_mv, code, residual_mv):
        comparator = Comparator(offset_mv, noise_mv=NOISE_UV / 1000.0, seed=1)
        result = trim.trim(comparator, residual_decisions=16, noise_uv=NOISE_UV, **BENCH)
        self.assertEqual(result["trim_code"], code)
        self.assertAlmostEqual(comparator.offset_at(code), residual_mv, delta=1e-9)
        self.assertLessEqual(abs(result["residual_mv"] - residual_mv), result["residual_uncertainty_mv"])
        self.assertEqual(result["residual_decisions"], 16)
        return result

    def test_positive_offset_negative_residual(self):
        # Code 40 leaves -0.20 mV
        self.check(5.0, 40, -0.20)

    def test_negative_offset_positive_residual(self):
        # Code 27 leaves +0.25 mV
        self.check(-3.0, 27, 0.25)

    def test_uncertainty_is_the_spread(self):
        # Sixteen decisions at 190 uV rms of noise leave about 65 uV
        errors, stated = [], []
        for seed in range(1, 201):
            comparator = Comparator(3.3, noise_mv=NOISE_UV / 1000.0, seed=seed)
            result = trim.trim(comparator, residual_decisions=16, noise_uv=NOISE_UV, **BENCH)
            errors.append(result["residual_mv"] - comparator.offset_at(result["trim_code"]))
            stated.append(result["residual_uncertainty_mv"])
        spread = (sum(e * e for e in errors) / len(errors)) ** 0.5
        typical = sum(stated) / len(stated)
        self.assertGreater(typical, 0.055)
        self.assertLess(typical, 0.080)
        self.assertGreater(spread / typical, 0.8)
        self.assertLess(spread / typical, 1.25)
        self.assertLess(abs(sum(errors) / len(errors)), 0.015)

    def test_more_decisions_less_uncertainty(self):
        comparator = Comparator(3.3, noise_mv=NOISE_UV / 1000.0, seed=4)
        result = trim.trim(comparator, residual_decisions=64, noise_uv=NOISE_UV, **BENCH)
        self.assertGreater(result["residual_uncertainty_mv"], 0.025)
        self.assertLess(result["residual_uncertainty_mv"], 0.040)

    def test_choice_biased_measurement_not(self):
        # Codes 37 and 38 leave +0.325 and -0.325 mV, so the smaller of two
        # noisy readings understates the residual and a fresh one does not
        chosen, measured = [], []
        for seed in range(1, 201):
            comparator = Comparator(3.575, noise_mv=NOISE_UV / 1000.0, seed=seed)
            result = trim.trim(comparator, residual_decisions=16, noise_uv=NOISE_UV, **BENCH)
            self.assertIn(result["trim_code"], (37, 38))
            chosen.append(abs(result["residual_choice_mv"]))
            measured.append(abs(result["residual_mv"]))
        self.assertLess(sum(chosen) / len(chosen), 0.325 - 0.03)
        self.assertAlmostEqual(sum(measured) / len(measured), 0.325, delta=0.015)

    def test_fresh_single_decisions_at_the_chosen_code(self):
        calls = []
        comparator = Comparator(5.0, noise_mv=0.19, seed=3)

        def decide(code, vin_uv, count):
            calls.append((code, vin_uv, count))
            return comparator(code, vin_uv, count)
        plain = trim.trim(Comparator(5.0, noise_mv=0.19, seed=3), **BENCH)
        result = trim.trim(decide, residual_decisions=16, noise_uv=NOISE_UV, **BENCH)
        self.assertEqual(result["residual_choice_mv"], plain["residual_mv"])
        singles = [call for call in calls if call[2] == 1]
        self.assertEqual(len(singles), 16)
        self.assertEqual(calls[-16:], singles)
        self.assertEqual({code for code, _, _ in singles}, {result["trim_code"]})

    def test_off_by_default(self):
        result = trim.trim(Comparator(5.0, noise_mv=0.19, seed=3), **BENCH)
        self.assertEqual(result["residual_mv"], result["residual_choice_mv"])
        self.assertNotIn("residual_uncertainty_mv", result)
        output = io.StringIO()
        trim.report(result, output)
        self.assertNotIn("residual_choice_mv", output.getvalue())

    def test_report_prints_both_readings(self):
        result = trim.trim(Comparator(5.0, noise_mv=0.19, seed=3), residual_decisions=16,
                           noise_uv=NOISE_UV, **BENCH)
        output = io.StringIO()
        trim.report(result, output)
        text = output.getvalue()
        self.assertIn(f"residual_mv = {result['residual_mv']:.4f}\n", text)
        self.assertRegex(text, r"residual_uncertainty_mv = 0\.0\d+\n")
        self.assertIn(f"residual_choice_mv = {result['residual_choice_mv']:.4f}\n", text)
        self.assertIn("residual_decisions = 16\n", text)

    def test_garbled_or_dropped_decisions_fail(self):
        for answer in ([], [1, 0], [2], ["1"], [True], [0.5]):
            for every in (1, 5):
                with self.assertRaisesRegex(trim.TrimError, "not one decision", msg=f"{answer!r} {every}"):
                    trim.trim(garbled(answer, every), residual_decisions=16, noise_uv=NOISE_UV, **BENCH)

    def test_hanging_decisions_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "timed out"):
            trim.trim(garbled([None]), residual_decisions=16, noise_uv=NOISE_UV, **BENCH)

    def test_agreeing_decisions_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "agree"):
            trim.trim(garbled([1]), residual_decisions=16, noise_uv=NOISE_UV, **BENCH)

    def test_missing_noise_or_odd_count_fails(self):
        for decisions, noise_uv in ((16, None), (16, 0.0), (15, NOISE_UV), (1, NOISE_UV)):
            with self.assertRaises(trim.TrimError, msg=f"{decisions} {noise_uv}"):
                trim.trim(Comparator(5.0), residual_decisions=decisions, noise_uv=noise_uv, **BENCH)


# =============================================================================
#  ngspice session on a behavioural comparator
# =============================================================================

TRIM_SOURCES = ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"]


def session(folder, deck=None, reader=None, slots=400, executable="ngspice", **changes):
    text = deck if deck is not None else read("session.sp")
    for name, value in changes.items():
        text, count = __import__("re").subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    reader = reader or trim.ClockedReader("outp", "outn", "dec", 45e-9, 0.6)
    return trim.Session(text, folder, 50e-9, 100e-9, slots, 1e-9, reader, TRIM_SOURCES, "voff", 1.2,
                        executable=executable, timeout=120)


class SessionTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="trim_session_")
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def run_trim(self, decide, count=3):
        output = io.StringIO()
        return trim.run(decide, count=count, stream=output), output.getvalue()

    def test_positive_offset(self):
        # Code 39 leaves +0.457 mV, code 40 leaves -0.193 mV
        result, output = self.run_trim(session(self.folder))
        self.assertEqual(result["trim_code"], 40)
        self.assertAlmostEqual(result["offset_untrimmed_mv"], 5.007, delta=0.011)
        self.assertAlmostEqual(result["residual_mv"], -0.193, delta=0.011)
        self.assertEqual(result["timeouts"], 0)
        self.assertEqual(result["sim_retries"], 0)
        self.assertLess(result["decisions"], 3 * result["runs"])
        self.assertGreaterEqual(result["decisions"], 2 * result["runs"])
        self.assertIn("trim_code = 40\n", output)
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "trim_session.log")))

    def test_negative_offset(self):
        # Code 27 leaves +0.247 mV, code 28 leaves -0.403 mV
        result, _ = self.run_trim(session(self.folder, offset="-3.003m"))
        self.assertEqual(result["trim_code"], 27)
        self.assertAlmostEqual(result["offset_untrimmed_mv"], -3.003, delta=0.011)
        self.assertAlmostEqual(result["residual_mv"], 0.247, delta=0.011)

    def test_residual_in_the_session(self):
        # The noiseless deck splits every pair, so the fit lands within a pair's half width
        plain, _ = self.run_trim(session(self.folder))
        output = io.StringIO()
        result = trim.run(session(self.folder), stream=output, residual_decisions=8, noise_uv=100.0)
        self.assertEqual(result["trim_code"], 40)
        self.assertEqual(result["decisions"], plain["decisions"] + 8)
        self.assertAlmostEqual(result["residual_choice_mv"], -0.193, delta=0.011)
        self.assertAlmostEqual(result["residual_mv"], -0.193, delta=0.05)
        self.assertIn("residual_decisions = 8\n", output.getvalue())

    def test_out_of_range_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "out of range"):
            self.run_trim(session(self.folder, offset="-21.337m"))

    def test_hang_is_a_timeout(self):
        decide = session(self.folder, hang="0.5m")
        self.assertEqual(decide(32, -5007.0, 3), [None, None, None])
        self.assertEqual(decide(32, 0.0, 3), [1, 1])
        decide.close()

    def test_slots_run_out(self):
        decide = session(self.folder, slots=3)
        decide(32, 0.0, 3)
        with self.assertRaisesRegex(trim.TrimError, "all 3 slots"):
            decide(32, -5007.0, 3)
        decide.close()

    def test_broken_deck_fails(self):
        deck = read("session.sp").replace("bdec", "xdec dec 0 nokit_cell\n*")
        with self.assertRaises(trim.TrimError):
            session(self.folder, deck=deck)(32, 0.0, 3)

    def test_unknown_node_fails(self):
        reader = trim.ClockedReader("outp", "outn", "nonet", 45e-9, 0.6)
        decide = session(self.folder, reader=reader)
        with self.assertRaisesRegex(trim.TrimError, "nonet|failed|error"):
            decide(32, 0.0, 3)
        decide.close()

    def test_missing_simulator_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "not found"):
            session(self.folder, executable=os.path.join(self.folder, "nokit-ngspice"))(32, 0.0, 3)

    def test_bad_code_fails(self):
        with self.assertRaises(trim.TrimError):
            session(self.folder)(64, 0.0, 3)


# =============================================================================
#  Restart after a stopped transient, with a stand-in ngspice
# =============================================================================

STAND_IN = """#!{python}
# Answers the session's commands as an ideal comparator with an offset of
# 2 mV would, and stops its first run on a too-small timestep.
import os, re, sys
marker = os.path.join(os.path.dirname(os.path.abspath(__file__)), "stopped")
deck = sys.argv[-1]
code, vin, now, stop = 0, 0.0, 0.0, 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        break
    elif words[0] == "stop":
        stop = float(words[-1])
    elif words[0] in ("tran", "resume"):
        if words[0] == "resume" and not os.path.exists(marker):
            open(marker, "w").close()
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-07", flush=True)
            continue
        now = stop
    elif words[0] == "alter":
        value = float(words[2].split("=")[1])
        if words[1] == "voff":
            vin = value
        else:
            bit = 5 - ["vt5", "vt4", "vt3", "vt2", "vt1", "vt0"].index(words[1])
            code = code | (1 << bit) if value > 0.6 else code & ~(1 << bit)
    elif words[:2] == ["print", "trim_now"]:
        print(f"trim_now = {{now:.9e}}", flush=True)
    elif words[0] == "meas":
        high = vin + 2e-3 - 0.65e-3 * (code - 32) > 0
        node = re.search(r"v\\((\\w+)\\)", line).group(1)
        level = {{"outp": high, "outn": not high, "dec": high}}[node]
        print(f"trim_meas = {{1.2 if level else 0.0}}", flush=True)
"""


class RestartTest(unittest.TestCase):

    def test_stop_restarts_tighter(self):
        with tempfile.TemporaryDirectory(prefix="trim_restart_") as folder:
            stand_in = os.path.join(folder, "ngspice")
            with open(stand_in, "w") as handle:
                handle.write(STAND_IN.format(python=sys.executable))
            os.chmod(stand_in, 0o755)
            decide = session(folder, executable=stand_in)
            result = trim.run(decide, stream=io.StringIO())
            with open(os.path.join(folder, "trim_session.sp")) as handle:
                deck = handle.read()
        self.assertEqual(result["sim_retries"], 1)
        self.assertIn(trim.RETRY_OPTIONS[0], deck)
        self.assertEqual(result["trim_code"], 35)
        self.assertAlmostEqual(result["offset_untrimmed_mv"], 2.0, delta=0.011)


if __name__ == "__main__":
    unittest.main(verbosity=2)
