"""Long records of the real-number model in Icarus, outside CI."""

import argparse
import csv
import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.gain import window_gain_db
from measure.spectrum import noise_density, power_spectrum, tone_figures
from measure.thd import harmonic_amplitudes, thd_db
from measure.waveform import MeasureError, read_lines, report, run
from model import fit
from model.icarus import simulate

PROGRAM = "model.records"
PARAMETER_NAMES = (
    "GAIN_0", "GAIN_1", "GAIN_2", "GAIN_3",
    "POLE_HZ_0", "POLE_HZ_1", "POLE_HZ_2", "POLE_HZ_3",
    "A3", "NOISE_DENSITY", "SETTLE_S",
)
CODES = (0, 1, 2, 3)
CODE_12_DB = 3
TONE_HZ = 1e6
SETTLE_NS = 1000.0
NOISE_SEED = 1

# THD against output amplitude, noise off
THD_OUTPUT_VPP = (0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)
THD_CYCLES = 8
THD_TOLERANCE_DB = 0.1

# Long spectrum at 12 dB, noise on
# 1049 whole cycles hold the 2^20 samples of the spectrum.
SPECTRUM_OUTPUT_VPP = 0.6
SPECTRUM_CYCLES = 1049
SPECTRUM_SAMPLES = 2 ** 20
NOISE_BAND_HZ = (2e6, 4e6)
SIGNAL_BAND_HZ = 5e6
SPECTRUM_GROUP_BINS = 1024

# At this length the estimate of a white density spreads by less than 2.5%
# (one sigma), as the tests show, so a miss beyond 7.5% is not chance.
NOISE_TOLERANCE = 0.075

# Gain changes between and inside frames, noise off
FRAME_CYCLES = 8
FRAME_OUTPUT_VPP = 0.6
GAIN_TOLERANCE_DB = 0.01
TRACE_S = 0.5e-6

# Results that a run writes into its folder
RESULTS = ("thd_amplitude.csv", "spectrum.csv", "frames.csv", "code_change.csv", "results.txt")

# A new code passes two synchroniser stages and the stage that holds the
# sample before it, and the switch gates load it on the next edge.
CHANGE_EDGES = 4


@dataclass
class Check:
    """One figure of a record, with what the parameters predict."""

    record: str
    figure: str
    value: str
    expected: str = ""
    met: bool | None = None

    @property
    def status(self):
        return {None: "", True: "met", False: "missed"}[self.met]


def read_parameters(path):
    """The model bench's "NAME = value" lines, with every parameter present once."""
    parameters = {}
    for number, line in enumerate(read_lines(path, "parameter file"), start=1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in PARAMETER_NAMES:
            raise MeasureError(f"{path}: line {number} is not a model parameter: {line.strip()}")
        if name in parameters:
            raise MeasureError(f"{path}: {name} is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number for {name}") from None
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no {' '.join(missing)}")
    return parameters


def harmonics_of(parameters, code, amplitude):
    """Peak first and third harmonics at the output for an input tone of peak amplitude.

    x - A3 x^3 of A cos gives A - 3/4 A3 A^3 at the tone and A3 A^3 / 4 at
    its third harmonic, and each passes the code's pole at its own frequency.
    """
    gain = parameters[f"GAIN_{code}"]
    pole_hz = parameters[f"POLE_HZ_{code}"]
    a3 = parameters["A3"]
    first = gain * (amplitude - 0.75 * a3 * amplitude ** 3) * abs(fit.one_pole(TONE_HZ, pole_hz))
    third = gain * abs(a3) * amplitude ** 3 / 4 * abs(fit.one_pole(3 * TONE_HZ, pole_hz))
    return first, third


def input_for(parameters, code, output_vpp):
    """Peak differential input that gives output_vpp at the tone, compression left out."""
    gain = parameters[f"GAIN_{code}"] * abs(fit.one_pole(TONE_HZ, parameters[f"POLE_HZ_{code}"]))
    return output_vpp / 2 / gain


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    report(PROGRAM, f"wrote {path}")


def thd_record(folder, parameters, checks):
    """THD against output amplitude at every code, noise off."""
    rows = []
    for code in CODES:
        for index, output_vpp in enumerate(THD_OUTPUT_VPP):

            # Run the tone
            amplitude = input_for(parameters, code, output_vpp)
            report(PROGRAM, f"THD at code {code}, {output_vpp:g} Vpp out")
            overrides = dict(parameters, NOISE_DENSITY=0.0, CODE=code, TONE_HZ=TONE_HZ,
                             TONE_AMPLITUDE=amplitude, SETTLE_NS=SETTLE_NS,
                             RECORD_CYCLES=THD_CYCLES)
            record = simulate(folder / "thd" / f"code{code}_{index}", "dawva_tone_tb", overrides)

            # Measure against the cubic's own third harmonic
            amplitudes = harmonic_amplitudes(record.time, record.column("vout"), TONE_HZ,
                                             THD_CYCLES, harmonics=9)
            measured = thd_db(amplitudes)
            first, third = harmonics_of(parameters, code, amplitude)
            expected = 20 * math.log10(third / first)
            met = abs(measured - expected) <= THD_TOLERANCE_DB
            rows.append([code, f"{2 * amplitude:.6f}", f"{2 * amplitudes[0]:.6f}",
                         f"{measured:.3f}", f"{expected:.3f}"])
            checks.append(Check("THD, noise off", f"code {code}, {2 * amplitudes[0]:.3f} Vpp out",
                                f"{measured:.2f} dB", f"{expected:.2f} dB", met))

    write_csv(folder / "thd_amplitude.csv",
              ["code", "input_vpp", "output_vpp", "thd_db", "expected_thd_db"], rows)


def spectrum_rows(spectrum):
    """Output density of each bin in the signal band, then of groups of bins above it."""
    density = np.sqrt(spectrum.power / spectrum.bin_hz)
    full = int(np.searchsorted(spectrum.frequency, SIGNAL_BAND_HZ))
    rows = [[f"{spectrum.frequency[index]:.1f}", 1, f"{density[index]:.6e}"]
            for index in range(1, full)]
    for start in range(full, spectrum.power.size - SPECTRUM_GROUP_BINS + 1, SPECTRUM_GROUP_BINS):
        group = slice(start, start + SPECTRUM_GROUP_BINS)
        mean = math.sqrt(float(np.mean(spectrum.power[group])) / spectrum.bin_hz)
        rows.append([f"{float(np.mean(spectrum.frequency[group])):.1f}", SPECTRUM_GROUP_BINS,
                     f"{mean:.6e}"])
    return rows


def spectrum_record(folder, parameters, checks):
    """Long output spectrum at 12 dB and 0.6 Vpp, noise on."""

    # Run the tone
    code = CODE_12_DB
    amplitude = input_for(parameters, code, SPECTRUM_OUTPUT_VPP)
    report(PROGRAM, f"long spectrum at code {code}, {SPECTRUM_CYCLES} cycles with noise")
    overrides = dict(parameters, NOISE_SEED=NOISE_SEED, CODE=code, TONE_HZ=TONE_HZ,
                     TONE_AMPLITUDE=amplitude, SETTLE_NS=SETTLE_NS,
                     RECORD_CYCLES=SPECTRUM_CYCLES)
    record = simulate(folder / "spectrum", "dawva_tone_tb", overrides)
    vout = record.column("vout")

    # Measure THD over whole cycles
    amplitudes = harmonic_amplitudes(record.time, vout, TONE_HZ, SPECTRUM_CYCLES, harmonics=9)
    first, third = harmonics_of(parameters, code, amplitude)
    checks.append(Check("Spectrum, noise on", "output",
                        f"{2 * amplitudes[0]:.4f} Vpp", f"{2 * first:.4f} Vpp"))
    checks.append(Check("Spectrum, noise on", "THD",
                        f"{thd_db(amplitudes):.2f} dB", f"{20 * math.log10(third / first):.2f} dB"))

    # Refer the noise to the input through the code's gain and pole
    spectrum = power_spectrum(record.time, vout, SPECTRUM_SAMPLES)
    response = parameters[f"GAIN_{code}"] * fit.one_pole(spectrum.frequency, parameters[f"POLE_HZ_{code}"])
    low, high = NOISE_BAND_HZ
    density = noise_density(spectrum.referred(response), low, high, tone_hz=TONE_HZ)
    expected = parameters["NOISE_DENSITY"]
    checks.append(Check("Spectrum, noise on",
                        f"input noise, {low / 1e6:g} to {high / 1e6:g} MHz",
                        f"{density * 1e9:.2f} nV/rtHz", f"{expected * 1e9:.2f} nV/rtHz",
                        abs(density / expected - 1) <= NOISE_TOLERANCE))

    # Take SNDR and SFDR over the whole band and the signal band
    whole = tone_figures(spectrum, TONE_HZ)
    signal = tone_figures(spectrum, TONE_HZ, SIGNAL_BAND_HZ)
    top = spectrum.frequency[-1] / 1e6
    checks.append(Check("Spectrum, noise on", f"SNDR to {top:g} MHz", f"{whole.sndr_db:.2f} dB"))
    checks.append(Check("Spectrum, noise on", f"SNDR to {SIGNAL_BAND_HZ / 1e6:g} MHz",
                        f"{signal.sndr_db:.2f} dB"))
    checks.append(Check("Spectrum, noise on", "SFDR",
                        f"{whole.sfdr_db:.2f} dB at {whole.spur_hz / 1e6:.3f} MHz"))

    write_csv(folder / "spectrum.csv", ["frequency_hz", "bins", "output_density_v_per_rthz"],
              spectrum_rows(spectrum))


def rising(values):
    """Indices at which a 0/1 column rises."""
    return np.flatnonzero((values[1:] > 0.5) & (values[:-1] < 0.5)) + 1


def frame_gain(record, amplitude, parameters, end, code):
    """Measured and expected gain in dB over the frame's cycles ending at `end`."""
    measured = window_gain_db(record.time, record.column("vin"), record.column("vout"),
                              TONE_HZ, FRAME_CYCLES, end)
    expected = fit.gain_db(harmonics_of(parameters, code, amplitude)[0], amplitude)
    return measured, expected


def frames_record(folder, parameters, checks):
    """Gain per frame after each change of code, and a change inside a frame, noise off."""

    # Run the frames
    amplitude = input_for(parameters, CODE_12_DB, FRAME_OUTPUT_VPP)
    report(PROGRAM, "gain changes between and inside frames")
    overrides = dict(parameters, NOISE_DENSITY=0.0, TONE_HZ=TONE_HZ, TONE_AMPLITUDE=amplitude,
                     SETTLE_NS=SETTLE_NS, FRAME_CYCLES=FRAME_CYCLES)
    record = simulate(folder / "frames", "dawva_frames_tb", overrides)
    time = record.time
    pins = record.column("pins")
    code = record.column("code")
    power_down = record.column("pd")
    span = FRAME_CYCLES / TONE_HZ
    settle = SETTLE_NS * 1e-9
    readies = rising(record.column("ready"))
    if readies.size == 0:
        raise MeasureError("frames: READY never rises")
    rows = []

    # Measure each frame after READY
    # READY rose after the sample before it, and the testbench holds each
    # frame for SETTLE_NS and FRAME_CYCLES from that rise.
    for number, ready in enumerate(readies, start=1):
        end = time[ready - 1] + settle + span
        inside = (time > end - span) & (time <= end)
        codes = np.unique(code[inside])
        if codes.size != 1 or np.any(pins[inside] != codes[0]) or np.any(power_down[inside] != 0):
            raise MeasureError(f"frames: frame {number} does not hold one code with PD low")
        frame_code = int(codes[0])
        measured, expected = frame_gain(record, amplitude, parameters, end, frame_code)
        met = abs(measured - expected) <= GAIN_TOLERANCE_DB
        rows.append([number, "frame", frame_code, f"{end * 1e6:.4f}", f"{measured:.4f}",
                     f"{expected:.4f}", "met" if met else "missed"])
        checks.append(Check("Frames, noise off", f"frame {number}, code {frame_code}",
                            f"{measured:.4f} dB", f"{expected:.4f} dB", met))
    report(PROGRAM, f"{readies.size} frames")

    # Find the pulse and the change inside the last frame
    last = int(readies[-1])
    moves = np.flatnonzero(pins[last + 1:] != pins[last:-1]) + last + 1
    if moves.size != 3:
        raise MeasureError(f"frames: {moves.size} pin changes in the last frame, not a pulse and a change")
    pulse, _, change = (int(index) for index in moves)
    held = np.all(code[last:change] == code[last])
    checks.append(Check("Frames, noise off",
                        f"one-clock pulse of code {int(pins[pulse])}",
                        f"code {int(code[last])} held" if held else "code moved",
                        f"code {int(code[last])} held", bool(held)))

    # Time the change from the pins to the switches
    switched = np.flatnonzero(code[change:] == pins[change])
    if switched.size == 0:
        raise MeasureError("frames: the code never follows the change of the pins")
    switch = change + int(switched[0])
    edges = rising(record.column("clk")[change:switch + 1]).size
    delay_ns = (time[switch] - time[change]) * 1e9
    checks.append(Check("Frames, noise off", f"change to code {int(pins[change])} inside the frame",
                        f"{delay_ns:.0f} ns, {edges} CLK edges", f"{CHANGE_EDGES} CLK edges",
                        edges == CHANGE_EDGES))

    # Measure the gain before the switch and a frame after it
    before_code, after_code = int(code[switch - 1]), int(code[switch])
    after_end = time[-1]
    if after_end - span < time[switch] + settle:
        raise MeasureError("frames: record ends too soon after the change")
    for event, end, event_code in (("before switch", time[switch - 1], before_code),
                                   ("after switch", after_end, after_code)):
        measured, expected = frame_gain(record, amplitude, parameters, end, event_code)
        met = abs(measured - expected) <= GAIN_TOLERANCE_DB
        rows.append([len(readies), event, event_code, f"{end * 1e6:.4f}", f"{measured:.4f}",
                     f"{expected:.4f}", "met" if met else "missed"])
        checks.append(Check("Frames, noise off", f"{event}, code {event_code}",
                            f"{measured:.4f} dB", f"{expected:.4f} dB", met))

    write_csv(folder / "frames.csv",
              ["frame", "window", "code", "window_end_us", "gain_db", "expected_db", "status"], rows)

    # Keep the output around the change
    near = (time >= time[change] - TRACE_S) & (time <= time[switch] + TRACE_S)
    write_csv(folder / "code_change.csv", ["time_us", "pins", "code", "vin", "vout"],
              [[f"{time[index] * 1e6:.4f}", int(pins[index]), int(code[index]),
                f"{record.column('vin')[index]:.6e}", f"{record.column('vout')[index]:.6e}"]
               for index in np.flatnonzero(near)])


def table(checks):
    """Lines of the results table."""
    header = ("Record", "Figure", "Value", "Expected", "Status")
    rows = [header] + [(c.record, c.figure, c.value, c.expected, c.status) for c in checks]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--parameters", required=True, help="model_parameters.txt of the model bench")
    parser.add_argument("--out", required=True, help="folder for the runs and the results")
    options = parser.parse_args(argv)
    start = clock.monotonic()

    # Read the parameters and clear the last run's results
    parameters = read_parameters(options.parameters)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in RESULTS:
        (folder / name).unlink(missing_ok=True)
    report(PROGRAM, f"parameters from {options.parameters}")

    # Run the records
    checks = []
    thd_record(folder, parameters, checks)
    spectrum_record(folder, parameters, checks)
    frames_record(folder, parameters, checks)

    # Print and keep the table
    lines = table(checks)
    (folder / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    report(PROGRAM, f"finished in {clock.monotonic() - start:.0f} s")
    missed = [f"{check.record}: {check.figure}" for check in checks if check.met is False]
    if missed:
        raise MeasureError(f"{len(missed)} of {len(checks)} checks missed: {'; '.join(missed)}")


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
