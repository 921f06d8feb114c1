import dataclasses

import klayout.db as db
import pytest

from flightcells.draw import Canvas
from flightcells.rules import RuleError
from flightcells.template import Gate, Node, Strip, Template, align, crossunder


@pytest.fixture
def template(table_rules):
    return Template(table_rules)


def with_kit(rules, **values):
    return dataclasses.replace(rules, kit=dict(rules.kit, **values))


def boxes(canvas, layer):
    index = canvas.layout.layer(*canvas.rules.layer(layer))
    region = db.Region(canvas.cell.shapes(index)).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


# PMOS lane

def test_pmos_lane_between_pads_and_track(template, table_rules):
    r = table_rules
    wire = r["M1.a"] / 2
    pad_top = template.pmos_pads[0] + r["Cnt.a"] / 2 + r["M1.c1"]
    assert template.pmos_lane == pytest.approx(4.38)
    assert template.pmos_lane - wire - pad_top == pytest.approx(r["M1.b"])
    assert template.pmos_track - wire - (template.pmos_lane + wire) >= r["M1.b"] - 1e-9


# The lane and the track move apart more slowly than M1.b grows.
@pytest.mark.parametrize("space, ok", [(0.21, True), (0.215, False)])
def test_pmos_lane_crowding_track_refused(table_rules, space, ok):
    rules = with_kit(table_rules, **{"M1.b": space})
    if ok:
        lane = Template(rules)
        assert lane.pmos_track - lane.pmos_lane == pytest.approx(rules["M1.a"] + space)
    else:
        with pytest.raises(RuleError, match="PMOS lane .* crowds the PMOS track"):
            Template(rules)


# crossunder taps

def test_crossunder_without_taps(template, table_rules):
    canvas = Canvas(table_rules, "fc_probe_1")
    crossunder(canvas, template, "Z", 0.70, 2.0)
    assert boxes(canvas, "Cont") == [(620, 2670, 780, 2830), (1920, 2670, 2080, 2830)]


@pytest.mark.parametrize("ends", [(0.70, 3.0), (3.0, 0.70)])
@pytest.mark.parametrize("taps", [(1.5, 2.2), (2.2, 1.5)])
def test_crossunder_taps_contacted(template, table_rules, ends, taps):
    canvas = Canvas(table_rules, "fc_probe_1")
    crossunder(canvas, template, "Z", *ends, taps=taps)
    assert boxes(canvas, "Cont") == [(620, 2670, 780, 2830), (1420, 2670, 1580, 2830),
                                     (2120, 2670, 2280, 2830), (2920, 2670, 3080, 2830)]
    assert boxes(canvas, "GatPoly") == [(550, 2600, 3150, 2900)]
    assert sorted(box.left for box, net in canvas.metal if net == "Z") == [620, 1420, 2120, 2920]


# a tap's contact keeps Cnt.a + M1.b (0.34 um) from each neighbour on the wire
@pytest.mark.parametrize("taps, ok", [
    ((1.04,), True), ((1.035,), False),
    ((2.66,), True), ((2.665,), False),
    ((1.5, 1.84), True), ((1.5, 1.835), False), ((1.835, 1.5), False),
])
def test_crossunder_tap_space(template, table_rules, taps, ok):
    canvas = Canvas(table_rules, "fc_probe_1")
    if ok:
        crossunder(canvas, template, "Z", 0.70, 3.0, taps=taps)
    else:
        with pytest.raises(RuleError, match="crossunder taps .* are not inside"):
            crossunder(canvas, template, "Z", 0.70, 3.0, taps=taps)


@pytest.mark.parametrize("tap", [0.30, 3.5, 0.70, 3.0])
def test_crossunder_tap_outside_refused(template, table_rules, tap):
    canvas = Canvas(table_rules, "fc_probe_1")
    with pytest.raises(RuleError, match="crossunder taps .* are not inside"):
        crossunder(canvas, template, "Z", 0.70, 3.0, taps=(tap,))
    assert boxes(canvas, "GatPoly") == []


@pytest.mark.parametrize("flat, tap_box", [
    ((False, False), (1420, 2620, 1580, 2880)),
    ((False, False, False), (1420, 2620, 1580, 2880)),
    ((False, False, True), (1370, 2670, 1630, 2830)),
])
def test_crossunder_tap_lies_flat(template, table_rules, flat, tap_box):
    canvas = Canvas(table_rules, "fc_probe_1")
    crossunder(canvas, template, "Z", 0.70, 3.0, flat=flat, taps=(1.5,))
    assert sorted((box.left, box.bottom, box.right, box.top) for box, net in canvas.metal) == [
        (620, 2620, 780, 2880), tap_box, (2920, 2620, 3080, 2880)]


@pytest.mark.parametrize("flat", [(False,), (False, False, True), (False, False, True, True, True)])
def test_crossunder_flat_of_wrong_length_refused(template, table_rules, flat):
    canvas = Canvas(table_rules, "fc_probe_1")
    with pytest.raises(RuleError, match="crossunder flat gives"):
        crossunder(canvas, template, "Z", 0.70, 3.0, flat=flat, taps=(1.5, 2.2))
    assert boxes(canvas, "GatPoly") == []


# bars with several contacts

def three_on_a_bar():
    return [Node("VSS", 1), Gate("B", 0.74, row=2, bar="B"), Node("x1", length=0.35),
            Gate("B", 0.74, row=2, bar="B"), Node("x2", length=0.35), Gate("B", 0.74, row=2, bar="B"),
            Node("N", 1)]


def test_bar_contacted_at_each_place(template, table_rules):
    chain = Strip(template, "n", template.inset, three_on_a_bar(), bars={"B": None})
    first, last = chain.gates[0].pad_x, chain.gates[2].pad_x
    chain.bars["B"] = (last, first)
    canvas = Canvas(table_rules, "fc_probe_1")
    chain.draw(canvas)
    pads = sorted(box for box in boxes(canvas, "Cont") if box[1] > 1000)
    assert pads == [(875, 1910, 1035, 2070), (1835, 1910, 1995, 2070)]
    assert sorted((box.left, box.bottom, box.right, box.top) for box, net in canvas.metal if net == "B") == [
        (875, 1860, 1035, 2120), (1835, 1860, 1995, 2120)]
    # the bar spans the first pad to the last, and joins the three gate lines into one piece
    assert boxes(canvas, "GatPoly") == [(805, 370, 2065, 2140)]


def test_bar_with_one_contact_or_none(template, table_rules):
    for place, count in ((None, 0), (1.435, 1)):
        chain = Strip(template, "n", template.inset, three_on_a_bar(), bars={"B": place})
        canvas = Canvas(table_rules, "fc_probe_1")
        chain.draw(canvas)
        assert len([box for box in boxes(canvas, "Cont") if box[1] > 1000]) == count


# Metal1 over two contacts of one bar keeps M1.b: Cnt.a + M1.b is 0.34 um between contacts.
@pytest.mark.parametrize("places, ok", [
    ((0.955, 1.295), True), ((1.295, 0.955), True),
    ((0.955, 1.29), False), ((1.29, 0.955), False),
    ((), False),
])
def test_bar_contact_space(template, table_rules, places, ok):
    chain = Strip(template, "n", template.inset, three_on_a_bar(), bars={"B": places})
    canvas = Canvas(table_rules, "fc_probe_1")
    if ok:
        chain.draw(canvas)
    else:
        with pytest.raises(RuleError, match="bar B: (contacts at .* are not 0.34 um apart|an empty list)"):
            chain.draw(canvas)


# gates lined up in two strips

def chain_of(kind, first, second, width, length=0.13):
    return [Node("VSS" if kind == "n" else "VDD", 1), Gate("A", width), Node("x1", length=first),
            Gate("B", width, l=length), Node("x2", length=second), Gate("C", width), Node("N", 1)]


@pytest.mark.parametrize("lengths, want", [
    (((0.5, 0.3), (0.3, 0.6)), (0.5, 0.6)),
    (((0.3, 0.6), (0.5, 0.3)), (0.5, 0.6)),
    (((0.2, 0.2), (0.2, 0.2)), (0.2, 0.2)),
])
def test_align_takes_longer_node(template, lengths, want):
    (a1, a2), (b1, b2) = lengths
    nmos = Strip(template, "n", template.inset, chain_of("n", a1, a2, 0.74))
    pmos = Strip(template, "p", template.inset, chain_of("p", b1, b2, 1.12))
    align(nmos, pmos)
    for strip in (nmos, pmos):
        assert [round(node.right - node.left, 6) for node in strip.nodes[1:3]] == list(want)
    assert [gate.x for gate in nmos.gates] == [gate.x for gate in pmos.gates]
    assert nmos.gates[0].x == pytest.approx(template.inset + 0.34 + 0.065)
    assert nmos.gates[2].x - nmos.gates[0].x == pytest.approx(0.26 + sum(want))


def test_align_keeps_contacted_length(template):
    nmos = Strip(template, "n", template.inset, chain_of("n", 0.2, 0.2, 0.74))
    items = chain_of("p", 0.2, 0.2, 1.12)
    items[2] = Node("VDD", 1)
    pmos = Strip(template, "p", template.inset, items)
    align(nmos, pmos)
    assert nmos.nodes[1].right - nmos.nodes[1].left == pytest.approx(0.38)
    assert nmos.nodes[1].contacts == 0 and pmos.nodes[1].contacts == 1


def test_align_refuses_mismatch(template):
    nmos = Strip(template, "n", template.inset, chain_of("n", 0.3, 0.3, 0.74))
    short = Strip(template, "p", template.inset, chain_of("p", 0.3, 0.3, 1.12)[:4] + [Node("N", 1)])
    moved = Strip(template, "p", template.inset + 0.05, chain_of("p", 0.3, 0.3, 1.12))
    with pytest.raises(RuleError, match="items do not align"):
        align(nmos, short)
    with pytest.raises(RuleError, match="not at one x"):
        align(nmos, moved)
    with pytest.raises(RuleError, match="two strips or more"):
        align(nmos)
    assert [round(node.right - node.left, 6) for node in nmos.nodes[1:3]] == [0.3, 0.3]


# a longer gate in one strip moves every later gate of that strip
def test_align_refuses_gates_of_other_lengths(template):
    nmos = Strip(template, "n", template.inset, chain_of("n", 0.3, 0.3, 0.74))
    pmos = Strip(template, "p", template.inset, chain_of("p", 0.3, 0.3, 1.12, length=0.15))
    with pytest.raises(RuleError, match="do not line up"):
        align(nmos, pmos)
