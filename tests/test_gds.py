import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of the package, the rule table and the schematics, free to edit."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the GDS writer can't be run"
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "flightcells", copy / "flightcells", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("rules", "cdl"):
        shutil.copytree(ROOT / name, copy / name)
    (tmp_path / "work").mkdir()
    return copy


def run(project, *args, env=None):
    env = dict(os.environ if env is None else env, PYTHONPATH=str(project))
    return subprocess.run([sys.executable, "-m", "flightcells.gds", *args], cwd=project.parent / "work",
                          env=env, capture_output=True, text=True)


def failure(result):
    """The one line that a failed run prints."""
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("gds: ")
    return lines[0]


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path.name} exactly once"
    path.write_text(text.replace(old, new))


def test_copy_is_imported(project):
    env = dict(os.environ, PYTHONPATH=str(project))
    result = subprocess.run([sys.executable, "-c", "import flightcells; print(flightcells.__file__)"],
                            cwd=project.parent / "work", env=env, capture_output=True, text=True, check=True)
    assert Path(result.stdout.strip()).parent == project / "flightcells"


# normal run

def test_writes_named_cells(project):
    result = run(project, "gds", "fc_inv_1", "fc_fill_1")
    assert result.returncode == 0, result.stderr
    out = project.parent / "work" / "gds"
    assert sorted(path.name for path in out.iterdir()) == ["fc_fill_1.gds", "fc_inv_1.gds"]
    assert result.stdout.splitlines() == ["wrote gds/fc_inv_1.gds", "wrote gds/fc_fill_1.gds"]


def test_failing_cell_leaves_earlier_set(project):
    assert run(project, "gds", "fc_fill_1", "fc_inv_1").returncode == 0
    out = project.parent / "work" / "gds"
    before = {path.name: path.stat() for path in out.iterdir()}

    edit(project / "cdl" / "fc_inv_1.cdl", "w=0.74u", "w=wide")
    assert "fc_inv_1.cdl" in failure(run(project, "gds", "fc_fill_1", "fc_inv_1"))
    after = {path.name: path.stat() for path in out.iterdir()}
    assert sorted(after) == sorted(before)
    for name, stat in before.items():
        assert (after[name].st_ino, after[name].st_mtime_ns) == (stat.st_ino, stat.st_mtime_ns), name


# the rule table

def test_pdk_root_unset(project):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    line = failure(run(project, "gds", env=env))
    assert line == "gds: PDK_ROOT is not set, so the kit's rule values can't be read"
    assert not (project.parent / "work" / "gds").exists()


def test_pmos_band_too_small(project):
    edit(project / "rules" / "sg13g2.toml", '"ring.gap" = 0.40', '"ring.gap" = 0.45')
    line = failure(run(project, "gds"))
    assert "for the PMOS band, under pmos_width 1.12" in line
    assert not (project.parent / "work" / "gds" / "fc_fill_1.gds").exists()


def test_missing_kit_rule(project):
    edit(project / "rules" / "sg13g2.toml", '"M1.b" = { min = 0.18 }\n', "")
    assert failure(run(project, "gds")) == "gds: rule table has no kit rule 'M1.b'"


def test_table_not_utf8(project):
    table = project / "rules" / "sg13g2.toml"
    table.write_bytes(table.read_bytes().replace(b"Lengths in um.", b"Lengths in \xb5m."))
    line = failure(run(project, "gds"))
    assert f"the rule table {table} is not UTF-8 text" in line


# schematics, cells and the output folder

def test_missing_schematic(project):
    (project / "cdl" / "fc_inv_1.cdl").unlink()
    line = failure(run(project, "gds", "fc_inv_1"))
    assert line.startswith("gds: fc_inv_1: ")
    assert "fc_inv_1.cdl" in line


def test_garbled_schematic(project):
    edit(project / "cdl" / "fc_inv_1.cdl", "w=1.12u", "w=1.12q")
    line = failure(run(project, "gds", "fc_inv_1"))
    assert line.startswith("gds: fc_inv_1: ")
    assert "fc_inv_1.cdl" in line


def test_unknown_cell(project):
    assert failure(run(project, "gds", "fc_th99_1")) == "gds: no layout script for fc_th99_1"


def test_output_folder_is_a_file(project):
    (project.parent / "work" / "gds").write_text("")
    assert "can't write to the folder gds" in failure(run(project, "gds", "fc_inv_1"))
