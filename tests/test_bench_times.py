import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def make_run(folder, bench, run, seconds, start=1000.0):
    path = Path(folder) / "spec" / bench / run
    path.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        (path / name).write_text("x")
        os.utime(path / name, (when, when))


class BenchTimesTest(unittest.TestCase):
    def test_known_times_and_order(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, "ac", "tt", 10)
            make_run(folder, "ac", "ff_hot", 30)
            make_run(folder, "cmrr", "tt", 5)
            make_run(folder, "cmrr", "tt_sample_1", 60)
            make_run(folder, "cmrr", "tt_sample_2", 90)
            times = bench_times.bench_times(folder)
            self.assertEqual(sorted(times[("ac", "nominal")]), [10, 30])
            self.assertEqual(sorted(times[("cmrr", "samples")]), [60, 90])
            text = bench_times.table([("run", times)])
        lines = text.splitlines()
        # the mismatch samples (150 s) come before ac (40 s) and the nominal cmrr (5 s)
        self.assertIn("| run | cmrr, mismatch samples | 2 | 150 | 90 |", lines[2])
        self.assertIn("| run | ac | 2 | 40 | 30 |", lines[3])
        self.assertIn("| run | all | 5 | 195 | |", text)
        self.assertIn("(0.05 core-hours)", lines[-1])

    def test_missing_or_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder)
            (Path(folder) / "spec" / "ac" / "tt").mkdir(parents=True)
            (Path(folder) / "spec" / "ac" / "tt" / "run.sp").write_text("x")
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(folder)
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_times.py"), "/nonexistent"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
