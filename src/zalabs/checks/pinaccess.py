"""Pin access on the kit's Metal2 routing grid.

Tracks: LAYER Metal2 PITCH/OFFSET from the kit tech LEF (vertical), counted from
the cell origin, which sits on the site grid; only tracks strictly inside the cell
(0 < x < width) count. A signal pin is reachable on track x if a Via1 (V1_a) with
its Metal1 enclosure (V1_c on two opposite sides, V1_c1 on the other two, either
way round) fits entirely inside the pin shape AND Metal1 drawing, with the via
centred on x and its centre y on the manufacturing grid. Pins then need distinct
tracks (bipartite matching).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from zalabs import kitlef
from zalabs.checks.gdsin import box_um, flat_region, pins, um
from zalabs.checks.report import Check
from zalabs.checks.template import POWER_PINS, frame
from zalabs.tech import DBU, SetupError, dbu, rule


@dataclass
class Access:
    """One way to reach a pin: via centre (x on a track, y) and its Metal1 enclosure box."""

    x: int
    y: int
    enclosure: db.Box
    clean: bool  # enclosure at least M1_b from every other net's Metal1
    neighbour: str = ""  # what it comes too close to, when not clean


@dataclass
class PinAccess:
    name: str
    metal: db.Region  # pin shape AND Metal1 drawing
    options: dict[int, Access] = field(default_factory=dict)  # track x -> best access on it
    why_not: list[str] = field(default_factory=list)


def tracks(width: int) -> tuple[list[int], dict]:
    """Metal2 track x positions (dbu) strictly inside a cell of this width."""
    m2 = kitlef.routing_layer("Metal2")
    if m2["direction"] != "VERTICAL":
        raise SetupError(f"kit tech LEF Metal2 direction is {m2['direction']}, the pin-access check expects VERTICAL")
    pitch, offset = dbu(m2["pitch"]), dbu(m2["offset"])
    xs, k = [], 0
    while offset + k * pitch < width:
        x = offset + k * pitch
        if x > 0:
            xs.append(x)
        k += 1
    return xs, m2


def enclosures() -> list[tuple[int, int, int]]:
    """(via size, x enclosure, y enclosure) for both orientations of the Via1 endcap rule."""
    a, c, c1 = dbu(rule("V1_a")), dbu(rule("V1_c")), dbu(rule("V1_c1"))
    return [(a, c, c1), (a, c1, c)] if c != c1 else [(a, c, c)]


def _covered_intervals(metal: db.Region, strip: db.Box) -> list[tuple[int, int]]:
    """y intervals where metal spans the whole strip width (gap projections removed)."""
    gaps = (db.Region(strip) - metal).merged()
    # A connected gap projects onto y as exactly its bbox y range.
    cuts = sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each())
    out, y = [], strip.bottom
    for b, t in cuts:
        if b > y:
            out.append((y, b))
        y = max(y, t)
    if y < strip.top:
        out.append((y, strip.top))
    return out


def _ceil_to(v: int, g: int) -> int:
    return -(-v // g) * g


def _floor_to(v: int, g: int) -> int:
    return (v // g) * g


def _too_close(enc: db.Box, others: db.Region, space: int) -> str:
    near = others & db.Region(enc.enlarged(space, space))
    if near.is_empty():
        return ""
    pairs = db.Region(enc).separation_check(near, space)
    if pairs.is_empty() and (db.Region(enc) & near).is_empty():
        return ""
    hit = next(iter(near.each())).bbox()
    return f"other-net Metal1 at {box_um(hit)}"


def _m2_blocked(x: int, y: int, m2: db.Region, frame_box: db.Box | None) -> str:
    """Why a Via1 at (x, y) could not be used from Metal2: its Metal2 landing too close to the
    cell's own Metal2, or the track blocked by it both upwards and downwards."""
    if m2.is_empty():
        return ""
    a, sp = dbu(rule("V1_a")), dbu(rule("Mn_b"))
    land = db.Box(x - a // 2 - dbu(rule("Mn_c")), y - a // 2 - dbu(rule("Mn_c1")),
                  x + a // 2 + dbu(rule("Mn_c")), y + a // 2 + dbu(rule("Mn_c1")))
    if not (m2 & db.Region(land.enlarged(sp - 1, sp - 1))).is_empty():
        return f"its Metal2 landing at {box_um(land)} is within Mn_b of the cell's Metal2"
    if frame_box is None:
        return ""
    hw = max(dbu(rule("Mn_a")) // 2, a // 2 + dbu(rule("Mn_c")))
    up = db.Box(x - hw - sp + 1, y, x + hw + sp - 1, frame_box.top + dbu(1.0))
    down = db.Box(x - hw - sp + 1, frame_box.bottom - dbu(1.0), x + hw + sp - 1, y)
    if not (m2 & db.Region(up)).is_empty() and not (m2 & db.Region(down)).is_empty():
        return f"Metal2 track x = {um(x)} is blocked by the cell's Metal2 above and below y = {um(y)}"
    return ""


def find_access(name: str, metal: db.Region, others: db.Region, xs: list[int],
                m2: db.Region | None = None, frame_box: db.Box | None = None) -> PinAccess:
    """For each track, the best via position: clean if possible, nearest the middle of its run.
    Clean: its Metal1 enclosure keeps M1_b from other nets, and a Metal2 wire can reach it
    along the track from the top or bottom of the cell past the cell's own Metal2."""
    m2 = m2 if m2 is not None else db.Region()
    pa = PinAccess(name, metal)
    grid, space = dbu(rule("grid")), dbu(rule("M1_b"))
    bb = metal.bbox()
    if metal.is_empty():
        pa.why_not.append("pin shape has no Metal1 drawing under it")
        return pa
    crossing = [x for x in xs if bb.left < x < bb.right]
    if not crossing:
        pa.why_not.append(f"no Metal2 track crosses pin metal x {um(bb.left)}..{um(bb.right)} "
                          f"(tracks at x = {', '.join(um(x) for x in xs) or 'none'})")
        return pa
    for x in crossing:
        best: Access | None = None
        for a, ex, ey in enclosures():
            x0 = x - a // 2 - ex
            x1 = x - a // 2 + a + ex
            strip = db.Box(x0, bb.bottom, x1, bb.top)
            for lo, hi in _covered_intervals(metal, strip):
                # via centre y range so that the enclosure stays within [lo, hi]
                ymin = _ceil_to(lo + a // 2 + ey, grid)
                ymax = _floor_to(hi - (a - a // 2) - ey, grid)
                if ymin > ymax:
                    continue
                mid = (ymin + ymax) // 2
                cands = sorted(range(ymin, ymax + 1, grid), key=lambda y: (abs(y - mid), y))
                for y in cands:
                    enc = db.Box(x0, y - a // 2 - ey, x1, y - a // 2 + a + ey)
                    close = _too_close(enc, others, space) or _m2_blocked(x, y, m2, frame_box)
                    acc = Access(x, y, enc, not close, close)
                    if best is None or (acc.clean and not best.clean):
                        best = acc
                    if acc.clean:
                        break
                if best is not None and best.clean:
                    break
            if best is not None and best.clean:
                break
        if best is None:
            a, ex, ey = enclosures()[0]
            pa.why_not.append(f"track x = {um(x)}: pin metal has no {um(a + 2 * ex)} x {um(a + 2 * ey)} "
                              f"(or rotated) Via1 enclosure spot")
        else:
            pa.options[x] = best
    return pa


def _match(pins_: list[PinAccess], use_clean: bool) -> dict[str, int]:
    """Maximum bipartite matching pin -> track (Kuhn's augmenting paths)."""
    edges = {p.name: [x for x, acc in sorted(p.options.items()) if acc.clean or not use_clean] for p in pins_}
    owner: dict[int, str] = {}

    def augment(name: str, seen: set[int]) -> bool:
        for x in edges[name]:
            if x in seen:
                continue
            seen.add(x)
            if x not in owner or augment(owner[x], seen):
                owner[x] = name
                return True
        return False

    for p in pins_:
        augment(p.name, set())
    return {name: x for x, name in owner.items()}


def _competitors(start: str, pins_: dict[str, PinAccess], match: dict[str, int]) -> tuple[list[str], list[int]]:
    """Pins and tracks reachable from an unmatched pin by alternating paths (a Hall violator)."""
    owner = {x: n for n, x in match.items()}
    seen_p, seen_t, todo = {start}, set(), [start]
    while todo:
        n = todo.pop()
        for x in pins_[n].options:
            if x not in seen_t:
                seen_t.add(x)
                m = owner.get(x)
                if m and m not in seen_p:
                    seen_p.add(m)
                    todo.append(m)
    return sorted(seen_p), sorted(seen_t)


def analyse(layout: db.Layout, cell: db.Cell) -> tuple[list[PinAccess], dict[str, int], list[int]]:
    """Access options per signal pin, the chosen pin -> track assignment, and the tracks."""
    fr, _ = frame(layout, cell)
    if fr.boundary is None:
        return [], {}, []
    xs, _ = tracks(fr.width)
    m1 = flat_region(layout, cell, "Metal1")
    m2 = flat_region(layout, cell, "Metal2")
    pm = pins(layout, cell)
    out = []
    for name in sorted(n for n in pm if n not in POWER_PINS):
        shape = db.Region()
        for b in pm[name]:
            shape.insert(b)
        metal = (shape.merged() & m1).merged()
        # Other nets: Metal1 polygons not joined to this pin's Metal1.
        others = m1.not_interacting(metal) if not metal.is_empty() else m1
        out.append(find_access(name, metal, others, xs, m2, fr.boundary))
    # An access that comes within M1_b of another net would block that neighbour: not an access.
    return out, _match(out, use_clean=True), xs


def pin_access_checks(layout: db.Layout, cell: db.Cell) -> list[Check]:
    """PIN.access: every signal pin on its own Metal2 track, clear of its neighbours' Metal1."""
    a, ex, ey = enclosures()[0]
    title = (f"each signal pin reachable on its own Metal2 track "
             f"(Via1 {um(a)} + M1 enclosure {um(a + 2 * ex)} x {um(a + 2 * ey)} inside pin AND Metal1, "
             f">= M1_b {um(dbu(rule('M1_b')))} from other nets)")
    fr, _ = frame(layout, cell)
    if fr.boundary is None:
        ev = ["no single rectangular prBoundary (189/4): tracks cannot be placed"]
        return [Check("PIN.access", title, "n/a", "all", False, ev)]
    pas, match, xs = analyse(layout, cell)
    by_name = {p.name: p for p in pas}
    ev: list[str] = []
    for p in pas:
        clean = {x: acc for x, acc in p.options.items() if acc.clean}
        if p.name in match:
            acc = p.options[match[p.name]]
            ev.append(f"{p.name}: track x = {um(acc.x)}, via y = {um(acc.y)}, M1 enclosure {box_um(acc.enclosure)}")
        elif not p.options:
            ev.append(f"{p.name}: no access; " + "; ".join(p.why_not))
        elif not clean:
            acc = next(iter(p.options.values()))
            ev.append(f"{p.name}: access at ({um(acc.x)}, {um(acc.y)}) blocked: {acc.neighbour}")
        else:
            ps, ts = _competitors(p.name, by_name, match)
            ev.append(f"{p.name}: conflict; pins {', '.join(ps)} compete for tracks x = "
                      f"{', '.join(um(x) for x in ts)}")
    where = _where(pas, match, xs, fr.boundary)
    n = len(pas)
    if not pas:
        ev.append("no signal pins")
    ev.append(f"tracks x = {', '.join(um(x) for x in xs) or 'none'} (cell width {um(fr.width)})")
    return [Check("PIN.access", title, len(match), n, len(match) == n, ev, where=where)]


def _where(pas: list[PinAccess], match: dict[str, int], xs: list[int], bound: db.Box) -> list[dict]:
    """For the pictures: each pin without a track, and the two Metal2 tracks nearest to it."""
    out = []
    for p in pas:
        if p.name in match:
            continue
        bb = p.metal.bbox() if not p.metal.is_empty() else db.Box()
        if bb.empty():
            continue
        out.append({"box": [bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU],
                    "label": f"PIN {p.name}: no Metal2 access", "frame": "cell"})
        for x in sorted(xs, key=lambda x: abs(x - bb.center().x))[:2]:
            out.append({"box": [x * DBU, bound.bottom * DBU, x * DBU, bound.top * DBU],
                        "label": f"M2 x={um(x)}", "frame": "cell", "style": "track"})
    return out
