"""Turnaround and release windows: the choice of moving inputs, the bisection on a stand-in
gate, the bench command, and fc_th22_1 in ngspice."""

import os
import re
import shutil
from pathlib import Path

import pytest

from flightcells import crossing, grid, library, measure, ngspice, windows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "windows"
EXTRACTED = ROOT / "build" / "extracted" / "fc_th22_1.spice"
CELL = "fc_th22_1"
STAND_IN = CASES / "reordered.spice"
STAND_INS = {CELL: STAND_IN, "fcs_th23_1": CASES / "fcs_th23_1.spice", "fcs_th34w2_1": CASES / "fcs_th34w2_1.spice"}
Choice = windows.Choice


def needs_ngspice():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the ngspice cases")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make extract")


def window(value, bound=-1e-9, corner="tt", input="A", bench="release", load_pf=0.001):
    return windows.Window(bench, corner, load_pf, input, value, bound, 1e-9)


# the moving inputs of each gate

def test_turnaround_moves_each_largest_subset_below_threshold():
    assert windows.turnaround_subsets(library.cell("fc_th22_1")) == [("A",), ("B",)]
    assert windows.turnaround_subsets(library.cell("fcs_th22_1")) == [("A",), ("B",)]
    assert windows.turnaround_subsets(library.cell("fcs_th23_1")) == [("A",), ("B",), ("C",)]
    assert windows.turnaround_subsets(library.cell("fcs_th34w2_1")) == [("A",), ("B", "C"), ("B", "D"), ("C", "D")]


def test_release_leaves_each_input_in_turn():
    assert windows.release_sets(library.cell("fc_th22_1")) == {"A": ("B",), "B": ("A",)}
    assert windows.release_sets(library.cell("fcs_th23_1")) == {"A": ("B",), "B": ("A",), "C": ("A",)}
    assert windows.release_sets(library.cell("fcs_th34w2_1")) == {"A": ("B",), "B": ("A",), "C": ("A",), "D": ("A",)}


def test_choices_of_each_bench():
    gate = library.cell("fcs_th23_1")
    assert windows.choices(gate, "turnaround") == [Choice(("A",)), Choice(("B",)), Choice(("C",))]
    assert windows.choices(gate, "release") == [
        Choice(("B",), "A"), Choice(("A",), "B"), Choice(("A",), "C"),
        Choice(("B", "C"), "A", True), Choice(("A", "C"), "B", True), Choice(("A", "B"), "C", True)]
    assert Choice(("B", "C")).text() == "B and C rise" and Choice(("A",), "C").text() == "A falls with C remaining"
    assert Choice(("A",), "C").folder == "a_c" and Choice(("A", "B"), "C", True).folder == "a_b_c_all"
    assert Choice(("A", "B"), "C", True).text() == "A and B fall with C remaining after every input rose together"


def test_release_lowers_every_input_but_one_where_the_others_set_alone():
    # TH22's other input alone stays below threshold, so the least set is every input but one
    assert all(not choice.together for choice in windows.choices(library.cell("fc_th22_1"), "release"))
    found = [choice for choice in windows.choices(library.cell("fc_th34w2_1"), "release") if choice.together]
    assert found == [Choice(("B", "C", "D"), "A", True), Choice(("A", "C", "D"), "B", True),
                     Choice(("A", "B", "D"), "C", True), Choice(("A", "B", "C"), "D", True)]


def test_together_plan_raises_every_input_at_once():
    gate = library.cell("fc_th23_1")
    bench_plan = windows.plan(gate, "release", Choice(("A", "B"), "C", True), 1e-15)
    assert sorted(event.input for event in bench_plan.fixed) == ["A", "B", "C"]
    assert len({event.at for event in bench_plan.fixed}) == 1
    assert bench_plan.earliest > max(event.end for event in bench_plan.fixed)


def test_every_plan_holds_z_in_its_state():
    for cell in library.CELLS:
        if cell.kind != "threshold":
            continue
        for bench in windows.BENCHES:
            for choice in windows.choices(cell, bench):
                bench_plan = windows.plan(cell, bench, choice, 1e-15)
                assert windows.state(cell, bench_plan.fixed) == bench_plan.rising
                late = bench_plan.moved(max(event.end for event in bench_plan.fixed) + 1e-9)
                assert windows.state(cell, bench_plan.fixed + late) == bench_plan.rising


def test_study_netlists_take_their_gate_from_the_name():
    gate = windows.gate_of("fcpaper_th22_1")
    assert (gate.threshold, gate.inputs, gate.weights) == (2, ("A", "B"), {})
    assert windows.gate_of("fcs_th22_12").inputs == ("A", "B")
    assert windows.gate_of("fcs_th34w2_1") is library.cell("fcs_th34w2_1")


@pytest.mark.parametrize("name", ["nokit", "fc_th99_1", "fc_inv_1", "fc_tap_1", "fc_th22"])
def test_unknown_gate_fails(name):
    with pytest.raises(windows.WindowError):
        windows.gate_of(name)
    with pytest.raises(windows.WindowError):
        windows.read(STAND_IN, name)


def th34w2(weights, threshold=3):
    return library.Cell("fcs_th34w2_1", "threshold", ("A", "B", "C", "D"), ("Z",), threshold, weights, "static")


@pytest.mark.parametrize("weights", [{"E": 2}, {"a": 2}, {"A": 0}, {"A": -2}, {"A": "2"}, {"A": True}, {"A": 2.0}])
def test_weight_written_wrongly_fails(weights):
    for bench in windows.BENCHES:
        with pytest.raises(windows.WindowError, match="weight"):
            windows.choices(th34w2(weights), bench)


def test_threshold_just_past_the_weights_fails():
    assert windows.turnaround_subsets(th34w2({"A": 2}, 5)) == [("A", "B", "C"), ("A", "B", "D"), ("A", "C", "D")]
    for threshold in (6, 0, 3.0):
        with pytest.raises(windows.WindowError, match="threshold"):
            windows.turnaround_subsets(th34w2({"A": 2}, threshold))


def test_weight_written_wrongly_in_the_gate_table_fails(monkeypatch):
    monkeypatch.setitem(library.GATES, "th34w2", (3, ("A", "B", "C", "D"), {"E": 2}))
    with pytest.raises(windows.WindowError, match="weight"):
        windows.gate_of("fcx_th34w2_1")


def test_gate_without_a_held_state_fails():
    gate = library.threshold_gate("th12", "static")
    with pytest.raises(windows.WindowError, match="alone reaches"):
        windows.turnaround_subsets(gate)
    with pytest.raises(windows.WindowError, match="with A"):
        windows.release_sets(gate)


def test_a_choice_that_names_no_single_run_fails():
    gate = library.cell("fcs_th23_1")
    assert windows.choice_of(gate, "release", ("B",)) == Choice(("B",), "A")
    for choice in ["A", "D", ("A", "B", "C"), Choice(("A",), "A"), Choice(("B",))]:
        with pytest.raises(windows.WindowError, match="not exactly one"):
            windows.plan(gate, "release", choice, 1e-15)
    with pytest.raises(windows.WindowError):
        windows.plan(gate, "hold", "A", 1e-15)


# bisection

def test_bisection_brackets_the_edge_in_a_fixed_count_of_steps():
    calls = []

    def holds(offset):
        calls.append(offset)
        return offset >= 37e-12

    held, failed = windows.bisect(holds, -1e-9, 1e-9, 10)
    assert failed < 37e-12 <= held
    assert held - failed == pytest.approx(2e-9 / 2 ** 10)
    assert len(calls) == 12 and calls[:2] == [-1e-9, 1e-9]


def test_edge_just_past_a_bisection_point():
    held, failed = windows.bisect(lambda offset: offset >= 1e-18, -1e-9, 1e-9, 4)
    assert failed == 0.0 and held == pytest.approx(2e-9 / 16)
    held, failed = windows.bisect(lambda offset: offset >= 0.0, -1e-9, 1e-9, 4)
    assert held == 0.0 and failed == pytest.approx(-2e-9 / 16)


def test_gate_that_holds_at_the_low_bound_is_at_most_that_bound():
    calls = []

    def holds(offset):
        calls.append(offset)
        return True

    assert windows.bisect(holds, -1e-9, 1e-9, 10) == (None, -1e-9)
    assert calls == [-1e-9]
    found = window(None, -1e-9)
    assert found.kind == "at most" and found.value is None and found.limit == -1e-9
    assert found.text() == "at most -1000.0 ps"


def test_gate_that_fails_at_both_ends_fails_the_run():
    with pytest.raises(windows.WindowError, match="fails even"):
        windows.bisect(lambda offset: False, -1e-9, 1e-9, 10)


@pytest.mark.parametrize("steps", [0, -1, 2.5, True, "10"])
def test_bisection_without_a_whole_count_of_steps_fails(steps):
    with pytest.raises(windows.WindowError):
        windows.bisect(lambda offset: offset > 0, -1e-9, 1e-9, steps)


def test_empty_search_fails():
    with pytest.raises(windows.WindowError, match="empty"):
        windows.bisect(lambda offset: True, 1e-9, 1e-9, 10)


# the limit at the crossing

def test_window_at_the_crossing_passes_and_just_past_it_fails():
    assert window(0.0).passes
    assert not window(1e-15).passes
    assert window(-1e-15).passes
    assert window(None, -1e-9).passes
    assert not window(None, 1e-15).passes
    assert window(17.6e-12).text() == "+17.6 ps"


def test_margin_is_at_least_zero_exactly_when_the_window_passes():
    assert windows.margin(window(0.0)) == 0.0 and str(windows.margin(window(0.0))) == "0.0"
    assert windows.margin(window(1e-15)) == -0.1
    assert windows.margin(window(1e-25)) == -0.1
    assert windows.margin(window(-1e-15)) == 0.0
    assert windows.margin(window(7.8e-12)) == -7.8
    assert windows.margin(window(-110.25e-12)) == 110.2
    assert windows.margin(window(None, -1e-9)) == 1000.0
    assert windows.margin(window(None, 2e-12)) == -2.0


# the worse choice and the worst corner

def test_worse_input_is_the_later_window_in_either_order():
    early, late = window(-40e-12, input="A"), window(12e-12, input="B")
    assert windows.worse([early, late]) is late
    assert windows.worse([late, early]) is late


def test_an_at_most_window_counts_at_its_bound():
    bounded, found = window(None, -1e-9, input="A"), window(-0.9e-9, input="B")
    assert windows.worse([bounded, found]) is found
    assert windows.worse([found, bounded]) is found
    late_bound = window(None, -0.2e-9, input="A")
    assert windows.worse([late_bound, found]) is late_bound
    assert windows.worse([found, late_bound]) is late_bound


def test_worst_corner_in_either_order():
    table = {
        ("release", "tt", 0.001): window(5e-12, corner="tt"),
        ("release", "sf_m40", 0.001): window(30e-12, corner="sf_m40"),
        ("release", "tt", 0.3): window(-0.8e-9, corner="tt", load_pf=0.3),
        ("release", "sf_m40", 0.3): window(-0.9e-9, corner="sf_m40", load_pf=0.3),
    }
    worst = windows.worst(table)
    assert worst[("release", 0.001)].corner == "sf_m40"
    assert worst[("release", 0.3)].corner == "tt"
    reversed_table = dict(reversed(list(table.items())))
    assert windows.worst(reversed_table) == worst


def test_a_corner_that_could_not_run_fails_the_pick():
    table = {
        ("release", "tt", 0.001): window(5e-12),
        ("release", "ss", 0.001): windows.WindowError("release_ss_1f_a: the gate fails even at +1000.0 ps"),
    }
    with pytest.raises(windows.WindowError, match="fails even"):
        windows.worst(table)
    with pytest.raises(windows.WindowError):
        windows.worse([])


# a stand-in gate

def stand_in(edges, delay=100e-12, edge=20e-12):
    """A threshold gate whose Z follows its logic a delay after the ramps, and turns back when
    the moving inputs come earlier than their window after Z's crossing. edges holds the window
    of each Choice, or of every choice under None."""
    def simulate(folder, case, cell, fixed, moved=(), probes=()):
        gate = windows.gate_of(cell.name)
        ordered = sorted(fixed, key=lambda event: event.at)
        changes, state = [], False
        for i, event in enumerate(ordered):
            now = windows.state(gate, ordered[:i + 1])
            if now != state:
                changes.append(event.at + delay)
                state = now
        crossed = changes[-1]
        if moved:
            pins = tuple(event.input for event in moved)
            rises = [event for event in ordered if event.rising]
            together = case.rising and len({event.at for event in rises}) == 1
            remaining = next(event.input for event in rises if event.input not in pins) if together else \
                (ordered[-1].input if case.rising else None)
            choice = Choice(pins, remaining, together)
            if moved[0].at < crossed + edges.get(choice, edges.get(None)):
                changes.append(max(moved[0].at, crossed) + delay)

        # Z starts low and every change turns it over, along a linear edge
        def level(t):
            value = 0.0
            for number, at in enumerate(changes):
                share = min(1.0, max(0.0, (t - at + edge / 2) / edge))
                if share == 0:
                    break
                value = share if number % 2 == 0 else 1 - share
            return value

        vdd = windows.corner_of(case.corner).vdd
        stop = max(event.end for event in tuple(fixed) + tuple(moved)) + 1e-9
        times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
        return {"time": times, "v(z)": [vdd * level(t) for t in times]}
    return simulate


@pytest.fixture
def target():
    return windows.read(STAND_IN, CELL)


@pytest.mark.parametrize("bench", windows.BENCHES)
@pytest.mark.parametrize("edge", [37e-12, -50e-12])
def test_search_finds_the_stand_in_window(monkeypatch, tmp_path, target, bench, edge):
    monkeypatch.setattr(windows, "simulate", stand_in({None: edge}))
    found = windows.search(target, bench, "A", "ss", 0.001, tmp_path)
    assert found.kind == "found" and found.bound < edge <= found.value
    assert found.value - found.bound < 2.1e-12
    assert found.input == "A" and found.corner == "ss" and found.bench == bench
    assert found.remaining == ("B" if bench == "release" else "")


def test_stand_in_crossing_is_reported(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({None: 0.0}))
    found = windows.search(target, "release", "A", "tt", 0.001, tmp_path)
    rise = windows.plan(windows.gate_of(CELL), "release", "A", 1e-15).fixed[1].at
    assert found.crossing == pytest.approx(rise + 100e-12, abs=1e-15)


def test_stand_in_that_holds_at_the_low_bound_is_at_most(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({None: -1.5e-9}))
    found = windows.search(target, "release", "A", "tt", 0.001, tmp_path)
    assert found.value is None and found.bound == windows.LOW and found.text() == "at most -1000.0 ps"


def test_stand_in_that_fails_at_the_high_bound_fails(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({None: 1.5e-9}))
    found = windows.search(target, "release", "A", "tt", 0.001, tmp_path)
    assert found.kind == "above" and found.beyond and not found.passes
    assert found.limit == windows.HIGH and found.text() == "above +1000.0 ps"
    assert "fails even" in found.seen


def test_failing_throughout_is_worse_than_any_window_in_either_order():
    late = window(900e-12, 800e-12)
    above = windows.Window("release", "tt", 0.001, "A", None, 1e-9, 1e-9, "B", beyond=True)
    assert windows.worse([late, above]) is above and windows.worse([above, late]) is above
    # a failing bound at or below zero still fails
    assert not windows.Window("release", "tt", 0.001, "A", None, -5e-12, 1e-9, "B", beyond=True).passes


def test_turnaround_cannot_rise_again_before_its_fall(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({None: -1.5e-9}))
    found = windows.search(target, "turnaround", "A", "tt", 0.001, tmp_path)
    bench_plan = windows.plan(windows.gate_of(CELL), "turnaround", "A", 1e-15)
    assert found.value is None
    assert found.bound == pytest.approx(bench_plan.earliest - found.crossing) and found.bound > windows.LOW


@pytest.mark.parametrize("bench", windows.BENCHES)
def test_worse_input_choice_in_either_order(monkeypatch, tmp_path, bench):
    a, b = windows.choices(windows.gate_of(CELL), bench)[::-1] if bench == "release" else \
        windows.choices(windows.gate_of(CELL), bench)
    monkeypatch.setattr(windows, "simulate", stand_in({a: 30e-12, b: -50e-12}))
    assert getattr(windows, bench)(STAND_IN, CELL, "tt", 0.001, tmp_path / "ab").input == "A"
    monkeypatch.setattr(windows, "simulate", stand_in({a: -50e-12, b: 30e-12}))
    assert getattr(windows, bench)(STAND_IN, CELL, "tt", 0.001, tmp_path / "ba").input == "B"


# the worst choice of the wider gates, each choice in turn the worst and in both orders of the others
@pytest.mark.parametrize("cell", ["fcs_th23_1", "fcs_th34w2_1"])
@pytest.mark.parametrize("bench", windows.BENCHES)
def test_worst_choice_of_a_wider_gate(monkeypatch, tmp_path, cell, bench):
    every = windows.choices(windows.gate_of(cell), bench)
    for number, worst in enumerate(every):
        others = [choice for choice in every if choice != worst]
        for order, ranked in enumerate((others, others[::-1])):
            edges = {choice: -200e-12 + 20e-12 * rank for rank, choice in enumerate(ranked)}
            edges[worst] = 40e-12
            monkeypatch.setattr(windows, "simulate", stand_in(edges))
            found = getattr(windows, bench)(STAND_INS[cell], cell, "tt", 0.001, tmp_path / f"{number}_{order}",
                                            steps=4, count=1)
            assert (found.input, found.remaining or None) == (worst.label, worst.remaining)
            assert found.bound < 40e-12 <= found.value


def test_table_keeps_a_failed_corner_in_place(monkeypatch, tmp_path):
    def refused(*args, **kwargs):
        raise ngspice.SpiceError("ngspice refused the deck")
    stand_ins = {"tt": stand_in({Choice(("A",), "B"): 10e-12, None: -20e-12}), "ss": refused}
    monkeypatch.setattr(windows, "simulate", lambda folder, case, *rest, **more:
                        stand_ins[case.corner](folder, case, *rest, **more))
    table = windows.table(STAND_IN, CELL, tmp_path, corners=("tt", "ss"), loads=(0.001,), steps=6, count=2)
    assert set(table) == {(bench, corner, 0.001) for bench in windows.BENCHES for corner in ("tt", "ss")}
    assert table[("release", "tt", 0.001)].input == "A"
    assert isinstance(table[("release", "ss", 0.001)], ngspice.SpiceError)
    with pytest.raises(ngspice.SpiceError):
        windows.worst(table)


# what the benches refuse

@pytest.mark.parametrize("name", ["extra_port.spice", "missing_port.spice"])
def test_netlist_with_other_ports_fails(name):
    with pytest.raises(windows.WindowError, match="exactly A B Z VDD VSS"):
        windows.read(CASES / name, CELL)


def test_netlist_of_another_gate_fails(tmp_path):
    path = tmp_path / "fcs_th23_1.spice"
    path.write_text(".subckt fcs_th23_1 A B Z VDD VSS\n.ends\n")
    with pytest.raises(windows.WindowError, match="exactly A B C Z VDD VSS"):
        windows.read(path, "fcs_th23_1")
    assert windows.read(STAND_INS["fcs_th23_1"], "fcs_th23_1").inputs == ("C", "B", "A")


def test_missing_or_garbled_netlist_and_cell_fail(tmp_path):
    with pytest.raises(ngspice.SpiceError):
        windows.read(tmp_path / "none.spice", CELL)
    with pytest.raises(ngspice.SpiceError, match="no .subckt"):
        windows.read(STAND_IN, "fc_th22_2")
    with pytest.raises(ngspice.SpiceError, match="can't read"):
        windows.read(CASES / "garbled.spice", CELL)


def test_unknown_corner_bench_input_and_load_fail(tmp_path):
    with pytest.raises(windows.WindowError, match="nokit"):
        windows.turnaround(STAND_IN, CELL, "nokit", 0.001, tmp_path)
    gate = windows.gate_of(CELL)
    with pytest.raises(windows.WindowError):
        windows.plan(gate, "hold", "A", 1e-15)
    with pytest.raises(windows.WindowError):
        windows.plan(gate, "release", "C", 1e-15)
    with pytest.raises(windows.WindowError):
        windows.table(STAND_IN, CELL, tmp_path, loads=(0.0,))
    with pytest.raises(windows.WindowError):
        windows.release(STAND_IN, CELL, "tt", -0.001, tmp_path)
    with pytest.raises(windows.WindowError):
        windows.table(STAND_IN, CELL, tmp_path, benches=("hold",))


# decks and ngspice output

def test_ramps_of_the_benches():
    assert windows.RAMP == pytest.approx(0.0186e-9 / 0.6)
    assert windows.LOADS_PF == (0.001, 0.3)
    gate = windows.gate_of(CELL)
    turnaround = windows.plan(gate, "turnaround", "B", 1e-15)
    assert [(event.input, event.rising) for event in turnaround.fixed] == \
        [("A", True), ("B", True), ("A", False), ("B", False)]
    assert turnaround.moved(3e-9) == (crossing.Event("B", True, windows.RAMP, 3e-9),)
    release = windows.plan(gate, "release", "A", 1e-15)
    assert [(event.input, event.rising) for event in release.fixed] == [("A", True), ("B", True)]
    assert release.moved(3e-9)[0].rising is False
    assert release.fixed[1].at + windows.LOW - release.fixed[0].end > windows.RAMP / 2


def test_ramps_of_a_pair_that_rises_again():
    gate = windows.gate_of("fcs_th34w2_1")
    turnaround = windows.plan(gate, "turnaround", ("B", "D"), 1e-15)
    assert [(event.input, event.rising) for event in turnaround.fixed] == \
        [(pin, True) for pin in "ABCD"] + [(pin, False) for pin in "ABCD"]
    assert [(event.input, event.rising, event.at) for event in turnaround.moved(3e-9)] == \
        [("B", True, 3e-9), ("D", True, 3e-9)]
    release = windows.plan(gate, "release", Choice(("A",), "C"), 1e-15)
    assert [(event.input, event.rising) for event in release.fixed] == [("A", True), ("C", True)]


def test_corners_are_one_table():
    assert crossing.CORNERS["sf_m40"] is grid.BENCH_CORNERS["sf_m40"]
    assert crossing.CORNERS["sf"] == grid.BENCH_CORNERS["sf_m40"] == ("mos_sf", 1.08, -40)
    assert windows.CORNERS == ("tt", "ss", "fs", "sf_m40", "sf_125")


def copy_wave(source, decks):
    def run(folder, text):
        decks.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(source, Path(folder) / crossing.WAVE)
        return ""
    return run


@pytest.mark.parametrize("name", ["garbled_wave.txt", "truncated_wave.txt"])
def test_garbled_or_truncated_output_fails(monkeypatch, tmp_path, target, name):
    decks = []
    monkeypatch.setattr(ngspice, "run", copy_wave(CASES / name, decks))
    with pytest.raises(ngspice.SpiceError):
        windows.search(target, "release", "A", "ss", 0.3, tmp_path)
    text = decks[0]
    assert ".options num_threads=1" in text and ".lib cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text and "CLOAD z 0 3e-13" in text
    assert text.index("set numdgt=12") < text.index("wrdata")


def test_output_files_fail_for_what_they_are():
    assert crossing.read_wave(CASES / "truncated_wave.txt", 1e-9)[1][-1] == 1.2
    with pytest.raises(measure.MeasureError, match="covers"):
        crossing.read_wave(CASES / "truncated_wave.txt", 1.01e-9)
    with pytest.raises(ngspice.SpiceError, match="can't read"):
        crossing.read_wave(CASES / "garbled_wave.txt", 1e-9)


# the bench command under signoff

def signoff_environ(tmp_path, header="* sf_m40\n", **changes):
    path = tmp_path / "header.spice"
    path.write_text(header)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environ = {"SIGNOFF_CORNER": "sf_m40", "SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_TEMP": "-40", "SIGNOFF_HEADER": str(path), "SIGNOFF_DIR": str(folder)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def command(bench, cell=CELL, netlist=STAND_IN, *more):
    return [bench, "--cell", cell, "--netlist", str(netlist), *more]


def printed(capsys):
    """Figures on standard output, the output itself and standard error."""
    out, err = capsys.readouterr()
    figures = {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}
    return figures, out, err


@pytest.mark.parametrize("bench", windows.BENCHES)
def test_command_prints_the_negated_window_of_each_load(monkeypatch, tmp_path, capsys, bench):
    folders = set()
    simulate = stand_in({None: 30e-12})

    def recorded(folder, *rest, **more):
        folders.add(Path(folder).relative_to(tmp_path / "run").parts[0])
        return simulate(folder, *rest, **more)

    monkeypatch.setattr(windows, "simulate", recorded)
    assert windows.main(command(bench, "fcs_th23_1", STAND_INS["fcs_th23_1"]), signoff_environ(tmp_path)) == 0
    figures, out, err = printed(capsys)
    assert set(figures) == {"margin_1f_ps", "margin_300f_ps"} and len(out.splitlines()) == 2
    for value in figures.values():
        assert -32.0 <= value <= -30.0
    runs = len(windows.choices(library.cell("fcs_th23_1"), bench)) * len(windows.LOADS_PF)
    assert len(folders) == runs and all(name.startswith(f"{bench}_sf_m40_") for name in folders)
    assert "sf_m40 1f: window +" in err


def test_command_prints_the_bound_of_an_at_most_window(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(windows, "simulate", stand_in({None: -1.5e-9}))
    assert windows.main(command("release"), signoff_environ(tmp_path)) == 0
    figures, _, _ = printed(capsys)
    assert figures == {"margin_1f_ps": 250.0, "margin_300f_ps": 250.0}


def test_command_prints_a_failing_bound_when_no_offset_holds(monkeypatch, tmp_path, capsys):
    edges = {0.001: stand_in({None: 10e-12}), 0.3: stand_in({None: 2e-9})}
    monkeypatch.setattr(windows, "simulate", lambda folder, case, *rest, **more:
                        edges[round(case.load * 1e12, 3)](folder, case, *rest, **more))
    assert windows.main(command("turnaround"), signoff_environ(tmp_path)) == 0
    figures, _, err = printed(capsys)
    assert -12.0 <= figures["margin_1f_ps"] <= -10.0
    assert figures["margin_300f_ps"] == -250.0
    assert "300f: window above +250.0 ps" in err and "fails even" in err


def test_command_fails_when_a_run_fails(monkeypatch, tmp_path, capsys):
    def refused(*args, **kwargs):
        raise ngspice.SpiceError("ngspice refused the deck")
    monkeypatch.setattr(windows, "simulate", refused)
    assert windows.main(command("turnaround"), signoff_environ(tmp_path)) == 1
    figures, _, err = printed(capsys)
    assert figures == {} and "refused" in err


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_command_outside_signoff_fails(monkeypatch, tmp_path, capsys, missing):
    monkeypatch.setattr(windows, "simulate", stand_in({None: -50e-12}))
    assert windows.main(command("release"), signoff_environ(tmp_path, **{missing: None})) == 2
    figures, _, err = printed(capsys)
    assert not figures and missing in err


def test_command_with_a_garbled_corner_fails(tmp_path, capsys):
    assert windows.main(command("release"), signoff_environ(tmp_path, SIGNOFF_VDD="1.08V")) == 2
    assert not printed(capsys)[0]


@pytest.mark.parametrize("cell, netlist", [
    (CELL, CASES / "none.spice"),
    (CELL, CASES / "garbled.spice"),
    (CELL, CASES / "missing_port.spice"),
    ("fc_th22_2", STAND_IN),
    ("nokit", STAND_IN),
])
def test_command_with_a_missing_or_garbled_netlist_fails(tmp_path, capsys, cell, netlist):
    assert windows.main(command("turnaround", cell, netlist), signoff_environ(tmp_path)) == 2
    assert not printed(capsys)[0]


def test_command_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        windows.main(command("hold"), signoff_environ(tmp_path))
    assert stopped.value.code != 0


def test_command_decks_take_the_models_from_signoff(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(ngspice, "run", copy_wave(CASES / "garbled_wave.txt", decks))
    environ = signoff_environ(tmp_path, header=".lib /nowhere/cornerMOSlv.lib mos_sf\n.temp -40\n.param vdd=1.08\n")
    assert windows.main(command("release"), environ) == 1
    assert not printed(capsys)[0]
    text = decks[0]
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert ".lib" not in text and ".temp" not in text
    assert "VDD vdd 0 1.08" in text and ".options num_threads=1" in text
    assert text.splitlines()[0] == "* release_b_a_crossing: fc_th22_1, sf_m40, 1 fF on Z"



# fc_th22_1 in ngspice

@pytest.fixture(scope="module")
def th22_table(tmp_path_factory):
    needs_ngspice()
    folder = tmp_path_factory.mktemp("windows")
    return windows.table(EXTRACTED, CELL, folder, corners=("tt",), loads=(0.001,), steps=5,
                         low=-0.2e-9, high=0.1e-9)


def test_fc_th22_1_holds_a_turnaround_at_the_crossing(th22_table):
    found = th22_table[("turnaround", "tt", 0.001)]
    assert isinstance(found, windows.Window), found
    assert found.kind == "found" and found.value < 0 and found.passes


def test_signoff_header_gives_the_window_of_the_named_corner(tmp_path, th22_table):
    """The same release bench through a header of signoff's form, at tt."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    corner = grid.SignoffCorner("tt", "tt", 1.2, 25.0, header)
    found = windows.release(EXTRACTED, CELL, corner, 0.001, tmp_path / "runs", steps=5, low=-0.2e-9, high=0.1e-9,
                            count=2)
    named = th22_table[("release", "tt", 0.001)]
    assert (found.input, found.value, found.bound) == (named.input, named.value, named.bound)
    assert found.crossing == pytest.approx(named.crossing, abs=1e-15)


# With the feedback inverter beside X the release window at tt is -5.9 ps at
# 2 ps resolution (2026-12-20), so at this coarser resolution the gate holds at
# the crossing, with a failing offset before it.
def test_fc_th22_1_holds_a_release_at_the_crossing(th22_table):
    found = th22_table[("release", "tt", 0.001)]
    assert isinstance(found, windows.Window), found
    assert found.kind == "found" and found.value < 0 and found.passes


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(text):
    scale = SCALES.get(text[-1:].lower())
    return float(text[:-1]) * scale if scale else float(text)


def wire_capacitance(path, node):
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and node in words[1:3]:
            total += number(words[3])
    return total


def gate_capacitance(path, node):
    """Oxide capacitance W L eps_ox / t_ox of every device whose gate is node, at the kit's t_ox."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    oxide = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", parameters)
        assert match, f"no oxide thickness of sg13_lv_{kind} in the kit"
        oxide[f"sg13_lv_{kind}"] = float(match.group(1))
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] == node:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = (number(sizes[key]) for key in ("w", "l"))
            total += 3.9 * 8.854e-12 * width * length / oxide[words[5]]
    return total


def feedback_current(folder, vdd):
    """|Id| of the feedback PMOS alone in saturation: Vgs = -VDD, Vds = -VDD/2."""
    deck = "\n".join([
        "* feedback PMOS of fc_th22_1, saturation current",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".options num_threads=1",
        f"VS s 0 {vdd:g}",
        "VG g 0 0",
        f"VD d 0 {vdd / 2:g}",
        "XP d g s s sg13_lv_pmos w=0.42u l=0.13u",
        ".control",
        "op",
        "let drain = abs(i(vd))",
        "print drain",
        ".endc",
        ".end",
        "",
    ])
    return ngspice.figures(ngspice.run(folder, deck), ["drain"])["drain"]


def test_n1_recovers_at_the_rate_of_the_feedback_pmos(tmp_path):
    """X's 50% fall to N1's 50% rise after NULL, against C (VDD / 2) / I of the feedback PMOS.

    C is the extracted wiring on N1 and the oxide capacitance of the four gates
    that N1 drives. Junctions and overlaps are left out, and the PMOS starts
    only half on at X's 50% point, so the run should be somewhat slower.
    """
    needs_ngspice()
    vdd = grid.BENCH_CORNERS["tt"].vdd
    target = windows.read(EXTRACTED, CELL)
    bench_plan = windows.plan(windows.gate_of(CELL), "turnaround", "A", 1e-15)
    waves, _ = windows.first_run(target, bench_plan, "tt", 1e-15, tmp_path / "run", probes=("xcell.x", "xcell.n1"))
    times = waves["time"]
    x_fall = measure.crossing(times, waves["v(xcell.x)"], vdd / 2, False, after=bench_plan.settled)
    n1_rise = measure.crossing(times, waves["v(xcell.n1)"], vdd / 2, True, after=x_fall)
    measured = n1_rise - x_fall

    capacitance = wire_capacitance(EXTRACTED, "n1") + gate_capacitance(EXTRACTED, "n1")
    hand = capacitance * (vdd / 2) / feedback_current(tmp_path / "dc", vdd)
    assert 2 / 3 < measured / hand < 3 / 2, f"N1 took {measured * 1e12:.1f} ps, the hand figure is {hand * 1e12:.1f} ps"
