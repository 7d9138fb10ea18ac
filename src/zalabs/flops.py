"""Our flip-flops: rising-edge master-slave D flip-flops of clocked inverters (C2MOS latches with
static feedback), without reset (za_dff_1), with an active-low reset (za_dffr_1) and with an
active-low set (za_dffs_1). Output Q only.

Topology (all three):
- CLK -> cn -> cp: two clock inverters (two fingers each), skewed for the rising edge. The
  latches see sharp complementary clocks whatever the CLK slew; the CLK pin loads one inverter.
- Master, transparent while CLK = 0: clocked inverter D -> m (NMOS clock cn, PMOS clock cp),
  inverter E: m -> mb, clocked feedback mb -> m (NMOS cp, PMOS cn).
- Slave, transparent while CLK = 1: clocked inverter mb -> s (NMOS cp, PMOS cn), output
  inverter H: s -> Q (two fingers), clocked feedback Q -> s (NMOS cn, PMOS cp).
Why clocked inverters rather than transmission gates: the output is a clocked inverter's only
node that leaves the row (a transmission gate has two), and the data and clock devices of a
stage share diffusion in series stacks: fewer contacts and straps in a one-row cell. The slave
reads mb (a static inverter's output), not the dynamic node m, and the output inverter sits in
the slave loop (Q drives the feedback), so no separate output stage is needed. The slave's input
stage is on the CLK -> Q path and is wider than the latch devices.

Reset (za_dffr_1): the master's input stage gets RESET_B in series in its pull-down and a PMOS on
RESET_B from m to VDD, so m = 1 (mb = 0) in reset in both clock phases; the slave's feedback
becomes a clocked NAND2(Q, RESET_B) (an NMOS on RESET_B in series with its pull-down, a PMOS on
RESET_B pulling its inner node up), so the slave drives s = 1 while CLK = 0, and while CLK = 1 its
input stage passes mb = 0: s = 1 again. Q = !s = 0 with the clock stopped in either phase, and a
rising CLK edge during reset leaves Q quiet. With CLK = 1 the reset PMOS overpowers the master
feedback's NMOS stack until mb falls, so it is twice the latch width (FlopSizes.reset). (A first version reset the
master only through its feedback, i.e. only while CLK = 1: with CLK = 0 the master followed D,
and a rising edge during reset with D = 1 passed mb = 1 to the slave until the master feedback
flipped m, a 15-21 % VDD glitch on Q that the Liberty removal bench found.)
Set (za_dffs_1): the master inverter E and the second clock inverter become NAND2(., SET_B).
SET_B = 0 forces mb = 1 and holds cp = 1: with CLK = 1 that is the normal phase (the master
holds m = !mb = 0, the slave passes s = !mb = 0); with CLK = 0 (cn = 1 too) every clocked stage
can only pull down, and m and s fall through their NMOS. Q = !s = 1 either way. (A PMOS on SET_B
can only pull a node up: mb and cp are the nodes that are 1 in the set state.)

Each cell is netlist first (written out here by stages), then a row plan (which device sits in
which slot, the NMOS and PMOS gate nets of every slot) placed and routed by zalabs.rowroute;
the placed devices must equal the netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import count
from pathlib import Path

from .cellgen import Fet, Netlist
from .rowroute import Col, Gate, RowCell


@dataclass(frozen=True)
class FlopSizes:
    """Device widths in um, (NMOS, PMOS) per device; fingers are counted in the topology."""
    latch: tuple[float, float] = (0.42, 0.42)       # latch, master and reset devices
    # Clock inverters, per finger (two fingers each). Skewed for the rising edge: CLK -> cn pulls
    # down hard, cn -> cp pulls up hard, so both latch clocks switch early on CLK rise (CLK -> Q)
    # and the master's PMOS clock (cp) closes soon after the slave's (cn) opens (short overlap).
    clock: tuple[float, float] = (0.74, 0.42)       # CLK -> cn
    clock_b: tuple[float, float] = (0.42, 0.74)     # cn -> cp
    slave_clk: tuple[float, float] = (0.42, 0.64)   # slave input stage, clock device
    slave_data: tuple[float, float] = (0.64, 0.64)  # slave input stage, data (mb) device
    out: tuple[float, float] = (0.42, 0.56)         # output stage, per finger (two fingers)
    # za_dffr_1's master reset slot: NMOS in series in the input pull-down, PMOS pulling m up.
    # With CLK = 1 that PMOS must overpower the master feedback's NMOS stack until mb falls.
    reset: tuple[float, float] = (0.42, 0.84)


SIZES = FlopSizes()
# za_dff_1 sized for CLK -> Q (it had been 1.01x / 1.04x the kit's dfrbpq_1, rise / fall, at FO4):
# the CLK NMOS and the cn -> cp PMOS wider (both latch clocks switch earlier), the slave input's
# PMOS pair wider (s rises through two PMOS in series for a falling Q) and its data NMOS wider.
# Its clock NMOS (the crossed gate [cp|cn]) stays 0.42 and the PMOS 0.78: at 0.64 NMOS or 0.84
# PMOS the channel router finds no way past that gate (seeds 0-35). Extracted, typ, FO4: 228.5 /
# 243.2 ps -> 215.6 / 220.4 ps; the CLK pin loads 0.40 um more gate.
DFF_SIZES = FlopSizes(clock=(0.94, 0.42), clock_b=(0.42, 0.94), slave_clk=(0.42, 0.78),
                      slave_data=(0.80, 0.78))
# za_dffs_1's CLK inverter stays symmetric: a wider NMOS there leaves the router no way past the
# slave's clock gates beside it.
DFFS_SIZES = FlopSizes(clock=(0.42, 0.42))


class _Stages:
    """Builds a netlist stage by stage (device names MN0, MP0, ... in order)."""

    def __init__(self):
        self.fets: list[Fet] = []
        self._n = count()

    def fet(self, kind: str, d: str, g: str, s: str, w: float) -> None:
        self.fets.append(Fet(f"M{kind.upper()}{next(self._n)}", kind, d, g, s, w))

    def inv(self, a: str, y: str, w: tuple[float, float], fingers: int = 1) -> None:
        for _ in range(fingers):
            self.fet("n", y, a, "VSS", w[0])
            self.fet("p", y, a, "VDD", w[1])

    def clocked_inv(self, a: str, y: str, nclk: str, pclk: str, wd: tuple[float, float],
                    wc: tuple[float, float], xn: str, xp: str, clock_at_y: bool = False) -> None:
        """y = !a while nclk = 1 / pclk = 0: a series stack in each row, the data device next to
        y and the clock device next to the rail (or the reverse, clock_at_y)."""
        for kind, clk, x, rail, k in (("n", nclk, xn, "VSS", 0), ("p", pclk, xp, "VDD", 1)):
            (g1, w1), (g2, w2) = ((clk, wc[k]), (a, wd[k])) if clock_at_y else ((a, wd[k]), (clk, wc[k]))
            self.fet(kind, y, g1, x, w1)
            self.fet(kind, x, g2, rail, w2)


def _clocks(st: _Stages, sz: FlopSizes) -> None:
    st.inv("CLK", "cn", sz.clock, fingers=2)
    st.inv("cn", "cp", sz.clock_b, fingers=2)


def dff_netlist(name: str = "za_dff_1", sz: FlopSizes = DFF_SIZES) -> Netlist:
    st = _Stages()
    _clocks(st, sz)
    st.clocked_inv("D", "m", "cn", "cp", sz.latch, sz.latch, "x1", "x2", clock_at_y=True)
    st.inv("m", "mb", sz.latch)                                                     # E
    st.clocked_inv("mb", "m", "cp", "cn", sz.latch, sz.latch, "x3", "x4")         # master feedback
    st.clocked_inv("mb", "s", "cp", "cn", sz.slave_data, sz.slave_clk, "x5", "x6")  # slave input
    st.clocked_inv("Q", "s", "cn", "cp", sz.latch, sz.latch, "x7", "x8")          # slave feedback
    st.inv("s", "Q", sz.out, fingers=2)                                             # H
    return Netlist(name, ["CLK", "D", "Q", "VDD", "VSS"], st.fets, ["CLK", "D"], ["Q"])


def dffr_netlist(name: str = "za_dffr_1", sz: FlopSizes = SIZES) -> Netlist:
    st = _Stages()
    _clocks(st, sz)
    r = "RESET_B"
    # master input: clocked inverter D -> m with RESET_B in series in its pull-down, and a PMOS
    # on RESET_B that pulls m up: m = 1 in reset whatever D and CLK
    st.fet("n", "m", "cn", "x1", sz.latch[0])
    st.fet("n", "x1", "D", "y1", sz.latch[0])
    st.fet("n", "y1", r, "VSS", sz.reset[0])
    st.fet("p", "m", "cp", "x2", sz.latch[1])
    st.fet("p", "x2", "D", "VDD", sz.latch[1])
    st.fet("p", "m", r, "VDD", sz.reset[1])
    st.inv("m", "mb", sz.latch)                                                     # E
    st.clocked_inv("mb", "m", "cp", "cn", sz.latch, sz.latch, "x3", "x4",
                   clock_at_y=True)                                                # master feedback
    st.clocked_inv("mb", "s", "cp", "cn", sz.slave_data, sz.slave_clk, "x5", "x6")  # slave input
    # slave feedback: clocked NAND2(Q, RESET_B) -> s while CLK = 0
    st.fet("n", "s", "cn", "x7", sz.latch[0])
    st.fet("n", "x7", "Q", "y7", sz.latch[0])
    st.fet("n", "y7", r, "VSS", sz.latch[0])
    st.fet("p", "s", "cp", "x8", sz.latch[1])
    st.fet("p", "x8", "Q", "VDD", sz.latch[1])
    st.fet("p", "x8", r, "VDD", sz.latch[1])
    st.inv("s", "Q", sz.out, fingers=2)                                             # H
    return Netlist(name, ["CLK", "D", r, "Q", "VDD", "VSS"], st.fets, ["CLK", "D", r], ["Q"])


def dffs_netlist(name: str = "za_dffs_1", sz: FlopSizes = DFFS_SIZES) -> Netlist:
    st = _Stages()
    s_b = "SET_B"
    st.inv("CLK", "cn", sz.clock, fingers=2)
    # B as NAND2(cn, SET_B) -> cp: SET_B = 0 holds cp = 1 (every NMOS clock device of the
    # latches that cn does not already turn on, and every PMOS clock device cp drives, off)
    st.fet("n", "cp", "cn", "z2", sz.clock_b[0])
    st.fet("n", "z2", s_b, "VSS", sz.clock_b[0])
    st.fet("p", "cp", "cn", "VDD", sz.clock_b[1])
    st.fet("p", "cp", s_b, "VDD", sz.clock_b[1])
    st.clocked_inv("D", "m", "cn", "cp", sz.latch, sz.latch, "x1", "x2", clock_at_y=True)
    # E as NAND2(m, SET_B) -> mb: SET_B = 0 forces mb = 1
    st.fet("n", "mb", "m", "z1", sz.latch[0])
    st.fet("n", "z1", s_b, "VSS", sz.latch[0])
    st.fet("p", "mb", "m", "VDD", sz.latch[1])
    st.fet("p", "mb", s_b, "VDD", sz.latch[1])
    st.clocked_inv("mb", "m", "cp", "cn", sz.latch, sz.latch, "x3", "x4")         # master feedback
    st.clocked_inv("mb", "s", "cp", "cn", sz.slave_data, sz.slave_clk, "x5", "x6")  # slave input
    st.clocked_inv("Q", "s", "cn", "cp", sz.latch, sz.latch, "x7", "x8")          # slave feedback
    st.inv("s", "Q", sz.out, fingers=2)                                             # H
    return Netlist(name, ["CLK", "D", s_b, "Q", "VDD", "VSS"], st.fets, ["CLK", "D", s_b], ["Q"])


# --- row plans ------------------------------------------------------------------------------
# Columns 'nmos/pmos' net, gate slots [net] (both rows), [nmos|pmos] (split), [net|] (NMOS only),
# [|net] (PMOS only), [-] (none). Width keys name the FlopSizes field of each slot.

def parse_plan(text: str, widths: dict[int, tuple[float, float]] | None = None,
               extra: dict[int, float] | None = None, default: tuple[float, float] = SIZES.latch) -> list:
    """'col [gate] col [gate] ... col' -> a rowroute plan; widths by slot, extra um by column."""
    widths, extra = widths or {}, extra or {}
    out: list = []
    for tok in text.split():
        if tok.startswith("["):
            g = tok.strip("[]")
            wn, wp = widths.get(len(out) // 2, default)
            n, bar, p = g.partition("|")
            if g == "-":
                n = p = ""
            elif not bar:
                p = n
            out.append(Gate(n or None, p or None, wn, wp))
        else:
            n, _, p = tok.partition("/")
            out.append(Col(n or None, p or None, extra.get(len(out) // 2, 0.0)))
    return out


# za_dff_1, left to right: E (m -> mb) | master input, feedback | slave input, feedback |
# H (s -> Q, two fingers) | A (CLK -> cn, two fingers) | B (cn -> cp, two fingers).
DFF_PLAN = """
mb/mb [m] VSS/VDD [D] x1/x2 [cn|cp] m/m [mb] x3/x4 [cp|cn] VSS/VDD [cp|cn] x5/x6 [mb] s/s [Q] x7/x8
[cn|cp] VSS/VDD [s] Q/Q [s] VSS/VDD [CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD
"""
DFF_SLOTS = {5: "slave_clk", 6: "slave_data", 9: "out", 10: "out", 11: "clock", 12: "clock",
             13: "clock_b", 14: "clock_b"}
# Extra um at a column beside a "crossed" clock gate, whose NMOS takes cp and PMOS cn while the
# cn track runs below the cp track: its NMOS gate reaches cp by a poly riser in that column,
# which must keep Gat_b from the PMOS gate's contact (za_dff_1: one riser for two such gates).
RISER_EXTRA = 0.12
DFF_EXTRA = {5: RISER_EXTRA}

# za_dffr_1: E | master feedback | master input (mirrored: RESET_B in series at the rail end of
# its pull-down, and a RESET_B PMOS from m to VDD) | - | slave feedback (clocked NAND2(Q,
# RESET_B), mirrored) | slave input (mirrored) | H | clocks. The two RESET_B gates face each other
# across one empty slot. m appears twice in the PMOS row (the input stack and the reset PMOS),
# joined by the router; a clocked NAND's PMOS pair in parallel (data, RESET_B) under its series
# clock PMOS needs its inner node twice: x8 in two columns, joined over the VDD column.
DFFR_PLAN = """
mb/mb [m] VSS/VDD [mb] x3/x4 [cp|cn] m/m [cn|cp] x1/x2 [D] y1/VDD [RESET_B] VSS/m [-]
VSS/x8 [RESET_B] y7/VDD [Q] x7/x8 [cn|cp] s/s [mb] x5/x6 [cp|cn] VSS/VDD [s] Q/Q [s] VSS/VDD
[CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD
"""
DFFR_SLOTS = {5: "reset", 10: "slave_data", 11: "slave_clk", 12: "out", 13: "out", 14: "clock", 15: "clock",
              16: "clock_b", 17: "clock_b"}
DFFR_EXTRA = {3: RISER_EXTRA, 12: RISER_EXTRA}

# za_dffs_1: E as NAND2(m, SET_B) | master | - | B as NAND2(cn, SET_B) | - | A (CLK -> cn) |
# slave | H. SET_B = 0 forces mb = 1 and holds cp = 1: with CLK = 1 that is the normal phase
# (master holds m = !mb = 0, the slave passes s = !mb = 0); with CLK = 0 (cn = 1) every clocked
# stage can only pull down: m and s go to 0 through their NMOS (mb = 1, Q = !s = 1), no stage
# pulls up. Q = !s = 1 either way, and stays after release until the next rising edge.
DFFS_PLAN = """
mb/VDD [m] z1/mb [SET_B] VSS/VDD [D] x1/x2 [cn|cp] m/m [mb] x3/x4 [cp|cn] VSS/VDD [-] cp/cp [cn]
z2/VDD [SET_B] VSS/cp [-] VSS/VDD [CLK] cn/cn [CLK] VSS/VDD [cp|cn] x5/x6 [mb] s/s [Q] x7/x8
[cn|cp] VSS/VDD [s] Q/Q [s] VSS/VDD
"""
DFFS_SLOTS = {7: "clock_b", 8: "clock_b", 10: "clock", 11: "clock", 12: "slave_clk",
              13: "slave_data", 16: "out", 17: "out"}
DFFS_EXTRA = {6: RISER_EXTRA, 9: RISER_EXTRA, 12: RISER_EXTRA}   # and cp's PMOS strip beside the SET_B contact

# Channel tracks (0 = the poly level above the NMOS, 1 the lowest Metal1 track ... 5 the
# highest) each net's horizontal Metal1 prefers: the clocks on their own tracks across the
# latches, mb between them, the latch nodes on the outer tracks.
DFF_TRACKS = {"cn": {2}, "cp": {4}, "mb": {3}, "m": {1, 5}, "s": {1}, "Q": {5}}
# dffr: the PMOS links x4, x8 take the top track in the feedbacks, so s runs on top, Q below.
DFFR_TRACKS = {**DFF_TRACKS, "s": {5}, "Q": {1}, "x4": {5}, "x8": {5}, "RESET_B": {1}}
DFFS_TRACKS = {**DFF_TRACKS, "SET_B": {5}, "m": {1}}
# Router settings: poly steps cost more than Metal1 (resistance), a Metal2 strap costs 20
# steps. The first seed of each cell is the one that converged with the fewest Metal2 straps
# (each blocks one Metal2 track above the cell) among the first six converging seeds
# (RowCell.route(candidates=6)); za_dffs_1 converges from seed 9 on; za_dffr_1 takes seed 10, the first that converges.
ROUTE = dict(poly_step=2.5, strap_cost=20)
FIRST_SEED = {"za_dff_1": 3, "za_dffr_1": 10, "za_dffs_1": 9}


def _plan(text: str, slots: dict[int, str], extra: dict[int, float], sz: FlopSizes) -> list:
    return parse_plan(text, {k: getattr(sz, v) for k, v in slots.items()}, extra, sz.latch)


def _build(net: Netlist, plan: list, tracks: dict, out: Path, devices: Path) -> Netlist:
    cell = RowCell(net.name, plan, devices, pins=net.inputs + net.outputs)
    return cell.build(net, out, prefer=tracks, first_seed=FIRST_SEED.get(net.name, 0), **ROUTE)


def dff(out: Path, devices: Path, name: str = "za_dff_1", sz: FlopSizes = DFF_SIZES) -> Netlist:
    """Rising-edge D flip-flop without reset."""
    return _build(dff_netlist(name, sz), _plan(DFF_PLAN, DFF_SLOTS, DFF_EXTRA, sz), DFF_TRACKS, out,
                  devices)


def dffr(out: Path, devices: Path, name: str = "za_dffr_1", sz: FlopSizes = SIZES) -> Netlist:
    """Rising-edge D flip-flop, active-low asynchronous reset RESET_B -> Q = 0."""
    return _build(dffr_netlist(name, sz), _plan(DFFR_PLAN, DFFR_SLOTS, DFFR_EXTRA, sz), DFFR_TRACKS,
                  out, devices)


def dffs(out: Path, devices: Path, name: str = "za_dffs_1", sz: FlopSizes = DFFS_SIZES) -> Netlist:
    """Rising-edge D flip-flop, active-low asynchronous set SET_B -> Q = 1."""
    return _build(dffs_netlist(name, sz), _plan(DFFS_PLAN, DFFS_SLOTS, DFFS_EXTRA, sz), DFFS_TRACKS,
                  out, devices)


_PLANS = {"za_dff_1": (DFF_PLAN, DFF_SLOTS, DFF_EXTRA, DFF_SIZES),
          "za_dffr_1": (DFFR_PLAN, DFFR_SLOTS, DFFR_EXTRA, SIZES),
          "za_dffs_1": (DFFS_PLAN, DFFS_SLOTS, DFFS_EXTRA, DFFS_SIZES)}


def slot_x(name: str, kind: str, column: str | None = None, gate: str | None = None) -> list[float]:
    """x (um) of a flip-flop's columns carrying net `column`, or of its gate slots on net `gate`,
    in the NMOS (kind 'n') or PMOS ('p') row: where the tests damage a given device or node."""
    text, slots, extra, sz = _PLANS[name]
    plan = _plan(text, slots, extra, sz)
    cell = RowCell(name, plan, Path("."), pins=[])
    items = range(0, len(plan), 2) if column else range(1, len(plan), 2)
    want = column or gate
    return [cell.xs[i] for i in items if getattr(plan[i], kind) == want]
