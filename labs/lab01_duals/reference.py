"""Lab 1 reference cells: za_inv_1, and za_nand2_1 / za_nor2_1 built as duals.

The generators (netlist first: pull-down from the complement of the function, pull-up as its
series/parallel dual; then the layout in named steps) are zalabs.cells.inv and .gate2; the cells
are the library's (zalabs.catalogue).
"""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells
from zalabs.cells import gate2_netlist, inv_netlist  # noqa: F401  (the lab's netlists)

CELLS = ["za_inv_1", "za_nand2_1", "za_nor2_1"]


def build(out: Path, devices: Path) -> list[str]:
    """Every reference cell of the lab, GDS into out."""
    return build_cells(CELLS, out, devices)
