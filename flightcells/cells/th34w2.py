"""fc_th34w2_1 (proposed topology) and fcs_th34w2_1 (static topology)."""

from .. import cdl
from ..rules import RuleError
from ..template import (CROSSUNDER_WIDTH, ISLAND_STEP, Node, Strip, align, crossunder, fingers, gate, horizontal,
                        new_cell, rail_drops, state_on_tracks, snap, storage_spacing, vertical)


def poly_contact(canvas, template, net, x, y, flat=False):
    """A poly pad with one contact and a Metal1 landing along a column, or lying flat."""
    rules = template.rules
    half = template.pad_size / 2
    cap = rules["M1.c1"] + rules["Cnt.a"] / 2
    across, along = (cap, rules["Cnt.a"] / 2) if flat else (rules["Cnt.a"] / 2, cap)
    canvas.box("GatPoly", x - half, y - half, x + half, y + half)
    canvas.contact(x, y)
    canvas.box("Metal1", x - across, y - along, x + across, y + along, net)


def fc_th34w2_1(rules):
    """The set strip, the reset strips and the feedback and loop strips are drawn left to right.

    The set strip holds the A B, A C and A D pairs as in fc_th22_1 (outer
    input, x, A, N1, A, x, outer input), then the three B C D chains, mirrored
    about their shared N1 and VSS nodes, with N1 along the band track. Every
    input piece of the set strip rises on its own column to a poly spine over
    the empty PMOS band, and the spines reach the reset PMOS gates, whose NMOS
    twins sit below them on straight columns. Input wires take their nets from
    the schematic. N1 crosses under the reset columns in poly to the feedback
    and loop strips, which follow fc_th22_1 with the keeper gates joined to X
    along the pad rows.
    """
    canvas, template = new_cell(rules, "fc_th34w2_1")
    devices = cdl.devices("fc_th34w2_1")
    shift = template.pad_shift
    start = template.inset
    half = template.pad_size / 2
    gap = rules["Act.b"]
    mixed = snap(rules["Gat.b"] + (template.pad_size - rules["Gat.a"]) / 2)
    nmos_row1, nmos_row2 = template.nmos_pads
    pmos_row1, pmos_row2 = template.pmos_pads
    _, middle, high = template.channel

    # spine heights over the empty PMOS band, by the reset gate that each spine feeds
    # The MPRA and MPRD spines run at the PMOS pad rows into those gates' pads.
    # The MPRB and MPRC spines run higher and leave the poly on Metal1 lanes
    # over the reset stack. MPRB's pads keep Gat.b from the MPRA spine, and
    # MPRC's from MPRB's pads, which they meet at the same x where both end.
    line = CROSSUNDER_WIDTH
    spines = {"MPRA": pmos_row1, "MPRD": pmos_row2}
    spines["MPRB"] = snap(pmos_row1 + half + rules["Gat.b"] + line / 2)
    spines["MPRC"] = snap(spines["MPRB"] + template.pad_size + rules["Gat.b"])
    lanes = {"MPRB": spines["MPRB"], "MPRC": snap(spines["MPRB"] + rules["M1.a"] + rules["M1.b"])}

    # NMOS set strip: A pairs, then the B C D chains
    items = [Node("VSS", 1)]
    pairs = []
    for chain, other in (("1", "B"), ("2", "C"), ("3", "D")):
        inner = fingers(template, "n", devices[f"MNS{chain}A"], row=2, bar="pairs")
        outer = fingers(template, "n", devices[f"MNS{chain}{other}"])
        if len(inner) != 2 or len(outer) != 2:
            raise RuleError("fc_th34w2_1 is drawn for two fingers of each A pair device")
        pairs.append((chain, other, outer))
        items += [outer[0], Node(f"x{chain}", 1), inner[0], Node("N1", 1, side="inner"), inner[1],
                  Node(f"x{chain}", 1), outer[1], Node("VSS", 1)]
    items += [
        gate(devices["MNS4B"]),
        Node("x5", length=mixed),
        gate(devices["MNS4C"], row=2, bar="stack_c"),
        Node("x4", length=mixed),
        gate(devices["MNS4D"], bar="stack_d"),
        Node("N1", 1),
        gate(devices["MNS5D"], bar="stack_d"),
        Node("x6", length=mixed),
        gate(devices["MNS5C"], row=2, bar="stack_c"),
        Node("x7", length=mixed),
        gate(devices["MNS5B"], bar="stack_b"),
        Node("VSS", 1),
        gate(devices["MNS6B"], bar="stack_b"),
        Node("x9", length=mixed),
        gate(devices["MNS6C"], row=2, bar="stack_c"),
        Node("x8", length=template.pad_node),
        gate(devices["MNS6D"], pad=-shift),
        Node("N1", 1, side="inner"),
    ]
    bars = {"pairs": "MNS1A.1", "stack_d": "MNS4D", "stack_c": "MNS5C", "stack_b": "MNS5B"}
    sets = Strip(template, "n", start, items, bars=dict.fromkeys(bars, 0.0))
    set_n1 = [node for node in sets.nodes if node.net == "N1"]
    stack_n1, end_n1 = set_n1[3], set_n1[4]
    sets.bars.update({"pairs": set_n1[0].x, "stack_d": stack_n1.x, "stack_b": sets.between("MNS5B", "MNS6B").x,
                      "stack_c": sets.gate("MNS5C").pad_x})

    # reset strips, one above the other, the PMOS N2 end over the last VSS node
    reset_x = snap(sets.right + gap)
    reset_n = Strip(template, "n", reset_x, [
        Node("VSS", 1), gate(devices["MNRA"]), Node("N2", 1), gate(devices["MNRB"]), Node("VSS", 1),
        gate(devices["MNRC"]), Node("N2", 1), gate(devices["MNRD"], row=2, pad=-shift), Node("VSS", 1),
    ])
    reset_p = Strip(template, "p", reset_x, [
        Node("VDD", 1), gate(devices["MPRA"]), Node("y0"), gate(devices["MPRB"]), Node("y1"),
        gate(devices["MPRC"]), Node("y2"), gate(devices["MPRD"], row=2, pad=-shift), Node("N2", 1, side="inner"),
    ])
    align(reset_n, reset_p)

    # feedback and loop strips, with X of both bands in one column
    right_x = snap(reset_n.right + gap)
    set_l1 = fingers(template, "p", devices["MPL1"], row=2, bar="N1")
    set_l2 = fingers(template, "p", devices["MPL2"], bar="N2")

    def loop_n(length):
        return Strip(template, "n", right_x, [
            Node("N1", 1, side="inner"), gate(devices["MNF"], pad=shift), Node("VSS", 1, length=length),
            gate(devices["MNL1"], row=2, bar="N1"), Node("X", 1, side="inner"), gate(devices["MNL2"], pad=shift),
            Node("VSS", 1), gate(devices["MNO"], row=2, bar="N1"), Node("Z", 2, side="inner"),
        ], bars={"N1": 0.0})

    def loop_p(length):
        return Strip(template, "p", right_x, [
            Node("N1", 1, side="inner"), gate(devices["MPF"], pad=shift), Node("VDD", 1, length=length),
            set_l1[0], Node("w", 1), set_l2[0], Node("X", 1, side="inner"), set_l2[1], Node("w", 1), set_l1[1],
            Node("VDD", 1), gate(devices["MPO"], row=2, bar="N1"), Node("Z", 1, side="inner"),
        ], bars={"N1": 0.0, "N2": 0.0})

    trial_n, trial_p = loop_n(0.0), loop_p(0.0)
    offset = snap(trial_p.node("X").x - trial_n.node("X").x)
    vss = trial_n.between("MNF", "MNL1")
    vdd = trial_p.between("MPF", "MPL1.1")
    fb_n = loop_n(snap(vss.right - vss.left + max(offset, 0.0)))
    fb_p = loop_p(snap(vdd.right - vdd.left + max(-offset, 0.0)))
    n1_bar = snap(fb_n.gate("MNL1").x - shift)
    fb_n.bars["N1"] = n1_bar
    fb_p.bars.update({"N1": n1_bar, "N2": snap(fb_p.gate("MPL2.2").x + shift)})

    strips = (sets, reset_n, reset_p, fb_n, fb_p)
    storage_spacing(rules, strips, ("N1", "X"))
    sites = template.sites_for(*strips)
    for strip in strips:
        strip.draw(canvas)
    rail_drops(canvas, template, strips)

    # set strip: x joins under N1, N1 on the band track
    for chain, _, _ in pairs:
        ends = [node for node in sets.nodes if node.net == f"x{chain}"]
        horizontal(canvas, f"x{chain}", ends[0].cuts[0], ends[0].x, ends[1].x)
    horizontal(canvas, "N1", template.nmos_track, set_n1[0].x, end_n1.x)
    vertical(canvas, "N1", stack_n1.x, stack_n1.metal[0], template.nmos_track)

    # columns from the set strip's input pieces up to the spine of their net
    # Each piece is named by one of its gates, whose net the CDL gives.
    pieces = [(bars[bar], sets.bars[bar], sets.gate(bars[bar]).pad_y) for bar in bars]
    pieces += [(name, sets.gate(name).pad_x, nmos_row1) for name in ("MNS4B", "MNS6D")]
    for _, _, outer in pairs:
        pieces += [(finger.name, finger.pad_x, nmos_row1) for finger in outer]
    feeds = {reset_p.gate(name).net: name for name in spines}
    if len(feeds) != len(spines):
        raise RuleError(f"fc_th34w2_1: the reset PMOS gates share a net ({sorted(feeds)})")
    columns = []
    for name, x, y in pieces:
        net = sets.gate(name).net
        if net not in feeds:
            raise RuleError(f"fc_th34w2_1: {name} is on {net}, which no reset PMOS gate takes")
        columns.append((net, x))
        height = spines[feeds[net]]
        vertical(canvas, net, x, y, height)
        poly_contact(canvas, template, net, x, height)

    # spines in poly, MPRB's and MPRC's onto Metal1 past the set strip
    leave = snap(max(x for _, x in columns) + template.pad_size + rules["M1.b"])
    for name, y in spines.items():
        upper = reset_p.gate(name)
        net = upper.net
        xs = [x for owner, x in columns if owner == net]
        if name in lanes:
            # MPRB's landing lies flat, so that MPRC's Metal1 can pass M1.b above it
            end = leave
            poly_contact(canvas, template, net, end, y, flat=name == "MPRB")
            lane = lanes[name]
            vertical(canvas, net, end, y, lane)
            horizontal(canvas, net, lane, end, upper.pad_x)
            vertical(canvas, net, upper.pad_x, pmos_row1, lane)
        else:
            end = upper.pad_x
        canvas.box("GatPoly", min(xs) - half, y - line / 2, end, y + line / 2)

    # reset inputs: straight columns from each NMOS gate to its PMOS twin
    for name in "ABCD":
        lower, upper = reset_n.gate(f"MNR{name}"), reset_p.gate(f"MPR{name}")
        if lower.net != upper.net:
            raise RuleError(f"fc_th34w2_1: MNR{name} and MPR{name} share a column but not an input")
        vertical(canvas, lower.net, lower.pad_x, lower.pad_y, upper.pad_y)

    # N2: NMOS drains on the band track, up at the PMOS drain, then to the loop
    n2_nodes = [node for node in reset_n.nodes if node.net == "N2"]
    n2_drain = reset_p.node("N2")
    for node in n2_nodes:
        vertical(canvas, "N2", node.x, node.metal[0], template.nmos_track)
    horizontal(canvas, "N2", template.nmos_track, n2_nodes[0].x, n2_drain.x)
    vertical(canvas, "N2", n2_drain.x, template.nmos_track, template.pmos_track)
    n2_pad = fb_p.bars["N2"]
    horizontal(canvas, "N2", template.pmos_track, n2_drain.x, n2_pad)
    vertical(canvas, "N2", n2_pad, pmos_row1, template.pmos_track)

    # N1 from the set strip's end under the reset columns to the feedback drains
    n1_lower, n1_upper = fb_n.node("N1"), fb_p.node("N1")
    vertical(canvas, "N1", end_n1.x, end_n1.metal[0], template.cross)
    vertical(canvas, "N1", n1_lower.x, n1_lower.metal[0], n1_upper.metal[1])
    crossunder(canvas, template, "N1", end_n1.x, n1_lower.x)

    # PMOS N1 bar carried on to the MPF drain
    canvas.box("GatPoly", n1_upper.x - half, pmos_row2 - half, fb_p.gate("MPL1.1").pad_x + half, pmos_row2 + half)
    canvas.contact(n1_upper.x, pmos_row2)

    # X: keeper gates along the pad rows to the X column
    x_lower, x_upper = fb_n.node("X"), fb_p.node("X")
    vertical(canvas, "X", x_lower.x, x_lower.metal[0], x_upper.metal[1])
    horizontal(canvas, "X", nmos_row1, fb_n.gate("MNF").pad_x, x_lower.x)
    horizontal(canvas, "X", pmos_row1, fb_p.gate("MPF").pad_x, x_upper.x)

    # loop columns, as in fc_th22_1
    loop_columns = [
        ("N1", n1_bar, nmos_row2, n1_bar, pmos_row2, middle),
        ("N2", fb_n.gate("MNL2").pad_x, nmos_row1, n2_pad, pmos_row1, middle),
        ("Z", fb_n.node("Z").x, fb_n.node("Z").metal[0], fb_p.node("Z").x, fb_p.node("Z").metal[1], high),
    ]
    for net, bottom_x, bottom_y, top_x, top_y, jog in loop_columns:
        vertical(canvas, net, bottom_x, bottom_y, jog)
        horizontal(canvas, net, jog, bottom_x, top_x)
        vertical(canvas, net, top_x, jog, top_y)
    w_nodes = [node for node in fb_p.nodes if node.net == "w"]
    horizontal(canvas, "w", w_nodes[0].cuts[0], w_nodes[0].x, w_nodes[-1].x)

    template.frame(canvas, sites)
    template.place_islands(canvas, sites)
    n1_label = set_n1[0]
    canvas.label("TEXT", "N1", n1_label.x, n1_label.cuts[0])
    canvas.label("TEXT", "X", x_lower.x, x_lower.cuts[0])
    template.pins(canvas, ["A", "B", "C", "D", "Z"], sites)
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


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


CELLS = {"fc_th34w2_1": fc_th34w2_1, "fcs_th34w2_1": fcs_th34w2_1}
