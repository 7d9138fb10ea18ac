"""Lab 5 checker: input re-ordering. The critical (last-arriving) input on the NMOS next to Y.

One cell is graded per run. The checker reads the series stack from the extracted netlist,
compares the input it finds next to Y (za_nand3_cout_1) or next to VSS (za_nand3_crail_1)
with the critical input the student declares, and measures the critical-input delay of the
graded cell beside our reference of the other layout, built from source in the same run.
"""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import spec
from zalabs.cells import nand
from zalabs.checks.report import Check
from zalabs.delay import stack_order, submitted_answers
from zalabs.extract import extract, parse_devices
from zalabs.labs import GradeContext, LabSpec
from zalabs.sim import DelayJob, DelayRequest, corners_text, measure_many
from zalabs.sizing import exact_sizes
from zalabs.spec import number

from .reference import CRITICAL, ORDERS, WN, WP, netlists

OUT, RAIL = "za_nand3_cout_1", "za_nand3_crail_1"  # critical input next to Y / next to VSS
SLEW = 0.0966e-9           # input 20-80 % time: a kit Liberty index point
LOADS = {"1f": 1e-15, "23.4f": 23.4e-15}  # kit Liberty load index points (0.001, 0.0234 pF)
CORNERS = ["typ", "slow"]
TOLERANCE_PTS = number("tolerances", "lab05_points")  # reported speed-ups vs the measurement, % points
NMOS = "sg13_lv_nmos"

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "SIZE", "EXT", "DLY"]


def speedup_key(corner: str, load: str) -> str:
    """The answers.csv question for one speed-up, e.g. SPEEDUP_TYP_23.4F."""
    return f"SPEEDUP_{corner}_{load}".upper()


def sizing(spec, devices):
    return exact_sizes(netlists()[spec.name], devices)


def critical_requests(pin: str = CRITICAL) -> list[tuple[tuple[str, str], DelayRequest]]:
    """`pin` rising last (the other inputs already high): Y falls. One per corner and load."""
    held = {p: 1 for p in ("A", "B", "C") if p != pin}
    return [((c, ln), DelayRequest(pin, "Y", True, held, SLEW, load, c, out_rise=False))
            for c in CORNERS for ln, load in LOADS.items()]


def measure_pair(spices: dict[str, Path], work: Path, pins=(CRITICAL,), cached=()) -> dict[tuple, object]:
    """(layout, pin, corner, load) -> DelayResult for both layouts, in one ngspice pool.
    Layouts in `cached` (our references) are measured once and kept (sim cache)."""
    keys, jobs = [], []
    for name, spice in spices.items():
        reqs = []
        for pin in pins:
            for (c, ln), r in critical_requests(pin):
                keys.append((name, pin, c, ln))
                reqs.append(r)
        jobs.append(DelayJob(spice, name, reqs, cache=name in cached))
    flat = [r for rs in measure_many(jobs, work_dir=work) for r in rs]
    return dict(zip(keys, flat))


def speedups(res: dict, pin: str = CRITICAL) -> dict[tuple[str, str], float]:
    """Speed-up in % of the critical-input delay, next-to-Y layout against next-to-VSS layout."""
    out = {}
    for c in CORNERS:
        for ln in LOADS:
            a, b = res[(OUT, pin, c, ln)], res[(RAIL, pin, c, ln)]
            if a.ok and b.ok:
                out[(c, ln)] = 100.0 * (b.delay - a.delay) / b.delay
    return out


def build_reference(name: str, work: Path) -> Path:
    """Our reference of `name`, built from source into the grade's work folder, and extracted."""
    nand(work, work / "devices", name, ORDERS[name], [WN] * 3, WP)
    return extract(work / f"{name}.gds", name, work / "ext")


def _pair(ctx: GradeContext) -> tuple[dict, dict, dict[str, str]]:
    other = RAIL if ctx.spec.name == OUT else OUT
    spices = {ctx.spec.name: ctx.spice, other: build_reference(other, ctx.work / "reference")}
    who = {ctx.spec.name: "graded cell", other: "our reference, built from source"}
    res = measure_pair(spices, ctx.work / "delay", cached={other})
    return res, speedups(res), who


def _truth(sp: dict) -> dict[str, str]:
    ans = {"CRITICAL": CRITICAL}
    ans.update({speedup_key(c, ln): f"{v:.1f}" for (c, ln), v in sorted(sp.items())})
    light, heavy = list(LOADS)
    ans["LOAD"] = "LIGHT" if sp[("typ", light)] > sp[("typ", heavy)] else "HEAVY"
    return ans


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers, from the measurement of the two reference layouts (written once, by cout)."""
    if ctx.spec.name != OUT:
        return {}
    res, sp, _ = _pair(ctx)
    if len(sp) != len(CORNERS) * len(LOADS):
        raise RuntimeError("reference measurement incomplete")
    rows = ["question,answer"] + [f"{q},{a}" for q, a in _truth(sp).items()]
    return {"answers.csv": "\n".join(rows) + "\n"}


def order_checks(ctx: GradeContext) -> list[Check]:
    """Which input the extracted stack puts next to Y (or VSS), and the declared one."""
    name = ctx.spec.name
    given, errs = submitted_answers(ctx.answers)
    declared = given.get("CRITICAL", "")
    checks = []

    # The stack as extracted: which input drives the NMOS next to Y (or next to VSS)?
    stack = stack_order(parse_devices(ctx.spice, name), "Y", "VSS", NMOS)
    walk = " -> ".join(["Y", *stack]) + (" -> VSS" if len(stack) == 3 else " (walk stopped: not a series stack)")
    where = "next to Y" if name == OUT else "next to VSS"
    found = (stack[0] if name == OUT else stack[-1]) if len(stack) == 3 else "?"
    checks.append(Check("ORD.critical", f"the input on the NMOS {where} is the declared critical input",
                        found, declared or "no answer", bool(declared) and found == declared,
                        [f"NMOS series stack from the extracted netlist (Magic): {walk}",
                         f"declared critical input (answers.csv CRITICAL): {declared or 'none'}"] + errs))
    checks.append(Check("Q.CRITICAL", "the critical input of TASK.md's timing (the last to arrive)",
                        declared or "no answer", CRITICAL, declared == CRITICAL,
                        [f"TASK.md: {CRITICAL} arrives last"] + errs))
    return checks


def reorder_checks(ctx: GradeContext) -> list[Check]:
    name = ctx.spec.name
    if ctx.spice is None:
        return [Check("DLY.measured", "critical-input delay measured", "no netlist", "both layouts", False,
                      ["extraction failed: see EXT.function"])]
    given, errs = submitted_answers(ctx.answers)
    checks: list[Check] = []

    # The critical-input delay of both layouts: the graded cell beside our reference of the other.
    res, sp, who = _pair(ctx)
    ev = [f"{CRITICAL} rising last ({', '.join(k for k in 'ABC' if k != CRITICAL)} already high), Y falling; "
          f"slew {SLEW * 1e9:.4f} ns (20-80 %); loads {', '.join(LOADS)}; extracted C-only, ngspice"]
    for lay in (OUT, RAIL):
        cells = "  ".join(f"{c}/{ln}: " + (f"{res[(lay, CRITICAL, c, ln)].delay * 1e12:6.1f} ps"
                                          if res[(lay, CRITICAL, c, ln)].ok else "failed")
                          for c in CORNERS for ln in LOADS)
        ev.append(f"{lay} ({who[lay]}): {cells}")
    n = 2 * len(CORNERS) * len(LOADS)
    n_ok = sum(r.ok for r in res.values())
    checks.append(Check("DLY.measured", f"critical-input delay of both layouts, {'/'.join(CORNERS)} x "
                        f"{len(LOADS)} loads", n_ok, n, n_ok == n, ev))
    if n_ok != n:
        return checks
    spv = [f"{c}/{ln}: {v:+.1f} %" for (c, ln), v in sorted(sp.items())]
    low = min(sp.values())
    checks.append(Check("ORD.speedup", f"{OUT} faster than {RAIL} on the critical input, every corner and load",
                        round(low, 2), "> 0 %", low > 0,
                        ["speed-up = (t_rail - t_out) / t_rail: " + "  ".join(spv)]))
    if name != OUT:
        return checks  # the reported numbers are graded in the za_nand3_cout_1 run (TASK.md)

    truth = _truth(sp)
    bad = []
    for (c, ln), v in sorted(sp.items()):
        q = speedup_key(c, ln)
        a = given.get(q, "").rstrip("%").strip()
        try:
            off = abs(float(a) - v)
        except ValueError:
            bad.append(f"{q}: '{a}' is not a number" if a else f"{q}: missing")
            continue
        if off > TOLERANCE_PTS:
            bad.append(f"{q}: reported {float(a):.1f} %, measured {v:.1f} % ({off:.1f} points off)")
    checks.append(Check("Q.SPEEDUP", f"reported speed-ups within {TOLERANCE_PTS:.1f} points of the measurement",
                        len(bad), 0, not bad, bad + errs or [f"{len(sp)} speed-ups within {TOLERANCE_PTS:.1f} points"]))
    a = given.get("LOAD", "")
    checks.append(Check("Q.LOAD", "the load at which re-ordering gains more (typ): LIGHT or HEAVY",
                        a or "no answer", truth["LOAD"], a == truth["LOAD"],
                        ["typ speed-up: " + ", ".join(f"{ln} {sp[('typ', ln)]:.1f} %" for ln in LOADS)] + errs))
    return checks


LAB = LabSpec(
    id="lab05",
    title="Input re-ordering: the critical input next to the output",
    cells=[spec(OUT), spec(RAIL)],
    checks=CHECKS,
    sizing=sizing,
    structure=order_checks,
    extra=reorder_checks,
    measures=["DLY.measured", "ORD.speedup", "Q.SPEEDUP", "Q.LOAD"],
    solution=solution,
)


KIT = "sg13g2_nand3_1"


def lab05_report(out: Path) -> str:
    """docs/reports/lab05_input_reordering.md: each input arriving last, in both reference
    layouts and the kit's sg13g2_nand3_1, one bench and one run (typ and slow)."""
    from zalabs.liberty import kit_cell_gds

    work = (out / "reports" / "lab05").resolve()
    spices = {n: extract(out / "gds" / f"{n}.gds", n, work / n) for n in (OUT, RAIL)}
    spices[KIT] = extract(kit_cell_gds(KIT, work / "kit" / f"{KIT}.gds"), KIT, work / "kit")
    stacks = {n: stack_order(parse_devices(s, n), "Y", "VSS", NMOS) for n, s in spices.items()}
    res = measure_pair(spices, work / "delay", pins=("A", "B", "C"))
    sp = speedups(res)

    def d(n, pin, c, ln):
        r = res[(n, pin, c, ln)]
        return f"{r.delay * 1e12:.1f}" if r.ok else "failed"

    def pos(n, pin):
        s = stacks[n]
        return f"{s.index(pin) + 1}" if pin in s else "?"

    lines = ["# Lab 5: input re-ordering (the critical input next to the output)", "",
             "Generated by `make` (`zalabs report`): the two reference layouts of the NAND3 (all NMOS "
             f"{WN} um, all PMOS {WP} um) and the kit's {KIT}, each extracted with Magic (C only) and measured "
             "with the same ngspice bench in the same run (PSP models, 50 % delay, linear input ramp with "
             f"20-80 % time {SLEW * 1e9:.4f} ns). One input rises last, the other two are already high; "
             f"Y falls. Loads are kit Liberty index points. Corners: {corners_text(CORNERS)}.", "",
             "NMOS series stacks read from the extracted netlists (Y first):", ""]
    lines += [f"- {n}: Y -> {' -> '.join(stacks[n])} -> VSS" for n in spices]
    lines += ["", f"## Speed-up of the critical input {CRITICAL} ({OUT} against {RAIL})", "",
              "| corner | load | " + f"{OUT} ps | {RAIL} ps | speed-up % |", "|---|---|---:|---:|---:|"]
    for c in CORNERS:
        for ln in LOADS:
            v = sp.get((c, ln))
            lines.append(f"| {c} | {ln} | {d(OUT, CRITICAL, c, ln)} | {d(RAIL, CRITICAL, c, ln)} | "
                         f"{'failed' if v is None else f'{v:.1f}'} |")
    lines += ["", "## Each input arriving last", "",
              "Position = place of the input's NMOS in the stack, 1 next to Y.", ""]
    for c in CORNERS:
        for ln in LOADS:
            lines += [f"### {c}, {ln}", "", "| input last | " + " | ".join(f"{n} pos | ps" for n in spices) + " |",
                      "|---|" + "---:|---:|" * len(spices)]
            for pin in ("A", "B", "C"):
                lines.append(f"| {pin} | " + " | ".join(f"{pos(n, pin)} | {d(n, pin, c, ln)}" for n in spices) + " |")
            lines.append("")
    return "\n".join(lines)
