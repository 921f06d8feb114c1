"""Reads Liberty files as our writer and the kit write them.

The parser takes the whole file into groups, simple attributes and complex
attributes, and refuses anything it can't place. On top of that, a cell view
picks timing, power and leakage tables by pin, related pin, edge and `when`,
and looks a table up at one point, bilinearly between grid points and never
outside the grid. Figures come back in ns, pF, fJ and pW.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continued>\\[ \t]*\r?\n)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n)*")
  | (?P<word>[A-Za-z0-9_.+\-]+)
  | (?P<punct>[(){}:;,])
""", re.VERBOSE | re.DOTALL)

TIME_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
CAPACITANCE_PF = {"pf": 1.0, "ff": 1e-3}
POWER_PW = {"1mw": 1e9, "100uw": 1e8, "10uw": 1e7, "1uw": 1e6, "100nw": 1e5, "10nw": 1e4,
            "1nw": 1e3, "100pw": 100.0, "10pw": 10.0, "1pw": 1.0}
VOLTAGE_V = {"1v": 1.0, "1mv": 1e-3}

TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# a point this close to a grid index, relative to it, is on the grid
ON_GRID = 1e-9


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    path: str
    attributes: dict = field(default_factory=dict)     # name -> value
    complex: list = field(default_factory=list)        # (name, args, line)
    groups: list = field(default_factory=list)

    @property
    def where(self):
        name = f" ({', '.join(self.args)})" if self.args else ""
        return f"{self.path}:{self.line}: {self.kind}{name}"

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where} has no {name}")
        return self.attributes[name]

    def number(self, name):
        return _number(self.attribute(name), f"{self.where}: {name}")

    def complex_args(self, name):
        found = [args for key, args, _ in self.complex if key == name]
        if not found:
            raise LibertyError(f"{self.where} has no {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.where} gives {name} twice")
        return found[0]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not a finite number")
    return value


def _tokens(text, path):
    line, position = 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{path}:{line}: a comment that never ends")
            if text[position] == '"':
                raise LibertyError(f"{path}:{line}: a string that never ends on its line")
            raise LibertyError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            yield "value", re.sub(r"\\\r?\n", "", value[1:-1]), line
        elif kind == "word":
            yield "value", value, line
        elif kind == "punct":
            yield value, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(_tokens(text, path))
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, *kinds):
        kind, value, line = self.tokens[self.index]
        if kind not in kinds:
            found = "the end of the file" if kind == "end" else repr(value)
            raise LibertyError(f"{self.path}:{line}: expected {' or '.join(map(repr, kinds))}, found {found}")
        self.index += 1
        return value, line

    def arguments(self):
        self.take("(")
        args = []
        if self.peek()[0] != ")":
            args.append(self.take("value")[0])
            while self.peek()[0] == ",":
                self.take(",")
                args.append(self.take("value")[0])
        self.take(")")
        return tuple(args)

    def body(self, group):
        while True:
            kind, value, line = self.peek()
            if kind == "}":
                self.take("}")
                if self.peek()[0] == ";":
                    self.take(";")
                return group
            if kind == "end":
                raise LibertyError(f"{self.path}: the file ends inside {group.where}")
            name, line = self.take("value")
            if self.peek()[0] == ":":
                self.take(":")
                item, _ = self.take("value")
                self.take(";")
                if name in group.attributes:
                    raise LibertyError(f"{self.path}:{line}: {group.where} gives {name} twice")
                group.attributes[name] = item
                continue
            args = self.arguments()
            if self.peek()[0] == "{":
                self.take("{")
                group.groups.append(self.body(Group(name, args, line, self.path)))
            else:
                self.take(";")
                group.complex.append((name, args, line))

    def library(self):
        name, line = self.take("value")
        if name != "library":
            raise LibertyError(f"{self.path}:{line}: the file starts with {name!r}, not a library group")
        args = self.arguments()
        self.take("{")
        group = self.body(Group(name, args, line, self.path))
        self.take("end")
        return group


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    return _Parser(text, str(path)).library()


@dataclass(frozen=True)
class Table:
    kind: str
    variables: tuple        # "transition" or "load", one per axis
    indices: tuple          # one tuple of grid points per axis, in ns and pF
    values: tuple           # flat, row-major over the axes, in ns or fJ
    where: str

    def at(self, transition, load):
        """The value at one point (ns, pF), bilinear between grid points."""
        point = {"transition": transition, "load": load}
        corners = [((), 1.0)]
        for variable, index in zip(self.variables, self.indices):
            value = point[variable]
            unit = "ns" if variable == "transition" else "pF"
            span = _bracket(index, value, unit, f"{self.where}: {variable} {value:g} {unit}")
            corners = [(position + (k,), weight * share)
                       for position, weight in corners for k, share in span]
        total = 0.0
        for position, weight in corners:
            flat = 0
            for axis, k in enumerate(position):
                flat = flat * len(self.indices[axis]) + k
            total += weight * self.values[flat]
        return total


def _bracket(index, value, unit, where):
    """Grid positions around value and their weights."""
    for k, point in enumerate(index):
        if abs(value - point) <= ON_GRID * max(abs(point), 1e-12):
            return [(k, 1.0)]
    if value < index[0] or value > index[-1]:
        raise LibertyError(f"{where} is outside the table's grid {index[0]:g} to {index[-1]:g} {unit}")
    k = next(k for k in range(len(index) - 1) if index[k] < value < index[k + 1])
    share = (value - index[k]) / (index[k + 1] - index[k])
    return [(k, 1.0 - share), (k + 1, share)]


def _numbers(text, where):
    items = [item.strip() for item in text.split(",")]
    if not items or any(not item for item in items):
        raise LibertyError(f"{where}: can't read the list {text!r}")
    return tuple(_number(item, where) for item in items)


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    when: str               # "" without a when
    tables: dict            # kind -> Table


@dataclass(frozen=True)
class Leakage:
    when: str
    value: float            # pW


class Library:
    """One Liberty file, read and checked for its units."""

    def __init__(self, path):
        path = Path(path)
        try:
            text = path.read_bytes().decode("utf-8")
        except OSError as error:
            raise LibertyError(f"can't read the Liberty file {path}: {error}") from None
        except UnicodeDecodeError as error:
            raise LibertyError(f"{path} is not UTF-8 text (byte {error.start})") from None
        self.path = path
        self.group = parse(text, path)
        if len(self.group.args) != 1:
            raise LibertyError(f"{self.group.where}: a library has one name")
        self.name = self.group.args[0]
        self.date = self.group.attributes.get("date")
        self.nominal_voltage = self.group.number("nom_voltage")
        self.nominal_temperature = self.group.number("nom_temperature")
        self._units()

        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.children(kind):
                if len(template.args) != 1:
                    raise LibertyError(f"{template.where}: a template has one name")
                self.templates[template.args[0]] = template

        self.cells = {}
        for cell in self.group.children("cell"):
            if len(cell.args) != 1:
                raise LibertyError(f"{cell.where}: a cell has one name")
            if cell.args[0] in self.cells:
                raise LibertyError(f"{cell.where}: a second cell {cell.args[0]}")
            self.cells[cell.args[0]] = cell

    def _units(self):
        library = self.group
        where = library.where
        time = library.attribute("time_unit").lower()
        if time not in TIME_NS:
            raise LibertyError(f"{where}: unknown time_unit {time!r}")
        self.time_ns = TIME_NS[time]

        args = library.complex_args("capacitive_load_unit")
        if len(args) != 2 or args[1].lower() not in CAPACITANCE_PF:
            raise LibertyError(f"{where}: can't read capacitive_load_unit {args}")
        self.capacitance_pf = _number(args[0], f"{where}: capacitive_load_unit") * CAPACITANCE_PF[args[1].lower()]

        power = library.attribute("leakage_power_unit").lower()
        if power not in POWER_PW:
            raise LibertyError(f"{where}: unknown leakage_power_unit {power!r}")
        self.leakage_pw = POWER_PW[power]

        voltage = library.attribute("voltage_unit").lower()
        if voltage not in VOLTAGE_V:
            raise LibertyError(f"{where}: unknown voltage_unit {voltage!r}")

        # internal_power tables hold energy in voltage_unit squared times capacitive_load_unit
        self.energy_fj = VOLTAGE_V[voltage] ** 2 * self.capacitance_pf * 1e3

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path} has no cell {name}")
        return Cell(self, self.cells[name])

    def table(self, group):
        """A table group with its axes from the table or its template."""
        if len(group.args) != 1:
            raise LibertyError(f"{group.where}: a table names one template")
        name = group.args[0]
        if name not in self.templates:
            raise LibertyError(f"{group.where}: no template named {name}")
        template = self.templates[name]

        variables, indices = [], []
        for axis in (1, 2):
            variable = template.attributes.get(f"variable_{axis}")
            if variable in TRANSITION_VARIABLES:
                variables.append("transition")
                scale = self.time_ns
            elif variable in LOAD_VARIABLES:
                variables.append("load")
                scale = self.capacitance_pf
            else:
                raise LibertyError(f"{template.where}: variable_{axis} is {variable!r}, "
                                   f"and only tables over transition and load are read")
            key = f"index_{axis}"
            source = group if any(item[0] == key for item in group.complex) else template
            args = source.complex_args(key)
            if len(args) != 1:
                raise LibertyError(f"{source.where}: {key} is not one quoted list")
            index = tuple(value * scale for value in _numbers(args[0], f"{source.where}: {key}"))
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{source.where}: {key} does not rise")
            indices.append(index)
        if "variable_3" in template.attributes or variables[0] == variables[1]:
            raise LibertyError(f"{template.where}: not a table over transition and load")

        scale = self.energy_fj if group.kind in POWER_TABLES else self.time_ns
        rows = group.complex_args("values")
        if len(rows) != len(indices[0]):
            raise LibertyError(f"{group.where}: {len(rows)} rows of values, index_1 asks {len(indices[0])}")
        values = []
        for number, row in enumerate(rows, 1):
            numbers = _numbers(row, f"{group.where}: values row {number}")
            if len(numbers) != len(indices[1]):
                raise LibertyError(f"{group.where}: values row {number} holds {len(numbers)} numbers, "
                                   f"index_2 asks {len(indices[1])}")
            values.extend(value * scale for value in numbers)
        return Table(group.kind, tuple(variables), tuple(indices), tuple(values), group.where)


class Cell:
    """One cell of a library, with its figures in ns, pF, fJ and pW."""

    def __init__(self, library, group):
        self.library = library
        self.group = group
        self.name = group.args[0]
        self.pins = {}
        for pin in group.children("pin"):
            for name in pin.args:
                if name in self.pins:
                    raise LibertyError(f"{pin.where}: a second pin {name}")
                self.pins[name] = pin

    @property
    def area(self):
        return self.group.number("area")

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.group.where} has no pin {name}")
        return self.pins[name]

    def direction(self, name):
        return self.pin(name).attribute("direction")

    def capacitance(self, name):
        return self.pin(name).number("capacitance") * self.library.capacitance_pf

    def arcs(self, output):
        """Every timing group on an output pin."""
        found = []
        for group in self.pin(output).children("timing"):
            related = group.attribute("related_pin")
            if len(related.split()) != 1:
                raise LibertyError(f"{group.where}: one related pin, not {related!r}")
            tables = {}
            for table in group.groups:
                if table.kind in tables:
                    raise LibertyError(f"{table.where}: a second {table.kind} in one timing group")
                if table.kind in DELAY_TABLES:
                    tables[table.kind] = self.library.table(table)
            found.append(Arc(output, related, group.attributes.get("when", ""), tables))
        return found

    def table(self, output, related, kind):
        """The one `kind` table of the arcs from related to output."""
        arcs = [arc for arc in self.arcs(output) if arc.related == related]
        if not arcs:
            raise LibertyError(f"{self.group.where}: no timing arc from {related} to {output}")
        holding = [arc for arc in arcs if kind in arc.tables]
        if not holding:
            raise LibertyError(f"{self.group.where}: no {kind} table from {related} to {output}")
        if len(holding) > 1:
            whens = ", ".join(repr(arc.when) for arc in holding)
            raise LibertyError(f"{self.group.where}: {len(holding)} {kind} tables from {related} to {output} "
                               f"(when {whens}), so the arc's own is not clear")
        return holding[0].tables[kind]

    def greatest(self, output, related, kind, transition, load):
        """The greatest value at one point of the `kind` tables from related to output.

        STA takes this where no case tells the arcs' `when` apart.
        """
        arcs = [arc for arc in self.arcs(output) if arc.related == related and kind in arc.tables]
        if not arcs:
            raise LibertyError(f"{self.group.where}: no {kind} table from {related} to {output}")
        return max(arc.tables[kind].at(transition, load) for arc in arcs)

    def powers(self, output):
        """Every internal_power group on an output pin, as arcs of rise_power and fall_power."""
        found = []
        for group in self.pin(output).children("internal_power"):
            tables = {}
            for table in group.groups:
                if table.kind in tables:
                    raise LibertyError(f"{table.where}: a second {table.kind} in one internal_power group")
                if table.kind in POWER_TABLES:
                    tables[table.kind] = self.library.table(table)
            if not tables:
                raise LibertyError(f"{group.where}: neither rise_power nor fall_power")
            found.append(Arc(output, group.attribute("related_pin"), group.attributes.get("when", ""), tables))
        return found

    def leakage(self):
        """Leakage per state, in pW."""
        found = []
        for group in self.group.children("leakage_power"):
            found.append(Leakage(group.attributes.get("when", ""),
                                 group.number("value") * self.library.leakage_pw))
        return found

    def cell_leakage(self):
        if "cell_leakage_power" not in self.group.attributes:
            return None
        return self.group.number("cell_leakage_power") * self.library.leakage_pw
