"""Holds the Liberty's timing tables against every side state that STA applies them to.

STA sets no case on a threshold gate's side inputs, so for each input and
output edge it takes the greatest of that input's arcs, whatever their `when`.
We run every side state in which the input makes that edge from its settled
held state, with the characteriser's own decks, at every grid point, and the
slowest delay and slowest transition must lie within 5% or 2 ps of that
greatest table value, on either side.
"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise, grid, library, liberty_read, ngspice

ROOT = Path(__file__).resolve().parent.parent

# within 5% of the simulated figure or 2 ps, whichever is wider
SHARE = 0.05
FLOOR_NS = 0.002


class SideStateError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    """One side state's delay or transition at one grid point, in ns."""
    state: str
    value: float


@dataclass(frozen=True)
class Point:
    """The slowest side state of one pin, output edge and kind at one grid point, and the table."""
    cell: str
    corner: str
    pin: str
    output: str                 # rise or fall
    kind: str                   # delay or transition
    transition_ns: float
    load_pf: float
    slowest: Figure
    table: float                # ns, the greatest of the pin's tables for this edge

    @property
    def limit(self):
        return allowed(self.slowest.value)

    @property
    def passed(self):
        return within(self.slowest.value, self.table)

    def line(self):
        gap = self.table - self.slowest.value
        sense = "short" if gap < 0 else "long"
        verdict = "ok  " if self.passed else "FAIL"
        return (f"{verdict} {self.cell} {self.corner} {self.pin}->{self.output} {self.kind} at "
                f"{self.transition_ns * 1e3:g} ps, {self.load_pf * 1e3:g} fF: slowest "
                f"{self.slowest.state} {self.slowest.value * 1e3:.1f} ps, table {self.table * 1e3:.1f} ps "
                f"({sense} by {abs(gap) * 1e3:.1f} ps, limit {self.limit * 1e3:.1f} ps)")


def allowed(simulated):
    """The widest gap in ns between a table and a simulated figure."""
    return max(SHARE * simulated, FLOOR_NS)


def within(simulated, table):
    return abs(table - simulated) <= allowed(simulated)


def slowest(figures):
    """The figure with the greatest value; the first of equal ones."""
    figures = list(figures)
    if not figures:
        raise SideStateError("no side state to compare")
    return max(figures, key=lambda figure: figure.value)


def table_value(view, output, related, kind, edge, transition_ns, load_pf):
    """The greatest value, at one point, of the tables of this kind from related to output."""
    name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
    try:
        return view.greatest(output, related, name, transition_ns, load_pf)
    except liberty_read.LibertyError as error:
        raise SideStateError(str(error)) from None


# runs

def run(cells, corners, netlists, folder, points, count=None):
    """Delay and transition (s) of every side state at every point, by (corner, cell), then (arc, state).

    The characteriser's own jobs give the runs: held states first, then one
    task for each arc and side state, all cells and corners in one pool.
    """
    jobs = {}
    for corner in corners:
        for cell in cells:
            netlist = Path(netlists) / f"{cell.name}.spice"
            if not netlist.is_file():
                raise SideStateError(f"no extracted netlist {netlist}")
            jobs[(corner.name, cell.name)] = characterise.Job(cell, netlist, corner,
                                                              Path(folder) / corner.name / cell.name, points)
    first = {(key, task): run for key, job in jobs.items() for task, run in job.first_tasks().items()}
    held = ngspice.parallel(first, count)
    later = {}
    for key, job in jobs.items():
        mine = {task: outcome for (owner, task), outcome in held.items() if owner == key}
        tasks = job.tasks(mine)
        if tasks is None:
            raise SideStateError(f"{' '.join(key)}: the held states failed: {mine[('leakage',)]}")
        later.update({(key, task): run for task, run in tasks.items() if task[0] == "arc"})
    outcomes = ngspice.parallel(later, count)
    failed = [f"{' '.join(key)} {task[1].name} from {characterise.condition(jobs[key].cell, task[2].values)}: "
              f"{outcome}" for (key, task), outcome in outcomes.items() if isinstance(outcome, Exception)]
    if failed:
        raise SideStateError("; ".join(failed))
    found = {key: {} for key in jobs}
    for (key, task), outcome in outcomes.items():
        found[key][(task[1], task[2])] = outcome
    return found


def judge(cell, corner, view, points, outcomes):
    """One Point for each pin, output edge, kind and grid point."""
    output = characterise.output_of(cell)
    found = []
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            mine = [(arc, state, figures) for (arc, state), figures in outcomes.items()
                    if arc.pin == pin and arc.output_rising == (edge == "rise")]
            if not mine:
                continue
            for position, (i, j) in enumerate(points):
                transition, load = grid.TRANSITIONS_NS[i], grid.LOADS_PF[j]
                for kind, column in (("delay", 0), ("transition", 1)):
                    figures = [Figure(characterise.condition(cell, state.values, skip=pin) or "always",
                                      values[position][column] * 1e9)
                               for arc, state, values in mine]
                    table = table_value(view, output, pin, kind, edge, transition, load)
                    found.append(Point(cell.name, corner.name, pin, edge, kind, transition, load,
                                       slowest(figures), table))
    return found


def check(cells, corners, netlists, folder, liberties=None, points=None, count=None):
    """Points of every cell at every corner; liberties maps a corner's name to its Liberty file."""
    points = list(points or characterise.grid_points())
    unknown = sorted(set(liberties or {}) - {corner.name for corner in corners})
    if unknown:
        raise SideStateError(f"a Liberty file is given for {', '.join(unknown)}, which is not run")
    silent = [cell.name for cell in cells if not cell.inputs]
    if silent or not cells:
        raise SideStateError(f"no arc to check in {', '.join(silent) or 'an empty cell list'}")
    views = {}
    for corner in corners:
        path = Path((liberties or {}).get(corner.name) or ROOT / corner.lib)
        if not path.is_file():
            raise SideStateError(f"no Liberty file {path} for corner {corner.name}")
        try:
            source = liberty_read.Library(path)
            for cell in cells:
                views[(corner.name, cell.name)] = source.cell(cell.name)
        except liberty_read.LibertyError as error:
            raise SideStateError(str(error)) from None
    outcomes = run(cells, corners, netlists, folder, points, count)
    return [point for corner in corners for cell in cells
            for point in judge(cell, corner, views[(corner.name, cell.name)], points,
                               outcomes[(corner.name, cell.name)])]


def report(points):
    """Report text: the failing points, then a count of all."""
    failing = [point for point in points if not point.passed]
    lines = [point.line() for point in failing]
    lines.append(f"sidestates: {len(points) - len(failing)} of {len(points)} points within "
                 f"{SHARE:.0%} or {FLOOR_NS * 1e3:g} ps of the slowest side state; {len(failing)} fail")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flightcells.sidestates",
                                     description="Check the Liberty tables against every side state.")
    parser.add_argument("folder", help="runs go to FOLDER/CORNER/CELL, the report to FOLDER/report.txt")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every listed cell with an input)")
    parser.add_argument("--netlists", default=str(characterise.EXTRACTED), help="folder of the extracted CELL.spice")
    parser.add_argument("--corners", nargs="*", help="corner names (default: all)")
    parser.add_argument("--lib", nargs=2, action="append", default=[], metavar=("CORNER", "FILE"),
                        help="Liberty of a corner (default: the committed one)")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: one a core)")
    options = parser.parse_args(argv)
    names = options.cells or [cell.name for cell in library.CELLS if cell.inputs]
    cells = [library.cell(name) for name in names]
    chosen = [grid.corner(name) for name in options.corners] if options.corners else grid.corners()
    began = time.monotonic()
    points = check(cells, chosen, options.netlists, options.folder, dict(options.lib), count=options.workers)
    text = report(points)
    Path(options.folder).mkdir(parents=True, exist_ok=True)
    (Path(options.folder) / "report.txt").write_text(text)
    sys.stdout.write(text)
    print(f"ran {len(cells)} cells at {len(chosen)} corners in {time.monotonic() - began:.0f} s")
    return 1 if any(not point.passed for point in points) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SideStateError, characterise.CharacteriseError, grid.GridError, ngspice.SpiceError, KeyError) as error:
        sys.exit(f"sidestates: {error}")
