import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from flightcells import lef, library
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
    cdl = tmp_path / "fc_inv_1.cdl"
    cdl.write_text((CDL / "fc_inv_1.cdl").read_text().replace("fc_inv_1 A Z", "fc_inv_1 A C Z"))
    with pytest.raises(LefError, match=r"CDL ports without pins \['C'\], pins without CDL ports \[\]"):
        inv_macro(inv_gds, cdl, table_rules)


def test_pin_without_cdl_port(inv_gds, tmp_path, table_rules):
    cdl = tmp_path / "fc_inv_1.cdl"
    cdl.write_text((CDL / "fc_inv_1.cdl").read_text().replace("fc_inv_1 A Z", "fc_inv_1 A"))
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
