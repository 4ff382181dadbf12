"""Tests of the resistance-extraction study's summary."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "resistance_summary"
CONFIG = ROOT / "studies" / "dawva_resistance.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

specification = importlib.util.spec_from_file_location(
    "resistance_summary", ROOT / "scripts" / "resistance_summary.py")
summary = importlib.util.module_from_spec(specification)
specification.loader.exec_module(summary)


def make_run(folder, values_text, log_text=None, corners=CORNERS):
    """A run folder with values.csv and the wiring bench's log at each corner."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values_text)
    log_text = log_text or (CASES / "wiring_command.log").read_text()
    for corner in corners:
        (spec / "wiring" / corner).mkdir(parents=True)
        (spec / "wiring" / corner / "command.log").write_text(log_text)
    return folder


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def row_line(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


def test_run_within_every_limit_passes(tmp_path, capsys):
    run = make_run(tmp_path / "run", (CASES / "values.csv").read_text())
    status = summary.run(summary.PROGRAM, summary.main, ["--config", str(CONFIG), "--run", str(run)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "Every row of the study holds at every corner." in out


def test_worst_value_of_each_corner_is_printed_with_its_code(tmp_path):
    run = make_run(tmp_path / "run", (CASES / "values.csv").read_text())
    lines, misses = summary.summarise(CONFIG, run)
    assert misses == []
    assert row_line(lines, "gain_error").split()[-9:] == [
        "-0.312", "code", "0", "0.421", "code", "2", "-0.183", "code", "3"]
    assert row_line(lines, "output_common_mode").split()[-9:] == [
        "-8.70", "code", "3", "3.30", "code", "1", "19.1", "code", "2"]
    assert row_line(lines, "thd").split()[-3:] == ["-55.2", "-58.9", "-47.3"]


def test_wiring_figures_are_printed_for_each_corner_from_its_own_log(tmp_path):
    run = make_run(tmp_path / "run", (CASES / "values.csv").read_text())
    log = run / "spec" / "wiring" / "ff_hot" / "command.log"
    log.write_text(edited(log.read_text(), "source_resistance_p_ohm = 10", "source_resistance_p_ohm = 1.5"))
    lines, _ = summary.summarise(CONFIG, run)
    assert row_line(lines, "source_resistance_p_ohm").split()[1:] == ["10", "10", "1.50"]
    assert row_line(lines, "source_resistance_ratio_a_n").split()[1:] == ["20", "20", "20"]


def test_each_missed_limit_is_named_and_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", (CASES / "values_missed.csv").read_text())
    lines, misses = summary.summarise(CONFIG, run)
    print("\n".join(misses))
    assert len(misses) == 3
    assert misses[0].startswith("gain_error at ss_cold: -0.622 dB at code 1, limit -0.5 to 0.5 dB")
    assert misses[1].startswith("output_common_mode at ff_hot: 23.5 mV at code 3, limit -20 to 20 mV")
    assert misses[2] == "thd at tt: -44.1 dB, limit at most -46 dB"
    status = summary.run(summary.PROGRAM, summary.main, ["--config", str(CONFIG), "--run", str(run)])
    captured = capsys.readouterr()
    assert status == 1
    assert "3 of the study's limits missed" in captured.err


@pytest.mark.parametrize("first, second", [("-0.45", "0.40"), ("0.40", "-0.45")])
def test_worst_is_the_value_nearest_its_limit_in_either_order(tmp_path, first, second):
    text = (CASES / "values.csv").read_text()
    text = edited(text, "gain_error,tt gain_code=0,-0.312", f"gain_error,tt gain_code=0,{first}")
    text = edited(text, "gain_error,tt gain_code=1,-0.284", f"gain_error,tt gain_code=1,{second}")
    lines, misses = summary.summarise(CONFIG, make_run(tmp_path / "run", text))
    code = "0" if first == "-0.45" else "1"
    assert row_line(lines, "gain_error").split()[5:8] == ["-0.450", "code", code]
    assert misses == []


def test_thd_picks_the_highest_value():
    rows = {row.name: row for row in summary.datasheet.read_configuration(CONFIG).rows}
    values = [summary.datasheet.Value("thd", "tt", "tt", (), None, level, "dB") for level in (-60.0, -47.0)]
    assert summary.worst(rows["thd"], values).value == -47.0
    assert summary.worst(rows["thd"], values[::-1]).value == -47.0
    assert summary.margin(rows["thd"], -47.0) == pytest.approx(1.0)
    assert summary.margin(rows["thd"], -44.1) == pytest.approx(-1.9)


@pytest.mark.parametrize("old, new, reason", [
    ("gain_error,ff_hot gain_code=2,0.052,dB,schematic\n", "", "gain_error at ff_hot: 3 values"),
    ("thd,ss_cold,-58.9,dB,schematic\n", "", "thd at ss_cold: 0 values"),
    ("output_common_mode,tt gain_code=1,-8.5,mV", "output_common_mode,tt gain_code=0,-8.5,mV",
     "output_common_mode at tt: 4 values"),
    ("thd,ff_hot,-47.3,dB", "thd,ff_hot,-47.3,mV", "thd at 'ff_hot' is in mV"),
    ("gain_error,tt gain_code=3,-0.207,dB", "gain_error,tt gain_code=3,low,dB", "is not a number"),
    ("thd,tt,-55.2,dB", "thd,tt sample 1,-55.2,dB", "is a mismatch sample"),
])
def test_missing_or_garbled_values_fail(tmp_path, old, new, reason):
    text = edited((CASES / "values.csv").read_text(), old, new)
    with pytest.raises(MeasureError, match=reason):
        summary.summarise(CONFIG, make_run(tmp_path / "run", text))


def test_missing_wiring_run_fails(tmp_path):
    run = make_run(tmp_path / "run", (CASES / "values.csv").read_text())
    shutil.rmtree(run / "spec" / "wiring" / "ss_cold")
    with pytest.raises(MeasureError, match="no such run folder"):
        summary.summarise(CONFIG, run)


def test_missing_wiring_figure_fails(tmp_path):
    log = edited((CASES / "wiring_command.log").read_text(), "drain_drop_b_mv = 0.25\n", "")
    run = make_run(tmp_path / "run", (CASES / "values.csv").read_text(), log)
    with pytest.raises(MeasureError, match="0 lines print drain_drop_b_mv"):
        summary.summarise(CONFIG, run)


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        summary.summarise(CONFIG, tmp_path)


def test_configuration_without_a_study_row_fails(tmp_path):
    config = tmp_path / "study.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(MeasureError, match="no row gain_error, output_common_mode, thd"):
        summary.summarise(config, tmp_path)
