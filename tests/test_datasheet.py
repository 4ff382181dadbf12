"""Tests of the datasheet generator's readers and tables."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "config.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
NAME = "test run"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


def make_run(folder, values_text, cells="cells_extracted.spice"):
    """A run folder holding values.csv and a cells.spice in each bench run's folder."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values_text)
    configuration = datasheet.read_configuration(CONFIG)
    benches = {row.name: row.bench for row in configuration.rows}
    template = (CASES / cells).read_text().splitlines(keepends=True)[1:]
    for line in values_text.splitlines()[1:]:
        row, where = line.split(",")[:2]
        bench = benches[row]
        target = datasheet.run_folder(folder, bench, where)
        target.mkdir(parents=True, exist_ok=True)
        body = [] if bench == "logic" else template
        (target / "cells.spice").write_text(f"* The cells of bench {bench}\n" + "".join(body))
    return folder


def tables(run):
    configuration = datasheet.read_configuration(CONFIG)
    values = datasheet.read_values(run / "spec" / "values.csv", configuration.corners)
    return datasheet.build_tables(configuration, values, datasheet.Sources(run), run, NAME)


def make_and_tabulate(folder, text):
    return tables(make_run(folder, text))


def table_rows(text, title):
    """Rows of one generated list-table as lists of cell texts."""
    lines = text.split(f".. list-table:: {title}")[1].split("\n.. ")[0].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def line_of(text, title, row, condition=None):
    header, *body = table_rows(text, title)
    for cells in body:
        assert len(cells) == len(header), f"{title}: a line of {len(cells)} cells under {len(header)} headings"
        found = dict(zip(header, cells))
        if f"``{row}``" in found["Row"] and (condition is None or found["Condition"] == condition):
            return found
    raise AssertionError(f"no line of {row} in {title}")


def swapped_values(first, second):
    """The case's values with the figures of two wheres of one row exchanged."""
    lines = (CASES / "values.csv").read_text().splitlines()
    picked = {index: line for index, line in enumerate(lines) if line.split(",")[1] in (first, second)
              and line.startswith("gain_error,")}
    (a, line_a), (b, line_b) = picked.items()
    fields_a, fields_b = line_a.split(","), line_b.split(",")
    fields_a[2], fields_b[2] = fields_b[2], fields_a[2]
    lines[a], lines[b] = ",".join(fields_a), ",".join(fields_b)
    return "\n".join(lines) + "\n"


# Where fields

def test_where_gives_corner_at_values_and_sample():
    corner, at, sample = datasheet.parse_where("ss_cold gain_code=3 sample 4", CORNERS, "case")
    assert (corner, at, sample) == ("ss_cold", (("gain_code", "3"),), 4)


def test_where_with_a_corner_alone_has_no_at_values_and_no_sample():
    assert datasheet.parse_where("ff_hot", CORNERS, "case") == ("ff_hot", (), None)


@pytest.mark.parametrize("where, reason", [
    ("typical gain_code=3", "does not start with a corner"),
    ("", "does not start with a corner"),
    ("tt gain_code", "cannot read 'gain_code'"),
    ("tt sample x", "cannot read 'sample'"),
    ("tt sample 3 gain_code=3", "cannot read 'gain_code=3'"),
])
def test_where_that_cannot_be_read_fails(where, reason):
    with pytest.raises(MeasureError, match=reason):
        datasheet.parse_where(where, CORNERS, "case")


def test_run_folder_follows_signoff_naming():
    folder = datasheet.run_folder(Path("run"), "ac", "ss_cold gain_code=3 sample 30")
    assert folder == Path("run/spec/ac/ss_cold_gain_code_3_sample_30")


# values.csv

def test_values_table_is_read_line_by_line():
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    assert len(values) == 36
    assert values[7] == datasheet.Value("gain_error_mismatch", "ss_cold gain_code=3 sample 2", "ss_cold",
                                        (("gain_code", "3"),), 2, -0.193, "dB")


@pytest.mark.parametrize("case, reason", [
    ("values_wrong_header.csv", "the header is not"),
    ("values_cut_row.csv", "4 fields, the header has 5"),
    ("values_nan.csv", "not finite"),
    ("values_not_a_number.csv", "is not a number"),
    ("values_unknown_corner.csv", "does not start with a corner"),
    ("values_header_only.csv", "no values"),
    ("values_empty.csv", "the header is not"),
    ("values_missing.csv", "no such file"),
])
def test_garbled_values_table_fails(case, reason):
    with pytest.raises(MeasureError, match=reason):
        datasheet.read_values(CASES / case, CORNERS)


# cells.spice

def test_extracted_cell_makes_the_source_extracted():
    assert datasheet.cells_source(CASES / "cells_extracted.spice", "ac") == "extracted"


def test_schematic_cells_make_the_source_schematic():
    assert datasheet.cells_source(CASES / "cells_schematic.spice", "ac") == "schematic"


def test_logic_bench_without_cells_is_the_rtl():
    assert datasheet.cells_source(CASES / "cells_none.spice", "logic") == "RTL, Icarus"


def test_other_bench_without_cells_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench noise\n")
    with pytest.raises(MeasureError, match="simulates no cell"):
        datasheet.cells_source(cells, "noise")


def test_cells_of_another_bench_fail():
    with pytest.raises(MeasureError, match="cells header of bench thd"):
        datasheet.cells_source(CASES / "cells_extracted.spice", "thd")


def test_missing_cells_file_fails():
    with pytest.raises(MeasureError, match="netlist that ran is unknown"):
        datasheet.cells_source(CASES / "cells_missing.spice", "ac")


# Records of the model

def test_records_keep_code_3_by_increasing_swing():
    assert datasheet.read_records(CASES / "records.csv") == [(0.2, -85.6), (0.4, -73.6), (0.6, -66.5)]


@pytest.mark.parametrize("case, reason", [
    ("records_no_thd.csv", "no column thd_db"),
    ("records_cut_row.csv", "does not have the header's fields"),
    ("records_not_a_number.csv", "not a code and two numbers"),
    ("records_unknown_code.csv", "code 5 is not one of 0 to 3"),
    ("records_one_point.csv", "1 records at code 3"),
    ("records_repeated_swing.csv", "a swing appears twice"),
    ("records_infinite.csv", "must be finite"),
    ("values_empty.csv", "no column code, output_vpp, thd_db"),
    ("records_missing.csv", "no such file"),
])
def test_garbled_records_fail(case, reason):
    with pytest.raises(MeasureError, match=reason):
        datasheet.read_records(CASES / case)


# Tables

def test_number_keeps_three_significant_digits():
    assert [datasheet.number(value) for value in (5.56452, -0.0900585, 0.59882, 76.789, -46, 68.0, 0)] == \
        ["5.56", "-0.0901", "0.599", "76.8", "-46", "68", "0"]


def test_tables_begin_with_the_generated_comment_and_name_the_run(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    assert text.startswith(".. Generated by scripts/datasheet.py from the run folder")
    assert text.count(f", {NAME}\n") == 3


def test_gain_error_is_listed_code_by_code_with_min_typical_and_max(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    title = f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}"
    code0 = line_of(text, title, "gain_error", "code 0, 0 dB")
    code3 = line_of(text, title, "gain_error", "code 3, 12 dB")
    assert (code0["Min"], code0["Typ"], code0["Max"]) == ("-0.0900", "-0.0800", "0.0250")
    assert (code3["Min"], code3["Typ"], code3["Max"]) == ("-0.0510", "-0.0130", "0.0270")
    assert code0["Limit"] == "-0.5 to 0.5"
    assert code0["Source"] == "extracted"


@pytest.mark.parametrize("first, second, low, high", [
    ("ss_cold gain_code=0", "ff_hot gain_code=0", "-0.0900", "0.0250"),
    ("tt gain_code=0", "ff_hot gain_code=0", "-0.0900", "0.0250"),
])
def test_min_and_max_follow_the_values_in_either_order(tmp_path, first, second, low, high):
    text = tables(make_run(tmp_path, swapped_values(first, second)))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "gain_error",
                   "code 0, 0 dB")
    assert (line["Min"], line["Max"]) == (low, high)


def test_row_and_its_stretch_goal_share_one_line(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "thd")
    assert line["Row"] == "``thd``, ``thd_stretch``"
    assert line["Limit"] == "at most -46 (stretch at most -52)"
    assert (line["Min"], line["Typ"], line["Max"]) == ("-66.3", "-66.3", "-54.4")


def test_row_with_several_values_a_code_spans_its_codes_on_one_line(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "pm_aux")
    assert line["Condition"] == "codes 0 to 3"
    assert (line["Min"], line["Typ"], line["Max"]) == ("60.1", "61.9 to 75.1", "78.3")


def test_row_at_typical_alone_leaves_out_other_corners(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "active_power")
    assert (line["Min"], line["Typ"], line["Max"]) == (" ", "1.18", " ")
    assert line["Condition"] == "tt only"


def test_model_row_has_the_model_as_its_source(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "model_agreement")
    assert line["Source"] == "model"


def test_schematic_run_is_called_schematic(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text(), cells="cells_schematic.spice"))
    line = line_of(text, f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}", "thd_swing")
    assert line["Source"] == "schematic"


@pytest.mark.parametrize("order", [(0.162, -0.193, 0.087), (0.087, 0.162, -0.193)])
def test_mismatch_row_gives_min_and_max_with_their_samples(tmp_path, order):
    lines = [line for line in (CASES / "values.csv").read_text().splitlines()
             if not line.startswith("gain_error_mismatch,")]
    lines += [f"gain_error_mismatch,ss_cold gain_code=3 sample {sample},{value},dB,schematic"
              for sample, value in enumerate(order, start=1)]
    line = line_of(make_and_tabulate(tmp_path, "\n".join(lines) + "\n"),
                   f"Fixed-seed mismatch samples, {NAME}", "gain_error_mismatch")
    assert line["Min"] == f"-0.193 (sample {order.index(-0.193) + 1})"
    assert line["Max"] == f"0.162 (sample {order.index(0.162) + 1})"
    assert line["Condition"] == "code 3, 12 dB, ss_cold only"


def test_mismatch_row_short_of_samples_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "values.csv").read_text().splitlines()
                     if "sample 3" not in line) + "\n"
    with pytest.raises(MeasureError, match="2 samples at ss_cold, the row asks for 3"):
        make_and_tabulate(tmp_path, text)


def test_sequencer_check_comes_from_the_rtl(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Sequencer checks, {NAME}", "logic_failures")
    assert (line["Value"], line["Limit"], line["Source"]) == ("0", "at most 0", "RTL, Icarus")


def test_rows_without_values_are_named(tmp_path):
    text = "\n".join(line for line in (CASES / "values.csv").read_text().splitlines()
                     if not line.startswith("model_agreement")) + "\n"
    assert "This run holds no figure for the electrical rows ``model_agreement``." in \
        make_and_tabulate(tmp_path, text)


def test_missing_run_folder_fails(tmp_path):
    run = make_run(tmp_path, (CASES / "values.csv").read_text())
    shutil.rmtree(run / "spec" / "thd" / "ff_hot")
    with pytest.raises(MeasureError, match="no such run folder for thd at 'ff_hot'"):
        tables(run)


# Command line

def test_run_without_values_fails_with_a_message(tmp_path, capsys):
    status = datasheet.run(datasheet.PROGRAM, datasheet.main, [
        "--run", str(tmp_path), "--name", NAME, "--records", str(CASES / "records.csv"),
        "--records-corner", "tt", "--records-name", "make records on a test", "--config", str(CONFIG), "--doc", str(tmp_path / "doc")])
    assert status == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_row_not_in_the_configuration_fails(tmp_path, capsys):
    run = make_run(tmp_path, (CASES / "values.csv").read_text())
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("bandwidth,tt gain_code=3,6.5,MHz,schematic\n")
    status = datasheet.run(datasheet.PROGRAM, datasheet.main, [
        "--run", str(run), "--name", NAME, "--records", str(CASES / "records.csv"),
        "--records-corner", "tt", "--records-name", "make records on a test", "--config", str(CONFIG), "--doc", str(tmp_path / "doc")])
    assert status == 1
    assert "rows bandwidth are not in" in capsys.readouterr().err
