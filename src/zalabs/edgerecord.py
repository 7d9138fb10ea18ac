"""Records the driver-shaped input edge of zalabs.edges from our own inverter.

A characterisation driver: our za_inv_1 (extracted) driven by a fast linear source edge
(RECORD_EDGE) and loaded with RECORD_LOAD, so that its output edge is many times slower than
its input, as a gate driving a net gives it; typical corner, 1 ps step. Its rising and falling
output edges are normalised (u against tau = (t - t20) / (t80 - t20)), cut where u is within
CUT of either end and thinned (Douglas-Peucker) to THIN of the swing. `zalabs edges` runs it
and compares the result with the shapes stored in zalabs.edges.

Why this driver and not the output of a chain of equally loaded inverters (each stage's input
as slow as its output): with the chain's edge our harness read the kit's own inv_1, nand2_1
and nor2_1 (extracted) 1.3-1.9 % mean, up to 6.1 %, off the kit's tables (typ, every slew,
loads from the second index value on), with this edge 0.6-0.8 % mean, up to 3.7 %; and on the
real-driver bench (tests/cases/realdriver.py: za_inv_1 and the kit's inv_1 with 5-200 fF
driving our cells) the chain's edge left our harness 2-4 % fast, this one within 0.6 % in
delay (scratch comparisons of 2026-12-18, kept in no file; the real-driver one with the edges
thinned to 0.1 %, the kit one with these). A driver loaded with 50 fF
instead of 200 fF gives the same shape within 0.1 % of the swing.
"""
from __future__ import annotations

from pathlib import Path

from . import sim
from .edges import crossing
from .extract import subckt_ports

CELL = "za_inv_1"
RECORD_LOAD = 200e-15  # F on the driver's output
RECORD_EDGE = 50e-12  # s, 0-100 % of the source's linear edges into it
STEP = 1e-12
# Cut and thinned to 0.5 % of the swing: 9-11 points an edge. Every point is a breakpoint at
# which ngspice shortens its step: the 0.1 % edges (26-27 points) cost a flop's benches twice
# the time points, and read the kit's tables no closer (inv_1, nand2_1, nor2_1 at typ: the
# same 0.6-0.8 % mean).
CUT = 5e-3
THIN = 5e-3
T_RISE, T_FALL = 0.1e-9, 5.0e-9  # the source's edges; the driver inverts: it falls first
T_END = 10e-9


def _deck(dut: Path, ports: list[str], data: Path) -> str:
    c = sim.CORNERS["typ"]
    v = c.vdd
    lines = sim._deck_head(dut, c, f"driver edge of {CELL}")
    lines.append(f"Vsrc a 0 PWL(0 0 {T_RISE:g} 0 {T_RISE + RECORD_EDGE:g} {v:g} "
                 f"{T_FALL:g} {v:g} {T_FALL + RECORD_EDGE:g} 0)")
    lines.append(sim._instance("1", CELL, ports, {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}))
    lines.append(f"Cload y 0 {RECORD_LOAD:g}")
    lines += [f".options maxstep={STEP:g}", ".control", "set wr_singlescale",
              f"tran {STEP:g} {T_END:g}", f"wrdata {data.name} v(y)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _thin(pts: list[tuple[float, float]], eps: float) -> list[tuple[float, float]]:
    """Douglas-Peucker on (tau, u), the distance taken in u at the same tau."""
    if len(pts) < 3:
        return pts
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    far, at = -1.0, 0
    for i in range(1, len(pts) - 1):
        x, y = pts[i]
        d = abs(y - (y0 + (y1 - y0) * (x - x0) / (x1 - x0)))
        if d > far:
            far, at = d, i
    if far <= eps:
        return [pts[0], pts[-1]]
    return _thin(pts[:at + 1], eps)[:-1] + _thin(pts[at:], eps)


def normalise(t: list[float], v: list[float]) -> tuple[tuple[float, float], ...]:
    """One recorded edge (from its settled start to its settled end) as (tau, u) points."""
    u = [(x - v[0]) / (v[-1] - v[0]) for x in v]
    pts = list(zip(t, u))
    t20, t80 = crossing(pts, 0.2), crossing(pts, 0.8)
    tau = [(x - t20) / (t80 - t20) for x in t]
    first = max(i for i in range(len(u)) if u[i] <= CUT and tau[i] < 0)
    last = min(i for i in range(first, len(u)) if u[i] >= 1 - CUT)
    shape = [(tau[i], u[i]) for i in range(first, last + 1)]
    shape[0], shape[-1] = (shape[0][0], 0.0), (shape[-1][0], 1.0)
    thin = _thin(shape, THIN)
    # normalised again on the thinned points, so that their 20-80 % time is 1 exactly
    a, b = crossing(thin, 0.2), crossing(thin, 0.8)
    return tuple((round((x - a) / (b - a), 4), round(y, 4)) for x, y in thin)


def record(spice: Path, work: Path) -> dict[str, tuple[tuple[float, float], ...]]:
    """{"RISE": ..., "FALL": ...} from the extracted za_inv_1 netlist `spice`."""
    work = Path(work)
    sim._prepare_run_dir(work)
    dut = sim._copy_subckt(Path(spice), work)
    deck, data = work / "edge.cir", work / "edge.data"
    data.unlink(missing_ok=True)
    deck.write_text(_deck(dut, subckt_ports(dut, CELL), data))
    t, v = sim.run_ngspice(deck, data)
    # each window from the settled level before its source edge to the next edge
    fall = [(a, b) for a, b in zip(t, v) if a < T_FALL]
    rise = [(a, b) for a, b in zip(t, v) if a >= T_FALL]
    return {"RISE": normalise(*map(list, zip(*rise))), "FALL": normalise(*map(list, zip(*fall)))}


def python_text(shapes: dict) -> str:
    """The shapes as zalabs.edges writes them."""
    out = []
    for name in ("RISE", "FALL"):
        items = [f"({a:.4f}, {b:.4f})" for a, b in shapes[name]]
        lines, cur = [], f"{name} = ("
        for k, it in enumerate(items):
            piece = it + (", " if k < len(items) - 1 else ")")
            if len(cur) + len(piece.rstrip()) > 96:
                lines.append(cur.rstrip())
                cur = " " * (len(name) + 4)
            cur += piece
        lines.append(cur)
        out += lines
    return "\n".join(out)
