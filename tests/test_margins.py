"""Hold and contention benches: the searches, what the benches refuse, a stand-in gate and the hand checks."""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from flightcells import library, margins, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = margins.corner_from({}, "tt")

# the stand-ins need no models
BARE = margins.Corner("tt", 1.2, (".temp 25",))


def needs_ngspice():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the ngspice cases")


def needs_extracted(cell):
    needs_ngspice()
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make extract")
    return path


def stand_in(folder, z_share=0.95, x_share=0.95):
    path = Path(folder) / "stand_in.spice"
    path.write_text((CASES / "stand_in.spice").read_text().format(z_share=z_share, x_share=x_share))
    return path


def hold_stand_in(folder, n1_keeper, x_keeper):
    path = Path(folder) / "hold_stand_in.spice"
    text = (CASES / "hold_stand_in.spice").read_text()
    path.write_text(text.format(n1_keeper=f"{n1_keeper:g}", x_keeper=f"{x_keeper:g}"))
    return path


# held states and set vectors

def test_held_states_of_each_gate():
    labels = [state.label for state in margins.held_states(library.cell("fcs_th22_1"))]
    assert labels == ["z0_a", "z0_b", "z1_a", "z1_b"]
    assert len(margins.held_states(library.cell("fcs_th23_1"))) == 6
    th34w2 = [state.label for state in margins.held_states(library.cell("fcs_th34w2_1"))]
    assert len(th34w2) == 14
    assert "z0_a" in th34w2 and "z1_bc" in th34w2
    assert "z0_ab" not in th34w2 and "z1_bcd" not in th34w2


def test_least_sets_of_each_gate():
    assert margins.least_sets(library.cell("fc_th22_1")) == [("A", "B")]
    assert margins.least_sets(library.cell("fcs_th23_1")) == [("A", "B"), ("A", "C"), ("B", "C")]
    assert margins.least_sets(library.cell("fcs_th34w2_1")) == [("A", "B"), ("A", "C"), ("A", "D"),
                                                                ("B", "C", "D")]


def test_held_states_are_reached_from_null_and_from_data():
    cell = library.cell("fcs_th23_1")
    low, high = margins.State(0, ("B",)), margins.State(1, ("B",))
    assert margins.hold_inputs(cell, low) == {"B": [(margins.SET_AT, True)]}
    inputs = margins.hold_inputs(cell, high)
    assert inputs["B"] == [(margins.SET_AT, True)]
    assert inputs["A"] == inputs["C"] == [(margins.SET_AT, True), (margins.PARTIAL_AT, False)]


# the bisection

def counted(threshold):
    calls = []

    def flips(index):
        calls.append(index)
        return index >= threshold
    return flips, calls


def test_bisection_finds_the_least_flipping_point_in_a_fixed_count():
    flips, calls = counted(137)
    assert margins.bisect(flips, 9) == 137
    assert calls[:2] == [512, 0] and len(calls) == 2 + 9


@pytest.mark.parametrize("threshold, found", [(1, 1), (512, 512)])
def test_flips_just_inside_the_search(threshold, found):
    assert margins.bisect(counted(threshold)[0], 9) == found


def test_flips_at_the_foot_fails():
    with pytest.raises(margins.MarginError, match="foot"):
        margins.bisect(counted(0)[0], 9)


def test_a_gate_that_never_flips_fails_rather_than_giving_the_bound():
    with pytest.raises(margins.MarginError, match="holds even at 3000 uA"):
        margins.bisect(counted(513)[0], 9)
    with pytest.raises(margins.MarginError, match="^x, Z held at 1 with A high: holds even"):
        margins.least_hold([("x", margins.State(1, ("A",)))], lambda node, state, index: False)


@pytest.mark.parametrize("steps", [0, -1, 2.5, True, "9"])
def test_bisection_without_a_whole_count_of_steps_fails(steps):
    with pytest.raises(margins.MarginError):
        margins.bisect(counted(3)[0], steps)


def test_a_known_flipping_point_bounds_the_search():
    flips, calls = counted(137)
    assert margins.bisect(flips, 9, known=200) == 137
    assert 512 not in calls and 200 not in calls
    with pytest.raises(margins.MarginError, match="off the grid"):
        margins.bisect(flips, 9, known=513)


def test_grid_runs_from_foot_to_top():
    assert margins.current(0) == pytest.approx(margins.LOW)
    assert margins.current(2 ** margins.STEPS) == pytest.approx(margins.HIGH)
    found = margins.Hold("n1", margins.State(0, ("A",)), 300)
    assert found.held < found.current and found.current / found.held < 1.03


# the least over nodes and states

STATES = [margins.State(0, ("A",)), margins.State(1, ("A",))]


def fake_flips(thresholds, calls):
    def flips(node, state, index):
        calls.append((node, state.label, index))
        return index >= thresholds[(node, state.label)]
    return flips


@pytest.mark.parametrize("order", [1, -1])
def test_least_hold_is_the_smaller_of_two_unequal_states_in_either_order(order):
    pairs = [("n1", STATES[0]), ("x", STATES[1])][::order]
    calls = []
    found = margins.least_hold(pairs, fake_flips({("n1", "z0_a"): 300, ("x", "z1_a"): 120}, calls))
    assert (found.node, found.state.label, found.index) == ("x", "z1_a", 120)


def test_a_state_that_holds_at_the_least_so_far_takes_one_trial():
    calls = []
    pairs = [("n1", STATES[0]), ("x", STATES[1])]
    margins.least_hold(pairs, fake_flips({("n1", "z0_a"): 120, ("x", "z1_a"): 300}, calls))
    assert [call for call in calls if call[0] == "x"] == [("x", "z1_a", 120)]


def test_equal_states_keep_the_first_in_two_trials():
    calls = []
    pairs = [("n1", STATES[0]), ("n1", STATES[1])]
    found = margins.least_hold(pairs, fake_flips({("n1", "z0_a"): 120, ("n1", "z1_a"): 120}, calls))
    assert found.state.label == "z0_a"
    assert [call for call in calls if call[1] == "z1_a"] == [("n1", "z1_a", 120), ("n1", "z1_a", 119)]


def test_no_pair_to_search_fails():
    with pytest.raises(margins.MarginError):
        margins.least_hold([], fake_flips({}, []))


# one hold trial, from ngspice's printed figures

@pytest.fixture
def target(tmp_path):
    return margins.read(stand_in(tmp_path), "fc_th22_1")


def printed(decks, **figures):
    def run(folder, deck):
        decks.append(deck)
        return "\n".join(f"{name} = {value}" for name, value in figures.items())
    return run


def one_trial(target, tmp_path, node, state):
    cell_file, nets = margins.exposed(target, tmp_path)
    return margins.trial(target, TYPICAL, cell_file, nets, node, state, 50e-6, tmp_path / "trial")


@pytest.mark.parametrize("z_before, reached", [(0.119, True), (0.121, False), (-0.121, False)])
def test_a_state_just_past_its_band_before_the_current_fails(monkeypatch, tmp_path, target, z_before, reached):
    monkeypatch.setattr(ngspice, "run", printed([], zbefore=z_before, nodebefore=1.2, zafter=0.0))
    if reached:
        assert not one_trial(target, tmp_path, "n1", STATES[0]).flipped
    else:
        with pytest.raises(margins.MarginError, match="not reached"):
            one_trial(target, tmp_path, "n1", STATES[0])


@pytest.mark.parametrize("node_before, reached", [(1.081, True), (1.079, False), (1.321, False), (0.55, False)])
def test_a_node_just_past_its_band_before_the_current_fails(monkeypatch, tmp_path, target, node_before, reached):
    monkeypatch.setattr(ngspice, "run", printed([], zbefore=0.0, nodebefore=node_before, zafter=0.0))
    if reached:
        assert not one_trial(target, tmp_path, "n1", STATES[0]).flipped
    else:
        with pytest.raises(margins.MarginError, match=f"n1 at {node_before:.3f} V"):
            one_trial(target, tmp_path, "n1", STATES[0])


@pytest.mark.parametrize("z_after, flipped", [(0.59, False), (0.61, True)])
def test_z_just_past_half_the_supply_after_the_current_is_a_flip(monkeypatch, tmp_path, target, z_after, flipped):
    decks = []
    monkeypatch.setattr(ngspice, "run", printed(decks, zbefore=0.0, nodebefore=0.0, zafter=z_after))
    assert one_trial(target, tmp_path, "x", STATES[0]).flipped is flipped
    assert "IHOLD 0 x PWL(" in decks[0] and ".options num_threads=1" in decks[0]
    assert "XCELL a b z vdd vss n1 x fc_th22_1" in decks[0] and "CLOAD z 0 1e-14" in decks[0]


def test_the_current_leaves_a_high_node(monkeypatch, tmp_path, target):
    decks = []
    monkeypatch.setattr(ngspice, "run", printed(decks, zbefore=1.2, nodebefore=0.0, zafter=1.2))
    assert not one_trial(target, tmp_path, "n1", STATES[1]).flipped
    decks.clear()
    monkeypatch.setattr(ngspice, "run", printed(decks, zbefore=1.2, nodebefore=1.2, zafter=1.2))
    one_trial(target, tmp_path, "x", STATES[1])
    assert "IHOLD x 0 PWL(" in decks[0]


def test_a_missing_figure_fails(monkeypatch, tmp_path, target):
    monkeypatch.setattr(ngspice, "run", printed([], zbefore=0.0, nodebefore=1.2))
    with pytest.raises(ngspice.SpiceError, match="zafter"):
        one_trial(target, tmp_path, "n1", STATES[0])


def test_storage_nets_become_ports(tmp_path, target):
    path, nets = margins.exposed(target, tmp_path)
    assert nets == ["a", "b", "z", "vdd", "vss", "n1", "x"]
    assert path.read_text().splitlines()[1] == ".subckt fc_th22_1 A B Z VDD VSS n1 x"


# hold on the stand-in, in ngspice

@pytest.mark.parametrize("n1_keeper, x_keeper, node", [(20e-6, 30e-6, "n1"), (30e-6, 20e-6, "x")])
def test_stand_in_hold_is_its_weaker_keeper_in_either_order(tmp_path, n1_keeper, x_keeper, node):
    needs_ngspice()
    found = margins.hold(hold_stand_in(tmp_path, n1_keeper, x_keeper), "fc_th22_1", BARE, tmp_path / "run")
    assert found.node == node and found.held < 20e-6 < found.current


# With its keeper cut to 1 nA, N1 still needs 3 fC to reach VDD/2, and the
# foot's 0.1 uA delivers 4 fC in the 40 ns of the current.
def test_stand_in_keeper_below_the_foot_fails(tmp_path):
    needs_ngspice()
    with pytest.raises(margins.MarginError, match="^n1, Z held at 0 with A high: flips at 0.1 uA already"):
        margins.hold(hold_stand_in(tmp_path, 1e-9, 30e-6), "fc_th22_1", BARE, tmp_path / "run")


def test_stand_in_keeper_above_the_top_fails(tmp_path):
    needs_ngspice()
    with pytest.raises(margins.MarginError, match="holds even at 3000 uA"):
        margins.hold(hold_stand_in(tmp_path, 3.5e-3, 3.5e-3), "fc_th22_1", BARE, tmp_path / "run")


# the worst fight

def fight(z, x, high=("A", "B"), last="B"):
    return margins.Fight(high, last, z, x)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_fight_in_either_order(order):
    fights = [fight(0.3e-9, 0.1e-9, last="A"), fight(0.2e-9, 0.4e-9, last="B")][::order]
    slow_z, slow_x = margins.worst(fights)
    assert slow_z.last == "A" and slow_x.last == "B"


def test_worst_fight_of_a_static_gate_has_no_x_and_mixed_fights_fail():
    slow_z, slow_x = margins.worst([fight(0.3e-9, None), fight(0.5e-9, None, last="A")])
    assert slow_z.last == "A" and slow_x is None
    with pytest.raises(margins.MarginError):
        margins.worst([fight(0.3e-9, None), fight(0.5e-9, 0.2e-9)])
    with pytest.raises(margins.MarginError):
        margins.worst([])


@pytest.mark.parametrize("z_before, null", [(0.119, True), (0.121, False)])
def test_z_just_past_its_null_band_before_the_last_input_fails(monkeypatch, tmp_path, target, z_before, null):
    decks = []
    monkeypatch.setattr(ngspice, "run", printed(decks, tlast=1e-9, zbefore=z_before, ztop=1.2, tz=1.2e-9,
                                                xbefore=0.0, xtop=1.2, tx=1.1e-9))
    cell_file, nets = margins.exposed(target, tmp_path)
    if null:
        found = margins.fight(target, TYPICAL, cell_file, nets, ("A", "B"), "B", tmp_path / "run")
        assert found.z == pytest.approx(0.2e-9) and found.x == pytest.approx(0.1e-9)
    else:
        with pytest.raises(margins.MarginError, match="not NULL"):
            margins.fight(target, TYPICAL, cell_file, nets, ("A", "B"), "B", tmp_path / "run")
    assert "when v(b)=0.6 rise=1" in decks[0] and "when v(z)=1.08 rise=1" in decks[0]


# contention on the stand-in, in ngspice

def test_stand_in_fight_is_timed_to_90_percent(tmp_path):
    needs_ngspice()
    slow_z, slow_x = margins.contention(stand_in(tmp_path, 0.95, 1.2), "fc_th22_1", BARE, tmp_path / "run")

    # Z charges 10 fF through 10 kohm towards 95% of VDD, X 5 fF towards 120%
    assert slow_z.z == pytest.approx(100e-12 * math.log(1 / (1 - 0.9 / 0.95)), rel=0.05)
    assert slow_x.x == pytest.approx(50e-12 * math.log(1 / (1 - 0.9 / 1.2)), rel=0.05)


@pytest.mark.parametrize("share, reaches", [(0.89, False), (0.91, True)])
def test_z_just_short_of_90_percent_fails(tmp_path, share, reaches):
    needs_ngspice()
    netlist = stand_in(tmp_path, share, 1.0)
    if reaches:
        assert margins.contention(netlist, "fc_th22_1", BARE, tmp_path / "run")[0].z < 1e-9
    else:
        with pytest.raises(margins.MarginError, match=r"Z rose only to 1\.06"):
            margins.contention(netlist, "fc_th22_1", BARE, tmp_path / "run")


def test_x_short_of_90_percent_fails(tmp_path):
    needs_ngspice()
    with pytest.raises(margins.MarginError, match="X rose only"):
        margins.contention(stand_in(tmp_path, 1.0, 0.89), "fc_th22_1", BARE, tmp_path / "run")


# what the command refuses

def command(tmp_path, capsys, *words, environ=None, netlist=None, cell="fc_th22_1", bench="contention"):
    argv = [bench, "--cell", cell, "--netlist", str(netlist or stand_in(tmp_path)), *words]
    code = margins.main(argv, environ or {})
    out, err = capsys.readouterr()
    return code, out, err


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "signoff")}


def test_under_signoff_the_figures_are_printed(tmp_path, capsys):
    needs_ngspice()
    code, out, err = command(tmp_path, capsys, environ=signoff_environment(tmp_path))
    assert code == 0, err
    found = ngspice.figures(out, ["z_ns", "x_ns"])
    assert 0.2 < found["z_ns"] < 0.4 and 0 < found["x_ns"] < found["z_ns"]
    assert (tmp_path / "signoff" / "contention_fc_th22_1_tt").is_dir()


def test_under_signoff_the_least_hold_is_printed(tmp_path, capsys):
    needs_ngspice()
    code, out, err = command(tmp_path, capsys, environ=signoff_environment(tmp_path), bench="hold",
                             netlist=hold_stand_in(tmp_path, 30e-6, 20e-6))
    assert code == 0, err
    assert 19.5 < ngspice.figures(out, ["hold_ua"])["hold_ua"] < 20
    assert "binds: x, Z held at 0 with A high" in out


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_PROCESS"])
def test_a_missing_signoff_variable_fails(tmp_path, capsys, key):
    environ = signoff_environment(tmp_path)
    del environ[key]
    code, out, err = command(tmp_path, capsys, environ=environ)
    assert code == 1 and key in err and "=" not in out


def test_no_run_folder_outside_signoff_fails(tmp_path, capsys):
    code, _, err = command(tmp_path, capsys, "--corner", "tt")
    assert code == 1 and "--folder" in err


def test_an_unknown_corner_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        command(tmp_path, capsys, "--corner", "nokit")
    with pytest.raises(margins.MarginError, match="nokit"):
        margins.corner_from({}, "nokit")


@pytest.mark.parametrize("bench", margins.BENCHES)
def test_a_missing_netlist_fails(tmp_path, capsys, bench):
    code, out, err = command(tmp_path, capsys, "--corner", "tt", "--folder", str(tmp_path), bench=bench,
                             netlist=tmp_path / "none.spice")
    assert code == 1 and "no netlist" in err and out == ""


@pytest.mark.parametrize("bench", margins.BENCHES)
def test_a_netlist_without_the_cell_fails(tmp_path, capsys, bench):
    code, _, err = command(tmp_path, capsys, "--corner", "tt", "--folder", str(tmp_path), bench=bench,
                           cell="fcs_th22_1")
    assert code == 1 and "no .subckt fcs_th22_1" in err


@pytest.mark.parametrize("name, words", [("no_ends.spice", "no .ends"), ("short_line.spice", "can't read line 4"),
                                         ("other_ports.spice", "has ports A B C Z"),
                                         ("no_storage.spice", "no storage net X"), ("binary.spice", "UTF-8|utf-8")])
def test_a_garbled_netlist_fails(tmp_path, capsys, name, words):
    code, out, err = command(tmp_path, capsys, "--corner", "tt", "--folder", str(tmp_path), bench="hold",
                             netlist=CASES / name)
    assert code == 1 and re.search(words, err) and out == ""


def test_a_cell_that_is_no_threshold_gate_fails():
    with pytest.raises(margins.MarginError, match="no threshold gate"):
        margins.read(CASES / "stand_in.spice", "fc_inv_1")
    with pytest.raises(margins.MarginError, match="no cell named"):
        margins.read(CASES / "stand_in.spice", "fc_th22_9")


def test_a_netlist_that_ngspice_refuses_fails(tmp_path, capsys):
    needs_ngspice()
    netlist = tmp_path / "refused.spice"
    netlist.write_text(stand_in(tmp_path).read_text().replace("RZ zi Z 10k", "RZ zi Z tenk"))
    code, out, err = command(tmp_path, capsys, "--corner", "tt", "--folder", str(tmp_path), netlist=netlist)
    assert code == 1 and "ngspice" in err and "=" not in out


# hand checks on the extracted fc_th22_1 at tt

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
EPSILON_OXIDE = 3.9 * 8.8541878128e-12
GATE = "fc_th22_1"
HAND_BAND = (2 / 3, 3 / 2)


def number(text):
    scale = SCALES.get(text[-1:].lower())
    return float(text[:-1]) * scale if scale else float(text)


def transistors(target):
    """Device lines of the extracted cell as word lists, nets in lower case."""
    found = []
    for line in target.lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.append([words[0]] + [word.lower() for word in words[1:5]] + words[5:])
    return found


def pick(devices, model, gates, ends):
    """Devices of a model gated by one of gates, with drain and source both among ends."""
    return [words for words in devices if words[5] == model and words[2] in gates and {words[1], words[3]} <= ends]


def renamed(words, nets):
    return " ".join([words[0]] + [nets.get(net, net) for net in words[1:5]] + words[5:])


def sizes(words):
    return dict(word.split("=") for word in words[6:] if "=" in word)


def wiring(target, node):
    """Sum of the extracted capacitors on node."""
    total = 0.0
    for line in target.lines[1:-1]:
        words = line.split()
        if words[0].upper().startswith("C") and node in (words[1].lower(), words[2].lower()):
            total += number(words[3])
    return total


def oxide(target, node):
    """W L eps_ox / t_ox of every device gated by node, at the kit's oxide thickness."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    total = 0.0
    for words in transistors(target):
        if words[2] == node:
            kind = words[5].rsplit("_", 1)[1]
            match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", parameters)
            assert match, f"no oxide thickness of {words[5]} in the kit"
            size = sizes(words)
            total += EPSILON_OXIDE * number(size["w"]) * number(size["l"]) / float(match.group(1))
    return total


def dc_deck(title, lines, control):
    return "\n".join([f"* {title}", ".lib cornerMOSlv.lib mos_tt", ".temp 25", ".options num_threads=1", *lines,
                      ".control", *control, ".endc", ".end", ""])


def rails(vdd):
    return [f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]


def loop_trip(target, folder, vdd):
    """Input of the loop NOR alone (N1 in, N2 low) at which its output X equals its input."""
    nor = pick(transistors(target), "sg13_lv_nmos", ("n1", "n2"), {"x", "vss"})
    nor += pick(transistors(target), "sg13_lv_pmos", ("n1", "n2"), {"x", "w", "vdd"})
    assert len(nor) == 6, [words[0] for words in nor]
    lines = [" ".join(words) for words in nor] + rails(vdd) + ["VN2 n2 0 0", "VN1 n1 0 0"]
    text = dc_deck(f"loop NOR of {GATE} alone", lines, [f"dc VN1 0 {vdd:g} 0.001", "meas dc trip when v(x)=v(n1)"])
    return ngspice.figures(ngspice.run(folder, text), ["trip"])["trip"]


def device_current(words, folder, vdd, drain, gate):
    """|Id| of one extracted device alone, its source and bulk on its own rail."""
    rail = "vdd" if "vdd" in (words[1], words[3]) else "vss"
    ends = ["s" if net == rail else "d" for net in (words[1], words[3])]
    lines = [" ".join([words[0], ends[0], "g", ends[1], "s"] + words[5:]),
             f"VD d 0 {drain:g}", f"VG g 0 {gate:g}", f"VS s 0 {vdd if rail == 'vdd' else 0:g}"]
    text = dc_deck(f"{words[0]} of {GATE} alone", lines, ["op", "let drain = abs(i(vd))", "print drain"])
    return ngspice.figures(ngspice.run(folder, text), ["drain"])["drain"]


def charge_time(lines, source, start, stop, folder, capacitance):
    """C times the integral of dV / |I| while the source sweeps the node from start to stop."""
    step = abs(stop - start) / 200
    text = dc_deck("devices alone, swept", lines, [
        "set wr_singlescale", "set wr_vecnames",
        f"dc {source} {min(start, stop):g} {max(start, stop):g} {step:g}",
        f"let drive = abs(i({source}))", "wrdata sweep.txt drive"])
    ngspice.run(folder, text)
    columns = ngspice.waveform(Path(folder) / "sweep.txt")
    volts, amps = columns[next(iter(columns))], columns["drive"]
    assert min(amps) > 0, "the devices stop driving within the swing"
    return capacitance * sum((v1 - v0) * (1 / i0 + 1 / i1) / 2
                             for v0, v1, i0, i1 in zip(volts, volts[1:], amps, amps[1:]))


@pytest.fixture(scope="module")
def extracted():
    return margins.read(needs_extracted(GATE), GATE)


# N1 held high loses to a current out of it once X starts to rise, so the
# feedback PMOS (gate at X's low level) gives up its current at the loop NOR's
# trip voltage; held low, the feedback NMOS does the same from below. On the
# extracted netlist of 2026-12-20 this found 90.3 uA against 100.9 uA for the
# PMOS and 94.0 uA against 102.2 uA for the NMOS, at a trip of 0.660 V.
@pytest.mark.parametrize("label, model, gate", [("z0_a", "sg13_lv_pmos", 0.0), ("z1_a", "sg13_lv_nmos", 1.2)])
def test_hold_of_n1_against_the_feedback_device_at_the_loop_trip(tmp_path, extracted, label, model, gate):
    vdd = TYPICAL.vdd
    found = margins.hold(extracted.netlist, GATE, TYPICAL, tmp_path / "hold", only=[("n1", label)])
    trip = loop_trip(extracted, tmp_path / "trip", vdd)
    (device,) = pick(transistors(extracted), model, ("x",), {"n1", "vdd", "vss"})
    hand = device_current(device, tmp_path / "device", vdd, trip, gate)
    ratio = found.current / hand
    assert 0.8 < ratio < 1.25, (f"hold {found.current * 1e6:.2f} uA, {device[0]} alone at the trip "
                                f"({trip:.3f} V) {hand * 1e6:.2f} uA")


def test_contention_against_the_charge_times_of_n1_and_z(tmp_path, extracted):
    """z_ns and x_ns against C dV / (I_set - I_keeper) for N1 and C dV / I for Z and X.

    N1 falls from VDD to VDD/2 in t1 under the set stack (gates at VDD) less the
    feedback PMOS (gate at X's low level), with the extracted wiring and the
    oxide of the gates on N1. Taking N1's whole fall as a ramp of 2 t1, the
    output PMOS and the NOR's pull-up start half a ramp after N1's 50% point and
    charge Z (10 fF and its wiring) and X (wiring and gates) to 90% of VDD with
    their gates fully on. Crowbar current, junctions and Miller charge are left
    out, so the run should be somewhat slower. On the extracted netlist of
    2026-12-20 (the feedback inverter beside X) N1 took 31.0 ps in the hand calculation, and
    Z 156.2 ps against 129.4 ps, X 121.0 ps against 93.6 ps.
    """
    vdd = TYPICAL.vdd
    slow_z, slow_x = margins.contention(extracted.netlist, GATE, TYPICAL, tmp_path / "run")
    devices = transistors(extracted)

    set_stack = [words for words in devices if words[2] in ("a", "b") and {words[1], words[3]} <= {"n1", "x1", "vss"}]
    (keeper,) = pick(devices, "sg13_lv_pmos", ("x",), {"n1", "vdd"})
    assert len(set_stack) == 4
    lines = [renamed(words, {"a": "vdd", "b": "vdd"}) for words in set_stack] + [renamed(keeper, {"x": "vss"})]
    fight = charge_time(lines + rails(vdd) + ["VN1 n1 0 0"], "VN1", vdd / 2, vdd, tmp_path / "n1",
                        wiring(extracted, "n1") + oxide(extracted, "n1"))

    (output,) = pick(devices, "sg13_lv_pmos", ("n1",), {"z", "vdd"})
    z_charge = charge_time([renamed(output, {"n1": "vss"})] + rails(vdd) + ["VZ z 0 0"], "VZ", 0, 0.9 * vdd,
                           tmp_path / "z", margins.LOAD + wiring(extracted, "z"))
    pull_up = pick(devices, "sg13_lv_pmos", ("n1", "n2"), {"x", "w", "vdd"})
    assert len(pull_up) == 4
    x_charge = charge_time([renamed(words, {"n1": "vss", "n2": "vss"}) for words in pull_up] + rails(vdd) +
                           ["VX x 0 0"], "VX", 0, 0.9 * vdd, tmp_path / "x",
                           wiring(extracted, "x") + oxide(extracted, "x"))

    for name, measured, hand in (("Z", slow_z.z, 2 * fight + z_charge), ("X", slow_x.x, 2 * fight + x_charge)):
        ratio = measured / hand
        assert HAND_BAND[0] < ratio < HAND_BAND[1], (
            f"{name} {measured * 1e12:.1f} ps, hand calculation {hand * 1e12:.1f} ps (N1 {fight * 1e12:.1f} ps)")
