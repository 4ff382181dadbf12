"""Highest node voltage of a transient."""

import argparse
import math
import re
import sys

from measure.waveform import (
    MeasureError,
    print_figure,
    read_lines,
    report,
    resolve_path,
    run,
)

PROGRAM = "measure.nodes"

# ngspice's "print vecmax(all)" writes one line for each vector
LINE = re.compile(r"^-\((?P<name>\S+)\) = (?P<value>\S+)$")


def node_maxima(path):
    """Each node's highest voltage, read from a print of vecmax(all)."""

    # Read the whole file
    lines = read_lines(path, "text file")

    # Parse the lines, leaving out the time scale and the branch currents and flows
    maxima = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: line {number} is not a line of print vecmax(all)")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds NaN or infinity")
        name = match["name"]
        if name == "time" or name.endswith("#branch") or "#flow(" in name:
            continue
        maxima[name] = value
    if not maxima:
        raise MeasureError(f"{path}: no node voltage")
    return maxima


def highest_node(maxima):
    """Name and voltage of the highest node."""
    name = max(maxima, key=maxima.get)
    return name, maxima[name]


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--file", required=True,
                        help="output of print vecmax(all), inside $SIGNOFF_DIR if relative")
    parser.add_argument("--name", default="max_node_v", help="figure name")
    options = parser.parse_args(argv)

    # Find the highest node
    path = resolve_path(options.file)
    maxima = node_maxima(path)
    name, value = highest_node(maxima)
    report(PROGRAM, f"{path}: {len(maxima)} nodes, highest {name} at {value:.6g} V")

    # Print the figure and the node's name
    print_figure(options.name, value)
    print(f"highest node: {name}", flush=True)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
