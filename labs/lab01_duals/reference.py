"""Lab 1 reference cells: za_inv_1, and za_nand2_1 / za_nor2_1 built as duals.

The generators (netlist first: pull-down from the complement of the function, pull-up as its
series/parallel dual; then the layout in named steps) are zalabs.cells.inv and .gate2.
"""
from __future__ import annotations

from pathlib import Path

from zalabs.cellgen import Netlist
from zalabs.cells import gate2, gate2_netlist, inv, inv_netlist  # noqa: F401  (the lab's cells)


def build(out: Path, devices: Path) -> dict[str, Netlist]:
    """Every reference cell of the lab, GDS into out."""
    return {n.name: n for n in (inv(out, devices), gate2("nand", out, devices), gate2("nor", out, devices))}
