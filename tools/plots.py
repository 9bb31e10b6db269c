#!/usr/bin/env python3
"""Datasheet curves from a sign-off run: python3 tools/plots.py RUN_SPEC_DIR OUT_DIR."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from waves import need, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def figure():
    fig, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def corner_curves(spec, bench, vector, scale, plot):
    """One curve a corner of a frequency sweep, drawn by plot (an axis method)."""
    for corner in CORNERS:
        waves = read_wrdata(spec / bench / corner / f"{bench}.dat")
        plot(need(waves, "frequency").real, scale * need(waves, vector).real, label=corner)


def gain(spec, out):
    fig, axis = figure()
    corner_curves(spec, "ac", "gain", 1, axis.semilogx)
    axis.set(xlabel="Frequency (Hz)", ylabel="v(OUTP, OUTN) / v(INP, INN) (dB)", ylim=(20, 45), xlim=(1e-5, 1e5))
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "gain.png")


def noise(spec, out):
    fig, axis = figure()
    corner_curves(spec, "noise", "inoise_spectrum", 1e9, axis.loglog)
    axis.set(xlabel="Frequency (Hz)", ylabel="Input-referred noise (nV/rtHz)")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "noise.png")


def startup(spec, out):
    fig, (axis, gate) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True, height_ratios=(3, 1))
    for corner in CORNERS:
        waves = read_wrdata(spec / "startup" / corner / "startup.dat")
        time = 1e3 * need(waves, "time")
        line, = axis.plot(time, need(waves, "ocm"), label=f"output CM, {corner}", lw=0.8)
        axis.plot(time, need(waves, "gcm"), ls="--", color=line.get_color(), label=f"gate CM, {corner}", lw=0.8)
        gate.plot(time, need(waves, "fs"), color=line.get_color(), lw=0.8, label=corner)

    # the ADC samples at 0.5 ms, 1.5 ms, ... (end of each track)
    for instant in (0.5, 1.5):
        for each in (axis, gate):
            each.axvline(instant, color="grey", lw=0.5, ls=":")
    axis.set(ylabel="Common mode (V)", xlim=(0, 2), ylim=(0, 1.9))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    gate.set(xlabel="Time from the start of the supply ramp (ms)", ylabel="FS (V)")
    gate.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "startup.png")


def overload(spec, out):
    fig, (axis, gate) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True, height_ratios=(3, 1))
    for corner in CORNERS:
        waves = read_wrdata(spec / "overload" / corner / "overload.dat")
        time = 1e3 * need(waves, "time")
        line, = axis.plot(time, need(waves, "vdm"), lw=0.8, label=corner)
        gate.plot(time, need(waves, "fs"), color=line.get_color(), lw=0.8)
    axis.set(ylabel="v(OUTP, OUTN) (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    gate.set(xlabel="Time (ms), 50 mV step on INP at 2 ms", ylabel="FS (V)")
    gate.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "overload.png")


def ecg(spec, out):
    fig, axis = figure()
    waves = read_wrdata(spec / "ecg" / "tt" / "ecg.dat")
    time, held, source = need(waves, "time"), need(waves, "hdm"), need(waves, "vin")
    instants = np.arange(0.51e-3, time[-1], 1e-3)
    axis.plot(1e3 * time, 100 * 1e3 * source, lw=0.8, label="100 x electrode difference")
    axis.plot(1e3 * instants, 1e3 * np.interp(instants, time, held), ".", ms=2, label="held ADC samples")
    axis.set(xlabel="Time (ms)", ylabel="Differential (mV)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ecg.png")


def model_ecg(spec, out):
    """The model's 4 mV beat, the fifth of its run, over the transistors' beat at tt up to its R wave."""
    fig, (axis, difference) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True, height_ratios=(3, 1))
    waves = read_wrdata(spec / "ecg" / "tt" / "ecg.dat")
    instants = np.arange(0.51e-3, need(waves, "time")[-1], 1e-3)
    transistors = np.interp(instants, need(waves, "time"), need(waves, "hdm"))
    waves = read_wrdata(spec / "model" / "tt" / "model_ecg.dat")
    # the transistors' beat starts 250 ms into the model's fifth beat, after its P wave
    model = np.interp(instants + 3.2 + 0.25, need(waves, "time"), need(waves, "hdm"))
    axis.plot(1e3 * instants, 1e3 * transistors, ".", ms=3, label="transistors, held samples")
    axis.plot(1e3 * instants, 1e3 * model, ".", ms=1.5, label="model, held samples (fifth beat)")
    axis.set(ylabel="Differential (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    difference.plot(1e3 * instants, 1e3 * (model - transistors), lw=0.8)
    difference.set(xlabel="Time from 250 ms into the beat (ms)", ylabel="Model - tr. (mV)")
    difference.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "model_ecg.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py RUN_SPEC_DIR OUT_DIR")
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (gain, noise, startup, overload, ecg, model_ecg):
        plot(spec, out)


if __name__ == "__main__":
    main(sys.argv)
