"""Settling time of a transient record."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.waveform import (
    MeasureError,
    print_figure,
    read_record,
    report,
    resolve_path,
    run,
)

PROGRAM = "measure.settle"

# A record cut short still drifts in its last hold, so its mean is not the
# final value and the band around it moves. The line fitted over the last
# hold may drift by at most this fraction of the band.
DRIFT_FRACTION = 0.1


@dataclass
class Settling:
    """Final value, band and settling time of one record."""

    final: float
    band: float
    crossing: float
    seconds: float


def window_mean(time, values, start):
    """Time-weighted mean of the waveform from start to its end."""
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside]))
    area = np.sum(np.diff(times) * (points[1:] + points[:-1]) / 2)
    return float(area / (times[-1] - times[0]))


def settling(time, values, t0, tolerance=0.01, hold=1e-6):
    """Settle time after t0 into final +- tolerance*|final|, final being the last hold's mean."""

    # Check the request against the record
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance:g}")
    if not hold > 0:
        raise MeasureError(f"hold must be positive, not {hold:g}")
    stop = time[-1]
    if time[0] > t0:
        raise MeasureError(f"record starts at {time[0]:.6g} s, after t0 = {t0:.6g} s")
    if stop - hold <= t0:
        raise MeasureError(
            f"truncated: record ends at {stop:.6g} s, less than hold {hold:.6g} s after t0"
        )

    # Take the final value and its band
    window_start = stop - hold
    final = window_mean(time, values, window_start)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    band = tolerance * abs(final)

    # Check that the final window stays in the band
    error = values - final
    in_window = time >= window_start
    worst = float(np.max(np.abs(error[in_window])))
    if worst > band:
        raise MeasureError(
            f"not settled: the last {hold:.6g} s strays {worst:.3g} V from its mean"
            f" {final:.6g} V, beyond the band of {band:.3g} V"
        )

    # Check that the final window no longer drifts
    grid = np.linspace(window_start, stop, 4096)
    samples = np.interp(grid, time, values)
    centred = grid - grid.mean()
    slope = np.sum(centred * (samples - samples.mean())) / np.sum(centred ** 2)
    drift = abs(float(slope)) * hold
    if drift > DRIFT_FRACTION * band:
        raise MeasureError(
            f"truncated: the signal still drifts {drift:.3g} V over the last {hold:.6g} s,"
            f" more than {DRIFT_FRACTION:g} of the band of {band:.3g} V; lengthen the record"
        )

    # Find the last excursion and interpolate its crossing into the band
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        raise MeasureError("signal never leaves the band, so nothing settles after t0")
    last = int(outside[-1])
    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = float(time[last] + fraction * (time[last + 1] - time[last]))
    if crossing <= t0:
        raise MeasureError(
            f"signal is in the band from {crossing:.6g} s, before t0 = {t0:.6g} s"
        )
    if stop - crossing < hold:
        raise MeasureError(
            f"truncated: record ends {stop - crossing:.6g} s after the last excursion,"
            f" less than hold {hold:.6g} s"
        )

    return Settling(final, band, crossing, crossing - t0)


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--file", action="append", required=True,
                        help="wrdata record, inside $SIGNOFF_DIR if relative; repeat for several")
    parser.add_argument("--t0", action="append", type=float, required=True,
                        help="start of settling in seconds, one for each --file in order")
    parser.add_argument("--signal", required=True, help="column name")
    parser.add_argument("--tolerance", type=float, default=0.01, help="relative band")
    parser.add_argument("--hold", type=float, default=1e-6, help="final window in seconds")
    parser.add_argument("--name", default="settle_us", help="figure name")
    options = parser.parse_args(argv)
    if len(options.file) != len(options.t0):
        raise MeasureError(
            f"{len(options.file)} --file and {len(options.t0)} --t0 given; give one t0 for each file"
        )

    # Measure each record
    figures = []
    for file, t0 in zip(options.file, options.t0):
        path = resolve_path(file)
        record = read_record(path)
        result = settling(record.time, record.column(options.signal), t0,
                          options.tolerance, options.hold)
        report(PROGRAM, f"{path}: final {result.final:.6g} V, band {result.band:.3g} V,"
                        f" in the band from {result.crossing:.6g} s")
        figures.append(result.seconds * 1e6)

    # Print the worst, then each record when there are several
    print_figure(options.name, max(figures))
    if len(figures) > 1:
        for index, figure in enumerate(figures, start=1):
            print_figure(f"{options.name}_{index}", figure)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
