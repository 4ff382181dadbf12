"""Tests of the THD, gain, settling and node voltage measurements."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.gain import window_gain_db
from measure.nodes import highest_node, node_maxima
from measure.settle import settling
from measure.thd import harmonic_amplitudes, thd_db
from measure.waveform import MeasureError, read_record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"

F0 = 1e6
AMPLITUDE = 0.3
TAU = 0.4e-6
T0 = 2e-6


def uneven_time(stop, step, seed):
    """Time points from zero to stop, steps spread from 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_record(path, time, **columns):
    """Write a record laid out as ngspice's wrdata lays it out."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in table:
            handle.write(" " + "".join(f"{value:.10e}  " for value in row) + "\n")
    return path


def tone(time, harmonics, f0=F0, amplitude=AMPLITUDE, offset=0.6):
    """A sine at f0 plus components given as {order: level in dBc}."""
    values = offset + amplitude * np.sin(2 * np.pi * f0 * time + 0.3)
    for order, level in harmonics.items():
        phase = 1.1 * order
        values += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * f0 * time + phase)
    return values


def measured_thd(harmonics, cycles=4, order_limit=9, stop=6.3e-6, f0=F0):
    """THD of a synthetic tone on an uneven time grid."""
    time = uneven_time(stop, 1 / f0 / 500, seed=7)
    return thd_db(harmonic_amplitudes(time, tone(time, harmonics, f0=f0), f0, cycles, order_limit))


def step(time, amplitude=0.08, tau=TAU, t0=T0):
    """A first-order step of the given time constant starting at t0."""
    rising = 1 - np.exp(-np.clip(time - t0, 0, None) / tau)
    return amplitude * rising


def run_command(module, *arguments, folder=None):
    """Run a measurement from the project's root, as a bench's post script runs."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def simulate(folder, deck):
    """Run a deck from tests/cases in ngspice and read the record it writes."""
    assert shutil.which("ngspice"), "ngspice is needed to write this record"
    shutil.copy(CASES / deck, folder)
    simulation = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    return read_record(folder / deck.replace(".sp", ".txt"))


def figures(output):
    """Figures printed as 'name = number'."""
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name.strip(): float(value) for name, value in pairs}


# Record reader

def test_reader_takes_columns_by_name_from_ngspice_wrdata(tmp_path):
    path = write_record(tmp_path / "two.txt", np.array([0.0, 1e-9, 3e-9]),
                        vout=np.array([0.1, 0.2, 0.3]), vref=np.array([0.6, 0.6, 0.6]))
    record = read_record(path)
    assert list(record.column("vout")) == [0.1, 0.2, 0.3]
    assert list(record.column("vref")) == [0.6, 0.6, 0.6]
    assert list(record.time) == [0.0, 1e-9, 3e-9]


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "too few"),
    ("cut_row.txt", "line 5 has 1 fields"),
    ("short_row.txt", "line 3 has 2 fields, the header 3"),
    ("garbled.txt", "line 4 is not numeric"),
    ("nan_value.txt", "NaN"),
    ("time_backwards.txt", "time does not increase at line 4"),
    ("time_repeated.txt", "time does not increase at line 4"),
    ("two_scales.txt", "wr_singlescale"),
    ("no_such_record.txt", "no such file"),
])
def test_reader_rejects_bad_record(case, message):
    with pytest.raises(MeasureError, match=message):
        read_record(CASES / case)


def test_reader_rejects_missing_column(tmp_path):
    path = write_record(tmp_path / "one.txt", np.array([0.0, 1e-9]), vout=np.array([0.1, 0.2]))
    with pytest.raises(MeasureError, match="no column 'voutp'"):
        read_record(path).column("voutp")


# THD

def test_thd_of_second_at_minus_50_and_third_at_minus_40_is_within_0p1_db():
    expected = 10 * math.log10(10 ** -5 + 10 ** -4)
    assert measured_thd({2: -50, 3: -40}) == pytest.approx(expected, abs=0.1)


def test_thd_of_one_harmonic_at_minus_40_dbc_reads_minus_40_not_minus_20():
    assert measured_thd({3: -40}) == pytest.approx(-40, abs=0.1)


def test_thd_term_rises_6_db_when_its_amplitude_doubles():
    doubled = -40 + 20 * math.log10(2)
    assert measured_thd({3: doubled}) - measured_thd({3: -40}) == pytest.approx(6.02, abs=0.1)
    expected = 10 * math.log10(4 * 10 ** -5 + 10 ** -4)
    assert measured_thd({2: -50 + 20 * math.log10(2), 3: -40}) == pytest.approx(expected, abs=0.1)


def test_thd_ignores_a_tone_at_one_and_a_half_f0():
    assert measured_thd({1.5: -20, 3: -40}) == pytest.approx(-40, abs=0.1)


def test_thd_reads_second_and_third_at_their_own_orders():
    time = uneven_time(6.3e-6, 1 / F0 / 500, seed=3)
    second = harmonic_amplitudes(time, tone(time, {2: -40}), F0) / AMPLITUDE
    third = harmonic_amplitudes(time, tone(time, {3: -40}), F0) / AMPLITUDE
    assert 20 * math.log10(second[1]) == pytest.approx(-40, abs=0.1)
    assert 20 * math.log10(third[2]) == pytest.approx(-40, abs=0.1)
    assert 20 * math.log10(second[2]) < -80
    assert 20 * math.log10(third[1]) < -80


def test_thd_up_to_second_harmonic_leaves_out_the_third():
    assert measured_thd({2: -50, 3: -40}, order_limit=2) == pytest.approx(-50, abs=0.1)


def test_thd_counts_the_ninth_harmonic():
    assert measured_thd({9: -45}) == pytest.approx(-45, abs=0.1)


def test_thd_fails_when_record_holds_fewer_cycles_than_requested():
    with pytest.raises(MeasureError, match="fewer than the 4 requested"):
        measured_thd({3: -40}, stop=3.9e-6)


def test_thd_fails_on_time_steps_too_coarse_for_the_harmonics():
    time = uneven_time(6.3e-6, 1 / F0 / 100, seed=5)
    with pytest.raises(MeasureError, match="lower the transient's maximum step"):
        harmonic_amplitudes(time, tone(time, {3: -40}), F0)


def test_thd_of_ngspice_cubic_source_matches_its_series_within_0p1_db(tmp_path):
    record = simulate(tmp_path, "cubic_tone.sp")
    amplitudes = harmonic_amplitudes(record.time, record.column("vout"), F0)

    # Expand 0.3 sin + 0.05 (0.3 sin)^2 + 0.5 (0.3 sin)^3
    fundamental = 0.3 + 0.75 * 0.5 * 0.3 ** 3
    second = 0.5 * 0.05 * 0.3 ** 2
    third = 0.25 * 0.5 * 0.3 ** 3
    assert 2 * amplitudes[0] == pytest.approx(2 * fundamental, rel=1e-3)
    assert amplitudes[1] == pytest.approx(second, rel=0.01)
    assert amplitudes[2] == pytest.approx(third, rel=0.01)
    expected = 20 * math.log10(math.hypot(second, third) / fundamental)
    assert thd_db(amplitudes) == pytest.approx(expected, abs=0.1)


def test_thd_command_prints_thd_and_fundamental_vpp_from_signoff_dir(tmp_path):
    time = uneven_time(6.3e-6, 1 / F0 / 500, seed=11)
    write_record(tmp_path / "thd.txt", time, vout=tone(time, {2: -50, 3: -40}))
    result = run_command("measure.thd", "--file", "thd.txt", "--signal", "vout",
                         "--f0", "1e6", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["thd_db"] == pytest.approx(10 * math.log10(1.1e-4), abs=0.1)
    assert printed["fundamental_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)


# Settling

def test_settle_of_step_is_tau_ln100_within_1_percent():
    time = uneven_time(T0 + 12 * TAU, TAU / 50, seed=1)
    result = settling(time, step(time), T0, tolerance=0.01, hold=TAU)
    assert result.seconds == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_of_falling_step_uses_band_on_magnitude_of_final():
    time = uneven_time(T0 + 12 * TAU, TAU / 50, seed=2)
    result = settling(time, step(time, amplitude=-0.08), T0, tolerance=0.01, hold=TAU)
    assert result.seconds == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_of_ngspice_rc_step_is_tau_ln100_within_1_percent(tmp_path):
    record = simulate(tmp_path, "rc_step.sp")
    result = settling(record.time, record.column("vout"), 1e-6)
    assert result.seconds == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_fails_when_record_ends_within_hold_of_last_excursion():
    settled = T0 + TAU * math.log(100)
    time = uneven_time(settled + 0.5 * TAU, TAU / 50, seed=4)
    with pytest.raises(MeasureError, match="truncated"):
        settling(time, step(time), T0, hold=TAU)


def test_settle_fails_as_truncated_when_crossing_falls_inside_final_window():
    window_start = T0 + 5 * TAU
    before = np.linspace(0, window_start - 0.0002 * TAU, 100)
    after = np.linspace(window_start + 0.0002 * TAU, window_start + TAU, 100)
    time = np.concatenate((before, after))
    values = np.where(time < window_start, 0.0, 0.08)
    with pytest.raises(MeasureError, match="truncated: record ends .* after the last excursion"):
        settling(time, values, T0, hold=TAU)


def test_settle_fails_when_final_window_still_drifts():
    time = uneven_time(10e-6, 0.02e-6, seed=6)
    ramp = 0.08 * (1 + 0.05 * time / 10e-6)
    with pytest.raises(MeasureError, match="still drifts"):
        settling(time, ramp, T0, hold=2e-6)


def test_settle_fails_when_final_window_rings_outside_band():
    time = uneven_time(10e-6, 0.01e-6, seed=6)
    ringing = step(time) * (1 + 0.02 * np.sin(2 * np.pi * 5e6 * time))
    with pytest.raises(MeasureError, match="not settled"):
        settling(time, ringing, T0, hold=1e-6)


def test_settle_accepts_ripple_inside_band_without_drift():
    time = uneven_time(T0 + 12 * TAU, 0.005e-6, seed=12)
    rippled = step(time) * (1 + 0.004 * np.sin(2 * np.pi * 20e6 * time))
    result = settling(time, rippled, T0, hold=TAU)
    assert TAU * math.log(100) < result.seconds < TAU * math.log(100 / 0.6)


def test_settle_fails_when_record_starts_after_t0():
    time = 2.5e-6 + uneven_time(8e-6, TAU / 50, seed=8)
    with pytest.raises(MeasureError, match="after t0"):
        settling(time, step(time), T0, hold=TAU)


def test_settle_fails_when_record_ends_within_hold_of_t0():
    time = uneven_time(T0 + 0.5 * TAU, TAU / 50, seed=8)
    with pytest.raises(MeasureError, match="truncated"):
        settling(time, step(time), T0, hold=TAU)


def test_settle_fails_when_signal_never_leaves_band():
    time = uneven_time(T0 + 12 * TAU, TAU / 50, seed=13)
    with pytest.raises(MeasureError, match="never leaves the band"):
        settling(time, np.full_like(time, 0.08), T0, hold=TAU)


def test_settle_fails_on_zero_final_value():
    time = np.linspace(0, 10e-6, 201)
    values = np.where(time < T0, 0.05, 0.0)
    with pytest.raises(MeasureError, match="final value is zero"):
        settling(time, values, T0)


def test_settle_fails_when_signal_is_in_band_before_t0():
    time = uneven_time(T0 + 12 * TAU, TAU / 50, seed=9)
    with pytest.raises(MeasureError, match="before t0"):
        settling(time, step(time, t0=0.0), 3e-6, hold=TAU)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")],
                         ids=["slow_first", "fast_first"])
def test_settle_command_prints_worst_of_unequal_records_in_either_order(tmp_path, order):
    constants = {"slow": 0.5e-6, "fast": 0.2e-6}
    for label, tau in constants.items():
        time = uneven_time(T0 + 12 * tau, tau / 50, seed=10)
        write_record(tmp_path / f"{label}.txt", time, vout=step(time, tau=tau))
    arguments = []
    for label in order:
        arguments += ["--file", f"{label}.txt", "--t0", str(T0)]
    result = run_command("measure.settle", *arguments, "--signal", "vout",
                         "--hold", "1e-6", "--name", "settle_us", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    expected = [constants[label] * math.log(100) * 1e6 for label in order]
    assert printed["settle_us_1"] == pytest.approx(expected[0], rel=0.01)
    assert printed["settle_us_2"] == pytest.approx(expected[1], rel=0.01)
    assert printed["settle_us"] == max(printed["settle_us_1"], printed["settle_us_2"])
    assert printed["settle_us"] == pytest.approx(0.5 * math.log(100), rel=0.01)


# Gain over windows

def stepped_gain_record(stop=8e-6):
    """A 1 MHz input and an output whose gain is 1 before 4 us and 4 after."""
    time = uneven_time(stop, 1 / F0 / 500, seed=11)
    source = tone(time, {}, amplitude=0.02, offset=0.0)
    response = np.where(time < 4e-6, 1.0, 4.0) * source + 0.55
    return time, source, response


def test_gain_of_each_window_reads_its_own_step():
    time, source, response = stepped_gain_record()
    assert window_gain_db(time, source, response, F0, 2, 4e-6) == pytest.approx(0.0, abs=0.01)
    assert window_gain_db(time, source, response, F0, 2, 8e-6) == pytest.approx(12.041, abs=0.01)


def test_gain_reads_a_halved_output_as_minus_6_db_not_minus_3():
    time, source, response = stepped_gain_record()
    halved = 0.5 * (response - 0.55)
    assert window_gain_db(time, source, halved, F0, 2, 4e-6) == pytest.approx(-6.021, abs=0.01)


def test_gain_fails_on_a_window_past_the_record():
    time, source, response = stepped_gain_record()
    with pytest.raises(MeasureError, match="after the record"):
        window_gain_db(time, source, response, F0, 2, 9e-6)


def test_gain_fails_on_a_dead_output():
    time, source, _ = stepped_gain_record()
    with pytest.raises(MeasureError, match="no .* tone in the response"):
        window_gain_db(time, source, np.full_like(time, 0.55), F0, 2, 8e-6)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_gain_command_prints_each_window_against_its_own_nominal(tmp_path, order):
    time, source, response = stepped_gain_record()
    write_record(tmp_path / "gain.txt", time, vin=source, vout=response)
    windows = [("4e-6", "0", 0.0), ("8e-6", "12", 0.041)]
    if order == "high_first":
        windows.reverse()
    arguments = ["--file", "gain.txt", "--input", "vin", "--output", "vout", "--f0", "1e6"]
    for end, nominal, _ in windows:
        arguments += ["--end", end, "--nominal", nominal]
    result = run_command("measure.gain", *arguments, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert printed == pytest.approx([error for _, _, error in windows], abs=0.01)


def test_gain_command_fails_when_nominals_do_not_match_windows(tmp_path):
    time, source, response = stepped_gain_record()
    write_record(tmp_path / "gain.txt", time, vin=source, vout=response)
    result = run_command("measure.gain", "--file", "gain.txt", "--input", "vin", "--output", "vout",
                         "--f0", "1e6", "--end", "4e-6", "--end", "8e-6", "--nominal", "0",
                         folder=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Highest node voltage

def test_nodes_leave_out_time_and_branch_currents():
    maxima = node_maxima(CASES / "node_maxima.txt")
    assert "time" not in maxima
    assert "vdd#branch" not in maxima
    assert "n.xdut.xcore.xaa.xrz.nr1#flow(b_re1)" not in maxima
    assert highest_node(maxima) == ("xdut.xcore.xbias.xp0.nsg13_lv_pmos#di", 1.35)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")],
                         ids=["highest_last", "highest_first"])
def test_nodes_pick_the_highest_of_unequal_nodes_in_either_order(order):
    values = {"low": 0.41, "high": 1.42}
    maxima = {name: values[name] for name in order}
    assert highest_node(maxima) == ("high", 1.42)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "no node voltage"),
    ("node_maxima_branches.txt", "no node voltage"),
    ("node_maxima_garbled.txt", "line 2 is not a line of print vecmax"),
    ("node_maxima_nan.txt", "NaN"),
    ("garbled.txt", "line 1 is not a line of print vecmax"),
    ("no_such_record.txt", "no such file"),
])
def test_nodes_reject_bad_input(case, message):
    with pytest.raises(MeasureError, match=message):
        node_maxima(CASES / case)


def test_nodes_command_reads_ngspice_print_of_vecmax(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to write this record"
    shutil.copy(CASES / "node_peak.sp", tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "node_peak.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = run_command("measure.nodes", "--file", "node_peak.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["max_node_v"] == pytest.approx(1.5, rel=1e-6)
    assert "highest node: high" in result.stdout.splitlines()


# Command-line failures

@pytest.mark.parametrize("module, arguments", [
    ("measure.thd", ["--file", "no_such_record.txt", "--signal", "vout", "--f0", "1e6"]),
    ("measure.thd", ["--file", "garbled.txt", "--signal", "vout", "--f0", "1e6"]),
    ("measure.settle", ["--file", "cut_row.txt", "--t0", "0", "--signal", "vout"]),
    ("measure.settle", ["--file", "garbled.txt", "--t0", "0", "--file", "cut_row.txt",
                        "--signal", "vout"]),
    ("measure.nodes", ["--file", "node_maxima_garbled.txt"]),
], ids=["thd_missing_file", "thd_garbled_file", "settle_cut_row", "settle_file_without_t0",
        "nodes_garbled_file"])
def test_command_exits_non_zero_and_prints_no_figure_on_bad_input(module, arguments):
    result = run_command(module, *arguments, folder=CASES)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr
