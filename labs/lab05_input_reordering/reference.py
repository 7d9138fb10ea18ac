"""Lab 5 reference cells: one NAND3 laid out twice, the critical input A next to Y or next to VSS."""
from __future__ import annotations

from pathlib import Path

from zalabs.cellgen import Netlist
from zalabs.cells import nand, nand_netlist

WN, WP = 0.74, 1.12  # kit baseline widths, all transistors
CRITICAL = "A"
ORDERS = {  # series stack from Y down to VSS
    "za_nand3_cout_1": ["A", "B", "C"],
    "za_nand3_crail_1": ["C", "B", "A"],
}


def netlists() -> dict[str, Netlist]:
    return {n: nand_netlist(n, o, [WN] * 3, WP) for n, o in ORDERS.items()}


def build(out: Path, devices: Path) -> dict[str, Netlist]:
    return {n: nand(out, devices, n, o, [WN] * 3, WP) for n, o in ORDERS.items()}
