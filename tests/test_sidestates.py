"""Tests of the side-state check."""

from pathlib import Path

import pytest

from flightcells import characterise, grid, library, ngspice, sidestates
from flightcells.liberty_read import Library

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "tests" / "cases" / "liberty"
ONE_ARC = LIBERTY / "th23_one_arc_per_pin.lib"
TH23 = library.cell("fc_th23_1")


# the bar: 5% of the simulated figure or 2 ps, whichever is wider

@pytest.mark.parametrize("table, passes", [
    (0.10499, True), (0.10501, False),      # long of 100 ps, either side of 5 ps
    (0.09501, True), (0.09499, False),      # short of it
])
def test_five_percent_either_side(table, passes):
    assert sidestates.within(0.100, table) is passes


@pytest.mark.parametrize("table, passes", [
    (0.01199, True), (0.01201, False),      # 5% of 10 ps is 0.5 ps, so 2 ps holds
    (0.00801, True), (0.00799, False),
])
def test_two_picoseconds_where_five_percent_is_less(table, passes):
    assert sidestates.within(0.010, table) is passes


# the slowest side state

@pytest.mark.parametrize("first, second, state", [(0.20, 0.15, "B&!C"), (0.15, 0.20, "!B&C")])
def test_slowest_in_either_order(first, second, state):
    found = sidestates.slowest([sidestates.Figure("B&!C", first), sidestates.Figure("!B&C", second)])
    assert found.state == state and found.value == max(first, second)


def test_slowest_of_equal_figures_is_the_first():
    assert sidestates.slowest([sidestates.Figure("a", 0.1), sidestates.Figure("b", 0.1)]).state == "a"


def test_slowest_of_nothing_fails():
    with pytest.raises(sidestates.SideStateError, match="no side state"):
        sidestates.slowest([])


# the table that STA takes: the greatest of the pin's arcs

def second_a_arc(tmp_path, delay, transition, before):
    """The case Liberty with a second A rise arc of fc_th23_1 (when B&!C) whose delay and transition at
    the least transition and load are given, placed before or after the first (91.2 and 41.5 ps)."""
    text = (LIBERTY / "flightcells_typ_1p20V_25C.lib").read_text()
    start = text.index('      timing () {\n        related_pin : "A";', text.index("cell (fc_th23_1)"))
    end = text.index("      }\n", text.index("rise_transition", start)) + len("      }\n")
    end = text.index("      }\n", end) + len("      }\n")
    group = text[start:end]
    assert group.count('"0.09120') == 1 and group.count('"0.04150') == 1
    other = (group.replace('"!B&C"', '"B&!C"').replace('"0.09120', f'"{delay:.5f}')
             .replace('"0.04150', f'"{transition:.5f}'))
    path = tmp_path / "second.lib"
    path.write_text(text[:start] + (other + group if before else group + other) + text[end:])
    return Library(path).cell("fc_th23_1")


@pytest.mark.parametrize("before", [False, True])
@pytest.mark.parametrize("delay, transition", [(0.1000, 0.0300), (0.0800, 0.0500)])
def test_table_is_the_greatest_of_the_pins_arcs_in_either_order(tmp_path, delay, transition, before):
    view = second_a_arc(tmp_path, delay, transition, before)
    assert sidestates.table_value(view, "Z", "A", "delay", "rise", 0.0186, 0.001) == pytest.approx(max(delay, 0.0912))
    assert sidestates.table_value(view, "Z", "A", "transition", "rise", 0.0186, 0.001) == pytest.approx(
        max(transition, 0.0415))


def test_a_pin_without_the_table_fails():
    view = Library(LIBERTY / "flightcells_typ_1p20V_25C.lib").cell("fc_inv_1")
    with pytest.raises(sidestates.SideStateError, match="no cell_rise table from B to Z"):
        sidestates.table_value(view, "Z", "B", "delay", "rise", 0.174, 0.0234)


def fake_outcomes(cell, values):
    """Outcomes of every side state at one point, with delay and transition from values[(pin, state's when)]."""
    found = {}
    every = [(arc, state) for arc, states in characterise.arcs(cell).items() for state in states]
    for arc, state in every:
        when = characterise.condition(cell, state.values, skip=arc.pin)
        delay, transition = values.get((arc.pin, when), (0.1e-9, 0.05e-9))
        found[(arc, state)] = [(delay, transition, 1e-15)]
    return found


@pytest.mark.parametrize("slow", ["B&!C", "!B&C"])
def test_judge_holds_the_slowest_state_against_the_table(slow):
    # the case's A rise tables: delay 91.2 ps, transition 41.5 ps at the least transition and load
    view = Library(LIBERTY / "flightcells_typ_1p20V_25C.lib").cell("fc_th23_1")
    tt = grid.corner("tt")
    values = {("A", "B&!C"): (0.0912e-9, 0.0415e-9), ("A", "!B&C"): (0.0912e-9, 0.0415e-9)}
    values[("A", slow)] = (0.1200e-9, 0.0415e-9)
    points = sidestates.judge(TH23, tt, view, [(0, 0)], fake_outcomes(TH23, values))
    rise = {point.kind: point for point in points if point.pin == "A" and point.output == "rise"}
    assert rise["delay"].slowest.state == slow and not rise["delay"].passed
    assert "FAIL fc_th23_1 tt A->rise delay" in rise["delay"].line()
    assert "short by 28.8 ps" in rise["delay"].line()
    assert rise["transition"].passed


def test_report_counts_and_lists_the_failures():
    view = Library(LIBERTY / "flightcells_typ_1p20V_25C.lib").cell("fc_th23_1")
    points = sidestates.judge(TH23, grid.corner("tt"), view, [(0, 0)],
                              fake_outcomes(TH23, {("A", "B&!C"): (0.0912e-9, 0.0415e-9)}))
    text = sidestates.report(points)
    assert text.splitlines()[-1].endswith(f"; {sum(not point.passed for point in points)} fail")
    assert all(line.startswith("FAIL") for line in text.splitlines()[:-1])


# refusals

def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="no Liberty file"):
        sidestates.check([TH23], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": tmp_path / "none.lib"})


def test_a_garbled_liberty_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError):
        sidestates.check([TH23], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": LIBERTY / "garbled.lib"})


def test_a_cell_missing_from_the_liberty_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="fc_th22_1"):
        sidestates.check([library.cell("fc_th22_1")], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": ONE_ARC})


def test_a_cell_without_arcs_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="no arc to check in fc_fill_1"):
        sidestates.check([library.cell("fc_fill_1")], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": ONE_ARC})


def test_no_cell_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="no arc to check"):
        sidestates.check([], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": ONE_ARC})


def test_a_liberty_for_a_corner_not_run_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="given for ss, which is not run"):
        sidestates.check([TH23], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": ONE_ARC, "ss": ONE_ARC})


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(sidestates.SideStateError, match="no extracted netlist"):
        sidestates.check([TH23], [grid.corner("tt")], tmp_path, tmp_path, {"tt": ONE_ARC})


def test_a_failed_run_fails(tmp_path, monkeypatch):
    tt = grid.corner("tt")
    held = [(state, {}, ()) for state in characterise.states(TH23)]
    monkeypatch.setattr(characterise, "leakage_task", lambda *args: held)

    def broken(*args):
        raise ngspice.SpiceError("ngspice exited with 1")
    monkeypatch.setattr(characterise, "arc_tables", broken)
    with pytest.raises(sidestates.SideStateError, match="ngspice exited with 1"):
        sidestates.run([TH23], [tt], EXTRACTED, tmp_path, [(0, 0)], count=1)


def test_failed_held_states_fail(tmp_path, monkeypatch):
    def broken(*args):
        raise ngspice.SpiceError("ngspice exited with 1")
    monkeypatch.setattr(characterise, "leakage_task", broken)
    with pytest.raises(sidestates.SideStateError, match="the held states failed"):
        sidestates.run([TH23], [grid.corner("tt")], EXTRACTED, tmp_path, [(0, 0)], count=1)


# the fault that the check was written for, on the extracted netlist

def test_one_arc_per_pin_fails_at_the_side_state_it_leaves_out(tmp_path):
    if not (EXTRACTED / "fc_th23_1.spice").is_file():
        pytest.fail("build/extracted/fc_th23_1.spice is missing; run make extract first")
    points = sidestates.check([TH23], [grid.corner("tt")], EXTRACTED, tmp_path, {"tt": ONE_ARC},
                              points=[(0, 0)], count=2)
    failing = {(point.pin, point.output, point.kind): point for point in points if not point.passed}
    assert ("C", "rise", "delay") in failing
    delay = failing[("C", "rise", "delay")]
    assert delay.slowest.state == "A&!B"
    # 93.5 ps against the table's 81.8 ps in the run that found the fault
    assert delay.slowest.value == pytest.approx(0.0935, rel=0.03) and delay.table == pytest.approx(0.0818, rel=1e-3)
    # and the transition, 35.7 ps against 29.0 ps
    transition = failing[("C", "rise", "transition")]
    assert transition.slowest.state == "A&!B"
    assert transition.slowest.value == pytest.approx(0.0357, rel=0.03)
    assert transition.table == pytest.approx(0.0290, rel=2e-3)
