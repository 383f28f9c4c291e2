#!/usr/bin/env python3
# =============================================================================
#  test_rules.py   box-layout tests of layout/rules.py
# =============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "rules")
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.dont_write_bytecode = True

import klayout.db as db  # noqa: E402

import rules  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

COUNTS = ("lu_b", "metal1_wide_space", "metal1_very_wide_space", "metal2to5_wide_space",
          "metal2to5_very_wide_space", "topmetal2_wide_space")


# =============================================================================
#  Box layouts
# =============================================================================

def kit_layers():
    """Layer names such as Metal1.drawing, with their GDS numbers, from the kit."""
    if not os.path.isfile(LAYER_PROPERTIES):
        raise RuntimeError(f"no layer properties of the kit at {LAYER_PROPERTIES}")
    layers = {}
    for entry in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def build(source, target, layers):
    """Writes the cells of a box file into one GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    with open(source) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            where = f"{os.path.basename(source)}:{number}"
            if not words:
                continue
            if words[0] == "cell" and len(words) == 2:
                cell = layout.create_cell(words[1])
            elif cell is None:
                raise ValueError(f"{where}: shape before the first cell")
            elif words[0] == "place" and len(words) == 4:
                child = layout.cell(words[1])
                if child is None:
                    raise ValueError(f"{where}: unknown cell {words[1]}")
                offset = db.DTrans(float(words[2]), float(words[3]))
                cell.insert(db.DCellInstArray(child.cell_index(), offset))
            elif words[0] in layers and len(words) == 5:
                box = db.DBox(*(float(word) for word in words[1:]))
                cell.shapes(layout.layer(*layers[words[0]])).insert(box)
            else:
                raise ValueError(f"{where}: cannot read {line.strip()!r}")
    layout.write(target)
    return target


def setUpModule():
    global SCRATCH, LAYOUTS
    layers = kit_layers()
    SCRATCH = tempfile.TemporaryDirectory(prefix="rules_test_")
    LAYOUTS = {}
    for name in ("latchup", "metal", "clean"):
        LAYOUTS[name] = build(os.path.join(CASES, name + ".txt"),
                              os.path.join(SCRATCH.name, name + ".gds"), layers)


def tearDownModule():
    SCRATCH.cleanup()


class CaseTest(unittest.TestCase):

    layout = None

    def check(self, cell, **expected):
        counts = rules.measure(LAYOUTS[self.layout], cell)
        self.assertEqual(set(counts), set(COUNTS))
        wanted = {name: expected.get(name, 0) for name in COUNTS}
        self.assertEqual(counts, wanted, msg=cell)


# =============================================================================
#  LU.b
# =============================================================================

class LatchupTest(CaseTest):

    layout = "latchup"

    def test_reach_at_limit(self):
        self.check("lu_reach_at_limit")
        self.check("lu_reach_at_limit_left")

    def test_reach_over_limit(self):
        # 1 nm past the reach on either side of the tie
        self.check("lu_reach_over_right", lu_b=1)
        self.check("lu_reach_over_left", lu_b=1)

    def test_diagonal(self):
        # Octagonal growth would pass both
        self.check("lu_diagonal_inside")
        self.check("lu_diagonal_outside", lu_b=1)

    def test_every_part_of_a_strip(self):
        # Both ends of the strip lie near a tie, so only its middle fails
        self.check("lu_strip_between_ties")
        self.check("lu_strip_too_long", lu_b=1)

    def test_nearest_tie_in_both_orders(self):
        self.check("lu_near_tie_left")
        self.check("lu_near_tie_right")

    def test_each_area_counts(self):
        self.check("lu_two_areas_out", lu_b=2)

    def test_guard_ring(self):
        self.check("lu_ring_inside")
        self.check("lu_ring_outside", lu_b=1)

    def test_wells_and_implants(self):
        self.check("lu_nwell_only")
        self.check("lu_pplus_in_nwell", lu_b=1)
        self.check("lu_tie_in_nwell", lu_b=1)
        self.check("lu_pwell_block")
        self.check("lu_nsd_block")


# =============================================================================
#  Wide-line spacing
# =============================================================================

class Metal1Test(CaseTest):

    layout = "metal"

    def test_wide_line_in_both_orders(self):
        self.check("m1_wide_beside_narrow", metal1_wide_space=1)
        self.check("m1_narrow_beside_wide", metal1_wide_space=1)

    def test_two_wide_lines_count_once(self):
        self.check("m1_wide_beside_wide", metal1_wide_space=1)
        self.check("m1_placed_pair", metal1_wide_space=1)

    def test_each_side_counts(self):
        self.check("m1_narrow_between_wide", metal1_wide_space=2)

    def test_limits(self):
        self.check("m1_width_at_limit")
        self.check("m1_space_at_limit")
        self.check("m1_run_at_limit")
        self.check("m1_run_over_limit", metal1_wide_space=1)

    def test_run_is_the_overlap(self):
        self.check("m1_long_wide_short_narrow", metal1_wide_space=1)
        self.check("m1_short_wide_long_narrow", metal1_wide_space=1)

    def test_narrow_tail_of_a_wide_pad(self):
        self.check("m1_beside_narrow_tail")

    def test_width_limit_by_layer(self):
        self.check("m1_wide_metal2_not", metal1_wide_space=1)

    def test_pins_are_ignored(self):
        self.check("m1_pins_only")

    def test_very_wide(self):
        self.check("m1_very_wide", metal1_very_wide_space=1)
        self.check("m1_very_wide_close", metal1_wide_space=1, metal1_very_wide_space=1)
        self.check("m1_very_wide_width_at_limit")
        self.check("m1_very_wide_run_at_limit")
        self.check("m1_very_wide_space_at_limit")


class Metal2to5Test(CaseTest):

    layout = "metal"

    def test_every_layer_counts(self):
        self.check("mn_each_layer", metal2to5_wide_space=4)

    def test_narrow_beside_wide(self):
        self.check("mn_narrow_beside_wide", metal2to5_wide_space=1)

    def test_limits(self):
        self.check("mn_width_at_limit")
        self.check("mn_space_at_limit")
        self.check("mn_run_at_limit")

    def test_space_limit_by_layer(self):
        self.check("mn_wide_metal1_passes", metal2to5_wide_space=1)

    def test_very_wide(self):
        self.check("mn_very_wide", metal2to5_very_wide_space=1)
        self.check("mn_very_wide_both_orders", metal2to5_very_wide_space=2)
        self.check("mn_very_wide_width_at_limit")
        self.check("mn_very_wide_run_at_limit")


class TopMetal2Test(CaseTest):

    layout = "metal"

    def test_wide(self):
        self.check("tm2_wide", topmetal2_wide_space=1)
        self.check("tm2_run_over_limit", topmetal2_wide_space=1)

    def test_limits(self):
        self.check("tm2_width_at_limit")
        self.check("tm2_run_at_limit")
        self.check("tm2_space_at_limit")

    def test_topmetal1_is_not_checked(self):
        self.check("tm1_same_lines")


# =============================================================================
#  Command line
# =============================================================================

class CommandTest(unittest.TestCase):

    def run_rules(self, *arguments):
        environment = dict(os.environ, HOME=SCRATCH.name)
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                              text=True, timeout=60, env=environment)

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations", result.stdout)
        self.assertRegex(result.stderr, message)

    def write(self, name, content):
        path = os.path.join(SCRATCH.name, name)
        with open(path, "wb") as handle:
            handle.write(content)
        return path

    def test_clean_layout_passes(self):
        result = self.run_rules(LAYOUTS["clean"])
        self.assertEqual(result.returncode, 0, msg=result.stderr)
        self.assertEqual(result.stdout.splitlines(), [f"{name}_violations = 0" for name in COUNTS])

    def test_violation_fails(self):
        result = self.run_rules(LAYOUTS["metal"], "--cell", "m1_narrow_between_wide")
        self.assertEqual(result.returncode, 1, msg=result.stderr)
        self.assertIn("metal1_wide_space_violations = 2\n", result.stdout)
        self.assertIn("lu_b_violations = 0\n", result.stdout)

    def test_missing_layout_fails(self):
        self.assertFails(self.run_rules(os.path.join(SCRATCH.name, "nokit.gds")), "no such layout")

    def test_empty_file_fails(self):
        self.assertFails(self.run_rules(self.write("empty.gds", b"")), "empty")

    def test_unreadable_file_fails(self):
        path = self.write("garbled.gds", b"HEADER 600\nBGNLIB\n")
        self.assertFails(self.run_rules(path), "unreadable")

    def test_truncated_file_fails(self):
        with open(LAYOUTS["clean"], "rb") as handle:
            content = handle.read()
        path = self.write("truncated.gds", content[: len(content) // 2])
        self.assertFails(self.run_rules(path), "unreadable")

    def test_missing_cell_fails(self):
        self.assertFails(self.run_rules(LAYOUTS["clean"], "--cell", "nocell"), "no cell nocell")

    def test_several_top_cells_fail(self):
        self.assertFails(self.run_rules(LAYOUTS["metal"]), "top cells")

    def test_empty_cell_fails(self):
        layout = db.Layout()
        layout.create_cell("blank")
        path = os.path.join(SCRATCH.name, "blank.gds")
        layout.write(path)
        self.assertFails(self.run_rules(path), "no shapes")


if __name__ == "__main__":
    unittest.main(verbosity=2)
