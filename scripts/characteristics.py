#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characteristics.py  electrical characteristics table from the sign-off
# ----------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nipaf.toml"
RUN = "build/signoff/nipaf"
OUTPUT = "doc/characteristics.rst"
GENERATED = ("doc/characteristics.rst", "doc/*.png")
EXTRACTED = re.compile(r"^\* (\S+), extracted by (?:Magic|the project)\s*$", re.MULTILINE)
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (.*?): (.*)$")
SHORT = 90


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_rows(config, root):
    """Rows in table order: binding, the configuration's own, then stretch."""
    def read(path):
        path = Path(root) / path
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        try:
            return tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None

    data = read(config)
    include = data.get("include", [])
    included = []
    for path in [include] if isinstance(include, str) else include:
        included += read(path).get("spec", [])
    own = data.get("spec", [])

    rows = ([row for row in included if not row.get("stretch")] +
            [row for row in own if not row.get("stretch")] +
            [row for row in included + own if row.get("stretch")])
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise TableError(f"{config}: a [[spec]] row has no {key}")
        if "min" not in row and "max" not in row:
            raise TableError(f"{config}: row {row['name']} has neither min nor max")
    return rows


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file; run signoff run {CONFIG} first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not readable as JSON ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        figures = report["figures"]
        notes = list(spec.get("notes", []))
        verdict = report["verdict"]
        inputs = report["inputs"]
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check with items, or no figures, verdict "
                         f"or inputs ({error!r})") from None
    if not isinstance(figures, dict) or not isinstance(inputs, dict):
        raise TableError(f"{path}: figures or inputs is not a table")
    return {"items": items, "figures": figures, "notes": notes,
            "verdict": verdict, "inputs": inputs}


def read_values(path):
    """Every run's value, keyed by row: a list of (where, value)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header must hold row, where and value")
        for number, line in enumerate(reader, 2):
            if None in line or any(line[key] is None for key in ("row", "where", "value")):
                raise TableError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {line['value']!r} is not finite")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def check_inputs(inputs, root):
    """The tracked files that the run simulated must be those of the tree.

    Built files are left out, because gdstk stamps the GDS with its write time
    and each make layout changes its hash without changing the drawing.
    """
    changed = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise TableError(f"the run is older than the tree ({', '.join(changed)} changed "
                         f"since); run signoff run {CONFIG} again")


def revision(root):
    """Short revision of HEAD, and whether tracked sources differ from it."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if result.returncode > 1:
            raise TableError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        raise TableError(f"git rev-parse: {head.stderr.strip()}")

    # the outputs of make datasheet do not count as changes
    excluded = [f":(exclude){pattern}" for pattern in GENERATED]
    dirty = git("diff", "--quiet", "HEAD", "--", ".", *excluded).returncode
    text = head.stdout.strip()
    return f"{text} with uncommitted changes" if dirty else text


# ----------------------------------------------------------------------------
# Row figures
# ----------------------------------------------------------------------------

def worst(row, runs):
    """Run with the least margin to the row's limits, the first on a tie."""
    def margin(value):
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)

    if not runs:
        raise TableError(f"row {row['name']}: no values")
    return min(runs, key=lambda run: margin(run[1]))


def typical(runs):
    """Value at tt, or the mean and count of the tt samples."""
    values = [value for where, value in runs if where.split()[0] == "tt"]
    if not values:
        return None, 0
    return sum(values) / len(values), len(values)


def where_text(where):
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        word = words[index]
        if word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        elif word == "sample" and index + 1 < len(words):
            index += 1
            parts.append(f"sample {words[index]}")
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"min {row['min']:g}"
    else:
        text = f"max {row['max']:g}"
    return f"{text} {unit}".strip()


def value_text(value, unit):
    return f"{value:.5g} {unit}".strip()


def short(text):
    text = text.split(";")[0].strip()
    if len(text) <= SHORT:
        return text
    return text[:text.rfind(" ", 0, SHORT)] + " ..."


def tag(row, run_dir, measured):
    """model for the model bench, else extracted when an extracted netlist was simulated."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    netlists = sorted((Path(run_dir) / "spec" / bench).glob("*/cells.spice"))
    if not netlists and measured:
        raise TableError(f"row {row['name']} has a figure, but {bench} left no run folder "
                         f"with a cells.spice")
    if not netlists:
        return "not run"
    if all(EXTRACTED.search(path.read_text(errors="replace")) for path in netlists):
        return "extracted"
    return "schematic"


def stretch_status(row, notes):
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) == row["name"]:
            return match.group(2), match.group(3)
    raise TableError(f"report.json has no note on stretch row {row['name']}")


def table_row(row, report, values, run_dir):
    name = row["name"]
    unit = row.get("unit", "")
    figure = report["figures"].get(f"spec.{name}")
    item = report["items"].get(name)
    line = {"name": name, "about": row.get("about", ""), "limit": limit_text(row),
            "typical": "", "worst": "", "tag": tag(row, run_dir, figure is not None)}

    # status
    if row.get("stretch"):
        verdict, reason = stretch_status(row, report["notes"])
        measured = not verdict.startswith("not measured")
        if measured != (figure is not None):
            raise TableError(f"report.json gives stretch row {name} as '{verdict}' "
                             f"{'without' if measured else 'with'} a figure spec.{name}")
        if not measured:
            line["status"] = f"printed, not measured: {short(reason)}"
            return line
        line["status"] = f"printed, {verdict.split()[0]}"
    else:
        if item is None:
            raise TableError(f"report.json has no spec item for row {name}")
        if figure is None:
            if not item.get("pending"):
                raise TableError(f"report.json has no figure spec.{name} for row {name}, "
                                 f"and the row is not pending ({item.get('text', '')})")
            line["status"] = f"open: {short(item['pending'])}"
            return line
        words = {"pass": "met", "fail": "missed"}
        if item.get("status") not in words:
            raise TableError(f"row {name}: unknown status {item.get('status')!r}")
        line["status"] = words[item["status"]] + (", open" if item.get("pending") else "")

    # values of every run
    runs = values.get(name)
    if not runs:
        raise TableError(f"values.csv has no value for row {name}, though report.json "
                         f"gives spec.{name}")
    mean, count = typical(runs)
    if count == 0:
        line["typical"] = "not run at tt"
    elif count == 1:
        line["typical"] = value_text(mean, unit)
    else:
        line["typical"] = f"{value_text(mean, unit)}, mean of {count}"
    where, value = worst(row, runs)
    line["worst"] = f"{value_text(value, unit)} ({where_text(where)})"
    return line


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

HEADER = {"name": "Row", "about": "Parameter", "limit": "Limit", "typical": "Typical (tt)",
          "worst": "Worst (where)", "status": "Status", "tag": "Tag"}
WIDTHS = "12 30 12 13 17 10 6"


def characteristics(config, run_dir, root, revision_text):
    run_dir = Path(run_dir)
    rows = load_rows(config, root)
    report = read_report(run_dir / "report.json")
    check_inputs(report["inputs"], root)
    values = read_values(run_dir / "spec" / "values.csv")
    lines = [table_row(row, report, values, run_dir) for row in rows]

    text = [f".. Generated by scripts/characteristics.py from the run of signoff run {config} "
            f"(verdict {report['verdict']}) on revision {revision_text}.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            f"   :widths: {WIDTHS}",
            ""]
    for entry in [HEADER] + lines:
        cells = [entry[key] for key in HEADER]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN, help="the sign-off's folder")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = characteristics(args.config, ROOT / args.run, ROOT, revision(ROOT))
    except (TableError, OSError) as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    output = ROOT / args.output
    output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
