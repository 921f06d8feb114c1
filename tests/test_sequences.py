import itertools
import math
import tomllib
from pathlib import Path

import pytest

from flightcells import library, sequences
from flightcells.library import threshold_gate

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "signoff" / "sequences.vectors.toml"


@pytest.mark.parametrize("gate, count", [("th22", 4), ("th23", 15), ("th34w2", 64), ("th44", 64), ("th12", 4)])
def test_cycle_counts(gate, count):
    assert len(sequences.cycles(threshold_gate(gate, "static"))) == count


@pytest.mark.parametrize("gate", ["th22", "th23", "th34w2"])
def test_every_order_of_every_subset(gate):
    cell = threshold_gate(gate, "proposed")
    found = sequences.cycles(cell)
    arrivals = sorted(arrival for arrival, _ in found)
    departures = sorted(departure for _, departure in found)
    wanted = sorted(order for size in range(1, len(cell.inputs) + 1)
                    for subset in itertools.combinations(cell.inputs, size)
                    for order in itertools.permutations(subset))
    assert arrivals == wanted
    assert departures == wanted
    for arrival, departure in found:
        assert sorted(arrival) == sorted(departure)


def test_departure_not_always_the_arrival_order():
    found = sequences.cycles(threshold_gate("th23", "static"))
    assert any(arrival == departure for arrival, departure in found if len(arrival) > 1) is False
    assert any(arrival == departure[::-1] for arrival, departure in found if len(arrival) > 1)


def test_steps_raise_then_lower_one_pin_at_a_time():
    cell = threshold_gate("th23", "static")
    assert sequences.steps(cell, ("C", "A"), ("A", "C")) == [
        "A=0 B=0 C=1", "A=1 B=0 C=1", "A=0 B=0 C=1", "A=0 B=0 C=0"]


def test_vectors_start_at_null_and_return_to_it():
    cell = threshold_gate("th34w2", "static")
    found = sequences.vectors(cell)
    assert found[0] == "A=0 B=0 C=0 D=0"
    assert len(found) == 1 + sum(2 * len(arrival) for arrival, _ in sequences.cycles(cell))
    null = [k for k, vector in enumerate(found) if vector == found[0]]
    assert len(null) == 1 + 64


def test_not_a_threshold_gate_refused():
    with pytest.raises(sequences.SequenceError, match="not a threshold gate"):
        sequences.cycles(library.cell("fc_inv_1"))


def test_unknown_gate_refused():
    with pytest.raises(KeyError, match="unknown threshold gate"):
        threshold_gate("th35", "static")


@pytest.mark.parametrize("weights", [{"E": 2}, {"A": 0}, {"A": 1.5}])
def test_weight_written_wrongly_refused(monkeypatch, weights):
    monkeypatch.setitem(library.GATES, "th34w2", (3, ("A", "B", "C", "D"), weights))
    with pytest.raises(ValueError, match="not a whole number on an input"):
        threshold_gate("th34w2", "static")


def test_committed_vectors_are_current():
    text = sequences.toml(library.CELLS, sequences.main_config())
    assert COMMITTED.read_text() == text, "signoff/sequences.vectors.toml is stale, run make sequences"
    data = tomllib.loads(text)
    names = [entry["name"] for entry in data["cell"]]
    assert names == [cell.name for cell in library.CELLS if cell.kind == "threshold"]


def test_step_times_copied_from_the_main_configuration():
    data = sequences.main_config()
    times = {entry["name"]: entry["step_ns"] for entry in data["cell"] if "step_ns" in entry}
    generated = tomllib.loads(COMMITTED.read_text())
    assert {entry["name"]: entry["step_ns"] for entry in generated["cell"]} == times
    assert generated["library"] == data["library"]


CONFIG = """
[library]
cells = ["fc_th22_1"]
[[cell]]
name = "fc_th22_1"
step_ns = 178000
"""


def config(tmp_path, text):
    path = tmp_path / "flightcells.toml"
    path.write_bytes(text.encode("latin-1"))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("step_ns = 178000", "", "has no step_ns"),
    ("step_ns = 178000", "step_ns = 0", "step_ns of fc_th22_1 is 0"),
    ("step_ns = 178000", 'step_ns = "long"', "step_ns of fc_th22_1"),
    ('cells = ["fc_th22_1"]', 'cells = "fc_th22_1"', "no \\[library\\] with a list"),
    ("[library]", "[libra]", "no \\[library\\] with a list"),
])
def test_garbled_main_configuration_fails(tmp_path, old, new, message):
    path = config(tmp_path, CONFIG.replace(old, new))
    with pytest.raises(sequences.SequenceError, match=message):
        sequences.toml([library.cell("fc_th22_1")], sequences.main_config(path), path)


@pytest.mark.parametrize("text", ["[library\n", "name = '\xff'\n"])
def test_unreadable_main_configuration_fails(tmp_path, text):
    with pytest.raises(sequences.SequenceError, match="can't read"):
        sequences.main_config(config(tmp_path, text))


def test_missing_main_configuration_fails(tmp_path):
    with pytest.raises(sequences.SequenceError, match="can't read"):
        sequences.main_config(tmp_path / "none.toml")


def test_factorial_sum():
    cell = threshold_gate("th44", "static")
    assert len(sequences.cycles(cell)) == sum(math.comb(4, k) * math.factorial(k) for k in range(1, 5))
