"""The fc_site row template: rails, guard rings, wells, implants and device strips.

Every cell is a frame of whole sites with its own ptap ring round the NMOS band
and ntap ring round the PMOS band. Side and outer ring segments are centred on
the cell edges, so abutted cells draw one shared segment. Devices sit in one
row per band; a strip is a chain of diffusion nodes and gates drawn left to
right, and returns the places that the cell script wires with Metal1.
"""

from dataclasses import dataclass, field

from .draw import Canvas
from .rules import RuleError


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Template:
    def __init__(self, rules):
        self.rules = rules
        r = rules
        self.site = r["site_width"]
        self.height = r["height"]
        self.ring = r["ring.width"]
        self.gap = r["ring.gap"]
        self.pad = r["Cnt.a"] + 2 * r["Cnt.d"]
        self.pad_gap = max(r["Gat.d"], r["Cnt.e"] - r["Cnt.d"])

        # vertical bands, from the VSS rail centre up; each band has two
        # rows of gate pads, so that a row-2 poly bar can pass over gates
        # whose pads sit in row 1
        half = self.ring / 2
        step = self.pad + r["Gat.b"]
        self.nmos_bottom = snap(half + self.gap)
        self.nmos_top = snap(self.nmos_bottom + r["nmos_width"])
        self.npad = (snap(self.nmos_top + self.pad_gap + self.pad / 2),
                     snap(self.nmos_top + self.pad_gap + self.pad / 2 + step))
        self.ptap_bottom = snap(max(self.npad[1] + self.pad / 2 + self.pad_gap, self.nmos_top + self.gap))
        self.ptap_top = snap(self.ptap_bottom + self.ring)
        self.nwell_edge = snap(self.ptap_top + r["NW.f"])
        self.ntap_bottom = snap(self.nwell_edge + r["NW.e"])
        self.ntap_top = snap(self.ntap_bottom + self.ring)
        self.pmos_top = snap(self.height - half - self.gap)
        row2 = snap(self.ntap_top + self.pad_gap + self.pad / 2)
        self.ppad = (snap(row2 + step), row2)
        self.pmos_bottom = snap(max(self.ppad[0] + self.pad / 2 + self.pad_gap, self.ntap_top + self.gap))
        self.nwell_top = snap(self.height + half + r["NW.e"])
        self.inset = snap(half + self.gap)

        # Metal1 routing levels: one track inside each band, under the
        # row-1 pads (NMOS) or over the signal contacts (PMOS), and three
        # channel tracks between the row-2 pads; poly crosses under in the
        # NWell gap between the inner rings
        wire = r["M1.a"]
        cut = r["Cnt.a"] + 2 * r["M1.c1"]
        self.track_n = snap(self.nmos_bottom + r["Cnt.c"] + cut - r["M1.c1"] + r["M1.b"] + wire / 2)
        self.track_p = snap(self.pmos_bottom + r["Cnt.c"] + cut - r["M1.c1"] + r["M1.b"] + wire / 2)
        low = self.npad[1] + r["Cnt.a"] / 2 + r["M1.c1"] + r["M1.b"] + wire / 2
        high = self.ppad[1] - r["Cnt.a"] / 2 - r["M1.c1"] - r["M1.b"] - wire / 2
        self.channel = (snap(low), snap((low + high) / 2), snap(high))
        self.cross = snap((self.ptap_top + self.ntap_bottom) / 2)
        if self.pmos_top - self.pmos_bottom < r["pmos_width"] - 1e-9:
            raise RuleError(f"the template leaves {self.pmos_top - self.pmos_bottom:.3f} um for the PMOS band, "
                            f"under pmos_width {r['pmos_width']}")

    # placement grid of pins
    def track_x(self, k):
        return snap(self.rules["metal2_offset"] + k * self.rules["metal2_pitch"])

    def track_y(self, k):
        return snap(k * self.rules["metal1_pitch"])

    def width(self, sites):
        return snap(sites * self.site)

    def frame(self, canvas, sites, solid=False, islands="placed"):
        """Rails, both rings, wells, implants and the boundary of a cell.

        A cell with inner ring segments gives its island places, or
        "placed" when it calls place_islands() once its routing is drawn.
        """
        r = self.rules
        width = self.width(sites)
        half = self.ring / 2
        enclose = r["pSD.c1"]
        rail = r["rail_width"] / 2

        canvas.box("prBoundary", 0, 0, width, self.height)
        canvas.box("Metal1", 0, -rail, width, rail, "VSS")
        canvas.box("Metal1", 0, self.height - rail, width, self.height + rail, "VDD")

        # ptap ring in the substrate and ntap ring in the NWell
        for bottom, top in ((-half, self.ptap_top), (self.ntap_bottom, self.height + half)):
            canvas.box("Activ", -half, bottom, width + half, bottom + self.ring)
            canvas.box("Activ", -half, top - self.ring, width + half, top)
            if solid:
                canvas.box("Activ", -half, bottom, width + half, top)
            else:
                canvas.box("Activ", -half, bottom, half, top)
                canvas.box("Activ", width - half, bottom, width + half, top)

        low, high = -half - enclose, self.ptap_top + enclose
        canvas.box("pSD", -half - enclose, low, width + half + enclose, -half + self.ring + enclose)
        canvas.box("pSD", -half - enclose, self.ptap_bottom - enclose, width + half + enclose, high)
        if solid:
            canvas.box("pSD", -half - enclose, low, width + half + enclose, high)
        else:
            canvas.box("pSD", -half - enclose, low, half + enclose, high)
            canvas.box("pSD", width - half - enclose, low, width + half + enclose, high)
        if not solid:
            canvas.box("pSD", self.inset - r["pSD.i"], self.pmos_bottom - r["pSD.i"],
                       width - self.inset + r["pSD.i"], self.pmos_top + r["pSD.i"])

        well = half + r["NW.e"]
        canvas.box("NWell", -well, self.nwell_edge, width + well, self.nwell_top)

        # outer segments are contacted under the rails at every site
        for k in range(sites):
            x = self.track_x(k)
            canvas.contact(x, 0)
            canvas.contact(x, self.height)

        canvas.islands_due = not solid and islands == "placed"
        if solid or islands == "placed":
            return width
        island_pitch(r, list(islands), width)
        for x in islands:
            self.island(canvas, x, "ptap")
            self.island(canvas, x, "ntap")
        return width

    def _island(self, x, ring, flat):
        """Net, contact height and extent of an island on one inner segment."""
        r = self.rules
        if flat:
            w, h = r["island_flat_width"] / 2, r["island_flat_height"] / 2
        else:
            w, h = r["island_width"] / 2, r["island_height"] / 2
        if ring == "ptap":
            y, net = snap((self.ptap_bottom + self.ptap_top) / 2), "VSS.island"
        else:
            y, net = snap((self.ntap_bottom + self.ntap_top) / 2), "VDD.island"
        return net, y, (x - w, y - h, x + w, y + h)

    def island(self, canvas, x, ring, flat=False):
        """A contact on an inner ring segment under a Metal1 island.

        An island is tall, or flat where a channel wire passes close
        above or below the ring.
        """
        net, y, box = self._island(x, ring, flat)
        canvas.contact(x, y)
        canvas.box("Metal1", *box, net)

    def place_islands(self, canvas, sites):
        """Islands on both inner ring segments, clear of the cell's Metal1.

        From the left, each island takes the furthest free place that keeps
        the contact pitch; a flat island is tried where a tall one does not fit.
        """
        r = self.rules
        width = self.width(sites)
        edge = canvas.units(width)
        pitch = r["inner_contact_pitch"]
        step = 0.05

        def fits(x, ring, flat):
            net, _, box = self._island(x, ring, flat)
            return canvas.clearance(canvas.box_units(*box), net, edge) >= r["M1.b"] - 1e-9

        for ring in ("ptap", "ntap"):
            placed, last = [], 0.0
            while not placed or width - last > pitch / 2 + 1e-9:
                reach = pitch / 2 if not placed else last + pitch
                candidates = [snap(reach - k * step) for k in range(int(reach / step) + 1)]
                choice = next(((x, flat) for x in candidates if last + 1e-9 < x < width
                               for flat in (False, True) if fits(x, ring, flat)), None)
                if choice is None:
                    raise RuleError(f"{canvas.name}: no free place for a {ring} island before {reach:.2f} um")
                self.island(canvas, choice[0], ring, flat=choice[1])
                placed.append(choice[0])
                last = choice[0]
            island_pitch(r, placed, width)
        canvas.islands_due = False

    def pins(self, canvas, nets, sites):
        """Via landings for signal pins on free cross points of the grid."""
        width = self.width(sites)
        rows = [self.track_y(k) for k in range(2, round(self.height / self.rules["metal1_pitch"]) - 1)]
        rows.sort(key=lambda y: abs(y - self.cross))
        columns = [self.track_x(k) for k in range(sites)]
        for net in nets:
            own = [box for box, owner in canvas.metal if owner == net]
            if not own:
                raise RuleError(f"{canvas.name}: pin {net} has no Metal1")

            def reach(point):
                x, y = point
                gaps = []
                for box in own:
                    dx = max(box.left * 0.001 - x, x - box.right * 0.001, 0)
                    dy = max(box.bottom * 0.001 - y, y - box.top * 0.001, 0)
                    gaps.append(dx + 4 * dy)
                return min(gaps)

            points = sorted(((x, y) for y in rows for x in columns), key=lambda p: (round(reach(p), 3), abs(p[1] - self.cross)))
            canvas.landing(net, [p for p in points if reach(p) < 0.6], width)


@dataclass
class Node:
    net: str
    contacts: int = 0
    length: float = 0.0
    side: str = "rail"
    x: float = 0.0
    left: float = 0.0
    right: float = 0.0
    cuts: list = field(default_factory=list)
    metal: tuple = ()


@dataclass
class Gate:
    net: str
    w: float
    pad: float = 0.0
    row: int = 1
    bar: str = ""
    l: float = 0.13
    x: float = 0.0
    pad_x: float = 0.0
    pad_y: float = 0.0


def gate(device, **options):
    """A gate drawn as the schematic sizes one device."""
    return Gate(device.gate, device.w, l=device.l, **options)


class Strip:
    """One chain of devices of one type, sharing diffusion between gates."""

    def __init__(self, template, kind, x0, items, bars=None):
        if kind not in ("n", "p"):
            raise RuleError(f"strip kind {kind!r} is neither n nor p")
        if len(items) < 3 or len(items) % 2 == 0:
            raise RuleError("a strip runs node, gate, node, ... node")
        for k, item in enumerate(items):
            want = Node if k % 2 == 0 else Gate
            if not isinstance(item, want):
                raise RuleError(f"strip item {k} should be a {want.__name__}")
        self.t = template
        self.kind = kind
        self.items = items
        self.nodes = items[0::2]
        self.gates = items[1::2]
        self.bars = dict(bars or {})
        for name in {g.bar for g in self.gates if g.bar}:
            if name not in self.bars:
                raise RuleError(f"bar {name} has no contact place")
            rows = {g.row for g in self.gates if g.bar == name}
            nets = {g.net for g in self.gates if g.bar == name}
            if len(rows) != 1 or len(nets) != 1:
                raise RuleError(f"bar {name} joins gates of several rows or nets")
        self._place(x0)

    def _cut_span(self, node):
        """Contact centres of a node, packed from the rail or the inner edge
        of its band, and the Activ span that must enclose them."""
        r = self.t.rules
        size, space, enclose = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"]
        low, high = self._span(self.t.rules["nmos_width"] if self.kind == "n" else self.t.pmos_top - self.t.pmos_bottom)
        from_top = (self.kind == "p") == (node.side == "rail")
        ys = []
        for k in range(node.contacts):
            step = enclose + size / 2 + k * (size + space)
            ys.append(snap(high - step if from_top else low + step))
        ys.sort()
        if ys and (ys[0] - size / 2 - enclose < low - 1e-9 or ys[-1] + size / 2 + enclose > high + 1e-9):
            raise RuleError(f"node {node.net}: {node.contacts} contacts do not fit the band")
        return ys, (snap(ys[0] - size / 2 - enclose), snap(ys[-1] + size / 2 + enclose)) if ys else (0, 0)

    def _covers(self, gate, span):
        low, high = self._span(gate.w)
        return low <= span[0] + 1e-9 and high >= span[1] - 1e-9

    def _clear(self, k, side):
        """Room a contact on node k keeps from the gate on one side."""
        r = self.t.rules
        j = k + side
        if j < 0 or j >= len(self.items):
            return r["Cnt.c"]
        _, span = self._cut_span(self.items[k])
        if not self._covers(self.items[j], span):
            return r["Gat.d"] + r["Cnt.c"]
        return r["Cnt.f"]

    def _place(self, x0):
        r = self.t.rules
        cursor = x0
        last = len(self.items) - 1
        for k, item in enumerate(self.items):
            if isinstance(item, Gate):
                if item.l < r["Gat.a"] or item.w < r["Act.a"]:
                    raise RuleError(f"gate {item.net} is {item.w}/{item.l}, under Act.a or Gat.a")
                item.x = snap(cursor + item.l / 2)
                cursor = snap(cursor + item.l)
                continue
            if item.contacts:
                left, right = self._clear(k, -1), self._clear(k, 1)
                least = left + r["Cnt.a"] + right
            elif k in (0, last):
                raise RuleError(f"end node {item.net} of a strip must be contacted")
            else:
                left = right = 0
                least = r["Gat.b"]
            length = snap(max(item.length, least))
            item.left, item.right = cursor, snap(cursor + length)
            if item.contacts:
                # centre the contacts in the room that both gates leave
                item.x = snap((item.left + left + item.right - right) / 2)
            else:
                item.x = snap((item.left + item.right) / 2)
            cursor = item.right
        self.left = self.items[0].left
        self.right = self.items[-1].right
        rows = self.t.npad if self.kind == "n" else self.t.ppad
        for gate in self.gates:
            if gate.row not in (1, 2):
                raise RuleError(f"gate {gate.net}: pad row {gate.row} is neither 1 nor 2")
            gate.pad_x = snap(gate.x + gate.pad)
            gate.pad_y = rows[gate.row - 1]

    def _span(self, w):
        if self.kind == "n":
            return self.t.nmos_bottom, snap(self.t.nmos_bottom + w)
        return snap(self.t.pmos_top - w), self.t.pmos_top

    def draw(self, canvas):
        r = self.t.rules
        if self.kind == "n" and self.gates and max(g.w for g in self.gates) > r["nmos_width"] + 1e-9:
            raise RuleError("an NMOS is wider than the band")
        if self.kind == "p" and max(g.w for g in self.gates) > self.t.pmos_top - self.t.pmos_bottom + 1e-9:
            raise RuleError("a PMOS is wider than the band")

        # a node takes the narrower width of its two gates; the wider gate
        # carries its own width Act.c into the node, and the step must
        # still clear the narrower gate by Gat.d
        last = len(self.items) - 1
        reach = r["Act.c"]
        for k, item in enumerate(self.items):
            if isinstance(item, Gate):
                continue
            near = [self.items[j] for j in (k - 1, k + 1) if 0 <= j <= last]
            widths = {round(g.w, 6) for g in near}
            if len(widths) > 1 and item.right - item.left < reach + r["Gat.d"] - 1e-9:
                raise RuleError(f"node {item.net} between gates of widths {sorted(widths)} is "
                                f"shorter than Act.c plus Gat.d")
            low, high = self._span(min(g.w for g in near))
            canvas.box("Activ", item.left, low, item.right, high)
            if item.contacts:
                _, span = self._cut_span(item)
                if any(not self._covers(g, span) for g in near):
                    # the contacts sit on a pad that reaches them from the
                    # rail side and keeps Gat.d from the gates that miss them
                    pad_left, pad_right = item.left, item.right
                    if k > 0 and not self._covers(self.items[k - 1], span):
                        pad_left = snap(pad_left + r["Gat.d"])
                    if k < last and not self._covers(self.items[k + 1], span):
                        pad_right = snap(pad_right - r["Gat.d"])
                    if self.kind == "n":
                        low, high = low, max(high, span[1])
                    else:
                        low, high = min(low, span[0]), high
                    canvas.box("Activ", pad_left, low, pad_right, high)
            self._cut(canvas, item, low, high)
        for k, item in enumerate(self.items):
            if not isinstance(item, Gate):
                continue
            left, right = self.items[k - 1], self.items[k + 1]
            x1 = left.left if k - 1 == 0 else max(left.left, snap(left.right - reach))
            x2 = right.right if k + 1 == last else min(right.right, snap(right.left + reach))
            low, high = self._span(item.w)
            canvas.box("Activ", x1, low, x2, high)

        for gate in self.gates:
            for box in self._poly(gate):
                canvas.box("GatPoly", *box)
            if not gate.bar:
                self._pad_contact(canvas, gate.pad_x, gate.pad_y, gate.net)
        for name, x in self.bars.items():
            members = [g for g in self.gates if g.bar == name]
            left, y, right, _ = self._bar_box(name)
            canvas.box("GatPoly", left, y, right, y + self.t.pad)
            if x is None:
                continue
            y = members[0].pad_y
            self._pad_contact(canvas, x, y, members[0].net)
        self._check_poly()

    def _bar_box(self, name):
        """A bar reaches from its first pad to its last, and to its contact."""
        half = self.t.pad / 2
        members = [g for g in self.gates if g.bar == name]
        xs = [g.pad_x for g in members] + ([self.bars[name]] if self.bars[name] is not None else [])
        y = members[0].pad_y
        return (snap(min(xs) - half), snap(y - half), snap(max(xs) + half), snap(y + half))

    def _pad_contact(self, canvas, x, y, net):
        r = self.t.rules
        cap = r["M1.c1"] + r["Cnt.a"] / 2
        canvas.contact(x, y)
        canvas.box("Metal1", x - r["Cnt.a"] / 2, y - cap, x + r["Cnt.a"] / 2, y + cap, net)

    def _poly(self, gate):
        """The boxes of one gate's poly: line, pad and the joint between."""
        r = self.t.rules
        half = self.t.pad / 2
        low, high = self._span(gate.w)
        boxes = []
        if self.kind == "n":
            boxes.append((gate.x - gate.l / 2, low - r["Gat.c"], gate.x + gate.l / 2, gate.pad_y))
        else:
            boxes.append((gate.x - gate.l / 2, gate.pad_y, gate.x + gate.l / 2, high + r["Gat.c"]))
        boxes.append((gate.pad_x - half, gate.pad_y - half, gate.pad_x + half, gate.pad_y + half))
        if abs(gate.pad) > half:
            side = 1 if gate.pad > 0 else -1
            boxes.append((gate.x - side * gate.l / 2, gate.pad_y - half, gate.pad_x, gate.pad_y + half))
        return boxes

    def _cut(self, canvas, node, low, high):
        """The contacts of a node, with Metal1 over them."""
        if not node.contacts:
            return
        r = self.t.rules
        size = r["Cnt.a"]
        node.cuts, _ = self._cut_span(node)
        for y in node.cuts:
            canvas.contact(node.x, y)
        cap = r["M1.c1"] + size / 2
        node.metal = (node.cuts[0] - cap, node.cuts[-1] + cap)
        canvas.box("Metal1", node.x - size / 2, node.metal[0], node.x + size / 2, node.metal[1], node.net)

    def _check_poly(self):
        """Poly of different gates, bars apart, against Gat.b."""
        r = self.t.rules
        shapes = [(g, self._poly(g)) for g in self.gates]
        for name in self.bars:
            members = [g for g in self.gates if g.bar == name]
            shapes.append((members[0], [self._bar_box(name)]))
        for i, (a, boxes_a) in enumerate(shapes):
            for b, boxes_b in shapes[i + 1:]:
                if a is b or (a.bar and a.bar == b.bar):
                    continue
                for box_a in boxes_a:
                    for box_b in boxes_b:
                        dx = max(box_b[0] - box_a[2], box_a[0] - box_b[2], 0)
                        dy = max(box_b[1] - box_a[3], box_a[1] - box_b[3], 0)
                        if (dx * dx + dy * dy) ** 0.5 < r["Gat.b"] - 1e-9:
                            raise RuleError(f"poly of gates {a.net} at {a.x} and {b.net} at {b.x} "
                                            f"is closer than Gat.b")

    def node(self, net):
        found = [n for n in self.nodes if n.net == net]
        if len(found) != 1:
            raise RuleError(f"strip has {len(found)} nodes named {net}")
        return found[0]


def rail_drop(canvas, template, node, kind):
    """Metal1 from a node's contacts to its rail."""
    half = template.rules["Cnt.a"] / 2
    if kind == "n":
        canvas.box("Metal1", node.x - half, 0, node.x + half, node.metal[1], "VSS")
    else:
        canvas.box("Metal1", node.x - half, node.metal[0], node.x + half, template.height, "VDD")


def storage_spacing(rules, strips, nets):
    """Least distance between diffusion of two storage nodes of one device type.

    Refuses a layout below node.spacing, so a cell script cannot draw one.
    """
    least = None
    for kind in ("n", "p"):
        spans = [(node.net, node.left, node.right) for strip in strips if strip.kind == kind
                 for node in strip.nodes if node.net in nets]
        for i, (net_a, left_a, right_a) in enumerate(spans):
            for net_b, left_b, right_b in spans[i + 1:]:
                if net_a == net_b:
                    continue
                gap = max(left_b - right_a, left_a - right_b)
                least = gap if least is None else min(least, gap)
    if least is not None and least < rules["node.spacing"] - 1e-9:
        raise RuleError(f"storage nodes {nets} lie {least:.3f} um apart, under node.spacing")
    return least


def island_pitch(rules, xs, width):
    """Contacts on an inner ring segment, no further apart than the pitch."""
    pitch = rules["inner_contact_pitch"]
    points = [0.0] + sorted(xs) + [width]
    gaps = [b - a for a, b in zip(points, points[1:])]
    gaps[0] *= 2
    gaps[-1] *= 2
    if len(points) < 3 or max(gaps) > pitch + 1e-9:
        raise RuleError(f"inner ring contacts at {points[1:-1]} leave more than {pitch} um between contacts")


def vertical(canvas, net, x, y1, y2, width=0.16):
    low, high = min(y1, y2), max(y1, y2)
    if high - low < width:
        middle = (low + high) / 2
        low, high = snap(middle - width / 2), snap(middle + width / 2)
    canvas.box("Metal1", snap(x - width / 2), low, snap(x + width / 2), high, net)


def horizontal(canvas, net, y, x1, x2, width=0.16):
    canvas.box("Metal1", min(x1, x2) - width / 2, snap(y - width / 2), max(x1, x2) + width / 2,
               snap(y + width / 2), net)


def crossunder(canvas, template, net, x1, x2, flat=(False, False)):
    """A poly wire in the NWell gap, contacted to Metal1 at both ends.

    Each end's Metal1 runs along a column, or lies flat where a channel
    wire passes close above it.
    """
    r = template.rules
    y = template.cross
    half = template.pad / 2
    canvas.box("GatPoly", min(x1, x2) - half, y - r["Gat.a"] / 2 - 0.015, max(x1, x2) + half,
               y + r["Gat.a"] / 2 + 0.015)
    cap = r["M1.c1"] + r["Cnt.a"] / 2
    for x, lying in zip((x1, x2), flat):
        canvas.box("GatPoly", x - half, y - half, x + half, y + half)
        canvas.contact(x, y)
        if lying:
            canvas.box("Metal1", x - cap, y - r["Cnt.a"] / 2, x + cap, y + r["Cnt.a"] / 2, net)
        else:
            canvas.box("Metal1", x - r["Cnt.a"] / 2, y - cap, x + r["Cnt.a"] / 2, y + cap, net)


def new_cell(rules, name):
    return Canvas(rules, name), Template(rules)
