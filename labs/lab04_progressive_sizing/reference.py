"""Lab 4 reference cells: NAND4 with a uniform pull-down and a progressively sized one
(widths: zalabs.cells.NAND4_WIDTHS, from Y down to VSS)."""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells
from zalabs.cellgen import Netlist
from zalabs.cells import NAND4_WIDTHS as WIDTHS, WP, nand_netlist

ORDER = ["A", "B", "C", "D"]  # series stack from Y down to VSS
CELLS = list(WIDTHS)


def netlists() -> dict[str, Netlist]:
    return {n: nand_netlist(n, ORDER, w, WP) for n, w in WIDTHS.items()}


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
