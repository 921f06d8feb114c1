from pathlib import Path

import pytest

from flightcells import cdl, library

CASES = Path(__file__).parent / "cases" / "cdl"


@pytest.mark.parametrize("cell", [c for c in library.CELLS if c.kind in ("threshold", "inverter")],
                         ids=lambda c: c.name)
def test_library_schematics_read(cell):
    ports, devices = cdl.subckt(cdl.ROOT / "cdl" / f"{cell.name}.cdl", cell.name)
    assert ports == list(cell.ports)
    assert devices
    for device in devices.values():
        assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert 0.15 <= device.w <= 1.12 and device.l >= 0.13


def test_units_and_continuation():
    device = cdl.subckt(CASES / "garbled.cdl", "units")[1]["MN0"]
    assert (device.w, device.l) == (0.74, 0.13)


@pytest.mark.parametrize("name, message", [
    ("no_width", "has no w or l"),
    ("bad_length", "can't read the length"),
    ("short_line", "can't read the device line"),
    ("missing_cell", "has no .subckt missing_cell"),
])
def test_garbled_schematic_fails(name, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.subckt(CASES / "garbled.cdl", name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="can't read"):
        cdl.subckt(tmp_path / "none.cdl", "none")
