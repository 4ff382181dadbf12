#!/usr/bin/env python3
"""Datasheet tables and plots from one sign-off run."""

import argparse
import csv
import io
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read_record, report, run  # noqa: E402

PROGRAM = "datasheet"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORDS_COLUMNS = ("code", "output_vpp", "thd_db")
TYPICAL = "tt"
CODES = (0, 1, 2, 3)
NOMINAL_DB = {0: 0, 1: 4, 2: 8, 3: 12}
MODEL_BENCH = "model"
WAKEUP_BENCH = "wakeup"
WAKEUP_RECORD = "wakeup_ready.txt"
POWERDOWN_BENCH = "powerdown"
PIN_CURRENT_FIGURE = "powerdown.pin_current_ua"
PIN_LOG = "run.log"

# Offsets of the reference's supply from VDD in the powerdown bench, in V
REFERENCE_OFFSETS_V = (0.0, -0.03, 0.03)

# Sources of the powerdown bench in the order its log prints them, with the
# pins that each one drives
PIN_SOURCES = (
    ("vdd", "VDD", "supply"),
    ("reference", "IREF", "reference current source"),
    ("common_mode", "INP, INN", "input common mode, through 200 ohm each"),
    ("vocm", "VOCM", "VOCM source"),
    ("clock", "CLK", "clock driver, running"),
    ("pd", "PD", "PD driver, high"),
    ("gain", "G1, G0", "gain driver, both pins high"),
)

# Gain code of the thd bench where a row sets none
THD_CODE = "3"

# PD edge of the wakeup bench, as its post-processing takes it
PD_FALL_S = 0.2125e-6

# Benches that simulate no cell, and what their figures come from
SOURCES_WITHOUT_CELLS = {
    "logic": "RTL, Icarus",
    "flow": "routed sequencer, OpenROAD",
}

# Rows whose values are listed code by code
ROWS_BY_CODE = {"gain_error", "output_common_mode", "thd_every_code"}

# At-values that move a corner's supply or temperature, with their units
CORNER_OVERRIDES = {"vdd": "V", "temp": "C"}

LABELS = {
    "function_typical": "Gain error of the whole macro",
    "function": "Gain error of the whole macro",
    "gain_error": "Gain error at 1 MHz",
    "gain_error_mismatch": "Gain error at 1 MHz",
    "bandwidth": "-3 dB bandwidth",
    "thd": "THD at 12 dB, 1 MHz and 0.6 Vpp",
    "thd_stretch": "THD at 12 dB, 1 MHz and 0.6 Vpp",
    "thd_mismatch": "THD at 12 dB, 1 MHz and 0.6 Vpp",
    "thd_every_code": "THD at 1 MHz and 0.6 Vpp",
    "pm_aux": "Phase margin, auxiliary loops",
    "pm_aux_crossing": "Phase margin, auxiliary loops",
    "pm_replica": "Phase margin, replica loop",
    "pm_cmfb": "Phase margin, CMFB loop",
    "wakeup": "Wake-up time from PD falling",
    "startup": "Start-up time",
    "powerdown_current": "Supply current in power-down",
    "powerdown_pin_current": "Current of all pins in power-down",
    "active_power": "Active power",
    "noise_stretch": "Input-referred noise at 1 MHz",
    "model_agreement": "Model gain less transistor gain, 12 dB, 1 MHz",
    "model_agreement_band_edge": "Model gain less transistor gain, 12 dB, 5 MHz",
    "output_common_mode": "Output common mode less VOCM",
    "output_common_mode_mismatch": "Output common mode less VOCM",
    "thd_swing": "Output swing of the THD test",
    "thd_swing_mismatch": "Output swing of the THD test",
    "logic_checks": "Checks run by the sequencer bench",
    "logic_failures": "Failed checks of the sequencer bench",
    "logic_reset": "Unknown outputs after reset",
    "flow_violations": "Routing violations of the sequencer",
    "flow_setup": "Setup slack of the sequencer",
    "flow_hold": "Hold slack of the sequencer",
}


@dataclass(frozen=True)
class Value:
    """One line of spec/values.csv."""

    row: str
    where: str
    corner: str
    at: tuple
    sample: int | None
    value: float
    unit: str


@dataclass
class Row:
    """One [[spec]] row of the configuration."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Configuration:
    corners: list
    rows: list
    benches: dict


@dataclass
class Line:
    """One line of a generated table."""

    label: str
    rows: list
    condition: str
    values: list
    unit: str
    sources: list


# Configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not valid TOML ({error})") from None


def read_configuration(path):
    """Corners, [[spec]] rows and benches of a configuration and the files it includes."""
    path = Path(path)

    # Read the configuration and its includes
    tables = []
    pending = [path]
    while pending:
        current = pending.pop(0)
        table = load_toml(current)
        tables.append(table)
        includes = table.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        pending = [ROOT / include for include in includes] + pending

    # Take corners, benches and rows, included rows first
    tables.reverse()
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise MeasureError(f"{path}: no [[corner]] in the configuration or its includes")
    benches = {bench["name"]: bench for table in tables for bench in table.get("bench", [])}
    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            try:
                name, figure = entry["name"], entry["figure"]
            except KeyError as missing:
                raise MeasureError(f"{path}: a [[spec]] row has no {missing}") from None
            rows.append(Row(
                name=name,
                figure=figure,
                minimum=entry.get("min"),
                maximum=entry.get("max"),
                unit=entry.get("unit", ""),
                about=entry.get("about", ""),
                corners=list(entry.get("corners", corners)),
                samples=int(entry.get("samples", 0)),
                stretch=bool(entry.get("stretch", False)),
            ))
    return Configuration(corners, rows, benches)


# Run folder

def parse_where(where, corners, place):
    """Corner, at-values and sample of a 'where' field such as 'ss_cold gain_code=3 sample 4'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise MeasureError(f"{place}: '{where}' does not start with a corner of {', '.join(corners)}")
    at = []
    sample = None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and sample is None and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value or sample is not None:
            raise MeasureError(f"{place}: cannot read '{word}' in '{where}'")
        at.append((key, value))
        index += 1
    return words[0], tuple(at), sample


def read_values(path, corners):
    """Every line of a run's spec/values.csv."""
    path = Path(path)

    # Read the table
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: not a values table ({error})") from None
    if not table or table[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    # Parse each line
    values = []
    for number, fields in enumerate(table[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{place}: {len(fields)} fields, the header has {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        corner, at, sample = parse_where(where, corners, place)
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{place}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{place}: value '{text}' is not finite")
        values.append(Value(row, where, corner, at, sample, value, unit))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def run_folder(run, bench, where):
    """The folder of one bench run, named from its 'where' field."""
    return Path(run) / "spec" / bench / re.sub(r"[ =]", "_", where)


def cells_source(cells_path, bench):
    """'extracted' or 'schematic' from the header lines of a run's cells.spice."""
    try:
        text = Path(cells_path).read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{cells_path}: no such file, so the netlist that ran is unknown") from None
    if not text.startswith(f"* The cells of bench {bench}"):
        raise MeasureError(f"{cells_path}: does not start with the cells header of bench {bench}")
    extracted = re.findall(r"^\* (\S+), extracted by the project\s*$", text, re.M)
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if extracted:
        return "extracted"
    if cells:
        return "schematic"
    if bench in SOURCES_WITHOUT_CELLS:
        return SOURCES_WITHOUT_CELLS[bench]
    raise MeasureError(f"{cells_path}: bench {bench} simulates no cell and has no known source")


class Sources:
    """Source of each value, read once from each run folder."""

    def __init__(self, run):
        self.run = run
        self.known = {}

    def of(self, bench, value):
        folder = run_folder(self.run, bench, value.where)
        if folder not in self.known:
            if not folder.is_dir():
                raise MeasureError(f"{folder}: no such run folder for {value.row} at '{value.where}'")
            # Check the model bench's cells too, though its figure is the model's
            if bench == MODEL_BENCH:
                cells_source(folder / "cells.spice", bench)
                self.known[folder] = "model"
            else:
                self.known[folder] = cells_source(folder / "cells.spice", bench)
        return self.known[folder]


def read_records(path):
    """Output swing and THD of each record of the model at 12 dB, by increasing swing."""
    path = Path(path)

    # Read the table
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            table = list(reader)
            header = reader.fieldnames or []
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: not a records table ({error})") from None
    missing = [column for column in RECORDS_COLUMNS if column not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not table:
        raise MeasureError(f"{path}: no records")

    # Keep the records at 12 dB
    points = []
    for number, record in enumerate(table, start=2):
        if None in record or any(record[column] is None for column in RECORDS_COLUMNS):
            raise MeasureError(f"{path}:{number}: the line does not have the header's fields")
        try:
            code = int(record["code"])
            swing, thd = float(record["output_vpp"]), float(record["thd_db"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a code and two numbers") from None
        if code not in CODES:
            raise MeasureError(f"{path}:{number}: code {code} is not one of 0 to 3")
        if not (math.isfinite(swing) and math.isfinite(thd)) or swing <= 0:
            raise MeasureError(f"{path}:{number}: swing and THD must be finite, the swing positive")
        if code == 3:
            points.append((swing, thd))

    # Check that they make a curve
    points.sort()
    if len(points) < 2:
        raise MeasureError(f"{path}: {len(points)} records at code 3, too few for a curve")
    swings = [swing for swing, _ in points]
    if len(set(swings)) != len(swings):
        raise MeasureError(f"{path}: a swing appears twice at code 3")
    return points


def parse_pin_line(line, place):
    """Reference offset and each source's current of one powerdown log line."""
    words = line.split()
    names = [name for name, _, _ in PIN_SOURCES]
    expected = 2 + 2 * len(names) + 1
    if len(words) != expected or words[0] != "offset" or not words[1].endswith(":") or words[-1] != "uA" \
            or words[2:-1:2] != names:
        raise MeasureError(f"{place}: cannot read '{line}', expected "
                           f"'offset V: {' '.join(name + ' I' for name in names)} uA'")
    try:
        offset = float(words[1][:-1])
        currents = [float(word) for word in words[3:-1:2]]
    except ValueError:
        raise MeasureError(f"{place}: cannot read '{line}', an offset or current is not a number") from None
    if not all(math.isfinite(current) and current >= 0 for current in currents):
        raise MeasureError(f"{place}: the currents in '{line}' must be finite magnitudes")
    return offset, dict(zip(names, currents))


def read_pin_log(path):
    """Each source's current at each reference offset from a powerdown bench's log."""
    path = Path(path)

    # Read the log
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    # Parse each offset line
    runs = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith("offset"):
            continue
        offset, currents = parse_pin_line(line.strip(), f"{path}:{number}")
        known = [each for each in REFERENCE_OFFSETS_V if math.isclose(each, offset, abs_tol=1e-9)]
        if not known:
            raise MeasureError(f"{path}:{number}: offset {offset:g} V is not one of "
                               f"{', '.join(f'{each:g}' for each in REFERENCE_OFFSETS_V)}")
        if known[0] in runs:
            raise MeasureError(f"{path}:{number}: a second line for offset {offset:g} V")
        runs[known[0]] = currents

    # Check that every run printed its line
    missing = [f"{offset:g}" for offset in REFERENCE_OFFSETS_V if offset not in runs]
    if missing:
        raise MeasureError(f"{path}: no line for the reference offset {', '.join(missing)} V")
    return runs


@dataclass
class PinCurrents:
    """Worst current of each source over the reference offsets at one corner."""

    corner: str
    worst: dict
    total: float


def pin_currents(run, row, values):
    """Worst current of each pin at every corner where the run holds the row."""
    found = []
    for corner in row.corners:
        held = [value for value in values if value.corner == corner]
        if not held:
            continue
        if len(held) > 1:
            raise MeasureError(f"{row.name}: {len(held)} values at {corner}, one was expected")

        # Take each source's worst offset
        path = run_folder(run, POWERDOWN_BENCH, held[0].where) / PIN_LOG
        report(PROGRAM, f"reading {path}")
        runs = read_pin_log(path)
        worst = {name: max(currents[name] for currents in runs.values()) for name, _, _ in PIN_SOURCES}

        # Check that the log is the one that made the row
        total = max(sum(currents.values()) for currents in runs.values())
        if not math.isclose(total, held[0].value, rel_tol=1e-4, abs_tol=1e-9):
            raise MeasureError(f"{path}: the worst sum of the pins is {total:g} uA, but the run's "
                               f"{row.name} at {corner} is {held[0].value:g} uA")
        found.append(PinCurrents(corner, worst, held[0].value))
    return found


# Tables

def number(value):
    """A figure to three significant digits."""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def limit_text(row):
    """A row's limits as the configuration gives them."""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}"
    return "none"


def limits_text(rows):
    """Binding limits first, then stretch goals in parentheses."""
    binding = [limit_text(row) for row in rows if not row.stretch]
    stretch = [limit_text(row) for row in rows if row.stretch]
    if not binding:
        return ", ".join(stretch) + ", stretch"
    text = ", ".join(binding)
    if stretch:
        text += f" (stretch {', '.join(stretch)})"
    return text


def condition_text(at, row, all_corners, codes=()):
    """Code and corners of a table line, with codes given for a line that spans several."""
    parts = [f"codes {min(codes)} to {max(codes)}"] if len(codes) > 1 else []
    settings = dict(at)
    for key, value in at:
        if key == "gain_code" and value.isdigit() and int(value) in NOMINAL_DB:
            parts.append(f"code {value}, {NOMINAL_DB[int(value)]} dB")
        elif key not in CORNER_OVERRIDES:
            parts.append(f"{key} = {value}")

    # Name the supply and temperature that replace the corners' own
    overrides = [f"{settings[key]} {unit}" for key, unit in CORNER_OVERRIDES.items() if key in settings]
    if overrides:
        parts.append(f"{', '.join(row.corners)} at {' and '.join(overrides)}")
    elif set(row.corners) != set(all_corners):
        parts.append(f"{', '.join(row.corners)} only")
    return ", ".join(parts)


def span_text(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def row_values(row, values):
    """Values of one row, at the row's own corners."""
    mine = [value for value in values if value.row == row.name]
    kept = [value for value in mine if value.corner in row.corners]
    others = sorted({value.corner for value in mine} - set(row.corners))
    if others:
        report(PROGRAM, f"{row.name}: leaving out {', '.join(others)}, outside the row's corners")
    if row.samples:
        kept = [value for value in kept if value.sample is not None]
    else:
        kept = [value for value in kept if value.sample is None]
    return kept


def lines_of(row, values, sources, corners):
    """Table lines of one row, one for each code where the row is listed by code."""
    groups = {}
    for value in values:
        key = value.at if row.name in ROWS_BY_CODE else ()
        groups.setdefault(key, []).append(value)
    lines = []
    for at, members in sorted(groups.items()):
        codes = ()
        if not at and len({value.at for value in members}) == 1:
            at = members[0].at
        elif not at:
            codes = sorted({int(code) for value in members for key, code in value.at
                            if key == "gain_code" and code.isdigit()})
        found = sorted({sources.of(row.bench, value) for value in members})
        unit = row.unit or members[0].unit
        lines.append(Line(LABELS.get(row.name, row.about), [row], condition_text(at, row, corners, codes),
                          members, unit, found))
    return lines


def merge_lines(lines):
    """Join lines of rows that judge the same values, such as a row and its stretch goal."""
    merged = []
    for line in lines:
        key = sorted((value.where, value.value) for value in line.values)
        for earlier in merged:
            same_figure = earlier.rows[0].figure == line.rows[0].figure
            if same_figure and earlier.condition == line.condition and \
                    sorted((value.where, value.value) for value in earlier.values) == key:
                earlier.rows += line.rows
                break
        else:
            merged.append(line)
    return merged


def typical_text(line):
    typical = [value.value for value in line.values if value.corner == TYPICAL]
    return span_text(typical) if typical else ""


def extremes(line):
    """Least and greatest value, left blank for a row judged at typical alone."""
    if {value.corner for value in line.values} == {TYPICAL}:
        return "", ""
    numbers = [value.value for value in line.values]
    return number(min(numbers)), number(max(numbers))


def sample_extreme(values, pick):
    chosen = pick(values, key=lambda value: value.value)
    return f"{number(chosen.value)} (sample {chosen.sample})"


def rst_table(title, header, body, widths):
    """A list-table, or nothing when it has no line."""
    if not body:
        return ""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            text = str(cell) if str(cell) else " "
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines)


def row_names(line):
    return ", ".join(f"``{row.name}``" for row in line.rows)


def missing_note(rows, present, what):
    absent = [row.name for row in rows if row.name not in present]
    if not absent:
        return ""
    names = ", ".join(f"``{name}``" for name in absent)
    return f"This run holds no figure for the {what} rows {names}."


def generated_comment(run, name):
    return (f".. Generated by scripts/datasheet.py from the run folder {run}\n"
            f"   ({name}). Edit the script, not this file.")


def mismatch_cells(row, kept, corners):
    """Least and greatest sample of a mismatch row, which must have all its samples."""
    # Count samples, not values, since a bench may print several figures a sample
    samples = {}
    for value in kept:
        samples.setdefault(value.corner, set()).add(value.sample)
    for corner, found in samples.items():
        if len(found) != row.samples:
            raise MeasureError(f"{row.name}: {len(found)} samples at {corner}, the row asks for {row.samples}")
    condition = condition_text(kept[0].at, row, corners) if len({value.at for value in kept}) == 1 else ""
    return [LABELS.get(row.name, row.about), condition, f"``{row.name}``", str(row.samples),
            sample_extreme(kept, min), sample_extreme(kept, max), limits_text([row]), row.unit or kept[0].unit]


def sequencer_cells(row, kept):
    return [LABELS.get(row.name, row.about), f"``{row.name}``", span_text([value.value for value in kept]),
            limits_text([row]), row.unit or kept[0].unit]


def row_table(rows, values, sources, present, what, title, header, widths, cells):
    """A table of one line for each row, with its source, and a note of the rows without values."""
    report(PROGRAM, f"tabulating {len(rows)} {what} rows")
    body = []
    for row in rows:
        kept = row_values(row, values)
        if kept:
            found = sorted({sources.of(row.bench, value) for value in kept})
            body.append(cells(row, kept) + [", ".join(found)])
    return [rst_table(title, header + ["Source"], body, widths), missing_note(rows, present, what)]


def pin_table(row, values, sources, run, name):
    """Worst current of each pin in power-down at each corner, and their sum."""
    kept = row_values(row, values)
    if not kept:
        return [f"This run holds no power-down current of the pins, since it has no figure for ``{row.name}``."]
    report(PROGRAM, f"tabulating the pins' power-down current from {row.bench}")
    corners = pin_currents(run, row, kept)
    found = ", ".join(sorted({sources.of(row.bench, value) for value in kept}))
    unit = row.unit or kept[0].unit

    # List each pin, then the row's sum
    body = []
    for source, pins, driver in PIN_SOURCES:
        body.append([pins, driver] + [number(corner.worst[source]) for corner in corners] + ["", unit, found])
    body.append(["All", f"sum of the sources, ``{row.name}``"] + [number(corner.total) for corner in corners]
                + [limits_text([row]), unit, found])
    names = [corner.corner for corner in corners]
    table = rst_table(f"Power-down current of each pin over {', '.join(names)}, {name}",
                      ["Pin", "Driven by"] + names + ["Limit", "Unit", "Source"], body,
                      [10, 30] + [9] * len(names) + [10, 6, 9])
    offsets = " and ".join(f"{offset * 1e3:+.0f} mV" for offset in REFERENCE_OFFSETS_V if offset)
    note = (f"The powerdown bench holds PD high and runs three transients at each corner, with the "
            f"reference's supply at VDD and at {offsets} from it. Each pin's figure is its worst average "
            f"current of the three, as a magnitude. The sum is the worst of the three runs' sums, so it can "
            f"be less than the sum of the column.")
    return [table, note]


def build_tables(configuration, values, sources, run, name):
    """The generated reStructuredText with its tables."""
    present = {value.row for value in values}
    sequencer = [row for row in configuration.rows if "no_corners" in configuration.benches.get(row.bench, {})]
    mismatch = [row for row in configuration.rows if row.samples and row not in sequencer]
    electrical = [row for row in configuration.rows if row not in sequencer and row not in mismatch]
    corners = configuration.corners

    # Write the header comment
    text = [generated_comment(run, name)]

    # Tabulate the electrical characteristics
    report(PROGRAM, f"tabulating {len(electrical)} electrical rows")
    lines = []
    for row in electrical:
        kept = row_values(row, values)
        if kept:
            lines += lines_of(row, kept, sources, corners)
    body = []
    for line in merge_lines(lines):
        low, high = extremes(line)
        body.append([line.label, line.condition, row_names(line), low, typical_text(line), high,
                     limits_text(line.rows), line.unit, ", ".join(line.sources)])
    header = ["Parameter", "Condition", "Row", "Min", "Typ", "Max", "Limit", "Unit", "Source"]
    text.append(rst_table(f"Electrical characteristics over {', '.join(corners)}, {name}",
                          header, body, [22, 14, 16, 8, 8, 8, 12, 7, 9]))
    text.append(missing_note(electrical, present, "electrical"))

    # Tabulate the pins' power-down current
    for row in electrical:
        if row.figure == PIN_CURRENT_FIGURE:
            text += pin_table(row, values, sources, run, name)

    # Tabulate the mismatch rows and the sequencer's checks
    text += row_table(mismatch, values, sources, present, "mismatch", f"Fixed-seed mismatch samples, {name}",
                      ["Parameter", "Condition", "Row", "Samples", "Min", "Max", "Limit", "Unit"],
                      [22, 16, 18, 7, 12, 12, 10, 6, 9], lambda row, kept: mismatch_cells(row, kept, corners))
    text += row_table(sequencer, values, sources, present, "sequencer", f"Sequencer checks, {name}",
                      ["Check", "Row", "Value", "Limit", "Unit"], [30, 18, 8, 10, 6, 16], sequencer_cells)
    return "\n\n".join(part for part in text if part) + "\n"


# Plots

def pyplot():
    """matplotlib's pyplot on a file backend, imported only when plotting."""
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is needed for the plots (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt, title, footnote, panels=(1,)):
    """A 640 by 400 figure with a footnote, and one set of axes for each panel height."""
    figure, axes = plt.subplots(len(panels), 1, sharex=True, squeeze=False, figsize=(6.4, 4.0), dpi=100,
                                gridspec_kw={"height_ratios": list(panels)})
    axes = list(axes[:, 0])
    axes[0].set_title(title, fontsize=10)
    for each in axes:
        each.grid(True, which="both", linewidth=0.3, alpha=0.6)
    figure.text(0.01, 0.01, textwrap.fill(footnote, 125), fontsize=7, color="0.3")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.19)
    return figure, axes if len(panels) > 1 else axes[0]


def png(plt, figure):
    """The figure as PNG bytes, without the plotting library's version in it."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def plot_gain(plt, run, name, corners):
    """Gain against frequency at each code, typical solid and the other corners dashed."""
    figure, axes = new_figure(plt, "Gain against frequency, extracted dawva_amp",
                              f"{name}. Corner {TYPICAL} solid, "
                              + ", ".join(c for c in corners if c != TYPICAL) + " dashed.")
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for corner in corners:
        folder = corner_folder(run, MODEL_BENCH, corner)
        for code in CODES:
            record = read_record(folder / f"ac_code{code}" / "model_ac.txt", scale="frequency")
            typical = corner == TYPICAL
            axes.semilogx(record.scale, record.column("gain_db"), color=colours[code],
                          linestyle="-" if typical else "--", linewidth=1.4 if typical else 0.8,
                          label=f"code {code}, {NOMINAL_DB[code]} dB" if typical else None)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.legend(fontsize=8, loc="lower left")
    return png(plt, figure)


def thd_points(values):
    """Output swing and THD of the transistors at 12 dB at each corner, from the thd and thd_swing rows."""
    thd = {value.corner: value.value for value in values if value.row == "thd" and value.sample is None}
    if not thd:
        raise MeasureError("the run holds no thd row for the transistor points")

    # Take the swing at the thd bench's own code, where the thd row runs
    swing = {}
    for value in values:
        code = dict(value.at).get("gain_code", THD_CODE)
        if value.row == "thd_swing" and value.sample is None and code == THD_CODE:
            if value.corner in swing:
                raise MeasureError(f"the run holds two thd_swing values at code {THD_CODE} and {value.corner}")
            swing[value.corner] = value.value
    for corner in thd:
        if corner not in swing:
            raise MeasureError(f"the run holds thd but no thd_swing at code {THD_CODE} and {corner}")
    return {corner: (swing[corner], thd[corner]) for corner in thd}


def plot_thd(plt, run, name, values, corners, records_path, records_corner, records_name):
    """THD of the model against output swing, with the transistors' points at 0.6 Vpp."""
    points = read_records(records_path)
    transistors = thd_points(values)
    figure, axes = new_figure(plt, "THD at 1 MHz and 12 dB against output swing",
                              f"Model: {records_name}, parameters at {records_corner}. "
                              f"Transistors (extracted dawva_amp): {name}.")
    axes.plot([swing for swing, _ in points], [thd for _, thd in points], color="C0",
              label=f"model, {records_corner}")
    for index, corner in enumerate(corner for corner in corners if corner in transistors):
        axes.plot(*transistors[corner], marker="os^D"[index % 4], linestyle="none",
                  color=f"C{index + 1}", label=f"transistors, {corner}")
    axes.set_xlabel("Differential output swing (Vpp)")
    axes.set_ylabel("THD (dB)")
    axes.legend(fontsize=8, loc="upper left")
    return png(plt, figure)


def plot_noise(plt, run, name, corners):
    """Input-referred noise density at 12 dB at each corner."""
    figure, axes = new_figure(plt, "Input-referred noise density at 12 dB, extracted dawva_amp",
                              f"{name}. Estimated from .noise.")
    for corner in corners:
        record = read_record(corner_folder(run, MODEL_BENCH, corner) / "noise" / "model_noise.txt",
                             scale="frequency")
        axes.semilogx(record.scale, record.column("vin_density") * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    axes.legend(fontsize=8)
    return png(plt, figure)


def plot_wakeup(plt, run, name):
    """Differential output and READY after PD falls, at typical."""
    record = read_record(corner_folder(run, WAKEUP_BENCH, TYPICAL) / WAKEUP_RECORD)
    figure, (output, ready) = new_figure(
        plt, "Wake-up at 12 dB with 20 mV DC across the inputs",
        f"{name}. Corner {TYPICAL}, extracted dawva_amp, sequencer at transistor level.", panels=(3, 1))
    time_us = record.time * 1e6
    output.plot(time_us, record.column("vout") * 1e3, color="C0")
    output.set_ylabel("OUTP - OUTN (mV)")
    ready.plot(time_us, record.column("ready_v"), color="C3")
    ready.set_ylabel("READY (V)")
    ready.set_xlabel("Time (us)")

    # Mark the PD edge on both panels
    for each in (output, ready):
        each.axvline(PD_FALL_S * 1e6, color="0.4", linestyle=":", linewidth=1)
    output.annotate("PD falls", (PD_FALL_S * 1e6, 0.9), xycoords=("data", "axes fraction"),
                    xytext=(4, 0), textcoords="offset points", fontsize=8)
    return png(plt, figure)


def figures_text(run, name, records_corner, records_name):
    """Figure directives whose captions name the run."""
    entries = [
        ("datasheet_gain.png", "Gain against frequency at each code, from the transistor AC "
         "sweeps of the model bench"),
        ("datasheet_thd.png", f"THD at 12 dB against output swing, the model with parameters "
         f"from {records_corner} ({records_name}) against the transistors' points at 0.6 Vpp"),
        ("datasheet_noise.png", "Input-referred noise density at 12 dB, estimated from .noise"),
        ("datasheet_wakeup.png", f"Differential output and READY during a wake-up at {TYPICAL}"),
    ]
    text = [generated_comment(run, name)]
    for file, caption in entries:
        text.append(f".. figure:: figures/{file}\n   :alt: {caption}\n\n   {caption}. From {name}.")
    return "\n\n".join(text) + "\n"


# Command line

def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--run", required=True, help="sign-off run folder holding spec/values.csv")
    parser.add_argument("--name", required=True, help="the run's name for every table and plot")
    parser.add_argument("--records", required=True, help="CSV of the model's THD (code, output_vpp, thd_db)")
    parser.add_argument("--records-corner", required=True,
                        help="corner whose model parameters made the records")
    parser.add_argument("--records-name", required=True, help="the records' run for the THD plot")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "dawva.toml"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the generated files")
    arguments = parser.parse_args(argv)
    if not arguments.name.strip():
        raise MeasureError("--name must not be empty")
    run_path = Path(arguments.run)
    doc = Path(arguments.doc)

    # Read the configuration and the run
    configuration = read_configuration(arguments.config)
    if TYPICAL not in configuration.corners:
        raise MeasureError(f"{arguments.config}: no corner {TYPICAL}")
    if arguments.records_corner not in configuration.corners:
        raise MeasureError(f"--records-corner {arguments.records_corner} is not a corner of the configuration")
    report(PROGRAM, f"reading {run_path / 'spec' / 'values.csv'}")
    values = read_values(run_path / "spec" / "values.csv", configuration.corners)
    unknown = sorted({value.row for value in values} - {row.name for row in configuration.rows})
    if unknown:
        raise MeasureError(f"{run_path}: rows {', '.join(unknown)} are not in {arguments.config}")

    # Build the tables and plots
    # Nothing is written until every input has been read, so that a failed
    # run leaves the last datasheet whole.
    outputs = {"datasheet_tables.rst": build_tables(configuration, values, Sources(run_path), run_path,
                                                    arguments.name)}
    report(PROGRAM, "drawing the plots")
    plt = pyplot()
    outputs["figures/datasheet_gain.png"] = plot_gain(plt, run_path, arguments.name, configuration.corners)
    outputs["figures/datasheet_thd.png"] = plot_thd(plt, run_path, arguments.name, values, configuration.corners,
                                                    arguments.records, arguments.records_corner,
                                                    arguments.records_name)
    outputs["figures/datasheet_noise.png"] = plot_noise(plt, run_path, arguments.name, configuration.corners)
    outputs["figures/datasheet_wakeup.png"] = plot_wakeup(plt, run_path, arguments.name)
    outputs["datasheet_figures.rst"] = figures_text(run_path, arguments.name, arguments.records_corner,
                                                    arguments.records_name)

    # Write them
    for relative, content in outputs.items():
        path = doc / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
        report(PROGRAM, f"wrote {path}")

if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
