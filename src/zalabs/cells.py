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
