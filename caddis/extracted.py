"""Merge the parallel fingers of an extracted netlist into one instance with m."""

import argparse
import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREA_KEYS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


# SPICE scale suffixes, longest first so that meg is not read as m
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15))


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (Magic writes a large perimeter as 3.3k)."""
    value = text.strip().lower()
    for suffix, scale in SUFFIXES:
        if value.endswith(suffix):
            mantissa = value[:-len(suffix)]
            break
    else:
        mantissa, scale = value, 1.0
    try:
        return float(mantissa) * scale
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in {line!r}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"instance already multiplied: {line!r}")
    drain, gate, source, body = fields[1:5]
    return {
        "name": fields[0],
        "drain": drain,
        "gate": gate,
        "source": source,
        "body": body,
        "model": fields[5],
        "params": params,
    }


def merge(text):
    """Return the netlist with every group of identical parallel MOSFETs as one card."""
    lines = logical_lines(text)
    if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
        raise NetlistError("no .subckt card")
    if not any(re.match(r"\.ends", line, re.I) for line in lines):
        raise NetlistError("no .ends card")

    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        # source and drain are interchangeable, so the pair is sorted for the key
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["body"], ends,
               number(device["params"]["w"]), number(device["params"]["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    output = []
    for item in kept:
        if not isinstance(item, tuple):
            output.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        count = len(fingers)
        fields = [first["name"], first["drain"], first["gate"], first["source"], first["body"],
                  first["model"]]
        totals = dict.fromkeys(AREA_KEYS, 0.0)
        for finger in fingers:
            # a finger listed the other way round has its drain on the first one's source
            swapped = finger["drain"] != first["drain"]
            for key in AREA_KEYS:
                target = SWAPPED[key] if swapped else key
                totals[target] += number(finger["params"].get(key, "0"))
        for key in AREA_KEYS:
            fields.append(f"{key}={totals[key] / count:.6g}")
        fields.append(f"w={first['params']['w']}")
        fields.append(f"l={first['params']['l']}")
        fields.append(f"m={count}")
        output.append(" ".join(fields))
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        text = handle.read()
    try:
        merged = merge(text)
    except NetlistError as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
