"""Node snapshots of a running circuit, for restarting it exactly in a later deck.

ngspice restarts a running circuit exactly only from one `.ic` card that names every node,
without `uic`: it then solves the operating point with those nodes held. We read the nodes
from an ASCII raw file written by `write`, take their values at the snapshot instant, and
leave out what a card cannot or must not hold (device-internal nodes, branch currents, and
nodes that sources drive).
"""

import re
from pathlib import Path

import numpy as np

from caddis.measure import MeasureError


def read_raw(path):
    """An ASCII ngspice raw file as (names, values), values shaped (points, variables).

    Only one real plot is read. A missing file, a binary or complex file, or a count that
    does not match the header is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith(("Variables:", "Values:", "Binary:")):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines) or lines[index].startswith("Binary:"):
        raise MeasureError(f"{path}: not an ASCII raw file")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None

    names = []
    index += 1
    while len(names) < count:
        if index >= len(lines):
            raise MeasureError(f"{path}: {len(names)} of {count} variables listed")
        fields = lines[index].split()
        index += 1
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise MeasureError(f"{path}: bad variable line {lines[index - 1]!r}")
        names.append(fields[1])
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    values = np.array(numbers).reshape(points, count)
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return names, values


def node_values(names, values, instant):
    """Every node voltage at `instant`, interpolated between the two points around it."""
    time = values[:, 0]
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return {name: float(np.interp(instant, time, values[:, column]))
            for column, name in enumerate(names) if column > 0}


def ic_card(nodes, leave_out=()):
    """One `.ic` card for every named node, without the ones a card must not hold.

    Device-internal nodes (with '#') and branch currents cannot be set; `leave_out` holds
    regular expressions for nodes that sources drive or that the next deck solves itself.
    """
    patterns = [re.compile(pattern) for pattern in leave_out]
    kept = []
    for name, value in nodes.items():
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in bare or name.startswith("i(") or any(pattern.fullmatch(bare) for pattern in patterns):
            continue
        kept.append(f"v({bare})={value:.9g}")
    if not kept:
        raise MeasureError("no node left for the .ic card")
    lines = [".ic " + kept[0]] + [f"+ {entry}" for entry in kept[1:]]
    return "\n".join(lines)
