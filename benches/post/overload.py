"""Figures of the overload restore: recovery after an electrode step, FS pulses, R-wave gain."""

import os
import sys

import numpy as np

from waves import WaveError, need, read_wrdata, print_figures

RECOVER_BAND = 10e-3
MIN_RUN_AFTER_STEP = 0.3
BEFORE_STEP = 100e-6


def before_step(time, vdm, step):
    window = (time >= step - BEFORE_STEP) & (time < step)
    if time[0] > step - BEFORE_STEP or window.sum() < 2:
        raise WaveError("too little of the run before the step")
    return float(np.mean(vdm[window]))


def recover_time(time, vdm, step):
    """Time from the step until vdm is back within the band for good; the run's length if never."""
    if time[-1] - step < MIN_RUN_AFTER_STEP - 1e-9:
        raise WaveError(f"the run must last {MIN_RUN_AFTER_STEP * 1e3:.0f} ms after the step")
    reference = before_step(time, vdm, step)
    after = time > step
    outside = after & (np.abs(vdm - reference) > RECOVER_BAND)
    if not outside.any():
        raise WaveError("the step never moved the output out of the band")
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return float(time[-1]), reference
    return float(time[last + 1] - step), reference


def count_pulses(time, fs, supply, start):
    """Rising edges of FS after start, with hysteresis at 0.3 and 0.7 of the supply."""
    level = supply[-1]
    if level <= 0:
        raise WaveError("no supply at the end of the run")
    inside = time >= start
    if not inside.any():
        raise WaveError("nothing of the run after the start")
    high = fs[inside][0] > 0.5 * level
    pulses = 0
    for value in fs[inside]:
        if not high and value > 0.7 * level:
            high = True
            pulses += 1
        elif high and value < 0.3 * level:
            high = False
    return pulses


def rwave_gain(time, vdm, r_instant, baseline_start, baseline_stop, r_amplitude):
    if r_instant > time[-1] or baseline_start < time[0] or baseline_stop <= baseline_start:
        raise WaveError("the R peak or the baseline lies outside the run")
    window = (time >= baseline_start) & (time <= baseline_stop)
    if window.sum() < 10:
        raise WaveError("fewer than ten points in the baseline segment")
    baseline = float(np.mean(vdm[window]))
    swing = float(np.interp(r_instant, time, vdm)) - baseline
    if swing <= 0:
        raise WaveError("the R wave is not above the baseline")
    return 20 * np.log10(swing / r_amplitude), baseline


def recover(waves, path, step):
    time = need(waves, "time", path)
    vdm, fs, supply = (need(waves, name, path) for name in ("vdm", "fs", "supply"))
    back, reference = recover_time(time, vdm, step)
    return {"recover_ms": back * 1e3,
            "fs_pulses": count_pulses(time, fs, supply, step),
            "vdm_before_mv": reference * 1e3,
            "vdm_end_mv": vdm[-1] * 1e3}


def pulses(waves, path, start):
    time = need(waves, "time", path)
    fs, supply = (need(waves, name, path) for name in ("fs", "supply"))
    return {"fs_pulses": count_pulses(time, fs, supply, start)}


def rwave(waves, path, step, r_instant, baseline_start, baseline_stop, r_amplitude):
    time = need(waves, "time", path)
    vdm, fs, supply = (need(waves, name, path) for name in ("vdm", "fs", "supply"))
    gain, baseline = rwave_gain(time, vdm, r_instant, baseline_start, baseline_stop, r_amplitude)
    return {"rwave_gain_db": gain,
            "baseline_mv": baseline * 1e3,
            "fs_pulses": count_pulses(time, fs, supply, step)}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: overload.py recover|pulses|rwave FILE [numbers]")
    mode, name, numbers = argv[1], argv[2], [float(x) for x in argv[3:]]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        waves = read_wrdata(path)
        if mode == "recover":
            figures = recover(waves, path, *numbers)
        elif mode == "pulses":
            figures = pulses(waves, path, *numbers)
        elif mode == "rwave":
            figures = rwave(waves, path, *numbers)
        else:
            raise WaveError(f"unknown mode {mode}")
    except (WaveError, TypeError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
