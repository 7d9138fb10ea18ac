"""No kit look-alikes: XOR of Activ, GatPoly and Metal1 against every kit cell of the same width."""
from __future__ import annotations

import functools
from pathlib import Path

import klayout.db as kdb

from .checks.gdsin import pr_boundary
from .checks.report import Check
from .tech import STD_GDS, kit_path, layer

LAYERS = ("Activ", "GatPoly", "Metal1")
# The four placements of a cell in a row, as transformations inside its own boundary box.
ORIENTS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}


def _regions(ly: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, dict[str, kdb.Region]]:
    bnd = pr_boundary(cell)
    return bnd, {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*layer(n)))).merged() for n in LAYERS}


@functools.cache
def _kit() -> dict[int, list[tuple[str, dict[str, kdb.Region]]]]:
    """Kit cells by width (dbu), each with its layers."""
    ly = kdb.Layout()
    ly.read(str(kit_path(STD_GDS)))
    out: dict[int, list] = {}
    for cell in ly.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        bnd, regs = _regions(ly, cell)
        if bnd.empty():
            continue
        out.setdefault(bnd.width(), []).append((cell.name, regs))
    return out


def _oriented(regs: dict[str, kdb.Region], width: int, height: int, orient: str) -> dict[str, kdb.Region]:
    mx, my = ORIENTS[orient]
    t = kdb.Trans(kdb.Trans.M90 if mx and not my else kdb.Trans.M0 if my and not mx
                  else kdb.Trans.R180 if mx and my else kdb.Trans.R0,
                  kdb.Vector(width if mx else 0, height if my else 0))
    return {n: r.transformed(t) for n, r in regs.items()}


def lookalike_check(gds: Path, name: str) -> Check:
    ly = kdb.Layout()
    ly.read(str(gds))
    bnd, ours = _regions(ly, ly.cell(name))
    kits = _kit().get(bnd.width(), [])
    equal, compared = [], 0
    for kname, kregs in kits:
        for orient in ORIENTS:
            theirs = _oriented(kregs, bnd.width(), bnd.height(), orient)
            compared += 1
            if all((ours[n] ^ theirs[n]).is_empty() for n in LAYERS):
                equal.append(f"{kname} ({orient}): Activ, GatPoly and Metal1 identical")
    ev = equal or [f"differs from all {len(kits)} kit cells {bnd.width() / 1000:.2f} um wide "
                   f"in every orientation ({compared} XORs of {', '.join(LAYERS)})"]
    return Check("KIT.lookalike", "no kit cell of the same width has the same Activ, GatPoly and Metal1",
                 len(equal), 0, not equal, ev)
