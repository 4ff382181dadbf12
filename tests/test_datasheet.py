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
ELECTRICAL = f"Electrical characteristics over tt, ss_cold, ff_hot, {NAME}"
PINS = f"Power-down current of each pin over ss_cold, ff_hot, {NAME}"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


def make_run(folder, values_text, cells="cells_extracted.spice"):
    """A run folder holding values.csv, a cells.spice in each bench run's folder and the powerdown logs."""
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
        if bench == "powerdown":
            shutil.copy(CASES / f"powerdown_{where.split()[0]}.log", target / "run.log")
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
    assert len(values) == 51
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
    assert text.count(f", {NAME}\n") == 4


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


def test_row_at_every_code_is_listed_code_by_code(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    code0 = line_of(text, ELECTRICAL, "thd_every_code", "code 0, 0 dB")
    code3 = line_of(text, ELECTRICAL, "thd_every_code", "code 3, 12 dB")
    assert (code0["Min"], code0["Typ"], code0["Max"]) == ("-51.8", "-49.5", "-47.1")
    assert (code3["Min"], code3["Typ"], code3["Max"]) == ("-66.3", "-66.3", "-54.4")


def test_swing_at_several_codes_spans_its_codes_on_one_line(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, ELECTRICAL, "thd_swing")
    assert (line["Condition"], line["Min"], line["Max"]) == ("codes 0 to 3", "0.599", "0.600")


def test_crossing_row_names_its_supply_and_temperature(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    line = line_of(text, f"Fixed-seed mismatch samples, {NAME}", "pm_aux_crossing")
    assert line["Condition"] == "code 0, 0 dB, ff_hot at 1.08 V and 0 C"
    assert (line["Samples"], line["Min"], line["Max"]) == ("2", "65.6 (sample 2)", "83.6 (sample 1)")


def test_every_row_of_the_signoff_configuration_has_a_label():
    configuration = datasheet.read_configuration(ROOT / "signoff" / "dawva.toml")
    assert [row.name for row in configuration.rows if row.name not in datasheet.LABELS] == []


def test_thd_points_take_the_swing_at_the_thd_code():
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    assert datasheet.thd_points(values) == {"tt": (0.5993, -66.3), "ss_cold": (0.5988, -64.0),
                                            "ff_hot": (0.5994, -54.4)}


def test_thd_points_without_the_swing_at_the_thd_code_fail():
    values = [value for value in datasheet.read_values(CASES / "values.csv", CORNERS)
              if value.where != "ss_cold gain_code=3"]
    with pytest.raises(MeasureError, match="no thd_swing at code 3 and ss_cold"):
        datasheet.thd_points(values)


# Power-down current of each pin

def log_with(tmp_path, old, new):
    """The ff_hot powerdown log with one piece of text replaced."""
    text = (CASES / "powerdown_ff_hot.log").read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    return path


def test_pin_line_gives_the_offset_and_each_source():
    line = ("offset -0.03: vdd 0.60282 reference 0.0393112 common_mode 0.0629836 vocm 0.000595324 "
            "clock 0.00153564 pd 0.000201101 gain 0.000401231 uA")
    offset, currents = datasheet.parse_pin_line(line, "case")
    assert offset == -0.03
    assert currents == {"vdd": 0.60282, "reference": 0.0393112, "common_mode": 0.0629836, "vocm": 0.000595324,
                        "clock": 0.00153564, "pd": 0.000201101, "gain": 0.000401231}


def test_pin_log_holds_every_reference_offset():
    runs = datasheet.read_pin_log(CASES / "powerdown_ss_cold.log")
    assert sorted(runs) == [-0.03, 0.0, 0.03]
    assert runs[0.03]["reference"] == 5.58952e-05


@pytest.mark.parametrize("old, new, reason", [
    (" gain 0.000401231 uA\nidd_ua", " gain 0.000401231\nidd_ua", "cannot read 'offset 0: "),
    ("offset 0.03: vdd 0.602789", "offset 0.03: vdd nan", "must be finite magnitudes"),
    ("offset 0.03: vdd 0.602789", "offset 0.03: vdd -0.602789", "must be finite magnitudes"),
    ("reference 0.0393112", "reference 0.03931l2", "an offset or current is not a number"),
    ("reference 0.0393112 common_mode", "common_mode 0.0393112 reference", "cannot read 'offset -0.03: "),
    ("offset -0.03:", "offset -0.05:", "offset -0.05 V is not one of 0, -0.03, 0.03"),
    ("offset -0.03:", "offset 0.03:", "a second line for offset 0.03 V"),
    ("offset -0.03:", "Offset -0.03:", "no line for the reference offset -0.03 V"),
])
def test_garbled_pin_log_fails(tmp_path, old, new, reason):
    with pytest.raises(MeasureError, match=reason):
        datasheet.read_pin_log(log_with(tmp_path, old, new))


def test_missing_pin_log_fails():
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.read_pin_log(CASES / "powerdown_missing.log")


def test_pin_table_gives_each_pins_worst_offset_and_the_row_sum(tmp_path):
    text = tables(make_run(tmp_path, (CASES / "values.csv").read_text()))
    header, *body = table_rows(text, PINS)
    assert header == ["Pin", "Driven by", "ss_cold", "ff_hot", "Limit", "Unit", "Source"]
    lines = {cells[0]: dict(zip(header, cells)) for cells in body}
    assert list(lines) == ["VDD", "IREF", "INP, INN", "VOCM", "CLK", "PD", "G1, G0", "All"]
    assert (lines["VDD"]["ss_cold"], lines["VDD"]["ff_hot"]) == ("0.00288", "0.603")
    assert (lines["IREF"]["ss_cold"], lines["IREF"]["ff_hot"]) == ("0.0000559", "0.0414")
    assert (lines["CLK"]["ss_cold"], lines["CLK"]["ff_hot"]) == ("0.00541", "0.00179")
    assert (lines["All"]["ss_cold"], lines["All"]["ff_hot"]) == ("0.0102", "0.710")
    assert lines["All"]["Driven by"] == "sum of the sources, ``powerdown_pin_current``"
    assert lines["All"]["Limit"] == "at most 1"
    assert (lines["VDD"]["Limit"], lines["VDD"]["Unit"], lines["VDD"]["Source"]) == (" ", "uA", "extracted")


def test_pin_table_without_a_corners_log_fails(tmp_path):
    run = make_run(tmp_path, (CASES / "values.csv").read_text())
    (run / "spec" / "powerdown" / "ff_hot" / "run.log").unlink()
    with pytest.raises(MeasureError, match="ff_hot/run.log: no such file"):
        tables(run)


def test_pin_table_with_an_unparsed_line_fails(tmp_path):
    run = make_run(tmp_path, (CASES / "values.csv").read_text())
    log = run / "spec" / "powerdown" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("pd 9.752E-06", "pd 9.752E-06 extra 1"))
    with pytest.raises(MeasureError, match="ss_cold/run.log:8: cannot read 'offset -0.03: "):
        tables(run)


def test_pin_log_of_another_run_fails(tmp_path):
    text = (CASES / "values.csv").read_text().replace("powerdown_pin_current,ff_hot,0.710207",
                                                      "powerdown_pin_current,ff_hot,0.70853")
    with pytest.raises(MeasureError, match="the worst sum of the pins is 0.710207 uA, but the run's "
                                           "powerdown_pin_current at ff_hot is 0.70853 uA"):
        make_and_tabulate(tmp_path, text)


def test_run_without_the_pin_row_says_so(tmp_path):
    text = "\n".join(line for line in (CASES / "values.csv").read_text().splitlines()
                     if not line.startswith("powerdown_pin_current")) + "\n"
    assert "This run holds no power-down current of the pins, since it has no figure for " \
        "``powerdown_pin_current``." in make_and_tabulate(tmp_path, text)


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
