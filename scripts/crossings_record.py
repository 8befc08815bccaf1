#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_record.py  table of the block benches at the crossings
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s.*)?$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): .* at (\S+)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.+?); runs in ")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_rows(config):
    """Every [[spec]] entry of a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise RecordError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{config}: {error}") from None
    rows = []
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        rows += load_rows(path)
    return rows + data.get("spec", [])


def read_figures(paths):
    """Figures printed as 'name = value', the last print of a name winning."""
    figures = {}
    for path in paths:
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = None
            figures[name] = value if value is not None and math.isfinite(value) else None
    return figures


def read_crossing(runs, crossing, benches):
    """Figures, row statuses and failures of one crossing's signoff sim run."""
    log = runs / f"{crossing}.log"
    if not log.is_file():
        raise RecordError(f"{log}: no such file")
    lines = log.read_text(errors="replace").splitlines()

    summaries = {}
    statuses = {}
    netlists = None
    for line in lines:
        for bench in benches:
            prefix = f"{bench} {crossing}: "
            if line.startswith(prefix):
                summaries[bench] = line[len(prefix):]
        match = ROW_LINE.match(line)
        if match and match.group(3) == crossing:
            statuses[match.group(1)] = match.group(2)
        match = NETLIST_LINE.match(line)
        if match:
            netlists = match.group(1)

    figures = {}
    failures = {}
    for bench in benches:
        summary = summaries.get(bench)
        if summary is None:
            failures[bench] = "no result in the run's log"
            continue
        if not re.match(r"[A-Za-z_]\w*=", summary):
            failures[bench] = summary.split("; see ")[0]
            continue
        folder = runs / crossing / "spec" / bench / crossing
        run_log = folder / "run.log"
        if not run_log.is_file():
            raise RecordError(f"{run_log}: no such file, though {log} gives figures")
        paths = [run_log] + [folder / "post.log"] * (folder / "post.log").is_file()
        figures[bench] = read_figures(paths)
        if not figures[bench]:
            raise RecordError(f"{run_log}: no line 'name = value'")
    return {"figures": figures, "statuses": statuses, "failures": failures,
            "netlists": netlists}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return f"{', '.join(parts)} {unit}".strip()


def row_label(row):
    label = row["name"]
    if row.get("samples"):
        return f"{label} (runs on {row['samples']} samples, not judged here)"
    if row.get("corners"):
        return f"{label} (held at {', '.join(row['corners'])} only)"
    return label


def value_text(figures, name):
    if name not in figures:
        return "missing"
    if figures[name] is None:
        return "not a number"
    return f"{figures[name]:.5g}"


def status_word(status):
    return status.split(" on the ")[0]


def table_lines(benches, crossings, results, rows):
    header = ["Bench", "Figure", "Row", "Limit"] + crossings
    body = []
    for bench in benches:
        names = {}
        for result in results.values():
            names.update(dict.fromkeys(result["figures"].get(bench, {})))
        if not names:
            body.append([bench, "(none)", "", ""] +
                        [f"failed: {results[c]['failures'].get(bench, '')}" for c in crossings])
            continue
        for name in names:
            judged = [row for row in rows if row.get("figure") == f"{bench}.{name}"] or [None]
            for row in judged:
                line = [bench, name, row_label(row) if row else "", limit_text(row) if row else ""]
                for crossing in crossings:
                    result = results[crossing]
                    if bench in result["failures"]:
                        line.append(f"failed: {result['failures'][bench]}")
                        continue
                    cell = value_text(result["figures"][bench], name)
                    if row and row["name"] in result["statuses"]:
                        cell += f", {status_word(result['statuses'][row['name']])}"
                    line.append(cell)
                body.append(line)

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in [header] + body:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in entry[1:]]
    return lines


def record(config, benches, runs, crossings):
    runs = Path(runs)
    revision_file = runs / "revision"
    if not revision_file.is_file():
        raise RecordError(f"{revision_file}: no such file")
    revision = " ".join(revision_file.read_text().split())
    if not revision:
        raise RecordError(f"{revision_file}: empty")
    rows = load_rows(config)
    results = {crossing: read_crossing(runs, crossing, benches) for crossing in crossings}
    netlists = "; ".join(sorted({r["netlists"] for r in results.values() if r["netlists"]}))
    if netlists:
        source = f"The figures come from the {netlists[0].lower()}{netlists[1:]}."
    else:
        source = "The logs do not say which netlists were simulated."

    lines = [f".. Generated by scripts/crossings_record.py from the make crossings run "
             f"of revision {revision}, logs in {runs}.",
             "",
             "Crossings record",
             "================",
             "",
             "Each block's shortest bench was run once with signoff sim at each crossing "
             "below, without mismatch samples.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Crossing",
             "     - Process, supply, temperature, passives"]
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text()).get("corner", [])}
    for crossing in crossings:
        entry = corners.get(crossing)
        if entry is None:
            raise RecordError(f"{config}: no corner {crossing}")
        passives = f"res {entry.get('res', 'typical')}, cap {entry.get('cap', 'typical')}"
        lines += [f"   * - {crossing}",
                  f"     - {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C, {passives}"]
    lines += ["",
              "The table gives every figure that the benches printed. Where a row of the "
              "sign-off configuration reads a figure, its limit and the status that signoff "
              "sim gave at that crossing follow the value. signoff sim puts every row at the "
              "crossing named, so a row held at named corners only is judged here too. "
              + source,
              ""]
    lines += table_lines(benches, crossings, results, rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings record as reStructuredText.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("crossings", nargs="+")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(record(args.config, args.benches, args.runs, args.crossings))
    except RecordError as error:
        print(f"crossings_record.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
