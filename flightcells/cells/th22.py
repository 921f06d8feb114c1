"""fc_th22_1 (proposed topology) and fcs_th22_1 (static topology)."""

from .. import cdl
from ..rules import RuleError
from ..template import (Node, Strip, crossunder, fingers, gate, horizontal, new_cell, rail_drops, state_on_tracks, snap,
                        storage_spacing, vertical)


def fc_th22_1(rules):
    """Both set devices and both loop NOR PMOS are drawn as two fingers.

    NMOS, left to right: the output, the set fingers (B x1 A N1 A x1 B), the
    reset pair, the loop NOR and MNF with its own N1 drain. PMOS: MPO, the
    reset pair, then the loop NOR fingers round X and MPF. The feedback
    inverter sits at the right end beside the loop NOR, so X joins its gates
    in each band and crosses the rings once. The PMOS node lengths are set so
    that each PMOS column lands above its NMOS one.
    """
    canvas, template = new_cell(rules, "fc_th22_1")
    devices = cdl.devices("fc_th22_1")
    shift = template.pad_shift
    start = template.inset
    set_a = fingers(template, "n", devices["MNSA"], bar="A")
    set_b = fingers(template, "n", devices["MNSB"], row=2, bar="B")
    loop_1 = fingers(template, "p", devices["MPL1"], row=2, bar="N1")
    loop_2 = fingers(template, "p", devices["MPL2"], bar="N2")
    if len(set_a) != 2 or len(set_b) != 2 or len(loop_1) != 2 or len(loop_2) != 2:
        raise RuleError("fc_th22_1 is drawn for two fingers of each set and loop NOR PMOS device")

    # NMOS band
    # The set fingers share N1 between their A gates and keep x1 on both
    # outer sides, joined on Metal1 below N1's contact. The VSS node before
    # the loop NOR keeps MNL2's pad Gat.b from MNRB and puts X where the
    # PMOS loop strip clears the reset strip. The VSS node before MNF keeps
    # its N1 drain node.spacing from X.
    keeper_gap = snap(rules["node.spacing"] - devices["MNL1"].l - devices["MNF"].l)
    bar_gap = snap(rules["Gat.b"] + template.pad_size / 2 + shift - devices["MNL2"].l / 2)

    def nmos_strip(before_loop):
        return Strip(template, "n", start, [
            Node("Z", 2, side="inner"),
            gate(devices["MNO"], pad=shift),
            Node("VSS", 1),
            set_b[0],
            Node("x1", 1),
            set_a[0],
            Node("N1", 1, side="inner"),
            set_a[1],
            Node("x1", 1),
            set_b[1],
            Node("VSS", 1),
            gate(devices["MNRA"], pad=-shift),
            Node("N2", 1),
            gate(devices["MNRB"], row=2, bar="B"),
            Node("VSS", 1, length=before_loop),
            gate(devices["MNL2"], pad=-shift),
            Node("X", 1, side="inner"),
            gate(devices["MNL1"], row=2, pad=shift),
            Node("VSS", 1, length=keeper_gap),
            gate(devices["MNF"], pad=-shift),
            Node("N1", 1, side="inner"),
        ], bars={"A": 0.0, "B": 0.0})

    nmos = nmos_strip(bar_gap)
    a_x = snap(nmos.gate("MNSA.2").x + shift)
    n1_inner_x = nmos.between("MNSA.1", "MNSA.2").x

    # PMOS band
    # The VDD node after MPO is long enough to put MPRA above the A column,
    # and the loop strip starts where its X drain lands above the NMOS one.
    def reset_strip(length):
        return Strip(template, "p", start, [
            Node("Z", 1, side="inner"),
            gate(devices["MPO"], row=2, bar="N1"),
            Node("VDD", 1, length=length),
            gate(devices["MPRA"]),
            Node("y0", length=template.pad_node),
            gate(devices["MPRB"]),
            Node("N2", 1),
        ], bars={"N1": n1_inner_x})

    def loop_strip(x0):
        return Strip(template, "p", x0, [
            Node("VDD", 1),
            loop_1[0],
            Node("w", 1),
            loop_2[0],
            Node("X", 1, side="inner"),
            loop_2[1],
            Node("w", 1),
            loop_1[1],
            Node("VDD", 1),
            gate(devices["MPF"], pad=-shift),
            Node("N1", 1, side="inner"),
        ], bars={"N1": 0.0, "N2": 0.0})

    trial = reset_strip(0.0)
    reset = reset_strip(snap(trial.node("VDD").right - trial.node("VDD").left + a_x - trial.gate("MPRA").x))
    trial = loop_strip(0.0)
    lowest = snap(reset.right + rules["Act.b"] + trial.node("X").x - trial.left)
    if nmos.node("X").x < lowest - 1e-9:
        before = nmos.between("MNRB", "MNL2")
        nmos = nmos_strip(snap(before.right - before.left + lowest - nmos.node("X").x))
    loop = loop_strip(snap(nmos.node("X").x - trial.node("X").x))
    if loop.left < reset.right + rules["Act.b"] - 1e-9:
        raise RuleError("fc_th22_1: the PMOS loop strip overlaps the reset strip")
    n1_outer, n1_drain = nmos.nodes[-1], loop.node("N1")
    nmos.bars.update({"A": a_x, "B": reset.gate("MPRB").pad_x})
    loop.bars.update({"N1": n1_drain.x, "N2": snap(loop.gate("MPL2.1").x - shift)})

    strips = (nmos, reset, loop)
    storage_spacing(rules, strips, ("N1", "X"))
    sites = template.sites_for(*strips)
    for strip in strips:
        strip.draw(canvas)
    rail_drops(canvas, template, strips)

    nmos_track, pmos_track = template.nmos_track, template.pmos_track
    nmos_row1, nmos_row2 = template.nmos_pads
    pmos_row1, pmos_row2 = template.pmos_pads
    half = template.pad_size / 2

    # in-band joins
    x1a, x1b = nmos.between("MNSB.1", "MNSA.1"), nmos.between("MNSA.2", "MNSB.2")
    horizontal(canvas, "x1", x1a.cuts[0], x1a.x, x1b.x)
    n1_inner = nmos.between("MNSA.1", "MNSA.2")
    n1_gate = nmos.gate("MNO").pad_x
    horizontal(canvas, "N1", nmos_track, n1_gate, n1_inner.x)
    vertical(canvas, "N1", n1_gate, nmos_track, nmos_row1)
    horizontal(canvas, "A", nmos_row1, a_x, nmos.gate("MNRA").pad_x)
    w_nodes = [node for node in loop.nodes if node.net == "w"]
    horizontal(canvas, "w", w_nodes[0].cuts[0], w_nodes[0].x, w_nodes[-1].x)

    # PMOS N1 bar carried on under the reset pair to the loop NOR
    canvas.box("GatPoly", reset.bars["N1"] - half, pmos_row2 - half, loop.gate("MPL1.1").pad_x + half,
               pmos_row2 + half)

    # N2 from the reset drain to MNL2's pad along NMOS row 1
    nmos_n2 = nmos.node("N2")
    horizontal(canvas, "N2", nmos_row1, nmos_n2.x, nmos.gate("MNL2").pad_x)
    vertical(canvas, "N2", nmos_n2.x, nmos_n2.metal[0], nmos_row1)

    # N2 from the reset drain to the loop NOR bar along the PMOS track
    n2_drain = reset.node("N2")
    n2_pad = loop.bars["N2"]
    vertical(canvas, "N2", n2_drain.x, pmos_track, n2_drain.metal[1])
    horizontal(canvas, "N2", pmos_track, n2_drain.x, n2_pad)
    vertical(canvas, "N2", n2_pad, pmos_row1, pmos_track)

    # X from its drains to the keeper gates along row 1 of each band
    x_nmos, x_pmos = nmos.node("X"), loop.node("X")
    horizontal(canvas, "X", nmos_row1, x_nmos.x, nmos.gate("MNF").pad_x)
    horizontal(canvas, "X", pmos_row1, x_pmos.x, loop.gate("MPF").pad_x)

    # MNL1's pad to MNF's drain along NMOS row 2
    horizontal(canvas, "N1", nmos_row2, nmos.gate("MNL1").pad_x, n1_outer.x)

    # columns across the rings
    low, middle, high = template.channel
    columns = [
        ("Z", nmos.node("Z").x, nmos.node("Z").metal[0], reset.node("Z").x, reset.node("Z").metal[1], middle),
        ("N1", n1_inner.x, n1_inner.metal[0], n1_inner.x, pmos_row2, middle),
        ("A", a_x, nmos_row1, reset.gate("MPRA").pad_x, pmos_row1, middle),
        ("B", nmos.bars["B"], nmos_row2, reset.gate("MPRB").pad_x, pmos_row1, middle),
        ("N2", nmos_n2.x, nmos_row1, nmos_n2.x, pmos_track, middle),
        ("X", x_nmos.x, x_nmos.metal[0], x_pmos.x, x_pmos.metal[1], middle),
        ("N1", n1_outer.x, n1_outer.metal[0], n1_drain.x, n1_drain.metal[1], middle),
    ]
    for net, bottom_x, bottom_y, top_x, top_y, jog in columns:
        vertical(canvas, net, bottom_x, bottom_y, jog)
        horizontal(canvas, net, jog, bottom_x, top_x)
        vertical(canvas, net, top_x, jog, top_y)

    template.frame(canvas, sites)
    template.place_islands(canvas, sites)
    canvas.label("TEXT", "N1", n1_inner.x, n1_inner.cuts[0])
    canvas.label("TEXT", "X", x_nmos.x, x_nmos.cuts[0])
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
    rail_drops(canvas, template, (nmos, pmos))

    # N gate and both N drains on each band track
    outputs = state_on_tracks(canvas, template, nmos, pmos, cover_contacts=True)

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
