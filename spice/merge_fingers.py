"""Merge the fingers of an extracted netlist into multi-finger devices.

Magic extracts each finger of a transistor as a device of its own. Fingers of one type on the same gate and body,
with the same drain and the same source and of the same length and finger width, are one device of nf fingers: its
width is the sum, its junctions the sums of the fingers'. Resistors, capacitors and every
other line pass unchanged. ngspice then evaluates one device where it evaluated nf, with the same bins, because
signoff runs it with ngbehavior=hsa.
"""

import re
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
SIZE = re.compile(r"^[0-9.eE+-]+$")


class NetlistError(Exception):
    pass


def parse_device(line):
    parts = line.split()
    if len(parts) < 7:
        raise NetlistError(f"transistor line with fewer than four nets, a model and a size: {line!r}")
    name, drain, gate, source, body, model = parts[:6]
    params = {}
    for item in parts[6:]:
        key, separator, value = item.partition("=")
        if not separator or not SIZE.match(value):
            raise NetlistError(f"unreadable parameter {item!r} in {line!r}")
        params[key.lower()] = float(value)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line!r}")
    return dict(name=name, drain=drain, gate=gate, source=source, body=body, model=model, params=params)


def merge_key(device):
    others = tuple(sorted((key, value) for key, value in device["params"].items() if key not in JUNCTIONS))
    # fingers drawn the other way round stay a device of their own: at zero drain-source voltage the models split
    # the channel's charge by which end is the drain, so merging both ways would move it all to one side
    return device["model"], device["gate"], device["body"], device["drain"], device["source"], others


def format_device(device, fingers):
    params = dict(device["params"])
    width = params.pop("w")
    length = params.pop("l")
    params.pop("nf", None)
    items = [f"{key}={value:.6g}" for key, value in params.items()]
    items += [f"w={width * fingers:.6g}", f"l={length:.6g}", f"nf={fingers}"]
    fields = [device["name"], device["drain"], device["gate"], device["source"], device["body"], device["model"]]
    return " ".join(fields + items)


def merge(text):
    """the netlist with each subcircuit's parallel fingers merged"""
    out, groups = [], {}
    subcircuit = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuit = fields[1]
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            device = parse_device(line)
            if device["params"].get("nf", 1) != 1:
                raise NetlistError(f"already a multi-finger device: {line!r}")
            key = (subcircuit, *merge_key(device))
            if key in groups:
                first, count = groups[key]
                for junction in JUNCTIONS:
                    first["params"][junction] += device["params"].get(junction, 0.0)
                groups[key] = (first, count + 1)
                continue
            for junction in JUNCTIONS:
                device["params"].setdefault(junction, 0.0)
            groups[key] = (device, 1)
            out.append(key)
            continue
        out.append(line)
    lines = [format_device(*groups[item]) if isinstance(item, tuple) else item for item in out]
    if lines and lines[0].startswith("*"):
        lines.insert(1, "* parallel fingers merged by spice/merge_fingers.py")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: spice/merge_fingers.py EXTRACTED MERGED")
    source, target = arguments
    with open(source) as stream:
        text = stream.read()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{source}: no subcircuit")
    try:
        merged = merge(text)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as stream:
        stream.write(merged)


if __name__ == "__main__":
    main(sys.argv[1:])
