"""klayout.db drawing primitives for the cell scripts.

A Canvas holds one cell, drawn in um. It refuses a box that is off the
manufacturing grid or narrower than the kit's width rule for its layer. Metal1
boxes carry their net, which lets the canvas mark pins and refuse shorts.
"""

import klayout.db as db

from .rules import RuleError

DBU = 0.001

# A pin landing holds one Via1 (V1.a, 0.19 um) with the kit's Metal1 enclosure
# of 0.01 um at its sides and 0.05 um at its ends (V1.c, V1.c1).
LANDING = (0.21, 0.29)

WIDTH_RULE = {
    "Activ": "Act.a",
    "GatPoly": "Gat.a",
    "Metal1": "M1.a",
    "pSD": "pSD.a",
    "NWell": "NW.a",
}


def _gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5 * DBU


def open_cell(gds, name, error=RuleError):
    """The layout and the named cell of a GDS file, or error with a clear message."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"can't read {gds}: {problem}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{gds} has no cell {name}")
    return layout, cell


class Canvas:
    def __init__(self, rules, name):
        self.rules = rules
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self.metal = []
        self.ports = {}
        self.islands_due = False

    def _index(self, layer):
        if layer not in self._layers:
            number, datatype = self.rules.layer(layer)
            self._layers[layer] = self.layout.layer(number, datatype)
        return self._layers[layer]

    def units(self, value):
        steps = value / self.rules.grid
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{self.name}: {value:.4f} um is off the {self.rules.grid} um grid")
        return int(round(value / DBU))

    def box(self, layer, x1, y1, x2, y2, net=None):
        left, right = sorted((self.units(x1), self.units(x2)))
        bottom, top = sorted((self.units(y1), self.units(y2)))
        if layer == "Cont":
            size = self.units(self.rules["Cnt.a"])
            if right - left != size or top - bottom != size:
                raise RuleError(f"{self.name}: contact at ({x1}, {y1}) is not {self.rules['Cnt.a']} um square")
        elif layer in WIDTH_RULE:
            rule = WIDTH_RULE[layer]
            least = self.units(self.rules[rule])
            if min(right - left, top - bottom) < least:
                raise RuleError(
                    f"{self.name}: {layer} box ({x1}, {y1}; {x2}, {y2}) is narrower than {rule} "
                    f"{self.rules[rule]} um")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self._index(layer)).insert(shape)
        if layer == "Metal1":
            self.metal.append((shape, net))
        return shape

    def box_units(self, x1, y1, x2, y2):
        return db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2))

    def contact(self, x, y):
        half = self.rules["Cnt.a"] / 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def wire(self, layer, points, width, net=None):
        """A Manhattan path, drawn as boxes with half-width square ends."""
        half = width / 2
        if len(points) == 1:
            (x, y), = points
            self.box(layer, x - half, y - half, x + half, y + half, net)
            return
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise RuleError(f"{self.name}: wire segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half, net)

    def label(self, layer, text, x, y):
        trans = db.Trans(self.units(x), self.units(y))
        self.cell.shapes(self._index(layer)).insert(db.Text(text, trans))

    def clearance(self, box, net, width):
        """Least distance from a box to Metal1 of other nets and to the cell sides.

        A side counts at twice the distance, because the neighbour's Metal1
        keeps the other half of the space.
        """
        least = 2 * min(box.left, width - box.right) * DBU
        for shape, owner in self.metal:
            if owner != net:
                least = min(least, _gap(box, shape))
        return least

    def landing(self, net, points, width, size=LANDING):
        """A via landing for a pin at the first cross point that fits.

        Each point is a (x, y) cross point of the routing grid. The pad is
        joined to the net's own Metal1 by a bar at the pad's height; the pad
        and bar must clear other nets by M1.b and the cell sides by half of it.
        """
        space = self.rules["M1.b"]
        half_x, half_y = size[0] / 2, size[1] / 2
        own = [shape for shape, owner in self.metal if owner == net]
        edge = self.units(width)
        for x, y in points:
            pad = db.Box(self.units(x - half_x), self.units(y - half_y),
                         self.units(x + half_x), self.units(y + half_y))
            pieces = [pad]
            if not any(shape.touches(pad) for shape in own):
                reach = [shape for shape in own
                         if shape.bottom <= pad.bottom and shape.top >= pad.top]
                if not reach:
                    continue
                nearest = min(reach, key=lambda s: min(abs(s.left - pad.right), abs(pad.left - s.right)))
                if nearest.right < pad.left:
                    left, right = nearest.right, pad.left
                else:
                    left, right = pad.right, nearest.left
                pieces.append(db.Box(left, pad.bottom, right, pad.top))
            # A gap to the net's own Metal1 must close or be a full space,
            # because a sliver between the two is a notch.
            notch = any(0 < _gap(piece, shape) < space - 1e-9 for piece in pieces for shape in own)
            if not notch and all(self.clearance(piece, net, edge) >= space - 1e-9 for piece in pieces):
                for piece in pieces:
                    self.cell.shapes(self._index("Metal1")).insert(piece)
                    self.metal.append((piece, net))
                self.port(net, x, y)
                return x, y
        raise RuleError(f"{self.name}: no cross point takes a landing for {net}")

    def port(self, net, x, y):
        """Mark every Metal1 box of a net as pin and label it at (x, y)."""
        self.ports[net] = (x, y)

    def finish(self):
        """Pin shapes on the Metal1 piece that holds each port's label.

        Other pieces of a port's net, joined to it only through poly, stay
        plain Metal1 and so become obstructions in the LEF.
        """
        if self.islands_due:
            raise RuleError(f"{self.name}: the inner ring segments have no contacts")
        for i, (a, net_a) in enumerate(self.metal):
            for b, net_b in self.metal[i + 1:]:
                if net_a != net_b and a.touches(b):
                    raise RuleError(f"{self.name}: Metal1 of {net_a} at {a} touches {net_b} at {b}")

        pin = self._index("Metal1.pin")
        for net, (x, y) in self.ports.items():
            boxes = [shape for shape, owner in self.metal if owner == net]
            if not boxes:
                raise RuleError(f"{self.name}: port {net} has no Metal1")
            point = db.Point(self.units(x), self.units(y))
            piece = [box for box in boxes if box.contains(point)]
            if not piece:
                raise RuleError(f"{self.name}: label of {net} at ({x}, {y}) is off its Metal1")
            grown = True
            while grown:
                grown = False
                for box in boxes:
                    if box not in piece and any(box.touches(other) for other in piece):
                        piece.append(box)
                        grown = True
            for box in piece:
                self.cell.shapes(pin).insert(box)
            self.label("Metal1.label", net, x, y)

    def write(self, path):
        self.finish()
        self.layout.write(str(path))
