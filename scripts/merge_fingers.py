#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  parallel MOS fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MOS_PARAMS = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|mil|[tgkmunpfa])?$",
                    re.IGNORECASE)
SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class MergeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1) + (match.group(2) or ""))
    suffix = match.group(3)
    return value * SCALE[suffix.lower()] if suffix else value


def format_number(value):
    return format(value, ".10g")


def logical_lines(path):
    """Lines with their continuations joined, each with its raw text and line number."""
    statements = []
    with open(path) as netlist:
        for number, raw in enumerate(netlist, start=1):
            text = raw.rstrip("\n")
            if text.startswith("+"):
                if not statements or statements[-1]["kind"] != "element":
                    raise MergeError(f"{path}:{number}: continuation with nothing to continue")
                statements[-1]["text"] += " " + text[1:].strip()
                statements[-1]["raw"].append(text)
                continue
            stripped = text.strip()
            if not stripped:
                kind = "blank"
            elif stripped.startswith("*"):
                kind = "comment"
            elif stripped.startswith("."):
                kind = "control"
            else:
                kind = "element"
            statements.append({"kind": kind, "text": stripped, "raw": [text], "line": number})
    return statements


def split_parameters(tokens, where):
    """Positional tokens and the key=value parameters that follow them."""
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in parameters:
                raise MergeError(f"{where}: cannot read parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise MergeError(f"{where}: '{token}' after the parameters")
        else:
            positional.append(token)
    return positional, parameters


def read_element(statement, path):
    where = f"{path}:{statement['line']}"
    tokens = statement["text"].split()
    name = tokens[0]
    letter = name[0].upper()
    positional, parameters = split_parameters(tokens[1:], where)

    for key, value in parameters.items():
        try:
            spice_number(value)
        except ValueError:
            raise MergeError(f"{where}: cannot read {key}={value} of {name}") from None

    if letter in "CR":
        if len(positional) != 3:
            raise MergeError(f"{where}: {name} is not 'name node node value'")
        try:
            spice_number(positional[2])
        except ValueError:
            raise MergeError(f"{where}: cannot read the value of {name}") from None
        return {"kind": "other", "name": name}

    if letter != "X":
        raise MergeError(f"{where}: unknown element {name}")
    if len(positional) < 2:
        raise MergeError(f"{where}: {name} has no nets or no model")

    model = positional[-1]
    nets = positional[:-1]
    if not MOS_MODEL.match(model):
        if "fet" in model.lower():
            raise MergeError(f"{where}: {name} has the unknown transistor model {model}")
        return {"kind": "other", "name": name}

    if len(nets) != 4:
        raise MergeError(f"{where}: {name} has {len(nets)} nets, not drain gate source bulk")
    if set(parameters) != set(MOS_PARAMS):
        missing = sorted(set(MOS_PARAMS) - set(parameters))
        extra = sorted(set(parameters) - set(MOS_PARAMS))
        raise MergeError(f"{where}: cannot read the parameters of {name} "
                         f"(missing {missing or 'none'}, unexpected {extra or 'none'})")

    drain, gate, source, bulk = nets
    values = {key: spice_number(parameters[key]) for key in MOS_PARAMS}
    return {
        "kind": "mos", "name": name, "model": model,
        "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "values": values, "length_text": parameters["l"],
    }


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def finger_key(device):
    """Fingers merge only with fingers of the same orientation.

    A set merged across both orientations put the whole set's charge
    partition on one side, and at V_DS near zero (the CMFB mirrors while
    power-down holds them at VSS) it flipped with the sign of V_DS. The wake-up
    at slow then took 4517 time points and 144 252 iterations instead of
    651 and 1941. One device per orientation keeps the drawing's symmetry.
    """
    values = device["values"]
    return (device["model"], device["gate"], device["bulk"],
            device["drain"], device["source"],
            values["l"], values["w"])


def merged_line(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]

    # every finger of a set has the same drain and source (finger_key)
    area = {side: sum(f["values"]["a" + side] for f in fingers) for side in "ds"}
    perimeter = {side: sum(f["values"]["p" + side] for f in fingers) for side in "ds"}

    width = sum(f["values"]["w"] for f in fingers)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
            f" ad={format_number(area['d'])} pd={format_number(perimeter['d'])}"
            f" as={format_number(area['s'])} ps={format_number(perimeter['s'])}"
            f" w={format_number(width)} l={first['length_text']} nf={len(fingers)}")


def merge(path):
    """The reduced netlist as a list of lines, and the device counts before and after."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: no such netlist")

    statements = logical_lines(path)
    subcircuit = None
    groups = {}
    for statement in statements:
        if statement["kind"] == "control":
            word = statement["text"].split()[0].lower()
            if word == ".subckt":
                if subcircuit is not None:
                    raise MergeError(f"{path}:{statement['line']}: .subckt inside {subcircuit}")
                subcircuit = statement["text"].split()[1]
            elif word == ".ends":
                subcircuit = None
            elif word != ".end":
                raise MergeError(f"{path}:{statement['line']}: unexpected control line {word}")
        elif statement["kind"] == "element":
            element = read_element(statement, path)
            statement["element"] = element
            if element["kind"] == "mos":
                key = (subcircuit,) + finger_key(element)
                groups.setdefault(key, []).append(element)
                statement["group"] = key

    if not any(s["kind"] == "element" for s in statements):
        raise MergeError(f"{path}: no elements")

    lines = []
    written = set()
    for statement in statements:
        key = statement.get("group")
        if key is None:
            lines.extend(statement["raw"])
            continue
        fingers = groups[key]
        if len(fingers) == 1:
            lines.extend(statement["raw"])
        elif key not in written:
            lines.append(merged_line(fingers))
            written.add(key)

    before = sum(len(fingers) for fingers in groups.values())
    return lines, before, len(groups)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def script_name():
    script = Path(__file__).resolve()
    try:
        return str(script.relative_to(Path.cwd()))
    except ValueError:
        return script.name


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge the parallel MOS fingers of Magic's flat extracted netlist.")
    parser.add_argument("netlist", help="Magic's extracted netlist of one cell")
    parser.add_argument("output", help="the reduced netlist to write")
    args = parser.parse_args(argv)

    try:
        lines, before, after = merge(args.netlist)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    header = f"* generated by {script_name()} from {args.netlist}, parallel fingers merged"

    # The output is written beside and then renamed, so that a failed run
    # never leaves a partial netlist for the benches to read.
    partial = f"{args.output}.partial"
    with open(partial, "w") as netlist:
        netlist.write("\n".join([header] + lines) + "\n")
    os.replace(partial, args.output)

    print(f"{args.output}: {before} MOSFETs merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
