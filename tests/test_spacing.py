import pytest

from flightcells.rules import RuleError
from flightcells.template import Node, island_pitch, storage_spacing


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

    canvas, t = new_cell(table_rules, "bare")
    t.frame(canvas, 12)
    with pytest.raises(RuleError, match="no contacts"):
        canvas.finish()


def test_placed_islands_keep_pitch(table_rules):
    from flightcells.template import new_cell

    canvas, t = new_cell(table_rules, "wide")
    t.frame(canvas, 24)
    t.place_islands(canvas, 24)
    canvas.finish()
    islands = sorted(box.center().x / 1000 for box, net in canvas.metal if net == "VSS.island")
    assert len(islands) == 3
    island_pitch(table_rules, islands, t.width(24))


def test_islands_refused_where_metal_blocks(table_rules):
    from flightcells.template import horizontal, new_cell

    canvas, t = new_cell(table_rules, "blocked")
    t.frame(canvas, 12)
    horizontal(canvas, "A", (t.ptap_bottom + t.ptap_top) / 2, 0.2, 5.6)
    with pytest.raises(RuleError, match="no free place for a ptap island"):
        t.place_islands(canvas, 12)


@pytest.mark.parametrize("gap, landed", [(0.015, False), (0.18, True)])
def test_landing_keeps_notches_out_of_own_net(table_rules, gap, landed):
    """A landing joined to its net must not sit just short of the net's other Metal1."""
    from flightcells.template import horizontal, new_cell, vertical

    canvas, t = new_cell(table_rules, "notch")
    vertical(canvas, "A", 0.24, 1.5, 3.5)
    horizontal(canvas, "A", round(2.52 + 0.145 + gap + 0.08, 3), 0.4, 0.9)
    if landed:
        assert canvas.landing("A", [(0.24, 2.52)], 0.96) == (0.24, 2.52)
    else:
        with pytest.raises(RuleError, match="no cross point"):
            canvas.landing("A", [(0.24, 2.52)], 0.96)
