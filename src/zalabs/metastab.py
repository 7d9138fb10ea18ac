"""Metastability of a flip-flop: resolution time constant tau and window T_W, same bench for
every flop (ours, the hand schematic, the kit's extracted cell).

Bench: the setup bench of seqchar (the flop holds !v, D goes to v `x` before the rising CLK
edge; D and CLK slew META_SLEW, load on Q the constraint load) with tight simulator
tolerances, so that the trajectory stays a smooth function of x down to femtoseconds.
1. The metastable offset x_m (D captured for x > x_m, missed below) is bisected, three trials
   per round: to 1 ps with the characterisation's own settings, then within +-COARSE_MARGIN
   of that with the tight ones, to META_RES.
2. Offsets delta = x - x_m > 0 (the capturing side) are swept at SWEEP_PER_DECADE points per
   decade from SWEEP_LO to SWEEP_HI; CLK->Q (CLK 50 % to Q 50 %) is measured at each.
3. Fit: CLK->Q = t0 - tau * ln(delta), least squares over the points whose CLK->Q exceeds the
   nominal (D far from the edge) by at least FIT_MIN_PUSH x nominal (below, the curve bends
   to the nominal and is not logarithmic), and above the smallest delta whose trajectory is
   still resolved (see SWEEP_LO).
4. T_W, after the standard synchroniser model (R. Ginosar, "Metastability and Synchronizers:
   A Tutorial", IEEE Design & Test 28(5), 2011: MTBF = e^(S/tau) / (T_W F_C F_D)): an input
   within delta of x_m makes CLK->Q exceed t_nom + S when delta < e^((t0 - t_nom - S)/tau);
   with the same window on the missing side, the failure window is T_W e^(-S/tau) with
   T_W = 2 e^((t0 - t_nom) / tau), t_nom the nominal CLK->Q of the same bench.
"""
from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import sim
from .extract import subckt_ports
from .liberty import kit_conventions
from .seqchar import (CONSTRAINT_LOAD_INDEX, Flop, SeqCharError, _Cell, drive, ramp,
                      setup_search)

META_SLEW = 0.0966e-9  # D and CLK slew (a kit index value)
META_RES = 1e-16  # s: bisection of the metastable offset
META_OPTIONS = "reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17"
META_STEP = 10e-12
META_WINDOW = 2.5e-9  # Q watched this long after the CLK edge
SWEEP_LO, SWEEP_HI, SWEEP_PER_DECADE = 1e-15, 1e-10, 3
FIT_MIN_PUSH = 1.0
COARSE_RES = 1e-12
COARSE_MARGIN = 5e-12  # the tight tolerances move x_m by far less than this (seen: 8 fs)


@dataclass
class MetaResult:
    flop: str
    corner: str
    edge: int  # D edge: 1 rising, 0 falling
    x_m: float  # s: metastable D-to-CLK offset
    t_nom: float  # s: nominal CLK->Q (D far)
    points: list[tuple[float, float | None]]  # (delta, CLK->Q or None)
    tau: float
    t0: float
    fit_range: tuple[float, float]  # deltas of the fitted points
    n_fit: int
    r2: float
    trials: int = 0

    @property
    def t_w(self) -> float:
        return 2 * math.exp((self.t0 - self.t_nom) / self.tau)


def _bench(f: Flop, corner: str, v: int, load: float | None = None):
    k = kit_conventions(corner)
    if load is None:
        load = float(k.loads[CONSTRAINT_LOAD_INDEX]) * k.cap
    # Linear D and CLK edges, not the library's driver-shaped ones: each corner of a shaped
    # edge's tail is a breakpoint, and those of D fall inside the resolution window and move
    # with the femtosecond offsets, so CLK->Q is no longer a smooth function of the offset
    # (the kit's dfrbpq_1 at typ, 0.0966 ns: R^2 of the fit 0.9943 with shaped edges, 0.9998
    # with ramps). tau and T_W are the latch's own, whatever edge starts it.
    s = setup_search(f, corner, META_SLEW, META_SLEW, v, load, shaped=False)
    vdd = sim.CORNERS[corner].vdd

    def make(x, tight=True):
        pr = s.make(x, META_WINDOW)
        if tight:
            pr.trial.maxstep = META_STEP
            pr.trial.options = META_OPTIONS
        return pr
    return s, make, vdd


def _bisect(make, lo, hi, res, vdd, v, k):
    """Generator: the captured/missed boundary within [lo, hi], k trials per round."""
    n = 0
    while hi - lo > res:
        xs = [lo + (hi - lo) * (i + 1) / (k + 1) for i in range(k)]
        prs = [make(x) for x in xs]
        ws = yield [p.trial for p in prs]
        n += len(xs)
        for x, wx in zip(xs, ws):
            # captured: Q ends at v (however late); missed: Q stays at !v
            if abs(wx.q[-1] - v * vdd) < 0.5 * vdd:
                hi = min(hi, x)
            else:
                lo = max(lo, x)
    return lo, hi, n


def meta_search(f: Flop, corner: str, v: int, points_per_round: int = 3,
                load: float | None = None, sweep_hi: float = SWEEP_HI):
    """Generator (seqchar.drive): bisect x_m, sweep the capturing side, fit. load: on the
    output (default the constraint load; an internal node such as a synchroniser's first
    stage output is watched with the cell's own load on it, a token capacitor here).
    sweep_hi: the largest offset swept (a grade stops where the curve has long left the
    logarithmic range the fit uses)."""
    s, make, vdd = _bench(f, corner, v, load)
    far = make(s.far)
    (w,) = yield [far.trial]
    t_nom = far.measure(w)
    if t_nom is None:
        raise SeqCharError(f"{f.name} {corner}: the reference trial does not capture D")
    lo, hi, n1 = yield from _bisect(lambda x: make(x, False), -ramp(META_SLEW), s.far,
                                    COARSE_RES, vdd, v, points_per_round)
    lo0, hi0 = lo - COARSE_MARGIN, hi + COARSE_MARGIN
    lo, hi, n2 = yield from _bisect(make, lo0, hi0, META_RES, vdd, v, points_per_round)
    if lo <= lo0 or hi >= hi0:
        raise SeqCharError(f"{f.name} {corner}: the metastable offset left the +-"
                           f"{COARSE_MARGIN:g} s bracket of the coarse search")
    n = 1 + n1 + n2
    x_m = (hi + lo) / 2
    decades = math.log10(sweep_hi / SWEEP_LO)
    deltas = [SWEEP_LO * 10 ** (i / SWEEP_PER_DECADE)
              for i in range(int(round(decades * SWEEP_PER_DECADE)) + 1)]
    prs = [make(x_m + d) for d in deltas]
    ws = yield [p.trial for p in prs]
    n += len(prs)
    pts = [(d, p.measure(wx)) for d, p, wx in zip(deltas, prs, ws)]
    tau, t0, rng, n_fit, r2 = fit_tau(pts, t_nom)
    return MetaResult(f.name, corner, v, x_m, t_nom, pts, tau, t0, rng, n_fit, r2, n)


def fit_tau(points: list[tuple[float, float | None]], t_nom: float
            ) -> tuple[float, float, tuple[float, float], int, float]:
    """Least-squares CLK->Q = t0 - tau ln(delta) over the points whose CLK->Q is at least
    (1 + FIT_MIN_PUSH) t_nom. Returns (tau, t0, (smallest, largest delta fitted), points, R^2)."""
    use = [(d, t) for d, t in points if t is not None and t >= t_nom * (1 + FIT_MIN_PUSH)]
    if len(use) < 4:
        raise SeqCharError(f"{len(use)} points in the logarithmic range (need 4): {points}")
    xs = [math.log(d) for d, _ in use]
    ys = [t for _, t in use]
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    t0 = my - slope * mx
    ss_res = sum((y - (t0 + slope * x)) ** 2 for x, y in zip(xs, ys))
    ss_tot = sum((y - my) ** 2 for y in ys)
    return (-slope, t0, (min(d for d, _ in use), max(d for d, _ in use)), len(use),
            1 - ss_res / ss_tot if ss_tot > 0 else 0.0)


def measure(flops: list[tuple[Path, Flop]], corners=("typ", "slow"), edges=(1, 0),
            jobs: int | None = None, work_dir: Path | None = None,
            load: float | None = None) -> list[MetaResult]:
    """tau and T_W of every flop at every corner for each D edge, all searches in the same
    rounds."""
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_meta_"))
    cells, gens = {}, {}
    for spice, f in flops:
        cells[f.name] = _Cell(f, Path(spice), subckt_ports(Path(spice), f.name))
        for c in corners:
            for v in edges:
                gens[(f.name, c, v)] = (f.name, meta_search(f, c, v, load=load))
    r = drive(cells, gens, work, jobs or sim._cores())
    return [r[(f.name, c, v)] for _, f in flops for c in corners for v in edges]


@dataclass
class MetaSummary:
    tau: float  # s: the larger of the two D edges
    t_w: float  # s: of the same edge
    results: list[MetaResult] = field(default_factory=list)


def summary(results: list[MetaResult], flop: str, corner: str) -> MetaSummary:
    """The worse D edge (larger tau) of one flop at one corner."""
    rs = [r for r in results if r.flop == flop and r.corner == corner]
    worst = max(rs, key=lambda r: r.tau)
    return MetaSummary(worst.tau, worst.t_w, rs)


# ---------------------------------------------------------------- flip-flops beside the kit's

FIG_SLEW = META_SLEW  # input slew of every comparison figure (a kit index value)


@dataclass
class FlopFigures:
    """One flop's comparison numbers from our harness (s, F, J, W, um2)."""
    label: str
    flop: str
    area: float | None
    d_cap: float
    fo4: float  # 4 x the flop's own D pin cap
    clkq: dict[int, float]  # Q edge -> CLK->Q at FO4
    setup: dict[int, float]  # D edge -> setup
    hold: dict[int, float]
    clk_cap: float
    clk_energy: float  # per cycle (CLK rise + fall), D static, mean over D = Q = 0 and 1
    leakage: float  # mean over the states
    meta: dict[str, MetaResult]  # corner -> D rising


def _figures_gen(f: Flop, area, label: str, meta_corners):
    """Generator (seqchar.drive) of one flop's figures: D cap first, then CLK->Q at 4x it;
    setup/hold, CLK power, leakage and the metastability searches alongside."""
    from .seqchar import (clkq_probe, hold_search, leakage_probe, leakage_states,
                          passive_probe, run_search, single)
    k = kit_conventions("typ")
    load = float(k.loads[CONSTRAINT_LOAD_INDEX]) * k.cap
    subs = {}
    for rising in (True, False):
        for st in (0, 1):
            for key, pin in (("d", f.data), ("clk", f.clock)):
                subs[(key, rising, st)] = single(
                    passive_probe(f, "typ", pin, rising, FIG_SLEW, st, load))
    for v in (1, 0):
        subs[("setup", v)] = run_search(setup_search(f, "typ", FIG_SLEW, FIG_SLEW, v, load))
        subs[("hold", v)] = run_search(hold_search(f, "typ", FIG_SLEW, FIG_SLEW, v, load))
    for n, st in enumerate(leakage_states(f)):
        subs[("leak", n)] = single(leakage_probe(f, "typ", st))
    for c in meta_corners:
        subs[("meta", c)] = meta_search(f, c, 1)
    res = yield from _parallel(subs)
    d_cap = sum(res[("d", r, s)].cap for r in (True, False) for s in (0, 1)) / 4
    fo4 = 4 * d_cap
    more = {("clkq", v): single(clkq_probe(f, "typ", FIG_SLEW, fo4, v, currents=False))
            for v in (1, 0)}
    res.update((yield from _parallel(more)))
    clk = [res[("clk", r, s)] for r in (True, False) for s in (0, 1)]
    leak = [res[k_] for k_ in res if k_[0] == "leak"]
    return FlopFigures(label, f.name, area, d_cap, fo4, {v: res[("clkq", v)] for v in (1, 0)},
                       {v: res[("setup", v)].value for v in (1, 0)},
                       {v: res[("hold", v)].value for v in (1, 0)},
                       sum(e.cap for e in clk) / 4, sum(e.energy for e in clk) / 2,
                       sum(leak) / len(leak), {c: res[("meta", c)] for c in meta_corners})


def _parallel(gens: dict):
    """Run several generators of the drive protocol as one: their trials share each round."""
    results, active = {}, {}
    for key, g in gens.items():
        try:
            active[key] = (g, next(g))
        except StopIteration as e:
            results[key] = e.value
    while active:
        flat, spans = [], {}
        for key, (g, trials) in active.items():
            spans[key] = (len(flat), len(trials))
            flat += trials
        waves = yield flat
        nxt = {}
        for key, (g, trials) in active.items():
            a, n = spans[key]
            try:
                nxt[key] = (g, g.send(waves[a:a + n]))
            except StopIteration as e:
                results[key] = e.value
        active = nxt
    return results


def flop_figures(flops: list[tuple[Path, Flop, float | None, str]], *,
                 meta_corners=("typ", "slow"), jobs: int | None = None,
                 work_dir: Path | None = None) -> list[FlopFigures]:
    """The comparison figures of every flop (spice, pins, area or None, label), one run."""
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_flopfig_"))
    cells, gens = {}, {}
    for spice, f, area, label in flops:
        cells[f.name] = _Cell(f, Path(spice), subckt_ports(Path(spice), f.name))
        gens[f.name] = (f.name, _figures_gen(f, area, label, meta_corners))
    r = drive(cells, gens, work, jobs or sim._cores())
    return [r[f.name] for _, f, _, _ in flops]


def kit_liberty_figures(cell: str, slew: float, load: float) -> dict[str, float]:
    """The same quantities from the kit's own typ Liberty (bilinear interpolation; constraints
    at D and CLK slew `slew`), in s, F, W, um2."""
    from .liberty import _lib_units, corner_suffix, read_liberty, table
    from .seqchar import _timing, flop_from_liberty
    from .tech import STD_LIB, kit_path
    lib = read_liberty(kit_path(STD_LIB.format(corner=corner_suffix("typ"))))
    t_u, c_u, _, w_u = _lib_units(lib)
    g = lib.group("cell", cell)
    f = flop_from_liberty(lib, cell)
    s, l_ = slew / t_u, load / c_u
    out = {"area": float(g.attrs["area"]), "leakage": float(g.attrs["cell_leakage_power"]) * w_u,
           "clk_cap": float(g.group("pin", f.clock).attrs["capacitance"]) * c_u,
           "d_cap": float(g.group("pin", f.data).attrs["capacitance"]) * c_u}
    tg = _timing(g, f.output, f.clock, "rising_edge")
    out["clkq_rise"] = table(tg.group("cell_rise"), lib).at(s, l_) * t_u
    out["clkq_fall"] = table(tg.group("cell_fall"), lib).at(s, l_) * t_u
    for kind in ("setup", "hold"):
        tgc = _timing(g, f.data, f.clock, f"{kind}_rising")
        out[f"{kind}_rise"] = table(tgc.group("rise_constraint"), lib).at(s, s) * t_u
        out[f"{kind}_fall"] = table(tgc.group("fall_constraint"), lib).at(s, s) * t_u
    return out


def flop_section(figs: list[FlopFigures], kit_cell: str | None = None) -> str:
    """Markdown "## Flip-flops" for docs/reports/kit_compare.md: the flops side by side (the
    first is taken as the reference of the ratio column), plus the kit's own Liberty for the
    kit cell when it is among them."""
    ref = figs[0]
    kl = None
    kit_fig = next((x for x in figs if x.flop == kit_cell), None)
    if kit_fig is not None:
        kl = kit_liberty_figures(kit_cell, FIG_SLEW, kit_fig.fo4)
    head = "| quantity | " + " | ".join(x.label for x in figs)
    head += " | kit, Liberty |" if kl else " |"
    head += "".join(f" {x.label} / {ref.label} |" for x in figs[1:])
    sep = "|---|" + "---:|" * (len(figs) + (1 if kl else 0) + len(figs) - 1)

    def row(name, vals, kv=None, dec=1):
        cells = [("-" if v is None else f"{v:.{dec}f}") for v in vals]
        line = f"| {name} | " + " | ".join(cells) + " |"
        if kl:
            line += f" {'-' if kv is None else f'{kv:.{dec}f}'} |"
        for v in vals[1:]:
            line += (f" {v / vals[0]:.2f} |" if v is not None and vals[0] not in (None, 0)
                     else " - |")
        return line
    L = ["## Flip-flops", "",
         "Generated by `zalabs.metastab.flop_section`: every flop through the same harness in one "
         "run (ngspice with the kit's PSP models, `zalabs.seqchar` benches). Typical corner "
         f"({sim.CORNERS['typ'].vdd:.2f} V, {sim.CORNERS['typ'].temp:g} C) except tau and T_W. "
         f"Input slews {FIG_SLEW * 1e9:g} ns; FO4 = 4 x the flop's own D pin capacitance; "
         "setup and hold by bisection with the 10 % CLK->Q push-out criterion at the constraint "
         "load (23.4 fF); clock energy per cycle = CLK rise + fall with D static (Q unchanged), "
         "mean over D = Q = 0 and 1; leakage the mean over the (CLK, D, async, Q) states; tau "
         "and T_W from the metastability bench (D rising; `zalabs.metastab`). A flop marked "
         "schematic is the hand-written netlist simulated without parasitics, not a cell.",
         "", head, sep,
         row("area (um2)", [x.area for x in figs], kl and kl["area"], 4),
         row("D pin cap (fF)", [x.d_cap * 1e15 for x in figs], kl and kl["d_cap"] * 1e15, 3),
         row("FO4 load (fF)", [x.fo4 * 1e15 for x in figs], None, 3)]
    for v, e in ((1, "rise"), (0, "fall")):
        L.append(row(f"CLK->Q {e} @ FO4 (ps)", [x.clkq[v] * 1e12 for x in figs],
                     kl and kl[f"clkq_{e}"] * 1e12))
    for kind in ("setup", "hold"):
        for v, e in ((1, "rise"), (0, "fall")):
            L.append(row(f"{kind}, D {e} (ps)", [getattr(x, kind)[v] * 1e12 for x in figs],
                         kl and kl[f"{kind}_{e}"] * 1e12))
    L += [row("CLK pin cap (fF)", [x.clk_cap * 1e15 for x in figs], kl and kl["clk_cap"] * 1e15, 3),
          row("clock energy per cycle, D static (fJ)", [x.clk_energy * 1e15 for x in figs],
              None, 2),
          row("leakage (pW)", [x.leakage * 1e12 for x in figs], kl and kl["leakage"] * 1e12)]
    corners = sorted({c for x in figs for c in x.meta},
                     key=lambda c: ("typ", "slow", "fast").index(c))
    for c in corners:
        L.append(row(f"tau, {c} (ps)", [x.meta[c].tau * 1e12 for x in figs], None, 2))
        L.append(row(f"T_W, {c} (ps)", [x.meta[c].t_w * 1e12 for x in figs], None, 2))
    L += ["", "Metastability fits (CLK->Q = t0 - tau ln(delta), delta = D-to-CLK offset beyond "
          "the metastable point):", ""]
    for x in figs:
        for c in corners:
            m = x.meta[c]
            L.append(f"- {x.label}, {c}: tau {m.tau * 1e12:.2f} ps, T_W {m.t_w * 1e12:.3g} ps, "
                     f"nominal CLK->Q {m.t_nom * 1e12:.1f} ps, {m.n_fit} points with delta "
                     f"{m.fit_range[0]:.3g}..{m.fit_range[1]:.3g} s, R^2 {m.r2:.5f}")
    return "\n".join(L) + "\n"


def write_flop_section(out_md: Path, work_dir: Path,
                       flops: list[tuple[Path, Flop, float | None, str]],
                       kit_cell: str = "sg13g2_dfrbpq_1", jobs: int | None = None) -> str:
    """Measure `flops` (one run) and write the "## Flip-flops" section to out_md."""
    figs = flop_figures(flops, jobs=jobs, work_dir=Path(work_dir))
    text = flop_section(figs, kit_cell)
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(text)
    return text
