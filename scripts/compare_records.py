#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare_records.py  one bench's figure, sample by sample, across two runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError

RUN_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class Run(NamedTuple):
    value: float
    cpu_s: float


class CornerRow(NamedTuple):
    corner: str
    samples: int
    largest_diff: float
    worst_old: float
    worst_new: float
    cpu_old_s: float
    cpu_new_s: float


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_figure(folder, figure):
    """The one value printed under figure in a run's post.log or run.log."""
    values = set()
    for name in ("post.log", "run.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) != figure:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {figure} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {figure} is not finite")
            values.add(value)
    if not values:
        raise MeasureError(f"{folder}: no {figure} in post.log or run.log")
    if len(values) > 1:
        raise MeasureError(f"{folder}: {figure} printed with {len(values)} different values")
    return values.pop()


def run_time(folder):
    """Seconds from the run's start (run.log.cmd) to its last simulator output."""
    start = folder / "run.log.cmd"
    stop = folder / "run.log"
    for path in (start, stop):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    seconds = stop.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise MeasureError(f"{folder}: run.log is older than run.log.cmd")
    return seconds


def collect(root, bench, figure):
    """Runs of a bench under root, keyed by corner and sample number."""
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root}: no such folder")
    runs = {}
    for folder in sorted(root.rglob("*_sample_*")):
        match = RUN_FOLDER.match(folder.name)
        if not folder.is_dir() or not match or folder.parent.name != bench:
            continue
        key = (match.group(1), int(match.group(2)))
        if key in runs:
            raise MeasureError(f"{root}: {folder.name} of {bench} is there twice")
        runs[key] = Run(read_figure(folder, figure), run_time(folder))
    if not runs:
        raise MeasureError(f"{root}: no sample runs of bench {bench}")
    return runs


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(old, new, worst, corners=None):
    """One row per corner. worst is max or min, the side towards the limit."""
    pick = {"max": max, "min": min}[worst]
    old_corners = {corner for corner, _ in old}
    new_corners = {corner for corner, _ in new}
    if corners is None:
        if old_corners != new_corners:
            raise MeasureError(f"corners differ: old {sorted(old_corners)}, new {sorted(new_corners)}")
        corners = sorted(old_corners)

    rows = []
    for corner in corners:
        old_samples = {sample for c, sample in old if c == corner}
        new_samples = {sample for c, sample in new if c == corner}
        if not old_samples or not new_samples:
            raise MeasureError(f"corner {corner}: no runs in the "
                               f"{'old' if not old_samples else 'new'} record")
        if old_samples != new_samples:
            only_old = sorted(old_samples - new_samples)
            only_new = sorted(new_samples - old_samples)
            raise MeasureError(f"corner {corner}: {len(old_samples)} old and {len(new_samples)} "
                               f"new samples (old only {only_old}, new only {only_new})")

        keys = [(corner, sample) for sample in sorted(old_samples)]
        rows.append(CornerRow(
            corner,
            len(keys),
            max(abs(new[key].value - old[key].value) for key in keys),
            pick(old[key].value for key in keys),
            pick(new[key].value for key in keys),
            sum(old[key].cpu_s for key in keys) / len(keys),
            sum(new[key].cpu_s for key in keys) / len(keys),
        ))
    return rows


def misses(rows, each=None, worst_within=None):
    found = []
    for row in rows:
        if each is not None and row.largest_diff > each:
            found.append(f"{row.corner}: a sample moved {row.largest_diff:.4g}, more than {each:g}")
        shift = abs(row.worst_new - row.worst_old)
        if worst_within is not None and shift > worst_within:
            found.append(f"{row.corner}: the worst moved {shift:.4g}, more than {worst_within:g}")
    return found


def table(rows):
    lines = [f"| Corner | Samples | Largest difference | Worst old | Worst new | "
             f"CPU per run old | CPU per run new |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.samples} | {row.largest_diff:.4f} | "
                     f"{row.worst_old:.4f} | {row.worst_new:.4f} | "
                     f"{row.cpu_old_s:.1f} s | {row.cpu_new_s:.1f} s |")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare one figure of a bench, sample by "
                                                 "sample, between two sets of run folders.")
    parser.add_argument("bench")
    parser.add_argument("figure")
    parser.add_argument("old", help="folder holding the old record's runs")
    parser.add_argument("new", help="folder holding the new record's runs")
    parser.add_argument("--worst", choices=("max", "min"), required=True,
                        help="side of the figure towards its limit")
    parser.add_argument("--corner", action="append", help="corner to compare (default every one)")
    parser.add_argument("--each", type=float, help="largest difference allowed on any sample")
    parser.add_argument("--worst-within", type=float, help="largest shift allowed of the worst")
    args = parser.parse_args(argv)

    try:
        rows = compare(collect(args.old, args.bench, args.figure),
                       collect(args.new, args.bench, args.figure), args.worst, args.corner)
    except MeasureError as error:
        print(f"compare_records: {error}", file=sys.stderr)
        return 2

    print(f"{args.bench}.{args.figure}")
    print(table(rows))
    found = misses(rows, args.each, args.worst_within)
    for miss in found:
        print(f"miss: {miss}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
