"""fcs_th34w2_1 (static topology)."""

from .. import cdl
from ..rules import RuleError
from ..template import (ISLAND_STEP, Node, Strip, align, crossunder, gate, horizontal, new_cell, rail_drops, state_on_tracks,
                        snap, storage_spacing, vertical)


def fcs_th34w2_1(rules):
    """Both bands hold their gates in one order of inputs, so every NMOS
    gate has a gate of the same input straight above it, and a column joins
    the two across the rings.

    Each input also joins its gates in one band: A on a row-2 bar and D
    along row 1 in the NMOS band, B on the lane and C on a row-2 bar in the
    PMOS band. Columns of the other inputs pass over the bars. The Z gates
    and the Z drain meet on the poly wire under the columns. The two Z gates
    that flank one node in each band reach that wire from opposite gates, so
    that an island fits on each ring between them.
    """
    canvas, template = new_cell(rules, "fcs_th34w2_1")
    devices = cdl.devices("fcs_th34w2_1")
    shift = template.pad_shift
    start = template.inset

    # Uncontacted nodes are pad_node long between two pads of one row and
    # mixed long between a pad and a gate line that runs on to the other row.
    # align() then gives each node the longer of its two bands.
    wide = template.pad_node
    mixed = snap(rules["Gat.b"] + (template.pad_size - rules["Gat.a"]) / 2)

    # The node between MNS4B and MNS4C leaves room between their columns for
    # a tall island with M1.b each side and one step of the island search to
    # spare. Without it the islands of both inner ring segments would lie more
    # than 4.8 um apart.
    window = snap(rules["island_width"] + 2 * rules["M1.b"] + rules["M1.a"] + ISLAND_STEP - rules["Gat.a"])

    # NMOS band: output, set AB, hold1 A C D, set AD AC BCD, hold1 B
    nmos = Strip(template, "n", start, [
        Node("Z", 1, side="inner"),
        gate(devices["MNO"], pad=shift),
        Node("VSS", 1),
        gate(devices["MNS1A"], row=2, bar="A"),
        Node("x1", length=mixed),
        gate(devices["MNS1B"]),
        Node("N", 1),
        gate(devices["MNHZA"]),
        Node("h1a", length=mixed),
        gate(devices["MNHA"], row=2, bar="A"),
        Node("VSS", 1),
        gate(devices["MNHC"]),
        Node("h1c", length=wide),
        gate(devices["MNHZC"], bar="Z"),
        Node("N", 1),
        gate(devices["MNHZD"], bar="Z"),
        Node("h1d", length=wide),
        gate(devices["MNHD"]),
        Node("VSS", 1),
        gate(devices["MNS3A"], row=2, bar="A"),
        Node("x3", length=mixed),
        gate(devices["MNS3D"]),
        Node("N", 1),
        gate(devices["MNS2A"], row=2, bar="A"),
        Node("x2", length=wide),
        gate(devices["MNS2C"], row=2),
        Node("VSS", 1),
        gate(devices["MNS4B"], row=2),
        Node("x4", length=window),
        gate(devices["MNS4C"], row=2),
        Node("x5", length=mixed),
        gate(devices["MNS4D"]),
        Node("N", 1),
        gate(devices["MNHB"]),
        Node("h1b", length=mixed),
        gate(devices["MNHZB"], row=2),
        Node("VSS", 1),
    ], bars={"A": None, "Z": None})

    # PMOS band: output, hold0 AB AC AD, reset, hold0 BCD
    pmos = Strip(template, "p", start, [
        Node("Z", 1, side="inner"),
        gate(devices["MPO"], pad=shift),
        Node("VDD", 1),
        gate(devices["MPH1A"], row=2),
        Node("g1a", length=mixed),
        gate(devices["MPH1B"]),
        Node("g1b", length=wide),
        gate(devices["MPH1Z"]),
        Node("N", 1),
        gate(devices["MPH2A"]),
        Node("g2a", length=mixed),
        gate(devices["MPH2C"], row=2, bar="C"),
        Node("g2c", length=mixed),
        gate(devices["MPH2Z"], bar="Z"),
        Node("VDD", 1),
        gate(devices["MPH3Z"], bar="Z"),
        Node("g3z", length=wide),
        gate(devices["MPH3D"]),
        Node("g3d", length=wide),
        gate(devices["MPH3A"]),
        Node("N", 1),
        gate(devices["MPRD"]),
        Node("y0", length=wide),
        gate(devices["MPRA"]),
        Node("y1", length=mixed),
        gate(devices["MPRC"], row=2, bar="C"),
        Node("y2", length=mixed),
        gate(devices["MPRB"]),
        Node("VDD", 1),
        gate(devices["MPH4C"], row=2, bar="C"),
        Node("g4c", length=mixed),
        gate(devices["MPH4D"]),
        Node("g4d", length=wide),
        gate(devices["MPH4B"]),
        Node("g4b", length=mixed),
        gate(devices["MPH4Z"], row=2),
        Node("N", 1),
    ], bars={"C": None, "Z": None})

    align(nmos, pmos)
    strips = (nmos, pmos)
    storage_spacing(rules, strips, ("N", "Z"))
    sites = template.sites_for(*strips)

    # one column for each pair of gates, split for the Z pairs
    columns = []
    for lower, upper in zip(nmos.gates[1:], pmos.gates[1:]):
        if lower.net != upper.net:
            raise RuleError(f"fcs_th34w2_1: {lower.name} and {upper.name} share a column but not an input")
        if lower.bar != "Z":
            columns.append((lower.net, lower.pad_x, lower.pad_y, upper.pad_y))
    a_x = tuple(gate.pad_x for gate in nmos.gates if gate.bar == "A")
    c_x = tuple(gate.pad_x for gate in pmos.gates if gate.bar == "C")
    z_low, z_high = nmos.gate("MNHZC"), pmos.gate("MPH3Z")
    nmos.bars.update({"A": a_x, "Z": z_low.pad_x})
    pmos.bars.update({"C": c_x, "Z": z_high.pad_x})
    for strip in strips:
        strip.draw(canvas)

    template.frame(canvas, sites)
    rail_drops(canvas, template, strips)

    # N gate and N drains on each band track
    outputs = state_on_tracks(canvas, template, nmos, pmos)

    # columns across the rings
    z_nmos, z_pmos = nmos.node("Z"), pmos.node("Z")
    vertical(canvas, "Z", z_nmos.x, z_nmos.metal[0], z_pmos.metal[1])
    vertical(canvas, "N", outputs["n"].pad_x, outputs["n"].pad_y, outputs["p"].pad_y)
    for net, x, y1, y2 in columns:
        vertical(canvas, net, x, y1, y2)
    vertical(canvas, "Z", z_low.pad_x, z_low.pad_y, template.cross)
    vertical(canvas, "Z", z_high.pad_x, template.cross, z_high.pad_y)

    # D along NMOS row 1, B on the PMOS lane
    d_x = [x for net, x, _, _ in columns if net == "D"]
    horizontal(canvas, "D", template.nmos_pads[0], d_x[0], d_x[-1])
    b_x = [x for net, x, _, _ in columns if net == "B"]
    horizontal(canvas, "B", template.pmos_lane, b_x[0], b_x[-1])
    for x in b_x:
        vertical(canvas, "B", x, template.pmos_pads[0], template.pmos_lane)

    # Z drain and Z gates on one poly wire under the columns
    z_x = [x for net, x, _, _ in columns if net == "Z"]
    crossunder(canvas, template, "Z", z_nmos.x, z_x[-1], flat=(False, False, False, True, True),
               taps=(z_x[0], z_low.pad_x, z_high.pad_x))

    template.place_islands(canvas, sites)
    n_drain = nmos.between("MNS1B", "MNHZA")
    canvas.label("TEXT", "N", n_drain.x, n_drain.cuts[0])
    canvas.label("TEXT", "Z", z_nmos.x, z_nmos.cuts[0])
    template.pins(canvas, ["A", "B", "C", "D", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


CELLS = {"fcs_th34w2_1": fcs_th34w2_1}
