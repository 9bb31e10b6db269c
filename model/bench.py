#!/usr/bin/env python3
"""The model bench: block runs at the corner, the fit, and the Verilog-A model's own runs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import sampling  # noqa: E402
import thd  # noqa: E402

from waves import WaveError, need, read_wrdata  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = BENCHES / "model"


class BenchError(Exception):
    pass


OWN_INCLUDES = ("fixtures.spice", "af_preamp.spice")


def compose(deck, includes, replace=None):
    """The deck with the run's includes after its title line. The deck's own fixtures and
    af_preamp give way to the run's, and its other includes are made absolute."""
    deck = Path(deck)
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            if Path(name).name in OWN_INCLUDES:
                continue
            line = f'.include "{(deck.parent / name).resolve()}"'
        body.append(line)
    text = "\n".join([lines[0]] + [f'.include "{path}"' for path in includes] + body)
    for key, value in (replace or {}).items():
        if key not in text:
            raise BenchError(f"{deck} has no {key}")
        text = text.replace(key, value)
    return text


def ngspice(folder, name, text, minutes=20):
    """Runs one deck in the folder; any error line or a non-zero exit fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
    output = log.read_text()
    bad = [line for line in output.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"no such command|Unable to open|failed!", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return output


def printed(output, *names):
    """Values that ngspice printed as 'name = number'; a missing one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if not found:
            raise BenchError(f"no value of {name} was printed")
        try:
            values[name] = float(found[-1].rstrip(","))
        except ValueError:
            raise BenchError(f"{name} was printed as {found[-1]}, not a number")
    return values


# fitted parameters of the model card
CARD = ["cin", "cf", "cgate", "a0", "f1", "fz", "f2", "f3", "vswing", "sharpness", "vwall", "g0", "ve", "vc",
        "gswitch", "pr_noise", "white", "flicker", "vocm", "idd", "vtrip", "t_trip", "kick", "t_back", "t_release",
        "timer_max"]


def unit_capacitance(folder, includes, sizes):
    """Each distinct cap_mim_m3_1 size, measured alone at the corner by its 1 kHz admittance."""
    lines = ["atrial-front model fit: capacitor units alone"]
    lines += [f'.include "{path}"' for path in includes]
    for k, (width, length) in enumerate(sizes):
        lines += [f"V{k} N{k} 0 dc 0 ac 1", f"XC{k} N{k} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1 m=1"]
    lines += [".control", "ac lin 1 1k 1k"]
    lines += [f"let c{k} = abs(imag(i(v{k}))) / (2 * pi * 1k)" for k in range(len(sizes))]
    lines += ["print " + " ".join(f"c{k}" for k in range(len(sizes))), ".endc", ".end"]
    output = ngspice(folder, "capacitors", "\n".join(lines), minutes=5)
    values = printed(output, *[f"c{k}" for k in range(len(sizes))])
    return {size: values[f"c{k}"] for k, size in enumerate(sizes)}


def capacitors(folder, netlist, includes):
    """Cin and Cf of one side, from af_fbnet's instances and the kit's unit values."""
    cin_units = fit.mim_capacitors(netlist, "af_fbnet", "GP", "INP")
    cf_units = fit.mim_capacitors(netlist, "af_fbnet", "GP", "OUTN")
    if not cin_units or not cf_units:
        raise BenchError("af_fbnet has no capacitor from GP to INP or to OUTN")
    unit = unit_capacitance(folder, includes[:1], sorted(set(cin_units + cf_units)))
    return sum(unit[size] for size in cin_units), sum(unit[size] for size in cf_units)


def gate_capacitance_lines(netlist):
    """Control lines that sum the pair's gate capacitance on GP at the operating point, and the
    wire and extracted capacitance that af_ota and af_fbnet put on that net."""
    lines = ["let cgate_pair = 0"]
    for instance, model in fit.gate_devices(netlist, "af_ota", "GP"):
        lines.append(f"let cgate_pair = cgate_pair + abs(@m.xota.{instance}.m{model}[cgg])")
    wires = fit.plain_capacitance(netlist, "af_ota", "GP") + fit.plain_capacitance(netlist, "af_fbnet", "GP")
    lines += [f"let cgate_wire = {wires:.6e}", "print cgate_pair cgate_wire"]
    return "\n".join(lines)


def transistor_runs(folder, netlist, includes):
    """The block runs at the corner, and the fit of every model parameter to them."""
    parameters = {}
    cin, cf = capacitors(folder, netlist, includes)
    parameters.update(cin=cin, cf=cf)

    output = ngspice(folder, "ota_open", compose(DECKS / "ota_open.sp", includes,
                                                 {"@GATECAP@": gate_capacitance_lines(netlist)}))
    values = printed(output, "cgate_pair", "cgate_wire", "vocm_v")
    parameters["cgate"] = values["cgate_pair"] + values["cgate_wire"]
    waves = read_wrdata(folder / "ota_open_ac.dat")
    response = need(waves, "real(a)") + 1j * need(waves, "imag(a)")
    loop = fit.fit_open_loop(need(waves, "frequency"), response)
    parameters.update({key: loop[key] for key in ("a0", "f1", "f2", "f3")}, fz=loop["zero"])

    ngspice(folder, "ota_dc", compose(DECKS / "ota_dc.sp", includes))
    waves = read_wrdata(folder / "ota_dc.dat")
    transfer = fit.fit_dc_transfer(need(waves, "vid"), need(waves, "vod"))
    parameters.update(vswing=transfer["vswing"], sharpness=transfer["sharpness"], vwall=transfer["vwall"])

    output = ngspice(folder, "pr_stack", compose(DECKS / "pr_stack.sp", includes))
    values = printed(output, "r_stack", "r_switch")
    rows = [line.split() for line in (folder / "pr_stack_iv.txt").read_text().split("\n")[1:] if line.strip()]
    try:
        bias, current = np.array(rows, dtype=float).T
    except ValueError:
        raise BenchError("pr_stack_iv.txt is garbled")
    stack = fit.fit_pseudo_resistor(values["r_stack"], bias, current)
    parameters.update(g0=stack["g0"], ve=stack["ve"], vc=stack["vc"], gswitch=1 / values["r_switch"])

    output = ngspice(folder, "preamp_noise", compose(DECKS / "preamp_noise.sp", includes))
    values = printed(output, "idd_ua", "vocm_v")
    parameters.update(idd=values["idd_ua"] * 1e-6, vocm=values["vocm_v"])
    waves = read_wrdata(folder / "preamp_noise.dat")
    noise = fit.fit_noise(need(waves, "frequency"), need(waves, "inoise_spectrum"), 0.5, 200)
    parameters.update(white=noise["white"], flicker=noise["flicker"])

    output = ngspice(folder, "settle_timing", compose(DECKS / "settle_timing.sp", includes))
    values = printed(output, "fs_rise", "fs_fall", "drop_trip", "drop_kick", "drop_back", "trip_v")
    timing = fit.settle_timing(values["fs_rise"], values["fs_fall"], values["drop_trip"], values["drop_kick"],
                               values["drop_back"], 1e-3, float(os.environ["SIGNOFF_VDD"]))
    parameters.update(timing, vtrip=values["trip_v"], pr_noise=1)

    quality = {"open_loop_fit_error": loop["rms_log_error"], "dc_transfer_soft_log_error": transfer["soft_log_error"],
               "dc_transfer_wall_log_error": transfer["wall_log_error"],
               "pr_fit_log_error": stack["rms_log_error"], "noise_fit_error": noise["worst_error"],
               "gbw_hz": loop["gbw"], "ota_dc_slope": transfer["slope"]}
    return parameters, quality


def write_card(folder, name, parameters):
    """The model's card and an af_preamp subcircuit around it, for the fixtures to place."""
    card = " ".join(f"{key}={parameters[key]:.9g}" for key in CARD)
    text = (f"* af_preamp as its Verilog-A model, parameters fitted by model/bench.py at {os.environ['SIGNOFF_CORNER']}\n"
            f".model {name}_card af_preamp_va {card}\n"
            ".subckt af_preamp VDD VSS INP INN OUTP OUTN IBIAS PD\n"
            f"N1 VDD VSS INP INN OUTP OUTN IBIAS {name}_card\n"
            ".ends\n")
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def compile_model(folder):
    osdi = folder / "af_preamp.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "af_preamp.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return osdi


def model_deck(deck, osdi, includes, replace=None):
    """A deck with the compiled model loaded before its circuit is read."""
    text = compose(deck, includes, replace)
    if ".control" not in text:
        raise BenchError(f"{deck} has no control block")
    return text.replace(".control", f".control\npre_osdi {osdi}", 1)


def model_runs(folder, includes, parameters, reference):
    """The model's own runs at the corner, each through the same fixtures as the transistors."""
    figures = {}
    osdi = compile_model(folder)
    fitted = write_card(folder, "af_preamp_fitted", parameters)
    model_includes = includes[:2] + [BENCHES / "fixtures.spice", fitted]

    # band, on the same deck as the transistors' reference
    output = ngspice(folder, "model_ac", model_deck(BENCHES / "ac.sp", osdi, model_includes))
    values = printed(output, "gain_20hz_db", "fh_hz", "fl_hz")
    figures.update(gain_20hz_db=values["gain_20hz_db"], fh_hz=values["fh_hz"], fl_hz=values["fl_hz"])
    figures["fh_error_pct"] = 100 * abs(values["fh_hz"] / reference["fh_hz"] - 1)

    # distortion, on the transistors' THD deck
    ngspice(folder, "model_thd", model_deck(BENCHES / "thd.sp", osdi, model_includes))
    waves = read_wrdata(folder / "thd.dat")
    distortion = thd.distortion(need(waves, "time"), need(waves, "vdm"), 4e-3, 10)
    figures["thd_db"] = distortion["thd_db"]

    # noise with and without the pseudo-resistor term
    for label, switch in (("", 1), ("_kit", 0)):
        kept = folder / f"model_noise{label or '_total'}.dat"
        card = write_card(folder, f"af_preamp_noise{switch}", {**parameters, "pr_noise": switch})
        ngspice(folder, f"model_noise{label}", model_deck(DECKS / "model_noise.sp", osdi,
                                                           includes[:2] + [BENCHES / "fixtures.spice", card]))
        (folder / "model_noise.dat").rename(kept)
        waves = read_wrdata(kept)
        figures[f"vn_in{label}_uvrms"] = 1e6 * fit.integrated_rms(need(waves, "frequency"),
                                                                   need(waves, "inoise_spectrum"), 0.5, 100)

    # synthetic ECG against 100 times the input through the transistors' band edges
    ngspice(folder, "model_ecg", model_deck(DECKS / "model_ecg.sp", osdi, model_includes), minutes=30)
    waves = read_wrdata(folder / "model_ecg.dat")
    time, instants, held = sampling.held_samples(waves, "model_ecg.dat", 0)
    wanted = 100 * fit.band_pass(time, need(waves, "vin"), reference["fl_hz"], reference["fh_hz"])
    expected = sampling.sample(time, wanted, instants)
    peak = float(np.max(np.abs(expected)))
    figures["ecg_error_pct"] = 100 * float(np.max(np.abs(held - expected))) / peak
    figures["ecg_rms_error_pct"] = 100 * math.sqrt(float(np.mean((held - expected) ** 2))) / peak
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    includes = [header, netlist_path, BENCHES / "fixtures.spice", ROOT / "cells" / "af_preamp.spice"]
    try:
        netlist = Path(netlist_path).read_text()
        parameters, quality = transistor_runs(folder, netlist, includes)
        output = ngspice(folder, "reference_ac", compose(BENCHES / "ac.sp", includes))
        reference = printed(output, "gain_20hz_db", "fh_hz", "fl_hz")
        figures = model_runs(folder, includes, parameters, reference)
    except (BenchError, fit.FitError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # the fit as a record, then the figures
    with open(folder / "fit.txt", "w") as record:
        for key in CARD:
            record.write(f"{key} {parameters[key]:.6g}\n")
        for key, value in quality.items():
            record.write(f"{key} {value:.6g}\n")
    for key, value in parameters.items():
        print(f"fit {key}: {value:.6g}")
    for key, value in quality.items():
        print(f"fit quality {key}: {value:.4g}")
    print(f"transistor_fh_hz = {reference['fh_hz']:.6g}")
    print(f"transistor_fl_hz = {reference['fl_hz']:.6g}")
    print(f"transistor_gain_20hz_db = {reference['gain_20hz_db']:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
