"""Lab 3 reference cells: OUT = !(D + A.(B + C)) with the pull-up sized shortest-path-first
(za_aoi_spf_1) and worst-path-first (za_aoi_wpf_1); the same pull-down for both.

The units and unit counts (see TASK.md) are the library's: zalabs.cells AOI_UNIT_P/N,
AOI_UNITS_N/P.
"""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import build_cells
from zalabs.cellgen import Netlist
from zalabs.cells import AOI_UNIT_N as UNIT_N, AOI_UNIT_P as UNIT_P  # noqa: F401
from zalabs.cells import AOI_UNITS_N as UNITS_N, AOI_UNITS_P as UNITS_P  # noqa: F401
from zalabs.cells import aoi_netlist, aoi_widths as widths

CELLS = ["za_aoi_spf_1", "za_aoi_wpf_1"]


def netlists() -> dict[str, Netlist]:
    return {n: aoi_netlist(n, *widths(n)) for n in UNITS_P}


def build(out: Path, devices: Path) -> list[str]:
    return build_cells(CELLS, out, devices)
