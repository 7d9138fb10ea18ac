"""Shared cell generators of the labs: NAND-k with any stack order and per-position widths.

Netlist first (the pull-down as a series stack, the pull-up its parallel dual), then the
layout in named steps on the template.
"""
from __future__ import annotations

import math
from pathlib import Path

from .cellgen import CellLayout, Netlist
from .logic import Series, dual, fets
from .tech import rule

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
    from .logic import Parallel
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
    rp = c.row("p", c0, p_items, align="far", gaps={2: gap}, bare={"x2"})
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
