import dataclasses
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from flightcells import guard, library
from flightcells.cells import th22

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guard"
BUILT = ROOT / "build" / "gds"
PROBE = library.Cell("probe", "threshold", ("A", "B"), (), storage=("N1", "X"))


# probe cell
# Two NMOS strips in one ptap ring: VSS | A | N1, then X | B | VSS. The
# N1 and X drains face each other across `spacing`, and the left strip sits
# `gap` from the ring's inner edge. An empty ntap ring lies above.

def um(value):
    return int(round(value * 1000))


def draw_probe(path, table_rules, gap=0.40, spacing=1.00, widths=(0.30, 0.30, 0.30, 0.30),
               labels=None, swap=False):
    """The probe cell as GDS; widths are the bottom, top, left and right ring segments, 0 for none."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def layer(name):
        return layout.layer(*table_rules.layer(name))

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer(name)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    width, height = 4.8, 3.0
    bottom, top, left, right = widths
    segments = [(0, 0, width, bottom), (0, height - top, width, height),
                (0, 0, left, height), (width - right, 0, width, height)]
    for x1, y1, x2, y2 in segments:
        if x2 > x1 and y2 > y1:
            box("Activ", x1, y1, x2, y2)
            box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("prBoundary", 0, 0, width, height + 1.6)

    # an empty ntap ring above, which every cell carries
    box("NWell", 0, height + 0.2, width, height + 1.6)
    for x1, y1, x2, y2 in ((0.3, 3.4, 4.5, 3.7), (0.3, 4.1, 4.5, 4.4), (0.3, 3.4, 0.6, 4.4), (4.2, 3.4, 4.5, 4.4)):
        box("Activ", x1, y1, x2, y2)
    box("Metal1", 0, -0.2, width, 0.2)

    # strips, with the VSS nodes joined to the rail
    low, high = 0.3 + 0.4, 0.3 + 0.4 + 0.74
    first = 0.3 + gap
    second = first + 1.0 + spacing
    facing = ("X", "N1") if swap else ("N1", "X")
    strips = [(first, first + 0.37, ("VSS.1", facing[0])), (second, second + 0.5, (facing[1], "VSS.2"))]
    centres = {}
    for start, gate_x, nodes in strips:
        box("Activ", start, low, start + 1.0, high)
        box("GatPoly", gate_x, low - 0.18, gate_x + 0.13, high + 0.18)
        for node, (x1, x2) in zip(nodes, ((start, gate_x), (gate_x + 0.13, start + 1.0))):
            x, y = round((x1 + x2) / 2, 3), round((low + high) / 2, 3)
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            box("Metal1", x - 0.13, 0 if node.startswith("VSS") else y - 0.13, x + 0.13, y + 0.13)
            centres[node] = (x, y)

    # a label names a node of the probe or gives a point
    text = layer("TEXT")
    for name, place in (labels or {"N1": "N1", "X": "X"}).items():
        x, y = centres[place] if isinstance(place, str) else place
        cell.shapes(text).insert(db.Text(name, db.Trans(um(x), um(y))))
    layout.write(str(path))
    return centres


def check_probe(path, table_rules, cdl_folder=CASES):
    layout, cell = guard.read_gds(path, "probe")
    return guard.check_cell("probe", layout, cell, guard.limits(table_rules), PROBE.storage, cdl_folder)


def rules_of(report):
    return sorted(v.rule for v in report.violations)


def test_probe_passes(tmp_path, table_rules):
    draw_probe(tmp_path / "probe.gds", table_rules)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert report.clean, (report.violations, report.errors)
    assert [(s.nets, s.kind, s.value) for s in report.spacings] == [(("N1", "X"), "n", pytest.approx(1.0))]


@pytest.mark.parametrize("gap, ok", [(0.395, False), (0.40, True)])
def test_ring_gap_limit(tmp_path, table_rules, gap, ok):
    draw_probe(tmp_path / "probe.gds", table_rules, gap=gap)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert not report.errors
    if ok:
        assert report.violations == []
    else:
        found = [v for v in report.violations if v.rule == "ring.gap"]
        assert [v.value for v in found] == [pytest.approx(0.395)]
        assert found[0].x == pytest.approx(0.3 + 0.395 / 2, abs=0.01)


def test_device_touching_ring_fails(tmp_path, table_rules):
    draw_probe(tmp_path / "probe.gds", table_rules, gap=0.0)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert any(v.rule == "ring.gap" and v.value == 0 for v in report.violations)


@pytest.mark.parametrize("side", range(4))
def test_ring_without_a_segment_fails(tmp_path, table_rules, side):
    widths = [0.30] * 4
    widths[side] = 0
    draw_probe(tmp_path / "probe.gds", table_rules, widths=widths)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert rules_of(report) == ["ring.inside", "ring.inside"]


@pytest.mark.parametrize("width, ok", [(0.295, False), (0.30, True)])
@pytest.mark.parametrize("side", [0, 3])
def test_ring_width_limit(tmp_path, table_rules, width, ok, side):
    widths = [0.30] * 4
    widths[side] = width
    draw_probe(tmp_path / "probe.gds", table_rules, widths=widths)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    if ok:
        assert report.clean
    else:
        assert [(v.rule, v.value) for v in report.violations] == [("ring.width", pytest.approx(0.295))]


@pytest.mark.parametrize("spacing, ok", [(0.99, False), (1.00, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_node_spacing_limit(tmp_path, table_rules, spacing, ok, swap):
    draw_probe(tmp_path / "probe.gds", table_rules, spacing=spacing, swap=swap)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert not report.errors
    assert [s.value for s in report.spacings] == [pytest.approx(spacing)]
    if ok:
        assert report.violations == []
    else:
        assert [(v.rule, v.value) for v in report.violations] == [("node.spacing", pytest.approx(0.99))]


def test_least_distance_takes_least_in_both_orders():
    near = db.Region(db.Box(1990, 0, 2500, 100))
    far = db.Region(db.Box(-1000, 0, -200, 100))
    middle = db.Region(db.Box(0, 0, 1000, 100))
    for pieces in ((near, far), (far, near)):
        other = pieces[0] + pieces[1]
        assert guard.least_distance(middle, other)[0] == pytest.approx(200)
        assert guard.least_distance(other, middle)[0] == pytest.approx(200)
    corner = db.Region(db.Box(1300, 500, 1400, 600))
    assert guard.least_distance(middle, corner)[0] == pytest.approx(500)


def test_mislabelled_node_fails(tmp_path, table_rules):
    """The X label on the VSS side of its device traces the VSS net, which also
    takes the far side of the N1 device, so both labels fail."""
    draw_probe(tmp_path / "probe.gds", table_rules, labels={"N1": "N1", "X": "VSS.2"})
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert rules_of(report) == ["node.label", "node.label"]
    assert report.violations[1].note.startswith("label X is on a net of nmos 0.74/0.13 on X; nmos 0.74/0.13 on N1+X,")
    assert not report.spacings


@pytest.mark.parametrize("labels, message", [
    ({"N1": "N1"}, "no storage label X"),
    ({"N1": "N1", "x": "X"}, "no storage label X on the TEXT layer \\(its TEXT labels are x\\)"),
    ({"N1": "N1", "X": (0.5, 2.5)}, "label X .* lies on no Metal1, Activ or GatPoly"),
])
def test_missing_label_fails(tmp_path, table_rules, labels, message):
    draw_probe(tmp_path / "probe.gds", table_rules, labels=labels)
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert len(report.errors) == 1 and not report.clean
    assert re.search(message, report.errors[0]), report.errors


def test_one_storage_node_fails(tmp_path, table_rules):
    draw_probe(tmp_path / "probe.gds", table_rules)
    layout, cell = guard.read_gds(tmp_path / "probe.gds", "probe")
    report = guard.check_cell("probe", layout, cell, guard.limits(table_rules), ("N1",), CASES)
    assert report.errors == ["probe: 1 storage node named, the rule needs two"]


def test_missing_cdl_fails(tmp_path, table_rules):
    draw_probe(tmp_path / "probe.gds", table_rules)
    report = check_probe(tmp_path / "probe.gds", table_rules, cdl_folder=tmp_path)
    assert len(report.errors) == 1 and "probe.cdl" in report.errors[0]


def test_missing_rule_fails(table_rules):
    hardening = {name: value for name, value in table_rules.hardening.items() if name != "ring.gap"}
    rules = dataclasses.replace(table_rules, hardening=hardening)
    with pytest.raises(guard.GuardError, match="hardening rule 'ring.gap'"):
        guard.limits(rules)
    report = guard.check_cells(BUILT, rules)
    assert report.errors and "ring.gap" in report.errors[0] and not report.violations


def test_missing_rule_fails_on_the_command_line(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the rule table can't be loaded"
    table = tmp_path / "rules.toml"
    table.write_text((ROOT / "rules" / "sg13g2.toml").read_text().replace('"ring.gap" = 0.40\n', ""))
    result = subprocess.run([sys.executable, "-m", "flightcells.guard", "--rules", str(table)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no hardening rule 'ring.gap'" in result.stdout
    assert "violations =" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58garbled" * 40])
def test_garbled_gds_fails(tmp_path, table_rules, content):
    (tmp_path / "probe.gds").write_bytes(content)
    with pytest.raises(guard.GuardError, match="can't read"):
        guard.read_gds(tmp_path / "probe.gds", "probe")


@pytest.mark.parametrize("victim", ["fc_th22_1", "fc_fill_1"])
def test_garbled_library_cell_fails(built, tmp_path, table_rules, victim):
    for cell in library.CELLS:
        (tmp_path / f"{cell.name}.gds").write_bytes((built / f"{cell.name}.gds").read_bytes())
    (tmp_path / f"{victim}.gds").write_bytes((built / f"{victim}.gds").read_bytes()[:600])
    report = guard.check_cells(tmp_path, table_rules)
    assert len(report.errors) == 1 and report.errors[0].startswith(f"{victim}: can't read")
    assert report.checked["pairs"] == 4 * (len(library.CELLS) - 1) ** 2


def test_missing_library_cell_fails(tmp_path, table_rules):
    report = guard.check_cells(tmp_path, table_rules)
    assert len(report.errors) == len(library.CELLS)
    assert all("does not exist" in error for error in report.errors)
    assert not report.checked


def test_empty_cell_fails(tmp_path, table_rules):
    layout = db.Layout()
    layout.create_cell("probe")
    layout.write(str(tmp_path / "probe.gds"))
    report = check_probe(tmp_path / "probe.gds", table_rules)
    assert report.errors and "no ptap ring Activ" in report.errors[0]


# extracted netlist

NETLIST = """* probe, in the form of an extracted netlist
.subckt probe A B VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u
+ l=0.13u pre_layout=0
X1 VSS B x VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 n1 x 1e-17
.ends
"""


@pytest.mark.parametrize("edit, problem", [
    (None, None),
    (("X1 VSS B x VSS sg13_lv_nmos w=0.74u", "X1 VSS B x VSS sg13_lv_nmos w=0.84u"), "node.netlist"),
    (("X1 VSS B x", "X1 VSS x B"), "node.netlist"),
    (("Cw0 n1 x 1e-17", "Cw0 n1 x 1e-17\nX2 N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u"), "2 nets named N1"),
    (("Cw0 n1 x 1e-17", "D0 n1 VSS dantenna"), "can't read the line 'D0 n1 VSS dantenna'"),
    ((".subckt probe A B VSS", ""), "holds no .subckt"),
    (("w=0.74u\n+ l=0.13u", "w=0.74u"), "device X0 has no w or l"),
])
def test_netlist_against_layout(tmp_path, table_rules, edit, problem):
    draw_probe(tmp_path / "probe.gds", table_rules)
    text = NETLIST if edit is None else NETLIST.replace(*edit)
    assert text != NETLIST or edit is None
    (tmp_path / "probe.spice").write_text(text)
    report = guard.check_netlist(tmp_path / "probe.spice", tmp_path, table_rules, cells=[PROBE])
    if problem is None:
        assert report.clean, (report.violations, report.errors)
    elif problem == "node.netlist":
        assert not report.errors and rules_of(report) == ["node.netlist"]
    else:
        assert len(report.errors) == 1 and problem in report.errors[0], report.errors


@pytest.mark.parametrize("content", [None, b"\xff\xfe garbled"])
def test_netlist_missing_or_garbled_fails(tmp_path, table_rules, content):
    draw_probe(tmp_path / "probe.gds", table_rules)
    if content is not None:
        (tmp_path / "probe.spice").write_bytes(content)
    report = guard.check_netlist(tmp_path / "probe.spice", tmp_path, table_rules, cells=[PROBE])
    assert len(report.errors) == 1 and "can't read the netlist" in report.errors[0]


def test_netlist_of_a_cell_without_storage_fails(tmp_path, table_rules):
    netlist = ".subckt fc_inv_1 A Z VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    (tmp_path / "fc_inv_1.spice").write_text(netlist)
    report = guard.check_netlist(tmp_path / "fc_inv_1.spice", tmp_path, table_rules)
    assert report.errors and "no storage nodes" in report.errors[0]


# the library as built

@pytest.fixture(scope="module")
def built():
    missing = [cell.name for cell in library.CELLS if not (BUILT / f"{cell.name}.gds").is_file()]
    assert not missing, f"build/gds lacks {missing}: run make gds"
    return BUILT


@pytest.fixture(scope="module")
def library_report(built, table_rules):
    return guard.check_cells(built, table_rules)


def test_built_cells_pass(library_report):
    assert library_report.errors == []
    assert library_report.violations == []


def test_built_cells_cover_every_arrangement(library_report):
    cells = len(library.CELLS)
    gates = sum(cell.kind in ("threshold", "inverter") for cell in library.CELLS)
    assert library_report.checked == {"cells alone": cells, "pairs": 4 * cells * cells, "rows": 4 * gates * gates}
    gated = [cell.name for cell in library.CELLS if cell.storage]
    assert sorted({spacing.place for spacing in library_report.spacings}) == sorted(gated)
    assert min(spacing.value for spacing in library_report.spacings) >= 1.0


def test_arrangement_shapes(built, table_rules):
    """A pair in each flip spans both widths, and the flipped cell's rings still merge into one piece per band."""
    cells = guard.Library(built, table_rules)
    width = {name: cells.get(name)[3].width() for name in ("fc_th22_1", "fc_fill_1")}
    for flips in itertools.product(guard.FLIPS, guard.FLIPS):
        shapes = guard.arrange(cells, (("fc_th22_1", flips[0]), ("fc_fill_1", flips[1])))
        assert shapes.activ.bbox().width() == width["fc_th22_1"] + width["fc_fill_1"] + 300
        assert shapes.ptap.count() == 1 and shapes.ntap.count() == 1


def half_side(built, folder, name):
    """A copy of a cell whose Activ stops at the right edge of its boundary, which halves its right side segments."""
    layout, cell = guard.read_gds(built / f"{name}.gds", name)
    activ = layout.find_layer(1, 0)
    boundary = db.Region(cell.shapes(layout.find_layer(189, 4))).bbox()
    beyond = db.Box(boundary.right, boundary.bottom - 1000, boundary.right + 1000, boundary.top + 1000)
    trimmed = db.Region(cell.shapes(activ)) - db.Region(beyond)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(trimmed)
    layout.write(str(folder / f"{name}.gds"))


def test_ring_width_is_measured_after_abutment(built, tmp_path, table_rules):
    """Side segments of half width fail alone and pass once a neighbour abuts them."""
    folder = tmp_path / "gds"
    folder.mkdir()
    half_side(built, folder, "fc_fill_2")
    cells = guard.Library(folder, table_rules)
    limits = guard.limits(table_rules)
    layout, cell, shapes, _ = cells.get("fc_fill_2")
    alone = guard.ring_rules("fc_fill_2", shapes, limits)
    assert [(v.rule, v.value) for v in alone] == [("ring.width", pytest.approx(0.15))] * 2

    for members, failing in (((("fc_fill_2", "R0"), ("fc_fill_2", "R0")), 2),
                             ((("fc_fill_2", "R0"), ("fc_fill_2", "MY")), 0),
                             ((("fc_fill_2", "MY"), ("fc_fill_2", "R0")), 4)):
        found = guard.ring_rules(guard._name(members), guard.arrange(cells, members), limits)
        assert [(v.rule, v.value) for v in found] == [("ring.width", pytest.approx(0.15))] * failing


def swapped_labels(source, target, name, first, second):
    """A copy of a cell's GDS with two storage labels exchanged."""
    layout, cell = guard.read_gds(source, name)
    for shape in cell.shapes(layout.find_layer(63, 0)).each():
        if shape.is_text() and shape.text_string in (first, second):
            shape.text_string = second if shape.text_string == first else first
    layout.write(str(target))


def test_swapped_labels_of_a_built_cell_fail(built, tmp_path, table_rules):
    swapped_labels(built / "fc_th22_1.gds", tmp_path / "fc_th22_1.gds", "fc_th22_1", "N1", "X")
    layout, cell = guard.read_gds(tmp_path / "fc_th22_1.gds", "fc_th22_1")
    report = guard.check_cell("fc_th22_1", layout, cell, guard.limits(table_rules), ("N1", "X"), guard.CDL)
    assert rules_of(report) == ["node.label", "node.label"]


def test_cut_ring_in_a_pair_fails(built, tmp_path, table_rules):
    """The ptap ring of a gate cut at its left side, alone and beside a filler.

    A filler on the cut side closes the ring again, one on the other side
    does not. The pair repeats the lone cell's violation at the same place,
    so the library run lists it once, under the lone cell.
    """
    layout, cell = guard.read_gds(built / "fcs_th22_1.gds", "fcs_th22_1")
    activ = layout.find_layer(1, 0)
    region = db.Region(cell.shapes(activ)) - db.Region(db.Box(-200, 500, 200, 1500))
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(region)
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write(str(folder / "fcs_th22_1.gds"))
    (folder / "fc_fill_1.gds").write_bytes((built / "fc_fill_1.gds").read_bytes())
    cells = [library.cell("fcs_th22_1"), library.cell("fc_fill_1")]
    report = guard.check_cells(folder, table_rules, cells=cells)
    assert not report.errors
    assert [v.place for v in report.violations] == ["fcs_th22_1"]
    assert report.violations[0].rule == "ring.inside" and "NMOS" in report.violations[0].note

    cells = guard.Library(folder, table_rules)
    limits = guard.limits(table_rules)
    for flip, closed in (("R0", True), ("MY", False)):
        members = (("fc_fill_1", "R0"), ("fcs_th22_1", flip))
        found = guard.ring_rules(guard._name(members), guard.arrange(cells, members), limits)
        assert [v.rule for v in found] == ([] if closed else ["ring.inside"])


# node spacing against the layout script

def test_spacing_matches_layout_script(tmp_path, table_rules, monkeypatch):
    """fcs_th22_1's N and Z drains, read off the script's strips, against the measured spacing."""
    strips = []
    original = th22.storage_spacing

    def capture(rules, drawn, nets):
        strips.extend(drawn)
        return original(rules, drawn, nets)

    monkeypatch.setattr(th22, "storage_spacing", capture)
    th22.fcs_th22_1(table_rules).write(tmp_path / "fcs_th22_1.gds")
    expected = {}
    for strip in strips:
        nodes = {net: [node for node in strip.nodes if node.net == net] for net in ("N", "Z")}
        for a, b in itertools.product(nodes["N"], nodes["Z"]):
            gap = max(b.left - a.right, a.left - b.right)
            expected[strip.kind] = min(gap, expected.get(strip.kind, gap))
    assert set(expected) == {"n", "p"}

    layout, cell = guard.read_gds(tmp_path / "fcs_th22_1.gds", "fcs_th22_1")
    report = guard.check_cell("fcs_th22_1", layout, cell, guard.limits(table_rules), ("N", "Z"), guard.CDL)
    assert report.clean
    measured = {spacing.kind: spacing.value for spacing in report.spacings}
    assert measured.keys() == expected.keys()
    for kind in expected:
        assert measured[kind] == pytest.approx(expected[kind], abs=table_rules.grid)


# routed block

def block(built, path, rows, mislabel=None):
    """Our cells placed row by row, odd rows flipped about the x axis as a placer does."""
    layout = db.Layout()
    layout.dbu = 0.001
    names = sorted({name for row in rows for name in row})
    for name in names:
        layout.read(str(built / f"{name}.gds"))
    if mislabel:
        name, first, second = mislabel
        for shape in layout.cell(name).shapes(layout.find_layer(63, 0)).each():
            if shape.is_text() and shape.text_string in (first, second):
                shape.text_string = second if shape.text_string == first else first
    top = layout.create_cell("blk")
    height = 5880
    for k, row in enumerate(rows):
        x = 0
        for name in row:
            cell = layout.cell(name)
            if k % 2 == 0:
                trans = db.Trans(db.Trans.R0, x, k * height)
            else:
                trans = db.Trans(db.Trans.M0, x, (k + 1) * height)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += db.Region(cell.begin_shapes_rec(layout.find_layer(189, 4))).bbox().width()
    layout.write(str(path))


ROWS = [("fc_tap_1", "fc_th22_1", "fc_fill_1", "fcs_th22_1", "fc_fill_2"),
        ("fc_tap_1", "fcs_th22_1", "fc_inv_1", "fc_fill_4", "fc_tap_1")]


def test_block_passes(built, tmp_path, table_rules):
    block(built, tmp_path / "blk.gds", ROWS)
    report = guard.check_block(tmp_path / "blk.gds", table_rules)
    assert report.clean, (report.violations, report.errors)
    assert report.checked == {"block": 1, "placed cells": 7}
    assert {s.place for s in report.spacings} == {"blk/fc_th22_1", "blk/fcs_th22_1"}


def test_block_with_mislabelled_master_fails(built, tmp_path, table_rules):
    block(built, tmp_path / "blk.gds", ROWS, mislabel=("fcs_th22_1", "Z", "N"))
    report = guard.check_block(tmp_path / "blk.gds", table_rules)
    assert not report.errors
    assert [(v.place, v.rule) for v in report.violations] == [("blk/fcs_th22_1", "node.label")] * 2


def test_block_with_overlapping_cells_fails(built, tmp_path, table_rules):
    """A cell placed one site into its neighbour brings the neighbour's ring onto its devices."""
    layout = db.Layout()
    for name in ("fc_inv_1", "fc_fill_4"):
        layout.read(str(built / f"{name}.gds"))
    top = layout.create_cell("blk")
    top.insert(db.CellInstArray(layout.cell("fc_inv_1").cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell("fc_fill_4").cell_index(), db.Trans(1920 - 480, 0)))
    layout.write(str(tmp_path / "blk.gds"))
    report = guard.check_block(tmp_path / "blk.gds", table_rules)
    assert not report.errors
    assert "ring.gap" in rules_of(report)


def test_block_garbled_fails(tmp_path, table_rules):
    (tmp_path / "blk.gds").write_bytes(b"not a layout")
    report = guard.check_block(tmp_path / "blk.gds", table_rules)
    assert report.errors and not report.clean


# command line

def test_command_line_prints_the_figure(built, capsys):
    code = guard.main(["--cells", str(built)])
    out = capsys.readouterr().out
    assert code == 0
    assert out.splitlines()[-1] == "violations = 0"


def test_command_line_fails_with_violations(tmp_path, built, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in library.CELLS:
        (folder / f"{cell.name}.gds").write_bytes((built / f"{cell.name}.gds").read_bytes())
    swapped_labels(built / "fc_th22_1.gds", folder / "fc_th22_1.gds", "fc_th22_1", "N1", "X")
    code = guard.main(["--cells", str(folder)])
    out = capsys.readouterr().out
    assert code == 1
    assert out.splitlines()[-1] == "violations = 2"
    assert sum(line.startswith("VIOLATION fc_th22_1: node.label") for line in out.splitlines()) == 2

    # as a sign-off bench, the spec row judges the count
    assert guard.main(["--cells", str(folder), "--figure"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "violations = 2"


def test_figure_mode_still_fails_when_the_check_cannot_run(tmp_path, capsys):
    assert guard.main(["--cells", str(tmp_path / "missing"), "--figure"]) == 2
    assert "violations =" not in capsys.readouterr().out


# fingers

PROBE_CDL = """.SUBCKT probe A B VSS
*.PININFO A:I B:I VSS:B
{devices}.ENDS
"""


def write_probe_cdl(folder, devices):
    (folder / "probe.cdl").write_text(PROBE_CDL.format(devices="".join(line + "\n" for line in devices)))


# The drawn A device against two schematic fingers of 0.37 um matches, as LVS
# would merge them. A B device 5 nm wider or narrower than drawn is 0.00065 um2
# of gate off, just past the slack.
@pytest.mark.parametrize("devices, clean", [
    (["MNA1 N1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u", "MNA2 N1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u",
      "MNB X B VSS VSS sg13_lv_nmos w=0.74u l=0.13u"], True),
    (["MNA N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MNB X B VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
      "MNC Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u"], False),
    (["MNA N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MNB X B VSS VSS sg13_lv_nmos w=0.745u l=0.13u"], False),
    (["MNA N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MNB X B VSS VSS sg13_lv_nmos w=0.735u l=0.13u"], False),
    (["MNA N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MPB X B VSS VSS sg13_lv_pmos w=0.74u l=0.13u"], False),
])
def test_gate_area_against_cdl(tmp_path, table_rules, devices, clean):
    draw_probe(tmp_path / "probe.gds", table_rules)
    write_probe_cdl(tmp_path, devices)
    report = check_probe(tmp_path / "probe.gds", table_rules, cdl_folder=tmp_path)
    assert (not report.errors) == clean, report.errors
    if not clean:
        assert "um2 of NMOS" in report.errors[0]


def test_parallel_devices_merge():
    finger = ("n", 0.37, 0.13, "", ("", "N1"))
    other_gate = ("n", 0.37, 0.13, "X", ("", "N1"))
    assert guard.parallel([finger, finger]) == [("n", 0.74, 0.13, "", ("", "N1"))]
    assert guard.parallel([finger, other_gate]) == guard.parallel([other_gate, finger]) == [finger, other_gate]
    assert guard.parallel([]) == []
