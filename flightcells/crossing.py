"""Input ramps timed from the output's own 50% crossing, on extracted cells.

A case names a cell, a corner, a load on Z and a list of input ramps. The ramps
with a fixed time run first, on their own, to find when Z crosses half the
supply in the case's direction. A second run adds the ramps timed from that
crossing, and Z must then enter the band of its new state (90% of VDD for DATA,
10% for NULL) and never leave it, as the threshold function of the cell says it
should. Anything that keeps us from reading that answer raises.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from flightcells import grid, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
WAVE = "wave.txt"
STEP = 1e-12
BAND = 0.1
POWER = ("VDD", "VSS")
OUTPUT = "Z"

# Every ramp corner is a breakpoint of its PWL source, so the largest step only
# paces the quiet stretches. At 10 ps the release windows of fc_th22_1 (sf
# -40 C) and fcs_th23_1 (tt) came out as at 1 ps to 0.1 ps, in a quarter of the
# time (runs of 2026-12-20). It stays clear of a whole STEP, with which ngspice
# often ends a run a rounding error short of the stop time and then rejects
# that last step as too small.
MAX_STEP = 9.999e-12

# wait after the last ramp, some four time constants of a drive-1 output at
# ss on top of 2 ns, so that a slow fight for the storage node shows in Z
SETTLE = 2e-9
SETTLE_OHMS = 20e3


class CaseError(ValueError):
    pass


MeasureError = measure.MeasureError

# the case file's cases name sf at -40 C plain sf
CORNERS = dict(grid.BENCH_CORNERS, sf=grid.BENCH_CORNERS["sf_m40"])


def corner_of(corner):
    """A corner named in CORNERS, or a grid.SignoffCorner, whose header then holds the models."""
    if isinstance(corner, grid.SignoffCorner):
        return corner
    if isinstance(corner, str) and corner in CORNERS:
        return CORNERS[corner]
    raise CaseError(f"no corner {corner!r}; known are {', '.join(CORNERS)} or a corner of signoff")


def corner_name(corner):
    return corner.name if isinstance(corner, grid.SignoffCorner) else corner


def model_lines(corner):
    """Models and temperature of a deck; signoff's header also sets them for its own corner."""
    corner = corner_of(corner)
    if isinstance(corner, grid.SignoffCorner):
        return [f'.include "{Path(corner.header).resolve()}"']
    return [f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp:g}"]


@dataclass(frozen=True)
class Event:
    """One full-swing input ramp; at is its 50% point, from Z's crossing when timed."""
    input: str
    rising: bool
    ramp: float
    at: float
    timed: bool = False

    @property
    def start(self):
        return self.at - self.ramp / 2

    @property
    def end(self):
        return self.at + self.ramp / 2


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    corner: str
    load: float
    rising: bool
    events: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port.upper() not in POWER + (OUTPUT,))


@dataclass(frozen=True)
class Outcome:
    """Z in the run with every ramp placed; voltages in V, times in s."""
    name: str
    held: bool
    rising: bool
    vdd: float
    crossing: float
    entered: float | None
    extreme: float
    final: float

    def figure(self):
        band = f"{100 * (1 - BAND):.0f}% of VDD" if self.rising else f"{100 * BAND:.0f}% of VDD"
        end = f"ended at {self.final:.3f} V"
        if self.entered is None:
            return f"Z {'rose' if self.rising else 'fell'} only to {self.extreme:.3f} V, short of {band}, and {end}"
        if self.held:
            return f"Z stayed {'above' if self.rising else 'below'} {band} once there and {end}"
        turn = "fell back" if self.rising else "rose again"
        return f"Z reached {band}, {turn} to {self.extreme:.3f} V and {end}"


# case files

EDGES = {"rise": True, "fall": False}
CASE_KEYS = {"name", "cell", "corner", "load_ff", "crossing", "events"}
EVENT_KEYS = {"input", "edge", "ramp_ps"}
TIMES = ("at_ps", "from_crossing_ps")


def _number(table, key, where, positive=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise CaseError(f"{where}: {key} must be above zero, not {value!r}")
    return float(value)


def _event(table, where):
    if not isinstance(table, dict):
        raise CaseError(f"{where}: an event must be a table")
    given = [key for key in TIMES if key in table]
    unknown = set(table) - EVENT_KEYS - set(TIMES)
    if unknown or not EVENT_KEYS <= set(table) or len(given) != 1:
        raise CaseError(f"{where}: an event has input, edge, ramp_ps and one of at_ps or "
                        f"from_crossing_ps, not {sorted(table)}")
    if table["edge"] not in EDGES:
        raise CaseError(f"{where}: edge is rise or fall, not {table['edge']!r}")
    if not isinstance(table["input"], str):
        raise CaseError(f"{where}: input must be a port name")
    return Event(table["input"], EDGES[table["edge"]], _number(table, "ramp_ps", where, True) * 1e-12,
                 _number(table, given[0], where) * 1e-12, timed=given[0] == "from_crossing_ps")


def _case(table, where):
    if not isinstance(table, dict) or set(table) != CASE_KEYS:
        keys = sorted(table) if isinstance(table, dict) else table
        raise CaseError(f"{where}: a case has exactly {sorted(CASE_KEYS)}, not {keys}")
    name = table["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
        raise CaseError(f"{where}: a case name is lower-case letters, digits and _, not {name!r}")
    where = f"{where} ({name})"
    if table["corner"] not in CORNERS:
        raise CaseError(f"{where}: no corner {table['corner']!r}; known are {', '.join(CORNERS)}")
    if table["crossing"] not in EDGES:
        raise CaseError(f"{where}: crossing is rise or fall, not {table['crossing']!r}")
    if not isinstance(table["cell"], str) or not isinstance(table["events"], list):
        raise CaseError(f"{where}: cell is a name and events a list")
    events = tuple(_event(event, f"{where} event {i + 1}") for i, event in enumerate(table["events"]))
    if not any(event.timed for event in events) or all(event.timed for event in events):
        raise CaseError(f"{where}: a case needs ramps at fixed times and ramps timed from the crossing")
    return Case(name, table["cell"], table["corner"], _number(table, "load_ff", where, True) * 1e-15,
                EDGES[table["crossing"]], events)


def load_cases(path):
    """Every [[case]] of a TOML case file."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"can't read the cases in {path}: {error}") from None
    if set(document) != {"case"} or not isinstance(document["case"], list) or not document["case"]:
        raise CaseError(f"{path} holds nothing but a list of [[case]] tables")
    cases = [_case(table, f"{path} case {i + 1}") for i, table in enumerate(document["case"])]
    names = [case.name for case in cases]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CaseError(f"{path}: case names used twice: {', '.join(twice)}")
    return cases


# cells

def read_cell(name, folder=None):
    """Ports of the cell's extracted .subckt, in their order."""
    path = Path(folder or EXTRACTED) / f"{name}.spice"
    if not path.is_file():
        raise ngspice.SpiceError(f"no extracted netlist of {name} at {path}")
    return read_subckt(path, name)


def read_subckt(path, name):
    """Ports of .subckt name in a SPICE file, in their order."""
    path = Path(path)
    for line in ngspice.netlist_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            ports = tuple(ports)
            break
    else:
        raise ngspice.SpiceError(f"{path} has no .subckt {name}")
    upper = [port.upper() for port in ports]
    missing = [port for port in POWER + (OUTPUT,) if port not in upper]
    if missing or len(set(upper)) != len(upper):
        raise ngspice.SpiceError(f"{path}: ports {' '.join(ports)} lack {' '.join(missing) or 'no port'} "
                                 "or repeat one")
    cell = Cell(name, path.resolve(), ports)
    if not cell.inputs:
        raise ngspice.SpiceError(f"{path}: {name} has no input")
    return cell


def threshold(cell):
    """Threshold and input weights from a THmn or THmnwW... cell name."""
    match = re.search(r"_th(\d)(\d)(?:w(\d+))?_\d+$", cell.name)
    if not match:
        raise CaseError(f"{cell.name} is not named as a threshold gate")
    level, count = int(match.group(1)), int(match.group(2))
    weights = [int(digit) for digit in match.group(3) or ""]
    weights += [1] * (count - len(weights))
    if count != len(cell.inputs) or len(weights) != count or not 1 <= level <= sum(weights):
        raise CaseError(f"{cell.name}: threshold {level} of {count} does not fit inputs "
                        f"{' '.join(cell.inputs)}")
    return level, dict(zip((port.upper() for port in cell.inputs), weights))


def expected_state(cell, events):
    """Z of the threshold gate after the ramps, in the order of their 50% points.

    Z rises once the weight of the high inputs reaches the threshold, falls once
    every input is low, and holds in between. Every input starts low, with Z low.
    """
    level, weights = threshold(cell)
    high = dict.fromkeys(weights, False)
    state = False
    for event in sorted(events, key=lambda event: event.at):
        high[event.input.upper()] = event.rising
        if sum(weight for port, weight in weights.items() if high[port]) >= level:
            state = True
        elif not any(high.values()):
            state = False
    return state


# decks

def _pwl(events, vdd, where):
    points, high = [(0.0, 0.0)], False
    for event in sorted(events, key=lambda event: event.at):
        if event.rising == high:
            raise CaseError(f"{where}: {event.input} {'rises' if high else 'falls'} while "
                            f"already {'high' if high else 'low'}")
        if event.start <= points[-1][0]:
            raise CaseError(f"{where}: {event.input}'s ramp at {event.at * 1e12:.1f} ps starts "
                            "before time 0 or before its last ramp ends")
        points += [(event.start, points[-1][1]), (event.end, vdd if event.rising else 0.0)]
        high = event.rising
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def deck(case, cell, events, stop, probes=()):
    corner = corner_of(case.corner)
    stray = sorted({event.input.upper() for event in events} - {port.upper() for port in cell.inputs})
    if stray:
        raise CaseError(f"{case.name}: {cell.name} has no input {', '.join(stray)}")
    sources = []
    for port in cell.inputs:
        mine = [event for event in events if event.input.upper() == port.upper()]
        sources.append(f"V{port.upper()} {port.lower()} 0 {_pwl(mine, corner.vdd, case.name)}")
    return "\n".join([
        f"* {case.name}: {cell.name}, {corner_name(case.corner)}, {case.load * 1e15:g} fF on Z",
        *model_lines(case.corner),
        f'.include "{cell.netlist}"',
        ".options num_threads=1",
        f"VDD vdd 0 {corner.vdd:g}",
        "VSS vss 0 0",
        *sources,
        f"XCELL {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        f"CLOAD z 0 {case.load:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
        f"wrdata {WAVE} {' '.join(wave_names(probes))}",
        ".endc",
        ".end",
        "",
    ])


def wave_names(probes=()):
    """Vectors of the waveform file: Z, then each probed node, such as xcell.n1."""
    return ["v(z)"] + [f"v({node.lower()})" for node in probes]


def read_waves(path, stop, probes=()):
    """Columns of a run by vector name, with time; the run must reach the stop time."""
    columns = ngspice.waveform(path)
    names = ["time"] + wave_names(probes)
    if list(columns) != names:
        raise MeasureError(f"{path}: columns {' '.join(columns)}, not {' '.join(names)}")
    times = columns["time"]
    if not all(math.isfinite(value) for column in columns.values() for value in column):
        raise MeasureError(f"{path}: a sample is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not always advance")
    if times[0] > 0 or times[-1] < stop - STEP / 10:
        raise MeasureError(f"{path} covers {times[0]:.4g} to {times[-1]:.4g} s, not 0 to {stop:.4g} s")
    return columns


def read_wave(path, stop):
    """Time and Z of a run, which must reach the stop time."""
    columns = read_waves(path, stop)
    return columns["time"], columns["v(z)"]


def judge(name, times, z, vdd, rising, start, crossed):
    """Z from start on must enter its band and never leave it."""
    level = (1 - BAND) * vdd if rising else BAND * vdd
    inside = (lambda value: value >= level) if rising else (lambda value: value <= level)
    tail = [(t, value) for t, value in zip(times, z) if t >= start]
    if not tail:
        raise MeasureError(f"{name}: no sample after {start:.4g} s")
    entered = next((i for i, (t, value) in enumerate(tail) if inside(value)), None)
    if entered is None:
        extreme = (max if rising else min)(value for t, value in tail)
        return Outcome(name, False, rising, vdd, crossed, None, extreme, z[-1])
    extreme = (min if rising else max)(value for t, value in tail[entered:])
    return Outcome(name, inside(extreme), rising, vdd, crossed, tail[entered][0], extreme, z[-1])


# runs

def simulate(folder, case, cell, events, probes=()):
    """Columns of one run by vector name; it stops a settling time after the last ramp."""
    stop = max(event.end for event in events) + SETTLE + SETTLE_OHMS * case.load
    stop = math.ceil(stop / STEP) * STEP
    ngspice.run(folder, deck(case, cell, events, stop, probes))
    return read_waves(Path(folder) / WAVE, stop, probes)


def run_case(case, folder, netlists=None):
    """Both runs of one case in folder/crossing and folder/timed."""
    folder = Path(folder)
    cell = read_cell(case.cell, netlists)
    vdd = corner_of(case.corner).vdd
    fixed = [event for event in case.events if not event.timed]
    if expected_state(cell, fixed) != case.rising:
        raise CaseError(f"{case.name}: the fixed ramps don't leave Z {'high' if case.rising else 'low'}")
    waves = simulate(folder / "crossing", case, cell, fixed)
    crossed = measure.crossing(waves["time"], waves["v(z)"], vdd / 2, case.rising)

    placed = fixed + [Event(event.input, event.rising, event.ramp, crossed + event.at)
                      for event in case.events if event.timed]
    if expected_state(cell, placed) != case.rising:
        raise CaseError(f"{case.name}: the timed ramps change Z's state, so there is nothing to hold")
    waves = simulate(folder / "timed", case, cell, placed)
    start = min([crossed] + [event.start for event in placed[len(fixed):]])
    return judge(case.name, waves["time"], waves["v(z)"], vdd, case.rising, start, crossed)


def _attempt(case, folder, netlists):
    try:
        return run_case(case, folder, netlists)
    except CaseError as error:
        return error


def run_cases(cases, folder, netlists=None, count=None):
    """Cases side by side, one ngspice thread each; an error stands in for its outcome."""
    tasks = {case.name: (lambda case=case: _attempt(case, Path(folder) / case.name, netlists))
             for case in cases}
    return ngspice.parallel(tasks, count)


# pending rows

def listed(text, prefix):
    """Reasons of the rows whose key starts with prefix, by the rest of the key."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if prefix.rstrip(":") not in line:
            continue
        match = re.fullmatch(re.escape(prefix) + r"([a-z0-9_]+)\s{2,}(\S.*)", line.rstrip())
        if not match:
            raise CaseError(f"pending line {number}: can't read {line.strip()!r} as "
                            f"'{prefix}NAME  reason'")
        name, reason = match.groups()
        if name in rows:
            raise CaseError(f"pending line {number}: {prefix}{name} is listed twice")
        rows[name] = reason
    return rows
