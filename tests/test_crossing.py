"""Release and turnaround of the extracted TH22s at Z's 50% crossing."""

import re
from pathlib import Path

import pytest

from flightcells import crossing, grid, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossing"
TH22 = CASES / "th22.toml"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "release1:case:"

TH22_CASES = crossing.load_cases(TH22)
TH22_CELL = crossing.Cell("fc_th22_1", Path("fc_th22_1.spice"), ("A", "B", "Z", "VDD", "VSS"))


def ramp(port, rising, at_ps, ramp_ps=20, timed=False):
    return crossing.Event(port, rising, ramp_ps * 1e-12, at_ps * 1e-12, timed)


def release_case(name="probe", load_ff=1):
    return crossing.Case(name, "fc_th22_1", "tt", load_ff * 1e-15, True,
                         (ramp("A", True, 100), ramp("B", True, 100), ramp("A", False, 0, timed=True)))


# judging Z against its band

def judged(values, rising, start=0.0, vdd=1.0):
    return crossing.judge("probe", [float(t) for t in range(len(values))], values, vdd, rising, start, 0.5)


def test_judge_holds_at_the_band_edge_and_fails_just_past_it():
    assert judged([0.0, 0.5, 0.95, 0.9, 1.0], True).held
    dipped = judged([0.0, 0.5, 0.95, 0.8999, 1.0], True)
    assert not dipped.held and dipped.extreme == 0.8999
    assert judged([1.0, 0.5, 0.05, 0.1, 0.0], False).held
    bounced = judged([1.0, 0.5, 0.05, 0.1001, 0.0], False)
    assert not bounced.held and bounced.extreme == 0.1001


def test_judge_reports_the_peak_when_z_never_enters_its_band():
    rose = judged([0.0, 0.7, 0.8999, 0.3, 0.0], True)
    assert not rose.held and rose.entered is None and rose.extreme == 0.8999 and rose.final == 0.0
    assert "0.900" in rose.figure() and "short of 90%" in rose.figure()
    fell = judged([1.0, 0.3, 0.1001, 0.6, 1.0], False)
    assert not fell.held and fell.entered is None and fell.extreme == 0.1001


def test_judge_reads_only_from_its_start():
    values = [1.0, 1.0, 0.5, 0.0, 0.0]
    assert judged(values, False, start=2.0).held
    assert judged([0.0, 1.0, 0.0, 0.95, 1.0], True, start=3.0).held
    assert not judged([0.0, 1.0, 0.0, 0.95, 1.0], True, start=0.0).held


def test_figure_names_what_z_did():
    assert judged([0.0, 0.95, 0.2], True).figure() == \
        "Z reached 90% of VDD, fell back to 0.200 V and ended at 0.200 V"
    assert judged([1.0, 0.05, 0.0], False).figure() == \
        "Z stayed below 10% of VDD once there and ended at 0.000 V"


# waveforms

def test_garbled_waveform_fails():
    with pytest.raises(ngspice.SpiceError):
        crossing.read_wave(CASES / "garbled_wave.txt", 2e-12)


def test_truncated_waveform_fails():
    with pytest.raises(ngspice.SpiceError):
        crossing.read_wave(CASES / "truncated_wave.txt", 3e-12)


def test_waveform_short_of_the_stop_time_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(z)\n 0 0\n 1e-12 0.1\n 2e-12 0.2\n")
    assert crossing.read_wave(path, 2e-12) == ([0.0, 1e-12, 2e-12], [0.0, 0.1, 0.2])
    with pytest.raises(crossing.MeasureError):
        crossing.read_wave(path, 3e-12)


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0\n 1e-12 0.1\n",
    " time v(z)\n 0 0\n 1e-12 nan\n",
    " time v(z)\n 0 0\n 0 0.1\n 1e-12 0.2\n",
    " time v(z)\n 1e-13 0\n 1e-12 0.1\n",
    " time v(z)\n",
])
def test_waveform_without_a_clean_z_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError):
        crossing.read_wave(path, 1e-12)


# cells and their threshold function

def test_ports_come_from_the_subckt_line(tmp_path):
    (tmp_path / "fc_th22_1.spice").write_text(
        "* header\n.subckt fc_th22_1 B A\n+ VSS Z VDD\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    cell = crossing.read_cell("fc_th22_1", tmp_path)
    assert cell.ports == ("B", "A", "VSS", "Z", "VDD") and cell.inputs == ("B", "A")
    text = crossing.deck(release_case(), cell, [ramp("A", True, 100)], 1e-9)
    assert "XCELL b a vss z vdd fc_th22_1" in text
    assert ".options num_threads=1" in text and ".lib cornerMOSlv.lib mos_tt" in text


def test_deck_at_a_signoff_corner_takes_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* sf_125\n")
    corner = grid.SignoffCorner("sf_125", "sf", 1.08, 125.0, header)
    case = crossing.Case("probe", "fc_th22_1", corner, 1e-15, True, ())
    text = crossing.deck(case, TH22_CELL, [ramp("A", True, 100)], 1e-9)
    assert text.splitlines()[:2] == ["* probe: fc_th22_1, sf_125, 1 fF on Z", f'.include "{header}"']
    assert ".lib" not in text and ".temp" not in text
    assert "VDD vdd 0 1.08" in text and "VA a 0 PWL(0 0 9e-11 0 1.1e-10 1.08)" in text


def test_deck_at_a_named_corner_takes_the_kit_section():
    text = crossing.deck(release_case(), TH22_CELL, [ramp("A", True, 100)], 1e-9)
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 25" in text and ".include" in text


@pytest.mark.parametrize("corner", ["nokit", "sf_m41", None, grid.BENCH_CORNERS["tt"]])
def test_deck_at_an_unknown_corner_fails(corner):
    case = crossing.Case("probe", "fc_th22_1", corner, 1e-15, True, ())
    with pytest.raises(crossing.CaseError, match="no corner"):
        crossing.deck(case, TH22_CELL, [ramp("A", True, 100)], 1e-9)


def test_deck_writes_probed_nodes_at_full_precision():
    text = crossing.deck(release_case(), TH22_CELL, [ramp("A", True, 100)], 1e-9, probes=("XCELL.n1",))
    assert "wrdata wave.txt v(z) v(xcell.n1)" in text
    assert text.index("set numdgt=12") < text.index("wrdata")
    step = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert crossing.STEP == float(step.group(1))
    assert float(step.group(3)) == crossing.MAX_STEP and float(step.group(3)) % crossing.STEP > 0


def test_probed_waveform_needs_its_columns_in_order(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(z) v(xcell.n1)\n 0 0 1\n 1e-12 0.1 0.9\n")
    columns = crossing.read_waves(path, 1e-12, probes=("xcell.n1",))
    assert columns["v(xcell.n1)"] == [1.0, 0.9]
    with pytest.raises(crossing.MeasureError):
        crossing.read_waves(path, 1e-12)
    with pytest.raises(crossing.MeasureError):
        crossing.read_waves(path, 1e-12, probes=("xcell.x",))


def test_subckt_parameters_are_no_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt fc_th22_1 A B Z VDD VSS params: wn=1u\n.ends\n")
    assert crossing.read_subckt(path, "fc_th22_1").ports == ("A", "B", "Z", "VDD", "VSS")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no extracted netlist"):
        crossing.read_cell("fc_th22_1", tmp_path)
    with pytest.raises(ngspice.SpiceError):
        crossing.run_case(release_case(), tmp_path / "run", netlists=tmp_path)


@pytest.mark.parametrize("text", [
    ".subckt fc_th22_10 A B Z VDD VSS\n.ends\n",
    ".subckt fc_th22_1 A B Y VDD VSS\n.ends\n",
    ".subckt fc_th22_1 A A Z VDD VSS\n.ends\n",
    ".subckt fc_th22_1 Z VDD VSS\n.ends\n",
])
def test_netlist_without_the_cell_or_its_ports_fails(tmp_path, text):
    (tmp_path / "fc_th22_1.spice").write_text(text)
    with pytest.raises(ngspice.SpiceError):
        crossing.read_cell("fc_th22_1", tmp_path)


def test_th22_sets_holds_and_resets():
    a_b = [ramp("A", True, 100), ramp("B", True, 300)]
    assert crossing.expected_state(TH22_CELL, a_b)
    assert crossing.expected_state(TH22_CELL, a_b + [ramp("A", False, 500)])
    assert not crossing.expected_state(TH22_CELL, a_b + [ramp("A", False, 500), ramp("B", False, 600)])
    assert not crossing.expected_state(TH22_CELL, [ramp("A", True, 100)])
    assert not crossing.expected_state(
        TH22_CELL, a_b + [ramp("A", False, 500), ramp("B", False, 600), ramp("A", True, 700)])


def test_th22_orders_ramps_by_their_50_percent_points():
    early_fall = [ramp("A", True, 100), ramp("A", False, 299, ramp_ps=200), ramp("B", True, 300)]
    late_fall = [ramp("A", True, 100), ramp("A", False, 301, ramp_ps=200), ramp("B", True, 300)]
    assert not crossing.expected_state(TH22_CELL, early_fall)
    assert crossing.expected_state(TH22_CELL, late_fall)


def test_weighted_threshold_from_the_cell_name():
    cell = crossing.Cell("fc_th34w2_1", Path("x"), ("A", "B", "C", "D", "Z", "VDD", "VSS"))
    assert crossing.threshold(cell) == (3, {"A": 2, "B": 1, "C": 1, "D": 1})
    assert crossing.expected_state(cell, [ramp("A", True, 100), ramp("D", True, 200)])
    assert not crossing.expected_state(cell, [ramp("B", True, 100), ramp("D", True, 200)])


@pytest.mark.parametrize("name, ports", [
    ("fc_inv_1", ("A", "Z", "VDD", "VSS")),
    ("fc_th23_1", ("A", "B", "Z", "VDD", "VSS")),
    ("fc_th32_1", ("A", "B", "Z", "VDD", "VSS")),
])
def test_cell_that_is_no_threshold_gate_of_its_inputs_fails(name, ports):
    with pytest.raises(crossing.CaseError):
        crossing.threshold(crossing.Cell(name, Path("x"), ports))


# input ramps

@pytest.mark.parametrize("events", [
    [ramp("A", False, 100)],
    [ramp("A", True, 100), ramp("A", True, 300)],
    [ramp("A", True, 100), ramp("A", False, 200, ramp_ps=200)],
    [ramp("A", True, 5)],
    [ramp("C", True, 100)],
])
def test_impossible_ramps_fail(events):
    with pytest.raises(crossing.CaseError):
        crossing.deck(release_case(), TH22_CELL, events, 1e-9)


def test_ramps_are_placed_by_their_50_percent_point():
    text = crossing.deck(release_case(), TH22_CELL, [ramp("A", True, 100), ramp("A", False, 400, 200)], 1e-9)
    assert "VA a 0 PWL(0 0 9e-11 0 1.1e-10 1.2 3e-10 1.2 5e-10 0)" in text
    assert "VB b 0 PWL(0 0)" in text


# case files

def test_case_file_reads():
    names = [case.name for case in TH22_CASES]
    assert "fc_release_tt_1f" in names and "fcs_turnaround_tt_1f" in names
    first = TH22_CASES[0]
    assert (first.cell, first.corner, first.load, first.rising) == ("fc_th22_1", "tt", 1e-15, True)
    assert first.events[-1] == crossing.Event("A", False, 200e-12, 0.0, True)


@pytest.mark.parametrize("old, new", [
    ('corner = "tt"', 'corner = "nokit"'),
    ('crossing = "rise"', 'crossing = "up"'),
    ("load_ff = 1\n", "load_ff = 0\n"),
    ("load_ff = 1\n", 'load_ff = "1"\n'),
    ('edge = "fall"', 'edge = "down"'),
    ("from_crossing_ps = 0", "from_crossing_ps = 0, at_ps = 400"),
    ("from_crossing_ps = 0", "at_ps = 400"),
    ("ramp_ps = 200", "ramp_ps = -200"),
    ('cell = "fc_th22_1"\n', ""),
    ('cell = "fc_th22_1"\n', 'cell = "fc_th22_1"\nnote = "x"\n'),
    ('name = "fc_release_tt_1f_50ps"', 'name = "fc_release_tt_1f"'),
    ('name = "fc_release_tt_1f"', 'name = "fc release"'),
    ("[[case]]", "[case]"),
])
def test_garbled_case_file_fails(tmp_path, old, new):
    text = TH22.read_text()
    assert old in text
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(crossing.CaseError):
        crossing.load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(crossing.CaseError):
        crossing.load_cases(tmp_path / "none.toml")


# pending rows

def test_pending_rows_read():
    text = ("release1:bench:hold                  hold bench\n"
            "release1:case:fc_one                 Z fell back\n"
            "release1:case:fcs_two_longer_name_here  Z fell back too\n")
    assert crossing.listed(text, PREFIX) == {"fc_one": "Z fell back", "fcs_two_longer_name_here": "Z fell back too"}


@pytest.mark.parametrize("row", [
    "release1:case:fc_one",
    "release1:case:fc_one   ",
    "release1:case:           Z fell back",
    "release1:case:fc one     Z fell back",
    "release1:case fc_one     Z fell back",
    "  release1:case:fc_one   Z fell back",
])
def test_garbled_pending_row_fails(row):
    with pytest.raises(crossing.CaseError):
        crossing.listed(f"release1:bench:hold  hold bench\n{row}\n", PREFIX)


def test_pending_row_listed_twice_fails():
    with pytest.raises(crossing.CaseError, match="twice"):
        crossing.listed("release1:case:fc_one  a\nrelease1:case:fc_one  b\n", PREFIX)


# runs that can't be read

def test_refused_deck_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError):
        crossing.run_case(release_case(), tmp_path, netlists=CASES / "nomodel")


def test_output_that_never_crosses_fails(tmp_path):
    with pytest.raises(crossing.MeasureError, match="never rises"):
        crossing.run_case(release_case(), tmp_path, netlists=CASES / "stuck")


def test_case_that_sets_nothing_fails_alone(tmp_path):
    unset = crossing.Case("unset", "fc_th22_1", "tt", 1e-15, True,
                          (ramp("A", True, 100), ramp("A", False, 0, timed=True)))
    results = crossing.run_cases([unset], tmp_path, netlists=CASES / "stuck")
    assert isinstance(results["unset"], crossing.CaseError)


# the cases

@pytest.fixture(scope="module")
def pending():
    return crossing.listed(PENDING.read_text(), PREFIX)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    return crossing.run_cases(TH22_CASES, tmp_path_factory.mktemp("crossing"))


def test_pending_rows_name_cases(pending):
    stray = sorted(set(pending) - {case.name for case in TH22_CASES})
    assert not stray, f"signoff/pending lists cases that {TH22.name} lacks: {', '.join(stray)}"


@pytest.mark.parametrize("case", TH22_CASES, ids=lambda case: case.name)
def test_case_follows_th22(case, outcomes, pending):
    outcome = outcomes[case.name]
    if isinstance(outcome, Exception):
        pytest.fail(f"{case.name} could not be judged: {outcome}")
    if case.name in pending:
        assert not outcome.held, (f"{case.name} now holds ({outcome.figure()}), "
                                  f"so remove {PREFIX}{case.name} from signoff/pending")
    else:
        assert outcome.held, f"{case.name}: {outcome.figure()}"
