"""klayout.db drawing primitives for the cell scripts.

A Canvas holds one cell. Every box is given in um, must sit on the
manufacturing grid and must be at least as wide as the kit's width rule for
its layer; anything else is refused before it reaches the GDS. Metal1 boxes
carry the net that they belong to, so that ports can be marked as pins.
"""

import klayout.db as db

from .rules import RuleError

DBU = 0.001

WIDTH_RULE = {
    "Activ": "Act.a",
    "GatPoly": "Gat.a",
    "Metal1": "M1.a",
    "pSD": "pSD.a",
    "NWell": "NW.a",
}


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

    def port(self, net, x, y):
        """Mark every Metal1 box of a net as pin and label it at (x, y)."""
        self.ports[net] = (x, y)

    def finish(self):
        pin = self._index("Metal1.pin")
        for net, (x, y) in self.ports.items():
            boxes = [shape for shape, owner in self.metal if owner == net]
            if not boxes:
                raise RuleError(f"{self.name}: port {net} has no Metal1")
            point = db.Point(self.units(x), self.units(y))
            if not any(box.contains(point) for box in boxes):
                raise RuleError(f"{self.name}: label of {net} at ({x}, {y}) is off its Metal1")
            for box in boxes:
                self.cell.shapes(pin).insert(box)
            self.label("Metal1.label", net, x, y)

    def write(self, path):
        self.finish()
        self.layout.write(str(path))
