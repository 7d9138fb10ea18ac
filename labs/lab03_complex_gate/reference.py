"""Lab 3 reference cells: OUT = !(D + A.(B + C)) with the pull-up sized shortest-path-first
(za_aoi_spf_1) and worst-path-first (za_aoi_wpf_1); the same pull-down for both.

Units (see TASK.md): PMOS unit 0.14 um, the largest for which the SPF stack's 8-unit PMOS fits
one finger of our PMOS row (1.12 um, the kit inverter's PMOS); NMOS unit 0.37 um, half the kit
inverter's NMOS, so the pull-down (D = 1, A = B = C = 2 units) is inverter-equivalent to a
half-size kit inverter.
"""
from __future__ import annotations

from pathlib import Path

from zalabs.cellgen import Netlist
from zalabs.cells import aoi, aoi_netlist

UNIT_P, UNIT_N = 0.14, 0.37
UNITS_N = {"D": 1, "A": 2, "B": 2, "C": 2}
UNITS_P = {
    "za_aoi_spf_1": {"D": 4, "A": 4, "B": 8, "C": 8},   # lecture: total Wp 24
    "za_aoi_wpf_1": {"D": 6, "A": 3, "B": 6, "C": 6},   # lecture: total Wp 21
}


def widths(name: str) -> tuple[dict[str, float], dict[str, float]]:
    wn = {g: round(u * UNIT_N, 3) for g, u in UNITS_N.items()}
    wp = {g: round(u * UNIT_P, 3) for g, u in UNITS_P[name].items()}
    return wn, wp


def netlists() -> dict[str, Netlist]:
    return {n: aoi_netlist(n, *widths(n)) for n in UNITS_P}


def build(out: Path, devices: Path) -> dict[str, Netlist]:
    return {n: aoi(out, devices, n, *widths(n)) for n in UNITS_P}
