"""Layout scripts, one module per cell family."""

from . import fill, inv, th22

CELLS = {}
for module in (inv, fill, th22):
    CELLS.update(module.CELLS)
