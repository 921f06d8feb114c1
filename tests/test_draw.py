import klayout.db as db
import pytest

from flightcells.draw import Canvas
from flightcells.rules import RuleError


@pytest.fixture
def canvas(table_rules):
    return Canvas(table_rules, "fc_probe_1")


# grid

@pytest.mark.parametrize("corners", [
    (0, 0, 0.162, 1.0),
    (0, 0.002, 0.16, 1.0),
    (0.0025, 0, 0.2, 1.0),
])
def test_off_grid_refused(canvas, corners):
    with pytest.raises(RuleError, match="off the 0.005 um grid"):
        canvas.box("Metal1", *corners)


def test_reversed_corners_accepted(canvas):
    shape = canvas.box("Metal1", 0.16, 1.0, 0, 0)
    assert (shape.left, shape.bottom, shape.right, shape.top) == (0, 0, 160, 1000)


# width rules, narrow in x and then in y

@pytest.mark.parametrize("layer, rule, narrow, least", [
    ("Metal1", "M1.a", 0.155, 0.16),
    ("Activ", "Act.a", 0.145, 0.15),
    ("GatPoly", "Gat.a", 0.125, 0.13),
])
def test_width_rule(canvas, layer, rule, narrow, least):
    with pytest.raises(RuleError, match=f"narrower than {rule}"):
        canvas.box(layer, 0, 0, narrow, 1.0)
    with pytest.raises(RuleError, match=f"narrower than {rule}"):
        canvas.box(layer, 0, 0, 1.0, narrow)
    canvas.box(layer, 0, 0, least, 1.0)
    canvas.box(layer, 0, 0, 1.0, least)


def test_unknown_layer_refused(canvas):
    with pytest.raises(RuleError, match="unknown layer 'Metal9'"):
        canvas.box("Metal9", 0, 0, 1.0, 1.0)


# contacts

@pytest.mark.parametrize("corners", [
    (0, 0, 0.16, 0.165),
    (0, 0, 0.165, 0.16),
    (0, 0, 0.155, 0.155),
    (0, 0, 0.165, 0.165),
])
def test_contact_not_square_refused(canvas, corners):
    with pytest.raises(RuleError, match="is not 0.16 um square"):
        canvas.box("Cont", *corners)


def test_contact_accepted(canvas):
    shape = canvas.contact(0.5, 0.5)
    assert (shape.width(), shape.height()) == (160, 160)


# wires

def test_diagonal_wire_refused(canvas):
    with pytest.raises(RuleError, match="not Manhattan"):
        canvas.wire("Metal1", [(0, 0), (0, 1.0), (0.5, 1.5)], 0.16)


def test_manhattan_wire_accepted(canvas):
    canvas.wire("Metal1", [(0, 0), (0, 1.0), (0.5, 1.0)], 0.16, "A")
    assert len(canvas.metal) == 2


# ports

def test_port_label_off_metal_refused(canvas, tmp_path):
    canvas.box("Metal1", 0, 0, 0.16, 1.0, "A")
    canvas.box("Metal1", 1.0, 0, 1.16, 1.0, "B")
    canvas.port("A", 1.08, 0.5)
    with pytest.raises(RuleError, match="label of A at .* is off its Metal1"):
        canvas.write(tmp_path / "probe.gds")


def test_port_label_just_past_edge_refused(canvas):
    canvas.box("Metal1", 0, 0, 0.16, 1.0, "A")
    canvas.port("A", 0.165, 0.5)
    with pytest.raises(RuleError, match="off its Metal1"):
        canvas.finish()


def test_port_without_metal_refused(canvas):
    canvas.box("Metal1", 0, 0, 0.16, 1.0, "B")
    canvas.port("A", 0.08, 0.5)
    with pytest.raises(RuleError, match="port A has no Metal1"):
        canvas.finish()


def test_port_on_metal_accepted(canvas, tmp_path):
    canvas.box("Metal1", 0, 0, 0.16, 1.0, "A")
    canvas.port("A", 0.08, 0.5)
    canvas.write(tmp_path / "probe.gds")

    layout = db.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    top = layout.top_cell()
    pins = list(top.shapes(layout.layer(8, 2)).each())
    labels = [shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()]
    assert len(pins) == 1 and labels == ["A"]
