"""Tests of the wiring bench's netlist reading, grouping and figures."""

import math
from pathlib import Path

import pytest

from measure import wiring
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
PROJECT = CASES / "project"
NETLIST = CASES / "extracted.spice"
LOG = CASES / "wiring.log"

# Figures of the hand-written case, worked out by hand from wiring.log
EXPECTED = {
    "drain_current_p_ua": 150.0,
    "source_rise_p_mv": 3.0,
    "source_resistance_p_ohm": 20.0,
    "drain_drop_p_mv": 0.4,
    "drain_current_n_ua": 200.0,
    "source_rise_n_mv": 2.0,
    "source_resistance_n_ohm": 10.0,
    "drain_drop_n_mv": -0.8,
    "drain_current_a_ua": 12.5,
    "source_rise_a_mv": 2.5,
    "source_resistance_a_ohm": 200.0,
    "drain_drop_a_mv": -0.6,
    "drain_current_b_ua": 22.5,
    "source_rise_b_mv": 0.0,
    "source_resistance_b_ohm": 0.0,
    "drain_drop_b_mv": 0.2,
    "source_resistance_ratio_a_p": 10.0,
    "source_resistance_ratio_a_n": 20.0,
}


def case_wiring(text=None, tmp_path=None):
    """Units and senses of the case netlist, or of an edited copy of it."""
    if text is None:
        return wiring.find_wiring(NETLIST, PROJECT)
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return wiring.find_wiring(path, PROJECT)


def case_figures(log_text):
    found = case_wiring()
    voltages, currents = wiring.read_log("wiring.log", log_text, found)
    return wiring.figures(found, voltages, currents)


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new)


# Numbers

@pytest.mark.parametrize("text, value", [
    ("4.8u", 4.8e-6), ("3.6U", 3.6e-6), ("1.632p", 1.632e-12), ("2", 2.0),
    ("1meg", 1e6), ("1m", 1e-3), ("1e-3", 1e-3), ("10.28um", 10.28e-6),
])
def test_spice_number_reads_suffixes(text, value):
    assert math.isclose(wiring.spice_number(text, "case"), value, rel_tol=1e-12)


def test_spice_number_refuses_a_word():
    with pytest.raises(MeasureError, match="not a number"):
        wiring.spice_number("w", "case")


# Grouping

def test_units_are_grouped_by_gate_with_their_drain_and_source_nodes():
    found = case_wiring()
    print("units:", {label: [unit.name for unit in units] for label, units in found.units.items()})
    assert [unit.name for unit in found.units["p"]] == ["X1", "X2"]
    assert [unit.name for unit in found.units["n"]] == ["X3", "X4"]
    assert [unit.name for unit in found.units["a"]] == ["X5"]
    assert [unit.name for unit in found.units["b"]] == ["X6"]
    assert found.units["n"][1] == wiring.Unit("X4", "dn", "VSS__label2xt3")


def test_unit_written_source_first_keeps_its_drain_on_the_drain_net():
    second = case_wiring().units["p"][1]
    assert (second.drain, second.source) == ("dp__a_1t1", "VSS__label2xt1")


def test_dummies_cascodes_and_other_cells_are_left_out():
    names = {unit.name for units in case_wiring().units.values() for unit in units}
    assert not names & {"X7", "X8", "X9", "XSW"}


def test_sense_points_are_the_gate_pieces_on_each_drain_net():
    found = case_wiring()
    assert found.senses == {
        "p": ["dp__a_1t5", "dp__a_1t6"],
        "n": ["dn__a_2t5"],
        "a": ["da"],
        "b": ["db"],
    }


def test_nodes_are_listed_once_and_leave_out_the_ground_pin():
    nodes = case_wiring().nodes()
    assert len(nodes) == len(set(nodes)) == 16
    assert "VSS" not in nodes
    assert nodes.count("dn__a_2t5") == 1


def test_schematic_gives_the_count_and_size_of_the_units():
    count, width, length = wiring.schematic_units(PROJECT, wiring.GROUPS[0])
    assert count == 2
    assert math.isclose(width, 4.8e-6) and math.isclose(length, 3.6e-6)


def test_project_schematics_hold_every_group():
    for group in wiring.GROUPS:
        count, _, _ = wiring.schematic_units(ROOT, group)
        print(f"{group.gate}: {count} units in {group.schematic}")
        assert count >= 1


def test_missing_unit_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("X3 "))
    with pytest.raises(MeasureError, match="1 units with gate INN .* the schematic has 2"):
        case_wiring(text, tmp_path)


def test_unit_on_another_source_net_fails(tmp_path):
    text = edited(NETLIST.read_text(), "X3 dn__a_2t0 INN__label3xt0 VSS__label2xt2",
                  "X3 dn__a_2t0 INN__label3xt0 vbl__a_7t0")
    with pytest.raises(MeasureError, match="X3 has gate INN but joins DN and VBL"):
        case_wiring(text, tmp_path)


def test_unit_of_another_size_fails(tmp_path):
    text = edited(NETLIST.read_text(), "as=1.632p ps=10.28u w=4.8u l=3.6u pre_layout=0\nX4",
                  "as=1.632p ps=10.28u w=4.8u l=1.2u pre_layout=0\nX4")
    with pytest.raises(MeasureError, match="X3 on INN is not one finger"):
        case_wiring(text, tmp_path)


def test_drain_net_without_a_sense_device_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("X14 "))
    with pytest.raises(MeasureError, match="no device in dawva_amp has its gate on DA"):
        case_wiring(text, tmp_path)


def test_sense_by_an_nmos_fails(tmp_path):
    text = edited(NETLIST.read_text(), "X15 xab_s db xab_fm VDDA__label6xt0 sg13_lv_pmos",
                  "X15 xab_s db xab_fm VSS__label2xt8 sg13_lv_nmos")
    with pytest.raises(MeasureError, match="sg13_lv_nmos has its gate on DB"):
        case_wiring(text, tmp_path)


def test_drain_on_a_pin_fails(tmp_path):
    text = edited(NETLIST.read_text(), ".subckt dawva_amp INP INN OUTP OUTN VDDA VSS",
                  ".subckt dawva_amp INP INN OUTP OUTN VDDA VSS DN")
    with pytest.raises(MeasureError, match="the units on INN reach the pins dn directly"):
        case_wiring(text, tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    text = NETLIST.read_text().replace("dawva_amp", "other_cell")
    with pytest.raises(MeasureError, match="no .subckt dawva_amp"):
        case_wiring(text, tmp_path)


def test_cell_without_ends_fails(tmp_path):
    text = NETLIST.read_text().split(".ends dawva_amp")[0]
    with pytest.raises(MeasureError, match="has no .ends"):
        case_wiring(text, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wiring.find_wiring(tmp_path / "none.spice", PROJECT)


# Deck

def test_deck_prints_every_node_and_unit_current():
    found = case_wiring()
    text = wiring.deck_text("header.spice", "cells.spice", found, "tt")
    assert text.startswith("DAWVA wiring bench at tt\n")
    assert ".include cells.spice" in text and "\nop\n" in text
    assert 'echo "wiring_node vss__label2xt4 = $&v(xdut.xamp.vss__label2xt4)"' in text
    assert 'echo "wiring_current x2 = $&@n.xdut.xamp.x2.nsg13_lv_nmos[ids]"' in text
    assert text.count("wiring_node ") == 16 and text.count("wiring_current ") == 6
    assert "v(xdut.xamp.vss)" not in text


# Figures

def test_figures_of_the_case_match_the_hand_worked_values():
    found = case_figures(LOG.read_text())
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    assert list(found) + list(wiring.DIFFERENTIAL_NAMES) == wiring.figure_names()
    for name, value in EXPECTED.items():
        assert math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-9), name


def test_source_rise_is_the_mean_of_the_units_not_the_sum():
    text = edited(LOG.read_text(), "wiring_node VSS__label2xt1 = 0.004", "wiring_node VSS__label2xt1 = 0.008")
    found = case_figures(text)
    assert math.isclose(found["source_rise_p_mv"], 5.0)
    assert math.isclose(found["source_resistance_p_ohm"], 5e-3 / 150e-6)


def test_drain_drop_keeps_its_sign_when_the_sense_point_sits_lower():
    text = edited(LOG.read_text(), "wiring_node dn__a_2t5 = 0.089", "wiring_node dn__a_2t5 = 0.0874")
    assert math.isclose(case_figures(text)["drain_drop_n_mv"], 0.8)


def test_log_names_are_read_in_either_case():
    text = edited(LOG.read_text(), "wiring_node dp__a_1t0", "wiring_node DP__A_1T0")
    assert math.isclose(case_figures(text)["drain_drop_p_mv"], 0.4)


@pytest.mark.parametrize("old, new, reason", [
    ("wiring_node dn = 0.0884\n", "", "no node printed for dn"),
    ("wiring_current x5 = 1.25e-05\n", "", "no current printed for x5"),
    ("wiring_current x5 = 1.25e-05", "wiring_current x5 = ", "reads '', not a number"),
    ("wiring_node da = 0.0901", "wiring_node da = nan", "not finite"),
    ("wiring_current x6 = 2.25e-05", "wiring_current x6 = 2.25e-05\nwiring_current x6 = 2.25e-05",
     "printed twice"),
])
def test_missing_or_garbled_log_lines_fail(old, new, reason):
    with pytest.raises(MeasureError, match=reason):
        case_figures(edited(LOG.read_text(), old, new))


def test_unit_carrying_no_current_fails():
    with pytest.raises(MeasureError, match="X4 on INN carries 0 A"):
        case_figures(edited(LOG.read_text(), "wiring_current x4 = 0.00012", "wiring_current x4 = 0"))


def test_unit_with_its_source_above_its_drain_fails():
    with pytest.raises(MeasureError, match="X1 on INP carries"):
        case_figures(edited(LOG.read_text(), "wiring_node VSS__label2xt0 = 0.002",
                            "wiring_node VSS__label2xt0 = 0.095"))


def test_main_side_without_source_resistance_fails():
    text = edited(LOG.read_text(), "wiring_node VSS__label2xt2 = 0.001", "wiring_node VSS__label2xt2 = 0")
    text = edited(text, "wiring_node VSS__label2xt3 = 0.003", "wiring_node VSS__label2xt3 = 0")
    with pytest.raises(MeasureError, match="side n has a source resistance of 0 ohm"):
        case_figures(text)


def group_state(found, levels):
    """Voltages and currents with every unit of a group at one source voltage and one current."""
    voltages, currents = {}, {}
    for label, (source, current) in levels.items():
        units = found.units[label]
        for unit in units:
            voltages[unit.source.lower()] = source
            currents[unit.name.lower()] = current / len(units)
    return voltages, currents


def test_differential_figures_match_the_hand_worked_values():
    found = case_wiring()

    # Move p up and n down by 5 uA, with 0.1 mV on each side's sources
    # The case ties replica B's source to the VSS pin, so B sits at zero.
    before = group_state(found, {"p": (3.0e-3, 150e-6), "n": (2.0e-3, 200e-6),
                                 "a": (2.5e-3, 22.5e-6), "b": (0.0, 12.5e-6)})
    after = group_state(found, {"p": (3.1e-3, 155e-6), "n": (1.9e-3, 195e-6),
                                "a": (2.5e-3, 22.5e-6), "b": (0.0, 12.5e-6)})
    figures = wiring.differential_figures(found, before, after)
    assert math.isclose(figures["differential_source_resistance_ohm"], 20.0)
    assert math.isclose(figures["replica_lead_resistance_ohm"], 250.0)
    assert math.isclose(figures["replica_lead_ratio"], 12.5)


def test_a_step_that_moves_no_current_fails():
    found = case_wiring()
    state = group_state(found, {"p": (3.0e-3, 150e-6), "n": (2.0e-3, 200e-6),
                                "a": (2.5e-3, 22.5e-6), "b": (0.0, 12.5e-6)})
    with pytest.raises(MeasureError, match="current difference"):
        wiring.differential_figures(found, state, state)
