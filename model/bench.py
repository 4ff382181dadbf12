"""Fit the real-number model to the transistors at one corner and compare their small-signal gains."""

import os
import subprocess
import sys
from pathlib import Path

from measure.settle import settling
from measure.waveform import SPICE_ERROR, MeasureError, print_figure, read_record, report, run
from model import fit, icarus
from model.icarus import required

PROGRAM = "model.bench"
ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
CODES = (0, 1, 2, 3)
TONE_HZ = 1e6
OUTPUT_PEAK = 0.3
RESET_RELEASE = 0.2005e-6
SETTLE_HOLD = 1e-6
MODEL_CYCLES = 4
BAND_EDGE_HZ = 5e6
SMALL_SIGNAL_PEAK = 0.03


def simulate(folder, name, parameters):
    """Run one deck of benches/model with the corner's header and cells, in its own folder."""

    # Write the deck
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("model_*.txt"):
        old.unlink()
    deck_name = name.split("_code")[0]
    lines = [
        f"DAWVA model bench, {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}",
        f".include {required('SIGNOFF_HEADER')}",
        f".include {required('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits' / 'dawva_core.sp'}",
        f".include {ROOT / 'benches' / 'parts.sp'}",
    ]
    lines += [f".param {key}={value:.9g}" for key, value in parameters.items()]
    lines += [f".include {DECKS / 'fixture.sp'}", f".include {DECKS / (deck_name + '.sp')}", ".end"]
    deck = work / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")

    # Run it on one thread
    report(PROGRAM, f"running {name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "deck.log").write_text(log)
    errors = [match.group(0).strip() for match in SPICE_ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed in {name}: {reason}; see {work / 'deck.log'}")
    return work


def sweep_of_code(folder, code):
    """Gain against frequency of one code, from its AC deck."""
    work = simulate(folder, f"ac_code{code}", {"gain_code": code})
    record = read_record(work / "model_ac.txt", scale="frequency")
    return record.scale, record.column("gain_db")


def tone_record(folder, tone):
    """Input and output of the 12 dB tone deck."""
    work = simulate(folder, "tone", {"gain_code": 3, "tone": tone})
    record = read_record(work / "model_tone.txt")
    return record.time, record.column("vin"), record.column("vout")


def noise_density(folder):
    """Input-referred density at 1 MHz and 12 dB."""
    work = simulate(folder, "noise", {"gain_code": 3})
    record = read_record(work / "model_noise.txt", scale="frequency")
    return fit.value_at(record.scale, record.column("vin_density"), TONE_HZ, "noise sweep")


def settle_seconds(folder):
    """Settling of the 12 dB output to 1% after reset is released."""
    work = simulate(folder, "settle", {"gain_code": 3})
    record = read_record(work / "model_settle.txt")
    return settling(record.time, record.column("vout"), RESET_RELEASE, hold=SETTLE_HOLD).seconds


def model_gain(folder, parameters, code, frequency):
    """Small-signal gain in dB of the SystemVerilog model at one code and frequency, from Icarus."""
    amplitude = SMALL_SIGNAL_PEAK / parameters[f"GAIN_{code}"]
    overrides = dict(parameters, NOISE_DENSITY=0.0, CODE=code, TONE_HZ=frequency,
                     TONE_AMPLITUDE=amplitude, RECORD_CYCLES=MODEL_CYCLES)
    report(PROGRAM, f"running the model at code {code} and {frequency / 1e6:g} MHz in Icarus")
    record = icarus.simulate(Path(folder) / f"icarus_code{code}_{frequency / 1e6:g}mhz",
                             "dawva_tone_tb", overrides)
    fundamental = fit.tone_amplitude(record.time, record.column("vout"), frequency, MODEL_CYCLES)
    return fit.gain_db(fundamental, amplitude)


def main(argv):
    if argv:
        raise MeasureError(f"takes no arguments, got {' '.join(argv)}")
    folder = Path(required("SIGNOFF_DIR"))
    parameters = {}
    sweeps = {}

    # Fit the gain and pole of each code
    for code in CODES:
        frequency, gain = sweep_of_code(folder, code)
        reference_db, pole_hz = fit.dominant_pole(frequency, gain)
        parameters[f"GAIN_{code}"] = 10 ** (reference_db / 20)
        parameters[f"POLE_HZ_{code}"] = pole_hz
        sweeps[code] = frequency, gain
        print_figure(f"gain_10k_db_code{code}", reference_db)
        print_figure(f"pole_mhz_code{code}", pole_hz / 1e6)

    # Fit the third-order term at 0.6 Vpp out
    transistor_db = fit.value_at(*sweeps[3], TONE_HZ, "gain sweep")
    tone = OUTPUT_PEAK / 2 / 10 ** (transistor_db / 20)
    time, vin, vout = tone_record(folder, tone)
    parameters["A3"] = fit.cubic_coefficient(time, vin, vout, TONE_HZ, parameters["POLE_HZ_3"])[0]
    print_figure("a3_per_v2", parameters["A3"])

    # Take the noise and the settling after reset
    parameters["NOISE_DENSITY"] = noise_density(folder)
    parameters["SETTLE_S"] = settle_seconds(folder)
    print_figure("noise_nv", parameters["NOISE_DENSITY"] * 1e9)
    print_figure("settle_ns", parameters["SETTLE_S"] * 1e9)

    # Keep the parameters for the long records
    text = "".join(f"{key} = {value:.9g}\n" for key, value in parameters.items())
    (folder / "model_parameters.txt").write_text(text)

    # Compare the model with the transistors at 1 MHz and at the band edge
    # Both sides are small-signal and the model's noise is off, so the
    # figures compare gain and pole alone.
    for code in CODES:
        for frequency, suffix in ((TONE_HZ, ""), (BAND_EDGE_HZ, "_5mhz")):
            transistor = fit.value_at(*sweeps[code], frequency, "gain sweep")
            error = model_gain(folder, parameters, code, frequency) - transistor
            print_figure(f"gain_error{suffix}_db_code{code}", error)
            if code == 3:
                print_figure(f"transistor_gain{suffix}_db", transistor)
                print_figure(f"model_gain{suffix}_db", transistor + error)
                print_figure(f"gain_error{suffix}_db", error)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
