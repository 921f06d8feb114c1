"""Row template of fc_site and the device strips that are drawn on it.

Every cell is a frame of whole sites, with a ptap ring round the NMOS band and
an ntap ring round the PMOS band. Side and outer ring segments are centred on
the cell edges, which lets abutted cells share one segment. A strip is a chain
of diffusion nodes and gates drawn left to right in one band, and the cell
script wires the places that it returns.
"""

import math
from dataclasses import dataclass, field

from .draw import DBU, Canvas
from .rules import RuleError

# search step for island places
ISLAND_STEP = 0.05

# Cross points are ranked by their distance from the net's own Metal1, a
# vertical step counting four horizontal ones, because a landing joins its net
# only by a horizontal bar. Points further than LANDING_REACH are not tried.
VERTICAL_WEIGHT = 4
LANDING_REACH = 0.6

# The crossunder poly is as wide as the Metal1 wires that it joins, where
# Gat.a would allow 0.13 um.
CROSSUNDER_WIDTH = 0.16


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Template:
    def __init__(self, rules):
        self.rules = rules
        self.site_width = rules["site_width"]
        self.height = rules["height"]
        self.ring_width = rules["ring.width"]
        self.ring_gap = rules["ring.gap"]
        self.pad_size = rules["Cnt.a"] + 2 * rules["Cnt.d"]
        self.pad_gap = max(rules["Gat.d"], rules["Cnt.e"] - rules["Cnt.d"])

        # vertical bands from the VSS rail centre up
        # Each band has two rows of gate pads. A poly bar in row 2 can then
        # pass over gates whose pads sit in row 1.
        half = self.ring_width / 2
        step = self.pad_size + rules["Gat.b"]
        self.nmos_bottom = snap(half + self.ring_gap)
        self.nmos_top = snap(self.nmos_bottom + rules["nmos_width"])
        self.nmos_pads = (snap(self.nmos_top + self.pad_gap + self.pad_size / 2),
                          snap(self.nmos_top + self.pad_gap + self.pad_size / 2 + step))
        self.ptap_bottom = snap(max(self.nmos_pads[1] + self.pad_size / 2 + self.pad_gap,
                                    self.nmos_top + self.ring_gap))
        self.ptap_top = snap(self.ptap_bottom + self.ring_width)
        self.nwell_edge = snap(self.ptap_top + rules["NW.f"])
        self.ntap_bottom = snap(self.nwell_edge + rules["NW.e"])
        self.ntap_top = snap(self.ntap_bottom + self.ring_width)
        self.pmos_top = snap(self.height - half - self.ring_gap)
        row2 = snap(self.ntap_top + self.pad_gap + self.pad_size / 2)
        self.pmos_pads = (snap(row2 + step), row2)
        self.pmos_bottom = snap(max(self.pmos_pads[0] + self.pad_size / 2 + self.pad_gap,
                                    self.ntap_top + self.ring_gap))
        self.nwell_top = snap(self.height + half + rules["NW.e"])
        self.inset = snap(half + self.ring_gap)

        # routing tracks
        # Each band has one Metal1 track, under the row-1 pads (NMOS) or over
        # the signal contacts (PMOS). Three channel tracks run between the
        # row-2 pads, and poly crosses under them in the NWell gap.
        wire = rules["M1.a"]
        cut = rules["Cnt.a"] + 2 * rules["M1.c1"]
        self.nmos_track = snap(self.nmos_bottom + rules["Cnt.c"] + cut - rules["M1.c1"] + rules["M1.b"] + wire / 2)
        self.pmos_track = snap(self.pmos_bottom + rules["Cnt.c"] + cut - rules["M1.c1"] + rules["M1.b"] + wire / 2)
        low = self.nmos_pads[1] + rules["Cnt.a"] / 2 + rules["M1.c1"] + rules["M1.b"] + wire / 2
        high = self.pmos_pads[1] - rules["Cnt.a"] / 2 - rules["M1.c1"] - rules["M1.b"] - wire / 2
        self.channel = (snap(low), snap((low + high) / 2), snap(high))
        self.cross = snap((self.ptap_top + self.ntap_bottom) / 2)

        # A lane between the PMOS row-1 pads and the PMOS track, for a net
        # that joins row-1 pads under the band. It is free wherever no inner
        # contact of another net sits on it.
        self.pmos_lane = snap(self.pmos_pads[0] + rules["Cnt.a"] / 2 + rules["M1.c1"] + rules["M1.b"] + wire / 2)
        if self.pmos_lane + wire / 2 + rules["M1.b"] > self.pmos_track - wire / 2 + 1e-9:
            raise RuleError(f"the PMOS lane at {self.pmos_lane:.3f} um crowds the PMOS track at {self.pmos_track:.3f} um")

        # pads beside contact columns
        # A pad moved by pad_shift away from the contact column next to its
        # gate keeps M1.b from that column. An uncontacted node of pad_node
        # keeps Gat.b between two pads in one row, or between a gate line and
        # a pad moved by pad_shift towards it.
        column = rules["Gat.a"] / 2 + rules["Cnt.f"] + rules["Cnt.a"] / 2
        self.pad_shift = snap(rules["Cnt.a"] + rules["M1.b"] - column)
        self.pad_node = snap(rules["Gat.b"] + self.pad_size - rules["Gat.a"])

        if self.pmos_top - self.pmos_bottom < rules["pmos_width"] - 1e-9:
            raise RuleError(f"the template leaves {self.pmos_top - self.pmos_bottom:.3f} um for the PMOS band, "
                            f"under pmos_width {rules['pmos_width']}")

    # placement grid of pins
    def track_x(self, k):
        return snap(self.rules["metal2_offset"] + k * self.rules["metal2_pitch"])

    def track_y(self, k):
        return snap(k * self.rules["metal1_pitch"])

    def width(self, sites):
        return snap(sites * self.site_width)

    def sites_for(self, *strips):
        """Least whole sites that hold the strips and the ring inset on the right."""
        right = max(strip.right for strip in strips) + self.inset
        return math.ceil(round(right / self.site_width, 6))

    def frame(self, canvas, sites, solid=False, islands="placed"):
        """Rails, both rings, wells, implants and the boundary of a cell.

        A cell with inner ring segments gives its island places, or
        "placed" when it calls place_islands() once its routing is drawn.
        """
        rules = self.rules
        width = self.width(sites)
        half = self.ring_width / 2
        enclose = rules["pSD.c1"]
        rail = rules["rail_width"] / 2

        canvas.box("prBoundary", 0, 0, width, self.height)
        canvas.box("Metal1", 0, -rail, width, rail, "VSS")
        canvas.box("Metal1", 0, self.height - rail, width, self.height + rail, "VDD")

        # ptap ring in the substrate and ntap ring in the NWell
        for bottom, top in ((-half, self.ptap_top), (self.ntap_bottom, self.height + half)):
            canvas.box("Activ", -half, bottom, width + half, bottom + self.ring_width)
            canvas.box("Activ", -half, top - self.ring_width, width + half, top)
            if solid:
                canvas.box("Activ", -half, bottom, width + half, top)
            else:
                canvas.box("Activ", -half, bottom, half, top)
                canvas.box("Activ", width - half, bottom, width + half, top)

        low, high = -half - enclose, self.ptap_top + enclose
        canvas.box("pSD", -half - enclose, low, width + half + enclose, -half + self.ring_width + enclose)
        canvas.box("pSD", -half - enclose, self.ptap_bottom - enclose, width + half + enclose, high)
        if solid:
            canvas.box("pSD", -half - enclose, low, width + half + enclose, high)
        else:
            canvas.box("pSD", -half - enclose, low, half + enclose, high)
            canvas.box("pSD", width - half - enclose, low, width + half + enclose, high)
        if not solid:
            canvas.box("pSD", self.inset - rules["pSD.i"], self.pmos_bottom - rules["pSD.i"],
                       width - self.inset + rules["pSD.i"], self.pmos_top + rules["pSD.i"])

        well = half + rules["NW.e"]
        canvas.box("NWell", -well, self.nwell_edge, width + well, self.nwell_top)

        # outer segments contacted under the rails at every site
        for k in range(sites):
            x = self.track_x(k)
            canvas.contact(x, 0)
            canvas.contact(x, self.height)

        canvas.islands_due = not solid and islands == "placed"
        if solid or islands == "placed":
            return width
        island_pitch(rules, list(islands), width)
        for x in islands:
            self.island(canvas, x, "ptap")
            self.island(canvas, x, "ntap")
        return width

    def _island(self, x, ring, flat):
        """Net, contact height and extent of an island on one inner segment."""
        rules = self.rules
        if flat:
            half_width, half_height = rules["island_flat_width"] / 2, rules["island_flat_height"] / 2
        else:
            half_width, half_height = rules["island_width"] / 2, rules["island_height"] / 2
        if ring == "ptap":
            y, net = snap((self.ptap_bottom + self.ptap_top) / 2), "VSS.island"
        else:
            y, net = snap((self.ntap_bottom + self.ntap_top) / 2), "VDD.island"
        return net, y, (x - half_width, y - half_height, x + half_width, y + half_height)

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
        the contact pitch. A flat island is tried where a tall one does not fit.
        """
        rules = self.rules
        width = self.width(sites)
        edge = canvas.units(width)
        pitch = rules["inner_contact_pitch"]

        def fits(x, ring, flat):
            net, _, box = self._island(x, ring, flat)
            return canvas.clearance(canvas.box_units(*box), net, edge) >= rules["M1.b"] - 1e-9

        for ring in ("ptap", "ntap"):
            placed, last = [], 0.0
            while not placed or width - last > pitch / 2 + 1e-9:
                reach = pitch / 2 if not placed else last + pitch
                candidates = [snap(reach - k * ISLAND_STEP) for k in range(int(reach / ISLAND_STEP) + 1)]
                choice = next(((x, flat) for x in candidates if last + 1e-9 < x < width
                               for flat in (False, True) if fits(x, ring, flat)), None)
                if choice is None:
                    raise RuleError(f"{canvas.name}: no free place for a {ring} island before {reach:.2f} um")
                self.island(canvas, choice[0], ring, flat=choice[1])
                placed.append(choice[0])
                last = choice[0]
            island_pitch(rules, placed, width)
        canvas.islands_due = False

    def pins(self, canvas, nets, sites):
        """Via landings for signal pins on free cross points of the grid."""
        width = self.width(sites)

        # Metal1 tracks clear of the rails
        tracks = round(self.height / self.rules["metal1_pitch"])
        rows = [self.track_y(k) for k in range(2, tracks - 1)]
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
                    dx = max(box.left * DBU - x, x - box.right * DBU, 0)
                    dy = max(box.bottom * DBU - y, y - box.top * DBU, 0)
                    gaps.append(dx + VERTICAL_WEIGHT * dy)
                return min(gaps)

            points = sorted(((x, y) for y in rows for x in columns),
                            key=lambda point: (round(reach(point), 3), abs(point[1] - self.cross)))
            canvas.landing(net, [point for point in points if reach(point) < LANDING_REACH], width)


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
    name: str = ""


def gate(device, **options):
    """A gate drawn as the schematic sizes one device, named after it."""
    return Gate(device.gate, device.w, l=device.l, name=device.name, **options)


def fingers(template, kind, device, **options):
    """A device as the fewest equal gates that fit its band, named DEVICE.1, DEVICE.2 and so on.

    A device that fits keeps its own name. The finger width must fall on the
    manufacturing grid, because LVS merges the fingers back to the schematic's width.
    """
    if kind == "n":
        band = template.rules["nmos_width"]
    elif kind == "p":
        band = snap(template.pmos_top - template.pmos_bottom)
    else:
        raise RuleError(f"device {device.name}: band kind {kind!r} is neither n nor p")
    count = math.ceil(round(device.w / band, 6))
    if count == 1:
        return [gate(device, **options)]
    width = snap(device.w / count)
    if abs(width * count - device.w) > 1e-6:
        raise RuleError(f"device {device.name}: {device.w} um does not split into {count} fingers on the grid")
    return [Gate(device.gate, width, l=device.l, name=f"{device.name}.{k}", **options) for k in range(1, count + 1)]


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
        self.template = template
        self.kind = kind
        self.items = items
        self.nodes = items[0::2]
        self.gates = items[1::2]
        self.bars = dict(bars or {})
        for name in {gate.bar for gate in self.gates if gate.bar}:
            if name not in self.bars:
                raise RuleError(f"bar {name} has no contact place")
            rows = {gate.row for gate in self.gates if gate.bar == name}
            nets = {gate.net for gate in self.gates if gate.bar == name}
            if len(rows) != 1 or len(nets) != 1:
                raise RuleError(f"bar {name} joins gates of several rows or nets")
        self._place(x0)

    def _band(self):
        if self.kind == "n":
            return self.template.rules["nmos_width"]
        return self.template.pmos_top - self.template.pmos_bottom

    def _cut_span(self, node):
        """Contact centres of a node, packed from the rail or the inner edge
        of its band, and the Activ span that must enclose them."""
        rules = self.template.rules
        size, space, enclose = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
        low, high = self._span(self._band())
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
        rules = self.template.rules
        j = k + side
        if j < 0 or j >= len(self.items):
            return rules["Cnt.c"]
        _, span = self._cut_span(self.items[k])
        if not self._covers(self.items[j], span):
            return rules["Gat.d"] + rules["Cnt.c"]
        return rules["Cnt.f"]

    def _place(self, x0):
        rules = self.template.rules
        cursor = x0
        last = len(self.items) - 1
        for k, item in enumerate(self.items):
            if isinstance(item, Gate):
                if item.l < rules["Gat.a"] or item.w < rules["Act.a"]:
                    raise RuleError(f"gate {item.net} is {item.w}/{item.l}, under Act.a or Gat.a")
                item.x = snap(cursor + item.l / 2)
                cursor = snap(cursor + item.l)
                continue
            if item.contacts:
                left, right = self._clear(k, -1), self._clear(k, 1)
                least = left + rules["Cnt.a"] + right
            elif k in (0, last):
                raise RuleError(f"end node {item.net} of a strip must be contacted")
            else:
                left = right = 0
                least = rules["Gat.b"]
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
        rows = self.template.nmos_pads if self.kind == "n" else self.template.pmos_pads
        for gate in self.gates:
            if gate.row not in (1, 2):
                raise RuleError(f"gate {gate.net}: pad row {gate.row} is neither 1 nor 2")
            gate.pad_x = snap(gate.x + gate.pad)
            gate.pad_y = rows[gate.row - 1]

    def _span(self, w):
        if self.kind == "n":
            return self.template.nmos_bottom, snap(self.template.nmos_bottom + w)
        return snap(self.template.pmos_top - w), self.template.pmos_top

    def draw(self, canvas):
        rules = self.template.rules
        if self.kind == "n" and self.gates and max(gate.w for gate in self.gates) > rules["nmos_width"] + 1e-9:
            raise RuleError("an NMOS is wider than the band")
        if self.kind == "p" and max(gate.w for gate in self.gates) > self._band() + 1e-9:
            raise RuleError("a PMOS is wider than the band")

        # diffusion nodes
        # A node takes the narrower width of its two gates. The wider gate
        # carries its own width Act.c into the node, and the width step must
        # still keep Gat.d from the narrower gate.
        last = len(self.items) - 1
        reach = rules["Act.c"]
        for k, item in enumerate(self.items):
            if isinstance(item, Gate):
                continue
            near = [self.items[j] for j in (k - 1, k + 1) if 0 <= j <= last]
            widths = {round(gate.w, 6) for gate in near}
            if len(widths) > 1 and item.right - item.left < reach + rules["Gat.d"] - 1e-9:
                raise RuleError(f"node {item.net} between gates of widths {sorted(widths)} is "
                                f"shorter than Act.c plus Gat.d")
            low, high = self._span(min(gate.w for gate in near))
            canvas.box("Activ", item.left, low, item.right, high)
            if item.contacts:
                _, span = self._cut_span(item)
                if any(not self._covers(gate, span) for gate in near):
                    # Contacts that a gate does not cover sit on an Activ pad
                    # from the rail side, held back Gat.d from that gate.
                    pad_left, pad_right = item.left, item.right
                    if k > 0 and not self._covers(self.items[k - 1], span):
                        pad_left = snap(pad_left + rules["Gat.d"])
                    if k < last and not self._covers(self.items[k + 1], span):
                        pad_right = snap(pad_right - rules["Gat.d"])
                    if self.kind == "n":
                        low, high = low, max(high, span[1])
                    else:
                        low, high = min(low, span[0]), high
                    canvas.box("Activ", pad_left, low, pad_right, high)
            self._cut(canvas, item, low, high)

        # gate Activ
        for k, item in enumerate(self.items):
            if not isinstance(item, Gate):
                continue
            left, right = self.items[k - 1], self.items[k + 1]
            x1 = left.left if k - 1 == 0 else max(left.left, snap(left.right - reach))
            x2 = right.right if k + 1 == last else min(right.right, snap(right.left + reach))
            low, high = self._span(item.w)
            canvas.box("Activ", x1, low, x2, high)

        # poly, pads and bars
        for gate in self.gates:
            for box in self._poly(gate):
                canvas.box("GatPoly", *box)
            if not gate.bar:
                self._pad_contact(canvas, gate.pad_x, gate.pad_y, gate.net)
        for name in self.bars:
            members = [gate for gate in self.gates if gate.bar == name]
            left, y, right, _ = self._bar_box(name)
            canvas.box("GatPoly", left, y, right, y + self.template.pad_size)
            for x in self._bar_contacts(name):
                self._pad_contact(canvas, x, members[0].pad_y, members[0].net)
        self._check_poly()

    def _bar_contacts(self, name):
        """Contact places of a bar: none, one x, or several x that keep M1.b between their Metal1."""
        place = self.bars[name]
        if place is None:
            return ()
        xs = tuple(sorted(place)) if isinstance(place, (tuple, list)) else (place,)
        if not xs:
            raise RuleError(f"bar {name}: an empty list of contact places, where None means no contact")
        rules = self.template.rules
        reach = rules["Cnt.a"] + rules["M1.b"]
        if any(b - a < reach - 1e-9 for a, b in zip(xs, xs[1:])):
            raise RuleError(f"bar {name}: contacts at {list(xs)} are not {reach:.2f} um apart")
        return xs

    def _bar_box(self, name):
        """A bar reaches from its first pad to its last, and to its contacts."""
        half = self.template.pad_size / 2
        members = [gate for gate in self.gates if gate.bar == name]
        xs = [gate.pad_x for gate in members] + list(self._bar_contacts(name))
        y = members[0].pad_y
        return (snap(min(xs) - half), snap(y - half), snap(max(xs) + half), snap(y + half))

    def _pad_contact(self, canvas, x, y, net):
        rules = self.template.rules
        cap = rules["M1.c1"] + rules["Cnt.a"] / 2
        canvas.contact(x, y)
        canvas.box("Metal1", x - rules["Cnt.a"] / 2, y - cap, x + rules["Cnt.a"] / 2, y + cap, net)

    def _poly(self, gate):
        """The boxes of one gate's poly: line, pad and the joint between."""
        rules = self.template.rules
        half = self.template.pad_size / 2
        low, high = self._span(gate.w)
        boxes = []
        if self.kind == "n":
            boxes.append((gate.x - gate.l / 2, low - rules["Gat.c"], gate.x + gate.l / 2, gate.pad_y))
        else:
            boxes.append((gate.x - gate.l / 2, gate.pad_y, gate.x + gate.l / 2, high + rules["Gat.c"]))
        boxes.append((gate.pad_x - half, gate.pad_y - half, gate.pad_x + half, gate.pad_y + half))
        if abs(gate.pad) > half:
            side = 1 if gate.pad > 0 else -1
            boxes.append((gate.x - side * gate.l / 2, gate.pad_y - half, gate.pad_x, gate.pad_y + half))
        return boxes

    def _cut(self, canvas, node, low, high):
        """The contacts of a node, with Metal1 over them."""
        if not node.contacts:
            return
        rules = self.template.rules
        size = rules["Cnt.a"]
        node.cuts, _ = self._cut_span(node)
        for y in node.cuts:
            canvas.contact(node.x, y)
        cap = rules["M1.c1"] + size / 2
        node.metal = (node.cuts[0] - cap, node.cuts[-1] + cap)
        canvas.box("Metal1", node.x - size / 2, node.metal[0], node.x + size / 2, node.metal[1], node.net)

    def _check_poly(self):
        """Poly of different gates, bars apart, against Gat.b."""
        rules = self.template.rules
        shapes = [(gate, self._poly(gate)) for gate in self.gates]
        for name in self.bars:
            members = [gate for gate in self.gates if gate.bar == name]
            shapes.append((members[0], [self._bar_box(name)]))
        for i, (a, boxes_a) in enumerate(shapes):
            for b, boxes_b in shapes[i + 1:]:
                if a is b or (a.bar and a.bar == b.bar):
                    continue
                for box_a in boxes_a:
                    for box_b in boxes_b:
                        dx = max(box_b[0] - box_a[2], box_a[0] - box_b[2], 0)
                        dy = max(box_b[1] - box_a[3], box_a[1] - box_b[3], 0)
                        if (dx * dx + dy * dy) ** 0.5 < rules["Gat.b"] - 1e-9:
                            raise RuleError(f"poly of gates {a.net} at {a.x} and {b.net} at {b.x} "
                                            f"is closer than Gat.b")

    # lookups for the cell scripts
    def node(self, net):
        found = [node for node in self.nodes if node.net == net]
        if len(found) != 1:
            raise RuleError(f"strip has {len(found)} nodes named {net}")
        return found[0]

    def gate(self, name):
        """The gate of the named schematic device."""
        found = [gate for gate in self.gates if gate.name == name]
        if len(found) != 1:
            raise RuleError(f"strip has {len(found)} gates of device {name!r}")
        return found[0]

    def between(self, left, right):
        """The node between the gates of two named devices, for a net with several nodes."""
        position = {id(item): k for k, item in enumerate(self.items)}
        first, second = position[id(self.gate(left))], position[id(self.gate(right))]
        if second != first + 2:
            raise RuleError(f"devices {left} and {right} are not neighbours in the strip")
        return self.items[first + 1]

    def place_pad(self, name, x):
        """Moves the pad of a named device's gate to x, before the strip is drawn."""
        gate = self.gate(name)
        gate.pad = snap(x - gate.x)
        gate.pad_x = snap(x)


def align(*strips):
    """Lengthens nodes so that strips of equally many items, started at one x,
    have their gates at the same x.

    Each node takes the greatest length that any strip gives it. Call this
    before moving pads, because the gates move.
    """
    if len(strips) < 2:
        raise RuleError("aligning needs two strips or more")
    if len({len(strip.items) for strip in strips}) != 1:
        raise RuleError(f"strips of {sorted({len(strip.items) for strip in strips})} items do not align")
    if len({strip.left for strip in strips}) != 1:
        raise RuleError(f"strips start at {sorted({strip.left for strip in strips})} um, not at one x")
    for nodes in zip(*(strip.nodes for strip in strips)):
        longest = max(snap(node.right - node.left) for node in nodes)
        for node in nodes:
            node.length = longest
    for strip in strips:
        strip._place(strip.left)
    for gates in zip(*(strip.gates for strip in strips)):
        if len({gate.x for gate in gates}) != 1:
            raise RuleError(f"gates {[gate.name or gate.net for gate in gates]} do not line up")


def rail_drop(canvas, template, node, kind):
    """Metal1 from a node's contacts to its rail."""
    half = template.rules["Cnt.a"] / 2
    if kind == "n":
        canvas.box("Metal1", node.x - half, 0, node.x + half, node.metal[1], "VSS")
    else:
        canvas.box("Metal1", node.x - half, node.metal[0], node.x + half, template.height, "VDD")


def rail_drops(canvas, template, strips):
    """Every VSS and VDD node of the strips down or up to its rail."""
    for strip in strips:
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, template, node, strip.kind)


def state_on_tracks(canvas, template, nmos, pmos, net="N", cover_contacts=False):
    """A static gate's state node on each band track, from the output gate's pad to every drain.

    Returns the output gates by strip kind. With cover_contacts, each drain's
    contact column is also covered over its whole height.
    """
    outputs = {"n": nmos.gate("MNO"), "p": pmos.gate("MPO")}
    for strip, track in ((nmos, template.nmos_track), (pmos, template.pmos_track)):
        output = outputs[strip.kind]
        drains = [node for node in strip.nodes if node.net == net]
        horizontal(canvas, net, track, output.pad_x, drains[-1].x)
        vertical(canvas, net, output.pad_x, output.pad_y, track)
        for node in drains:
            if cover_contacts:
                vertical(canvas, net, node.x, node.metal[0], node.metal[1])
            vertical(canvas, net, node.x, track, node.metal[0] if strip is pmos else node.metal[1])
    return outputs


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


def vertical(canvas, net, x, y1, y2, width=None):
    """A Metal1 wire along a column, M1.a wide unless given, and never shorter than its width."""
    width = canvas.rules["M1.a"] if width is None else width
    low, high = min(y1, y2), max(y1, y2)
    if high - low < width:
        middle = (low + high) / 2
        low, high = snap(middle - width / 2), snap(middle + width / 2)
    canvas.box("Metal1", snap(x - width / 2), low, snap(x + width / 2), high, net)


def horizontal(canvas, net, y, x1, x2, width=None):
    """A Metal1 wire along a row, M1.a wide unless given, with half-width square ends."""
    width = canvas.rules["M1.a"] if width is None else width
    canvas.box("Metal1", min(x1, x2) - width / 2, snap(y - width / 2), max(x1, x2) + width / 2,
               snap(y + width / 2), net)


def crossunder(canvas, template, net, x1, x2, flat=(False, False), taps=()):
    """A poly wire in the NWell gap, contacted to Metal1 at both ends.

    Each end's Metal1 runs along a column, or lies flat where a channel
    wire passes close above it. Taps are further columns of the net that
    the wire contacts between its ends. flat gives the two ends, or the two
    ends and then each tap. A tap lies flat where a column reaches the wire
    from one side only and an island sits on the other.
    """
    rules = template.rules
    y = template.cross
    half = template.pad_size / 2
    low, high = min(x1, x2), max(x1, x2)
    flat = tuple(flat)
    if len(flat) == 2:
        flat += (False,) * len(taps)
    if len(flat) != 2 + len(taps):
        raise RuleError(f"crossunder flat gives {len(flat)} places for 2 ends and {len(taps)} taps")
    # a tap keeps M1.b from the Metal1 of every other contact on the wire
    reach = rules["Cnt.a"] + rules["M1.b"]
    points = sorted((x1, x2) + tuple(taps))
    if any(not low < x < high for x in taps) or any(b - a < reach - 1e-9 for a, b in zip(points, points[1:])):
        raise RuleError(f"crossunder taps {sorted(taps)} are not inside {low} to {high} with {reach:.2f} um between contacts")
    canvas.box("GatPoly", low - half, y - CROSSUNDER_WIDTH / 2, high + half, y + CROSSUNDER_WIDTH / 2)
    cap = rules["M1.c1"] + rules["Cnt.a"] / 2
    for x, lying in zip((x1, x2) + tuple(taps), flat):
        canvas.box("GatPoly", x - half, y - half, x + half, y + half)
        canvas.contact(x, y)
        if lying:
            canvas.box("Metal1", x - cap, y - rules["Cnt.a"] / 2, x + cap, y + rules["Cnt.a"] / 2, net)
        else:
            canvas.box("Metal1", x - rules["Cnt.a"] / 2, y - cap, x + rules["Cnt.a"] / 2, y + cap, net)


def new_cell(rules, name):
    return Canvas(rules, name), Template(rules)
