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

from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.extract import extract, parse_netlist
from zalabs.labs import GradeContext, LabSpec
from zalabs.syncbench import (F_CLK, F_DATA, PROBE, PROBE_LOAD, StageFigures, fmt_years,
                              log10_mtbf_years, lvs_net_point, measure_latency, measure_stage,
                              node_summary, probe_gds)

CELL = "za_sync2_1"
NODE = "Q1"                 # the schematic's name of the node between the stages
CORNERS = ("typ", "slow")   # the metastability figures (the corners)
TAU_MAX = {"typ": 60e-12, "slow": 115e-12}   # stated targets (TASK.md)
MTBF_MIN_YEARS = 1e3        # at typ and slow, 200 MHz clock, 20 MHz data (TASK.md)
NODE_CAP_MAX = 3.0e-15      # F: extracted capacitance of Q1 (wiring, overlaps; TASK.md)
TOL_TAU = 0.10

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
    return [latency_check(ctx.spice, ctx.work / "latency", ctx.spec.name)]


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
        ev.append(f"{c}: MTBF {fmt_years(y)}: t_r = {1e9 / F_CLK:.2f} ns - CLK->{NODE} "
                  f"{_ps(max(f.clk_q1.values()))} (rise {_ps(f.clk_q1[1])}, fall {_ps(f.clk_q1[0])}) - "
                  f"setup of the second stage (rise {_ps(f.setup2[1])}, fall {_ps(f.setup2[0])}; the worse "
                  f"edge's sum {_ps(f.budget)}) = {f.t_r * 1e9:.3f} ns; tau {f.meta.tau * 1e12:.2f} ps, "
                  f"T_W {f.meta.t_w * 1e12:.3g} ps")
    ev.append(f"MTBF = exp(t_r / tau) / (T_W f_clk f_data), f_clk {F_CLK / 1e6:.0f} MHz, f_data "
              f"{F_DATA / 1e6:.0f} MHz; setup of the second stage on a copy of the netlist in which the first "
              f"stage no longer drives {NODE} (a source on it), 10 % CLK->Q push-out, 23.4 fF on Q")
    out.append(Check("SYNC.mtbf", f"MTBF >= {MTBF_MIN_YEARS:.0e} years at {F_CLK / 1e6:.0f} MHz / "
                     f"{F_DATA / 1e6:.0f} MHz, typ and slow (value: the worse, log10 years)",
                     "not measured" if worst is None else round(worst, 2),
                     f">= {_log10(MTBF_MIN_YEARS):.0f}", ok, ev))
    return out


def _log10(x: float) -> float:
    import math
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
    return {"answers.csv": "question,answer\n" + "".join(
        f"TAU_{c.upper()}_PS,{figs[c].meta.tau * 1e12:.2f}\n" for c in CORNERS)}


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

__all__ = ["LAB", "log10_mtbf_years"]
