import pytest

from flightcells.cdl import Device
from flightcells.draw import Canvas
from flightcells.rules import RuleError
from flightcells.template import Node, Strip, Template, gate, island_pitch, storage_spacing


class Band:
    def __init__(self, kind, nodes):
        self.kind = kind
        self.nodes = nodes


def node(net, left, right):
    item = Node(net)
    item.left, item.right = left, right
    return item


@pytest.mark.parametrize("gap, ok", [(0.995, False), (1.00, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_storage_spacing_limit(table_rules, gap, ok, order):
    a, b = node("N1", 0.0, 0.4), node("X", 0.4 + gap, 1.0 + gap)
    bands = [Band("n", [a, b][::order])]
    if ok:
        assert storage_spacing(table_rules, bands, ("N1", "X")) == pytest.approx(gap)
    else:
        with pytest.raises(RuleError, match="under node.spacing"):
            storage_spacing(table_rules, bands, ("N1", "X"))


def test_storage_spacing_takes_least(table_rules):
    bands = [Band("p", [node("N1", 0, 0.4), node("X", 1.6, 2.0), node("N1", 3.2, 3.6)])]
    assert storage_spacing(table_rules, bands, ("N1", "X")) == pytest.approx(1.2)
    bands = [Band("p", [node("N1", 0, 0.4), node("X", 1.5, 2.0), node("N1", 3.0, 3.6)])]
    assert storage_spacing(table_rules, bands, ("N1", "X")) == pytest.approx(1.0)


def test_storage_spacing_other_device_type_free(table_rules):
    bands = [Band("n", [node("N1", 0, 0.4)]), Band("p", [node("X", 0.5, 0.9)])]
    assert storage_spacing(table_rules, bands, ("N1", "X")) is None


@pytest.mark.parametrize("xs, width, ok", [
    ([2.4, 7.2], 9.6, True),
    ([2.405, 7.2], 9.6, False),
    ([2.4, 7.205], 9.6, False),
    ([2.4], 4.8, True),
    ([2.4], 4.805, False),
    ([], 1.92, False),
])
def test_island_pitch(table_rules, xs, width, ok):
    if ok:
        island_pitch(table_rules, xs, width)
    else:
        with pytest.raises(RuleError, match="between contacts"):
            island_pitch(table_rules, xs, width)


def test_frame_without_islands_refused(table_rules):
    from flightcells.template import new_cell

    canvas, template = new_cell(table_rules, "bare")
    template.frame(canvas, 12)
    with pytest.raises(RuleError, match="no contacts"):
        canvas.finish()


def test_placed_islands_keep_pitch(table_rules):
    from flightcells.template import new_cell

    canvas, template = new_cell(table_rules, "wide")
    template.frame(canvas, 24)
    template.place_islands(canvas, 24)
    canvas.finish()
    islands = sorted(box.center().x / 1000 for box, net in canvas.metal if net == "VSS.island")
    assert len(islands) == 3
    island_pitch(table_rules, islands, template.width(24))


def test_islands_refused_where_metal_blocks(table_rules):
    from flightcells.template import horizontal, new_cell

    canvas, template = new_cell(table_rules, "blocked")
    template.frame(canvas, 12)
    horizontal(canvas, "A", (template.ptap_bottom + template.ptap_top) / 2, 0.2, 5.6)
    with pytest.raises(RuleError, match="no free place for a ptap island"):
        template.place_islands(canvas, 12)


@pytest.mark.parametrize("gap, landed", [(0.015, False), (0.18, True)])
def test_landing_keeps_notches_out_of_own_net(table_rules, gap, landed):
    """A landing joined to its net must not sit just short of the net's other Metal1."""
    from flightcells.template import horizontal, new_cell, vertical

    canvas, template = new_cell(table_rules, "notch")
    vertical(canvas, "A", 0.24, 1.5, 3.5)
    horizontal(canvas, "A", round(2.52 + 0.145 + gap + 0.08, 3), 0.4, 0.9)
    if landed:
        assert canvas.landing("A", [(0.24, 2.52)], 0.96) == (0.24, 2.52)
    else:
        with pytest.raises(RuleError, match="no cross point"):
            canvas.landing("A", [(0.24, 2.52)], 0.96)


# strip lookups

def device(name, net, w=0.74):
    return Device(name=name, drain="d", gate=net, source="s", bulk="b", model="sg13_lv_nmos", w=w, l=0.13)


def chain(table_rules, *names):
    """VSS, gate, VSS, gate, ... along one NMOS strip, every gate on net A."""
    template = Template(table_rules)
    items = [Node("VSS", 1)]
    for name in names:
        items += [gate(device(name, "A")), Node("VSS", 1)]
    return Strip(template, "n", template.inset, items)


def test_gate_by_device_name(table_rules):
    strip = chain(table_rules, "MN1", "MN2")
    assert strip.gate("MN2") is strip.gates[1]
    assert strip.gate("MN1").name == "MN1"


@pytest.mark.parametrize("names, wanted, count", [(("MN1", "MN2"), "MN3", 0), (("MN1", "MN1"), "MN1", 2)])
def test_gate_missing_or_twice_refused(table_rules, names, wanted, count):
    strip = chain(table_rules, *names)
    with pytest.raises(RuleError, match=f"strip has {count} gates of device '{wanted}'"):
        strip.gate(wanted)


def test_node_of_shared_net_refused(table_rules):
    with pytest.raises(RuleError, match="strip has 3 nodes named VSS"):
        chain(table_rules, "MN1", "MN2").node("VSS")


def test_node_between_gates(table_rules):
    strip = chain(table_rules, "MN1", "MN2", "MN3")
    assert strip.between("MN1", "MN2") is strip.nodes[1]
    assert strip.between("MN2", "MN3") is strip.nodes[2]


@pytest.mark.parametrize("left, right", [("MN2", "MN1"), ("MN1", "MN3"), ("MN1", "MN1")])
def test_node_between_far_or_reversed_gates_refused(table_rules, left, right):
    with pytest.raises(RuleError, match="are not neighbours"):
        chain(table_rules, "MN1", "MN2", "MN3").between(left, right)


def test_place_pad_moves_pad(table_rules):
    strip = chain(table_rules, "MN1")
    target = strip.gates[0].x - 0.235
    strip.place_pad("MN1", target)
    assert strip.gates[0].pad_x == pytest.approx(target)
    assert strip.gates[0].pad == pytest.approx(-0.235)
    strip.draw(Canvas(table_rules, "fc_probe_1"))


# template figures

@pytest.mark.parametrize("right, sites", [(4.25, 10), (4.255, 11), (4.33, 11)])
def test_sites_for_strips(table_rules, right, sites):
    class Ends:
        pass

    strips = [Ends(), Ends()]
    strips[0].right, strips[1].right = right, right - 1.0
    template = Template(table_rules)
    assert template.sites_for(*strips) == sites
    assert template.sites_for(*strips[::-1]) == sites


def test_pad_shift_and_pad_node(table_rules):
    template = Template(table_rules)
    assert template.pad_shift == pytest.approx(0.085)
    assert template.pad_node == pytest.approx(0.35)


@pytest.mark.parametrize("length, ok", [(0.345, False), (0.35, True)])
def test_pad_node_clears_moved_pad(table_rules, length, ok):
    """A row-2 gate line passes the row-1 pad of its neighbour, moved by pad_shift towards it."""
    template = Template(table_rules)
    items = [Node("VSS", 1), gate(device("MN1", "A"), row=2), Node("x1", length=length),
             gate(device("MN2", "B"), pad=-template.pad_shift), Node("Z", 1)]
    strip = Strip(template, "n", template.inset, items)
    if ok:
        strip.draw(Canvas(table_rules, "fc_probe_1"))
    else:
        with pytest.raises(RuleError, match="is closer than Gat.b"):
            strip.draw(Canvas(table_rules, "fc_probe_1"))
