"""fc_th22_1 (proposed topology) and fcs_th22_1 (static topology)."""

from .. import cdl
from ..template import (Node, Strip, crossunder, gate, horizontal, new_cell, rail_drop, snap,
                        storage_spacing, vertical)


def fc_th22_1(rules):
    """Both bands put the inputs left, then N1, the loop node X and Z.

    Columns cross the rings in the order A, N2, B, N1, X, Z. N2 reaches its
    loop NOR gate in poly under the channel (NMOS side) and along the band
    track (PMOS side). X reaches its feedback gate along the NMOS band track.
    """
    canvas, template = new_cell(rules, "fc_th22_1")
    devices = cdl.devices("fc_th22_1")
    shift = template.pad_shift
    start = template.inset

    # NMOS band
    # The pads and the bar contact next to the N1 and X drains move away from
    # the drain columns. Node x1 is long enough for the MNSA line to clear the
    # B bar in row 1.
    nmos = Strip(template, "n", start, [
        Node("VSS", 1),
        gate(devices["MNRA"], row=2, bar="A"),
        Node("N2", 1),
        gate(devices["MNRB"], bar="B"),
        Node("VSS", 1),
        gate(devices["MNSB"], bar="B"),
        Node("x1", length=0.30),
        gate(devices["MNSA"], row=2, bar="A"),
        Node("N1", 1, side="inner"),
        gate(devices["MNF"], pad=shift),
        # sets the N1 to X drain spacing to node.spacing
        Node("VSS", 1, length=rules["node.spacing"] - devices["MNF"].l - devices["MNL1"].l),
        gate(devices["MNL1"], row=2, bar="N1"),
        Node("X", 1, side="inner"),
        gate(devices["MNL2"], pad=shift),
        Node("VSS", 1),
        gate(devices["MNO"], row=2, bar="N1"),
        Node("Z", 2, side="inner"),
    ], bars={"A": 0.0, "B": 0.0, "N1": 0.0})
    nmos.bars.update({"B": nmos.between("MNRB", "MNSB").x, "N1": snap(nmos.gate("MNL1").x - shift)})

    # PMOS reset pair
    # The A and B pads move outwards, away from the N2 column that runs up
    # between them over y0. Node y0 is long enough for that column to pass.
    reset = Strip(template, "p", start, [
        Node("VDD", 1),
        gate(devices["MPRA"], pad=-shift),
        Node("y0", length=0.60),
        gate(devices["MPRB"], pad=shift),
        Node("N2", 1),
    ])

    # PMOS loop and output
    # The X and N2 pads move away from the N1 and X drain columns, and node w
    # is pad_node long because the MPL1 line passes the moved N2 pad.
    loop = Strip(template, "p", snap(reset.right + rules["Act.b"]), [
        Node("N1", 1, side="inner"),
        gate(devices["MPF"], pad=shift),
        Node("VDD", 1),
        gate(devices["MPL1"], row=2, bar="N1"),
        Node("w", length=template.pad_node),
        gate(devices["MPL2"], pad=-shift),
        Node("X", 1, side="inner"),
    ], bars={"N1": None})
    out = Strip(template, "p", snap(loop.right + rules["Act.b"]), [
        Node("VDD", 1),
        gate(devices["MPO"], row=2, bar="N1"),
        Node("Z", 1, side="inner"),
    ], bars={"N1": None})

    strips = (nmos, reset, loop, out)
    nmos.bars["A"] = reset.gate("MPRA").pad_x
    storage_spacing(rules, strips, ("N1", "X"))
    sites = template.sites_for(*strips)
    for strip in strips:
        strip.draw(canvas)
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, template, node, strip.kind)

    nmos_drain = {net: nmos.node(net) for net in ("N2", "N1", "X", "Z")}
    pmos_drain = {"N2": reset.node("N2"), "N1": loop.node("N1"), "X": loop.node("X"), "Z": out.node("Z")}
    nmos_track, pmos_track = template.nmos_track, template.pmos_track
    nmos_row1, nmos_row2 = template.nmos_pads
    pmos_row1, pmos_row2 = template.pmos_pads

    # PMOS N1 bar under the keeper to the N1 drain
    half = template.pad_size / 2
    n1_drain = pmos_drain["N1"]
    canvas.box("GatPoly", n1_drain.x - half, pmos_row2 - half, out.gate("MPO").pad_x + half, pmos_row2 + half)
    canvas.contact(n1_drain.x, pmos_row2)
    canvas.box("GatPoly", n1_drain.x - half, pmos_row2 - half, n1_drain.x + half, pmos_row2 + half)

    # X drain to the keeper gate along the NMOS track
    keeper = nmos.gate("MNF")
    x_drain = nmos_drain["X"]
    vertical(canvas, "X", keeper.pad_x, nmos_track, keeper.pad_y)
    horizontal(canvas, "X", nmos_track, keeper.pad_x, x_drain.x)
    vertical(canvas, "X", x_drain.x, x_drain.metal[0], nmos_track)

    # N2 from the reset drain to the loop NOR gate along the PMOS track
    n2_drain = pmos_drain["N2"]
    n2_loop = loop.gate("MPL2")
    n2_top = reset.node("y0").x
    vertical(canvas, "N2", n2_drain.x, pmos_track, n2_drain.metal[1])
    horizontal(canvas, "N2", pmos_track, n2_top, n2_loop.pad_x)
    vertical(canvas, "N2", n2_loop.pad_x, n2_loop.pad_y, pmos_track)

    # columns across the rings
    # Columns cross the rings in the same order in both bands. Nets that move
    # left jog lower the further left they lie.
    low, middle, high = template.channel
    columns = [
        ("A", nmos.bars["A"], nmos_row2, reset.gate("MPRA").pad_x, pmos_row1, middle),
        ("N2", nmos_drain["N2"].x, nmos_drain["N2"].metal[0], n2_top, pmos_track, low),
        ("B", nmos.bars["B"], nmos_row1, reset.gate("MPRB").pad_x, pmos_row1, middle),
        ("N1", nmos_drain["N1"].x, nmos_drain["N1"].metal[0], n1_drain.x, n1_drain.metal[1], high),
        ("X", x_drain.x, nmos_track, pmos_drain["X"].x, pmos_drain["X"].metal[1], middle),
        ("Z", nmos_drain["Z"].x, nmos_drain["Z"].metal[0], pmos_drain["Z"].x, pmos_drain["Z"].metal[1], high),
    ]
    for net, bottom_x, bottom_y, top_x, top_y, jog in columns:
        vertical(canvas, net, bottom_x, bottom_y, jog)
        horizontal(canvas, net, jog, bottom_x, top_x)
        vertical(canvas, net, top_x, jog, top_y)

    # NMOS loop NOR gate to the N2 column, in poly under the channel
    n2_gate = nmos.gate("MNL2")
    crossunder(canvas, template, "N2", n2_top, n2_gate.pad_x)
    vertical(canvas, "N2", n2_gate.pad_x, n2_gate.pad_y, template.cross)

    # N1 drain to the NMOS N1 bar, X drain to the PMOS keeper gate in row 2
    vertical(canvas, "N1", nmos.bars["N1"], nmos_row2, low)
    horizontal(canvas, "N1", low, nmos_drain["N1"].x, nmos.bars["N1"])
    keeper_p = loop.gate("MPF")
    vertical(canvas, "X", keeper_p.pad_x, pmos_row2, keeper_p.pad_y)
    horizontal(canvas, "X", pmos_row2, keeper_p.pad_x, pmos_drain["X"].x)

    template.frame(canvas, sites)
    template.place_islands(canvas, sites)
    canvas.label("TEXT", "N1", nmos_drain["N1"].x, nmos_drain["N1"].cuts[0])
    canvas.label("TEXT", "X", x_drain.x, x_drain.cuts[0])
    template.pins(canvas, ["A", "B", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


def fcs_th22_1(rules):
    """Both bands run: output device, set or reset stack, hold pairs.

    The hold networks are drawn as one series pair per input (input device,
    then the Z-gated device), so no hold node joins three devices.
    """
    canvas, template = new_cell(rules, "fcs_th22_1")
    devices = cdl.devices("fcs_th22_1")
    shift = template.pad_shift
    start = template.inset

    # The output pad moves away from the Z drain column. Every uncontacted
    # node is pad_node long, which keeps the A, B and Z bars Gat.b apart.
    def band(kind):
        n_type = kind == "n"
        rail = "VSS" if n_type else "VDD"
        inner = "h1" if n_type else "h0"
        names = (["MNO", "MNSB", "MNSA", "MNHA", "MNHZA", "MNHZB", "MNHB"] if n_type else
                 ["MPO", "MPRB", "MPRA", "MPHA", "MPHZA", "MPHZB", "MPHB"])
        out, stack_b, stack_a, hold_a, hold_za, hold_zb, hold_b = (devices[name] for name in names)
        return Strip(template, kind, start, [
            Node("Z", 1, side="inner"),
            gate(out, pad=shift),
            Node(rail, 1),
            gate(stack_b, row=2, bar="B"),
            Node("x1" if n_type else "y0", length=template.pad_node),
            gate(stack_a, bar="A"),
            Node("N", 1),
            gate(hold_a, bar="A"),
            Node(inner + "a", length=template.pad_node),
            gate(hold_za, bar="Z"),
            Node(rail, 1),
            gate(hold_zb, bar="Z"),
            Node(inner + "b", length=template.pad_node),
            gate(hold_b, row=2, bar="B"),
            Node("N", 1),
        ], bars={"A": 0.0, "B": 0.0, "Z": 0.0})

    nmos = band("n")
    pmos = band("p")
    storage_spacing(rules, (nmos, pmos), ("N", "Z"))
    sites = template.sites_for(nmos, pmos)

    # bar contacts
    # The A contact sits left of MNSA by pad_shift, which leaves the A column
    # room for its pin landing.
    a_x = snap(nmos.gate("MNSA").x - shift)
    b_x = nmos.node("h1a").x
    z_x = nmos.between("MNHZA", "MNHZB").x
    for strip in (nmos, pmos):
        strip.bars.update({"A": a_x, "B": b_x, "Z": z_x})
        strip.draw(canvas)

    # frame with islands in the end columns
    template.frame(canvas, sites, islands=[template.track_x(0), template.track_x(sites - 1)])
    for strip in (nmos, pmos):
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, template, node, strip.kind)

    # N gate and both N drains on each band track
    outputs = {"n": nmos.gate("MNO"), "p": pmos.gate("MPO")}
    for strip, track in ((nmos, template.nmos_track), (pmos, template.pmos_track)):
        output = outputs[strip.kind]
        drains = [node for node in strip.nodes if node.net == "N"]
        horizontal(canvas, "N", track, output.pad_x, drains[-1].x)
        vertical(canvas, "N", output.pad_x, output.pad_y, track)
        for node in drains:
            vertical(canvas, "N", node.x, node.metal[0], node.metal[1])
            vertical(canvas, "N", node.x, track, node.metal[0] if strip is pmos else node.metal[1])

    # columns across the rings, with Z joined under them in poly
    z_nmos, z_pmos = nmos.node("Z"), pmos.node("Z")
    columns = [
        ("Z", z_nmos.x, z_nmos.metal[0], z_pmos.metal[1]),
        ("N", outputs["n"].pad_x, outputs["n"].pad_y, outputs["p"].pad_y),
        ("A", a_x, template.nmos_pads[0], template.pmos_pads[0]),
        ("B", b_x, template.nmos_pads[1], template.pmos_pads[1]),
        ("Z", z_x, template.nmos_pads[0], template.pmos_pads[0]),
    ]
    for net, x, y1, y2 in columns:
        vertical(canvas, net, x, y1, y2)
    crossunder(canvas, template, "Z", z_nmos.x, z_x)

    n_drain = nmos.between("MNSA", "MNHA")
    canvas.label("TEXT", "N", n_drain.x, n_drain.cuts[0])
    canvas.label("TEXT", "Z", z_nmos.x, z_nmos.cuts[0])
    template.pins(canvas, ["A", "B", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


CELLS = {"fc_th22_1": fc_th22_1, "fcs_th22_1": fcs_th22_1}
