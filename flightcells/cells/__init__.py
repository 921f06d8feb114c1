"""Layout scripts, one module per cell family."""

from . import fill, inv, th22, th23, th34w2

CELLS = {}
for module in (inv, fill, th22, th23, th34w2):
    CELLS.update(module.CELLS)
