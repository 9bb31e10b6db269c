import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import gain  # noqa: E402

import bench  # noqa: E402

NETLIST = """.subckt af_fbnet VDD VSS INP INN GP GN OUTP OUTN VREF FS FSB PD
XCIN1 GP INP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCIN2 INP GP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCF GP OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


class Card(unittest.TestCase):
    def test_card_carries_the_two_capacitors_only(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "tt"}):
            text = gain.write_card(Path(folder), 50e-12, 0.5e-12).read_text()
        model = [line for line in text.split("\n") if line.startswith(".model")][0]
        self.assertEqual(model.split()[3:], ["cin=5e-11", "cf=5e-13"])
        self.assertIn(".subckt af_preamp VDD VSS INP INN OUTP OUTN IBIAS PD", text)


def units(folder, includes, sizes):
    return {(15.6, 15.6): 0.5e-12, (10.0, 10.0): 0.2e-12}


class Capacitors(unittest.TestCase):
    def test_sums_each_side_from_its_units(self):
        with mock.patch.object(bench, "unit_capacitance", units):
            cin, cf = bench.capacitors(Path("."), NETLIST, ["header"])
        self.assertAlmostEqual(cin / 1e-12, 1.0)
        self.assertAlmostEqual(cf / 1e-12, 0.2)

    def test_missing_feedback_capacitor_fails(self):
        netlist = "\n".join(line for line in NETLIST.split("\n") if not line.startswith("XCF"))
        with mock.patch.object(bench, "unit_capacitance", units), self.assertRaises(bench.BenchError):
            bench.capacitors(Path("."), netlist, ["header"])


class Main(unittest.TestCase):
    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(gain.main(), 2)

    def test_unprinted_gain_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(NETLIST)
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_CORNER": "tt"}
            with mock.patch.dict(os.environ, environment), \
                    mock.patch.object(bench, "unit_capacitance", units), \
                    mock.patch.object(bench, "compile_model", lambda folder: Path(folder) / "af_preamp.osdi"), \
                    mock.patch.object(bench, "ngspice", lambda *args, **kwargs: "gain_max_db = 40\n"):
                self.assertEqual(gain.main(), 1)


if __name__ == "__main__":
    unittest.main()
