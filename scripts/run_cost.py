#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cost.py  CPU time of each bench from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNER_ORDER = ["tt", "slow", "fast"]


class CostError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the start of a run to its last written file.

    A deck's run starts with run.log.cmd and a command bench's with
    command.log.cmd. Each is one single-threaded job, so with no more jobs
    than cores this is its CPU time.
    """
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd")
              if (folder / name).is_file()]
    if len(starts) != 1:
        raise CostError(f"{folder}: no run.log.cmd or command.log.cmd")
    start = starts[0]
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    seconds = max(times) - start.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{folder}: files older than run.log.cmd")
    return seconds


def corner_of(name):
    """Corner of a run folder such as fast_temp_70_vdd_0.81_sample_3."""
    corner = name.split("_")[0]
    if not re.fullmatch(r"[A-Za-z0-9]+", corner):
        raise CostError(f"{name}: not a run folder name")
    return corner


def bench_costs(spec):
    """{bench: {corner: [seconds, ...]}} from a run's spec/ folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CostError(f"{spec}: no such folder")
    costs = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = {}
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            runs.setdefault(corner_of(folder.name), []).append(run_seconds(folder))
        if runs:
            costs[bench.name] = runs
    if not costs:
        raise CostError(f"{spec}: no run folders")
    return costs


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def table(costs, unit):
    """Rows of bench, runs, mean seconds per corner, total seconds and R."""
    rows = []
    for bench, runs in costs.items():
        count = sum(len(v) for v in runs.values())
        total = sum(sum(v) for v in runs.values())
        means = ", ".join(f"{sum(v) / len(v):.1f} s" for _, v in sorted(runs.items(), key=lambda kv: corner_key(kv[0])))
        corners = ", ".join(c for c, _ in sorted(runs.items(), key=lambda kv: corner_key(kv[0])))
        longest = max(max(v) for v in runs.values())
        rows.append((bench, count, corners, means, longest, total, total / unit))
    rows.sort(key=lambda row: -row[5])
    return rows


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench of a sign-off run.")
    parser.add_argument("spec", type=Path, help="the run's spec/ folder (or a fault's)")
    parser.add_argument("--unit", type=float, required=True,
                        help="R, the reference load's time in seconds")
    args = parser.parse_args()
    try:
        if args.unit <= 0:
            raise CostError("--unit must be positive")
        rows = table(bench_costs(args.spec), args.unit)
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)

    print("| Bench | Runs | Corners | Mean per run | Longest run | Total | Total in R |")
    print("|---|---|---|---|---|---|---|")
    for bench, count, corners, means, longest, total, in_r in rows:
        print(f"| {bench} | {count} | {corners} | {means} | {longest:.1f} s "
              f"| {total / 60:.1f} min | {in_r:.1f} R |")
    grand = sum(row[5] for row in rows)
    print(f"| total | {sum(row[1] for row in rows)} | | | | {grand / 60:.1f} min "
          f"| {grand / args.unit:.1f} R |")


if __name__ == "__main__":
    main()
