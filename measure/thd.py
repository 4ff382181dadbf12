"""Total harmonic distortion of a transient record."""

import argparse
import math
import sys

import numpy as np

from measure.waveform import (
    MeasureError,
    print_figure,
    read_record,
    report,
    resolve_path,
    run,
)

PROGRAM = "measure.thd"
POINTS_PER_PERIOD = 1024

# Linear interpolation of a sine between samples h apart is off by at most
# (2*pi*f0*h)**2/8 of its amplitude. Records coarser than this bound allows
# are refused, since the error would land on the harmonics being measured.
INTERPOLATION_ERROR = 1e-4


def harmonic_amplitudes(time, values, f0, cycles=4, harmonics=9):
    """Amplitudes of harmonics 1 to `harmonics` over the last whole cycles of f0."""
    return np.abs(harmonic_phasors(time, values, f0, cycles, harmonics))


def harmonic_phasors(time, values, f0, cycles=4, harmonics=9):
    """Peak phasors of harmonics 1 to `harmonics`, as cosines from the window's start."""

    # Check the request
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, not {f0:g}")
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    if not 2 <= harmonics < POINTS_PER_PERIOD // 2:
        raise MeasureError(
            f"harmonics must lie from 2 to {POINTS_PER_PERIOD // 2 - 1}, not {harmonics}"
        )

    # Take the last whole cycles
    span = cycles / f0
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-9 * span:
        held = (stop - time[0]) * f0
        raise MeasureError(
            f"record holds {held:.3f} periods of {f0:g} Hz, fewer than the {cycles} requested"
        )
    start = max(start, time[0])

    # Check the time resolution inside the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    allowed_step = math.sqrt(8 * INTERPOLATION_ERROR) / (2 * math.pi * f0)
    if largest_step > allowed_step:
        raise MeasureError(
            f"time step of {largest_step:.3g} s inside the window exceeds {allowed_step:.3g} s;"
            " lower the transient's maximum step"
        )

    # Resample uniformly and remove the mean
    count = cycles * POINTS_PER_PERIOD
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, values)
    samples = samples - samples.mean()

    # Take the DFT at the exact harmonic bins
    spectrum = np.fft.rfft(samples)
    bins = cycles * np.arange(1, harmonics + 1)
    return 2 * spectrum[bins] / count


def thd_db(amplitudes):
    """THD in dB from amplitudes indexed from the fundamental."""
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError("no fundamental in the record")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        raise MeasureError("no harmonic content at all, which no simulated record shows")
    return 20 * math.log10(distortion / fundamental)


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata record, inside $SIGNOFF_DIR if relative")
    parser.add_argument("--signal", required=True, help="column name")
    parser.add_argument("--f0", required=True, type=float, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, default=4, help="whole periods taken from the end")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic order")
    parser.add_argument("--name", default="thd_db", help="figure name")
    options = parser.parse_args(argv)

    # Read the record
    path = resolve_path(options.file)
    record = read_record(path)
    values = record.column(options.signal)
    report(PROGRAM, f"{path}: {options.signal}, {len(values)} points")

    # Measure the harmonics
    amplitudes = harmonic_amplitudes(
        record.time, values, options.f0, options.cycles, options.harmonics
    )
    figure = thd_db(amplitudes)
    for order, amplitude in enumerate(amplitudes[1:], start=2):
        level = 20 * math.log10(amplitude / amplitudes[0]) if amplitude > 0 else -math.inf
        report(PROGRAM, f"harmonic {order} at {level:.1f} dBc")

    print_figure(options.name, figure)
    print_figure("fundamental_vpp", 2 * amplitudes[0])


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
