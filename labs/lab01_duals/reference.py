"""Lab 1 reference cells: za_inv_1, and za_nand2_1 / za_nor2_1 built as duals.

Netlist first (pull-down from the complement of the function, pull-up as its
series/parallel dual), then the layout in named steps on the cell template.
"""
from __future__ import annotations

from pathlib import Path

from zalabs.cellgen import CellLayout, Netlist
from zalabs.logic import Parallel, Series, dual, fets
from zalabs.tech import rule
from zalabs.template import template

WN, WP = 0.74, 1.12  # kit sizing baseline (TOOLCHAIN.md: kit inv_1/nand2_1)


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
    half = rule("V1_a") / 2 + rule("V1_c1") + 0.01
    c.gate_pad(gate_x, track, yc)
    c.pin(net, track - half, yc - 0.2, track + half, yc + 0.2)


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


def build(out: Path, devices: Path) -> dict[str, Netlist]:
    """Every reference cell of the lab, GDS into out."""
    return {n.name: n for n in (inv(out, devices), gate2("nand", out, devices), gate2("nor", out, devices))}
