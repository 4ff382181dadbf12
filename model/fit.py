"""Parameters of the real-number model from transistor simulations."""

import math

import numpy as np

from measure.thd import harmonic_phasors
from measure.waveform import MeasureError

# Half power, the -3 dB point of one pole
HALF_POWER_DB = 10 * math.log10(2)


def check_sweep(frequency, values, name):
    """Refuse a sweep that is too short, not increasing or not finite."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError(f"{name}: needs at least two points with one value each")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequency must be positive and increasing")
    return frequency, values


def value_at(frequency, values, at_hz, name="sweep"):
    """Value of a sweep at one frequency, interpolated in log frequency."""
    frequency, values = check_sweep(frequency, values, name)
    if not frequency[0] * (1 - 1e-9) <= at_hz <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{name}: {at_hz:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    return float(np.interp(math.log10(at_hz), np.log10(frequency), values))


def dominant_pole(frequency, gain_db, reference_hz=10e3):
    """Gain at reference_hz in dB and the first frequency 3.01 dB below it."""

    # Take the reference gain
    reference_db = value_at(frequency, gain_db, reference_hz, "gain sweep")
    frequency, gain_db = check_sweep(frequency, gain_db, "gain sweep")

    # Find the first point below half power beyond the reference
    droop = gain_db - reference_db + HALF_POWER_DB
    beyond = np.flatnonzero((frequency > reference_hz) & (droop < 0))
    if beyond.size == 0:
        raise MeasureError(
            f"gain sweep: never falls {HALF_POWER_DB:.2f} dB below its {reference_hz:g} Hz value"
            f" up to {frequency[-1]:g} Hz"
        )
    last = int(beyond[0])
    if frequency[last - 1] < reference_hz:
        raise MeasureError("gain sweep: falls below half power right at the reference")

    # Interpolate the crossing in log frequency
    low, high = math.log10(frequency[last - 1]), math.log10(frequency[last])
    fraction = droop[last - 1] / (droop[last - 1] - droop[last])
    return reference_db, 10 ** (low + fraction * (high - low))


def one_pole(frequency_hz, pole_hz):
    """Complex response of one pole of unit gain."""
    return 1.0 / (1.0 + 1j * np.asarray(frequency_hz) / pole_hz)


def cubic_coefficient(time, vin, vout, f0, pole_hz, cycles=2):
    """a3 of out = G (x - a3 x^3) before one pole, from a tone's first and third harmonics.

    Returns a3 in 1/V^2 and the input's peak amplitude. The third harmonic is
    taken back through the pole to the nonlinearity, and its sign follows
    its phase against the fundamental, so an expansive curve gives a3 < 0.
    """

    # Take the phasors of input and output
    vin_phasors = harmonic_phasors(time, vin, f0, cycles, harmonics=3)
    vout_phasors = harmonic_phasors(time, vout, f0, cycles, harmonics=3)
    amplitude = float(abs(vin_phasors[0]))
    if not amplitude > 0:
        raise MeasureError("tone: no fundamental at the input")
    if not abs(vout_phasors[0]) > 0:
        raise MeasureError("tone: no fundamental at the output")

    # Refer both harmonics to the nonlinearity's input phase
    first = vout_phasors[0] / (one_pole(f0, pole_hz) * vin_phasors[0])
    third = vout_phasors[2] / (one_pole(3 * f0, pole_hz) * vin_phasors[0] ** 3)
    ratio = third / first

    # Solve x - a3 x^3 for a3
    # The fundamental carries a3's compression, 3/4 a3 A^2, so
    # third / first = -a3 / (4 (1 - 3/4 a3 A^2)).
    rho = math.copysign(abs(ratio), ratio.real)
    return -4 * rho / (1 - 3 * amplitude ** 2 * rho), amplitude


def tone_amplitude(time, values, f0, cycles):
    """Peak amplitude at f0 over the last whole cycles, by a least-squares fit on the samples.

    The fit needs no resampling, so it holds for a record whose step is
    coarse against f0, as long as the window holds more samples than the
    three unknowns.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = time[-1] - cycles / f0
    if cycles < 1 or start < time[0] - 1e-9 / f0:
        raise MeasureError(f"record holds fewer than {cycles} whole periods of {f0:g} Hz")
    window = time > start + 1e-6 / f0
    if np.count_nonzero(window) < 8 * cycles:
        raise MeasureError(f"record has too few samples for {cycles} periods of {f0:g} Hz")
    phase = 2 * np.pi * f0 * time[window]
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    solution = np.linalg.lstsq(basis, values[window], rcond=None)[0]
    return float(math.hypot(solution[0], solution[1]))


def gain_db(amplitude_out, amplitude_in):
    """Gain in dB of two peak amplitudes."""
    if not amplitude_out > 0 or not amplitude_in > 0:
        raise MeasureError("gain of a zero amplitude")
    return 20 * math.log10(amplitude_out / amplitude_in)
