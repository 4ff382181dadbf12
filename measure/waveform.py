"""Transient records written by ngspice's wrdata."""

import math
import os
import re
import sys

import numpy as np


# Lines of an ngspice log that void its results
SPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|Unable to open|Could not find include",
    re.M,
)


class MeasureError(Exception):
    """A record or a request that cannot give a figure."""


class Record:
    """Columns of one wrdata record, with its scale (time or frequency) strictly increasing."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names:
            raise MeasureError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})"
            )
        return self.data[:, self.names.index(name)]


def resolve_path(path):
    """Take a relative path inside $SIGNOFF_DIR when that is set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_lines(path, kind="text record"):
    """Lines of an ASCII file, or a MeasureError that says why not."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a {kind}") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None


def read_record(path, scale="time"):
    """Read a record written with wr_singlescale and wr_vecnames set, whose first column is scale."""

    # Read the whole file
    lines = read_lines(path)

    # Check the header
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if names[0] != scale:
        raise MeasureError(
            f"{path}: header starts with '{names[0]}', not '{scale}' (set wr_vecnames)"
        )
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"{path}: repeated columns {' '.join(duplicates)} (set wr_singlescale)"
        )
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector beside time")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header {len(names)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, too few for a waveform")
    data = np.array(rows, dtype=float)

    # Check that the scale increases
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}: {scale} does not increase at line {line}")

    return Record(path, names, data)


def print_figure(name, value):
    """Print one figure the way the benches print theirs."""
    print(f"{name} = {value:.6g}", flush=True)


def report(program, message):
    """Print progress on standard error, keeping standard output for figures."""
    print(f"{program}: {message}", file=sys.stderr, flush=True)


def run(program, main, argv):
    """Run a command line, turning a measurement error into exit status 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
