"""The Liberty writer: state tables, conditions, areas and refusal of incomplete results."""

import copy
import json
from pathlib import Path

import pytest

from flightcells import characterise, grid, liberty, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TT = grid.Corner("tt", "tt", 1.2, 25.0, "lib/flightcells_typ_1p20V_25C.lib")


def full(value):
    return [[value] * len(grid.LOADS_PF) for _ in grid.TRANSITIONS_NS]


def results(cell, corner=TT):
    """Results as the characteriser writes them, with made-up figures."""
    arcs = []
    for arc, states in characterise.arcs(cell).items():
        for state in states:
            arcs.append({"pin": arc.pin, "input": "rise" if arc.input_rising else "fall",
                         "output": "rise" if arc.output_rising else "fall",
                         "when": characterise.arc_when(cell, arc, state, len(states)),
                         "delay_ns": full(0.1), "transition_ns": full(0.05), "energy_pj": full(0.002)})
    leakage = []
    for state in characterise.states(cell):
        z = state.z if characterise.held(cell, state.values) else None
        leakage.append({"when": characterise.condition(cell, state.values, z=z), "power_pw": 100.0})
    return {"format": characterise.FORMAT, "cell": cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "inputs": list(cell.inputs), "output": cell.outputs[0],
            "transitions_ns": list(grid.TRANSITIONS_NS), "loads_pf": list(grid.LOADS_PF),
            "arcs": arcs, "leakage": leakage, "leakage_mean_pw": 100.0,
            "capacitance_pf": {pin: {"rise": 0.004, "fall": 0.004, "all": 0.004} for pin in cell.inputs}}


# state tables

def test_th22_statetable():
    assert liberty.statetable_rows(library.threshold_gate("th22", "proposed")) == [
        "L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]


def test_th23_statetable():
    assert liberty.statetable_rows(library.threshold_gate("th23", "static")) == [
        "L L L : - : L", "L L H : - : N", "L H L : - : N", "L H H : - : H",
        "H L L : - : N", "H L H : - : H", "H H L : - : H", "H H H : - : H"]


def test_th34w2_statetable():
    # A weighs two: A with any one other input sets, three of B, C and D set too
    assert liberty.statetable_rows(library.threshold_gate("th34w2", "static")) == [
        "L L L L : - : L", "L L L H : - : N", "L L H L : - : N", "L L H H : - : N",
        "L H L L : - : N", "L H L H : - : N", "L H H L : - : N", "L H H H : - : H",
        "H L L L : - : N", "H L L H : - : H", "H L H L : - : H", "H L H H : - : H",
        "H H L L : - : H", "H H L H : - : H", "H H H L : - : H", "H H H H : - : H"]


# cell text

def test_threshold_cell_text():
    cell = library.threshold_gate("th22", "proposed")
    text = liberty.cell_text(cell, results(cell), 36.6912)
    assert 'statetable ("A B", "IQ")' in text
    assert 'function : "IQ";' in text
    assert 'internal_node : "IQ";' in text
    assert text.count("timing ()") == 4
    assert text.count("internal_power ()") == 4
    for when in ("A", "!A", "B", "!B"):
        assert f'when : "{when}";' in text


def test_leakage_conditions_name_z_and_not_the_state_node():
    cell = library.threshold_gate("th22", "static")
    text = liberty.cell_text(cell, results(cell), 31.0464)
    conditions = [line.split('"')[1] for line in text.splitlines() if "when :" in line]
    assert "A&!B&Z" in conditions and "!A&B&!Z" in conditions
    assert not any("IQ" in condition for condition in conditions)


def test_inverter_text_has_one_timing_group_without_when():
    cell = library.cell("fc_inv_1")
    text = liberty.cell_text(cell, results(cell), 11.2896)
    assert 'function : "!A";' in text
    assert text.count("timing ()") == 1
    assert "timing_sense : negative_unate;" in text
    assert "when :" not in text.split("pin (Z)")[1]


def test_tap_and_fill_cells_have_area_only():
    assert liberty.cell_text(library.cell("fc_fill_2"), None, 5.6448) == (
        "  cell (fc_fill_2) {\n    area : 5.6448;\n  }\n")


# areas

def test_area_from_the_lef_size():
    assert liberty.areas(CASES / "sizes.lef") == {"wide_1": pytest.approx(14.112), "narrow_1": pytest.approx(2.8224)}


def test_areas_of_the_committed_lef():
    found = liberty.areas(ROOT / "lef" / "flightcells.lef")
    assert found["fc_th22_1"] == pytest.approx(7.20 * 5.88)
    assert set(found) >= {cell.name for cell in library.CELLS}


@pytest.mark.parametrize("name", ["garbled_size.lef", "no_size.lef", "missing.lef"])
def test_a_lef_without_a_readable_size_fails(name):
    with pytest.raises(liberty.LibertyError):
        liberty.areas(CASES / name)


def test_a_cell_missing_from_the_lef_fails():
    cell = library.threshold_gate("th22", "proposed")
    with pytest.raises(liberty.LibertyError, match="no MACRO"):
        liberty.library_text(TT, [cell], {cell.name: results(cell)}, {"other_1": 1.0})


# results

def written(tmp_path, cells, change=None):
    folder = tmp_path / "results"
    for cell in cells:
        if not cell.inputs:
            continue
        found = results(cell)
        if change:
            change(cell, found)
        characterise.write(found, characterise.results_path(folder, TT.name, cell.name))
    return folder


def test_results_make_a_library(tmp_path):
    cells = [library.cell("fc_inv_1"), library.cell("fc_th22_1"), library.cell("fc_tap_1")]
    text = liberty.corner_text(TT, written(tmp_path, cells), ROOT / "lef" / "flightcells.lef", cells)
    assert text.splitlines()[0].startswith("/* Generated by make lib")
    assert "library (flightcells_typ_1p20V_25C) {" in text
    assert "cell (fc_tap_1) {\n    area : 2.8224;\n  }" in text
    assert text.endswith("}\n")


def test_missing_results_fail(tmp_path):
    cells = [library.cell("fc_inv_1"), library.cell("fc_th22_1")]
    folder = written(tmp_path, cells[:1])
    with pytest.raises(liberty.LibertyError, match="no characterisation results"):
        liberty.corner_text(TT, folder, ROOT / "lef" / "flightcells.lef", cells)


def test_results_without_an_arc_fail(tmp_path):
    cells = [library.cell("fc_th22_1")]
    folder = written(tmp_path, cells, lambda cell, found: found["arcs"].pop(1))
    with pytest.raises(liberty.LibertyError, match="no arc"):
        liberty.corner_text(TT, folder, ROOT / "lef" / "flightcells.lef", cells)


def test_results_with_a_gap_in_a_table_fail(tmp_path):
    def gap(cell, found):
        found["arcs"][0]["delay_ns"][2][3] = None
    cells = [library.cell("fc_th22_1")]
    with pytest.raises(liberty.LibertyError, match="no full delay_ns"):
        liberty.corner_text(TT, written(tmp_path, cells, gap), ROOT / "lef" / "flightcells.lef", cells)


def test_results_of_another_corner_fail(tmp_path):
    def elsewhere(cell, found):
        found["corner"]["name"] = "ss"
    cells = [library.cell("fc_th22_1")]
    with pytest.raises(liberty.LibertyError, match="at ss"):
        liberty.corner_text(TT, written(tmp_path, cells, elsewhere), ROOT / "lef" / "flightcells.lef", cells)


def test_results_short_of_a_leakage_state_fail(tmp_path):
    cells = [library.cell("fc_th22_1")]
    folder = written(tmp_path, cells, lambda cell, found: found["leakage"].pop())
    with pytest.raises(liberty.LibertyError, match="leakage states"):
        liberty.corner_text(TT, folder, ROOT / "lef" / "flightcells.lef", cells)


def test_a_garbled_results_file_fails(tmp_path):
    cells = [library.cell("fc_th22_1")]
    folder = written(tmp_path, cells)
    path = characterise.results_path(folder, TT.name, "fc_th22_1")
    path.write_text(path.read_text()[:200])
    with pytest.raises(liberty.LibertyError, match="can't read"):
        liberty.corner_text(TT, folder, ROOT / "lef" / "flightcells.lef", cells)


def test_a_threshold_arc_without_when_fails(tmp_path):
    def bare(cell, found):
        found["arcs"][0]["when"] = None
    cells = [library.cell("fc_th22_1")]
    with pytest.raises(liberty.LibertyError, match="has no when"):
        liberty.corner_text(TT, written(tmp_path, cells, bare), ROOT / "lef" / "flightcells.lef", cells)


def test_each_side_state_is_an_arc_with_its_own_when(tmp_path):
    cells = [library.cell("fc_th23_1")]
    text = liberty.corner_text(TT, written(tmp_path, cells), ROOT / "lef" / "flightcells.lef", cells)
    whens = [line.split('"')[1] for line in text.splitlines() if line.strip().startswith("when :")]
    for when in ("B&!C", "!B&C", "!B&!C", "A&!B", "!A&B", "!A&!B"):
        assert when in whens
    assert text.count('related_pin : "A";') == 2 * 3


def test_results_short_of_one_side_state_fail(tmp_path):
    def drop(cell, found):
        found["arcs"] = [arc for arc in found["arcs"] if not (arc["pin"] == "C" and arc["when"] == "A&!B")]
    cells = [library.cell("fc_th23_1")]
    with pytest.raises(liberty.LibertyError, match="no arc C rise to rise when A&!B"):
        liberty.corner_text(TT, written(tmp_path, cells, drop), ROOT / "lef" / "flightcells.lef", cells)


def test_results_with_a_side_state_twice_fail(tmp_path):
    def twice(cell, found):
        found["arcs"].append(copy.deepcopy(found["arcs"][0]))
    cells = [library.cell("fc_th23_1")]
    with pytest.raises(liberty.LibertyError, match="twice"):
        liberty.corner_text(TT, written(tmp_path, cells, twice), ROOT / "lef" / "flightcells.lef", cells)
