"""Lab 9 checker: a reset glitch filter (za_rstfilt_1: RESET_B_IN -> RESET_B_OUT) from static CMOS.

The student sizes the filter (their schematic, --cdl, is what LVS compares the layout with).
On the extracted cell the checker finds, at typ, slow and fast, the narrowest low pulse that
takes the output to half VDD (the threshold), and grades the stated window: pulses up to
BLOCK are ignored (the output never leaves its high level), pulses from PASS on come through as
one clean low pulse; a long reset asserts and holds, its release is prompt, and neither a burst
of short pulses nor anything else makes the output glitch. The extracted transistors must form
static CMOS stages (CMOS.static): complementary networks, no ratioed or floating output.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.extract import parse_netlist
from zalabs.labs import GradeContext, LabSpec
from zalabs.pulsebench import (HIGH, LOW, SLEW, CornerWindow, Dut, Response, filter_window,
                               fmt_ns)

CELL = "za_rstfilt_1"
IN, OUT = "RESET_B_IN", "RESET_B_OUT"
# The stated window (TASK.md, README, Liberty note): every low pulse up to BLOCK is ignored,
# every one from PASS on passes, at typ, slow and fast.
BLOCK = 0.40e-9
PASS = 1.80e-9
LOAD = 5e-15               # on RESET_B_OUT: the library sign-off bench's load (a reset buffer's input)
LONG = 20e-9               # a long reset
BURST = 5                  # pulses of BLOCK, BLOCK apart
RELEASE_MAX = BLOCK        # the end of a reset is not delayed by more than the shortest ignored pulse
CORNERS = ("typ", "slow", "fast")
TOL_THRESHOLD = 0.10       # reported thresholds within 10 % of the measurement
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RAILS = ("VDD", "VSS")
MAX_STAGE_INPUTS = 8       # a stage is evaluated for every input vector

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "CMOS", "FILT"]
FILT_IDS = ([f"FILT.block.{c}" for c in CORNERS] + [f"FILT.pass.{c}" for c in CORNERS]
            + ["FILT.assert", "FILT.release", "FILT.glitch"])
QUESTIONS = {
    **{f"THRESHOLD_{c.upper()}_NS": f"your cell's threshold at {c} in ns (the narrowest low pulse that "
       "takes RESET_B_OUT to 50 % VDD)" for c in CORNERS},
    "SHORTEST": "the corner with the shortest threshold: TYP, SLOW or FAST",
}


# ---------------------------------------------------------------- the measurement

def measure(spice: Path, work: Path, cell: str = CELL, corners=CORNERS) -> dict[str, CornerWindow]:
    """The window measurement of an extracted filter at each corner (one pool, 2 decks each)."""
    return filter_window(Dut(spice, cell, IN, OUT), list(corners), work, block=BLOCK, passed=PASS,
                         load=LOAD, long=LONG, burst_n=BURST)


def _bench() -> str:
    return (f"input 20-80 % {SLEW * 1e9:.4f} ns, width 50 % to 50 %, {LOAD * 1e15:.0f} fF on {OUT}; "
            "extracted C-only, ngspice")


def _levels(rs: list[Response]) -> str:
    return ", ".join(f"{r.stim.lows[0][1] * 1e9:.2f} ns: {r.v_min:.3f}" for r in rs)


def window_checks(res: dict[str, CornerWindow]) -> list[Check]:
    checks: list[Check] = []
    for c, cw in res.items():
        if cw.error:
            for kind in ("block", "pass"):
                checks.append(Check(f"FILT.{kind}.{c}", f"window at {c}", "not measured", "measured",
                                    False, [cw.error]))
            continue
        thr = fmt_ns(cw.threshold, cw.threshold_note)
        thr_ev = (f"threshold at {c} (narrowest low pulse taking {OUT} to 50 % VDD): {thr}; "
                  f"{_bench()}")
        blk = [cw.responses[f"block{k}"] for k in (1, 2, 3, 4)]
        above = cw.threshold_note.startswith("above")
        ok = all(r.blocked for r in blk) and (above or (cw.threshold is not None and cw.threshold > BLOCK))
        checks.append(Check(
            f"FILT.block.{c}", f"low pulses up to {BLOCK * 1e9:.2f} ns ignored at {c}: {OUT} stays >= "
            f"{HIGH:.1f} VDD", thr, f"> {BLOCK * 1e9:.3f} ns", ok,
            [thr_ev, f"lowest {OUT} (fraction of VDD) after a pulse of {_levels(blk)}"]))
        pas = [cw.responses[f"pass{k}"] for k in (1, 2, 3)]
        ev = [thr_ev]
        for r in pas:
            w = r.stim.lows[0][1] * 1e9
            if r.clean_pass:
                ev.append(f"{w:.2f} ns: {OUT} at {LOW:.1f} VDD {fmt_ns(r.t_assert)} after the input fell, back "
                          f"to {HIGH:.1f} VDD {fmt_ns(r.t_release)} after it rose")
            else:
                ev.append(f"{w:.2f} ns: not passed whole: {LOW:.1f} VDD "
                          f"{fmt_ns(r.t_assert, 'never reached')} after the input fell (limit: before it rises), "
                          f"lowest {r.v_min:.3f} VDD, {r.crossings} crossings of 50 %, at the end {r.v_end:.3f} VDD")
        below = cw.threshold_note.startswith("below")
        ok = all(r.clean_pass for r in pas) and (below or (cw.threshold is not None and cw.threshold < PASS))
        checks.append(Check(
            f"FILT.pass.{c}", f"low pulses from {PASS * 1e9:.2f} ns passed at {c}: {OUT} asserts before the input "
            "rises, one clean low pulse",
            thr, f"< {PASS * 1e9:.3f} ns", ok, ev))
    good = {c: cw for c, cw in res.items() if not cw.error}
    bad_corners = [f"{c}: {cw.error}" for c, cw in res.items() if cw.error]

    # A long reset asserts and holds: over the second half of it (long after any filter has
    # asserted) the output stays low - no output stuck high, none that drifts back up.
    ev, worst, ok = [], 0.0, not bad_corners
    for c, cw in good.items():
        r = cw.responses["long"]
        late = r.v_max_late if r.v_max_late is not None else 1.0
        worst = max(worst, late)
        ok = ok and r.t_assert is not None and late <= LOW
        ev.append(f"{c}: " + (f"{LOW:.1f} VDD {fmt_ns(r.t_assert)} after the input fell" if r.t_assert is not None
                              else f"never at {LOW:.1f} VDD (lowest {r.v_min:.3f} VDD): stuck high")
                  + f"; highest over the reset's second half {late:.3f} VDD")
    checks.append(Check("FILT.assert", f"a {LONG * 1e9:.0f} ns reset asserts and holds: {OUT} <= {LOW:.1f} VDD "
                        "over its second half, every corner", round(worst, 3) if good else "not measured",
                        f"<= {LOW:.1f} VDD", ok, ev + bad_corners))

    # The end of a reset: prompt.
    ev, worst, ok = [], 0.0, not bad_corners
    for c, cw in good.items():
        r = cw.responses["long"]
        if r.t_release is None:
            ok = False
            ev.append(f"{c}: {OUT} does not return to {HIGH:.1f} VDD after the reset")
            continue
        worst = max(worst, r.t_release)
        ok = ok and r.t_release <= RELEASE_MAX
        ev.append(f"{c}: {HIGH:.1f} VDD {fmt_ns(r.t_release)} after the input rose (50 %)")
    checks.append(Check("FILT.release", f"release after a reset within {RELEASE_MAX * 1e9:.2f} ns, every corner",
                        round(worst * 1e9, 3) if good else "not measured", f"<= {RELEASE_MAX * 1e9:.3f} ns",
                        ok, ev + bad_corners))

    # Glitches: a burst of ignored pulses, a pulse that comes through more than once, a long reset
    # that bounces, an output that moves with no pulse at all.
    found = []
    for c, cw in good.items():
        b = cw.responses["burst"]
        # a burst counts where the single pulse was ignored (else FILT.block already failed)
        if not b.blocked and cw.responses["block4"].blocked:
            found.append(f"{c}: {b.stim.label}: {OUT} dips to {b.v_min:.3f} VDD (one such pulse alone: "
                         f"{cw.responses['block4'].v_min:.3f} VDD)")
        for k in ("pass1", "pass2", "pass3", "long"):
            r = cw.responses[k]
            if r.crossings > 2:
                found.append(f"{c}: {r.stim.label} low: {OUT} crosses 50 % {r.crossings} times (one pulse "
                             "crosses twice)")
        q = cw.responses["quiet"]
        if not q.blocked:
            found.append(f"{c}: no input pulse, yet {OUT} dips to {q.v_min:.3f} VDD")
    ev = found or [f"every corner: a burst of {BURST} x {BLOCK * 1e9:.2f} ns low pulses {BLOCK * 1e9:.2f} ns apart "
                   f"leaves {OUT} >= {HIGH:.1f} VDD (lowest " + ", ".join(
                       f"{c} {cw.responses['burst'].v_min:.3f}" for c, cw in good.items()) + "); each passed "
                   "pulse and the long reset cross 50 % once each way; no pulse, no movement"]
    checks.append(Check("FILT.glitch", f"no glitch on {OUT}: bursts ignored, one clean edge each way",
                        len(found) if good else "not measured", 0, not found and not bad_corners,
                        ev + bad_corners))
    return checks


def _thresholds(res: dict[str, CornerWindow]) -> dict[str, float | None]:
    return {c: cw.threshold for c, cw in res.items()}


def _truth(res: dict[str, CornerWindow]) -> dict[str, str]:
    thr = _thresholds(res)
    ans = {f"THRESHOLD_{c.upper()}_NS": (f"{v * 1e9:.3f}" if v is not None else "NONE") for c, v in thr.items()}
    known = {c: v for c, v in thr.items() if v is not None}
    ans["SHORTEST"] = min(known, key=known.get).upper() if known else "NONE"
    return ans


def question_checks(res: dict[str, CornerWindow], answers: Path | None) -> list[Check]:
    given, errs = submitted_answers(answers)
    truth = _truth(res)
    bad = []
    for c in CORNERS:
        q = f"THRESHOLD_{c.upper()}_NS"
        want, a = truth[q], given.get(q, "").removesuffix("NS").strip()
        if want == "NONE":
            bad.append(f"{q}: the checker found no threshold at {c}")
            continue
        try:
            off = abs(float(a) - float(want)) / float(want)
        except ValueError:
            bad.append(f"{q}: '{a}' is not a number" if a else f"{q}: missing")
            continue
        if off > TOL_THRESHOLD:
            bad.append(f"{q}: reported {float(a):.3f} ns, measured {want} ns ({100 * off:.1f} % off)")
    meas = "measured: " + ", ".join(f"{c} {truth[f'THRESHOLD_{c.upper()}_NS']} ns" for c in CORNERS)
    checks = [Check("Q.THRESHOLD", f"reported thresholds within {TOL_THRESHOLD:.0%} of the measurement on "
                    "your extracted cell", len(bad), 0, not bad, (bad + errs) or [meas])]
    a = given.get("SHORTEST", "")
    checks.append(Check("Q.SHORTEST", QUESTIONS["SHORTEST"], a or "no answer", truth["SHORTEST"],
                        a == truth["SHORTEST"], [meas] + errs))
    return checks


def filter_checks(ctx: GradeContext) -> list[Check]:
    res = measure(ctx.spice, ctx.work / "pulse", ctx.spec.name)
    return window_checks(res) + question_checks(res, ctx.answers)


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers: the reference cell's thresholds, as the checker measures them."""
    res = measure(ctx.spice, ctx.work / "pulse", ctx.spec.name)
    truth = _truth(res)
    if "NONE" in truth.values():
        raise RuntimeError("reference measurement incomplete")
    return {"answers.csv": "question,answer\n" + "".join(f"{q},{a}\n" for q, a in truth.items())}


# ---------------------------------------------------------------- static CMOS, from the extraction

def _other_devices(spice: Path, cell: str) -> list[str]:
    """Device lines of the cell that are not MOS (resistors, diodes, ...): names and kinds."""
    out, inside = [], False
    for line in Path(spice).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        k = tok[0].lower()
        if k == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif k == ".ends":
            inside = False
        elif inside and k[0] in "rdqlbjkv":
            out.append(f"{tok[0]} ({line.strip()[:60]})")
    return out


def static_cmos(devices, ports: list[str]) -> tuple[list[str], list[str]]:
    """(faults, description) of the extracted transistors as static CMOS stages.

    A MOS with source = drain is a capacitor and no switch. A stage is a channel-connected
    component (rails excluded); its outputs are its nets that drive a gate or leave the cell.
    For every vector of the stage's gate inputs, each output must conduct to exactly one rail
    through the devices that are on (NMOS with gate 1, PMOS with gate 0; a gate on a rail is a
    constant), and VDD never to VSS: no ratioed (fighting) and no floating (dynamic) output."""
    faults, desc = [], []
    mos = [d for d in devices if d.model in (NMOS, PMOS)]
    for d in devices:
        if d.model not in (NMOS, PMOS):
            faults.append(f"{d.name}: model {d.model} (this lab takes sg13_lv_nmos and sg13_lv_pmos only)")
    for d in mos:
        want = "VSS" if d.model == NMOS else "VDD"
        if len(d.nets) < 4 or d.nets[3] != want:
            faults.append(f"{d.name}: {d.model} with its bulk on {d.nets[3] if len(d.nets) > 3 else '?'} "
                          f"(the template ties it to {want})")
    caps = [d for d in mos if d.nets[0] == d.nets[2]]
    sw = [d for d in mos if d.nets[0] != d.nets[2]]
    names = _names(sw, ports)
    for d in caps:
        desc.append(f"capacitor {d.name}: {d.model} W {d.w * 1e6:.2f} L {d.l * 1e6:.2f} um, gate "
                    f"{names.get(d.nets[1], d.nets[1])}, channel {names.get(d.nets[0], d.nets[0])}")
    parent: dict[str, str] = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for d in sw:
        ends = [n for n in (d.nets[0], d.nets[2]) if n not in RAILS]
        for n in ends:
            find(n)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    stages: dict[str, list] = {}
    for d in sw:
        ends = [n for n in (d.nets[0], d.nets[2]) if n not in RAILS]
        if not ends:
            faults.append(f"{d.name}: from rail to rail ({d.nets[0]}, {d.nets[2]})")
            continue
        stages.setdefault(find(ends[0]), []).append(d)
    gates = {d.nets[1] for d in mos}
    for k, devs in enumerate(stages.values(), start=1):
        nets = {n for d in devs for n in (d.nets[0], d.nets[2]) if n not in RAILS}
        ins = sorted({d.nets[1] for d in devs} - set(RAILS))
        outs = sorted(n for n in nets if n in gates or n in ports)
        label = (f"stage {k}: {', '.join(names.get(n, n) for n in ins)} -> "
                 f"{', '.join(names.get(n, n) for n in outs) or 'nothing'} "
                 f"({sum(d.model == NMOS for d in devs)} NMOS, {sum(d.model == PMOS for d in devs)} PMOS)")
        own = [n for n in ins if n in nets]
        if own:
            faults.append(f"{label}: gate on its own channel net {', '.join(names.get(n, n) for n in own)} "
                          "(feedback inside a stage is not static CMOS)")
            continue
        if len(ins) > MAX_STAGE_INPUTS:
            faults.append(f"{label}: {len(ins)} inputs, more than {MAX_STAGE_INPUTS} to evaluate")
            continue
        bad = _evaluate(devs, ins, outs)
        if bad:
            faults.append(f"{label}: {bad}")
        else:
            desc.append(f"{label}: complementary")
    return faults, desc


def _evaluate(devs, ins: list[str], outs: list[str]) -> str:
    """'' when every output is driven by exactly one rail for every input vector, else why not."""
    for vec in itertools.product((0, 1), repeat=len(ins)):
        val = dict(zip(ins, vec))
        val.update(VDD=1, VSS=0)
        parent: dict[str, str] = {}

        def find(n):
            while parent.setdefault(n, n) != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for d in devs:
            g = val.get(d.nets[1])
            if (d.model == NMOS and g == 1) or (d.model == PMOS and g == 0):
                parent[find(d.nets[0])] = find(d.nets[2])
        v = " ".join(f"{n}={b}" for n, b in zip(ins, vec))
        if find("VDD") == find("VSS"):
            return f"VDD and VSS both conduct for [{v}] (ratioed, not static CMOS)"
        for o in outs:
            up, down = find(o) == find("VDD"), find(o) == find("VSS")
            if not (up or down):
                return f"{o} floats for [{v}] (dynamic, not static CMOS)"
    return ""


def _names(devs, ports: list[str]) -> dict[str, str]:
    """Magic's internal net names (a_66_96#) as n1, n2 ... in the order devices use them."""
    out, k = {}, 0
    for d in devs:
        for n in (d.nets[0], d.nets[2], d.nets[1]):
            if n not in ports and n not in RAILS and n not in out:
                k += 1
                out[n] = f"n{k}"
    return out


def structure(ctx: GradeContext) -> list[Check]:
    nl = parse_netlist(ctx.spice, ctx.spec.name)
    faults, desc = static_cmos(nl.devices, nl.ports)
    faults = [f"{d}: not a MOS (this lab takes sg13_lv_nmos and sg13_lv_pmos only)"
              for d in _other_devices(ctx.spice, ctx.spec.name)] + faults
    return [Check("CMOS.static", "the extracted transistors form static CMOS stages (complementary networks; "
                  "MOS capacitors allowed)", len(faults), 0, not faults, faults + desc)]


LAB = LabSpec(
    id="lab09",
    title="Reset glitch filter: a window that holds at typ, slow and fast",
    cells=[spec(CELL)],
    checks=CHECKS,
    structure=structure,
    extra=filter_checks,
    measures=FILT_IDS + ["Q.THRESHOLD", "Q.SHORTEST"],
    solution=solution,
)
