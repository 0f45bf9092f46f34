#!/usr/bin/env python3
"""Prints the ngspice analysis time of every bench run under a sign-off output folder, and their sum."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def bench_name(parts):
    """The bench a log belongs to: the folder after spec/, led by the fault's name for a fault's rerun."""
    if "spec" not in parts[:-1]:
        return parts[-2] if len(parts) > 1 else "other"
    bench = parts[parts.index("spec") + 1]
    return f"{parts[1]}/{bench}" if parts[0] == "faults" else bench


def bench_times(folder):
    """Seconds of analysis by bench, from each run's logs (a command bench's own decks included)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} does not exist")
    totals = defaultdict(float)
    for log in sorted(folder.rglob("*.log")):
        seconds = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        if seconds:
            totals[bench_name(log.relative_to(folder).parts)] += seconds[-1]
    return dict(totals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    options = parser.parse_args()
    try:
        totals = bench_times(options.folder)
    except FileNotFoundError as error:
        print(f"ERROR: {error}")
        return 1
    if not totals:
        print(f"ERROR: no ngspice analysis time found under {options.folder}")
        return 1
    print("bench CPU time (ngspice analysis, all corners and samples)")
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"  {bench:12s} {seconds / 60:8.1f} min")
    print(f"  {'total':12s} {sum(totals.values()) / 60:8.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
