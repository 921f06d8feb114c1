import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from flightcells import library
from flightcells.cells import CELLS as SCRIPTS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "flightcells.toml"
TEXT = (63, 0)
NAMES = [cell.name for cell in library.CELLS]


def signoff_cells(path=CONFIG):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AssertionError(f"can't read {path}: {error}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list):
        raise AssertionError(f"{path} lists no [library] cells")
    return cells


# one cell list

def test_signoff_lists_the_library():
    assert signoff_cells() == NAMES


def test_every_cell_has_a_layout_script():
    assert sorted(SCRIPTS) == sorted(NAMES)


def test_every_cell_has_a_schematic():
    assert sorted(path.stem for path in (ROOT / "cdl").glob("*.cdl")) == sorted(NAMES)


def test_names_are_unique():
    assert len(set(NAMES)) == len(NAMES)


# storage nodes

@pytest.mark.parametrize("topology, nodes", [("proposed", ("N1", "X")), ("static", ("N", "Z"))])
def test_storage_nodes_by_topology(topology, nodes):
    assert library.threshold_gate("th23", topology).storage == nodes


@pytest.mark.parametrize("cell", library.CELLS, ids=lambda cell: cell.name)
def test_storage_labels_in_drawn_gds(gds_dir, cell):
    layout = db.Layout()
    layout.read(str(gds_dir / f"{cell.name}.gds"))
    top = layout.top_cell()
    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(*TEXT)).each() if shape.is_text())
    assert labels == sorted(cell.storage)


def test_unknown_gate_refused():
    with pytest.raises(KeyError, match="unknown threshold gate"):
        library.threshold_gate("th55", "static")


def test_unknown_cell_refused():
    with pytest.raises(KeyError, match="no cell named"):
        library.cell("fc_nand2_1")


@pytest.mark.parametrize("weight", [True, 0, 1.5, "2"])
def test_weight_not_a_whole_number_refused(monkeypatch, weight):
    monkeypatch.setitem(library.GATES, "th23w2", (2, ("A", "B", "C"), {"A": weight}))
    with pytest.raises(ValueError, match="not a whole number"):
        library.threshold_gate("th23w2", "static")
