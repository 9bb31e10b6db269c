import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "post")
sys.path.insert(0, POST)

import thd  # noqa: E402
from waves import WaveError  # noqa: E402

AMPLITUDE = 4e-3
FREQUENCY = 10.0


def uneven_time(stop=0.3, step=20e-6, seed=1):
    # ngspice's time points are uneven, so the synthetic runs are too
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - step / 10], stop)


def sine(time, gain=100.0, harmonic=0, level=0.0, drift=0.0):
    phase = 2 * np.pi * FREQUENCY * time
    output = gain * AMPLITUDE * np.sin(phase + 0.3)
    if harmonic:
        output += level * gain * AMPLITUDE * np.sin(harmonic * phase + 1.1)
    return output + 0.01 + drift * time


def write_file(test, text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.unlink, handle.name)
    return handle.name


def write_waves(test, time, wave):
    rows = "".join(f" {t:.12e} {w:.12e}\n" for t, w in zip(time, wave))
    return write_file(test, " time vdm\n" + rows)


def run_main(path):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = thd.main(["thd.py", path, "vdm", str(AMPLITUDE), str(FREQUENCY)])
    return status, output.getvalue()


class DistortionTest(unittest.TestCase):
    def test_second_harmonic_at_a_tenth_of_a_percent(self):
        time = uneven_time()
        figures = thd.distortion(time, sine(time, harmonic=2, level=1e-3), AMPLITUDE, FREQUENCY)
        self.assertAlmostEqual(figures["thd_db"], -60.0, delta=0.5)
        self.assertAlmostEqual(figures["h2_db"], -60.0, delta=0.5)
        self.assertLess(figures["h3_db"], -100)
        self.assertAlmostEqual(figures["gain_db"], 40.0, delta=0.01)
        self.assertEqual(figures["periods"], 2)

    def test_third_harmonic(self):
        time = uneven_time()
        figures = thd.distortion(time, sine(time, harmonic=3, level=1e-3), AMPLITUDE, FREQUENCY)
        self.assertAlmostEqual(figures["thd_db"], -60.0, delta=0.5)
        self.assertAlmostEqual(figures["h3_db"], -60.0, delta=0.5)

    def test_two_harmonics_add_in_power(self):
        time = uneven_time()
        wave = sine(time, harmonic=2, level=1e-3) + 1e-3 * 0.4 * np.sin(2 * np.pi * 5 * FREQUENCY * time)
        figures = thd.distortion(time, wave, AMPLITUDE, FREQUENCY)
        self.assertAlmostEqual(figures["thd_db"], -60 + 10 * np.log10(2), delta=0.5)

    def test_pure_sine(self):
        time = uneven_time()
        figures = thd.distortion(time, sine(time), AMPLITUDE, FREQUENCY)
        self.assertLess(figures["thd_db"], -100)
        self.assertAlmostEqual(figures["gain_db"], 40.0, delta=0.01)

    def test_linear_drift_is_not_distortion(self):
        time = uneven_time()
        # 20% of the amplitude over the run, far more than the high-pass settling gives
        wave = sine(time, harmonic=2, level=1e-3, drift=0.08 / 0.3)
        figures = thd.distortion(time, wave, AMPLITUDE, FREQUENCY)
        self.assertAlmostEqual(figures["thd_db"], -60.0, delta=0.5)
        self.assertAlmostEqual(figures["gain_db"], 40.0, delta=0.01)
        self.assertLess(thd.distortion(time, sine(time, drift=0.08 / 0.3), AMPLITUDE, FREQUENCY)["thd_db"], -100)

    def test_first_period_is_left_out(self):
        time = uneven_time()
        wave = np.where(time < 0.9 / FREQUENCY, np.sign(np.sin(2 * np.pi * FREQUENCY * time)), sine(time))
        self.assertLess(thd.distortion(time, wave, AMPLITUDE, FREQUENCY)["thd_db"], -100)

    def test_gain(self):
        time = uneven_time()
        figures = thd.distortion(time, sine(time, gain=50.0), AMPLITUDE, FREQUENCY)
        self.assertAlmostEqual(figures["gain_db"], 40 - 6.0206, delta=0.01)

    def test_short_run_and_flat_wave_fail(self):
        time = uneven_time(stop=0.15)
        with self.assertRaises(WaveError):
            thd.distortion(time, sine(time), AMPLITUDE, FREQUENCY)
        time = uneven_time()
        with self.assertRaises(WaveError):
            thd.distortion(time, np.full_like(time, 0.8), AMPLITUDE, FREQUENCY)


class CommandTest(unittest.TestCase):
    def test_figures_from_a_file(self):
        time = uneven_time()
        status, output = run_main(write_waves(self, time, sine(time, harmonic=2, level=1e-3)))
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertAlmostEqual(float(figures["thd_db"]), -60.0, delta=0.5)
        self.assertAlmostEqual(float(figures["gain_db"]), 40.0, delta=0.01)

    def test_missing_file(self):
        status, output = run_main("/nonexistent/thd.dat")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_empty_file(self):
        status, output = run_main(write_file(self, ""))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")
        status, output = run_main(write_file(self, " time vdm\n"))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_garbled_line(self):
        time = uneven_time()
        rows = [f" {t:.12e} {w:.12e}\n" for t, w in zip(time, sine(time))]
        rows[len(rows) // 2] = " 1.5e-01 0.8O12\n"
        status, output = run_main(write_file(self, " time vdm\n" + "".join(rows)))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_missing_vector(self):
        time = uneven_time()
        rows = "".join(f" {t:.12e} {w:.12e}\n" for t, w in zip(time, sine(time)))
        status, output = run_main(write_file(self, " time other\n" + rows))
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_exit_status_of_the_script(self):
        result = subprocess.run([sys.executable, os.path.join(POST, "thd.py"), "/nonexistent/thd.dat", "vdm", "4e-3", "10"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
