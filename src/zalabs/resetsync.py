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

Netlist by stages, then a row plan placed and routed by zalabs.rowroute (the placed devices must
equal the netlist), then two nets routed in halves are joined by Metal2 outside the channel
(join_m2; see the plan's comment for why). Variants (a student's mistakes, built for the lab's
must-fail cases): one flop only (`flops=1`), a cell whose output follows the input
(`release='async'`: the clock inverters load CLK, a buffer drives the output) and flops cleared
by the wrong level (`polarity='wrong'`: the library's inverter abutted in front of the reference,
its output joined to the reference's reset net by Metal2).
"""
from __future__ import annotations

import re
from pathlib import Path

from .cellgen import Netlist
from .cells import WN, WP, compose, inv
from .flops import RISER_EXTRA, ROUTE, SIZES, FlopSizes, _Stages, parse_plan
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
                    polarity: str = "right", release: str = "sync", split: bool = False) -> Netlist:
    """The cell's transistors, stage by stage. split: the reset net and q1 in two halves each,
    flop 1's and flop 2's (routed apart, joined outside the channel by join_m2; the ports then
    list the reset's halves)."""
    if split and polarity == "wrong":
        raise ValueError("the wrong-polarity variant is drawn whole (the reference plus an inverter)")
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
        # the flops cleared while RESET_B_IN is high: their reset devices on the inverted pin,
        # through the library's inverter (za_inv_1's widths)
        r = "rb"
        st.inv(IN, r, (WN, WP))
    ra, rb = (r + "_a", r + "_b") if split else (r, r)
    if flops == 1:
        _flop1(st, sz, ra, OUT)
    else:
        _flop1(st, sz, ra, "q1")
        _flop2(st, sz, rb, "q1_b" if split else "q1", OUT)
    if not split:
        return Netlist(name, PORTS, st.fets, [CLK, IN], [OUT])
    ins = [CLK, ra, rb]
    return Netlist(name, ins + [OUT, "VDD", "VSS"], st.fets, ins, [OUT])


# --- row plan (flops.parse_plan's notation) -------------------------------------------------
# Names in the plan texts: Ra, Rb flop 1's and flop 2's halves of the reset net, Q1 flop 1's
# output, Q1b flop 2's D (the other half of q1), OUT RESET_B_OUT.
#
# Left to right: the clock inverter CLK -> cn, flop 1 mirrored (its output inverter H1 at its
# left end), the inverter cn -> cp, flop 2 (its output inverter H2 at the right end). cp never
# crosses an output inverter (the channel's hardest spot in za_dffr_1, where the slave node s
# meets cp), and CLK sits at the left end, outside both Metal2 joins (below): its pin keeps a
# Metal2 track free to the cell's edge. Flop 1 is za_dffr_1's plan with its D device gone: master input = the cn
# NMOS alone in its slot, then the reset slot (NMOS x1a -> VSS, PMOS m1 -> VDD: a full gate, no
# split gate on the reset net), and an empty slot before the slave feedback.
# Two nets come in halves, each routed inside its own flop and joined by Metal2 outside the
# channel (join_m2): the reset (below) and q1 (above). With either whole the channel holds cn,
# cp, the reset and q1 across most of the cell, and the router left conflicts in every
# arrangement tried (6 plans, 8-32 seeds each, up to 250 rounds).
FLOP1 = ("mb1/mb1 [m1] VSS/VDD [mb1] x3a/x4a [cp|cn] m1/m1 [cn|] x1a/m1 [Ra] VSS/VDD [-] VSS/x8a [Ra] "
         "y7a/VDD [Q1] x7a/x8a [cn|cp] s1/s1 [mb1] x5a/x6a [cp|cn] VSS/VDD [s1] Q1/Q1 [s1] VSS/VDD")
FLOP1_SLOTS = {4: "reset", 9: "slave_data", 10: "slave_clk", 11: "out", 12: "out"}
FLOP1_EXTRA = {3: RISER_EXTRA, 11: RISER_EXTRA}  # beside its crossed clock gates [cp|cn], as za_dffr_1's
CLOCKS = "VSS/VDD [CLK] cn/cn [CLK] VSS/VDD [cn] cp/cp [cn] VSS/VDD"
CLOCKS_SLOTS = {0: "clock", 1: "clock", 2: "clock_b", 3: "clock_b"}
CLK_INV = ("VSS/VDD [CLK] cn/cn [CLK]", {0: "clock", 1: "clock"}, {})  # shares H1's VSS/VDD column
CP_INV = ("VSS/VDD [cn] cp/cp [cn] VSS/VDD", {0: "clock_b", 1: "clock_b"}, {})
# flop 2: za_dffr_1's plan without its clock inverters (flops.DFFR_PLAN, DFFR_SLOTS, DFFR_EXTRA)
FLOP2 = ("mb2/mb2 [m2] VSS/VDD [mb2] x3b/x4b [cp|cn] m2/m2 [cn|cp] x1b/x2b [Q1b] y1b/VDD [Rb] VSS/m2 [-] "
         "VSS/x8b [Rb] y7b/VDD [OUT] x7b/x8b [cn|cp] s2/s2 [mb2] x5b/x6b [cp|cn] VSS/VDD [s2] OUT/OUT [s2] "
         "VSS/VDD")
FLOP2_SLOTS = {5: "reset", 10: "slave_data", 11: "slave_clk", 12: "out", 13: "out"}
FLOP2_EXTRA = {3: RISER_EXTRA, 12: RISER_EXTRA}
SEP = ("[-]", {}, {})

HALVES = {IN: ("Ra", "Rb"), "q1": ("Q1", "Q1b")}
NAMES = {"Ra": f"{IN}_a", "Rb": f"{IN}_b", "Q1": "q1", "Q1b": "q1_b", "OUT": OUT}
# (half a, half b, the net they join into, side): the reset below, q1 above
JOINS = [(f"{IN}_a", f"{IN}_b", IN, "below"), ("q1", "q1_b", "q1", "above")]

TRACKS = {"cn": {2}, "cp": {4}, "mb1": {3}, "mb2": {3}, "m1": {1, 5}, "m2": {1, 5}, "s1": {5},
          "s2": {5}, "q1": {1}, "q1_b": {5}, OUT: {1}, "x4a": {5}, "x4b": {5}, "x8a": {5},
          "x8b": {5}, f"{IN}_a": {1}, f"{IN}_b": {1}}
FIRST_SEED = {CELL: 8}  # the first seed from 8 converges (5 s); from 0 a later one does (18 s)


def _counts(text: str) -> tuple[int, int]:
    toks = text.split()
    g = sum(t.startswith("[") for t in toks)
    return g, len(toks) - g


def _mirror(seg: tuple[str, dict, dict]) -> tuple[str, dict, dict]:
    """A plan part read right to left (slot and column indices mirrored)."""
    text, slots, extra = seg
    g, c = _counts(text)
    return (" ".join(reversed(text.split())), {g - 1 - k: v for k, v in slots.items()},
            {c - 1 - k: v for k, v in extra.items()})


def _join(segs: list[tuple[str, dict, dict]]) -> tuple[str, dict, dict]:
    """Plan parts one after the other (indices shifted); a part may start with a gate."""
    text, slots, extra = [], {}, {}
    ng = nc = 0
    for t, sl, ex in segs:
        slots.update({ng + k: v for k, v in sl.items()})
        extra.update({nc + k: v for k, v in ex.items()})
        g, c = _counts(t)
        ng, nc = ng + g, nc + c
        text += t.split()
    return " ".join(text), slots, extra


def _width(sz: FlopSizes, key) -> tuple[float, float]:
    if isinstance(key, tuple):
        return getattr(sz, key[0])[0], getattr(sz, key[1])[1]
    return getattr(sz, key)


def _named(text: str, names: dict[str, str]) -> str:
    def one(tok: str) -> str:
        return re.sub(r"[A-Za-z_0-9]+", lambda m: names.get(m.group(0), m.group(0)), tok)
    return " ".join(one(t) for t in text.split())


def _plan(segs, names: dict[str, str], sz: FlopSizes) -> list:
    text, slots, extra = _join(segs)
    return parse_plan(_named(text, names), {k: _width(sz, v) for k, v in slots.items()}, extra,
                      sz.latch)


def _parts() -> list[tuple[str, dict, dict]]:
    return [CLK_INV, _mirror((FLOP1, FLOP1_SLOTS, FLOP1_EXTRA)), SEP, CP_INV, SEP,
            (FLOP2, FLOP2_SLOTS, FLOP2_EXTRA)]


def rstsync_plan(sz: FlopSizes = SIZES) -> list:
    return _plan(_parts(), NAMES, sz)


def _build(name: str, net: Netlist, plan: list, out: Path, devices: Path, seed: int,
           joins: list[tuple[str, str, str, str]]) -> None:
    """Place, route and draw; then join the halves of each split net."""
    pins = net.inputs + net.outputs + [h for a, b, _, _ in joins for h in (a, b) if h not in net.ports]
    cell = RowCell(name, plan, devices, pins=list(dict.fromkeys(pins)))
    cell.build(net, out, prefer=TRACKS, first_seed=seed, **ROUTE)
    for a, b, whole, side in joins:
        # a pin's first half keeps its landing free: the pin's access from a Metal2 track
        join_m2(out / f"{name}.gds", name, (a, b), whole, pin=whole in PORTS, side=side,
                free=whole in PORTS)


def rstsync(out: Path, devices: Path, name: str = CELL, sz: FlopSizes = SIZES) -> Netlist:
    """The reset synchroniser: two reset flops, asynchronous assert, synchronous release."""
    _build(name, rstsync_netlist(name, sz, split=True), rstsync_plan(sz), out, devices,
           FIRST_SEED.get(name, 0), JOINS)
    return rstsync_netlist(name, sz)


# --- variants: the lab's must-fail cases (tests/cases/registry.py) ------------------------------
# Each is a netlist of rstsync_netlist's options and a plan made from the reference's parts.

def variant_plan(variant: str, sz: FlopSizes = SIZES) -> list:
    if variant == "one_flop":
        # flop 1 and the clock inverters, its output the cell's; its reset net whole
        return _plan([(FLOP1, FLOP1_SLOTS, FLOP1_EXTRA), (CLOCKS.split(None, 1)[1], _shift(CLOCKS_SLOTS, 0), {})],
                     {**NAMES, "Ra": IN, "Q1": OUT}, sz)
    if variant == "async_release":
        # the clock inverters and a buffer RESET_B_IN -> nb -> RESET_B_OUT
        return _plan([(CLOCKS + " [RIN] nb/nb [-] VSS/VDD [nb] OUT/OUT [nb] VSS/VDD",
                       {**CLOCKS_SLOTS, 6: "out", 7: "out"}, {})], {**NAMES, "RIN": IN}, sz)
    raise ValueError(f"no variant {variant}")


def _shift(d: dict, by: int) -> dict:
    return {k + by: v for k, v in d.items()}


VARIANTS = {"one_flop": dict(flops=1), "async_release": dict(release="async"),
            "wrong_polarity": dict(polarity="wrong")}
VARIANT_SEED = {"one_flop": 0, "async_release": 0}
VARIANT_JOINS = {"one_flop": [], "async_release": []}


def rstsync_variant(out: Path, devices: Path, variant: str, name: str = CELL,
                    sz: FlopSizes = SIZES) -> Netlist:
    """A wrong reset synchroniser under the reference's name (a student's mistake)."""
    if variant == "wrong_polarity":
        return _inverter_in_front(out, devices, name, sz)
    joins = VARIANT_JOINS[variant]
    net = rstsync_netlist(name, sz, split=bool(joins), **VARIANTS[variant])
    _build(name, net, variant_plan(variant, sz), out, devices, VARIANT_SEED[variant], joins)
    return rstsync_netlist(name, sz, **VARIANTS[variant])


def _inverter_in_front(out: Path, devices: Path, name: str, sz: FlopSizes) -> Netlist:
    """Flops cleared by the wrong level as a student would draw it: the reference with the
    library's inverter abutted at its left, RESET_B_IN on the inverter's input and its output
    on the reference's reset net. (An inverter placed inside the row plan, at either end or in
    the middle, left the router conflicts with seeds 0-31: the channel is full.)"""
    parts = out / "parts"
    _build(name, rstsync_netlist(name, sz, split=True), rstsync_plan(sz), parts, devices,
           FIRST_SEED.get(name, 0), JOINS)
    inv_name = f"{name}_part_inv"
    inv(parts, devices, name=inv_name)
    compose(out, name, [(parts / f"{inv_name}.gds", inv_name, False), (parts / f"{name}.gds", name, False)],
            [{"A": IN}, {CLK: CLK, OUT: OUT}], [])
    onto_join_below(out / f"{name}.gds", name, parts / f"{inv_name}.gds", inv_name, "Y")
    return rstsync_netlist(name, sz, polarity="wrong")


def onto_join_below(gds: Path, name: str, part_gds: Path, part: str, net: str, x0: float = 0.0) -> None:
    """Join pin `net` of a part composed into the cell at x0 (um) to the Metal2 leg that
    join_m2 drew below the straps (the lowest Metal2 of the cell): a Via1 at the foot of the
    pin's Metal1, a vertical Metal2 leg down to the join's line, and a horizontal one along it
    to the join."""
    import klayout.db as db
    from .tech import dbu, layer, rule

    ply = db.Layout()
    ply.read(str(part_gds))
    pc = ply.cell(part)
    at = [t.text.trans.disp.to_p() for t in pc.shapes(ply.layer(*layer("Metal1.text"))).each()
          if t.is_text() and t.text.string == net]
    piece = db.Region(pc.shapes(ply.layer(*layer("Metal1.pin")))).merged().interacting(
        db.Region([db.Box(p, p).enlarged(1, 1) for p in at])).moved(dbu(x0), 0)
    if piece.is_empty():
        raise ValueError(f"{part}: no pin {net}")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    m2_li, v1_li = ly.layer(*layer("Metal2")), ly.layer(*layer("Via1"))
    m2 = db.Region(cell.shapes(m2_li)).merged()
    leg = min(m2.each(), key=lambda q: q.bbox().bottom)
    join = db.Region(leg)
    hv = dbu(rule("V1_a") / 2)
    hw = max(dbu(rule("Mn_a")) // 2, hv + dbu(rule("Mn_c")))
    ext = hv + dbu(rule("Mn_c1"))
    b = piece.bbox()
    xv, yv = b.center().x, b.bottom + hv + dbu(rule("V1_c1"))
    # the join's horizontal line: the lowest band of the leg, as join_m2 drew it
    line = join & db.Region(db.Box(leg.bbox().left, leg.bbox().bottom, leg.bbox().right,
                                   leg.bbox().bottom + 2 * hw))
    lb = line.bbox()
    toward = lb.left if abs(lb.left - xv) < abs(lb.right - xv) else lb.right
    wire = db.Region(db.Box(xv - hw, lb.bottom, xv + hw, yv + ext))
    wire.insert(db.Box(min(xv, toward) - hw, lb.bottom, max(xv, toward) + hw, lb.top))
    if not (wire.sized(dbu(rule("Mn_b")) - 1) & (m2 - join)).is_empty():
        raise ValueError(f"{name}: the Metal2 from {net} comes within Mn_b of other Metal2")
    merged = (db.Region(cell.shapes(m2_li)) + wire).merged()
    cell.shapes(m2_li).clear()
    cell.shapes(m2_li).insert(merged)
    cell.shapes(v1_li).insert(db.Box(xv - hv, yv - hv, xv + hv, yv + hv))
    ly.write(str(gds))


# --- one net in two halves, joined under the channel -------------------------------------------

def join_m2(gds: Path, name: str, halves: tuple[str, str], net: str, pin: bool = True,
            side: str = "below", free: bool = False) -> None:
    """Join two pins of a routed row cell (the halves of one net, routed apart) with Metal2
    outside the channel: a Via1 on each half, a vertical Metal2 leg down (side 'below') or up
    ('above') to a horizontal one between the cell's edge and the Metal2 straps. Both halves are
    then labelled `net` (pin), or lose their labels and pin shapes (an internal net).

    The Via1 of a half sits on its landing (the label's point, on a Metal2 track), except with
    `free` for the first half: its landing stays free for the block router (the pin's access)
    and the via sits on a Metal1 band added along the half's own track line from the landing's
    pad to the next Metal2 track towards the other half that keeps M1_b from other Metal1 and
    Mn_b from Metal2. The
    horizontal leg keeps Mn_b/2 from the cell's edge (a mirrored row beyond does the same)."""
    import klayout.db as db
    from .checks.pinaccess import tracks
    from .tech import dbu, layer, rule
    from .template import template

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    txt = ly.layer(*layer("Metal1.text"))
    pin_li, m1_li = ly.layer(*layer("Metal1.pin")), ly.layer(*layer("Metal1"))
    m2_li, v1_li = ly.layer(*layer("Metal2")), ly.layer(*layer("Via1"))
    at, pieces = {}, {}
    for s in list(cell.shapes(txt).each()):
        if s.is_text() and s.text.string in halves:
            p = at[s.text.string] = s.text.trans.disp.to_p()
            # the whole pin piece the label sits on (a pin is drawn as several boxes)
            shapes = cell.shapes(pin_li)
            piece = pieces[s.text.string] = db.Region(shapes).merged().interacting(
                db.Region(db.Box(p, p).enlarged(1, 1)))
            if pin:
                s.text = db.Text(net, s.text.trans)
                continue
            for q in list(shapes.each()):
                if not (db.Region(q.polygon) & piece).is_empty():
                    shapes.erase(q)
            cell.shapes(txt).erase(s)
    if set(at) != set(halves):
        raise ValueError(f"{name}: pins {halves} not both found ({sorted(at)})")
    hv = dbu(rule("V1_a") / 2)
    hw = max(dbu(rule("Mn_a")) // 2, hv + dbu(rule("Mn_c")))
    ext = hv + dbu(rule("Mn_c1"))
    space = dbu(rule("Mn_b"))
    m2 = db.Region(cell.shapes(m2_li))
    boxes = [q.bbox() for q in m2.each()]
    if side == "below":
        yc = space // 2 + hw
        room = min((b.bottom for b in boxes), default=None)
        ok = room is None or room - (yc + hw) >= space
    else:
        yc = dbu(template().height) - space // 2 - hw
        room = max((b.top for b in boxes), default=None)
        ok = room is None or (yc - hw) - room >= space
    if not ok:
        raise ValueError(f"{name}: no room for a Metal2 leg {side} the straps")

    def leg(x, y):
        lo, hi = (yc - hw, y + ext) if side == "below" else (y - ext, yc + hw)
        return db.Box(x - hw, lo, x + hw, hi)

    ends = [(at[h].x, at[h].y) for h in halves]
    pad = None
    if free:
        # a via site on the first half's own Metal1, a track or more from its landing
        (xa, ya), (xb, _) = ends
        m1 = db.Region(cell.shapes(m1_li)).merged()
        mine = m1.interacting(pieces[halves[0]])
        others = m1 - mine
        px, py = hv + dbu(rule("V1_c1")), hv + dbu(rule("V1_c"))
        xs, _ = tracks(cell.bbox().width())
        toward = sorted((x for x in xs if abs(x - xa) >= dbu(template().m2_pitch) - 1 and (x - xa) * (xb - xa) > 0),
                        key=lambda x: abs(x - xa))
        for x in toward:
            if (db.Region(db.Box(x - px, ya - py, x + px, ya + py)) & mine).is_empty():
                break  # past the end of its own Metal1
            # the pad as a band from the landing's pad to the via site: no notch between them
            box = db.Box(min(xa, x) - px, ya - py, max(xa, x) + px, ya + py)
            if not (others & db.Region(box.enlarged(dbu(rule("M1_b")) - 1))).is_empty():
                continue
            if not (m2 & db.Region(leg(x, ya).enlarged(space - 1))).is_empty():
                continue
            pad, ends[0] = box, (x, ya)
            break
        if pad is None:
            raise ValueError(f"{name}: no via site on {halves[0]} beside its landing")
        cell.shapes(m1_li).insert(pad)
    (xa, ya), (xb, yb) = ends
    wire = db.Region()
    for x, y in ends:
        wire.insert(leg(x, y))
    wire.insert(db.Box(min(xa, xb) - hw, yc - hw, max(xa, xb) + hw, yc + hw))
    if not (wire.sized(space - 1) & m2).is_empty():
        raise ValueError(f"{name}: the Metal2 join of {net} comes within Mn_b of other Metal2")
    cell.shapes(m2_li).insert(wire.merged())
    for x, y in ends:
        cell.shapes(v1_li).insert(db.Box(x - hv, y - hv, x + hv, y + hv))
    ly.write(str(gds))
