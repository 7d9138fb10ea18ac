"""Reset glitch filter (lab 9): RESET_B_OUT follows RESET_B_IN, but a low pulse on RESET_B_IN
reaches the output only when it lasts longer than the filter's time constant.

Circuit (static CMOS, five transistors, no clock):

    RESET_B_IN --+-- MP1 (weak: W small, L long)  VDD -> n1     n1 charges slowly while IN is low
                 +-- MN1 (strong, L min)          n1 -> VSS     n1 is emptied at once when IN rises
    n1 ---------+-- MNC (long NMOS, S = D = VSS)                the capacitor n1 charges into
                +-- MP2/MN2 (inverter)  -> RESET_B_OUT          OUT = !n1

A low input turns MP1 on: n1 rises at about I(MP1) / C(n1) and RESET_B_OUT falls once n1 crosses
the output inverter's threshold, t_f ~ C(n1) V_M / I(MP1). A pulse shorter than t_f leaves n1
below the threshold and MN1 (minimum length, 0.5 um) empties it in tens of ps as soon as the input
is high again: the next short pulse starts from zero, so a train of short pulses is filtered
too (an OR of the input with a delayed copy of itself is not: the delayed low of one pulse
overlaps the next pulse). Release is immediate: MN1 and MP2 are fast devices.

Why long channels: the delay needs a small current into a large capacitance, in little area.
A long-channel PMOS (L = 1 um, W = 0.3 um) gives about a seventh of the current of a minimum
one of the same width without a stack of eight series gates and their contacts, and a
long-channel NMOS gate is the densest capacitor the process gives a standard cell (gate oxide,
in inversion from n1 = Vt up, where the output threshold lies). Both are one generated device
each, drawn by Magic's IHP generator as every other transistor.

Why these sizes: the filter's time constant moves with the corner (carrier mobility, threshold
and VDD): the threshold pulse width at slow (1.08 V, 125 C) is more than twice the one at fast
(1.32 V, -40 C). The lab's stated window (labs/lab09_reset_glitch_filter/TASK.md: low pulses up
to 0.40 ns ignored, from 1.80 ns passed) must hold at typ, slow and fast, and the library's
sign-off bench samples an output 1.96 ns after an input edge. W and L of MP1 and MNC put the
fast threshold above the blocked width (a 0.40 ns pulse leaves the output above 0.9 VDD) and the
slow assertion (input edge to output at 10 % VDD) under the passed width, with margin at both
ends (measured numbers: docs/reports/lab09_reset_glitch_filter.md). A longer MNC or MP1 moves
both ends up, a shorter one both down: tests/cases registry's lab09 cases are such variants.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .cellgen import CellLayout, Fet, Netlist
from .tech import rule

IN, OUT = "RESET_B_IN", "RESET_B_OUT"


@dataclass(frozen=True)
class FilterSizes:
    """Device sizes in um (the schematic cells/za_rstfilt_1.cdl holds the reference's)."""
    wp_charge: float = 0.3   # MP1: the weak PMOS that charges n1
    l_charge: float = 1.0
    wn_reset: float = 0.5    # MN1: empties n1 when the input rises
    w_cap: float = 0.55      # MNC: the long NMOS capacitor on n1
    l_cap: float = 1.0
    wn_out: float = 0.74     # output inverter: the kit's drive-1 baseline
    wp_out: float = 1.12


RSTFILT = FilterSizes()


def rstfilt_netlist(name: str = "za_rstfilt_1", s: FilterSizes = RSTFILT) -> Netlist:
    f = [Fet("MP1", "p", "n1", IN, "VDD", s.wp_charge, s.l_charge),
         Fet("MN1", "n", "n1", IN, "VSS", s.wn_reset),
         Fet("MNC", "n", "VSS", "n1", "VSS", s.w_cap, s.l_cap),
         Fet("MP2", "p", OUT, "n1", "VDD", s.wp_out),
         Fet("MN2", "n", OUT, "n1", "VSS", s.wn_out)]
    return Netlist(name, [IN, OUT, "VDD", "VSS"], f, [IN], [OUT])


def rstfilt(out: Path, devices: Path, name: str = "za_rstfilt_1", s: FilterSizes = RSTFILT) -> Netlist:
    """The filter in one row pair, left to right:

    NMOS  n1 |MN1 IN| VSS |MNC n1 (long)| VSS |MN2 n1| OUT
    PMOS          n1 |MP1 IN (long)| VDD |MP2 n1| OUT

    The PMOS row starts where MN2 and MP2 share a gate line (n1); MP1's long gate lies over
    MNC's. n1: from the NMOS column 0 up a lane at the gate-contact level C1 over the NMOS row
    to a contact on MNC's gate (a GatPoly bar joins it to the MN2/MP2 gate line), and a riser
    to the PMOS column 0. IN: MN1's gate line runs up to the contact level C2 under the PMOS
    row and along it into MP1's long gate; the input pad (on a Metal2 track) is a contact high
    on that gate, under MP1's narrow Activ. OUT: a strap joining the two output columns, on a
    track.
    """
    net = rstfilt_netlist(name, s)
    um = 0.001
    hc = rule("Cnt_a") / 2
    ec = rule("M1_c1")
    hp = hc + rule("Cnt_d")            # GatPoly half-size around a gate contact
    hg = rule("Gat_a") / 2
    m1b = rule("M1_b")
    reach = max(rule("Cnt_e"), rule("Gat_d") + rule("Cnt_d")) + hc  # contact centre from Activ
    hw = rule("V1_a") / 2 + rule("V1_c1")  # half width of a pad that takes a Via1
    pad_h = math.ceil(max(rule("M1_d") / (2 * hw), rule("Cnt_a") + 2 * ec) / 0.005 - 1e-9) * 0.005
    n_items = ["n1", (IN, s.wn_reset), "VSS", ("n1", s.w_cap, s.l_cap), "VSS", ("n1", s.wn_out), OUT]
    p_items = ["n1", (IN, s.wp_charge, s.l_charge), "VDD", ("n1", s.wp_out), OUT]
    # Column pitches as the generator draws the devices: measured on a first placement.
    probe = CellLayout(name, 20, devices)
    rn = probe.row("n", 0.0, n_items)
    rp = probe.row("p", 0.0, p_items)
    pitch_n = [round(b - a, 3) for a, b in zip(rn.columns, rn.columns[1:])]
    p_shift = round(rn.gates[2] - rp.gates[1], 3)  # the PMOS row's start: MP2 under MN2's gate line
    # The output column on a Metal2 track (its access), the first column its margin from the edge.
    edge = round(0.15 + max(rule("Act_b") / 2, rule("pSD_c") - rule("pSD_c1")), 3)
    span = sum(pitch_n)
    t = probe.t
    x_out = math.ceil((edge + span) / t.m2_pitch - 1e-9) * t.m2_pitch
    x0 = round(x_out - span, 3)
    sites = math.ceil((x_out + edge) / t.site_w - 1e-9)
    c = CellLayout(name, sites, devices)
    if x0 + p_shift < edge - 1e-6:
        raise ValueError(f"{name}: MP1's gate is too long for the PMOS row to start inside the cell")
    rn = c.row("n", x0, n_items)
    rp = c.row("p", round(x0 + p_shift, 3), p_items)
    c.verify(net)
    if abs(rp.gates[1] - rn.gates[2]) > 1e-6:
        raise ValueError(f"{name}: MP2 and MN2 gates do not line up ({rp.gates[1]}, {rn.gates[2]})")
    sn = {i: c.strip("n", i) for i in range(4)}
    sp = {i: c.strip("p", i) for i in range(3)}
    # Levels: C1 over the NMOS row, C2 under the PMOS row (contacts Cnt_e from Activ, their
    # Metal1 M1_b from the column strips).
    n_top = max(b.top for b in sn.values()) * um
    p_bot = min(b.bottom for b in sp.values()) * um
    c1 = _up(max(rn.y1 + reach, n_top + m1b + ec + hc))
    c2 = _down(min(rp.y0 - reach, p_bot - m1b - ec - hc))
    if (c2 - hg) - (c1 + hp) < rule("Gat_b") - 1e-6:
        raise ValueError(f"{name}: no room for the contact levels C1 {c1} and C2 {c2}")
    # The input contact sits high on MP1's long gate, under its narrow Activ, its pad M1_b clear
    # of the strips of the short PMOS columns beside it.
    y_in = _down(min(rp.y1 - s.wp_charge - reach, min(sp[0].bottom, sp[1].bottom) * um - m1b - ec - hc))
    pad = (round(y_in + hc + ec - pad_h, 3), round(y_in + hc + ec, 3))
    g_in_n, g_cap, g_n1 = rn.gates
    g_in_p = rp.gates[0]
    # n1 gate: MNC's long gate up to C1, a bar to the MN2/MP2 gate line, a contact on MNC's gate.
    cap_l, cap_r = g_cap - s.l_cap / 2, g_cap + s.l_cap / 2
    c.rect("GatPoly", cap_l, rn.y0, cap_r, c1 + hp)
    c.rect("GatPoly", cap_r - hg, c1 - hg, g_n1 + hg, c1 + hg)
    c.gate_link(g_n1)
    # under the n1 riser when it comes down over MNC's gate, else at the gate's left end
    xc_n1 = round(min(max(rp.columns[0], cap_l + hp), cap_r - hp), 3)
    c.gate_pad(g_cap, xc_n1, c1)
    # IN gate: MN1's line up to C2, along C2 into MP1's long gate, which reaches down to C2.
    chg_l, chg_r = g_in_p - s.l_charge / 2, g_in_p + s.l_charge / 2
    c.rect("GatPoly", g_in_n - hg, rn.y0, g_in_n + hg, c2 + hg)
    c.rect("GatPoly", g_in_n - hg, c2 - hg, chg_l + hg, c2 + hg)
    c.rect("GatPoly", chg_l, c2 - hg, chg_r, rp.y1)
    tracks = c.t.tracks(c.width)
    tr_in = min((x for x in tracks if chg_l + hp <= x <= chg_r - hp), key=lambda x: abs(x - g_in_p))
    c.gate_pad(g_in_p, tr_in, y_in)
    c.pin(IN, tr_in - hw, pad[0], tr_in + hw, pad[1])
    # n1 wiring: NMOS column 0 up to the C1 lane, the lane to the n1 contact, a riser at the PMOS
    # column 0 from the lane up to its strip.
    x_p = rp.columns[0]
    ws = rule("M1_a") / 2
    c.m1(sn[0].left * um, sn[0].bottom * um, sn[0].right * um, c1 + hc)
    c.m1(sn[0].left * um, c1 - hc, max(xc_n1 + hc + ec, x_p + ws), c1 + hc)
    c.m1(x_p - ws, c1 - hc, x_p + ws, sp[0].top * um)
    if x_p + ws + m1b > tr_in - hw + 1e-6:
        raise ValueError(f"{name}: the n1 riser runs into the input pad")
    # OUT: both output columns joined by a strap on the Metal2 track (the output pin).
    c.pin_box(OUT, sn[3])
    c.pin_box(OUT, sp[2])
    c.pin(OUT, x_out - hc - ec, sn[3].bottom * um, x_out + hc + ec, sp[2].top * um)  # as wide as a strip
    for i in (1, 2):
        c.to_rail("n", i)
    c.to_rail("p", 1)
    c.write(out / f"{name}.gds")
    return net


def _up(v: float, g: float = 0.005) -> float:
    return round(math.ceil(round(v / g, 6)) * g, 3)


def _down(v: float, g: float = 0.005) -> float:
    return round(math.floor(round(v / g, 6)) * g, 3)


def netlist_cdl(net: Netlist, header: str = "") -> str:
    """A netlist as kit-style CDL (M-form device lines). For test inputs only: the library's
    schematics (cells/*.cdl) are written by hand."""
    def size(v: float) -> str:
        return f"{v:.2f}u" if v >= 1.0 else f"{v * 1000:.2f}n"
    lines = [f"* {header}" if header else f"* {net.name}", f".SUBCKT {net.name} {' '.join(net.ports)}"]
    for f in net.fets:
        model = "sg13_lv_nmos" if f.kind == "n" else "sg13_lv_pmos"
        bulk = "VSS" if f.kind == "n" else "VDD"
        lines.append(f"{f.name} {f.d} {f.g} {f.s} {bulk} {model} m=1 w={size(f.w)} l={size(f.l)} ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
