"""Gates against VREF, FS pulses and the gain of a 4 mV sine after a body step or a slow supply ramp."""

import os
import sys

import numpy as np

from overload import count_pulses
from sampling import fit_sine
from waves import WaveError, need, read_wrdata, print_figures

SINE_HZ = 20.0
SINE_AMPLITUDE = 4e-3
POINTS_PER_PERIOD = 200


def drift(waves, path, name, event, read_at):
    """Figures of one run: the state at read_at, FS pulses after event, and the gain of the
    sine that starts at read_at, fitted over the run's last full period."""
    time = need(waves, "time", path)
    if not 0 <= event < read_at <= time[-1]:
        raise WaveError(f"{path}: the event must come before the reading, inside the run")
    period = 1 / SINE_HZ
    if time[-1] < read_at + period:
        raise WaveError(f"{path}: less than one sine period after {read_at} s")
    gcm, vref, ocm = (need(waves, vector, path) for vector in ("gcm", "vref", "ocm"))
    fs, supply, vdm = (need(waves, vector, path) for vector in ("fs", "supply", "vdm"))
    fit_times = np.linspace(time[-1] - period, time[-1], POINTS_PER_PERIOD, endpoint=False)
    amplitude, _ = fit_sine(fit_times, np.interp(fit_times, time, vdm), SINE_HZ)
    if amplitude <= 0:
        raise WaveError(f"{path}: no sine at the output")
    return {f"{name}_gate_vref_mv": float(np.interp(read_at, time, gcm - vref)) * 1e3,
            f"{name}_vocm_v": float(np.interp(read_at, time, ocm)),
            f"{name}_fs_pulses": count_pulses(time, fs, supply, event),
            f"{name}_gain_db": 20 * np.log10(amplitude / SINE_AMPLITUDE)}


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: drift.py FILE:NAME:EVENT:READ ...")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    try:
        for entry in argv[1:]:
            parts = entry.split(":")
            if len(parts) != 4:
                raise WaveError(f"a run is FILE:NAME:EVENT:READ, not {entry}")
            path = os.path.join(folder, parts[0])
            figures.update(drift(read_wrdata(path), path, parts[1], float(parts[2]), float(parts[3])))
    except (WaveError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
