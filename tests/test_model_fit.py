import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402

FREQUENCY = np.logspace(-3, 8, 221)


class OpenLoop(unittest.TestCase):
    def response(self, a0=1e6, f1=0.05, zero=3e4, f2=2e6, f3=3e6):
        return fit.open_loop_response(FREQUENCY, a0, f1, zero, f2, f3)

    def test_known_answer(self):
        result = fit.fit_open_loop(FREQUENCY, self.response())
        self.assertAlmostEqual(result["a0"] / 1e6, 1, places=3)
        self.assertAlmostEqual(result["f1"] / 0.05, 1, delta=0.01)
        self.assertAlmostEqual(result["gbw"] / 5e4, 1, delta=0.01)
        self.assertAlmostEqual(math.log10(result["zero"] / 3e4), 0, delta=0.1)
        self.assertLess(result["rms_log_error"], 0.05)

    def test_twice_the_bandwidth(self):
        result = fit.fit_open_loop(FREQUENCY, self.response(f1=0.1))
        self.assertAlmostEqual(result["f1"] / 0.1, 1, delta=0.01)

    def test_inverting_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_open_loop(FREQUENCY, -self.response())

    def test_never_below_unity_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_open_loop(FREQUENCY[:120], self.response()[:120])

    def test_short_sweep_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_open_loop(FREQUENCY[:10], self.response()[:10])


class DcTransfer(unittest.TestCase):
    def sweep(self, slope=1e6, vswing=1.5, sharpness=10, vwall=1.6):
        """Outputs up to just past the wall, and the inputs that the leak asks for."""
        vod = np.linspace(-vwall, vwall, 81)
        vod = np.sort(np.concatenate([vod, vwall * np.array([-1.006, -1.003, 1.003, 1.006])]))
        return fit.output_leak(vod, slope, vswing, sharpness, vwall) / slope, vod

    def test_known_answer(self):
        result = fit.fit_dc_transfer(*self.sweep())
        self.assertAlmostEqual(result["slope"] / 1e6, 1, delta=0.01)
        self.assertAlmostEqual(result["vwall"], 1.6, delta=0.005)
        self.assertLess(result["soft_log_error"], 0.01)

    def test_half_the_swing(self):
        result = fit.fit_dc_transfer(*self.sweep(vswing=0.75, vwall=0.8))
        self.assertAlmostEqual(result["vwall"], 0.8, delta=0.005)

    def test_inverting_fails(self):
        vid, vod = self.sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_dc_transfer(vid, -vod)

    def test_one_sign_fails(self):
        vid, vod = self.sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_dc_transfer(np.abs(vid), np.abs(vod))


class Noise(unittest.TestCase):
    frequency = np.logspace(-1, 3, 81)

    def test_known_answer(self):
        density = np.sqrt(1e-16 + 1e-13 / self.frequency)
        result = fit.fit_noise(self.frequency, density, 0.5, 200)
        self.assertAlmostEqual(result["white"] / 1e-16, 1, delta=0.01)
        self.assertAlmostEqual(result["flicker"] / 1e-13, 1, delta=0.01)

    def test_white_only(self):
        result = fit.fit_noise(self.frequency, np.full_like(self.frequency, 2e-8), 0.5, 200)
        self.assertAlmostEqual(result["white"] / 4e-16, 1, delta=0.01)
        self.assertLess(result["flicker"], 1e-20)

    def test_zero_density_fails(self):
        density = np.sqrt(1e-16 + 1e-13 / self.frequency)
        density[40] = 0
        with self.assertRaises(fit.FitError):
            fit.fit_noise(self.frequency, density, 0.5, 200)

    def test_band_without_points_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_noise(self.frequency, np.full_like(self.frequency, 1e-8), 2000, 5000)

    def test_integrated_white(self):
        frequency = np.linspace(0, 200, 2001)
        self.assertAlmostEqual(fit.integrated_rms(frequency, np.full_like(frequency, 1e-8), 0, 100) / 1e-7, 1,
                               places=6)


class PseudoResistor(unittest.TestCase):
    bias = np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, -0.05, -0.1, -0.2, -0.3, -0.4, -0.6, -0.8])

    def fitted(self, ve, vc):
        return fit.fit_pseudo_resistor(1e15, self.bias, fit.pseudo_resistor_current(self.bias, 1e-15, ve, vc))

    def test_growing_one_way(self):
        result = self.fitted(0.55, 20)
        self.assertAlmostEqual(result["ve"], 0.55, delta=0.03)
        self.assertLess(result["rms_log_error"], 0.01)

    def test_growing_the_other_way(self):
        self.assertAlmostEqual(self.fitted(-0.55, 20)["ve"], -0.55, delta=0.03)

    def test_levelling_off_both_ways(self):
        result = self.fitted(fit.LINEAR_VE, 0.75)
        self.assertAlmostEqual(result["vc"], 0.75, delta=0.05)
        self.assertGreater(abs(result["ve"]), 5)

    def test_current_against_bias_fails(self):
        current = fit.pseudo_resistor_current(self.bias, 1e-15, 0.55, 20)
        current[2] = -current[2]
        with self.assertRaises(fit.FitError):
            fit.fit_pseudo_resistor(1e15, self.bias, current)

    def test_no_resistance_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_pseudo_resistor(0, self.bias, fit.pseudo_resistor_current(self.bias, 1e-15, 0.55, 20))


class SettleTiming(unittest.TestCase):
    def test_known_answer(self):
        timing = fit.settle_timing(42e-3, 56e-3, 1.0, 1.2, 48e-3, 1e-3, 1.8)
        self.assertAlmostEqual(timing["t_trip"], 41e-3)
        self.assertAlmostEqual(timing["kick"], 0.2)
        self.assertAlmostEqual(timing["t_back"], 6e-3)
        self.assertAlmostEqual(timing["t_release"], 8e-3)
        self.assertAlmostEqual(timing["timer_max"], 1.8)

    def test_edges_out_of_order_fail(self):
        with self.assertRaises(fit.FitError):
            fit.settle_timing(56e-3, 42e-3, 1.0, 1.2, 48e-3, 1e-3, 1.8)

    def test_kick_downwards_fails(self):
        with self.assertRaises(fit.FitError):
            fit.settle_timing(42e-3, 56e-3, 1.2, 1.0, 48e-3, 1e-3, 1.8)


NETLIST = """* two cells
.subckt af_fbnet VDD VSS INP INN GP GN OUTP OUTN VREF FS FSB
XC1 GP INP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XC2 INP GP sky130_fd_pr__cap_mim_m3_1 W=15.6
+ L=15.6 MF=1 m=1
XCF GP OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C3 GP VSS 10f m=1
.ends
.subckt af_ota VDD VSS GP GN OUTP OUTN O1P O1N MP MN CMC IB_N IB_P
X23 O1P GP tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 w=20 l=5
X24 tail GN O1N tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 w=20 l=5
X35 tail GP O1P tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 w=20 l=5
C0 GP VSS 1.5f
C1 VSS GP value=0.5f
.ends
"""


class Netlist(unittest.TestCase):
    def test_capacitors_both_orientations_and_continuations(self):
        self.assertEqual(fit.mim_capacitors(NETLIST, "af_fbnet", "GP", "INP"), [(15.6, 15.6), (15.6, 15.6)])
        self.assertEqual(fit.mim_capacitors(NETLIST, "af_fbnet", "GP", "OUTN"), [(10.0, 10.0)])

    def test_multiplier_fails(self):
        with self.assertRaises(fit.FitError):
            fit.mim_capacitors(NETLIST.replace("W=10 L=10 MF=1 m=1", "W=10 L=10 MF=1 m=2"), "af_fbnet", "GP", "OUTN")

    def test_plain_capacitance(self):
        self.assertAlmostEqual(fit.plain_capacitance(NETLIST, "af_ota", "GP") / 2e-15, 1)
        self.assertAlmostEqual(fit.plain_capacitance(NETLIST, "af_fbnet", "GP") / 10e-15, 1)

    def test_gate_devices(self):
        self.assertEqual(fit.gate_devices(NETLIST, "af_ota", "GP"),
                         [("x23", "sky130_fd_pr__pfet_01v8_lvt"), ("x35", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(fit.FitError):
            fit.mim_capacitors(NETLIST, "af_nokit", "GP", "INP")

    def test_no_gate_on_net_fails(self):
        with self.assertRaises(fit.FitError):
            fit.gate_devices(NETLIST, "af_ota", "OUTP")

    def test_garbled_number_fails(self):
        with self.assertRaises(fit.FitError):
            fit.plain_capacitance(NETLIST.replace("1.5f", "1.5x.f"), "af_ota", "GP")


class BandPass(unittest.TestCase):
    def sine_gain(self, frequency, low, high):
        time = np.linspace(0, 40 / frequency, 40 * 400 + 1)
        out = fit.band_pass(time, np.sin(2 * np.pi * frequency * time), low, high)
        last = time > 30 / frequency
        return (out[last].max() - out[last].min()) / 2

    def test_midband(self):
        self.assertAlmostEqual(self.sine_gain(20, 0.01, 5000), 1, delta=0.005)

    def test_upper_edge(self):
        self.assertAlmostEqual(self.sine_gain(500, 0.01, 500), 1 / math.sqrt(2), delta=0.01)

    def test_lower_edge(self):
        self.assertAlmostEqual(self.sine_gain(1, 1, 5000), 1 / math.sqrt(2), delta=0.01)

    def test_step_decays_with_the_lower_edge(self):
        time = np.linspace(0, 2, 20001)
        out = fit.band_pass(time, np.where(time > 0.1, 1.0, 0.0), 1, 5000)
        tau = 1 / (2 * math.pi)
        self.assertAlmostEqual(out[np.searchsorted(time, 0.1 + tau)], math.exp(-1), delta=0.01)

    def test_swapped_edges_fail(self):
        with self.assertRaises(fit.FitError):
            fit.band_pass(np.linspace(0, 1, 11), np.zeros(11), 500, 0.5)


if __name__ == "__main__":
    unittest.main()
