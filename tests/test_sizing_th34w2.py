"""The proposed TH34w2's sizing benches: its netlists, held states and verdicts."""

import dataclasses
import importlib.util
import sys

import pytest

from flightcells import cdl

sys.path.insert(0, str(cdl.ROOT / "sizing"))
SPEC = importlib.util.spec_from_file_location("th34w2_sizing", cdl.ROOT / "sizing" / "th34w2.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def names(lines):
    return {line.split()[0][1:] for line in lines if line.startswith("X")}


def test_netlist_is_the_schematic():
    devices = cdl.devices("fc_th34w2_1")
    lines = sizing.netlist()
    assert names(lines) == set(devices)
    line = next(line for line in lines if line.startswith("XMNS4D "))
    assert line.split()[1:6] == ["N1", "D", "X4", "VSS", "sg13_lv_nmos"]


@pytest.mark.parametrize("chains, dropped", [(3, set()), (2, {"MNS6D", "MNS6C", "MNS6B"}),
                                             (1, {"MNS5D", "MNS5C", "MNS5B", "MNS6D", "MNS6C", "MNS6B"})])
def test_chains_keep_the_first_ones(chains, dropped):
    assert set(cdl.devices("fc_th34w2_1")) - names(sizing.netlist({"chains": chains})) == dropped


def test_reset_sweep_resizes_the_stack_alone():
    lines = sizing.netlist({"reset_p": 2.24})
    wide = {line.split()[0][1:] for line in lines if " w=2.24u " in line}
    assert wide == {"MPRA", "MPRB", "MPRC", "MPRD"}


def test_cut_moves_the_feedback_drains():
    lines = {line.split()[0][1:]: line.split() for line in sizing.netlist(cut=True)}
    assert lines["MNF"][1] == "NF" and lines["MPF"][1] == "NF"
    assert all(words[1] != "NF" for name, words in lines.items() if name not in ("MNF", "MPF"))


def test_cut_refuses_a_keeper_off_n1(monkeypatch):
    devices = dict(cdl.devices("fc_th34w2_1"))
    devices["MPF"] = dataclasses.replace(devices["MPF"], drain="N3")
    monkeypatch.setattr(sizing.th22, "schematic", lambda gate, path=None: devices)
    with pytest.raises(sizing.CheckFailed):
        sizing.netlist(cut=True)


def test_held_states_stop_short_of_the_threshold():
    assert not sizing.sets(("b", "c")) and not sizing.sets(("a",))
    assert sizing.sets(("a", "b")) and sizing.sets(("b", "c", "d"))
    assert len(sizing.PARTIAL) == 7 and all(not sizing.sets(subset) for subset in sizing.PARTIAL)
    assert sizing.REARM == [("a",), ("b", "c"), ("b", "d"), ("c", "d")]
    assert len(sizing.HELD) == 14


@pytest.mark.parametrize("z_delay, x_delay, verdict", [
    (1e-9, 0.5e-9, "pass"), (0.5e-9, 1e-9, "pass"),
    (1.001e-9, 0.5e-9, "FAIL"), (0.5e-9, 1.001e-9, "FAIL"),
])
def test_fight_limit_holds_for_z_and_x(z_delay, x_delay, verdict):
    assert sizing.fight_text((z_delay, x_delay)).endswith(verdict)


def test_fight_failed_run():
    assert sizing.fight_text(sizing.CheckFailed("no crossing")) == "FAIL"


@pytest.mark.parametrize("values, verdict", [
    ([(5e-6, "="), (9e-6, "=")], "pass"),
    ([(9e-6, "="), (5e-6, "=")], "pass"),
    ([(4.99e-6, "="), (9e-6, "=")], "FAIL"),
    ([(9e-6, "="), (4.99e-6, "=")], "FAIL"),
    ([(1e-7, "<"), (9e-6, "=")], "FAIL"),
    ([(3e-3, ">"), (9e-6, "=")], "pass"),
    ([(9e-6, "="), sizing.CheckFailed("not reached")], "FAIL"),
])
def test_hold_verdict(values, verdict):
    assert sizing.hold_verdict(values) == verdict


class FakeSpice:
    """Answers each contention run with the next of the given delays after the last input."""

    def __init__(self, delays):
        self.delays = list(delays)

    def run(self, folder, deck):
        return deck

    def figures(self, output, names):
        z_delay, x_delay = self.delays.pop(0)
        return {"tlast": 1e-9, "tz": 1e-9 + z_delay, "tx": 1e-9 + x_delay}


@pytest.mark.parametrize("delays", [[(3e-10, 1e-10), (1e-10, 2e-10)], [(1e-10, 2e-10), (3e-10, 1e-10)]])
def test_contention_takes_the_slowest_last_input(monkeypatch, tmp_path, delays):
    monkeypatch.setattr(sizing, "ngspice", FakeSpice(delays))
    assert sizing.contention({}, "sf_m40", ("a", "b"), tmp_path) == pytest.approx((3e-10, 2e-10))
