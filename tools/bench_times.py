#!/usr/bin/env python3
"""Time of each bench in a sign-off run, from its run folders: python3 tools/bench_times.py RUN_DIR [RUN_DIR ...]"""
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def folder_seconds(folder):
    """Wall time of one run: its first file written to its last one changed. Each run is one
    ngspice thread, so this is also its CPU time, give or take the post script."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder}: too few files to time the run")
    return max(times) - min(times)


def bench_times(run_dir):
    """{(bench, kind): [seconds, ...]} for every run folder below RUN_DIR/spec; kind is nominal or samples."""
    spec = Path(run_dir) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{run_dir}: no spec folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            kind = "samples" if "_sample_" in run.name else "nominal"
            times.setdefault((bench.name, kind), []).append(folder_seconds(run))
    if not times:
        raise TimesError(f"{spec}: no run folders")
    return times


def table(runs):
    """Markdown table over one or more runs, longest bench first, with the totals."""
    lines = ["| Run | Bench | Runs | Total (s) | Longest (s) |", "|---|---|---|---|---|"]
    grand = 0.0
    for label, times in runs:
        rows = sorted(times.items(), key=lambda item: -sum(item[1]))
        for (bench, kind), seconds in rows:
            name = bench if kind == "nominal" else f"{bench}, mismatch samples"
            lines.append(f"| {label} | {name} | {len(seconds)} | {sum(seconds):.0f} | {max(seconds):.0f} |")
        total = sum(sum(seconds) for seconds in times.values())
        grand += total
        lines.append(f"| {label} | all | {sum(len(s) for s in times.values())} | {total:.0f} | |")
    lines.append(f"| all runs | | | {grand:.0f} ({grand / 3600:.2f} core-hours) | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: bench_times.py RUN_DIR [RUN_DIR ...]")
    try:
        runs = [(Path(folder).name, bench_times(folder)) for folder in argv[1:]]
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")
    print(table(runs))


if __name__ == "__main__":
    main(sys.argv)
