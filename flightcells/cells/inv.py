"""fc_inv_1: the drive-1 inverter on the ringed template."""

from .. import cdl
from ..template import Node, Strip, gate, new_cell, rail_drop

SITES = 4


def fc_inv_1(rules):
    canvas, template = new_cell(rules, "fc_inv_1")
    template.frame(canvas, SITES, islands=[template.track_x(0)])
    start = template.inset

    devices = cdl.devices("fc_inv_1")
    nmos = Strip(template, "n", start, [Node("VSS", 2), gate(devices["MN0"]), Node("Z", 2, side="inner")])
    pmos = Strip(template, "p", start, [Node("VDD", 3), gate(devices["MP0"]), Node("Z", 3, side="inner")])

    # Both A pads move onto the second pin column, where the A strap runs
    # straight from one to the other.
    nmos.place_pad("MN0", template.track_x(1))
    pmos.place_pad("MP0", template.track_x(1))
    nmos.draw(canvas)
    pmos.draw(canvas)

    # rails
    rail_drop(canvas, template, nmos.node("VSS"), "n")
    rail_drop(canvas, template, pmos.node("VDD"), "p")

    # input strap and output strap
    # The Z strap ends half a wire inside the drain Metal1, because a wire
    # reaches half its width past its end points.
    wire = rules["M1.a"]
    a_nmos, a_pmos = nmos.gate("MN0"), pmos.gate("MP0")
    canvas.wire("Metal1", [(a_nmos.pad_x, a_nmos.pad_y), (a_pmos.pad_x, a_pmos.pad_y)], wire, "A")
    z_nmos, z_pmos = nmos.node("Z"), pmos.node("Z")
    canvas.wire("Metal1", [(z_nmos.x, z_nmos.metal[0] + wire / 2), (z_pmos.x, z_pmos.metal[1] - wire / 2)], wire, "Z")

    template.pins(canvas, ["A", "Z"], SITES)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


CELLS = {"fc_inv_1": fc_inv_1}
