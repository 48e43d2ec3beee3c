#!/usr/bin/env python3
# =============================================================================
# run_times.py  --  time of each bench's runs in a sign-off folder
# =============================================================================
"""Prints, for each bench of a signoff run folder, the number of runs and
their summed and longest time, first for the clean runs and then for each
planted fault's reruns. A run's time is the span of its folder's file
times, from the deck written to the last log line, and each ngspice run has
one thread, so on an idle core it is the run's CPU time."""

import sys
from collections import defaultdict
from pathlib import Path


def run_folders(spec):
    for deck in spec.rglob("run.sp"):
        yield deck.parent


def span(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def main(arguments):
    if len(arguments) != 1:
        print("usage: run_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    spec = folder / "spec"
    if not spec.is_dir():
        print(f"run_times: no spec folder in {arguments[0]}", file=sys.stderr)
        return 1

    benches = defaultdict(list)
    for run in run_folders(spec):
        bench = run.relative_to(spec).parts[0]
        benches[bench].append(span(run))
    faults = folder / "faults"
    if faults.is_dir():
        for run in run_folders(faults):
            parts = run.relative_to(faults).parts
            if "spec" in parts:
                bench = parts[parts.index("spec") + 1]
                benches[f"{bench} ({parts[0]})"].append(span(run))
    if not benches:
        print(f"run_times: no runs in {spec}", file=sys.stderr)
        return 1

    width = max(16, max(len(name) for name in benches) + 2)
    print(f"{'bench':<{width}}{'runs':>6}{'total s':>10}{'longest s':>11}")
    for bench in sorted(benches, key=lambda name: -sum(benches[name])):
        times = benches[bench]
        print(f"{bench:<{width}}{len(times):>6}{sum(times):>10.0f}{max(times):>11.1f}")
    total = sum(sum(times) for times in benches.values())
    print(f"{'all':<{width}}{sum(len(t) for t in benches.values()):>6}{total:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
