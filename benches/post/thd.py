"""Harmonic distortion and gain of a sine run, by least squares over whole periods."""

import os
import sys

import numpy as np

from waves import WaveError, need, read_wrdata, print_figures

HARMONICS = 9             # the fundamental and its harmonics up to this order are fitted
DRIFT_ORDER = 2           # polynomial for the high-pass settling under the sine
POINTS_PER_PERIOD = 4096


def fit_harmonics(time, wave, frequency, skip=1):
    """Amplitudes of harmonics 1..HARMONICS over the whole periods after the first `skip`.

    The run's time points are uneven, so the wave is first put on an even grid, where the
    sines and cosines of whole periods are orthogonal and the fit leaves no leakage.
    """
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveError("the time points do not rise")
    period = 1 / frequency
    start = time[0] + skip * period
    periods = int(np.floor((time[-1] - start) / period + 1e-6))
    if periods < 1:
        raise WaveError(f"no whole period after the first {skip} in the run")
    stop = start + periods * period
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    if np.count_nonzero((time >= start) & (time <= stop)) < 8 * HARMONICS * periods:
        raise WaveError("too few time points per period for the harmonics")
    values = np.interp(grid, time, wave)

    phase = 2 * np.pi * frequency * (grid - start)
    span = 2 * (grid - start) / (stop - start) - 1
    columns = [span ** k for k in range(DRIFT_ORDER + 1)]
    for k in range(1, HARMONICS + 1):
        columns += [np.sin(k * phase), np.cos(k * phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    pairs = coefficients[DRIFT_ORDER + 1:].reshape(HARMONICS, 2)
    amplitudes = np.hypot(pairs[:, 0], pairs[:, 1])
    residual = values - basis @ coefficients
    return amplitudes, float(np.sqrt(np.mean(residual ** 2))), periods


def distortion(time, wave, amplitude, frequency, skip=1):
    amplitudes, residual_rms, periods = fit_harmonics(time, wave, frequency, skip)
    fundamental = amplitudes[0]
    if not fundamental > 0 or fundamental < 10 * residual_rms:
        raise WaveError("no sine at the fundamental above what the fit leaves")
    harmonics = amplitudes[1:]
    figures = {"thd_db": 10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2),
               "gain_db": 20 * np.log10(fundamental / amplitude)}
    for k in (2, 3):
        figures[f"h{k}_db"] = 20 * np.log10(amplitudes[k - 1] / fundamental)
    figures["residual_db"] = 20 * np.log10(residual_rms * np.sqrt(2) / fundamental)
    figures["periods"] = periods
    return figures


def main(argv):
    if len(argv) != 5:
        print("usage: thd.py FILE VECTOR AMPLITUDE FREQUENCY", file=sys.stderr)
        return 1
    name, vector = argv[1], argv[2]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        amplitude, frequency = float(argv[3]), float(argv[4])
        if not (amplitude > 0 and frequency > 0):
            raise WaveError("the amplitude and frequency must be positive")
        waves = read_wrdata(path)
        figures = distortion(need(waves, "time", path), need(waves, vector, path), amplitude, frequency)
    except (WaveError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
