import dataclasses
import math

import klayout.db as db
import pytest

from flightcells import library
from flightcells.draw import Canvas
from flightcells.rules import RuleError
from flightcells.template import Gate, Node, Strip, Template

ACTIV, GATPOLY = (1, 0), (5, 0)
PIN, LABEL, BOUNDARY = (8, 2), (8, 25), (189, 4)
LANDING = (210, 290)
GATE_NAMES = [cell.name for cell in library.CELLS if cell.kind in ("threshold", "inverter")]


@pytest.fixture
def template(table_rules):
    return Template(table_rules)


@pytest.fixture
def canvas(table_rules):
    return Canvas(table_rules, "fc_probe_1")


def drawn(gds_dir, name):
    layout = db.Layout()
    layout.read(str(gds_dir / f"{name}.gds"))
    cell = layout.top_cell()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    labels = [(s.text.string, s.text.x, s.text.y)
              for s in cell.shapes(layout.layer(*LABEL)).each() if s.is_text()]
    return region, labels


# measurements

def split_activ(activ, boundary):
    """Ring Activ reaches the left cell side; every other piece is a device."""
    side = db.Region(db.Box(boundary.left - 1, boundary.bottom, boundary.left + 1, boundary.top))
    pieces = activ.merged()
    return pieces.interacting(side), pieces.not_interacting(side)


def least_gap(ring, devices, reach=2000):
    """Least Activ space from ring to devices in um, inf when none is within reach."""
    if ring.is_empty():
        raise ValueError("no ring Activ")
    if devices.is_empty():
        raise ValueError("no device Activ")
    pairs = ring.separation_check(devices, reach)
    return min((pair.distance() / 1000 for pair in pairs.each()), default=math.inf)


def on_cross(x, y):
    return (x - 240) % 480 == 0 and y % 420 == 0


def holds_landing(pins, x, y):
    """The pin piece under (x, y) covers a landing pad centred there."""
    point = db.Point(x, y)
    under = [polygon for polygon in pins.merged().each() if polygon.inside(point)]
    if not under:
        return False
    pad = db.Region(db.Box(x - LANDING[0] // 2, y - LANDING[1] // 2, x + LANDING[0] // 2, y + LANDING[1] // 2))
    return (pad - db.Region(under[0])).is_empty()


def painted(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.layout.layer(*canvas.rules.layer(layer)))).merged()


def slab(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


# bands

def test_bands_follow_rule_table(template, table_rules):
    r = table_rules
    edge = r["ring.width"] / 2 + r["ring.gap"]
    pad = r["Cnt.a"] + 2 * r["Cnt.d"]
    assert template.nmos_bottom == pytest.approx(edge) == pytest.approx(0.55)
    assert template.pmos_top == pytest.approx(r["height"] - edge) == pytest.approx(5.33)
    assert template.nmos_pads[0] == pytest.approx(template.nmos_top + max(r["Gat.d"], r["Cnt.e"] - r["Cnt.d"]) + pad / 2)
    assert template.nmos_pads[1] - template.nmos_pads[0] == pytest.approx(pad + r["Gat.b"])
    assert template.ptap_bottom >= template.nmos_top + r["ring.gap"] - 1e-9
    assert template.ptap_top - template.ptap_bottom == pytest.approx(r["ring.width"])
    assert template.nwell_edge == pytest.approx(template.ptap_top + r["NW.f"])
    assert template.ntap_bottom == pytest.approx(template.nwell_edge + r["NW.e"])
    assert template.ntap_top - template.ntap_bottom == pytest.approx(r["ring.width"])
    assert template.pmos_bottom >= template.ntap_top + r["ring.gap"] - 1e-9


def test_bands_hold_drive_one_pair(template):
    assert template.nmos_top - template.nmos_bottom >= 0.74 - 1e-9
    assert template.pmos_top - template.pmos_bottom >= 1.12 - 1e-9


# a taller row makes room for the wider rings, so only the rule moves the bands
@pytest.mark.parametrize("name, value, height, bottom, top", [
    ("ring.gap", 0.45, 6.08, 0.60, 5.48),
    ("ring.width", 0.36, 6.06, 0.58, 5.48),
])
def test_bands_move_with_rule(table_rules, name, value, height, bottom, top):
    rules = dataclasses.replace(table_rules, hardening=dict(table_rules.hardening, **{name: value}),
                                template=dict(table_rules.template, height=height))
    moved = Template(rules)
    assert moved.nmos_bottom == pytest.approx(bottom)
    assert moved.pmos_top == pytest.approx(top)


# the 14-track row holds the drive-1 PMOS exactly, so any wider ring leaves too little
@pytest.mark.parametrize("name, value", [("ring.gap", 0.405), ("ring.width", 0.31), ("ring.gap", 1.5)])
def test_short_pmos_band_refused(table_rules, name, value):
    rules = dataclasses.replace(table_rules, hardening=dict(table_rules.hardening, **{name: value}))
    with pytest.raises(RuleError, match="under pmos_width"):
        Template(rules)


# drawn cells

@pytest.mark.parametrize("cell", library.CELLS, ids=lambda cell: cell.name)
def test_ring_gap_in_drawn_cell(gds_dir, table_rules, cell):
    region, _ = drawn(gds_dir, cell.name)
    ring, devices = split_activ(region(ACTIV), region(BOUNDARY).bbox())
    poly = region(GATPOLY)
    assert (poly & ring).is_empty(), "poly over ring Activ"
    if cell.kind in ("tap", "fill"):
        assert devices.is_empty() and not ring.is_empty()
        return
    assert ((poly & region(ACTIV)) - devices).is_empty(), "a gate on Activ joined to the ring"
    assert least_gap(ring, devices) >= table_rules["ring.gap"] - 1e-9


@pytest.mark.parametrize("cell", library.CELLS, ids=lambda cell: cell.name)
def test_cell_is_whole_sites(gds_dir, template, cell):
    region, _ = drawn(gds_dir, cell.name)
    boundary = region(BOUNDARY).bbox()
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() > 0 and boundary.width() % 480 == 0
    assert boundary.height() == round(template.height * 1000) == 5880


@pytest.mark.parametrize("name", GATE_NAMES)
def test_pins_on_cross_points(gds_dir, name):
    cell = library.cell(name)
    region, labels = drawn(gds_dir, name)
    width = region(BOUNDARY).bbox().width()
    signals = {text: (x, y) for text, x, y in labels if text not in ("VDD", "VSS")}
    assert sorted(signals) == sorted(cell.inputs + cell.outputs)
    pins = region(PIN)
    for text, (x, y) in signals.items():
        assert on_cross(x, y) and 0 < x < width, f"{text} at ({x}, {y})"
        assert holds_landing(pins, x, y), f"{text} at ({x}, {y})"


# strips

def strip(template, canvas, kind, items, bars=None):
    chain = Strip(template, kind, template.inset, items, bars)
    chain.draw(canvas)
    return chain


@pytest.mark.parametrize("kind, widths", [
    ("n", (0.74, 0.30)), ("n", (0.30, 0.74)), ("p", (1.12, 0.60)), ("p", (0.60, 1.12)),
])
@pytest.mark.parametrize("length, ok", [(0.295, False), (0.30, True)])
def test_node_between_widths(template, canvas, kind, widths, length, ok):
    items = [Node("VSS", 1), Gate("A", widths[0]), Node("x1", length=length),
             Gate("B", widths[1], row=2), Node("Z", 1)]
    if ok:
        strip(template, canvas, kind, items)
    else:
        with pytest.raises(RuleError, match="shorter than Act.c plus Gat.d"):
            strip(template, canvas, kind, items)


def test_node_between_equal_widths(template, canvas):
    strip(template, canvas, "n", [Node("VSS", 1), Gate("A", 0.74), Node("x1", length=0.295),
                                  Gate("B", 0.74, row=2), Node("Z", 1)])
    activ = painted(canvas, "Activ")
    assert (activ ^ slab((550, 550, 1785, 1290))).is_empty()
    assert ((painted(canvas, "GatPoly") & activ) ^ slab((890, 550, 1020, 1290), (1315, 550, 1445, 1290))).is_empty()


@pytest.mark.parametrize("ends", [(0, 1), (1, 0), (0, 0)])
def test_end_node_without_contact(template, ends):
    items = [Node("VSS", ends[0]), Gate("A", 0.74), Node("Z", ends[1])]
    with pytest.raises(RuleError, match="end node .* must be contacted"):
        Strip(template, "n", template.inset, items)


def bar_items(first, second):
    return [Node("VSS", 1), Gate(first[0], 0.74, row=first[1], bar="B"), Node("x1", length=0.35),
            Gate(second[0], 0.74, row=second[1], bar="B"), Node("Z", 1)]


@pytest.mark.parametrize("first, second", [
    (("B", 1), ("B", 2)), (("B", 2), ("B", 1)), (("A", 2), ("B", 2)), (("B", 2), ("A", 2)),
])
def test_bar_across_rows_or_nets(template, first, second):
    with pytest.raises(RuleError, match="joins gates of several rows or nets"):
        Strip(template, "n", template.inset, bar_items(first, second), bars={"B": 1.2})


def test_bar_without_contact(template):
    with pytest.raises(RuleError, match="bar B has no contact place"):
        Strip(template, "n", template.inset, bar_items(("B", 2), ("B", 2)))


def test_bar_accepted(template, canvas):
    chain = Strip(template, "n", template.inset, bar_items(("B", 2), ("B", 2)), bars={"B": 0.0})
    chain.bars["B"] = chain.nodes[1].x
    chain.draw(canvas)
    assert (painted(canvas, "GatPoly") ^ slab((890, 370, 1020, 1840), (1370, 370, 1500, 1840),
                                              (805, 1840, 1585, 2140))).is_empty()
    assert (painted(canvas, "Cont") ^ slab((620, 620, 780, 780), (1610, 620, 1770, 780),
                                           (1115, 1910, 1275, 2070))).is_empty()
    assert [box for box in metal(canvas) if box[4] == "B"] == [(1115, 1860, 1275, 2120, "B")]


@pytest.mark.parametrize("a, b, ok", [
    ((1, -0.08), (2, 0.085), False),
    ((1, -0.085), (2, 0.085), True),
    ((2, -0.085), (1, 0.08), False),
    ((2, -0.085), (1, 0.085), True),
])
def test_poly_space(template, canvas, a, b, ok):
    items = [Node("VSS", 1), Gate("A", 0.74, row=a[0], pad=a[1]), Node("x1"),
             Gate("B", 0.74, row=b[0], pad=b[1]), Node("Z", 1)]
    if ok:
        strip(template, canvas, "n", items)
    else:
        with pytest.raises(RuleError, match="poly of gates A .* and B .* is closer than Gat.b"):
            strip(template, canvas, "n", items)


# landings

WIDTH = 1.92


def metal(canvas):
    return [(s.left, s.bottom, s.right, s.top, net) for s, net in canvas.metal]


@pytest.mark.parametrize("space, landed", [(0.175, None), (0.18, (0.24, 2.52))])
def test_landing_crowded(canvas, space, landed):
    canvas.box("Metal1", 0.16, 2.44, 1.76, 2.6, "A")
    canvas.box("Metal1", 0, 2.665 + space, WIDTH, 3.1, "B")
    canvas.box("Metal1", 0, 1.9, WIDTH, 2.375 - space, "B")
    points = [(0.24 + 0.48 * k, 2.52) for k in range(4)]
    if landed:
        assert canvas.landing("A", points, WIDTH) == landed
    else:
        with pytest.raises(RuleError, match="no cross point takes a landing for A"):
            canvas.landing("A", points, WIDTH)


@pytest.mark.parametrize("neighbour, free", [
    ((1.0, 2.2, 1.2, 2.8), False),          # right at 0.175
    ((1.005, 2.2, 1.2, 2.8), True),         # right at 0.18
    ((0.6, 2.84, 0.9, 3.2), False),         # above at 0.175
    ((0.6, 2.845, 0.9, 3.2), True),         # above at 0.18
    ((0.95, 2.79, 1.2, 3.2), False),        # corner at 0.177
    ((0.955, 2.795, 1.2, 3.2), True),       # corner at 0.184
])
def test_landing_space_to_other_net(canvas, neighbour, free):
    canvas.box("Metal1", 0.3, 2.44, 0.72, 2.6, "A")
    canvas.box("Metal1", *neighbour, "B")
    if free:
        assert canvas.landing("A", [(0.72, 2.52)], WIDTH) == (0.72, 2.52)
    else:
        with pytest.raises(RuleError, match="no cross point"):
            canvas.landing("A", [(0.72, 2.52)], WIDTH)


@pytest.mark.parametrize("x, free", [(0.19, False), (0.195, True), (1.73, False), (1.725, True)])
def test_landing_space_to_side(canvas, x, free):
    canvas.box("Metal1", 0.16, 2.44, 1.76, 2.6, "A")
    if free:
        assert canvas.landing("A", [(x, 2.52)], WIDTH) == (x, 2.52)
    else:
        with pytest.raises(RuleError, match="no cross point"):
            canvas.landing("A", [(x, 2.52)], WIDTH)


@pytest.mark.parametrize("order", [1, -1])
def test_landing_skips_blocked_point(canvas, order):
    canvas.box("Metal1", 0.64, 1.0, 0.8, 3.0, "A")
    canvas.box("Metal1", 1.0, 2.3, 1.2, 2.8, "B")
    points = [(0.72, 2.52), (0.72, 1.26)][::order]
    before = len(canvas.metal)
    assert canvas.landing("A", points, WIDTH) == (0.72, 1.26)
    assert metal(canvas)[before:] == [(615, 1115, 825, 1405, "A")]
    assert canvas.ports["A"] == (0.72, 1.26)


@pytest.mark.parametrize("order", [1, -1])
def test_landing_takes_first_free_point(canvas, order):
    canvas.box("Metal1", 0.64, 1.0, 0.8, 3.0, "A")
    points = [(0.72, 2.52), (0.72, 1.26)][::order]
    assert canvas.landing("A", points, WIDTH) == points[0]


@pytest.mark.parametrize("top, free", [(2.84, False), (2.845, True)])
def test_landing_join_keeps_space(canvas, top, free):
    canvas.box("Metal1", 0.64, 2.0, 0.8, 3.0, "A")
    canvas.box("Metal1", 0.84, top, 1.0, 3.2, "B")
    before = len(canvas.metal)
    if free:
        assert canvas.landing("A", [(1.2, 2.52)], WIDTH) == (1.2, 2.52)
        assert metal(canvas)[before:] == [(1095, 2375, 1305, 2665, "A"), (800, 2375, 1095, 2665, "A")]
    else:
        with pytest.raises(RuleError, match="no cross point"):
            canvas.landing("A", [(1.2, 2.52)], WIDTH)
        assert len(canvas.metal) == before


def test_landing_out_of_reach(canvas):
    canvas.box("Metal1", 0.64, 2.6, 0.8, 3.0, "A")
    with pytest.raises(RuleError, match="no cross point"):
        canvas.landing("A", [(1.2, 2.52)], WIDTH)
