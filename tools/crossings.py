#!/usr/bin/env python3
"""Runs the short benches at the crossings of the specification's ranges: python3 tools/crossings.py [-jN] [BENCH ...]."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "atrial_front.toml"
LIMITS = ROOT / "signoff" / "atrial_front.limits.toml"
OUT = ROOT / "build" / "crossings.toml"

# name, process, vdd, temp, res and cap
CROSSINGS = [
    ("ss_hot_lowv", "ss", 1.7, 70, "high"),
    ("ff_hot_lowv", "ff", 1.7, 70, "low"),
    ("ff_cold_highv", "ff", 1.9, 0, "low"),
    ("ss_passives_low", "ss", 1.7, 0, "low"),
    ("ff_passives_high", "ff", 1.9, 70, "high"),
    ("sf", "sf", 1.8, 27, None),
    ("fs", "fs", 1.8, 27, None),
]
BENCHES = ["ac", "noise", "stb_dm", "stb_cm", "stb_miller", "stb_vref", "pr_iv", "headroom", "startup", "powerup",
           "powerdown", "recover", "overload"]


def rows_everywhere(text):
    """The rows without their corners, so that each is judged at every crossing; the mismatch
    rows stay at typical, where CI runs them, since thirty samples at every crossing would take hours."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = []
    for block in blocks:
        if block.startswith("[[corner]]") or re.search(r"(?m)^samples = ", block):
            continue
        block = re.sub(r"(?m)^(corners|reason) = .*\n", "", block)
        kept.append(block)
    return "".join(kept)


def corner_table():
    lines = []
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    return "\n".join(lines)


def main(argv):
    jobs = [a for a in argv[1:] if re.fullmatch(r"-j[0-9]+", a)]
    benches = [a for a in argv[1:] if a not in jobs] or BENCHES
    own = CONFIG.read_text()
    if 'include = "signoff/atrial_front.limits.toml"' not in own:
        sys.exit(f"{CONFIG} does not include the locked limits")
    own = rows_everywhere(own.replace('include = "signoff/atrial_front.limits.toml"', ""))
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text("# written by tools/crossings.py; the crossings of the specification's ranges\n"
                   + rows_everywhere(LIMITS.read_text()) + "\n" + corner_table() + "\n" + own)
    corners = ",".join(name for name, *_ in CROSSINGS)
    command = ["signoff", "sim", str(OUT), *benches, "--corner", corners, "--out", "build/signoff/crossings", *jobs[-1:]]
    result = subprocess.run(command, cwd=ROOT)
    table = ROOT / "build" / "signoff" / "crossings" / "spec" / "table.md"
    if not table.exists():
        sys.exit("signoff sim wrote no table")
    print(table.read_text())
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
