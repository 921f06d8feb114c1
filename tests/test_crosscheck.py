"""Cross-checks of the figures that signoff does not re-simulate: the kit's Liberty, a hand calculation, a second run."""

import math
import os
from pathlib import Path

import pytest

from flightcells import characterise, comparison, grid, measure, ngspice
from flightcells.liberty_read import Leakage

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "comparison"
KIT_CELL = "sg13g2_and2_1"
EPSILON_0 = 8.8541878128e-12

DELAY_LIMIT = 0.10
LEAKAGE_LIMIT = 0.15
CAPACITANCE_LIMIT = 0.15
HAND_LIMIT = 0.20
ENERGY_LIMIT = 0.10


def deviation(value, reference):
    """value / reference - 1, for two finite figures and a positive reference."""
    for figure in (value, reference):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise ValueError(f"{figure!r} is not a finite figure")
    if reference <= 0:
        raise ValueError(f"a reference of {reference!r} can't be compared with")
    return value / reference - 1


def within(value, reference, limit):
    return abs(deviation(value, reference)) <= limit


@pytest.fixture(scope="module")
def typical():
    return grid.corner("tt")


@pytest.fixture(scope="module")
def kit(typical):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT must be set to read the kit's Liberty")
    return comparison.kit_liberty(typical, os.environ["PDK_ROOT"]).cell(KIT_CELL)


@pytest.fixture(scope="module")
def and2(typical):
    """Our results of the kit's and2_1, which the Makefile writes before pytest."""
    return comparison.read(RESULTS, typical, KIT_CELL)


# the tolerance

@pytest.mark.parametrize("value, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_a_figure_just_past_its_limit_misses(value, passes):
    assert within(value, 1.0, 0.10) is passes


@pytest.mark.parametrize("value, reference", [(math.nan, 1.0), (1.0, 0.0), (1.0, -2.0), (None, 1.0), (1.0, "1")])
def test_a_garbled_figure_can_not_be_compared(value, reference):
    with pytest.raises(ValueError):
        deviation(value, reference)


# delay against the kit's Liberty

DELAY_TABLES = (("cell_rise", "rise", "delay_ns"), ("cell_fall", "fall", "delay_ns"),
                ("rise_transition", "rise", "transition_ns"), ("fall_transition", "fall", "transition_ns"))


def delay_pairs(results, view, pin="A"):
    """Ours and the kit's figure of each delay table from pin, at the stated point."""
    point = (grid.STATED_TRANSITION_NS, grid.STATED_LOAD_PF)
    return {kind: (comparison.arc_figure(results, pin, edge, table), view.table("X", pin, kind).at(*point))
            for kind, edge, table in DELAY_TABLES}


def test_kit_delay_matches_the_kit_liberty(and2, kit):
    for output in ("rise", "fall"):
        assert [arc["input"] for arc in comparison.arcs_of(and2, "A", output)] == [output]
    pairs = delay_pairs(and2, kit)
    misses = {kind: f"{ours * 1e3:.1f} ps against {theirs * 1e3:.1f} ps"
              for kind, (ours, theirs) in pairs.items() if not within(ours, theirs, DELAY_LIMIT)}
    assert not misses, f"A to X of {KIT_CELL} at the stated point: {misses}"


def test_kit_delay_check_sees_swapped_edges(and2, kit):
    pairs = delay_pairs(and2, kit)
    swapped = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
               "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    assert not all(within(pairs[kind][0], pairs[other][1], DELAY_LIMIT) for kind, other in swapped.items())


def test_kit_delay_of_a_missing_arc_fails(and2, kit):
    results = dict(and2, arcs=[arc for arc in and2["arcs"] if arc["output"] != "fall"])
    with pytest.raises(comparison.ComparisonError, match="no arc from A with a fall output"):
        delay_pairs(results, kit)


def test_kit_delay_of_missing_results_fails(tmp_path, typical):
    with pytest.raises(comparison.ComparisonError, match="can't read"):
        comparison.read(tmp_path, typical, KIT_CELL)


# leakage per state against the kit's Liberty

def when_values(text, inputs):
    """Input values of a conjunction such as "A&!B"; terms on other pins are left to the caller."""
    values, others = {}, []
    for term in text.split("&"):
        term = term.strip()
        pin = term[1:] if term.startswith("!") else term
        if not pin.isidentifier():
            raise ValueError(f"can't read the term {term!r} of {text!r}")
        if pin in values:
            raise ValueError(f"{text!r} names {pin} twice")
        if pin in inputs:
            values[pin] = 0 if term.startswith("!") else 1
        else:
            others.append((pin, 0 if term.startswith("!") else 1))
    if set(values) != set(inputs):
        raise ValueError(f"{text!r} does not give every input of {', '.join(inputs)}")
    return tuple(values[pin] for pin in inputs), others


def leakage_pairs(results, view, source=None):
    """Ours and the kit's leakage (pW) of each state, by the input values; source picks one source only."""
    inputs = tuple(results["inputs"])
    function = characterise.kit_cell(results["cell"]).function
    theirs = {}
    for state in view.leakage():
        values, others = when_values(state.when, inputs)
        z = int(characterise.evaluate(function, dict(zip(inputs, values))))
        if any(pin != results["output"] or value != z for pin, value in others):
            raise ValueError(f"{view.name}: the state {state.when!r} can't hold")
        if values in theirs:
            raise ValueError(f"{view.name} gives the state {state.when!r} twice")
        theirs[values] = state.value
    ours = {}
    for state in results["leakage"]:
        values = tuple(state["inputs"][pin] for pin in inputs)
        ours[values] = state["sources_pw"][source] if source else state["power_pw"]
    if set(ours) != set(theirs):
        raise ValueError(f"{results['cell']}: our states and the kit's differ")
    return {values: (ours[values], theirs[values]) for values in theirs}


def test_leakage_per_state_matches_the_kit_liberty(and2, kit):
    pairs = leakage_pairs(and2, kit)
    assert len(pairs) == 4
    misses = {values: f"{ours:.1f} pW against {theirs:.1f} pW" for values, (ours, theirs) in pairs.items()
              if not within(ours, theirs, LEAKAGE_LIMIT)}
    assert not misses, f"{KIT_CELL} leakage at tt, by A B: {misses}"


def test_leakage_from_vdd_alone_misses(and2, kit):
    ours, theirs = leakage_pairs(and2, kit, source="VDD")[(1, 1)]
    assert not within(ours, theirs, LEAKAGE_LIMIT)


def test_leakage_check_sees_states_out_of_order(and2, kit):
    pairs = leakage_pairs(and2, kit)
    states = sorted(pairs)
    for shift in range(1, len(states)):
        assert not all(within(pairs[states[k]][0], pairs[states[(k + shift) % len(states)]][1], LEAKAGE_LIMIT)
                       for k in range(len(states)))


@pytest.mark.parametrize("text, inputs", [("A&", ("A",)), ("A&A", ("A",)), ("A", ("A", "B")), ("A|B", ("A", "B"))])
def test_a_garbled_when_fails(text, inputs):
    with pytest.raises(ValueError):
        when_values(text, inputs)


def test_a_when_that_names_the_output_is_read():
    assert when_values("A&!Y", ("A",)) == ((1,), [("Y", 0)])


class StandIn:
    """A kit cell's view that gives only its leakage states."""

    def __init__(self, *states):
        self.name = "stand_in"
        self.states = [Leakage(when, value) for when, value in states]

    def leakage(self):
        return self.states


@pytest.mark.parametrize("states, message", [
    ((("A&B&!X", 177.0), ("!A&B", 137.0), ("A&!B", 117.0), ("!A&!B", 119.0)), "can't hold"),
    ((("A&B", 177.0), ("B&A", 137.0), ("A&!B", 117.0), ("!A&!B", 119.0)), "twice"),
    ((("A&B", 177.0), ("!A&B", 137.0), ("A&!B", 117.0)), "differ"),
])
def test_kit_leakage_states_that_can_not_be_matched_fail(and2, states, message):
    with pytest.raises(ValueError, match=message):
        leakage_pairs(and2, StandIn(*states))


def test_leakage_of_states_that_differ_fails(and2, kit):
    results = dict(and2, leakage=and2["leakage"][1:])
    with pytest.raises(ValueError, match="differ"):
        leakage_pairs(results, kit)


# pin capacitance against the kit's Liberty

def test_pin_capacitance_matches_the_kit_liberty(and2, kit):
    misses = {}
    for pin in and2["inputs"]:
        ours, theirs = and2["capacitance_pf"][pin]["all"], kit.capacitance(pin)
        if not within(ours, theirs, CAPACITANCE_LIMIT):
            misses[pin] = f"{ours * 1e3:.2f} fF against {theirs * 1e3:.2f} fF"
    assert not misses, f"{KIT_CELL} pin capacitance at tt: {misses}"


# pin capacitance against a hand calculation

# oxide thickness (toxo) of the kit's lv model cards at tt
OXIDE_M = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}

# a threshold is the gate voltage at which the drain draws this current a square
THRESHOLD_CURRENT = 100e-9
THRESHOLD_DRAIN = 0.05


def elements(path, name):
    """Element lines of one .subckt, as words."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends" and inside:
            return found
        elif inside:
            found.append(words)
    raise ValueError(f"{path} has no whole .subckt {name}")


def size(words, key):
    for word in words:
        if word.lower().startswith(f"{key}="):
            text = word.split("=", 1)[1].lower()
            scale = 1e-6 if text.endswith("u") else 1.0
            return float(text.rstrip("u")) * scale
    raise ValueError(f"{' '.join(words)} has no {key}")


def gates(netlist, name, pin):
    """(model, w, l, words) of each device whose gate is pin."""
    found = []
    for words in elements(netlist, name):
        if words[0][0].lower() in "xm" and len(words) > 5 and words[2] == pin:
            if words[5] not in OXIDE_M:
                raise ValueError(f"no oxide thickness of {words[5]}")
            found.append((words[5], size(words, "w"), size(words, "l"), words))
    if not found:
        raise ValueError(f"no gate on {pin} in {netlist}")
    return found


def wiring(netlist, name, pin, output):
    """Wiring capacitance (F) on pin, with its coupling to the output counted twice."""
    total = 0.0
    for words in elements(netlist, name):
        if words[0][0].lower() == "c" and pin in words[1:3]:
            if len(words) < 4:
                raise ValueError(f"can't read {' '.join(words)}")
            other = words[2] if words[1] == pin else words[1]
            total += float(words[3]) * (2 if other == output else 1)
    return total


def thresholds(devices, corner, folder):
    """Threshold (V) of each device alone, by a DC sweep at the corner."""
    lines = [f"* thresholds of {len(devices)} devices at {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}",
             ".options num_threads=1", f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}"]
    control = []
    for number, (model, width, length, words) in enumerate(devices):
        current = THRESHOLD_CURRENT * width / length
        params = " ".join(word for word in words[6:])
        if model.endswith("nmos"):
            lines += [f"x{number} d{number} g{number} 0 0 {model} {params}",
                      f"vd{number} d{number} 0 {THRESHOLD_DRAIN:g}", f"vg{number} g{number} 0 0"]
            control += [f"dc vg{number} 0 {corner.vdd:g} 0.001",
                        f"meas dc gate{number} find v(g{number}) when i(vd{number})={-current:.6g}",
                        f"let threshold{number} = gate{number}", f"print threshold{number}"]
        else:
            lines += [f"x{number} d{number} g{number} vdd vdd {model} {params}",
                      f"vd{number} d{number} 0 {corner.vdd - THRESHOLD_DRAIN:g}",
                      f"vg{number} g{number} 0 {corner.vdd:g}"]
            control += [f"dc vg{number} {corner.vdd:g} 0 -0.001",
                        f"meas dc gate{number} find v(g{number}) when i(vd{number})={current:.6g}",
                        f"let threshold{number} = {corner.vdd:g} - gate{number}", f"print threshold{number}"]
    deck = "\n".join(lines + [".control", *control, "quit", ".endc", ".end", ""])
    output = ngspice.run(folder, deck)
    names = [f"threshold{number}" for number in range(len(devices))]
    return list(ngspice.figures(output, names).values())


def hand_capacitance(netlist, name, pin, output, corner, folder):
    """Cox W L of each gate on pin over the part of the swing above its threshold, plus the wiring."""
    devices = gates(netlist, name, pin)
    total = wiring(netlist, name, pin, output)
    for (model, width, length, _), threshold in zip(devices, thresholds(devices, corner, folder)):
        if not 0 < threshold < corner.vdd:
            raise ValueError(f"{model} of {name}: a threshold of {threshold:.3g} V")
        oxide = 3.9 * EPSILON_0 / OXIDE_M[model]
        total += oxide * width * length * (1 - threshold / corner.vdd)
    return total


def test_inverter_pin_capacitance_matches_a_hand_calculation(tmp_path, typical):
    netlist = EXTRACTED / "fc_inv_1.spice"
    hand = hand_capacitance(netlist, "fc_inv_1", "A", "Z", typical, tmp_path)
    ours = comparison.read(RESULTS, typical, "fc_inv_1")["capacitance_pf"]["A"]["all"] * 1e-12
    assert within(ours, hand, HAND_LIMIT), f"fc_inv_1 A: {ours * 1e15:.2f} fF against {hand * 1e15:.2f} fF from the hand calculation"
    assert not within(2 * ours, hand, HAND_LIMIT) and not within(ours / 2, hand, HAND_LIMIT)


def test_hand_calculation_takes_both_devices_of_the_inverter(tmp_path, typical):
    devices = gates(EXTRACTED / "fc_inv_1.spice", "fc_inv_1", "A")
    assert sorted(model for model, *_ in devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert all(0.3 < value < 0.6 for value in thresholds(devices, typical, tmp_path))


def test_wiring_counts_the_output_coupling_twice():
    assert wiring(CASES / "wiring.spice", "gate", "A", "Z") == pytest.approx(1e-16 + 2 * 3e-16)


@pytest.mark.parametrize("name, pin, message", [("gate", "B", "no gate on B"), ("nokit", "A", "no whole"),
                                                ("open", "A", "no whole"), ("odd", "A", "no oxide")])
def test_a_netlist_without_the_gate_fails(name, pin, message):
    with pytest.raises(ValueError, match=message):
        gates(CASES / "wiring.spice", name, pin)


def test_a_missing_netlist_fails():
    with pytest.raises(ValueError, match="can't read"):
        gates(CASES / "missing.spice", "gate", "A")


# energy per arc against a second simulation

# The second run reaches each held state by moving the inputs and resting,
# where the characteriser starts from settled node voltages, and it takes
# leakage out as the settled current at the end of each window.
SIDE_AT = 0.1e-6
DATA_AT = 20e-6
NULL_SIDE_AT = 22e-6
NULL_AT = 42e-6
WINDOW = 1e-6
BEFORE = 1e-9
SETTLED = 100e-9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def waves_deck(netlist, name, corner, load, ramp):
    """A deck of B rising, A rising (DATA), B falling and A falling (NULL), with rests between."""
    vdd = corner.vdd
    a = [(0, 0), (DATA_AT, 0), (DATA_AT + ramp, vdd), (NULL_AT, vdd), (NULL_AT + ramp, 0)]
    b = [(0, 0), (SIDE_AT, 0), (SIDE_AT + ramp, vdd), (NULL_SIDE_AT, vdd), (NULL_SIDE_AT + ramp, 0)]
    ports = " ".join(port.lower() for port in characterise.subckt_ports(netlist, name))
    return "\n".join([
        f"* {name} one DATA and one NULL wave at {corner.name}, {load * 1e15:g} fF",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".options num_threads=1",
        ".options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16",
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"xcell {ports} {name}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"va a 0 {pwl(a)}",
        f"vb b 0 {pwl(b)}",
        f"cload z 0 {load:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(a) v(b) v(z) i(vdd)",
        f"tran 1n {NULL_AT + WINDOW + 10e-9:.9g} 0 20n",
        "wrdata wave.txt v(a) v(b) v(z) i(vdd)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def window_energy(times, drawn, start, stop, vdd):
    """Supply energy (J) from start to stop, less the settled current at stop over the window."""
    charge = measure.integral(times, drawn, start, stop)
    settled = measure.integral(times, drawn, stop - SETTLED, stop) / SETTLED
    return vdd * (charge - settled * (stop - start))


def arc_deviation(characterised, window, load, vdd, output_rising):
    """An arc's energy against its window, less CV^2 where the output rises."""
    return deviation(characterised, window - (load * vdd ** 2 if output_rising else 0.0))


def test_window_energy_of_a_pulse_over_leakage():
    times = [k * 1e-9 for k in range(2001)]
    drawn = [1e-10 + (1e-4 if 100 <= k < 110 else 0.0) for k in range(2001)]
    assert window_energy(times, drawn, 50e-9, 1500e-9, 1.2) == pytest.approx(1.2 * 1e-4 * 10e-9, rel=0.02)
    with pytest.raises(measure.MeasureError):
        window_energy(times, drawn, 50e-9, 2500e-9, 1.2)


@pytest.mark.parametrize("characterised, window, rising, passes", [
    (1.0999, 1.0, False, True), (1.1001, 1.0, False, False), (0.8999, 1.0, False, False),
    (1.0999, 1.432, True, True), (1.1001, 1.432, True, False), (0.8999, 1.432, True, False),
    (1.0, 1.432, False, False), (1.0, 1.0, True, False),
])
def test_arc_energy_just_past_its_limit_misses(characterised, window, rising, passes):
    assert (abs(arc_deviation(characterised, window, 0.3, 1.2, rising)) <= ENERGY_LIMIT) is passes


def wave_energies(netlist, name, corner, load, ramp, folder):
    ngspice.run(folder, waves_deck(netlist, name, corner, load, ramp))
    wave = ngspice.waveform(Path(folder) / "wave.txt")
    times, output = wave["time"], wave["v(z)"]
    drawn = [-current for current in wave["i(vdd)"]]
    held = next((k for k, t in enumerate(times) if t > NULL_AT - BEFORE), len(times))
    measure.edge(times[:held], output[:held], corner.vdd, True, DATA_AT)
    measure.edge(times, output, corner.vdd, False, NULL_AT)
    data = window_energy(times, drawn, DATA_AT - BEFORE, DATA_AT + WINDOW, corner.vdd)
    null = window_energy(times, drawn, NULL_AT - BEFORE, NULL_AT + WINDOW, corner.vdd)
    return data, null


@pytest.mark.parametrize("load_index", [0, len(grid.LOADS_PF) - 1])
def test_arc_energy_matches_the_data_and_null_waves(tmp_path, typical, load_index):
    results = comparison.read(RESULTS, typical, "fc_th22_1")
    i = grid.TRANSITIONS_NS.index(grid.STATED_TRANSITION_NS)
    arcs = {}
    for output, when in (("rise", "B"), ("fall", "!B")):
        found = comparison.arcs_of(results, "A", output)
        assert len(found) == 1 and found[0]["input"] == output and found[0]["when"] == when
        arcs[output] = found[0]["energy_pj"][i][load_index] * 1e-12
    load = grid.LOADS_PF[load_index] * 1e-12
    data, null = wave_energies(EXTRACTED / "fc_th22_1.spice", "fc_th22_1", typical, load,
                               characterise.ramp_of(grid.STATED_TRANSITION_NS), tmp_path)
    vdd = typical.vdd
    rise = arc_deviation(arcs["rise"], data, load, vdd, True)
    fall = arc_deviation(arcs["fall"], null, load, vdd, False)
    report = (f"at {load * 1e15:g} fF: rising arc {arcs['rise'] * 1e15:.2f} fJ against "
              f"{(data - load * vdd ** 2) * 1e15:.2f} fJ, falling arc {arcs['fall'] * 1e15:.2f} fJ against "
              f"{null * 1e15:.2f} fJ")
    assert abs(rise) <= ENERGY_LIMIT and abs(fall) <= ENERGY_LIMIT, report

    # the same figures with the edges swapped miss
    assert max(abs(arc_deviation(arcs["fall"], data, load, vdd, True)),
               abs(arc_deviation(arcs["rise"], null, load, vdd, False))) > ENERGY_LIMIT, report
    if load_index:
        # and so do they with CV^2 taken from the falling arc instead
        cv2 = load * vdd ** 2
        assert max(abs(arc_deviation(arcs["rise"] + cv2, data, load, vdd, True)),
                   abs(arc_deviation(arcs["fall"] - cv2, null, load, vdd, False))) > ENERGY_LIMIT, report


def test_a_wave_that_never_switches_fails(tmp_path, typical):
    with pytest.raises(measure.MeasureError):
        wave_energies(CASES / "stuck.spice", "stuck", typical, 1e-15, 0.29e-9, tmp_path)
