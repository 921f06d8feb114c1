"""Guard-rule check: the hardening rules of the rule table on drawn cells, abutted rows and a routed block.

Each arrangement is flattened, and its Activ is sorted by pSD and NWell into
ptap and ntap ring Activ and NMOS and PMOS device Activ. We measure ring.width
on the rings, ring.gap between ring and device Activ, and whether every device
lies in a hole of a ring of its own type. In a cell with storage nodes we trace
each labelled node from its TEXT label through Metal1, Cont, GatPoly and
source/drain Activ, match the devices found on it with the CDL net of the same
name (and with the extracted netlist, when one is given), and measure
node.spacing between the two nodes' Activ of one device type.
"""

import argparse
import itertools
import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cdl, library, ngspice
from . import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cdl"
CELLS = ROOT / "build" / "gds"

HARDENING = ("ring.width", "ring.gap", "node.spacing")
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "TEXT", "prBoundary")
FLIPS = ("R0", "MY")
FILLER = "fc_fill_1"
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# one 5 nm grid step on a 0.13 um gate, in um2
GATE_AREA_SLACK = 0.0005

# a label marks the shape under it, so it probes a square of this many
# database units each side of its point
PROBE = 1


class GuardError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    place: str
    rule: str
    value: float | None     # measured, um; None where the rule has no length
    limit: float | None
    x: float
    y: float
    note: str = ""

    def __str__(self):
        measured = "" if self.value is None else f" {self.value:.3f} um, least {self.limit:.2f} um,"
        note = f" ({self.note})" if self.note else ""
        return f"{self.place}: {self.rule}{measured} at ({self.x:.3f}, {self.y:.3f}) um{note}"


@dataclass(frozen=True)
class Spacing:
    place: str
    nets: tuple
    kind: str
    value: float
    x: float
    y: float

    def __str__(self):
        return (f"{self.place}: node spacing {self.nets[0]}-{self.nets[1]} {self.value:.3f} um "
                f"({'NMOS' if self.kind == 'n' else 'PMOS'}) at ({self.x:.3f}, {self.y:.3f}) um")


@dataclass
class Report:
    violations: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    spacings: list = field(default_factory=list)
    checked: Counter = field(default_factory=Counter)   # arrangements by kind

    def add(self, other):
        self.violations += other.violations
        self.errors += other.errors
        self.spacings += other.spacings
        self.checked.update(other.checked)

    @property
    def clean(self):
        return not self.violations and not self.errors


@dataclass(frozen=True)
class Limits:
    width: float
    gap: float
    spacing: float
    layers: dict


def limits(rules):
    """The hardening rules and layers that the check reads; a missing one stops it."""
    values = {}
    for name in HARDENING:
        value = rules.hardening.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise GuardError(f"the rule table has no usable hardening rule {name!r} ({value!r})")
        values[name] = float(value)
    layers = {}
    for name in LAYERS:
        try:
            layers[name] = rules.layer(name)
        except rule_table.RuleError as error:
            raise GuardError(f"the rule table has no layer {name!r}: {error}") from None
    return Limits(values["ring.width"], values["ring.gap"], values["node.spacing"], layers)


# geometry

def _segment_distance(a, b):
    """Least distance between two edges, in database units."""
    def point(p, e):
        ex, ey = e.p2.x - e.p1.x, e.p2.y - e.p1.y
        length = ex * ex + ey * ey
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((p.x - e.p1.x) * ex + (p.y - e.p1.y) * ey) / length))
        x, y = e.p1.x + t * ex, e.p1.y + t * ey
        return math.hypot(p.x - x, p.y - y), (x, y)

    if a.intersects(b):
        crossing = a.p1 if a.is_parallel(b) else a.crossing_point(b)
        return 0.0, (crossing.x, crossing.y), (crossing.x, crossing.y)
    found = []
    for p, e, first in ((a.p1, b, True), (a.p2, b, True), (b.p1, a, False), (b.p2, a, False)):
        distance, near = point(p, e)
        pair = ((p.x, p.y), near) if first else (near, (p.x, p.y))
        found.append((distance, pair))
    distance, (one, two) = min(found, key=lambda item: item[0])
    return distance, one, two


def least_distance(one, other):
    """Least Euclidean distance between two regions and the middle of the closest points, in database units."""
    if one.is_empty() or other.is_empty():
        raise GuardError("a distance between empty regions")
    touching = one.interacting(other)
    if not touching.is_empty():
        centre = touching.bbox().center()
        return 0.0, (centre.x, centre.y)
    best = None
    for a in one.edges().each():
        for b in other.edges().each():
            distance, p, q = _segment_distance(a, b)
            if best is None or distance < best[0]:
                best = (distance, ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2))
    return best


def _holes(region):
    """The holes of a region's polygons, each as a polygon."""
    holes = db.Region()
    for polygon in region.each_merged():
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
    return holes


class Shapes:
    """Merged layer regions of one arrangement, in database units."""

    def __init__(self, layers, dbu):
        self.dbu = dbu
        self.raw = layers
        activ, poly = layers["Activ"].merged(), layers["GatPoly"].merged()
        psd, nwell = layers["pSD"].merged(), layers["NWell"].merged()
        self.activ, self.poly, self.psd, self.nwell = activ, poly, psd, nwell
        self.cont = layers["Cont"].merged()
        self.metal = layers["Metal1"].merged()
        self.ptap = ((activ & psd) - nwell).merged()
        self.ntap = ((activ & nwell) - psd).merged()
        self.nmos = ((activ - psd) - nwell).merged()
        self.pmos = (activ & psd & nwell).merged()
        self.sd = (activ - poly).merged()
        self.gates = (activ & poly).merged()

    @classmethod
    def of_cell(cls, layout, cell, limits):
        layers = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"):
            index = layout.find_layer(*limits.layers[name])
            layers[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return cls(layers, layout.dbu)

    @classmethod
    def joined(cls, placed):
        """Shapes of several cells, each moved by its transformation."""
        dbus = {round(shapes.dbu, 9) for shapes, _ in placed}
        if len(dbus) != 1:
            raise GuardError(f"cells of one arrangement use different database units {sorted(dbus)}")
        layers = {}
        for name in placed[0][0].raw:
            region = db.Region()
            for shapes, trans in placed:
                region += shapes.raw[name].transformed(trans)
            layers[name] = region
        return cls(layers, placed[0][0].dbu)

    def um(self, value):
        return round(value * self.dbu, 6)

    def units(self, value):
        return int(round(value / self.dbu))


# ring rules

def ring_rules(place, shapes, limits):
    """ring.width, ring.gap and ring.inside on one flat arrangement."""
    found = []
    devices = (shapes.nmos + shapes.pmos).merged()

    def at(box):
        centre = box.center()
        return shapes.um(centre.x), shapes.um(centre.y)

    for kind, ring in (("ptap", shapes.ptap), ("ntap", shapes.ntap)):
        width = shapes.units(limits.width)
        for pair in ring.width_check(width, False, db.Metrics.Euclidian).each():
            distance, _, _ = _segment_distance(pair.first, pair.second)
            found.append(Violation(place, "ring.width", shapes.um(distance), limits.width,
                                   *at(pair.bbox()), f"{kind} ring"))

        gap = shapes.units(limits.gap)
        for polygon in devices.interacting(ring).each():
            found.append(Violation(place, "ring.gap", 0.0, limits.gap, *at(polygon.bbox()),
                                   f"device Activ touches the {kind} ring"))
        for pair in ring.separation_check(devices, gap, False, db.Metrics.Euclidian).each():
            distance, _, _ = _segment_distance(pair.first, pair.second)
            if distance > 0:
                found.append(Violation(place, "ring.gap", shapes.um(distance), limits.gap,
                                       *at(pair.bbox()), f"{kind} ring to device Activ"))

    for kind, device, ring, name in (("NMOS", shapes.nmos, shapes.ptap, "ptap"),
                                     ("PMOS", shapes.pmos, shapes.ntap, "ntap")):
        for polygon in device.not_inside(_holes(ring)).each():
            found.append(Violation(place, "ring.inside", None, None, *at(polygon.bbox()),
                                   f"{kind} Activ outside every closed {name} ring"))
    return found


# storage nodes

@dataclass
class Net:
    name: str
    label: tuple
    metal: db.Region
    sd: db.Region
    poly: db.Region


def labels(layout, cell, limits, names):
    """Position of each named storage label on the TEXT layer of the cell itself."""
    index = layout.find_layer(*limits.layers["TEXT"])
    texts = []
    if index is not None:
        texts = [(shape.text_string, shape.text_trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]
    found = {}
    for name in names:
        points = [disp for text, disp in texts if text == name]
        if not points:
            others = sorted({text for text, _ in texts if text not in names})
            also = f" (its TEXT labels are {', '.join(others)})" if others else ""
            raise GuardError(f"no storage label {name} on the TEXT layer{also}")
        if len(points) > 1:
            raise GuardError(f"storage label {name} is placed {len(points)} times")
        found[name] = (points[0].x, points[0].y)
    return found


def trace(shapes, name, point):
    """The net under a label, grown through Metal1, Cont, GatPoly and source/drain Activ."""
    x, y = point
    probe = db.Region(db.Box(x - PROBE, y - PROBE, x + PROBE, y + PROBE))
    metal, sd, poly = (layer.interacting(probe) for layer in (shapes.metal, shapes.sd, shapes.poly))
    if not metal.is_empty():
        sd, poly = db.Region(), db.Region()
    elif not sd.is_empty():
        poly = db.Region()
    elif poly.is_empty():
        raise GuardError(f"label {name} at ({shapes.um(x):.3f}, {shapes.um(y):.3f}) um "
                         f"lies on no Metal1, Activ or GatPoly")

    size = None
    while size != (metal.count(), sd.count(), poly.count()):
        size = (metal.count(), sd.count(), poly.count())
        cuts = shapes.cont.overlapping(metal) + shapes.cont.overlapping(sd) + shapes.cont.overlapping(poly)
        metal = (metal + shapes.metal.overlapping(cuts)).merged()
        sd = (sd + shapes.sd.overlapping(cuts)).merged()
        poly = (poly + shapes.poly.overlapping(cuts)).merged()
    return Net(name, point, metal, sd, poly)


def _kind(shapes, region, what):
    in_well = not (region & shapes.nwell).is_empty()
    in_psd = not (region & shapes.psd).is_empty()
    if not in_well and not in_psd:
        return "n"
    if (region - shapes.nwell).is_empty() and (region - shapes.psd).is_empty():
        return "p"
    centre = region.bbox().center()
    raise GuardError(f"{what} at ({shapes.um(centre.x):.3f}, {shapes.um(centre.y):.3f}) um "
                     f"is partly in NWell or pSD")


def layout_devices(shapes, net, nets):
    """Devices with source or drain on a traced net, as (type, W, L, gate, terminals).

    Gate and terminals name a storage net where they lie on one, and are
    empty otherwise.
    """
    def tag(region, layer):
        for other in nets:
            if not region.overlapping(getattr(other, layer)).is_empty():
                return other.name
        return ""

    found = []
    for gate in shapes.gates.interacting(net.sd).each():
        channel = db.Region(gate)
        sides = []
        for piece in shapes.sd.interacting(channel).each():
            shared = channel.edges() & db.Region(piece).edges()
            if shared.length() > 0:
                sides.append((piece, shared.length()))
        if not any(not db.Region(piece).overlapping(net.sd).is_empty() for piece, _ in sides):
            continue
        w = sum(length for _, length in sides) / len(sides)
        l = gate.area() / w
        kind = _kind(shapes, channel, "gate")
        terminals = tuple(sorted(tag(db.Region(piece), "sd") for piece, _ in sides))
        found.append((kind, round(shapes.um(w), 3), round(shapes.um(l), 3), tag(channel, "poly"), terminals))
    return sorted(found)


def schematic_devices(subckt, net, names):
    found = []
    for device in subckt.devices.values():
        if net not in (device.drain, device.source):
            continue
        if device.model not in MODELS:
            raise GuardError(f"device {device.name} uses the model {device.model}, which has no type here")
        terminals = tuple(sorted(n if n in names else "" for n in (device.drain, device.source)))
        found.append((MODELS[device.model], round(device.w, 3), round(device.l, 3),
                      device.gate if device.gate in names else "", terminals))
    return sorted(found)


def parallel(devices):
    """Devices of one type, length, gate and terminals as one, with their widths summed.

    LVS merges parallel devices the same way, so a device drawn as fingers
    matches its one schematic line.
    """
    widths = Counter()
    for kind, w, l, gate, terminals in devices:
        widths[(kind, l, gate, terminals)] += w
    return sorted((kind, round(w, 3), l, gate, terminals) for (kind, l, gate, terminals), w in widths.items())


def _describe(devices):
    parts = []
    for (kind, w, l, gate, terminals), count in sorted(Counter(devices).items()):
        text = f"{kind}mos {w}/{l}"
        if gate:
            text += f" gate {gate}"
        others = [t for t in terminals if t]
        if others:
            text += f" on {'+'.join(others)}"
        parts.append(text if count == 1 else f"{count}x {text}")
    return "; ".join(parts) or "none"


def storage_nets(layout, cell, names, limits):
    """Shapes of a cell, its traced storage nets and the devices drawn on each."""
    if len(names) < 2:
        raise GuardError(f"{len(names)} storage node named, the rule needs two")
    shapes = Shapes.of_cell(layout, cell, limits)
    points = labels(layout, cell, limits, names)
    nets = [trace(shapes, name, points[name]) for name in names]
    return shapes, nets, {net.name: layout_devices(shapes, net, nets) for net in nets}


def storage_rules(place, layout, cell, names, subckt, limits):
    """Traces the labelled storage nets, checks them against the CDL and measures node.spacing.

    Returns the violations and the least spacing of each device type that
    both nodes have.
    """
    shapes, nets, drawn = storage_nets(layout, cell, names, limits)
    found, spacings = [], []
    for net in nets:
        wanted = parallel(schematic_devices(subckt, net.name, names))
        if not wanted:
            raise GuardError(f"the CDL of {subckt.name} has no device with drain or source on {net.name}")
        if parallel(drawn[net.name]) != wanted:
            x, y = net.label
            found.append(Violation(place, "node.label", None, None, shapes.um(x), shapes.um(y),
                                   f"label {net.name} is on a net of {_describe(drawn[net.name])}, "
                                   f"where the CDL net {net.name} has {_describe(wanted)}"))
    if found:
        return found, spacings

    for one, other in itertools.combinations(nets, 2):
        for kind, area in (("n", shapes.nmos), ("p", shapes.pmos)):
            a, b = one.sd & area, other.sd & area
            if a.is_empty() or b.is_empty():
                continue
            distance, (x, y) = least_distance(a, b)
            spacing = Spacing(place, (one.name, other.name), kind, shapes.um(distance), shapes.um(x), shapes.um(y))
            spacings.append(spacing)
            if distance < shapes.units(limits.spacing) - 1e-6:
                found.append(Violation(place, "node.spacing", spacing.value, limits.spacing, spacing.x, spacing.y,
                                       f"{one.name} to {other.name}, {'NMOS' if kind == 'n' else 'PMOS'}"))
    if not spacings:
        raise GuardError(f"storage nodes {', '.join(names)} share no device type, "
                         f"so node.spacing has nothing to measure")
    return found, spacings


def read_netlist(path):
    """Cell name and MOS devices of an extracted netlist, each as (drain, gate, source, type, w, l).

    Parasitic R and C lines are passed over; any other device line stops the
    check, because it could sit on a storage net.
    """
    try:
        lines = ngspice.netlist_lines(path)
    except ngspice.SpiceError as error:
        raise GuardError(str(error)) from None

    name, devices = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise GuardError(f"{path} should hold one named .subckt")
            name = words[1]
        elif head.startswith(".") or head[0] in "rc":
            continue
        elif head[0] in "xm" and len(words) > 5 and words[5] in MODELS:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise GuardError(f"{path}: device {words[0]} has no w or l")
            try:
                w, l = (cdl._length(params[key], f"{path}: {words[0]}") for key in ("w", "l"))
            except cdl.CdlError as error:
                raise GuardError(str(error)) from None
            devices.append((words[1], words[2], words[3], MODELS[words[5]], w, l))
        else:
            raise GuardError(f"{path}: can't read the line {line.strip()!r}")
    if name is None:
        raise GuardError(f"{path} holds no .subckt")
    if not devices:
        raise GuardError(f"{path} holds no MOS device")
    return name, devices


def netlist_devices(devices, net, names, where):
    """Signatures of the devices on one net of an extracted netlist, net names matched without case."""
    nets = {n for device in devices for n in (device[0], device[1], device[2])}

    def storage(n):
        matches = [name for name in names if name.lower() == n.lower()]
        return matches[0] if matches else ""

    same = [n for n in nets if n.lower() == net.lower()]
    if len(same) != 1:
        raise GuardError(f"{where} has {len(same)} nets named {net} without regard to case")
    found = []
    for drain, gate, source, kind, w, l in devices:
        if same[0] in (drain, source):
            found.append((kind, round(w, 3), round(l, 3), storage(gate),
                          tuple(sorted(storage(n) for n in (drain, source)))))
    return sorted(found)


def check_netlist(path, folder, rules, cells=None):
    """The storage nets of a cell's extracted netlist against the devices that its labels trace in the GDS."""
    report = Report(checked=Counter({"netlists": 1}))
    try:
        bounds = limits(rules)
        name, devices = read_netlist(path)
        known = {cell.name: cell for cell in (library.CELLS if cells is None else cells)}
        if name not in known:
            raise GuardError(f"{path} is the netlist of {name}, which is no library cell")
        names = known[name].storage
        if not names:
            raise GuardError(f"{name} has no storage nodes to compare with its netlist {path}")
        layout, cell = read_gds(Path(folder) / f"{name}.gds", name)
        shapes, nets, drawn = storage_nets(layout, cell, names, bounds)
        for net in nets:
            extracted = netlist_devices(devices, net.name, names, path)
            if extracted != drawn[net.name]:
                x, y = net.label
                report.violations.append(Violation(
                    f"{name} (extracted netlist)", "node.netlist", None, None, shapes.um(x), shapes.um(y),
                    f"label {net.name} is on a net of {_describe(drawn[net.name])}, where the extracted "
                    f"net {net.name} has {_describe(extracted)}"))
    except GuardError as error:
        report.errors.append(f"{Path(path).name}: {error}")
    return report


# cells and arrangements

def read_gds(path, name=None):
    """Layout and cell of a GDS file: the named cell, or its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"can't read {path}: {error}") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GuardError(f"{path} has {len(tops)} top cells, not one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise GuardError(f"{path} has no cell {name}")
    return layout, cell


def _subckt(name, cdl_folder):
    path = Path(cdl_folder) / f"{name}.cdl"
    try:
        return cdl.read(path, name)
    except cdl.CdlError as error:
        raise GuardError(str(error)) from None


def _contents(place, shapes, subckt):
    """Both rings, and gates drawn against devices in the CDL by type, so an empty or stray layout can't pass."""
    for name, ring in (("ptap", shapes.ptap), ("ntap", shapes.ntap)):
        if ring.is_empty():
            raise GuardError(f"{place} has no {name} ring Activ")
    # Gate area by type, because a device may be drawn as several fingers
    drawn, wanted = Counter(), Counter()
    for gate in shapes.gates.each():
        drawn[_kind(shapes, db.Region(gate), "gate")] += gate.area() * shapes.um(1) ** 2
    for device in subckt.devices.values():
        wanted[MODELS.get(device.model, device.model)] += device.w * device.l
    if set(drawn) != set(wanted) or any(abs(drawn[kind] - wanted[kind]) > GATE_AREA_SLACK for kind in wanted):
        raise GuardError(f"{place} draws {drawn['n']:.4f} um2 of NMOS and {drawn['p']:.4f} um2 of PMOS gate, "
                         f"its CDL has {wanted['n']:.4f} and {wanted['p']:.4f}")


class Library:
    """Cells of a GDS folder, each read once, with its shapes and prBoundary."""

    def __init__(self, folder, rules):
        self.folder = Path(folder)
        self.limits = limits(rules)
        self.cells = {}

    def get(self, name):
        if name not in self.cells:
            layout, cell = read_gds(self.folder / f"{name}.gds", name)
            shapes = Shapes.of_cell(layout, cell, self.limits)
            index = layout.find_layer(*self.limits.layers["prBoundary"])
            boundary = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            if boundary.is_empty():
                raise GuardError(f"{name} has no prBoundary")
            self.cells[name] = (layout, cell, shapes, boundary.bbox())
        return self.cells[name]


def check_cell(place, layout, cell, limits, storage, cdl_folder, rings=True):
    """Every rule on one cell alone; the ring rules can be left to a larger arrangement."""
    report = Report(checked=Counter({"cells alone" if rings else "placed cells": 1}))
    shapes = Shapes.of_cell(layout, cell, limits)
    try:
        subckt = _subckt(cell.name, cdl_folder)
        _contents(place, shapes, subckt)
        if rings:
            report.violations += ring_rules(place, shapes, limits)
        if storage:
            found, spacings = storage_rules(place, layout, cell, storage, subckt, limits)
            report.violations += found
            report.spacings += spacings
    except GuardError as error:
        report.errors.append(f"{place}: {error}")
    return report


def arrange(library_cells, members):
    """Cells side by side on a row, left to right, each as (name, flip)."""
    placed, cursor = [], 0
    for name, flip in members:
        layout, cell, shapes, box = library_cells.get(name)
        if flip == "R0":
            trans = db.Trans(db.Trans.R0, cursor - box.left, -box.bottom)
        elif flip == "MY":
            trans = db.Trans(db.Trans.M90, cursor + box.right, -box.bottom)
        else:
            raise GuardError(f"unknown flip {flip!r}")
        placed.append((shapes, trans))
        cursor += box.width()
    return Shapes.joined(placed)


def _name(members):
    return " | ".join(name if flip == "R0" else f"{name} {flip}" for name, flip in members)


def arrangements(cells, rows=True):
    """Every abutted pair in every flip, and every gate, fc_fill_1, gate row."""
    names = [cell.name for cell in cells]
    gates = [cell.name for cell in cells if cell.kind in ("threshold", "inverter")] if rows else []
    for a, b in itertools.product(names, names):
        for flip_a, flip_b in itertools.product(FLIPS, FLIPS):
            yield ((a, flip_a), (b, flip_b))
    for a, b in itertools.product(gates, gates):
        for flip_a, flip_b in itertools.product(FLIPS, FLIPS):
            yield ((a, flip_a), (FILLER, "R0"), (b, flip_b))


def _moved(violation, box, dbu, flip, cursor):
    """Key of a lone cell's violation where the cell sits in a row at cursor (um)."""
    x = violation.x - box.left * dbu
    if flip == "MY":
        x = box.width() * dbu - x
    return violation.rule, violation.value, round(cursor + x, 3), round(violation.y - box.bottom * dbu, 3)


def check_cells(folder, rules, cdl_folder=CDL, cells=None):
    """Every library cell alone, in every abutted pair and flip, and in gate, filler, gate rows."""
    cells = library.CELLS if cells is None else cells
    report = Report()
    try:
        found = Library(folder, rules)
    except GuardError as error:
        report.errors.append(str(error))
        return report

    usable, lone = [], {}
    for cell in cells:
        try:
            layout, top, _, _ = found.get(cell.name)
        except GuardError as error:
            report.errors.append(f"{cell.name}: {error}")
            continue
        result = check_cell(cell.name, layout, top, found.limits, cell.storage, cdl_folder)
        report.add(result)
        lone[cell.name] = result.violations
        if not result.errors:
            usable.append(cell)
    # the filler of the gate rows, when the cell list leaves it out
    rows = FILLER in {cell.name for cell in usable}
    if FILLER not in {cell.name for cell in cells}:
        try:
            found.get(FILLER)
            lone[FILLER], rows = [], True
        except GuardError as error:
            report.errors.append(f"{FILLER}: {error}")

    for members in arrangements(usable, rows):
        place = _name(members)
        kind = "pairs" if len(members) == 2 else "rows"
        report.checked[kind] += 1

        # A cell's own violations come back in every arrangement that holds
        # it, so only new ones are listed there.
        known, cursor = set(), 0.0
        for name, flip in members:
            _, _, shapes, box = found.get(name)
            known.update(_moved(v, box, shapes.dbu, flip, cursor) for v in lone[name])
            cursor += box.width() * shapes.dbu
        for v in ring_rules(place, arrange(found, members), found.limits):
            if (v.rule, v.value, round(v.x, 3), round(v.y, 3)) not in known:
                report.violations.append(v)
    return report


def check_block(path, rules, cdl_folder=CDL):
    """The ring rules on a routed block, and the storage rules on each library cell that it places."""
    report = Report()
    try:
        bounds = limits(rules)
        layout, top = read_gds(path)
    except GuardError as error:
        report.errors.append(str(error))
        return report

    place = f"{top.name} ({Path(path).name})"
    shapes = Shapes.of_cell(layout, top, bounds)
    if shapes.activ.is_empty():
        report.errors.append(f"{place}: the block holds no Activ")
        return report
    report.checked["block"] += 1
    report.violations += ring_rules(place, shapes, bounds)

    activ = layout.find_layer(*bounds.layers["Activ"])
    placed = []
    for index in sorted(top.called_cells()):
        cell = layout.cell(index)
        if cell.name in library.BY_NAME:
            placed.append(cell)
        elif not db.Region(cell.begin_shapes_rec(activ)).is_empty():
            report.errors.append(f"{place}: {cell.name} holds Activ but is no library cell")
    if not placed:
        report.errors.append(f"{place}: the block places no library cell")
    for cell in sorted(placed, key=lambda c: c.name):
        report.add(check_cell(f"{top.name}/{cell.name}", layout, cell, bounds,
                              library.BY_NAME[cell.name].storage, cdl_folder, rings=False))
    return report


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m flightcells.guard", description="Guard-rule check of the hardening rules.",
        epilog="Places are in um, in the frame of the cell, or of the row whose first cell starts at x = 0.")
    parser.add_argument("--cells", default=str(CELLS), help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--block", help="routed block GDS to check as well")
    parser.add_argument("--rules", default=str(rule_table.TABLE), help="rule table")
    parser.add_argument("--cdl", default=str(CDL), help="folder of CELL.cdl")
    parser.add_argument("--netlist", help="extracted netlist of one cell, whose storage nets are compared with the GDS")
    parser.add_argument("--figure", action="store_true",
                        help="exit 0 once the check has run, leaving the count to a sign-off spec row")
    args = parser.parse_args(argv)

    report = Report()
    try:
        rules = rule_table.load(args.rules)
    except rule_table.RuleError as error:
        report.errors.append(str(error))
    else:
        report.add(check_cells(args.cells, rules, args.cdl))
        if args.block:
            report.add(check_block(args.block, rules, args.cdl))
        if args.netlist:
            report.add(check_netlist(args.netlist, args.cells, rules))

    for spacing in report.spacings:
        print(spacing)
    for violation in sorted(report.violations, key=lambda v: (v.place, v.rule, v.x, v.y)):
        print(f"VIOLATION {violation}")
    checked = ", ".join(f"{kind} {count}" for kind, count in report.checked.items())
    print(f"checked {checked or 'nothing'}" + ("" if args.block else "; no block given"))
    if report.errors:
        for error in report.errors:
            print(f"ERROR {error}")
        print(f"guard: the check could not run in full ({len(report.errors)} errors)", file=sys.stderr)
        return 2
    print(f"violations = {len(report.violations)}")
    return 1 if report.violations and not args.figure else 0


if __name__ == "__main__":
    sys.exit(main())
