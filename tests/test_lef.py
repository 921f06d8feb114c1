import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from flightcells import cdl, lef, library
from flightcells.lef import LefError
from flightcells.template import Template

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cdl"
CASES = Path(__file__).resolve().parent / "cases" / "lef"
INV = library.cell("fc_inv_1")


def macros(text):
    """Pin order and SIZE of every MACRO in a LEF text."""
    found = {}
    for block in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        name, body = block
        size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", body, re.M)
        assert size, f"MACRO {name} has no SIZE line"
        pins = re.findall(r"^  PIN (\S+)$", body, re.M)
        found[name] = (pins, (float(size[1]), float(size[2])))
    assert found, "no MACRO in the LEF"
    return found


def edit(src, dst, change):
    layout = db.Layout()
    layout.read(str(src))
    change(layout, layout.top_cell())
    layout.write(str(dst))
    return dst


def move_label(name, x, y):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(8, 25))
        found = [s for s in shapes.each() if s.is_text() and s.text.string == name]
        assert len(found) == 1, f"no single label {name}"
        shapes.erase(found[0])
        shapes.insert(db.Text(name, db.Trans(x, y)))
    return change


def set_boundary(box):
    def change(layout, cell):
        layer = layout.layer(189, 4)
        cell.shapes(layer).clear()
        if box is not None:
            cell.shapes(layer).insert(box)
    return change


def inv_macro(gds, cdl, rules):
    return lef.macro(INV, gds, cdl, rules)


def inv_cdl(folder, *changes):
    """A copy of the inverter's schematic with each (old, new) text replaced once."""
    text = (CDL / "fc_inv_1.cdl").read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "fc_inv_1.cdl"
    path.write_text(text)
    return path


def erase(layer, box):
    """Removes every shape of a layer that lies inside box."""
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer))
        found = [s for s in shapes.each() if box.contains(s.bbox().p1) and box.contains(s.bbox().p2)]
        assert found, f"nothing on {layer} inside {box}"
        for shape in found:
            shapes.erase(shape)
    return change


def pin_block(text, port):
    found = re.search(rf"^  PIN {port}\n(.*?)^  END {port}$", text, re.S | re.M)
    assert found, f"no PIN {port}"
    return found[1]


def areas(gds, name, rules):
    drawn = lef.read_cell(gds, name, rules)
    return lef.antenna_areas(drawn, rules, list(drawn.pins))


@pytest.fixture(scope="module")
def written(gds_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    lef.write(out, gds_dir, CDL)
    return out


@pytest.fixture
def inv_gds(gds_dir):
    return gds_dir / "fc_inv_1.gds"


# committed views

@pytest.mark.parametrize("name", ["flightcells.lef", "fc_site.lef"])
def test_committed_lef_is_current(written, name):
    assert (written / name).read_text() == (ROOT / "lef" / name).read_text()


# pin order

def test_pin_order_follows_cdl(written):
    found = macros((written / "flightcells.lef").read_text())
    assert sorted(found) == sorted(cell.name for cell in library.CELLS)
    for cell in library.CELLS:
        ports = lef.subckt_ports(CDL / f"{cell.name}.cdl", cell.name)
        assert found[cell.name][0] == ports == list(cell.ports), cell.name


def test_pin_order_reordered_cdl(gds_dir, tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    shutil.copy(CASES / "reordered.cdl", cdl / "fc_inv_1.cdl")
    lef.write(tmp_path, gds_dir, cdl, cells=[INV])
    pins, _ = macros((tmp_path / "flightcells.lef").read_text())["fc_inv_1"]
    assert pins == ["Z", "A", "VSS", "VDD"]


# CDL ports against pins

def test_cdl_port_without_pin(inv_gds, tmp_path, table_rules):
    cdl = inv_cdl(tmp_path, ("fc_inv_1 A Z", "fc_inv_1 A C Z"), ("A:I", "A:I C:I"))
    with pytest.raises(LefError, match=r"CDL ports without pins \['C'\], pins without CDL ports \[\]"):
        inv_macro(inv_gds, cdl, table_rules)


def test_pin_without_cdl_port(inv_gds, tmp_path, table_rules):
    cdl = inv_cdl(tmp_path, ("fc_inv_1 A Z", "fc_inv_1 A"), (" Z:O", ""))
    with pytest.raises(LefError, match=r"CDL ports without pins \[\], pins without CDL ports \['Z'\]"):
        inv_macro(inv_gds, cdl, table_rules)


# labels and pin shapes

@pytest.mark.parametrize("x, y", [
    (1700, 2000),       # plain substrate
    (1700, 900),        # inside the VSS pin's bounding box
    (826, 2940),        # one step right of the landing
    (720, 4121),        # one step over the strap
    (620, 2000),        # beside the strap, inside the pin's bounding box
])
def test_label_off_pin(inv_gds, tmp_path, table_rules, x, y):
    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", move_label("A", x, y))
    with pytest.raises(LefError, match="label A is not on a pin shape"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


@pytest.mark.parametrize("x, y", [(825, 2940), (720, 4120), (640, 2000)])
def test_label_on_pin_edge(inv_gds, tmp_path, table_rules, x, y):
    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", move_label("A", x, y))
    assert "PIN A" in inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


def test_label_takes_no_other_pin(inv_gds, tmp_path, table_rules):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(8, 2))
        strap = db.Box(600, 1300, 840, 4200)
        for shape in [s for s in shapes.each() if s.bbox().overlaps(strap)]:
            shapes.erase(shape)
        move_label("A", 1700, 900)(layout, cell)

    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", change)
    with pytest.raises(LefError, match="label A is not on a pin shape"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


def test_pin_without_label(inv_gds, tmp_path, table_rules):
    def change(layout, cell):
        cell.shapes(layout.layer(8, 2)).insert(db.Box(90, 2200, 390, 2520))

    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", change)
    with pytest.raises(LefError, match="pin shape at .* carries no label"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


# missing and garbled inputs

def test_missing_cdl(inv_gds, tmp_path, table_rules):
    with pytest.raises(LefError, match=r"can't read .*nothing\.cdl"):
        inv_macro(inv_gds, tmp_path / "nothing.cdl", table_rules)


def test_missing_gds(tmp_path, table_rules):
    with pytest.raises(LefError, match=r"can't read .*nothing\.gds"):
        inv_macro(tmp_path / "nothing.gds", CDL / "fc_inv_1.cdl", table_rules)


@pytest.mark.parametrize("content", [b"", b"not a stream\n"])
def test_garbled_gds(tmp_path, table_rules, content):
    gds = tmp_path / "fc_inv_1.gds"
    gds.write_bytes(content)
    with pytest.raises(LefError, match="can't read"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


def test_gds_without_cell(gds_dir, table_rules):
    with pytest.raises(LefError, match="has no cell fc_inv_1"):
        inv_macro(gds_dir / "fc_fill_1.gds", CDL / "fc_inv_1.cdl", table_rules)


def test_missing_gds_stops_main(tmp_path):
    with pytest.raises(SystemExit, match=r"lef: can't read .*fc_inv_1\.gds"):
        lef.main([str(tmp_path / "lef"), str(tmp_path / "nogds"), str(CDL)])


@pytest.mark.parametrize("path", [CASES / "other_subckt.cdl", CDL / "fc_th22_1.cdl"])
def test_cdl_without_subckt(path):
    with pytest.raises(LefError, match="has no .subckt fc_inv_1"):
        lef.subckt_ports(path, "fc_inv_1")


def test_empty_cdl(tmp_path):
    (tmp_path / "empty.cdl").write_text("")
    with pytest.raises(LefError, match="has no .subckt fc_inv_1"):
        lef.subckt_ports(tmp_path / "empty.cdl", "fc_inv_1")


def test_continuation_lines(inv_gds, table_rules):
    path = CASES / "continued.cdl"
    assert lef.subckt_ports(path, "fc_inv_1") == ["A", "Z", "VDD", "VSS"]
    assert inv_macro(inv_gds, path, table_rules) == inv_macro(inv_gds, CDL / "fc_inv_1.cdl", table_rules)


# size

def test_size_is_boundary(written, gds_dir, table_rules):
    height = Template(table_rules).height
    found = macros((written / "flightcells.lef").read_text())
    for cell in library.CELLS:
        layout = db.Layout()
        layout.read(str(gds_dir / f"{cell.name}.gds"))
        boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox()
        width, tall = found[cell.name][1]
        assert (boundary.left, boundary.bottom) == (0, 0)
        assert width == pytest.approx(boundary.width() * layout.dbu, abs=1e-9)
        assert tall == pytest.approx(boundary.height() * layout.dbu, abs=1e-9)
        assert width / 0.48 == pytest.approx(round(width / 0.48), abs=1e-9) and width > 0
        assert tall == pytest.approx(height, abs=1e-9) == 5.88


@pytest.mark.parametrize("box, message", [
    (db.Box(0, 0, 485, 5880), "is not whole sites"),
    (db.Box(0, 0, 475, 5880), "is not whole sites"),
    (db.Box(0, 0, 480, 5885), "is not whole sites"),
    (db.Box(0, 0, 480, 5875), "is not whole sites"),
    (db.Box(5, 0, 485, 5880), "does not start at the origin"),
    (None, "has no prBoundary"),
])
def test_boundary_refused(gds_dir, tmp_path, table_rules, box, message):
    gds = edit(gds_dir / "fc_fill_1.gds", tmp_path / "fc_fill_1.gds", set_boundary(box))
    with pytest.raises(LefError, match=message):
        lef.macro(library.cell("fc_fill_1"), gds, CDL / "fc_fill_1.cdl", table_rules)


def test_boundary_of_two_sites_accepted(gds_dir, tmp_path, table_rules):
    gds = edit(gds_dir / "fc_fill_1.gds", tmp_path / "fc_fill_1.gds", set_boundary(db.Box(0, 0, 960, 5880)))
    text = lef.macro(library.cell("fc_fill_1"), gds, CDL / "fc_fill_1.cdl", table_rules)
    assert "  SIZE 0.96 BY 5.88 ;" in text


# directions from *.PININFO

@pytest.mark.parametrize("change, message", [
    ((" VDD:B VSS:B", ""), r"\*\.PININFO gives no direction for VDD VSS"),
    (("*.PININFO A:I Z:O VDD:B VSS:B\n", ""), r"\.SUBCKT fc_inv_1 has no \*\.PININFO line"),
    (("A:I", "A:X"), "unknown direction 'X' of pin A"),
    (("A:I", "A:B"), r"port A is B in \*\.PININFO and is neither an input, an output nor a supply"),
    (("VDD:B", "VDD:I"), r"supply VDD is I in \*\.PININFO, not B"),
    (("VSS:B", "VSS:O"), r"supply VSS is O in \*\.PININFO, not B"),
    (("A:I Z:O", "A:O Z:I"), "output A reaches no source or drain"),
])
def test_pininfo_refused(inv_gds, tmp_path, table_rules, change, message):
    with pytest.raises(LefError, match=message):
        inv_macro(inv_gds, inv_cdl(tmp_path, change), table_rules)


def test_directions_follow_pininfo(written):
    text = (written / "flightcells.lef").read_text()
    for cell in library.CELLS:
        block = re.search(rf"^MACRO {cell.name}\n(.*?)^END {cell.name}$", text, re.S | re.M)[1]
        directions = cdl.pininfo(CDL / f"{cell.name}.cdl", cell.name)
        for port, letter in directions.items():
            expected = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}[letter]
            assert f"    DIRECTION {expected} ;" in pin_block(block, port), (cell.name, port)


# antenna areas

def test_antenna_lines_in_kit_form(written):
    text = (written / "flightcells.lef").read_text()
    block = re.search(r"^MACRO fc_inv_1\n(.*?)^END fc_inv_1$", text, re.S | re.M)[1]
    assert pin_block(block, "A").startswith(
        "    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
        "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n    PORT\n")
    assert pin_block(block, "Z").startswith(
        "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;\n    PORT\n")
    assert "ANTENNA" not in pin_block(block, "VDD") + pin_block(block, "VSS")


def test_th22_gate_area_is_schematic_w_times_l(gds_dir, table_rules):
    devices = cdl.devices("fc_th22_1")
    on_a = sorted(name for name, device in devices.items() if device.gate == "A")
    assert on_a == ["MNRA", "MNSA", "MPRA"]
    expected = sum(devices[name].w * devices[name].l for name in on_a)
    gate, source_drain = areas(gds_dir / "fc_th22_1.gds", "fc_th22_1", table_rules)["A"]
    assert gate == pytest.approx(expected, abs=1e-9)
    assert source_drain == 0


@pytest.mark.parametrize("cell", [c for c in library.CELLS if c.inputs], ids=lambda c: c.name)
def test_gate_area_of_every_signal_pin(gds_dir, table_rules, cell):
    devices = cdl.devices(cell.name)
    found = areas(gds_dir / f"{cell.name}.gds", cell.name, table_rules)
    for pin in cell.inputs + cell.outputs:
        expected = sum(device.w * device.l for device in devices.values() if device.gate == pin)
        assert found[pin][0] == pytest.approx(expected, abs=1e-9), pin


def test_inverter_diffusion_area_is_drawn_drain(inv_gds, table_rules):
    layout = db.Layout()
    layout.read(str(inv_gds))
    top = layout.top_cell()

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    z_pin = db.Region()
    for polygon in region(8).each():
        if polygon.bbox().contains(db.Point(1200, 2940)):
            z_pin.insert(polygon)
    contacts = region(6).inside(z_pin)
    drains = (region(1) - region(5)).merged().interacting(contacts)
    heights = sorted(polygon.bbox().height() * layout.dbu for polygon in drains.each())
    assert heights == pytest.approx(sorted(d.w for d in cdl.devices("fc_inv_1").values()), abs=1e-9)

    gate, source_drain = areas(inv_gds, "fc_inv_1", table_rules)["Z"]
    assert source_drain == pytest.approx(drains.area() * layout.dbu ** 2, abs=1e-9)
    assert gate == 0


def test_one_gate_contact_cut(inv_gds, tmp_path, table_rules):
    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", erase((6, 0), db.Box(640, 1430, 800, 1590)))
    mp0 = cdl.devices("fc_inv_1")["MP0"]
    assert areas(gds, "fc_inv_1", table_rules)["A"][0] == pytest.approx(mp0.w * mp0.l, abs=1e-9)


@pytest.mark.parametrize("box, message", [
    (db.Box(640, 1430, 800, 4070), "input A reaches no transistor gate"),
    (db.Box(1130, 670, 1290, 5170), "output Z reaches no source or drain"),
])
def test_pin_cut_from_its_devices(inv_gds, tmp_path, table_rules, box, message):
    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", erase((6, 0), box))
    with pytest.raises(LefError, match=message):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


def test_gds_without_activ(inv_gds, tmp_path, table_rules):
    def change(layout, cell):
        cell.shapes(layout.layer(1, 0)).clear()

    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", change)
    with pytest.raises(LefError, match="input A reaches no transistor gate"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)


def test_pins_shorted(inv_gds, tmp_path, table_rules):
    def change(layout, cell):
        cell.shapes(layout.layer(8, 0)).insert(db.Box(700, 2000, 1200, 2100))

    gds = edit(inv_gds, tmp_path / "fc_inv_1.gds", change)
    with pytest.raises(LefError, match="pins A and Z are on one net"):
        inv_macro(gds, CDL / "fc_inv_1.cdl", table_rules)
