"""Tests of the mismatch breakdown's netlist rewrite and readers."""

import importlib.util
import random
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch_breakdown"
PROJECT = CASES / "project"

specification = importlib.util.spec_from_file_location(
    "mismatch_breakdown", ROOT / "scripts" / "mismatch_breakdown.py")
breakdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(breakdown)
BreakdownError = breakdown.BreakdownError

GROUPS = {
    "pair": ["pair_cell XM*"],
    "load": ["pair_cell * rppd"],
    "bias": ["bias_cell XP1", "bias_cell XN1"],
}


def read_case(name):
    return breakdown.read_netlist(name, (CASES / name).read_text())


def statement_of(text, name):
    """The device statement named name, continuation lines joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            joined = [line]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                joined.append(following)
            return "\n".join(joined)
    raise AssertionError(f"{name} not found")


def write_values(path, samples, corner="ss_cold"):
    """A values.csv laid out as signoff sim writes it, samples in shuffled order."""
    rows = ["row,where,value,unit,netlist",
            f"gain_error,{corner} gain_code=3,-0.3771,dB,schematic"]
    order = list(samples)
    random.Random(3).shuffle(order)
    rows += [f"gain_error_mismatch,{corner} gain_code=3 sample {sample},{sample / 100},dB,schematic"
             for sample in order]
    rows.append(f"bandwidth,{corner} gain_code=3,5.6261,MHz,schematic")
    path.write_text("\n".join(rows) + "\n")
    return path


# Netlist reader

def test_reader_finds_every_kit_device_with_its_model():
    netlist = read_case("cells.sp")
    found = [(device.cell, device.name, device.model) for device in netlist.devices]
    assert found == [
        ("pair_cell", "XM1", "sg13_lv_nmos"),
        ("pair_cell", "XM2", "sg13_lv_nmos"),
        ("pair_cell", "XT", "sg13_lv_nmos"),
        ("pair_cell", "XR1", "rppd"),
        ("pair_cell", "XR2", "rppd"),
        ("pair_cell", "XC1", "cap_cmim"),
        ("bias_cell", "XP1", "sg13_lv_pmos"),
        ("bias_cell", "XN1", "sg13_lv_nmos"),
    ]


def test_groups_take_their_devices_and_other_takes_the_rest():
    owner = breakdown.assign_groups([read_case("cells.sp")], GROUPS)
    assert owner == {
        ("pair_cell", "XM1"): "pair", ("pair_cell", "XM2"): "pair",
        ("pair_cell", "XR1"): "load", ("pair_cell", "XR2"): "load",
        ("bias_cell", "XP1"): "bias", ("bias_cell", "XN1"): "bias",
        ("pair_cell", "XT"): "other", ("pair_cell", "XC1"): "other",
    }


# Netlist rewrite

@pytest.mark.parametrize("group", ["pair", "load", "bias", "other"])
def test_group_stays_untouched_and_every_other_device_gets_one_mm_ok(group):
    netlist = read_case("cells.sp")
    owner = breakdown.assign_groups([netlist], GROUPS)
    keep = {key for key, name in owner.items() if name == group}
    original = (CASES / "cells.sp").read_text()
    copy = breakdown.rewrite(netlist, keep)
    assert len(copy.splitlines()) == len(original.splitlines())
    for device in netlist.devices:
        before = statement_of(original, device.name)
        after = statement_of(copy, device.name)
        if device.key in keep:
            assert after == before
        else:
            assert len(re.findall(r"\bmm_ok=0\b", after)) == 1
            assert after.replace(" mm_ok=0", "") == before
    assert copy.count("mm_ok") == len(netlist.devices) - len(keep)


def test_continued_device_gets_mm_ok_on_its_last_line():
    netlist = read_case("cells.sp")
    copy = breakdown.rewrite(netlist, set())
    assert statement_of(copy, "XM2").splitlines() == [
        "XM2 OUTN INN S VSS sg13_lv_nmos", "+ w=4u l=1u mm_ok=0"]
    assert statement_of(copy, "XT").splitlines() == [
        "XT S BIAS", "+ VSS VSS sg13_lv_nmos w=8u", "+ l=2u mm_ok=0"]


def test_inline_comments_stay_after_mm_ok():
    copy = breakdown.rewrite(read_case("cells.sp"), set())
    assert statement_of(copy, "XR1") == "XR1 OUTP VDD VSS rppd w=1u l=10u mm_ok=0 ; load"
    assert statement_of(copy, "XN1") == "XN1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u mm_ok=0 $ diode"


def test_rewritten_netlist_is_refused_as_input():
    copy = breakdown.rewrite(read_case("cells.sp"), set())
    with pytest.raises(BreakdownError, match="XM1 already sets mm_ok"):
        breakdown.read_netlist("copy.sp", copy)


# Groups that cannot be formed

@pytest.mark.parametrize("selector", ["pair_cell XQ*", "pair_cell XM* rppd", "nokit_cell *"])
def test_selector_that_matches_nothing_fails(selector):
    with pytest.raises(BreakdownError, match=f"'{re.escape(selector)}' matches no device"):
        breakdown.assign_groups([read_case("cells.sp")], {**GROUPS, "empty": [selector]})


def test_device_in_two_groups_fails():
    groups = {**GROUPS, "tail": ["pair_cell XT", "pair_cell XM1"]}
    with pytest.raises(BreakdownError, match="XM1 is in both pair and tail"):
        breakdown.assign_groups([read_case("cells.sp")], groups)


def test_malformed_selector_fails():
    with pytest.raises(BreakdownError, match="is not 'CELL PATTERN"):
        breakdown.assign_groups([read_case("cells.sp")], {"bad": ["pair_cell"]})


# Lines that cannot be parsed

@pytest.mark.parametrize("case, message", [
    ("unknown_model.sp", r"unknown_model.sp:5: XM2 has model 'nokit_nmos', not one of"),
    ("continuation_after_comment.sp", r"continuation_after_comment.sp:6: continuation line"),
    ("continuation_first.sp", r"continuation_first.sp:1: continuation line"),
])
def test_unparsable_case_fails(case, message):
    with pytest.raises(BreakdownError, match=message):
        read_case(case)


@pytest.mark.parametrize("text, message", [
    (".subckt c A B\nR1 A B 1k\n.ends c\n", "'R1' is not a kit device instance"),
    (".subckt c A B\nXM1 A B B B\n+ w=1u\n.ends c\n", "XM1 has model 'b'"),
    ("XM1 A B B B sg13_lv_nmos w=1u\n", "outside any .subckt"),
    (".subckt c A B\n.include other.sp\n.ends c\n", r"text.sp:2: .include inside .subckt c"),
    (".include other.sp\n.subckt c A B\n.ends c\n", "cannot be followed"),
    (".lib models.lib tt\n.subckt c A B\n.ends c\n", "brings in devices"),
    (".subckt c A B\nXG A B nokit_cell\n.ends c\n", "XG has model 'nokit_cell'"),
    (".subckt c A B\nXM1 A B B B sg13_lv_nmos\n", "has no .ends"),
    (".subckt c A B\nXM1 A B B B sg13_lv_nmos\nxm1 A B B B sg13_lv_nmos\n.ends c\n", "appears twice"),
])
def test_unparsable_text_fails(text, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_netlist("text.sp", text)


# Included files

def test_included_files_are_read_first_with_their_devices_under_their_own_cells():
    netlists = breakdown.read_cells(PROJECT, ["circuits/amp_cell.sp"])
    assert [netlist.path for netlist in netlists] == [
        "circuits/pair_cell.sp", "circuits/blocks/bias_cell.sp", "circuits/amp_cell.sp"]
    found = [(device.cell, device.name) for netlist in netlists for device in netlist.devices]
    assert found == [
        ("pair_cell", "XM1"), ("pair_cell", "XM2"), ("pair_cell", "XT"),
        ("pair_cell", "XR1"), ("pair_cell", "XR2"),
        ("bias_cell", "XP1"), ("bias_cell", "XN1"),
        ("amp_cell", "XC1"),
    ]
    owner = breakdown.assign_groups(netlists, GROUPS)
    assert owner[("amp_cell", "XC1")] == "other"
    assert owner[("bias_cell", "XP1")] == "bias"


def test_included_files_are_copied_beside_their_includer_with_the_rewrite(tmp_path):
    netlists = breakdown.read_cells(PROJECT, ["circuits/amp_cell.sp"])
    owner = breakdown.assign_groups(netlists, GROUPS)
    keep = {key for key, name in owner.items() if name == "pair"}
    copies = breakdown.copy_cells(netlists, keep, tmp_path, "pair")
    assert {path: copy.name for path, copy in copies.items()} == {
        "circuits/pair_cell.sp": "pair_cell.sp",
        "circuits/blocks/bias_cell.sp": "bias_cell.sp",
        "circuits/amp_cell.sp": "amp_cell.sp",
    }
    assert all(copy.parent == tmp_path for copy in copies.values())

    # Check the switched-off devices of each copy
    counts = breakdown.count_switched_off(tmp_path / "pair_cell.sp")
    counts.update(breakdown.count_switched_off(tmp_path / "bias_cell.sp"))
    counts.update(breakdown.count_switched_off(tmp_path / "amp_cell.sp"))
    assert counts == {"pair_cell": 3, "bias_cell": 2, "amp_cell": 1}
    pair = (tmp_path / "pair_cell.sp").read_text()
    assert statement_of(pair, "XM2").splitlines() == ["XM2 OUTN INN S VSS sg13_lv_nmos", "+ w=4u l=1u"]
    assert statement_of(pair, "XR1") == "XR1 OUTP VDD VSS rppd w=1u l=10u mm_ok=0"

    # Check that the includes name the copies beside
    amp = (tmp_path / "amp_cell.sp").read_text().splitlines()
    assert amp[0] == "* Written by scripts/mismatch_breakdown.py for group pair"
    assert ".include pair_cell.sp" in amp
    assert '.include "bias_cell.sp" ; in a folder of its own' in amp
    original = (PROJECT / "circuits" / "amp_cell.sp").read_text().splitlines()
    assert len(amp) == len(original) + 1


def test_file_that_is_a_cell_and_included_is_read_once():
    netlists = breakdown.read_cells(PROJECT, ["circuits/amp_cell.sp", "circuits/pair_cell.sp"])
    assert [netlist.path for netlist in netlists] == [
        "circuits/pair_cell.sp", "circuits/blocks/bias_cell.sp", "circuits/amp_cell.sp"]


@pytest.mark.parametrize("case, message", [
    ("missing_include.sp", r"circuits/missing_include.sp:3: circuits/no_such_cell.sp: no such file"),
    ("outside_include.sp", r"circuits/outside_include.sp:3: .*cells.sp lies outside the project"),
    ("twice_include.sp", r"circuits/twice_include.sp:4: circuits/pair_alias.sp is the file "
                         r"circuits/pair_cell.sp under a second path"),
    ("self_include.sp", r"circuits/self_include.sp:3: circuits/self_include.sp includes itself"),
    ("unknown_instance.sp", r"circuits/unknown_instance.sp:7: XBIAS has model 'bias_cell', not one of"),
    ("name_clash.sp", r"circuits/pair_cell.sp and circuits/blocks/pair_cell.sp share the file name"),
    ("defined_twice.sp", r"subcircuit pair_cell is defined in circuits/pair_cell.sp and "
                         r"circuits/defined_twice.sp"),
])
def test_include_that_cannot_be_followed_fails(case, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_cells(PROJECT, [f"circuits/{case}"])


def test_cell_schematic_outside_the_project_fails():
    with pytest.raises(BreakdownError, match="lies outside the project"):
        breakdown.read_cells(PROJECT, ["../cells.sp"])


# Configuration copy

def test_config_copy_changes_only_the_cell_schematic_paths():
    moved = {"circuits/pair_cell.sp": "build/mismatch/pair/pair_cell.sp",
             "circuits/bias_cell.sp": "build/mismatch/pair/bias_cell.sp"}
    copy = tomllib.loads(breakdown.rewrite_config(CASES / "config.toml", moved))
    with open(CASES / "config.toml", "rb") as handle:
        original = tomllib.load(handle)
    assert [cell["schematic"] for cell in copy["cell"]] == list(moved.values())
    for cell in copy["cell"]:
        cell["schematic"] = next(path for path, new in moved.items() if new == cell["schematic"])
    assert copy == original


def test_config_copy_fails_on_a_schematic_not_being_copied():
    with pytest.raises(BreakdownError, match="'circuits/bias_cell.sp' is not a cell being copied"):
        breakdown.rewrite_config(CASES / "config.toml",
                                 {"circuits/pair_cell.sp": "build/pair_cell.sp"})


# Values reader

def test_values_reader_gives_samples_in_order(tmp_path):
    path = write_values(tmp_path / "values.csv", range(1, 31))
    assert breakdown.read_values(path) == [sample / 100 for sample in range(1, 31)]


@pytest.mark.parametrize("samples, message", [
    (range(1, 30), "29 samples, expected samples 1 to 30"),
    (range(1, 32), "31 samples, expected samples 1 to 30"),
    (range(2, 32), "30 samples, expected samples 1 to 30"),
    ([], "0 samples, expected samples 1 to 30"),
])
def test_values_reader_fails_on_a_wrong_sample_count(tmp_path, samples, message):
    path = write_values(tmp_path / "values.csv", samples)
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_values(path)


def test_values_reader_fails_on_a_repeated_sample(tmp_path):
    path = write_values(tmp_path / "values.csv", [*range(1, 31), 7])
    with pytest.raises(BreakdownError, match="sample 7 appears twice"):
        breakdown.read_values(path)


@pytest.mark.parametrize("case, message", [
    ("no_such_values.csv", "no such file"),
    ("values_empty.csv", "the header is not"),
    ("values_wrong_header.csv", "the header is not"),
    ("values_not_a_number.csv", r":3: value 'abc' is not a number"),
    ("values_nan.csv", r":2: value 'nan' is not finite"),
    ("values_cut_row.csv", r":3: 2 fields, the header 5"),
    ("values_other_corner.csv", r":2: 'ff_hot gain_code=3 sample 1' is not a sample at ss_cold"),
])
def test_values_reader_fails_on_a_missing_or_garbled_file(case, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_values(CASES / case)


# Run log reader

def test_echo_reader_takes_the_common_mode(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\noutput_common_mode_v = 0.705762\n"
                   "gain_error_db = -3.86896\n")
    assert breakdown.read_echo(log) == 0.705762


@pytest.mark.parametrize("case, message", [
    ("no_such_run.log", "no such file"),
    ("run_log_twice.log", "2 lines print output_common_mode_v"),
    ("run_log_not_a_number.log", "output_common_mode_v 'nope' is not a number"),
])
def test_echo_reader_fails_on_a_missing_or_garbled_log(case, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_echo(CASES / case)
