import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flightcells import rules  # noqa: E402


@pytest.fixture(scope="session")
def table_text():
    return rules.TABLE.read_text()


@pytest.fixture(scope="session")
def own_reference(table_text):
    """The table's own kit values as the document, so tests run without the kit."""
    kit = tomllib.loads(table_text)["kit"]
    return {name: next(iter(entry.values())) for name, entry in kit.items()}


@pytest.fixture(scope="session")
def table_rules(table_text, own_reference):
    return rules.parse(table_text, own_reference)


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory, table_rules):
    """Every library cell drawn by its layout script."""
    from flightcells import library
    from flightcells.cells import CELLS

    folder = tmp_path_factory.mktemp("gds")
    for cell in library.CELLS:
        assert cell.name in CELLS, f"{cell.name} has no layout script"
        CELLS[cell.name](table_rules).write(folder / f"{cell.name}.gds")
    return folder
