"""Mirror symmetry of af_ota's gate nets, read from its extracted netlist."""
import re
import sys
from pathlib import Path

TOLERANCE_FF = 0.5

# each net with a P and an N side, and its partner; every other net is its own mirror
PARTNERS = [
    ("GP", "GN"), ("O1P", "O1N"), ("OUTP", "OUTN"), ("MP", "MN"), ("O2P", "O2N"),
    ("Z1P", "Z1N"), ("Z2P", "Z2N"), ("UP_P", "UP_N"), ("LP", "LN"), ("CP", "CN"),
]
MIRROR = {**dict(PARTNERS), **{n: p for p, n in PARTNERS}}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class NetlistError(Exception):
    pass


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_name(node):
    """Upper-case net name, without a hierarchical path or a __N piece suffix."""
    name = node.rsplit("/", 1)[-1]
    name = re.sub(r"__\d+$", "", name)
    return name.upper()


def mirror(net):
    return MIRROR.get(net, net)


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines left out, with line numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def read_capacitance(text):
    """Total capacitance in fF between each pair of nets, keyed by the pair sorted, and every net seen."""
    totals = {}
    nets = set()
    for number, line in logical_lines(text):
        words = line.split()
        if words[0].startswith("."):
            if words[0].lower() == ".subckt":
                nets.update(net_name(word) for word in words[2:] if "=" not in word)
            continue
        if not re.fullmatch(r"[A-Za-z][\w.#/\[\]<>:$-]*", words[0]) or len(words) < 3:
            raise NetlistError(f"line {number}: cannot read {line!r}")
        if words[0][0] not in "Cc":
            nets.update(net_name(word) for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4 or any("=" in word for word in words[1:4]):
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line!r}")
        try:
            value = farads(words[3]) * 1e15
        except ValueError:
            raise NetlistError(f"line {number}: capacitor value {words[3]!r} is not a number") from None
        first, second = net_name(words[1]), net_name(words[2])
        nets.update((first, second))
        if first != second:
            key = tuple(sorted((first, second)))
            totals[key] = totals.get(key, 0.0) + value
    return totals, nets


def to_net(totals, net):
    """Capacitance from one net to each other net, in fF."""
    return {(b if a == net else a): value for (a, b), value in totals.items() if net in (a, b)}


def compare(totals, first="GP", second="GN", tolerance=TOLERANCE_FF):
    """Every net X with first-to-X and second-to-mirror(X) as (X, first's fF, second's fF), and the faults."""
    from_first = to_net(totals, first)
    from_second = {mirror(net): value for net, value in to_net(totals, second).items()}
    rows = []
    faults = []
    for net in sorted(set(from_first) | set(from_second)):
        if net in (first, second):
            continue
        a, b = from_first.get(net, 0.0), from_second.get(net, 0.0)
        rows.append((net, a, b))
        if abs(a - b) > tolerance:
            faults.append(f"{first}-{net} {a:.3f} fF against {second}-{mirror(net)} {b:.3f} fF, {abs(a - b):.3f} fF apart")
    return rows, faults


def check_file(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read: {error}") from None
    totals, nets = read_capacitance(text)
    for gate in ("GP", "GN"):
        if gate not in nets:
            raise NetlistError(f"no net {gate}")
        if not to_net(totals, gate):
            raise NetlistError(f"no capacitance on {gate}")
    return compare(totals)


def main(argv):
    args = [arg for arg in argv[1:] if arg != "-v"]
    if len(args) != 1:
        sys.exit("usage: gate_symmetry.py [-v] EXTRACTED.spice")
    path = args[0]
    try:
        rows, faults = check_file(path)
    except NetlistError as error:
        sys.exit(f"{path}: {error}")
    if "-v" in argv:
        for net, a, b in rows:
            print(f"{net:10} GP {a:9.3f} fF   GN-{mirror(net):6} {b:9.3f} fF   {a - b:+.3f}")
    for fault in faults:
        print(f"{path}: {fault}")
    if faults:
        sys.exit(1)
    worst = max(rows, key=lambda row: abs(row[1] - row[2]))
    print(f"{path}: GP and GN agree within {TOLERANCE_FF} fF on {len(rows)} nets, "
          f"largest difference {abs(worst[1] - worst[2]):.3f} fF on {worst[0]}")


if __name__ == "__main__":
    main(sys.argv)
