from pathlib import Path

import pytest

from flightcells import cdl, library
from flightcells.template import Template, fingers

CASES = Path(__file__).parent / "cases" / "cdl"


@pytest.mark.parametrize("cell", [c for c in library.CELLS if c.kind in ("threshold", "inverter")],
                         ids=lambda c: c.name)
def test_library_schematics_read(cell, table_rules):
    ports, devices = cdl.subckt(cdl.ROOT / "cdl" / f"{cell.name}.cdl", cell.name)
    assert ports == list(cell.ports)
    assert devices
    template = Template(table_rules)
    for device in devices.values():
        assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert device.w >= 0.15 and device.l >= 0.13

        # a device wider than its band splits into equal fingers on the grid
        kind = "n" if device.model == "sg13_lv_nmos" else "p"
        assert sum(gate.w for gate in fingers(template, kind, device)) == pytest.approx(device.w)


@pytest.mark.parametrize("cell", library.CELLS, ids=lambda c: c.name)
def test_library_pininfo_matches_cells(cell):
    directions = cdl.pininfo(cdl.ROOT / "cdl" / f"{cell.name}.cdl", cell.name)
    expected = {pin: "I" for pin in cell.inputs} | {pin: "O" for pin in cell.outputs}
    assert directions == expected | {"VDD": "B", "VSS": "B"}


def test_units_and_continuation():
    device = cdl.subckt(CASES / "garbled.cdl", "units")[1]["MN0"]
    assert (device.w, device.l) == (0.74, 0.13)


def test_least_width_reads():
    assert cdl.subckt(CASES / "garbled.cdl", "least_width")[1]["MN0"].w == 0.005


def test_devices_of_a_cell():
    devices = cdl.devices("fc_inv_1")
    assert sorted(devices) == ["MN0", "MP0"]
    assert devices["MP0"] == cdl.Device("MP0", "Z", "A", "VDD", "VDD", "sg13_lv_pmos", 1.12, 0.13)


# device lines

@pytest.mark.parametrize("name, message", [
    ("no_width", "has no w or l"),
    ("bad_length", "can't read the length 'wide'"),
    ("two_points", r"can't read the length '1\.2\.3u'"),
    ("zero_width", "the length '0u' is not positive"),
    ("short_line", "can't read the device line"),
    ("two_lengths", "device MN0 gives l= twice"),
    ("two_lengths_cased", "device MN0 gives l= twice"),
    ("unread_parameter", "has the parameter m=, and only w and l are read"),
    ("bare_value", "can't read '2' on device MN0"),
    ("named_twice", "a second device named MN0 in .SUBCKT named_twice"),
    ("named_twice_cased", "a second device named mn0"),
    ("high_voltage", "MN0 uses the unknown model sg13_hv_nmos"),
    ("other_kit", "MN0 uses the unknown model nokit_nmos"),
    ("port_twice", "lists the port A twice"),
    ("missing_cell", "has no .subckt missing_cell"),
])
def test_garbled_schematic_fails(name, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.subckt(CASES / "garbled.cdl", name)


def test_error_names_the_line():
    with pytest.raises(cdl.CdlError, match=r"garbled\.cdl:\d+: MN0 uses the unknown model"):
        cdl.subckt(CASES / "garbled.cdl", "high_voltage")


# file structure

@pytest.mark.parametrize("case, message", [
    ("no_ends", ".SUBCKT fc_inv_1 has no .ENDS"),
    ("nested", ".SUBCKT inside .SUBCKT fc_inv_1"),
    ("two_subckts", ":6: a second .SUBCKT fc_inv_1"),
    ("two_subckts_cased", "a second .SUBCKT FC_INV_1"),
    ("stray_ends", ":4: .ENDS without a .SUBCKT"),
    ("ends_other", ".ENDS fc_inv_2 closes .SUBCKT fc_inv_1"),
    ("pininfo_outside", ":2: \\*.PININFO outside a .SUBCKT"),
    ("latin1", r"latin1\.cdl is not UTF-8 text \(byte 26\)"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.subckt(CASES / f"{case}.cdl", "fc_inv_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="can't read"):
        cdl.subckt(tmp_path / "none.cdl", "none")


# pin directions

def test_pininfo_kit_form():
    path = CASES / "pininfo.cdl"
    assert cdl.pininfo(path, "kit_form") == {"A": "I", "B": "I", "Z": "O", "VDD": "B", "VSS": "B"}
    assert cdl.subckt(path, "kit_form")[0] == ["A", "B", "Z", "VDD", "VSS"]


def test_pininfo_absent():
    path = CASES / "pininfo.cdl"
    assert cdl.read(path, "no_pininfo").directions is None
    assert list(cdl.subckt(path, "no_pininfo")[1]) == ["MN0"]
    with pytest.raises(cdl.CdlError, match=".SUBCKT no_pininfo has no \\*.PININFO line"):
        cdl.pininfo(path, "no_pininfo")


@pytest.mark.parametrize("name, message", [
    ("extra_pin", "PININFO names B, which is not a port of .SUBCKT extra_pin"),
    ("missing_port", "PININFO gives no direction for B$"),
    ("empty_pininfo", "PININFO gives no direction for A Z VDD VSS"),
    ("unknown_letter", "unknown direction 'X' of pin A"),
    ("lower_letter", "unknown direction 'i' of pin A"),
    ("no_letter", "unknown direction '' of pin A"),
    ("no_colon", "can't read the \\*.PININFO entry 'A'"),
    ("pin_twice", "PININFO lists A twice"),
    ("two_lines", "a second \\*.PININFO in .SUBCKT two_lines"),
])
def test_garbled_pininfo_fails(name, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.pininfo(CASES / "pininfo.cdl", name)
    with pytest.raises(cdl.CdlError, match=message):
        cdl.subckt(CASES / "pininfo.cdl", name)


def test_device_missing_from_schematic_fails():
    found = cdl.devices("fc_inv_1")
    assert found["MN0"].w == 0.74
    with pytest.raises(cdl.CdlError, match="has no device MP9"):
        found["MP9"]
