"""Sizing rules graded from the LVS-extracted devices (W, L per transistor)."""
from __future__ import annotations

from collections import Counter

from .cellgen import Netlist
from .checks.report import Check
from .magicgen import Device

GRID = 0.005  # um: widths are compared on the kit's manufacturing grid (rule 'grid')


def _key(model: str, w: float, l: float) -> tuple[str, float, float]:
    return model, round(round(w / GRID) * GRID, 3), round(round(l / GRID) * GRID, 3)


def exact_sizes(expected: Netlist, devices) -> Check:
    """Every transistor's (type, W, L) as the TASK table gives it, none missing, none extra."""
    want = Counter(_key(Device(f.kind, f.w, f.l).model, f.w, f.l) for f in expected.fets)
    got = Counter(_key(d.model, d.w or 0.0, d.l or 0.0) for d in devices)
    ev = []
    for k in sorted(set(want) | set(got)):
        if want[k] != got[k]:
            ev.append(f"{k[0]} W={k[1]:.3f} L={k[2]:.3f}: expected {want[k]}, found {got[k]}")
    if not ev:
        ev = [f"{m} W={w:.3f} L={l:.3f} x{n}" for (m, w, l), n in sorted(got.items())]
    return Check("SIZE", "transistor W/L as the TASK sizing table", sum(got.values()),
                 f"{sum(want.values())} as table", not any(want[k] != got[k] for k in set(want) | set(got)), ev)
