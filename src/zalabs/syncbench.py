"""Benches of a two-flop synchroniser (lab07), on an extracted cell or a flat netlist of kit cells.

- Latency (`latency_probes`): D changes once, in the high phase after a rising edge; Q must
  follow at the second rising edge after the change, at no other edge (rising or falling).
- The first stage's metastability (`zalabs.metastab`): the cell's node between the stages is
  made a port (`probe_netlist`: the node is found through the kit LVS's cross-reference with the
  schematic, where it is named, and labelled in a scratch copy before Magic extracts it), and
  the metastability bench watches it as a one-stage flop's output.
- What the second stage needs of the period: CLK->Q1 of the first stage (D far from the edge,
  the node loaded by the second stage only) plus the setup time of the second stage, measured
  on a copy of the netlist in which the first stage no longer drives the node (`cut_netlist`)
  and a source on it plays the first stage's output: the library's setup criterion (Q's
  CLK->Q pushed out by at most 10 %).
- MTBF = exp(t_r / tau) / (T_W f_clk f_data) with t_r = 1/f_clk - CLK->Q1 - setup2.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import sim
from .liberty import kit_conventions
from .seqchar import CONSTRAINT_LOAD_INDEX, SEARCH_STEP, Flop, Probe, Pwl, SeqCharError, Trial
from .tech import layer

F_CLK = 200e6          # Hz: the stated clock
F_DATA = 20e6          # Hz: the stated data rate
YEAR = 365.25 * 24 * 3600.0
SLEW = 0.0966e-9       # D and CLK 20-80 % (the metastability bench's slew, a kit index value)
PROBE = "ZA_PROBE_Q1"  # the label given to the node between the stages in the scratch copy
PROBE_LOAD = 1e-18     # F on that node in the bench (its real load, stage 2, is in the netlist)
SWEEP_HI = 1e-12       # s: the grade's metastability sweep, 1 fs .. 1 ps at 3 points a decade


def constraint_load(corner: str = "typ") -> float:
    k = kit_conventions(corner)
    return float(k.loads[CONSTRAINT_LOAD_INDEX]) * k.cap


# ---------------------------------------------------------------- latency

@dataclass
class Latency:
    corner: str
    v: int                    # the value D changes to
    edge: str | None          # 'rising k' / 'falling k' (k counted from D's change), None: Q never followed
    clk_q: float | None       # s from that edge's 50 % to Q's 50 %
    crossings: int            # Q's 50 % crossings after D changed (1 for a clean transfer)
    note: str = ""

    @property
    def passed(self) -> bool:
        return self.edge == "rising 2" and self.crossings == 1


def latency_probe(f: Flop, corner: str, v: int, period: float = 1 / F_CLK, load: float | None = None
                  ) -> tuple[Trial, object]:
    """Three rising edges with D = !v (both stages hold !v), D -> v a quarter period after the
    third, then three more periods."""
    load = constraint_load(corner) if load is None else load
    vdd = sim.CORNERS[corner].vdd
    p = Pwl(**{f.clock: 0, f.data: 1 - v})
    t0 = 0.5e-9
    rises = [t0 + k * period for k in range(6)]
    for t in rises:
        p.to(f.clock, t, SLEW, 1).to(f.clock, t + period / 2, SLEW, 0)
    t_d = rises[2] + period / 4
    p.to(f.data, t_d, SLEW, v)
    end = rises[-1] + period
    tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

    def measure(w) -> Latency:
        level = 0.5 * vdd
        xs, after = [], t_d
        while True:
            want = v if len(xs) % 2 == 0 else 1 - v
            t = sim._crossing(w.t, w.q, level, want == 1, after)
            if t is None:
                break
            xs.append(t)
            after = t + 1e-15
        before = sim._crossing(w.t, w.q, level, v == 1, 0.3e-9)
        note = ""
        if before is not None and before < t_d and abs(sim._interp(w.t, w.q, t_d) - (1 - v) * vdd) > 0.5 * vdd:
            note = "Q was not at the old value when D changed"
        if not xs:
            return Latency(corner, v, None, None, 0, note)
        # the last clock edge (either direction) before Q's first crossing
        edges = [(t, f"rising {k - 2}") for k, t in enumerate(rises) if k >= 3] + \
                [(t + period / 2, f"falling {k - 2}") for k, t in enumerate(rises) if k >= 2]
        prior = [e for e in edges if e[0] < xs[0]]
        if not prior:
            return Latency(corner, v, "before any edge", None, len(xs), note)
        t_e, name = max(prior)
        return Latency(corner, v, name, xs[0] - t_e, len(xs), note)
    return tr, measure


# ---------------------------------------------------------------- the second stage alone

def cut_netlist(spice: Path, cell: str, node: str, dst: Path, data: str = "D") -> Path:
    """A copy of the extracted cell in which the first stage no longer drives `node` (the
    drains and sources on it move to node_drv), so that a source on the port `node` drives the
    second stage alone: its setup time. The node keeps its gates and its wiring capacitance;
    the cell's own data pin, now driving nothing that matters, is tied low through 1 GOhm."""
    out, inside = [], False
    for line in Path(spice).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif tok and tok[0].lower() == ".ends" and inside:
            out.append(f"R_za_tie {data} VSS 1G")
            inside = False
        elif inside and tok and tok[0][0].lower() in "xm" and len(tok) > 4:
            for i in (1, 3):
                if tok[i] == node:
                    tok[i] = node + "_drv"
            line = " ".join(tok)
        out.append(line)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


# ---------------------------------------------------------------- MTBF

def log10_mtbf_years(t_r: float, tau: float, t_w: float, f_clk: float = F_CLK,
                     f_data: float = F_DATA) -> float:
    """log10 of MTBF = exp(t_r / tau) / (T_W f_clk f_data), in years (the number itself
    overflows a float for a good synchroniser)."""
    return t_r / tau / math.log(10) - math.log10(t_w * f_clk * f_data) - math.log10(YEAR)


def fmt_years(log10_y: float) -> str:
    if log10_y < 6:
        return f"{10 ** log10_y:.3g} years"
    return f"1e{log10_y:.1f} years"


# ---------------------------------------------------------------- the node between the stages

class ProbeError(RuntimeError):
    """The node between the stages could not be found in the layout."""


def lvs_net_point(lvsdb: Path, circuit: str, net_name: str, cell_gds: Path, top: str) -> kdb.Point:
    """A point (dbu, the cell's coordinates) on the Metal1 of the layout net that the kit LVS
    paired with the schematic's net `net_name` in `circuit`. The LVS database names its
    derived layers l1, l2 ...: the net's shapes are taken on each, and the layer whose shapes
    of the net lie wholly on the cell's drawn Metal1 and cover the most area is the Metal1
    (contacts and vias of the net also lie on it, on the same net's Metal1)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise ProbeError("the LVS database has no cross-reference")
    ly = kdb.Layout()
    ly.read(str(cell_gds))
    m1 = kdb.Region(ly.cell(top).begin_shapes_rec(ly.layer(*layer("Metal1")))).merged()
    for cp in xref.each_circuit_pair():
        a = cp.first()
        if a is None or a.name.lower() != circuit.lower():
            continue
        for npair in xref.each_net_pair(cp):
            ln, sn = npair.first(), npair.second()
            if ln is None or sn is None or (sn.name or "").lower() != net_name.lower():
                continue
            best = None
            for lname in lvs.layer_names():
                reg = lvs.shapes_of_net(ln, lvs.layer_by_name(lname), True).merged()
                if reg.is_empty() or not (reg - m1).is_empty():
                    continue
                if best is None or reg.area() > best.area():
                    best = reg
            if best is None:
                raise ProbeError(f"the layout net paired with {net_name} has no Metal1")
            part = max(best.decompose_trapezoids_to_region().each(), key=lambda q: q.area())
            return part.bbox().center()
        raise ProbeError(f"LVS paired no layout net with the schematic's {net_name}")
    raise ProbeError(f"no circuit {circuit} in the LVS cross-reference")


def probe_gds(cell_gds: Path, top: str, at: kdb.Point, dst: Path) -> Path:
    """A copy of the cell with the label PROBE on Metal1.text at `at` (dbu)."""
    ly = kdb.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(top)
    li = ly.layer(*layer("Metal1.text"))
    c.shapes(li).insert(kdb.Text(PROBE, kdb.Trans(kdb.Vector(at.x, at.y))))
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def node_summary(devices, node: str) -> tuple[int, float, int]:
    """(gates on the node, their total W x L in um2, drain/source terminals on it)."""
    gates = [d for d in devices if len(d.nets) > 1 and d.nets[1] == node]
    area = sum((d.w or 0) * (d.l or 0) for d in gates) * 1e12
    terms = sum((d.nets[0] == node) + (d.nets[2] == node) for d in devices if len(d.nets) > 2)
    return len(gates), area, terms



# ---------------------------------------------------------------- one run of every bench

@dataclass
class StageFigures:
    """The first stage's figures at one corner, and what the MTBF is made of."""
    corner: str
    meta: object = None            # metastab.MetaResult (D rising)
    clk_q1: dict | None = None     # Q1 edge -> CLK->Q1 (s), D far from the edge
    setup2: dict | None = None     # Q1 edge -> setup of the second stage (s)
    error: str = ""

    @property
    def budget(self) -> float:
        """The worse edge's CLK->Q1 + setup2."""
        return max(self.clk_q1[v] + self.setup2[v] for v in (1, 0))

    @property
    def t_r(self) -> float:
        return 1 / F_CLK - self.budget

    @property
    def log10_mtbf(self) -> float:
        return log10_mtbf_years(self.t_r, self.meta.tau, self.meta.t_w)


def measure_latency(spice: Path, cell: str, corners, work: Path, jobs: int | None = None
                    ) -> list[Latency]:
    """The latency bench, D rising and falling, at each corner (one round)."""
    from .extract import subckt_ports
    from .seqchar import _Cell, drive, single
    f = Flop(cell)
    cells = {"q": _Cell(f, Path(spice), subckt_ports(Path(spice), cell))}
    gens = {}
    for c in corners:
        for v in (1, 0):
            tr, m = latency_probe(f, c, v)
            gens[(c, v)] = ("q", single(Probe(tr, m)))
    r = drive(cells, gens, Path(work), jobs or sim._cores())
    return [r[(c, v)] for c in corners for v in (1, 0)]


def measure_stage(spice: Path, cell: str, node: str, corners, work: Path, jobs: int | None = None,
                  meta_points: int = 3, sweep_hi: float = SWEEP_HI, cut: Path | None = None
                  ) -> dict[str, StageFigures]:
    """tau and T_W at `node` (a port of `spice`: the first stage's output), CLK->Q1 and the
    second stage's setup, at each corner, every search in the same rounds. sweep_hi: the
    metastability sweep's largest offset (SWEEP_HI = 1e-12 s: 10 points from 1 fs; the fit
    uses the points pushed out by at least the nominal CLK->Q, below about 0.3 ps on the
    reference, and the grade time goes mostly into trials). cut: the netlist with the first
    stage's drive removed from `node` (default: cut_netlist of a flat extracted cell)."""
    from .extract import subckt_ports
    from .metastab import META_SLEW, meta_search
    from .seqchar import _Cell, clkq_probe, drive, run_search, setup_search, single
    work = Path(work)
    cut = cut or cut_netlist(Path(spice), cell, node, work / "cut" / f"{cell}.spice")
    f1 = Flop(cell, output=node)
    f2 = Flop(cell, data=node)
    cells = {"q1": _Cell(f1, Path(spice), subckt_ports(Path(spice), cell)),
             "cut": _Cell(f2, cut, subckt_ports(cut, cell))}
    gens = {}
    for c in corners:
        gens[("meta", c)] = ("q1", _guarded(meta_search(f1, c, 1, meta_points, load=PROBE_LOAD,
                                                        sweep_hi=sweep_hi)))
        for v in (1, 0):
            gens[("cq1", c, v)] = ("q1", _guarded(single(clkq_probe(f1, c, META_SLEW, PROBE_LOAD, v,
                                                                    currents=False))))
            gens[("su2", c, v)] = ("cut", _guarded(run_search(setup_search(
                f2, c, META_SLEW, META_SLEW, v, constraint_load(c)))))
    r = drive(cells, gens, work, jobs or sim._cores())
    out = {}
    for c in corners:
        fig = StageFigures(c)
        got = [r[("meta", c)]] + [r[(k, c, v)] for k in ("cq1", "su2") for v in (1, 0)]
        errs = [x for x in got if isinstance(x, str)]
        if any(x is None for x in got):
            errs.append("CLK->Q1 not measured (the node did not switch)")
        if errs:
            fig.error = "; ".join(errs)
        else:
            fig.meta = r[("meta", c)]
            fig.clk_q1 = {v: r[("cq1", c, v)] for v in (1, 0)}
            fig.setup2 = {v: r[("su2", c, v)].value for v in (1, 0)}
        out[c] = fig
    return out


def _guarded(gen):
    """A generator of the drive protocol whose failure (a bench that makes no sense on a broken
    cell) becomes its result as a message instead of ending every other search."""
    try:
        trials = next(gen)
        while True:
            waves = yield trials
            trials = gen.send(waves)
    except StopIteration as e:
        return e.value
    except (SeqCharError, sim.SimError, ValueError, ZeroDivisionError) as e:
        return f"{type(e).__name__}: {' '.join(str(e).split())[:200]}"
