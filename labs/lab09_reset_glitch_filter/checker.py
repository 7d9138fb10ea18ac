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
from dataclasses import dataclass
from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.extract import parse_netlist
from zalabs.labs import GradeContext, LabSpec
from zalabs.sim import corners_text
from zalabs.spec import number
from zalabs.pulsebench import (HIGH, LOW, SLEW, CornerWindow, Dut, Response, filter_window,
                               fmt_ns)

CELL = "za_rstfilt_1"
IN, OUT = "RESET_B_IN", "RESET_B_OUT"
# The stated window (specification.toml [lab_limits]; TASK.md, README and the Liberty note say
# the same): every low pulse up to BLOCK is ignored,
# every one from PASS on passes, at typ, slow and fast.
BLOCK = number("lab_limits", "lab09_block_ns") / 1e9
PASS = number("lab_limits", "lab09_pass_ns") / 1e9
LOAD = 5e-15               # on RESET_B_OUT: the library sign-off bench's load (a reset buffer's input)
LONG = 20e-9               # a long reset
BURST = 5                  # pulses of BLOCK, BLOCK apart
RELEASE_MAX = BLOCK        # the end of a reset is not delayed by more than the shortest ignored pulse
CORNERS = ("typ", "slow", "fast")
TOL_THRESHOLD = number("tolerances", "lab09_threshold")  # reported thresholds vs the measurement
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


# ---------------------------------------------------------------- report: beside the kit

KIT_DLY, KIT_OR, KIT_AND, KIT_FF = "sg13g2_dlygate4sd3_1", "sg13g2_or2_1", "sg13g2_and2_1", "sg13g2_dfrbp_1"
CLOCK = 1e-9               # the synchronous filter's clock period (1 GHz, stated in the report)
PHASES = 4                 # clock phases against the pulse start, evenly over one period
SYNC_HI = 3.2e-9           # the synchronous filter's threshold search: GRID[0] .. this
SYNC_ROUNDS = 6            # bisection rounds: (SYNC_HI - GRID[0]) / 2**6 = 48 ps
GRID = [round(0.1e-9 * k, 12) for k in range(1, 31)]  # 0.1 .. 3.0 ns, the sweep of every construction
# Kit constructions as flat netlists of extracted kit cells: instance -> (kit cell, pin -> net).
KIT_BUILDS = {
    "dlygate4sd3_1 + or2_1": ({"u1": (KIT_DLY, {"A": IN, "X": "d"}), "u2": (KIT_OR, {"A": IN, "B": "d", "X": OUT})},
                              None),
    "dlygate4sd3_1 + and2_1": ({"u1": (KIT_DLY, {"A": IN, "X": "d"}), "u2": (KIT_AND, {"A": IN, "B": "d", "X": OUT})},
                               None),
    "2 x dfrbp_1 + or2_1": ({"u1": (KIT_FF, {"D": IN, "CLK": "CLK", "RESET_B": "VDD", "Q": "q1", "Q_N": "q1n"}),
                            "u2": (KIT_FF, {"D": "q1", "CLK": "CLK", "RESET_B": "VDD", "Q": "q2", "Q_N": "q2n"}),
                            "u3": (KIT_OR, {"A": "q1", "B": "q2", "X": OUT})}, "CLK"),
}


def kit_netlist(key: str, work: Path) -> tuple[Path, float, str | None]:
    """A kit construction as one subckt of the extracted kit cells (each copied out of the kit GDS
    and extracted with the same Magic run as ours; no wiring between the cells): the netlist, the
    summed prBoundary area (um2) and its clock pin."""
    from zalabs.extract import extract, subckt_ports
    from zalabs.liberty import cell_area, kit_cell_gds

    parts, clock = KIT_BUILDS[key]
    texts, ports, area = {}, {}, 0.0
    for kit in sorted({c for c, _ in parts.values()}):
        gds = kit_cell_gds(kit, work / kit / f"{kit}.gds")
        sp = extract(gds, kit, work / kit)
        texts[kit], ports[kit] = sp.read_text(), subckt_ports(sp, kit)
    for kit, _ in parts.values():
        area += cell_area(work / kit / f"{kit}.gds", kit)
    top = "kit_" + "".join(ch if ch.isalnum() else "_" for ch in key)
    pins = [IN, OUT, "VDD", "VSS"] + ([clock] if clock else [])
    lines = [f"* {top}: {key}, extracted kit cells joined as a flat netlist"] + [texts[k] for k in sorted(texts)]
    lines.append(f".subckt {top} {' '.join(pins)}")
    for u, (kit, conn) in parts.items():
        lines.append(f"X{u} {' '.join(conn.get(p, p) for p in ports[kit])} {kit}")
    lines += [".ends", ""]
    out = work / f"{top}.spice"
    out.write_text("\n".join(lines))
    return out, area, clock


def _edges(grid: dict) -> tuple[float | None, float | None]:
    """(largest width up to which every GRID width is ignored, smallest width from which every
    wider one asserts) of an unclocked design; None where no grid width qualifies."""
    ignored = asserted = None
    for w in GRID:
        if not grid[(w, None)].blocked:
            break
        ignored = w
    for w in reversed(GRID):
        if grid[(w, None)].v_min > LOW:
            break
        asserted = w
    return ignored, asserted


def _joules(r: Response) -> float:
    return r.energy + r.clock_energy


@dataclass
class Comparison:
    """What the report shows: per design its area, and per corner the GRID sweep, the lab's
    window runs (unclocked designs) or the per-phase thresholds (the synchronous filter), and the
    runs the energies come from (quiet, glitch, reset, burst)."""
    areas: dict[str, float]
    grids: dict[str, dict[str, dict]]
    windows: dict[str, dict[str, CornerWindow]]
    phased: dict[str, dict[str, dict]]
    extras: dict[str, dict[str, dict[str, Response]]]
    idle: dict[str, dict[str, float]]    # W: DC leakage with the input high, or the clocked idle power


def _cell_of(key: str) -> str:
    return "kit_" + "".join(ch if ch.isalnum() else "_" for ch in key)


def lab09_compare(out: Path) -> Comparison:
    """Measure za_rstfilt_1 and the kit constructions with one bench (designs in parallel,
    each ngspice in a simulator slot)."""
    from concurrent.futures import ThreadPoolExecutor
    from zalabs.extract import extract
    from zalabs.liberty import cell_area
    from zalabs.pulsebench import Stimulus, burst, phase_thresholds, sweep
    from zalabs.sim import measure_leakage

    work = (out / "reports" / "lab09").resolve()
    designs: dict[str, tuple[Path, float, str | None]] = {
        CELL: (extract(out / "gds" / f"{CELL}.gds", CELL, work / CELL), cell_area(out / "gds" / f"{CELL}.gds", CELL),
               None)}
    for key in KIT_BUILDS:
        designs[key] = kit_netlist(key, work / "kit")
    cmp = Comparison({k: v[1] for k, v in designs.items()}, {}, {}, {}, {}, {})

    def one(name):
        spice, _, clock = designs[name]
        cell = CELL if name == CELL else _cell_of(name)
        sw = work / "sweep" / cell
        if not clock:
            win = measure(spice, work / "window" / cell, cell)
            cmp.windows[name] = win
            cmp.extras[name] = {c: {"quiet": w.responses["quiet"], "glitch": w.responses["block4"],
                                    "reset": w.responses["long"], "burst": w.responses["burst"]}
                                for c, w in win.items() if not w.error}
            cmp.grids[name] = sweep(Dut(spice, cell, IN, OUT), list(CORNERS), GRID, sw, load=LOAD)
            cmp.idle[name] = {c: measure_leakage(spice, cell, [IN], [{IN: 1}], c, work_dir=work / "leak" / cell)[0]
                              for c in CORNERS}
            return
        # clocked: the threshold at each phase by bisection; the energy runs at phase 0
        dut = Dut(spice, cell, IN, OUT, clock=clock, period=CLOCK, settle=4 * CLOCK)
        cmp.phased[name] = phase_thresholds(dut, list(CORNERS), [CLOCK * k / PHASES for k in range(PHASES)],
                                            GRID[0], SYNC_HI, sw, load=LOAD, rounds=SYNC_ROUNDS)
        ex = {"quiet": Stimulus((), 0.0, "no pulse"), "glitch": Stimulus(((0.0, BLOCK),), 0.0),
              "reset": Stimulus(((0.0, LONG),), 0.0), "burst": Stimulus(burst(BLOCK, BLOCK, BURST).lows, 0.0)}
        cmp.extras[name] = sweep(dut, list(CORNERS), [], sw, load=LOAD, phases=[0.0], extra=ex, per_deck=1)
        cmp.idle[name] = {c: _joules(cmp.extras[name][c]["quiet"]) / cmp.extras[name][c]["quiet"].seconds
                          for c in CORNERS}

    with ThreadPoolExecutor(len(designs)) as pool:
        list(pool.map(one, designs))
    return cmp


def _summary_lines(cmp: Comparison, held_all: dict[str, bool]) -> list[str]:
    """The comparison in a few sentences, every number read from the measurement."""
    names = list(cmp.areas)
    dly, sync = names[1], names[-1]

    def spread(name):
        t = {c: cmp.windows[name][c].threshold for c in ("slow", "fast")}
        return t["slow"] / t["fast"] if all(t.values()) else None

    def idle(name, c="typ"):
        return cmp.idle[name][c]

    bursts = [n for n in names if all(cmp.extras[n][c]["burst"].blocked for c in CORNERS)]
    by_phase = [v for v in cmp.phased[sync]["typ"].values() if v is not None]
    out = [f"- Area: {CELL} {cmp.areas[CELL]:.2f} um2; {dly} {cmp.areas[dly] / cmp.areas[CELL]:.1f}x that, "
           f"{sync} {cmp.areas[sync] / cmp.areas[CELL]:.1f}x (and a clock).",
           "- The window held at typ, slow and fast by: " + (", ".join(n for n in names if held_all[n]) or "none")
           + f". Threshold slow / fast: {CELL} {spread(CELL):.2f}, {dly} {spread(dly):.2f} (a current into a "
           "capacitance and a delay chain move alike with mobility, threshold voltage and VDD)."]
    if by_phase:
        out.append(f"- {sync}: its threshold depends on the pulse's phase against the clock "
                   f"({min(by_phase) * 1e9:.2f} to "
                   f"{max(by_phase) * 1e9:.2f} ns at typ), and a long reset asserts "
                   f"{fmt_ns(cmp.extras[sync]['typ']['reset'].t_assert)} after the input fell (ours "
                   f"{fmt_ns(cmp.extras[CELL]['typ']['reset'].t_assert)}), its release "
                   f"{fmt_ns(cmp.extras[sync]['typ']['reset'].t_release)} late (ours "
                   f"{fmt_ns(cmp.extras[CELL]['typ']['reset'].t_release)}).")
    out += [f"- A burst of {BURST} x {BLOCK * 1e9:.2f} ns pulses is ignored at every corner by: "
            + (", ".join(bursts) or "none") + ". An OR of the input with its delayed copy, and a sampler, "
            "see the pulses of a burst overlap; ours empties its node in every gap.",
            f"- Idle at typ: {CELL} {idle(CELL) * 1e9:.2f} nW (leakage), {sync} {idle(sync) * 1e6:.1f} uW "
            "(its clock, every cycle, whether a reset comes or not)."]
    return out


def lab09_report(out: Path) -> str:
    """docs/reports/lab09_reset_glitch_filter.md: za_rstfilt_1 beside the kit's nearest
    constructions - a delay gate with an OR2 (and with an AND2, the pairing that comes to mind first) and a
    two-flop synchronous filter at 1 GHz - with one bench in one run: area, window per corner,
    bursts, release, energy."""
    return comparison_text(lab09_compare(out))


def comparison_text(cmp: Comparison) -> str:
    windows, phased = cmp.windows, cmp.phased
    names = list(cmp.areas)
    lines = ["# Lab 9: reset glitch filter beside the kit's constructions", "",
             "Generated by `make` (`zalabs report`). Every design is extracted with Magic (C only) and driven by "
             f"the same ngspice bench in the same run: low pulses on {IN} (linear edges, 20-80 % "
             f"{SLEW * 1e9:.4f} ns, width 50 % to 50 %), {LOAD * 1e15:.0f} fF on {OUT}, PSP models; "
             f"{corners_text(CORNERS)}. The lab's stated window: "
             f"low pulses up to {BLOCK * 1e9:.2f} ns ignored, from {PASS * 1e9:.2f} ns passed, at every corner.", "",
             f"- `{CELL}`: ours (zalabs.filters): a weak long-channel PMOS charges a long NMOS capacitor while "
             f"{IN} is low, a strong NMOS empties it when {IN} rises, an output inverter; five transistors, no clock.",
             f"- `{KIT_DLY}` + `{KIT_OR}`: {OUT} = {IN} | delay({IN}), the nearest kit construction of the same "
             "function (the output falls only when the input has been low longer than the delay gate's delay).",
             f"- `{KIT_DLY}` + `{KIT_AND}`: {IN} & delay({IN}), the pairing that comes to mind first. On an active-low "
             "reset it is the opposite filter: it asserts at once and delays the release, so it ignores short *high* "
             "pulses during a reset and no low pulse at all (rows below).",
             f"- 2 x `{KIT_FF}` + `{KIT_OR}`: a synchronous filter at a {1e-9 / CLOCK:.0f} GHz clock "
             f"({CLOCK * 1e9:.1f} ns period): {IN} sampled by two flops in series, {OUT} = q1 | q2 asserts when two "
             f"consecutive samples are low; measured at {PHASES} clock phases against the pulse start, "
             "the window is the one that holds at every phase. Its flops' RESET_B is tied high.",
             "- Kit cells: copied out of the kit GDS into build/, extracted alone and joined as a flat netlist "
             "(no wiring capacitance between them).", "",
             "## Area", "", "| design | cells | area um2 | / ours |", "|---|---|---:|---:|"]
    for name in names:
        parts = KIT_BUILDS[name][0] if name in KIT_BUILDS else {"": (CELL, {})}
        a = cmp.areas[name]
        lines.append(f"| {name} | {', '.join(c for c, _ in parts.values())} | {a:.2f} | {a / cmp.areas[CELL]:.2f} |")

    lines += ["", "## Filter window per corner (the lecture-style table)", "",
              f"Unclocked designs: ignored up to = the widest pulse of a sweep ({GRID[0] * 1e9:.1f} to "
              f"{GRID[-1] * 1e9:.1f} ns, 0.1 ns steps) up to which every pulse leaves {OUT} at or above "
              f"{HIGH:.1f} VDD; "
              f"asserted from = the narrowest width from which every wider pulse takes {OUT} to {LOW:.1f} VDD; "
              f"threshold = the narrowest pulse taking {OUT} to 50 % VDD (the lab's search); window held = the "
              f"lab's FILT.block and FILT.pass checks ({BLOCK * 1e9:.2f} / {PASS * 1e9:.2f} ns) on the design. "
              f"Synchronous filter: its threshold at each of {PHASES} clock phases (bisection to "
              f"{(SYNC_HI - GRID[0]) / 2 ** SYNC_ROUNDS * 1e12:.0f} ps; its output is a flop's, it asserts fully "
              "or not at all); "
              "ignored up to = the narrowest of them, asserted from = the widest, window held = both inside the "
              "lab's window.", "",
              "| design | corner | ignored up to ns | asserted from ns | threshold ns | window held |",
              "|---|---|---:|---:|---:|---|"]
    held_all: dict[str, bool] = {}
    for name in names:
        if name in windows:
            verdict = {c.id: c for c in window_checks(windows[name])}
        held_all[name] = True
        for c in CORNERS:
            if name in phased:
                thr = [v for v in phased[name][c].values() if v is not None]
                ign = min(thr) if len(thr) == PHASES else None
                asr = max(thr) if len(thr) == PHASES else None
                held = "yes" if ign is not None and ign > BLOCK and asr < PASS else "no"
                held_all[name] = held_all[name] and held == "yes"
                lines.append(f"| {name} | {c} | {fmt_ns(ign, '-').replace(' ns', '')} | "
                             f"{fmt_ns(asr, '-').replace(' ns', '')} | by phase: "
                             + " ".join(fmt_ns(v, "-").replace(" ns", "") for v in phased[name][c].values())
                             + f" | {held} |")
                continue
            ign, asr = _edges(cmp.grids[name][c])
            bad = [i.split(".")[1] for i in (f"FILT.block.{c}", f"FILT.pass.{c}") if not verdict[i].passed]
            held = "yes" if not bad else "no (" + ", ".join(bad) + ")"
            held_all[name] = held_all[name] and not bad
            thr = fmt_ns(windows[name][c].threshold, windows[name][c].threshold_note).replace(" ns", "")
            lines.append(f"| {name} | {c} | {'-' if ign is None else f'{ign * 1e9:.1f}'} | "
                         f"{'-' if asr is None else f'{asr * 1e9:.1f}'} | {thr} | {held} |")

    lines += ["", "## Bursts, assertion and release (typ, slow, fast)", "",
              f"Burst: {BURST} pulses of {BLOCK * 1e9:.2f} ns, {BLOCK * 1e9:.2f} ns apart: the lowest {OUT} "
              "(fraction of "
              f"VDD). Assert: input 50 % to {OUT} at {LOW:.1f} VDD in a {LONG * 1e9:.0f} ns reset. Release: input 50 % "
              f"to {OUT} at {HIGH:.1f} VDD after it (clock phase 0 for the synchronous filter).", "",
              "| design | burst lowest typ / slow / fast | assert ns typ / slow / fast | "
              "release ns typ / slow / fast |",
              "|---|---|---|---|"]
    for name in names:
        grid = cmp.extras[name]
        burst_lo = " / ".join("%.2f" % grid[c]["burst"].v_min for c in CORNERS)
        asserts = " / ".join(fmt_ns(grid[c]["reset"].t_assert, "-").replace(" ns", "") for c in CORNERS)
        releases = " / ".join(fmt_ns(grid[c]["reset"].t_release, "-").replace(" ns", "") for c in CORNERS)
        lines.append(f"| {name} | {burst_lo} | {asserts} | {releases} |")

    lines += ["", "## Energy", "",
              f"From each design's own supply (and, for the synchronous filter, what a CMOS driver spends on its "
              "clock pin), each run counted from the end of its settling time (the flops have left their "
              f"operating point's state; whole clock periods): per {LONG * 1e9:.0f} ns reset and per ignored "
              f"{BLOCK * 1e9:.2f} ns glitch, the energy above the idle power over the same time; idle: the DC "
              "leakage with the input high for the unclocked designs, the run without a pulse divided by its "
              "length (its clock) for the synchronous one.", "",
              "| design | corner | reset fJ | ignored glitch fJ | idle power nW |", "|---|---|---:|---:|---:|"]
    for name in names:
        for c in CORNERS:
            g = cmp.extras[name][c]
            # the runs differ in length: each run less the idle power over its own length
            p_idle = cmp.idle[name][c]
            reset = _joules(g["reset"]) - p_idle * g["reset"].seconds
            glitch = _joules(g["glitch"]) - p_idle * g["glitch"].seconds
            idle = f"{p_idle * 1e9:.3g}" if p_idle < 1e-6 else f"{p_idle * 1e9:.0f}"
            lines.append(f"| {name} | {c} | {reset * 1e15:.1f} | {glitch * 1e15:.2f} | {idle} |")
    lines += ["", "## What the numbers say", ""] + _summary_lines(cmp, held_all)
    return "\n".join(lines) + "\n"
