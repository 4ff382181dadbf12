"""Tests of the finger merge of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"


def run_merge(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def devices(text):
    """MOS lines of a netlist as {(nodes, model): {parameter: value}}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            found[tuple(words[1:6])] = dict(word.split("=") for word in words[6:])
    return found


def test_fingers_facing_both_ways_merge_with_their_junctions_on_the_right_node(tmp_path):
    result = run_merge(CASES / "fingers.spice", tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    merged = devices((tmp_path / "merged.spice").read_text())
    pair = merged[("A", "G", "B", "VSS", "sg13_lv_nmos")]
    assert pair["w"] == "4u" and pair["ng"] == "2" and pair["l"] == "0.5u"
    assert (pair["ad"], pair["pd"], pair["as"], pair["ps"]) == ("6p", "14u", "5p", "14u")


def test_a_dummy_is_dropped_and_the_rest_kept(tmp_path):
    run_merge(CASES / "fingers.spice", tmp_path / "merged.spice")
    text = (tmp_path / "merged.spice").read_text()
    merged = devices(text)
    assert len(merged) == 2
    assert merged[("A", "G", "VDD", "VDD", "sg13_lv_pmos")]["ng"] == "1"
    assert "X4 A B VSS rppd l=4.595u w=1u b=0" in text
    assert "Cw0 A B 2e-15" in text and "Cw1 A VSS 3e-15" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("case", ["no_value", "no_ends", "continuation_first", "already_fingered"])
def test_a_netlist_that_cannot_be_followed_fails(tmp_path, case):
    result = run_merge(CASES / f"{case}.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_a_missing_netlist_fails(tmp_path):
    result = run_merge(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_a_device_with_drain_and_source_on_one_net_counts_its_junctions_once(tmp_path):
    result = run_merge(CASES / "shorted.spice", tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    merged = devices((tmp_path / "merged.spice").read_text())
    capacitor = merged[("VSS", "G", "VSS", "VSS", "sg13_lv_nmos")]
    assert (capacitor["ad"], capacitor["as"], capacitor["pd"], capacitor["ps"]) == ("5.5p", "5.5p", "14u", "14u")
