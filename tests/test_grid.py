import pytest

from flightcells import grid

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/a_typ.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["lib/a_slow.lib"]
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_locked_corners():
    assert [(c.name, c.process, c.vdd, c.temp) for c in grid.corners()] == [
        ("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.08, 125.0)]
    assert grid.corner("ss").library_name == "flightcells_slow_1p08V_125C"


def test_corners_in_file_order(tmp_path):
    path = limits(tmp_path, LIMITS)
    assert [c.name for c in grid.corners(path)] == ["tt", "ss"]
    assert grid.corner("tt", path).lib == "lib/a_typ.lib"


def test_stated_point_on_the_grid():
    assert grid.STATED_TRANSITION_NS in grid.TRANSITIONS_NS
    assert grid.STATED_LOAD_PF in grid.LOADS_PF


def test_grid_within_kit_ranges():
    assert min(grid.TRANSITIONS_NS) >= 0.0186 and max(grid.TRANSITIONS_NS) <= 2.5074
    assert min(grid.LOADS_PF) >= 0.001 and max(grid.LOADS_PF) <= 0.3
    assert list(grid.TRANSITIONS_NS) == sorted(grid.TRANSITIONS_NS)
    assert list(grid.LOADS_PF) == sorted(grid.LOADS_PF)


@pytest.mark.parametrize("old, new, message", [
    ('lib = ["lib/a_slow.lib"]', 'lib = ["lib/a.lib", "lib/b.lib"]', "not one Liberty file"),
    ('lib = ["lib/a_slow.lib"]', 'lib = "lib/a_slow.lib"', "not one Liberty file"),
    ("vdd = 1.08", 'vdd = "high"', "lacks or garbles"),
    ("vdd = 1.08\n", "", "lacks or garbles"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    assert LIMITS.count(old) == 1
    with pytest.raises(grid.GridError, match=message):
        grid.corners(limits(tmp_path, LIMITS.replace(old, new)))


@pytest.mark.parametrize("text", ["", "kind = 'cells'\n", "[[corner]\n"])
def test_no_corner_fails(tmp_path, text):
    with pytest.raises(grid.GridError, match="names no corner|can't read"):
        grid.corners(limits(tmp_path, text))


def test_missing_or_unreadable_limits_fail(tmp_path):
    with pytest.raises(grid.GridError, match="can't read"):
        grid.corners(tmp_path / "none.toml")
    path = tmp_path / "latin.toml"
    path.write_bytes(b"name = '\xff'\n")
    with pytest.raises(grid.GridError, match="can't read"):
        grid.corners(path)


def test_unknown_corner_fails():
    with pytest.raises(grid.GridError, match="no corner named 'ff'"):
        grid.corner("ff")


# the corner of a bench command under signoff

def signoff_environ(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* sf_m40\n")
    environ = {"SIGNOFF_CORNER": "sf_m40", "SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_TEMP": "-40", "SIGNOFF_HEADER": str(header)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_signoff_corner(tmp_path):
    corner = grid.signoff_corner(signoff_environ(tmp_path))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("sf_m40", "sf", 1.08, -40.0)
    assert corner.bench == grid.BenchCorner("mos_sf", 1.08, -40.0)


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER unset"),
    ({"SIGNOFF_PROCESS": "nokit"}, "not one of"),
    ({"SIGNOFF_VDD": "1.08V"}, "not a number"),
    ({"SIGNOFF_VDD": "3.3"}, "outside"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "missing"),
])
def test_signoff_corner_refuses(tmp_path, changes, words):
    with pytest.raises(grid.GridError, match=words):
        grid.signoff_corner(signoff_environ(tmp_path, **changes))
