"""Lab 4 checker: NAND4 progressive sizing, the Elmore chain estimate against the transient."""
from __future__ import annotations

from zalabs.procs import Pool

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.elmore import (CAL_W_UM, ChainError, chain_bench, elmore, last_input_delays,
                           merge_cell_csv, quantities, read_cell_csv, read_quantities, series_chain)
from zalabs.extract import parse_devices
from zalabs.labs import CellSpec, GradeContext, LabSpec
from zalabs.sim import SimError
from zalabs.spec import number

from .reference import build  # noqa: F401  (lab discovery builds the references from here)

SLEW = 0.0186e-9             # input 20-80 % time: the kit Liberty's smallest index, close to a step
ELMORE_LOAD = 10e-15         # C_L of the graded Elmore estimate
SWEEP = [1e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15]  # load sweep, typ
REPORT_SLEWS = (SLEW, 0.0966e-9)  # the report adds lab 2's slew
CORNER = "typ"
TOL = number("tolerances", "lab04_value")        # submitted R, C, tpHL vs the checker's recomputation
TOL_V = number("tolerances", "lab04_voltage_v")  # submitted precharge voltages, V
EQUAL_UM = number("tolerances", "lab04_equal_um")  # widths closer than this are equal
NMOS = "sg13_lv_nmos"
# The structural rule per cell: widths along the series stack from Y to VSS.
RULE = {"za_nand4_1": "uniform", "za_nand4ps_1": "progressive"}
QUESTIONS = {
    "Q1": "input whose rising edge, arriving last with the other inputs high, gives the slowest "
          f"tpHL at {ELMORE_LOAD * 1e15:g} fF (A..D)",
    "Q2": f"Elmore estimate above or below the transient tpHL at {ELMORE_LOAD * 1e15:g} fF (OVER / UNDER)",
}

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "ELM", "DLY"]


def size_check(cell: str, chain) -> Check:
    rule = RULE[cell]
    widths = [f.w_um for f in chain]
    stack = " -> ".join(f"{f.gate} (W {f.w_um:.3f} um)" for f in chain) + " -> VSS"
    steps = [b - a for a, b in zip(widths, widths[1:])]
    if rule == "progressive":
        bad = [f"{chain[k].gate} {widths[k]:.3f} um -> {chain[k + 1].gate} {widths[k + 1]:.3f} um "
               f"does not grow towards VSS" for k, s in enumerate(steps) if s <= EQUAL_UM]
        title = "NMOS widths strictly increasing from Y to VSS (FET next to Y the smallest)"
    else:
        bad = [f"{chain[k].gate} {widths[k]:.3f} um != {chain[k + 1].gate} {widths[k + 1]:.3f} um"
               for k, s in enumerate(steps) if abs(s) > EQUAL_UM]
        title = "NMOS widths equal along the stack"
    return Check(f"SIZE.{rule}", title + " (extracted netlist)", len(bad), 0, not bad,
                 bad + [f"stack from Y: {stack}"])


def _fail(cid: str, title: str, why: str, limit="") -> Check:
    return Check(cid, title, "not computed", limit, False, [why])


def _measure(ctx: GradeContext):
    """(chain or error, bench, delays) for the student's extracted cell, the two runs in parallel."""
    spec = ctx.spec
    try:
        chain = series_chain(parse_devices(ctx.spice, spec.name), "Y", "VSS", NMOS)
    except ChainError as e:
        chain = e
    with Pool(2) as pool:
        fb = (pool.submit(chain_bench, ctx.spice, spec.name, chain, spec.inputs, CORNER, SLEW,
                          ctx.work / "elmore") if not isinstance(chain, ChainError) else None)
        fd = pool.submit(last_input_delays, ctx.spice, spec.name, spec.inputs, SLEW, SWEEP,
                         ctx.work / "delay", CORNER)
        delays = fd.result()
        try:
            bench = fb.result() if fb else None
        except (SimError, ChainError) as e:
            bench = e
    return chain, bench, delays


def _truth(spec: CellSpec, chain, bench, delays) -> dict[str, str]:
    at = {g: delays[(g, ELMORE_LOAD)].delay for g in spec.inputs}
    t = {"Q1": max(at, key=at.get)}
    est = elmore(chain, bench, ELMORE_LOAD).tphl
    t["Q2"] = "OVER" if est > at[chain[-1].gate] else "UNDER"
    return t


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers for the reference cell, merged into the files of the lab's other cells."""
    chain, bench, delays = _measure(ctx)
    if isinstance(chain, Exception) or isinstance(bench, Exception) or not all(r.ok for r in delays.values()):
        raise RuntimeError(f"reference measurement of {ctx.spec.name} incomplete")
    name = ctx.spec.name
    q = quantities(elmore(chain, bench, ELMORE_LOAD))
    q["tpHL_sim_ps"] = delays[(chain[-1].gate, ELMORE_LOAD)].delay * 1e12
    rows = [f"{name},{k},{v:.4g}" for k, v in q.items()]
    answers = [f"{name},{k},{v}" for k, v in _truth(ctx.spec, chain, bench, delays).items()]
    sol = ctx.lab.folder / "solution"

    def old(f):
        return (sol / f).read_text() if (sol / f).is_file() else None
    return {"table.csv": merge_cell_csv(old("table.csv"), name, "cell,quantity,value", rows),
            "answers.csv": merge_cell_csv(old("answers.csv"), name, "cell,question,answer", answers)}


def _compare(mine: dict[str, float], sub: dict[str, float], keys: list[str]) -> list[str]:
    bad = []
    for k in keys:
        if k not in sub:
            bad.append(f"{k}: missing")
            continue
        ref = mine[k]
        if k.startswith("V"):
            if abs(sub[k] - ref) > TOL_V:
                bad.append(f"{k}: submitted {sub[k]:.3f}, checker {ref:.3f} (off by {abs(sub[k] - ref):.3f} V)")
        elif abs(sub[k] - ref) > TOL * abs(ref):
            bad.append(f"{k}: submitted {sub[k]:.4g}, checker {ref:.4g} "
                       f"({abs(sub[k] - ref) / abs(ref) * 100:.0f} % off)")
    return bad


def structure_checks(ctx: GradeContext) -> list[Check]:
    """The structural rule, read from the extracted stack."""
    spec = ctx.spec
    try:
        chain = series_chain(parse_devices(ctx.spice, spec.name), "Y", "VSS", NMOS)
    except ChainError as e:
        return [_fail(f"SIZE.{RULE[spec.name]}", "NMOS widths along the stack", str(e), 0)]
    return [size_check(spec.name, chain)]


def lab_checks(ctx: GradeContext) -> list[Check]:
    spec = ctx.spec
    if ctx.spice is None:
        why = "extraction failed: see EXT.function"
        return [_fail("ELM.estimate", "Elmore", why), _fail("DLY.measured", "load sweep", why)]
    chain, bench, delays = _measure(ctx)
    checks: list[Check] = []
    sub, sub_err = {}, None
    if ctx.table is not None:
        try:
            sub = read_quantities(ctx.table, spec.name)
        except (ValueError, KeyError) as e:
            sub_err = str(e)

    # The checker's own Elmore estimate, against the transient and the student's.
    rail = chain[-1].gate if not isinstance(chain, ChainError) else spec.inputs[-1]
    sim = delays[(rail, ELMORE_LOAD)]
    est = None
    if isinstance(chain, ChainError) or isinstance(bench, Exception):
        checks.append(_fail("ELM.estimate", "Elmore tpHL of the pull-down chain", str(chain if isinstance(
            chain, ChainError) else bench)))
    else:
        est = elmore(chain, bench, ELMORE_LOAD)
        ev = [f"worst case: {rail} (FET next to VSS) rises last, " + ", ".join(
                  g for g in spec.inputs if g != rail) + " high: every inner node precharged; "
              f"C_L {ELMORE_LOAD * 1e15:g} fF, input 20-80 % {SLEW * 1e9:.4f} ns, {CORNER}",
              f"Rw = {bench.rw_ohm_um:.0f} ohm um from one kit NMOS W {CAL_W_UM} um: t50 " +
              ", ".join(f"{c * 1e15:g} fF {t * 1e12:.1f} ps" for c, t in sorted(bench.cal.items())) +
              f"; charge bench self-check {bench.q_ref_check:.4f} (reference capacitor)"]
        for r in est.rows:
            ev.append(f"node {r.index} {r.node}: FET {r.gate} W {r.w_um:.3f} um R {r.r_ohm:.0f} ohm, "
                      f"C {r.c_f * 1e15:.3f} fF (extracted {bench.c_wire[r.node] * 1e15:.3f} fF + terminals"
                      f"{' + C_L' if r.index == len(est.rows) else ''}), V0 {r.v0:.3f} V, "
                      f"sum R {r.sum_r:.0f} ohm, term {r.term * 1e12:.2f} ps")
        sim_txt = f"{sim.delay * 1e12:.1f} ps" if sim.ok else f"failed ({sim.error})"
        yours = (f"{sub['tpHL_ps']:.1f} ps" if "tpHL_ps" in sub else "none submitted")
        ev.insert(0, f"Elmore {est.tphl * 1e12:.1f} ps, transient {sim_txt}"
                  + (f" (Elmore / transient {est.tphl / sim.delay:.2f})" if sim.ok else "")
                  + f", yours {yours}")
        checks.append(Check("ELM.estimate", "Elmore tpHL of the pull-down chain (reported beside the "
                            "transient and yours)", round(est.tphl * 1e12, 1), f"sim {sim_txt}", True, ev))

    # The student's Elmore file.
    keys = [f"{x}{i}_{u}" for i in range(1, 5) for x, u in (("R", "ohm"), ("C", "fF"), ("V", "V"))] + ["tpHL_ps"]
    title = (f"submitted Elmore file: R, C, tpHL within {TOL * 100:.0f} %, V0 within {TOL_V} V "
             "of the checker's recomputation")
    if est is None:
        checks.append(_fail("ELM.table", title, "no recomputation to compare with (see ELM.estimate)"))
    elif ctx.table is None or sub_err or not sub:
        why = sub_err or ("no table submitted: --table elmore.csv (see TASK.md)" if ctx.table is None
                          else f"no rows for cell {spec.name} in {ctx.table}")
        checks.append(Check("ELM.table", title, "none", f"{len(keys)} rows", False, [why]))
    else:
        mine = quantities(est)
        bad = _compare(mine, sub, keys)
        checks.append(Check("ELM.table", title, len(bad), 0, not bad, bad or [f"{len(keys)} values agree"]))

    # The measured delays.
    ok = {k: r for k, r in delays.items() if r.ok}
    ev = [f"tpHL (ps) when the input rises last, the others high; {CORNER}, input 20-80 % {SLEW * 1e9:.4f} ns"]
    for g in spec.inputs:
        ev.append(f"{g} last: " + "  ".join(
            f"{ld * 1e15:g} fF " + (f"{delays[(g, ld)].delay * 1e12:.1f}" if (g, ld) in ok else "failed")
            for ld in SWEEP))
    if est is not None:
        ev.append("Elmore: " + "  ".join(f"{ld * 1e15:g} fF {elmore(chain, bench, ld).tphl * 1e12:.1f}"
                                         for ld in SWEEP))
    curves = [{"name": f"{spec.name} {g} last", "who": "graded",
               "points": [[ld * 1e15, round(delays[(g, ld)].delay * 1e12, 2) if (g, ld) in ok else None]
                          for ld in SWEEP]} for g in spec.inputs]
    if est is not None:
        curves.append({"name": f"{spec.name} Elmore", "who": "graded",
                       "points": [[ld * 1e15, round(elmore(chain, bench, ld).tphl * 1e12, 2)] for ld in SWEEP]})
    checks.append(Check("DLY.measured", f"tpHL of each input arriving last x {len(SWEEP)} loads (extracted, ngspice)",
                        len(ok), len(delays), len(ok) == len(delays), ev,
                        plot={"title": f"tpHL vs load, {CORNER}", "x": "load (fF)", "y": "tpHL (ps)",
                              "curves": curves}))
    if sim.ok:
        if "tpHL_sim_ps" in sub:
            err = abs(sub["tpHL_sim_ps"] * 1e-12 - sim.delay) / sim.delay
            checks.append(Check("DLY.table", f"submitted transient tpHL within {TOL * 100:.0f} % of the measurement",
                                f"{sub['tpHL_sim_ps']:.1f} ps", f"{sim.delay * 1e12:.1f} ps", err <= TOL,
                                [f"{rail} last at {ELMORE_LOAD * 1e15:g} fF: {err * 100:.0f} % off"]))
        else:
            checks.append(Check("DLY.table", "submitted transient tpHL", "none", f"{sim.delay * 1e12:.1f} ps",
                                False, [sub_err or "no tpHL_sim_ps row for this cell (see TASK.md)"]))

    # Questions, answered from the numbers.
    if est is not None and all((g, ELMORE_LOAD) in ok for g in spec.inputs):
        truth = _truth(spec, chain, bench, delays)
        given, err = {}, None
        if ctx.answers is not None:
            try:
                given = {k: v.upper() for k, v in read_cell_csv(ctx.answers, spec.name, "question", "answer").items()}
            except (ValueError, KeyError) as e:
                err = str(e)
        for q, text in QUESTIONS.items():
            a = given.get(q, "")
            checks.append(Check(f"Q.{q}", text, a or "no answer", truth[q], a == truth[q],
                                [f"from the measurement: {truth[q]}"] + ([err] if err else [])))
    return checks


LAB = LabSpec(
    id="lab04",
    title="NAND4 progressive sizing and the Elmore chain delay",
    cells=[spec("za_nand4_1"), spec("za_nand4ps_1")],
    checks=CHECKS,
    structure=structure_checks,
    extra=lab_checks,
    measures=["ELM.estimate", "ELM.table", "DLY.measured", "DLY.table"] + [f"Q.{q}" for q in QUESTIONS],
    solution=solution,
)
