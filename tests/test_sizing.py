"""The schematics carry the sizes that the sizing sweep chose, device by device."""

import importlib.util

import pytest

from flightcells import cdl

SPEC = importlib.util.spec_from_file_location("th22_sizing", cdl.ROOT / "sizing" / "th22.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

NAMES = {
    "fc_th22_1": ("proposed", {
        "XSA": "MNSA", "XSB": "MNSB", "XRPA": "MPRA", "XRPB": "MPRB", "XRNA": "MNRA", "XRNB": "MNRB",
        "XLN1": "MNL1", "XLN2": "MNL2", "XLP1": "MPL1", "XLP2": "MPL2", "XFP": "MPF", "XFN": "MNF",
        "XON": "MNO", "XOP": "MPO"}),
    "fcs_th22_1": ("static", {
        "XSA": "MNSA", "XSB": "MNSB", "XRA": "MPRA", "XRB": "MPRB", "XHNA": "MNHA", "XHNZA": "MNHZA",
        "XHNB": "MNHB", "XHNZB": "MNHZB", "XHPA": "MPHA", "XHPZA": "MPHZA", "XHPB": "MPHB",
        "XHPZB": "MPHZB", "XON": "MNO", "XOP": "MPO"}),
}
ALIAS = {"zn": "z", "zp": "z", "zk0": "z", "zk1": "z", "nf": "n1", "xn": "x", "xp": "x"}


@pytest.mark.parametrize("cell", sorted(NAMES))
def test_schematic_has_chosen_sizes(cell):
    gate, names = NAMES[cell]
    devices = cdl.devices(cell)
    assert sorted(names.values()) == sorted(devices)
    chosen = sizing.CHOSEN[gate]
    for name, drain, gate_net, source, bulk, kind, key in sizing.GATES[gate]["devices"]:
        device = devices[names[name]]
        size = chosen[key]
        width, length = size if isinstance(size, tuple) else (size, sizing.LENGTH)
        assert (device.w, device.l) == (pytest.approx(width), pytest.approx(length)), name
        assert device.gate.lower() == ALIAS.get(gate_net, gate_net), name
        assert device.model.endswith(f"_{kind}mos"), name


@pytest.mark.parametrize("cell", sorted(NAMES))
def test_schematic_series_order(cell):
    """Drain and source nets agree, up to a renaming of the inner stack nodes."""
    gate, names = NAMES[cell]
    devices = cdl.devices(cell)
    known = {"vdd", "vss", "a", "b", "z", "n", "n1", "n2", "x"}
    rename = {}
    for name, drain, gate_net, source, bulk, kind, key in sizing.GATES[gate]["devices"]:
        device = devices[names[name]]
        theirs = [device.drain.lower(), device.source.lower()]
        inner = []
        for node in (ALIAS.get(drain, drain), ALIAS.get(source, source)):
            if node in known:
                assert node in theirs, f"{name}: {node} is not a terminal of {device.name}"
                theirs.remove(node)
            else:
                inner.append(node)
        for node, other in zip(inner, theirs):
            assert other not in known, f"{name}: {node} meets {other}"
            assert rename.setdefault(node, other) == other, f"{name}: {node} is {rename[node]} elsewhere"
    assert len(set(rename.values())) == len(rename)
