"""fc_th23_1 (proposed topology) and fcs_th23_1 (static topology)."""

import math

from .. import cdl
from ..rules import RuleError
from ..template import (Node, Strip, crossunder, fingers, gate, horizontal, new_cell, rail_drops, state_on_tracks, snap,
                        storage_spacing, vertical)


def fc_th23_1(rules):
    """The set pairs are drawn as in fc_th22_1, AC, AB and BC from the left,
    with the reset NMOS of A before them and those of C and B after them.

    NMOS inputs: A joins its row-1 bars and MNRA on Metal1 along row 1, B is
    one row-2 bar from the AB pair to MNRB, and C runs on Metal1 along row 2
    from its AC bar over the B bar down to the BC pair, then along row 1 to
    MNRC. N1 of the set pairs runs on the band track and rises from the AC
    pair to the PMOS N1 bar, which is carried in poly under the reset stack to
    the loop. The feedback and loop devices sit in a strip of their own on the
    right, and each N2 node rises to the PMOS track, which joins them.
    """
    canvas, template = new_cell(rules, "fc_th23_1")
    devices = cdl.devices("fc_th23_1")
    shift = template.pad_shift
    start = template.inset
    pairs = {}
    for pair, inner, inner_bar, outer, outer_bar in (("ac", "MNS2A", "Aac", "MNS2C", "C"),
                                                     ("ab", "MNS1A", "Aab", "MNS1B", "B"),
                                                     ("bc", "MNS3C", "Cbc", "MNS3B", "B")):
        pairs[pair] = (fingers(template, "n", devices[inner], bar=inner_bar),
                       fingers(template, "n", devices[outer], row=2, bar=outer_bar))
    loop_1 = fingers(template, "p", devices["MPL1"], row=2, bar="N1")
    loop_2 = fingers(template, "p", devices["MPL2"], bar="N2")
    if any(len(group) != 2 for pair in pairs.values() for group in pair) or len(loop_1) != 2 or len(loop_2) != 2:
        raise RuleError("fc_th23_1 is drawn for two fingers of each set and loop NOR PMOS device")

    def pair_items(pair, x_net):
        inner, outer = pairs[pair]
        return [outer[0], Node(x_net, 1), inner[0], Node("N1", 1, side="inner"), inner[1], Node(x_net, 1), outer[1],
                Node("VSS", 1)]

    # NMOS band, set and reset
    nmos = Strip(template, "n", start, [
        Node("N2", 1, side="inner"),
        gate(devices["MNRA"], pad=shift),
        Node("VSS", 1),
        *pair_items("ac", "x2"),
        *pair_items("ab", "x1"),
        *pair_items("bc", "x3"),
        gate(devices["MNRC"], pad=-shift),
        Node("N2", 1, side="inner"),
        gate(devices["MNRB"], row=2, bar="B"),
        Node("VSS", 1),
    ], bars={"Aac": 0.0, "Aab": 0.0, "Cbc": 0.0, "C": 0.0, "B": 0.0})

    # bar contacts
    # The C bar is contacted on its last pad, not beyond it, to keep Gat.b
    # from the B bar across the next VSS node.
    nmos.bars.update({
        "Aac": (snap(nmos.gate("MNS2A.1").x - shift), snap(nmos.gate("MNS2A.2").x + shift)),
        "Aab": snap(nmos.gate("MNS1A.1").x - shift),
        "Cbc": (snap(nmos.gate("MNS3C.1").x - shift), snap(nmos.gate("MNS3C.2").x + shift)),
        "C": nmos.gate("MNS2C.2").pad_x,
        "B": snap(nmos.gate("MNRB").x + shift),
    })
    a_x = nmos.gate("MNRA").pad_x
    c_x = nmos.bars["C"]
    b_x = nmos.bars["B"]
    set_n1 = [node for node in nmos.nodes if node.net == "N1"]
    n2_left, n2_right = [node for node in nmos.nodes if node.net == "N2"]

    # NMOS band, feedback, loop NOR and output
    # The VSS node after MNF puts X under the PMOS X node while MNF's N1
    # drain stays under MPF's, and keeps X node.spacing from that N1 drain.
    def loop_nmos(x0, length):
        return Strip(template, "n", x0, [
            Node("N1", 1, side="inner"),
            gate(devices["MNF"], pad=shift),
            Node("VSS", 1, length=length),
            gate(devices["MNL1"], row=2, bar="N1"),
            Node("X", 1, side="inner"),
            gate(devices["MNL2"], pad=shift),
            Node("VSS", 1),
            gate(devices["MNO"], row=2, bar="N1"),
            Node("Z", 2, side="inner"),
        ], bars={"N1": 0.0})

    def loop_pmos(x0):
        return Strip(template, "p", x0, [
            Node("N1", 1, side="inner"),
            gate(devices["MPF"], pad=shift),
            Node("VDD", 1),
            loop_1[0],
            Node("w", 1),
            loop_2[0],
            Node("X", 1, side="inner"),
            loop_2[1],
            Node("w", 1),
            loop_1[1],
            Node("VDD", 1),
            gate(devices["MPO"], row=2, bar="N1"),
            Node("Z", 1, side="inner"),
        ], bars={"N1": 0.0, "N2": 0.0})

    # PMOS reset stack
    # MPRA stands over the A column and MPRB over the B column. The C column
    # jogs right to MPRC, just clear of the N2 column, so that y1 stays short,
    # and y0 is joined on Metal1 instead of a long diffusion.
    def reset_a(length):
        return Strip(template, "p", start, [
            Node("VDD", 1, length=length),
            gate(devices["MPRA"], pad=-shift),
            Node("y0", 1, side="inner"),
        ])

    # MPRB's pad moves left only as far as M1.b from the corner of the N2
    # contact needs, less than pad_shift, which keeps the cell at 27 sites.
    cap = rules["M1.c1"] + rules["Cnt.a"] / 2
    rise = template.pmos_bottom + rules["Cnt.c"] + rules["Cnt.a"] / 2 - cap - (template.pmos_pads[0] + cap)
    needed = math.sqrt(max(rules["M1.b"] ** 2 - rise ** 2, 0.0)) - (devices["MPRB"].l / 2 + rules["Cnt.f"]
                                                                     - rules["Cnt.a"] / 2)
    corner_shift = snap(max(math.ceil(round(needed / 0.005, 6)) * 0.005, 0.0))

    def reset_cb(x0, length):
        return Strip(template, "p", x0, [
            Node("y0", 1, side="inner"),
            gate(devices["MPRC"], pad=shift),
            Node("y1", length=length),
            gate(devices["MPRB"], pad=-corner_shift),
            Node("N2", 1, side="inner"),
        ])

    trial = reset_a(0.0)
    vdd = trial.nodes[0]
    reset_left = reset_a(snap(vdd.right - vdd.left + a_x - trial.gate("MPRA").pad_x))
    c_pad = snap(n2_right.x - rules["Cnt.a"] - rules["M1.b"])
    trial = reset_cb(0.0, 0.0)
    y1 = trial.node("y1")
    y1_length = snap(y1.right - y1.left + b_x - c_pad - (trial.gate("MPRB").pad_x - trial.gate("MPRC").pad_x))
    trial = reset_cb(0.0, y1_length)
    reset = reset_cb(snap(b_x - trial.gate("MPRB").pad_x), y1_length)
    if abs(reset.gate("MPRC").pad_x - c_pad) > 1e-6 or reset.left < reset_left.right + rules["Act.b"] - 1e-9:
        raise RuleError("fc_th23_1: the PMOS reset stack does not fit between the A, C and B columns")

    # both loop strips start at one x, so their N1 drains line up
    trial_p, trial_n = loop_pmos(0.0), loop_nmos(0.0, 0.0)
    base = trial_n.items[2]
    stretch = snap(base.right - base.left + trial_p.node("X").x - trial_n.node("X").x)
    x0 = snap(max(nmos.right, reset.right) + rules["Act.b"])
    loop_n, loop_p = loop_nmos(x0, stretch), loop_pmos(x0)
    if abs(loop_p.node("X").x - loop_n.node("X").x) > 1e-6 or abs(loop_p.nodes[0].x - loop_n.nodes[0].x) > 1e-6:
        raise RuleError("fc_th23_1: the loop strips do not line up")
    n1_x = loop_n.nodes[0].x
    loop_n.bars["N1"] = n1_x
    loop_p.bars.update({"N1": n1_x, "N2": snap(loop_p.gate("MPL2.2").x + shift)})

    strips = (nmos, loop_n, reset_left, reset, loop_p)
    storage_spacing(rules, strips, ("N1", "X"))
    sites = template.sites_for(*strips)
    for strip in strips:
        strip.draw(canvas)
    rail_drops(canvas, template, strips)

    nmos_track, pmos_track = template.nmos_track, template.pmos_track
    nmos_row1, nmos_row2 = template.nmos_pads
    pmos_row1, pmos_row2 = template.pmos_pads
    half = template.pad_size / 2

    # x nodes of each pair under its N1 contact
    for net in ("x1", "x2", "x3"):
        ends = [node for node in nmos.nodes if node.net == net]
        horizontal(canvas, net, ends[0].cuts[0], ends[0].x, ends[-1].x)

    # w nodes of the loop NOR over the X drain
    w_nodes = [node for node in loop_p.nodes if node.net == "w"]
    horizontal(canvas, "w", w_nodes[0].cuts[0], w_nodes[0].x, w_nodes[-1].x)

    # N1 of the set pairs on the band track
    horizontal(canvas, "N1", nmos_track, set_n1[0].x, set_n1[-1].x)

    # inputs in the NMOS band
    aac, cbc = nmos.bars["Aac"], nmos.bars["Cbc"]
    horizontal(canvas, "A", nmos_row1, a_x, aac[0])
    horizontal(canvas, "A", nmos_row1, aac[1], nmos.bars["Aab"])
    horizontal(canvas, "C", nmos_row2, c_x, cbc[0])
    vertical(canvas, "C", cbc[0], nmos_row1, nmos_row2)
    horizontal(canvas, "C", nmos_row1, cbc[1], nmos.gate("MNRC").pad_x)

    # y0 of the reset stack over the N1 column
    y0_left, y0_right = reset_left.node("y0"), reset.node("y0")
    horizontal(canvas, "y0", y0_left.cuts[0], y0_left.x, y0_right.x)

    # X from the feedback gates to the loop drain, on row 1 of each band
    x_column = loop_n.node("X").x
    horizontal(canvas, "X", nmos_row1, loop_n.gate("MNF").pad_x, x_column)
    horizontal(canvas, "X", pmos_row1, loop_p.gate("MPF").pad_x, x_column)

    # PMOS N1 bar carried on under the reset stack to the set pairs' column
    n1_column = set_n1[0].x
    canvas.box("GatPoly", n1_column - half, pmos_row2 - half, loop_p.gate("MPL1.1").pad_x, pmos_row2 + half)
    canvas.contact(n1_column, pmos_row2)
    cap = rules["M1.c1"] + rules["Cnt.a"] / 2
    vertical(canvas, "N1", n1_column, pmos_row2 - cap, pmos_row2 + cap)

    # N2 on the PMOS track from every N2 node to the loop NOR bar
    n2_pad = loop_p.bars["N2"]
    n2_reset = reset.node("N2")
    horizontal(canvas, "N2", pmos_track, n2_left.x, n2_pad)
    vertical(canvas, "N2", n2_reset.x, pmos_track, n2_reset.metal[1])

    # columns across the rings
    low, middle, high = template.channel
    z_n, z_p = loop_n.node("Z"), loop_p.node("Z")
    columns = [
        ("N2", n2_left.x, n2_left.metal[0], n2_left.x, pmos_track, middle),
        ("A", a_x, nmos_row1, a_x, pmos_row1, middle),
        ("N1", n1_column, set_n1[0].metal[0], n1_column, pmos_row2, middle),
        ("C", c_x, nmos_row2, c_pad, pmos_row1, middle),
        ("N2", n2_right.x, n2_right.metal[0], n2_right.x, pmos_track, middle),
        ("B", b_x, nmos_row2, b_x, pmos_row1, middle),
        ("N1", n1_x, loop_n.nodes[0].metal[0], n1_x, loop_p.nodes[0].metal[1], middle),
        ("X", x_column, loop_n.node("X").metal[0], x_column, loop_p.node("X").metal[1], middle),
        ("N2", loop_n.gate("MNL2").pad_x, nmos_row1, n2_pad, pmos_track, middle),
        ("Z", z_n.x, z_n.metal[0], z_p.x, z_p.metal[1], high),
    ]
    for net, bottom_x, bottom_y, top_x, top_y, jog in columns:
        vertical(canvas, net, bottom_x, bottom_y, jog)
        horizontal(canvas, net, jog, bottom_x, top_x)
        vertical(canvas, net, top_x, jog, top_y)

    template.frame(canvas, sites)
    template.place_islands(canvas, sites)
    n1_label = set_n1[1]
    canvas.label("TEXT", "N1", n1_label.x, n1_label.cuts[0])
    canvas.label("TEXT", "X", loop_n.node("X").x, loop_n.node("X").cuts[0])
    template.pins(canvas, ["A", "B", "C", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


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


CELLS = {"fc_th23_1": fc_th23_1, "fcs_th23_1": fcs_th23_1}
