"""Layout scripts, one module per cell family."""

from . import fill, inv

CELLS = {}
for module in (inv, fill):
    CELLS.update(module.CELLS)
