"""The labs' cell generators: inverter, NAND2/NOR2 duals, NAND-k (any stack order, per-position
widths), the complex AOI gate, a multi-finger inverter and multi-stage cells composed of them.

Each is netlist first (the pull-down from the complement, the pull-up its dual), then the
layout in named steps on the template.
"""
from __future__ import annotations

import math
from pathlib import Path

from .cellgen import CellLayout, Fet, Netlist
from .logic import Parallel, Series, dual, fets
from .tech import dbu, rule
from .template import template

WN, WP = 0.74, 1.12  # kit sizing baseline (kit inv_1/nand2_1 CDL)

# Lab 5: one NAND3, the series stack listed from Y down to VSS; A is the critical input.
NAND3_ORDERS = {"za_nand3_cout_1": ("A", "B", "C"), "za_nand3_crail_1": ("C", "B", "A")}
# Lab 4: NMOS widths from Y to VSS (um). Uniform: the kit baseline. Progressive: the FET next
# to Y keeps the baseline, each one nearer VSS 0.07 um wider, up to what one NMOS finger of the
# template allows (template.WN_MAX 0.96).
NAND4_WIDTHS = {"za_nand4_1": [0.74, 0.74, 0.74, 0.74], "za_nand4ps_1": [0.74, 0.81, 0.88, 0.95]}
# Lab 3 units: PMOS 0.14 um, the largest for which the SPF stack's 8-unit PMOS fits one finger of
# our PMOS row (1.12 um, the kit inverter's PMOS); NMOS 0.37 um, half the kit inverter's NMOS, so
# the pull-down (D = 1, A = B = C = 2 units) is inverter-equivalent to a half-size kit inverter.
AOI_UNIT_P, AOI_UNIT_N = 0.14, 0.37
AOI_UNITS_N = {"D": 1, "A": 2, "B": 2, "C": 2}
AOI_UNITS_P = {
    "za_aoi_spf_1": {"D": 4, "A": 4, "B": 8, "C": 8},   # lecture: total Wp 24
    "za_aoi_wpf_1": {"D": 6, "A": 3, "B": 6, "C": 6},   # lecture: total Wp 21
}


def aoi_widths(name: str) -> tuple[dict[str, float], dict[str, float]]:
    wn = {g: round(u * AOI_UNIT_N, 3) for g, u in AOI_UNITS_N.items()}
    wp = {g: round(u * AOI_UNIT_P, 3) for g, u in AOI_UNITS_P[name].items()}
    return wn, wp


def inv_netlist(name: str = "za_inv_1", wn: float = WN, wp: float = WP) -> Netlist:
    f = fets("A", "n", "Y", "VSS", wn, "MN", "n") + fets("A", "p", "Y", "VDD", wp, "MP", "p")
    return Netlist(name, ["A", "Y", "VDD", "VSS"], f, ["A"], ["Y"])


def gate2_netlist(kind: str, name: str, wn: float = WN, wp: float = WP) -> Netlist:
    """NAND2 (kind 'nand') or NOR2 ('nor'): PDN from the complement, PUN its dual.

    Series stacks are listed from the output: B nearest Y, A nearest the rail.
    """
    pdn = Series("B", "A") if kind == "nand" else Parallel("B", "A")
    pun = dual(pdn)
    f = fets(pdn, "n", "Y", "VSS", wn, "MN", "n") + fets(pun, "p", "Y", "VDD", wp, "MP", "p")
    return Netlist(name, ["A", "B", "Y", "VDD", "VSS"], f, ["A", "B"], ["Y"])


def _pad(c: CellLayout, gate_x: float, track: float, yc: float, net: str) -> None:
    """Gate contact on a Metal2 track, its Metal1 as the pin (wide enough for a Via1)."""
    half = _pad_half()
    c.gate_pad(gate_x, track, yc)
    c.pin(net, track - half, yc - 0.2, track + half, yc + 0.2)


def _pad_half() -> float:
    # Via1 with its Metal1 endcap enclosure either way, plus a little for the contact's offset.
    return rule("V1_a") / 2 + rule("V1_c1") + 0.01


def _pad_y(wn: float, wp: float) -> float:
    t = template()
    return round(((t.nmos_bottom + wn) + (t.pmos_top - wp)) / 2, 3)


def inv(out: Path, devices: Path, wn: float = WN, wp: float = WP, name: str = "za_inv_1") -> Netlist:
    net = inv_netlist(name, wn, wp)
    c = CellLayout(name, 3, devices)
    tr = c.t.tracks(c.width)
    # Output column on the second track; the gate half a contacted pitch to its left.
    h = 0.255
    gx = tr[1] - h
    c.row("n", gx - h, ["VSS", ("A", wn), "Y"])
    c.row("p", gx - h, ["VDD", ("A", wp), "Y"])
    c.verify(net)
    c.gate_link(gx)
    _pad(c, gx, tr[0], _pad_y(wn, wp), "A")
    c.to_rail("n", 0)
    c.to_rail("p", 0)
    sn, sp = c.strip("n", 1), c.strip("p", 1)
    c.pin("Y", sn.left / 1000, sn.bottom / 1000, sn.right / 1000, sp.top / 1000)
    c.write(out / f"{name}.gds")
    return net


def gate2(kind: str, out: Path, devices: Path, wn: float = WN, wp: float = WP, name: str | None = None) -> Netlist:
    """NAND2/NOR2 on 4 sites: A | Y | B on the three inner Metal2 tracks."""
    name = name or f"za_{kind}2_1"
    net = gate2_netlist(kind, name, wn, wp)
    c = CellLayout(name, 4, devices)
    tr = c.t.tracks(c.width)
    h = 0.255
    xa, xb = tr[1] - h, tr[1] + h
    if kind == "nand":
        c.row("n", xa - h, ["VSS", ("A", wn), "n1", ("B", wn), "Y"], bare={"n1"})
        c.row("p", xa - h, ["VDD", ("A", wp), "Y", ("B", wp), "VDD"])
    else:
        c.row("n", xa - h, ["VSS", ("A", wn), "Y", ("B", wn), "VSS"])
        c.row("p", xa - h, ["VDD", ("A", wp), "p1", ("B", wp), "Y"], bare={"p1"})
    c.verify(net)
    for gx in (xa, xb):
        c.gate_link(gx)
    yc = _pad_y(wn, wp)
    _pad(c, xa, tr[0], yc, "A")
    _pad(c, xb, tr[2], yc, "B")
    c.to_rail("n", 0)
    c.to_rail("p", 0)
    # Output: the shared column of the parallel pair, jogging over the bare series
    # node to the far column of the series pair.
    jog = 0.26
    if kind == "nand":
        c.to_rail("p", 2)
        sn, sp = c.strip("n", 2), c.strip("p", 1)
        c.pin("Y", sp.left / 1000, sn.top / 1000 - jog, sp.right / 1000, sp.top / 1000)
        c.pin("Y", sp.left / 1000, sn.top / 1000 - jog, sn.right / 1000, sn.top / 1000)
        c.pin_box("Y", sn)
    else:
        c.to_rail("n", 2)
        sn, sp = c.strip("n", 1), c.strip("p", 2)
        c.pin("Y", sn.left / 1000, sn.bottom / 1000, sn.right / 1000, sp.bottom / 1000 + jog)
        c.pin("Y", sn.left / 1000, sp.bottom / 1000, sp.right / 1000, sp.bottom / 1000 + jog)
        c.pin_box("Y", sp)
    c.write(out / f"{name}.gds")
    return net


H = 0.255  # contacted gate pitch / 2 from the generator (Cnt_a/2 + Cnt_f + Gat_a/2), um


def nand_netlist(name: str, order: list[str], wn: list[float], wp: float) -> Netlist:
    """order: inputs from the output down to VSS; wn: their NMOS widths, same order."""
    widths = dict(zip(order, wn))
    pdn = Series(*order)
    f = fets(pdn, "n", "Y", "VSS", lambda g, i: widths[g], "MN", "n") + \
        fets(dual(pdn), "p", "Y", "VDD", wp, "MP", "p")
    return Netlist(name, sorted(order) + ["Y", "VDD", "VSS"], f, sorted(order), ["Y"])


def nand(out: Path, devices: Path, name: str, order: list[str], wn: list[float], wp: float = 1.12) -> Netlist:
    """NAND-k, one row: NMOS stack VSS .. Y left to right with bare inner nodes, PMOS
    VDD|Y|VDD.. in parallel; Y collected by a Metal1 bus under the PMOS (VDD columns trimmed)
    and a riser right of the stack; one input pad per Metal2 track."""
    k = len(order)
    net = nand_netlist(name, order, wn, wp)
    rail_m1 = rule("M1_b")
    # Leftmost column: its Activ ends 0.15 um (the generator's S/D extension) left of it, and
    # must stay Act_b/2 inside the cell so abutted Activ keeps its spacing.
    # The PMOS Activ there also needs pSD_c inside the template's pSD, which ends psd_tap_enc past the edge.
    c0 = round(0.15 + max(rule("Act_b") / 2, rule("pSD_c") - rule("pSD_c1")), 3)
    ck = c0 + 2 * H * k
    # Y riser: up from the NMOS output column, clear of the last input pad (on the track before it).
    pad_half = rule("V1_a") / 2 + rule("V1_c1")
    last_track = 0.48 * math.floor((c0 + 2 * H * k - H) / 0.48 + 0.5)
    riser = round(max(ck, last_track + pad_half + rule("M1_b") + 0.13), 3)
    bus_right = max(riser + 0.13, last_track + 0.48 + pad_half)
    sites = math.ceil((bus_right + rail_m1 / 2) / 0.48 - 1e-9)
    c = CellLayout(name, sites, devices)
    # step 1: rows (gates left to right from the VSS end of the stack)
    left_to_right = list(reversed(order))
    wl = list(reversed(wn))
    items_n: list = ["VSS"]
    items_p: list = ["VDD"]
    for i, g in enumerate(left_to_right):
        inner = f"n{k - 1 - i}" if i < k - 1 else "Y"
        items_n += [(g, wl[i]), inner]
        items_p += [(g, wp), "Y" if i % 2 == 0 else "VDD"]
    c.row("n", c0, items_n, bare={f"n{j}" for j in range(1, k)})
    rp = c.row("p", c0, items_p)
    c.verify(net)
    # step 2: Y bus under the PMOS: trim the VDD columns it passes
    t = c.t
    pmos_bottom = rp.y0
    for col in range(2, k + 1, 2):
        c.trim("p", col, pmos_bottom + 0.35)
    # Strips first: once wired, a column's Metal1 is part of its net's shape.
    sp = {col: c.strip("p", col) for col in range(k + 1)}
    sn = c.strip("n", k)
    sn0 = c.strip("n", 0)
    vdd_low = min(sp[col].bottom for col in range(2, k + 1, 2)) / 1000
    bus_t = round(vdd_low - rule("M1_b"), 3)
    bus_b = round(bus_t - 0.26, 3)
    c.pin("Y", riser - 0.13, sn.top / 1000 - 0.26, riser + 0.13, bus_t)
    c.pin("Y", sp[1].left / 1000, bus_b, bus_right, bus_t)
    for col in range(1, k + 1, 2):
        c.pin("Y", sp[col].left / 1000, bus_b, sp[col].right / 1000, sp[col].top / 1000)
    c.pin("Y", sn.left / 1000, sn.top / 1000 - 0.26, riser + 0.13, sn.top / 1000)
    c.pin_box("Y", sn)
    # step 3: gates and input pads, one Metal2 track each, between the stack and the bus
    n_top = max(sn0.top, sn.top) / 1000
    half_h = 0.17
    lo = max(n_top + rule("M1_b") + half_h, c.rows["n"].y1 + rule("Cnt_e") + rule("Cnt_a") / 2)
    hi = min(bus_b - rule("M1_b") - half_h, pmos_bottom - rule("Gat_d") - rule("Cnt_a") / 2 - rule("Cnt_d"))
    if lo > hi + 1e-9:
        raise ValueError(f"{name}: no room for the input pads between y {lo:.3f} and {hi:.3f}")
    yc = round((lo + hi) / 2 / 0.005) * 0.005
    tracks = t.tracks(c.width)
    for gx, (g, _) in zip(rp.gates, items_p[1::2]):
        c.gate_link(gx)
        track = min(tracks, key=lambda x: abs(x - gx))
        tracks.remove(track)
        c.input_pad(gx, track, yc, g)
    # step 4: rails
    c.to_rail("n", 0)
    for col in range(0, k + 1, 2):
        c.to_rail("p", col)
    c.write(out / f"{name}.gds")
    return net


def aoi_netlist(name: str, wn: dict[str, float], wp: dict[str, float]) -> Netlist:
    """Y = !(D + A.(B + C)): PDN D || (A in series with (B || C)), A next to Y; PUN its dual,
    D in series with (A || (B in series with C)), D next to VDD and C next to Y."""
    pdn = Parallel("D", Series("A", Parallel("B", "C")))
    pun = Series(Parallel("A", Series("C", "B")), "D")  # listed from Y: dual of the PDN
    f = fets(pdn, "n", "Y", "VSS", lambda g, i: wn[g], "MN", "m") + \
        fets(pun, "p", "Y", "VDD", lambda g, i: wp[g], "MP", "x")
    return Netlist(name, ["A", "B", "C", "D", "Y", "VDD", "VSS"], f, ["A", "B", "C", "D"], ["Y"])


def aoi(out: Path, devices: Path, name: str, wn: dict[str, float], wp: dict[str, float]) -> Netlist:
    """Y = !(D + A.(B + C)) in one row, gate order D A C B in both rows.

    NMOS: VSS |D| Y |A| m |C| VSS |B| m.  PMOS (bottom-aligned): VDD |D| x |A| Y |C| y |B| x,
    y bare. x joins over the PMOS (a Metal1 lane under the VDD rail, above the short PMOS
    columns); m joins under a Metal2 jumper (the VSS column between must reach the rail);
    Y climbs from NMOS column 1 to PMOS column 2 through a jog above the input pads.
    """
    net = aoi_netlist(name, wn, wp)
    t_pitch = 0.48
    c1 = 2 * t_pitch - 0.01  # Y riser just left of the second track, clear of pads D and A
    c0 = round(c1 - 2 * H, 3)
    gap = 0.1  # widened column 2: A's and C's pads sit on adjacent tracks
    c = CellLayout(name, 6, devices)
    n_items = ["VSS", ("D", wn["D"]), "Y", ("A", wn["A"]), "m1", ("C", wn["C"]), "VSS", ("B", wn["B"]), "m1"]
    p_items = ["VDD", ("D", wp["D"]), "x1", ("A", wp["A"]), "Y", ("C", wp["C"]), "x2", ("B", wp["B"]), "x1"]
    rn = c.row("n", c0, n_items, gaps={2: gap})
    c.row("p", c0, p_items, align="far", gaps={2: gap}, bare={"x2"})
    # The netlist names the PUN's inner nodes x1 (under D) and x2 (between C and B).
    c.verify(net)
    sn = {i: c.strip("n", i) for i in (0, 1, 2, 3, 4)}
    sp = {i: c.strip("p", i) for i in (0, 1, 2, 4)}
    um = 0.001
    # x1: a Metal1 lane under the VDD rail from PMOS column 1 to column 4
    # Parallel to the wide rail over more than M1_e_cr: the wide-line spacing M1_e applies.
    lane_t = c.t.height - c.t.rail_w / 2 - rule("M1_e")
    lane_b = lane_t - 0.26
    for i in (1, 4):
        c.m1(sp[i].left * um, sp[i].bottom * um, sp[i].right * um, lane_t)
    c.m1(sp[1].left * um, lane_b, sp[4].right * um, lane_t)
    if sp[2].top * um > lane_b - rule("M1_b") + 1e-6:
        raise ValueError(f"{name}: PMOS column 2 (Y) reaches the x lane; narrow A")
    # m: Metal2 jumper between NMOS columns 2 and 4
    ym = (max(sn[2].bottom, sn[4].bottom) + min(sn[2].top, sn[4].top)) / 2 * um
    c.m2_jumper(rn.columns[2], rn.columns[4], round(ym, 3))
    # input pads: one lane above the NMOS, D A C B on tracks 1, 3, 4, 5
    tracks = c.t.tracks(c.width)
    half_h = 0.17
    n_top = max(b.top for b in sn.values()) * um
    yc = max(n_top + rule("M1_b") + half_h, rn.y1 + rule("Cnt_e") + rule("Cnt_a") / 2)
    yc = round(yc / 0.005 + 0.4999) * 0.005
    pads = {}
    for g, gx, tr in zip("DACB", rn.gates, (tracks[0], tracks[2], tracks[3], tracks[4])):
        c.gate_link(gx)
        pads[g] = c.input_pad(gx, tr, yc, g)
    # Y: riser from NMOS column 1, a jog over pads A/C, riser into PMOS column 2
    w_min = rule("M1_a")
    jog_b = max(p.top for p in pads.values()) * um + rule("M1_b")
    jog_t = sp[1].bottom * um - rule("M1_b")  # under the x1 column the jog passes
    if jog_t - jog_b < w_min - 1e-6:
        raise ValueError(f"{name}: no room for the Y jog ({jog_b:.3f}..{jog_t:.3f})")
    x_r1 = rn.columns[1]
    c.pin_box("Y", sn[1])
    c.pin("Y", x_r1 - w_min / 2, sn[1].top * um - 0.1, x_r1 + w_min / 2, jog_t)
    c.pin("Y", tracks[1] - rule("V1_a") / 2 - rule("V1_c1"), jog_b, sp[2].right * um, jog_t)
    c.pin("Y", sp[2].left * um, jog_b, sp[2].right * um, sp[2].top * um)
    c.to_rail("n", 0)
    c.to_rail("n", 3)
    c.to_rail("p", 0)
    c.write(out / f"{name}.gds")
    return net


def invn_netlist(name: str, fingers: int, wn: float = WN, wp: float = WP, a: str = "A", y: str = "Y") -> Netlist:
    """An inverter of `fingers` parallel fingers (drive x fingers)."""
    f = [f_ for k in range(fingers) for f_ in
         fets(a, "n", y, "VSS", wn, f"MN{k}_", "n") + fets(a, "p", y, "VDD", wp, f"MP{k}_", "p")]
    return Netlist(name, [a, y, "VDD", "VSS"], f, [a], [y])


def invn(out: Path, devices: Path, name: str, fingers: int, wn: float = WN, wp: float = WP) -> Netlist:
    """Multi-finger inverter: rails on even columns, Y on odd ones joined straight up by Metal1
    straps; all gates joined by a GatPoly bar in the middle, one input pad left of the first strap."""
    if fingers % 2:
        raise ValueError("an even number of fingers keeps both row ends on the rails")
    net = invn_netlist(name, fingers, wn, wp)
    t = template()
    track0 = t.tracks(10.0)[0]
    # Y straps are M1_a wide between the rows: the first one clear of the pad on track 1.
    hs = rule("M1_a") / 2
    c1 = track0 + _pad_half() + rule("M1_b") + hs
    c0 = round(c1 - 2 * H, 3)
    ck = c0 + 2 * H * fingers
    sites = math.ceil((ck + 0.15 + rule("pSD_c") - rule("pSD_c1")) / t.site_w - 1e-9)
    c = CellLayout(name, sites, devices)
    items_n, items_p = ["VSS"], ["VDD"]
    for k in range(fingers):
        items_n += [("A", wn), "Y" if k % 2 == 0 else "VSS"]
        items_p += [("A", wp), "Y" if k % 2 == 0 else "VDD"]
    rn = c.row("n", c0, items_n)
    c.row("p", c0, items_p)
    c.verify(net)
    for gx in rn.gates:
        c.gate_link(gx)
    yc = _pad_y(wn, wp)
    hb = rule("Gat_a") / 2
    c.rect("GatPoly", rn.gates[0], yc - hb, rn.gates[-1], yc + hb)  # joins every finger's gate
    _pad(c, rn.gates[0], track0, yc, "A")
    for col in range(1, fingers + 1, 2):
        sn, sp = c.strip("n", col), c.strip("p", col)
        x = rn.columns[col]
        c.pin_box("Y", sn)
        c.pin("Y", x - hs, sn.bottom / 1000, x + hs, sp.top / 1000)
        c.pin_box("Y", sp)
    # The straps joined across the middle (the rail columns stop at their rows); the bar reaches
    # at least the first Metal2 track right of the first strap (pin access).
    x_tr = min(x for x in t.tracks(c.width) if x >= rn.columns[1])
    c.pin("Y", rn.columns[1] - hs, yc - 0.13, max(rn.columns[fingers - 1] + hs, x_tr + _pad_hw()), yc + 0.13)
    for col in range(0, fingers + 1, 2):
        c.to_rail("n", col)
        c.to_rail("p", col)
    c.write(out / f"{name}.gds")
    return net


def _net_pieces(ly, cell, net: str, trans) -> "db.Region":
    """The Metal1.pin shapes labelled `net` in a placed part, in the composite's coordinates."""
    import klayout.db as db
    from .tech import layer
    pins = db.Region(cell.shapes(ly.layer(*layer("Metal1.pin"))))
    at = [t.text.trans.disp.to_p() for t in cell.shapes(ly.layer(*layer("Metal1.text"))).each()
          if t.is_text() and t.text.string == net]
    return pins.interacting(db.Region([db.Box(p, p).enlarged(1, 1) for p in at])).transformed(trans)


def compose(out: Path, name: str, parts: list[tuple[Path, str, bool]], rename: list[dict[str, str]],
            wires: list[tuple[tuple[int, str], tuple[int, str], float, float, str]]) -> None:
    """A multi-stage cell: our own cells abutted left to right in one row (mirrored where asked),
    their internal pins joined by Metal2 wires with a Via1 at each end.

    rename[i] maps part i's pin names to the composite's (pins not mapped become internal).
    wires: (part, pin) -> (part, pin), y at the first end, y at the second end, and 'hv' or 'vh'
    (horizontal then vertical leg, or the reverse). Each via sits on its pin's Metal1 piece that
    crosses its y nearest the other end.
    """
    import klayout.db as db
    from .tech import dbu, layer

    t = template()
    comp = db.Layout()
    comp.dbu = 0.001
    top = comp.create_cell(name)
    x = 0
    placed = []
    skip = {layer(n) for n in ("Metal1.pin", "Metal1.text", "prBoundary.boundary")}
    pin_regions: dict[str, db.Region] = {}
    for (gds, cname, mirror), names in zip(parts, rename):
        ly = db.Layout()
        ly.read(str(gds))
        cell = ly.cell(cname)
        w = db.Region(cell.shapes(ly.layer(*layer("prBoundary.boundary")))).bbox().width()
        trans = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(x, 0)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) in skip:
                continue
            reg = db.Region(cell.begin_shapes_rec(li)).transformed(trans)
            top.shapes(comp.layer(info.layer, info.datatype)).insert(reg)
        for old, new in names.items():
            pin_regions.setdefault(new, db.Region()).insert(_net_pieces(ly, cell, old, trans))
        placed.append((ly, cell, trans))
        x += w
    for net in ("VDD", "VSS"):
        for ly, cell, trans in placed:
            pin_regions.setdefault(net, db.Region()).insert(_net_pieces(ly, cell, net, trans))
    hv = rule("V1_a") / 2
    m2 = db.Region()
    v1 = db.Region()
    for (pa, na), (pb, nb), ya, yb, order in wires:
        ends = []
        for (p, n), y, other in (((pa, na), ya, (pb, nb)), ((pb, nb), yb, (pa, na))):
            ly, cell, trans = placed[p]
            pieces = _net_pieces(ly, cell, n, trans) & db.Region(db.Box(-10**7, dbu(y) - 1, 10**7, dbu(y) + 1))
            ol, oc, ot = placed[other[0]]
            target = _net_pieces(ol, oc, other[1], ot).bbox().center().x
            seg = min(pieces.each(), key=lambda q: abs(q.bbox().center().x - target)).bbox()
            ends.append((seg.center().x, dbu(y)))
        (xa, ya_), (xb, yb_) = ends
        corner = (xb, ya_) if order == "hv" else (xa, yb_)
        hw = max(dbu(rule("Mn_a")) // 2, dbu(hv + rule("Mn_c")))
        ext = dbu(hv + rule("Mn_c1"))
        for (x0, y0), (x1, y1) in (((xa, ya_), corner), (corner, (xb, yb_))):
            if (x0, y0) == (x1, y1):
                continue
            if y0 == y1:
                m2.insert(db.Box(min(x0, x1) - ext, y0 - hw, max(x0, x1) + ext, y0 + hw))
            else:
                m2.insert(db.Box(x0 - hw, min(y0, y1) - ext, x0 + hw, max(y0, y1) + ext))
        for xe, ye in ends:
            v1.insert(db.Box(xe - dbu(hv), ye - dbu(hv), xe + dbu(hv), ye + dbu(hv)))
    top.shapes(comp.layer(*layer("Metal2"))).insert(m2.merged())
    top.shapes(comp.layer(*layer("Via1"))).insert(v1)
    top.shapes(comp.layer(*layer("prBoundary.boundary"))).insert(db.Box(0, 0, x, dbu(t.height)))
    pin_li, txt_li = comp.layer(*layer("Metal1.pin")), comp.layer(*layer("Metal1.text"))
    for net, reg in pin_regions.items():
        merged = reg.merged()
        top.shapes(pin_li).insert(merged)
        # The label on the biggest rectangle of the pin (a bbox centre can miss an L-shape).
        pieces = merged.decompose_trapezoids_to_region()
        first = max(pieces.each(), key=lambda q: q.area()).bbox().center()
        if net in ("VDD", "VSS"):
            first = db.Point(x // 2, 0 if net == "VSS" else dbu(t.height))
        top.shapes(txt_li).insert(db.Text(net, db.Trans(first)))
    # Merge each drawing layer so abutted parts' rails, taps and wells are single shapes.
    for li in comp.layer_indexes():
        if li in (pin_li, txt_li):
            continue
        reg = db.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    out.mkdir(parents=True, exist_ok=True)
    comp.write(str(out / f"{name}.gds"))


# Lab 6: the AND8 as a tree NOR2(NAND4(A..D), NAND4(E..H)), fan-in 4 then 2 (lecture, Design
# Technique 3), and the same tree behind a buffer NOR2 -> INV -> INV x4 (Design Technique 4).
# Composed of our own cells, abutted and joined by Metal2. The flat NAND8 + INV the lecture warns
# against is not drawn: eight series gates at the contacted pitch (0.51 um) drift off the
# 0.48 um Metal2 track grid by more than an input pad can absorb.
AND8_PAD_Y = 1.70    # the NOR2 and inverter input pads' height (um): the NAND4 Y riser crosses it
AND8_LOW_Y = 0.75    # NMOS level: where the NOR2 output leaves under the second NAND4
AND8_HIGH_Y = 2.30   # upper level for the second inverter hop


def and8(out: Path, devices: Path, buffered: bool) -> str:
    order = ["A", "B", "C", "D"]
    d = out / "parts"
    nand(d, devices, "za_and8_part_nand4", order, [WN] * 4)
    gate2("nor", d, devices, name="za_and8_part_nor2")
    inv(d, devices, name="za_and8_part_inv")
    invn(d, devices, "za_and8_part_inv4", 4)
    p = {n: (d / f"za_and8_part_{n}.gds", f"za_and8_part_{n}") for n in ("nand4", "nor2", "inv", "inv4")}
    first = {g: g for g in order}
    second = dict(zip(order, "EFGH"))
    py, low, high = AND8_PAD_Y, AND8_LOW_Y, AND8_HIGH_Y
    tree = [(*p["nand4"], False), (*p["nor2"], False), (*p["nand4"], True)]
    joins = [((0, "Y"), (1, "A"), py, py, "hv"), ((2, "Y"), (1, "B"), py, py, "hv")]
    if not buffered:
        compose(out, "za_and8_tree_1", tree, [first, {"Y": "X"}, second], joins)
        return "za_and8_tree_1"
    compose(out, "za_and8_buf_1", tree + [(*p["inv"], False), (*p["inv4"], False)],
            [first, {}, second, {}, {"Y": "X"}],
            joins + [((1, "Y"), (3, "A"), low, py, "hv"), ((3, "Y"), (4, "A"), high, py, "hv")])
    return "za_and8_buf_1"


# ---------------------------------------------------------------- library cells without logic

def empty_netlist(name: str) -> Netlist:
    return Netlist(name, ["VDD", "VSS"], [], [], [])


def fill(out: Path, devices: Path, name: str, sites: int) -> Netlist:
    """Filler: the template alone (rails, taps, NWell, pSD), `sites` sites wide."""
    c = CellLayout(name, sites, devices)
    t = c.t
    # One site's tap pSD alone is below the minimum pSD area (pSD_k): widen it past the cell's
    # sides, along the rail. Beside any row cell it merges with that cell's own tap pSD (every
    # cell has one across its whole width), so it adds no edge near the neighbour's n+ Activ.
    # (Grown towards the NMOS instead, it came within pSD_d of the n+ Activ finger of the kit's
    # fill_1, or, kept inside the sides, left a pSD_b notch between two za_fill_1.)
    band = (c.width + 2 * t.psd_tap_enc) * 2 * t.psd_tap_top
    if band < rule("pSD_k"):
        e = (rule("pSD_k") / (2 * t.psd_tap_top) - c.width) / 2
        e = round(math.ceil(e / 0.005 - 1e-9) * 0.005, 3)
        c.rect("pSD", -e, -t.psd_tap_top, round(c.width + e, 3), t.psd_tap_top)
    c.write(out / f"{name}.gds")
    return empty_netlist(name)


def decap_netlist(name: str, fingers: int, l: float, wn: float, wp: float) -> Netlist:
    """MOS capacitors: NMOS gates on VDD over a VSS channel, PMOS gates on VSS over a VDD one."""
    f = [Fet(f"MN{k}", "n", "VSS", "VDD", "VSS", wn, l) for k in range(fingers)] + \
        [Fet(f"MP{k}", "p", "VDD", "VSS", "VDD", wp, l) for k in range(fingers)]
    return Netlist(name, ["VDD", "VSS"], f, [], [])


def _gate_tab(c: CellLayout, x0: float, x1: float, y_edge: float, yc: float) -> tuple[float, float]:
    """A poly tab from a wide gate's end (y_edge) to a gate contact at height yc, x0..x1 wide;
    returns the contact's (x, y)."""
    hc = rule("Cnt_a") / 2
    hp = hc + rule("Cnt_d")
    xc = (x0 + x1) / 2
    c.rect("GatPoly", x0, y_edge, x1, yc + hp if yc > y_edge else yc - hp)
    c.rect("Cont", xc - hc, yc - hc, xc + hc, yc + hc)
    c.m1(xc - hc, yc - hc - rule("M1_c1"), xc + hc, yc + hc + rule("M1_c1"))
    return xc, yc


def edge_column() -> float:
    """Leftmost diffusion column of a row: its Activ ends 0.15 um (the generator's S/D extension)
    left of it and must stay Act_b/2 inside the cell, and a PMOS Activ there pSD_c inside the
    template's pSD (which ends pSD_c1 past the edge)."""
    return round(0.15 + max(rule("Act_b") / 2, rule("pSD_c") - rule("pSD_c1")), 3)


def decap(out: Path, devices: Path, name: str, sites: int, fingers: int,
          wn: float = 0.82, wp: float = 1.24) -> Netlist:
    """Decoupling capacitor: `fingers` long-channel NMOS (gate VDD) over PMOS (gate VSS), the
    gate length as long as the width allows. Each gate has two poly tabs into the gap: the
    NMOS tab on the side of an even (VDD-riser) column, the PMOS tab on the side of an odd
    (VSS-riser) column; fingers alternate so neighbouring tabs share their column."""
    t = template()
    c0 = edge_column()
    w = sites * t.site_w
    half_c = (w - 2 * c0) / (2 * fingers)
    l = math.floor(round((half_c - rule("Cnt_f") - rule("Cnt_a") / 2) * 2 / 0.01, 6)) * 0.01
    l = round(l, 2)
    net = decap_netlist(name, fingers, l, wn, wp)
    c = CellLayout(name, sites, devices)
    items_n, items_p = ["VSS"], ["VDD"]
    for _ in range(fingers):
        items_n += [("VDD", wn), "VSS"]
        items_p += [("VSS", wp), "VDD"]
    rn = c.row("n", c0, items_n, l=l)
    rp = c.row("p", c0, items_p, l=l)
    if rn.columns[-1] + c0 > w + 1e-6:
        raise ValueError(f"{name}: {fingers} gates of L {l} do not fit {sites} sites")
    c.verify(net)
    sn = {k: c.strip("n", k) for k in range(fingers + 1)}
    sp = {k: c.strip("p", k) for k in range(fingers + 1)}
    um = 0.001
    hm = rule("Cnt_a") / 2 + rule("M1_c1")   # half height of a gate contact's Metal1
    reach = rule("Cnt_e") + rule("Cnt_a") / 2  # gate contact centre from Activ
    n_top = max(b.top for b in sn.values()) * um
    p_bot = min(b.bottom for b in sp.values()) * um
    # Each gate's poly ends its endcap past its Activ; the other gate's tab keeps Gat_b from it.
    poly = c.regions["GatPoly"].merged()
    n_end = max(p.bbox().top for p in poly.each() if p.bbox().bottom < dbu(rn.y1)) * um
    p_end = min(p.bbox().bottom for p in poly.each() if p.bbox().top > dbu(rp.y0)) * um
    hp = rule("Cnt_a") / 2 + rule("Cnt_d")   # half size of a gate contact's poly
    yn = round(max(rn.y1 + reach, n_top + rule("M1_b") + hm), 3)
    yp = round(min(rp.y0 - reach, p_bot - rule("M1_b") - hm), 3)
    if yn + hp > p_end - rule("Gat_b") + 1e-6 or yp - hp < n_end + rule("Gat_b") - 1e-6:
        raise ValueError(f"{name}: no room for the gate contacts (NMOS {yn}, PMOS {yp}); narrow the rows")
    tab = 2 * hp
    hs = rule("M1_a") / 2 + 0.05  # riser half width (the strips' own)
    for k, gx in enumerate(rn.gates):
        even_left = k % 2 == 0
        lo, hi = gx - l / 2, gx + l / 2
        ncol = k if even_left else k + 1
        pcol = k + 1 if even_left else k
        # NMOS gate (VDD): tab on the even column's side, Metal1 to that column, up to its PMOS strip.
        nx0, nx1 = (lo, lo + tab) if even_left else (hi - tab, hi)
        xc, _ = _gate_tab(c, nx0, nx1, rn.y1, yn)
        cx = rn.columns[ncol]
        c.m1(min(cx - hs, xc), yn - hm, max(cx + hs, xc), yn + hm)
        c.m1(cx - hs, yn - hm, cx + hs, sp[ncol].bottom * um + 0.01)
        # PMOS gate (VSS): tab on the odd column's side, down to that column's NMOS strip.
        px0, px1 = (hi - tab, hi) if even_left else (lo, lo + tab)
        xc, _ = _gate_tab(c, px0, px1, rp.y0, yp)
        cx = rn.columns[pcol]
        c.m1(min(cx - hs, xc), yp - hm, max(cx + hs, xc), yp + hm)
        c.m1(cx - hs, sn[pcol].top * um - 0.01, cx + hs, yp + hm)
    for k in range(fingers + 1):
        c.to_rail("n", k)
        c.to_rail("p", k)
    c.write(out / f"{name}.gds")
    return net


def tie_netlist(name: str, high: bool, wn: float = WN, wp: float = WP) -> Netlist:
    """Tie-high: a diode-connected NMOS holds node n near VSS, n turns on the PMOS that drives
    L_HI; tie-low the dual (diode PMOS, NMOS to L_LO). No gate sits on a rail."""
    if high:
        f = [Fet("MN0", "n", "n", "n", "VSS", wn), Fet("MP0", "p", "L_HI", "n", "VDD", wp)]
        return Netlist(name, ["L_HI", "VDD", "VSS"], f, [], ["L_HI"])
    f = [Fet("MN0", "n", "L_LO", "n", "VSS", wn), Fet("MP0", "p", "n", "n", "VDD", wp)]
    return Netlist(name, ["L_LO", "VDD", "VSS"], f, [], ["L_LO"])


def tie(out: Path, devices: Path, name: str, high: bool, wn: float = WN, wp: float = WP) -> Netlist:
    """Tie cell on 3 sites, laid out as the inverter: one gate (node n) over both rows, the rails
    on column 0. Column 1: the diode device's drain runs to a gate contact in the gap, the other
    device's drain is the output pin (on the second Metal2 track)."""
    net = tie_netlist(name, high, wn, wp)
    out_pin = net.outputs[0]
    c = CellLayout(name, 3, devices)
    tr = c.t.tracks(c.width)
    gx = tr[1] - H
    rn = c.row("n", gx - H, ["VSS", ("n", wn), "n" if high else out_pin])
    rp = c.row("p", gx - H, ["VDD", ("n", wp), out_pin if high else "n"])
    c.verify(net)
    c.gate_link(gx)
    sn, sp = c.strip("n", 1), c.strip("p", 1)
    um = 0.001
    hm = rule("Cnt_a") / 2 + rule("M1_c1")
    reach = rule("Cnt_e") + rule("Cnt_a") / 2
    # The gate contact sits as far from the output strip as the rows allow.
    if high:
        yc = round(max(rn.y1 + reach, sn.top * um + rule("M1_b") + hm), 3)
        if yc + hm + rule("M1_b") > sp.bottom * um + 1e-6:
            raise ValueError(f"{name}: no room for the gate contact")
    else:
        yc = round(min(rp.y0 - reach, sp.bottom * um - rule("M1_b") - hm), 3)
        if yc - hm - rule("M1_b") < sn.top * um - 1e-6:
            raise ValueError(f"{name}: no room for the gate contact")
    c.gate_pad(gx, gx, yc)
    diode = sn if high else sp
    c.m1(gx, yc - hm, diode.right * um, yc + hm)
    if high:
        c.m1(diode.left * um, diode.bottom * um, diode.right * um, yc + hm)
    else:
        c.m1(diode.left * um, yc - hm, diode.right * um, diode.top * um)
    c.pin_box(out_pin, sp if high else sn)
    c.to_rail("n", 0)
    c.to_rail("p", 0)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- two inverting stages in one row

def _pad_hw() -> float:
    """Half width of an input pad: Via1 with its V1_c1 endcaps either side."""
    return rule("V1_a") / 2 + rule("V1_c1")


def _pad_hh() -> float:
    # as CellLayout.input_pad: the Via1 enclosure or the Metal1 minimum area, rounded up
    hw = _pad_hw()
    return round(max(rule("Cnt_a") / 2 + rule("M1_c1"), rule("M1_d") / (2 * hw) / 2 + 0.005) + 0.0049, 2)


# First stages: columns (NMOS net, PMOS net) left to right, ending in the rail column shared with
# the output stage; gate nets, left to right = the series stack from n1 (as the kit's and2_1:
# A next to n1; or2_1: B next to n1); the band (low: under the input pads, high: over them) where n1
# runs to the output stage: the n1 strap that crosses the pad band then sits between the inputs.
FIRST_STAGES = {
    "nand2": ([("n1", "VDD"), ("m1", "n1"), ("VSS", "VDD")], ["A", "B"], "low"),
    "nor2": ([("VSS", "n1"), ("n1", "p1"), ("VSS", "VDD")], ["B", "A"], "high"),
}


def two_stage_netlist(name: str, first: str, f1: int, f2: int, wn1: float, wp1: float,
                      wn2: float = WN, wp2: float = WP) -> Netlist:
    """First stage (an f1-finger inverter of A, or a NAND2/NOR2 of A, B, the series stack from
    n1 in FIRST_STAGES order) driving n1, then an f2-finger inverter n1 -> X."""
    f = []
    if first == "inv":
        ins = ["A"]
        for k in range(f1):
            f += fets("A", "n", "n1", "VSS", wn1, f"MN1_{k}_", "x") + fets("A", "p", "n1", "VDD", wp1, f"MP1_{k}_", "x")
    else:
        ins = ["A", "B"]
        stack = Series(*FIRST_STAGES[first][1])
        pdn = stack if first == "nand2" else dual(stack)
        f += fets(pdn, "n", "n1", "VSS", wn1, "MN1_", "m") + fets(dual(pdn), "p", "n1", "VDD", wp1, "MP1_", "p")
    for k in range(f2):
        f += fets("n1", "n", "X", "VSS", wn2, f"MN2_{k}_", "x") + fets("n1", "p", "X", "VDD", wp2, f"MP2_{k}_", "x")
    return Netlist(name, ins + ["X", "VDD", "VSS"], f, ins, ["X"])


def buf_netlist(name: str, f1: int, f2: int, wn1: float, wp1: float,
                wn2: float = WN, wp2: float = WP) -> Netlist:
    return two_stage_netlist(name, "inv", f1, f2, wn1, wp1, wn2, wp2)


def buf(out: Path, devices: Path, name: str, f1: int, f2: int, wn1: float, wp1: float,
        wn2: float = WN, wp2: float = WP) -> Netlist:
    """Buffer: an f1-finger input inverter and an f2-finger output inverter in one row."""
    return two_stage(out, devices, name, "inv", f1, f2, wn1, wp1, wn2, wp2)


def two_stage(out: Path, devices: Path, name: str, first: str, f1: int, f2: int, wn1: float,
              wp1: float, wn2: float = WN, wp2: float = WP) -> Netlist:
    """A first stage (inverter with f1 fingers, NAND2 or NOR2) and an f2-finger output inverter
    in one diffusion row, sharing the rail column between them.

    Between the rows two bands: the n1 band, where a Metal1 lane joins the n1 straps and ends in
    a gate contact on the output stage's poly bar (the X bar runs there too), and the pad band,
    where each input's poly reaches a gate contact and a pad on a Metal2 track. n1 and X straps
    are M1_a wide between the rows. The row start and a widened shared column (gap) are the
    smallest that put every pad on its own track clear of the straps."""
    net = two_stage_netlist(name, first, f1, f2, wn1, wp1, wn2, wp2)
    if first == "inv":
        cols1 = [("VSS", "VDD") if (f1 - k) % 2 == 0 else ("n1", "n1") for k in range(f1 + 1)]
        gnets1, band = ["A"] * f1, "low"
    else:
        cols1, gnets1, band = FIRST_STAGES[first]
    ng1 = len(gnets1)
    colnets = cols1 + [("X", "X") if j % 2 else ("VSS", "VDD") for j in range(1, f2 + 1)]
    gnets = gnets1 + ["n1"] * f2
    ncol = len(colnets)
    rails = ("VSS", "VDD")
    bare = {nn for pair in colnets for nn in pair if nn not in rails + ("n1", "X")}
    t = template()
    hs = rule("M1_a") / 2
    hw, hh = _pad_hw(), _pad_hh()
    hc = rule("Cnt_a") / 2
    hp = hc + rule("Cnt_d")
    hg = rule("Gat_a") / 2
    m1b, gatb = rule("M1_b"), rule("Gat_b")
    edge = edge_column()
    tracks = [round(k * t.m2_pitch, 3) for k in range(1, 40)]
    inputs = list(dict.fromkeys(gnets1))

    def strap_kind(k: int) -> str:
        a_n, a_p = colnets[k]
        if a_n == a_p and a_n in ("n1", "X"):
            return "full"
        if "n1" in (a_n, a_p):
            # a half strap crosses the pad band when it comes from the row away from the n1 band
            return "long" if (a_p == "n1") == (band == "low") else "short"
        return ""

    def geometry(c0: float, g: float):
        cols = [round(c0 + 2 * H * k + (g if k > ng1 else 0.0), 3) for k in range(ncol)]
        gates = [round(c0 + H * (2 * k + 1) + (g if k >= ng1 else 0.0), 3) for k in range(len(gnets))]
        width = t.site_w * math.ceil((cols[-1] + edge) / t.site_w - 1e-9)
        crossing = [cols[k] for k in range(ncol) if strap_kind(k) in ("full", "long")]
        options = {}
        for inp in inputs:
            own = [i for i, gn in enumerate(gnets) if gn == inp]
            lo = gates[own[0] - 1] + hg + gatb + hp if own[0] > 0 else hp + gatb / 2
            hi = gates[own[-1] + 1] - hg - gatb - hp
            opts = []
            for tr in tracks:
                if tr - hw < m1b / 2 or tr + hw > width - m1b / 2:
                    continue
                xc = min(max(tr, lo), hi)
                x0, x1 = min(xc - hc, tr - hw), max(xc + hc, tr + hw)
                if any(x0 - m1b - hs < s < x1 + m1b + hs for s in crossing):
                    continue
                opts.append((tr, round(xc, 3), x0, x1))
            options[inp] = opts
        # one option per input, in left-to-right order, Metal1 and contact poly apart
        def assign(i, prev):
            if i == len(inputs):
                return []
            for o in options[inputs[i]]:
                if prev and (o[2] < prev[3] + m1b - 1e-9 or o[1] - prev[1] < 2 * hp + gatb - 1e-9):
                    continue
                rest = assign(i + 1, o)
                if rest is not None:
                    return [o] + rest
            return None
        pads = assign(0, None)
        if pads is None:
            return None
        # X reaches a Metal2 track along its bar
        xs = [cols[k] for k in range(ncol) if colnets[k][0] == "X"]
        on = [tr for tr in tracks if xs[0] - hs + hw <= tr + 1e-9 and tr <= xs[-1] + hs - hw + 1e-9]
        right = [tr for tr in tracks if tr > xs[-1] and tr + hw <= width - m1b / 2 + 1e-9]
        if not on and not right:
            return None
        x_end = xs[-1] + hs if on else right[0] + hw
        return cols, gates, pads, round(width / t.site_w), x_end

    best = None
    for i in range(97):
        for j in range(97):
            c0, g = round(edge + 0.005 * i, 3), round(0.005 * j, 3)
            geo = geometry(c0, g)
            if geo is not None and (best is None or (geo[3], c0 + g) < best[0]):
                best = ((geo[3], c0 + g), c0, g, geo)
    if best is None:
        raise ValueError(f"{name}: no placement puts every input pad on a track")
    _, c0, g, (cols, gates, pads, sites, x_end) = best
    c = CellLayout(name, sites, devices)
    items_n, items_p = [], []
    for k in range(ncol):
        items_n.append(colnets[k][0])
        items_p.append(colnets[k][1])
        if k < len(gnets):
            w_n, w_p = (wn1, wp1) if k < ng1 else (wn2, wp2)
            items_n.append((gnets[k], w_n))
            items_p.append((gnets[k], w_p))
    gaps = {ng1: g} if g else None
    rn = c.row("n", c0, items_n, bare=bare, gaps=gaps)
    rp = c.row("p", c0, items_p, bare=bare, gaps=gaps)
    c.verify(net)
    assert [round(x, 3) for x in rn.columns] == cols, (rn.columns, cols)
    um = 0.001
    sn = {k: c.strip("n", k) for k in range(ncol) if k in rn.strips}
    sp = {k: c.strip("p", k) for k in range(ncol) if k in rp.strips}
    reach = rule("Cnt_e") + hc
    hm = hc + rule("M1_c1")
    if band == "low":
        sig = max(sn[k].top for k in sn if colnets[k][0] not in rails) * um
        y_n1 = round(max(rn.y1 + reach, sig + m1b + hm), 3)
        y_pad = round(y_n1 + hm + m1b + hh, 3)
        if y_pad + max(hh, reach) > rp.y0 + 1e-6:
            raise ValueError(f"{name}: no room for the pad band (y {y_pad}, PMOS from {rp.y0})")
    else:
        sig = min(sp[k].bottom for k in sp if colnets[k][1] not in rails) * um
        y_n1 = round(min(rp.y0 - reach, sig - m1b - hm), 3)
        y_pad = round(y_n1 - hm - m1b - hh, 3)
        if y_pad - max(hh, reach) < rn.y1 - 1e-6:
            raise ValueError(f"{name}: no room for the pad band (y {y_pad}, NMOS to {rn.y1})")
    xn = round(gates[ng1 - 1] + hg + gatb + hp, 3)
    xs = [cols[k] for k in range(ncol) if colnets[k][0] == "X"]
    if xn + hc + m1b > xs[0] - hs + 1e-6:
        raise ValueError(f"{name}: no room for the n1 contact")
    n1x = [cols[k] for k in range(ncol) if "n1" in colnets[k]]
    lane = (min(n1x) - hs, xn + hc)
    # Rail strips lose their contacts near the bands' Metal1 (the lane and X bar, the pads).
    n1_row, pad_row = ("n", "p") if band == "low" else ("p", "n")
    near_n1 = [lane, (xs[0] - hs, x_end)]
    near_pad = [(o[2], o[3]) for o in pads]
    for k in range(ncol):
        for row, spans, y_band, half in ((n1_row, near_n1, y_n1, hm), (pad_row, near_pad, y_pad, hh)):
            strips = sn if row == "n" else sp
            if k not in strips or colnets[k][0 if row == "n" else 1] not in rails:
                continue
            st = strips[k]
            if not any(x0 - m1b < st.right * um and st.left * um < x1 + m1b for x0, x1 in spans):
                continue
            if row == "n" and st.top * um > y_band - half - m1b:
                c.trim("n", k, y_band - half - m1b - rule("M1_c1") - hc)
            if row == "p" and st.bottom * um < y_band + half + m1b:
                c.trim("p", k, y_band + half + m1b + rule("M1_c1") + hc)
    # straps between the rows
    for k in range(ncol):
        kind = strap_kind(k)
        x = cols[k]
        if kind == "full":
            if colnets[k][0] == "X":
                c.pin_box("X", sn[k])
                c.pin_box("X", sp[k])
                c.pin("X", x - hs, sn[k].bottom * um, x + hs, sp[k].top * um)
            else:
                c.m1(x - hs, sn[k].bottom * um, x + hs, sp[k].top * um)
        elif kind:
            if colnets[k][0] == "n1":
                c.m1(x - hs, sn[k].bottom * um, x + hs, y_n1 + hm)
            else:
                c.m1(x - hs, y_n1 - hm, x + hs, sp[k].top * um)
    # n1: lane to the contact on the output stage's poly bar
    c.m1(lane[0], y_n1 - hm, lane[1], y_n1 + hm)
    c.gate_pad(gates[ng1], xn, y_n1)
    c.rect("GatPoly", xn, y_n1 - hg, gates[-1] + hg, y_n1 + hg)
    for gx in gates:
        c.gate_link(gx)
    # inputs: poly from the input's gates to its contact, the pad on its track
    for inp, (tr, xc, _, _) in zip(inputs, pads):
        own = [gates[i] for i, gn in enumerate(gnets) if gn == inp]
        c.rect("GatPoly", min(own[0], xc) - hg, y_pad - hg, max(own[-1], xc) + hg, y_pad + hg)
        c.gate_pad(xc, xc, y_pad)
        c.pin(inp, tr - hw, y_pad - hh, tr + hw, y_pad + hh)
        c.m1(min(xc, tr), y_pad - hm, max(xc, tr), y_pad + hm)
    c.pin("X", xs[0] - hs, y_n1 - hm, x_end, y_n1 + hm)
    for k in range(ncol):
        if colnets[k][0] == "VSS":
            c.to_rail("n", k)
        if colnets[k][1] == "VDD":
            c.to_rail("p", k)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- NOR-k: the dual of nand()

def nor_netlist(name: str, order: list[str], wn: float, wp: list[float]) -> Netlist:
    """order: inputs from the output up to VDD in the PMOS stack; wp: their widths, same order."""
    widths = dict(zip(order, wp))
    pun = Series(*order)
    f = fets(dual(pun), "n", "Y", "VSS", wn, "MN", "n") + \
        fets(pun, "p", "Y", "VDD", lambda g, i: widths[g], "MP", "p")
    return Netlist(name, sorted(order) + ["Y", "VDD", "VSS"], f, sorted(order), ["Y"])


def nor(out: Path, devices: Path, name: str, order: list[str], wp: list[float], wn: float = WN) -> Netlist:
    """NOR-k, one row, nand() turned upside down: PMOS stack VDD .. Y left to right with bare
    inner nodes, NMOS VSS|Y|VSS.. in parallel; Y collected by a Metal1 bus over the NMOS (VSS
    columns trimmed from the top) and a riser right of the stack down from the PMOS output
    column; one input pad per Metal2 track between the bus and the PMOS."""
    k = len(order)
    net = nor_netlist(name, order, wn, wp)
    c0 = edge_column()
    ck = c0 + 2 * H * k
    pad_half = _pad_hw()
    last_track = 0.48 * math.floor((ck - H) / 0.48 + 0.5)
    riser = round(max(ck, last_track + pad_half + rule("M1_b") + 0.13), 3)
    bus_right = max(riser + 0.13, last_track + 0.48 + pad_half)
    sites = math.ceil((bus_right + rule("M1_b") / 2) / 0.48 - 1e-9)
    c = CellLayout(name, sites, devices)
    left_to_right = list(reversed(order))
    wl = list(reversed(wp))
    items_n: list = ["VSS"]
    items_p: list = ["VDD"]
    for i, g in enumerate(left_to_right):
        inner = f"p{k - 1 - i}" if i < k - 1 else "Y"
        items_p += [(g, wl[i]), inner]
        items_n += [(g, wn), "Y" if i % 2 == 0 else "VSS"]
    rp = c.row("p", c0, items_p, bare={f"p{j}" for j in range(1, k)})
    rn = c.row("n", c0, items_n)
    c.verify(net)
    um = 0.001
    for col in range(2, k + 1, 2):
        c.trim("n", col, rn.y1 - 0.35)
    sn = {col: c.strip("n", col) for col in range(k + 1)}
    sp = c.strip("p", k)
    sp0 = c.strip("p", 0)
    vss_high = max(sn[col].top for col in range(2, k + 1, 2)) * um
    bus_b = round(vss_high + rule("M1_b"), 3)
    bus_t = round(bus_b + 0.26, 3)
    c.pin("Y", riser - 0.13, bus_b, riser + 0.13, sp.bottom * um + 0.26)
    c.pin("Y", sn[1].left * um, bus_b, bus_right, bus_t)
    for col in range(1, k + 1, 2):
        c.pin("Y", sn[col].left * um, sn[col].bottom * um, sn[col].right * um, bus_t)
    c.pin("Y", sp.left * um, sp.bottom * um, riser + 0.13, sp.bottom * um + 0.26)
    c.pin_box("Y", sp)
    p_bot = min(sp0.bottom, sp.bottom) * um
    half_h = 0.17
    reach = max(rule("Cnt_e") + rule("Cnt_a") / 2, rule("Gat_d") + rule("Cnt_a") / 2 + rule("Cnt_d"))
    lo = max(bus_t + rule("M1_b") + half_h, rn.y1 + reach)
    hi = min(p_bot - rule("M1_b") - half_h, rp.y0 - reach)
    if lo > hi + 1e-9:
        raise ValueError(f"{name}: no room for the input pads between y {lo:.3f} and {hi:.3f}")
    yc = round((lo + hi) / 2 / 0.005) * 0.005
    tracks = c.t.tracks(c.width)
    for gx, (g, _) in zip(rn.gates, items_n[1::2]):
        c.gate_link(gx)
        track = min(tracks, key=lambda x: abs(x - gx))
        tracks.remove(track)
        c.input_pad(gx, track, yc, g)
    c.to_rail("p", 0)
    for col in range(0, k + 1, 2):
        c.to_rail("n", col)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- NAND2/NOR2 with two fingers per input

def gate2x2_netlist(kind: str, name: str, wn: float, wp: float, outer: str = "A") -> Netlist:
    """Two fingers per input: two series stacks Y-outer-(m1|q1)-inner-rail (the kit's nand2_2 has
    A next to Y, its nor2_2 B), the dual devices in parallel."""
    inner = "B" if outer == "A" else "A"
    stack = Series(outer, inner)
    if kind == "nand":
        f = fets(stack, "n", "Y", "VSS", wn, "MN0_", "m") + fets(stack, "n", "Y", "VSS", wn, "MN1_", "q") + \
            [f_ for k in range(2) for f_ in fets(dual(stack), "p", "Y", "VDD", wp, f"MP{k}_", "x")]
    else:
        f = fets(stack, "p", "Y", "VDD", wp, "MP0_", "m") + fets(stack, "p", "Y", "VDD", wp, "MP1_", "q") + \
            [f_ for k in range(2) for f_ in fets(dual(stack), "n", "Y", "VSS", wn, f"MN{k}_", "x")]
    return Netlist(name, ["A", "B", "Y", "VDD", "VSS"], f, ["A", "B"], ["Y"])


def gate2x2(kind: str, out: Path, devices: Path, name: str, wn: float = WN, wp: float = WP,
            outer: str = "A") -> Netlist:
    """NAND2 (kind 'nand') or NOR2 ('nor') of drive 2 on 6 sites: the series row
    Y |o| m1 |i| rail |i| q1 |o| Y (inner nodes bare), the parallel row rail |o| Y |i| rail |i| Y |o| rail,
    o the input next to Y (`outer`), i the other.

    Y: a bus beside the parallel row (its rail columns trimmed), the parallel row's Y columns run
    into it, risers from the series row's outer Y columns around everything else. o: the outer
    gates, joined by a Metal1 lane beside the bus (contacts with their endcaps along it), its pad
    a widening of the lane on a track. i: the inner gates, a poly bar on the far side of the lane
    with its pad on a track."""
    net = gate2x2_netlist(kind, name, wn, wp, outer)
    o, i = outer, ("B" if outer == "A" else "A")
    t = template()
    stack, par = ("n", "p") if kind == "nand" else ("p", "n")
    rail_s, rail_p = ("VSS", "VDD") if kind == "nand" else ("VDD", "VSS")
    hs = rule("M1_a") / 2
    hw, hh = _pad_hw(), _pad_hh()
    hc = rule("Cnt_a") / 2
    ec = rule("M1_c1")
    hp = hc + rule("Cnt_d")
    hg = rule("Gat_a") / 2
    m1b, gatb = rule("M1_b"), rule("Gat_b")
    c0 = edge_column()
    # Widen columns 1 and 3 so the o contacts (endcaps along the lane) keep M1_b from the risers
    # and their poly Gat_b from the B gates.
    need = (hs + m1b + hc + ec) - (3 * H - hg - gatb - hp)
    ga = max(0.0, math.ceil(round(need / 0.005, 6)) * 0.005)
    gaps = {1: ga, 3: ga} if ga else None
    cols_x = c0 + 8 * H + 2 * ga
    sites = math.ceil((cols_x + c0) / t.site_w - 1e-9)
    c = CellLayout(name, sites, devices)
    w_s, w_p = (wn, wp) if kind == "nand" else (wp, wn)
    items_s = ["Y", (o, w_s), "m1", (i, w_s), rail_s, (i, w_s), "q1", (o, w_s), "Y"]
    items_p = [rail_p, (o, w_p), "Y", (i, w_p), rail_p, (i, w_p), "Y", (o, w_p), rail_p]
    rs = c.row(stack, c0, items_s, bare={"m1", "q1"}, gaps=gaps)
    rq = c.row(par, c0, items_p, gaps=gaps)
    c.verify(net)
    cols, gates = rs.columns, rs.gates
    um = 0.001
    up = kind == "nand"  # the bus (beside the parallel row) is above the lane and pads
    # Y bus beside the parallel row: its rail columns lose the contacts nearest the gap.
    for col in (0, 2, 4):
        c.trim(par, col, rq.y0 + 0.35 if up else rq.y1 - 0.35)
    sq = {col: c.strip(par, col) for col in range(5)}
    ss = {col: c.strip(stack, col) for col in (0, 2, 4)}
    if up:
        bus_t = round(min(sq[k].bottom for k in (0, 2, 4)) * um - m1b, 3)
        bus_b = round(bus_t - 0.26, 3)
    else:
        bus_b = round(max(sq[k].top for k in (0, 2, 4)) * um + m1b, 3)
        bus_t = round(bus_b + 0.26, 3)
    c.pin("Y", cols[0] - hs, bus_b, cols[4] + hs, bus_t)
    for col in (1, 3):
        b = sq[col]
        c.pin("Y", b.left * um, min(b.bottom * um, bus_b), b.right * um, max(b.top * um, bus_t))
    for col in (0, 4):
        b = ss[col]
        c.pin_box("Y", b)
        if up:
            c.pin("Y", cols[col] - hs, b.bottom * um, cols[col] + hs, bus_t)
        else:
            c.pin("Y", cols[col] - hs, bus_b, cols[col] + hs, b.top * um)
    # o lane beside the bus; i band beside the series row
    reach = rule("Cnt_e") + hc
    if up:
        y_a = round(bus_b - m1b - hc, 3)
        y_b = round(y_a - hc - m1b - hh, 3)
        ok = y_a + reach <= rq.y0 + 1e-6 and y_b - reach >= rs.y1 - 1e-6
    else:
        y_a = round(bus_t + m1b + hc, 3)
        y_b = round(y_a + hc + m1b + hh, 3)
        ok = y_a - reach >= rq.y1 - 1e-6 and y_b + reach <= rs.y0 + 1e-6
    if not ok:
        raise ValueError(f"{name}: no room for the {o} lane ({y_a}) and the {i} pad ({y_b})")
    # the series row's rail column under the i pad keeps M1_b from it (trimmed before any
    # wiring is drawn over its column)
    rail_strip = ss[2]
    if up and rail_strip.top * um > y_b - hh - m1b:
        c.trim(stack, 2, y_b - hh - m1b - ec - hc)
    if not up and rail_strip.bottom * um < y_b + hh + m1b:
        c.trim(stack, 2, y_b + hh + m1b + ec + hc)
    xa = [round(cols[0] + hs + m1b + hc + ec, 3), round(cols[4] - hs - m1b - hc - ec, 3)]
    for gx, xc in zip((gates[0], gates[3]), xa):
        c.rect("Cont", xc - hc, y_a - hc, xc + hc, y_a + hc)
        c.rect("GatPoly", xc - hp, y_a - hp, xc + hp, y_a + hp)
        c.rect("GatPoly", min(gx - hg, xc), y_a - hg, max(gx + hg, xc), y_a + hg)
    c.pin(o, xa[0] - hc - ec, y_a - hc, xa[1] + hc + ec, y_a + hc)
    # i: poly bar over the inner gates, contact and pad on the track nearest the middle column
    tracks = t.tracks(c.width)
    tb = min(tracks, key=lambda x: abs(x - cols[2]))
    xb = min(max(tb, gates[1]), gates[2])
    # as tall as the contact's poly: a thinner bar would leave notches beside the contact
    c.rect("GatPoly", gates[1] - hg, y_b - hp, gates[2] + hg, y_b + hp)
    c.gate_pad(xb, xb, y_b)
    c.pin(i, tb - hw, y_b - hh, tb + hw, y_b + hh)
    c.m1(min(xb, tb), y_b - hc - ec, max(xb, tb), y_b + hc + ec)
    b_box = (min(xb - hc, tb - hw), max(xb + hc, tb + hw))
    # o pad: the lane widened to a Via1 enclosure (V1_c across it) on a track clear of the i pad
    tall = rule("V1_a") + 2 * rule("V1_c")
    ta = next((x for x in tracks if xa[0] - hc - ec <= x - hw and x + hw <= xa[1] + hc + ec
               and (x + hw + m1b <= b_box[0] or x - hw - m1b >= b_box[1])), None)
    if ta is None:
        raise ValueError(f"{name}: no track for the {o} pad")
    if up:
        c.pin(o, ta - hw, y_a + hc - tall, ta + hw, y_a + hc)
    else:
        c.pin(o, ta - hw, y_a - hc, ta + hw, y_a - hc + tall)
    for gx in gates:
        c.gate_link(gx)
    c.to_rail(stack, 2)
    for col in (0, 2, 4):
        c.to_rail(par, col)
    c.write(out / f"{name}.gds")
    return net


# ---------------------------------------------------------------- NOR-k of drive 2

def norx2_netlist(name: str, order: list[str], wn: float = WN, wp: float = WP) -> Netlist:
    """Two PMOS stacks Y .. VDD in `order` (inner nodes m1.. and q1.., m1 and q1 next to Y), in
    parallel; the dual, every input's NMOS twice, 2k devices in parallel."""
    stack = Series(*order)
    f = fets(stack, "p", "Y", "VDD", wp, "MP0_", "m") + fets(stack, "p", "Y", "VDD", wp, "MP1_", "q") + \
        [f_ for j in range(2) for f_ in fets(dual(stack), "n", "Y", "VSS", wn, f"MN{j}_", "x")]
    ins = sorted(order)
    return Netlist(name, ins + ["Y", "VDD", "VSS"], f, ins, ["Y"])


def _nx2_strip_half(devices: Path, kind: str, w: float) -> float:
    """Half width of the generator's Metal1 strip over a diffusion column's contacts (um)."""
    import klayout.db as db
    from . import magicgen
    from .tech import layer
    dev = magicgen.Device(kind, w)
    ly = db.Layout()
    ly.read(str(magicgen.generate({dev}, devices)[dev]))
    m1 = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*layer("Metal1")))).merged()
    return round(max(p.bbox().width() for p in m1.each()) * ly.dbu / 2, 3)


def norx2(out: Path, devices: Path, name: str, order: list[str], wn: float = WN, wp: float = WP) -> Netlist:
    """NOR-k of drive 2 in one row; order: the inputs from the output up to VDD in each PMOS stack.

    PMOS: the two stacks mirrored about a shared VDD column, Y |o0| m1 .. |o(k-1)| VDD |o(k-1)| ..
    q1 |o0| Y (inner nodes bare); NMOS under the same gates, VSS |o0| Y |o1| VSS .. VSS.
    Y: a bus over the NMOS (its VSS columns trimmed), the NMOS Y columns run into it, M1_a risers
    down from the PMOS end columns on their outer side. The innermost input's gates are adjacent:
    a poly bar just over the bus, its contact and pad on the middle track. Every other input joins
    its two gates by a Metal1 lane one level higher than the input inside it (each lane spans the
    inner ones); a lane above the gate contacts' reach rises from contacts at the top of the gap
    and crosses the PMOS row under its VDD column (trimmed from below). The outermost input's
    contacts sit off their gates, clear of the Y risers, and its risers jog inwards under the PMOS
    end strips. Lanes are a Via1 enclosure high: each is its input's pad on any track it crosses."""
    k = len(order)
    net = norx2_netlist(name, order, wn, wp)
    t = template()
    um = 0.001
    hc, ec = rule("Cnt_a") / 2, rule("M1_c1")
    hp, hg = hc + rule("Cnt_d"), rule("Gat_a") / 2
    m1b, gatb = rule("M1_b"), rule("Gat_b")
    tall = rule("V1_a") + 2 * rule("V1_c")  # a Via1 with V1_c across the lane, V1_c1 along it
    reach = rule("Cnt_e") + hc              # gate contact centre from Activ
    grid = rule("grid")
    c0 = edge_column()
    # Outermost input, from its end column: the Y riser down the gap is M1_a wide on the column's
    # outer side; the contact keeps M1_b from it, its riser jogs inwards to keep M1_b from the
    # PMOS end strip above. Columns 1 and 2k-1 widen so the next gates' contacts keep Gat_b from that
    # contact's poly and their Metal1 (lane endcaps) M1_b from the jog.
    sw = _nx2_strip_half(devices, "p", wp)
    w1 = rule("M1_a")
    hs = max(w1 / 2, hc)  # riser half width
    dx_c = round(max(H, w1 - sw + m1b + hs), 3)
    dx_j = round(max(dx_c, sw + m1b + hs), 3)
    need = max(dx_c + 2 * hp + gatb, dx_j + hs + m1b + hc + ec) - 3 * H
    gap = max(0.0, math.ceil(round(need / grid, 6)) * grid)
    gaps = {1: gap, 2 * k - 1: gap} if gap else None
    sites = math.ceil((2 * c0 + 4 * H * k + 2 * gap) / t.site_w - 1e-9)
    c = CellLayout(name, sites, devices)
    gnets = list(order) + list(reversed(order))
    items_n: list = ["VSS"]
    items_p: list = ["Y"]
    for i, g in enumerate(gnets):
        items_n += [(g, wn), "VSS" if i % 2 else "Y"]
        j = i + 1  # column right of this gate
        items_p += [(g, wp), "VDD" if j == k else "Y" if j == 2 * k else f"m{j}" if j < k else f"q{2 * k - j}"]
    bare = {f"m{j}" for j in range(1, k)} | {f"q{j}" for j in range(1, k)}
    rp = c.row("p", c0, items_p, bare=bare, gaps=gaps)
    rn = c.row("n", c0, items_n, gaps=gaps)
    c.verify(net)
    cols, gates = rn.columns, rn.gates
    # Y bus over the NMOS: the VSS columns lose their top contact (cut half a contact pitch
    # below its centre).
    cut = rn.y1 - rule("Cnt_c") - hc - (2 * hc + rule("Cnt_b")) / 2
    for col in range(0, 2 * k + 1, 2):
        c.trim("n", col, cut)
    sn = {col: c.strip("n", col) for col in range(2 * k + 1)}
    bus_b = round(max(sn[col].top for col in range(0, 2 * k + 1, 2)) * um + m1b, 3)
    bus_t = round(bus_b + tall, 3)
    # Levels: 0 the innermost input's pad, then one lane per input outwards.
    lo, hi = rn.y1 + reach, rp.y0 - reach
    y0 = max(bus_t + m1b + tall / 2, lo)
    y0 = math.ceil(round(y0 / grid, 6)) * grid
    levels = [round(y0 + j * (tall + m1b), 3) for j in range(k)]
    top = levels[-1] + tall / 2
    # The PMOS VDD column keeps only the contacts above the highest lane.
    c.trim("p", k, top + m1b + ec + hc)
    sp = {col: c.strip("p", col) for col in (0, k, 2 * k)}
    # Y: bus, the NMOS Y columns into it, risers from the PMOS end columns
    c.pin("Y", sn[0].left * um, bus_b, sn[2 * k].right * um, bus_t)
    for col in range(1, 2 * k, 2):
        b = sn[col]
        c.pin("Y", b.left * um, b.bottom * um, b.right * um, bus_t)
    for col, x0 in ((0, sp[0].left * um), (2 * k, sp[2 * k].right * um - w1)):
        b = sp[col]
        c.pin_box("Y", b)
        c.pin("Y", x0, bus_b, x0 + w1, b.bottom * um)
    for gx in gates:
        c.gate_link(gx)
    # innermost input: poly bar over both gates, contact and pad on the middle track
    inner = order[-1]
    ga, gb = gates[k - 1], gates[k]
    track = min(t.tracks(c.width), key=lambda x: abs(x - cols[k]))
    xc = round(min(max(track, ga), gb), 3)
    ya = levels[0]
    c.rect("GatPoly", min(ga - hg, xc - hp), ya - hp, max(gb + hg, xc + hp), ya + hp)
    c.rect("Cont", xc - hc, ya - hc, xc + hc, ya + hc)
    aw = max(2 * _pad_hw(), math.ceil(round(rule("M1_d") / tall / grid, 6)) * grid)
    c.pin(inner, track - aw / 2, ya - tall / 2, track + aw / 2, ya + tall / 2)
    c.m1(xc - hc - ec, ya - hc, xc + hc + ec, ya + hc)
    # the other inputs, innermost first: a contact on each gate, the lane between them
    for j in range(1, k):
        g = order[k - 1 - j]
        y = levels[j]
        left, right = gates[k - 1 - j], gates[k + j]
        outer = j == k - 1
        xs = (cols[0] + dx_c, cols[2 * k] - dx_c) if outer else (left, right)
        # an outermost riser that jogs: its contact's Metal1 stays under the jog
        yj = sp[0].bottom * um - m1b
        jog = outer and dx_j > dx_c and y + tall / 2 > yj
        yc = round(min(max(y, lo), hi, yj - hc - ec if jog else hi), 3)
        if yc < lo - 1e-6:
            raise ValueError(f"{name}: no room for the {g} contacts under the PMOS end strips")
        for gx, x in zip((left, right), xs):
            c.rect("Cont", x - hc, yc - hc, x + hc, yc + hc)
            c.rect("GatPoly", min(gx - hg, x - hp), yc - hp, max(gx + hg, x + hp), yc + hp)
        if abs(yc - y) < 1e-6:
            c.pin(g, xs[0] - hc - ec, y - tall / 2, xs[1] + hc + ec, y + tall / 2)
            continue
        # risers from the contacts up to the lane; the outermost jogs clear of the PMOS end strips
        ends = (cols[0] + dx_j, cols[2 * k] - dx_j) if jog else xs
        for x, xe in zip(xs, ends):
            if xe == x:
                c.m1(x - hs, yc - hc - ec, x + hs, y + tall / 2)
                continue
            c.m1(x - hs, yc - hc - ec, x + hs, yj)
            c.m1(min(x, xe) - hs, yj - w1, max(x, xe) + hs, yj)
            c.m1(xe - hs, yj - w1, xe + hs, y + tall / 2)
        c.pin(g, ends[0] - hs, y - tall / 2, ends[1] + hs, y + tall / 2)
    for col in range(0, 2 * k + 1, 2):
        c.to_rail("n", col)
    c.to_rail("p", k)
    c.write(out / f"{name}.gds")
    return net
