import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import bench  # noqa: E402

DECK = """title of a deck
.include fixtures.spice
.include ../cells/af_preamp.spice
.include ../tests/cases/ecg_ramp.spice
V1 a 0 1
.control
@MARK@
.endc
.end
"""


class Compose(unittest.TestCase):
    def compose(self, replace):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "benches" / "deck.sp"
            deck.parent.mkdir()
            deck.write_text(DECK)
            return bench.compose(deck, ["/run/header.spice", "/run/cells.spice"], replace), folder

    def test_includes_follow_the_title_and_own_ones_give_way(self):
        text, folder = self.compose({"@MARK@": "op"})
        lines = text.split("\n")
        self.assertEqual(lines[0], "title of a deck")
        self.assertEqual(lines[1:3], ['.include "/run/header.spice"', '.include "/run/cells.spice"'])
        self.assertNotIn("fixtures.spice", text)
        self.assertNotIn("af_preamp.spice", text)
        self.assertIn(f'.include "{Path(folder).resolve() / "tests" / "cases" / "ecg_ramp.spice"}"', text)
        self.assertIn("\nop\n", text)

    def test_missing_placeholder_fails(self):
        with self.assertRaises(bench.BenchError):
            self.compose({"@OTHER@": "op"})


class Printed(unittest.TestCase):
    output = "Doing analysis\nfh_hz               =  4.939300e+02 at=  4.9e+02\ngain = 39.99\ngain = 40.01\n"

    def test_values_and_the_last_of_a_repeated_name(self):
        values = bench.printed(self.output, "fh_hz", "gain")
        self.assertAlmostEqual(values["fh_hz"], 493.93)
        self.assertAlmostEqual(values["gain"], 40.01)

    def test_missing_value_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.printed(self.output, "fl_hz")

    def test_garbled_value_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.printed("fh_hz = 4.9x3e+02\n", "fh_hz")


if __name__ == "__main__":
    unittest.main()
