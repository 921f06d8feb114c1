"""fcs_th23_1 (static topology)."""

import math

from .. import cdl
from ..template import (Node, Strip, crossunder, gate, horizontal, new_cell, rail_drops, state_on_tracks, snap, storage_spacing,
                        vertical)


def fcs_th23_1(rules):
    """Each input has one piece of wiring in each band, so its column runs
    straight across the rings.

    NMOS: A and C are row-2 bars, B joins its row-1 pads on Metal1 along
    row 1, and N runs along the band track. PMOS: B is a row-2 bar, C joins
    its row-1 pads on Metal1 along row 2, A joins its row-1 pads on the lane
    above them, and N runs along the band track. The Z gates and both Z
    drains meet on one poly wire under the columns.
    """
    canvas, template = new_cell(rules, "fcs_th23_1")
    devices = cdl.devices("fcs_th23_1")
    shift = template.pad_shift
    start = template.inset

    # Uncontacted nodes are pad_node long between two row-1 pads or two bars,
    # and mixed long between a row-1 pad and a gate line that runs up to row 2.
    mixed = snap(rules["Gat.b"] + (template.pad_size - rules["Gat.a"]) / 2)
    wide = template.pad_node
    # The output pad moves away from the Z drain column, so the node beside it
    # is longer by that shift to keep Gat.b from the next row-1 pad.
    beside = snap(wide + shift)

    # NMOS band: output, hold1 of A and B, set AB, AC and BC, hold1 of C
    nmos = Strip(template, "n", start, [
        Node("Z", 1, side="inner"),
        gate(devices["MNO"], pad=shift),
        Node("VSS", 1, length=beside),
        gate(devices["MNHZA"]),
        Node("h1a", length=mixed),
        gate(devices["MNHA"], row=2, bar="A"),
        Node("N", 1),
        gate(devices["MNHZB"]),
        Node("h1b", length=wide),
        gate(devices["MNHB"]),
        Node("VSS", 1),
        gate(devices["MNS1B"]),
        Node("x1", length=mixed),
        gate(devices["MNS1A"], row=2, bar="A"),
        Node("N", 1),
        gate(devices["MNS2A"], row=2, bar="A"),
        Node("x2", length=wide),
        gate(devices["MNS2C"], row=2, bar="C"),
        Node("VSS", 1),
        gate(devices["MNS3C"], row=2, bar="C"),
        Node("x3", length=mixed),
        gate(devices["MNS3B"]),
        Node("N", 1),
        gate(devices["MNHZC"]),
        Node("h1c", length=mixed),
        gate(devices["MNHC"], row=2, bar="C"),
        Node("VSS", 1),
    ], bars={"A": 0.0, "C": 0.0})

    # PMOS band: output, hold0 of AB and BC, reset, hold0 of AC
    pmos = Strip(template, "p", start, [
        Node("Z", 1, side="inner"),
        gate(devices["MPO"], pad=shift),
        Node("VDD", 1, length=beside),
        gate(devices["MPH1A"]),
        Node("g1a", length=mixed),
        gate(devices["MPH1B"], row=2, bar="B"),
        Node("g1b", length=mixed),
        gate(devices["MPH1Z"], bar="Z"),
        Node("N", 1),
        gate(devices["MPH3Z"], bar="Z"),
        Node("g3z", length=mixed),
        gate(devices["MPH3B"], row=2, bar="B"),
        Node("g3b", length=mixed),
        gate(devices["MPH3C"]),
        Node("VDD", 1),
        gate(devices["MPRA"]),
        Node("y0", length=wide),
        gate(devices["MPRC"]),
        Node("y1", length=mixed),
        gate(devices["MPRB"], row=2, bar="B"),
        Node("N", 1),
        gate(devices["MPH2C"]),
        Node("g2c", length=wide),
        gate(devices["MPH2A"]),
        Node("g2a", length=wide),
        gate(devices["MPH2Z"]),
        Node("VDD", 1),
    ], bars={"B": 0.0, "Z": 0.0})

    strips = (nmos, pmos)
    storage_spacing(rules, strips, ("N", "Z"))
    sites = template.sites_for(*strips)

    # input columns
    # Each input column stands on a Metal2 track, so that its pin landing
    # sits on the column: A next right of MNHA, B next left of MPH3B and C
    # next right of MNS2C.
    def on_track(x, side):
        k = (x - template.track_x(0)) / rules["metal2_pitch"]
        return template.track_x(math.ceil(k - 1e-6) if side > 0 else math.floor(k + 1e-6))

    a_x = on_track(nmos.gate("MNHA").pad_x, 1)
    b_x = on_track(pmos.gate("MPH3B").pad_x, -1)
    c_x = on_track(nmos.gate("MNS2C").pad_x, 1)
    nmos.bars.update({"A": a_x, "C": c_x})
    pmos.bars.update({"B": b_x, "Z": pmos.between("MPH1Z", "MPH3Z").x})
    for strip in strips:
        strip.draw(canvas)

    template.frame(canvas, sites)
    rail_drops(canvas, template, strips)

    # N gate and N drains on each band track
    nmos_track, pmos_track = template.nmos_track, template.pmos_track
    outputs = state_on_tracks(canvas, template, nmos, pmos)

    # in-band joins
    nmos_row1 = template.nmos_pads[0]
    pmos_row1, pmos_row2 = template.pmos_pads
    lane = template.pmos_lane
    pad_metal = rules["Cnt.a"] + 2 * rules["M1.c1"]
    horizontal(canvas, "Z", nmos_row1, nmos.gate("MNHZA").pad_x, nmos.gate("MNHZB").pad_x)
    horizontal(canvas, "B", nmos_row1, nmos.gate("MNHB").pad_x, nmos.gate("MNS3B").pad_x)
    # The B column rises between the MNHB and MNS1B pads, so the wire takes
    # the pads' height there to leave no notch.
    horizontal(canvas, "B", nmos_row1, nmos.gate("MNHB").pad_x, nmos.gate("MNS1B").pad_x, width=pad_metal)
    a_pads = [pmos.gate(name).pad_x for name in ("MPH1A", "MPRA", "MPH2A")]
    horizontal(canvas, "A", lane, a_pads[0], a_pads[-1])
    for x in a_pads:
        vertical(canvas, "A", x, pmos_row1, lane)
    c_pads = [pmos.gate(name).pad_x for name in ("MPH3C", "MPRC", "MPH2C")]
    horizontal(canvas, "C", pmos_row2, c_pads[0], c_pads[-1])
    for x in c_pads:
        vertical(canvas, "C", x, pmos_row1, pmos_row2)

    # columns across the rings
    cross = template.cross
    z_nmos, z_pmos = nmos.node("Z"), pmos.node("Z")
    z_left = nmos.gate("MNHZA").pad_x
    z_bar = pmos.bars["Z"]
    z_right_n = nmos.gate("MNHZC").pad_x
    z_right_p = pmos.gate("MPH2Z").pad_x
    columns = [
        ("Z", z_nmos.x, z_nmos.metal[0], z_pmos.metal[1]),
        ("N", outputs["n"].pad_x, outputs["n"].pad_y, outputs["p"].pad_y),
        ("A", a_x, template.nmos_pads[1], lane),
        ("B", b_x, nmos_row1, pmos_row2),
        ("C", c_x, template.nmos_pads[1], pmos_row2),
        ("Z", z_left, nmos_row1, cross),
        ("Z", z_bar, pmos_row1, cross),
        ("Z", z_right_n, nmos_row1, cross),
        ("Z", z_right_p, pmos.gate("MPH2Z").pad_y, cross),
    ]
    for net, x, y1, y2 in columns:
        vertical(canvas, net, x, y1, y2)

    # Z gates and drains on one poly wire under the columns
    crossunder(canvas, template, "Z", z_nmos.x, z_right_n, taps=(z_left, z_bar))
    horizontal(canvas, "Z", cross, z_right_n, z_right_p, width=pad_metal)

    template.place_islands(canvas, sites)
    n_drain = nmos.between("MNHA", "MNHZB")
    canvas.label("TEXT", "N", n_drain.x, n_drain.cuts[0])
    canvas.label("TEXT", "Z", z_nmos.x, z_nmos.cuts[0])
    template.pins(canvas, ["A", "B", "C", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


CELLS = {"fcs_th23_1": fcs_th23_1}
