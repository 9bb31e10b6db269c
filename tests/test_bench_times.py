import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402

# a run opens its log at START + WAIT and writes its last file SECONDS later
START = 1000.0


def make_run(spec, bench, run, seconds, wait=0.0, log="run.log"):
    path = Path(spec) / bench / run
    path.mkdir(parents=True)
    for name, when in (("run.sp", START), (log, START + wait + seconds / 2),
                       ("post.log", START + wait + seconds)):
        (path / name).write_text(f"{START + wait}")
        os.utime(path / name, (when, when))


def born(path):
    """Stands in for the file system's creation time: the time written in the log."""
    return float(Path(path).read_text())


class BenchTimesTest(unittest.TestCase):
    def test_known_times_corners_and_faults(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            make_run(spec, "ac", "tt", 10)
            make_run(spec, "ac", "ff_hot", 30, wait=500)
            make_run(spec, "cmrr", "tt", 5)
            make_run(spec, "model", "tt", 7, wait=30, log="command.log")
            make_run(spec, "cmrr", "tt_sample_1", 60, wait=100)
            make_run(spec, "cmrr", "tt_sample_2", 90)
            fault = Path(folder) / "faults" / "fault_x" / "run" / "spec"
            make_run(fault, "ac", "tt", 12)
            make_run(fault, "ac", "ss_cold", 20, wait=40)
            rows, faults = bench_times.bench_times(folder, born)
            text, rows_total, faults_total = bench_times.table(rows, faults)
        # a run that waited 500 s for a core still counts 30 s
        self.assertEqual(rows["ac"], {"tt": 10, "ff_hot": 30})
        self.assertEqual(rows["model"], {"tt": 7})
        self.assertEqual(faults["fault_x"]["ac"], {"tt": 12, "ss_cold": 20})
        lines = text.splitlines()
        # cmrr (155 s) comes before ac (40 s)
        self.assertEqual(lines[2], "| cmrr | 5 |  |  | 2 | 150 | 90 | 155 |")
        self.assertEqual(lines[3], "| ac | 10 |  | 30 |  |  |  | 40 |")
        self.assertIn("| rows' benches | | | | | | | 202 |", text)
        self.assertIn("| fault_x | ac | 12 | 20 |  | 32 |", text)
        self.assertIn("| faults' reruns | | | | | 32 |", text)
        self.assertEqual((rows_total, faults_total), (202, 32))

    def test_real_file_has_a_creation_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("x")
            when = bench_times.birth_time(path)
            self.assertLess(abs(when - path.stat().st_mtime), 5)

    def test_missing_log_or_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder, born)
            run = Path(folder) / "spec" / "ac" / "tt"
            run.mkdir(parents=True)
            (run / "run.sp").write_text("x")
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder, born)
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_times.py"), "/nonexistent"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_two_logs_in_one_run_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(Path(folder) / "spec", "ac", "tt", 10)
            (Path(folder) / "spec" / "ac" / "tt" / "command.log").write_text(f"{START}")
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder, born)

    def test_unknown_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(Path(folder) / "spec", "ac", "nokit_corner", 10)
            rows, faults = bench_times.bench_times(folder, born)
            with self.assertRaises(bench_times.TimesError):
                bench_times.table(rows, faults)

    def test_layout_fault_simulates_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(Path(folder) / "spec", "ac", "tt", 10)
            (Path(folder) / "faults" / "fault_drc").mkdir(parents=True)
            rows, faults = bench_times.bench_times(folder, born)
            text, _, faults_total = bench_times.table(rows, faults)
        self.assertEqual(faults, {"fault_drc": {}})
        self.assertIn("| fault_drc | no bench |  |  |  | 0 |", text)
        self.assertEqual(faults_total, 0)

    def test_whole_command_sums_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "one" / "spec" / "ac" / "tt"
            path.mkdir(parents=True)
            (path / "run.log").write_text("x")
            result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_times.py"), str(Path(folder) / "one")],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Simulation in all: rows' benches 0 s, faults' reruns 0 s", result.stdout)

    def test_log_opened_after_its_last_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(Path(folder) / "spec", "ac", "tt", 10)
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder, lambda path: START + 1e6)


if __name__ == "__main__":
    unittest.main()
