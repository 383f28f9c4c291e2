#!/usr/bin/env python3
# =============================================================================
#  test_gatepower.py   known-answer tests of scripts/gatepower.py
# =============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "power")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.dont_write_bytecode = True

import gatepower  # noqa: E402
from gatepower import PowerError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


# =============================================================================
#  Recorded waveforms
# =============================================================================

class Waveforms(unittest.TestCase):

    def test_columns_by_name(self):
        times, (clk, vddd) = gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(clk)", "v(vddd)"])
        self.assertEqual(len(times), 6)
        self.assertEqual(clk[2], 1.2)
        self.assertEqual(vddd[0], 1.2)

    def test_ramp_edges(self):
        # rise from 0 to 1.2 V between 1 and 2 ns, fall 1.2 to 0.3 V between 3 and 4 ns
        times, columns = gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(vddd)", "v(clk)"])
        found = gatepower.edges(times, columns[1], 1.2)
        self.assertEqual([level for _, level in found], [0, 1, 0])
        self.assertAlmostEqual(found[1][0] * 1e9, 1.5, places=9)
        self.assertAlmostEqual(found[2][0] * 1e9, 3.0 + 0.6 / 0.9, places=9)

    def test_ripple_is_no_edge(self):
        times = [i * 1e-9 for i in range(8)]
        values = [0.0, 0.59, 0.61, 0.59, 0.61, 1.2, 0.59, 1.2]
        found = gatepower.edges(times, values, 1.2)
        self.assertEqual([level for _, level in found], [0, 1])
        # the last midpoint crossing before the band is left, 0.59 to 0.61 V
        self.assertAlmostEqual(found[1][0] * 1e9, 3.5, places=9)

    def test_missing_file(self):
        with self.assertRaises(PowerError):
            gatepower.read_wrdata(case("no_such_file.txt"), ["v(clk)"])

    def test_empty_file(self):
        with self.assertRaises(PowerError):
            gatepower.read_wrdata(case("wrdata_empty.txt"), ["v(clk)"])

    def test_not_a_number(self):
        with self.assertRaisesRegex(PowerError, "not a number"):
            gatepower.read_wrdata(case("wrdata_garbled.txt"), ["v(vddd)", "v(clk)"])

    def test_short_row(self):
        with self.assertRaisesRegex(PowerError, "fields"):
            gatepower.read_wrdata(case("wrdata_short_row.txt"), ["v(vddd)", "v(clk)"])

    def test_wrong_header(self):
        with self.assertRaisesRegex(PowerError, "header"):
            gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(vddd)", "v(ready)"])

    def test_subset(self):
        with self.assertRaisesRegex(PowerError, "header"):
            gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(clk)"])
        times, (clk,) = gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(clk)"], subset=True)
        self.assertEqual(clk[2], 1.2)
        with self.assertRaisesRegex(PowerError, "header"):
            gatepower.read_wrdata(case("wrdata_ramp.txt"), ["v(ready)"], subset=True)


# =============================================================================
#  Stimulus and clock rates
# =============================================================================

class Stimulus(unittest.TestCase):

    def test_events_in_time_order(self):
        # the later edge belongs to the signal listed first, in both orders
        for order in (("A", "B"), ("B", "A")):
            signals = {order[0]: [(0.0, 0), (30e-9, 1)], order[1]: [(0.0, 1), (10e-9, 0)]}
            block = gatepower.stimulus(signals, 50e-9)
            lines = [line.strip() for line in block.splitlines()]
            body = lines[lines.index("#10.0000;"):]
            expected = ["#10.0000;", f"{order[1]} = 1'b0;", "#20.0000;",
                        f"{order[0]} = 1'b1;", "#20.0000;", "finished = 1'b1;", "end"]
            self.assertEqual(body, expected)

    def test_clock_rate(self):
        # rises every 100 ns, high 10 ns, window 1 us
        signal = [(0.0, 0)]
        for index in range(20):
            signal += [(index * 100e-9, 1), (index * 100e-9 + 10e-9, 0)]
        period, high = gatepower.clock_period_ns(signal, 0.5e-6, 1.5e-6)
        self.assertAlmostEqual(period, 100.0, places=6)
        self.assertAlmostEqual(high, 10.0, places=6)

    def test_clock_without_rises(self):
        with self.assertRaises(PowerError):
            gatepower.clock_period_ns([(0.0, 0), (1e-6, 1)], 2e-6, 3e-6)


# =============================================================================
#  Activity file
# =============================================================================

class Activity(unittest.TestCase):

    def write(self, body):
        handle = tempfile.NamedTemporaryFile("w", suffix=".vcd", delete=False)
        handle.write(body)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_changes_inside(self):
        path = self.write("$enddefinitions $end\n#21000000\n1!\n#21500000\n0!\n#60000000\n1!\n")
        self.assertEqual(gatepower.vcd_changes(path, 21e-6, 51e-6), 1)

    def test_header_only(self):
        path = self.write("$enddefinitions $end\n#21000000\n$dumpvars\n1!\n$end\n")
        with self.assertRaises(PowerError):
            gatepower.vcd_changes(path, 21e-6, 51e-6)

    def test_missing(self):
        with self.assertRaises(PowerError):
            gatepower.vcd_changes(case("no_such.vcd"), 21e-6, 51e-6)


# =============================================================================
#  OpenSTA reports
# =============================================================================

class Reports(unittest.TestCase):

    def test_total(self):
        self.assertAlmostEqual(gatepower.total_power_uw(text("report_power.log")), 4.45, places=9)

    def test_unbalanced(self):
        with self.assertRaisesRegex(PowerError, "add up"):
            gatepower.total_power_uw(text("report_power_unbalanced.log"))

    def test_no_total(self):
        with self.assertRaisesRegex(PowerError, "Total"):
            gatepower.total_power_uw(text("report_power_no_total.log"))

    def test_annotation(self):
        self.assertEqual(gatepower.vcd_annotation(text("report_power.log")), (1007, 0))
        self.assertEqual(gatepower.vcd_annotation(text("report_power_partial.log")), (12, 995))

    def test_annotation_missing(self):
        with self.assertRaises(PowerError):
            gatepower.vcd_annotation(text("report_power_no_total.log").replace("vcd", "saif"))


if __name__ == "__main__":
    unittest.main(verbosity=2)
