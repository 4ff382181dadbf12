"""Tests of the latch-up and wide-metal spacing rule script."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

FIGURES = [
    "lu_b_violations",
    "m1_e_violations",
    "m1_f_violations",
    "mn_e_violations",
    "mn_f_violations",
    "tm2_br_violations",
    "wide_metal_violations",
]


def write_gds(path, shapes, cell="dawva_amp"):
    """Write one cell holding boxes given as {layer: [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path, *arguments):
    """Run the script as the bench runs it."""
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def measured(tmp_path, shapes):
    """Figures that the script prints for a layout of boxes."""
    result = run_rules(write_gds(tmp_path / "case.gds", shapes), "--cell", "dawva_amp")
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    figures = {name: int(value) for name, value in pairs}
    assert list(figures) == FIGURES
    wide = sum(value for name, value in figures.items() if name.startswith(("m1_", "mn_", "tm2_")))
    assert figures["wide_metal_violations"] == wide
    return figures


def tie(x1=0.0, y1=0.0, x2=1.0, y2=1.0):
    """A substrate tie, P+ active outside any NWell."""
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]}


def with_active(shapes, *boxes):
    shapes[ACTIV].extend(boxes)
    return shapes


def beside(left_width, right_width, space, run, overlap=None):
    """Two vertical lines a space apart, facing over the given run."""
    overlap = run if overlap is None else overlap
    left = (0.0, 0.0, left_width, run)
    right_x = left_width + space
    right = (right_x, run - overlap, right_x + right_width, 2 * run - overlap)
    return [left, right]


# LU.b

@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_counts_n_active_whose_far_edge_is_beyond_20_um_from_the_tie(tmp_path, distance, count):
    shapes = with_active(tie(), (distance, 0.0, 1.0 + distance, 1.0))
    assert measured(tmp_path, shapes)["lu_b_violations"] == count


@pytest.mark.parametrize("offset, count", [(14.0, 0), (14.2, 1)])
def test_lu_b_measures_a_diagonal_distance_as_a_circle(tmp_path, offset, count):
    # Put the far corners 19.80 and 20.08 um away, both inside a square grown by 20 um
    corner = 1.0 + offset
    shapes = with_active(tie(), (corner - 1.0, corner - 1.0, corner, corner))
    assert measured(tmp_path, shapes)["lu_b_violations"] == count


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.5, 1)])
def test_lu_b_measures_a_distance_at_22p5_degrees_as_a_circle(tmp_path, distance, count):
    # Aim at a vertex of an octagon grown by 20 um, which reaches 21.7 um
    x = 1.0 + distance * math.cos(math.pi / 8)
    y = 1.0 + distance * math.sin(math.pi / 8)
    shapes = with_active(tie(), (x - 0.5, y - 0.5, x, y))
    assert measured(tmp_path, shapes)["lu_b_violations"] == count


def test_lu_b_counts_the_far_end_of_an_n_active_area_that_reaches_a_tie(tmp_path):
    shapes = with_active(tie(), (5.0, 0.0, 30.0, 1.0))
    assert measured(tmp_path, shapes)["lu_b_violations"] == 1


def test_lu_b_leaves_out_n_active_inside_an_nwell(tmp_path):
    shapes = with_active(tie(), (40.0, 0.0, 41.0, 1.0))
    shapes[NWELL] = [(38.0, -2.0, 43.0, 3.0)]
    assert measured(tmp_path, shapes)["lu_b_violations"] == 0


def test_lu_b_takes_no_p_active_inside_an_nwell_as_a_tie(tmp_path):
    shapes = with_active(tie(), (6.0, 0.0, 7.0, 1.0))
    shapes[NWELL] = [(-2.0, -2.0, 3.0, 3.0)]
    assert measured(tmp_path, shapes)["lu_b_violations"] == 1


def test_lu_b_counts_n_active_with_no_tie_at_all(tmp_path):
    shapes = {ACTIV: [(0.0, 0.0, 1.0, 1.0)]}
    assert measured(tmp_path, shapes)["lu_b_violations"] == 1


# Wide-metal spacing

@pytest.mark.parametrize("space, count", [(0.22, 0), (0.21, 1)])
def test_m1_e_space_beside_a_line_wider_than_0p3_um(tmp_path, space, count):
    figures = measured(tmp_path, {METAL1: beside(0.5, 0.2, space, 5.0)})
    assert figures["m1_e_violations"] == count
    assert figures["wide_metal_violations"] == count


def test_m1_e_leaves_a_0p3_um_line_at_0p18_um(tmp_path):
    figures = measured(tmp_path, {METAL1: beside(0.3, 0.3, 0.18, 5.0)})
    assert figures["wide_metal_violations"] == 0


@pytest.mark.parametrize("overlap, count", [(1.0, 0), (1.2, 1)])
def test_m1_e_needs_a_parallel_run_above_1_um(tmp_path, overlap, count):
    figures = measured(tmp_path, {METAL1: beside(0.5, 0.5, 0.21, 5.0, overlap)})
    assert figures["m1_e_violations"] == count


@pytest.mark.parametrize("space, count", [(0.24, 0), (0.23, 1)])
def test_mn_e_space_between_two_lines_wider_than_0p39_um_on_metal2(tmp_path, space, count):
    figures = measured(tmp_path, {METAL2: beside(0.5, 0.5, space, 5.0)})
    assert figures["mn_e_violations"] == count
    assert figures["wide_metal_violations"] == count


def test_mn_e_leaves_a_0p39_um_line_at_0p21_um_on_metal2(tmp_path):
    figures = measured(tmp_path, {METAL2: beside(0.39, 0.39, 0.21, 5.0)})
    assert figures["wide_metal_violations"] == 0


@pytest.mark.parametrize("layer, figure", [(METAL1, "m1_f_violations"), (METAL4, "mn_f_violations")])
@pytest.mark.parametrize("space, count", [(0.6, 0), (0.59, 1)])
def test_f_space_between_lines_wider_than_10_um(tmp_path, layer, figure, space, count):
    figures = measured(tmp_path, {layer: beside(12.0, 12.0, space, 20.0)})
    assert figures[figure] == count
    assert figures["wide_metal_violations"] == count


def test_f_leaves_a_long_run_of_lines_10_um_wide_at_0p59_um(tmp_path):
    figures = measured(tmp_path, {METAL4: beside(10.0, 10.0, 0.59, 20.0)})
    assert figures["wide_metal_violations"] == 0


@pytest.mark.parametrize("space, count", [(5.0, 0), (4.9, 1)])
def test_tm2_br_space_between_lines_wider_than_5_um(tmp_path, space, count):
    figures = measured(tmp_path, {TOPMETAL2: beside(6.0, 6.0, space, 60.0)})
    assert figures["tm2_br_violations"] == count
    assert figures["wide_metal_violations"] == count


def test_tm2_br_needs_a_parallel_run_above_50_um(tmp_path):
    figures = measured(tmp_path, {TOPMETAL2: beside(6.0, 6.0, 4.9, 60.0, 50.0)})
    assert figures["tm2_br_violations"] == 0


def test_tm2_br_takes_no_wide_line_from_inside_an_inductor(tmp_path):
    shapes = {TOPMETAL2: beside(6.0, 6.0, 4.9, 60.0), INDUCTOR: [(-1.0, -1.0, 18.0, 61.0)]}
    assert measured(tmp_path, shapes)["tm2_br_violations"] == 0


# Layouts that can't be measured

def assert_refused(result, reason):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr.strip().splitlines()[-1]


def test_missing_file_fails(tmp_path):
    assert_refused(run_rules(tmp_path / "absent.gds"), "no such file")


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert_refused(run_rules(path), "can't read")


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", {METAL1: beside(0.5, 0.2, 0.21, 5.0)})
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    assert_refused(run_rules(cut), "can't read")


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", {METAL1: beside(0.5, 0.2, 0.21, 5.0)}, cell="other")
    assert_refused(run_rules(path, "--cell", "dawva_amp"), "no cell dawva_amp")


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", {})
    assert_refused(run_rules(path, "--cell", "dawva_amp"), "no shapes")


def test_cell_without_measured_layers_fails(tmp_path):
    path = write_gds(tmp_path / "unmeasured.gds", {(235, 4): [(0.0, 0.0, 5.0, 5.0)]})
    assert_refused(run_rules(path, "--cell", "dawva_amp"), "no shapes")


def test_two_top_cells_without_a_name_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_refused(run_rules(path), "2 top cells")


# Labels against the netlist's ports

def labelled_gds(path, labels):
    """A cell with one Metal1 line and a text label on Metal5 for each name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dawva_amp")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for index, name in enumerate(labels):
        top.shapes(layout.layer(67, 2)).insert(db.DText(name, db.DTrans(db.DVector(index, 0))))
    layout.write(str(path))
    return path


def netlist(path, ports):
    path.write_text(".subckt dawva_amp " + " ".join(ports[:2]) + "\n+ " + " ".join(ports[2:]) + "\nR1 A B 1k\n.ends\n")
    return path


def test_labels_equal_to_the_netlist_ports_pass(tmp_path):
    gds = labelled_gds(tmp_path / "labelled.gds", ["INP", "INN", "VSS"])
    result = run_rules(gds, "--cell", "dawva_amp", "--netlist", str(netlist(tmp_path / "cell.spice", ["INP", "INN", "VSS"])))
    assert result.returncode == 0, result.stderr


def test_a_port_without_a_label_fails(tmp_path):
    gds = labelled_gds(tmp_path / "labelled.gds", ["INP", "VSS"])
    result = run_rules(gds, "--cell", "dawva_amp", "--netlist", str(netlist(tmp_path / "cell.spice", ["INP", "INN", "VSS"])))
    assert_refused(result, "unlabelled ['INN']")


def test_a_netlist_without_the_cell_fails(tmp_path):
    gds = labelled_gds(tmp_path / "labelled.gds", ["INP"])
    other = tmp_path / "other.spice"
    other.write_text(".subckt other INP\n.ends\n")
    assert_refused(run_rules(gds, "--cell", "dawva_amp", "--netlist", str(other)), "no subcircuit dawva_amp")


def test_a_missing_netlist_fails(tmp_path):
    gds = labelled_gds(tmp_path / "labelled.gds", ["INP"])
    assert_refused(run_rules(gds, "--cell", "dawva_amp", "--netlist", str(tmp_path / "absent.spice")), "no such netlist")
