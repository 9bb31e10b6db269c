#!/usr/bin/env python3
"""The model's midband gain from af_fbnet's capacitors alone, every other parameter at its default."""

import os
import sys
from pathlib import Path

import bench


def write_card(folder, cin, cf):
    text = (f"* af_preamp as its Verilog-A model, Cin and Cf from af_fbnet at {os.environ['SIGNOFF_CORNER']}\n"
            f".model af_preamp_card af_preamp_va cin={cin:.9g} cf={cf:.9g}\n"
            ".subckt af_preamp VDD VSS INP INN OUTP OUTN IBIAS PD\n"
            "N1 VDD VSS INP INN OUTP OUTN IBIAS af_preamp_card\n"
            ".ends\n")
    path = folder / "af_preamp_capacitors.spice"
    path.write_text(text)
    return path


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model gain: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    includes = [header, netlist_path]
    try:
        cin, cf = bench.capacitors(folder, Path(netlist_path).read_text(), includes)
        osdi = bench.compile_model(folder)
        card = write_card(folder, cin, cf)
        deck = bench.model_deck(bench.BENCHES / "ac.sp", osdi, includes + [bench.BENCHES / "fixtures.spice", card])
        output = bench.ngspice(folder, "model_ac", deck, minutes=5)
        gain = bench.printed(output, "gain_20hz_db")["gain_20hz_db"]
    except (bench.BenchError, bench.fit.FitError) as error:
        print(f"model gain: {error}", file=sys.stderr)
        return 1
    print(f"cin_pf = {cin * 1e12:.6g}")
    print(f"cf_pf = {cf * 1e12:.6g}")
    print(f"gain_20hz_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
