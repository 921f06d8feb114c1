"""The proposed TH23 benches run the drawn schematic or its extracted netlist, and pick worst cases either way round."""

import importlib.util
import sys

import pytest

from flightcells import cdl

sys.path.insert(0, str(cdl.ROOT / "sizing"))
SPEC = importlib.util.spec_from_file_location("th23_sizing", cdl.ROOT / "sizing" / "th23.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

VDD = 1.2


@pytest.fixture(autouse=True)
def schematic_netlist():
    sizing.EXTRACTED.clear()
    yield
    sizing.EXTRACTED.clear()


def instances(lines):
    return {line.split()[0][1:]: line.split()[1:6] for line in lines if line.startswith("X")}


def test_netlist_is_the_schematic():
    devices = cdl.devices("fc_th23_1")
    found = instances(sizing.netlist())
    assert len(found) == len(devices) == 20
    for name, device in devices.items():
        assert found[name] == [device.drain, device.gate, device.source, device.bulk, device.model]


def test_cut_moves_only_the_feedback_drains():
    plain, cut = instances(sizing.netlist()), instances(sizing.netlist(cut=True))
    changed = {name for name in plain if plain[name] != cut[name]}
    assert changed == {"MNF", "MPF"}
    assert cut["MNF"][0] == cut["MPF"][0] == "NF"


def test_reset_group_resizes_the_stack_only():
    lines = {line.split()[0][1:]: line for line in sizing.netlist({"reset_p": 1.68})}
    for name in ("MPRA", "MPRC", "MPRB"):
        assert "w=1.68u" in lines[name]
    assert "w=1.12u" in lines["MPO"]


def final_levels(points):
    return {name: points.get(name, [(0, 0)])[-1][1] for name in sizing.INPUTS}


@pytest.mark.parametrize("state", sorted(sizing.HELD_STATES))
def test_held_state_leaves_one_input_high(state):
    level, name = sizing.HELD_STATES[state]
    points = sizing.held_inputs(state, VDD)
    assert final_levels(points) == {other: VDD if other == name else 0 for other in sizing.INPUTS}
    # Z high needs two inputs high on the way
    highest = sum(1 for series in points.values() if max(v for _, v in series) == VDD)
    assert highest == (2 if level else 1)


def test_node_levels():
    assert sizing.node_level("n1", "z0_a") == 1 and sizing.node_level("x", "z0_a") == 0
    assert sizing.node_level("n1", "z1_c") == 0 and sizing.node_level("x", "z1_c") == 1


def write_extracted(path, header=".subckt fc_th23_1 A B C Z VDD VSS", body=("X0 z n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
                                                                          "C0 n1 VSS 1.5f")):
    path.write_text("* fc_th23_1, extracted\n" + header + "\n" + "\n".join(body) + "\n.ends\n")
    return path


def test_extracted_body_is_read(tmp_path):
    lines = sizing.extracted(write_extracted(tmp_path / "cell.spice"))
    assert lines == ["X0 z n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "C0 n1 VSS 1.5f"]


@pytest.mark.parametrize("header", [".subckt fc_th23_1 A C B Z VDD VSS", ".subckt fc_th22_1 A B Z VDD VSS"])
def test_extracted_with_other_ports_fails(tmp_path, header):
    with pytest.raises(sizing.CheckFailed):
        sizing.extracted(write_extracted(tmp_path / "cell.spice", header=header))


def test_extracted_without_devices_fails(tmp_path):
    with pytest.raises(sizing.CheckFailed):
        sizing.extracted(write_extracted(tmp_path / "cell.spice", body=()))


def test_missing_extracted_fails(tmp_path):
    with pytest.raises(sizing.ngspice.SpiceError):
        sizing.extracted(tmp_path / "none.spice")


def test_extracted_cell_refuses_changes(tmp_path):
    sizing.EXTRACTED.extend(sizing.extracted(write_extracted(tmp_path / "cell.spice")))
    assert sizing.netlist() == list(sizing.EXTRACTED)
    for options in ({"changes": {"MPF": 0.5}}, {"cut": True}, {"probe": "x"}):
        with pytest.raises(sizing.CheckFailed):
            sizing.netlist(**options)


def fake_fight(monkeypatch, delays):
    """ngspice stand-in: the last input at 1.5 ns, Z and X after the delays of the run's folder."""
    def run(folder, deck):
        z, x = delays.get(folder.name, (100e-12, 100e-12))
        return f"tlast = 1.525e-09\ntz = {1.525e-9 + z:.6e}\ntx = {1.525e-9 + x:.6e}\n"
    monkeypatch.setattr(sizing.ngspice, "run", run)


@pytest.mark.parametrize("slow_z, slow_x", [("ab", "ca"), ("ca", "ab")])
def test_fight_takes_the_slowest_pair_in_either_order(monkeypatch, tmp_path, slow_z, slow_x):
    fake_fight(monkeypatch, {slow_z: (400e-12, 90e-12), slow_x: (90e-12, 300e-12)})
    (z, z_case), (x, x_case) = sizing.contention({}, "sf_m40", tmp_path)
    assert z == pytest.approx(400e-12) and z_case == f"{slow_z[0].upper()} then {slow_z[1].upper()}"
    assert x == pytest.approx(300e-12) and x_case == f"{slow_x[0].upper()} then {slow_x[1].upper()}"


@pytest.mark.parametrize("delay, verdict", [(1.0e-9, "pass"), (1.001e-9, "FAIL")])
def test_fight_limit(delay, verdict):
    out = []
    results = {("fight", corner): ((delay, "A then B"), (100e-12, "A then B")) for corner in sizing.FIGHT_CORNERS}
    sizing.fight_table(results, out)
    assert out[0].splitlines()[2].split()[-1] == verdict


def hold_results(values):
    return {("hold", corner, node, state): values.get((corner, node, state), (50e-6, "="))
            for corner in sizing.HOLD_CORNERS for node in ("n1", "x") for state in sizing.HELD_STATES}


@pytest.mark.parametrize("current, verdict", [(5.0e-6, "pass"), (4.99e-6, "FAIL")])
def test_hold_limit(current, verdict):
    out = []
    sizing.hold_table(hold_results({("ss", "x", "z1_b"): (current, "=")}), out)
    row = next(line.split() for line in out[0].splitlines() if line.split()[:2] == ["ss", "x"])
    assert row[2:] == ["z1_b", f"{current * 1e6:.1f}", verdict]


@pytest.mark.parametrize("first, second", [("z0_a", "z1_c"), ("z1_c", "z0_a")])
def test_hold_takes_the_least_state(first, second):
    out = []
    sizing.hold_table(hold_results({("tt", "n1", first): (8e-6, "="), ("tt", "n1", second): (9e-6, "=")}), out)
    row = next(line.split() for line in out[0].splitlines() if line.split()[:2] == ["tt", "n1"])
    assert row[2] == first


def test_failed_hold_run_is_reported():
    out = []
    sizing.hold_table(hold_results({("fs_125", "n1", "z0_b"): sizing.CheckFailed("no run")}), out)
    row = next(line.split() for line in out[0].splitlines() if line.split()[:2] == ["fs_125", "n1"])
    assert row[2:] == ["z0_b", "FAIL", "FAIL"]
