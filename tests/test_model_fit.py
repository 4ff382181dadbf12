"""Tests of the real-number model's parameter fit."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError, read_record
from model import fit

CASES = Path(__file__).parent / "cases" / "model"
F0 = 1e6


def simulate(folder, deck, scale):
    """Run a deck from tests/cases/model in ngspice and read the record it writes."""
    assert shutil.which("ngspice"), "ngspice is needed to write this record"
    shutil.copy(CASES / deck, folder)
    simulation = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    return read_record(folder / deck.replace(".sp", ".txt"), scale=scale)


def first_order_db(frequency, gain, pole_hz):
    return 20 * np.log10(gain * np.abs(fit.one_pole(frequency, pole_hz)))


def sweep(points_per_decade=40, start=10e3, stop=100e6):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * points_per_decade) + 1) / points_per_decade)


def cubic_tone(a3, gain=4.0, amplitude=0.075, pole_hz=6.5e6, phase=0.3, cycles=2, step=1e-9):
    """Input and output of G (x - a3 x^3) through one pole, written out as harmonics."""
    time = np.arange(0, cycles / F0 + step / 2, step)
    theta = 2 * np.pi * F0 * time + phase
    first = gain * (amplitude - 0.75 * a3 * amplitude ** 3) * fit.one_pole(F0, pole_hz)
    third = -gain * a3 * amplitude ** 3 / 4 * fit.one_pole(3 * F0, pole_hz)
    vin = amplitude * np.cos(theta)
    vout = np.real(first * np.exp(1j * theta) + third * np.exp(3j * theta))
    return time, vin, vout


def test_first_order_response_gives_its_gain_and_pole_within_1_percent():
    frequency = sweep()
    reference_db, pole_hz = fit.dominant_pole(frequency, first_order_db(frequency, 4.0, 6.5e6))
    assert reference_db == pytest.approx(20 * math.log10(4.0) - 10 * math.log10(1 + (10e3 / 6.5e6) ** 2), abs=1e-4)
    assert pole_hz == pytest.approx(6.5e6, rel=0.01)


def test_pole_a_decade_higher_reads_a_decade_higher():
    frequency = sweep()
    low = fit.dominant_pole(frequency, first_order_db(frequency, 1.0, 2e6))[1]
    high = fit.dominant_pole(frequency, first_order_db(frequency, 1.0, 20e6))[1]
    assert low == pytest.approx(2e6, rel=0.01)
    assert high == pytest.approx(20e6, rel=0.01)


def test_sweep_that_never_falls_3_db_fails():
    frequency = sweep(stop=1e6)
    with pytest.raises(MeasureError, match="never falls"):
        fit.dominant_pole(frequency, first_order_db(frequency, 4.0, 6.5e6))


def test_value_at_refuses_a_frequency_outside_the_sweep():
    frequency = sweep(stop=1e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        fit.value_at(frequency, np.zeros_like(frequency), 2e6)


@pytest.mark.parametrize("a3", [0.4, 1.4, -0.8])
def test_known_cubic_comes_back_within_1_percent(a3):
    time, vin, vout = cubic_tone(a3)
    found, amplitude = fit.cubic_coefficient(time, vin, vout, F0, 6.5e6)
    assert amplitude == pytest.approx(0.075, rel=1e-4)
    assert found == pytest.approx(a3, rel=0.01)


def test_cubic_ignores_the_pole_only_when_told_the_right_one():
    time, vin, vout = cubic_tone(0.4)
    wrong = fit.cubic_coefficient(time, vin, vout, F0, 60e6)[0]
    assert wrong == pytest.approx(0.4 * abs(fit.one_pole(3 * F0, 6.5e6) / fit.one_pole(F0, 6.5e6)), rel=0.01)


@pytest.mark.parametrize("f0", [1e6, 5e6])
def test_tone_amplitude_on_a_coarse_step_is_exact(f0):
    time = np.arange(0, 5e-6, 1e-9)
    values = 0.25 + 0.3 * np.cos(2 * np.pi * f0 * time + 0.7) + 0.01 * np.cos(6 * np.pi * f0 * time)
    assert fit.tone_amplitude(time, values, f0, 4) == pytest.approx(0.3, rel=1e-6)


def test_tone_amplitude_fails_on_a_record_shorter_than_asked():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError, match="fewer than 4 whole periods"):
        fit.tone_amplitude(time, np.cos(2 * np.pi * 1e6 * time), 1e6, 4)


def test_linear_tone_gives_no_cubic():
    time, vin, vout = cubic_tone(0.0)
    assert abs(fit.cubic_coefficient(time, vin, vout, F0, 6.5e6)[0]) < 1e-6


def test_tone_without_input_fails():
    time = np.arange(0, 2e-6 + 0.5e-9, 1e-9)
    with pytest.raises(MeasureError, match="no fundamental at the input"):
        fit.cubic_coefficient(time, np.zeros_like(time), np.sin(2 * np.pi * F0 * time), F0, 6.5e6)


def test_first_order_simulated_in_ngspice_comes_back_within_1_percent(tmp_path):
    record = simulate(tmp_path, "first_order.sp", "frequency")
    reference_db, pole_hz = fit.dominant_pole(record.scale, record.column("gain_db"))
    assert reference_db == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert pole_hz == pytest.approx(6.5e6, rel=0.01)


def test_cubic_simulated_in_ngspice_comes_back_within_1_percent(tmp_path):
    record = simulate(tmp_path, "cubic_pole.sp", "time")
    found, amplitude = fit.cubic_coefficient(record.time, record.column("vin"),
                                             record.column("vout"), F0, 6.5e6)
    assert amplitude == pytest.approx(0.075, rel=1e-3)
    assert found == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("ac_missing.txt", "no such file"),
    ("ac_garbled.txt", "not numeric"),
    ("ac_cut_row.txt", "fields"),
    ("ac_time_scale.txt", "not 'frequency'"),
    ("ac_nan.txt", "NaN"),
])
def test_missing_or_garbled_simulation_output_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        record = read_record(CASES / case, scale="frequency")
        fit.dominant_pole(record.scale, record.column("gain_db"))
