"""Tests of the real-number model's equations in Icarus."""

import math
import shutil

import numpy as np
import pytest

from model import fit
from model.icarus import simulate

PARAMETERS = {
    "GAIN_0": 1.0, "GAIN_1": 1.5, "GAIN_2": 2.5, "GAIN_3": 4.0,
    "POLE_HZ_0": 20e6, "POLE_HZ_1": 15e6, "POLE_HZ_2": 10e6, "POLE_HZ_3": 5e6,
    "A3": 0.0, "NOISE_DENSITY": 0.0, "SETTLE_S": 100e-9,
}


def model_gain(folder, frequency, amplitude, **changes):
    """Gain in dB of the model at code 3 for a tone of peak differential amplitude."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed to run the model"
    overrides = dict(PARAMETERS, CODE=3, TONE_HZ=frequency, TONE_AMPLITUDE=amplitude,
                     RECORD_CYCLES=4, **changes)
    record = simulate(folder, "dawva_tone_tb", overrides)
    return fit.gain_db(fit.tone_amplitude(record.time, record.column("vout"), frequency, 4), amplitude)


def test_gain_at_the_pole_is_3_db_down(tmp_path):
    gain = model_gain(tmp_path, 5e6, 0.01)
    assert gain == pytest.approx(20 * math.log10(4.0) - 10 * math.log10(2), abs=0.02)


def test_gain_a_decade_below_the_pole_is_flat(tmp_path):
    gain = model_gain(tmp_path, 0.5e6, 0.01)
    assert gain == pytest.approx(20 * math.log10(4.0 / math.hypot(1, 0.1)), abs=0.01)


@pytest.mark.parametrize("a3", [10.0, -10.0])
def test_cubic_term_compresses_for_positive_a3_and_expands_for_negative(tmp_path, a3):
    amplitude = 0.1
    small = model_gain(tmp_path / "small", 0.5e6, amplitude, A3=0.0)
    large = model_gain(tmp_path / "large", 0.5e6, amplitude, A3=a3)
    expected = 20 * math.log10(1 - 0.75 * a3 * amplitude ** 2)
    assert large - small == pytest.approx(expected, rel=0.01)
    assert np.sign(large - small) == -np.sign(a3)
