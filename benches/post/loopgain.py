"""Loop gain from a double injection (voltage then current) and its phase margin."""

import os
import sys

import numpy as np

from waves import WaveError, need, read_wrdata


def return_ratios(voltage_run, current_run, injected_current=1.0):
    """Tv = -v(x)/v(y) and Ti = -i(x->y)/i(y->load), for a source V(y,x) whose current
    ngspice reports from y to x, and a current source pushing into y."""
    tv = -voltage_run["vx"] / voltage_run["vy"]
    ix = -current_run["ivp"]
    iy = ix + injected_current
    ti = -ix / iy
    return tv, ti


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def unity_crossings(freq, gain):
    """Phase margin at every unity-gain crossing of the return ratio."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    # The phase where the loop gain is largest is taken in [-225, 135) deg, so a loop that is
    # positive feedback there (180 deg) reads as having no margin. A loop that passes through a capacitor
    # (the outer Miller loop) has its largest gain in mid band, not at the lowest frequency.
    peak = int(np.argmax(magnitude))
    phase -= phase[peak] - ((phase[peak] + 1.25 * np.pi) % (2 * np.pi) - 1.25 * np.pi)
    crossings = []
    for k in range(len(freq) - 1):
        above, below = magnitude[k] - 1, magnitude[k + 1] - 1
        if above == 0 or above * below < 0:
            weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            log_f = np.log(freq[k]) + weight * (np.log(freq[k + 1]) - np.log(freq[k]))
            at = phase[k] + weight * (phase[k + 1] - phase[k])
            crossings.append((float(np.exp(log_f)), float(180 + np.degrees(at))))
    return crossings


def worst_margin(freq, gain):
    crossings = unity_crossings(freq, gain)
    if not crossings:
        raise WaveError("the loop gain never crosses unity in the sweep")
    return min(crossings, key=lambda crossing: crossing[1])


def mode_vectors(waves, mode, path):
    """Half difference (dm) or half sum (cm) of the two sides' probes; single-ended if one side."""
    names = {"vx": ("v(xp)", "v(xn)"), "vy": ("v(yp)", "v(yn)"), "ivp": ("i(vinjp)", "i(vinjn)")}
    out = {}
    for key, (plus, minus) in names.items():
        if mode == "se":
            out[key] = need(waves, plus, path)
        elif mode == "dm":
            out[key] = (need(waves, plus, path) - need(waves, minus, path)) / 2
        elif mode == "cm":
            out[key] = (need(waves, plus, path) + need(waves, minus, path)) / 2
        else:
            raise WaveError(f"unknown mode {mode}")
    return out


def margin_of(mode, voltage_path, current_path):
    voltage_waves = read_wrdata(voltage_path)
    current_waves = read_wrdata(current_path)
    freq = need(voltage_waves, "frequency", voltage_path).real
    if not np.array_equal(freq, need(current_waves, "frequency", current_path).real):
        raise WaveError("the two runs have different frequencies")
    voltage_run = mode_vectors(voltage_waves, mode, voltage_path)
    current_run = mode_vectors(current_waves, mode, current_path)
    # each side's current source carries ac 1 with its sign, so the half-sum or half-difference is 1
    tv, ti = return_ratios(voltage_run, current_run, 1.0)
    gain = loop_gain(tv, ti)
    ugf, margin = worst_margin(freq, gain)
    return margin, ugf, 20 * np.log10(abs(gain[0]))


USAGE = "usage: loopgain.py dm|cm|se VOLTAGE_RUN CURRENT_RUN, or dm|cm|se NAME VOLTAGE_RUN CURRENT_RUN ..."


def main(argv):
    """One pair of runs prints pm_deg; named triples print NAME_pm_deg for each."""
    if len(argv) == 4:
        groups = [("", argv[2], argv[3])]
    elif len(argv) >= 5 and (len(argv) - 2) % 3 == 0:
        groups = [(argv[k] + "_", argv[k + 1], argv[k + 2]) for k in range(2, len(argv), 3)]
    else:
        print(USAGE, file=sys.stderr)
        return 1
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lines = []
    try:
        for prefix, voltage_name, current_name in groups:
            margin, ugf, dc_gain = margin_of(mode, os.path.join(folder, voltage_name), os.path.join(folder, current_name))
            lines += [f"{prefix}pm_deg = {margin:.2f}", f"{prefix}ugf_hz = {ugf:.4g}", f"{prefix}dc_loop_gain_db = {dc_gain:.2f}"]
    except WaveError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
