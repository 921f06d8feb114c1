"""The sizing benches simulate the schematics as drawn, resized only where a sweep says."""

import importlib.util
import math
import shutil
import subprocess

import pytest

from flightcells import cdl

SPEC = importlib.util.spec_from_file_location("th22_sizing", cdl.ROOT / "sizing" / "th22.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

GATES = sorted(sizing.GATES)


def parse(lines):
    """Instances of a deck as name -> (drain, gate, source, bulk, model, w, l)."""
    result = {}
    for line in lines:
        words = line.split()
        if not words[0].startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words[6:])
        assert params["w"].endswith("u") and params["l"].endswith("u"), line
        result[words[0][1:]] = (*words[1:6], float(params["w"][:-1]), float(params["l"][:-1]))
    return result


def drawn(device):
    return (device.drain, device.gate, device.source, device.bulk, device.model, device.w, device.l)


@pytest.mark.parametrize("gate", GATES)
def test_netlist_is_the_schematic(gate):
    devices = sizing.schematic(gate)
    lines = sizing.gate_netlist(gate)
    assert len(lines) == len(devices)
    assert parse(lines) == {name: drawn(device) for name, device in devices.items()}


def test_drawn_gates_read_cdl():
    for gate, cell in (("proposed", "fc_th22_1"), ("static", "fcs_th22_1")):
        assert sizing.GATES[gate]["schematic"] == f"cdl/{cell}.cdl"
        assert sizing.schematic(gate) == cdl.devices(cell)


def test_instances_carry_junctions():
    line = next(line for line in sizing.gate_netlist("proposed", {"MPF": 0.42}) if line.startswith("XMPF "))
    assert line.split()[5:] == ["sg13_lv_pmos", "w=0.42u", "l=0.13u", "ng=1", "ad=1.428e-13",
                                "as=1.428e-13", "pd=1.52e-06", "ps=1.52e-06", "m=1"]


@pytest.mark.parametrize("gate, changes, names", [
    ("proposed", {"MPF": 0.50}, {"MPF"}),
    ("proposed", {"loop_n": 0.42}, {"MNL1", "MNL2"}),
    ("proposed", {"loop_n": 0.42, "MNF": 0.74}, {"MNL1", "MNL2", "MNF"}),
    ("static", {"hold0": 0.30}, {"MPHA", "MPHZA", "MPHB", "MPHZB"}),
    ("static12", {"hold1": (0.42, 0.15)}, {"MNHA", "MNHB", "MNHZ"}),
])
def test_override_changes_only_named_devices(gate, changes, names):
    size = next(iter(changes.values()))
    before = parse(sizing.gate_netlist(gate))
    after = parse(sizing.gate_netlist(gate, changes))
    assert {name for name in before if before[name] != after[name]} == names
    for name in names:
        assert after[name][:5] == before[name][:5]
    key = next(iter(changes))
    for name in sizing.GATES[gate]["groups"].get(key, (key,)):
        width, length = size if isinstance(size, tuple) else (size, before[name][6])
        assert after[name][5:] == (width, length)


@pytest.mark.parametrize("name", ["MPX", "fb_p", "hold0"])
def test_unknown_override_fails(name):
    with pytest.raises(ValueError, match="no device or group"):
        sizing.gate_netlist("proposed", {name: 0.5})


@pytest.mark.parametrize("gate", GATES)
def test_groups_name_devices_once(gate):
    devices = sizing.schematic(gate)
    groups = sizing.GATES[gate]["groups"]
    members = [name for names in groups.values() for name in names]
    assert len(members) == len(set(members))
    assert set(members) <= set(devices)
    assert not set(groups) & set(devices)


def test_twelve_device_form():
    path = cdl.ROOT / sizing.GATES["static12"]["schematic"]
    assert path.parent.name == "sizing"
    assert "not drawn" in path.read_text().splitlines()[0]
    ports, devices = cdl.subckt(path, "fcs_th22_12")
    assert ports == cdl.subckt(cdl.ROOT / "cdl" / "fcs_th22_1.cdl", "fcs_th22_1")[0]
    assert len(devices) == 12
    nets = {}
    for device in devices.values():
        for net in (device.drain, device.source):
            nets[net] = nets.get(net, 0) + 1
    assert nets["H1"] == nets["H0"] == 3


def test_twelve_device_form_has_drawn_widths():
    twelve, fourteen = sizing.schematic("static12"), sizing.schematic("static")
    groups = sizing.GATES["static12"]["groups"]
    assert set(groups) == set(sizing.GATES["static"]["groups"])
    for group, names in groups.items():
        drawn_names = sizing.GATES["static"]["groups"][group]
        drawn_sizes = {(fourteen[name].w, fourteen[name].l) for name in drawn_names}
        assert {(twelve[name].w, twelve[name].l) for name in names} == drawn_sizes, group


# keeper cuts

CUTS = {
    "proposed": {"MNF": ("drain", "NF"), "MPF": ("drain", "NF")},
    "static": {"MNHZA": ("gate", "VSS"), "MNHZB": ("gate", "VSS"),
               "MPHZA": ("gate", "VDD"), "MPHZB": ("gate", "VDD")},
    "static12": {"MNHZ": ("gate", "VSS"), "MPHZ": ("gate", "VDD")},
}


@pytest.mark.parametrize("gate", GATES)
def test_cut_is_a_labelled_patch(gate):
    text = (cdl.ROOT / sizing.GATES[gate]["cut"]).read_text()
    assert text.startswith("deliberate test bug: cuts the keeper of ")
    schematic = sizing.GATES[gate]["schematic"]
    assert f"--- a/{schematic}\n+++ b/{schematic}\n" in text


@pytest.mark.parametrize("gate", GATES)
def test_cut_changes_only_the_keeper(gate, tmp_path):
    original = sizing.schematic(gate)
    cut = sizing.schematic(gate, sizing.cut_keeper(gate, tmp_path))
    assert set(cut) == set(original)
    changed = {name for name in cut if cut[name] != original[name]}
    assert changed == set(CUTS[gate])
    for name, (terminal, net) in CUTS[gate].items():
        assert getattr(cut[name], terminal) == net
        assert getattr(original[name], terminal) != net
    assert (cdl.ROOT / sizing.GATES[gate]["schematic"]).read_text() != (
        tmp_path / "cut" / sizing.GATES[gate]["schematic"]).read_text()


def test_cut_keeps_sweep_sizes(tmp_path):
    sizing.cut_keeper("proposed", tmp_path)
    path = sizing.cut_keeper("proposed", tmp_path)
    devices = parse(sizing.gate_netlist("proposed", {"MPF": 0.5}, path=path))
    assert devices["MPF"][0] == "NF" and devices["MPF"][5] == 0.5


def test_cut_applies_after_header_change(tmp_path, monkeypatch):
    """The patch context stays clear of the subcircuit's header, so lines added
    there move the hunks without breaking them."""
    root = tmp_path / "project"
    for gate in GATES:
        for name in (sizing.GATES[gate]["schematic"], sizing.GATES[gate]["cut"]):
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(cdl.ROOT / name, root / name)
        path = root / sizing.GATES[gate]["schematic"]
        lines = path.read_text().splitlines(keepends=True)
        at = next(i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT")) + 1
        path.write_text("".join(lines[:at] + ["* added header line\n"] * 2 + lines[at:]))
    monkeypatch.setattr(sizing, "ROOT", root)
    for gate in GATES:
        original = sizing.schematic(gate)
        cut = sizing.schematic(gate, sizing.cut_keeper(gate, tmp_path / gate))
        assert {name for name in cut if cut[name] != original[name]} == set(CUTS[gate])


def test_cut_that_does_not_apply_fails(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "cdl").mkdir(parents=True)
    (root / "sizing" / "keeper_cut").mkdir(parents=True)
    text = (cdl.ROOT / "cdl" / "fc_th22_1.cdl").read_text()
    (root / "cdl" / "fc_th22_1.cdl").write_text(text.replace("MNF N1 X", "MNF N1 X1"))
    shutil.copy(cdl.ROOT / "sizing" / "keeper_cut" / "fc_th22_1.patch", root / "sizing" / "keeper_cut")
    monkeypatch.setattr(sizing, "ROOT", root)
    with pytest.raises(sizing.CheckFailed, match="does not apply"):
        sizing.cut_keeper("proposed", tmp_path / "run")


def test_cut_without_patch_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.CheckFailed, match="patch is not on PATH"):
        sizing.cut_keeper("proposed", tmp_path / "run")


def test_patch_tool_present():
    assert shutil.which("patch"), "the drift bench needs patch"
    assert subprocess.run(["patch", "--version"], capture_output=True).returncode == 0


# probe

@pytest.mark.parametrize("gate, node, down, up", [
    ("proposed", "x", {"MNL1", "MNL2"}, {"MPL2"}),
    ("static", "z", {"MNO"}, {"MPO"}),
])
def test_probe_splits_drivers_only(gate, node, down, up):
    before = parse(sizing.gate_netlist(gate))
    lines = sizing.gate_netlist(gate, probe=node)
    after = parse(lines)
    assert {name for name in after if after[name] != before[name]} == down | up
    for name in down | up:
        assert after[name][0] == node + ("n" if name in down else "p")
        assert after[name][1:] == before[name][1:]
    assert lines[-2:] == [f"VP {node}p {node} 0", f"VN {node} {node}n 0"]
    assert any(device[1].lower() == node for device in after.values())


def test_probe_of_undriven_node_fails():
    with pytest.raises(ValueError, match="no pull-up and pull-down"):
        sizing.gate_netlist("proposed", probe="a")


# drift and step

def test_drift_time():
    assert sizing.drift_time(4e-15, 100e-12) == pytest.approx(20e-6)
    assert sizing.drift_time(4e-15, 0.0) == math.inf


@pytest.mark.parametrize("drifts, step", [
    ({"n1": [19.8e-6, 17.8e-6], "x": [3.1e-6, 21e-6]}, 178000),
    ({"x": [21e-6, 3.1e-6], "n1": [17.8e-6, 19.8e-6]}, 178000),
    ({"n1": [17.8001e-6], "x": [1e-6]}, 179000),
    ({"n1": [17.7999e-6], "x": [1e-6]}, 178000),
    ({"n1": [math.inf, 5e-6], "x": [1e-6]}, 50000),
    ({"n1": [17.8e-6], "x": [None, 1e-6]}, None),
    ({"n1": [math.inf], "x": [1e-6]}, None),
    ({"n1": [], "x": [1e-6]}, None),
    ({}, None),
])
def test_step_ns(drifts, step):
    assert sizing.step_ns(drifts) == step


def test_drift_table_reports_failure():
    results = {("drift", node, state): (4.37e-15, 123e-12)
               for node in ("n1", "x") for state in sizing.HELD_STATES}
    out = []
    sizing.drift_table("proposed", results, out)
    assert out[-1].rstrip().endswith(": 178000")
    results[("drift", "x", "z1_b")] = sizing.CheckFailed("no figure")
    sizing.drift_table("proposed", results, out)
    assert out[-1].rstrip().endswith(": FAIL")
