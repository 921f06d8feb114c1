"""Characterises extracted cells in ngspice for the Liberty files.

The held states run first: each is reached from a rail state that the cell can
hold only one way and rests until every node has settled, which gives the
leakage from every source and the node voltages. Each timing arc then gets one
deck a corner for every side state in which its pin makes its output edge, with
one tran a grid point, starting from that state's voltages as nodesets, so that
its operating point is the held state itself. Every side state becomes an arc
of its own, whose `when` names that state. STA takes the greatest of an input's
arcs, so its tables cover whichever side state is slowest at each point. The
waveforms are measured in Python, and each cell and corner gets one JSON file
of results.
"""

import argparse
import itertools
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import grid, library, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
SUPPLIES = ("VDD", "VSS")
FORMAT = 2

# A run starts either from a held state whose node voltages are known, or from
# a rail state: then the side inputs move first and the cell rests before the
# arc's pin moves. The rest is long because nodes between two off devices drift
# for microseconds, and the delay and slew out of a held state depend on them.
SETTLED_EDGE_AT = 50e-12
PREPARE_AT = 50e-12
PREPARE_RAMP = 20e-12
EDGE_AT = 20e-6

# after the pin's ramp a point runs on for a microsecond, so that the energy
# takes in the slow settling of those nodes too
TAIL = 1e-6

# input ramp of the capacitance runs, with the least load on the output
CAPACITANCE_TRANSITION_NS = grid.TRANSITIONS_NS[-1]

# held states settle for this long before their supply currents are read,
# because nodes between two off devices drift slowly
LEAKAGE_HOLD = 200e-6
LEAKAGE_SHARE = 0.2

# A tight truncation error sets the steps, and the ramps' corners restart them
# small, so the longest step can be a share of the whole run.
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16 trtol=0.15"
STEPS = 50

# the kit cells that the comparison with the kit runs through this characteriser
KIT_FUNCTIONS = {
    "sg13g2_inv_1": (("A",), "Y", "!A"),
    "sg13g2_and2_1": (("A", "B"), "X", "A&B"),
    "sg13g2_or2_1": (("A", "B"), "X", "A|B"),
}


class CharacteriseError(ValueError):
    pass


# cells and their logic

@dataclass(frozen=True)
class KitCell:
    """A combinational cell of the kit, by its pins and Liberty-style function."""
    name: str
    inputs: tuple
    output: str
    function: str
    kind: str = "combinational"

    @property
    def outputs(self):
        return (self.output,)

    def next_z(self, values, z):
        return int(evaluate(self.function, dict(zip(self.inputs, values))))


def kit_cell(name):
    try:
        inputs, output, function = KIT_FUNCTIONS[name]
    except KeyError:
        raise CharacteriseError(f"no kit cell named {name!r} is known to the characteriser") from None
    return KitCell(name, inputs, output, function)


TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|*+()]))")


def evaluate(function, values):
    """Value of a function in Liberty's notation (!, & or *, | or +, parentheses)."""
    tokens, position = [], 0
    text = function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacteriseError(f"can't read {function!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    tokens.append(None)
    index = 0

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def either():
        value = both()
        while tokens[index] in ("|", "+"):
            take()
            value = both() or value
        return value

    def both():
        value = single()
        while tokens[index] in ("&", "*"):
            take()
            value = single() and value
        return value

    def single():
        token = take()
        if token == "!":
            return not single()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacteriseError(f"unbalanced parentheses in {function!r}")
            return value
        if token is None or token in "&|*+)":
            raise CharacteriseError(f"{function!r} is cut short or garbled")
        if token not in values:
            raise CharacteriseError(f"{function!r} names {token}, which is not an input")
        return bool(values[token])

    value = either()
    if tokens[index] is not None:
        raise CharacteriseError(f"{function!r} has {tokens[index]!r} left over")
    return value


def output_of(cell):
    if len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name} has {len(cell.outputs)} outputs; the characteriser takes one")
    return cell.outputs[0]


@dataclass(frozen=True)
class State:
    values: tuple       # one per input, 0 or 1
    z: int


@dataclass(frozen=True)
class Arc:
    pin: str
    input_rising: bool
    output_rising: bool

    @property
    def name(self):
        return f"{self.pin}-{'rise' if self.input_rising else 'fall'}"


def stable(cell, values, z):
    return cell.next_z(values, z) == z


def held(cell, values):
    """True where the inputs leave the output as it was."""
    return stable(cell, values, 0) and stable(cell, values, 1)


def states(cell):
    """Every input vector with each output value that it keeps."""
    found = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        found += [State(values, z) for z in (0, 1) if stable(cell, values, z)]
    return found


def origin(cell, state):
    """A rail vector that holds state.z and no other output, and that state.values keeps at it.

    The output then stays put while the side inputs move, so their settling
    time does not depend on the load.
    """
    for rail in (state.z, 1 - state.z):
        values = (rail,) * len(cell.inputs)
        outputs = [z for z in (0, 1) if stable(cell, values, z)]
        if outputs == [state.z] and cell.next_z(state.values, state.z) == state.z:
            return State(values, state.z)
    raise CharacteriseError(f"{cell.name}: no rail state holds {output_of(cell)}={state.z} "
                            f"on the way to {condition(cell, state.values)}")


def condition(cell, values, skip=None, z=None):
    """A `when` over the inputs (less skip), with the output's value where z is given."""
    terms = [pin if value else f"!{pin}" for pin, value in zip(cell.inputs, values) if pin != skip]
    if z is not None:
        terms.append(output_of(cell) if z else f"!{output_of(cell)}")
    return "&".join(terms) or None


def arcs(cell):
    """Each arc with the states before its edge that make the output switch."""
    found = {}
    for index, pin in enumerate(cell.inputs):
        for state in states(cell):
            after = list(state.values)
            after[index] = 1 - after[index]
            z = cell.next_z(tuple(after), state.z)
            if z != state.z:
                arc = Arc(pin, state.values[index] == 0, z == 1)
                found.setdefault(arc, []).append(state)
    return found


def capacitance_cases(cell):
    """Each input edge from each side state, reached from the rail the edge starts at."""
    cases = []
    for index, pin in enumerate(cell.inputs):
        for rising in (True, False):
            start = 0 if rising else 1
            rail = (start,) * len(cell.inputs)
            outputs = [z for z in (0, 1) if stable(cell, rail, z)]
            if len(outputs) != 1:
                raise CharacteriseError(f"{cell.name}: the rail state {rail} holds either output")
            others = [i for i in range(len(cell.inputs)) if i != index]
            for side in itertools.product((0, 1), repeat=len(others)):
                values = [start] * len(cell.inputs)
                for i, value in zip(others, side):
                    values[i] = value
                values = tuple(values)
                cases.append((pin, rising, State(values, cell.next_z(values, outputs[0]))))
    return cases


# netlists and decks

def _subckt(path, name):
    """Port words and body lines of one .subckt, with + continuations joined."""
    try:
        lines = ngspice.netlist_lines(path)
    except ngspice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for other in lines[number + 1:]:
                if other.split()[:1] and other.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(other)
            raise CharacteriseError(f"{path}: .subckt {name} has no .ends")
    raise CharacteriseError(f"{path} has no .subckt {name}")


def subckt_ports(path, name):
    """Port order of the .subckt line of an extracted netlist."""
    return [word for word in _subckt(path, name)[0] if "=" not in word]


# terminals of each element kind in a flat extracted netlist
TERMINALS = {"x": 4, "m": 4, "c": 2, "r": 2}


def internal_nodes(path, name):
    """Nodes of a .subckt that are not its ports, in the order they first appear."""
    ports = {port.lower() for port in subckt_ports(path, name)}
    found = []
    for line in _subckt(path, name)[1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        count = TERMINALS.get(words[0][0].lower())
        if count is None or len(words) <= count:
            raise CharacteriseError(f"{path}: can't read the element line {line.strip()!r}")
        for node in words[1:count + 1]:
            node = node.lower()
            if node not in ports and node not in found and node != "0":
                found.append(node)
    return found


def nets(cell, ports):
    known = set(cell.inputs) | {output_of(cell)} | set(SUPPLIES)
    strange = [port for port in ports if port not in known]
    missing = sorted(known - set(ports))
    if strange or missing:
        raise CharacteriseError(f"{cell.name}: the netlist's ports {' '.join(ports)} do not match "
                                f"the cell's pins ({' '.join(strange + missing)})")
    return [port.lower() for port in ports]


@dataclass(frozen=True)
class Stimulus:
    """One tran: the inputs go from start to before, then pin moves over ramp.

    With settled node voltages the run starts in the held state itself, and
    start must equal before.
    """
    start: tuple
    before: tuple
    pin: str | None
    ramp: float
    load: float
    settled: tuple = ()         # (node, voltage) pairs of the held state

    def __post_init__(self):
        if self.settled and self.start != self.before:
            raise CharacteriseError("a run from a settled state can't move its side inputs first")

    @property
    def edge_at(self):
        return SETTLED_EDGE_AT if self.settled else EDGE_AT

    @property
    def stop(self):
        if self.pin is None:
            return LEAKAGE_HOLD
        return self.edge_at + self.ramp + TAIL

    def waves(self, cell, vdd):
        found = {}
        for index, name in enumerate(cell.inputs):
            first, second = self.start[index] * vdd, self.before[index] * vdd
            points = [(0.0, first)]
            if first != second:
                points += [(PREPARE_AT, first), (PREPARE_AT + PREPARE_RAMP, second)]
            if name == self.pin:
                points += [(self.edge_at, second), (self.edge_at + self.ramp, vdd - second)]
            found[name] = points
        return found


def ramp_of(transition_ns):
    """0-100% time in s of a linear ramp whose 20-80% time is the given transition."""
    return transition_ns * 1e-9 / grid.RAMP_SHARE


def source(pin):
    return f"vpin_{pin.lower()}"


def node_vectors(cell, netlist):
    return [f"v(xcell.{node})" for node in internal_nodes(netlist, cell.name)]


def deck(cell, netlist, corner, title, stimuli, names, nodes=False):
    """A deck that runs each stimulus as its own tran and writes its waveform to names[i].

    With nodes, the waveforms hold every internal node of the cell too.
    """
    ports = subckt_ports(netlist, cell.name)
    output = output_of(cell).lower()
    vectors = ([f"v({pin.lower()})" for pin in cell.inputs] + [f"v({output})", "i(vsupply)"]
               + [f"i({source(pin)})" for pin in cell.inputs])
    if nodes:
        vectors += node_vectors(cell, netlist)
    settled = {stimulus.settled for stimulus in stimuli}
    if len(settled) != 1:
        raise CharacteriseError("the runs of one deck must share their settled state")
    settled = settled.pop()
    lines = [
        f"* {cell.name} {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".options num_threads=1",
        OPTIONS,
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"xcell {' '.join(nets(cell, ports))} {cell.name}",
        f"vsupply vdd 0 {corner.vdd:g}",
        "vground vss 0 0",
        *(f"{source(pin)} {pin.lower()} 0 0" for pin in cell.inputs),
        f"cload {output} 0 1f",
        *([".nodeset " + " ".join(f"v({node})={voltage:.9g}" for node, voltage in settled)] if settled else []),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(vectors),
    ]
    for stimulus, name in zip(stimuli, names):
        for pin, points in stimulus.waves(cell, corner.vdd).items():
            pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
            lines.append(f"alter @{source(pin)}[pwl] = [ {pairs} ]")
        step = stimulus.stop / STEPS
        lines += [
            f"alter cload = {stimulus.load:.6g}",
            f"tran {step:.6g} {stimulus.stop:.9g} 0 {step:.6g}",
            f"wrdata {name} " + " ".join(vectors),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cell, netlist, corner, folder, title, stimuli, nodes=False):
    """Runs the stimuli in one ngspice start; returns their waveforms as named columns."""
    names = [f"point{number}.txt" for number in range(len(stimuli))]
    ngspice.run(folder, deck(cell, netlist, corner, title, stimuli, names, nodes))
    waves = []
    for name in names:
        path = Path(folder) / name
        columns = ngspice.waveform(path)
        path.unlink()
        if "time" not in columns:
            raise measure.MeasureError(f"{path} has no time column")
        waves.append(columns)
    return waves


# measurements of one run

def timing_point(cell, corner, arc, stimulus, wave):
    """Delay (s), transition (s) and energy (J) of one arc at one grid point."""
    output = output_of(cell).lower()
    times = wave["time"]
    if times[-1] < stimulus.stop * (1 - 1e-9):
        raise measure.MeasureError(f"the run stopped at {times[-1]:.6g} s, before {stimulus.stop:.6g} s")
    driven = wave[f"v({arc.pin.lower()})"]
    edge_at = stimulus.edge_at
    crossed = measure.edge(times, wave[f"v({output})"], corner.vdd, arc.output_rising, edge_at)
    delay, slew = measure.delay_and_slew(times, driven, wave[f"v({output})"],
                                         corner.vdd, arc.input_rising, arc.output_rising, edge_at)

    # leakage of the state before the edge up to the output's crossing, and of the one after it
    drawn = [-current for current in wave["i(vsupply)"]]
    charge = measure.integral(times, drawn, edge_at, times[-1])
    leak = (measure.value_at(times, drawn, edge_at) * (crossed[1] - edge_at)
            + drawn[-1] * (times[-1] - crossed[1]))
    energy = corner.vdd * (charge - leak)
    if arc.output_rising:
        energy -= stimulus.load * corner.vdd ** 2
    return delay, slew, energy


def pin_charge(corner, pin, rising, stimulus, wave):
    """Charge over swing (F) of one input edge."""
    current = wave[f"i({source(pin)})"]
    charge = measure.integral(wave["time"], current, stimulus.edge_at, stimulus.edge_at + stimulus.ramp)
    capacitance = (-charge if rising else charge) / corner.vdd
    if capacitance <= 0:
        raise measure.MeasureError(f"pin {pin} drew a charge of {charge:.4g} C against its edge")
    return capacitance


def state_power(cell, corner, state, wave):
    """Mean power (W) from each source over the end of a held state, and its node voltages."""
    times = wave["time"]
    start = times[-1] * (1 - LEAKAGE_SHARE)
    levels = {"VDD": ("i(vsupply)", corner.vdd)}
    for pin, value in zip(cell.inputs, state.values):
        levels[pin] = (f"i({source(pin)})", value * corner.vdd)
    powers = {}
    for name, (vector, level) in levels.items():
        mean = measure.integral(times, wave[vector], start, times[-1]) / (times[-1] - start)
        powers[name] = -mean * level
    output = wave[f"v({output_of(cell).lower()})"][-1]
    if abs(output - state.z * corner.vdd) > measure.RAIL_BAND * corner.vdd:
        raise measure.MeasureError(f"{cell.name} in {condition(cell, state.values)} should hold "
                                   f"{output_of(cell)}={state.z} but it is at {output:.4g} V")
    nodes = [vector for vector in wave if vector.startswith("v(xcell.")]
    settled = tuple((vector[2:-1], wave[vector][-1]) for vector in nodes)
    return powers, settled + ((output_of(cell).lower(), output),)


# jobs

def grid_points():
    return [(i, j) for i in range(len(grid.TRANSITIONS_NS)) for j in range(len(grid.LOADS_PF))]


def timing_stimulus(cell, arc, state, transition_ns, load_pf, settled=()):
    """A run of one arc at one grid point, from the held state or by way of a rail state."""
    ramp = ramp_of(transition_ns)
    start = state.values if settled else origin(cell, state).values
    return Stimulus(start, state.values, arc.pin, ramp, load_pf * 1e-12, settled)


def arc_when(cell, arc, state, count):
    """The `when` of an arc from one of its count side states: none for a combinational cell's only one."""
    if cell.kind != "threshold" and count == 1:
        return None
    return condition(cell, state.values, skip=arc.pin)


def arc_tables(cell, netlist, corner, folder, arc, state, points, settled=()):
    """Delay, transition and energy at each (transition index, load index) of points."""
    stimuli = [timing_stimulus(cell, arc, state, grid.TRANSITIONS_NS[i], grid.LOADS_PF[j], settled)
               for i, j in points]
    waves = simulate(cell, netlist, corner, folder, f"{arc.name} from {condition(cell, state.values)}", stimuli)
    return [timing_point(cell, corner, arc, stimulus, wave) for stimulus, wave in zip(stimuli, waves, strict=True)]


def arc_task(cell, netlist, corner, folder, arc, state, points, settled):
    """Figures of one arc from one side state at every point, run from the state's settled voltages.

    settled maps each held state to its node voltages.
    """
    if state not in settled:
        raise CharacteriseError(f"{cell.name}: no settled voltages of {condition(cell, state.values, z=state.z)}")
    return arc_tables(cell, netlist, corner, folder, arc, state, points, settled[state])


def capacitance_task(cell, netlist, corner, folder):
    """Charge over swing of every input edge from every side state."""
    cases = capacitance_cases(cell)
    ramp = ramp_of(CAPACITANCE_TRANSITION_NS)
    load = grid.LOADS_PF[0] * 1e-12
    stimuli = [Stimulus(origin(cell, state).values, state.values, pin, ramp, load) for pin, rising, state in cases]
    waves = simulate(cell, netlist, corner, folder, "pin capacitance", stimuli)
    return [(pin, rising, state, pin_charge(corner, pin, rising, stimulus, wave))
            for (pin, rising, state), stimulus, wave in zip(cases, stimuli, waves, strict=True)]


def leakage_task(cell, netlist, corner, folder):
    """Power from every source, and the node voltages, of each held state."""
    found = states(cell)
    stimuli = [Stimulus(origin(cell, state).values, state.values, None, 0.0, grid.LOADS_PF[0] * 1e-12)
               for state in found]
    waves = simulate(cell, netlist, corner, folder, "held states", stimuli, nodes=True)
    return [(state, *state_power(cell, corner, state, wave)) for state, wave in zip(found, waves, strict=True)]


class Job:
    """The runs of one cell at one corner, and the assembly of their results.

    The held states run first, because the arcs start from their voltages.
    """

    def __init__(self, cell, netlist, corner, folder, points=None):
        self.cell, self.netlist, self.corner = cell, Path(netlist), corner
        self.folder = Path(folder)
        self.points = list(points or grid_points())
        output_of(cell)
        if not cell.inputs:
            raise CharacteriseError(f"{cell.name} has no input to characterise")
        internal_nodes(self.netlist, cell.name)
        nets(cell, subckt_ports(self.netlist, cell.name))
        self.arcs = arcs(cell)
        if not self.arcs:
            raise CharacteriseError(f"{cell.name}: no input switches the output")

    def first_tasks(self):
        return {("leakage",): lambda: leakage_task(self.cell, self.netlist, self.corner,
                                                   self.folder / "runs" / "leakage")}

    def tasks(self, first):
        """The other runs, given the outcomes of first_tasks; None if those failed."""
        leakage = first[("leakage",)]
        if isinstance(leakage, Exception):
            return None
        settled = {state: voltages for state, powers, voltages in leakage}
        runs = self.folder / "runs"
        found = {}
        for arc, candidates in self.arcs.items():
            for number, state in enumerate(candidates):
                found[("arc", arc, state)] = (lambda arc=arc, state=state, number=number: arc_task(
                    self.cell, self.netlist, self.corner, runs / f"{arc.name}{number}", arc, state,
                    self.points, settled))
        found[("capacitance",)] = lambda: capacitance_task(self.cell, self.netlist, self.corner,
                                                          runs / "capacitance")
        return found

    def assemble(self, outcomes):
        """The results dictionary, from the outcome of each task; any failure raises."""
        failed = [f"{self.cell.name}/{self.corner.name} {' '.join(str(part) for part in key)}: {outcome}"
                  for key, outcome in outcomes.items() if isinstance(outcome, Exception)]
        if failed:
            raise ngspice.SpiceError("; ".join(failed))
        cell, corner = self.cell, self.corner
        results = {
            "format": FORMAT,
            "cell": cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": _relative(self.netlist),
            "inputs": list(cell.inputs),
            "output": output_of(cell),
            "kind": cell.kind,
            "transitions_ns": list(grid.TRANSITIONS_NS),
            "loads_pf": list(grid.LOADS_PF),
            "points": [list(point) for point in self.points],
            "arcs": [],
        }
        for arc, candidates in self.arcs.items():
            for state in candidates:
                figures = outcomes[("arc", arc, state)]
                results["arcs"].append({
                    "pin": arc.pin,
                    "input": "rise" if arc.input_rising else "fall",
                    "output": "rise" if arc.output_rising else "fall",
                    "when": arc_when(cell, arc, state, len(candidates)),
                    "state": condition(cell, state.values, z=state.z),
                    "delay_ns": _table(self.points, [figure[0] * 1e9 for figure in figures]),
                    "transition_ns": _table(self.points, [figure[1] * 1e9 for figure in figures]),
                    "energy_pj": _table(self.points, [figure[2] * 1e12 for figure in figures]),
                })
        capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
        cases = []
        for pin, rising, state, value in outcomes[("capacitance",)]:
            capacitance[pin]["rise" if rising else "fall"].append(value * 1e12)
            cases.append({"pin": pin, "input": "rise" if rising else "fall",
                          "state": condition(cell, state.values, z=state.z), "pf": value * 1e12})
        results["capacitance_pf"] = {
            pin: {"rise": _mean(values["rise"]), "fall": _mean(values["fall"]),
                  "all": _mean(values["rise"] + values["fall"])}
            for pin, values in capacitance.items()}
        results["capacitance_cases"] = cases
        leakage = []
        for state, powers, voltages in outcomes[("leakage",)]:
            z = state.z if held(cell, state.values) else None
            leakage.append({"when": condition(cell, state.values, z=z),
                            "inputs": dict(zip(cell.inputs, state.values)), output_of(cell): state.z,
                            "power_pw": sum(powers.values()) * 1e12,
                            "sources_pw": {name: power * 1e12 for name, power in powers.items()},
                            "nodes_v": dict(voltages)})
        results["leakage"] = leakage
        results["leakage_mean_pw"] = _mean([entry["power_pw"] for entry in leakage])
        return results


def _table(points, values):
    rows = [[None] * len(grid.LOADS_PF) for _ in grid.TRANSITIONS_NS]
    for (i, j), value in zip(points, values, strict=True):
        rows[i][j] = value
    return rows


def _mean(values):
    if not values:
        raise CharacteriseError("no value to average")
    return sum(values) / len(values)


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def run_jobs(jobs, count=None):
    """Runs the tasks of every job in two pools, held states first; returns each job's results."""
    first = {(number, key): task for number, job in enumerate(jobs) for key, task in job.first_tasks().items()}
    outcomes = ngspice.parallel(first, count)
    later = {}
    for number, job in enumerate(jobs):
        tasks = job.tasks({key: outcome for (index, key), outcome in outcomes.items() if index == number})
        for key, task in (tasks or {}).items():
            later[(number, key)] = task
    # arcs first, because they are the longest runs
    later = dict(sorted(later.items(), key=lambda item: item[0][1][0] != "arc"))
    outcomes.update(ngspice.parallel(later, count))
    return [job.assemble({key: outcome for (number, key), outcome in outcomes.items() if number == index})
            for index, job in enumerate(jobs)]


def characterise(cell, netlist, corner, folder, points=None, count=None):
    """Characterises one cell (library.Cell or KitCell) at one grid.Corner; returns the results."""
    return run_jobs([Job(cell, netlist, corner, folder, points)], count)[0]


def write(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")


def read(path):
    """A results file, checked for the parts that the Liberty writer needs."""
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"can't read the results {path}: {error}") from None
    if not isinstance(results, dict) or results.get("format") != FORMAT:
        raise CharacteriseError(f"{path} is not a results file of format {FORMAT}")
    for key in ("cell", "corner", "inputs", "output", "arcs", "capacitance_pf", "leakage"):
        if key not in results:
            raise CharacteriseError(f"{path} lacks {key}")
    return results


def results_path(folder, corner, name):
    return Path(folder) / corner / f"{name}.json"


def subject(name):
    """A library cell or a known kit cell, by name."""
    if name in KIT_FUNCTIONS:
        return kit_cell(name)
    try:
        return library.cell(name)
    except KeyError as error:
        raise CharacteriseError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flightcells.characterise",
                                     description="Characterise extracted cells at every corner.")
    parser.add_argument("folder", help="results go to FOLDER/CORNER/CELL.json")
    parser.add_argument("cells", nargs="*", help="cells to run (default: every listed cell with an input)")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted CELL.spice")
    parser.add_argument("--corners", nargs="*", help="corner names (default: all)")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: one a core)")
    options = parser.parse_args(argv)

    names = options.cells or [cell.name for cell in library.CELLS if cell.inputs]
    chosen = grid.corners()
    if options.corners:
        chosen = [grid.corner(name) for name in options.corners]
    jobs = []
    for corner in chosen:
        for name in names:
            netlist = Path(options.netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"no extracted netlist {netlist}; run make extract first")
            jobs.append(Job(subject(name), netlist, corner, Path(options.folder) / corner.name / name))
    began = time.monotonic()
    for job, results in zip(jobs, run_jobs(jobs, options.workers)):
        write(results, results_path(options.folder, job.corner.name, job.cell.name))
    print(f"characterised {len(names)} cells at {len(chosen)} corners with "
          f"{options.workers or ngspice.workers()} workers in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, grid.GridError, ngspice.SpiceError) as error:
        sys.exit(f"characterise: {error}")
