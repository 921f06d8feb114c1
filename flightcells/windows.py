"""Turnaround and release windows of a TH22 netlist, schematic or extracted.

A first run without the moving input times Z's 50% crossing. Every later run
places the moving input's 50% point at an offset from that crossing, and a
fixed count of bisection steps finds the earliest offset at which Z still
enters the band of its state and stays there. A positive window means that the
gate fails with the input at the crossing.
"""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from flightcells import crossing, grid, measure, ngspice

BENCHES = ("turnaround", "release")
INPUTS = ("A", "B")
PORTS = INPUTS + ("Z", "VDD", "VSS")
CORNERS = tuple(grid.BENCH_CORNERS)
LOADS_PF = (grid.LOADS_PF[0], grid.LOADS_PF[-1])

# the least transition of the grid, as a linear ramp from rail to rail
RAMP = grid.TRANSITIONS_NS[0] * 1e-9 / grid.RAMP_SHARE

# 2 ns in 10 steps resolves a window to 2 ps
LOW = -1e-9
HIGH = 1e-9
STEPS = 10

FIRST = 100e-12
GAP = crossing.STEP


class WindowError(ngspice.SpiceError):
    pass


@dataclass(frozen=True)
class Window:
    """Earliest offset of the moving input's 50% point from Z's crossing at which the gate holds.

    value is None when the gate held at the low bound already, so the window is
    at most that bound. Otherwise bound is the latest offset that failed and the
    window lies between bound and value. input is the input that moves (rises
    again in the turnaround bench, falls in the release bench), and crossing is
    Z's 50% crossing in the run without it. Times and offsets are in seconds.
    """
    bench: str
    corner: str
    load_pf: float
    input: str
    value: float | None
    bound: float
    crossing: float

    @property
    def kind(self):
        return "at most" if self.value is None else "found"

    @property
    def limit(self):
        """The window, or the bound that it does not exceed."""
        return self.bound if self.value is None else self.value

    @property
    def passes(self):
        return self.limit <= 0

    def text(self):
        if self.value is None:
            return f"at most {self.bound * 1e12:+.1f} ps"
        return f"{self.value * 1e12:+.1f} ps"


@dataclass(frozen=True)
class Plan:
    """Ramps of one bench with one moving input.

    Z crosses rising when rising is true. fixed holds the ramps of the first
    run, the moving ramp's 50% point comes no earlier than earliest, and Z must
    still be in its old state at settled, where the ramps that flip it start.
    """
    bench: str
    moving: str
    rising: bool
    fixed: tuple
    earliest: float
    settled: float

    def moved(self, at):
        return crossing.Event(self.moving, not self.rising, RAMP, at)


def plan(bench, moving, load, low=LOW):
    """Ramps of a bench, load in F; earliest is the first 50% point that the moving ramp may take."""
    if moving not in INPUTS:
        raise WindowError(f"no input {moving!r}; the benches move {' or '.join(INPUTS)}")
    other = next(port for port in INPUTS if port != moving)
    Event = crossing.Event

    # DATA gets as long to settle as a run gets after its last ramp
    if bench == "turnaround":
        fall = FIRST + RAMP + crossing.SETTLE + crossing.SETTLE_OHMS * load
        fixed = (Event(moving, True, RAMP, FIRST), Event(other, True, RAMP, FIRST),
                 Event(moving, False, RAMP, fall), Event(other, False, RAMP, fall))
        return Plan(bench, moving, False, fixed, fall + RAMP + GAP, fall - RAMP / 2)

    # the moving input rises a whole low bound ahead, so that even its earliest fall follows its rise
    if bench == "release":
        rise = FIRST + RAMP + GAP + max(0.0, -low)
        fixed = (Event(moving, True, RAMP, FIRST), Event(other, True, RAMP, rise))
        return Plan(bench, moving, True, fixed, FIRST + RAMP + GAP, rise - RAMP / 2)

    raise WindowError(f"no bench {bench!r}; known are {', '.join(BENCHES)}")


def read(netlist, cell):
    """The cell's .subckt, whose ports must be exactly A B Z VDD VSS in any order."""
    target = crossing.read_subckt(netlist, cell)
    if sorted(port.upper() for port in target.ports) != sorted(PORTS):
        raise WindowError(f"{netlist}: .subckt {cell} has ports {' '.join(target.ports)}, "
                          f"and the window benches take exactly {' '.join(PORTS)}")
    return target


def corner_of(name):
    try:
        return grid.BENCH_CORNERS[name]
    except KeyError:
        raise WindowError(f"no bench corner {name!r}; known are {', '.join(grid.BENCH_CORNERS)}") from None


def label(load_pf):
    return f"{load_pf * 1e3:g}f"


# runs

# every run goes through here, so that the tests can put a stand-in gate in its place
def simulate(folder, case, cell, events, probes=()):
    return crossing.simulate(folder, case, cell, events, probes)


def first_run(target, bench_plan, corner, load, folder, probes=()):
    """The run without the moving input: its columns and Z's 50% crossing."""
    vdd = corner_of(corner).vdd
    name = f"{bench_plan.bench}_{bench_plan.moving.lower()}_crossing"
    case = crossing.Case(name, target.name, corner, load, bench_plan.rising, bench_plan.fixed)
    waves = simulate(folder, case, target, bench_plan.fixed, probes)
    times, z = waves["time"], waves["v(z)"]

    before = measure.value_at(times, z, bench_plan.settled)
    level = (crossing.BAND if bench_plan.rising else 1 - crossing.BAND) * vdd
    if (before > level) if bench_plan.rising else (before < level):
        state = "NULL" if bench_plan.rising else "DATA"
        raise WindowError(f"{name}: Z is at {before:.3f} V, not yet in {state}, when the inputs "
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
        raise WindowError(f"the gate fails even at an offset of {high * 1e12:+.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high, low


def search(target, bench, moving, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH):
    """Window of one bench with one moving input, from runs in folder."""
    folder = Path(folder)
    vdd = corner_of(corner).vdd
    load = load_pf * 1e-12
    bench_plan = plan(bench, moving, load, low)
    name = f"{bench}_{corner}_{label(load_pf)}_{moving.lower()}"
    _, crossed = first_run(target, bench_plan, corner, load, folder / "crossing")

    outcomes = {}
    runs = itertools.count(1)

    def holds(offset):
        moved = bench_plan.moved(crossed + offset)
        events = bench_plan.fixed + (moved,)
        case = crossing.Case(name, target.name, corner, load, bench_plan.rising, events)
        waves = simulate(folder / f"run{next(runs):02d}", case, target, events)
        start = min(crossed, moved.start)
        outcome = crossing.judge(name, waves["time"], waves["v(z)"], vdd, bench_plan.rising, start, crossed)
        outcomes[offset] = outcome
        return outcome.held

    # an input can't move again before its own ramp has ended
    lowest = max(low, bench_plan.earliest - crossed)
    try:
        held, failed = bisect(holds, lowest, high, steps)
    except WindowError as error:
        seen = f" ({outcomes[high].figure()})" if high in outcomes else ""
        raise WindowError(f"{name}: {error}{seen}") from None
    return Window(bench, corner, load_pf, moving, held, failed, crossed)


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
    return max(windows, key=lambda window: (window.limit, window.value is not None))


# benches

def _bench(bench, netlist, cell, corner, load_pf, folder, steps, low, high, count):
    target = read(netlist, cell)
    corner_of(corner)
    folder = Path(folder)
    tasks = {moving: (lambda moving=moving: search(
        target, bench, moving, corner, load_pf, folder / f"{bench}_{corner}_{label(load_pf)}_{moving.lower()}",
        steps, low, high)) for moving in INPUTS}
    return worse(ngspice.parallel(tasks, count).values())


def turnaround(netlist, cell, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH, count=None):
    """After DATA both inputs fall, and A alone or B alone rises again; the worse of the two."""
    return _bench("turnaround", netlist, cell, corner, load_pf, folder, steps, low, high, count)


def release(netlist, cell, corner, load_pf, folder, steps=STEPS, low=LOW, high=HIGH, count=None):
    """As Z rises, A falls with B remaining or B falls with A remaining; the worse of the two."""
    return _bench("release", netlist, cell, corner, load_pf, folder, steps, low, high, count)


def table(netlist, cell, folder, corners=CORNERS, loads=LOADS_PF, steps=STEPS, low=LOW, high=HIGH,
          count=None, benches=BENCHES):
    """Both benches at every corner and load (pF), keyed (bench, corner, load_pf).

    Every input choice runs as its own task, side by side. A task that can't
    find its window leaves its error in place of the window.
    """
    target = read(netlist, cell)
    for corner in corners:
        corner_of(corner)
    for load_pf in loads:
        if isinstance(load_pf, bool) or not isinstance(load_pf, (int, float)) or not \
                (math.isfinite(load_pf) and load_pf > 0):
            raise WindowError(f"a load is a number of pF above zero, not {load_pf!r}")
    for bench in benches:
        if bench not in BENCHES:
            raise WindowError(f"no bench {bench!r}; known are {', '.join(BENCHES)}")

    # the heavy loads take longest, so they start first
    folder = Path(folder)
    keys = sorted(itertools.product(benches, corners, loads, INPUTS), key=lambda key: -key[2])
    tasks = {key: (lambda key=key: search(
        target, key[0], key[3], key[1], key[2], folder / f"{key[0]}_{key[1]}_{label(key[2])}_{key[3].lower()}",
        steps, low, high)) for key in keys}
    results = ngspice.parallel(tasks, count)

    windows = {}
    for bench, corner, load_pf in itertools.product(benches, corners, loads):
        pair = [results[(bench, corner, load_pf, moving)] for moving in INPUTS]
        failed = [result for result in pair if isinstance(result, Exception)]
        windows[(bench, corner, load_pf)] = failed[0] if failed else worse(pair)
    return windows


def worst(windows):
    """Worst corner of each bench and load, keyed (bench, load_pf); a corner that failed fails the pick."""
    groups = {}
    for (bench, corner, load_pf), window in windows.items():
        groups.setdefault((bench, load_pf), []).append(window)
    return {key: worse(group) for key, group in groups.items()}
