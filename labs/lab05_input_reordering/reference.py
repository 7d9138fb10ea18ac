"""Lab 5 reference cells: one NAND3 laid out twice, the critical input A next to Y or next to VSS
(stack orders: zalabs.cells.NAND3_ORDERS)."""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells
from zalabs.cellgen import Netlist
from zalabs.cells import NAND3_ORDERS, WN, WP, nand_netlist

CRITICAL = "A"
ORDERS = {n: list(o) for n, o in NAND3_ORDERS.items()}  # series stack from Y down to VSS
CELLS = list(ORDERS)


def netlists() -> dict[str, Netlist]:
    return {n: nand_netlist(n, o, [WN] * 3, WP) for n, o in ORDERS.items()}


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
