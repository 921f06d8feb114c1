from pathlib import Path

import pytest

from flightcells import grid
from flightcells.liberty_read import Library, LibertyError, parse

CASES = Path(__file__).parent / "cases" / "liberty"
TYPICAL = CASES / "flightcells_typ_1p20V_25C.lib"
STATED = (grid.STATED_TRANSITION_NS, grid.STATED_LOAD_PF)


def variant(tmp_path, old, new, count=1):
    """The typical case with old replaced by new, count times."""
    text = TYPICAL.read_text()
    assert text.count(old) >= count, f"{old!r} is not in the case {count} times"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.fixture(scope="module")
def typical():
    return Library(TYPICAL)


# the case as read

def test_library_header(typical):
    assert typical.name == "flightcells_typ_1p20V_25C"
    assert (typical.nominal_voltage, typical.nominal_temperature) == (1.2, 25)
    assert typical.date is None
    assert list(typical.cells) == ["fc_inv_1", "fc_th22_1", "fcs_th22_1", "fc_th23_1", "fcs_th23_1", "fc_th34w2_1",
                                   "fcs_th34w2_1", "fc_tap_1", "fc_fill_1", "fc_fill_2", "fc_fill_4"]


def test_cell_figures(typical):
    cell = typical.cell("fc_th22_1")
    assert cell.area == 36.6912
    assert cell.capacitance("A") == pytest.approx(0.00402)
    assert cell.capacitance("B") == pytest.approx(0.00377)
    assert cell.direction("Z") == "output"
    assert [(item.when, item.value) for item in cell.leakage()][:2] == [("A&B&Z", 141.2), ("!A&!B&!Z", 96.3)]
    assert cell.cell_leakage() == pytest.approx(115.80)
    assert typical.cell("fc_tap_1").cell_leakage() is None


def test_table_by_related_pin_and_edge(typical):
    cell = typical.cell("fc_th22_1")
    found = {(related, kind): cell.table("Z", related, kind).at(*STATED)
             for related in "AB" for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert found == pytest.approx({
        ("A", "cell_rise"): 0.1123, ("A", "cell_fall"): 0.0954,
        ("A", "rise_transition"): 0.0671, ("A", "fall_transition"): 0.0459,
        ("B", "cell_rise"): 0.1187, ("B", "cell_fall"): 0.1011,
        ("B", "rise_transition"): 0.0683, ("B", "fall_transition"): 0.0472,
    })


def test_arcs_keep_their_when(typical):
    arcs = typical.cell("fc_th22_1").arcs("Z")
    assert [(arc.related, arc.when, sorted(arc.tables)) for arc in arcs] == [
        ("A", "B", ["cell_rise", "rise_transition"]),
        ("A", "!B", ["cell_fall", "fall_transition"]),
        ("B", "A", ["cell_rise", "rise_transition"]),
        ("B", "!A", ["cell_fall", "fall_transition"]),
    ]
    inverter = typical.cell("fc_inv_1").arcs("Z")
    assert [(arc.related, arc.when) for arc in inverter] == [("A", "")]
    assert sorted(inverter[0].tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


def test_energy_in_femtojoules(typical):
    powers = typical.cell("fc_th22_1").powers("Z")
    found = {(arc.related, arc.when, kind): table.at(*STATED)
             for arc in powers for kind, table in arc.tables.items()}
    assert found == pytest.approx({("A", "B", "rise_power"): 5.62, ("A", "!B", "fall_power"): 4.18,
                                   ("B", "A", "rise_power"): 5.77, ("B", "!A", "fall_power"): 4.31})


# the lookup

def test_grid_point_is_exact(typical):
    table = typical.cell("fc_inv_1").table("Z", "A", "cell_rise")
    assert table.at(0.0186, 0.001) == pytest.approx(0.0232)
    assert table.at(0.6408, 0.0648) == pytest.approx(0.0592)
    assert table.at(*STATED) == pytest.approx(0.0412)


def test_bilinear_between_points(typical):
    table = typical.cell("fc_inv_1").table("Z", "A", "cell_rise")
    # halfway on both axes of the lower left square
    assert table.at((0.0186 + 0.174) / 2, (0.001 + 0.0234) / 2) == pytest.approx((0.0232 + 0.0352 + 0.0292 + 0.0412) / 4)


def test_bilinear_in_other_units():
    cell = Library(CASES / "between.lib").cell("fc_inv_1")
    # shares 0.37 of 100 to 300 ps and 0.335 of 10 to 50 fF
    assert cell.table("Z", "A", "cell_rise").at(*STATED) == pytest.approx(0.073279)
    assert cell.table("Z", "A", "cell_fall").at(*STATED) == pytest.approx(0.051029)
    assert cell.table("Z", "A", "fall_transition").at(*STATED) == pytest.approx(0.0349895)
    assert cell.capacitance("A") == pytest.approx(0.0035)
    assert cell.leakage()[0].value == pytest.approx(250.0)


def test_load_first_template_is_read_by_variable():
    table = Library(CASES / "between.lib").cell("fc_inv_1").table("Z", "A", "rise_transition")
    assert table.variables == ("load", "transition")
    assert table.at(0.1, 0.05) == pytest.approx(0.060)
    assert table.at(0.3, 0.01) == pytest.approx(0.040)
    assert table.at(*STATED) == pytest.approx(0.0449895)


@pytest.mark.parametrize("transition, load, axis", [
    (0.0185, 0.0234, "transition"),
    (0.6409, 0.0234, "transition"),
    (0.174, 0.0009, "load"),
    (0.174, 0.0649, "load"),
])
def test_point_outside_the_grid_fails(typical, transition, load, axis):
    table = typical.cell("fc_inv_1").table("Z", "A", "cell_rise")
    with pytest.raises(LibertyError, match=f"{axis} .* is outside the table's grid"):
        table.at(transition, load)


# missing parts

def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="can't read the Liberty file"):
        Library(tmp_path / "none.lib")


@pytest.mark.parametrize("ask, message", [
    (lambda lib: lib.cell("fc_th33_1"), "has no cell fc_th33_1"),
    (lambda lib: lib.cell("fc_th22_1").pin("C"), "has no pin C"),
    (lambda lib: lib.cell("fc_tap_1").capacitance("A"), "has no pin A"),
    (lambda lib: lib.cell("fc_th22_1").table("Z", "C", "cell_rise"), "no timing arc from C to Z"),
    (lambda lib: lib.cell("fc_th22_1").table("Z", "A", "cell_rise_typo"), "no cell_rise_typo table from A to Z"),
    (lambda lib: lib.cell("fc_inv_1").pin("Z").number("capacitance"), "has no capacitance"),
])
def test_missing_cell_pin_or_table_fails(typical, ask, message):
    with pytest.raises(LibertyError, match=message):
        ask(typical)


def test_missing_table_of_one_edge_fails(tmp_path):
    # the fall group of A loses its cell_fall
    path = variant(tmp_path, 'when : "!B";\n        sdf_cond : "!B";\n        cell_fall', 'when : "!B";\n        sdf_cond : "!B";\n        cell_other')
    cell = Library(path).cell("fc_th22_1")
    with pytest.raises(LibertyError, match="no cell_fall table from A to Z"):
        cell.table("Z", "A", "cell_fall")
    assert cell.table("Z", "B", "cell_fall").at(*STATED) == pytest.approx(0.1011)


def test_two_tables_of_one_edge_fail(tmp_path):
    path = variant(tmp_path, 'when : "!B";\n        sdf_cond : "!B";\n        cell_fall', 'when : "!B";\n        sdf_cond : "!B";\n        cell_rise')
    with pytest.raises(LibertyError, match=r"2 cell_rise tables from A to Z \(when 'B', '!B'\)"):
        Library(path).cell("fc_th22_1").table("Z", "A", "cell_rise")


# garbled and truncated files

def test_garbled_case_fails():
    with pytest.raises(LibertyError, match=r"garbled.lib:5: expected '\(', found '11.2896'"):
        Library(CASES / "garbled.lib")


@pytest.mark.parametrize("cut", [1000, 3000, 9000, -2])
def test_truncated_file_fails(tmp_path, cut):
    path = tmp_path / "truncated.lib"
    path.write_text(TYPICAL.read_text()[:cut])
    with pytest.raises(LibertyError):
        Library(path)


@pytest.mark.parametrize("old, new, message", [
    ('"0.02920, 0.04120, 0.05320"', '"0.02920, 0.04120"', "values row 2 holds 2 numbers, index_2 asks 3"),
    ('"0.02920, 0.04120, 0.05320"', '"0.02920, 0.04120, 0.05320, 0.06"', "values row 2 holds 4 numbers"),
    ('"0.02920, 0.04120, 0.05320"', '"0.02920, 0.0412x, 0.05320"', "'0.0412x' is not a number"),
    ('"0.02920, 0.04120, 0.05320"', '"0.02920, nan, 0.05320"', "'nan' is not a finite number"),
    ('"0.02920, 0.04120, 0.05320"', '"0.02920, , 0.05320"', "can't read the list"),
    ('"0.02920, 0.04120, 0.05320", \\\n', "", "2 rows of values, index_1 asks 3"),
    ('index_2 ("0.001, 0.0234, 0.0648");\n          values ( \\\n            "0.023',
     'index_2 ("0.001, 0.0648, 0.0234");\n          values ( \\\n            "0.023', "index_2 does not rise"),
    ("cell_rise (delay_3x3)", "cell_rise (delay_4x4)", "no template named delay_4x4"),
    ("variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0186, 0.174, 0.6408\");\n    index_2 (\"0.001, 0.0234, 0.0648\");\n  }\n  power",
     "variable_2 : input_net_transition;\n    index_1 (\"0.0186, 0.174, 0.6408\");\n    index_2 (\"0.001, 0.0234, 0.0648\");\n  }\n  power",
     "not a table over transition and load"),
    ("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;", "only tables over transition and load"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    cell = Library(path).cell("fc_inv_1")
    with pytest.raises(LibertyError, match=message):
        cell.table("Z", "A", "cell_rise")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1s";', "unknown time_unit '1s'"),
    ('time_unit : "1ns";\n', "", "has no time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);", "can't read capacitive_load_unit"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1W";', "unknown leakage_power_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1kV";', "unknown voltage_unit"),
    ("nom_voltage : 1.2;", "nom_voltage : high;", "'high' is not a number"),
    ("area : 36.6912;", "area : 36.6912;\n    area : 36.6912;", "gives area twice"),
    ("cell (fc_tap_1)", "cell (fc_inv_1)", "a second cell fc_inv_1"),
    ("area : 11.2896;\n    cell_leakage_power", "area 11.2896;\n    cell_leakage_power", r"expected '\('"),
    ("area : 11.2896;\n    cell_leakage_power", "area : 11.2896\n    cell_leakage_power", "expected ';'"),
    ('function : "!A";', 'function : !A;', "unexpected character '!'"),
    ('function : "!A";', 'function : "!A;', "a string that never ends on its line"),
    ("/* Test case", "/ * Test case", "unexpected character '/'"),
    ("characterisation. Tables are 3 by 3 round the stated point. */", "characterisation.", "a comment that never ends"),
    ("library (flightcells_typ_1p20V_25C) {", "libary (flightcells_typ_1p20V_25C) {", "not a library group"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=message):
        Library(variant(tmp_path, old, new))


def test_text_after_the_library_fails(tmp_path):
    path = tmp_path / "after.lib"
    path.write_text(TYPICAL.read_text() + "cell (fc_inv_2) { area : 1; }\n")
    with pytest.raises(LibertyError, match="expected 'end', found 'cell'"):
        Library(path)


def test_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "latin1.lib"
    path.write_bytes(TYPICAL.read_bytes().replace(b"made-up", b"made\xe9up"))
    with pytest.raises(LibertyError, match="is not UTF-8 text"):
        Library(path)


def test_continued_string_reads_as_one():
    group = parse('library (x) {\n  cell (c) {\n    statetable ("A B", "IQ") {\n'
                  '      table : "H H : - : H,\\\n               L L : - : L";\n    }\n  }\n}\n')
    table = group.children("cell")[0].children("statetable")[0]
    assert table.args == ("A B", "IQ")
    assert table.attributes["table"] == "H H : - : H,               L L : - : L"
