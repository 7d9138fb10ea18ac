"""Lab 7 checker: a two-flop synchroniser (za_sync2_1: D, CLK -> Q two rising edges later).

The student sizes the first stage (their schematic, --cdl, is what LVS compares the layout
with). From the extracted cell the checker measures
- SYNC.latency (whenever an extraction exists): D changes once; Q must follow at the second
  rising CLK edge after it, at no other edge, at typ and slow, D rising and falling;
- SYNC.node: the node between the stages (named Q1 in the schematic, found in the layout through
  the kit LVS's cross-reference) and its extracted capacitance, which a designer keeps small;
- SYNC.tau.typ / SYNC.tau.slow: tau and T_W of the first stage (the metastability bench of
  zalabs.metastab watching Q1), against the stated target;
- SYNC.mtbf: MTBF = exp(t_r / tau) / (T_W f_clk f_data) at 200 MHz / 20 MHz with
  t_r = period - CLK->Q1 - setup of the second stage, at typ and slow, against the stated target;
- Q.TAU: the student's reported tau within 10 % of the measurement.
The measurements after SYNC.latency need a sound cell: not measured once LVS or EXT.function
has failed.
"""
from __future__ import annotations

import math
from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.extract import ExtractError, extract, parse_netlist
from zalabs.seqchar import SeqCharError
from zalabs.sim import SimError, corners_text
from zalabs.labs import GradeContext, LabSpec
from zalabs.spec import number
from zalabs.syncbench import (F_CLK, F_DATA, PROBE, PROBE_LOAD, StageFigures, fmt_years,
                              lvs_net_point, measure_latency, measure_stage, node_summary,
                              probe_gds)

CELL = "za_sync2_1"
NODE = "Q1"                 # the schematic's name of the node between the stages
CORNERS = ("typ", "slow")   # the metastability figures (TASK.md's corners)
TAU_MAX = {c: number("lab_limits", f"lab07_tau_max_ps_{c}") / 1e12 for c in CORNERS}
MTBF_MIN_YEARS = number("lab_limits", "lab07_mtbf_min_years")  # 200 MHz clock, 20 MHz data
NODE_CAP_MAX = number("lab_limits", "lab07_node_cap_max_ff") / 1e15  # F: extracted C of Q1
TOL_TAU = number("tolerances", "lab07_tau")  # the reported tau vs the measurement

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "SYNC", "Q"]
MEASURES = ["SYNC.node"] + [f"SYNC.tau.{c}" for c in CORNERS] + ["SYNC.mtbf", "Q.TAU"]
QUESTIONS = {f"TAU_{c.upper()}_PS": f"tau of your first stage at {c} in ps" for c in CORNERS}


def _ps(x: float | None) -> str:
    return "-" if x is None else f"{x * 1e12:.1f} ps"


# ---------------------------------------------------------------- latency (any extraction)

def latency_check(spice: Path, work: Path, cell: str = CELL) -> Check:
    res = measure_latency(spice, cell, CORNERS, work)
    bad = [r for r in res if not r.passed]
    ev = []
    for r in res:
        what = f"{r.corner}, D {'rises' if r.v else 'falls'}: "
        if r.edge is None:
            what += "Q never follows D"
        else:
            what += f"Q follows at the {r.edge} edge after D changed"
            if r.clk_q is not None:
                what += f" (edge to Q {_ps(r.clk_q)})"
            if r.crossings != 1:
                what += f", Q crosses 50 % {r.crossings} times"
        ev.append(what + (f"; {r.note}" if r.note else ""))
    first = bad[0] if bad else res[0]
    value = "no transfer" if first.edge is None else first.edge.replace("rising 2", "2 rising edges")
    return Check("SYNC.latency", f"Q takes D at the second rising CLK edge after D changed, at no "
                 f"other edge ({'/'.join(CORNERS)}, D rising and falling, {F_CLK / 1e6:.0f} MHz)",
                 value, "2 rising edges", not bad,
                 ev + ["bench: D changes a quarter period after a rising edge; Q watched for three periods"])


def structure(ctx: GradeContext) -> list[Check]:
    try:
        return [latency_check(ctx.spice, ctx.work / "latency", ctx.spec.name)]
    except (SeqCharError, SimError, ExtractError, KeyError, ValueError) as e:
        # a cell whose pins the bench cannot drive (missing, renamed) or that does not simulate
        return [Check("SYNC.latency", "Q takes D at the second rising CLK edge after D changed",
                      "not measured", "2 rising edges", False,
                      [f"the latency bench could not run on the extracted cell: {type(e).__name__}: "
                       f"{' '.join(str(e).split())[:200]}"])]


# ---------------------------------------------------------------- the first stage

def probe_netlist(ctx: GradeContext) -> tuple[Path, list[str]]:
    """The extracted cell with the node between the stages as the port PROBE; evidence."""
    lvs = ctx.lvs
    if lvs is None:
        # the model answers (zalabs solution) are measured outside a grade: run the kit LVS here
        from zalabs import signoff
        from zalabs.catalogue import cell as library_cell
        cdl = ctx.schematic or library_cell(ctx.spec.name).cdl
        lvs = signoff.run_lvs_many([signoff.LvsItem(ctx.cell_gds, ctx.spec.name, cdl, "zs0_" + ctx.spec.name)],
                                   ctx.work / "probe_lvs")["zs0_" + ctx.spec.name]
    at = lvs_net_point(lvs.lvsdb, lvs.circuit, NODE, ctx.cell_gds, ctx.spec.name)
    gds = probe_gds(ctx.cell_gds, ctx.spec.name, at, ctx.work / "probe" / f"{ctx.spec.name}.gds")
    spice = extract(gds, ctx.spec.name, ctx.work / "probe" / "ext")
    return spice, [f"{NODE} found through the kit LVS's cross-reference at ({at.x / 1000:.3f}, "
                   f"{at.y / 1000:.3f}) um (Metal1), labelled {PROBE} in a scratch copy and extracted again"]


def node_check(spice: Path, cell: str, where: list[str]) -> Check:
    nl = parse_netlist(spice, cell)
    cap = nl.caps.get(PROBE, 0.0)
    gates, area, terms = node_summary(nl.devices, PROBE)
    return Check("SYNC.node", f"the node between the stages ({NODE}) is light: extracted capacitance "
                 f"<= {NODE_CAP_MAX * 1e15:.1f} fF", round(cap * 1e15, 3), f"<= {NODE_CAP_MAX * 1e15:.1f} fF",
                 cap <= NODE_CAP_MAX,
                 [f"{NODE}: {cap * 1e15:.3f} fF extracted (Magic C-only: wiring, overlaps and fringes to ground and "
                  f"neighbours; gate and junction capacitance are in the device models), {gates} gates on it "
                  f"({area:.3f} um2 of gate), {terms} drain/source terminals"] + where)


def stage_checks(figs: dict[str, StageFigures]) -> list[Check]:
    out = []
    for c in CORNERS:
        f = figs[c]
        if f.error:
            out.append(Check(f"SYNC.tau.{c}", f"tau of the first stage at {c}", "not measured",
                             f"<= {TAU_MAX[c] * 1e12:.0f} ps", False, [f.error]))
            continue
        m = f.meta
        out.append(Check(
            f"SYNC.tau.{c}", f"tau of the first stage at {c} <= {TAU_MAX[c] * 1e12:.0f} ps",
            round(m.tau * 1e12, 2), f"<= {TAU_MAX[c] * 1e12:.0f} ps", m.tau <= TAU_MAX[c],
            [f"{c}: tau {m.tau * 1e12:.2f} ps, T_W {m.t_w * 1e12:.3g} ps, nominal CLK->{NODE} "
             f"{m.t_nom * 1e12:.1f} ps; fit CLK->{NODE} = t0 - tau ln(delta) over {m.n_fit} points, delta "
             f"{m.fit_range[0]:.3g}..{m.fit_range[1]:.3g} s, R^2 {m.r2:.5f}; {m.trials} trials",
             f"bench: zalabs.metastab (D rising, D and CLK slew 0.0966 ns, {NODE} watched with "
             f"{PROBE_LOAD * 1e18:.0f} aF added: its load is the second stage)"]))
    ev, worst, ok = [], None, True
    for c in CORNERS:
        f = figs[c]
        if f.error:
            ok = False
            ev.append(f"{c}: not measured: {f.error}")
            continue
        y = f.log10_mtbf
        worst = y if worst is None else min(worst, y)
        ok = ok and y >= _log10(MTBF_MIN_YEARS)
        ev.append(f"{c}: MTBF {fmt_years(y)}: t_r = {1e9 / F_CLK:.2f} ns - {_ps(f.budget)} (CLK->{NODE} + "
                  f"setup of the second stage, the worse edge; CLK->{NODE} rise {_ps(f.clk_q1[1])} / fall "
                  f"{_ps(f.clk_q1[0])}, setup2 rise {_ps(f.setup2[1])} / fall {_ps(f.setup2[0])}) = "
                  f"{f.t_r * 1e9:.3f} ns; tau {f.meta.tau * 1e12:.2f} ps, T_W {f.meta.t_w * 1e12:.3g} ps")
    ev.append(f"MTBF = exp(t_r / tau) / (T_W f_clk f_data), f_clk {F_CLK / 1e6:.0f} MHz, f_data "
              f"{F_DATA / 1e6:.0f} MHz; setup of the second stage on a copy of the netlist in which the first "
              f"stage no longer drives {NODE} (a source on it), 10 % CLK->Q push-out, 23.4 fF on Q")
    out.append(Check("SYNC.mtbf", f"MTBF >= {MTBF_MIN_YEARS:.0e} years at {F_CLK / 1e6:.0f} MHz / "
                     f"{F_DATA / 1e6:.0f} MHz, typ and slow (value: the worse, log10 years)",
                     "not measured" if worst is None else round(worst, 2),
                     f">= {_log10(MTBF_MIN_YEARS):.0f}", ok, ev))
    return out


def _log10(x: float) -> float:
    return math.log10(x)


def question_checks(figs: dict[str, StageFigures], answers: Path | None) -> list[Check]:
    given, errs = submitted_answers(answers)
    bad = []
    for c in CORNERS:
        q = f"TAU_{c.upper()}_PS"
        f = figs[c]
        if f.error:
            bad.append(f"{q}: the checker could not measure tau at {c}")
            continue
        want = f.meta.tau * 1e12
        a = given.get(q, "").removesuffix("PS").strip()
        try:
            off = abs(float(a) - want) / want
        except ValueError:
            bad.append(f"{q}: '{a}' is not a number" if a else f"{q}: missing")
            continue
        if off > TOL_TAU:
            bad.append(f"{q}: reported {float(a):.2f} ps, measured {want:.2f} ps ({100 * off:.1f} % off)")
    meas = "measured: " + ", ".join(f"{c} {figs[c].meta.tau * 1e12:.2f} ps" for c in CORNERS if not figs[c].error)
    return [Check("Q.TAU", f"reported tau within {TOL_TAU:.0%} of the measurement on your extracted cell",
                  len(bad), 0, not bad, (bad + errs) or [meas])]


def measure(ctx: GradeContext) -> tuple[Path, list[str], dict[str, StageFigures]]:
    spice, where = probe_netlist(ctx)
    return spice, where, measure_stage(spice, ctx.spec.name, PROBE, CORNERS, ctx.work / "stage")


def sync_checks(ctx: GradeContext) -> list[Check]:
    spice, where, figs = measure(ctx)
    return [node_check(spice, ctx.spec.name, where)] + stage_checks(figs) + question_checks(figs, ctx.answers)


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers: the reference's tau at typ and slow, as the checker measures them."""
    _, _, figs = measure(ctx)
    if any(f.error for f in figs.values()):
        raise RuntimeError("reference measurement incomplete: " + "; ".join(f.error for f in figs.values()))
    lines = ["# Lab 7 model answer: the reference's first stage and what it paid", "",
             "Written by `zalabs solution lab07` from the checker's own measurement of za_sync2_1 (the "
             "comparison with the library's latch widths and two kit dfrbpq_1 is docs/reports/lab07_sync2.md).", "",
             "| corner | tau ps | T_W ps | CLK->Q1 + setup2 ps | t_r ns | MTBF at 200 / 20 MHz |",
             "|---|---:|---:|---:|---:|---:|"]
    for c in CORNERS:
        f = figs[c]
        lines.append(f"| {c} | {f.meta.tau * 1e12:.2f} | {f.meta.t_w * 1e12:.3g} | {f.budget * 1e12:.1f} | "
                     f"{f.t_r * 1e9:.3f} | {fmt_years(f.log10_mtbf)} |")
    lines += ["", "The trade: the first stage's master inverter (m1 -> mb1) is widened from 0.42 / 0.42 to "
              "0.74 / 0.84 um. It is the one device pair of the metastable loop that is not clocked, so the "
              "CLK pin load and the clock energy per cycle do not grow with it; it loads m1 with its gate "
              "(the input stage drives more: setup at D grows a little) and mb1 with its drain (tau falls "
              "less than the width grows), and it sits at the cell's edge, where its taller diffusion costs "
              "no routing track (the clocked feedback beside the crossed clock gates, widened too, left the "
              "channel router no way through). tau sits in an exponent: a 15 % smaller tau at slow is a "
              "factor of hundreds on the MTBF.", ""]
    return {"answers.csv": "question,answer\n" + "".join(
        f"TAU_{c.upper()}_PS,{figs[c].meta.tau * 1e12:.2f}\n" for c in CORNERS),
        "trade.md": "\n".join(lines)}


LAB = LabSpec(
    id="lab07",
    title="Two-flop synchroniser: the first stage's tau and the MTBF",
    cells=[spec(CELL)],
    checks=CHECKS,
    structure=structure,
    extra=sync_checks,
    measures=MEASURES,
    solution=solution,
    corners=("typ", "slow", "fast"),
)



# ---------------------------------------------------------------- report: beside the kit

KIT_FF = "sg13g2_dfrbpq_1"
LIBRARY_WIDTHS = (0.42, 0.42)   # za_dff_1's latch devices: the first stage before sizing


def kit_pair(work: Path) -> tuple[Path, Path, str, float, float]:
    """Two kit flops in a row as one flat netlist of the extracted kit cell (copied out of the
    kit GDS, extracted by the same Magic run as ours; RESET_B tied high, no wiring between them):
    (netlist with the node between them as the port PROBE, the same with the first flop's Q cut
    from it, top cell, area of the pair in um2, the node's extracted capacitance in F: the
    kit cell's Q net plus its D net)."""
    from zalabs.extract import subckt_ports
    from zalabs.liberty import cell_area, kit_cell_gds
    gds = kit_cell_gds(KIT_FF, work / KIT_FF / f"{KIT_FF}.gds")
    sp = extract(gds, KIT_FF, work / KIT_FF)
    ports = subckt_ports(sp, KIT_FF)
    caps = parse_netlist(sp, KIT_FF).caps
    top = "kit_2x_dfrbpq_1"

    def netlist(q1_driver: str, name: str) -> Path:
        conn1 = {"D": "D", "CLK": "CLK", "RESET_B": "VDD", "Q": q1_driver, "VDD": "VDD", "VSS": "VSS"}
        conn2 = {"D": PROBE, "CLK": "CLK", "RESET_B": "VDD", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
        lines = [f"* {top}: two extracted {KIT_FF} in a row (zalabs lab07 report)", sp.read_text(),
                 f".subckt {top} CLK D Q VDD VSS {PROBE}",
                 f"XU1 {' '.join(conn1[p] for p in ports)} {KIT_FF}",
                 f"XU2 {' '.join(conn2[p] for p in ports)} {KIT_FF}"]
        if q1_driver != PROBE:
            lines.append("R_za_tie D VSS 1G")
        lines += [".ends", ""]
        out = work / name / f"{top}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines))
        return out
    return (netlist(PROBE, "joined"), netlist(PROBE + "_drv", "cut"), top, 2 * cell_area(gds, KIT_FF),
            caps.get("Q", 0.0) + caps.get("D", 0.0))


def _clock_figures(spice: Path, cell: str, work: Path) -> dict[str, float]:
    """CLK pin capacitance and clock energy per cycle with D static (mean over D = Q = 0 and 1),
    and the setup time at D (D rising and falling), typ, with seqchar's benches."""
    from zalabs.extract import subckt_ports
    from zalabs.metastab import META_SLEW
    from zalabs.seqchar import Flop, _Cell, drive, passive_probe, run_search, setup_search, single
    from zalabs.syncbench import constraint_load
    f = Flop(cell, latency=2)
    load = constraint_load("typ")
    gens = {("clk", r, st): (cell, single(passive_probe(f, "typ", "CLK", r, META_SLEW, st, load)))
            for r in (True, False) for st in (0, 1)}
    gens.update({("d", r, st): (cell, single(passive_probe(f, "typ", "D", r, META_SLEW, st, load)))
                 for r in (True, False) for st in (0, 1)})
    gens.update({("setup", v): (cell, run_search(setup_search(f, "typ", META_SLEW, META_SLEW, v, load)))
                 for v in (1, 0)})
    res = drive({cell: _Cell(f, spice, subckt_ports(spice, cell))}, gens, work, 3)
    clk = [res[("clk", r, st)] for r in (True, False) for st in (0, 1)]
    d = [res[("d", r, st)] for r in (True, False) for st in (0, 1)]
    return {"clk_cap": sum(e.cap for e in clk) / 4, "clk_energy": sum(e.energy for e in clk) / 2,
            "d_cap": sum(e.cap for e in d) / 4,
            "setup_rise": res[("setup", 1)].value, "setup_fall": res[("setup", 0)].value}


def lab07_compare(out: Path) -> dict:
    """Our synchroniser, its first stage at the library's latch widths, and two kit dfrbpq_1 in a
    row: the same benches in one run (designs in parallel threads, ngspice in simulator slots)."""
    from concurrent.futures import ThreadPoolExecutor
    from zalabs.catalogue import cell as library_cell
    from zalabs.filters import netlist_cdl
    from zalabs.liberty import cell_area
    from zalabs.syncs import SyncSizes, sync2, sync2_netlist

    work = (out / "reports" / "lab07").resolve()
    designs = {}
    ref_gds = out / "gds" / f"{CELL}.gds"
    designs[CELL] = (ref_gds, library_cell(CELL).cdl)
    lw = work / "library_widths"
    sync2(lw, out / "devices", sz=SyncSizes(e1=LIBRARY_WIDTHS))
    (lw / f"{CELL}.cdl").write_text(netlist_cdl(sync2_netlist(sz=SyncSizes(e1=LIBRARY_WIDTHS)),
                                                f"{CELL} with za_dff_1's latch widths (report variant)"))
    designs["library widths"] = (lw / f"{CELL}.gds", lw / f"{CELL}.cdl")
    kit_join, kit_cut, kit_top, kit_area, kit_node = kit_pair(work / "kit")
    res: dict = {}

    def ours(name):
        gds, cdl = designs[name]
        w = work / name.replace(" ", "_")
        ctx = GradeContext(LAB, LAB.cells[0], gds, w, None, schematic=cdl)
        spice, _ = probe_netlist(ctx)
        nl = parse_netlist(spice, CELL)
        return {"area": cell_area(gds, CELL), "node_cap": nl.caps.get(PROBE, 0.0),
                "latency": measure_latency(spice, CELL, CORNERS, w / "latency"),
                "stage": measure_stage(spice, CELL, PROBE, CORNERS, w / "stage"),
                **_clock_figures(spice, CELL, w / "clock")}

    def kit():
        w = work / "kit"
        return {"area": kit_area, "node_cap": kit_node,
                "latency": measure_latency(kit_join, kit_top, CORNERS, w / "latency"),
                "stage": measure_stage(kit_join, kit_top, PROBE, CORNERS, w / "stage", cut=kit_cut),
                **_clock_figures(kit_join, kit_top, w / "clock")}

    with ThreadPoolExecutor(3) as pool:
        futs = {n: pool.submit(ours, n) for n in designs}
        futs[f"2 x {KIT_FF}"] = pool.submit(kit)
        for n, fu in futs.items():
            res[n] = fu.result()
    return res


def lab07_report(out: Path) -> str:
    return comparison_text(lab07_compare(out))


def comparison_text(res: dict) -> str:
    names = list(res)
    ref = res[CELL]
    L = ["# Lab 7: two-flop synchroniser beside two kit flip-flops", "",
         "Generated by `make` (`zalabs report`). Every design is extracted with Magic (C only) and measured by the "
         f"same benches in the same run (ngspice, the kit's PSP models; {corners_text(CORNERS)}):", "",
         f"- `{CELL}`: ours (zalabs.syncs): two master-slave flops of clocked inverters sharing one clock "
         "inverter pair, the first stage's master inverter widened to 0.74 / 0.84 um.",
         f"- `library widths`: the same cell with the first stage at za_dff_1's latch widths (0.42 / 0.42 um), "
         "routed by the same generator: what the lab's sizing starts from.",
         f"- `2 x {KIT_FF}`: two kit flops in a row (RESET_B tied high), the kit cell copied out of the kit GDS "
         "and extracted alone, joined as a flat netlist (no wiring between them: their Q1 node is the two "
         "cells' own Q and D nets).", "",
         "Q1 is the node between the stages (found in our cells through the kit LVS's cross-reference, as the "
         "lab's checker does). tau and T_W: the metastability bench of `zalabs.metastab` watching Q1 (D rising, "
         "0.0966 ns slews, offsets 1 fs to 1 ps beyond the metastable point). MTBF = exp(t_r / tau) / "
         f"(T_W f_clk f_data) at f_clk = {F_CLK / 1e6:.0f} MHz, f_data = {F_DATA / 1e6:.0f} MHz, "
         "t_r = period - CLK->Q1 (D far from the edge) - setup of the second stage (measured with a source on Q1 "
         "in a copy of the netlist whose first stage no longer drives it; 10 % CLK->Q push-out, 23.4 fF on Q); "
         "the worse of the two edges.", "",
         "## The lecture-style table", "",
         "| design | corner | latency | tau ps | T_W ps | CLK->Q1 ps (rise / fall) | setup2 ps (rise / fall) | "
         "t_r ns | MTBF years |", "|---|---|---|---:|---:|---|---|---:|---:|"]
    for n in names:
        for c in CORNERS:
            f = res[n]["stage"][c]
            lat = [x for x in res[n]["latency"] if x.corner == c]
            latency = "2 edges" if all(x.passed for x in lat) else ", ".join(str(x.edge) for x in lat)
            if f.error:
                L.append(f"| {n} | {c} | {latency} | - | - | - | - | - | not measured: {f.error[:80]} |")
                continue
            m = f.meta
            L.append(f"| {n} | {c} | {latency} | {m.tau * 1e12:.2f} | {m.t_w * 1e12:.3g} | "
                     f"{f.clk_q1[1] * 1e12:.1f} / {f.clk_q1[0] * 1e12:.1f} | "
                     f"{f.setup2[1] * 1e12:.1f} / {f.setup2[0] * 1e12:.1f} | {f.t_r * 1e9:.3f} | "
                     f"{fmt_years(f.log10_mtbf)} |")
    L += ["", "## Area, node and clock (typ)", "",
          "CLK pin capacitance: the charge the CLK source delivers from the start of its edge (driver-shaped, "
          "zalabs.edges) to its 50 % crossing, over VDD / 2, D static (mean of both edges, D = Q = 0 and "
          "1), as the library's pin capacitance; clock energy per cycle: CLK rise + fall, D static; setup at D: the library's latency-2 bench "
          "(zalabs.seqchar: the capture at D read at Q after the next edge).", "",
          "| design | area um2 | Q1 extracted C fF | CLK pin fF | clock energy fJ/cycle | D pin fF | "
          "setup at D ps (rise / fall) |", "|---|---:|---:|---:|---:|---:|---|"]
    for n in names:
        r = res[n]
        L.append(f"| {n} | {r['area']:.2f} | {r['node_cap'] * 1e15:.3f} | {r['clk_cap'] * 1e15:.3f} | "
                 f"{r['clk_energy'] * 1e15:.2f} | {r['d_cap'] * 1e15:.3f} | "
                 f"{r['setup_rise'] * 1e12:.1f} / {r['setup_fall'] * 1e12:.1f} |")
    L += ["", "## What the numbers say", ""] + _summary(res)
    return "\n".join(L) + "\n"


def _summary(res: dict) -> list[str]:
    ref, lw = res[CELL], res["library widths"]
    kit = res[f"2 x {KIT_FF}"]
    out = []
    if not any(x["stage"][c].error for x in (ref, lw, kit) for c in CORNERS):
        s = {k: v["stage"]["slow"] for k, v in (("ref", ref), ("lw", lw), ("kit", kit))}
        out.append(f"- Sizing the first stage: tau at slow {s['lw'].meta.tau * 1e12:.1f} -> "
                   f"{s['ref'].meta.tau * 1e12:.1f} ps ({100 * (1 - s['ref'].meta.tau / s['lw'].meta.tau):.0f} % "
                   f"less) takes the MTBF at slow from {fmt_years(s['lw'].log10_mtbf)} to "
                   f"{fmt_years(s['ref'].log10_mtbf)}: tau sits in an exponent, t_r / tau = "
                   f"{s['lw'].t_r / s['lw'].meta.tau:.1f} -> {s['ref'].t_r / s['ref'].meta.tau:.1f}.")
        area = (f"area unchanged ({ref['area']:.2f} um2: the wider inverter fits the same sites)"
                if round(lw["area"], 2) == round(ref["area"], 2) else
                f"area {lw['area']:.2f} -> {ref['area']:.2f} um2")
        out.append(f"- Its price: {area}, CLK pin "
                   f"{lw['clk_cap'] * 1e15:.2f} -> {ref['clk_cap'] * 1e15:.2f} fF and clock energy "
                   f"{lw['clk_energy'] * 1e15:.1f} -> {ref['clk_energy'] * 1e15:.1f} fJ/cycle (the widened inverter "
                   f"is not clocked), setup at D rise {lw['setup_rise'] * 1e12:.0f} -> "
                   f"{ref['setup_rise'] * 1e12:.0f} ps (its gate loads m1).")
        out.append(f"- Two kit dfrbpq_1: tau at slow {s['kit'].meta.tau * 1e12:.1f} ps, MTBF at slow "
                   f"{fmt_years(s['kit'].log10_mtbf)}, {kit['area']:.2f} um2 ({kit['area'] / ref['area']:.2f}x "
                   f"ours), CLK {kit['clk_cap'] * 1e15:.2f} fF ({kit['clk_cap'] / ref['clk_cap']:.2f}x ours: "
                   "two clock buffers, ours shares one).")
    out.append(f"- Q1: {ref['node_cap'] * 1e15:.2f} fF extracted in ours (the first stage's output inverter "
               f"beside the second stage's input), {kit['node_cap'] * 1e15:.2f} fF inside the two kit cells "
               "before any wire joins them.")
    return out
