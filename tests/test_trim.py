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


# =============================================================================
#  ngspice output parser
# =============================================================================

class ParseTest(unittest.TestCase):

    def test_good(self):
        decisions = trim.parse(read("output_good.txt"), 15)
        self.assertEqual(decisions, [1, 0, 1, 1, None, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1])

    def test_garbled(self):
        with self.assertRaisesRegex(trim.TrimError, "garbled"):
            trim.parse(read("output_garbled.txt"), 15)

    def test_missing(self):
        with self.assertRaisesRegex(trim.TrimError, "dec_11"):
            trim.parse(read("output_missing.txt"), 15)

    def test_duplicated(self):
        with self.assertRaisesRegex(trim.TrimError, "dec_5 printed twice"):
            trim.parse(read("output_duplicated.txt"), 15)

    def test_not_a_decision(self):
        with self.assertRaisesRegex(trim.TrimError, "not 0, 1 or -1"):
            trim.parse(read("output_half.txt"), 15)

    def test_beyond_count(self):
        with self.assertRaisesRegex(trim.TrimError, "dec_16"):
            trim.parse(read("output_extra.txt"), 15)

    def test_empty(self):
        with self.assertRaisesRegex(trim.TrimError, "15 of 15"):
            trim.parse("", 15)


# =============================================================================
#  ngspice backend with a fake runner
# =============================================================================

def fake_runner(comparator, calls=None, status=0):
    """Reads code and input back from the deck, as ngspice would see them."""

    def run(path, folder):
        with open(path) as handle:
            text = handle.read()
        line = next(line for line in text.splitlines() if line.startswith(".param code="))
        fields = dict(field.split("=") for field in line.split()[1:])
        bits = [int(line.split("{")[1].split("*")[0]) for line in text.splitlines()
                if line.startswith("vt")]
        code = int(fields["code"])
        assert code == int("".join(map(str, bits)), 2)
        decisions = comparator(code, float(fields["vin_uv"]), int(fields["decisions"]))
        if calls is not None:
            calls.append((code, float(fields["vin_uv"]), folder))
        output = "".join(f"dec_{i} = {-1 if d is None else d}\n"
                         for i, d in enumerate(decisions, 1))
        return status, output

    return run


class NgspiceTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="trim_test_")
        self.folder = self.scratch.name
        self.header = os.path.join(CASES, "header.spice")
        self.netlist = os.path.join(CASES, "netlist.spice")

    def tearDown(self):
        self.scratch.cleanup()

    def backend(self, runner, template="template.sp"):
        return trim.Ngspice(read(template), self.header, self.netlist, self.folder, runner)

    def test_deck(self):
        text = trim.deck(read("template.sp"), "/h/header.spice", "/n/net.spice", 37, -20480.0, 15)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("*"))
        self.assertEqual(lines[1:3], ['.include "/h/header.spice"', '.include "/n/net.spice"'])
        self.assertIn(".param code=37 vin_uv=-20480 decisions=15", lines)
        self.assertEqual([line.split()[3] for line in lines if line.startswith("vt")],
                         ["{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}", "{1*vdd}"])
        self.assertEqual(lines.count(".end"), 1)
        self.assertNotIn("@", text)

    def test_trim_through_decks(self):
        comparator = Comparator(-3.0)
        calls = []
        result = trim.trim(self.backend(fake_runner(comparator, calls)))
        self.assertEqual(result["trim_code"], 27)
        self.assertEqual(len(calls), result["runs"])
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "trim_001.sp")))
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "trim_001.log")))

    def test_retry_after_timestep_stop(self):
        good = fake_runner(Comparator(-3.0), [])
        stops = []

        def runner(path, folder):
            if len(stops) < 1:
                stops.append(path)
                return 1, "doAnalyses: TRAN:  Timestep too small; time = 4e-07\n"
            with open(path) as handle:
                self.assertIn(trim.RETRY_OPTIONS[0], handle.read())
            return good(path, folder)

        decide = self.backend(runner)
        self.assertEqual(len(decide(32, 0.0, 5)), 5)
        self.assertEqual(decide.retries, 1)
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "trim_001.stop1.log")))

    def test_retries_run_out(self):
        def runner(path, folder):
            return 1, "doAnalyses: TRAN:  Timestep too small; time = 4e-07\n"

        decide = self.backend(runner)
        with self.assertRaises(trim.TrimError):
            decide(32, 0.0, 5)
        self.assertEqual(decide.retries, len(trim.RETRY_OPTIONS))

    def test_other_failure_not_retried(self):
        calls = []

        def runner(path, folder):
            calls.append(path)
            return 1, "Error: unknown subckt\n"

        decide = self.backend(runner)
        with self.assertRaises(trim.TrimError):
            decide(32, 0.0, 5)
        self.assertEqual(len(calls), 1)

    def test_ngspice_failure(self):
        decide = self.backend(fake_runner(Comparator(1.0), status=1))
        with self.assertRaisesRegex(trim.TrimError, "exited with 1"):
            decide(32, 0.0, 15)

    def test_short_output(self):
        decide = self.backend(lambda path, folder: (0, read("output_missing.txt")))
        with self.assertRaises(trim.TrimError):
            decide(32, 0.0, 15)

    def test_template_without_input(self):
        with self.assertRaisesRegex(trim.TrimError, "@VIN_UV@"):
            self.backend(fake_runner(Comparator(1.0)), "template_no_vin.sp")

    def test_template_unknown_placeholder(self):
        with self.assertRaisesRegex(trim.TrimError, "@SEED@"):
            self.backend(fake_runner(Comparator(1.0)), "template_unknown.sp")

    def test_missing_header(self):
        with self.assertRaises(trim.TrimError):
            trim.Ngspice(read("template.sp"), os.path.join(CASES, "absent.spice"), self.netlist,
                         self.folder, fake_runner(Comparator(1.0)))


# =============================================================================
#  Command line, with a stand-in ngspice on the path
# =============================================================================

STAND_IN = """#!{python}
import re, sys
text = open(sys.argv[-1]).read()
code = int(re.search(r"code=(\\d+)", text).group(1))
vin = float(re.search(r"vin_uv=(\\S+)", text).group(1))
count = int(re.search(r"decisions=(\\d+)", text).group(1))
level = vin / 1000.0 + {offset} - 0.65 * (code - 32)
for i in range(1, count + 1):
    print(f"dec_{{i}} = {{1 if level > 0 else 0}}")
"""


class CommandTest(unittest.TestCase):

    def run_trim(self, offset_mv, extra=()):
        with tempfile.TemporaryDirectory(prefix="trim_cli_") as folder:
            tools = os.path.join(folder, "bin")
            work = os.path.join(folder, "work")
            os.mkdir(tools)
            os.mkdir(work)
            stand_in = os.path.join(tools, "ngspice")
            with open(stand_in, "w") as handle:
                handle.write(STAND_IN.format(python=sys.executable, offset=offset_mv))
            os.chmod(stand_in, 0o755)
            environment = dict(os.environ,
                               PATH=tools + os.pathsep + os.environ.get("PATH", ""),
                               SIGNOFF_HEADER=os.path.join(CASES, "header.spice"),
                               SIGNOFF_NETLIST=os.path.join(CASES, "netlist.spice"),
                               SIGNOFF_DIR=work)
            done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim.py"),
                                   os.path.join(CASES, "template.sp"), *extra],
                                  env=environment, capture_output=True, text=True)
            decks = len([name for name in os.listdir(work) if name.endswith(".sp")])
        return done, decks

    def test_in_range(self):
        done, decks = self.run_trim(5.0)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertEqual(list(figures), ["offset_untrimmed_mv", "trim_code", "residual_mv",
                                         "timeouts", "sim_retries"])
        self.assertEqual(figures["sim_retries"], "0")
        self.assertAlmostEqual(float(figures["offset_untrimmed_mv"]), 5.0, delta=0.011)
        self.assertEqual(figures["trim_code"], "40")
        self.assertAlmostEqual(float(figures["residual_mv"]), -0.2, delta=0.011)
        self.assertEqual(figures["timeouts"], "0")
        self.assertGreater(decks, 6)

    def test_out_of_range(self):
        done, _ = self.run_trim(-21.0)
        self.assertEqual(done.returncode, 1)
        self.assertIn("trim_code = 0", done.stdout)
        self.assertIn("out of range", done.stderr)

    def test_no_environment(self):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim.py"),
                               os.path.join(CASES, "template.sp")],
                              env=environment, capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_missing_template(self):
        output = io.StringIO()
        sys.stderr, saved = output, sys.stderr
        try:
            status = trim.main([os.path.join(CASES, "absent.sp")])
        finally:
            sys.stderr = saved
        self.assertEqual(status, 1)
        self.assertIn("template", output.getvalue())


if __name__ == "__main__":
    unittest.main(verbosity=2)
