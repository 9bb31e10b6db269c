import os
import re
import unittest

import numpy as np

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sources(path):
    """Each B source's pwl of time as (times, values)."""
    text = open(path).read().replace("\n+", " ")
    found = {}
    for name, body in re.findall(r"^(B\w+) \w+ REF V = pwl\(time((?:\s*,\s*\S+?\s*,\s*\S+)+)\s*\)", text, re.M):
        numbers = np.array([float(word) for word in body.replace(",", " ").split()])
        found[name] = (numbers[0::2], numbers[1::2])
    return found


class Cases(unittest.TestCase):
    def test_rwave_case_is_4_mv_differential_at_its_r_peak(self):
        waves = sources(os.path.join(CASES, "ecg_rwave.spice"))
        self.assertEqual(sorted(waves), ["BN", "BP"])
        (time, positive), (_, negative) = waves["BP"], waves["BN"]
        self.assertAlmostEqual(np.interp(0.1505, time, positive - negative) * 1e3, 4.0, places=3)
        flat = (time >= 0.01) & (time <= 0.09)
        self.assertLess(np.max(np.abs(positive - negative)[flat]), 0.05e-3)

    def test_three_beats_800_ms_apart(self):
        time, positive = sources(os.path.join(CASES, "ecg_beats.spice"))["BP"]
        self.assertTrue(np.all(np.diff(time) > 0))
        for peak in (0.4005, 1.2005, 2.0005):
            self.assertAlmostEqual(np.interp(peak, time, positive) * 1e3, 2.0, places=3)

    def test_every_case_uses_b_sources_only(self):
        for name in ("ecg_beat.spice", "ecg_beats.spice", "ecg_ramp.spice", "ecg_rwave.spice"):
            text = open(os.path.join(CASES, name)).read()
            self.assertNotIn("PWL(", text, name)
            self.assertEqual(len(sources(os.path.join(CASES, name))), 2, name)


if __name__ == "__main__":
    unittest.main()
