"""Tests of the model records' parameter file and cubic harmonics."""

import math

import pytest

from measure.waveform import MeasureError
from model.records import PARAMETER_NAMES, harmonics_of, input_for, read_parameters


def parameter_text(**changes):
    values = {name: 1e-7 if name.startswith(("NOISE", "SETTLE")) else 1.0 for name in PARAMETER_NAMES}
    values.update({f"POLE_HZ_{code}": 10e6 for code in range(4)})
    values.update(changes)
    return "".join(f"{name} = {value:.9g}\n" for name, value in values.items())


def test_parameter_file_of_the_model_bench_is_read_whole(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(parameter_text(GAIN_3=4.01195758, A3=0.364830912))
    parameters = read_parameters(path)
    assert sorted(parameters) == sorted(PARAMETER_NAMES)
    assert parameters["GAIN_3"] == 4.01195758
    assert parameters["A3"] == 0.364830912


@pytest.mark.parametrize("text, message", [
    (parameter_text().replace("A3 = 1\n", ""), "no A3"),
    (parameter_text() + "A3 = 2\n", "given twice"),
    (parameter_text() + "GAIN_4 = 2\n", "not a model parameter"),
    (parameter_text().replace("GAIN_1 = 1", "GAIN_1 1"), "not a model parameter"),
    (parameter_text().replace("GAIN_1 = 1", "GAIN_1 = one"), "no number for GAIN_1"),
    (parameter_text().replace("GAIN_1 = 1", "GAIN_1 = nan"), "not finite"),
])
def test_broken_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_parameters(tmp_path / "model_parameters.txt")


def test_cubic_harmonics_follow_the_gain_pole_and_third_order_term():
    parameters = {"GAIN_3": 4.0, "POLE_HZ_3": 1e6, "A3": 0.4}
    first, third = harmonics_of(parameters, 3, 0.1)
    assert first == pytest.approx(4.0 * (0.1 - 0.75 * 0.4e-3) / math.sqrt(2))
    assert third == pytest.approx(4.0 * 0.4e-3 / 4 / math.sqrt(10))


def test_input_for_an_output_divides_by_gain_and_pole():
    parameters = {"GAIN_0": 2.0, "POLE_HZ_0": 1e6}
    assert input_for(parameters, 0, 0.6) == pytest.approx(0.3 / 2.0 * math.sqrt(2))
