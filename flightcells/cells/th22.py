"""fc_th22_1 (proposed topology) and fcs_th22_1 (static topology)."""

from .. import cdl
from ..template import (Node, Strip, crossunder, gate, horizontal, new_cell, rail_drop, snap,
                        storage_spacing, vertical)


def fc_th22_1(rules):
    """Both bands put the inputs left, then N1, the loop node X and Z.

    Columns cross the rings in the order A, N2, B, N1, X, Z. N2 reaches its
    loop NOR gate in poly under the channel (NMOS side) and along the band
    track (PMOS side); X reaches its feedback gate along the NMOS band track.
    """
    canvas, t = new_cell(rules, "fc_th22_1")
    d = cdl.devices("fc_th22_1")
    r = rules
    x0 = t.inset

    nmos = Strip(t, "n", x0, [
        Node("VSS", 1),
        gate(d["MNRA"], row=2, bar="A"),
        Node("N2", 1),
        gate(d["MNRB"], bar="B"),
        Node("VSS", 1),
        gate(d["MNSB"], bar="B"),
        Node("x1", length=0.30),
        gate(d["MNSA"], row=2, bar="A"),
        Node("N1", 1, side="inner"),
        gate(d["MNF"], pad=0.085),
        # N1 and X drains sit node.spacing apart across two gates and this node
        Node("VSS", 1, length=r["node.spacing"] - d["MNF"].l - d["MNL1"].l),
        gate(d["MNL1"], row=2, bar="N1"),
        Node("X", 1, side="inner"),
        gate(d["MNL2"], pad=0.085),
        Node("VSS", 1),
        gate(d["MNO"], row=2, bar="N1"),
        Node("Z", 2, side="inner"),
    ], bars={"A": 0.0, "B": 0.0, "N1": 0.0})
    e = nmos.nodes
    g = nmos.gates
    nmos.bars.update({"B": e[2].x, "N1": snap(g[5].x - 0.085)})

    reset = Strip(t, "p", x0, [
        Node("VDD", 1),
        gate(d["MPRA"], pad=-0.085),
        Node("y0", length=0.60),
        gate(d["MPRB"], pad=0.085),
        Node("N2", 1),
    ])
    loop = Strip(t, "p", snap(reset.right + r["Act.b"]), [
        Node("N1", 1, side="inner"),
        gate(d["MPF"], pad=0.085),
        Node("VDD", 1),
        gate(d["MPL1"], row=2, bar="N1"),
        Node("w", length=0.35),
        gate(d["MPL2"], pad=-0.085),
        Node("X", 1, side="inner"),
    ], bars={"N1": None})
    out = Strip(t, "p", snap(loop.right + r["Act.b"]), [
        Node("VDD", 1),
        gate(d["MPO"], row=2, bar="N1"),
        Node("Z", 1, side="inner"),
    ], bars={"N1": None})

    nmos.bars["A"] = reset.gates[0].pad_x
    storage_spacing(r, (nmos, reset, loop, out), ("N1", "X"))
    sites = int(-(-(max(nmos.right, out.right) + t.inset) // t.site))
    for strip in (nmos, reset, loop, out):
        strip.draw(canvas)
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, t, node, strip.kind)

    # the PMOS N1 bar runs under the keeper to the N1 drain
    half = t.pad / 2
    n1_drain = loop.nodes[0]
    y2 = t.ppad[1]
    canvas.box("GatPoly", n1_drain.x - half, y2 - half, out.gates[0].pad_x + half, y2 + half)
    canvas.contact(n1_drain.x, y2)
    canvas.box("GatPoly", n1_drain.x - half, y2 - half, n1_drain.x + half, y2 + half)

    # NMOS band track: X drain to the keeper gate
    tn, tp = t.track_n, t.track_p
    keeper = g[4]
    vertical(canvas, "X", keeper.pad_x, tn, keeper.pad_y)
    horizontal(canvas, "X", tn, keeper.pad_x, e[6].x)
    vertical(canvas, "X", e[6].x, e[6].metal[0], tn)

    # PMOS band track: N2 from the reset drain to the loop NOR gate
    n2_drain = reset.nodes[2]
    n2_loop = loop.gates[2]
    vertical(canvas, "N2", n2_drain.x, tp, n2_drain.metal[1])
    horizontal(canvas, "N2", tp, reset.nodes[1].x, n2_loop.pad_x)
    vertical(canvas, "N2", n2_loop.pad_x, n2_loop.pad_y, tp)

    # columns cross the rings in the same order in both bands; nets that
    # move left jog lower the further left they lie
    low, mid, high = t.channel
    n2_top = reset.nodes[1].x
    columns = [
        ("A", nmos.bars["A"], t.npad[1], reset.gates[0].pad_x, t.ppad[0], mid),
        ("N2", e[1].x, e[1].metal[0], n2_top, tp, low),
        ("B", nmos.bars["B"], t.npad[0], reset.gates[1].pad_x, t.ppad[0], mid),
        ("N1", e[4].x, e[4].metal[0], n1_drain.x, n1_drain.metal[1], high),
        ("X", e[6].x, tn, loop.nodes[3].x, loop.nodes[3].metal[1], mid),
        ("Z", e[8].x, e[8].metal[0], out.nodes[1].x, out.nodes[1].metal[1], high),
    ]
    for net, xb, yb, xt, yt, jog in columns:
        vertical(canvas, net, xb, yb, jog)
        horizontal(canvas, net, jog, xb, xt)
        vertical(canvas, net, xt, jog, yt)

    # NMOS loop NOR gate to the N2 column, in poly under the channel
    n2_gate = g[6]
    crossunder(canvas, t, "N2", n2_top, n2_gate.pad_x)
    vertical(canvas, "N2", n2_gate.pad_x, n2_gate.pad_y, t.cross)

    # N1 drain to the NMOS N1 bar, X drain to the PMOS keeper gate in row 2
    vertical(canvas, "N1", nmos.bars["N1"], t.npad[1], low)
    horizontal(canvas, "N1", low, e[4].x, nmos.bars["N1"])
    keeper_p = loop.gates[0]
    vertical(canvas, "X", keeper_p.pad_x, t.ppad[1], keeper_p.pad_y)
    horizontal(canvas, "X", t.ppad[1], keeper_p.pad_x, loop.nodes[3].x)

    t.frame(canvas, sites)
    t.place_islands(canvas, sites)
    canvas.label("TEXT", "N1", e[4].x, e[4].cuts[0])
    canvas.label("TEXT", "X", e[6].x, e[6].cuts[0])
    t.pins(canvas, ["A", "B", "Z"], sites)
    canvas.port("VDD", t.track_x(0), t.height)
    canvas.port("VSS", t.track_x(0), 0)
    return canvas


def fcs_th22_1(rules):
    """Both bands run: output device, set or reset stack, hold pairs.

    The hold networks are drawn as one series pair per input (input device,
    then the Z-gated device), so no hold node joins three devices.
    """
    canvas, t = new_cell(rules, "fcs_th22_1")
    sites = 11
    x0 = t.inset
    d = cdl.devices("fcs_th22_1")

    def band(kind):
        n = kind == "n"
        rail = "VSS" if n else "VDD"
        inner = "h1" if n else "h0"
        names = (["MNO", "MNSB", "MNSA", "MNHA", "MNHZA", "MNHZB", "MNHB"] if n else
                 ["MPO", "MPRB", "MPRA", "MPHA", "MPHZA", "MPHZB", "MPHB"])
        out, stack_b, stack_a, hold_a, hold_za, hold_zb, hold_b = (d[k] for k in names)
        return Strip(t, kind, x0, [
            Node("Z", 1, side="inner"),
            gate(out, pad=0.085),
            Node(rail, 1),
            gate(stack_b, row=2, bar="B"),
            Node("x1" if n else "y0", length=0.35),
            gate(stack_a, bar="A"),
            Node("N", 1),
            gate(hold_a, bar="A"),
            Node(inner + "a", length=0.35),
            gate(hold_za, bar="Z"),
            Node(rail, 1),
            gate(hold_zb, bar="Z"),
            Node(inner + "b", length=0.35),
            gate(hold_b, row=2, bar="B"),
            Node("N", 1),
        ], bars={"A": 0.0, "B": 0.0, "Z": 0.0})

    nmos = band("n")
    pmos = band("p")
    storage_spacing(rules, (nmos, pmos), ("N", "Z"))
    a_x = snap(nmos.gates[2].x - 0.085)
    b_x = nmos.nodes[4].x
    z_x = nmos.nodes[5].x
    for strip in (nmos, pmos):
        strip.bars.update({"A": a_x, "B": b_x, "Z": z_x})
        strip.draw(canvas)
    t.frame(canvas, sites, islands=[0.24, snap(t.width(sites) - 0.24)])
    for strip, kind in ((nmos, "n"), (pmos, "p")):
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, t, node, kind)

    # N: its gate and both drains on the band track, in each band
    for strip, track in ((nmos, t.track_n), (pmos, t.track_p)):
        inverter = strip.gates[0]
        drains = [n for n in strip.nodes if n.net == "N"]
        horizontal(canvas, "N", track, inverter.pad_x, drains[-1].x)
        vertical(canvas, "N", inverter.pad_x, inverter.pad_y, track)
        for node in drains:
            vertical(canvas, "N", node.x, node.metal[0], node.metal[1])
            vertical(canvas, "N", node.x, track, node.metal[0] if strip is pmos else node.metal[1])

    # columns across the rings, and Z joined under them in poly
    z_node = nmos.nodes[0]
    columns = [
        ("Z", z_node.x, z_node.metal[0], pmos.nodes[0].metal[1]),
        ("N", nmos.gates[0].pad_x, nmos.gates[0].pad_y, pmos.gates[0].pad_y),
        ("A", a_x, t.npad[0], t.ppad[0]),
        ("B", b_x, t.npad[1], t.ppad[1]),
        ("Z", z_x, t.npad[0], t.ppad[0]),
    ]
    for net, x, y1, y2 in columns:
        vertical(canvas, net, x, y1, y2)
    crossunder(canvas, t, "Z", z_node.x, z_x)

    canvas.label("TEXT", "N", nmos.nodes[3].x, nmos.nodes[3].cuts[0])
    canvas.label("TEXT", "Z", z_node.x, z_node.cuts[0])
    t.pins(canvas, ["A", "B", "Z"], sites)
    canvas.port("VDD", t.track_x(0), t.height)
    canvas.port("VSS", t.track_x(0), 0)
    return canvas


CELLS = {"fc_th22_1": fc_th22_1, "fcs_th22_1": fcs_th22_1}
