"""Gain of a transient record at one frequency, over several windows."""

import argparse
import math
import sys

import numpy as np

from measure.thd import harmonic_amplitudes
from measure.waveform import (
    MeasureError,
    print_figure,
    read_record,
    report,
    resolve_path,
    run,
)

PROGRAM = "measure.gain"


def window_gain_db(time, source, response, f0, cycles, end):
    """Gain in dB of response over source at f0, over whole cycles ending at `end`."""

    # Cut the record at the window's end
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window ends at {end:.6g} s, after the record's end at {time[-1]:.6g} s")
    stop = int(np.searchsorted(time, end, side="right"))
    time, source, response = time[:stop], source[:stop], response[:stop]

    # Compare the fundamentals
    source_amplitude = harmonic_amplitudes(time, source, f0, cycles, 2)[0]
    response_amplitude = harmonic_amplitudes(time, response, f0, cycles, 2)[0]
    if not source_amplitude > 0:
        raise MeasureError(f"no {f0:g} Hz tone in the source before {end:.6g} s")
    if not response_amplitude > 0:
        raise MeasureError(f"no {f0:g} Hz tone in the response before {end:.6g} s")
    return 20 * math.log10(response_amplitude / source_amplitude)


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata record, inside $SIGNOFF_DIR if relative")
    parser.add_argument("--input", required=True, help="column of the input signal")
    parser.add_argument("--output", required=True, help="column of the output signal")
    parser.add_argument("--f0", required=True, type=float, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=int, default=2, help="whole periods in each window")
    parser.add_argument("--end", action="append", type=float, required=True,
                        help="end of a window in seconds; repeat for several")
    parser.add_argument("--nominal", action="append", type=float, required=True,
                        help="nominal gain in dB, one for each --end in order")
    parser.add_argument("--name", default="gain_error_db", help="figure name")
    options = parser.parse_args(argv)
    if len(options.end) != len(options.nominal):
        raise MeasureError(
            f"{len(options.end)} --end and {len(options.nominal)} --nominal given;"
            " give one nominal gain for each window"
        )

    # Read the record
    path = resolve_path(options.file)
    record = read_record(path)
    source = record.column(options.input)
    response = record.column(options.output)
    report(PROGRAM, f"{path}: {options.output} over {options.input}, {len(source)} points")

    # Measure each window against its nominal gain
    for end, nominal in zip(options.end, options.nominal):
        gain = window_gain_db(record.time, source, response, options.f0, options.cycles, end)
        report(PROGRAM, f"window ending {end * 1e6:.3f} us: {gain:.3f} dB against {nominal:g} dB")
        print_figure(options.name, gain - nominal)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
