import pytest

from flightcells.cdl import Device
from flightcells.rules import RuleError
from flightcells.template import Template, fingers


@pytest.fixture
def template(table_rules):
    return Template(table_rules)


def device(name, w, model="sg13_lv_nmos"):
    return Device(name, "D", "G", "S", "VSS", model, w, 0.13)


@pytest.mark.parametrize("kind, w, count, width", [
    ("n", 0.74, 1, 0.74),
    ("n", 0.75, 2, 0.375),
    ("n", 1.48, 2, 0.74),
    ("n", 1.50, 3, 0.50),
    ("p", 1.12, 1, 1.12),
    ("p", 1.13, 2, 0.565),
    ("p", 1.48, 2, 0.74),
])
def test_fewest_equal_fingers_that_fit_the_band(template, kind, w, count, width):
    gates = fingers(template, kind, device("MA", w), row=2, bar="A")
    assert len(gates) == count
    assert all(gate.w == pytest.approx(width) for gate in gates)
    assert sum(gate.w for gate in gates) == pytest.approx(w)
    assert all((gate.net, gate.l, gate.row, gate.bar) == ("G", 0.13, 2, "A") for gate in gates)


def test_finger_names(template):
    assert [gate.name for gate in fingers(template, "n", device("MNSA", 0.74))] == ["MNSA"]
    assert [gate.name for gate in fingers(template, "n", device("MNSA", 1.48))] == ["MNSA.1", "MNSA.2"]


# 0.745 um in two fingers is 0.3725 um and 1.49 um in three is 0.4967 um,
# both off the 5 nm grid
@pytest.mark.parametrize("w", [0.745, 1.49])
def test_split_off_the_grid_refused(template, w):
    with pytest.raises(RuleError, match="does not split"):
        fingers(template, "n", device("MA", w))


def test_unknown_band_refused(template):
    with pytest.raises(RuleError, match="neither n nor p"):
        fingers(template, "x", device("MA", 0.74))
