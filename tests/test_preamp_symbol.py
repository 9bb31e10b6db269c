import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = os.path.join(ROOT, "cells")
SYMBOL = os.path.join(CELLS, "af_preamp.sym")
SUBCIRCUIT = os.path.join(CELLS, "af_preamp.spice")
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "af_preamp_symbol.sch")
# labelled in the test schematic on VDD VSS INP INN OUTP OUTN IBIAS PD
NETS = ["AVDD", "AVSS", "LEAD_RA", "LEAD_LA", "ADC_P", "ADC_N", "IB_PRE", "PD_PRE"]


def symbol_pins(path):
    with open(path) as symbol:
        return [re.search(r"\bname=([^\s}]+)", line).group(1) for line in symbol if line.startswith("B 5 ")]


def subcircuit_pins(path, cell):
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise ValueError(f"no .subckt {cell} in {path}")


def netlist(folder):
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"))
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{CELLS}",
               "-o", folder, "-N", "af_preamp_symbol.spice", SCHEMATIC]
    return subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=home), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


class SymbolTest(unittest.TestCase):
    def test_instance_netlist(self):
        self.assertIsNotNone(shutil.which("xschem"), "xschem is not on PATH")
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            result = netlist(folder)
            log = result.stdout + result.stderr
            self.assertEqual(result.returncode, 0, log)
            with open(os.path.join(folder, "af_preamp_symbol.spice")) as spice:
                lines = spice.read().splitlines()
        instances = [line.split() for line in lines if line.strip() and line[0] not in "*.+"]
        self.assertEqual(len(instances), 1, "\n".join(lines))
        self.assertEqual(instances[0][1:-1], NETS)
        self.assertEqual(instances[0][-1], "af_preamp")
        # the real subcircuit, not an empty one from the missing schematic
        self.assertIn(f".include {SUBCIRCUIT}", lines)
        self.assertFalse([line for line in lines if line.lower().startswith(".subckt af_preamp")])

    def test_pins_match_subcircuit(self):
        self.assertEqual(symbol_pins(SYMBOL), subcircuit_pins(SUBCIRCUIT, "af_preamp"))

    def test_swapped_pins_are_caught(self):
        with open(SYMBOL) as symbol:
            lines = symbol.read().split("\n")
        boxes = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
        lines[boxes[2]], lines[boxes[3]] = lines[boxes[3]], lines[boxes[2]]
        with tempfile.TemporaryDirectory() as folder:
            swapped = os.path.join(folder, "af_preamp.sym")
            with open(swapped, "w") as symbol:
                symbol.write("\n".join(lines))
            pins = symbol_pins(swapped)
        expected = subcircuit_pins(SUBCIRCUIT, "af_preamp")
        self.assertEqual(sorted(pins), sorted(expected))
        self.assertNotEqual(pins, expected)


if __name__ == "__main__":
    unittest.main()
