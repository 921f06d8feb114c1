"""Writes build/gds/CELL.gds for every cell script."""

import sys
from pathlib import Path

from . import rules as rule_table
from .cells import CELLS


def main(argv):
    out = Path(argv[0]) if argv else Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    rules = rule_table.load()
    names = argv[1:] or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"no layout script for {name}")
        canvas = CELLS[name](rules)
        canvas.write(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
