"""Two-flop synchroniser za_sync2_1 (lab07): D -> Q two rising CLK edges later.

Two of our master-slave flip-flops (zalabs.flops: clocked-inverter latches with static feedback)
in one row cell, sharing one pair of clock inverters (CLK -> cn -> cp): half the clock
inverters of two separate flops, one CLK pin load, and both stages switch on the very same
internal clock edge (no skew between them to eat into the second stage's resolution time).

The node between the stages (Q1, the first stage's output) is what the lab is about: it carries
a possibly metastable level for up to one clock period, and its capacitance loads the first
stage's slave loop (Q1 drives the slave feedback), so it is kept short and light: the first
stage's output inverter sits right beside the second stage's input stage in the row; Q1 drives
only the first stage's slave feedback and the second stage's master input (four gates).

First stage sizing (SYNC_SIZES): the master latch that goes metastable when CLK rises is the
master inverter E (m1 -> mb1) and its clocked feedback (mb1 -> m1); its resolution time constant
is tau ~ sqrt(C_m C_mb / (gm_E gm_fb)) of that loop. The reference widens E only: its feedback
sits between the crossed clock gates, where a wider device leaves the channel router no way
for cn and cp past it (measured: no seed converged), while E stands at the cell's left edge.

No reset: a synchroniser's flops hold nothing that must start known (its output is unknown for
two cycles after power-up whatever it holds, and a reset synchroniser is another cell), so the
optional RESET_B is left out: smaller cell, no reset device in the metastable loop
adding capacitance to it.

Why the second stage's master inverter has two fingers: the row reads "... master input |
master feedback | E | slave ..." and E sits between two rail columns; two fingers fill both
sides at no extra width and make mb2 a strong node.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cellgen import Netlist
from .flops import RISER_EXTRA, ROUTE, SIZES, FlopSizes, _Stages, parse_plan
from .rowroute import RowCell

NAME = "za_sync2_1"
Q1 = "Q1"   # the node between the stages (the reference schematic's name; the lab finds it by LVS)


@dataclass(frozen=True)
class SyncSizes:
    """Widths (NMOS, PMOS) in um. e1 and fb1: the first stage's master loop (its inverter E and
    the data and clock devices of its clocked feedback), what the lab asks the student to size;
    everything else is zalabs.flops' library flop."""
    e1: tuple[float, float] = SIZES.latch
    fb1: tuple[float, float] = SIZES.latch
    flop: FlopSizes = SIZES


# Reference: the first stage's master inverter widened (see the module note and the lab report).
SYNC_SIZES = SyncSizes(e1=(0.74, 0.84))


def _stage(st: _Stages, d: str, q: str, k: int, sz: FlopSizes, e: tuple[float, float],
           fb: tuple[float, float], e_fingers: int, falling: bool = False) -> None:
    """One master-slave stage d -> q on the shared clocks; node names suffixed k.
    falling: the stage clocked on the falling edge (a must-fail variant: cn and cp exchanged)."""
    cn, cp = ("cp", "cn") if falling else ("cn", "cp")
    m, mb, s = f"m{k}", f"mb{k}", f"s{k}"
    x = [f"x{k}{i}" for i in range(1, 9)]
    # master input: clock device next to m (as za_dff_1)
    st.fet("n", m, cn, x[0], sz.latch[0])
    st.fet("n", x[0], d, "VSS", sz.latch[0])
    st.fet("p", m, cp, x[1], sz.latch[1])
    st.fet("p", x[1], d, "VDD", sz.latch[1])
    st.inv(m, mb, e, fingers=e_fingers)                                     # master inverter E
    st.clocked_inv(mb, m, cp, cn, fb, fb, x[2], x[3])                       # master feedback
    st.clocked_inv(mb, s, cp, cn, sz.slave_data, sz.slave_clk, x[4], x[5])  # slave input
    st.clocked_inv(q, s, cn, cp, sz.latch, sz.latch, x[6], x[7])            # slave feedback
    st.inv(s, q, sz.out, fingers=2)                                         # H


def sync2_netlist(name: str = NAME, sz: SyncSizes = SYNC_SIZES, falling_second: bool = False) -> Netlist:
    st = _Stages()
    st.inv("CLK", "cn", sz.flop.clock, fingers=2)
    st.inv("cn", "cp", sz.flop.clock_b, fingers=2)
    _stage(st, "D", Q1, 1, sz.flop, sz.e1, sz.fb1, 1)
    _stage(st, Q1, "Q", 2, sz.flop, sz.flop.latch, sz.flop.latch, 2, falling_second)
    return Netlist(name, ["CLK", "D", "Q", "VDD", "VSS"], st.fets, ["CLK", "D"], ["Q"])


# Row, left to right: stage 1 as za_dff_1 (E | master input, feedback | slave input, feedback |
# H), then stage 2 (master input right beside H1: Q1 spans six slots | master feedback | E, two
# fingers | slave input, feedback | H), then the clock inverters A (CLK -> cn) and B (cn -> cp).
PLAN = """
mb1/mb1 [m1] VSS/VDD [D] x11/x12 [cn|cp] m1/m1 [mb1] x13/x14 [cp|cn] VSS/VDD [cp|cn] x15/x16
[mb1] s1/s1 [Q1] x17/x18 [cn|cp] VSS/VDD [s1] Q1/Q1 [s1] VSS/VDD
[Q1] x21/x22 [cn|cp] m2/m2 [mb2] x23/x24 [cp|cn] VSS/VDD [m2] mb2/mb2 [m2] VSS/VDD [cp|cn] x25/x26
[mb2] s2/s2 [Q] x27/x28 [cn|cp] VSS/VDD [s2] Q/Q [s2] VSS/VDD
[CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD
"""
# gate slot -> SyncSizes field (e1, fb1) or FlopSizes field; other slots: FlopSizes.latch
SLOTS = {0: "e1", 3: "fb1", 4: "fb1", 5: "slave_clk", 6: "slave_data", 9: "out", 10: "out",
         17: "slave_clk", 18: "slave_data", 21: "out", 22: "out", 23: "clock", 24: "clock",
         25: "clock_b", 26: "clock_b"}
# Columns beside a crossed clock gate (NMOS cp, PMOS cn) whose NMOS gate reaches cp by a poly
# riser there (see flops.DFF_EXTRA): stage 1's shared one, stage 2's two.
EXTRA = {5: RISER_EXTRA, 15: RISER_EXTRA, 18: RISER_EXTRA}
# The falling-edge variant (a must-fail case): its crossed gates in stage 2 sit at slots 12
# and 20; their risers go in the series-node columns beside them (routes with seed 0).
EXTRA_FALLING = {5: RISER_EXTRA, 12: RISER_EXTRA, 20: RISER_EXTRA}
TRACKS = {"cn": {2}, "cp": {4}, "mb1": {3}, "mb2": {3}, "m1": {1, 5}, "m2": {1, 5},
          "s1": {1}, "s2": {1}, "Q1": {5}, "Q": {5}}
FIRST_SEED = {NAME: 0}


def _plan(sz: SyncSizes, falling_second: bool = False) -> list:
    text = PLAN
    if falling_second:
        # stage 2's clock gates exchanged: the tokens after the Q1 column up to the clock inverters
        a, b = text.index("[Q1] x21"), text.index("[CLK]")
        mid = text[a:b].replace("[cn|cp]", "[@]").replace("[cp|cn]", "[cn|cp]").replace("[@]", "[cp|cn]")
        text = text[:a] + mid + text[b:]
    widths = {k: getattr(sz, f) if f in ("e1", "fb1") else getattr(sz.flop, f) for k, f in SLOTS.items()}
    return parse_plan(text, widths, EXTRA_FALLING if falling_second else EXTRA, sz.flop.latch)


def sync2(out: Path, devices: Path, name: str = NAME, sz: SyncSizes = SYNC_SIZES,
          falling_second: bool = False, seed: int | None = None) -> Netlist:
    """Two-flop synchroniser: Q = D two rising CLK edges later."""
    net = sync2_netlist(name, sz, falling_second)
    cell = RowCell(name, _plan(sz, falling_second), devices, pins=net.inputs + net.outputs)
    first = FIRST_SEED.get(name, 0) if seed is None else seed
    return cell.build(net, out, prefer=TRACKS, first_seed=first, **ROUTE)
