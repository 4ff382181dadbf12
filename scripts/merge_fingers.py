#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
# Junction area and perimeter follow the node, since a finger may face either way
JUNCTIONS = {"as": ("source", "area"), "ad": ("drain", "area"), "ps": ("source", "perimeter"), "pd": ("drain", "perimeter")}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    """An extracted netlist that the merge cannot follow."""


def number(text, where):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def statements(text):
    """Logical lines, continuation lines joined, with their first line number."""
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found:
                raise MergeError(f"line {index}: a continuation line starts the file")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([index, line.rstrip()])
    return found


def merge(text):
    """The netlist with each group of parallel fingers as one device, and shorted dummies dropped."""
    lines, groups, order = [], {}, []
    inside = False
    for index, line in statements(text):
        words = line.split()
        where = f"line {index}"
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside a subcircuit")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            lines += [format_device(index, groups[key]) for index, key in enumerate(order)]
            groups, order, inside = {}, [], False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            if any("=" not in word for word in words[6:]):
                raise MergeError(f"{where}: a MOS parameter without a value")
            missing = [key for key in SUMMED + ("l",) if key not in parameters]
            if missing:
                raise MergeError(f"{where}: MOS without {', '.join(missing)}")
            if "ng" in parameters or "m" in parameters:
                raise MergeError(f"{where}: a finger that already has ng or m")

            # Drop a dummy whose terminals are all one net
            if drain == gate == source == bulk:
                continue

            key = (model, gate, bulk, tuple(sorted((drain, source))), parameters["l"], parameters.get("pre_layout"))
            if key not in groups:
                groups[key] = {"nodes": (drain, gate, source, bulk), "model": model, "parameters": parameters,
                               "width": 0.0, "junctions": {}, "fingers": 0}
                order.append(key)
            group = groups[key]
            group["width"] += number(parameters["w"], where)
            for name, (side, kind) in JUNCTIONS.items():
                node = drain if side == "drain" else source
                group["junctions"][node, kind] = group["junctions"].get((node, kind), 0.0) + number(parameters[name], where)
            group["fingers"] += 1
            continue
        lines.append(line)
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    return "\n".join(lines) + "\n"


def format_device(index, device):
    """One merged MOS line."""
    drain, _, source, _ = device["nodes"]
    sums = {"w": device["width"]}
    for name, (side, kind) in JUNCTIONS.items():
        sums[name] = device["junctions"].get((drain if side == "drain" else source, kind), 0.0)

    # Split a node's junctions between both sides when drain and source are one net
    if drain == source:
        for name in SUMMED[1:]:
            sums[name] /= 2
    units = {"w": ("u", 1e-6), "ps": ("u", 1e-6), "pd": ("u", 1e-6), "as": ("p", 1e-12), "ad": ("p", 1e-12)}
    name = f"XM{index}"
    values = " ".join(f"{key}={sums[key] / units[key][1]:.6g}{units[key][0]}" for key in SUMMED)
    rest = " ".join(f"{key}={val}" for key, val in device["parameters"].items() if key not in SUMMED)
    return f"{name} {' '.join(device['nodes'])} {device['model']} {values} {rest} ng={device['fingers']}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    options = parser.parse_args()

    # Read, merge and write
    try:
        text = Path(options.source).read_text()
        merged = merge(text)
    except (OSError, MergeError) as problem:
        print(f"merge_fingers: {options.source}: {problem}", file=sys.stderr)
        return 1
    before = len(re.findall(r"^X\S*\s.*\bsg13_lv_[np]mos\b", text, re.M | re.I))
    after = len(re.findall(r"^X\S*\s.*\bsg13_lv_[np]mos\b", merged, re.M | re.I))
    Path(options.target).write_text(f"* {Path(options.target).name}, written by scripts/merge_fingers.py from {options.source}\n" + merged)
    print(f"merge_fingers: {before} MOS fingers into {after} devices, written to {options.target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
