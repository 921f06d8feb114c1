"""fc_th22_1 (proposed topology) and fcs_th22_1 (static topology)."""

from ..template import Gate, Node, Strip, crossunder, horizontal, new_cell, rail_drop, snap, vertical

# device widths in um, from the sizing sweep
PROPOSED = {
    "set": 0.74,
    "reset_n": 0.30,
    "reset_p": 0.60,
    "nor_n": 0.74,
    "nor_p": 1.12,
    "keeper_n": 0.30,
    "keeper_p": 0.30,
}


def fc_th22_1(rules, size=PROPOSED):
    canvas, t = new_cell(rules, "fc_th22_1")
    sites = 12
    t.frame(canvas, sites, islands=[0.24, 5.2])
    x0 = t.inset
    w = size

    # NMOS: reset pull-down, NOR pull-down, keeper, set stack
    nmos = Strip(t, "n", x0, [
        Node("VSS", 1),
        Gate("A", w["reset_n"], pad=-0.235),
        Node("N2", 1),
        Gate("B", w["reset_n"], row=2, bar="B"),
        Node("VSS", 1),
        Gate("N2", w["nor_n"], pad=-0.085),
        Node("Z", 2, side="inner"),
        Gate("N1", w["nor_n"], pad=0.085),
        Node("VSS", 1, length=0.52),
        Gate("Z", w["keeper_n"], pad=-0.085),
        Node("N1", 1),
        Gate("B", w["set"], row=2, bar="B"),
        Node("x1", length=0.35),
        Gate("A", w["set"]),
        Node("VSS", 1),
    ], bars={"B": t.track_x(2)})
    nmos.draw(canvas)
    for node in nmos.nodes:
        if node.net == "VSS":
            rail_drop(canvas, t, node, "n")
    e_n2, e_z, e_n1 = nmos.nodes[1], nmos.nodes[3], nmos.nodes[5]
    g_a1, g_n2, g_n1, g_z, g_a2 = (nmos.gates[k] for k in (0, 2, 3, 4, 6))

    # PMOS: reset stack, then the NOR pull-up in two stacks and the keeper
    reset = Strip(t, "p", x0, [
        Node("VDD", 1),
        Gate("A", w["reset_p"], pad=-0.235),
        Node("y0", length=0.38),
        Gate("B", w["reset_p"], pad=-0.265, row=2),
        Node("N2", 1, side="inner"),
    ])
    start = snap(reset.right + rules["Act.b"])
    nor = Strip(t, "p", start, [
        Node("VDD", 1),
        Gate("N1", w["nor_p"], row=2, bar="N1"),
        Node("y1", length=0.35),
        Gate("N2", w["nor_p"], pad=-0.085, bar="N2"),
        Node("Z", 1, side="inner"),
        Gate("N2", w["nor_p"], bar="N2"),
        Node("y2", length=0.35),
        Gate("N1", w["nor_p"], row=2, bar="N1"),
        Node("VDD", 1),
        Gate("Z", w["keeper_p"], pad=-0.085),
        Node("N1", 1, side="inner"),
    ], bars={"N1": 3.715, "N2": 2.88})
    reset.draw(canvas)
    rail_drop(canvas, t, reset.nodes[0], "p")
    p_n2 = reset.nodes[2]
    p_a, p_b = reset.gates

    # the N1 bar reaches under the keeper to the N1 drain
    p_n1 = nor.nodes[5]
    nor.bars["N1"] = 3.715
    nor.draw(canvas)
    for node in nor.nodes:
        if node.net == "VDD":
            rail_drop(canvas, t, node, "p")
    p_z = nor.nodes[2]
    p_keep = nor.gates[4]
    half = t.pad / 2
    bar_y = t.ppad[1]
    canvas.box("GatPoly", nor.gates[3].pad_x, bar_y - half, p_n1.x + half, bar_y + half)
    canvas.contact(p_n1.x, bar_y)
    vertical(canvas, "N1", p_n1.x, bar_y - 0.13, p_n1.metal[1])

    # NMOS band track: N2 drain to the N2 gate, Z drain to the keeper gate
    tn = t.track_n
    vertical(canvas, "N2", e_n2.x, e_n2.metal[0], tn)
    horizontal(canvas, "N2", tn, e_n2.x, g_n2.pad_x)
    vertical(canvas, "N2", g_n2.pad_x, tn, t.channel[0])
    horizontal(canvas, "Z", tn, e_z.x, g_z.pad_x)
    vertical(canvas, "Z", g_z.pad_x, tn, g_z.pad_y)

    # PMOS band track: N2 drain to the N2 bar, Z drain to the keeper gate
    tp = t.track_p
    n2_bar = nor.bars["N2"]
    vertical(canvas, "N2", p_n2.x, t.channel[0], tp)
    horizontal(canvas, "N2", tp, p_n2.x, n2_bar)
    vertical(canvas, "N2", n2_bar, t.ppad[0], tp)
    vertical(canvas, "Z", p_z.x, t.channel[1], tp)
    horizontal(canvas, "Z", tp, p_z.x, p_keep.pad_x)
    vertical(canvas, "Z", p_keep.pad_x, p_keep.pad_y, tp)

    # channel
    low, mid, high = t.channel
    vertical(canvas, "A", g_a1.pad_x, g_a1.pad_y, p_a.pad_y)
    vertical(canvas, "B", t.track_x(2), t.npad[1], p_b.pad_y)
    horizontal(canvas, "N2", low, g_n2.pad_x, p_n2.x)
    vertical(canvas, "Z", e_z.x, e_z.metal[0], mid)
    horizontal(canvas, "Z", mid, e_z.x, p_z.x)
    vertical(canvas, "N1", g_n1.pad_x, g_n1.pad_y, low)
    vertical(canvas, "N1", e_n1.x, e_n1.metal[0], low)
    horizontal(canvas, "N1", low, g_n1.pad_x, 3.715)
    vertical(canvas, "N1", 3.715, low, t.ppad[1])
    vertical(canvas, "A", g_a2.pad_x, g_a2.pad_y, t.cross)
    crossunder(canvas, t, "A", g_a1.pad_x, g_a2.pad_x)

    canvas.label("TEXT", "N1", e_n1.x, e_n1.cuts[0])
    canvas.label("TEXT", "Z", e_z.x, e_z.cuts[0])
    t.pins(canvas, ["A", "B", "Z"], sites)
    canvas.port("VDD", t.track_x(0), t.height)
    canvas.port("VSS", t.track_x(0), 0)
    return canvas



STATIC = {
    "set": 0.74,
    "reset": 0.74,
    "hold_n": 0.30,
    "hold_p": 0.30,
    "out_n": 0.74,
    "out_p": 1.12,
}


def fcs_th22_1(rules, size=STATIC):
    """Both bands run: output device, set or reset stack, hold pairs.

    The hold networks are drawn as one series pair per input (input device,
    then the Z-gated device), so no hold node joins three devices.
    """
    canvas, t = new_cell(rules, "fcs_th22_1")
    sites = 11
    x0 = t.inset
    w = size

    def band(kind, stack, hold, out, rail):
        inner = "h1" if kind == "n" else "h0"
        return Strip(t, kind, x0, [
            Node("Z", 1, side="inner"),
            Gate("N", out, pad=0.085),
            Node(rail, 1),
            Gate("B", stack, row=2, bar="B"),
            Node("x1" if kind == "n" else "y0", length=0.35),
            Gate("A", stack, bar="A"),
            Node("N", 1),
            Gate("A", hold, bar="A"),
            Node(inner + "a", length=0.35),
            Gate("Z", hold, bar="Z"),
            Node(rail, 1),
            Gate("Z", hold, bar="Z"),
            Node(inner + "b", length=0.35),
            Gate("B", hold, row=2, bar="B"),
            Node("N", 1),
        ], bars={"A": 0.0, "B": 0.0, "Z": 0.0})

    nmos = band("n", w["set"], w["hold_n"], w["out_n"], "VSS")
    pmos = band("p", w["reset"], w["hold_p"], w["out_p"], "VDD")
    a_x = snap(nmos.gates[2].x - 0.085)
    b_x = nmos.nodes[4].x
    z_x = nmos.nodes[5].x
    for strip in (nmos, pmos):
        strip.bars.update({"A": a_x, "B": b_x, "Z": z_x})
        strip.draw(canvas)
    width = t.frame(canvas, sites, islands=[0.24, snap(t.width(sites) - 0.24)])
    for strip, kind in ((nmos, "n"), (pmos, "p")):
        for node in strip.nodes:
            if node.net in ("VSS", "VDD"):
                rail_drop(canvas, t, node, kind)

    # N: its gate and both drains on the band track, in each band
    for strip, track in ((nmos, t.track_n), (pmos, t.track_p)):
        gate = strip.gates[0]
        drains = [n for n in strip.nodes if n.net == "N"]
        horizontal(canvas, "N", track, gate.pad_x, drains[-1].x)
        vertical(canvas, "N", gate.pad_x, gate.pad_y, track)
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
