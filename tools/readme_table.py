#!/usr/bin/env python3
"""Put a sign-off run's results table into the README, between its results markers."""
import sys
from pathlib import Path

START, END = "<!-- results: typed in by tools/readme_table.py -->", "<!-- end of results -->"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: readme_table.py TABLE_MD README_MD RUN_NAME")
    table = Path(argv[1]).read_text().strip()
    readme = Path(argv[2]).read_text()
    if START not in readme or END not in readme:
        sys.exit(f"{argv[2]} has no results markers")
    head, rest = readme.split(START, 1)
    _, tail = rest.split(END, 1)
    body = (f"{START}\nFrom {argv[3]}. af_ota is simulated from its layout, extracted by Magic with its wiring capacitance, "
            f"and every other block from its schematic. The rows on the model (the model's corner, gain, lower corner and "
            f"THD) are figures of the Verilog-A model fitted in the same run, which signoff's status column calls "
            f"schematic.\n\n{table}\n{END}")
    Path(argv[2]).write_text(head + body + tail)


if __name__ == "__main__":
    main(sys.argv)
