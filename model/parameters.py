# ----------------------------------------------------------------------------
# parameters.py  model parameters from block bench output and netlists
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names, source="log"):
    """The last printed value of each name, all of which must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParameterError(f"{source}: {match.group(1)} is not a number: "
                                     f"'{match.group(2)}'")
            if not math.isfinite(value):
                raise ParameterError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{source}: no value for {', '.join(missing)}")
    return found


def table(path, columns):
    """Whitespace columns of numbers, with at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ParameterError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise ParameterError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ParameterError(f"{path}: fewer than two rows")
    return np.array(rows)


def sweep_grid(data):
    """(well, out, current) rows on a full rectangular grid, as axes and a matrix."""
    wells = np.unique(data[:, 0])
    outs = np.unique(data[:, 1])
    if len(wells) < 4 or len(outs) < 4:
        raise ParameterError(f"sweep grid of {len(wells)} x {len(outs)} points is too small")
    if len(data) != len(wells) * len(outs):
        raise ParameterError(f"sweep holds {len(data)} points, not the full "
                             f"{len(wells)} x {len(outs)} grid")
    current = np.full((len(wells), len(outs)), np.nan)
    for well, out, i in data:
        current[np.searchsorted(wells, well), np.searchsorted(outs, out)] = i
    if np.isnan(current).any():
        raise ParameterError("sweep grid has repeated points")
    if not (wells[0] < 0 < wells[-1] and outs[0] < 0 < outs[-1]):
        raise ParameterError("sweep does not span the operating point")
    return wells, outs, current


# ----------------------------------------------------------------------------
# Netlist capacitances
# ----------------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
                    re.IGNORECASE)
MIM = "sky130_fd_pr__cap_mim_m3_1"


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ParameterError(f"'{text}' is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ParameterError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(texts):
    """Subcircuits (name -> ports, lines) and the top-level lines."""
    subckts, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
                continue
            if keyword == ".ends":
                if current is None:
                    raise ParameterError(".ends with no .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
                continue
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise ParameterError(f".subckt {current[0]} has no .ends")
    return subckts, top


def flatten_capacitors(subckts, top, keep):
    """Capacitors and MIM devices that touch a net in keep, flattened.

    Returns a list of (net, net, value or ("mim", w, l)). Nets are
    hierarchical names (xdut.xcore.A1P); a MIM value is left to the kit.
    """
    found = []

    def walk(lines, prefix, mapping):
        def net(name):
            return mapping.get(name, prefix + name)

        for words in lines:
            name = words[0]
            kind = name[0].lower()
            if kind == "c":
                a, b = net(words[1]), net(words[2])
                if a in keep or b in keep:
                    found.append((a, b, spice_number(words[3])))
            elif kind == "x":
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                model, nodes = plain[-1], plain[:-1]
                if model == MIM:
                    a, b = net(nodes[0]), net(nodes[1])
                    if a in keep or b in keep:
                        try:
                            found.append((a, b, ("mim", spice_number(params["w"]),
                                                 spice_number(params["l"]))))
                        except KeyError:
                            raise ParameterError(f"{prefix}{name}: MIM without w and l")
                elif model in subckts:
                    ports, body = subckts[model]
                    if len(ports) != len(nodes):
                        raise ParameterError(f"{prefix}{name}: {len(nodes)} nodes for "
                                             f"{model}'s {len(ports)} ports")
                    inner = {port: net(node) for port, node in zip(ports, nodes)}
                    walk(body, prefix + name + ".", inner)

    walk(top, "", {"0": "VSS"})
    return found


def node_capacitances(found, names, mim_value):
    """Sum capacitors into {(node, node or None): F} for the model's nodes.

    names maps each model node to its hierarchical net. A capacitor to any
    other net counts as one to ground, since those nets are AC quiet.
    """
    node_of = {net: node for node, net in names.items()}
    total = {}
    for a, b, value in found:
        if isinstance(value, tuple):
            value = mim_value(value[1], value[2])
        na, nb = node_of.get(a), node_of.get(b)
        if na is None and nb is None:
            continue
        if na == nb:
            continue
        if na is None or nb is None:
            key = (na or nb, None)
        else:
            key = tuple(sorted((na, nb)))
        total[key] = total.get(key, 0.0) + value
    return total


def require_capacitors(total, nodes):
    """Fail if any of nodes has no capacitor in total (a cell left out of the netlist)."""
    bare = [node for node in nodes if not any(node in key for key in total)]
    if bare:
        raise ParameterError(f"no capacitor on {', '.join(bare)}")
