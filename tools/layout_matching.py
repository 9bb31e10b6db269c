"""Matching of the drawn af_ota, read from the placement table of its layout script."""
import re
import sys
from pathlib import Path

# matched groups: the two sides, and whether the rows need a dummy at each end
GROUPS = [
    ("M4", "M5", True),
    ("M6", "M7", True),
    ("M23", "M24", True),
    ("M8", "M9", True),
    ("M25", "M26", True),
    ("C1", "C2", False),
    ("C3", "C4", False),
    ("R1", "R2", False),
    ("R3", "R4", False),
]


class PlacementError(Exception):
    pass


def read_placement(text):
    """Units of the script's placement table as (name, device, side, column, row)."""
    start = re.search(r"^set placement \{", text, re.M)
    if not start:
        raise PlacementError("no placement table")
    depth, position = 1, start.end()
    while depth:
        if position >= len(text):
            raise PlacementError("placement table is not closed")
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    body = text[start.end():position - 1]
    units = []
    for entry in re.findall(r"\{([^{}]*)\}", body):
        words = entry.split()
        if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words[3:]):
            raise PlacementError(f"garbled unit: {{{entry}}}")
        units.append((words[0], words[1], words[2], int(words[3]), int(words[4])))
    if re.sub(r"\{[^{}]*\}", "", body).strip():
        raise PlacementError("text outside the units in the placement table")
    if not units:
        raise PlacementError("empty placement table")
    names = [unit[0] for unit in units]
    if len(set(names)) != len(names):
        raise PlacementError("a unit name is used twice")
    return units


def centroid(units):
    return (sum(unit[3] for unit in units) / len(units), sum(unit[4] for unit in units) / len(units))


def check_group(units, first, second, dummies):
    """Faults of one matched pair of devices; the table's columns and rows are one unit pitch apart."""
    faults = []
    sides = [[unit for unit in units if unit[1] == device] for device in (first, second)]
    if not sides[0] or not sides[1]:
        return [f"{first}/{second}: a side has no units"]
    if len(sides[0]) != len(sides[1]):
        faults.append(f"{first}/{second}: {len(sides[0])} units against {len(sides[1])}")
    (x1, y1), (x2, y2) = centroid(sides[0]), centroid(sides[1])
    if abs(x1 - x2) > 1 or abs(y1 - y2) > 1:
        faults.append(f"{first}/{second}: centroids ({x1:g}, {y1:g}) and ({x2:g}, {y2:g}) more than a pitch apart")
    if dummies:
        for row in sorted({unit[4] for unit in sides[0] + sides[1]}):
            line = sorted((unit for unit in units if unit[4] == row), key=lambda unit: unit[3])
            if line[0][2] != "dummy" or line[-1][2] != "dummy":
                faults.append(f"{first}/{second}: row {row} lacks a dummy at an end")
    return faults


def check_layout(text):
    units = read_placement(text)
    return [fault for first, second, dummies in GROUPS for fault in check_group(units, first, second, dummies)]


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path("layout/af_ota.tcl")
    try:
        faults = check_layout(path.read_text())
    except (OSError, PlacementError) as error:
        sys.exit(f"{path}: {error}")
    for fault in faults:
        print(fault)
    if faults:
        sys.exit(1)
    print(f"{path}: {len(GROUPS)} matched groups hold")


if __name__ == "__main__":
    main(sys.argv)
