from pathlib import Path

import pytest

from layout import wire_loads

CASES = Path(__file__).parent / "cases"


def run(tmp_path, extraction="wires_extracted.spice", schematic="wires_schematic.spice", *extra):
    target = tmp_path / "wires.spice"
    code = wire_loads.main([str(CASES / extraction), str(CASES / schematic), str(target), "--cell", "core", *extra])
    return code, target


def cards(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("cw")]


def test_couplings_kept_and_small_ones_grounded(tmp_path):
    code, target = run(tmp_path)
    assert code == 0
    text = target.read_text()
    assert text.startswith("* written by layout/wire_loads.py")
    assert ".subckt core_wires VSS DP DN g s\n" in text
    assert [card[1:] for card in cards(target)] == [
        ["VSS", "DP", "171.00f"], ["VSS", "DN", "150.00f"], ["VSS", "g", "3.00f"], ["VSS", "s", "1.00f"],
        ["DP", "DN", "74.00f"], ["DN", "s", "2.50f"]]


def test_no_lumping_keeps_every_pair(tmp_path):
    code, target = run(tmp_path, "wires_extracted.spice", "wires_schematic.spice", "--smallest", "0")
    assert code == 0
    assert ["DP", "s", "1.00f"] in [card[1:] for card in cards(target)]
    assert ["VSS", "DP", "170.00f"] in [card[1:] for card in cards(target)]


def test_inner_plates_are_left_out(tmp_path):
    _, target = run(tmp_path)
    assert "net_" not in target.read_text()
    assert sum(float(card[3][:-1]) for card in cards(target) if "DP" in card[1:3]) == pytest.approx(245.0)


@pytest.mark.parametrize("extraction, schematic", [
    ("wires_garbled.spice", "wires_schematic.spice"),
    ("no_such_file.spice", "wires_schematic.spice"),
    ("wires_extracted.spice", "drains_balanced.spice"),
    ("wires_schematic.spice", "wires_schematic.spice"),
])
def test_unreadable_input_fails(tmp_path, capsys, extraction, schematic):
    code, target = run(tmp_path, extraction, schematic)
    assert code == 2
    assert "wire_loads" in capsys.readouterr().err
    assert not target.exists()
