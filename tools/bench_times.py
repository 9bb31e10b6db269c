#!/usr/bin/env python3
"""Time of each bench run in a sign-off run, the planted faults' reruns included:
python3 tools/bench_times.py RUN_DIR [RUN_DIR ...]"""
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
# a deck's run writes run.log, a command bench's command.log
LOGS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def birth_time(path):
    """Creation time of a file, from statx; 0 means the file system does not keep it."""
    done = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True)
    try:
        value = float(done.stdout.strip())
    except ValueError:
        raise TimesError(f"{path}: stat gave no creation time") from None
    if done.returncode != 0 or value <= 0:
        raise TimesError(f"{path}: the file system keeps no creation time")
    return value


def run_seconds(folder, born=birth_time):
    """A run's time from when its log was opened to its last file written. signoff lays out
    every run folder before the run starts, so the folder's first files overstate a run that
    waited for a core; the log is opened when the run starts."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise TimesError(f"{folder}: not exactly one of {', '.join(LOGS)}")
    log = logs[0]
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    seconds = end - born(log)
    if seconds < 0:
        raise TimesError(f"{folder}: run.log opened after its last file was written")
    return seconds


def spec_times(spec, born=birth_time):
    """{bench: {run folder name: seconds}} below one spec folder."""
    if not spec.is_dir():
        raise TimesError(f"{spec}: no spec folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times.setdefault(bench.name, {})[run.name] = run_seconds(run, born)
    if not times:
        raise TimesError(f"{spec}: no run folders")
    return times


def bench_times(run_dir, born=birth_time):
    """The rows' runs and each fault's reruns: ({bench: {run: s}}, {fault: {bench: {run: s}}})."""
    run_dir = Path(run_dir)
    rows = spec_times(run_dir / "spec", born)
    faults = {}
    fault_dir = run_dir / "faults"
    if fault_dir.is_dir():
        for fault in sorted(path for path in fault_dir.iterdir() if path.is_dir()):
            # a layout fault is caught by DRC or LVS and simulates nothing
            spec = fault / "run" / "spec"
            faults[fault.name] = spec_times(spec, born) if spec.exists() else {}
    return rows, faults


def split(runs):
    """Seconds at each corner, and the mismatch samples' count, total and longest."""
    corners = {corner: runs[corner] for corner in CORNERS if corner in runs}
    samples = [seconds for name, seconds in runs.items() if "_sample_" in name]
    other = set(runs) - set(corners) - {name for name in runs if "_sample_" in name}
    if other:
        raise TimesError(f"unknown run folders {sorted(other)}")
    return corners, samples


def cell(corners, corner):
    return f"{corners[corner]:.0f}" if corner in corners else ""


def table(rows, faults):
    """Markdown tables: each bench at each corner with its mismatch samples, each fault's
    reruns, and the sums in core-hours."""
    head = "| Bench | " + " | ".join(CORNERS) + " | Samples | Samples (s) | Longest sample (s) | Total (s) |"
    lines = [head, "|---" * (len(CORNERS) + 5) + "|"]
    order = sorted(rows, key=lambda bench: -sum(rows[bench].values()))
    rows_total = 0.0
    for bench in order:
        corners, samples = split(rows[bench])
        total = sum(rows[bench].values())
        rows_total += total
        count, spent, longest = (f"{len(samples)}", f"{sum(samples):.0f}", f"{max(samples):.0f}") if samples else ("", "", "")
        lines.append(f"| {bench} | " + " | ".join(cell(corners, c) for c in CORNERS)
                     + f" | {count} | {spent} | {longest} | {total:.0f} |")
    lines.append(f"| rows' benches | | | | | | | {rows_total:.0f} |")
    lines += ["", "| Fault | Bench | " + " | ".join(CORNERS) + " | Total (s) |", "|---" * (len(CORNERS) + 3) + "|"]
    faults_total = 0.0
    for fault in sorted(faults):
        if not faults[fault]:
            lines.append(f"| {fault} | no bench | " + " | ".join("" for _ in CORNERS) + " | 0 |")
        for bench in sorted(faults[fault]):
            corners, samples = split(faults[fault][bench])
            total = sum(faults[fault][bench].values())
            faults_total += total
            lines.append(f"| {fault} | {bench} | " + " | ".join(cell(corners, c) for c in CORNERS) + f" | {total:.0f} |")
    lines.append(f"| faults' reruns | | | | | {faults_total:.0f} |")
    return "\n".join(lines), rows_total, faults_total

def main(argv):
    if len(argv) < 2:
        sys.exit("usage: bench_times.py RUN_DIR [RUN_DIR ...]")
    rows_sum = faults_sum = 0.0
    try:
        for run_dir in argv[1:]:
            text, rows_total, faults_total = table(*bench_times(run_dir))
            print(f"{Path(run_dir).name}\n\n{text}\n")
            rows_sum += rows_total
            faults_sum += faults_total
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")
    grand = rows_sum + faults_sum
    print(f"Simulation in all: rows' benches {rows_sum:.0f} s, faults' reruns {faults_sum:.0f} s, "
          f"{grand:.0f} s ({grand / 3600:.2f} core-hours)")

if __name__ == "__main__":
    main(sys.argv)
