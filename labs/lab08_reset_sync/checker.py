"""Lab 8 checker: a reset synchroniser (za_rstsync_1: CLK, RESET_B_IN -> RESET_B_OUT), asynchronous
assert, synchronous release.

On the extracted cell, at typ, slow and fast (zalabs.rsyncbench): RESET_B_IN falls with the clock
stopped low and stopped high, and RESET_B_OUT must reach 0.1 VDD within ASSERT_MAX; RESET_B_IN
rises at SWEEP release times spread over a clock period (none nearer than GUARD to a rising edge),
and RESET_B_OUT must rise exactly after the second rising edge following the release, within
CLKQ_MAX of it, never between edges, from a clean low and to a clean high; at WINDOW release times
inside the first flop's recovery/removal window it may rise one edge or the next, but just as
cleanly. The measurements need a cell that passes LVS (against the student's schematic, --cdl, or
the reference's): they run even when EXT.function fails, because they say what the clocked bench
cannot (an output that follows the input, one edge too early, never released).
"""
from __future__ import annotations

from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.labs import GradeContext, LabSpec
from zalabs.sim import corners_text
from zalabs.spec import number
from zalabs.rsyncbench import (HIGH, LOW, PERIOD, SLEW, Dut, Stimulus, read_assert, read_release,
                               run_corners)

CELL = "za_rstsync_1"
CLK, IN, OUT = "CLK", "RESET_B_IN", "RESET_B_OUT"
CORNERS = ("typ", "slow", "fast")
LOAD = 5e-15            # on RESET_B_OUT: about one reset buffer's input (lab 9's load)
ASSERT_MAX = number("lab_limits", "lab08_assert_max_ns") / 1e9  # IN 50 % -> OUT at 0.1 VDD, clock stopped
CLKQ_MAX = number("lab_limits", "lab08_clkq_max_ns") / 1e9  # CLK 50 % -> OUT 50 %: later is "between edges"
GUARD = 0.25e-9         # the swept releases keep this far from every rising edge (50 % to 50 %)
SWEEP = 8               # releases spread over one period, outside the window
WINDOW = (-0.16e-9, -0.08e-9, -0.04e-9, 0.0, 0.04e-9, 0.08e-9)  # release - E0, inside the window
TOL = number("tolerances", "lab08_delay")  # reported delays vs the measurement

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "RSYNC"]
RSYNC_IDS = ([f"RSYNC.assert.{c}" for c in CORNERS] + [f"RSYNC.release.{c}" for c in CORNERS]
             + [f"RSYNC.window.{c}" for c in CORNERS])
QUESTIONS = {
    "ASSERT_TYP_NS": f"at typ, clock stopped low: {IN} falling 50 % to {OUT} 50 %, in ns",
    "RELEASE_CLKQ_TYP_NS": f"at typ: the rising CLK edge after which {OUT} rises (50 %) to {OUT} 50 %, in ns",
    "EDGES": f"how many rising CLK edges after the release {OUT} rises (release far from an edge)",
}


def sweep_offsets(period: float = PERIOD) -> list[float]:
    """Release times (50 %) relative to the rising edge E0, spread evenly over the period before
    it and GUARD from both its ends: the first edge after each is E0, the second E1."""
    span = period - 2 * GUARD
    return [-period + GUARD + k * span / (SWEEP - 1) for k in range(SWEEP)]


def stimuli() -> list[Stimulus]:
    st = [Stimulus("assert", clock=0, label="clock stopped low"),
          Stimulus("assert", clock=1, label="clock stopped high")]
    st += [Stimulus("release", offset=d, label="sweep") for d in sweep_offsets()]
    st += [Stimulus("release", offset=d, label="window") for d in WINDOW]
    return st


def measure(spice: Path, work: Path, cell: str = CELL, corners=CORNERS) -> dict:
    """{corner: [Response per stimulus] or the reason the run failed}: two decks per corner."""
    return run_corners(Dut(spice, cell), stimuli(), list(corners), work, load=LOAD, per_deck=8)


def _ns(v: float | None) -> str:
    return "-" if v is None else f"{v * 1e9:.3f}"


def _bench() -> str:
    return (f"edges 20-80 % {SLEW * 1e9:.4f} ns, clock period {PERIOD * 1e9:.1f} ns, "
            f"{LOAD * 1e15:.0f} fF on {OUT}; extracted C-only, ngspice")


def rsync_checks(res: dict) -> list[Check]:
    checks: list[Check] = []
    for c, rs in res.items():
        if isinstance(rs, str):
            for kind in ("assert", "release", "window"):
                checks.append(Check(f"RSYNC.{kind}.{c}", f"{kind} at {c}", "not measured", "measured",
                                    False, [rs]))
            continue
        # assertion, clock stopped low and high
        asserts = [read_assert(r, ASSERT_MAX) for r in rs if r.stim.kind == "assert"]
        worst = max((a.to_low for a in asserts if a.to_low is not None), default=None)
        ok = all(not a.faults for a in asserts)
        ev = []
        for a in asserts:
            lvl = "low" if not a.clock else "high"
            if a.faults:
                ev += [f"clock stopped {lvl}: {f}" for f in a.faults]
            else:
                ev.append(f"clock stopped {lvl}: {OUT} at 50 % {_ns(a.delay)} ns and at {LOW:.1f} VDD "
                          f"{_ns(a.to_low)} ns after {IN} fell (50 %)")
        checks.append(Check(f"RSYNC.assert.{c}", f"{IN} falling with the clock stopped (low, high) takes "
                            f"{OUT} to {LOW:.1f} VDD within {ASSERT_MAX * 1e9:.2f} ns at {c}",
                            _ns(worst) if worst is not None and ok else ("fails" if asserts else "-"),
                            f"<= {ASSERT_MAX * 1e9:.2f} ns", ok, ev + [_bench()]))
        # releases: the sweep must rise after E1 (the second edge), the window after E1 or E2
        rel = [(r.stim.label, read_release(r, PERIOD, CLKQ_MAX)) for r in rs if r.stim.kind == "release"]
        for kind, allowed in (("sweep", {1}), ("window", {1, 2})):
            got = [x for lab, x in rel if lab == kind]
            bad, ev = 0, []
            for x in got:
                where = f"release {x.offset * 1e9:+.3f} ns from E0"
                wrong_edge = x.edge is not None and x.edge not in allowed
                if x.faults or wrong_edge or x.edge is None:
                    bad += 1
                    what = list(x.faults)
                    if wrong_edge:
                        n = x.edge + (1 if x.offset < 0 else 0)
                        what.append(f"rises after E{x.edge:+d}, the {_nth(n)} rising edge after the release "
                                    f"(expected: E{min(allowed):+d}" + (f" or E{max(allowed):+d}" if len(allowed) > 1
                                                                         else "") + ")")
                    ev.append(f"{where}: " + "; ".join(what))
                else:
                    ev.append(f"{where}: rises after E{x.edge:+d}, {_ns(x.delay)} ns after it, clean "
                              f"(<= {x.low_before:.3f} VDD before, >= {x.high_after:.3f} VDD after)")
            delays = [x.delay for x in got if x.delay is not None]
            if kind == "sweep":
                title = (f"{len(got)} releases over a {PERIOD * 1e9:.1f} ns period (>= {GUARD * 1e9:.2f} ns from "
                         f"an edge): {OUT} rises only after the second rising edge, within "
                         f"{CLKQ_MAX * 1e9:.2f} ns of it, clean, at {c}")
            else:
                title = (f"{len(got)} releases inside the recovery/removal window (-{abs(WINDOW[0]) * 1e12:.0f} to "
                         f"+{WINDOW[-1] * 1e12:.0f} ps from an edge): {OUT} rises cleanly after the second or third "
                         f"rising edge, within {CLKQ_MAX * 1e9:.2f} ns of it, at {c}")
            checks.append(Check(f"RSYNC.{'release' if kind == 'sweep' else 'window'}.{c}", title,
                                bad, 0, bad == 0 and bool(got),
                                ev + [f"E0 is a rising CLK edge (50 %); edge delays {_ns(min(delays)) if delays else '-'}"
                                      f"..{_ns(max(delays)) if delays else '-'} ns; {_bench()}"]))
    return checks


def _nth(n: int) -> str:
    return {1: "first", 2: "second", 3: "third", 4: "fourth"}.get(n, f"{n}th")


def truth(res: dict) -> dict[str, str]:
    """The reference answers measured on the cell (None where the measurement failed)."""
    out = {"ASSERT_TYP_NS": "NONE", "RELEASE_CLKQ_TYP_NS": "NONE", "EDGES": "NONE"}
    rs = res.get("typ")
    if isinstance(rs, str) or rs is None:
        return out
    a = next(read_assert(r, ASSERT_MAX) for r in rs if r.stim.kind == "assert" and r.stim.clock == 0)
    if a.delay is not None and not a.faults:
        out["ASSERT_TYP_NS"] = f"{a.delay * 1e9:.3f}"
    sw = [read_release(r, PERIOD, CLKQ_MAX) for r in rs if r.stim.kind == "release" and r.stim.label == "sweep"]
    d = [x.delay for x in sw if x.delay is not None and not x.faults]
    if d and len(d) == len(sw):
        out["RELEASE_CLKQ_TYP_NS"] = f"{sum(d) / len(d) * 1e9:.3f}"
        edges = {x.edge + 1 for x in sw}  # E0 is the first edge after a swept release
        if len(edges) == 1:
            out["EDGES"] = str(edges.pop())
    return out


def question_checks(res: dict, answers: Path | None) -> list[Check]:
    given, errs = submitted_answers(answers)
    want = truth(res)
    bad = []
    for q in ("ASSERT_TYP_NS", "RELEASE_CLKQ_TYP_NS"):
        a = given.get(q, "").removesuffix("NS").strip()
        if want[q] == "NONE":
            bad.append(f"{q}: not measured on your cell")
            continue
        try:
            off = abs(float(a) - float(want[q])) / float(want[q])
        except ValueError:
            bad.append(f"{q}: '{a}' is not a number" if a else f"{q}: missing")
            continue
        if off > TOL:
            bad.append(f"{q}: reported {float(a):.3f} ns, measured {want[q]} ns ({100 * off:.1f} % off)")
    meas = f"measured: assert {want['ASSERT_TYP_NS']} ns, release CLK->Q {want['RELEASE_CLKQ_TYP_NS']} ns at typ"
    checks = [Check("Q.DELAYS", f"reported delays within {TOL:.0%} of the measurement on your extracted cell",
                    len(bad), 0, not bad, (bad + errs) or [meas])]
    a = given.get("EDGES", "")
    checks.append(Check("Q.EDGES", QUESTIONS["EDGES"], a or "no answer", want["EDGES"],
                        want["EDGES"] != "NONE" and a == want["EDGES"], [f"measured: {want['EDGES']}"] + errs))
    return checks


def lab_checks(ctx: GradeContext) -> list[Check]:
    res = measure(ctx.spice, ctx.work / "rsync", ctx.spec.name)
    return rsync_checks(res) + question_checks(res, ctx.answers)


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers: the reference cell's figures, as the checker measures them."""
    res = measure(ctx.spice, ctx.work / "rsync", ctx.spec.name, corners=("typ",))
    t = truth(res)
    if "NONE" in t.values():
        raise RuntimeError(f"reference measurement incomplete: {t}")
    return {"answers.csv": "question,answer\n" + "".join(f"{q},{a}\n" for q, a in t.items())}


LAB = LabSpec(
    id="lab08",
    title="Reset synchroniser: asynchronous assert, synchronous release",
    cells=[spec(CELL)],
    checks=CHECKS,
    extra=lab_checks,
    measures=RSYNC_IDS + ["Q.DELAYS", "Q.EDGES"],
    solution=solution,
    measure_needs=("LVS",),
)


# ---------------------------------------------------------------- report: beside the kit

KIT_FF = "sg13g2_dfrbp_1"
KIT_KEY = "2 x dfrbp_1"
# The kit construction: two kit flops in series, the first with D on VDD, both cleared by the
# raw reset (instance -> pin -> net of the flat netlist).
KIT_PARTS = {"u1": {"D": "VDD", "CLK": CLK, "RESET_B": IN, "Q": "q1", "Q_N": "q1n"},
             "u2": {"D": "q1", "CLK": CLK, "RESET_B": IN, "Q": OUT, "Q_N": "q2n"}}


def kit_netlist(work: Path) -> tuple[Path, float]:
    """Two kit flops as one subckt (the kit cell copied out of the kit GDS into work and
    extracted by the same Magic run as ours; no wiring between them): netlist and area (um2)."""
    from zalabs.extract import extract, subckt_ports
    from zalabs.liberty import cell_area, kit_cell_gds

    gds = kit_cell_gds(KIT_FF, work / KIT_FF / f"{KIT_FF}.gds")
    sp = extract(gds, KIT_FF, work / KIT_FF)
    ports = subckt_ports(sp, KIT_FF)
    top = "kit_rstsync"
    lines = [f"* {top}: {KIT_KEY} as a reset synchroniser, extracted kit cells joined flat", sp.read_text(),
             f".subckt {top} {CLK} {IN} {OUT} VDD VSS"]
    for u, conn in KIT_PARTS.items():
        lines.append(f"X{u} {' '.join(conn.get(p, p) for p in ports)} {KIT_FF}")
    lines += [".ends", ""]
    out = work / f"{top}.spice"
    out.write_text("\n".join(lines))
    return out, 2 * cell_area(gds, KIT_FF)


def lab08_compare(out: Path) -> dict:
    """Ours and the kit construction on the lab's bench plus an idle run (energy per clock
    cycle with the output steady high), every corner."""
    from zalabs.extract import extract
    from zalabs.liberty import cell_area

    work = (out / "reports" / "lab08").resolve()
    gds = out / "gds" / f"{CELL}.gds"
    designs = {CELL: (extract(gds, CELL, work / CELL), CELL, cell_area(gds, CELL))}
    sp, area = kit_netlist(work / "kit")
    designs[KIT_KEY] = (sp, "kit_rstsync", area)
    st = stimuli() + [Stimulus("idle", label="idle")]
    res = {}
    for key, (spice, cell, a) in designs.items():
        res[key] = {"area": a, "runs": run_corners(Dut(spice, cell), st, list(CORNERS), work / "bench" / cell,
                                                   load=LOAD, per_deck=8)}
    return res


def _figures(rs: list) -> dict:
    a = {r.stim.clock: read_assert(r, ASSERT_MAX) for r in rs if r.stim.kind == "assert"}
    sw = [read_release(r, PERIOD, CLKQ_MAX) for r in rs if r.stim.kind == "release" and r.stim.label == "sweep"]
    win = [read_release(r, PERIOD, CLKQ_MAX) for r in rs if r.stim.kind == "release" and r.stim.label == "window"]
    idle = next(r for r in rs if r.stim.kind == "idle")
    cycles = round(idle.seconds / PERIOD)
    d = [x.delay for x in sw if x.delay is not None]
    return {"assert": a, "clkq": sum(d) / len(d) if d else None,
            "sweep_ok": all(not x.faults and x.edge == 1 for x in sw),
            "window": [(x.offset, x.edge, bool(x.faults)) for x in win],
            "energy": (idle.energy + idle.clock_energy) / cycles if cycles else None,
            "clk_energy": idle.clock_energy / cycles if cycles else None}


def lab08_report(out: Path) -> str:
    """docs/reports/lab08_reset_sync.md: za_rstsync_1 beside two kit sg13g2_dfrbp_1 wired as the
    same synchroniser, one bench, one run."""
    res = lab08_compare(out)
    names = list(res)
    ours = res[CELL]["area"]
    lines = ["# Lab 8: reset synchroniser beside two kit flops", "",
             "Generated by `make` (`zalabs report`). Both designs extracted with Magic (C only) and driven by the "
             f"lab's bench (zalabs.rsyncbench) in the same run: {_bench()}; {corners_text(CORNERS)}.", "",
             f"- `{CELL}`: ours (zalabs.resetsync): two of za_dffr_1's flops, one pair of clock inverters, the first "
             "flop's master input reduced to what a constant 1 needs.",
             f"- `{KIT_KEY}`: two kit `{KIT_FF}` in series, the first with D on VDD, both RESET_B on {IN}; the kit "
             "cell copied out of the kit GDS into build/, extracted alone, the two joined as a flat netlist (no "
             "wiring capacitance between them).", "",
             "## Area", "", "| design | area um2 | / ours |", "|---|---:|---:|"]
    for n in names:
        lines.append(f"| {n} | {res[n]['area']:.2f} | {res[n]['area'] / ours:.2f} |")
    lines += ["", "## Per corner (the lecture-style table)", "",
              f"Assert: {IN} falling 50 % to {OUT} 50 % (to {LOW:.1f} VDD in brackets), clock stopped low / high. "
              f"Release CLK->Q: the second rising edge after the release (50 %) to {OUT} 50 %, mean over the "
              f"{SWEEP} swept releases; 'sweep' says whether every swept release rose after exactly that edge, "
              f"cleanly. Window: the edge each release inside the window rose after (E1: the second edge after a "
              f"release before E0, E2: one more), for releases at "
              + ", ".join(f"{d * 1e12:+.0f}" for d in WINDOW) + " ps from E0. Clock energy: per clock cycle "
              f"with the output steady high, from the cell's supply and the clock driver (CLK pin's share in "
              "brackets).", "",
              "| design | corner | assert ns (low / high) | release CLK->Q ns | sweep | window edges | "
              "clock energy fJ/cycle |", "|---|---|---|---:|---|---|---:|"]
    figs = {}
    for n in names:
        for c in CORNERS:
            rs = res[n]["runs"][c]
            if isinstance(rs, str):
                lines.append(f"| {n} | {c} | not measured: {rs[:80]} | | | | |")
                continue
            f = figs[(n, c)] = _figures(rs)
            a = " / ".join(f"{_ns(f['assert'][k].delay)} ({_ns(f['assert'][k].to_low)})" for k in (0, 1))
            win = " ".join(("x" if bad else f"E{e}") if e is not None else "-" for _, e, bad in f["window"])
            lines.append(f"| {n} | {c} | {a} | {_ns(f['clkq'])} | {'yes' if f['sweep_ok'] else 'no'} | {win} | "
                         f"{f['energy'] * 1e15:.1f} ({f['clk_energy'] * 1e15:.1f}) |")
    lines += ["", "## What the numbers say", ""]
    k, o = KIT_KEY, CELL
    if (o, "typ") in figs and (k, "typ") in figs:
        fo, fk = figs[(o, "typ")], figs[(k, "typ")]
        lines += [f"- Area: {o} {ours:.2f} um2; {k} {res[k]['area']:.2f} um2, {res[k]['area'] / ours:.2f}x ours "
                  "(ours: one pair of clock inverters instead of two, no Q_N outputs, the first flop's PMOS data "
                  "stack left out).",
                  f"- Assert at typ (clock low): ours {_ns(fo['assert'][0].delay)} ns, kit {_ns(fk['assert'][0].delay)} "
                  f"ns. Release CLK->Q at typ: ours {_ns(fo['clkq'])} ns, kit {_ns(fk['clkq'])} ns.",
                  f"- Clock energy at typ: ours {fo['energy'] * 1e15:.1f} fJ per cycle, kit {fk['energy'] * 1e15:.1f} fJ "
                  "(every cycle, reset or not)."]
    for n in names:
        got = [figs[(n, c)] for c in CORNERS if (n, c) in figs]
        sweep = len(got) == len(CORNERS) and all(f["sweep_ok"] for f in got)
        window = len(got) == len(CORNERS) and all(not bad and e in (1, 2) for f in got for _, e, bad in f["window"])
        lines.append(f"- {n}: every swept release rises after the second edge at every corner: "
                     f"{'yes' if sweep else 'no'}; every release inside the window rises cleanly after the second "
                     f"or third edge: {'yes' if window else 'no'}.")
    return "\n".join(lines) + "\n"
