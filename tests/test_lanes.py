import dataclasses

import klayout.db as db
import pytest

from flightcells.draw import Canvas
from flightcells.rules import RuleError
from flightcells.template import Template, crossunder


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
