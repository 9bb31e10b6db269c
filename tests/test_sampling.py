import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import sampling  # noqa: E402
from waves import WaveError  # noqa: E402


def write_waves(test, names, columns):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(" " + " ".join(names) + "\n")
    for row in zip(*columns):
        handle.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
    handle.close()
    test.addCleanup(os.unlink, handle.name)
    return handle.name


def run(test, args):
    return sampling.main(["sampling.py"] + args)


class StartupTest(unittest.TestCase):
    def waves(self, settle_at, gate_settle_at=0.0, idd_step_at=0.0, stop=5e-3, release_at=0.45e-3):
        time = np.linspace(0, stop, 50001)
        vocm = np.where(time < settle_at, 0.5, 0.8)
        gate = np.where(time < gate_settle_at, 0.2, 0.79)
        vref = np.full_like(time, 0.805)
        idd = np.where(time < idd_step_at, 30e-6, 15e-6)
        supply = np.minimum(time / 100e-6, 1) * 1.8
        fs = np.where(time < release_at, supply, 0.0)
        return {"time": time, "ocm": vocm, "gcm": gate, "vref": vref, "idd": idd, "supply": supply, "fs": fs}

    def test_output_settles_at_the_next_instant(self):
        figures = sampling.startup(self.waves(1.2e-3), "x")
        self.assertAlmostEqual(figures["settle_us"], 1500, places=6)
        self.assertAlmostEqual(figures["idd_ua"], 15, places=3)
        self.assertEqual(figures["settled_in_run"], 1)

    def test_gate_and_current_each_hold_it_back(self):
        self.assertAlmostEqual(sampling.startup(self.waves(0, gate_settle_at=2.6e-3), "x")["settle_us"], 3500)
        self.assertAlmostEqual(sampling.startup(self.waves(0, gate_settle_at=2.4e-3), "x")["settle_us"], 2500)
        # the current is averaged over the whole period around each instant
        self.assertAlmostEqual(sampling.startup(self.waves(0, idd_step_at=3.2e-3), "x")["settle_us"], 4500)
        self.assertAlmostEqual(sampling.startup(self.waves(0, idd_step_at=2.98e-3), "x")["settle_us"], 3500)

    def test_a_late_excursion_restarts_the_count(self):
        waves = self.waves(0.2e-3)
        waves["ocm"] = np.where((waves["time"] > 3.4e-3) & (waves["time"] < 3.6e-3), 0.9, waves["ocm"])
        self.assertAlmostEqual(sampling.startup(waves, "x")["settle_us"], 4500)
        # a dip inside a track phase, away from the instant, is only reported
        waves = self.waves(0.2e-3)
        waves["ocm"] = np.where((waves["time"] > 3.1e-3) & (waves["time"] < 3.2e-3), 0.4, waves["ocm"])
        figures = sampling.startup(waves, "x")
        self.assertAlmostEqual(figures["settle_us"], 500)
        self.assertAlmostEqual(figures["vocm_track3_min_v"], 0.4)

    def test_gate_is_judged_against_vref_not_its_own_end(self):
        # gates released while VREF was low stay there: steady, but 0.4 V off VREF
        waves = self.waves(0.2e-3)
        waves["gcm"] = np.full_like(waves["time"], 0.4)
        self.assertEqual(sampling.startup(waves, "x")["settled_in_run"], 0)
        # VREF arriving late holds the count back even with the gates steady
        waves = self.waves(0.2e-3)
        waves["vref"] = np.where(waves["time"] < 2.2e-3, 0.6, 0.805)
        self.assertAlmostEqual(sampling.startup(waves, "x")["settle_us"], 2500)
        waves["vref"] = np.where(waves["time"] < 2.2e-3, 1.0, 0.805)
        self.assertAlmostEqual(sampling.startup(waves, "x")["settle_us"], 2500)

    def test_fs_held_high_is_not_settled(self):
        # the switches hold the gates on VREF and the outputs shorted, so the rest looks settled
        waves = self.waves(0.2e-3, release_at=3.2e-3)
        self.assertAlmostEqual(sampling.startup(waves, "x")["settle_us"], 3500)
        waves = self.waves(0.2e-3, release_at=6e-3)
        self.assertEqual(sampling.startup(waves, "x")["settled_in_run"], 0)

    def test_operating_point_at_the_end(self):
        waves = self.waves(0.2e-3)
        waves["ocm"] = np.where(waves["time"] > 4e-3, 0.812, waves["ocm"])
        figures = sampling.startup(waves, "x")
        self.assertAlmostEqual(figures["vocm_v"], 0.812)
        self.assertAlmostEqual(figures["vref_v"], 0.805)

    def test_missing_vref_fails(self):
        waves = self.waves(0.2e-3)
        del waves["vref"]
        with self.assertRaises(WaveError):
            sampling.startup(waves, "x")

    def test_never_settled(self):
        figures = sampling.startup(self.waves(4.9e-3), "x")
        self.assertEqual(figures["settled_in_run"], 0)
        self.assertGreaterEqual(figures["settle_us"], 5000)

    def test_release_of_fs(self):
        self.assertAlmostEqual(sampling.startup(self.waves(1.2e-3), "x")["fs_release_us"], 450, delta=0.2)
        self.assertAlmostEqual(sampling.startup(self.waves(1.2e-3, release_at=0.9e-3), "x")["fs_release_us"], 900, delta=0.2)

    def test_fs_pulse_after_release_moves_it(self):
        waves = self.waves(1.2e-3)
        waves["fs"] = np.where((waves["time"] > 2e-3) & (waves["time"] < 2.3e-3), 1.8, waves["fs"])
        self.assertAlmostEqual(sampling.startup(waves, "x")["fs_release_us"], 2300, delta=0.2)

    def test_fs_held_high_gives_the_run_length(self):
        self.assertAlmostEqual(sampling.startup(self.waves(1.2e-3, release_at=6e-3), "x")["fs_release_us"], 5000)

    def test_fs_that_never_rises_fails(self):
        with self.assertRaises(WaveError):
            sampling.startup(self.waves(1.2e-3, release_at=0), "x")

    def test_partial_last_period_fails(self):
        with self.assertRaises(WaveError):
            sampling.startup(self.waves(0, stop=4.7e-3), "x")


class EventTest(unittest.TestCase):
    """Settling counted from an event: a ramp's end, a supply dip's end, PD falling."""

    def waves(self, event, back_at, stop=10e-3):
        time = np.linspace(0, stop, 100001)
        upset = (time > event - 0.2e-3) & (time < back_at)
        return {"time": time, "ocm": np.where(upset, 0.3, 0.8), "gcm": np.where(upset, 0.1, 0.79),
                "vref": np.full_like(time, 0.8), "idd": np.where(upset, 1e-9, 16e-6),
                "fs": np.where(upset, 1.8, 0.0), "supply": np.full_like(time, 1.8)}

    def test_known_settle_from_each_event(self):
        early = self.waves(5.12e-3, 6.2e-3)
        late = self.waves(1e-3, 3.8e-3)
        figures = sampling.events([(early, "a", "dip", 5.12e-3, 10e-3), (late, "b", "ramp", 1e-3, 10e-3)])
        # 6.5 ms is clean at its instant, but its period from 6 ms holds 0.2 ms of the upset current
        self.assertAlmostEqual(figures["dip_settle_us"], 7500 - 5120, places=6)
        self.assertAlmostEqual(figures["ramp_settle_us"], 3500, places=6)
        # the same runs in the other order give the same figures
        swapped = sampling.events([(late, "b", "ramp", 1e-3, 10e-3), (early, "a", "dip", 5.12e-3, 10e-3)])
        self.assertEqual(figures, swapped)

    def test_window_that_never_settles_reports_its_length(self):
        figures = sampling.events([(self.waves(1e-3, 20e-3), "a", "slow", 1e-3, 10e-3)])
        self.assertEqual(figures["slow_settled"], 0)
        self.assertAlmostEqual(figures["slow_settle_us"], 9000)

    def test_powerdown_current_and_wake(self):
        waves = self.waves(4e-3, 5.6e-3)
        time = waves["time"]
        waves["pd"] = np.where(time < 4e-3, 1.8, 0.0)
        waves["idd"] = np.where(time < 4e-3, np.where(time < 3e-3, 5e-6, 40e-9), waves["idd"])
        other = self.waves(4e-3, 7.6e-3)
        other["pd"] = waves["pd"]
        other["idd"] = np.where(time < 4e-3, 70e-9, other["idd"])
        for order in ([(waves, "a", "up", 4e-3, 10e-3), (other, "b", "pulse", 4e-3, 10e-3)],
                      [(other, "b", "pulse", 4e-3, 10e-3), (waves, "a", "up", 4e-3, 10e-3)]):
            figures = sampling.powerdown(order)
            self.assertAlmostEqual(figures["up_idd_pd_na"], 40, delta=0.01)
            self.assertAlmostEqual(figures["idd_pd_na"], 70, delta=0.01)
            self.assertAlmostEqual(figures["up_wake_settle_us"], 2500, places=6)
            self.assertAlmostEqual(figures["wake_settle_us"], 4500, places=6)

    def test_powerdown_without_pd_fails(self):
        waves = self.waves(4e-3, 5.6e-3)
        waves["pd"] = np.zeros_like(waves["time"])
        with self.assertRaises(WaveError):
            sampling.powerdown([(waves, "a", "up", 4e-3, 10e-3)])
        del waves["pd"]
        with self.assertRaises(WaveError):
            sampling.powerdown([(waves, "a", "up", 4e-3, 10e-3)])

    def test_window_past_the_run_fails(self):
        with self.assertRaises(WaveError):
            sampling.events([(self.waves(1e-3, 2e-3), "a", "x", 1e-3, 12e-3)])

    def test_garbled_event_and_file_fail(self):
        self.assertEqual(run(self, ["events", "no_such.dat:x:1e-3"]), 1)
        self.assertEqual(run(self, ["events", "no_such.dat:x:1e-3:5e-3"]), 1)
        path = write_waves(self, ["time", "ocm"], [[0, 1e-3], [0.8, 0.8]])
        with open(path, "a") as handle:
            handle.write(" 2e-3 garbled\n")
        self.assertEqual(run(self, ["events", f"{path}:x:0:2e-3"]), 1)


class RecoverTest(unittest.TestCase):
    def waves(self, back_at, level=1.7, stop=10e-3, gate_offset=0.0, pulses=()):
        time = np.linspace(0, stop, 20001)
        vocm = np.where((time > 3e-3) & (time < back_at), level, 0.8)
        fs = np.zeros_like(time)
        for start, end in pulses:
            fs = np.where((time >= start) & (time < end), 1.8, fs)
        vref = np.full_like(time, 0.8)
        return {"time": time, "ocm": vocm, "gcm": vref + gate_offset, "vref": vref, "fs": fs,
                "supply": np.full_like(time, 1.8)}

    def test_gates_and_pulses_after_the_step(self):
        figures = sampling.recover(self.waves(4.2e-3, gate_offset=0.429, pulses=((1e-3, 2e-3), (3.5e-3, 4e-3))),
                                   "x", 3e-3)
        self.assertAlmostEqual(figures["gate_vref_end_mv"], 429.0, places=6)
        self.assertEqual(figures["fs_pulses_after_step"], 1)
        below = sampling.recover(self.waves(4.2e-3, gate_offset=-0.002), "x", 3e-3)
        self.assertAlmostEqual(below["gate_vref_end_mv"], -2.0, places=6)
        self.assertEqual(below["fs_pulses_after_step"], 0)

    def test_missing_vref_fails(self):
        waves = self.waves(4.2e-3)
        del waves["vref"]
        with self.assertRaises(WaveError):
            sampling.recover(waves, "x", 3e-3)

    def test_recovery_time_from_the_step(self):
        figures = sampling.recover(self.waves(4.2e-3), "x", 3e-3)
        self.assertAlmostEqual(figures["recover_us"], 1500)
        self.assertAlmostEqual(figures["vocm_worst_v"], 1.7)
        self.assertEqual(figures["recovered_in_run"], 1)

    def test_low_and_high_excursions_both_count(self):
        self.assertAlmostEqual(sampling.recover(self.waves(6.6e-3, level=0.2), "x", 3e-3)["recover_us"], 4500)
        self.assertAlmostEqual(sampling.recover(self.waves(6.4e-3, level=1.2), "x", 3e-3)["recover_us"], 3500)

    def test_latched_output_never_recovers(self):
        figures = sampling.recover(self.waves(20e-3), "x", 3e-3)
        self.assertEqual(figures["recovered_in_run"], 0)
        self.assertAlmostEqual(figures["recover_us"], 7000)
        self.assertAlmostEqual(figures["vocm_end_v"], 1.7)


class SineTest(unittest.TestCase):
    def run_sine(self, gain, lag_s=0.0, hold_step=0.0, sign=1):
        time = np.linspace(0, 0.1, 200001)
        amplitude = 4e-3
        vdm = sign * gain * amplitude * np.sin(2 * np.pi * 20 * (time - lag_s)) + 0.003
        # ideal track and hold, with an optional hold step
        opening = np.floor((time - 0.5e-3) / 1e-3) * 1e-3 + 0.5e-3
        in_hold = (time - opening) < 0.45e-3
        held = np.where(in_hold, np.interp(opening, time, vdm) + hold_step, vdm)
        path = write_waves(self, ["time", "vdm", "hdm"], [time, vdm, held])
        return sampling.sine(sampling.read_wrdata(path), path, amplitude, 20)

    def test_known_gain(self):
        figures = self.run_sine(100.0)
        self.assertAlmostEqual(figures["gain_db"], 40.0, places=3)
        self.assertAlmostEqual(figures["phase_deg"], 0, places=2)
        self.assertEqual(figures["samples"], 50)
        self.assertLess(figures["hold_error_pct"], 1e-6)

    def test_half_gain_and_inversion(self):
        self.assertAlmostEqual(self.run_sine(50.0)["gain_db"], 40 - 6.0206, places=3)
        self.assertAlmostEqual(abs(self.run_sine(100.0, sign=-1)["phase_deg"]), 180, places=2)

    def test_lag_and_hold_step(self):
        figures = self.run_sine(100.0, lag_s=0.5e-3, hold_step=0.4e-3)
        self.assertAlmostEqual(figures["phase_deg"], -3.6, places=2)
        self.assertAlmostEqual(figures["hold_error_pct"], 0.1, places=3)


class RwaveTest(unittest.TestCase):
    def beat(self, gain, offset=0.0):
        time = np.linspace(0, 0.6, 120001)
        r_wave = 4e-3 * np.exp(-((time - 0.4005) / 0.01) ** 2 / 2)
        q_wave = -0.3e-3 * np.exp(-((time - 0.385) / 0.005) ** 2 / 2)
        held = gain * (r_wave + q_wave) + offset
        return write_waves(self, ["time", "hdm"], [time, held])

    def test_known_gain_and_baseline(self):
        path = self.beat(100.0, offset=0.02)
        figures = sampling.rwave(sampling.read_wrdata(path), path, 0.4005, 0.26, 0.34, 4e-3)
        self.assertAlmostEqual(figures["rwave_gain_db"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["baseline_mv"], 20.0, places=3)
        path = self.beat(50.0)
        figures = sampling.rwave(sampling.read_wrdata(path), path, 0.4005, 0.26, 0.34, 4e-3)
        self.assertAlmostEqual(figures["rwave_gain_db"], 33.98, delta=0.01)

    def test_inverted_beat_fails(self):
        path = self.beat(-100.0)
        with self.assertRaises(WaveError):
            sampling.rwave(sampling.read_wrdata(path), path, 0.4005, 0.26, 0.34, 4e-3)

    def test_r_peak_off_the_sampling_grid_fails(self):
        path = self.beat(100.0)
        with self.assertRaises(WaveError):
            sampling.rwave(sampling.read_wrdata(path), path, 0.4003, 0.26, 0.34, 4e-3)


class CommandTest(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        self.assertEqual(run(self, ["startup", "/nonexistent/startup.dat"]), 1)
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(" time ocm gcm idd\n 0 0.8 0.8 nan-ish\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        self.assertEqual(run(self, ["startup", handle.name]), 1)

    def test_missing_vector_and_argument_fail(self):
        path = write_waves(self, ["time", "ocm"], [np.linspace(0, 5e-3, 11), np.full(11, 0.8)])
        self.assertEqual(run(self, ["startup", path]), 1)
        self.assertEqual(run(self, ["sine", path]), 1)


if __name__ == "__main__":
    unittest.main()
