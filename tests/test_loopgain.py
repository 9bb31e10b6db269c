import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import loopgain  # noqa: E402
from waves import WaveError, read_wrdata  # noqa: E402


def two_pole(freq, dc_gain=1000.0, pole1=10.0, pole2=1e4):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def driver_and_load(freq, ideal_gain, source_impedance, load_impedance):
    """Probe readings of a loop whose driver has a Thevenin source -K*v(y) behind Zs, loading Zl."""
    k, zs, zl = ideal_gain, source_impedance, load_impedance
    vy = 1 / (1 + k + zs / zl)
    voltage_run = {"vx": vy - 1, "vy": vy}
    # current run: probe voltage is zero, 1 A pushed into y
    v = 1 / (1 / zl + (1 + k) / zs)
    ix = (-k * v - v) / zs
    current_run = {"vx": v, "vy": v, "ivp": -ix}
    return voltage_run, current_run


class ReturnRatioTest(unittest.TestCase):
    def test_recovers_true_loop_gain_with_loading(self):
        freq = np.logspace(-1, 6, 2000)
        ideal = two_pole(freq)
        zs = 2e3 + 0 * freq
        zl = 1 / (1 / 5e3 + 1j * freq * 1e-5)
        truth = ideal * zl / (zs + zl)
        voltage_run, current_run = driver_and_load(freq, ideal, zs, zl)
        tv, ti = loopgain.return_ratios(voltage_run, current_run)
        np.testing.assert_allclose(loopgain.loop_gain(tv, ti), truth, rtol=1e-9)
        # each ratio alone is off where both impedances matter
        self.assertGreater(np.max(np.abs(tv / truth - 1)), 0.1)

    def test_swapped_current_sign_is_caught(self):
        freq = np.logspace(0, 5, 50)
        ideal = two_pole(freq)
        voltage_run, current_run = driver_and_load(freq, ideal, 1e3 + 0 * freq, 1e4 + 0 * freq)
        current_run["ivp"] = -current_run["ivp"]
        tv, ti = loopgain.return_ratios(voltage_run, current_run)
        truth = ideal * 1e4 / 1.1e4
        self.assertGreater(np.max(np.abs(loopgain.loop_gain(tv, ti) / truth - 1)), 0.05)


class MarginTest(unittest.TestCase):
    def test_two_pole_margin(self):
        # T = 1000/((1+s)(1+s/100)) crosses unity where w^2 (1 + w^2/1e4) = 1e6 - w^2 ... solved numerically
        freq = np.logspace(-2, 5, 7001)
        gain = two_pole(freq, 1000.0, 1.0, 100.0)
        fine = np.logspace(2, 3, 200001)
        magnitude = np.abs(two_pole(fine, 1000.0, 1.0, 100.0))
        w_unity = fine[np.argmin(np.abs(magnitude - 1))]
        expected = 180 - np.degrees(np.arctan(w_unity) + np.arctan(w_unity / 100))
        ugf, margin = loopgain.worst_margin(freq, gain)
        self.assertAlmostEqual(margin, expected, delta=0.1)
        self.assertAlmostEqual(ugf / w_unity, 1, delta=0.01)
        self.assertGreater(margin, 15)
        self.assertLess(margin, 25)

    def test_band_pass_loop_margin(self):
        # T = 1e4 (s/w0) / ((1 + s/w0)^2 (1 + s/w2)): a zero at DC, as in a loop closed through a capacitor
        w0, w2 = 10.0, 1e5
        def band(w):
            s = 1j * w
            return 1e4 * (s / w0) / ((1 + s / w0) ** 2 * (1 + s / w2))
        freq = np.logspace(-1, 7, 8001)
        fine = np.logspace(4, 6, 400001)
        w_unity = fine[np.argmin(np.abs(np.abs(band(fine)) - 1))]
        expected = 180 + 90 - np.degrees(2 * np.arctan(w_unity / w0) + np.arctan(w_unity / w2))
        ugf, margin = loopgain.worst_margin(freq, band(freq))
        self.assertAlmostEqual(ugf / w_unity, 1, delta=0.01)
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertGreater(margin, 40)
        self.assertLess(margin, 60)
        # the same loop inverted has no margin
        self.assertLess(loopgain.worst_margin(freq, -band(freq))[1], 0)

    def test_inverted_loop_has_no_margin(self):
        freq = np.logspace(-2, 5, 701)
        ugf, margin = loopgain.worst_margin(freq, -two_pole(freq, 1000.0, 1.0, 100.0))
        self.assertLess(margin, 0)

    def test_worst_of_three_crossings_either_order(self):
        freq = np.logspace(1.1, 4.8, 3701)
        decade = np.log10(freq)
        magnitude = 2.0 ** np.cos(np.pi * (decade - 1.5))
        for first, last, worst_at in ((-30.0, -150.0, 2), (-150.0, -30.0, 0)):
            phase = np.radians(first + (last - first) * (decade - 1) / 3.8)
            crossings = loopgain.unity_crossings(freq, magnitude * np.exp(1j * phase))
            self.assertEqual(len(crossings), 3)
            margins = [margin for _, margin in crossings]
            self.assertEqual(loopgain.worst_margin(freq, magnitude * np.exp(1j * phase))[1], margins[worst_at])
            expected = 180 + first + (last - first) * (worst_at + 1) / 3.8
            self.assertAlmostEqual(min(margins), expected, delta=0.5)

    def test_no_crossing_fails(self):
        freq = np.logspace(0, 3, 31)
        with self.assertRaises(WaveError):
            loopgain.worst_margin(freq, 0.5 / (1 + 1j * freq))


class InputTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_complex_columns(self):
        path = self.write(" frequency v(xp) v(xp) i(vinjp) i(vinjp)\n 1.0 2.0 -1.0 3.0 0.5\n")
        waves = read_wrdata(path)
        self.assertEqual(waves["v(xp)"][0], 2 - 1j)
        self.assertEqual(waves["i(vinjp)"][0], 3 + 0.5j)

    def test_missing_file(self):
        with self.assertRaises(WaveError):
            read_wrdata("/nonexistent/run.dat")

    def test_garbled_number(self):
        with self.assertRaises(WaveError):
            read_wrdata(self.write(" frequency v(xp) v(xp)\n 1.0 2.0 abc\n"))

    def test_short_row(self):
        with self.assertRaises(WaveError):
            read_wrdata(self.write(" frequency v(xp) v(xp)\n 1.0 2.0 1.0\n 2.0 2.0\n"))

    def test_missing_vector_exits_nonzero(self):
        path = self.write(" frequency v(xp) v(xp)\n 1.0 2.0 1.0\n")
        self.assertEqual(loopgain.main(["loopgain.py", "se", path, path]), 1)


if __name__ == "__main__":
    unittest.main()
