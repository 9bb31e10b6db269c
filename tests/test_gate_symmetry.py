import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gate_symmetry  # noqa: E402

TOOL = ROOT / "tools" / "gate_symmetry.py"
LAYOUT = ROOT / "build" / "af_ota.gds"
EXTRACTED = ROOT / "build" / "extracted" / "af_ota.spice"
PLANTED = ROOT / "tests" / "cases" / "gate_asymmetric.spice"

# gate capacitances close to the drawn af_ota's, in fF
SYMMETRIC = [
    ("GP", "VSS", 51.05), ("GN", "VSS", 51.05),
    ("GP", "O1P", 34.15), ("GN", "O1N", 34.15),
    ("GP", "o1n", 0.14), ("o1p", "GN", 0.14),
    ("GP", "tail", 64.16), ("tail", "GN", 64.16),
    ("GP", "GN", 1.19),
]


def netlist(capacitors):
    lines = ["* gate capacitances", ".subckt af_ota VDD VSS GP GN OUTP OUTN O1P O1N"]
    lines += [f"C{index} {first} {second} {value!r}f" for index, (first, second, value) in enumerate(capacitors)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def moved(capacitors, first, second, step):
    return [(a, b, value + step if (a, b) == (first, second) else value) for a, b, value in capacitors]


def faults_of(text):
    totals, _ = gate_symmetry.read_capacitance(text)
    return gate_symmetry.compare(totals)[1]


def run_tool(path):
    return subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)


class DrawnTest(unittest.TestCase):
    def test_extracted_af_ota_is_symmetric(self):
        if shutil.which("signoff") is None:
            self.fail("signoff is not on the PATH, so af_ota cannot be extracted")
        if not LAYOUT.exists():
            self.fail(f"{LAYOUT} is missing: run make first")
        start = time.time()
        extract = subprocess.run(["signoff", "extract", "signoff/af_ota.toml", "af_ota"],
                                 cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(extract.returncode, 0, extract.stdout + extract.stderr)
        self.assertTrue(EXTRACTED.exists() and EXTRACTED.stat().st_mtime >= start - 1,
                        f"signoff extract wrote no fresh {EXTRACTED}")
        check = run_tool(EXTRACTED)
        self.assertEqual(check.returncode, 0, check.stdout + check.stderr)

    def test_planted_asymmetry_fails(self):
        self.assertIn("deliberate test case", PLANTED.read_text().splitlines()[0].lower())
        check = run_tool(PLANTED)
        self.assertEqual(check.returncode, 1, check.stdout + check.stderr)
        self.assertIn("GP-VSS 51.050 fF against GN-VSS 47.550 fF", check.stdout)
        self.assertEqual(len(check.stdout.splitlines()), 1, check.stdout)


class ReaderTest(unittest.TestCase):
    def test_symmetric_case_holds(self):
        self.assertEqual(faults_of(netlist(SYMMETRIC)), [])

    def test_asymmetry_over_tolerance_fails_on_either_side(self):
        for first, second, partner in (("GP", "VSS", "GN-VSS"), ("GN", "VSS", "GP-VSS"),
                                       ("GP", "o1n", "GN-O1P"), ("o1p", "GN", "GP-O1N")):
            faults = faults_of(netlist(moved(SYMMETRIC, first, second, 0.6)))
            self.assertEqual(len(faults), 1, (first, second, faults))
            self.assertIn(partner, faults[0])

    def test_asymmetry_within_tolerance_holds(self):
        for first, second in (("GP", "VSS"), ("GN", "VSS"), ("GP", "o1n"), ("o1p", "GN")):
            self.assertEqual(faults_of(netlist(moved(SYMMETRIC, first, second, 0.4))), [], (first, second))

    def test_gate_to_gate_is_not_compared(self):
        self.assertEqual(faults_of(netlist(moved(SYMMETRIC, "GP", "GN", 5.0))), [])

    def test_net_on_one_side_only_fails(self):
        faults = faults_of(netlist(SYMMETRIC + [("GN", "CMC", 0.7)]))
        self.assertEqual(faults, ["GP-CMC 0.000 fF against GN-CMC 0.700 fF, 0.700 fF apart"])

    def test_own_mirror_nets_are_not_swapped(self):
        faults = faults_of(netlist(SYMMETRIC + [("GP", "IB_P", 0.7), ("GN", "IB_N", 0.7)]))
        self.assertEqual(len(faults), 2, faults)

    def test_several_capacitors_of_a_pair_add_up(self):
        split = [capacitor for capacitor in SYMMETRIC if capacitor[:2] != ("GP", "VSS")]
        self.assertEqual(faults_of(netlist(split + [("GP", "VSS", 30.0), ("VSS", "GP", 21.05)])), [])
        self.assertEqual(len(faults_of(netlist(split + [("GP", "VSS", 30.0)]))), 1)

    def test_hierarchical_names_and_pieces_fold_into_their_net(self):
        text = netlist(SYMMETRIC).replace("C1 GN VSS", "C1 x1/GN VSS__2").replace("C3 GN O1N", "C3 GN__1 X1/o1n")
        self.assertEqual(faults_of(text), [])

    def test_values_in_every_form(self):
        for value in ("3.5f", "3.5e-15", "0.0035p", "3500a", "3.5fF", "3.5F"):
            totals, _ = gate_symmetry.read_capacitance(f"* values\nC0 GP VSS {value}\n")
            self.assertAlmostEqual(totals[("GP", "VSS")], 3.5, msg=value)

    def test_comments_and_continuations_are_read(self):
        text = "* title\nC0 GP VSS 1f $ **FLOATING\nC1 GN\n+ VSS 1f ; tail\nX0 O1P GP\n+ TAIL TAIL pfet w=1\n"
        totals, nets = gate_symmetry.read_capacitance(text)
        self.assertEqual(totals, {("GP", "VSS"): 1.0, ("GN", "VSS"): 1.0})
        self.assertIn("TAIL", nets)

    def test_garbled_lines_fail(self):
        for line in ("C7 GP VSS three", "C7 GP VSS 1.2x", "C7 GP VSS", "C7 GP", "C7 GP VSS c=1f",
                     "%% GP VSS 1f", "GP", "X0", "+ VSS 1f"):
            text = line + "\n" if line.startswith("+") else netlist(SYMMETRIC).replace(".ends", line + "\n.ends")
            with self.assertRaises(gate_symmetry.NetlistError, msg=line):
                gate_symmetry.read_capacitance(text)

    def test_garbled_file_fails_from_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.spice"
            path.write_text(netlist(SYMMETRIC).replace(".ends", "C9 GP VSS 2..1f\n.ends"))
            check = run_tool(path)
        self.assertEqual(check.returncode, 1)
        self.assertIn("line", check.stderr)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            check = run_tool(Path(folder) / "absent.spice")
        self.assertEqual(check.returncode, 1)
        self.assertIn("cannot read", check.stderr)

    def test_netlist_without_a_gate_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.spice"
            for gate in ("GP", "GN"):
                kept = [capacitor for capacitor in SYMMETRIC if gate not in capacitor[:2]]
                path.write_text(netlist(kept).replace(f" {gate} ", " "))
                check = run_tool(path)
                self.assertEqual(check.returncode, 1, gate)
                self.assertIn(f"no net {gate}", check.stderr)

    def test_gate_without_capacitance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.spice"
            path.write_text(netlist([]))
            check = run_tool(path)
        self.assertEqual(check.returncode, 1)
        self.assertIn("no capacitance on GP", check.stderr)

    def test_symmetric_file_passes_from_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.spice"
            path.write_text(netlist(SYMMETRIC))
            check = run_tool(path)
        self.assertEqual(check.returncode, 0, check.stdout + check.stderr)


if __name__ == "__main__":
    unittest.main()
