#!/usr/bin/env python3
"""Summary of the resistance-extraction study by corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for place in (ROOT, ROOT / "scripts"):
    if str(place) not in sys.path:
        sys.path.insert(0, str(place))

import datasheet  # noqa: E402
import mismatch_breakdown  # noqa: E402
from measure.waveform import MeasureError, report, run  # noqa: E402
from measure.wiring import figure_names  # noqa: E402

PROGRAM = "resistance_summary"
CONFIG = "studies/dawva_resistance.toml"
RUN = "build/signoff/dawva_resistance"
WIRING_BENCH = "wiring"
WIRING_LOG = "command.log"

# Rows that the study holds, in the order printed
ROWS = ("gain_error", "output_common_mode", "thd")


def margin(row, value):
    """Distance of a value inside the row's nearer limit, negative outside it."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    if not distances:
        raise MeasureError(f"row {row.name} has no limit")
    return min(distances)


def worst(row, values):
    """The value with the least margin to the row's limits."""
    return min(values, key=lambda value: margin(row, value.value))


def study_rows(configuration):
    """The study's rows by name, each present once."""
    found = {}
    for row in configuration.rows:
        if row.name in ROWS:
            if row.name in found:
                raise MeasureError(f"row {row.name} appears twice in the configuration")
            found[row.name] = row
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise MeasureError(f"the configuration has no row {', '.join(missing)}")
    return found


def corner_values(row, values, corner):
    """A row's values at one corner, one for each code where the row is listed by code."""
    mine = [value for value in values if value.row == row.name and value.corner == corner]
    for value in mine:
        if value.sample is not None:
            raise MeasureError(f"{row.name} at '{value.where}' is a mismatch sample, "
                               "and the study runs none")
        if value.unit != row.unit:
            raise MeasureError(f"{row.name} at '{value.where}' is in {value.unit}, the row in {row.unit}")

    # Check the codes
    if row.name in datasheet.ROWS_BY_CODE:
        expected = [(("gain_code", str(code)),) for code in datasheet.CODES]
    else:
        expected = [()]
    found = sorted(value.at for value in mine)
    if found != sorted(expected):
        wanted = ", ".join(" ".join(f"{key}={text}" for key, text in at) or "one value" for at in expected)
        raise MeasureError(f"{row.name} at {corner}: {len(mine)} values, expected {wanted}")
    return mine


def wiring_figures(run_path, corner):
    """Every figure of the wiring bench at one corner, from its log."""
    log = datasheet.corner_folder(run_path, WIRING_BENCH, corner) / WIRING_LOG
    figures = {}
    for name in figure_names():
        try:
            figures[name] = mismatch_breakdown.read_echo(log, name)
        except mismatch_breakdown.BreakdownError as error:
            raise MeasureError(str(error)) from None
    return figures


def where_text(value):
    codes = [text for key, text in value.at if key == "gain_code"]
    return f"code {codes[0]}" if codes else ""


def summarise(config, run_path, corners=None):
    """The summary's lines and the misses, one line each."""
    configuration = datasheet.read_configuration(config)
    corners = corners or configuration.corners
    unknown = [corner for corner in corners if corner not in configuration.corners]
    if unknown:
        raise MeasureError(f"{config}: no corner {', '.join(unknown)}")
    rows = study_rows(configuration)
    values = datasheet.read_values(Path(run_path) / "spec" / "values.csv", configuration.corners)

    # Judge the rows at each corner
    lines = [f"{'row':<20} {'limit':<16} " + " ".join(f"{corner:>20}" for corner in corners)]
    misses = []
    for name in ROWS:
        row = rows[name]
        cells = []
        for corner in corners:
            chosen = worst(row, corner_values(row, values, corner))
            met = margin(row, chosen.value) >= 0
            cells.append(f"{datasheet.number(chosen.value)} {where_text(chosen)}".strip()
                         + ("" if met else " !"))
            if not met:
                where = f" at {where_text(chosen)}" if where_text(chosen) else ""
                misses.append(f"{name} at {corner}: {chosen.value:g} {row.unit}{where}, "
                              f"limit {datasheet.limit_text(row)} {row.unit}")
        limit = f"{datasheet.limit_text(row)} {row.unit}"
        lines.append(f"{name:<20} {limit:<16} " + " ".join(f"{cell:>20}" for cell in cells))
    lines.append("Each cell gives the corner's worst value, over the four gain codes where the row has "
                 "them, and ! marks a miss.")

    # List the wiring figures
    wiring = {corner: wiring_figures(run_path, corner) for corner in corners}
    lines += ["", f"{'wiring figure':<37} " + " ".join(f"{corner:>20}" for corner in corners)]
    for name in figure_names():
        lines.append(f"{name:<37} "
                     + " ".join(f"{datasheet.number(wiring[corner][name]):>20}" for corner in corners))
    return lines, misses


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="the study's configuration")
    parser.add_argument("--run", default=RUN, help="the out folder of its signoff sim run")
    parser.add_argument("--corners", help="comma-separated corners, all of the configuration's by default")
    options = parser.parse_args(argv)

    # Read the run
    report(PROGRAM, f"reading {options.run} against {options.config}")
    corners = options.corners.split(",") if options.corners else None
    lines, misses = summarise(ROOT / options.config, ROOT / options.run, corners)
    print(f"Resistance-extraction study in {options.run}\n", flush=True)
    print("\n".join(lines), flush=True)

    # Name every miss
    if misses:
        print("\nMissed:\n" + "\n".join(f"  {miss}" for miss in misses), flush=True)
        raise MeasureError(f"{len(misses)} of the study's limits missed")
    print("\nEvery row of the study holds at every corner.", flush=True)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
