"""Hold and contention benches of the threshold gates, on their extracted netlists.

The hold bench holds every storage node in every held state and finds, by
bisection on a log scale, the smallest DC current into or out of the node that
leaves the gate flipped once the current has gone. The contention bench raises
each least set of inputs from NULL, the last one at the grid's least transition,
and times Z, and X of a proposed gate, to 90% of VDD with 10 fF on Z. Both run
under signoff as bench commands and print their figures as 'name = number'.
"""

import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from flightcells import crossing, grid, library, ngspice

BENCHES = ("hold", "contention")

LOAD = 10e-15
BAND = 0.1
RAMP = grid.TRANSITIONS_NS[0] * 1e-9 / grid.RAMP_SHARE
STEP = 2e-12
MAX_STEP = 20e-12

# A hold trial is judged by Z's level after the current, not by a time, so
# its quiet stretches may take longer steps. At 500 ps one flip of fcs_th22_1
# at tt stopped with a time step too small.
HOLD_MAX_STEP = 100e-12

# hold: 0.1 uA to 3 mA in 9 steps resolves a current to 2%
LOW = 0.1e-6
HIGH = 3e-3
STEPS = 9

# hold: DATA and the partial inputs get 1 ns each to settle, then the
# current rises, stays, falls, and leaves the gate 1.5 ns to settle
SET_AT = 0.1e-9
PARTIAL_AT = 1.1e-9
CURRENT_AT = 2.0e-9
CURRENT_RAMP = 0.5e-9
SETTLED = 1.5e-9

# The current stays 40 ns, because beyond the keeper's own current it must
# also move the node's charge in that time: C dV / 40 ns is 0.1 uA for 5 fF
# and 0.8 V, where 4 ns read the least hold of fcs_th34w2_1 6% high at ss.
CURRENT_HOLD = 40e-9

# contention: the last input comes 0.9 ns after the others, and Z gets ten
# times the limit to reach 90% of VDD
FIRST_AT = 0.1e-9
LAST_AT = 1.0e-9
WINDOW = 10e-9


# nets of each element that a gate's netlist may hold: the kit's MOS subcircuits,
# wiring capacitors, and the behavioural parts of the tests' stand-in gates
TERMINALS = {"X": 4, "C": 2, "R": 2, "E": 4, "G": 4, "B": 2}


class MarginError(ngspice.SpiceError):
    pass


# the corner

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: tuple           # deck lines for the models and temperature


def corner_from(environ, name=None):
    """A named bench corner, or the one that signoff runs the command at, with the
    model lines that the window benches use too."""
    if name is not None:
        if name not in grid.BENCH_CORNERS:
            raise MarginError(f"no bench corner {name!r}; known are {', '.join(grid.BENCH_CORNERS)}")
        found = name
    else:
        try:
            found = grid.signoff_corner(environ)
        except grid.GridError as error:
            raise MarginError(f"{error}; give --corner outside signoff") from None
    return Corner(crossing.corner_name(found), crossing.corner_of(found).vdd, tuple(crossing.model_lines(found)))


# the gate and its netlist

@dataclass(frozen=True)
class Target:
    cell: library.Cell
    netlist: Path
    ports: tuple            # as the .subckt line spells them
    lines: tuple            # the .subckt line to .ends, continuations joined
    nets: frozenset         # every net of the subcircuit, lower case

    @property
    def name(self):
        return self.cell.name

    @property
    def storage(self):
        return tuple(node.lower() for node in self.cell.storage)


def read(netlist, name):
    """The threshold gate's .subckt, with exactly the library's ports and its storage nets."""
    try:
        cell = library.cell(name)
    except KeyError as error:
        raise MarginError(str(error.args[0])) from None
    if cell.kind != "threshold":
        raise MarginError(f"{name} is no threshold gate")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MarginError(f"no netlist at {netlist}")
    lines = ngspice.netlist_lines(netlist)

    heads = [line.split()[:2] for line in lines]
    start = next((i for i, words in enumerate(heads) if len(words) == 2 and words[0].lower() == ".subckt"
                  and words[1] == name), None)
    if start is None:
        raise MarginError(f"{netlist} has no .subckt {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1]
                and lines[i].split()[0].lower() in (".ends", ".subckt")), None)
    if end is None or lines[end].split()[0].lower() != ".ends":
        raise MarginError(f"{netlist}: .subckt {name} has no .ends")
    body = lines[start:end + 1]

    ports = tuple(itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:",
                                      body[0].split()[2:]))
    wanted = sorted(port.upper() for port in cell.ports)
    if sorted(port.upper() for port in ports) != wanted:
        raise MarginError(f"{netlist}: .subckt {name} has ports {' '.join(ports)}, not {' '.join(cell.ports)}")

    nets, devices = {port.lower() for port in ports}, 0
    for number, line in enumerate(body[1:-1], start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        count = TERMINALS.get(words[0][0].upper())
        if count is None or len(words) < count + 2:
            raise MarginError(f"{netlist}: can't read line {number} of {name}, {line.strip()!r}")
        nets.update(word.lower() for word in words[1:count + 1])
        devices += words[0][0].upper() != "C"
    if not devices:
        raise MarginError(f"{netlist}: {name} holds nothing but capacitors")
    missing = [node for node in cell.storage if node.lower() not in nets]
    if missing:
        raise MarginError(f"{netlist}: {name} has no storage net {', '.join(missing)}")
    return Target(cell, netlist.resolve(), ports, tuple(body), frozenset(nets))


def exposed(target, folder):
    """Copy of the .subckt in folder with its inner storage nets added to its ports.

    Returns the file and the instance line's nets in port order.
    """
    inner = [node for node in target.storage if node not in {port.lower() for port in target.ports}]
    header = target.lines[0].split()
    ends = 2 + len(target.ports)
    lines = [" ".join(header[:ends] + inner + header[ends:]), *target.lines[1:]]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{target.name}.exposed.spice"
    path.write_text(f"* {target.name} from {target.netlist}, storage nets made ports\n" + "\n".join(lines) + "\n")
    return path, [port.lower() for port in target.ports] + inner


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ramps(events, vdd):
    """Source value points of one input from (time of 50% point, rising) pairs."""
    points, level = [(0.0, 0.0)], 0.0
    for at, rising in sorted(events):
        points += [(at - RAMP / 2, level), (at + RAMP / 2, vdd if rising else 0.0)]
        level = vdd if rising else 0.0
    return points


def deck(title, corner, cell_file, nets, target, inputs, body, stop, measures, max_step=MAX_STEP):
    sources = [f"V{port} {port.lower()} 0 {pwl(ramps(inputs.get(port, ()), corner.vdd))}"
               for port in target.cell.inputs]
    return "\n".join([
        f"* {title}",
        *corner.header,
        f'.include "{cell_file}"',
        ".options num_threads=1",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
        *sources,
        f"XCELL {' '.join(nets)} {target.name}",
        f"CLOAD z 0 {LOAD:g}",
        *body,
        f".tran {STEP:g} {stop:.6g} 0 {max_step:g}",
        *measures,
        ".end",
        "",
    ])


# held states

@dataclass(frozen=True)
class State:
    z: int
    high: tuple             # inputs that stay high

    @property
    def label(self):
        return f"z{self.z}_{''.join(self.high).lower()}"

    def text(self):
        return f"Z held at {self.z} with {' '.join(self.high)} high"


def vectors(cell):
    return [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]


def held_states(cell):
    """Every input vector that neither sets nor clears, with Z low and with Z high."""
    held = []
    for vector in vectors(cell):
        values = [vector[port] for port in cell.inputs]
        if not cell.sets(values) and not cell.clears(values):
            high = tuple(port for port in cell.inputs if vector[port])
            held += [State(0, high), State(1, high)]
    return sorted(held, key=lambda state: (state.z, len(state.high), state.high))


def hold_inputs(cell, state):
    """Z low is reached from NULL, Z high from every input high."""
    if state.z == 0:
        return {port: [(SET_AT, True)] for port in state.high}
    return {port: [(SET_AT, True)] + ([] if port in state.high else [(PARTIAL_AT, False)])
            for port in cell.inputs}


def node_level(target, node, state):
    """The first storage node is Z's complement (N1, N), the second follows Z (X, Z)."""
    return 1 - state.z if node == target.storage[0] else state.z


@dataclass(frozen=True)
class Trial:
    flipped: bool
    z_before: float
    node_before: float
    z_after: float


def trial(target, corner, cell_file, nets, node, state, current, folder):
    """Holds the state, drives current out of a high node or into a low one, then takes it away."""
    vdd = corner.vdd
    high = node_level(target, node, state)
    ends = f"{node} 0" if high else f"0 {node}"
    on, off = CURRENT_AT + CURRENT_RAMP, CURRENT_AT + CURRENT_RAMP + CURRENT_HOLD
    stop = off + CURRENT_RAMP + SETTLED
    shape = [(0, 0), (CURRENT_AT, 0), (on, current), (off, current), (off + CURRENT_RAMP, 0)]
    measures = [f".meas tran zbefore find v(z) at={CURRENT_AT - 0.05e-9:.6g}",
                f".meas tran nodebefore find v({node}) at={CURRENT_AT - 0.05e-9:.6g}",
                f".meas tran zafter find v(z) at={stop - 0.01e-9:.6g}"]
    text = deck(f"hold: {target.name}, {corner.name}, {node}, {state.text()}, {current:.4g} A", corner,
                cell_file, nets, target, hold_inputs(target.cell, state),
                [f"IHOLD {ends} {pwl(shape)}"], stop, measures, HOLD_MAX_STEP)
    found = ngspice.figures(ngspice.run(folder, text), ["zbefore", "nodebefore", "zafter"])
    result = Trial((found["zafter"] > vdd / 2) != bool(state.z), found["zbefore"], found["nodebefore"],
                   found["zafter"])

    if abs(result.z_before - state.z * vdd) > BAND * vdd or abs(result.node_before - high * vdd) > BAND * vdd:
        raise MarginError(f"the state was not reached before the current (Z at {result.z_before:.3f} V, "
                          f"{node} at {result.node_before:.3f} V)")
    return result


# the search

def current(index, steps=STEPS, low=LOW, high=HIGH):
    """Point index of the search's log grid, from low at 0 to high at 2**steps."""
    return low * (high / low) ** (index / 2 ** steps)


@dataclass(frozen=True)
class Hold:
    node: str
    state: State
    index: int              # least grid point that flips the gate
    steps: int = STEPS

    @property
    def current(self):
        return current(self.index, self.steps)

    @property
    def held(self):
        """The greatest grid point that the gate holds at."""
        return current(self.index - 1, self.steps)


def bisect(flips, steps=STEPS, known=None):
    """Least grid index at which flips(index) is true, from index 0 up to 2**steps.

    known is an index already seen to flip, which bounds the search from above.
    A gate that flips at index 0 or holds at the top of the grid has no figure.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MarginError(f"a bisection takes a whole number of steps, not {steps!r}")
    top = 2 ** steps
    if known is None:
        if not flips(top):
            raise MarginError(f"holds even at {current(top, steps) * 1e6:.4g} uA, the top of the search")
        high = top
    elif not 0 < known <= top:
        raise MarginError(f"index {known!r} is off the grid of {steps} steps")
    else:
        high = known
    low = 0
    if flips(low):
        raise MarginError(f"flips at {current(0, steps) * 1e6:.4g} uA already, the foot of the search")
    while high - low > 1:
        middle = (low + high) // 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def least_hold(targets, flips, steps=STEPS, report=None):
    """The least hold over (node, state) pairs, in their order.

    flips(node, state, index) runs one trial. Since the figure is the least,
    a pair that holds at the least flipping point found so far is not
    resolved further.
    """
    best = None
    for node, state in targets:
        def probe(index, node=node, state=state):
            return flips(node, state, index)

        try:
            index = least_flip(probe, steps, best)
        except ngspice.SpiceError as error:
            raise MarginError(f"{node}, {state.text()}: {error}") from None
        if index is None:
            if report:
                report(f"{node} {state.label}: holds at {best.current * 1e6:.4g} uA")
            continue
        if report:
            report(f"{node} {state.label}: flips at {current(index, steps) * 1e6:.4g} uA, "
                   f"holds at {current(index - 1, steps) * 1e6:.4g} uA")
        if best is None or index < best.index:
            best = Hold(node, state, index, steps)
    if best is None:
        raise MarginError("no storage node and held state to search")
    return best


def least_flip(probe, steps, best):
    """The pair's least flipping index, or None when it holds at the best so far."""
    if best is None:
        return bisect(probe, steps)
    if not probe(best.index):
        return None

    # equal figures are common between inputs, so the point below comes first
    if best.index > 1 and not probe(best.index - 1):
        return best.index
    return bisect(probe, steps, max(1, best.index - 1))


def hold(netlist, name, corner, folder, steps=STEPS, report=None, only=None):
    """The least hold of the gate; only is a list of (node, state label) pairs to search alone."""
    target = read(netlist, name)
    folder = Path(folder)
    cell_file, nets = exposed(target, folder)
    pairs = [(node, state) for node in target.storage for state in held_states(target.cell)]
    if only is not None:
        pairs = [(node, state) for node, state in pairs if (node, state.label) in only]
        if len(pairs) != len(only):
            raise MarginError(f"{name} has no node and state {sorted(only)}")
    runs = itertools.count(1)

    def flips(node, state, index):
        where = folder / f"{node}_{state.label}" / f"trial{next(runs):03d}"
        return trial(target, corner, cell_file, nets, node, state, current(index, steps), where).flipped

    return least_hold(pairs, flips, steps, report)


# contention

def least_sets(cell):
    """Every input set that meets the threshold and has no input to spare."""
    found = []
    for vector in vectors(cell):
        high = [port for port in cell.inputs if vector[port]]
        values = [vector[port] for port in cell.inputs]
        if cell.sets(values) and not any(
                cell.sets([vector[port] and port != spare for port in cell.inputs]) for spare in high):
            found.append(tuple(high))
    return sorted(found, key=lambda high: (len(high), high))


@dataclass(frozen=True)
class Fight:
    """Times from the last input's 50% point to 90% of VDD, in s; x is None for a static gate."""
    high: tuple
    last: str
    z: float
    x: float | None

    def text(self):
        return f"{' '.join(self.high)} high, {self.last} last"


def fight(target, corner, cell_file, nets, high, last, folder):
    vdd = corner.vdd
    inputs = {port: [(LAST_AT if port == last else FIRST_AT, True)] for port in high}
    stop = LAST_AT + WINDOW
    before = LAST_AT - RAMP / 2
    watched = ["z"] + (["x"] if "x" in target.storage else [])
    measures = [f".meas tran tlast when v({last.lower()})={vdd / 2:.6g} rise=1"]
    for node in watched:
        measures += [f".meas tran {node}before find v({node}) at={before:.6g}",
                     f".meas tran {node}top max v({node}) from={before:.6g} to={stop:.6g}",
                     f".meas tran t{node} when v({node})={0.9 * vdd:.6g} rise=1 td={before:.6g}"]
    text = deck(f"contention: {target.name}, {corner.name}, {' '.join(high)} high, {last} last", corner,
                cell_file, nets, target, inputs, [], stop, measures)
    output = ngspice.run(folder, text)
    found = ngspice.figures(output, ["tlast"] + [f"{node}{what}" for node in watched for what in ("before", "top")])
    times = {}
    for node in watched:
        if found[f"{node}before"] > BAND * vdd:
            raise MarginError(f"contention {target.name}: {node.upper()} is at {found[node + 'before']:.3f} V, "
                              f"not NULL, before {last} rises with {' '.join(high)}")
        # A node that never gets there fails the run, since the end of the window
        # is a bound and would read as a measured time in the specification's table.
        try:
            times[node] = ngspice.figures(output, [f"t{node}"])[f"t{node}"] - found["tlast"]
        except ngspice.SpiceError:
            raise MarginError(f"contention {target.name} at {corner.name}: {node.upper()} rose only to "
                              f"{found[node + 'top']:.3f} V, short of 90% of VDD ({0.9 * vdd:.3f} V), within "
                              f"{WINDOW * 1e9:g} ns of {last}'s 50% point with {' '.join(high)} high") from None
    return Fight(tuple(high), last, times["z"], times.get("x"))


def worst(fights):
    """The longest time to Z and, for a proposed gate, to X; each with its fight."""
    fights = list(fights)
    if not fights:
        raise MarginError("no set vector to judge")
    slow_z = max(fights, key=lambda item: item.z)
    timed_x = [item for item in fights if item.x is not None]
    if timed_x and len(timed_x) != len(fights):
        raise MarginError("X was timed in some fights and not in others")
    return slow_z, max(timed_x, key=lambda item: item.x) if timed_x else None


def contention(netlist, name, corner, folder, report=None):
    target = read(netlist, name)
    folder = Path(folder)
    cell_file, nets = exposed(target, folder)
    fights = []
    for high in least_sets(target.cell):
        for last in high:
            found = fight(target, corner, cell_file, nets, high, last,
                          folder / f"{''.join(high).lower()}_{last.lower()}_last")
            if report:
                x = "" if found.x is None else f", X {found.x * 1e9:.4g} ns"
                report(f"{found.text()}: Z {found.z * 1e9:.4g} ns{x}")
            fights.append(found)
    return worst(fights)


# the command

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python -m flightcells.margins",
                                     description="hold and contention benches of a threshold gate")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--corner", choices=tuple(grid.BENCH_CORNERS),
                        help="a bench corner; under signoff the corner comes from SIGNOFF_*")
    parser.add_argument("--folder", type=Path, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        corner = corner_from(environ, args.corner)
        folder = args.folder or (Path(environ["SIGNOFF_DIR"]) if environ.get("SIGNOFF_DIR") else None)
        if folder is None:
            raise MarginError("no run folder: give --folder outside signoff")
        folder = folder / f"{args.bench}_{args.cell}_{corner.name}"
        if args.bench == "hold":
            found = hold(args.netlist, args.cell, corner, folder, report=print)
            print(f"binds: {found.node}, {found.state.text()}, flips at {found.current * 1e6:.4g} uA "
                  f"and holds at {found.held * 1e6:.4g} uA")
            # the greatest current that held, so the grid step never flatters the row
            print(f"hold_ua = {found.held * 1e6:.4g}")
        else:
            slow_z, slow_x = contention(args.netlist, args.cell, corner, folder, report=print)
            print(f"binds Z: {slow_z.text()}")
            print(f"z_ns = {slow_z.z * 1e9:.4g}")
            if slow_x is not None:
                print(f"binds X: {slow_x.text()}")
                print(f"x_ns = {slow_x.x * 1e9:.4g}")
    except ngspice.SpiceError as error:
        print(f"margins {args.bench} {args.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
