"""The cell list and each cell's logic, shared by every view writer.

A threshold gate THmn sets Z when the weighted count of asserted inputs
reaches m, clears Z when every input is low, and otherwise holds Z.
"""

from dataclasses import dataclass, field

GATES = {
    # name: (threshold, inputs, weights)
    "th12": (1, ("A", "B"), {}),
    "th22": (2, ("A", "B"), {}),
    "th23": (2, ("A", "B", "C"), {}),
    "th33": (3, ("A", "B", "C"), {}),
    "th23w2": (2, ("A", "B", "C"), {"A": 2}),
    "th34w2": (3, ("A", "B", "C", "D"), {"A": 2}),
    "th44": (4, ("A", "B", "C", "D"), {}),
}


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                       # threshold, inverter, tap or fill
    inputs: tuple = ()
    outputs: tuple = ()
    threshold: int = 0
    weights: dict = field(default_factory=dict)
    topology: str = ""              # proposed or static, for threshold gates
    storage: tuple = ()             # storage-node labels on the TEXT layer

    @property
    def ports(self):
        """Port order of the CDL .subckt line, which the LEF follows."""
        return self.inputs + self.outputs + ("VDD", "VSS")

    def weight(self, pin):
        return self.weights.get(pin, 1)

    def sets(self, values):
        return sum(self.weight(p) for p, v in zip(self.inputs, values) if v) >= self.threshold

    def clears(self, values):
        return not any(values)

    def next_z(self, values, z):
        """Z after the inputs settle at values, from the held state z."""
        if self.kind == "inverter":
            return 0 if values[0] else 1
        if self.sets(values):
            return 1
        if self.clears(values):
            return 0
        return z


def threshold_gate(gate, topology, drive=1):
    if gate not in GATES:
        raise KeyError(f"unknown threshold gate {gate!r}")
    threshold, inputs, weights = GATES[gate]
    for pin, weight in weights.items():
        if pin not in inputs or isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise ValueError(f"{gate}: weight {weight!r} on {pin!r} is not a whole number on an input")
    prefix = {"proposed": "fc", "static": "fcs"}[topology]
    storage = ("N1", "X") if topology == "proposed" else ("N", "Z")
    return Cell(f"{prefix}_{gate}_{drive}", "threshold", inputs, ("Z",), threshold,
                dict(weights), topology, storage=storage)


# the cells of this release, in the order of the views
CELLS = [
    Cell("fc_inv_1", "inverter", ("A",), ("Z",)),
    threshold_gate("th22", "proposed"),
    threshold_gate("th22", "static"),
    threshold_gate("th23", "proposed"),
    threshold_gate("th23", "static"),
    threshold_gate("th34w2", "proposed"),
    threshold_gate("th34w2", "static"),
    Cell("fc_tap_1", "tap"),
    Cell("fc_fill_1", "fill"),
    Cell("fc_fill_2", "fill"),
    Cell("fc_fill_4", "fill"),
]

BY_NAME = {cell.name: cell for cell in CELLS}


def cell(name):
    try:
        return BY_NAME[name]
    except KeyError:
        raise KeyError(f"no cell named {name!r} in the library") from None
