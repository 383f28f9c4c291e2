#!/usr/bin/env python3
# =============================================================================
#  test_gatespice.py   known-answer tests of scripts/gatespice.py
# =============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "gatespice")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.dont_write_bytecode = True

import gatespice  # noqa: E402
from gatepower import PowerError  # noqa: E402

OPTIONS = {"start": 200e-9, "stop": 900e-9, "process": "tt", "temp": 27.0,
           "cells": os.path.join(CASES, "cells.spice")}


def case(name):
    return os.path.join(CASES, name)


def small_deck(netlist="small.v", spef="small.spef"):
    cells = gatespice.read_cells(case("cells.spice"))
    parsed = gatespice.read_netlist(case(netlist))
    capacitance = gatespice.read_spef(case(spef))
    supply, signals, _ = gatespice.input_edges(case("inputs.txt"))
    return gatespice.build_deck(parsed, cells, capacitance, signals, supply, 900e-9, OPTIONS)


def instance_line(deck, cell):
    lines = [line.split() for line in deck.splitlines() if line.endswith(" " + cell)]
    return [fields for fields in lines if not fields[0].endswith(("_driver", "_host"))]


# =============================================================================
#  Cell library
# =============================================================================

class Cells(unittest.TestCase):

    def test_pins_in_subckt_order(self):
        cells = gatespice.read_cells(case("cells.spice"))
        self.assertEqual(cells["sg13g2_dfrbpq_1"]["pins"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_dfrbp_1"]["pins"], ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_buf_1"]["devices"], 4)
        self.assertEqual(cells["sg13g2_fill_2"]["devices"], 0)

    def test_kit_library(self):
        cells = gatespice.read_cells(gatespice.CELLS)
        self.assertEqual(cells["sg13g2_dfrbpq_1"]["pins"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_a21oi_1"]["pins"], ["Y", "A1", "A2", "B1", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_fill_1"]["devices"], 0)
        self.assertGreater(cells["sg13g2_tiehi"]["devices"], 0)
        self.assertGreater(cells["sg13g2_decap_4"]["devices"], 0)

    def test_missing_library(self):
        with self.assertRaises(PowerError):
            gatespice.read_cells(case("no_such_cells.spice"))


# =============================================================================
#  Deck writer
# =============================================================================

class Deck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.deck, cls.counts, cls.node = small_deck()

    def test_flop_in_pin_order(self):
        # connected as RESET_B, D, Q, CLK in the netlist; Q joins DOUT[1] by assign
        (fields,) = instance_line(self.deck, "sg13g2_dfrbpq_1")
        self.assertEqual(fields[1:], ["DOUT_1", "net1", "DEC", "RST_N", "vddd", "0", "sg13g2_dfrbpq_1"])

    def test_open_pin_and_continued_subckt(self):
        (fields,) = instance_line(self.deck, "sg13g2_dfrbp_1")
        self.assertEqual(fields[1:], ["net2", "done_reg_Q_N_open", "READY", "tie", "RST_N",
                                      "vddd", "0", "sg13g2_dfrbp_1"])

    def test_fill_left_out_tie_kept(self):
        self.assertEqual(instance_line(self.deck, "sg13g2_fill_2"), [])
        self.assertEqual(len(instance_line(self.deck, "sg13g2_tiehi")), 1)
        self.assertEqual(self.counts["cells"], 7)
        self.assertEqual(self.counts["cells_simulated"], 6)

    def test_net_capacitance(self):
        capacitors = {fields[1]: float(fields[3]) for fields in
                      (line.split() for line in self.deck.splitlines())
                      if fields and fields[0].startswith("c") and not fields[0].endswith("_host")}
        # step[0] (0.75 fF with its coupling) and DOUT[1] (0.5 fF) are one net
        self.assertAlmostEqual(capacitors["DOUT_1"], 1.25e-15, delta=1e-21)
        self.assertAlmostEqual(capacitors["net2"], 3.0e-15, delta=1e-21)
        self.assertAlmostEqual(capacitors["RST_N"], 2.2e-15, delta=1e-21)
        self.assertEqual(len(capacitors), 10)
        self.assertAlmostEqual(self.counts["wire_capacitance_ff"], 13.25, places=9)

    def test_inputs_through_buffers(self):
        for port in ("CLK", "RST_N", "READY", "DEC"):
            self.assertIn(f"x{port}_driver {port} {port}_source vhost 0 sg13g2_buf_1", self.deck)

    def test_output_loads(self):
        for port in ("DONE", "DOUT_0", "DOUT_1"):
            self.assertIn(f"c{port}_host {port} 0 1.000e-14", self.deck)
            self.assertIn(f"x{port}_host {port}_host_output {port} vhost 0 sg13g2_inv_1", self.deck)

    def test_source_edges(self):
        # CLK rises at 100 ns and falls at 400 ns, a 1 ns ramp centred on each
        line = next(line for line in self.deck.splitlines() if line.startswith("vCLK_source"))
        self.assertIn("9.950000e-08 0 1.005000e-07 1.2 3.995000e-07 1.2 4.005000e-07 0", line)

    def test_missing_cell(self):
        # a cell that the kit lacks
        with open(case("small.v")) as handle:
            text = handle.read()
        changed = text.replace(" sg13g2_inv_1 output2 (", " sg13g2_inv_3 output2 (")
        self.assertNotEqual(changed, text)
        with self.assertRaisesRegex(PowerError, "sg13g2_inv_3"):
            small_deck(netlist=self.written(changed, ".v"))

    def test_garbled_spef(self):
        # a comma in the total of net2, on line 80
        with open(case("small.spef")) as handle:
            text = handle.read()
        changed = text.replace("*D_NET *8 3.0\n", "*D_NET *8 3,0\n")
        self.assertNotEqual(changed, text)
        path = self.written(changed, ".spef")
        with self.assertRaisesRegex(PowerError, os.path.basename(path) + ":80"):
            gatespice.read_spef(path)

    def test_net_without_parasitics(self):
        with open(case("small.spef")) as handle:
            text = handle.read()
        cut = text.replace("*D_NET *5 2.0\n*CAP\n1 *5:1 2.0\n*END\n", "")
        self.assertNotEqual(cut, text)
        with self.assertRaisesRegex(PowerError, "no \\*D_NET"):
            self.deck_from_spef(cut)

    def test_spef_net_not_in_netlist(self):
        with open(case("small.spef")) as handle:
            text = handle.read()
        with self.assertRaisesRegex(PowerError, "not in the netlist"):
            self.deck_from_spef(text.replace("*9 tie", "*9 tie_other"))

    def test_spef_with_pin_capacitance(self):
        with open(case("small.spef")) as handle:
            text = handle.read()
        with self.assertRaisesRegex(PowerError, "pin capacitance"):
            self.deck_from_spef(text.replace('"PIN_CAP NONE"', '"PIN_CAP INCLUDED"'))

    def written(self, text, suffix):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def deck_from_spef(self, text):
        return small_deck(spef=self.written(text, ".spef"))

    def test_missing_spef(self):
        with self.assertRaises(PowerError):
            gatespice.read_spef(case("no_such.spef"))


# =============================================================================
#  Power integration
# =============================================================================

class Integration(unittest.TestCase):

    def test_whole_window(self):
        # 1 uA throughout and a triangle of 2 uA over 2 us: 11 pC in 9 us
        power, charge = gatespice.mean_power_uw(case("supply_current.txt"), 1.2, 0.5e-6, 9.5e-6)
        self.assertAlmostEqual(charge, -11e-12, delta=1e-18)
        self.assertAlmostEqual(power, 1.2 * 11 / 9, places=9)

    def test_window_ends_inside_segments(self):
        # 2 uA at 1.5 us, 3 uA at 2 us, 2 uA at 2.5 us
        power, _ = gatespice.mean_power_uw(case("supply_current.txt"), 1.2, 1.5e-6, 2.5e-6)
        self.assertAlmostEqual(power, 3.0, places=9)

    def test_repeated_time(self):
        # a step back to 1 uA at 2 us, printed as two rows of one time: 10 pC in 9 us
        power, _ = gatespice.mean_power_uw(case("supply_current_repeat.txt"), 1.2, 0.5e-6, 9.5e-6)
        self.assertAlmostEqual(power, 1.2 * 10 / 9, places=9)

    def test_reversed_current(self):
        with self.assertRaisesRegex(PowerError, "no power"):
            gatespice.mean_power_uw(case("supply_current_reversed.txt"), 1.2, 0.5e-6, 9.5e-6)

    def test_window_outside_run(self):
        with self.assertRaisesRegex(PowerError, "not inside"):
            gatespice.mean_power_uw(case("supply_current.txt"), 1.2, 5e-6, 11e-6)

    def test_conversions(self):
        _, signals, _ = gatespice.input_edges(case("inputs.txt"))
        self.assertEqual(gatespice.conversions(signals["CLK"], 0.0, 1e-6), 1)
        with self.assertRaises(PowerError):
            gatespice.conversions(signals["CLK"], 0.5e-6, 1e-6)


if __name__ == "__main__":
    unittest.main(verbosity=2)
