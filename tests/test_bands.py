import shutil

import pytest

from flightcells import bands
from flightcells.template import Template


def test_drawn_bands_follow_template(gds_dir, table_rules):
    template = Template(table_rules)
    rows = dict(bands.measure(gds_dir, table_rules))
    assert rows["NMOS Activ"] == pytest.approx((template.nmos_bottom, template.nmos_top))
    assert rows["PMOS Activ"] == pytest.approx((template.pmos_bottom, template.pmos_top))
    assert rows["inner ptap segment, Activ"] == pytest.approx((template.ptap_bottom, template.ptap_top))
    assert rows["inner ntap segment, Activ"] == pytest.approx((template.ntap_bottom, template.ntap_top))
    assert rows["NWell lower edge"][0] == pytest.approx(template.nwell_edge)
    assert rows["NWell upper edge"][0] == pytest.approx(template.nwell_top)
    rails = [rows["VSS rail, Metal1"], rows["VDD rail, Metal1"]]
    assert rails == [pytest.approx((-0.22, 0.22)), pytest.approx((template.height - 0.22, template.height + 0.22))]

    # pad rows only, not the crossunder contacts in the NWell gap
    pads = sorted(y for name, (low, high) in bands.measure(gds_dir, table_rules) if name.startswith("gate pads")
                  for y in [(low + high) / 2])
    assert pads == pytest.approx(sorted(template.nmos_pads + template.pmos_pads))


def test_missing_cell_fails(tmp_path, table_rules):
    with pytest.raises(bands.BandError, match="can't read"):
        bands.measure(tmp_path, table_rules)


def test_garbled_gds_fails(tmp_path, gds_dir, table_rules):
    shutil.copy(gds_dir / "fcs_th22_1.gds", tmp_path)
    (tmp_path / "fc_fill_4.gds").write_bytes(b"not a layout")
    with pytest.raises(bands.BandError, match="can't read"):
        bands.measure(tmp_path, table_rules)


def test_wrong_cell_fails(tmp_path, gds_dir, table_rules):
    shutil.copy(gds_dir / "fc_inv_1.gds", tmp_path / "fc_fill_4.gds")
    shutil.copy(gds_dir / "fcs_th22_1.gds", tmp_path)
    with pytest.raises(bands.BandError, match="has no cell fc_fill_4"):
        bands.measure(tmp_path, table_rules)
