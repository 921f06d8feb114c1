"""Writes build/gds/CELL.gds for every cell script."""

import shutil
import sys
import tempfile
from pathlib import Path

from . import cdl
from . import rules as rule_table
from .cells import CELLS


def write_cell(name, rules, path):
    try:
        canvas = CELLS[name](rules)
    except (rule_table.RuleError, cdl.CdlError) as error:
        raise SystemExit(f"gds: {name}: {error}")
    try:
        canvas.write(path)
    except rule_table.RuleError as error:
        raise SystemExit(f"gds: {name}: {error}")
    except RuntimeError as error:
        raise SystemExit(f"gds: {name}: can't write the GDS: {error}")


def main(argv):
    out = Path(argv[0]) if argv else Path("build/gds")
    names = argv[1:] or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"gds: no layout script for {name}")
    try:
        rules = rule_table.load()
    except rule_table.RuleError as error:
        raise SystemExit(f"gds: {error}")
    try:
        out.mkdir(parents=True, exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix=".gds-", dir=out))
    except OSError as error:
        raise SystemExit(f"gds: can't write to the folder {out}: {error}")

    # every cell goes to a scratch folder first and is moved only once all
    # of them are written, so a failing cell leaves the earlier GDS set untouched
    try:
        for name in names:
            write_cell(name, rules, scratch / f"{name}.gds")
        for name in names:
            try:
                (scratch / f"{name}.gds").replace(out / f"{name}.gds")
            except OSError as error:
                raise SystemExit(f"gds: can't write {out / name}.gds: {error}")
            print(f"wrote {out / name}.gds")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


if __name__ == "__main__":
    main(sys.argv[1:])
