"""Tests of the windowed spectrum, noise density, SNDR and SFDR."""

import math

import numpy as np
import pytest

from measure.spectrum import noise_density, power_spectrum, tone_figures
from measure.waveform import MeasureError

STEP = 1e-9
DENSITY = 50e-9
F0 = 1e6
AMPLITUDE = 0.3


def white(samples, density=DENSITY, seed=1):
    """Time and white noise of a one-sided density, sampled every STEP."""
    rng = np.random.default_rng(seed)
    time = STEP * np.arange(samples)
    return time, rng.normal(0.0, density / math.sqrt(2 * STEP), samples)


def sine(time, frequency=F0, amplitude=AMPLITUDE, phase=0.4):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_white_noise_density_comes_back_within_6_percent():
    time, noise = white(2 ** 20)
    spectrum = power_spectrum(time, noise, 2 ** 20)
    assert noise_density(spectrum, 2e6, 4e6) == pytest.approx(DENSITY, rel=0.06)


def test_density_over_2_20_samples_spreads_by_less_than_2_5_percent():
    estimates = []
    for seed in range(10):
        time, noise = white(2 ** 20, seed=seed)
        estimates.append(noise_density(power_spectrum(time, noise, 2 ** 20), 2e6, 4e6, F0))
    estimates = np.array(estimates) / DENSITY
    print(f"mean {estimates.mean():.4f}, sigma {estimates.std(ddof=1):.4f}")
    assert estimates.mean() == pytest.approx(1.0, abs=0.02)
    assert estimates.std(ddof=1) < 0.025


def test_tone_and_harmonics_are_left_out_of_the_density():
    time, noise = white(2 ** 20)
    values = noise + sine(time)
    for order in (2, 3, 4):
        values += sine(time, order * F0, AMPLITUDE * 1e-2, phase=order)
    spectrum = power_spectrum(time, values, 2 ** 20)
    assert noise_density(spectrum, 2e6, 4e6, tone_hz=F0) == pytest.approx(DENSITY, rel=0.06)
    assert noise_density(spectrum, 2e6, 4e6) > 10 * DENSITY


def test_record_too_short_for_the_band_fails():
    time, noise = white(2 ** 12)
    spectrum = power_spectrum(time, noise, 2 ** 12)
    with pytest.raises(MeasureError, match="lengthen the record"):
        noise_density(spectrum, 2e6, 4e6, tone_hz=F0)


def test_more_samples_than_the_record_holds_fails():
    time, noise = white(1000)
    with pytest.raises(MeasureError, match="fewer than the 1024 requested"):
        power_spectrum(time, noise, 1024)


def test_uneven_time_steps_fail():
    time, noise = white(4096)
    time[2000:] += 0.3 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        power_spectrum(time, noise, 4096)


def test_band_beyond_the_spectrum_fails():
    time, noise = white(4096)
    spectrum = power_spectrum(time, noise, 4096)
    with pytest.raises(MeasureError, match="beyond the spectrum"):
        noise_density(spectrum, 100e6, 600e6)


def test_tone_between_bins_keeps_its_mean_square():
    time, noise = white(2 ** 16, density=1e-12)
    spectrum = power_spectrum(time, sine(time, 1.0037e6) + noise, 2 ** 16)
    figures = tone_figures(spectrum, 1.0037e6)
    assert figures.signal_power == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-3)


def test_sndr_of_a_tone_in_white_noise_over_the_whole_band_and_5_mhz():
    time, noise = white(2 ** 20)
    spectrum = power_spectrum(time, sine(time) + noise, 2 ** 20)
    noise_power = DENSITY ** 2 / (2 * STEP)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / noise_power)
    assert tone_figures(spectrum, F0).sndr_db == pytest.approx(expected, abs=0.1)

    # Allow for the spread of about 0.15 dB over the 5 MHz band's bins
    in_band = 10 * math.log10(AMPLITUDE ** 2 / 2 / (DENSITY ** 2 * 5e6))
    assert tone_figures(spectrum, F0, 5e6).sndr_db == pytest.approx(in_band, abs=0.5)


def test_sfdr_finds_a_spur_70_db_down_and_its_frequency():
    time, noise = white(2 ** 18, density=1e-10)
    values = sine(time) + sine(time, 7.3e6, AMPLITUDE * 10 ** (-70 / 20)) + noise
    figures = tone_figures(power_spectrum(time, values, 2 ** 18), F0)
    assert figures.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert figures.spur_hz == pytest.approx(7.3e6, abs=5e3)


def test_band_edge_below_the_tone_fails():
    time, noise = white(4096)
    spectrum = power_spectrum(time, sine(time) + noise, 4096)
    with pytest.raises(MeasureError, match="do not fit"):
        tone_figures(spectrum, F0, 0.5e6)
