"""Windowed power spectrum of a uniformly sampled record."""

import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError

# Kaiser window of beta 20, whose sidelobes lie below -155 dB
# A white floor can lie more than 100 dB under a tone in each bin, which is
# below a Blackman-Harris window's sidelobes, so those would read as noise.
KAISER_BETA = 20.0

# A tone's power is summed over this many bins each side of its nearest bin.
# The window's main lobe reaches 6.4 bins, and the rest holds a tone that
# falls between two bins.
LOBE_BINS = 8

# Time steps may differ by this fraction and still count as uniform
STEP_TOLERANCE = 1e-6


@dataclass
class Spectrum:
    """One-sided power of each bin in V^2, with the bins' spacing in Hz."""

    frequency: np.ndarray
    power: np.ndarray
    bin_hz: float

    def referred(self, magnitude):
        """The same spectrum divided by a response's magnitude at each bin."""
        return Spectrum(self.frequency, self.power / np.abs(magnitude) ** 2, self.bin_hz)


@dataclass
class ToneFigures:
    """Signal power, SNDR and SFDR of one tone in a spectrum."""

    signal_power: float
    sndr_db: float
    sfdr_db: float
    spur_hz: float


def power_spectrum(time, values, samples):
    """Spectrum of the last `samples` samples under a Kaiser window.

    The power is scaled so that a sine's bins sum to its mean square and a
    white density e gives e^2 times the bin spacing in each bin.
    """

    # Take the last samples and check their spacing
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if samples < 2 * (2 * LOBE_BINS + 1):
        raise MeasureError(f"a spectrum needs at least {2 * (2 * LOBE_BINS + 1)} samples, not {samples}")
    if time.size < samples:
        raise MeasureError(f"record holds {time.size} samples, fewer than the {samples} requested")
    time = time[-samples:]
    values = values[-samples:]
    steps = np.diff(time)
    step = float(np.mean(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasureError("time steps are not uniform; a spectrum needs a fixed step")

    # Window and transform
    window = np.kaiser(samples + 1, KAISER_BETA)[:-1]
    transform = np.fft.rfft((values - values.mean()) * window)

    # Scale to one-sided power per bin
    power = 2 * np.abs(transform) ** 2 / (samples * np.sum(window ** 2))
    power[0] /= 2
    if samples % 2 == 0:
        power[-1] /= 2
    bin_hz = 1 / (samples * step)
    return Spectrum(bin_hz * np.arange(power.size), power, bin_hz)


def lobe(spectrum, frequency_hz):
    """Indices of the bins that hold a tone at frequency_hz."""
    centre = int(round(frequency_hz / spectrum.bin_hz))
    return np.arange(max(centre - LOBE_BINS, 0), min(centre + LOBE_BINS + 1, spectrum.power.size))


def noise_density(spectrum, low_hz, high_hz, tone_hz=None, minimum_bins=64):
    """White density in V/rtHz from the bins from low_hz to high_hz.

    The lobes of the tone and of its harmonics are left out. Fewer than
    minimum_bins bins left in the band is refused, since the estimate's
    spread grows as one over the root of the bin count.
    """

    # Take the bins inside the band
    if not 0 < low_hz < high_hz:
        raise MeasureError(f"band from {low_hz:g} to {high_hz:g} Hz is empty")
    if high_hz > spectrum.frequency[-1]:
        raise MeasureError(
            f"band reaches {high_hz:g} Hz, beyond the spectrum's {spectrum.frequency[-1]:g} Hz"
        )
    inside = (spectrum.frequency >= low_hz) & (spectrum.frequency <= high_hz)

    # Leave out the tone's harmonics
    if tone_hz is not None:
        for order in range(1, int(high_hz / tone_hz) + 2):
            inside[lobe(spectrum, order * tone_hz)] = False

    # Average the power
    count = int(np.count_nonzero(inside))
    if count < minimum_bins:
        raise MeasureError(
            f"{count} bins from {low_hz:g} to {high_hz:g} Hz, fewer than {minimum_bins};"
            " lengthen the record"
        )
    return math.sqrt(float(np.mean(spectrum.power[inside])) / spectrum.bin_hz)


def tone_figures(spectrum, tone_hz, high_hz=None):
    """SNDR and SFDR in dB of a tone, over the bins from DC's lobe up to high_hz.

    Noise and distortion are all the power outside the tone's lobe and DC's.
    The largest spur is the largest sum over a lobe's width of bins that
    touches neither of those lobes.
    """

    # Take the band
    top = spectrum.frequency[-1] if high_hz is None else high_hz
    if top > spectrum.frequency[-1] or not tone_hz < top:
        raise MeasureError(
            f"tone at {tone_hz:g} Hz and band edge at {top:g} Hz do not fit a spectrum"
            f" up to {spectrum.frequency[-1]:g} Hz"
        )
    count = int(np.searchsorted(spectrum.frequency, top, side="right"))
    power = spectrum.power[:count]

    # Split the tone from the rest
    signal = lobe(spectrum, tone_hz)
    excluded = np.zeros(count, dtype=bool)
    excluded[signal] = True
    excluded[:LOBE_BINS + 1] = True
    signal_power = float(np.sum(power[signal]))
    rest = float(np.sum(power[~excluded]))
    if not signal_power > 0:
        raise MeasureError(f"no tone at {tone_hz:g} Hz")
    if not rest > 0:
        raise MeasureError("no power outside the tone, which no simulated record shows")

    # Find the largest spur
    width = 2 * LOBE_BINS + 1
    sums = np.convolve(power, np.ones(width), mode="valid")
    touches = np.convolve(excluded.astype(float), np.ones(width), mode="valid") > 0
    if np.all(touches):
        raise MeasureError("band holds no bins beside the tone and DC")
    start = int(np.argmax(np.where(touches, -np.inf, sums)))
    spur_power = float(sums[start])
    peak = start + int(np.argmax(power[start:start + width]))
    spur_hz = float(spectrum.frequency[peak])

    return ToneFigures(
        signal_power=signal_power,
        sndr_db=10 * math.log10(signal_power / rest),
        sfdr_db=10 * math.log10(signal_power / spur_power),
        spur_hz=spur_hz,
    )
