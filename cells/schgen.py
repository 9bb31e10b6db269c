#!/usr/bin/env python3
"""Type out an xschem leaf schematic from its device list (cells/NAME.cell)."""
import re
import sys
from pathlib import Path

# symbol, its pins in netlist order with their offsets, and the attributes it takes
SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", [("P", 0, -30), ("M", 0, 30), ("B", -20, 0)]),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "pnp_05v5_W3p40L3p40": ("sky130_fd_pr/pnp_05v5.sym", [("C", 20, 30), ("B", -20, 0), ("E", 20, -30)]),
    "capa": ("capa.sym", [("p", 0, -30), ("m", 0, 30)]),
}
# the two pins along which series units are chained
CHAIN = {"nfet_01v8": (0, 2), "nfet_01v8_lvt": (0, 2), "pfet_01v8": (0, 2), "pfet_01v8_lvt": (0, 2),
         "res_high_po": (0, 1), "cap_mim_m3_1": (0, 1)}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


class CellError(Exception):
    pass


def parse(text):
    """Return (name, pins, groups); groups is a list of (title, devices)."""
    name, pins, groups = None, [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        body, _, comment = line.partition(";")
        words = body.split()
        if words[0] == "cell":
            name = words[1]
        elif words[0] == "pin":
            if len(words) != 3 or words[2] not in PIN_SYMBOLS:
                raise CellError(f"line {number}: pin needs a name and in, out or io")
            pins.append((words[1], words[2]))
        elif words[0] == "group":
            groups.append((body[len("group"):].strip(), []))
        else:
            if not groups:
                raise CellError(f"line {number}: device before any group")
            instance, model, rest = words[0], words[1], words[2:]
            if model not in SYMBOLS:
                raise CellError(f"line {number}: unknown device {model}")
            count = len(SYMBOLS[model][1])
            nets, params = rest[:count], rest[count:]
            if len(nets) != count or any("=" in net for net in nets):
                raise CellError(f"line {number}: {instance} needs {count} nets")
            if not all(re.fullmatch(r"\w+=\S+", p) for p in params):
                raise CellError(f"line {number}: garbled parameters")
            values = dict(p.split("=", 1) for p in params)
            copies, series = values.pop("copies", "1"), values.pop("series", "1")
            for word, value in (("copies", copies), ("series", series)):
                if not value.isdigit() or int(value) < 1:
                    raise CellError(f"line {number}: {word} must be a whole number")
            if series != "1" and model not in CHAIN:
                raise CellError(f"line {number}: {model} cannot be put in series")

            # repeated instances, each with its own mismatch draw (no m= on a device);
            # a series unit runs from the first net to the last through nets LABEL_n1 ...
            for k in range(int(copies)):
                label = instance if copies == "1" else f"{instance}_{k + 1}"
                note = comment.strip() if k == 0 else ""
                if series == "1":
                    groups[-1][1].append((label, model, nets, values, note))
                    continue
                first, last = CHAIN[model]
                links = [nets[first]] + [f"{label}_n{j + 1}" for j in range(int(series) - 1)] + [nets[last]]
                for j in range(int(series)):
                    unit = list(nets)
                    unit[first], unit[last] = links[j], links[j + 1]
                    groups[-1][1].append((f"{label}_{j + 1}", model, unit, values, note if j == 0 else ""))
    if name is None or not pins:
        raise CellError("no cell name or no pins")
    return name, pins, groups


def attributes(instance, model, params):
    if model == "capa":
        return f"name={instance} m=1 value={params['value']}"
    if model.startswith("pnp"):
        return f"name={instance} model={model} m=1 spiceprefix=X"
    if model == "cap_mim_m3_1":
        return f"name={instance} W={params['W']} L={params['L']} MF=1 model={model} spiceprefix=X"
    if model == "res_high_po":
        return f"name={instance} W={params['W']} L={params['L']} model={model} spiceprefix=X mult=1"
    return (f"name={instance} W={params['W']} L={params['L']} nf={params.get('nf', 1)}"
            f" mult=1 model={model} spiceprefix=X")


def render(name, pins, groups):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{name}, typed out by cells/schgen.py from cells/{name}.cell}} -400 -200 0 0 0.3 0.3 {{}}"]
    for k, (pin, kind) in enumerate(pins):
        out.append(f"C {{{PIN_SYMBOLS[kind]}}} -400 {40 * k} 0 0 {{name=p{k + 1} lab={pin}}}")
    label = 0
    for column, (title, devices) in enumerate(groups):
        x = 500 * (column + 1)
        out.append(f"T {{{title}}} {x - 60} -120 0 0 0.4 0.4 {{}}")
        for row, (instance, model, nets, params, comment) in enumerate(devices):
            y = 220 * row
            symbol, pinlist = SYMBOLS[model]
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(instance, model, params)}}}")
            for (_, dx, dy), net in zip(pinlist, nets):
                label += 1
                flip = 1 if dx < 0 else 0
                out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            if comment:
                out.append(f"T {{{comment}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: schgen.py CELLFILE SCHFILE")
    try:
        name, pins, groups = parse(Path(argv[1]).read_text())
    except CellError as error:
        sys.exit(f"{argv[1]}: {error}")
    Path(argv[2]).write_text(render(name, pins, groups))


if __name__ == "__main__":
    main(sys.argv)
