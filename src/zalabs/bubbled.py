"""NAND and NOR gates with one inverted input (the kit's nand2b, nor2b, nand3b): the input's
inverter and the gate in one diffusion row, netlist first (zalabs.logic), then the layout.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from .cellgen import CellLayout, Netlist
from .cells import H, edge_column, gate2x2_netlist
from .complexgates import UM, ComplexCell, grid_down, grid_up
from .logic import Parallel, Series, dual, fets
from .tech import rule
from .template import template


def gate2b(kind: str, out: Path, devices: Path, name: str, drive: int) -> Netlist:
    """NAND2B (kind 'nand': Y = !(!A_N & B)) or NOR2B ('nor': Y = !(A | !B_N)) of drive 1 or 2."""
    if drive == 1:
        return _gate2b_1(kind, out, devices, name)
    if drive == 2:
        return _gate2b_2(kind, out, devices, name)
    raise ValueError(f"{name}: drive {drive}: 1 or 2")


# ---------------------------------------------------------------- drive 1 and NAND3B

# Drive 1: device widths from the kit's CDL (sg13g2_nand2b_1, nor2b_1, nand3b_1): the input
# inverter narrower than the gate, which keeps the kit baseline.
_B1_INV = {"n": 0.55, "p": 0.84}
_B1_GATE = {"n": 0.74, "p": 1.12}


def _gate2b_1(kind: str, out: Path, devices: Path, name: str) -> Netlist:
    """NAND2B/NOR2B of drive 1 on 5 sites (the kit's width). The inverter's output (ai, bi)
    is next to Y in the series stack: it arrives last, one inverter after its pin, and then
    finds the stack's inner node already at the rail.

    NAND2B  NMOS  ai |A_N| VSS |B| n1 |ai| Y      NOR2B  PMOS  bi |B_N| VDD |A| p1 |bi| Y
            PMOS  ai |A_N| VDD |B| Y  |ai| VDD           NMOS  bi |B_N| VSS |A| Y  |bi| VSS
    Pins on the Metal2 tracks: the bubbled input, the plain input, Y, left to right.
    """
    if kind == "nand":
        inv_in, inner, ext = "A_N", "ai", ["B"]
    elif kind == "nor":
        inv_in, inner, ext = "B_N", "bi", ["A"]
    else:
        raise ValueError(f"kind {kind!r}: 'nand' or 'nor'")
    net = _b1_netlist(kind, name, inv_in, inner, ext)
    pads = {inv_in: ("s", 1), ext[0]: ("p", 2)}
    _b1_layout(net, kind, inv_in, inner, ext, pads, 3, out, devices)
    return net


def nand3b(out: Path, devices: Path, name: str) -> Netlist:
    """NAND3B: Y = !(!A_N & B & C) on 6 sites, one site less than the kit's: the NMOS stack
    ai (next to Y: it arrives last), B, C (next to VSS), as the kit's.

    NMOS  ai |A_N| VSS |C| n2 |B| n1 |ai| Y
    PMOS  ai |A_N| VDD |C| Y  |B| VDD |ai| Y
    Pins on the Metal2 tracks A_N, B, C, Y left to right: B's pad beside A_N's (both next to
    the ai lane), C's on the other level, across B's and ai's gate lines.
    """
    inv_in, inner, ext = "A_N", "ai", ["B", "C"]
    net = _b1_netlist("nand", name, inv_in, inner, ext)
    pads = {"A_N": ("s", 1), "B": ("s", 2), "C": ("p", 3)}
    _b1_layout(net, "nand", inv_in, inner, ext, pads, 4, out, devices)
    return net


def _b1_netlist(kind: str, name: str, inv_in: str, inner: str, ext: list[str]) -> Netlist:
    """Inverter inv_in -> inner, then a NAND (kind 'nand') or NOR of inner and ext. The series
    stack is listed from Y: inner first, then ext in order."""
    pdn = Series(inner, *ext) if kind == "nand" else Parallel(inner, *ext)
    f = (fets(inv_in, "n", inner, "VSS", _B1_INV["n"], "MNi", "i")
         + fets(inv_in, "p", inner, "VDD", _B1_INV["p"], "MPi", "i")
         + fets(pdn, "n", "Y", "VSS", _B1_GATE["n"], "MN", "n")
         + fets(dual(pdn), "p", "Y", "VDD", _B1_GATE["p"], "MP", "p"))
    ins = sorted([inv_in, *ext])
    return Netlist(name, ins + ["Y", "VDD", "VSS"], f, ins, ["Y"])


def _b1_gap(a: tuple, b: tuple) -> float:
    """Euclidean distance between two boxes (x0, y0, x1, y1), 0 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def _b1_clear(drawn: dict[str, list], net: str, m1: list[tuple], poly: list[tuple]) -> bool:
    """New Metal1 and GatPoly boxes of `net` keep M1_b and Gat_b from every other net's drawn."""
    sp, gs = rule("M1_b") - 1e-6, rule("Gat_b") - 1e-6
    return (all(_b1_gap(a, b) >= sp for n, b in drawn["Metal1"] if n != net for a in m1)
            and all(_b1_gap(a, b) >= gs for n, b in drawn["GatPoly"] if n != net for a in poly))


def _b1_layout(net: Netlist, kind: str, inv_in: str, inner: str, ext: list[str],
               pads: dict[str, tuple[str, int]], y_track: int, out: Path, devices: Path) -> None:
    """The inverter and the gate in one row pair, the inverter at the left end sharing its rail
    column with the gate. Between the rows, from the series row (NMOS for a NAND) outwards:

      SL  the inner lane, just inside the series row over its trimmed rail column, from the
          inner riser (left edge, joining the inverter's output columns) to a short leg up to
          the inner gate's contact (at Cnt_e from the series row)
      S   pad bars M1_b past SL, as tall as the room up to P allows
      P   pad bars at the parallel row, their contacts at Cnt_e from it
      PL  the Y lane, just inside the parallel row under its trimmed rail columns, from its
          first Y column to the Y riser (right edge, on Y's Metal2 track)
    pads: input -> (level 's' or 'p', index of its Metal2 track); y_track: Y's track index.
    Each gate contact sits as near its pad's track (the inner one: its gate line) as Gat_b and
    M1_b from the other nets allow; a bar short of M1_d grows along its level.
    """
    s, p = ("n", "p") if kind == "nand" else ("p", "n")
    rail = {"n": "VSS", "p": "VDD"}
    sgn = 1 if s == "n" else -1  # from the series row towards the parallel row
    gates = list(reversed(ext))  # left to right after the inverter; the inner gate last
    k = len(gates)
    items = {q: [inner, (inv_in, _B1_INV[q]), rail[q]] for q in (s, p)}
    for j, g in enumerate(gates):
        items[s] += [(g, _B1_GATE[s]), f"{s}{k - j}"]  # series nodes as logic.fets names them
        items[p] += [(g, _B1_GATE[p]), "Y" if j % 2 == 0 else rail[p]]
    items[s] += [(inner, _B1_GATE[s]), "Y"]
    items[p] += [(inner, _B1_GATE[p]), "Y" if k % 2 == 0 else rail[p]]
    ncol = k + 3
    x0 = edge_column()
    sites = math.ceil((2 * x0 + 2 * H * (ncol - 1)) / template().site_w - 1e-9)
    c = CellLayout(net.name, sites, devices)
    series_nodes = {f"{s}{j}" for j in range(1, k + 1)}
    for q in ("n", "p"):
        c.row(q, x0, items[q], bare=series_nodes if q == s else set())
    c.verify(net)
    rs, rp = c.rows[s], c.rows[p]
    gx = rs.gates
    ha, ec, sp, wa = rule("Cnt_a") / 2, rule("M1_c1"), rule("M1_b"), rule("M1_a")
    hp, hv, hw = ha + rule("Cnt_d"), rule("V1_a") / 2, rule("Gat_a") / 2
    bar_h = rule("V1_a") + 2 * rule("V1_c")       # a Via1 fits across with V1_c ...
    pad_half = hv + rule("V1_c1")                 # ... and along with V1_c1

    def facing(r) -> float:
        return r.y1 if r.kind == "n" else r.y0   # a row's Activ edge facing the other row

    def strip(q: str, i: int) -> tuple:
        b = c.strip(q, i)
        return b.left * UM, b.bottom * UM, b.right * UM, b.top * UM

    def inner_end(q: str, i: int) -> float:
        b = strip(q, i)
        return b[3] if q == "n" else b[1]

    def middle(q: str, i: int) -> float:
        b = strip(q, i)
        return (b[1] + b[3]) / 2

    # Levels. The series row's first two columns (inverter output, rail) keep Metal1 only over
    # their contacts, so SL passes over the rail column and leaves no notch at the output's.
    for i in (0, 1):
        c.trim(s, i, facing(rs))
    sl_from = inner_end(s, 1) + sgn * sp
    sl = sorted((sl_from, sl_from + sgn * wa))
    s_near = sl_from + sgn * (wa + sp)
    off = max(rule("Cnt_e"), rule("Gat_d") + rule("Cnt_d")) + ha
    c_i = facing(rs) + sgn * off
    c_p = facing(rp) - sgn * off
    c_s = c_i if sgn * (s_near + sgn * ha) < sgn * c_i else s_near + sgn * ha
    p_edge = c_p + sgn * ha                       # P bars flush with their contacts' far side
    s_far = p_edge - sgn * (bar_h + sp)           # S bars end M1_b short of P bars
    if sgn * (s_far - s_near) < bar_h - 1e-6 or sgn * (c_s + sgn * ha) > sgn * s_far + 1e-6:
        raise ValueError(f"{net.name}: no room for S pads between SL and P")
    pl_from = p_edge + sgn * sp
    pl = sorted((pl_from, pl_from + sgn * wa))
    # Parallel rail columns right of the first Y column: contacts that PL passes dropped.
    ycols = [i for i in range(ncol) if items[p][2 * i] == "Y"]
    for i in range(ycols[0] + 1, ncol):
        if items[p][2 * i] == rail[p]:
            c.trim(p, i, pl_from + sgn * (wa + sp + ec + ha))
    drawn: dict[str, list] = {"Metal1": [], "GatPoly": []}

    def m1(n: str, box: tuple) -> None:
        drawn["Metal1"].append((n, box))
        if n in net.inputs + net.outputs:
            c.pin(n, *box)
        else:
            c.m1(*box)

    # Rails, and every contacted column's strip with its net.
    for q in (s, p):
        for i in range(ncol):
            cn = items[q][2 * i]
            if i not in c.rows[q].strips:
                continue
            b = strip(q, i)
            if cn == rail[q]:
                c.to_rail(q, i)
                drawn["Metal1"].append((cn, (b[0], 0.0, b[2], b[3]) if q == "n" else (b[0], b[1], b[2], c.t.height)))
            elif cn == "Y":
                m1("Y", b)
            else:
                drawn["Metal1"].append((cn, b))
    for g, x in zip([inv_in, *gates, inner], gx):
        c.gate_link(x)
        drawn["GatPoly"].append((g, (x - hw, c.rows["n"].y0, x + hw, c.rows["p"].y1)))
    tracks = c.t.tracks(c.width)
    # Y: riser on its track at the right edge, from the series row's output column through PL
    # (and on into the parallel row's last column when that is Y too); PL to the first Y column.
    ty = tracks[y_track]
    yx = (ty - hv - rule("V1_c"), ty + hv + rule("V1_c"))
    if yx[1] + sp / 2 > c.width + 1e-6:
        raise ValueError(f"{net.name}: Y's riser on track {ty} comes within M1_b/2 of the edge")
    ys = [middle(s, ncol - 1), pl[0], pl[1]] + ([middle(p, ncol - 1)] if items[p][-1] == "Y" else [])
    m1("Y", (yx[0], min(ys), yx[1], max(ys)))
    m1("Y", (strip(p, ycols[0])[0], pl[0], yx[1], pl[1]))
    # Inner riser at the left edge: the inverter's two output columns.
    ix = strip(s, 0)[0]
    iy = sorted((middle(s, 0), middle(p, 0)))
    m1(inner, (ix, iy[0], ix + wa, iy[1]))

    def place(n: str, gi: int, yc: float, shapes, prefer: float) -> tuple[float, list]:
        """The gate contact x on gate line gi nearest `prefer` (and its Metal1, shapes(x), a
        list of alternatives) that clears every other net; tried on the grid within a
        contacted pitch of the line (beyond, the neighbour lines are in the way)."""
        g, grid = gx[gi], rule("grid")
        n_steps = round(2 * H / grid)
        for xc in sorted((round(g + grid * d, 3) for d in range(-n_steps, n_steps + 1)),
                         key=lambda x: (abs(x - prefer), x)):
            poly = [(min(xc - hp, g - hw), yc - hp, max(xc + hp, g + hw), yc + hp)]
            for boxes in shapes(xc):
                if _b1_clear(drawn, n, boxes, poly):
                    drawn["GatPoly"].append((n, poly[0]))
                    return xc, boxes
        raise ValueError(f"{net.name}: no room for {n}'s gate contact")

    # Inner contact on its gate line, its Metal1 widened to the left into a leg to SL (a
    # narrower overlap would leave a diagonal neck under M1_a), SL from the riser.
    def inner_shapes(xc):
        return [[(xc - wa, c_i - ha - ec, xc + ha, c_i + ha + ec),
                 (xc - wa, min(c_i, sl[0]), xc, max(c_i, sl[1])),
                 (ix, sl[0], xc, sl[1])]]

    xi, boxes = place(inner, k + 1, c_i, inner_shapes, gx[k + 1])
    c.gate_pad(gx[k + 1], xi, c_i)
    for b in boxes:
        m1(inner, b)
    # Input pads, P first (their bars cross the gate lines between): a bar holding the contact
    # and a Via1 on the input's track.
    order = [inv_in, *gates]
    for n, (lvl, ti) in sorted(pads.items(), key=lambda kv: kv[1][0] != "p"):
        t = tracks[ti]
        yc, by = (c_s, sorted((s_near, s_far))) if lvl == "s" else (c_p, sorted((p_edge - sgn * bar_h, p_edge)))

        def bar(xc, t=t, by=by):
            x0_, x1_ = min(xc - ha - ec, t - pad_half), max(xc + ha + ec, t + pad_half)
            w = grid_up(rule("M1_d") / (by[1] - by[0]))
            if x1_ - x0_ >= w:
                return [[(x0_, by[0], x1_, by[1])]]
            return [[(round(x1_ - w, 3), by[0], x1_, by[1])], [(x0_, by[0], round(x0_ + w, 3), by[1])]]

        xc, boxes = place(n, order.index(n), yc, bar, t)
        g = gx[order.index(n)]
        c.rect("Cont", xc - ha, yc - ha, xc + ha, yc + ha)
        c.rect("GatPoly", min(xc - hp, g - hw), yc - hp, max(xc + hp, g + hw), yc + hp)
        m1(n, boxes[0])
    c.write(out / f"{net.name}.gds")


# ---------------------------------------------------------------- drive 2

# Widths (um) as the kit's CDL: the inverter's NMOS and PMOS, then one finger of the NAND2/NOR2
# (two fingers per input).
_B2_WIDTHS = {"nand": (0.55, 0.84, 0.72, 1.12), "nor": (0.64, 1.0, 0.72, 1.12)}
# (inverted pin, direct input, the inverter's output): the kit's pin names; the inverter's
# output carries the name of the input it stands for, as in the kit's CDL.
_B2_NETS = {"nand": ("A_N", "B", "A"), "nor": ("B_N", "A", "B")}


def _b2_netlist(kind: str, name: str) -> Netlist:
    """The inverter of the inverted pin and a NAND2/NOR2 of drive 2 (cells.gate2x2_netlist) of the
    direct input and the inverter's output: the direct input next to Y, the inverter's output next
    to the rail (the kit's stack order)."""
    inv, d, x = _B2_NETS[kind]
    wni, wpi, wn, wp = _B2_WIDTHS[kind]
    gate = gate2x2_netlist(kind, name, wn, wp, outer=d)
    f = fets(inv, "n", x, "VSS", wni, "MNi", "i") + fets(inv, "p", x, "VDD", wpi, "MPi", "i") + gate.fets
    ins = sorted((inv, d))
    return Netlist(name, ins + ["Y", "VDD", "VSS"], f, ins, ["Y"])


def _b2_centres(c: ComplexCell, kind: str, i: int) -> list[float]:
    """Contact centres (um, bottom up) of a diffusion column."""
    cx, r, _ = c.cols[kind][i]
    col = db.Box(round((cx - 0.2) / UM), round(r.y0 / UM), round((cx + 0.2) / UM), round(r.y1 / UM))
    return sorted(p.bbox().center().y * UM for p in (c.regions["Cont"] & db.Region(col)).each())


def _b2_lane_contact(c: ComplexCell, gx: float, xc: float, yc: float) -> None:
    """A gate contact inside a Metal1 lane (the lane gives the endcaps along it): Cont, its
    GatPoly and a bridge to the gate line at gx."""
    hc, hp, hg = rule("Cnt_a") / 2, rule("Cnt_a") / 2 + rule("Cnt_d"), rule("Gat_a") / 2
    c.rect("Cont", xc - hc, yc - hc, xc + hc, yc + hc)
    c.rect("GatPoly", xc - hp, yc - hp, xc + hp, yc + hp)
    c.rect("GatPoly", min(gx - hg, xc), yc - hg, max(gx + hg, xc), yc + hg)


def _b2_pad_h(width: float) -> float:
    """Height of a C2 pad this wide: its contact with the endcaps, and M1_d."""
    return grid_up(max(rule("Cnt_a") + 2 * rule("M1_c1"), rule("M1_d") / width))


def _gate2b_2(kind: str, out: Path, devices: Path, name: str) -> Netlist:
    """NAND2B/NOR2B of drive 2: the inverter and the gate in one row each, no diffusion break.

    series row    X |i| rail |X| m1 |d| Y |d| q1 |X| rail     (m1, q1 bare)
    parallel row  X |i| rail |X| Y |d| rail |d| Y |X| rail
    i the inverted pin, X the inverter's output, d the direct input; the series row is the NMOS
    row of the NAND, the PMOS row of the NOR.

    Y stays out of the gap between the rows: a lane along the top of the NMOS row (NL) and one
    along the bottom of the PMOS row (L3), over the rail columns whose contact nearest the gap is
    dropped, joined by a riser at the right edge; its access a widening of the riser onto the
    last track. The gap is left to the inputs on two contact levels: X from a strap at the left
    edge along a lane at C1 through contacts on its two gate lines; at C2, the pad of i between
    the strap and X's first gate line, and d's pad on a poly bar between its two gate lines.
    The row sits at the right edge: the spare width goes left, to the strap and i's contact.
    """
    net = _b2_netlist(kind, name)
    inv, d, x = _B2_NETS[kind]
    wni, wpi, wn, wp = _B2_WIDTHS[kind]
    t = template()
    ha, ec, sp, wa = rule("Cnt_a") / 2, rule("M1_c1"), rule("M1_b"), rule("M1_a")
    hp, hg, gatb = ha + rule("Cnt_d"), rule("Gat_a") / 2, rule("Gat_b")
    hw = rule("V1_a") / 2 + rule("V1_c1")   # half a pad: a Via1 with its endcaps across
    edge = edge_column()
    span = 10 * H                           # five gates at the contacted pitch
    sites = math.ceil(round((2 * edge + span) / t.site_w, 6))
    c = ComplexCell(name, sites, devices, [inv, d, "Y"])
    c0 = round(c.width - edge - span, 3)
    series = "n" if kind == "nand" else "p"
    rail = {"n": "VSS", "p": "VDD"}
    wi = {"n": wni, "p": wpi}
    wg = {"n": wn, "p": wp}
    items = {}
    for k in ("n", "p"):
        mid = ["m1", (d, wg[k]), "Y", (d, wg[k]), "q1"] if k == series else \
              ["Y", (d, wg[k]), rail[k], (d, wg[k]), "Y"]
        items[k] = [x, (inv, wi[k]), rail[k], (x, wg[k])] + mid + [(x, wg[k]), rail[k]]
    for k in ("n", "p"):
        r = c.row(k, c0, items[k], bare={"m1", "q1"})
        c.cols[k] = [(cx, r, i) for i, cx in enumerate(r.columns)]
    c.gx = c.rows["n"].gates
    if c.rows["p"].gates != c.gx:
        raise ValueError(f"{name}: NMOS and PMOS gates do not line up")
    c.verify(net)
    nets = {k: items[k][0::2] for k in ("n", "p")}
    ycol = {k: [i for i, n_ in enumerate(nets[k]) if n_ == "Y"] for k in ("n", "p")}
    # Rail columns beside the Y columns drop the contact nearest the gap: the Y lanes pass there.
    drop = {k: [i for i in range(2, len(nets[k])) if nets[k][i] == rail[k]] for k in ("n", "p")}
    for i in drop["n"]:
        cs = _b2_centres(c, "n", i)
        c.keep("n", i, hi=(cs[-2] + cs[-1]) / 2)
    for i in drop["p"]:
        cs = _b2_centres(c, "p", i)
        c.keep("p", i, lo=(cs[0] + cs[1]) / 2)
    last = len(nets["n"]) - 1
    s = {k: {i: c.s(k, i) for i in range(last + 1) if nets[k][i] not in ("m1", "q1")} for k in ("n", "p")}
    nl0 = round(max(s["n"][i][3] for i in drop["n"]) + sp, 3)
    nl = (nl0, round(nl0 + wa, 3))
    l31 = round(min(s["p"][i][1] for i in drop["p"]) - sp, 3)
    l3 = (round(l31 - wa, 3), l31)
    # Levels: C1 (X's lane) above the NMOS row, C2 (the pads, their top at the contact's endcap)
    # below the PMOS row, each clear of its row's Activ (Cnt_e, and Gat_d for the contact's poly)
    # and its Metal1.
    reach = max(rule("Cnt_e") + ha, rule("Gat_d") + hp)
    n_top = max([b[3] for b in s["n"].values()] + [nl[1]])
    p_bot = min([b[1] for b in s["p"].values()] + [l3[0]])
    c1 = grid_up(max(c.rows["n"].y1 + reach, n_top + sp + ha))
    c2 = grid_down(min(c.rows["p"].y0 - reach, p_bot - sp - ha - ec))
    if c2 - c1 < 2 * hp + gatb - 1e-6:
        raise ValueError(f"{name}: no room for two rows of gate contacts (C1 {c1}, C2 {c2})")
    pad_top = round(c2 + ha + ec, 3)
    g = c.gx
    tracks = c.tracks_()
    # Y: riser at the right edge (over the last column), the lanes out to it.
    rr = s["n"][last][2]
    rl = round(rr - wa, 3)
    ty = max(tr for tr in tracks if tr + hw <= rr + 1e-6)
    # X: its contact on the last gate line as far right as keeps M1_b from the riser.
    x4 = min(g[4], round(rl - sp - ec - ha, 3))
    if x4 - hp < g[3] + hg + gatb - 1e-6:
        raise ValueError(f"{name}: no room for X's contact between gate {g[3]} and the riser at {rl}")
    # The Y widening: as tall as a pad, from the pad's bottom up to L3.
    y_box = _b2_pad_h(rr - (ty - hw))
    if pad_top - y_box < c1 + ha + sp - 1e-6:
        raise ValueError(f"{name}: the C2 pads come within M1_b of the X lane")
    # It reaches over a PMOS Y column closer than M1_b (no notch).
    yx0 = min([ty - hw] + [s["p"][i][0] for i in ycol["p"] if ty - hw - sp < s["p"][i][2] < ty - hw])
    c.wire("Y", yx0, round(pad_top - y_box, 3), rr, l3[1])
    c.wire("Y", rl, nl[0], rr, l3[1])
    c.wire("Y", s["n"][ycol["n"][0]][0], nl[0], rr, nl[1])
    c.wire("Y", s["p"][ycol["p"][0]][0], l3[0], rr, l3[1])
    for k, lane in (("n", nl), ("p", l3)):
        for i in ycol[k]:
            c.strip_to("Y", k, i, lane[1] if k == "n" else lane[0])
    # X: the strap up the left edge, the lane at C1 through contacts on gate lines 1 and 4.
    s0n, s0p = s["n"][0], s["p"][0]
    strap = (s0n[0], round(s0n[0] + wa, 3))
    c.m1(strap[0], s0n[3] - ec, strap[1], s0p[1] + ec)
    c.m1(strap[0], c1 - ha, x4 + ha + ec, c1 + ha)
    _b2_lane_contact(c, g[1], g[1], c1)
    _b2_lane_contact(c, g[4], x4, c1)
    # The inverted pin: a contact bridged from gate line 0, between the strap and gate line 1.
    lo, hi = strap[1] + sp + ha, g[1] - hg - gatb - hp
    if lo > hi + 1e-6:
        raise ValueError(f"{name}: no room for {inv}'s contact between the X strap and gate {g[1]}")
    ti = min(tracks, key=lambda tr: abs(tr - (lo + hi) / 2))
    xi = round(min(max(ti, lo), hi), 3)
    # The direct input: a poly bar between gate lines 2 and 3, its contact on the track nearest
    # the middle column.
    td = min(tracks, key=lambda tr: abs(tr - c.x(series, 3)))
    xd = round(min(max(td, g[2]), g[3]), 3)
    pads = {}
    for net_, gx, xc, tr in ((inv, g[0], xi, ti), (d, xd, xd, td)):
        x0, x1 = min(xc - ha, tr - hw), max(xc + ha, tr + hw)
        h = _b2_pad_h(x1 - x0)
        if pad_top - h < c1 + ha + sp - 1e-6:
            raise ValueError(f"{name}: {net_}'s pad comes within M1_b of the X lane")
        c.wire(net_, x0, round(pad_top - h, 3), x1, pad_top)
        c.gate_pad(gx, xc, c2)
        pads[net_] = (x0, x1)
    c.rect("GatPoly", g[2] - hg, c2 - hp, g[3] + hg, c2 + hp)
    if (pads[inv][0] < strap[1] + sp - 1e-6 or pads[inv][1] + sp > pads[d][0] + 1e-6
            or pads[d][1] + sp > yx0 + 1e-6):
        raise ValueError(f"{name}: pads on tracks {ti}, {td}, {ty} too close to each other or X")
    for gx in g:
        c.gate_link(gx)
    for k in ("n", "p"):
        for i in range(last + 1):
            if nets[k][i] == rail[k]:
                c.rail(k, i)
    c.write(out / f"{name}.gds")
    return net
