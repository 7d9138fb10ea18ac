"""Reset synchroniser (lab 8): za_rstsync_1, CLK and RESET_B_IN -> RESET_B_OUT.

Asynchronous assert, synchronous release: RESET_B_IN = 0 clears both flops at once, whatever
the clock does (RESET_B_OUT falls within a flop's RESET_B -> Q); once RESET_B_IN is high again,
a 1 enters the first flop at the next rising CLK edge and reaches RESET_B_OUT at the edge
after that. A release inside the first flop's recovery/removal window may leave that flop
metastable; the second flop gives it a clock period to resolve, so RESET_B_OUT still rises
cleanly, one edge or the next.

Two of za_dffr_1's flops (zalabs.flops: clocked-inverter master-slave latches, the reset in
the master's input stage and the slave's feedback, acting in both clock phases) sharing one
pair of clock inverters:
- flop 1: its D is the constant 1, so its master input stage keeps only what a 1 needs: the
  pull-down m1 -> VSS through the clock NMOS (cn) and the reset NMOS in series, and the reset
  PMOS that pulls m1 up. The PMOS data stack of a D = 1 would never conduct: it is left out
  rather than tied off (no gate on a rail, no floating gate).
- flop 2: za_dffr_1's stages with D = q1 (flop 1's output) and Q = RESET_B_OUT.
Both flops see RESET_B_IN directly: no buffer between the pin and the reset devices, so the
assertion is one flop's RESET_B -> Q, and both flops are cleared together.

Row plan: flop 1 left to right as za_dffr_1's plan, flop 2 mirrored so that the two output
inverters share a VSS/VDD column, the clock inverters at the right end. Netlist by stages,
then the row plan placed and routed by zalabs.rowroute; the placed devices must equal the
netlist. Variants (a student's mistakes, built for the lab's must-fail cases): one flop only
(`flops=1`), the flops reset by the inverted pin (`polarity='wrong'`), and a cell whose output
follows the input (`release='async'`: the clock inverters load CLK, a buffer drives the output).
"""
from __future__ import annotations

import re
from pathlib import Path

from .cellgen import Netlist
from .flops import ROUTE, SIZES, FlopSizes, _Stages, parse_plan
from .rowroute import RowCell

CELL = "za_rstsync_1"
CLK, IN, OUT = "CLK", "RESET_B_IN", "RESET_B_OUT"
PORTS = [CLK, IN, OUT, "VDD", "VSS"]


def _flop1(st: _Stages, sz: FlopSizes, r: str, q: str) -> None:
    """Flop 1 (D = 1): master input as a pull-down (cn, reset) and the reset PMOS."""
    st.fet("n", "m1", "cn", "x1a", sz.latch[0])
    st.fet("n", "x1a", r, "VSS", sz.reset[0])
    st.fet("p", "m1", r, "VDD", sz.reset[1])
    st.inv("m1", "mb1", sz.latch)                                                  # E1
    st.clocked_inv("mb1", "m1", "cp", "cn", sz.latch, sz.latch, "x3a", "x4a",
                   clock_at_y=True)                                               # master feedback
    st.clocked_inv("mb1", "s1", "cp", "cn", sz.slave_data, sz.slave_clk, "x5a", "x6a")  # slave input
    # slave feedback: clocked NAND2(q, reset) -> s1 while CLK = 0
    st.fet("n", "s1", "cn", "x7a", sz.latch[0])
    st.fet("n", "x7a", q, "y7a", sz.latch[0])
    st.fet("n", "y7a", r, "VSS", sz.latch[0])
    st.fet("p", "s1", "cp", "x8a", sz.latch[1])
    st.fet("p", "x8a", q, "VDD", sz.latch[1])
    st.fet("p", "x8a", r, "VDD", sz.latch[1])
    st.inv("s1", q, sz.out, fingers=2)                                             # H1


def _flop2(st: _Stages, sz: FlopSizes, r: str, d: str, q: str) -> None:
    """Flop 2: za_dffr_1's stages (flops.dffr_netlist) with D = d and Q = q."""
    st.fet("n", "m2", "cn", "x1b", sz.latch[0])
    st.fet("n", "x1b", d, "y1b", sz.latch[0])
    st.fet("n", "y1b", r, "VSS", sz.reset[0])
    st.fet("p", "m2", "cp", "x2b", sz.latch[1])
    st.fet("p", "x2b", d, "VDD", sz.latch[1])
    st.fet("p", "m2", r, "VDD", sz.reset[1])
    st.inv("m2", "mb2", sz.latch)                                                  # E2
    st.clocked_inv("mb2", "m2", "cp", "cn", sz.latch, sz.latch, "x3b", "x4b",
                   clock_at_y=True)                                               # master feedback
    st.clocked_inv("mb2", "s2", "cp", "cn", sz.slave_data, sz.slave_clk, "x5b", "x6b")  # slave input
    st.fet("n", "s2", "cn", "x7b", sz.latch[0])
    st.fet("n", "x7b", q, "y7b", sz.latch[0])
    st.fet("n", "y7b", r, "VSS", sz.latch[0])
    st.fet("p", "s2", "cp", "x8b", sz.latch[1])
    st.fet("p", "x8b", q, "VDD", sz.latch[1])
    st.fet("p", "x8b", r, "VDD", sz.latch[1])
    st.inv("s2", q, sz.out, fingers=2)                                             # H2


def rstsync_netlist(name: str = CELL, sz: FlopSizes = SIZES, *, flops: int = 2,
                    polarity: str = "right", release: str = "sync") -> Netlist:
    st = _Stages()
    st.inv(CLK, "cn", sz.clock, fingers=2)
    st.inv("cn", "cp", sz.clock_b, fingers=2)
    if release == "async":
        # the mistake of a cell whose output follows its input: a buffer, the clock unused
        st.inv(IN, "nb", sz.latch)
        st.inv("nb", OUT, sz.out, fingers=2)
        return Netlist(name, PORTS, st.fets, [CLK, IN], [OUT])
    r = IN
    if polarity == "wrong":
        # the flops cleared while RESET_B_IN is high: their reset devices on the inverted pin
        r = "rb"
        st.inv(IN, r, sz.latch)
    if flops == 1:
        _flop1(st, sz, r, OUT)
    else:
        _flop1(st, sz, r, "q1")
        _flop2(st, sz, r, "q1", OUT)
    return Netlist(name, PORTS, st.fets, [CLK, IN], [OUT])


# --- row plan (flops.parse_plan's notation; R, Q1 and OUT stand for RESET_B_IN, q1, RESET_B_OUT)
# Flop 1 as za_dffr_1's plan: E1 | master feedback | master input (cn and reset NMOS, reset
# PMOS m1 -> VDD) | slave feedback | slave input | H1 (two fingers): slots 0-11, columns 0-12.
# Flop 2 as za_dffr_1's plan mirrored, its H2 sharing flop 1's last VSS/VDD column: slots 12-25,
# columns 13-26. The clock inverters at the right end: slots 26-30.
PLANS = {
    "A": ("""
mb1/mb1 [m1] VSS/VDD [mb1] x3a/x4a [cp|cn] m1/m1 [cn|R] x1a/VDD [R|] VSS/x8a [R] y7a/VDD [Q1] x7a/x8a
[cn|cp] s1/s1 [mb1] x5a/x6a [cp|cn] VSS/VDD [s1] Q1/Q1 [s1] VSS/VDD
[s2] OUT/OUT [s2] VSS/VDD [cp|cn] x5b/x6b [mb2] s2/s2 [cn|cp] x7b/x8b [OUT] y7b/VDD [R] VSS/x8b [-]
VSS/m2 [R] y1b/VDD [Q1] x1b/x2b [cn|cp] m2/m2 [cp|cn] x3b/x4b [mb2] VSS/VDD [m2] mb2/mb2
[-] VSS/VDD [CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD
""", {3: ("latch", "reset"), 4: ("reset", "reset"), 8: "slave_data", 9: "slave_clk",
      10: "out", 11: "out", 12: "out", 13: "out", 14: "slave_clk", 15: "slave_data",
      20: "reset", 27: "clock", 28: "clock", 29: "clock_b", 30: "clock_b"},
        {3: 0.12, 10: 0.12, 14: 0.12, 23: 0.12}),
    "B": ("""
mb1/mb1 [m1] VSS/VDD [mb1] x3a/x4a [cp|cn] m1/m1 [cn|R] x1a/VDD [R|] VSS/x8a [R] y7a/VDD [Q1] x7a/x8a
[cn|cp] s1/s1 [mb1] x5a/x6a [cp|cn] VSS/VDD [s1] Q1/Q1 [s1] VSS/VDD
[CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD [-]
mb2/mb2 [m2] VSS/VDD [mb2] x3b/x4b [cp|cn] m2/m2 [cn|cp] x1b/x2b [Q1] y1b/VDD [R] VSS/m2 [-]
VSS/x8b [R] y7b/VDD [OUT] x7b/x8b [cn|cp] s2/s2 [mb2] x5b/x6b [cp|cn] VSS/VDD [s2] OUT/OUT [s2] VSS/VDD
""", {3: ("latch", "reset"), 4: ("reset", "reset"), 8: "slave_data", 9: "slave_clk",
      10: "out", 11: "out", 12: "clock", 13: "clock", 14: "clock_b", 15: "clock_b",
      22: "reset", 27: "slave_data", 28: "slave_clk", 29: "out", 30: "out"},
        {3: 0.12, 10: 0.12, 20: 0.12, 29: 0.12}),
    "D": ("""
mb1/mb1 [m1] VSS/VDD [mb1] x3a/x4a [cp|cn] m1/m1 [cn|R] x1a/VDD [R|] VSS/x8a [R] y7a/VDD [Q1] x7a/x8a
[cn|cp] s1/s1 [mb1] x5a/x6a [cp|cn] VSS/VDD [s1] Q1/Q1 [s1] VSS/VDD [-]
VSS/m2 [R] y1b/VDD [Q1] x1b/x2b [cn|cp] m2/m2 [cp|cn] x3b/x4b [mb2] VSS/VDD [m2] mb2/mb2 [-]
VSS/x8b [R] y7b/VDD [OUT] x7b/x8b [cn|cp] s2/s2 [mb2] x5b/x6b [cp|cn] VSS/VDD [s2] OUT/OUT [s2] VSS/VDD
[CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD
""", {3: ("latch", "reset"), 4: ("reset", "reset"), 8: "slave_data", 9: "slave_clk",
      10: "out", 11: "out", 13: "reset", 23: "slave_data", 24: "slave_clk", 25: "out", 26: "out",
      27: "clock", 28: "clock", 29: "clock_b", 30: "clock_b"},
        {3: 0.12, 10: 0.12, 16: 0.12, 25: 0.12}),
}
PLAN, SLOTS, EXTRA = PLANS["B"]
NAMES = {"R": IN, "Q1": "q1", "OUT": OUT}

TRACKS = {"cn": {2}, "cp": {4}, "mb1": {3}, "mb2": {3}, "m1": {1, 5}, "m2": {1, 5}, "s1": {5},
          "s2": {5}, "q1": {1}, OUT: {1}, "x4a": {5}, "x4b": {5}, "x8a": {5}, "x8b": {5}, IN: {1}}
FIRST_SEED = {CELL: 0}


def _width(sz: FlopSizes, key) -> tuple[float, float]:
    if isinstance(key, tuple):
        return getattr(sz, key[0])[0], getattr(sz, key[1])[1]
    return getattr(sz, key)


def _named(text: str, names: dict[str, str]) -> str:
    def one(tok: str) -> str:
        return re.sub(r"[A-Za-z_0-9]+", lambda m: names.get(m.group(0), m.group(0)), tok)
    return " ".join(one(t) for t in text.split())


def rstsync_plan(sz: FlopSizes = SIZES, which: str | None = None) -> list:
    text, slots, extra = PLANS[which] if which else (PLAN, SLOTS, EXTRA)
    return parse_plan(_named(text, NAMES), {k: _width(sz, v) for k, v in slots.items()}, extra,
                      sz.latch)


def rstsync(out: Path, devices: Path, name: str = CELL, sz: FlopSizes = SIZES) -> Netlist:
    """The reset synchroniser: two reset flops, asynchronous assert, synchronous release."""
    net = rstsync_netlist(name, sz)
    cell = RowCell(name, rstsync_plan(sz), devices, pins=net.inputs + net.outputs)
    return cell.build(net, out, prefer=TRACKS, first_seed=FIRST_SEED.get(name, 0), **ROUTE)


# --- variants: the lab's must-fail cases (tests/cases/registry.py) ------------------------------
# Each is a netlist of rstsync_netlist's options and a plan made from the reference's plan B.
_CLOCKS = "[CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD"


def _shift(d: dict, by: int) -> dict:
    return {k + by: v for k, v in d.items()}


def variant_plan(variant: str, sz: FlopSizes = SIZES) -> list:
    text, slots, extra = PLANS["B"]
    toks = text.split()
    if variant == "one_flop":
        # flop 1 and the clock inverters (slots 0-15), its output the cell's
        cut = [i for i, t in enumerate(toks) if t == "[-]"][0]
        text = " ".join(toks[:cut]).replace("Q1", "OUT")
        slots = {k: v for k, v in slots.items() if k < 16}
        extra = {k: v for k, v in extra.items() if k < 17}
    elif variant == "wrong_polarity":
        # an inverter RESET_B_IN -> rb in front, every reset gate on rb
        text = "rb/rb [RIN] VSS/VDD [-] " + text.replace("[R]", "[rb]").replace("[R|]", "[rb|]") \
            .replace("[cn|R]", "[cn|rb]")
        slots, extra = _shift(slots, 2), _shift(extra, 2)
    elif variant == "async_release":
        # the clock inverters and a buffer RESET_B_IN -> nb -> RESET_B_OUT
        text = "VSS/VDD " + _CLOCKS + " [RIN] nb/nb [-] VSS/VDD [nb] OUT/OUT [nb] VSS/VDD"
        slots = {0: "clock", 1: "clock", 2: "clock_b", 3: "clock_b", 6: "out", 7: "out"}
        extra = {}
    else:
        raise ValueError(f"no variant {variant}")
    return parse_plan(_named(text, {**NAMES, "RIN": IN}), {k: _width(sz, v) for k, v in slots.items()},
                      extra, sz.latch)


VARIANTS = {"one_flop": dict(flops=1), "wrong_polarity": dict(polarity="wrong"),
            "async_release": dict(release="async")}
VARIANT_SEED = {"one_flop": 0, "wrong_polarity": 0, "async_release": 0}


def rstsync_variant(out: Path, devices: Path, variant: str, name: str = CELL,
                    sz: FlopSizes = SIZES) -> Netlist:
    """A wrong reset synchroniser under the reference's name (a student's mistake)."""
    net = rstsync_netlist(name, sz, **VARIANTS[variant])
    cell = RowCell(name, variant_plan(variant, sz), devices, pins=net.inputs + net.outputs)
    return cell.build(net, out, prefer=TRACKS, first_seed=VARIANT_SEED[variant], **ROUTE)
