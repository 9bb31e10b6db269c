import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "cells"))

import schgen  # noqa: E402

CELL = """cell demo
pin A in
pin B out

group devices
M1 nfet_01v8 B A VSS VSS W=2 L=1 nf=2 ; driver
C1 cap_mim_m3_1 B A W=10 L=10 copies=3
"""


class ParseTest(unittest.TestCase):
    def test_copies_are_separate_instances(self):
        name, pins, groups = schgen.parse(CELL)
        self.assertEqual(name, "demo")
        self.assertEqual(pins, [("A", "in"), ("B", "out")])
        names = [device[0] for device in groups[0][1]]
        self.assertEqual(names, ["M1", "C1_1", "C1_2", "C1_3"])
        self.assertNotIn("copies", groups[0][1][1][3])
        self.assertIn("name=C1_3 W=10 L=10", schgen.render(name, pins, groups))

    def test_series_chain(self):
        name, pins, groups = schgen.parse(CELL + "R1 res_high_po A B VSS W=0.35 L=100 series=3 ; chain\n"
                                          "M2 nfet_01v8 B A VSS VSS W=1 L=4 series=2\n")
        devices = {device[0]: device[2] for device in groups[0][1]}
        self.assertEqual(devices["R1_1"], ["A", "R1_n1", "VSS"])
        self.assertEqual(devices["R1_2"], ["R1_n1", "R1_n2", "VSS"])
        self.assertEqual(devices["R1_3"], ["R1_n2", "B", "VSS"])
        self.assertEqual(devices["M2_1"], ["B", "A", "M2_n1", "VSS"])
        self.assertEqual(devices["M2_2"], ["M2_n1", "A", "VSS", "VSS"])
        self.assertNotIn("R1", devices)

    def test_copies_of_a_series_unit(self):
        name, pins, groups = schgen.parse(CELL + "M3 pfet_01v8 B A VDD VDD W=1 L=16 series=2 copies=2 ; units\n")
        devices = {device[0]: device[2] for device in groups[0][1]}
        self.assertEqual(devices["M3_1_1"], ["B", "A", "M3_1_n1", "VDD"])
        self.assertEqual(devices["M3_1_2"], ["M3_1_n1", "A", "VDD", "VDD"])
        self.assertEqual(devices["M3_2_1"], ["B", "A", "M3_2_n1", "VDD"])
        self.assertEqual(devices["M3_2_2"], ["M3_2_n1", "A", "VDD", "VDD"])
        self.assertEqual(len([name for name in devices if name.startswith("M3")]), 4)

    def test_series_of_a_bipolar_fails(self):
        with self.assertRaises(schgen.CellError):
            schgen.parse(CELL + "Q1 pnp_05v5_W3p40L3p40 VSS VSS A series=2\n")

    def test_mosfet_attributes(self):
        name, pins, groups = schgen.parse(CELL)
        text = schgen.render(name, pins, groups)
        self.assertIn("name=M1 W=2 L=1 nf=2 mult=1 model=nfet_01v8", text)
        self.assertIn("lab=VSS", text)

    def test_unknown_device_fails(self):
        with self.assertRaises(schgen.CellError):
            schgen.parse(CELL.replace("nfet_01v8", "nokit_nfet"))

    def test_missing_net_fails(self):
        with self.assertRaises(schgen.CellError):
            schgen.parse(CELL.replace("B A VSS VSS W=2", "B A VSS W=2"))

    def test_garbled_copies_fail(self):
        with self.assertRaises(schgen.CellError):
            schgen.parse(CELL.replace("copies=3", "copies=three"))

    def test_no_pins_fails(self):
        with self.assertRaises(schgen.CellError):
            schgen.parse("cell demo\ngroup x\n")


if __name__ == "__main__":
    unittest.main()
