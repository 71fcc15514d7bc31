"""Merge the parallel fingers of an extracted netlist: python3 -m tia.merge_fingers IN OUT.

Magic extracts every finger of a multi-finger MOS as a device of its own,
which made the whole-IP transients about half as fast again as on the
schematics. Fingers of one model, length and finger width with the same
gate, body and source/drain pair become one device with nf fingers, the
total width and the junction areas and perimeters summed on each side. A
device with all four terminals on one net (a tied dummy) carries no current
and no charge into any other net and is dropped. Every other line, the
wiring capacitors and the resistors among them, is kept as Magic wrote it.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

SIDES = (("ad", "pd"), ("as", "ps"))
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number, with its scale suffix (Magic writes a large perimeter as 1.17724k)."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            try:
                return float(lower[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{text!r} is not a number") from None


def parse_device(line):
    """(name, nodes, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet_" not in words[5]:
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {line!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = spice_number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in {line!r}")
    if parameters.get("mult", 1) != 1 or parameters.get("m", 1) != 1:
        raise NetlistError(f"a multiplier in {line!r}")
    return words[0], words[1:5], words[5], parameters


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """The netlist's lines with parallel fingers merged and tied dummies dropped."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        if drain == gate == source == body:
            continue
        nf = parameters.get("nf", 1)
        key = (model, parameters["l"], parameters["w"] / nf, gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "members": []}
            out.append(key)
        groups[key]["members"].append((drain, parameters))
    if not groups:
        raise NetlistError("no MOS device found")

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, length, finger, gate, body, _ = item
        group = groups[item]
        totals = {"w": 0.0, "nf": 0.0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for drain, parameters in group["members"]:
            totals["w"] += parameters["w"]
            totals["nf"] += parameters.get("nf", 1)
            # a finger drawn the other way round has its drain on the merged source
            flipped = drain != group["drain"]
            for (area, perimeter), (to_area, to_perimeter) in zip(SIDES, SIDES[::-1] if flipped else SIDES):
                totals[to_area] += parameters.get(area, 0.0)
                totals[to_perimeter] += parameters.get(perimeter, 0.0)
        words = [group["name"], group["drain"], gate, group["source"], body, model,
                 f"w={number(totals['w'])}", f"l={number(length)}", f"nf={int(round(totals['nf']))}"]
        words += [f"{key}={number(totals[key])}" for key in ("ad", "as", "pd", "ps")]
        merged.append(" ".join(words))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="netlist extracted by Magic")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    header = f"* {args.netlist.name} with its parallel fingers merged by python3 -m tia.merge_fingers"
    args.output.write_text("\n".join([header] + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
