"""Figures read at the ADC's sampling instants: start-up settling, recovery, sine gain, R-wave gain."""

import os
import sys

import numpy as np

from waves import WaveError, need, read_wrdata, print_figures

CLOCK_PERIOD = 1e-3
OPENING = 500e-6          # track ends here in each period
READ_DELAY = 10e-6        # held value read this far into the hold

VOCM_TARGET = 0.8
VOCM_BAND = 0.03
GATE_BAND = 0.03
IDD_BAND = 0.05


def opening_instants(start, stop):
    first = int(np.ceil((start - OPENING) / CLOCK_PERIOD - 1e-9))
    last = int(np.floor((stop - OPENING - READ_DELAY) / CLOCK_PERIOD + 1e-9))
    return np.array([k * CLOCK_PERIOD + OPENING for k in range(max(first, 0), last + 1)])


def sample(time, wave, instants):
    instants = np.atleast_1d(instants)
    if len(instants) == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def period_average(time, wave, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"no whole period from {start} s to {stop} s in the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate((np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)))
    return float(np.sum((w[1:] + w[:-1]) / 2 * np.diff(t)) / (stop - start))


def release_time(time, fs, supply):
    """Last fall of FS through half the final supply; the run's end if FS is still high there."""
    high = fs > supply[-1] / 2
    if not high.any():
        raise WaveError("FS never rose at power-up")
    if high[-1]:
        return float(time[-1])
    last = np.nonzero(high)[0][-1]
    a, b = last, last + 1
    level = supply[-1] / 2
    return float(time[a] + (fs[a] - level) / (fs[a] - fs[b]) * (time[b] - time[a]))


def settle_time(instants, vocm, gate_cm, idd):
    """First instant from which every later instant is settled; None if the last is not."""
    settled = ((np.abs(vocm - VOCM_TARGET) <= VOCM_BAND)
               & (np.abs(gate_cm - gate_cm[-1]) <= GATE_BAND)
               & (np.abs(idd - idd[-1]) <= IDD_BAND * abs(idd[-1])))
    if not settled[-1]:
        return None
    unsettled = np.nonzero(~settled)[0]
    return float(instants[0] if len(unsettled) == 0 else instants[unsettled[-1] + 1])


def fit_sine(instants, values, frequency):
    """Least squares a sin + b cos + c + d t; returns amplitude and phase (deg, against sin)."""
    if len(instants) < 6:
        raise WaveError("too few samples to fit a sine")
    w = 2 * np.pi * frequency
    t = instants - instants[0]
    basis = np.column_stack((np.sin(w * instants), np.cos(w * instants), np.ones_like(t), t))
    (a, b, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b)), float(np.degrees(np.arctan2(b, a)))


def startup(waves, path):
    time = need(waves, "time", path)
    vocm, gate_cm, idd, supply, fs = (need(waves, name, path) for name in ("ocm", "gcm", "idd", "supply", "fs"))
    instants = opening_instants(0, time[-1])
    if len(instants) < 2:
        raise WaveError("the start-up run is shorter than two clock periods")
    periods = [(t - OPENING, t - OPENING + CLOCK_PERIOD) for t in instants]
    if periods[-1][1] > time[-1] + 1e-9:
        raise WaveError("the start-up run must end on a whole clock period")
    idd_average = np.array([period_average(time, idd, a, b) for a, b in periods])
    vocm_samples = sample(time, vocm, instants)
    gate_samples = sample(time, gate_cm, instants)
    settle = settle_time(instants, vocm_samples, gate_samples, idd_average)

    figures = {"settle_us": (time[-1] if settle is None else settle) * 1e6,
               "fs_release_us": release_time(time, fs, supply) * 1e6,
               "settled_in_run": 0 if settle is None else 1,
               "idd_ua": idd_average[-1] * 1e6,
               "gate_cm_final_v": gate_samples[-1]}
    if instants[0] <= 2e-3 <= time[-1]:
        figures["gate_cm_2ms_v"] = float(sample(time, gate_cm, 2e-3)[0])
    for k, (t, a, b) in enumerate(zip(instants, *zip(*periods))):
        figures[f"vocm_sample{k}_v"] = vocm_samples[k]
        track = (time >= a) & (time <= t)
        figures[f"vocm_track{k}_min_v"] = float(np.min(vocm[track])) if track.any() else vocm_samples[k]
    return figures


def recover(waves, path, step):
    time = need(waves, "time", path)
    vocm = need(waves, "ocm", path)
    instants = opening_instants(step, time[-1])
    if len(instants) < 2:
        raise WaveError("fewer than two sampling instants after the step")
    samples = sample(time, vocm, instants)
    settled = np.abs(samples - VOCM_TARGET) <= VOCM_BAND
    unsettled = np.nonzero(~settled)[0]
    if settled[-1]:
        back = instants[0] if len(unsettled) == 0 else instants[unsettled[-1] + 1]
    else:
        back = time[-1]
    return {"recover_us": (back - step) * 1e6,
            "recovered_in_run": int(settled[-1]),
            "vocm_end_v": samples[-1],
            "vocm_worst_v": samples[np.argmax(np.abs(samples - VOCM_TARGET))]}


def held_samples(waves, path, start):
    time = need(waves, "time", path)
    held = need(waves, "hdm", path)
    instants = opening_instants(start, time[-1])
    return time, instants, sample(time, held, instants + READ_DELAY)


def sine(waves, path, amplitude, frequency):
    time, _, _ = held_samples(waves, path, 0)
    start = time[-1] - 1 / frequency - READ_DELAY
    time, instants, held = held_samples(waves, path, start)
    output = sample(time, need(waves, "vdm", path), instants)
    out_amplitude, phase = fit_sine(instants, held, frequency)
    gain = out_amplitude / amplitude
    return {"gain_db": 20 * np.log10(gain),
            "phase_deg": phase,
            "samples": len(instants),
            "hold_error_pct": float(np.max(np.abs(held - output)) / out_amplitude * 100)}


def rwave(waves, path, r_instant, baseline_start, baseline_stop, r_amplitude):
    time, instants, held = held_samples(waves, path, 0)
    at_r = np.nonzero(np.abs(instants - r_instant) < 1e-9)[0]
    if len(at_r) != 1:
        raise WaveError(f"the R peak at {r_instant} s is not a sampling instant of the run")
    window = (instants >= baseline_start) & (instants <= baseline_stop)
    if window.sum() < 10:
        raise WaveError("fewer than ten samples in the baseline segment")
    baseline = float(np.mean(held[window]))
    swing = float(held[at_r[0]]) - baseline
    if swing <= 0:
        raise WaveError("the held R wave is not above the baseline")
    return {"rwave_gain_db": 20 * np.log10(swing / r_amplitude),
            "baseline_mv": baseline * 1e3}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: sampling.py startup|recover|sine|rwave FILE [numbers]")
    mode, name, numbers = argv[1], argv[2], [float(x) for x in argv[3:]]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        waves = read_wrdata(path)
        if mode == "startup":
            figures = startup(waves, path)
        elif mode == "recover":
            figures = recover(waves, path, *numbers)
        elif mode == "sine":
            figures = sine(waves, path, *numbers)
        elif mode == "rwave":
            figures = rwave(waves, path, *numbers)
        else:
            raise WaveError(f"unknown mode {mode}")
    except (WaveError, TypeError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
