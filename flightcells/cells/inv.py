"""fc_inv_1: the drive-1 inverter on the ringed template."""

from .. import cdl
from ..template import Node, Strip, gate, new_cell, rail_drop

SITES = 4


def fc_inv_1(rules):
    canvas, t = new_cell(rules, "fc_inv_1")
    t.frame(canvas, SITES, islands=[t.track_x(0)])
    x0 = t.inset

    d = cdl.devices("fc_inv_1")
    nmos = Strip(t, "n", x0, [Node("VSS", 2), gate(d["MN0"], pad=-0.235), Node("Z", 2, side="inner")])
    pmos = Strip(t, "p", x0, [Node("VDD", 3), gate(d["MP0"], pad=-0.235), Node("Z", 3, side="inner")])
    nmos.draw(canvas)
    pmos.draw(canvas)

    # rails
    rail_drop(canvas, t, nmos.node("VSS"), "n")
    rail_drop(canvas, t, pmos.node("VDD"), "p")

    # input strap and output strap
    a_n, a_p = nmos.gates[0], pmos.gates[0]
    canvas.wire("Metal1", [(a_n.pad_x, a_n.pad_y), (a_p.pad_x, a_p.pad_y)], 0.16, "A")
    z_n, z_p = nmos.node("Z"), pmos.node("Z")
    canvas.wire("Metal1", [(z_n.x, z_n.metal[0] + 0.08), (z_p.x, z_p.metal[1] - 0.08)], 0.16, "Z")

    t.pins(canvas, ["A", "Z"], SITES)
    canvas.port("VDD", t.track_x(0), t.height)
    canvas.port("VSS", t.track_x(0), 0)
    return canvas


CELLS = {"fc_inv_1": fc_inv_1}
