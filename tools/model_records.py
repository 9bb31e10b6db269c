#!/usr/bin/env python3
"""Records too long for CI, on the model fitted by a model bench run: THD against amplitude,
recovery against electrode step, and the noise at the ADC's samples."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import bench  # noqa: E402
import fit  # noqa: E402
import overload  # noqa: E402
import thd  # noqa: E402
from waves import WaveError, need, read_wrdata  # noqa: E402

AMPLITUDES_MV = [0.5, 1, 2, 4, 6, 8, 10]
STEPS_MV = [20, 50, 100, 200, 300]
STEP_AT = 2e-3
BOLTZMANN = 1.380649e-23
SAMPLE_CAPACITOR = 2e-12


def run_model(fitted, out, osdi, deck, name, value):
    """One model deck with one parameter set, and the waves it wrote."""
    parameter = out / f"{name}.param"
    parameter.write_text(f".param {name}={value}\n")
    includes = [fitted / "header.spice", fitted / "cells.spice", ROOT / "benches" / "fixtures.spice",
                fitted / "af_preamp_fitted.spice", parameter]
    bench.ngspice(out, deck, bench.model_deck(bench.DECKS / f"{deck}.sp", osdi, includes))
    return read_wrdata(out / f"{deck}.dat")


def distortion_record(fitted, out, osdi):
    rows = []
    for amplitude in AMPLITUDES_MV:
        waves = run_model(fitted, out, osdi, "records_thd", "amp", f"{amplitude}m")
        figures = thd.distortion(need(waves, "time"), need(waves, "vdm"), amplitude * 1e-3, 10)
        rows.append({"amplitude_mv": amplitude, "thd_db": figures["thd_db"], "gain_db": figures["gain_db"]})
    return rows


def step_record(fitted, out, osdi):
    rows = []
    for step in STEPS_MV:
        waves = run_model(fitted, out, osdi, "records_step", "step", f"{step}m")
        time, vdm = need(waves, "time"), need(waves, "vdm")
        recover, _ = overload.recover_time(time, vdm, STEP_AT)
        after = time > STEP_AT
        rows.append({"step_mv": step, "recover_ms": recover * 1e3, "peak_v": float(np.max(np.abs(vdm[after]))),
                     "recovered": recover < time[-1] - STEP_AT})
    return rows


def noise_record(fitted, gain_db, temperature):
    """Output noise up to 100 kHz, all of which folds into the samples, against the band's share."""
    gain = 10 ** (gain_db / 20)
    rows = []
    for label, name in (("model", "model_noise_total.dat"), ("transistors", "preamp_noise.dat")):
        waves = read_wrdata(fitted / name)
        frequency, output = need(waves, "frequency"), need(waves, "onoise_spectrum")
        band = fit.integrated_rms(frequency, output, 0.5, 100) / gain
        folded = fit.integrated_rms(frequency, output, frequency[0], 1e5) / gain
        rows.append({"source": label, "band_uvrms": band * 1e6, "at_samples_uvrms": folded * 1e6})
    sampled = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / SAMPLE_CAPACITOR) / gain
    for row in rows:
        row["with_ktc_uvrms"] = math.hypot(row["at_samples_uvrms"], sampled * 1e6)
    return rows


def plot_distortion(path, curves):
    """THD against amplitude, one curve for each (label, rows)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for label, rows in curves:
        axis.semilogx([float(row["amplitude_mv"]) for row in rows], [float(row["thd_db"]) for row in rows], "o-",
                      label=label)
    axis.grid(True, which="both", alpha=0.3)
    axis.set(xlabel="Differential input amplitude at 10 Hz (mV)", ylabel="THD, model (dB)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def plot_corners(records, path):
    """The THD curves of every corner folder under records, in one picture."""
    curves = []
    for folder in sorted(Path(records).iterdir()):
        if (folder / "thd.csv").exists():
            with open(folder / "thd.csv") as handle:
                curves.append((folder.name, list(csv.DictReader(handle))))
    if not curves:
        print(f"model_records: no thd.csv under {records}", file=sys.stderr)
        return 1
    plot_distortion(path, curves)
    return 0


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    if len(argv) == 4 and argv[1] == "plot":
        return plot_corners(argv[2], argv[3])
    if len(argv) != 3:
        print("usage: model_records.py MODEL_RUN_FOLDER OUT_FOLDER, or model_records.py plot RECORDS PNG",
              file=sys.stderr)
        return 2
    fitted, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        osdi = fitted / "af_preamp.osdi"
        values = bench.printed((fitted / "command.log").read_text(), "gain_20hz_db")
        temperature = float(bench.printed((fitted / "header.spice").read_text().replace(".temp", "temp ="),
                                          "temp")["temp"])
        records = {"thd": distortion_record(fitted, out, osdi), "step": step_record(fitted, out, osdi),
                   "noise": noise_record(fitted, values["gain_20hz_db"], temperature)}
    except (OSError, bench.BenchError, fit.FitError, WaveError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    plot_distortion(out / "model_thd.png", [(out.name, records["thd"])])
    for name, rows in records.items():
        write(out / f"{name}.csv", rows)
        print(f"\n{name} ({out / (name + '.csv')})")
        print(" ".join(rows[0]))
        for row in rows:
            print(" ".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
