"""The characteriser's measurements, its arcs and states, and an RC hand check in ngspice."""

import math
import os
import shutil
from pathlib import Path

import pytest

from flightcells import characterise, grid, library, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TT = grid.Corner("tt", "tt", 1.2, 25.0, "lib/flightcells_typ_1p20V_25C.lib")


def th(gate):
    return library.threshold_gate(gate, "static")


def needs_ngspice():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the ngspice cases")


# crossings

def test_crossing_between_two_samples_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.crossing(times, [0.0, 0.2, 0.8, 1.0], 0.5, True) == pytest.approx(1.5)
    assert measure.crossing(times, [1.0, 0.9, 0.3, 0.0], 0.5, False) == pytest.approx(5 / 3)


def test_crossing_just_short_of_a_sample_and_on_it():
    times = [0.0, 1.0, 2.0]
    assert measure.crossing(times, [0.0, 0.5, 1.0], 0.5, True) == pytest.approx(1.0)
    assert measure.crossing(times, [0.0, 0.4999, 1.0], 0.5, True) == pytest.approx(1 + 0.0001 / 0.5001)


def test_crossing_before_the_given_time_is_skipped():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert measure.crossing(times, values, 0.5, True, after=0.6) == pytest.approx(2.5)
    assert measure.crossing(times, values, 0.5, True, after=0.4) == pytest.approx(0.5)


@pytest.mark.parametrize("values, rising", [
    ([0.0, 0.49, 0.2, 0.0], True),
    ([0.0, 0.6, 1.0, 1.0], False),
    ([0.0, 0.0, 0.0, 0.0], True),
])
def test_a_waveform_that_never_crosses_fails(values, rising):
    with pytest.raises(measure.MeasureError, match="never"):
        measure.crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, rising)


@pytest.mark.parametrize("times, values", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
])
def test_a_garbled_waveform_fails(times, values):
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 0.5, True)


def ramp_wave(start, stop, rising, vdd=1.0, points=101, end=10.0):
    times = [end * k / (points - 1) for k in range(points)]
    values = []
    for t in times:
        share = min(1.0, max(0.0, (t - start) / (stop - start)))
        values.append(vdd * (share if rising else 1 - share))
    return times, values


def test_edge_points_of_a_ramp():
    times, values = ramp_wave(2.0, 4.0, True)
    assert measure.edge(times, values, 1.0, True, 1.0) == pytest.approx((2.4, 3.0, 3.6))
    times, values = ramp_wave(2.0, 4.0, False)
    assert measure.edge(times, values, 1.0, False, 1.0) == pytest.approx((3.6, 3.0, 2.4))


def test_an_edge_that_starts_off_its_rail_fails():
    times, values = ramp_wave(2.0, 4.0, True)
    with pytest.raises(measure.MeasureError, match="start"):
        measure.edge(times, values, 1.0, True, 3.0)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_an_edge_must_start_within_its_rail_band(offset, passes):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [offset, offset, 1.0, 1.0]
    if passes:
        assert measure.edge(times, values, 1.0, True, 0.5)[1] == pytest.approx(1 + (0.5 - offset) / (1 - offset))
    else:
        with pytest.raises(measure.MeasureError, match="start"):
            measure.edge(times, values, 1.0, True, 0.5)


@pytest.mark.parametrize("end, passes", [(0.901, True), (0.899, False)])
def test_an_edge_must_end_within_its_rail_band(end, passes):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, end, end]
    if passes:
        measure.edge(times, values, 1.0, True, 0.5)
    else:
        with pytest.raises(measure.MeasureError, match="end"):
            measure.edge(times, values, 1.0, True, 0.5)


def test_a_half_swing_fails():
    times, values = ramp_wave(2.0, 4.0, True, vdd=0.6)
    with pytest.raises(measure.MeasureError, match="end"):
        measure.edge(times, values, 1.0, True, 1.0)


def test_delay_and_slew_between_two_ramps():
    times, driven = ramp_wave(2.0, 3.0, True)
    _, output = ramp_wave(2.5, 4.5, False)
    delay, slew = measure.delay_and_slew(times, driven, output, 1.0, True, False, 1.0)
    assert delay == pytest.approx(1.0)
    assert slew == pytest.approx(1.2)


def test_integral_interpolates_its_ends():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert measure.integral(times, values, 0.5, 2.5) == pytest.approx(0.375 + 1.0 + 0.375)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, values, 0.5, 3.5)
    with pytest.raises(measure.MeasureError):
        measure.integral(times, values, 2.0, 2.0)


# every side state

def test_arc_task_runs_the_grid_from_its_side_states_settled_voltages(monkeypatch, tmp_path):
    cell = th("th23")
    arc = characterise.Arc("A", True, True)
    candidates = characterise.arcs(cell)[arc]
    assert len(candidates) == 2
    runs = []

    def simulate(cell, netlist, corner, folder, title, stimuli):
        runs.append(stimuli)
        return [{} for _ in stimuli]

    def timing_point(cell, corner, arc, stimulus, wave):
        return 1e-10, 5e-11, 1e-15

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "timing_point", timing_point)
    settled = {state: ((f"xcell.n{number}", 0.5),) for number, state in enumerate(candidates)}
    for state in candidates:
        figures = characterise.arc_task(cell, CASES / "rc.spice", TT, tmp_path, arc, state, [(0, 0), (1, 1)],
                                        settled)
        assert len(figures) == 2
        assert all(stimulus.settled == settled[state] and stimulus.before == state.values
                   for stimulus in runs[-1])
    assert len(runs) == 2


def test_arc_task_without_settled_voltages_fails(tmp_path):
    cell = th("th23")
    arc = characterise.Arc("A", True, True)
    state = characterise.arcs(cell)[arc][0]
    with pytest.raises(characterise.CharacteriseError, match="no settled voltages"):
        characterise.arc_task(cell, CASES / "rc.spice", TT, tmp_path, arc, state, [(0, 0)], {})


def test_assemble_gives_each_side_state_its_own_arc_and_figures(tmp_path):
    cell = th("th23")
    job = characterise.Job.__new__(characterise.Job)
    job.cell, job.netlist, job.corner, job.folder = cell, CASES / "rc.spice", TT, tmp_path
    job.points = characterise.grid_points()
    job.arcs = characterise.arcs(cell)
    expected, outcomes = {}, {}
    for number, (arc, state) in enumerate((arc, state) for arc, states in job.arcs.items() for state in states):
        delay = (number + 1) * 1e-11
        when = characterise.condition(cell, state.values, skip=arc.pin)
        expected[(arc.pin, arc.input_rising, when)] = delay * 1e9
        outcomes[("arc", arc, state)] = [(delay, delay / 2, 1e-15)] * len(job.points)
    outcomes[("capacitance",)] = [(pin, rising, state, 1e-15)
                                  for pin, rising, state in characterise.capacitance_cases(cell)]
    outcomes[("leakage",)] = [(state, {"VDD": 1e-10}, ()) for state in characterise.states(cell)]
    results = job.assemble(outcomes)
    found = {(arc["pin"], arc["input"] == "rise", arc["when"]): arc for arc in results["arcs"]}
    assert len(found) == len(results["arcs"]) == len(expected) == 9
    for key, delay in expected.items():
        assert found[key]["delay_ns"][0][0] == pytest.approx(delay)
        assert found[key]["transition_ns"][4][4] == pytest.approx(delay / 2)
    assert found[("C", True, "A&!B")]["state"] == "A&!B&!C&!Z"


# arcs, states and conditions

def arcs_by_name(cell):
    return {(arc.pin, arc.input_rising): [characterise.condition(cell, state.values, skip=arc.pin)
                                          for state in states]
            for arc, states in characterise.arcs(cell).items()}


def test_th22_arcs_and_their_side_states():
    found = arcs_by_name(th("th22"))
    assert found == {("A", True): ["B"], ("A", False): ["!B"], ("B", True): ["A"], ("B", False): ["!A"]}
    for arc in characterise.arcs(th("th22")):
        assert arc.output_rising == arc.input_rising


def test_th23_rising_arcs_have_two_side_states():
    found = arcs_by_name(th("th23"))
    assert found[("A", True)] == ["!B&C", "B&!C"]
    assert found[("A", False)] == ["!B&!C"]


def test_th34w2_side_states_follow_the_weight():
    found = arcs_by_name(th("th34w2"))
    assert sorted(found[("A", True)]) == sorted(["!B&!C&D", "!B&C&!D", "!B&C&D", "B&!C&!D", "B&!C&D", "B&C&!D"])
    assert sorted(found[("B", True)]) == sorted(["!A&C&D", "A&!C&!D"])
    assert found[("B", False)] == ["!A&!C&!D"]


def test_inverter_arcs_switch_the_other_way_and_have_no_when():
    cell = library.cell("fc_inv_1")
    found = characterise.arcs(cell)
    assert {(arc.input_rising, arc.output_rising) for arc in found} == {(True, False), (False, True)}
    for arc, states in found.items():
        assert characterise.arc_when(cell, arc, states[0], len(states)) is None


def test_threshold_arcs_always_have_a_when():
    cell = th("th22")
    for arc, states in characterise.arcs(cell).items():
        assert characterise.arc_when(cell, arc, states[0], len(states)) in ("A", "!A", "B", "!B")


def test_held_states_name_the_output():
    cell = th("th22")
    found = {characterise.condition(cell, state.values, z=state.z if characterise.held(cell, state.values)
                                    else None) for state in characterise.states(cell)}
    assert found == {"!A&!B", "!A&B&!Z", "!A&B&Z", "A&!B&!Z", "A&!B&Z", "A&B"}


def test_held_states_are_reached_from_the_rail_they_keep():
    cell = th("th22")
    assert characterise.origin(cell, characterise.State((1, 0), 1)).values == (1, 1)
    assert characterise.origin(cell, characterise.State((1, 0), 0)).values == (0, 0)
    inverter = library.cell("fc_inv_1")
    assert characterise.origin(inverter, characterise.State((0,), 1)).values == (0,)


def test_a_state_that_no_rail_keeps_fails():
    cell = characterise.KitCell("xor", ("A", "B"), "X", "(A&!B)|(!A&B)")
    with pytest.raises(characterise.CharacteriseError, match="no rail state"):
        characterise.origin(cell, characterise.State((1, 0), 1))


def test_capacitance_cases_cover_each_edge_and_side_state():
    cell = th("th22")
    found = {(pin, rising, characterise.condition(cell, state.values, z=state.z))
             for pin, rising, state in characterise.capacitance_cases(cell)}
    assert found == {("A", True, "!A&!B&!Z"), ("A", True, "!A&B&!Z"), ("A", False, "A&!B&Z"),
                     ("A", False, "A&B&Z"), ("B", True, "!A&!B&!Z"), ("B", True, "A&!B&!Z"),
                     ("B", False, "!A&B&Z"), ("B", False, "A&B&Z")}


@pytest.mark.parametrize("function, values, expected", [
    ("A&B", {"A": 1, "B": 1}, True),
    ("A&B", {"A": 1, "B": 0}, False),
    ("A|B", {"A": 0, "B": 1}, True),
    ("!A", {"A": 1}, False),
    ("!(A+B)", {"A": 0, "B": 0}, True),
    ("A*!B+!A*B", {"A": 1, "B": 1}, False),
])
def test_kit_functions(function, values, expected):
    assert characterise.evaluate(function, values) is expected


@pytest.mark.parametrize("function", ["A&", "(A|B", "A B", "A&C", "A$B", ""])
def test_garbled_kit_functions_fail(function):
    with pytest.raises(characterise.CharacteriseError):
        characterise.evaluate(function, {"A": 1, "B": 0})


def test_kit_cells_by_name():
    cell = characterise.subject("sg13g2_and2_1")
    assert (cell.inputs, cell.outputs) == (("A", "B"), ("X",))
    assert [cell.next_z(values, 0) for values in ((0, 0), (0, 1), (1, 0), (1, 1))] == [0, 0, 0, 1]
    with pytest.raises(characterise.CharacteriseError):
        characterise.subject("nokit_and2_1")


# netlists and decks

def test_port_order_comes_from_the_netlist():
    path = CASES / "output_first.spice"
    ports = characterise.subckt_ports(path, "nand2")
    assert ports == ["Y", "A", "B", "VDD", "VSS"]
    cell = characterise.KitCell("nand2", ("A", "B"), "Y", "!(A&B)")
    assert characterise.nets(cell, ports) == ["y", "a", "b", "vdd", "vss"]


def test_netlist_ports_that_do_not_match_fail():
    cell = characterise.KitCell("nand2", ("A", "C"), "Y", "!(A&C)")
    with pytest.raises(characterise.CharacteriseError, match="do not match"):
        characterise.nets(cell, characterise.subckt_ports(CASES / "output_first.spice", "nand2"))
    with pytest.raises(characterise.CharacteriseError, match="no .subckt"):
        characterise.subckt_ports(CASES / "output_first.spice", "nand3")


def test_deck_runs_one_thread_at_the_corner():
    cell = characterise.KitCell("rc", ("A",), "Z", "A")
    arc = characterise.Arc("A", True, True)
    stimuli = [characterise.timing_stimulus(cell, arc, characterise.State((0,), 0), 0.174, 0.0234)]
    text = characterise.deck(cell, CASES / "rc.spice", TT, "probe", stimuli, ["point0.txt"])
    assert ".options num_threads=1" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text
    assert "xcell a z vdd vss rc" in text
    assert "alter cload = 2.34e-14" in text
    ramp = 0.174e-9 / grid.RAMP_SHARE
    assert f"{characterise.EDGE_AT + ramp:.9g} 1.2 ]" in text


# garbled and truncated ngspice output

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A kit with an empty .spiceinit and a stand-in ngspice that writes the given point0.txt."""
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ.get("PATH", ""))

    def write(wave):
        (tmp_path / "wave.txt").write_text(wave)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncp '{tmp_path / 'wave.txt'}' point0.txt\nexit 0\n")
        script.chmod(0o755)
    return write


RC_CELL = characterise.KitCell("rc", ("A",), "Z", "A")
RC_ARC = characterise.Arc("A", True, True)
HEADER = "time v(a) v(z) i(vsupply) i(vpin_a)\n"


@pytest.mark.parametrize("wave", [
    "",
    HEADER + "0 0 0 0\n",
    HEADER + "0 0 0 0 0\n1e-9 0 0 zero 0\n",
    HEADER + "0 0 0 0 0\n1e-9 0 0 0 0\n2e-9 0 0\n",
])
def test_garbled_ngspice_output_fails(stand_in, tmp_path, wave):
    stand_in(wave)
    with pytest.raises(ngspice.SpiceError):
        characterise.arc_tables(RC_CELL, CASES / "rc.spice", TT, tmp_path / "run", RC_ARC,
                                characterise.State((0,), 0), [(0, 0)])


def test_a_run_cut_short_fails(stand_in, tmp_path):
    edge = characterise.EDGE_AT
    rows = [(0.0, 0.0, 0.0), (edge, 0.0, 0.0), (edge + 1e-10, 1.2, 0.6), (edge + 2e-9, 1.2, 1.2)]
    stand_in(HEADER + "".join(f"{t:.12e} {a} {z} 0 0\n" for t, a, z in rows))
    with pytest.raises(measure.MeasureError, match="stopped"):
        characterise.arc_tables(RC_CELL, CASES / "rc.spice", TT, tmp_path / "run", RC_ARC,
                                characterise.State((0,), 0), [(0, 0)])


def test_a_missing_waveform_fails(stand_in, tmp_path):
    stand_in(HEADER)
    (tmp_path / "wave.txt").unlink()
    with pytest.raises(ngspice.SpiceError):
        characterise.arc_tables(RC_CELL, CASES / "rc.spice", TT, tmp_path / "run", RC_ARC,
                                characterise.State((0,), 0), [(0, 0)])


# hand check in ngspice

def test_rc_delay_is_0p69_rc(tmp_path):
    needs_ngspice()
    capacitance = 200e-15 + grid.LOADS_PF[0] * 1e-12
    results = characterise.characterise(RC_CELL, CASES / "rc.spice", TT, tmp_path, points=[(0, 0)])
    assert len(results["arcs"]) == 2
    for arc in results["arcs"]:
        assert arc["delay_ns"][0][0] * 1e-9 == pytest.approx(math.log(2) * 2e3 * capacitance, rel=0.05)
        assert arc["transition_ns"][0][0] * 1e-9 == pytest.approx(math.log(4) * 2e3 * capacitance, rel=0.05)


def test_rc_delay_from_a_rail_state_is_0p69_rc(tmp_path):
    needs_ngspice()
    capacitance = 200e-15 + grid.LOADS_PF[0] * 1e-12
    figures = characterise.arc_tables(RC_CELL, CASES / "rc.spice", TT, tmp_path, characterise.Arc("A", False, False),
                                      characterise.State((1,), 1), [(0, 0)])
    assert figures[0][0] == pytest.approx(math.log(2) * 2e3 * capacitance, rel=0.05)
