import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "post")
sys.path.insert(0, POST)

import drift  # noqa: E402
from waves import WaveError  # noqa: E402


def run(gate_offset=0.145, gain=100.0, pulses=((0.010, 0.0105),), stop=0.18, sine_at=0.08):
    time = np.linspace(0, stop, 18001)
    vref = np.full_like(time, 0.8)
    fs = np.zeros_like(time)
    for start, end in pulses:
        fs = np.where((time >= start) & (time < end), 1.8, fs)
    sine = np.where(time >= sine_at, 4e-3 * np.sin(2 * np.pi * 20 * (time - sine_at)), 0)
    return {"time": time, "vdm": gain * sine + 2e-3, "ocm": np.full_like(time, 0.8),
            "gcm": vref + gate_offset, "vref": vref, "fs": fs, "supply": np.full_like(time, 1.8)}


class DriftTest(unittest.TestCase):
    def test_known_state(self):
        figures = drift.drift(run(), "x", "body_step", 0.005, 0.08)
        self.assertAlmostEqual(figures["body_step_gate_vref_mv"], 145.0, places=6)
        self.assertAlmostEqual(figures["body_step_gain_db"], 40.0, delta=0.01)
        self.assertEqual(figures["body_step_fs_pulses"], 1)
        self.assertAlmostEqual(figures["body_step_vocm_v"], 0.8)

    def test_half_gain_and_negative_offset(self):
        figures = drift.drift(run(gate_offset=-0.01, gain=50.0), "x", "ramp", 0.005, 0.08)
        self.assertAlmostEqual(figures["ramp_gain_db"], 33.98, delta=0.01)
        self.assertAlmostEqual(figures["ramp_gate_vref_mv"], -10.0, places=6)

    def test_pulses_before_the_event_are_not_counted(self):
        figures = drift.drift(run(pulses=((0.001, 0.002), (0.03, 0.031), (0.05, 0.051))), "x", "b", 0.005, 0.08)
        self.assertEqual(figures["b_fs_pulses"], 2)

    def test_short_run_fails(self):
        with self.assertRaises(WaveError):
            drift.drift(run(stop=0.1), "x", "b", 0.005, 0.08)

    def test_reading_before_event_fails(self):
        with self.assertRaises(WaveError):
            drift.drift(run(), "x", "b", 0.09, 0.08)

    def test_missing_vector_fails(self):
        waves = run()
        del waves["vref"]
        with self.assertRaises(WaveError):
            drift.drift(waves, "x", "b", 0.005, 0.08)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "d.dat"), "w") as handle:
                handle.write(" time vdm\n 0 abc\n")
            done = subprocess.run([sys.executable, os.path.join(POST, "drift.py"), "d.dat:b:0:0.01"],
                                  env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("drift:", done.stderr)


if __name__ == "__main__":
    unittest.main()
