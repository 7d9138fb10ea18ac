"""Standard-cell template checks: boundary, height, site width, rails, extent, pins.

Sizes come from the kit: CoreSite from the kit LEF, rail width from the kit cell
LEF's own VDD/VSS rails (kitlef.RAIL_REFERENCE), layers by name from the kit .lyp.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from zalabs import kitlef
from zalabs.checks.gdsin import Pins, box_um, flat_region, flat_texts, pins, pt_um, um
from zalabs.checks.report import Check
from zalabs.tech import dbu, layer

POWER_PINS = ("VSS", "VDD")  # rail at y=0, rail at y=height
# Layers that by the kit convention reach past the cell boundary (wells/implants
# are shared with the neighbours); everything else stays inside.
EXTENT_EXEMPT = ("NWell", "pSD")


@dataclass
class Frame:
    """The cell frame every template check measures against (all in dbu)."""

    boundary: db.Box | None
    site_w: int
    site_h: int
    rail_w: int

    @property
    def width(self) -> int:
        return self.boundary.width() if self.boundary else 0

    @property
    def height(self) -> int:
        return self.boundary.height() if self.boundary else 0


def frame(layout: db.Layout, cell: db.Cell) -> tuple[Frame, list[db.Polygon]]:
    sw, sh, _ = kitlef.site_size()
    polys = list(flat_region(layout, cell, "prBoundary.boundary").each())
    box = polys[0].bbox() if len(polys) == 1 and polys[0].is_box() else None
    return Frame(box, dbu(sw), dbu(sh), dbu(kitlef.rail_width())), polys


def _no_boundary(cid: str, title: str, limit) -> Check:
    return Check(cid, title, "n/a", limit, False, ["no single rectangular prBoundary (189/4): cannot measure"])


def check_boundary(fr: Frame, polys: list[db.Polygon]) -> Check:
    title = "prBoundary: one rectangle with its origin at (0, 0)"
    ln = "/".join(map(str, layer("prBoundary.boundary")))
    if not polys:
        return Check("TPL.boundary", title, "none", "1 box at (0, 0)", False, [f"no shape on prBoundary {ln}"])
    if fr.boundary is None:
        return Check("TPL.boundary", title, f"{len(polys)} shapes", "1 box at (0, 0)", False,
                     [f"prBoundary shape {box_um(p.bbox())}" for p in polys])
    b = fr.boundary
    ok = b.left == 0 and b.bottom == 0
    return Check("TPL.boundary", title, f"({um(b.left)}, {um(b.bottom)})", "(0.000, 0.000)", ok,
                 [f"prBoundary {box_um(b)}"])


def check_height(fr: Frame) -> Check:
    title = "cell height = CoreSite height (kit LEF)"
    limit = float(um(fr.site_h))
    if fr.boundary is None:
        return _no_boundary("TPL.height", title, limit)
    return Check("TPL.height", title, float(um(fr.height)), limit, fr.height == fr.site_h,
                 [f"prBoundary y {um(fr.boundary.bottom)} .. {um(fr.boundary.top)}"])


def check_width(fr: Frame) -> Check:
    title = "cell width a whole number of CoreSites (kit LEF)"
    limit = f"k*{um(fr.site_w)}"
    if fr.boundary is None:
        return _no_boundary("TPL.width", title, limit)
    w = fr.width
    sites, rest = divmod(w, fr.site_w)
    ev = [f"prBoundary x {um(fr.boundary.left)} .. {um(fr.boundary.right)}",
          f"{w / fr.site_w:.3f} sites" + ("" if rest == 0 else f" ({um(rest)} um past {sites} sites)")]
    return Check("TPL.width", title, float(um(w)), limit, w > 0 and rest == 0, ev)


def _uncovered_y(metal: db.Region, strip: db.Box) -> list[tuple[int, int]]:
    """y ranges where a horizontal line across `strip` is not fully inside `metal`.

    Each gap polygon is connected, so its projection on y is exactly its bbox y range.
    """
    gaps = db.Region(strip) - metal
    return sorted((p.bbox().bottom, p.bbox().top) for p in gaps.merged().each())


def covered_band(metal: db.Region, strip: db.Box, y: int) -> tuple[int, int] | None:
    """The y interval around y where metal spans the strip's full width, or None."""
    lo, hi = strip.bottom, strip.top
    for b, t in _uncovered_y(metal, strip):
        if b < y < t or (b == t == y):
            return None
        if t <= y:
            lo = max(lo, t)
        elif b >= y:
            hi = min(hi, b)
    return lo, hi


def check_rail(fr: Frame, m1: db.Region, net: str) -> Check:
    cid = f"TPL.rail.{net}"
    y0 = 0 if net == "VSS" else fr.height
    half = fr.rail_w // 2
    title = f"Metal1 {net} rail along y = {um(y0)}, full width, {um(fr.rail_w)} wide (kit {kitlef.RAIL_REFERENCE} LEF)"
    limit = f"{um(y0 - half)}..{um(y0 + half)}"
    if fr.boundary is None:
        return _no_boundary(cid, title, limit)
    # Look a generous distance either side so a too-wide rail is measured, not clipped.
    strip = db.Box(0, y0 - 4 * fr.rail_w, fr.width, y0 + 4 * fr.rail_w)
    band = covered_band(m1, strip, y0)
    if band is None:
        partial = (m1 & db.Region(db.Box(0, y0 - half, fr.width, y0 + half))).merged()
        ev = [f"no Metal1 spans x 0 .. {um(fr.width)} at y = {um(y0)}"]
        ev += [f"Metal1 only at {box_um(p.bbox())}" for p in list(partial.each())[:4]]
        return Check(cid, title, "missing", limit, False, ev)
    lo, hi = band
    ok = lo <= y0 - half and hi >= y0 + half
    return Check(cid, title, f"{um(lo)}..{um(hi)}", limit, ok,
                 [f"Metal1 spans x 0.000 .. {um(fr.width)} for y {um(lo)} .. {um(hi)}"])


def check_extent(layout: db.Layout, cell: db.Cell, fr: Frame) -> Check:
    title = "geometry inside the boundary (rail zone allowed in y; NWell/pSD exempt)"
    if fr.boundary is None:
        return _no_boundary("TPL.extent", title, "0 outside")
    half = fr.rail_w // 2
    allowed = db.Box(0, -half, fr.width, fr.height + half)
    limit = f"x 0..{um(fr.width)}, y {um(-half)}..{um(fr.height + half)}"
    exempt = {layer(n) for n in EXTENT_EXEMPT}
    ev: list[str] = []
    n_out = 0
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in exempt:
            continue
        it = cell.begin_shapes_rec(li)
        outside = db.Region(it) - db.Region(allowed)
        for p in outside.merged().each():
            n_out += 1
            ev.append(f"{info.layer}/{info.datatype} outside at {box_um(p.bbox())}")
        for t in db.Texts(cell.begin_shapes_rec(li)).each():
            if not allowed.contains(t.position()):
                n_out += 1
                ev.append(f"{info.layer}/{info.datatype} text '{t.string}' outside at {pt_um(t.position())}")
    return Check("TPL.extent", title, n_out, 0, n_out == 0, ev or [f"all within {limit}"])


def check_pin_labels(pm: Pins) -> Check:
    title = "every Metal1.pin shape labelled by one Metal1.text, every label on a pin shape"
    probs = pm.problems()
    ev = probs or [f"{n}: {', '.join(box_um(b) for b in bs)}" for n, bs in sorted(pm.items())]
    return Check("TPL.pins.labels", title, len(probs), 0, not probs, ev)


def check_pin_metal(layout: db.Layout, cell: db.Cell) -> Check:
    title = "Metal1.pin shapes lie on Metal1 drawing"
    pin = flat_region(layout, cell, "Metal1.pin")
    bare = (pin - flat_region(layout, cell, "Metal1")).merged()
    ev = [f"Metal1.pin without Metal1 at {box_um(p.bbox())}" for p in bare.each()]
    return Check("TPL.pins.metal", title, len(ev), 0, not ev, ev or ["all pin shapes on Metal1"])


def check_required(layout: db.Layout, cell: db.Cell, pm: Pins, required: list[str]) -> Check:
    title = "required pins present (Metal1.pin + Metal1.text)"
    missing = [n for n in required if n not in pm]
    ev = [f"missing pin {n}" for n in missing]
    # Common slip: a label on Metal1.label (8/1), which LVS does not read.
    other = {t.string: t.position() for t in flat_texts(layout, cell, "Metal1.label")}
    ev += [f"'{n}' found on Metal1.label {'/'.join(map(str, layer('Metal1.label')))} at {pt_um(other[n])}, "
           f"not on Metal1.text" for n in missing if n in other]
    present = sorted(n for n in pm if n in required)
    return Check("TPL.pins.required", title, ",".join(present) or "none", ",".join(required), not missing,
                 ev or [f"{n} at {box_um(pm[n][0])}" for n in required])


def check_power_labels(fr: Frame, pm: Pins) -> Check:
    title = "VDD/VSS labelled on their rails"
    if fr.boundary is None:
        return _no_boundary("TPL.pins.power", title, "VSS@y=0, VDD@y=H")
    half = fr.rail_w // 2
    ev, ok = [], True
    for net, y0 in (("VSS", 0), ("VDD", fr.height)):
        band = db.Box(0, y0 - half, fr.width, y0 + half)
        pts = pm.labels.get(net, [])
        # The label must name a pin shape and sit on the rail band itself.
        good = [p for p in pts if band.contains(p) and any(b.contains(p) for b in pm.get(net, []))]
        if good:
            ev.append(f"{net} label at {pt_um(good[0])} on the rail y {um(y0 - half)}..{um(y0 + half)}")
        else:
            ok = False
            where = ", ".join(pt_um(p) for p in pts) or "nowhere"
            ev.append(f"{net}: no label on a Metal1.pin shape within the rail {box_um(band)} (labels: {where})")
    return Check("TPL.pins.power", title, "ok" if ok else "missing", "VSS@y=0, VDD@y=H", ok, ev)


def template_checks(layout: db.Layout, cell: db.Cell, required_pins: list[str] | tuple[str, ...] = ()) -> list[Check]:
    """All template checks, one Check each, in a fixed order."""
    fr, polys = frame(layout, cell)
    m1 = flat_region(layout, cell, "Metal1")
    pm = pins(layout, cell)
    required = list(dict.fromkeys([*required_pins, *POWER_PINS]))
    return [
        check_boundary(fr, polys),
        check_height(fr),
        check_width(fr),
        check_rail(fr, m1, "VSS"),
        check_rail(fr, m1, "VDD"),
        check_extent(layout, cell, fr),
        check_pin_labels(pm),
        check_pin_metal(layout, cell),
        check_required(layout, cell, pm, required),
        check_power_labels(fr, pm),
    ]
