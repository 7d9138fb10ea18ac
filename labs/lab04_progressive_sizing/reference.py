"""Lab 4 reference cells: NAND4 with a uniform pull-down and a progressively sized one."""
from __future__ import annotations

from pathlib import Path

from zalabs.cellgen import Netlist
from zalabs.cells import nand, nand_netlist

WP = 1.12
ORDER = ["A", "B", "C", "D"]  # series stack from Y down to VSS
# NMOS widths from Y to VSS (um). Uniform: the kit baseline. Progressive: the FET next to Y
# keeps the baseline, each one nearer VSS 0.07 um wider, up to what one NMOS finger of the
# template allows (WN_MAX 0.96).
WIDTHS = {
    "za_nand4_1": [0.74, 0.74, 0.74, 0.74],
    "za_nand4ps_1": [0.74, 0.81, 0.88, 0.95],
}


def netlists() -> dict[str, Netlist]:
    return {n: nand_netlist(n, ORDER, w, WP) for n, w in WIDTHS.items()}


def build(out: Path, devices: Path) -> dict[str, Netlist]:
    return {n: nand(out, devices, n, ORDER, w, WP) for n, w in WIDTHS.items()}
