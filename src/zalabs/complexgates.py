"""The library's complex gates: AOI/OAI, XOR2/XNOR2 and the 2:1 multiplexer.

Each cell is netlist first (zalabs.logic: the pull-down from the complement, the pull-up its
dual), then one NMOS and one PMOS diffusion row on the template (broken once where no Euler path
runs through a row), wired in Metal1 only, on a few horizontal levels between and inside the rows
(all heights derived from the kit's rules and the generated devices' contacts, see Levels):

  NL  a lane along the top of the NMOS row, over columns whose upper contact is dropped
  C1  gate contacts just above the NMOS row, and lanes through them
  C2  gate contacts just below the PMOS row, and lanes through them
  L3  a lane along the bottom of the PMOS row, over columns whose lowest contact is dropped
  PL  a lane under the VDD rail, over PMOS columns whose top contact is dropped

Vertical risers join the levels; where an internal net must cross another net's riser, it goes
through a gate line instead (poly and Metal1 cross freely).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .cellgen import CellLayout, Netlist
from .cells import edge_column
from .logic import Parallel, Series, dual, fets
from .tech import rule
from .template import template

WN, WP = 0.74, 1.12  # kit sizing baseline (kit inv_1 / a21oi_1 CDL), every device
SD_EXT = 0.15        # um: the generator's S/D Activ past its outer contact column (cells.nand)
UM = 0.001           # um per dbu


def _break() -> float:
    # Column pitch across a diffusion break: two S/D extensions and the Activ space.
    return round(2 * SD_EXT + rule("Act_b"), 3)


def _sites(segments: list[list[str]]) -> int:
    """Sites for a row of these segments: contacted columns at the generator's pitch, a break
    between segments, and the first column's margin kept on the right as well."""
    from .cells import H
    x = edge_column() + sum(2 * H * (len(seg) // 2) for seg in segments) + _break() * (len(segments) - 1)
    return math.ceil((x + edge_column()) / template().site_w - 1e-9)


@dataclass(frozen=True)
class Levels:
    """Heights (um) of the wiring levels; see the module docstring."""
    nl: tuple[float, float]
    c1: float                  # contact centre
    c2: float
    l3: tuple[float, float]
    pl: tuple[float, float]
    n_keep_hi: float           # NMOS column contacts centred above this are dropped under NL
    p_keep_lo: float           # PMOS column contacts centred below this are dropped over L3
    p_keep_hi: float           # PMOS column contacts centred above this are dropped under PL
    pad_h: float               # pin pad height (M1_d over a Via1-wide pad)

    def c1_pad(self) -> tuple[float, float]:
        # Contact at the pad's bottom with an M1_c1 endcap; the pad grows upwards.
        y0 = self.c1 - rule("Cnt_a") / 2 - rule("M1_c1")
        return round(y0, 3), round(y0 + self.pad_h, 3)

    def c2_pad(self) -> tuple[float, float]:
        y1 = self.c2 + rule("Cnt_a") / 2 + rule("M1_c1")
        return round(y1 - self.pad_h, 3), round(y1, 3)

    def c1_lane(self, access: bool = False) -> tuple[float, float]:
        """A lane through C1 contacts; access: tall enough for a Via1 (pins)."""
        h = rule("Cnt_a") / 2
        return round(self.c1 - h - (rule("M1_c1") if access else 0), 3), round(self.c1 + h, 3)

    def c2_lane(self, access: bool = False) -> tuple[float, float]:
        h = rule("Cnt_a") / 2
        return round(self.c2 - h, 3), round(self.c2 + h + (rule("M1_c1") if access else 0), 3)


class ComplexCell(CellLayout):
    """CellLayout with diffusion breaks, contact trimming, gate contacts and level wiring."""

    def __init__(self, name: str, sites: int, devices: Path, pins: list[str]):
        super().__init__(name, sites, devices)
        self.pin_nets = set(pins)
        self.cols: dict[str, list[tuple[float, object, int]]] = {"n": [], "p": []}
        self.gx: list[float] = []
        self._lv: Levels | None = None

    # -- rows ----------------------------------------------------------------
    def rows_of(self, kind: str, segments: list[list[str]], bare: set[str] = frozenset()) -> None:
        """Place a row as one or more diffusion segments (a break between them); items are
        column nets and gate nets alternating, every device WN (n) or WP (p) wide."""
        w = WN if kind == "n" else WP
        x, gates = edge_column(), []
        for seg in segments:
            items = [it if i % 2 == 0 else (it, w) for i, it in enumerate(seg)]
            r = self.row(kind, x, items, bare=bare)
            self.cols[kind] += [(cx, r, i) for i, cx in enumerate(r.columns)]
            gates += r.gates
            x = round(r.columns[-1] + _break(), 3)
        if self.gx and [round(g, 3) for g in gates] != [round(g, 3) for g in self.gx]:
            raise ValueError(f"{self.name}: NMOS and PMOS gates do not line up")
        self.gx = gates

    def x(self, kind: str, i: int) -> float:
        return self.cols[kind][i][0]

    def s(self, kind: str, i: int) -> tuple[float, float, float, float]:
        """The Metal1 strip over a column's contacts (um)."""
        _, r, j = self.cols[kind][i]
        if j not in r.strips:
            raise ValueError(f"{self.name}: column {i} of the {kind} row has no contacts")
        b = r.strips[j]
        return b.left * UM, b.bottom * UM, b.right * UM, b.top * UM

    def keep(self, kind: str, i: int, lo: float = -1.0, hi: float = 99.0) -> None:
        """Keep only the column's contacts centred between lo and hi; its strip shrinks to them
        (so a lane of another net can pass the column). Done before any wiring."""
        cx, r, j = self.cols[kind][i]
        colbox = db.Region(db.Box(round((cx - 0.2) / UM), round((r.y0 - 0.2) / UM),
                                  round((cx + 0.2) / UM), round((r.y1 + 0.2) / UM)))
        cont = self.regions["Cont"] & colbox
        gone = db.Region([c for c in cont.each() if not lo <= c.bbox().center().y * UM <= hi])
        kept = cont - gone
        if kept.is_empty():
            raise ValueError(f"{self.name}: keeping {lo}..{hi} drops every contact of {kind} column {i}")
        self.regions["Cont"] -= gone
        old = r.strips[j]
        kb = kept.bbox()
        ec = round(rule("M1_c1") / UM)
        new = db.Box(old.left, kb.bottom - ec, old.right, kb.top + ec)
        self.regions["Metal1"] = (self.regions["Metal1"] - colbox) + db.Region(new)
        r.strips[j] = new

    # -- levels --------------------------------------------------------------
    @property
    def lv(self) -> Levels:
        if self._lv is None:
            self._lv = self._levels()
        return self._lv

    def _levels(self) -> Levels:
        t = self.t
        cont = self.regions["Cont"]

        def centres(kind):
            cx, r, _ = self.cols[kind][0]
            box = db.Box(round((cx - 0.2) / UM), round(r.y0 / UM), round((cx + 0.2) / UM), round(r.y1 / UM))
            return sorted(c.bbox().center().y * UM for c in (cont & db.Region(box)).each())

        nc, pc = centres("n"), centres("p")
        ha, ec, sp, wa = rule("Cnt_a") / 2, rule("M1_c1"), rule("M1_b"), rule("M1_a")
        n_act, p_act = self.rows["n"].y1, self.rows["p"].y0
        n_strip = max(b.top for b in self.rows["n"].strips.values()) * UM
        p_strip = min(b.bottom for b in self.rows["p"].strips.values()) * UM
        nl0 = nc[0] + ha + ec + sp
        # Gate contacts: Cnt_e from Activ (and Gat_d for their GatPoly), their vertical-endcap
        # Metal1 M1_b from the untrimmed strips.
        poly_enc = rule("Cnt_d")
        c1 = max(n_act + max(rule("Cnt_e"), rule("Gat_d") + poly_enc) + ha, n_strip + sp + ec + ha)
        c2 = min(p_act - max(rule("Cnt_e"), rule("Gat_d") + poly_enc) - ha, p_strip - sp - ec - ha)
        c1, c2 = grid_up(c1), grid_down(c2)
        if (c2 - ha - poly_enc) - (c1 + ha + poly_enc) < rule("Gat_b") - 1e-6:
            raise ValueError(f"{self.name}: no room for two rows of gate contacts")
        l3_0 = max(p_strip, c2 + ha + ec + sp)
        l3 = (round(l3_0, 3), round(l3_0 + wa, 3))
        if pc[1] - ha - ec < l3[1] + sp - 1e-6:
            raise ValueError(f"{self.name}: L3 lane does not fit under the second PMOS contact")
        pl1 = t.height - t.rail_w / 2 - rule("M1_e")  # the wide rail's spacing (M1_e) applies
        pl = (round(pl1 - wa, 3), round(pl1, 3))
        pad_w = rule("V1_a") + 2 * rule("V1_c1")
        pad_h = grid_up(max(rule("M1_d") / pad_w, rule("Cnt_a") + 2 * ec))
        return Levels((round(nl0, 3), round(nl0 + wa, 3)), c1, c2, l3, pl,
                      (nc[0] + nc[1]) / 2, (pc[0] + pc[1]) / 2, (pc[-2] + pc[-1]) / 2, pad_h)

    # -- wiring --------------------------------------------------------------
    def wire(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """Metal1 of a net; part of the pin when the net is a cell pin."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if net in self.pin_nets:
            self.pin(net, x0, y0, x1, y1)
        else:
            self.m1(x0, y0, x1, y1)

    def strip_to(self, net: str, kind: str, i: int, y: float) -> tuple[float, float, float, float]:
        """A column's strip extended to height y (a lane it joins); returns the strip."""
        s = self.s(kind, i)
        self.wire(net, s[0], min(s[1], y), s[2], max(s[3], y))
        return s

    def rail(self, kind: str, i: int) -> None:
        x0, y0, x1, y1 = self.s(kind, i)
        if kind == "n":
            self.wire("VSS", x0, 0, x1, y1)
        else:
            self.wire("VDD", x0, y0, x1, self.t.height)

    def contact(self, gi: int, xc: float, yc: float) -> tuple[float, float, float, float]:
        """Gate contact at (xc, yc) on gate line gi, bridged to it; returns its Metal1 box
        (vertical endcaps)."""
        self.gate_pad(self.gx[gi], round(xc, 3), yc)
        ha = rule("Cnt_a") / 2
        return xc - ha, yc - ha - rule("M1_c1"), xc + ha, yc + ha + rule("M1_c1")

    def pad(self, net: str, gi: int, track: float, level: str) -> tuple[float, float, float, float]:
        """Input pin pad on a Metal2 track at C1 or C2: a Via1 with its endcaps fits across,
        the contact as near its gate line as the pad allows (vertical endcaps)."""
        half = rule("V1_a") / 2 + rule("V1_c1")
        slack = half - rule("Cnt_a") / 2
        gx = self.gx[gi]
        xc = min(max(gx, track - slack), track + slack)
        yc = self.lv.c1 if level == "C1" else self.lv.c2
        y0, y1 = self.lv.c1_pad() if level == "C1" else self.lv.c2_pad()
        self.wire(net, track - half, y0, track + half, y1)
        self.contact(gi, xc, yc)
        return track - half, y0, track + half, y1

    def bar(self, g0: int, g1: int, yc: float) -> None:
        """GatPoly bar joining two gate lines of one net at height yc (no gate line between)."""
        hw = rule("Gat_a") / 2
        self.rect("GatPoly", self.gx[g0] - hw, yc - hw, self.gx[g1] + hw, yc + hw)

    def tracks_(self) -> list[float]:
        return self.t.tracks(self.width)

    def access_right(self, net: str, kind: str, i: int, track: float, lo: float, hi: float) -> None:
        """Widen a column's strip to the right over y lo..hi so a Via1 (V1_c each side across)
        fits on the track: the output pin's access."""
        x0, y0, x1, y1 = self.s(kind, i)
        self.wire(net, x0, max(y0, lo), track + rule("V1_a") / 2 + rule("V1_c"), min(y1, hi))

    def access_left(self, net: str, kind: str, i: int, track: float, lo: float, hi: float) -> None:
        x0, y0, x1, y1 = self.s(kind, i)
        self.wire(net, track - rule("V1_a") / 2 - rule("V1_c"), max(y0, lo), x1, min(y1, hi))


def grid_up(v: float, g: float = 0.005) -> float:
    return round(-(-round(v / g, 6) // 1) * g, 3)


def grid_down(v: float, g: float = 0.005) -> float:
    return round((round(v / g, 6) // 1) * g, 3)


def _grp(cls, g: tuple[str, ...]):
    return g[0] if len(g) == 1 else cls(*g)


def _fets(net, kind, top, rail, prefix, inner):
    return fets(net, kind, top, rail, WN if kind == "n" else WP, prefix, inner)


# ---------------------------------------------------------------- AOI / OAI

def aoi_netlist(name: str, kind: str, groups: tuple[tuple[str, ...], ...]) -> Netlist:
    """kind 'aoi': Y = !(G1 | G2), each group an AND; 'oai': Y = !(G1 & G2), each group an OR.
    A group lists its inputs from the output side. AOI: PDN the groups' series stacks in
    parallel; PUN the dual, its series order reversed so the last group sits at Y (it shares
    the output column with the first in the layout). OAI: PDN the groups in parallel, in
    series with the last group at Y; PUN the dual (the groups' series stacks in parallel)."""
    if kind == "aoi":
        pdn = Parallel(*(_grp(Series, g) for g in groups))
        pun = Series(*reversed(dual(pdn).parts))
    elif kind == "oai":
        pdn = Series(*(_grp(Parallel, g) for g in reversed(groups)))
        pun = dual(pdn)
    else:
        raise ValueError(f"kind {kind!r}: 'aoi' or 'oai'")
    ins = [i for g in groups for i in g]
    f = _fets(pdn, "n", "Y", "VSS", "MN", "n") + _fets(pun, "p", "Y", "VDD", "MP", "x" if kind == "aoi" else "p")
    return Netlist(name, ins + ["Y", "VDD", "VSS"], f, ins, ["Y"])


def aoi(out: Path, devices: Path, name: str, kind: str, groups: tuple[tuple[str, ...], ...]) -> Netlist:
    """AOI21/AOI22 and OAI21 in one row each, gate order G1[0] G1[1] then G2 from its far end.

    AOI: NMOS  Y |a1| n1 |a2| VSS |b2| n2 |b1| Y   (n bare; Y's ends joined at C1)
         PMOS  x1 |a1| VDD |a2| x1 |b2| Y |b1| x1  (x1 joined at L3 under the VDD column and
                                                    at PL over the Y column; Y rises to C1)
    (AOI21: the b2 device and its columns left out.) OAI21 is the mirror: NMOS n1 |a1| VSS |a2|
    n1 |b1| Y (n1 joined at C1), PMOS Y |a1| p1 |a2| VDD |b1| Y (Y joined at L3, its riser
    down the last column). Inputs on Metal2 tracks at C2, the output reachable on the track
    right of its PMOS column.
    """
    (a1, a2), g2 = groups
    if len(groups) != 2 or len(g2) not in (1, 2) or (kind == "oai" and len(g2) != 1):
        raise ValueError(f"{name}: aoi21/aoi22/oai21 only")
    net = aoi_netlist(name, kind, groups)
    k = 3 + len(g2)  # columns
    if kind == "aoi":
        nrow = ["Y", a1, "n1", a2, "VSS"] + ([g2[0], "Y"] if len(g2) == 1 else [g2[1], "n2", g2[0], "Y"])
        prow = ["x1", a1, "VDD", a2, "x1"] + ([g2[0], "Y"] if len(g2) == 1 else [g2[1], "Y", g2[0], "x1"])
        bare_n, bare_p = {"n1", "n2"}, set()
    else:
        nrow = ["n1", a1, "VSS", a2, "n1", g2[0], "Y"]
        prow = ["Y", a1, "p1", a2, "VDD", g2[0], "Y"]
        bare_n, bare_p = set(), {"p1"}
    c = ComplexCell(name, _sites([nrow]), devices, net.inputs + ["Y"])
    c.rows_of("n", [nrow], bare=bare_n)
    c.rows_of("p", [prow], bare=bare_p)
    c.verify(net)
    lv = c.lv
    ycol = 3  # the PMOS column of Y that rises (AOI) / the NMOS-PMOS riser (OAI)
    vdd = 1 if kind == "aoi" else 2
    c.keep("p", vdd, lo=lv.p_keep_lo)
    if kind == "aoi" and len(g2) == 2:
        c.keep("p", ycol, hi=lv.p_keep_hi)
    for gx in c.gx:
        c.gate_link(gx)
    # Input pads at C2: the Y riser takes the track right of its column (the output's access).
    tracks = c.tracks_()
    xr = c.x("p", ycol)
    y_track = min((t for t in tracks if t >= xr), key=lambda t: t - xr)
    half = rule("V1_a") / 2 + rule("V1_c1")
    order = [a1, a2] + list(reversed(g2))
    free = [t for t in tracks if t != y_track]
    pads = {}
    for gi, g in enumerate(order):
        t = min(free, key=lambda t: abs(t - c.gx[gi]))
        free.remove(t)
        pads[g] = c.pad(g, gi, t, "C2")
    # Y riser: Metal1 min width, as far right in its column as keeps M1_b from the pad left of it.
    left_pad = max((p[2] for p in pads.values() if p[2] < xr), default=xr - 1)
    r0 = max(xr - rule("Cnt_a") / 2 - rule("M1_c1"), left_pad + rule("M1_b"))
    r1 = r0 + rule("M1_a")
    right_pad = min((p[0] for p in pads.values() if p[0] > xr), default=xr + 1)
    if r1 > right_pad - rule("M1_b") + 1e-6 or r1 > xr + rule("Cnt_a") / 2 + rule("M1_c1") + 1e-6:
        raise ValueError(f"{name}: no room for the Y riser between the pads")
    c1l = lv.c1_lane()
    last = k - 1
    if kind == "aoi":
        # Y: NMOS end columns joined at C1, the PMOS Y column down to it.
        c.wire("Y", c.s("n", 0)[0], c1l[0], c.s("n", last)[2], c1l[1])
        for i in (0, last):
            c.strip_to("Y", "n", i, c1l[1])
        c.wire("Y", r0, c1l[0], r1, c.s("p", ycol)[1] + 0.05)
        c.access_right("Y", "p", ycol, y_track, 0, 99)
        # x1: PMOS columns 0 and 2 joined at L3 under the VDD column; 2 and 4 at PL over Y.
        c.m1(c.s("p", 0)[0], lv.l3[0], c.s("p", 2)[2], lv.l3[1])
        if len(g2) == 2:
            for i in (2, 4):
                c.strip_to("x1", "p", i, lv.pl[1])
            c.m1(c.s("p", 2)[0], lv.pl[0], c.s("p", 4)[2], lv.pl[1])
        c.rail("n", 2)
        c.rail("p", 1)
    else:
        # n1: NMOS columns 0 and 2 joined at C1 (the VSS column between stops below it).
        for i in (0, 2):
            c.strip_to("n1", "n", i, c1l[1])
        c.m1(c.s("n", 0)[0], c1l[0], c.s("n", 2)[2], c1l[1])
        # Y: PMOS end columns joined at L3 under the VDD column; the riser down the last column.
        c.wire("Y", c.s("p", 0)[0], lv.l3[0], c.s("p", 3)[2], lv.l3[1])
        c.wire("Y", r0, c.s("n", 3)[3] - 0.05, r1, lv.l3[1])
        c.access_right("Y", "p", ycol, y_track, 0, 99)
        c.rail("n", 1)
        c.rail("p", 2)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- XOR2 / XNOR2

def xor_netlist(name: str, inverted: bool = False) -> Netlist:
    """XOR2: X = !(A.B + !(A + B)), a NOR2 driving an AOI21 (10 transistors). XNOR2 (inverted):
    Y = !((A + B) . !(A.B)), a NAND2 driving an OAI21. Static CMOS: every node is driven
    to a rail, the inputs see only gates and the output one complementary stage - the compact
    restoring form (12 transistors with input inverters and an AOI22 would add width; pass-gate
    forms load the inputs with diffusion and do not restore)."""
    first = Series("A", "B") if inverted else Parallel("A", "B")   # PDN of the NAND2 / NOR2
    mid = "nd" if inverted else "nr"
    out = "Y" if inverted else "X"
    if inverted:
        pdn = Series(mid, Parallel("A", "B"))              # OAI21, the internal node at Y
        pun = dual(pdn)
    else:
        pdn = Parallel(Series("A", "B"), mid)              # AOI21, A at X
        pun = Series(*reversed(dual(pdn).parts))           # the internal node's PMOS at X
    f = (fets(first, "n", mid, "VSS", WN, "MNa", "m") + fets(dual(first), "p", mid, "VDD", WP, "MPa", "p")
         + fets(pdn, "n", out, "VSS", WN, "MNb", "s" if inverted else "q")
         + fets(pun, "p", out, "VDD", WP, "MPb", "q" if inverted else "r"))
    return Netlist(name, ["A", "B", out, "VDD", "VSS"], f, ["A", "B"], [out])


def xor2(out: Path, devices: Path, name: str = "za_xor2_1") -> Netlist:
    """XOR2 on 8 sites: the NOR2 left, a diffusion break, the AOI21 right; gates A B | B A nr.

    NMOS  VSS |A| nr |B| VSS  ||  VSS |B| q1 |A| X |nr| VSS
    PMOS  nr |A| p1 |B| VDD   ||  r1 |B| VDD |A| r1 |nr| X
    nr: from its PMOS column down a riser at the left edge to NL, along NL over the trimmed
    VSS columns, up to C1 and on to its gate contact. B: the two B gates joined by a GatPoly bar
    at C1 (one contact, the pin pad). A: a lane at C2 between its two gate contacts. r1: L3
    under the VDD column. X: NL from its NMOS column to a riser at the right edge.
    """
    net = xor_netlist(name)
    nrow = [["VSS", "A", "nr", "B", "VSS"], ["VSS", "B", "q1", "A", "X", "nr", "VSS"]]
    c = ComplexCell(name, _sites(nrow), devices, ["A", "B", "X"])
    c.rows_of("n", nrow, bare={"q1"})
    c.rows_of("p", [["nr", "A", "p1", "B", "VDD"], ["r1", "B", "VDD", "A", "r1", "nr", "X"]], bare={"p1"})
    c.verify(net)
    lv = c.lv
    for i in (0, 2, 3, 6):
        c.keep("n", i, hi=lv.n_keep_hi)
    c.keep("p", 4, lo=lv.p_keep_lo)
    for gx in c.gx:
        c.gate_link(gx)
    wa, sp, ha, ec = rule("M1_a"), rule("M1_b"), rule("Cnt_a") / 2, rule("M1_c1")
    hp = ha + rule("Cnt_d")  # GatPoly half-size around a gate contact
    gb = rule("Gat_a") / 2
    c1l, c2a = lv.c1_lane(), lv.c2_lane(access=True)
    # Riser boxes first: the contacts keep M1_b from them.
    nr_x = c.s("p", 0)[0]
    xr1 = c.s("p", 6)[2]
    xr0 = xr1 - wa
    v1 = c.s("n", 5)[0] - sp                     # nr's climb from NL to C1, left of X's column
    v0 = v1 - wa
    # B: bar at C1, contact and pin pad on the track nearest the bar's middle
    tracks = c.tracks_()
    tb = min(tracks, key=lambda t: abs(t - (c.gx[1] + c.gx[2]) / 2))
    pw = grid_up(max(rule("V1_a") + 2 * rule("V1_c1"), rule("M1_d") / (c1l[1] - c1l[0] + ec)), 0.01)
    c.wire("B", tb - pw / 2, c1l[0] - ec, tb + pw / 2, c1l[1])
    c.bar(1, 2, lv.c1)
    c.contact(1, tb, lv.c1)
    # A: lane at C2 between its contacts (left one clear of nr's riser)
    xa0 = max(c.gx[0], nr_x + wa + sp + ha)
    c.wire("A", xa0 - ha, c2a[0], c.gx[3] + ha, c2a[1])
    c.contact(0, xa0, lv.c2)
    c.contact(3, c.gx[3], lv.c2)
    # nr: riser, NL, climb, C1 to its contact (clear of the X riser and of A's gate line)
    c.m1(nr_x, lv.nl[0], nr_x + wa, c.s("p", 0)[1] + ec)
    c.m1(nr_x, lv.nl[0], v1, lv.nl[1])
    c.m1(v0, lv.nl[0], v1, c1l[1])
    xn = min(c.gx[4], xr0 - sp - ha)
    if xn - hp < c.gx[3] + gb + rule("Gat_b") - 1e-6:
        raise ValueError(f"{name}: nr's gate contact too close to A's gate line")
    c.m1(v0, c1l[0], xn + ha, c1l[1])
    c.contact(4, xn, lv.c1)
    # X: NL from its NMOS column to the right-edge riser, up into the PMOS column
    c.wire("X", c.s("n", 5)[0], lv.nl[0], xr1, lv.nl[1])
    c.wire("X", xr0, lv.nl[0], xr1, c.s("p", 6)[1] + ec)
    c.wire("X", *c.s("p", 6))
    # r1: L3 under the VDD column
    c.m1(c.s("p", 3)[0], lv.l3[0], c.s("p", 5)[2], lv.l3[1])
    for i in (0, 2, 3, 6):
        c.rail("n", i)
    for i in (2, 4):
        c.rail("p", i)
    c.write(out / f"{name}.gds")
    return net


def xnor2(out: Path, devices: Path, name: str = "za_xnor2_1") -> Netlist:
    """XNOR2 on 8 sites, the mirror of xor2: NAND2 left, a break, the OAI21 right; A B | B A nd.

    NMOS  nd |A| m1 |B| VSS   ||  s1 |B| VSS |A| s1 |nd| Y
    PMOS  VDD |A| nd |B| VDD  ||  VDD |B| q1 |A| Y |nd| VDD
    nd: up a riser at the left edge to L3, along L3 over the trimmed VDD columns, down to C2 and
    on to its gate contact. B: bar at C2 with the pin pad. A: a lane at C1. s1: NL under the VSS
    column. Y: L3 from its PMOS column to a riser at the right edge, down into the NMOS column.
    """
    net = xor_netlist(name, inverted=True)
    nrow = [["nd", "A", "m1", "B", "VSS"], ["s1", "B", "VSS", "A", "s1", "nd", "Y"]]
    c = ComplexCell(name, _sites(nrow), devices, ["A", "B", "Y"])
    c.rows_of("n", nrow, bare={"m1"})
    c.rows_of("p", [["VDD", "A", "nd", "B", "VDD"], ["VDD", "B", "q1", "A", "Y", "nd", "VDD"]], bare={"q1"})
    c.verify(net)
    lv = c.lv
    c.keep("n", 4, hi=lv.n_keep_hi)
    for i in (0, 2, 3, 6):
        c.keep("p", i, lo=lv.p_keep_lo)
    for gx in c.gx:
        c.gate_link(gx)
    wa, sp, ha, ec = rule("M1_a"), rule("M1_b"), rule("Cnt_a") / 2, rule("M1_c1")
    hp = ha + rule("Cnt_d")
    gb = rule("Gat_a") / 2
    c1a, c2l = lv.c1_lane(access=True), lv.c2_lane()
    nd_x = c.s("n", 0)[0]
    yr1 = c.s("n", 6)[2]
    yr0 = yr1 - wa
    v1 = c.s("p", 5)[0] - sp
    v0 = v1 - wa
    tracks = c.tracks_()
    tb = min(tracks, key=lambda t: abs(t - (c.gx[1] + c.gx[2]) / 2))
    pw = grid_up(max(rule("V1_a") + 2 * rule("V1_c1"), rule("M1_d") / (c2l[1] + ec - c2l[0])), 0.01)
    c.wire("B", tb - pw / 2, c2l[0], tb + pw / 2, c2l[1] + ec)
    c.bar(1, 2, lv.c2)
    c.contact(1, tb, lv.c2)
    xa0 = max(c.gx[0], nd_x + wa + sp + ha)
    c.wire("A", xa0 - ha, c1a[0], c.gx[3] + ha, c1a[1])
    c.contact(0, xa0, lv.c1)
    c.contact(3, c.gx[3], lv.c1)
    c.m1(nd_x, c.s("n", 0)[3] - ec, nd_x + wa, lv.l3[1])
    c.m1(nd_x, lv.l3[0], v1, lv.l3[1])
    c.m1(v0, c2l[0], v1, lv.l3[1])
    xn = min(c.gx[4], yr0 - sp - ha)
    if xn - hp < c.gx[3] + gb + rule("Gat_b") - 1e-6:
        raise ValueError(f"{name}: nd's gate contact too close to A's gate line")
    c.m1(v0, c2l[0], xn + ha, c2l[1])
    c.contact(4, xn, lv.c2)
    c.wire("Y", *c.s("n", 6))
    c.wire("Y", c.s("p", 5)[0], lv.l3[0], yr1, lv.l3[1])
    c.wire("Y", yr0, c.s("n", 6)[3] - ec, yr1, lv.l3[1])
    c.m1(c.s("n", 3)[0], lv.nl[0], c.s("n", 5)[2], lv.nl[1])
    for i in (2, 4):
        c.rail("n", i)
    for i in (0, 2, 3, 6):
        c.rail("p", i)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- MUX2

def mux2_netlist(name: str) -> Netlist:
    """X = S ? A1 : A0 as S -> Sb (inverter), Xb = AOI22(A0.Sb, S.A1), X = !Xb (inverter):
    static CMOS, 12 transistors; the inputs see only gates and X is driven by an inverter
    (transmission-gate forms load A0/A1 with diffusion and need a buffer to restore)."""
    pdn = Parallel(Series("A0", "Sb"), Series("S", "A1"))
    pun = Series(*reversed(dual(pdn).parts))
    f = (fets("S", "n", "Sb", "VSS", WN, "MNs", "i") + fets("S", "p", "Sb", "VDD", WP, "MPs", "i")
         + fets(pdn, "n", "Xb", "VSS", WN, "MN", "k") + fets(pun, "p", "Xb", "VDD", WP, "MP", "x")
         + fets("Xb", "n", "X", "VSS", WN, "MNo", "o") + fets("Xb", "p", "X", "VDD", WP, "MPo", "o"))
    return Netlist(name, ["A0", "A1", "S", "X", "VDD", "VSS"], f, ["A0", "A1", "S"], ["X"])


def mux2(out: Path, devices: Path, name: str = "za_mux2_1") -> Netlist:
    """MUX2 on 10 sites: the S inverter, the AOI22, the output inverter, a break between each.

    NMOS  Sb |S| VSS || VSS |Sb| k1 |A0| Xb |S| k2 |A1| VSS || VSS |Xb| X
    PMOS  Sb |S| VDD || x1 |Sb| VDD |A0| x1 |S| Xb |A1| x1 || VDD |Xb| X
    Sb: a riser at the left edge, NL over the trimmed VSS columns, up to its gate contact at C1.
    S: a lane at C2 between its two gate contacts. Xb: its NMOS column up to C1, a riser to its
    PMOS column, C1 on to the output inverter's gate. x1: L3 under the VDD column, PL over Xb.
    (No single PMOS Euler path: the AOI22 row ends on x1 at both ends, the inverters on VDD.)
    """
    net = mux2_netlist(name)
    nrow = [["Sb", "S", "VSS"], ["VSS", "Sb", "k1", "A0", "Xb", "S", "k2", "A1", "VSS"], ["VSS", "Xb", "X"]]
    c = ComplexCell(name, _sites(nrow), devices, ["A0", "A1", "S", "X"])
    c.rows_of("n", nrow, bare={"k1", "k2"})
    c.rows_of("p", [["Sb", "S", "VDD"], ["x1", "Sb", "VDD", "A0", "x1", "S", "Xb", "A1", "x1"],
                    ["VDD", "Xb", "X"]])
    c.verify(net)
    lv = c.lv
    for i in (1, 2):
        c.keep("n", i, hi=lv.n_keep_hi)
    c.keep("p", 3, lo=lv.p_keep_lo)
    c.keep("p", 5, hi=lv.p_keep_hi)
    for gx in c.gx:
        c.gate_link(gx)
    wa, sp, ha, ec = rule("M1_a"), rule("M1_b"), rule("Cnt_a") / 2, rule("M1_c1")
    hp = ha + rule("Cnt_d")
    gb, gsp = rule("Gat_a") / 2, rule("Gat_b")
    c1l, c2a = lv.c1_lane(), lv.c2_lane(access=True)
    tracks = c.tracks_()
    half = rule("V1_a") / 2 + rule("V1_c1")
    sb_x = c.s("n", 0)[0]
    # A0: pad at C1 on the track right of its gate line's left neighbour (Sb's contact)
    t_a0 = min((t for t in tracks if t > c.gx[1] + hp), key=lambda t: abs(t - c.gx[2]))
    pa0 = c.pad("A0", 2, t_a0, "C1")
    # Sb: contact on its gate at C1, GatPoly Gat_b from A0's, Metal1 M1_b from A0's pad
    xc_a0 = min(max(c.gx[2], t_a0 - (half - ha)), t_a0 + (half - ha))  # as pad() places it
    xs = min(c.gx[1], pa0[0] - sp - ha, xc_a0 - 2 * hp - gsp)
    c.m1(sb_x, c.s("n", 0)[3] - ec, sb_x + wa, c.s("p", 0)[1] + ec)
    c.m1(sb_x, lv.nl[0], xs + ha, lv.nl[1])
    c.m1(xs - ha, lv.nl[0], xs + ha, lv.c1)
    c.contact(1, xs, lv.c1)
    # Xb: NMOS column 4 up to C1 (right part of its strip, clear of A0's pad), C1 to the output
    # inverter's gate, a riser (right part of PMOS column 5) up to its PMOS column.
    s4, s5 = c.s("n", 4), c.s("p", 5)
    xb0 = max(s4[0], pa0[2] + sp)
    c.m1(xb0, s4[1], s4[2], c1l[1])
    xr0 = c.s("p", 8)[2] - wa          # X riser at the right edge
    xg = min(c.gx[5], xr0 - sp - ha)
    c.m1(xb0, c1l[0], xg + ha, c1l[1])
    c.contact(5, xg, lv.c1)
    c.m1(s5[2] - wa, c1l[0], s5[2], s5[1] + ec)
    # S: contacts on gates 0 (clear of the Sb riser) and 3 (clear of the Xb riser), lane at C2
    xs0 = max(c.gx[0], sb_x + wa + sp + ha)
    xs3 = min(c.gx[3], s5[2] - wa - sp - ha)
    if xs3 - hp < c.gx[2] + gb + gsp - 1e-6:
        raise ValueError(f"{name}: S's gate contact too close to A0's gate line")
    c.wire("S", xs0 - ha, c2a[0], xs3 + ha, c2a[1])
    c.contact(0, xs0, lv.c2)
    c.contact(3, xs3, lv.c2)
    # A1: pad at C2 on the first track clear of the Xb riser
    t_a1 = min(t for t in tracks if t - half >= s5[2] + sp)
    c.pad("A1", 4, t_a1, "C2")
    # x1: L3 under the VDD column, PL over the Xb column
    c.m1(c.s("p", 2)[0], lv.l3[0], c.s("p", 4)[2], lv.l3[1])
    for i in (4, 6):
        c.strip_to("x1", "p", i, lv.pl[1])
    c.m1(c.s("p", 4)[0], lv.pl[0], c.s("p", 6)[2], lv.pl[1])
    # X: riser at the right edge; access on the track left of it, over the PMOS column
    c.wire("X", *c.s("p", 8))
    c.wire("X", xr0, c.s("n", 8)[3] - ec, xr0 + wa, c.s("p", 8)[1] + ec)
    c.wire("X", *c.s("n", 8))
    tx = max(t for t in tracks if t < c.x("p", 8))
    c.access_left("X", "p", 8, tx, 0, 99)
    for i in (1, 2, 6, 7):
        c.rail("n", i)
    for i in (1, 3, 7):
        c.rail("p", i)
    c.write(out / f"{name}.gds")
    return net
