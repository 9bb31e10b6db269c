"""Fits of the model's parameters to the block runs."""

import math
import re

import numpy as np


class FitError(Exception):
    pass


def open_loop_response(frequency, a0, f1, zero, f2, f3):
    s = 1j * np.asarray(frequency)
    return a0 * (1 + s / zero) / ((1 + s / f1) * (1 + s / f2) * (1 + s / f3))


def fit_open_loop(frequency, response):
    """DC gain, dominant pole, and a zero with two further poles, of an open-loop response.

    The gain-bandwidth product is read where the response falls at 20 dB per decade, between
    ten times the dominant pole and a tenth of the crossover, so the dominant pole is GBW / A0.
    The zero and the higher poles are fitted to the rest, in log magnitude and phase, up to
    twenty times the GBW."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    if len(frequency) < 20 or np.any(np.diff(frequency) <= 0):
        raise FitError("the open-loop sweep is too short or not in rising frequency")
    a0 = magnitude[0]
    if abs(np.angle(response[0], deg=True)) > 10:
        raise FitError("the open-loop response does not start flat and non-inverting; extend the sweep downwards")
    if magnitude[-1] >= 1:
        raise FitError("the open-loop response never falls to unity; extend the sweep upwards")
    crossover = frequency[np.argmax(magnitude < 1)]
    corner = frequency[np.argmax(magnitude < a0 / math.sqrt(2))]
    band = (frequency > 10 * corner) & (frequency < crossover / 10)
    if band.sum() < 5:
        raise FitError("the open-loop response has no single-pole stretch to read the gain-bandwidth product from")
    gbw = float(np.median(magnitude[band] * frequency[band]))
    f1 = gbw / a0

    span = (frequency > 10 * f1) & (frequency <= 20 * gbw)
    f = frequency[span]
    target = np.log(response[span] / (a0 / (1 + 1j * f / f1)))
    best = None
    highs = np.logspace(math.log10(gbw / 10), math.log10(gbw * 1e4), 50)
    for zero in np.logspace(math.log10(gbw / 10), math.log10(gbw * 1e4), 50):
        for f2 in highs:
            f3 = highs[highs >= f2]
            model = (np.log(1 + 1j * f[None, :] / zero) - np.log(1 + 1j * f[None, :] / f2)
                     - np.log(1 + 1j * f[None, :] / f3[:, None]))
            error = np.sum(np.abs(model - target[None, :]) ** 2, axis=1)
            k = int(np.argmin(error))
            if best is None or error[k] < best[0]:
                best = (float(error[k]), zero, f2, f3[k])
    error, zero, f2, f3 = best
    return {"a0": float(a0), "f1": float(f1), "zero": float(zero), "f2": float(f2), "f3": float(f3),
            "gbw": gbw, "crossover": float(crossover), "rms_log_error": math.sqrt(error / span.sum())}


WALL_WIDTH = 2e-3


def _softplus(z):
    return np.where(z > 0, z + np.log1p(np.exp(-np.abs(z))), np.log1p(np.exp(np.minimum(z, 0))))


def output_leak(x, slope, vswing, sharpness, vwall):
    """What the DC gain times the input must be for an output x: a gentle term that compresses
    the gain towards vswing, and a wall at vwall as steep as the DC gain, where the output clips."""
    x = np.asarray(x, dtype=float)
    gentle = x * (1 + np.abs(x / vswing) ** sharpness)
    wall = slope * WALL_WIDTH * (_softplus((x - vwall) / WALL_WIDTH) - _softplus((-x - vwall) / WALL_WIDTH))
    return gentle + wall


def fit_dc_transfer(vid, vod):
    """DC gain, soft compression and clipping level of the OTA's DC transfer, slope vid = output_leak(vod).

    The slope is the median of vod / vid where the output is below half its reach. The gentle
    term is fitted below 97% of the reach and the wall to the points beyond, in log terms."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if len(vid) < 10:
        raise FitError("the DC transfer sweep is too short")
    if not (vod.min() < 0 < vod.max()):
        raise FitError("the DC transfer sweep does not reach both signs of output")
    reach = min(-vod.min(), vod.max())
    linear = (np.abs(vod) < reach / 2) & (np.abs(vod) > reach / 20)
    if linear.sum() < 3:
        raise FitError("the DC transfer sweep has too few points below half its reach")
    slope = float(np.median(vod[linear] / vid[linear]))
    if slope <= 0:
        raise FitError("the DC transfer is inverting")
    wanted = slope * vid
    soft = (np.abs(vod) > reach / 20) & (np.abs(vod) < 0.97 * reach)
    clipped = np.abs(vod) >= 0.97 * reach
    if soft.sum() < 3 or clipped.sum() < 2:
        raise FitError("the DC transfer sweep must reach the clipping level and have points below it")
    if np.any(wanted[soft | clipped] * vod[soft | clipped] <= 0):
        raise FitError("the DC transfer has an output against its input")
    best = None
    for vswing in np.linspace(0.8 * reach, 3 * reach, 221):
        for sharpness in np.linspace(2, 20, 73):
            model = vod[soft] * (1 + np.abs(vod[soft] / vswing) ** sharpness)
            error = float(np.sum(np.log(model / wanted[soft]) ** 2))
            if best is None or error < best[0]:
                best = (error, vswing, sharpness)
    soft_error, vswing, sharpness = best
    best = None
    for vwall in np.linspace(0.97 * reach, 1.01 * reach, 401):
        model = output_leak(vod[clipped], slope, vswing, sharpness, vwall)
        if np.any(model * wanted[clipped] <= 0):
            continue
        error = float(np.sum(np.log(model / wanted[clipped]) ** 2))
        if best is None or error < best[0]:
            best = (error, vwall)
    if best is None:
        raise FitError("no clipping level fits the clipped points")
    wall_error, vwall = best
    return {"slope": slope, "vswing": float(vswing), "sharpness": float(sharpness), "vwall": float(vwall),
            "soft_log_error": math.sqrt(soft_error / soft.sum()), "wall_log_error": math.sqrt(wall_error / clipped.sum())}


def fit_noise(frequency, density, low, high):
    """White and 1/f terms, S = white + flicker / f in V^2/Hz, of a density in V/sqrt(Hz)."""
    frequency = np.asarray(frequency)
    power = np.asarray(density) ** 2
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 5:
        raise FitError(f"the noise spectrum has too few points from {low} Hz to {high} Hz")
    if np.any(power[band] <= 0):
        raise FitError("the noise spectrum holds a zero or negative density")
    rows = np.column_stack([1 / power[band], 1 / (frequency[band] * power[band])])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(band.sum()), rcond=None)
    if white < 0 or flicker < 0:
        raise FitError(f"the noise fit gives a negative term (white {white:.3g}, flicker {flicker:.3g})")
    model = white + flicker / frequency[band]
    worst = float(np.max(np.abs(np.sqrt(model / power[band]) - 1)))
    return {"white": float(white), "flicker": float(flicker), "worst_error": worst}


def integrated_rms(frequency, density, low, high):
    """The rms of a density in V/sqrt(Hz) over a band, trapezoidal in power."""
    frequency = np.asarray(frequency)
    power = np.asarray(density) ** 2
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.trapezoid(power[band], frequency[band])))


LINEAR_VE = 1e6


def pseudo_resistor_current(voltage, g0, ve, vc):
    """i = g0 ve (exp(u / ve) - 1) with u = vc tanh(v / vc): monotonic, growing one way for a
    small ve and levelling off both ways for a small vc."""
    u = vc * np.tanh(np.asarray(voltage, dtype=float) / vc)
    return g0 * ve * np.expm1(u / ve)


def fit_pseudo_resistor(r0, bias, current):
    """g0 = 1 / r0 from the small-signal run, and ve and vc from the large-signal currents.

    The stack's wells leak to the substrate, so at some corners the current at the gate end
    grows one way and levels off the other (ve takes the sign of the growing side), and at
    others it levels off both ways (vc)."""
    bias = np.asarray(bias, dtype=float)
    current = np.asarray(current, dtype=float)
    if not r0 > 0 or len(bias) < 3:
        raise FitError("the pseudo-resistor fit needs a positive small-signal resistance and three currents")
    if np.any(current * bias <= 0):
        raise FitError("a pseudo-resistor current flows against its bias")
    g0 = 1 / r0
    best = None
    for k in np.linspace(-5, 5, 201):
        ve = LINEAR_VE if abs(k) < 1e-9 else 1 / k
        for vc in np.logspace(math.log10(0.2), math.log10(20), 81):
            error = float(np.sum(np.log(pseudo_resistor_current(bias, g0, ve, vc) / current) ** 2))
            if best is None or error < best[0]:
                best = (error, ve, vc)
    error, ve, vc = best
    return {"g0": g0, "ve": float(ve), "vc": float(vc), "rms_log_error": math.sqrt(error / len(bias))}


def settle_timing(fs_rise, fs_fall, drop_trip, drop_kick, drop_back, step_at, vdd):
    """The one-shot's states, in units of the timer's trip level, from the af_settle run."""
    if not (step_at < fs_rise < drop_back < fs_fall):
        raise FitError("the af_settle run's edges are out of order")
    if not (0 < drop_trip < drop_kick):
        raise FitError("the timer's trip level and kick are not positive and rising")
    return {"t_trip": fs_rise - step_at, "kick": (drop_kick - drop_trip) / drop_trip,
            "t_back": drop_back - fs_rise, "t_release": fs_fall - drop_back, "timer_max": vdd / drop_trip}


def _logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_lines(text, name):
    """The device lines of one subcircuit, by its name."""
    inside = False
    found = False
    body = []
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if not found:
        raise FitError(f"the netlist has no subcircuit {name}")
    return body


def _parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def mim_capacitors(text, subckt, node_a, node_b):
    """(W, L) of each cap_mim_m3_1 between two nets of a subcircuit, in either orientation."""
    found = []
    for line in subckt_lines(text, subckt):
        words = line.split()
        if not words[0].upper().startswith("X") or not any("cap_mim_m3_1" in word for word in words):
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if nodes == {node_a.lower(), node_b.lower()}:
            parameters = _parameters(words)
            multiplier = float(parameters.get("mf", 1)) * float(parameters.get("m", 1))
            if multiplier != 1:
                raise FitError(f"{words[0]} has a multiplier; each unit must be its own instance")
            found.append((float(parameters["w"]), float(parameters["l"])))
    return found


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise FitError(f"{word} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1)


def plain_capacitance(text, subckt, node):
    """The sum of the plain C elements on one net of a subcircuit (wire loads and extracted parasitics)."""
    total = 0.0
    for line in subckt_lines(text, subckt):
        words = line.split()
        if words[0][0].upper() != "C" or node.lower() not in (words[1].lower(), words[2].lower()):
            continue
        value = _parameters(words[3:]).get("value") or words[3]
        total += spice_number(value)
    return total


def gate_devices(text, subckt, net):
    """(instance, model) of each MOS of a subcircuit whose gate is the net."""
    found = []
    for line in subckt_lines(text, subckt):
        words = line.split()
        model = next((word for word in words[1:] if "fet" in word and "=" not in word), None)
        if words[0].upper().startswith("X") and model and len(words) > 5 and words[2].lower() == net.lower():
            found.append((words[0].lower(), model.lower()))
    if not found:
        raise FitError(f"no transistor of {subckt} has its gate on {net}")
    return found


def _low_pass(time, wave, corner):
    """First-order low-pass by the trapezoidal rule on the wave's own time points."""
    tau = 1 / (2 * math.pi * corner)
    out = np.empty_like(wave)
    out[0] = wave[0]
    steps = np.diff(time)
    for k, step in enumerate(steps):
        a = step / (2 * tau)
        out[k + 1] = ((1 - a) * out[k] + a * (wave[k] + wave[k + 1])) / (1 + a)
    return out


def band_pass(time, wave, low, high):
    """The wave through a first-order high-pass at low and a first-order low-pass at high, from rest."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not (0 < low < high):
        raise FitError("the band edges must be positive and rising")
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FitError("the time points do not rise")
    rest = wave - wave[0]
    return _low_pass(time, rest - _low_pass(time, rest, low), high)
