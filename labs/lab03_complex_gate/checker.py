"""Lab 3 checker: OUT = !(D + A.(B + C)) sized shortest-path-first (SPF) or worst-path-first (WPF).

The scheme a cell must follow is declared by its top-cell name (za_aoi_spf_1 / za_aoi_wpf_1).
The checker reads the pull-up and pull-down from the LVS-extracted layout netlist (topology,
not label positions), names the scheme the PMOS width ratios follow, and measures every
single-input transition that toggles Y on the extracted cell beside our reference of the same
scheme (the bounds) and of the other scheme (the lecture's comparison), all in one ngspice pool.
"""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from zalabs.catalogue import cell as library_cell, spec
from zalabs.cells import aoi
from zalabs.checks.report import Check
from zalabs.delay import Transition, input_cap, read_answers
from zalabs.extract import extract, parse_devices, parse_netlist
from zalabs.labs import GradeContext, LabSpec
from zalabs.sim import DelayJob, DelayRequest, check_function, corners_text, measure_many
from zalabs.spec import number
from zalabs.tech import layer

from .reference import UNITS_P, widths

SCHEME = {"za_aoi_spf_1": "SPF", "za_aoi_wpf_1": "WPF"}  # the top-cell name declares the scheme
CELL_OF = {s: n for n, s in SCHEME.items()}
INPUTS = ["A", "B", "C", "D"]
SLEW = 0.0966e-9                  # input 20-80 % time: a kit Liberty index point
LOAD = ("23.4f", 23.4e-15)        # one load on Y: a kit Liberty index point (0.0234 pF)
CORNERS = ["typ", "slow"]
WIDTH_TOL = number("tolerances", "lab03_width_um")       # um: one step of the manufacturing grid
DELAY_BOUND = number("tolerances", "lab03_delay_bound")  # worst/best delays above our reference's
AREA_BOUND = number("tolerances", "lab03_area_bound")    # total gate area above our reference's
PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "DLY"]


def logic(v: dict[str, int]) -> int:
    """Y = !(D + A.(B + C)), as the lab's Verilog model."""
    return int(not (v["D"] or (v["A"] and (v["B"] or v["C"]))))


def toggling_transitions() -> list[Transition]:
    """Every single-input transition (both directions) with the other inputs held at every
    value for which the output toggles."""
    out = []
    for pin in INPUTS:
        others = [p for p in INPUTS if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            held = dict(zip(others, vals))
            if logic({**held, pin: 0}) == logic({**held, pin: 1}):
                continue
            for rise in (True, False):
                tag = "".join(f"{k}{v}" for k, v in held.items())
                y_rise = logic({**held, pin: int(rise)}) == 1
                label = (f"{pin}={'0->1' if rise else '1->0'}, "
                         + " ".join(f"{k}={v}" for k, v in held.items()) + f": Y {'rises' if y_rise else 'falls'}")
                out.append(Transition(f"{pin}{'r' if rise else 'f'}_{tag}", label, (pin,), rise, held))
    return out


TRANSITIONS = toggling_transitions()


def y_rises(t: Transition) -> bool:
    return logic({**t.held, t.switching[0]: int(t.input_rise)}) == 1


# ---------------------------------------------------------------- transistor structure

@dataclass(frozen=True)
class Fet:
    model: str
    gate: str
    ends: frozenset      # the two channel terminals' nets
    w: float             # um (parallel fingers combined)
    l: float             # um


def fets_from_lvs(devices) -> list[Fet]:
    return [Fet(d.model, d.terminals.get("G", ""), frozenset((d.terminals.get("S", ""), d.terminals.get("D", ""))),
                d.w or 0.0, d.params.get("L", 0.0)) for d in devices]


def fets_from_spice(spice: Path, cell: str) -> list[Fet]:
    """Magic's devices, parallel fingers (same gate and channel nets) combined as LVS does."""
    acc: dict[tuple, list[float]] = {}
    for d in parse_devices(spice, cell):
        if d.model not in (PMOS, NMOS):
            continue
        key = (d.model, d.nets[1], frozenset((d.nets[0], d.nets[2])), round((d.l or 0) * 1e6, 3))
        acc.setdefault(key, []).append((d.w or 0.0) * 1e6)
    return [Fet(m, g, e, sum(ws), l) for (m, g, e, l), ws in acc.items()]


def _fets(ctx: GradeContext) -> tuple[list[Fet], str]:
    if ctx.devices:
        return fets_from_lvs(ctx.devices), "the LVS-extracted layout netlist (kit run_lvs.py)"
    if ctx.spice is not None:
        return fets_from_spice(ctx.spice, ctx.spec.name), "the Magic-extracted netlist"
    return [], "no extracted netlist"


def _other(f: Fet, net: str) -> str:
    rest = [n for n in f.ends if n != net]
    return rest[0] if rest else net


def pun_roles(fets: list[Fet]) -> tuple[dict[str, Fet] | None, str]:
    """The pull-up by position: D from VDD to x1, A from x1 to Y, and the chain x1 - B - n - C - Y.
    The B/C chain is returned as roles 'B' (next to x1) and 'C' (next to Y)."""
    p = [f for f in fets if f.model == PMOS]
    if len(p) != 4:
        return None, f"{len(p)} PMOS found, 4 expected"
    top = [f for f in p if "VDD" in f.ends]
    if len(top) != 1:
        return None, f"{len(top)} PMOS touch VDD, 1 expected (D in series with the rest)"
    d = top[0]
    x1 = _other(d, "VDD")
    rest = [f for f in p if f is not d]
    a = [f for f in rest if f.ends == frozenset((x1, "Y"))]
    b = [f for f in rest if x1 in f.ends and "Y" not in f.ends]
    c = [f for f in rest if "Y" in f.ends and x1 not in f.ends]
    if len(a) != 1 or len(b) != 1 or len(c) != 1 or _other(b[0], x1) != _other(c[0], "Y"):
        return None, "PMOS are not VDD - D - x1 - (A || series pair) - Y"
    return {"D": d, "A": a[0], "B": b[0], "C": c[0]}, ""


def pdn_roles(fets: list[Fet]) -> tuple[dict[str, Fet] | None, str]:
    """The pull-down by position: D from Y to VSS, A from Y to m, B and C from m to VSS."""
    n = [f for f in fets if f.model == NMOS]
    if len(n) != 4:
        return None, f"{len(n)} NMOS found, 4 expected"
    d = [f for f in n if f.ends == frozenset(("Y", "VSS"))]
    a = [f for f in n if "Y" in f.ends and "VSS" not in f.ends]
    if len(d) != 1 or len(a) != 1:
        return None, "NMOS are not D || (A series (B || C))"
    m = _other(a[0], "Y")
    bc = [f for f in n if f.ends == frozenset((m, "VSS"))]
    if len(bc) != 2:
        return None, "NMOS are not D || (A series (B || C))"
    return {"D": d[0], "A": a[0], "B": bc[0], "C": bc[1]}, ""


def _label_faults(roles: dict[str, Fet], pair: tuple[str, str]) -> list[str]:
    """Gate nets against positions; the two roles in `pair` may carry B and C either way."""
    bad = [f"the {r} position is gated by {roles[r].gate}" for r in roles if r not in pair and roles[r].gate != r]
    if {roles[r].gate for r in pair} != set(pair):
        bad.append(f"the {'/'.join(pair)} positions are gated by {'/'.join(roles[r].gate for r in pair)}")
    return bad


def classify(w: dict[str, float], tol: float = WIDTH_TOL) -> str:
    """SPF: D = A and B = C = 2 D.  WPF: D = B = C and A = D / 2.  Within `tol` um."""
    def eq(a, b):
        return abs(a - b) <= tol + 1e-9
    if eq(w["A"], w["D"]) and eq(w["B"], 2 * w["D"]) and eq(w["C"], 2 * w["D"]):
        return "SPF"
    if eq(w["B"], w["D"]) and eq(w["C"], w["D"]) and eq(w["A"], w["D"] / 2):
        return "WPF"
    return "neither"


def _walk(roles: dict[str, Fet]) -> str:
    return "  ".join(f"{r}-position: gate {f.gate}, {'/'.join(sorted(f.ends))}, W {f.w:.3f} L {f.l:.3f}"
                     for r, f in roles.items())


def size_checks(ctx: GradeContext) -> list[Check]:
    declared = SCHEME[ctx.spec.name]
    fets, src = _fets(ctx)
    checks = []
    pun, why = pun_roles(fets)
    if pun is None:
        checks.append(Check("SIZE.scheme", f"PMOS width ratios follow {declared} (declared by the cell name)",
                            "no pull-up found", declared, False, [f"from {src}: {why}"]))
    else:
        w = {r: f.w for r, f in pun.items()}
        found = classify(w)
        faults = _label_faults(pun, ("B", "C"))
        ev = [f"from {src}: pull-up VDD -[D {w['D']:.3f}]- x1 -[A {w['A']:.3f}]- Y, "
              f"x1 -[B {w['B']:.3f}]- n -[C {w['C']:.3f}]- Y (W um, by position)",
              _walk(pun),
              f"SPF: D = A, B = C = 2 D; WPF: D = B = C, A = D / 2 (each within {WIDTH_TOL} um)",
              f"sum of PMOS W: {sum(w.values()):.3f} um"] + faults
        checks.append(Check("SIZE.scheme", f"PMOS width ratios follow {declared} (declared by the cell name)",
                            f"{found}, gates off their positions" if faults else found, declared,
                            found == declared and not faults, ev))
    pdn, why = pdn_roles(fets)
    if pdn is None:
        checks.append(Check("SIZE.pdn", "pull-down inverter-equivalent: A = B = C = 2 D",
                            "no pull-down found", "A = B = C = 2 D", False, [f"from {src}: {why}"]))
    else:
        w = {r: f.w for r, f in pdn.items()}
        ok = all(abs(w[g] - 2 * w["D"]) <= WIDTH_TOL + 1e-9 for g in "ABC")
        faults = _label_faults(pdn, ("B", "C"))
        checks.append(Check("SIZE.pdn", "pull-down inverter-equivalent: A = B = C = 2 D",
                            " ".join(f"{g}={w[g]:.3f}" for g in "DABC"), f"A = B = C = 2 D within {WIDTH_TOL} um",
                            ok and not faults,
                            [f"from {src}: pull-down Y -[D {w['D']:.3f}]- VSS, Y -[A {w['A']:.3f}]- m, "
                             f"m -[B {w['B']:.3f} || C {w['C']:.3f}]- VSS (W um, by position)"] + faults))
    return checks


# ---------------------------------------------------------------- measurement

def requests(early_stop: bool = True) -> list[tuple[tuple[str, str], DelayRequest]]:
    """One request per transition and corner; early_stop lets ngspice stop once Y has settled."""
    return [((t.id, c), DelayRequest(t.switching[0], "Y", t.input_rise, dict(t.held), SLEW, LOAD[1], c,
                                     out_rise=y_rises(t) if early_stop else None))
            for c in CORNERS for t in TRANSITIONS]


def measure_cells(spices: dict[str, tuple[Path, str]], work: Path,
                  run_out: tuple[str, ...] = ()) -> dict[tuple[str, str, str], object]:
    """(label, transition id, corner) -> DelayResult, every cell in one ngspice pool.
    Cells in run_out run every transient to its end (no early stop): the same delays, slower."""
    reqs = requests()
    # Our references are measured once and kept (sim cache); the graded cell every time.
    jobs = [DelayJob(path, cell, [r for _, r in (requests(False) if label in run_out else reqs)],
                     cache=label != "graded")
            for label, (path, cell) in spices.items()]
    out = {}
    for label, res in zip(spices, measure_many(jobs, work_dir=work)):
        for (key, _), r in zip(reqs, res):
            out[(label, *key)] = r
    return out


def stats(res: dict, label: str, corner: str, edge: str = "rise") -> tuple[float, float, float] | None:
    """(worst, best, spread = worst - best) in seconds over the transitions whose Y edge is
    `edge` ('rise', 'fall' or 'all'); None if one of them failed."""
    ts = [t for t in TRANSITIONS if edge == "all" or y_rises(t) == (edge == "rise")]
    rs = [res[(label, t.id, corner)] for t in ts]
    if not all(r.ok for r in rs):
        return None
    d = [r.delay for r in rs]
    return max(d), min(d), max(d) - min(d)


def boundary_area(gds: Path) -> tuple[float, float]:
    """(width, height) of the top cell's prBoundary, um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer("prBoundary.boundary"))
    if li is None:
        return 0.0, 0.0
    bb = kdb.Region(ly.top_cell().begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return round(bb.width(), 3), round(bb.height(), 3)


def gate_area(fets: list[Fet]) -> float:
    return sum(f.w * f.l for f in fets)


def build_reference(name: str, work: Path) -> tuple[Path, Path]:
    """Our reference of `name` built from source into `work`; (gds, extracted netlist)."""
    aoi(work, work / "devices", name, *widths(name))
    gds = work / f"{name}.gds"
    return gds, extract(gds, name, work / "ext")


def _measure_run(ctx: GradeContext):
    """The graded cell, our reference of its scheme and our reference of the other scheme."""
    name = ctx.spec.name
    other = CELL_OF["WPF" if SCHEME[name] == "SPF" else "SPF"]
    refs = {n: build_reference(n, ctx.work / "reference" / n) for n in (name, other)}
    spices = {"graded": (ctx.spice, name), "ref": (refs[name][1], name), "other": (refs[other][1], other)}
    return refs, measure_cells(spices, ctx.work / "delay")


# ---------------------------------------------------------------- the lecture's claims as questions

QUESTIONS = {
    "AREA": "scheme with the smaller total PMOS width",
    "BEST": "scheme with the faster best-case rising-output delay (typ)",
    "WORST": "scheme with the faster worst-case rising-output delay (typ)",
    "SPREAD": "scheme with the larger spread (worst - best) of rising-output delays (typ)",
}


def truth(sum_wp: dict[str, float], st: dict[str, tuple[float, float, float]]) -> dict[str, str]:
    """Answers from the numbers: sum_wp and st (typ rising worst/best/spread) keyed by scheme."""
    def pick(key, smaller):
        a, b = key("SPF"), key("WPF")
        if a == b:
            return "SAME"
        return ("SPF" if a < b else "WPF") if smaller else ("SPF" if a > b else "WPF")
    return {
        "AREA": pick(lambda s: round(sum_wp[s], 3), True),
        "BEST": pick(lambda s: st[s][1], True),
        "WORST": pick(lambda s: st[s][0], True),
        "SPREAD": pick(lambda s: st[s][2], False),
    }


def _pair_numbers(ctx: GradeContext, res: dict, other_spice: Path, fets: list[Fet]):
    """By scheme: the graded cell's and our other reference's sum of PMOS W and typ rise stats."""
    mine, theirs = SCHEME[ctx.spec.name], "WPF" if SCHEME[ctx.spec.name] == "SPF" else "SPF"
    other_fets = fets_from_spice(other_spice, CELL_OF[theirs])
    sum_wp = {mine: sum(f.w for f in fets if f.model == PMOS),
              theirs: sum(f.w for f in other_fets if f.model == PMOS)}
    st = {mine: stats(res, "graded", "typ"), theirs: stats(res, "other", "typ")}
    return sum_wp, st


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers from our two reference cells (written once, in the SPF cell's run)."""
    if ctx.spec.name != CELL_OF["SPF"]:
        return {}
    refs, res = _measure_run(ctx)
    fets = fets_from_spice(ctx.spice, ctx.spec.name)
    sum_wp, st = _pair_numbers(ctx, res, refs[CELL_OF["WPF"]][1], fets)
    if any(v is None for v in st.values()):
        raise RuntimeError("reference measurement incomplete")
    rows = ["question,answer"] + [f"{q},{a}" for q, a in truth(sum_wp, st).items()]
    return {"answers.csv": "\n".join(rows) + "\n"}


def _ps(x: float | None) -> str:
    return "failed" if x is None else f"{x * 1e12:.1f}"


def lab_checks(ctx: GradeContext) -> list[Check]:
    name = ctx.spec.name
    checks: list[Check] = []
    if ctx.spice is None:
        return checks + [Check("DLY.measured", "every toggling transition measured", "no netlist",
                               f"{len(TRANSITIONS) * len(CORNERS)}", False, ["extraction failed: see EXT.function"])]
    refs, res = _measure_run(ctx)
    other = CELL_OF["WPF" if SCHEME[name] == "SPF" else "SPF"]

    # DLY.measured: every transition, graded cell beside our reference.
    ev = [f"{len(TRANSITIONS)} single-input transitions that toggle Y x {'/'.join(CORNERS)}; load {LOAD[0]} "
          f"({LOAD[1] * 1e15:.1f} fF), slew {SLEW * 1e9:.4f} ns (20-80 %); extracted C-only, ngspice; "
          "graded / our reference (ps)"]
    for t in TRANSITIONS:
        ev.append(f"{t.id:<10} {t.label:<34} " + "  ".join(
            f"{c}: {_ps(res[('graded', t.id, c)].delay)} / {_ps(res[('ref', t.id, c)].delay)}" for c in CORNERS))
    n = len(TRANSITIONS) * len(CORNERS)
    n_ok = sum(res[("graded", t.id, c)].ok for t in TRANSITIONS for c in CORNERS)
    n_ref = sum(res[(lab, t.id, c)].ok for lab in ("ref", "other") for t in TRANSITIONS for c in CORNERS)
    checks.append(Check("DLY.measured", "every input transition that toggles Y, typ and slow (graded cell)",
                        n_ok, n, n_ok == n and n_ref == 2 * n, ev + ([] if n_ref == 2 * n else
                        [f"our references: {n_ref} of {2 * n} measured"])))
    if n_ok != n or n_ref != 2 * n:
        return checks

    # DLY.bounds: worst and best, each output edge and corner, against our reference.
    bad, ev = [], [f"bound: graded <= (1 + {DELAY_BOUND:.2f}) x our {name} built from source"]
    worst_ratio = 0.0
    for c in CORNERS:
        for edge in ("rise", "fall"):
            g, r = stats(res, "graded", c, edge), stats(res, "ref", c, edge)
            for i, what in ((0, "worst"), (1, "best")):
                ratio = g[i] / r[i]
                worst_ratio = max(worst_ratio, ratio)
                line = (f"{c} Y {edge} {what}: {g[i] * 1e12:.1f} ps vs {r[i] * 1e12:.1f} ps "
                        f"({(ratio - 1) * 100:+.1f} %)")
                ev.append(line)
                if ratio > 1 + DELAY_BOUND:
                    bad.append(line)
            ev.append(f"{c} Y {edge} spread (worst - best): {g[2] * 1e12:.1f} ps vs {r[2] * 1e12:.1f} ps")
    checks.append(Check("DLY.bounds", f"worst and best delays within +{DELAY_BOUND * 100:.0f} % of our "
                        "reference, each corner and output edge", round(worst_ratio, 3),
                        f"<= {1 + DELAY_BOUND:.2f}", not bad, ev))

    # AREA: footprint and total transistor gate area against our reference.
    fets, src = _fets(ctx)
    gw, gh = boundary_area(ctx.cell_gds)
    rw, rh = boundary_area(refs[name][0])
    checks.append(Check("AREA.cell", "cell footprint (prBoundary) no larger than our reference",
                        round(gw * gh, 3), f"<= {rw * rh:.4g} um2", gw * gh <= rw * rh + 1e-6,
                        [f"graded {gw:.2f} x {gh:.2f} um, our {name} {rw:.2f} x {rh:.2f} um"]))
    ref_fets = fets_from_spice(refs[name][1], name)
    ga, ra = gate_area(fets), gate_area(ref_fets)
    sp = sum(f.w for f in fets if f.model == PMOS)
    checks.append(Check("AREA.gate", f"total transistor gate area (sum W x L) within +{AREA_BOUND * 100:.0f} % "
                        "of our reference", round(ga, 4), f"<= {ra * (1 + AREA_BOUND):.4g} um2",
                        0 < ga <= ra * (1 + AREA_BOUND) + 1e-9,
                        [f"graded {ga:.4f} um2 from {src}, our {name} {ra:.4f} um2",
                         f"sum of PMOS W: graded {sp:.3f} um, ours "
                         f"{sum(f.w for f in ref_fets if f.model == PMOS):.3f} um"]))

    # The lecture's claims, answered from the graded cell against our reference of the other scheme.
    sum_wp, st = _pair_numbers(ctx, res, refs[other][1], fets)
    tr = truth(sum_wp, st)
    given, errs = {}, []
    if ctx.answers is None:
        errs = ["no answers submitted: --answers answers.csv (see TASK.md)"]
    else:
        try:
            given = read_answers(ctx.answers)
        except (ValueError, KeyError) as e:
            errs = [str(e)]
    num = [f"{s} ({'graded cell' if s == SCHEME[name] else f'our {CELL_OF[s]}'}): sum Wp {sum_wp[s]:.3f} um, "
           f"typ rise worst {st[s][0] * 1e12:.1f} ps, best {st[s][1] * 1e12:.1f} ps, spread {st[s][2] * 1e12:.1f} ps"
           for s in ("SPF", "WPF")]
    for q, title in QUESTIONS.items():
        a = given.get(q, "")
        checks.append(Check(f"Q.{q}", title, a or "no answer", tr[q], a == tr[q], num + errs))
    return checks


LAB = LabSpec(
    id="lab03",
    title="Complex gate: shortest-path-first and worst-path-first sizing",
    cells=[spec(n) for n in SCHEME],
    checks=CHECKS,
    structure=size_checks,
    extra=lab_checks,
    measures=["DLY.measured", "DLY.bounds", "AREA.cell", "AREA.gate"] + [f"Q.{q}" for q in QUESTIONS],
    solution=solution,
)


# ---------------------------------------------------------------- report

KIT_CELLS = ("sg13g2_or2_1", "sg13g2_a21oi_1")
KIT_NAME = "kit_or2_a21oi"
# or2 X = B + C feeds a21oi A2; a21oi Y = !(A1.A2 + B1) with A1 = A, B1 = D: Y = !(D + A.(B + C)).
KIT_WIRING = {"sg13g2_or2_1": {"A": "B", "B": "C", "X": "bc", "VDD": "VDD", "VSS": "VSS"},
              "sg13g2_a21oi_1": {"A1": "A", "A2": "bc", "B1": "D", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}}


def kit_composition(work: Path) -> tuple[Path, str]:
    """One flat subckt of the kit's or2_1 driving a21oi_1, from the kit GDS extracted by Magic
    (devices and parasitic C of each cell; the wire between them adds nothing)."""
    from zalabs.liberty import kit_cell_gds
    out = [f"* {KIT_NAME}: Y = !(D + A.(B + C)) = sg13g2_a21oi_1(A1=A, A2=or2(B, C), B1=D),",
           "* flattened from the Magic extraction of the kit GDS cells (C only)",
           f".subckt {KIT_NAME} A B C D Y VDD VSS"]
    for k, cell in enumerate(KIT_CELLS):
        net_list = parse_netlist(extract(kit_cell_gds(cell, work / cell / f"{cell}.gds"), cell, work / cell), cell)
        wiring = KIT_WIRING[cell]
        if set(net_list.ports) != set(wiring):
            raise RuntimeError(f"{cell}: ports {net_list.ports}, expected {sorted(wiring)}")

        def net(n):
            return wiring.get(n, f"u{k}_{n}")
        for d in net_list.devices:
            out.append(" ".join([f"{d.name}_u{k}", *map(net, d.nets), d.model,
                                 *(f"{p}={v:.6g}" for p, v in d.params.items())]))
        out += [f"C{i}_u{k} {net(x)} {net(y)} {c:.6g}" for i, (x, y, c) in enumerate(net_list.coupling)]
    out += [".ends", ""]
    path = work / f"{KIT_NAME}.spice"
    path.write_text("\n".join(out))
    return path, KIT_NAME


def r_eff_units(units: dict[str, int], on: dict[str, int]) -> float | None:
    """The lecture's pull-up resistance in units of R(1-unit PMOS): sum 1/W over series,
    parallel combination; None if no path conducts. `on` = PMOS conducting (gate low)."""
    def r(g):
        return 1.0 / units[g] if on[g] else None
    chain = None if r("C") is None or r("B") is None else r("C") + r("B")
    branch = [x for x in (r("A"), chain) if x is not None]
    if r("D") is None or not branch:
        return None
    return r("D") + 1.0 / sum(1.0 / x for x in branch)


def _inputs_after(t: Transition) -> dict[str, int]:
    return {**t.held, t.switching[0]: int(t.input_rise)}


def lab03_report(out: Path) -> str:
    """docs/reports/lab03_complex_gate.md: both reference cells and the kit's or2_1 + a21oi_1,
    every toggling transition, typ and slow, one bench and one run."""
    work = (out / "reports" / "lab03").resolve()
    spf, wpf = CELL_OF["SPF"], CELL_OF["WPF"]
    spices = {n: (extract(out / "gds" / f"{n}.gds", n, work / n), n) for n in (spf, wpf)}
    spices[KIT_NAME] = kit_composition(work / "kit")
    # The composition works: the lab's Verilog model, renamed, on every vector and transition.
    vmod = work / "kit" / f"{KIT_NAME}.v"
    vmod.write_text(library_cell(spf).verilog.read_text().replace(f"module {spf}", f"module {KIT_NAME}"))
    func = check_function(spices[KIT_NAME][0], KIT_NAME, INPUTS, ["Y"], vmod, CORNERS, work_dir=work / "kit" / "func")
    # ngspice 45 reports "Too many iterations without convergence" when the early stop lands
    # on the composition's decks (the same deck run to its end converges): run it out.
    res = measure_cells(spices, work / "delay", run_out=(KIT_NAME,))

    # Input capacitance of each pin (typ), held where Y follows that pin.
    def sens(pin):
        t = next(t for t in TRANSITIONS if t.switching[0] == pin)
        return t.held
    with ThreadPoolExecutor(8) as pool:
        futs = {(n, p): pool.submit(input_cap, s, c, p, sens(p), "typ", work / "cin" / n / p)
                for n, (s, c) in spices.items() for p in INPUTS}
        cin = {k: f.result() for k, f in futs.items()}

    fets = {n: fets_from_spice(s, c) for n, (s, c) in spices.items()}
    area = {spf: boundary_area(out / "gds" / f"{spf}.gds"), wpf: boundary_area(out / "gds" / f"{wpf}.gds")}
    kw = [boundary_area(work / "kit" / c / f"{c}.gds") for c in KIT_CELLS]
    area[KIT_NAME] = (sum(w for w, _ in kw), kw[0][1])
    names = list(spices)

    L = ["# Lab 3: complex gate, shortest-path-first against worst-path-first sizing", "",
         "Generated by `make` (`zalabs report`). Y = !(D + A.(B + C)) (lecture: *Transistor Sizing for a "
         "Complex Gate*). Cells, each extracted with Magic (C only) and measured with the same ngspice bench "
         f"in the same run (PSP models, 50 % delay, linear input ramp with 20-80 % time {SLEW * 1e9:.4f} ns, "
         f"load on Y {LOAD[1] * 1e15:.1f} fF = a kit Liberty index point). Corners: {corners_text(CORNERS)}.",
         "",
         f"- {spf}: shortest path first, PMOS units D/A/B/C = "
         + "/".join(str(UNITS_P[spf][g]) for g in "DABC") + f" (sum {sum(UNITS_P[spf].values())}).",
         f"- {wpf}: worst path first, PMOS units D/A/B/C = "
         + "/".join(str(UNITS_P[wpf][g]) for g in "DABC") + f" (sum {sum(UNITS_P[wpf].values())}).",
         f"- {KIT_NAME}: the kit's nearest realisation, {KIT_CELLS[0]} (X = B + C) driving {KIT_CELLS[1]} "
         "(A1 = A, A2 = X, B1 = D), one flat netlist from the Magic extraction of the two kit GDS cells "
         "(no wire between them). The kit has no single cell of this function. Function check of the "
         f"composition against the lab's Verilog model ({'/'.join(CORNERS)}): "
         f"{'PASS' if func.passed else 'FAIL'} ({len(func.vectors)} vectors).", "",
         "## Area and input capacitance", "",
         "Sum W from the extracted devices; C_in = charge from the input source over a full ramp / VDD (typ), "
         "the other inputs held where Y follows the pin.", "",
         "| cell | footprint um | area um2 | sum Wp um | sum Wn um | sum W x L um2 | "
         + " | ".join(f"C_in {p} fF" for p in INPUTS) + " |",
         "|---|---|---:|---:|---:|---:|" + "---:|" * len(INPUTS)]
    for n in names:
        w, h = area[n]
        f = fets[n]
        L.append(f"| {n} | {w:.2f} x {h:.2f} | {w * h:.3f} | {sum(x.w for x in f if x.model == PMOS):.3f} | "
                 f"{sum(x.w for x in f if x.model == NMOS):.3f} | {gate_area(f):.4f} | "
                 + " | ".join(f"{cin[(n, p)] * 1e15:.2f}" for p in INPUTS) + " |")

    L += ["", "## Worst, best and spread per cell", "",
          "Over the transitions with the given Y edge (rise = pull-up, the network the two schemes size "
          "differently; fall = the same pull-down in both of ours). Spread = worst - best.", "",
          "| cell | corner | edge | worst ps | best ps | spread ps | worst / best |",
          "|---|---|---|---:|---:|---:|---:|"]
    st = {}
    for n in names:
        for c in CORNERS:
            for edge in ("rise", "fall", "all"):
                s = st[(n, c, edge)] = stats(res, n, c, edge)
                L.append(f"| {n} | {c} | {edge} | " + (" | ".join(f"{x * 1e12:.1f}" for x in s) + f" | {s[0] / s[1]:.2f}"
                                                        if s else "failed | | |") + " |")

    L += ["", "## The lecture's claims, as measured", "",
          "WPF against SPF, rising output (the pull-up). Reproduced = the measurement points the same way as the "
          "lecture.", "", "| claim | corner | SPF | WPF | reproduced |", "|---|---|---:|---:|---|"]
    swp = {n: sum(x.w for x in fets[n] if x.model == PMOS) for n in (spf, wpf)}
    L.append(f"| WPF has less area (sum Wp, um) | - | {swp[spf]:.3f} | {swp[wpf]:.3f} | "
             f"{'yes' if swp[wpf] < swp[spf] else 'no'} |")
    L.append(f"| WPF has less area (cell footprint, um2) | - | {area[spf][0] * area[spf][1]:.3f} | "
             f"{area[wpf][0] * area[wpf][1]:.3f} | "
             f"{'yes' if area[wpf][0] * area[wpf][1] < area[spf][0] * area[spf][1] else 'no'} |")
    csum = {n: sum(cin[(n, p)] for p in INPUTS) for n in (spf, wpf)}
    L.append(f"| WPF has less capacitance (sum of C_in over {', '.join(INPUTS)}, fF) | typ | {csum[spf] * 1e15:.2f} | "
             f"{csum[wpf] * 1e15:.2f} | {'yes' if csum[wpf] < csum[spf] else 'no'} |")
    for c in CORNERS:
        a, b = st[(spf, c, "rise")], st[(wpf, c, "rise")]
        if a is None or b is None:
            L.append(f"| (rise measurement failed) | {c} | | | |")
            continue
        L.append(f"| WPF has the better (faster) best case, ps | {c} | {a[1] * 1e12:.1f} | {b[1] * 1e12:.1f} | "
                 f"{'yes' if b[1] < a[1] else 'no'} |")
        L.append(f"| WPF has the larger spread (worst - best), ps | {c} | {a[2] * 1e12:.1f} | {b[2] * 1e12:.1f} | "
                 f"{'yes' if b[2] > a[2] else 'no'} |")
        L.append(f"| WPF has the larger spread (worst / best) | {c} | {a[0] / a[1]:.2f} | {b[0] / b[1]:.2f} | "
                 f"{'yes' if b[0] / b[1] > a[0] / a[1] else 'no'} |")
        L.append(f"| worst cases equal (lecture: both inverter-equivalent), ps | {c} | {a[0] * 1e12:.1f} | "
                 f"{b[0] * 1e12:.1f} | WPF/SPF = {b[0] / a[0]:.2f} |")

    L += ["", "## Every transition", "",
          "R_eff = the lecture's pull-up resistance of the PMOS conducting after the edge, sum of 1/units "
          "(units of the lecture, computed from the widths above; rising Y only).", ""]
    for c in CORNERS:
        L += [f"### {c}", "", "| transition | R_eff SPF | R_eff WPF | " + " | ".join(f"{n} ps" for n in names) + " |",
              "|---|---:|---:|" + "---:|" * len(names)]
        for t in TRANSITIONS:
            after = _inputs_after(t)
            on = {g: 1 - after[g] for g in INPUTS}
            re = [r_eff_units(UNITS_P[n], on) if y_rises(t) else None for n in (spf, wpf)]
            L.append(f"| {t.label} | " + " | ".join("" if x is None else f"{x:.3f}" for x in re) + " | "
                     + " | ".join(_ps(res[(n, t.id, c)].delay) for n in names) + " |")
        L.append("")
    return "\n".join(L)
