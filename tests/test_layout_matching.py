import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import layout_matching  # noqa: E402

SCRIPT = ROOT / "layout" / "af_ota.tcl"

PAIR = """set placement {
    {DL D dummy 0 0} {A1 MA A 1 0} {B1 MB B 2 0} {B2 MB B 3 0} {A2 MA A 4 0} {DR D dummy 5 0}
}
"""


def table(*units):
    return "set placement {\n" + "\n".join("    {%s %s %s %d %d}" % unit for unit in units) + "\n}\n"


class LayoutTest(unittest.TestCase):
    def test_drawn_layout_is_matched(self):
        units = layout_matching.read_placement(SCRIPT.read_text())
        self.assertEqual(len([unit for unit in units if unit[1] == "M4"]), 4)
        self.assertEqual(len([unit for unit in units if unit[1] == "C3"]), 16)
        self.assertEqual(layout_matching.check_layout(SCRIPT.read_text()), [])

    def test_planted_swap_of_two_pair_units_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "layout").mkdir()
            shutil.copy(SCRIPT, Path(folder) / "layout" / "af_ota.tcl")
            with open(ROOT / "tests" / "cases" / "layout_swap.patch") as patch:
                subprocess.run(["patch", "-s", "-p1"], cwd=folder, stdin=patch, check=True)
            faults = layout_matching.check_layout((Path(folder) / "layout" / "af_ota.tcl").read_text())
        self.assertEqual(len(faults), 1)
        self.assertIn("M4/M5: centroids", faults[0])


class CheckTest(unittest.TestCase):
    def test_common_centroid_row_holds(self):
        units = layout_matching.read_placement(PAIR)
        self.assertEqual(layout_matching.check_group(units, "MA", "MB", True), [])

    def test_missing_table_fails(self):
        with self.assertRaises(layout_matching.PlacementError):
            layout_matching.read_placement("set devices {}\n")
        with self.assertRaises(layout_matching.PlacementError):
            layout_matching.check_layout("")

    def test_garbled_table_fails(self):
        for text in ("set placement {\n    {A1 MA A one 0}\n}\n",
                     "set placement {\n    {A1 MA A 1}\n}\n",
                     "set placement {\n    {A1 MA A 1 0} stray\n}\n",
                     "set placement {\n    {A1 MA A 1 0}\n",
                     "set placement {\n}\n",
                     "set placement {\n    {A1 MA A 1 0} {A1 MB B 2 0}\n}\n"):
            with self.assertRaises(layout_matching.PlacementError, msg=text):
                layout_matching.read_placement(text)

    def test_unequal_centroids_fail_in_both_orders(self):
        left = table(("A1", "MA", "A", 0, 0), ("A2", "MA", "A", 1, 0), ("B1", "MB", "B", 2, 0), ("B2", "MB", "B", 3, 0))
        right = table(("B1", "MB", "B", 0, 0), ("B2", "MB", "B", 1, 0), ("A1", "MA", "A", 2, 0), ("A2", "MA", "A", 3, 0))
        for text in (left, right):
            faults = layout_matching.check_group(layout_matching.read_placement(text), "MA", "MB", False)
            self.assertEqual(len(faults), 1)
            self.assertIn("centroids", faults[0])

    def test_rows_apart_fail_in_both_orders(self):
        low = table(("A1", "MA", "A", 0, 0), ("B1", "MB", "B", 0, 2))
        high = table(("A1", "MA", "A", 0, 2), ("B1", "MB", "B", 0, 0))
        for text in (low, high):
            faults = layout_matching.check_group(layout_matching.read_placement(text), "MA", "MB", False)
            self.assertEqual(len(faults), 1)

    def test_one_pitch_apart_holds(self):
        units = layout_matching.read_placement(table(("A1", "MA", "A", 0, 0), ("B1", "MB", "B", 1, 0)))
        self.assertEqual(layout_matching.check_group(units, "MA", "MB", False), [])

    def test_unequal_counts_fail_in_both_orders(self):
        for extra in (("A3", "MA", "A", 6, 0), ("B3", "MB", "B", 6, 0)):
            units = layout_matching.read_placement(PAIR) + [extra]
            faults = layout_matching.check_group(units, "MA", "MB", False)
            self.assertTrue(any("units against" in fault for fault in faults), faults)

    def test_missing_side_fails(self):
        units = [unit for unit in layout_matching.read_placement(PAIR) if unit[1] != "MB"]
        self.assertEqual(len(layout_matching.check_group(units, "MA", "MB", False)), 1)

    def test_dummy_missing_at_either_end_fails(self):
        units = layout_matching.read_placement(PAIR)
        for end in ("DL", "DR"):
            trimmed = [unit for unit in units if unit[0] != end]
            faults = layout_matching.check_group(trimmed, "MA", "MB", True)
            self.assertEqual(faults, ["MA/MB: row 0 lacks a dummy at an end"])


if __name__ == "__main__":
    unittest.main()
