import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import overload  # noqa: E402
from waves import WaveError  # noqa: E402


def write_waves(test, names, columns):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(" " + " ".join(names) + "\n")
    for row in zip(*columns):
        handle.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
    handle.close()
    test.addCleanup(os.unlink, handle.name)
    return handle.name


def step_run(back_at, level=1.6, offset=0.003, final=0.003, stop=0.302, pulses=((0.045, 0.058),)):
    time = np.linspace(0, stop, 30201)
    vdm = np.where(time < 2e-3, offset, final)
    vdm = np.where((time >= 2e-3) & (time < back_at), level, vdm)
    fs = np.zeros_like(time)
    for start, end in pulses:
        fs = np.where((time >= start) & (time < end), 1.8, fs)
    return {"time": time, "vdm": vdm, "fs": fs, "supply": np.full_like(time, 1.8)}


class RecoverTest(unittest.TestCase):
    def test_known_recovery(self):
        figures = overload.recover(step_run(0.058), "x", 2e-3)
        self.assertAlmostEqual(figures["recover_ms"], 56.0, delta=0.02)
        self.assertAlmostEqual(figures["vdm_before_mv"], 3.0, places=6)
        self.assertEqual(figures["fs_pulses"], 1)

    def test_negative_step_and_longer_recovery(self):
        figures = overload.recover(step_run(0.114, level=-1.6), "x", 2e-3)
        self.assertAlmostEqual(figures["recover_ms"], 112.0, delta=0.02)

    def test_band_is_around_the_value_before_the_step(self):
        # back to 15 mV away from where it was is not back
        figures = overload.recover(step_run(0.058, final=0.018), "x", 2e-3)
        self.assertAlmostEqual(figures["recover_ms"], 302.0, delta=0.02)
        figures = overload.recover(step_run(0.058, final=-0.004), "x", 2e-3)
        self.assertAlmostEqual(figures["recover_ms"], 56.0, delta=0.02)

    def test_late_excursion_restarts_the_count(self):
        waves = step_run(0.058)
        waves["vdm"] = np.where((waves["time"] > 0.2) & (waves["time"] < 0.21), 0.05, waves["vdm"])
        self.assertAlmostEqual(overload.recover(waves, "x", 2e-3)["recover_ms"], 208.0, delta=0.02)

    def test_never_settles_gives_the_run_length(self):
        figures = overload.recover(step_run(1.0, pulses=()), "x", 2e-3)
        self.assertAlmostEqual(figures["recover_ms"], 302.0, delta=0.02)
        self.assertEqual(figures["fs_pulses"], 0)

    def test_short_run_fails(self):
        with self.assertRaises(WaveError):
            overload.recover(step_run(0.058, stop=0.2), "x", 2e-3)

    def test_step_that_never_moves_the_output_fails(self):
        with self.assertRaises(WaveError):
            overload.recover(step_run(0.0), "x", 2e-3)


class PulseTest(unittest.TestCase):
    def waves(self, pulses, glitch=0.0):
        time = np.linspace(0, 1.0, 100001)
        fs = np.zeros_like(time)
        for start, end in pulses:
            fs = np.where((time >= start) & (time < end), 1.8, fs)
        fs = fs + glitch * np.sin(2 * np.pi * 5000 * time)
        return time, fs, np.full_like(time, 1.8)

    def test_unequal_pulses_in_both_orders(self):
        self.assertEqual(overload.count_pulses(*self.waves([(0.1, 0.1004), (0.3, 0.313), (0.5, 0.52)]), 2e-3), 3)
        self.assertEqual(overload.count_pulses(*self.waves([(0.1, 0.12), (0.3, 0.3004)]), 2e-3), 2)

    def test_power_up_pulse_before_the_start_is_not_counted(self):
        self.assertEqual(overload.count_pulses(*self.waves([(0.0, 0.0005), (0.4, 0.41)]), 2e-3), 1)
        self.assertEqual(overload.count_pulses(*self.waves([(0.0, 0.0005)]), 2e-3), 0)

    def test_ripple_is_not_a_pulse(self):
        self.assertEqual(overload.count_pulses(*self.waves([(0.4, 0.41)], glitch=0.4), 2e-3), 1)

    def test_fs_high_at_the_start_is_not_counted(self):
        self.assertEqual(overload.count_pulses(*self.waves([(0.0, 0.01), (0.4, 0.41)]), 2e-3), 1)


class RwaveTest(unittest.TestCase):
    def run_beat(self, gain, offset=0.0):
        time = np.linspace(0, 1.25, 125001)
        local = time - 0.8
        ecg = 4e-3 * np.exp(-((local - 0.4005) / 0.01) ** 2 / 2) - 0.6e-3 * np.exp(-((local - 0.418) / 0.005) ** 2 / 2)
        vdm = gain * np.where(time > 0.8, ecg, 0) + offset
        return {"time": time, "vdm": vdm, "fs": np.zeros_like(time), "supply": np.full_like(time, 1.8)}

    def test_known_gain_and_baseline(self):
        figures = overload.rwave(self.run_beat(100.0, offset=0.02), "x", 2e-3, 1.2005, 1.06, 1.14, 4e-3)
        self.assertAlmostEqual(figures["rwave_gain_db"], 40.0 + 20 * np.log10(1 - 0.6e-3 * np.exp(-(0.0175 / 0.005) ** 2 / 2) / 4e-3), delta=0.01)
        self.assertAlmostEqual(figures["baseline_mv"], 20.0, places=3)
        figures = overload.rwave(self.run_beat(50.0), "x", 2e-3, 1.2005, 1.06, 1.14, 4e-3)
        self.assertAlmostEqual(figures["rwave_gain_db"], 33.98, delta=0.01)

    def test_inverted_beat_fails(self):
        with self.assertRaises(WaveError):
            overload.rwave(self.run_beat(-100.0), "x", 2e-3, 1.2005, 1.06, 1.14, 4e-3)

    def test_r_peak_past_the_run_fails(self):
        with self.assertRaises(WaveError):
            overload.rwave(self.run_beat(100.0), "x", 2e-3, 2.0005, 1.06, 1.14, 4e-3)


class CommandTest(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        self.assertEqual(overload.main(["overload.py", "recover", "/nonexistent/overload.dat", "2e-3"]), 1)
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(" time vdm fs supply\n 0 0.0 0.0 1.8\n 1e-3 0.0 garbled 1.8\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        self.assertEqual(overload.main(["overload.py", "pulses", handle.name, "2e-3"]), 1)

    def test_missing_vector_argument_and_mode_fail(self):
        path = write_waves(self, ["time", "vdm"], [np.linspace(0, 0.4, 101), np.zeros(101)])
        self.assertEqual(overload.main(["overload.py", "recover", path, "2e-3"]), 1)
        self.assertEqual(overload.main(["overload.py", "rwave", path]), 1)
        self.assertEqual(overload.main(["overload.py", "sideways", path, "2e-3"]), 1)

    def test_whole_command_prints_the_figures(self):
        waves = step_run(0.058)
        path = write_waves(self, ["time", "vdm", "fs", "supply"],
                           [waves["time"], waves["vdm"], waves["fs"], waves["supply"]])
        self.assertEqual(overload.main(["overload.py", "recover", path, "2e-3"]), 0)


if __name__ == "__main__":
    unittest.main()
