"""Turnaround and release windows of a threshold gate's netlist, schematic or extracted.

A first run without the moving inputs times Z's 50% crossing. Every later run
places the moving inputs' 50% points at an offset from that crossing, and a
fixed count of bisection steps finds the earliest offset at which Z still
enters the band of its state and stays there. A positive window means that the
gate fails with the inputs at the crossing.

In the turnaround bench every input rises and falls, and then each largest
subset below threshold (by weighted count) rises again. In the release bench
each input in turn is the remaining one. The others are the fewest inputs,
first in port order, that stay below threshold alone and reach it with the
remaining input, so the remaining input completes DATA and the others fall
again. For TH22 that is A falling with B remaining and B falling with A.
Where every input but the remaining one reaches threshold on its own (TH23,
TH34w2), a further run raises all inputs together and lowers every input but
the remaining one, and the worst of all runs is the window.
"""

import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from flightcells import crossing, grid, library, measure, ngspice

BENCHES = ("turnaround", "release")
CORNERS = tuple(grid.BENCH_CORNERS)
LOADS_PF = (grid.LOADS_PF[0], grid.LOADS_PF[-1])
OUTPUT_AND_SUPPLY = ("Z", "VDD", "VSS")

# the least transition of the grid, as a linear ramp from rail to rail
RAMP = grid.TRANSITIONS_NS[0] * 1e-9 / grid.RAMP_SHARE

# 2 ns in 10 steps resolves a window to 2 ps
LOW = -1e-9
HIGH = 1e-9
STEPS = 10

# The sign-off bench searches 0.5 ns round the crossing in 8 steps, which keeps
# the 2 ps resolution, and prints a window below it as its bound.
BENCH_LOW = -250e-12
BENCH_HIGH = 250e-12
BENCH_STEPS = 8

FIRST = 100e-12
GAP = crossing.STEP


class WindowError(ngspice.SpiceError):
    pass


class FailsThroughout(WindowError):
    """The gate failed at every offset that the search tried, up to high."""

    def __init__(self, message, high):
        super().__init__(message)
        self.high = high


@dataclass(frozen=True)
class Window:
    """Earliest offset of the moving inputs' 50% point from Z's crossing at which the gate holds.

    value is None when the gate held at the low bound already, so the window is
    at most that bound. Otherwise bound is the latest offset that failed and the
    window lies between bound and value. input names the inputs that move (rise
    again in the turnaround bench, fall in the release bench), joined by +,
    remaining is the input that stays high in the release bench, and crossing
    is Z's 50% crossing in the run without the moving inputs. Times and offsets
    are in seconds.
    """
    bench: str
    corner: str
    load_pf: float
    input: str
    value: float | None
    bound: float
    crossing: float
    remaining: str = ""
    together: bool = False
    beyond: bool = False    # failed up to bound, the top of the search
    seen: str = ""          # what Z did at that bound

    @property
    def kind(self):
        if self.beyond:
            return "above"
        return "at most" if self.value is None else "found"

    @property
    def limit(self):
        """The window, or the bound that it does not exceed, or for a gate that failed throughout
        the search the bound that it exceeds."""
        return self.bound if self.value is None else self.value

    @property
    def passes(self):
        return not self.beyond and self.limit <= 0

    def text(self):
        if self.beyond:
            return f"above {self.bound * 1e12:+.1f} ps"
        if self.value is None:
            return f"at most {self.bound * 1e12:+.1f} ps"
        return f"{self.value * 1e12:+.1f} ps"


class Choice(NamedTuple):
    """The inputs that move in one bench run, and in the release bench the input that stays high.

    together marks a release run in which every input rises at once.
    """
    moving: tuple
    remaining: str | None = None
    together: bool = False

    @property
    def label(self):
        return "+".join(self.moving)

    @property
    def folder(self):
        pins = self.moving + ((self.remaining,) if self.remaining else ())
        return "_".join(pins).lower() + ("_all" if self.together else "")

    def text(self):
        verb = "falls" if self.remaining else "rises"
        if len(self.moving) > 1:
            verb = verb[:-1]
        return (f"{' and '.join(self.moving)} {verb}" + (f" with {self.remaining} remaining" if self.remaining else "")
                + (" after every input rose together" if self.together else ""))


# the gate's logic

def check(gate):
    """The library.Cell of a threshold gate, refused unless its weights and threshold fit its inputs."""
    if gate.kind != "threshold":
        raise WindowError(f"{gate.name} is a {gate.kind} cell, not a threshold gate")
    inputs = gate.inputs
    if not inputs or len(set(inputs)) != len(inputs) or set(inputs) & set(OUTPUT_AND_SUPPLY):
        raise WindowError(f"{gate.name}: inputs {' '.join(inputs) or 'none'} are not distinct signal ports")
    for pin, weight in gate.weights.items():
        if pin not in inputs or isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise WindowError(f"{gate.name}: weight {weight!r} on {pin!r} is not a whole number on an input")
    total = sum(gate.weight(pin) for pin in inputs)
    level = gate.threshold
    if isinstance(level, bool) or not isinstance(level, int) or not 1 <= level <= total:
        raise WindowError(f"{gate.name}: threshold {level!r} is not a whole number from 1 to the weights' sum {total}")
    return gate


def gate_of(name):
    """The logic of a cell: the library's own entry, or for a study's netlist (fcpaper_th22_1) its
    gate's entry in library.GATES."""
    if name in library.BY_NAME:
        return check(library.cell(name))
    match = re.fullmatch(r"[a-z]+_(th\w+?)_\d+", name)
    if not match or match.group(1) not in library.GATES:
        raise WindowError(f"{name} is no threshold gate of the library; known gates are "
                          f"{', '.join(library.GATES)}")
    level, inputs, weights = library.GATES[match.group(1)]
    return check(library.Cell(name, "threshold", inputs, ("Z",), level, dict(weights)))


def weight(gate, pins):
    return sum(gate.weight(pin) for pin in pins)


def turnaround_subsets(gate):
    """Every input subset of the greatest weighted count below threshold, in port order."""
    check(gate)
    below = [pins for size in range(1, len(gate.inputs) + 1)
             for pins in itertools.combinations(gate.inputs, size) if weight(gate, pins) < gate.threshold]
    if not below:
        raise WindowError(f"{gate.name}: every input alone reaches threshold {gate.threshold}, "
                          "so no input can rise again after NULL without setting the gate")
    most = max(weight(gate, pins) for pins in below)
    return [pins for pins in below if weight(gate, pins) == most]


def release_sets(gate):
    """For each remaining input, the inputs that rise before it and fall again, in port order."""
    check(gate)
    sets = {}
    for remaining in gate.inputs:
        others = [pin for pin in gate.inputs if pin != remaining]
        found = next((pins for size in range(1, len(others) + 1) for pins in itertools.combinations(others, size)
                      if weight(gate, pins) < gate.threshold <= weight(gate, pins + (remaining,))), None)
        if found is None:
            raise WindowError(f"{gate.name}: no inputs stay below threshold {gate.threshold} alone "
                              f"and reach it with {remaining}")
        sets[remaining] = found
    return sets


def choices(gate, bench):
    """Every Choice of a bench, in port order."""
    if bench == "turnaround":
        return [Choice(pins) for pins in turnaround_subsets(gate)]
    if bench == "release":
        found = [Choice(pins, remaining) for remaining, pins in release_sets(gate).items()]
        for remaining in gate.inputs:
            others = tuple(pin for pin in gate.inputs if pin != remaining)
            if weight(gate, others) >= gate.threshold:
                found.append(Choice(others, remaining, True))
        return found
    raise WindowError(f"no bench {bench!r}; known are {', '.join(BENCHES)}")


def choice_of(gate, bench, choice):
    """A Choice of the bench, given as one or by its moving inputs where those name exactly one."""
    allowed = choices(gate, bench)
    if isinstance(choice, Choice):
        found = [item for item in allowed if item == choice]
    else:
        moving = (choice,) if isinstance(choice, str) else tuple(choice)
        found = [item for item in allowed if item.moving == moving]
    if len(found) != 1:
        known = ", ".join(item.text() for item in allowed)
        raise WindowError(f"{gate.name}: {choice!r} is not exactly one run of the {bench} bench, which has {known}")
    return found[0]


def state(gate, events):
    """Z after the ramps, in the order of their 50% points, from NULL with every input low."""
    high = dict.fromkeys(gate.inputs, False)
    z = 0
    for event in sorted(events, key=lambda event: event.at):
        high[event.input] = event.rising
        z = gate.next_z([high[pin] for pin in gate.inputs], z)
    return bool(z)


# the ramps of a bench

@dataclass(frozen=True)
class Plan:
    """Ramps of one bench with one choice of moving inputs.

    Z crosses rising when rising is true. fixed holds the ramps of the first
    run, the moving ramps' 50% point comes no earlier than earliest, and Z must
    still be in its old state at settled, where the ramps that flip it start.
    """
    bench: str
    choice: Choice
    rising: bool
    fixed: tuple
    earliest: float
    settled: float

    @property
    def moving(self):
        return self.choice.moving

    @property
    def label(self):
        return self.choice.label

    def moved(self, at):
        return tuple(crossing.Event(pin, not self.rising, RAMP, at) for pin in self.moving)


def plan(gate, bench, choice, load, low=LOW):
    """Ramps of a bench, load in F; earliest is the first 50% point that the moving ramps may take."""
    choice = choice_of(gate, bench, choice)
    moving = choice.moving
    Event = crossing.Event

    # DATA gets as long to settle as a run gets after its last ramp
    if bench == "turnaround":
        fall = FIRST + RAMP + crossing.SETTLE + crossing.SETTLE_OHMS * load
        fixed = tuple(Event(pin, True, RAMP, FIRST) for pin in gate.inputs) + \
            tuple(Event(pin, False, RAMP, fall) for pin in gate.inputs)
        bench_plan = Plan(bench, choice, False, fixed, fall + RAMP + GAP, fall - RAMP / 2)

    # the moving inputs rise a whole low bound ahead, so that even their earliest fall follows their rise
    elif not choice.together:
        rise = FIRST + RAMP + GAP + max(0.0, -low)
        fixed = tuple(Event(pin, True, RAMP, FIRST) for pin in moving) + (Event(choice.remaining, True, RAMP, rise),)
        bench_plan = Plan(bench, choice, True, fixed, FIRST + RAMP + GAP, rise - RAMP / 2)

    # every input rises at once, and the others fall no earlier than the end of their rise
    else:
        rise = FIRST + RAMP + GAP
        fixed = tuple(Event(pin, True, RAMP, rise) for pin in gate.inputs)
        bench_plan = Plan(bench, choice, True, fixed, rise + RAMP + GAP, rise - RAMP / 2)

    # the fixed ramps must leave Z in the state to hold, and a late move must keep it there
    last = max(event.end for event in fixed)
    if state(gate, fixed) != bench_plan.rising or \
            state(gate, fixed + bench_plan.moved(last + RAMP)) != bench_plan.rising:
        raise WindowError(f"{gate.name}: the {bench} ramps with {bench_plan.label} moving don't hold Z "
                          f"{'high' if bench_plan.rising else 'low'}")
    return bench_plan


def read(netlist, cell):
    """The cell's .subckt, whose ports must be exactly its inputs and Z VDD VSS, in any order."""
    gate = gate_of(cell)
    target = crossing.read_subckt(netlist, cell)
    ports = gate.inputs + OUTPUT_AND_SUPPLY
    if sorted(port.upper() for port in target.ports) != sorted(ports):
        raise WindowError(f"{netlist}: .subckt {cell} has ports {' '.join(target.ports)}, "
                          f"and the window benches take exactly {' '.join(ports)}")
    return target


def corner_of(corner):
    """A bench corner by name, or a grid.SignoffCorner as given."""
    if isinstance(corner, grid.SignoffCorner):
        return corner
    try:
        return grid.BENCH_CORNERS[corner]
    except (KeyError, TypeError):
        raise WindowError(f"no bench corner {corner!r}; known are {', '.join(grid.BENCH_CORNERS)}") from None


def label(load_pf):
    return f"{load_pf * 1e3:g}f"


def run_name(bench, corner, load_pf, choice):
    return f"{bench}_{crossing.corner_name(corner)}_{label(load_pf)}_{choice.folder}"


# runs

# every run goes through here, so that the tests can put a stand-in gate in its place
def simulate(folder, case, cell, fixed, moved=(), probes=()):
    return crossing.simulate(folder, case, cell, tuple(fixed) + tuple(moved), probes)


def first_run(target, bench_plan, corner, load, folder, probes=()):
    """The run without the moving inputs: its columns and Z's 50% crossing."""
    vdd = corner_of(corner).vdd
    name = f"{bench_plan.bench}_{bench_plan.choice.folder}_crossing"
    case = crossing.Case(name, target.name, corner, load, bench_plan.rising, bench_plan.fixed)
    waves = simulate(folder, case, target, bench_plan.fixed, probes=probes)
    times, z = waves["time"], waves["v(z)"]

    before = measure.value_at(times, z, bench_plan.settled)
    level = (crossing.BAND if bench_plan.rising else 1 - crossing.BAND) * vdd
    if (before > level) if bench_plan.rising else (before < level):
        held = "NULL" if bench_plan.rising else "DATA"
        raise WindowError(f"{name}: Z is at {before:.3f} V, not yet in {held}, when the inputs "
                          f"move at {bench_plan.settled:.4g} s")
    return waves, measure.crossing(times, z, vdd / 2, bench_plan.rising, after=bench_plan.settled)


def bisect(holds, low, high, steps):
    """Earliest offset in low..high at which holds(offset) is true, as (held, failed).

    held is None when the gate holds at low already. Otherwise the window lies
    after failed and at or before held, (high - low) / 2**steps apart.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise WindowError(f"a bisection takes a whole number of steps, not {steps!r}")
    if not low < high:
        raise WindowError(f"the search runs from {low:.4g} s up to {high:.4g} s, which is empty")
    if holds(low):
        return None, low
    if not holds(high):
        raise FailsThroughout(f"the gate fails even at an offset of {high * 1e12:+.1f} ps", high)
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high, low


def search(target, bench, choice, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH):
    """Window of one bench with one choice of moving inputs, from runs in folder."""
    folder = Path(folder)
    gate = gate_of(target.name)
    vdd = corner_of(corner).vdd
    load = load_pf * 1e-12
    bench_plan = plan(gate, bench, choice, load, low)
    name = run_name(bench, corner, load_pf, bench_plan.choice)
    _, crossed = first_run(target, bench_plan, corner, load, folder / "crossing")

    outcomes = {}
    runs = itertools.count(1)

    def holds(offset):
        moved = bench_plan.moved(crossed + offset)
        case = crossing.Case(name, target.name, corner, load, bench_plan.rising, bench_plan.fixed + moved)
        waves = simulate(folder / f"run{next(runs):02d}", case, target, bench_plan.fixed, moved)
        start = min(crossed, moved[0].start)
        outcome = crossing.judge(name, waves["time"], waves["v(z)"], vdd, bench_plan.rising, start, crossed)
        outcomes[offset] = outcome
        return outcome.held

    # an input can't move again before its own ramp has ended
    lowest = max(low, bench_plan.earliest - crossed)
    # a gate that fails at every offset gives the top of the search as a failing bound
    try:
        held, failed = bisect(holds, lowest, high, steps)
    except FailsThroughout as error:
        seen = f" ({outcomes[high].figure()})" if high in outcomes else ""
        return Window(bench, crossing.corner_name(corner), load_pf, bench_plan.label, None, error.high, crossed,
                      bench_plan.choice.remaining or "", bench_plan.choice.together, True, f"{name}: {error}{seen}")
    except WindowError as error:
        seen = f" ({outcomes[high].figure()})" if high in outcomes else ""
        raise WindowError(f"{name}: {error}{seen}") from None
    return Window(bench, crossing.corner_name(corner), load_pf, bench_plan.label, held, failed, crossed,
                  bench_plan.choice.remaining or "", bench_plan.choice.together)


def worse(windows):
    """The window that binds hardest: the latest, an 'at most' window taken at its bound."""
    windows = list(windows)
    if not windows:
        raise WindowError("no window to choose from")
    for window in windows:
        if isinstance(window, Exception):
            raise window
        if not isinstance(window, Window):
            raise WindowError(f"{window!r} is not a window")
    return max(windows, key=lambda window: (window.limit, window.beyond, window.value is not None))


# benches

def _check_load(load_pf):
    if isinstance(load_pf, bool) or not isinstance(load_pf, (int, float)) or not \
            (math.isfinite(load_pf) and load_pf > 0):
        raise WindowError(f"a load is a number of pF above zero, not {load_pf!r}")


def _bench(bench, netlist, cell, corner, load_pf, folder, steps, low, high, count):
    target = read(netlist, cell)
    corner_of(corner)
    _check_load(load_pf)
    folder = Path(folder)
    tasks = {choice: (lambda choice=choice: search(
        target, bench, choice, corner, load_pf, folder / run_name(bench, corner, load_pf, choice),
        steps, low, high)) for choice in choices(gate_of(cell), bench)}
    return worse(ngspice.parallel(tasks, count).values())


def turnaround(netlist, cell, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH, count=None):
    """After DATA every input falls, and each largest subset below threshold rises again; the worst."""
    return _bench("turnaround", netlist, cell, corner, load_pf, folder, steps, low, high, count)


def release(netlist, cell, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH, count=None):
    """As Z rises, every input but the remaining one falls, for each remaining input; the worst."""
    return _bench("release", netlist, cell, corner, load_pf, folder, steps, low, high, count)


def table(netlist, cell, folder, corners=CORNERS, loads=LOADS_PF, steps=STEPS, low=LOW, high=HIGH,
          count=None, benches=BENCHES):
    """Both benches at every corner and load (pF), keyed (bench, corner name, load_pf).

    Every choice of moving inputs runs as its own task, side by side. A task
    that can't find its window leaves its error in place of the window.
    """
    target = read(netlist, cell)
    gate = gate_of(cell)
    for corner in corners:
        corner_of(corner)
    for load_pf in loads:
        _check_load(load_pf)
    for bench in benches:
        if bench not in BENCHES:
            raise WindowError(f"no bench {bench!r}; known are {', '.join(BENCHES)}")

    # the heavy loads take longest, so they start first
    folder = Path(folder)
    keys = sorted(((bench, corner, load_pf, choice) for bench, corner, load_pf in
                   itertools.product(benches, corners, loads) for choice in choices(gate, bench)),
                  key=lambda key: -key[2])
    tasks = {key: (lambda key=key: search(
        target, key[0], key[3], key[1], key[2], folder / run_name(*key), steps, low, high)) for key in keys}
    results = ngspice.parallel(tasks, count)

    windows = {}
    for bench, corner, load_pf in itertools.product(benches, corners, loads):
        found = [results[(bench, corner, load_pf, choice)] for choice in choices(gate, bench)]
        failed = [result for result in found if isinstance(result, Exception)]
        windows[(bench, crossing.corner_name(corner), load_pf)] = failed[0] if failed else worse(found)
    return windows


def worst(windows):
    """Worst corner of each bench and load, keyed (bench, load_pf); a corner that failed fails the pick."""
    groups = {}
    for (bench, corner, load_pf), window in windows.items():
        groups.setdefault((bench, load_pf), []).append(window)
    return {key: worse(group) for key, group in groups.items()}


# the bench command under signoff

def margin(window):
    """The negated window in ps, rounded down to 0.1 ps, so that exactly the windows that pass
    print a figure of at least 0."""
    tenths = math.ceil(window.limit * 1e13 - 1e-6)
    if window.limit > 0:
        tenths = max(tenths, 1)
    return -tenths / 10 + 0.0


def figure_name(load_pf):
    return f"margin_{label(load_pf)}_ps"


def main(argv=None, environ=None):
    """Prints margin_1f_ps and margin_300f_ps of one bench at signoff's corner; 1 if a window is missing."""
    parser = argparse.ArgumentParser(prog="python -m flightcells.windows",
                                     description="Turnaround or release window of a threshold gate, "
                                                 "at the corner of a signoff bench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--steps", type=int, default=BENCH_STEPS)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (default 1)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        corner = grid.signoff_corner(environ)
        folder = args.folder or environ.get("SIGNOFF_DIR")
        if not folder:
            raise grid.GridError("not run by signoff: SIGNOFF_DIR unset, and no --folder given")
        gate_of(args.cell)
        read(args.netlist, args.cell)
    except (grid.GridError, ngspice.SpiceError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 2

    bench = turnaround if args.bench == "turnaround" else release
    status = 0
    for load_pf in LOADS_PF:
        try:
            found = bench(args.netlist, args.cell, corner, load_pf, Path(folder), steps=args.steps,
                          low=BENCH_LOW, high=BENCH_HIGH, count=args.jobs)
        except ngspice.SpiceError as error:
            print(f"{args.bench} {args.cell} {corner.name} {label(load_pf)}: {error}", file=sys.stderr)
            status = 1
            continue
        moved = Choice(tuple(found.input.split("+")), found.remaining or None, found.together)
        print(f"{args.bench} {args.cell} {corner.name} {label(load_pf)}: window {found.text()} "
              f"where {moved.text()}" + (f"; {found.seen}" if found.seen else ""), file=sys.stderr)
        print(f"{figure_name(load_pf)} = {margin(found):.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
