"""Lab 2 checker: the NAND2's delay over the lecture's six input transitions, and its questions."""
from __future__ import annotations

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import NAND2_SIX, input_cap, measure, read_answers, read_table, stack_order
from zalabs.extract import parse_devices
from zalabs.labs import GradeContext, LabSpec
from zalabs.spec import number

from .reference import build  # noqa: F401  (the lab's reference is Lab 1's za_nand2_1)

SLEW = 0.0966e-9           # input 20-80 % time: a kit Liberty index point
KIT_LOAD = ("23.4f", 23.4e-15)  # a kit Liberty load index point
CORNERS = ["typ", "slow"]
TOLERANCE = number("tolerances", "lab02_delay")  # submitted delays vs the checker's own measurement

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "DLY"]


def _loads(ctx: GradeContext) -> dict[str, float]:
    # FO4: four copies of the cell's own A input (B held high), measured at typ.
    cin = input_cap(ctx.spice, ctx.spec.name, "A", {"B": 1}, "typ", ctx.work / "cin")
    return {"fo4": 4 * cin, KIT_LOAD[0]: KIT_LOAD[1]}


def _truth(d: dict, near_output: str) -> dict[str, str]:
    """The answers the numbers give (typ, FO4)."""
    t = {tid: d[(tid, "typ", "fo4")] for tid in ("T1", "T2", "T3", "T4", "T5", "T6")}
    faster = "T2" if t["T2"] < t["T3"] else "T3"
    # T2 switches B, T3 switches A: which of them drives the NMOS next to the output?
    near_t = "T2" if near_output == "B" else "T3"
    return {
        "Q1": max(t, key=t.get),
        "Q2": min(("T4", "T5", "T6"), key=t.get),
        "Q3": faster,
        "Q4": "NEAR_OUTPUT_LAST" if faster == near_t else "NEAR_RAIL_LAST",
    }


def _measure(ctx: GradeContext):
    loads = _loads(ctx)
    res = measure(ctx.spice, ctx.spec.name, "Y", NAND2_SIX, SLEW, loads, CORNERS, ctx.work / "delay")
    ok = {k: r.delay for k, r in res.items() if r.ok}
    return loads, res, ok


def solution(ctx: GradeContext) -> dict[str, str]:
    """The model answer files for the reference cell, from the checker's own measurement."""
    loads, res, ok = _measure(ctx)
    if len(ok) != len(res):
        raise RuntimeError("reference measurement incomplete")
    rows = ["transition,corner,load,delay_ps"] + [f"{t},{c},{ln},{ok[(t, c, ln)] * 1e12:.1f}"
                                                  for (t, c, ln) in sorted(ok)]
    order = stack_order(parse_devices(ctx.spice, ctx.spec.name), "Y", "VSS", "sg13_lv_nmos")
    truth = _truth(ok, order[0])
    answers = ["question,answer"] + [f"{q},{a}" for q, a in truth.items()]
    return {"delays.csv": "\n".join(rows) + "\n", "answers.csv": "\n".join(answers) + "\n"}


def delay_checks(ctx: GradeContext) -> list[Check]:
    if ctx.spice is None:
        return [Check("DLY.measured", "six transitions measured", "no netlist", "24", False,
                      ["extraction failed: see EXT.function"])]
    loads, res, ok = _measure(ctx)
    ev = [f"loads: fo4 = {loads['fo4'] * 1e15:.2f} fF (4 x C_in(A)), 23.4f = 23.40 fF; slew {SLEW * 1e9:.4f} ns"]
    for t in NAND2_SIX:
        cells = "  ".join(f"{c}/{ln}: " + (f"{ok[(t.id, c, ln)] * 1e12:6.1f} ps" if (t.id, c, ln) in ok
                                            else "failed") for c in CORNERS for ln in loads)
        ev.append(f"{t.id} {t.label:<12} {cells}")
    n = len(res)
    checks = [Check("DLY.measured", f"delays of the six transitions x {'/'.join(CORNERS)} x 2 loads "
                    "(extracted, ngspice)", len(ok), n, len(ok) == n, ev)]
    if len(ok) != n:
        return checks
    # The submitted table.
    if ctx.table is None:
        checks.append(Check("DLY.table", "submitted delays within 10 % of the measurement", "none",
                            f"{n} rows", False, ["no table submitted: --table delays.csv (see TASK.md)"]))
    else:
        try:
            sub = read_table(ctx.table)
        except (ValueError, KeyError) as e:
            sub, bad = {}, [str(e)]
        else:
            bad = []
        for key, meas in sorted(ok.items()):
            if key not in sub:
                bad.append(f"{','.join(key)}: missing")
                continue
            err = abs(sub[key] * 1e-12 - meas) / meas
            if err > TOLERANCE:
                bad.append(f"{','.join(key)}: submitted {sub[key]:.1f} ps, measured {meas * 1e12:.1f} ps "
                           f"({err * 100:.0f} % off)")
        checks.append(Check("DLY.table", f"submitted delays within {TOLERANCE * 100:.0f} % of the measurement",
                            len(bad), 0, not bad, bad or [f"{n} rows within {TOLERANCE * 100:.0f} %"]))
    # The lecture's questions, answered from the numbers.
    order = stack_order(parse_devices(ctx.spice, ctx.spec.name), "Y", "VSS", "sg13_lv_nmos")
    truth = _truth(ok, order[0] if order else "?")
    given = {}
    if ctx.answers is not None:
        try:
            given = read_answers(ctx.answers)
        except (ValueError, KeyError) as e:
            given = {"_error": str(e)}
    questions = {
        "Q1": "slowest of the six transitions",
        "Q2": "fastest transition with a rising output (T4..T6)",
        "Q3": "faster of T2 and T3 (one input switching, output falling)",
        "Q4": f"why (NEAR_OUTPUT_LAST / NEAR_RAIL_LAST); NMOS stack from Y: {' -> '.join(order)} -> VSS",
    }
    for q, title in questions.items():
        a = given.get(q, "")
        checks.append(Check(f"Q.{q}", title, a or "no answer", truth[q], a == truth[q],
                            [f"from the measurement (typ, fo4): {truth[q]}"] +
                            ([given["_error"]] if "_error" in given else [])))
    return checks


LAB = LabSpec(
    id="lab02",
    title="NAND2 delay over all six input transitions",
    cells=[spec("za_nand2_1")],
    checks=CHECKS,
    extra=delay_checks,
    measures=["DLY.measured", "DLY.table", "Q.Q1", "Q.Q2", "Q.Q3", "Q.Q4"],
    solution=solution,
)
