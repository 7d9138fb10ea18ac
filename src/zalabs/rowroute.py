"""Cells of many stages in one NMOS and one PMOS row, routed on a channel grid.

A row plan lists, left to right, diffusion columns (the net of the NMOS and of the PMOS
column) and gate slots (the NMOS and PMOS gate nets at that x, which may differ: a split gate).
Every column and gate sits on one x grid, M1_a + M1_b apart, so a Metal1 line over a column and
one over a gate keep their spacing everywhere. The devices come from Magic's generators with
their source/drain contacts removed; columns that connect anywhere get their own contacts
centred on the column, the others (series nodes) stay bare.

Between the rows lies the channel: horizontal tracks, far enough apart for a Via1 landing between
two Metal1 lines. The router joins every net's terminals (column strips, gate stubs, pin
landings) on a grid of Metal1 and GatPoly nodes (one per column or gate x and track), with a
Cont where a path changes layer: Metal1 and GatPoly cross freely, so this is two-layer channel
routing in the kit's own lower layers. Conflicts are negotiated (PathFinder: nets rip up and
reroute with rising costs on shared nodes). A vertical Metal2 strap from an NMOS column to the
PMOS column of the same net is the costly last resort; it blocks one Metal2 track of the router
above the cell.
"""
from __future__ import annotations

import heapq
import math
import random
from dataclasses import dataclass, field
from itertools import count
from pathlib import Path

import klayout.db as db

from . import magicgen
from .cellgen import CellLayout, Fet, Netlist, box
from .tech import layer, rule
from .template import template

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Col:
    """A diffusion column: the NMOS and PMOS net there (None: no diffusion in that row)."""
    n: str | None
    p: str | None
    extra: float = 0.0  # um added to this column's distance from each neighbouring gate


@dataclass(frozen=True)
class Gate:
    """A gate slot: NMOS and PMOS gate nets (None: no device in that row) and widths (um)."""
    n: str | None
    p: str | None
    wn: float = 0.42
    wp: float = 0.42


def plan_fets(plan: list) -> list[Fet]:
    """The transistors a plan places (drain = left column, source = right column)."""
    out, k = [], count()
    for i in range(1, len(plan), 2):
        left, g, right = plan[i - 1], plan[i], plan[i + 1]
        if g.n:
            out.append(Fet(f"MN{next(k)}", "n", left.n, g.n, right.n, g.wn))
        if g.p:
            out.append(Fet(f"MP{next(k)}", "p", left.p, g.p, right.p, g.wp))
    return out


def pitch_x() -> float:
    """Column to gate distance: a Metal1 line over each keeps M1_b; it also clears Cnt_f."""
    return rule("M1_a") + rule("M1_b")


def pitch_y() -> float:
    """Track pitch: a Via1 landing (V1_a with V1_c across) between two Metal1 lines."""
    return round(rule("V1_a") / 2 + rule("V1_c") + rule("M1_b") + rule("M1_a") / 2 + 0.0049, 2)


def _dist(a: tuple, b: tuple) -> float:
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def _sq(x: float, y: float, hx: float, hy: float | None = None) -> tuple:
    hy = hx if hy is None else hy
    return (round(x - hx, 4), round(y - hy, 4), round(x + hx, 4), round(y + hy, 4))


@dataclass
class Route:
    """One net's wiring on the grid."""
    lines: set = field(default_factory=set)     # (layer 'M'|'P', k, j)
    edges: set = field(default_factory=set)     # ((layer, k, j), (layer, k2, j2))
    pads: set = field(default_factory=set)      # (k, j, o): Cont, its GatPoly, Metal1 endcaps o ('h'|'v')
    stubs: set = field(default_factory=set)     # terminal names used ('NS', k) ...
    straps: set = field(default_factory=set)    # column k with a Metal2 strap
    landing: tuple | None = None                # (x track, j, k anchor)


class RowCell:
    """Place a row plan in a CellLayout, route it, draw it."""

    def __init__(self, name: str, plan: list, device_dir: Path, pins: list[str],
                 track_w: tuple[float, float] = (0.42, 0.42)):
        if len(plan) % 2 == 0 or not all(isinstance(p, Col) for p in plan[0::2]) \
                or not all(isinstance(g, Gate) for g in plan[1::2]):
            raise ValueError(f"{name}: a plan alternates Col and Gate, starting and ending with a Col")
        self.name, self.plan, self.pins = name, plan, pins
        t = self.t = template()
        d = pitch_x()
        # The first column's Activ ends Cnt_a/2 + Cnt_c left of it and keeps half the Activ space,
        # and the pSD the PMOS needs inside the template's pSD, from the cell edge.
        margin = rule("Cnt_a") / 2 + rule("Cnt_c") + max(rule("Act_b") / 2, rule("pSD_c") - rule("pSD_c1"))
        xs, x = [], 0.0
        for i, item in enumerate(plan):
            if i:
                prev = plan[i - 1]
                x += d + (item.extra if isinstance(item, Col) else prev.extra) / 2
            xs.append(x)
        span = xs[-1] + 2 * margin
        self.sites = math.ceil(span / t.site_w - 1e-9)
        shift = round(((self.sites * t.site_w - span) / 2 + margin) / 0.005) * 0.005
        self.xs = [round(v + shift, 3) for v in xs]
        self.c = CellLayout(name, self.sites, device_dir)
        # Tracks: the lowest keeps M1_b above the NMOS strips and Cnt_e above the NMOS Activ of the
        # channel's devices (track_w); the highest likewise under the PMOS.
        wn, wp = self.track_w = track_w
        n_top, p_bot = t.nmos_bottom + wn, t.pmos_top - wp
        strip_in = rule("Cnt_c") - rule("M1_c1")  # strip end inside the Activ edge
        lo = max(n_top - strip_in + rule("M1_b") + rule("M1_a") / 2, n_top + rule("Cnt_e") + rule("Cnt_a") / 2)
        hi = min(p_bot + strip_in - rule("M1_b") - rule("M1_a") / 2, p_bot - rule("Cnt_e") - rule("Cnt_a") / 2)
        lo, hi = math.ceil(lo / 0.005 - 1e-9) * 0.005, math.floor(hi / 0.005 + 1e-9) * 0.005
        n_tracks = int((hi - lo) / pitch_y() + 1e-9) + 1
        step = math.floor((hi - lo) / (n_tracks - 1) / 0.005 + 1e-9) * 0.005
        # Poly-only levels just outside the rows (Gat_d from the Activ): gates join there.
        bar_n = math.ceil((n_top + rule("Gat_d") + rule("Gat_a") / 2) / 0.005 - 1e-9) * 0.005
        bar_p = math.floor((p_bot - rule("Gat_d") - rule("Gat_a") / 2) / 0.005 + 1e-9) * 0.005
        self.ys = [round(bar_n, 3)] + [round(lo + j * step, 3) for j in range(n_tracks)] + [round(bar_p, 3)]
        self.T = len(self.ys)
        self.fixed_m1: list[tuple[str, tuple]] = []
        self.fixed_poly: list[tuple[str, tuple]] = []
        self.activ: list[tuple] = []
        self.diff_cont: list[tuple] = []
        self.terms: dict[str, list] = {}   # net -> terminal states
        self.strip_box: dict[tuple[str, int], tuple] = {}
        self.gate_end: dict[tuple[str, int], float] = {}

    # -- placement ------------------------------------------------------------
    def place(self) -> None:
        c, t, plan = self.c, self.t, self.plan
        devs = {magicgen.Device(k, w) for g in plan[1::2] for k, net, w in
                (("n", g.n, g.wn), ("p", g.p, g.wp)) if net}
        paths = magicgen.generate(devs, c.device_dir)
        hw = rule("Gat_a") / 2
        for i in range(1, len(plan), 2):
            g, gx = plan[i], self.xs[i]
            for kind, net, w in (("n", g.n, g.wn), ("p", g.p, g.wp)):
                if not net:
                    continue
                left, right = (getattr(plan[i - 1], kind), getattr(plan[i + 1], kind))
                if not left or not right:
                    raise ValueError(f"{self.name}: gate {net} at slot {i // 2} has no diffusion column beside it")
                yc = t.nmos_bottom + w / 2 if kind == "n" else t.pmos_top - w / 2
                # Contacts are ours (centred on the columns), not the generator's.
                c.bare_fet(paths[magicgen.Device(kind, w)], kind, gx, yc, net, left, right, w)
                self.activ.append(_sq(gx, yc, self._dev_half(paths, kind, w), w / 2))
                ext = w / 2 + rule("Gat_c")
                pb = (round(gx - hw, 4), round(yc - ext, 4), round(gx + hw, 4), round(yc + ext, 4))
                self.fixed_poly.append((net, pb))
                self.gate_end[(kind, i)] = pb[3] if kind == "n" else pb[1]
        self._columns()

    @staticmethod
    def _dev_half(paths, kind, w) -> float:
        """Half the generated device's Activ length."""
        lay = db.Layout()
        lay.read(str(paths[magicgen.Device(kind, w)]))
        li = lay.find_layer(*layer("Activ"))
        return round(db.Region(lay.top_cell().begin_shapes_rec(li)).bbox().right * lay.dbu, 4)

    def _row_width(self, kind: str, k: int) -> float | None:
        """Activ height at column k of a row: the narrower device beside it."""
        ws = []
        for i in (k - 1, k + 1):
            if 0 < i < len(self.plan):
                g = self.plan[i]
                if getattr(g, kind):
                    ws.append(g.wn if kind == "n" else g.wp)
        return min(ws) if ws else None

    def _uses(self, net: str) -> int:
        """How many device terminals and gates carry a net (to find bare series nodes)."""
        n = 0
        for f in plan_fets(self.plan):
            n += (f.d == net) + (f.s == net) + (f.g == net)
        return n

    def _columns(self) -> None:
        """Contacts and Metal1 strips on every column that connects anywhere; rails joined."""
        c, t = self.c, self.t
        a, enc, sp, ec = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_b"), rule("M1_c1")
        for k in range(0, len(self.plan), 2):
            col, x = self.plan[k], self.xs[k]
            for kind in ("n", "p"):
                net = getattr(col, kind)
                w = self._row_width(kind, k)
                if not net or w is None:
                    continue
                # A series node: only its two devices' diffusion meets it, nothing else.
                inner = net not in RAILS.values() and net not in self.pins and self._uses(net) == 2 \
                    and all(getattr(self.plan[i], kind) for i in (k - 1, k + 1) if 0 < i < len(self.plan))
                y0, y1 = (t.nmos_bottom, t.nmos_bottom + w) if kind == "n" else (t.pmos_top - w, t.pmos_top)
                # Activ under the column: the contacts need Cnt_c all round.
                c.rect("Activ", x - a / 2 - enc, y0, x + a / 2 + enc, y1)
                self.activ.append((round(x - a / 2 - enc, 4), y0, round(x + a / 2 + enc, 4), y1))
                if inner:
                    continue
                # Contacts stay within the channel's reference width (track_w): a wider device's
                # extra diffusion carries no contact, so the tracks above it stay free for Metal1.
                wc = self.track_w[0 if kind == "n" else 1]
                cy0, cy1 = (y0, min(y1, y0 + wc)) if kind == "n" else (max(y0, y1 - wc), y1)
                n = max(1, int((cy1 - cy0 - 2 * enc - a) / (a + sp) + 1e-9) + 1)
                ytop = (cy0 + cy1) / 2 + (n - 1) * (a + sp) / 2
                for m in range(n):
                    yc = ytop - m * (a + sp)
                    c.rect("Cont", x - a / 2, yc - a / 2, x + a / 2, yc + a / 2)
                    self.diff_cont.append(_sq(x, yc, a / 2))
                sb = (round(x - a / 2, 4), round(ytop - (n - 1) * (a + sp) - a / 2 - ec, 4),
                      round(x + a / 2, 4), round(ytop + a / 2 + ec, 4))
                self.strip_box[(kind, k)] = sb
                if net == RAILS[kind]:
                    full = (sb[0], 0.0, sb[2], sb[3]) if kind == "n" else (sb[0], sb[1], sb[2], t.height)
                    c.pin_box(net, box(*full))
                    self.fixed_m1.append((net, full))
                else:
                    c.m1(*sb)
                    self.fixed_m1.append((net, sb))
                    self.terms.setdefault(net, []).append(("NS" if kind == "n" else "PS", k))
        # Metal1 for a possible Metal2 strap's Via1 on each column whose NMOS and PMOS carry one
        # net: V1_c across, M1_d area, from the strip's channel end into the row. The strap runs on
        # the Metal2 track nearest the column (the landing reaches across to it) so that it blocks
        # that one track of the router above the cell and no other.
        self.strap_land: dict[tuple[str, int], tuple] = {}
        self.strap_x: dict[int, float] = {}
        tracks = t.tracks(self.c.width)
        reach = pitch_x() * 2 - rule("M1_a") / 2 - rule("M1_b")  # landing edge to the next strip
        hx = rule("V1_a") / 2 + rule("V1_c")
        h = max(rule("V1_a") + 2 * rule("V1_c1"), math.ceil(rule("M1_d") / (2 * hx) / 0.005) * 0.005 + 0.01)
        for k in range(0, len(self.plan), 2):
            col, x = self.plan[k], self.xs[k]
            if col.n and col.n == col.p and col.n not in RAILS.values() \
                    and ("n", k) in self.strip_box and ("p", k) in self.strip_box:
                inset = rule("Cnt_c") - rule("M1_c1")
                top = round(t.nmos_bottom + min(self._row_width("n", k), self.track_w[0]) - inset, 4)
                bot = round(t.pmos_top - min(self._row_width("p", k), self.track_w[1]) + inset, 4)
                xt = min(tracks, key=lambda v: abs(v - x))
                x0, x1 = round(min(x, xt) - hx, 4), round(max(x, xt) + hx, 4)
                ln = (x0, round(top - h, 4), x1, top)
                lp = (x0, bot, x1, round(bot + h, 4))
                if ln[1] < t.rail_w / 2 + rule("M1_b") or lp[3] > t.height - t.rail_w / 2 - rule("M1_b") \
                        or x1 - x > reach or x - x0 > reach:
                    continue
                self.strap_land[("n", k)], self.strap_land[("p", k)] = ln, lp
                self.strap_x[k] = xt
                self.fixed_m1 += [(col.n, ln), (col.n, lp)]
        for i in range(1, len(self.plan), 2):
            g = self.plan[i]
            for kind, net in (("n", g.n), ("p", g.p)):
                if net and net not in RAILS.values():
                    self.terms.setdefault(net, []).append(("NG" if kind == "n" else "PG", i))
        for p in self.pins:
            if p not in self.terms:
                raise ValueError(f"{self.name}: pin {p} is on no column or gate")
            self.terms[p].append(("PIN", p))

    # -- what the fixed geometry allows at a node ----------------------------------------------
    def _shape(self, use: str, k: int, j: int, xt: float | None = None) -> tuple:
        key = (use, k, j, xt)
        hit = self._shape_cache.get(key)
        if hit is None:
            hit = self._shape_cache[key] = self._make_shape(use, k, j, xt)
        return hit

    def _make_shape(self, use: str, k: int, j: int, xt: float | None) -> tuple:
        x, y = self.xs[k], self.ys[j]
        a = rule("Cnt_a") / 2
        return {
            "M": _sq(x, y, rule("M1_a") / 2),
            "Mpadh": _sq(x, y, a + rule("M1_c1"), a),
            "Mpadv": _sq(x, y, a, a + rule("M1_c1")),
            "P": _sq(x, y, rule("Gat_a") / 2),
            "Ppad": _sq(x, y, a + rule("Cnt_d")),
            "Cont": _sq(x, y, a),
            "land": _sq(xt if xt is not None else x, y, self._land_half(), rule("V1_a") / 2 + rule("V1_c")),
        }[use]

    @staticmethod
    def _land_half() -> float:
        """Half-width of a pin's Via1 landing: V1_c1 endcaps, and M1_d area on its own."""
        hy = rule("V1_a") / 2 + rule("V1_c")
        return max(rule("V1_a") / 2 + rule("V1_c1"), math.ceil(rule("M1_d") / (4 * hy) / 0.005) * 0.005)

    def allowed(self, use: str, k: int, j: int, net: str, xt: float | None = None) -> bool:
        key = (use, k, j, net, xt)
        hit = self._allow_cache.get(key)
        if hit is not None:
            return hit
        s = self._shape(use, k, j, xt)
        ok = s[0] >= rule("M1_b") / 2 and s[2] <= self.c.width - rule("M1_b") / 2
        if use in ("M", "Mpadh", "Mpadv", "land"):
            ok = ok and all(fn == net or _dist(s, b) >= rule("M1_b") - 1e-6 for fn, b in self.fixed_m1)
        elif use in ("P", "Ppad"):
            own = [b for fn, b in self.fixed_poly if fn == net]
            inside = any(s[0] >= b[0] - 1e-6 and s[2] <= b[2] + 1e-6 and s[1] >= b[1] - 1e-6
                         and s[3] <= b[3] + 1e-6 for b in own)
            ok = ok and (inside or all(_dist(s, b) >= rule("Gat_d") - 1e-6 for b in self.activ))
            ok = ok and all(fn == net or _dist(s, b) >= rule("Gat_b") - 1e-6 for fn, b in self.fixed_poly)
        elif use == "Cont":
            ok = ok and all(_dist(s, b) >= rule("Cnt_e") - 1e-6 for b in self.activ)
            ok = ok and all(_dist(s, b) >= rule("Cnt_b") - 1e-6 for b in self.diff_cont)
        self._allow_cache[key] = ok
        return ok

    def _zones(self) -> None:
        """Grid nodes and pads a pad comes too close to (same layer, other nets)."""
        K, T = len(self.xs), self.T
        self.zone_m, self.zone_p, self.zone_pp, self.zone_lp = {}, {}, {}, {}
        sm, sp = rule("M1_b") - 1e-6, rule("Gat_b") - 1e-6
        near = [(dk, dj) for dk in (-2, -1, 0, 1, 2) for dj in (-2, -1, 0, 1, 2)]
        for k in range(K):
            for j in range(T):
                pp = self._shape("Ppad", k, j)
                pl = self._shape("P", k, j)
                self.zone_lp[(k, j)] = [(k + dk, j + dj) for dk, dj in near if (dk, dj) != (0, 0)
                                        and 0 <= k + dk < K and 0 <= j + dj < T
                                        and _dist(pl, self._shape("P", k + dk, j + dj)) < sp]
                self.zone_p[(k, j)] = [(k + dk, j + dj) for dk, dj in near if (dk, dj) != (0, 0)
                                       and 0 <= k + dk < K and 0 <= j + dj < T
                                       and _dist(pp, self._shape("P", k + dk, j + dj)) < sp]
                for o in "hv":
                    mp = self._shape("Mpad" + o, k, j)
                    self.zone_m[(k, j, o)] = [(k + dk, j + dj) for dk, dj in near if (dk, dj) != (0, 0)
                                              and 0 <= k + dk < K and 0 <= j + dj < T
                                              and _dist(mp, self._shape("M", k + dk, j + dj)) < sm]
                    zpp = []
                    for dk, dj in near:
                        k2, j2 = k + dk, j + dj
                        if (dk, dj) == (0, 0) or not (0 <= k2 < K and 0 <= j2 < T):
                            continue
                        for o2 in "hv":
                            if _dist(pp, self._shape("Ppad", k2, j2)) < sp or \
                                    _dist(mp, self._shape("Mpad" + o2, k2, j2)) < sm:
                                zpp.append((k2, j2, o2))
                    self.zone_pp[(k, j, o)] = zpp

    def _landings(self, net: str) -> list[tuple]:
        """Pin landings: (track x, j, anchor node k, M1 nodes it crowds, pads it crowds)."""
        out = []
        tracks = self.t.tracks(self.c.width)
        sm = rule("M1_b") - 1e-6
        strappable = [self.strap_x[k] for k in range(0, len(self.plan), 2)
                      if self.plan[k].n == net and self.plan[k].p == net and k in self.strap_x]
        gap = rule("Mn_a") / 2 + rule("Mn_b") + rule("V1_a") / 2 + rule("Mn_c")
        for xt in tracks:
            if any(abs(xs - xt) < gap for xs in strappable):
                continue
            k = min(range(len(self.xs)), key=lambda q: abs(self.xs[q] - xt))
            for j in range(1, self.T - 1):
                if not self.allowed("land", k, j, net, xt):
                    continue
                s = self._shape("land", k, j, xt)
                lines = [(k2, j) for k2 in range(len(self.xs)) if _dist(s, self._shape("M", k2, j)) < sm]
                pads = [(k2, j2, o) for k2 in range(len(self.xs)) for j2 in range(self.T) for o in "hv"
                        if _dist(s, self._shape("Mpad" + o, k2, j2)) < sm]
                out.append((xt, j, k, lines, pads))
        return out

    # -- routing ---------------------------------------------------------------------------------
    def route(self, iterations: int = 80, strap_cost: float = 40.0, growth: float = 1.4,
              hist_step: float = 1.0, restarts: int = 8,
              prefer: dict[str, set[int]] | None = None, poly_step: float = 1.6,
              first_seed: int = 0, candidates: int = 1) -> dict[str, Route]:
        """Negotiated-congestion routing; each restart shuffles the net order (seeds first_seed,
        first_seed + 1, ...: a build is reproducible). Of the first `candidates` seeds that
        converge, the one with the fewest Metal2 straps wins (each blocks a Metal2 track of the
        block router). Raises ValueError with the clashes left if none converges."""
        self._allow_cache: dict = {}
        self._shape_cache: dict = {}
        self._zones()
        nets = sorted((n for n, ts in self.terms.items() if len(ts) > 1 or n in self.pins),
                      key=lambda n: (-len(self.terms[n]), n))
        land_opts = {p: self._landings(p) for p in self.pins}
        self._prefer = prefer or {}
        self._poly_step = poly_step
        best = None
        found: list[tuple[int, int, dict]] = []
        for seed in range(first_seed, first_seed + restarts):
            rng = random.Random(seed)
            routes: dict[str, Route] = {n: Route() for n in nets}
            hist: dict = {}
            pf = 0.5
            order = list(nets)
            for it in range(iterations):
                for n in order:
                    routes[n] = Route()
                    occ, res, pads, lands, m2 = self._occupancy(routes)
                    routes[n] = self._route_net(n, occ, res, pads, lands, m2, hist, pf, strap_cost,
                                                land_opts.get(n, []), routes)
                bad = self._conflicts(routes)
                if not bad:
                    found.append((sum(len(r.straps) for r in routes.values()), seed, routes))
                    break
                if best is None or len(bad) < best[0]:
                    best = (len(bad), dict(routes))
                for v in bad:
                    hist[v] = hist.get(v, 0.0) + hist_step
                pf *= growth
                rng.shuffle(order)
            if len(found) >= candidates:
                break
        if found:
            _, self.seed, self.routes = min(found, key=lambda f: f[:2])
            return self.routes
        self.routes = best[1]
        detail = sorted(self._conflicts(self.routes, detail=True))[:12]
        raise ValueError(f"{self.name}: the channel router left conflicts after {restarts} x "
                         f"{iterations} rounds: " + "; ".join(detail))

    def _occupancy(self, routes: dict[str, Route]):
        occ: dict = {}
        res: dict = {}
        pads: dict = {}
        lands: dict = {}
        m2: dict = {}
        for n, r in routes.items():
            for v in r.lines:
                occ.setdefault(v, set()).add(n)
                if v[0] == "P":
                    for z in self.zone_lp[v[1:]]:
                        res.setdefault(("P",) + z, set()).add(n)
            for (k, j, o) in r.pads:
                pads.setdefault((k, j), set()).add(n)
                for z in self.zone_m[(k, j, o)]:
                    res.setdefault(("M",) + z, set()).add(n)
                for z in self.zone_p[(k, j)]:
                    res.setdefault(("P",) + z, set()).add(n)
                for z in self.zone_pp[(k, j, o)]:
                    lands.setdefault(z, set()).add(n)
            if r.landing:
                xt, j, k, lines, lpads = r.landing
                for z in lines:
                    res.setdefault(("M",) + z, set()).add(n)
                for z in lpads:
                    lands.setdefault(z, set()).add(n)
                m2.setdefault(("land", xt), set()).add(n)
            for k in r.straps:
                m2.setdefault(("strap", k), set()).add(n)
        return occ, res, pads, lands, m2

    def _conflicts(self, routes: dict[str, Route], detail: bool = False):
        occ, res, pads, lands, m2 = self._occupancy(routes)
        bad = set()
        msgs = []
        for v, ns in occ.items():
            others = ns | res.get(v, set())
            if len(others) > 1:
                bad.add(v)
                msgs.append(f"{v[0]} node x {self.xs[v[1]]:.3f} y {self.ys[v[2]]:.3f}: {sorted(others)}")
        for n, r in routes.items():
            for v in r.pads:
                others = pads.get(v[:2], set()) | lands.get(v, set())
                if len(others) > 1:
                    bad.add(("C",) + v[:2])
                    msgs.append(f"pad x {self.xs[v[0]]:.3f} y {self.ys[v[1]]:.3f}: {sorted(others)}")
        for (kind, where), ns in m2.items():
            if kind == "land":
                near = [k for (kk, k), s in m2.items() if kk == "strap"
                        and abs(self.strap_x[k] - where) < rule("Mn_a") / 2 + rule("Mn_b") + rule("V1_a") / 2 + rule("Mn_c")]
                if near:
                    bad.add(("S", near[0]))
                    msgs.append(f"pin landing x {where:.3f} beside a Metal2 strap")
        lands_ = [(n, r.landing) for n, r in routes.items() if r.landing]
        for i, (n1, l1) in enumerate(lands_):
            for n2, l2 in lands_[i + 1:]:
                if self._landings_clash(l1, l2):
                    bad.add(("L", l1[2], l1[1]))
                    msgs.append(f"pin landings of {n1} and {n2} too close")
        if not detail:
            return bad
        return msgs

    def _landings_clash(self, a: tuple, b: tuple) -> bool:
        """Two pin landings (different nets) closer than M1_b, e.g. on adjacent tracks."""
        sa = self._shape("land", a[2], a[1], a[0])
        sb = self._shape("land", b[2], b[1], b[0])
        return _dist(sa, sb) < rule("M1_b") - 1e-6

    def _route_net(self, n, occ, res, pads, lands, m2, hist, pf, strap_cost, land_opts, routes) -> Route:
        terms = list(dict.fromkeys(self.terms[n]))
        term_at: dict = {}
        for t in terms:
            tn = self._term_node(t)
            if tn is not None:
                term_at.setdefault(tn, []).append(t)
        land_at: dict = {}
        for idx, opt in enumerate(land_opts):
            land_at.setdefault((opt[2], opt[1]), []).append((idx, opt))
        K, T = len(self.xs), self.T
        cost_step = {"M": 1.0, "P": self._poly_step}
        pref = self._prefer.get(n)
        r = Route()

        def others(v):
            return len((occ.get(v, set()) | res.get(v, set())) - {n})

        def node_cost(v):
            return hist.get(v, 0.0) + pf * 4 * others(v)

        def pad_cost(k, j, o):
            c = 2.5 + hist.get(("C", k, j), 0.0)
            bad = others(("M", k, j)) + others(("P", k, j)) + len(pads.get((k, j), set()) - {n})
            bad += sum(len(occ.get(("M",) + z, set()) - {n}) for z in self.zone_m[(k, j, o)])
            bad += sum(len(occ.get(("P",) + z, set()) - {n}) for z in self.zone_p[(k, j)])
            bad += len(lands.get((k, j, o), set()) - {n})
            return c + pf * 4 * bad

        def neighbours(s):
            if s[0] in ("M", "P"):
                L, k, j = s
                use = L
                lo, hi = (1, T - 2) if L == "M" else (0, T - 1)
                for k2, j2 in ((k - 1, j), (k + 1, j), (k, j - 1), (k, j + 1)):
                    if 0 <= k2 < K and lo <= j2 <= hi and self.allowed(use, k2, j2, n):
                        v = (L, k2, j2)
                        step = (cost_step[L] if j2 == j else 1.07)
                        if L == "M" and j2 == j and pref and j not in pref:
                            step += 0.6
                        yield v, step + node_cost(v)
                if 0 < j < T - 1 and self.allowed("Ppad", k, j, n) and self.allowed("Cont", k, j, n):
                    for o in "hv":
                        if self.allowed("Mpad" + o, k, j, n):
                            yield ("C", k, j, o), pad_cost(k, j, o)
                for t in term_at.get(s, ()):
                    yield t, 0.0
                if L == "M":
                    for idx, opt in land_at.get((k, j), ()):
                        xt, jj, kk, lines, lpads = opt
                        if True:
                            bad = sum(len((occ.get(("M",) + z, set()) | res.get(("M",) + z, set())) - {n})
                                      for z in lines)
                            bad += sum(len(pads.get(z, set()) - {n}) for z in lpads)
                            bad += sum(1 for (kind, kk2), s2 in m2.items() if kind == "strap"
                                       and abs(self.strap_x[kk2] - xt) < 0.45)
                            bad += sum(1 for (kind, x2), s2 in m2.items() if kind == "land" and x2 == xt
                                       and s2 - {n})
                            bad += sum(1 for m_, r_ in routes.items() if m_ != n and r_.landing
                                       and self._landings_clash(opt, r_.landing))
                            yield ("PIN", n, idx), 1.0 + pf * 4 * bad
            elif s[0] == "C":
                for L in "MP":
                    v = (L,) + s[1:3]
                    yield v, node_cost(v)
            else:
                tn = self._term_node(s)
                if tn is not None and self.allowed(tn[0], tn[1], tn[2], n):
                    yield tn, 1.0 + node_cost(tn)
                if s[0] in ("NS", "PS"):
                    other = ("PS" if s[0] == "NS" else "NS", s[1])
                    if other in terms and ("n", s[1]) in self.strap_land:
                        bad = len(m2.get(("strap", s[1]), set()) - {n})
                        bad += sum(1 for (kind, xt), s2 in m2.items() if kind == "land"
                                   and abs(self.strap_x[s[1]] - xt) < 0.45)
                        yield other, strap_cost + pf * 4 * bad

        def is_target(s, remaining):
            if s[0] == "PIN":
                return ("PIN", n) in remaining
            return s in remaining

        # Ordered containers only: the search breaks ties by insertion order, and set order
        # would follow Python's per-process string hashing (a build must not depend on it).
        tree = {terms[0]: None}
        remaining = dict.fromkeys(terms[1:])
        while remaining:
            dist = {s: 0.0 for s in tree}
            prev: dict = {}
            pq = [(0.0, i, s) for i, s in enumerate(tree)]
            heapq.heapify(pq)
            tie = count(len(pq))
            found = None
            while pq:
                d, _, s = heapq.heappop(pq)
                if d > dist.get(s, math.inf):
                    continue
                if s not in tree and is_target(s, remaining):
                    found = s
                    break
                if s[0] == "PIN":
                    continue
                for v, c in neighbours(s):
                    nd = d + c
                    if nd < dist.get(v, math.inf):
                        dist[v] = nd
                        prev[v] = s
                        heapq.heappush(pq, (nd, next(tie), v))
            if found is None:
                raise ValueError(f"{self.name}: net {n} cannot reach {sorted(map(str, remaining))}")
            path = [found]
            while path[-1] not in tree:
                path.append(prev[path[-1]])
            path.reverse()
            for a, b in zip(path, path[1:]):
                self._record(r, a, b)
            for s in path:
                tree[s] = None
                if s[0] == "PIN":
                    remaining.pop(("PIN", n), None)
                    r.landing = land_opts[s[2]]
                else:
                    remaining.pop(s, None)
        return r

    def _term_node(self, t):
        if t[0] == "NS":
            return ("M", t[1], 1)
        if t[0] == "PS":
            return ("M", t[1], self.T - 2)
        if t[0] == "NG":
            return ("P", t[1], 0)
        if t[0] == "PG":
            return ("P", t[1], self.T - 1)
        return None

    @staticmethod
    def _record(r: Route, a, b) -> None:
        for s in (a, b):
            if s[0] in ("M", "P"):
                r.lines.add(s)
            elif s[0] == "C":
                r.pads.add(s[1:])
        if a[0] == "C" or b[0] == "C":
            return
        if a[0] in ("M", "P") and b[0] in ("M", "P"):
            r.edges.add((a, b))
        elif a[0] in ("NS", "PS") and b[0] in ("NS", "PS"):
            r.straps.add(a[1])
        elif b[0] == "PIN":
            pass
        else:
            term = a if a[0] not in ("M", "P") else b
            r.stubs.add(term)

    # -- drawing ---------------------------------------------------------------------------------
    def draw(self) -> None:
        """Each net's Metal1 and GatPoly with its notches closed (shapes of one net closer than
        the spacing rule are joined), Cont on the pads, Metal2 straps, pins."""
        c = self.c
        hm, hp = rule("M1_a") / 2, rule("Gat_a") / 2
        for n, r in self.routes.items():
            shapes = {"Metal1": db.Region(), "GatPoly": db.Region()}
            for (L, k, j) in r.lines:
                h = hm if L == "M" else hp
                shapes["Metal1" if L == "M" else "GatPoly"].insert(box(*_sq(self.xs[k], self.ys[j], h)))
            for a, b in r.edges:
                h = hm if a[0] == "M" else hp
                x0, x1 = sorted((self.xs[a[1]], self.xs[b[1]]))
                y0, y1 = sorted((self.ys[a[2]], self.ys[b[2]]))
                shapes["Metal1" if a[0] == "M" else "GatPoly"].insert(box(x0 - h, y0 - h, x1 + h, y1 + h))
            for k, j, o in r.pads:
                shapes["Metal1"].insert(box(*self._shape("Mpad" + o, k, j)))
                shapes["GatPoly"].insert(box(*self._shape("Ppad", k, j)))
                c.rect("Cont", *self._shape("Cont", k, j))
            for kind, k in r.stubs:
                x = self.xs[k]
                if kind in ("NS", "PS"):
                    sb = self.strip_box[("n" if kind == "NS" else "p", k)]
                    y = self.ys[1] if kind == "NS" else self.ys[-2]
                    shapes["Metal1"].insert(box(sb[0], sb[1], sb[2], y + hm) if kind == "NS"
                                            else box(sb[0], y - hm, sb[2], sb[3]))
                else:
                    end = self.gate_end[("n" if kind == "NG" else "p", k)]
                    y = self.ys[0] if kind == "NG" else self.ys[-1]
                    shapes["GatPoly"].insert(box(x - hp, min(end, y - hp), x + hp, max(end, y + hp)))
            for k in r.straps:
                self._strap(k)
                for kind in "np":
                    shapes["Metal1"].insert(box(*self.strap_land[(kind, k)]))
            landing = None
            if n in self.pins and r.landing:
                xt, j, k, _, _ = r.landing
                landing = self._shape("land", k, j, xt)
                shapes["Metal1"].insert(box(*landing))
            fixed = {"Metal1": [b for fn, b in self.fixed_m1 if fn == n],
                     "GatPoly": [b for fn, b in self.fixed_poly if fn == n]}
            for lay, reg in shapes.items():
                full = reg + db.Region([box(*b) for b in fixed[lay]])
                d = round((rule("M1_b") if lay == "Metal1" else rule("Gat_b")) / 2 * 1000)
                closed = full.merged().sized(d).sized(-d)
                reg = (reg + (closed - full)).merged()
                if lay == "Metal1" and landing:
                    # The pin is the Metal1 joined to the landing (a part reached over a Metal2
                    # strap stays plain Metal1: a pin shape is one piece of Metal1).
                    c.pin(n, *landing)
                    whole = (reg + db.Region([box(*b) for b in fixed[lay]])).merged()
                    main = whole.interacting(db.Region(box(*landing)))
                    for poly in main.each():
                        self._pin_poly(n, poly)
                    c.add(lay, reg - main)
                else:
                    c.add(lay, reg)

    def _pin_poly(self, net: str, poly: db.Polygon) -> None:
        """A Metal1 pin piece as boxes (CellLayout pins are boxes)."""
        for part in db.Region(poly).decompose_trapezoids_to_region().each():
            self.c.pin_box(net, part.bbox())

    def _strap(self, k: int) -> None:
        """Metal2 from the NMOS strip to the PMOS strip of column k, a Via1 on each (on the
        Metal1 landing kept for it beside the strip, see _columns)."""
        c, x = self.c, self.strap_x[k]
        hv = rule("V1_a") / 2
        ys = []
        for kind in ("n", "p"):
            lb = self.strap_land[(kind, k)]
            yc = round((lb[1] + lb[3]) / 2 / 0.005) * 0.005
            c.rect("Via1", x - hv, yc - hv, x + hv, yc + hv)
            ys.append(yc)
        hm = max(rule("Mn_a") / 2, hv + rule("Mn_c"))
        c.rect("Metal2", x - hm, ys[0] - hv - rule("Mn_c1"), x + hm, ys[1] + hv + rule("Mn_c1"))

    def build(self, netlist: Netlist, out: Path, **route_args) -> Netlist:
        self.place()
        self.c.verify(netlist)
        self.route(**route_args)
        self.draw()
        self.c.write(out / f"{self.name}.gds")
        return netlist

