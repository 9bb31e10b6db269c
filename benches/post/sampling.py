"""Figures read at the ADC's sampling instants: start-up settling, settling after an event, recovery, sine gain, R-wave gain."""

import os
import sys

import numpy as np

from overload import count_pulses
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
    # a uic run's first stored point can come a few ns after t = 0
    if start < time[0] - 1e-6 or stop > time[-1] + 1e-9 or stop <= start:
        raise WaveError(f"no whole period from {start} s to {stop} s in the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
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


def settle_time(instants, vocm, gate_cm, vref, idd, released):
    """First instant from which every later instant is settled; None if the last is not.
    FS still high counts as unsettled: its switches hold the gates on VREF and short the outputs,
    which would pass the other three tests while the preamplifier does not amplify."""
    settled = ((np.abs(vocm - VOCM_TARGET) <= VOCM_BAND)
               & (np.abs(gate_cm - vref) <= GATE_BAND)
               & (np.abs(idd - idd[-1]) <= IDD_BAND * abs(idd[-1]))
               & released)
    if not settled[-1]:
        return None
    unsettled = np.nonzero(~settled)[0]
    return float(instants[0] if len(unsettled) == 0 else instants[unsettled[-1] + 1])


def settle_window(waves, path, start, stop):
    """Settling read at the sampling instants from start to stop, each with its clock period's
    mean supply current. Returns the instants, their samples and the settle instant (or None)."""
    time = need(waves, "time", path)
    vocm, gate_cm, vref, idd, fs, supply = (need(waves, name, path)
                                            for name in ("ocm", "gcm", "vref", "idd", "fs", "supply"))
    if stop > time[-1] + 1e-9:
        raise WaveError(f"the window ends at {stop} s, after the run")
    instants = opening_instants(start, stop)
    if len(instants) < 2:
        raise WaveError(f"fewer than two sampling instants from {start} s to {stop} s")
    periods = [(t - OPENING, t - OPENING + CLOCK_PERIOD) for t in instants]
    if periods[-1][1] > stop + 1e-9:
        raise WaveError("a settling window must end on a whole clock period")
    idd_average = np.array([period_average(time, idd, a, b) for a, b in periods])
    samples = {"ocm": sample(time, vocm, instants), "gcm": sample(time, gate_cm, instants),
               "vref": sample(time, vref, instants), "idd": idd_average}
    released = sample(time, fs, instants) < sample(time, supply, instants) / 2
    settle = settle_time(instants, samples["ocm"], samples["gcm"], samples["vref"], idd_average, released)
    return instants, samples, settle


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
    supply, fs = need(waves, "supply", path), need(waves, "fs", path)
    instants, samples, settle = settle_window(waves, path, 0, time[-1])
    figures = {"settle_us": (time[-1] if settle is None else settle) * 1e6,
               "fs_release_us": release_time(time, fs, supply) * 1e6,
               "settled_in_run": 0 if settle is None else 1,
               "idd_ua": samples["idd"][-1] * 1e6,
               "vocm_v": samples["ocm"][-1],
               "vref_v": samples["vref"][-1],
               "gate_cm_final_v": samples["gcm"][-1]}
    if instants[0] <= 2e-3 <= time[-1]:
        figures["gate_cm_2ms_v"] = float(sample(time, need(waves, "gcm", path), 2e-3)[0])
    vocm = need(waves, "ocm", path)
    for k, t in enumerate(instants):
        figures[f"vocm_sample{k}_v"] = samples["ocm"][k]
        track = (time >= t - OPENING) & (time <= t)
        figures[f"vocm_track{k}_min_v"] = float(np.min(vocm[track])) if track.any() else samples["ocm"][k]
    return figures


def events(runs):
    """Settle time after each event: runs are (waves, path, name, event, stop); the figure
    NAME_settle_us counts from the event, and a window that never settles reports its length."""
    figures = {}
    for waves, path, name, event, stop in runs:
        _, samples, settle = settle_window(waves, path, event, stop)
        figures[f"{name}_settle_us"] = ((stop if settle is None else settle) - event) * 1e6
        figures[f"{name}_settled"] = 0 if settle is None else 1
        figures[f"{name}_vocm_v"] = samples["ocm"][-1]
        figures[f"{name}_gate_vref_mv"] = (samples["gcm"][-1] - samples["vref"][-1]) * 1e3
    return figures


def powerdown(runs):
    """Supply current over the last clock period before PD falls, and settling after the fall:
    runs are (waves, path, name, fall, stop). The rows read the worst run."""
    figures, currents, wakes = {}, [], []
    for waves, path, name, fall, stop in runs:
        time, idd, pd, fs, vocm, supply = (need(waves, vector, path)
                                           for vector in ("time", "idd", "pd", "fs", "ocm", "supply"))
        held = (time >= fall - CLOCK_PERIOD) & (time < fall)
        if not held.any() or np.any(pd[held] < 0.9 * supply[held]):
            raise WaveError(f"{path}: PD is not high through the period before {fall} s")
        after = time > fall + 10e-6
        if np.any(pd[after] > 0.1 * supply[after]):
            raise WaveError(f"{path}: PD is not low after {fall} s")
        current = period_average(time, idd, fall - CLOCK_PERIOD, fall)
        _, samples, settle = settle_window(waves, path, fall, stop)
        wake = ((stop if settle is None else settle) - fall) * 1e6
        figures[f"{name}_idd_pd_na"] = current * 1e9
        figures[f"{name}_fs_pd_v"] = float(np.min(fs[held]))
        figures[f"{name}_vocm_pd_mv"] = float(np.max(vocm[held])) * 1e3
        figures[f"{name}_wake_settle_us"] = wake
        currents.append(current * 1e9)
        wakes.append(wake)
    figures["idd_pd_na"] = max(currents)
    figures["wake_settle_us"] = max(wakes)
    return figures


def recover(waves, path, step):
    """Recovery of the output common mode after a body step at the sampling instants, with
    the gates' common mode against VREF at the run's end and the FS pulses after the step,
    which the output common mode does not show."""
    time = need(waves, "time", path)
    vocm = need(waves, "ocm", path)
    gcm, vref = need(waves, "gcm", path), need(waves, "vref", path)
    fs, supply = need(waves, "fs", path), need(waves, "supply", path)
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
            "vocm_worst_v": samples[np.argmax(np.abs(samples - VOCM_TARGET))],
            "gate_vref_end_mv": float(gcm[-1] - vref[-1]) * 1e3,
            "fs_pulses_after_step": count_pulses(time, fs, supply, step)}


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
        raise SystemExit("usage: sampling.py startup|recover|sine|rwave FILE [numbers] | events|powerdown FILE:NAME:EVENT:STOP ...")
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if mode in ("events", "powerdown"):
            runs = []
            for entry in argv[2:]:
                parts = entry.split(":")
                if len(parts) != 4:
                    raise WaveError(f"an event is FILE:NAME:EVENT:STOP, not {entry}")
                path = os.path.join(folder, parts[0])
                runs.append((read_wrdata(path), path, parts[1], float(parts[2]), float(parts[3])))
            print_figures(events(runs) if mode == "events" else powerdown(runs))
            return 0
        name, numbers = argv[2], [float(x) for x in argv[3:]]
        path = os.path.join(folder, name)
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
    except (WaveError, TypeError, ValueError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
