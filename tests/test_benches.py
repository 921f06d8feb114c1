import tomllib
from pathlib import Path

import pytest

from flightcells import benches, library, sequences
from flightcells.library import threshold_gate

ROOT = Path(__file__).resolve().parent.parent


def spec_rows(text):
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


def test_proposed_gate_rows():
    names = [row.name for row in benches.rows(threshold_gate("th23", "proposed"))]
    assert names == ["hold_fc_th23_1", "contention_z_fc_th23_1", "contention_x_fc_th23_1",
                     "turnaround_fc_th23_1_1f", "turnaround_fc_th23_1_300f",
                     "release_fc_th23_1_1f", "release_fc_th23_1_300f"]


def test_static_gate_has_no_x_row():
    names = [row.name for row in benches.rows(threshold_gate("th22", "static"))]
    assert "contention_x_fcs_th22_1" not in names and "contention_z_fcs_th22_1" in names


def test_not_a_threshold_gate():
    with pytest.raises(benches.BenchError, match="not a threshold gate"):
        benches.rows(library.cell("fc_inv_1"))
    with pytest.raises(benches.BenchError, match="no threshold gate"):
        benches.main_toml([library.cell("fc_inv_1")])


def test_main_rows_at_the_specification_corners():
    rows = spec_rows(benches.main_toml([threshold_gate("th22", "proposed")]))
    assert "corners" not in rows["hold_fc_th22_1"]
    assert rows["hold_fc_th22_1"]["min"] == 5
    assert rows["contention_x_fc_th22_1"]["corners"] == ["ss"]
    assert rows["contention_x_fc_th22_1"]["max"] == 1
    assert "corners" not in rows["release_fc_th22_1_1f"]
    assert rows["release_fc_th22_1_1f"]["figure"] == "release_fc_th22_1.margin_1f_ps"


def test_margin_rows_at_the_skewed_corners():
    data = sequences.main_config()
    rows = spec_rows(benches.margins_toml([threshold_gate("th22", "static")], data))
    assert rows["hold_fcs_th22_1"]["corners"] == ["fs"]
    assert rows["contention_z_fcs_th22_1"]["corners"] == ["sf_m40", "sf_125"]
    assert rows["turnaround_fcs_th22_1_300f"]["corners"] == ["sf_m40", "sf_125", "fs"]


def test_margins_copy_the_main_library():
    data = sequences.main_config()
    text = benches.margins_toml(library.CELLS, data)
    assert tomllib.loads(text)["library"] == data["library"]


def test_every_bench_has_rows():
    data = tomllib.loads(benches.main_toml(library.CELLS))
    used = {row["figure"].split(".")[0] for row in data["spec"]}
    assert used == {bench["name"] for bench in data["bench"]}


@pytest.mark.parametrize("name, writer", [
    ("benches.toml", lambda: benches.main_toml(library.CELLS)),
    ("margins.benches.toml", lambda: benches.margins_toml(library.CELLS, sequences.main_config())),
])
def test_committed_files_are_fresh(name, writer):
    assert (ROOT / "signoff" / name).read_text() == writer()


def test_usage():
    with pytest.raises(SystemExit, match="usage"):
        benches.main(["one.toml"])
