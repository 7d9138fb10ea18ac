"""Sizes read from the kit's LEF files at run time (site, routing grid, rails)."""
from __future__ import annotations

import functools
import re

from zalabs.tech import STD_LEF, TECH_LEF, SetupError, kit_path


@functools.cache
def _text(rel: str) -> str:
    return kit_path(rel).read_text()


def _block(rel: str, kind: str, name: str) -> str | None:
    """The text between `KIND name` and `END name` in a kit LEF, or None."""
    m = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                  _text(rel), re.M | re.S)
    return m.group(1) if m else None


@functools.cache
def site_size(site: str = "CoreSite") -> tuple[float, float, str]:
    """(width, height, file) of a SITE in um.

    The kit defines CoreSite in the cell LEF (sg13g2_stdcell.lef), not in
    sg13g2_tech.lef: both are searched, tech LEF first.
    """
    for rel in (TECH_LEF, STD_LEF):
        body = _block(rel, "SITE", site)
        if body is None:
            continue
        m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
        if m:
            return float(m.group(1)), float(m.group(2)), rel
    raise SetupError(f"SITE {site} with a SIZE not found in the kit's {TECH_LEF} or {STD_LEF}")


@functools.cache
def routing_layer(name: str) -> dict:
    """DIRECTION, PITCH and OFFSET (um) of a routing LAYER in the kit tech LEF."""
    body = _block(TECH_LEF, "LAYER", name)
    if body is None:
        raise SetupError(f"LAYER {name} not in the kit's {TECH_LEF}")
    direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", body)
    pitch = re.search(r"\bPITCH\s+([\d.]+)", body)
    offset = re.search(r"\bOFFSET\s+([\d.]+)", body)
    if not (direction and pitch):
        raise SetupError(f"LAYER {name} in the kit's {TECH_LEF} has no DIRECTION/PITCH")
    return {
        "direction": direction.group(1).upper(),
        "pitch": float(pitch.group(1)),
        "offset": float(offset.group(1)) if offset else 0.0,
    }


@functools.cache
def macro_pin_rects(macro: str, pin: str, lef_layer: str = "Metal1") -> tuple[float, list[tuple[float, ...]]]:
    """(macro width, [(x0, y0, x1, y1), ...] of PIN on lef_layer) from the kit cell LEF."""
    body = _block(STD_LEF, "MACRO", macro)
    if body is None:
        raise SetupError(f"MACRO {macro} not in the kit's {STD_LEF}")
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    pbody = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", body, re.M | re.S)
    if not (size and pbody):
        raise SetupError(f"MACRO {macro} in the kit's {STD_LEF} has no SIZE or PIN {pin}")
    rects: list[tuple[float, ...]] = []
    current = None
    for line in pbody.group(1).splitlines():
        m = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
        if m:
            current = m.group(1)
            continue
        m = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", line)
        if m and current == lef_layer:
            rects.append(tuple(float(v) for v in m.groups()))
    return float(size.group(1)), rects


RAIL_REFERENCE = "sg13g2_inv_1"  # the kit cell whose LEF rails define the convention


@functools.cache
def rail_width(macro: str = RAIL_REFERENCE) -> float:
    """Metal1 rail width: the full-cell-width RECT of the kit cell's VDD and VSS pins."""
    widths = set()
    for pin in ("VDD", "VSS"):
        w, rects = macro_pin_rects(macro, pin)
        full = [r for r in rects if abs(r[0]) < 1e-9 and abs(r[2] - w) < 1e-9]
        if len(full) != 1:
            raise SetupError(f"{macro} {pin} in the kit LEF has no single full-width Metal1 rail")
        widths.add(round(full[0][3] - full[0][1], 6))
    if len(widths) != 1:
        raise SetupError(f"{macro} VDD and VSS rails differ in width in the kit LEF: {sorted(widths)}")
    return widths.pop()


@functools.cache
def macro_size(macro: str) -> tuple[float, float]:
    """(width, height) of a kit cell from its LEF MACRO SIZE."""
    body = _block(STD_LEF, "MACRO", macro)
    m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body or "")
    if not m:
        raise SetupError(f"MACRO {macro} with a SIZE not in the kit's {STD_LEF}")
    return float(m.group(1)), float(m.group(2))
