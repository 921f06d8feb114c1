"""Turnaround and release windows: the bisection on a stand-in gate, and fc_th22_1 in ngspice."""

import os
import re
import shutil
from pathlib import Path

import pytest

from flightcells import crossing, grid, measure, ngspice, windows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "windows"
EXTRACTED = ROOT / "build" / "extracted" / "fc_th22_1.spice"
CELL = "fc_th22_1"
STAND_IN = CASES / "reordered.spice"


def needs_ngspice():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the ngspice cases")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make extract")


def window(value, bound=-1e-9, corner="tt", input="A", bench="release", load_pf=0.001):
    return windows.Window(bench, corner, load_pf, input, value, bound, 1e-9)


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


# the worse input and the worst corner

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
    """A TH22 whose Z follows its threshold function a delay after the inputs, and flips
    back when the moving input comes earlier than its window (by input) after Z's crossing."""
    def simulate(folder, case, cell, events, probes=()):
        fixed = events[:4] if case.rising is False else events[:2]
        moved = events[len(fixed):]
        changes, state = [], False
        for i, event in enumerate(sorted(fixed, key=lambda event: event.at)):
            now = crossing.expected_state(cell, sorted(fixed, key=lambda event: event.at)[:i + 1])
            if now != state:
                changes.append(event.at + delay)
                state = now
        crossed = changes[-1]
        if moved and moved[0].at < crossed + edges[moved[0].input]:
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

        vdd = grid.BENCH_CORNERS[case.corner].vdd
        stop = max(event.end for event in events) + 1e-9
        times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
        return {"time": times, "v(z)": [vdd * level(t) for t in times]}
    return simulate


@pytest.fixture
def target():
    return windows.read(STAND_IN, CELL)


@pytest.mark.parametrize("bench", windows.BENCHES)
@pytest.mark.parametrize("edge", [37e-12, -50e-12])
def test_search_finds_the_stand_in_window(monkeypatch, tmp_path, target, bench, edge):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": edge, "B": edge}))
    found = windows.search(target, bench, "A", "ss", 0.001, tmp_path)
    assert found.kind == "found" and found.bound < edge <= found.value
    assert found.value - found.bound < 2.1e-12
    assert found.input == "A" and found.corner == "ss" and found.bench == bench


def test_stand_in_crossing_is_reported(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": 0.0, "B": 0.0}))
    found = windows.search(target, "release", "A", "tt", 0.001, tmp_path)
    rise = windows.plan("release", "A", 1e-15).fixed[1].at
    assert found.crossing == pytest.approx(rise + 100e-12, abs=1e-15)


def test_stand_in_that_holds_at_the_low_bound_is_at_most(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": -1.5e-9, "B": -1.5e-9}))
    found = windows.search(target, "release", "A", "tt", 0.001, tmp_path)
    assert found.value is None and found.bound == windows.LOW and found.text() == "at most -1000.0 ps"


def test_stand_in_that_fails_at_the_high_bound_fails(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": 1.5e-9, "B": 1.5e-9}))
    with pytest.raises(windows.WindowError, match="fails even"):
        windows.search(target, "release", "A", "tt", 0.001, tmp_path)


def test_turnaround_cannot_rise_again_before_its_fall(monkeypatch, tmp_path, target):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": -1.5e-9, "B": -1.5e-9}))
    found = windows.search(target, "turnaround", "A", "tt", 0.001, tmp_path)
    bench_plan = windows.plan("turnaround", "A", 1e-15)
    assert found.value is None
    assert found.bound == pytest.approx(bench_plan.earliest - found.crossing) and found.bound > windows.LOW


@pytest.mark.parametrize("bench", windows.BENCHES)
def test_worse_input_choice_in_either_order(monkeypatch, tmp_path, bench):
    monkeypatch.setattr(windows, "simulate", stand_in({"A": 30e-12, "B": -50e-12}))
    assert getattr(windows, bench)(STAND_IN, CELL, "tt", 0.001, tmp_path / "ab").input == "A"
    monkeypatch.setattr(windows, "simulate", stand_in({"A": -50e-12, "B": 30e-12}))
    assert getattr(windows, bench)(STAND_IN, CELL, "tt", 0.001, tmp_path / "ba").input == "B"


def test_table_keeps_a_failed_corner_in_place(monkeypatch, tmp_path):
    stand_ins = {"tt": stand_in({"A": 10e-12, "B": -20e-12}), "ss": stand_in({"A": 2e-9, "B": 0.0})}
    monkeypatch.setattr(windows, "simulate", lambda folder, case, *rest: stand_ins[case.corner](folder, case, *rest))
    table = windows.table(STAND_IN, CELL, tmp_path, corners=("tt", "ss"), loads=(0.001,), steps=6, count=2)
    assert set(table) == {(bench, corner, 0.001) for bench in windows.BENCHES for corner in ("tt", "ss")}
    assert table[("release", "tt", 0.001)].input == "A"
    assert isinstance(table[("release", "ss", 0.001)], windows.WindowError)
    with pytest.raises(windows.WindowError):
        windows.worst(table)


# what the benches refuse

@pytest.mark.parametrize("name", ["extra_port.spice", "missing_port.spice"])
def test_netlist_with_other_ports_fails(name):
    with pytest.raises(windows.WindowError, match="exactly A B Z VDD VSS"):
        windows.read(CASES / name, CELL)


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(ngspice.SpiceError):
        windows.read(tmp_path / "none.spice", CELL)
    with pytest.raises(ngspice.SpiceError, match="no .subckt"):
        windows.read(STAND_IN, "fc_th22_2")


def test_unknown_corner_bench_input_and_load_fail(tmp_path):
    with pytest.raises(windows.WindowError, match="nokit"):
        windows.turnaround(STAND_IN, CELL, "nokit", 0.001, tmp_path)
    with pytest.raises(windows.WindowError):
        windows.plan("hold", "A", 1e-15)
    with pytest.raises(windows.WindowError):
        windows.plan("release", "C", 1e-15)
    with pytest.raises(windows.WindowError):
        windows.table(STAND_IN, CELL, tmp_path, loads=(0.0,))
    with pytest.raises(windows.WindowError):
        windows.table(STAND_IN, CELL, tmp_path, benches=("hold",))


# decks and ngspice output

def test_ramps_of_the_benches():
    assert windows.RAMP == pytest.approx(0.0186e-9 / 0.6)
    assert windows.LOADS_PF == (0.001, 0.3)
    turnaround = windows.plan("turnaround", "B", 1e-15)
    assert [(event.input, event.rising) for event in turnaround.fixed] == \
        [("B", True), ("A", True), ("B", False), ("A", False)]
    assert turnaround.moved(3e-9) == crossing.Event("B", True, windows.RAMP, 3e-9)
    release = windows.plan("release", "A", 1e-15)
    assert [(event.input, event.rising) for event in release.fixed] == [("A", True), ("B", True)]
    assert release.moved(3e-9).rising is False
    assert release.fixed[1].at + windows.LOW - release.fixed[0].end > windows.RAMP / 2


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


# The window of the resized gate lies between about -3 and +6 ps at this
# resolution, so the gate fails at the crossing without a failing offset at or
# after it.
def test_fc_th22_1_fails_a_release_at_the_crossing(th22_table):
    found = th22_table[("release", "tt", 0.001)]
    assert isinstance(found, windows.Window), found
    assert found.kind == "found" and found.value > 0 and not found.passes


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
    bench_plan = windows.plan("turnaround", "A", 1e-15)
    waves, _ = windows.first_run(target, bench_plan, "tt", 1e-15, tmp_path / "run", probes=("xcell.x", "xcell.n1"))
    times = waves["time"]
    x_fall = measure.crossing(times, waves["v(xcell.x)"], vdd / 2, False, after=bench_plan.settled)
    n1_rise = measure.crossing(times, waves["v(xcell.n1)"], vdd / 2, True, after=x_fall)
    measured = n1_rise - x_fall

    capacitance = wire_capacitance(EXTRACTED, "n1") + gate_capacitance(EXTRACTED, "n1")
    hand = capacitance * (vdd / 2) / feedback_current(tmp_path / "dc", vdd)
    assert 2 / 3 < measured / hand < 3 / 2, f"N1 took {measured * 1e12:.1f} ps, the hand figure is {hand * 1e12:.1f} ps"
