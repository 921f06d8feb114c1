"""The comparison page: figures at the stated point, the kit's Liberty, areas and the text."""

import json
import math
import os
import shutil
from pathlib import Path

import pytest

from flightcells import characterise, comparison, grid
from flightcells.liberty_read import Library, LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparison"
LEF_CASES = ROOT / "tests" / "cases" / "characterise"
TT = grid.Corner("tt", "tt", 1.2, 25.0, "lib/flightcells_typ_1p20V_25C.lib")
SS = grid.Corner("ss", "ss", 1.08, 125.0, "lib/flightcells_slow_1p08V_125C.lib")


def table(value, filler=1.0):
    rows = [[filler] * len(grid.LOADS_PF) for _ in grid.TRANSITIONS_NS]
    i, j = comparison.stated_point()
    rows[i][j] = value
    return rows


def arc(pin, edge, output, delay, energy=0.01, when=None):
    return {"pin": pin, "input": edge, "output": output, "when": when,
            "delay_ns": table(delay), "transition_ns": table(0.1), "energy_pj": table(energy)}


def results(arcs=None, name="gate", corner=TT, leakage=(100.0, 200.0)):
    arcs = arcs if arcs is not None else [
        arc("A", "rise", "rise", 0.20, 0.020), arc("A", "fall", "fall", 0.30, 0.010),
        arc("B", "rise", "rise", 0.25, 0.021), arc("B", "fall", "fall", 0.28, 0.008)]
    return {
        "format": characterise.FORMAT, "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "inputs": ["A", "B"], "output": "X", "kind": "combinational",
        "transitions_ns": list(grid.TRANSITIONS_NS), "loads_pf": list(grid.LOADS_PF),
        "arcs": arcs, "capacitance_pf": {}, "leakage": [{"when": f"s{k}", "power_pw": value}
                                                         for k, value in enumerate(leakage)],
    }


def saved(folder, data, corner=TT, name="gate"):
    characterise.write(data, characterise.results_path(folder, corner.name, name))
    return folder


# the stated point

def test_stated_point_is_on_the_grid():
    i, j = comparison.stated_point()
    assert (grid.TRANSITIONS_NS[i], grid.LOADS_PF[j]) == (grid.STATED_TRANSITION_NS, grid.STATED_LOAD_PF)


def test_a_stated_point_off_the_grid_fails(monkeypatch):
    monkeypatch.setattr(grid, "STATED_LOAD_PF", 0.0235)
    with pytest.raises(comparison.ComparisonError, match="not a point"):
        comparison.stated_point()


# reading results

def test_results_are_read_back(tmp_path):
    found = comparison.read(saved(tmp_path, results()), TT, "gate")
    assert found["cell"] == "gate"


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="other"), "not gate at tt"),
    (lambda data: data["corner"].update(name="ss"), "not gate at tt"),
    (lambda data: data["corner"].update(vdd=1.08), "another voltage"),
    (lambda data: data["corner"].update(temp=125.0), "another voltage"),
    (lambda data: data["corner"].update(vdd="high"), "not a number"),
    (lambda data: data.update(loads_pf=[0.001, 0.3]), "another grid"),
    (lambda data: data.pop("arcs"), "lacks arcs"),
    (lambda data: data.update(format=0), "not a results file"),
])
def test_results_of_another_cell_corner_or_grid_fail(tmp_path, change, message):
    data = results()
    change(data)
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.read(saved(tmp_path, data), TT, "gate")


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(comparison.ComparisonError, match="can't read"):
        comparison.read(tmp_path, TT, "gate")
    path = characterise.results_path(tmp_path, "tt", "gate")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results())[:-20])
    with pytest.raises(comparison.ComparisonError, match="can't read"):
        comparison.read(tmp_path, TT, "gate")


# figures of one cell

def test_slowest_arc_of_each_edge_in_either_order():
    data = results()
    assert comparison.slowest(data, "rise") == (pytest.approx(0.25), "B")
    assert comparison.slowest(data, "fall") == (pytest.approx(0.30), "A")
    data["arcs"].reverse()
    assert comparison.slowest(data, "rise") == (pytest.approx(0.25), "B")
    assert comparison.slowest(data, "fall") == (pytest.approx(0.30), "A")


def test_slowest_reads_the_stated_point_only():
    data = results([arc("A", "rise", "rise", 0.20), arc("B", "rise", "rise", 0.19)])
    data["arcs"][1]["delay_ns"][0][0] = 5.0
    assert comparison.slowest(data, "rise") == (pytest.approx(0.20), "A")


def test_an_edge_without_arcs_fails():
    with pytest.raises(comparison.ComparisonError, match="no arc with a fall output"):
        comparison.slowest(results([arc("A", "rise", "rise", 0.2)]), "fall")


@pytest.mark.parametrize("value", [None, math.nan, "0.2", True])
def test_a_missing_or_garbled_figure_at_the_stated_point_fails(value):
    data = results()
    data["arcs"][0]["delay_ns"] = table(value)
    with pytest.raises(comparison.ComparisonError, match="stated point"):
        comparison.slowest(data, "rise")


def test_a_short_table_fails():
    data = results()
    data["arcs"][0]["delay_ns"] = [[0.1]]
    with pytest.raises(comparison.ComparisonError, match="no delay_ns"):
        comparison.slowest(data, "rise")


def test_energy_per_cycle_adds_a_pins_rising_and_falling_arcs():
    found = comparison.cycle_energies(results())
    assert found == {"A": pytest.approx(30.0), "B": pytest.approx(29.0)}


@pytest.mark.parametrize("first, second, pin", [(0.021, 0.020, "A"), (0.019, 0.020, "B")])
def test_the_pin_with_the_greater_energy_is_picked_in_either_order(first, second, pin):
    data = results([arc("A", "rise", "rise", 0.2, first), arc("A", "fall", "fall", 0.2, 0.01),
                    arc("B", "rise", "rise", 0.2, second), arc("B", "fall", "fall", 0.2, 0.01)])
    found = comparison.figures(data)
    assert found.energy_pin == pin
    assert found.energy == pytest.approx((max(first, second) + 0.01) * 1e3)


def test_a_pin_without_an_arc_of_each_edge_fails():
    arcs = [arc("A", "rise", "rise", 0.2), arc("B", "rise", "rise", 0.2), arc("B", "fall", "fall", 0.2)]
    with pytest.raises(comparison.ComparisonError, match="no arc from A with a fall output"):
        comparison.cycle_energies(results(arcs))


@pytest.mark.parametrize("first, second", [(0.021, 0.015), (0.015, 0.021)])
def test_a_pin_with_two_side_states_takes_the_greater_arc_in_either_order(first, second):
    data = results([arc("A", "rise", "rise", 0.2, first, "B"), arc("A", "rise", "rise", 0.2, second, "!B"),
                    arc("A", "fall", "fall", 0.2, 0.01), arc("B", "rise", "rise", 0.2, 0.01),
                    arc("B", "fall", "fall", 0.2, 0.01)])
    assert comparison.cycle_energies(data)["A"] == pytest.approx(31.0)


@pytest.mark.parametrize("extra, message", [
    (arc("A", "fall", "rise", 0.2, 0.05, "!B"), "start on both input edges"),
    (arc("A", "rise", "rise", 0.2, 0.05), "have the same when"),
])
def test_a_pin_with_garbled_side_state_arcs_fails(extra, message):
    data = results()
    data["arcs"].append(extra)
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.cycle_energies(data)


def test_leakage_is_the_mean_over_the_states():
    found = comparison.figures(results(leakage=(100.0, 200.0, 330.0)))
    assert (found.leakage, found.states) == (pytest.approx(210.0), 3)


@pytest.mark.parametrize("leakage", [(), (100.0, None), (100.0, "7")])
def test_missing_or_garbled_leakage_fails(leakage):
    with pytest.raises(comparison.ComparisonError):
        comparison.mean_leakage(results(leakage=leakage))


# the kit's Liberty

def test_kit_figures_are_read_at_the_stated_point():
    found = comparison.kit_figures(Library(CASES / "gates.lib"), "and2_case")
    assert (found.rise, found.rise_pin) == (pytest.approx(0.2), "B")
    assert (found.fall, found.fall_pin) == (pytest.approx(0.18), "A")
    assert (found.energy, found.energy_pin) == (pytest.approx(13.8), "B")
    assert (found.leakage, found.states) == (pytest.approx(135.0), 4)


@pytest.mark.parametrize("name, message", [
    ("two_powers", "no single internal_power"),
    ("no_leakage", "no leakage state"),
])
def test_kit_cells_without_the_figures_fail(name, message):
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.kit_figures(Library(CASES / "gates.lib"), name)


def test_a_kit_cell_missing_from_the_liberty_fails():
    with pytest.raises(LibertyError, match="no cell"):
        comparison.kit_figures(Library(CASES / "gates.lib"), "nokit_and2_1")


def kit_root(tmp_path, name):
    folder = tmp_path / comparison.KIT_LIBERTY
    folder.mkdir(parents=True)
    shutil.copy(CASES / "gates.lib", folder / name)
    return tmp_path


def test_the_kit_liberty_of_a_corner_is_named_after_ours(tmp_path):
    root = kit_root(tmp_path, "sg13g2_stdcell_typ_1p20V_25C.lib")
    assert comparison.kit_liberty(TT, root).name == "gates"


def test_a_kit_liberty_at_another_voltage_fails(tmp_path):
    root = kit_root(tmp_path, "sg13g2_stdcell_slow_1p08V_125C.lib")
    with pytest.raises(comparison.ComparisonError, match="corner ss"):
        comparison.kit_liberty(SS, root)


def test_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="can't read"):
        comparison.kit_liberty(TT, tmp_path)
    corner = grid.Corner("tt", "tt", 1.2, 25.0, "lib/nokit_typ_1p20V_25C.lib")
    with pytest.raises(comparison.ComparisonError, match="not named"):
        comparison.kit_liberty(corner, tmp_path)


# areas

def test_areas_come_from_the_lef():
    assert comparison.areas(LEF_CASES / "sizes.lef", ["wide_1"]) == {"wide_1": pytest.approx(14.112)}


@pytest.mark.parametrize("name, cells, message", [
    ("sizes.lef", ["wide_1", "nokit_1"], "no MACRO nokit_1"),
    ("garbled_size.lef", ["wide_1"], "can't read"),
    ("missing.lef", ["wide_1"], "can't read"),
])
def test_missing_or_garbled_areas_fail(name, cells, message):
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.areas(LEF_CASES / name, cells)


@pytest.mark.parametrize("area, passes", [(9.072 * (1 + 0.99e-4), True), (9.072 * (1 + 1.01e-4), False),
                                          (9.072 * (1 - 0.99e-4), True), (9.072 * (1 - 1.01e-4), False)])
def test_lef_and_liberty_areas_must_agree(area, passes):
    liberty_file = Library(CASES / "gates.lib")
    if passes:
        comparison.check_areas({"and2_case": area}, liberty_file)
    else:
        with pytest.raises(comparison.ComparisonError, match="in the LEF"):
            comparison.check_areas({"and2_case": area}, liberty_file)


# the page

def figures(rise=0.2, fall=0.2, energy=10.0, leakage=100.0, states=4):
    return comparison.Figures(rise, "A", fall, "A", energy, "A", leakage, states)


def page_inputs(ours_factor=1.5):
    ours, theirs = {}, {}
    for corner in (TT, SS):
        for name in comparison.KIT_CELLS:
            ours[(name, corner.name)] = figures()
            theirs[(name, corner.name)] = figures(rise=0.21, fall=0.19, energy=10.5, leakage=95.0)
        for cell, _ in comparison.PAIRS:
            ours[(cell, corner.name)] = figures(0.2 * ours_factor, 0.3, 20.0, 150.0, 6)
    areas = {name: 10.0 for name in comparison.KIT_CELLS + (comparison.LATCH,)}
    areas.update({cell: 40.0 for cell, _ in comparison.PAIRS})
    run = {"date": "2026-12-19", "results": "build/characterise", "lef": "lef/flightcells.lef",
           "kit_lef": "$PDK_ROOT/kit.lef", "kit_libs": ["$PDK_ROOT/typ.lib", "$PDK_ROOT/slow.lib"]}
    return ours, theirs, areas, run


def test_page_starts_with_its_generator_and_gives_the_factors():
    ours, theirs, areas, run = page_inputs()
    text = comparison.page(ours, theirs, areas, [TT, SS], run)
    lines = text.splitlines()
    assert lines[0] == comparison.HEADER
    assert "fc_th22_1   sg13g2_and2_1  tt      4.00  1.50  1.50  2.00    1.50" in text
    assert "200.0 / 190.0" in text
    prose = " ".join(text.split())
    assert "run of ``make comparison`` on 2026-12-19" in prose
    assert "Our cells lose on every figure." in prose
    for name in comparison.KIT_CELLS + (comparison.LATCH,):
        assert name in text


@pytest.mark.parametrize("factor, words", [
    (0.9949, "do better than the kit's on the rise of fc_th22_1 at tt"),
    (0.9951, "level with the kit's, to two decimals, on the rise of fc_th22_1 at tt"),
    (1.0049, "level with the kit's, to two decimals, on the rise of fc_th22_1 at tt"),
    (1.0051, "Our cells lose on every figure."),
])
def test_where_our_cells_win_lose_or_are_level(factor, words):
    ours, theirs, areas, run = page_inputs()
    ours[("fc_th22_1", "tt")] = figures(0.2 * factor, 0.3, 20.0, 150.0, 6)
    text = " ".join(comparison.page(ours, theirs, areas, [TT, SS], run).split())
    assert words in text


def test_a_zero_figure_of_a_kit_cell_fails():
    ours, theirs, areas, run = page_inputs()
    ours[("sg13g2_and2_1", "ss")] = figures(leakage=0.0)
    with pytest.raises(comparison.ComparisonError, match="means nothing"):
        comparison.page(ours, theirs, areas, [TT, SS], run)


def test_page_of_this_build():
    """The page from the build's own results and the kit's files, which the Makefile makes first."""
    text = comparison.build(ROOT / "build" / "characterise", ROOT / "lef" / "flightcells.lef",
                            os.environ["PDK_ROOT"], grid.corners())
    assert text.splitlines()[0] == comparison.HEADER
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef" in text
    assert str(ROOT) not in text and os.environ["PDK_ROOT"] not in text
