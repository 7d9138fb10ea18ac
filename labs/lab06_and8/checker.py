"""Lab 6 checker: an 8-input AND by logic restructuring, and the same tree behind a buffer.

One cell is graded per run. The checker rebuilds the cell's stage graph from the extracted
netlist (channel-connected components, their gate inputs and outputs), grades the fan-in per
stage and, for za_and8_buf_1, the inverter stage that isolates the tree from the load. It then
measures the worst input's delay to X over a load sweep for the graded cell beside our
reference of the other version, built from source in the same run, and the crossover load.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from zalabs.catalogue import spec
from zalabs.checks.report import Check
from zalabs.delay import submitted_answers
from zalabs.extract import extract, parse_devices, parse_netlist
from zalabs.labs import CellSpec, GradeContext, LabSpec
from zalabs.sim import DelayJob, DelayRequest, SimError, corners_text, measure_many
from zalabs.spec import number

from . import reference

TREE, BUF = "za_and8_tree_1", "za_and8_buf_1"
INPUTS = list("ABCDEFGH")
OUTPUT = "X"
RAILS = ("VDD", "VSS")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MAX_FANIN = int(number("lab_limits", "lab06_max_fanin"))  # the lecture's rule of fan-in
SLEW = 0.0966e-9           # input 20-80 % time: a kit Liberty index point
# Load sweep on X (typ): 1 fF and 300 fF are the kit Liberty's first and last load index points.
LOADS = {"1f": 1e-15, "10f": 10e-15, "30f": 30e-15, "100f": 100e-15, "300f": 300e-15}
SLOW_LOAD = "300f"         # the one slow-corner point: where the buffer matters most
TOL_CROSSOVER = number("tolerances", "lab06_crossover")  # reported crossover load vs the checker's
GRID_UM = 0.005            # the schematic's W and L rounded to the kit's manufacturing grid

CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "SIZE", "EXT", "STRUCT", "DLY"]
QUESTIONS = {
    "WINS_FROM": "the lightest sweep load at which za_and8_buf_1 is faster than za_and8_tree_1 "
                 f"(one of {', '.join(k.upper() for k in LOADS)}, or NONE)",
    "CROSSOVER_FF": "the crossover load in fF (linear interpolation of the worst-input delays "
                    "between the two sweep loads around it)",
}


# ---------------------------------------------------------------- sizes (the CDL's W/L)

def _um(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 3)


def schematic_sizes(cdl: Path, cell: str) -> Counter:
    """(model, W um, L um) of the CDL's transistors, parallel devices (same gate, same
    source/drain pair) merged into one as the kit's LVS extraction merges them."""
    merged: dict[tuple, float] = {}
    lengths: dict[tuple, float] = {}
    for d in parse_devices(cdl, cell):
        key = (d.model, d.nets[1], frozenset((d.nets[0], d.nets[2])), d.nets[3], d.l)
        merged[key] = merged.get(key, 0.0) + (d.w or 0.0) * 1e6
        lengths[key] = (d.l or 0.0) * 1e6
    return Counter((k[0], _um(w), _um(lengths[k])) for k, w in merged.items())


def sizing(spec: CellSpec, devices) -> Check:
    """Every transistor's (type, W, L) as the lab's hand-written CDL gives it (LVS devices)."""
    cdl = LAB.cdl(spec.name)
    want = schematic_sizes(cdl, spec.name)
    got = Counter((d.model, _um(d.w), _um(d.l)) for d in devices)
    ev = [f"{k[0]} W={k[1]:.3f} L={k[2]:.3f}: expected {want[k]}, found {got[k]}"
          for k in sorted(set(want) | set(got)) if want[k] != got[k]]
    ok = not ev
    if ok:
        ev = [f"{m} W={w:.3f} L={l:.3f} x{n}" for (m, w, l), n in sorted(got.items())]
    return Check("SIZE", f"transistor W/L as {cdl.name} (parallel fingers merged, as LVS merges them)",
                 sum(got.values()), f"{sum(want.values())} as {cdl.name}", ok, ev)


# ---------------------------------------------------------------- stage graph

@dataclass
class Stage:
    """A channel-connected component: transistors joined through source/drain, rails excluded."""
    index: int
    nets: set[str]
    devices: list
    inputs: list[str] = field(default_factory=list)   # gate nets
    outputs: list[str] = field(default_factory=list)  # nets driving other stages' gates or ports
    level: int = 0  # 1 + the deepest stage feeding it (inputs are level 0)

    @property
    def fanin(self) -> int:
        return len(self.inputs)

    def _edges(self, model: str) -> dict[tuple[str, str, str], float]:
        """(net, net, gate) -> total W (um): parallel fingers of one gate merged."""
        out: dict[tuple[str, str, str], float] = {}
        for d in self.devices:
            if d.model != model:
                continue
            a, b = sorted((d.nets[0], d.nets[2]))
            out[(a, b, d.nets[1])] = out.get((a, b, d.nets[1]), 0.0) + (d.w or 0.0) * 1e6
        return out

    def paths(self, model: str, start: str, rail: str) -> list[list[tuple[str, float]]]:
        """Every simple path of `model` devices from `start` to `rail`: [(gate, W um), ...]."""
        edges = self._edges(model)
        adj: dict[str, list[tuple[str, str, float]]] = {}
        for (a, b, g), w in edges.items():
            adj.setdefault(a, []).append((b, g, w))
            adj.setdefault(b, []).append((a, g, w))
        found: list[list[tuple[str, float]]] = []

        def walk(node, seen, path):
            if node == rail:
                found.append(list(path))
                return
            for nxt, g, w in adj.get(node, []):
                if nxt in seen or (nxt in RAILS and nxt != rail):
                    continue
                path.append((g, w))
                walk(nxt, seen | {nxt}, path)
                path.pop()
        walk(start, {start}, [])
        return found

    def depth(self, model: str, out: str) -> int:
        """Longest series stack from `out` to its rail (devices in series)."""
        rail = "VSS" if model == NMOS else "VDD"
        return max((len(p) for p in self.paths(model, out, rail)), default=0)

    def weakest(self, model: str, out: str) -> float:
        """Equivalent width (um) of the weakest single conducting path from `out` to its rail:
        series widths combined as 1/sum(1/W). The drive the stage can be sure of."""
        rail = "VSS" if model == NMOS else "VDD"
        effs = [1.0 / sum(1.0 / w for _, w in p) for p in self.paths(model, out, rail) if all(w > 0 for _, w in p)]
        return min(effs, default=0.0)

    def is_inverter(self) -> bool:
        if self.fanin != 1 or len(self.outputs) != 1:
            return False
        o = self.outputs[0]
        down, up = self.paths(NMOS, o, "VSS"), self.paths(PMOS, o, "VDD")
        return bool(down and up) and all(len(p) == 1 for p in down + up)

    def describe(self, names: dict[str, str]) -> str:
        o = self.outputs[0] if self.outputs else "?"
        return (f"stage {self.index}: inputs {', '.join(names.get(n, n) for n in self.inputs)} -> "
                f"{', '.join(names.get(n, n) for n in self.outputs) or 'no output'}; fan-in {self.fanin}, "
                f"series NMOS {self.depth(NMOS, o)}, PMOS {self.depth(PMOS, o)}; "
                f"{sum(d.model == NMOS for d in self.devices)} NMOS + {sum(d.model == PMOS for d in self.devices)} PMOS")


def stages(devices, ports: list[str]) -> list[Stage]:
    """The stage graph of a cell from its extracted transistors."""
    parent: dict[str, str] = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    mos = [d for d in devices if d.model in (NMOS, PMOS)]
    for d in mos:
        a, b = d.nets[0], d.nets[2]
        ends = [n for n in (a, b) if n not in RAILS]
        for n in ends:
            find(n)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    groups: dict[str, Stage] = {}
    for d in mos:
        ends = [n for n in (d.nets[0], d.nets[2]) if n not in RAILS]
        if not ends:
            continue  # a device from rail to rail drives nothing
        root = find(ends[0])
        st = groups.setdefault(root, Stage(0, set(), []))
        st.devices.append(d)
        st.nets.update(ends)
    gates = {d.nets[1] for d in mos}
    sts = list(groups.values())
    for st in sts:
        st.inputs = sorted({d.nets[1] for d in st.devices})
        # an output drives a gate elsewhere or leaves the cell; internal stack nodes do neither
        st.outputs = sorted(n for n in st.nets if n in gates or n in ports)
    # number the stages in signal order: level = 1 + the deepest stage feeding it
    drives = {n: k for k, st in enumerate(sts) for n in st.outputs}
    level: dict[int, int] = {}

    def lvl(k, seen=()):
        if k not in level:
            feed = [drives[n] for n in sts[k].inputs if n in drives and drives[n] not in seen and drives[n] != k]
            level[k] = 1 + max((lvl(j, (*seen, k)) for j in feed), default=0)
        return level[k]
    order = sorted(range(len(sts)), key=lambda k: (lvl(k), sts[k].inputs))
    for i, k in enumerate(order, start=1):
        sts[k].index, sts[k].level = i, lvl(k)
    return [sts[k] for k in order]


def stage_counts(sts: list[Stage], inputs: list[str], output: str) -> dict[str, tuple[int, int] | None]:
    """Per input: (fewest, most) stages from the input to the stage that drives `output`."""
    readers: dict[str, list[Stage]] = {}
    for s in sts:
        for n in s.inputs:
            readers.setdefault(n, []).append(s)
    res = {}
    for pin in inputs:
        counts = []

        def walk(net, k, seen):
            for s in readers.get(net, []):
                if s.index in seen:
                    continue
                if output in s.outputs:
                    counts.append(k + 1)
                for o in s.outputs:
                    if o != output:
                        walk(o, k + 1, seen | {s.index})
        walk(pin, 0, set())
        res[pin] = (min(counts), max(counts)) if counts else None
    return res


def _names(sts: list[Stage], ports: list[str]) -> dict[str, str]:
    """Readable names for internal nets: the stage that drives them (s1, s2 ...)."""
    names = {}
    for s in sts:
        for o in s.outputs:
            if o not in ports:
                names[o] = f"s{s.index}"
    return names


def struct_checks(spice: Path | str, cell: str) -> list[Check]:
    nl = parse_netlist(spice, cell)
    sts = stages(nl.devices, nl.ports)
    names = _names(sts, nl.ports)
    desc = [s.describe(names) for s in sts]
    worst = max((s.fanin for s in sts), default=0)
    over = [s.describe(names) for s in sts if s.fanin > MAX_FANIN]
    checks = [Check("STRUCT.fanin", f"fan-in per stage <= {MAX_FANIN} (stage graph of the extracted netlist)",
                    worst, f"<= {MAX_FANIN}", bool(sts) and not over,
                    (over or []) + ["stages (channel-connected components, Magic extraction): "] + desc)]

    counts = stage_counts(sts, INPUTS, OUTPUT)
    lost = [p for p, c in counts.items() if c is None]
    # 8 inputs through gates of fan-in <= 4 need at least ceil(log4 8) stages
    need = math.ceil(math.log(len(INPUTS)) / math.log(MAX_FANIN))
    reached = [c for c in counts.values() if c]
    lo = min((c[0] for c in reached), default=0)
    hi = max((c[1] for c in reached), default=0)
    checks.append(Check("STRUCT.stages", f"every input reaches {OUTPUT} through the stage graph; stages "
                        "from input to X", f"{lo}..{hi}" if lo != hi else lo, f">= {need}, all inputs",
                        not lost and lo >= need,
                        [f"{p}: " + (f"{c[0]} stages" if c and c[0] == c[1] else
                                     f"{c[0]}..{c[1]} stages" if c else f"no path to {OUTPUT}")
                         for p, c in counts.items()]))
    if cell == BUF:
        checks.append(buffer_check(sts, names))
    return checks


def buffer_check(sts: list[Stage], names: dict[str, str]) -> Check:
    """X driven by an inverter whose drive exceeds the tree's output stage (the last stage
    with fan-in > 1 on the way back from X), both pull-down and pull-up."""
    title = ("X driven by an inverter stage stronger than the tree's output stage (weakest-path "
             "equivalent width, NMOS and PMOS)")
    drv = next((s for s in sts if OUTPUT in s.outputs), None)
    if drv is None:
        return Check("STRUCT.buffer", title, "no driver", "inverter", False, [f"no stage drives {OUTPUT}"])
    if not drv.is_inverter():
        return Check("STRUCT.buffer", title, f"{drv.fanin}-input stage", "inverter", False,
                     [f"{OUTPUT} is driven by {drv.describe(names)}: the tree's own output stage, no buffer"])
    drives = {o: s for s in sts for o in s.outputs}
    chain, cur = [drv], drv
    while cur.fanin == 1 and cur.inputs[0] in drives and len(chain) <= len(sts):
        cur = drives[cur.inputs[0]]
        chain.append(cur)
    if cur.fanin == 1:
        return Check("STRUCT.buffer", title, "no tree stage", "inverter after the tree", False,
                     [" <- ".join(s.describe(names) for s in chain)])
    tree_out = cur.outputs[0] if len(cur.outputs) == 1 else next(o for o in cur.outputs if o in drives)
    wn_b, wp_b = drv.weakest(NMOS, OUTPUT), drv.weakest(PMOS, OUTPUT)
    wn_t, wp_t = cur.weakest(NMOS, tree_out), cur.weakest(PMOS, tree_out)
    ratio = min(wn_b / wn_t if wn_t else 0.0, wp_b / wp_t if wp_t else 0.0)
    n_inv = len(chain) - 1
    return Check("STRUCT.buffer", title, round(ratio, 2), "> 1", ratio > 1,
                 [f"buffer: {n_inv} inverter stage(s) between the tree and {OUTPUT}: " +
                  " <- ".join(s.describe(names) for s in chain[:-1]),
                  f"tree output stage: {cur.describe(names)}",
                  f"{OUTPUT} inverter: NMOS {wn_b:.3f} um, PMOS {wp_b:.3f} um; tree output stage weakest "
                  f"path: NMOS {wn_t:.3f} um, PMOS {wp_t:.3f} um (series as 1/sum(1/W))"])


# ---------------------------------------------------------------- delays

def requests() -> list[tuple[tuple, DelayRequest]]:
    """Each input switching with the other seven high (X follows it), both edges: the typ
    sweep and the one slow point."""
    out = []
    points = [("typ", ln) for ln in LOADS] + [("slow", SLOW_LOAD)]
    for c, ln in points:
        for pin in INPUTS:
            held = {p: 1 for p in INPUTS if p != pin}
            for rise in (True, False):
                out.append(((pin, rise, c, ln), DelayRequest(pin, OUTPUT, rise, held, SLEW, LOADS[ln], c,
                                                             out_rise=rise)))
    return out


def measure_cells(spices: dict[str, Path], work: Path, cached=()) -> dict[tuple, object]:
    """(cell, pin, input rising, corner, load) -> DelayResult, every cell in one ngspice pool.
    Cells in `cached` (our references) are measured once and kept (sim cache)."""
    keys, jobs = [], []
    for name, spice in spices.items():
        reqs = []
        for k, r in requests():
            keys.append((name, *k))
            reqs.append(r)
        jobs.append(DelayJob(spice, name, reqs, cache=name in cached))
    flat = [r for rs in measure_many(jobs, work_dir=work) for r in rs]
    return dict(zip(keys, flat))


def worst(res: dict, cell: str, corner: str, load: str):
    """(delay s, pin, rising) of the slowest input and edge, or None if a measurement failed."""
    rs = [(r.delay, pin, rise) for (n, pin, rise, c, ln), r in res.items()
          if n == cell and c == corner and ln == load]
    if not rs or any(d is None for d, _, _ in rs):
        return None
    return max(rs)


def crossover(res: dict, slow: str = TREE, fast: str = BUF) -> tuple[str | None, float | None]:
    """(lightest sweep load where `fast` beats `slow` (typ, worst input), crossover load in F
    by linear interpolation between the sweep loads around it; None where there is none)."""
    names = list(LOADS)
    diff = {}
    for ln in names:
        t, b = worst(res, slow, "typ", ln), worst(res, fast, "typ", ln)
        if t is None or b is None:
            return None, None
        diff[ln] = b[0] - t[0]
    wins = next((ln for ln in names if diff[ln] < 0), None)
    if wins is None:
        return None, None
    k = names.index(wins)
    if k == 0:
        return wins, None  # faster already at the lightest load: no crossover inside the sweep
    a, b = names[k - 1], wins
    la, lb = LOADS[a], LOADS[b]
    return wins, la + (lb - la) * diff[a] / (diff[a] - diff[b])


def build_reference(name: str, work: Path) -> Path:
    """Our reference `name`, built from source into the grade's work folder, and extracted."""
    reference.build(work / "gds", work / "devices")
    return extract(work / "gds" / f"{name}.gds", name, work / "ext")


def _pair(ctx: GradeContext) -> tuple[dict, dict[str, str]]:
    other = TREE if ctx.spec.name == BUF else BUF
    spices = {ctx.spec.name: ctx.spice, other: build_reference(other, ctx.work / "reference")}
    who = {ctx.spec.name: "graded cell", other: "our reference, built from source"}
    return measure_cells(spices, ctx.work / "delay", cached={other}), who


def _truth(res: dict) -> dict[str, str]:
    wins, x = crossover(res)
    return {"WINS_FROM": wins.upper() if wins else "NONE",
            "CROSSOVER_FF": f"{x * 1e15:.1f}" if x is not None else "NONE"}


def solution(ctx: GradeContext) -> dict[str, str]:
    """Model answers from the two reference cells (written once, by the buffered cell's run)."""
    if ctx.spec.name != BUF:
        return {}
    res, _ = _pair(ctx)
    if not all(r.ok for r in res.values()):
        raise RuntimeError("reference measurement incomplete")
    rows = ["question,answer"] + [f"{q},{a}" for q, a in _truth(res).items()]
    return {"answers.csv": "\n".join(rows) + "\n"}


def _ps(r) -> str:
    return f"{r[0] * 1e12:.1f} ps ({r[1]} {'rise' if r[2] else 'fall'})" if r else "failed"


def structure(ctx: GradeContext) -> list[Check]:
    return struct_checks(ctx.spice, ctx.spec.name)


def and8_checks(ctx: GradeContext) -> list[Check]:
    name = ctx.spec.name
    checks: list[Check] = []

    try:
        res, who = _pair(ctx)
    except SimError as e:
        return checks + [Check("DLY.measured", "worst-input delay to X of both versions", "not measured",
                               "every transient", False, [str(e)])]
    points = [("typ", ln) for ln in LOADS] + [("slow", SLOW_LOAD)]
    ev = [f"worst of 8 inputs x 2 edges (the other inputs high), slew {SLEW * 1e9:.4f} ns (20-80 %), "
          "extracted C-only, ngspice"]
    for cell in (TREE, BUF):
        ev.append(f"{cell} ({who[cell]}): " + "  ".join(f"{c}/{ln}: {_ps(worst(res, cell, c, ln))}"
                                                       for c, ln in points))
    n_ok, n = sum(r.ok for r in res.values()), len(res)
    ev += [f"{k[0]} {k[1]} {'rise' if k[2] else 'fall'} {k[3]}/{k[4]}: {r.error}" for k, r in res.items()
           if not r.ok][:6]
    curves = [{"name": f"{cell} worst input, typ", "who": "graded" if cell == name else "reference",
               "points": [[LOADS[ln] * 1e15, round(worst(res, cell, "typ", ln)[0] * 1e12, 2)
                           if worst(res, cell, "typ", ln) else None] for ln in LOADS]} for cell in (TREE, BUF)]
    checks.append(Check("DLY.measured", f"worst-input delay to {OUTPUT} of both versions, typ sweep "
                        f"{', '.join(LOADS)} and slow {SLOW_LOAD}", n_ok, n, n_ok == n, ev,
                        plot={"title": "worst-input delay vs load, typ", "x": "load (fF)", "y": "delay (ps)",
                              "curves": curves}))
    if n_ok != n:
        return checks

    # Each version must win where the lecture says it does: the tree at the lightest load,
    # the buffered tree at the heaviest.
    light, heavy = list(LOADS)[0], list(LOADS)[-1]
    t_l, b_l = worst(res, TREE, "typ", light)[0], worst(res, BUF, "typ", light)[0]
    t_h, b_h = worst(res, TREE, "typ", heavy)[0], worst(res, BUF, "typ", heavy)[0]
    if name == BUF:
        gain = 100.0 * (t_h - b_h) / t_h
        checks.append(Check("DLY.bounds", f"{BUF} faster than {TREE} at {heavy} (typ, worst input)",
                            round(gain, 1), "> 0 %", gain > 0,
                            [f"{heavy}: {BUF} {b_h * 1e12:.1f} ps, {TREE} {t_h * 1e12:.1f} ps; "
                             f"speed-up (t_tree - t_buf) / t_tree = {gain:.1f} %"]))
    else:
        gain = 100.0 * (b_l - t_l) / b_l
        checks.append(Check("DLY.bounds", f"{TREE} faster than {BUF} at {light} (typ, worst input)",
                            round(gain, 1), "> 0 %", gain > 0,
                            [f"{light}: {TREE} {t_l * 1e12:.1f} ps, {BUF} {b_l * 1e12:.1f} ps; "
                             f"speed-up (t_buf - t_tree) / t_buf = {gain:.1f} %"]))
    if name != BUF:
        return checks  # the crossover questions are graded in the za_and8_buf_1 run (TASK.md)

    given, errs = submitted_answers(ctx.answers)
    return checks + question_checks(res, given, errs)


def question_checks(res: dict, given: dict[str, str], errs: list[str]) -> list[Check]:
    """Q.*: the submitted answers against the crossover of this run's measurement."""
    truth = _truth(res)
    sweep = "typ worst-input delay, buf - tree: " + ", ".join(
        f"{ln} {(worst(res, BUF, 'typ', ln)[0] - worst(res, TREE, 'typ', ln)[0]) * 1e12:+.1f} ps" for ln in LOADS)
    checks = []
    a = given.get("WINS_FROM", "")
    checks.append(Check("Q.WINS_FROM", QUESTIONS["WINS_FROM"], a or "no answer", truth["WINS_FROM"],
                        a == truth["WINS_FROM"], [sweep] + errs))
    a = given.get("CROSSOVER_FF", "").removesuffix("FF").strip()
    want = truth["CROSSOVER_FF"]
    if want == "NONE":
        ok, ev = a == "NONE", ["no crossover inside the sweep", sweep]
    else:
        x = float(want)
        try:
            off = abs(float(a) - x) / x
            ok = off <= TOL_CROSSOVER
            ev = [f"reported {float(a):.1f} fF, measured {x:.1f} fF ({100 * off:.1f} % off)", sweep]
        except ValueError:
            ok, ev = False, [f"'{a}' is not a number" if a else "missing", sweep]
    checks.append(Check("Q.CROSSOVER_FF", QUESTIONS["CROSSOVER_FF"] + f", within {TOL_CROSSOVER:.0%}",
                        a or "no answer", want, ok, ev + errs))
    return checks


LAB = LabSpec(
    id="lab06",
    title="8-input AND: logic restructuring and buffer insertion",
    cells=[spec(TREE), spec(BUF)],
    checks=CHECKS,
    sizing=sizing,
    structure=structure,
    extra=and8_checks,
    measures=["DLY.measured", "DLY.bounds"] + [f"Q.{q}" for q in QUESTIONS],
    solution=solution,
)


# ---------------------------------------------------------------- report

KIT = "kit_and8"                 # X = and2(and4(A..D), and4(E..H)) from the kit's cells
KIT_PARTS = {"u1": ("sg13g2_and4_1", {"A": "A", "B": "B", "C": "C", "D": "D", "X": "n1"}),
             "u2": ("sg13g2_and4_1", {"A": "E", "B": "F", "C": "G", "D": "H", "X": "n2"}),
             "u3": ("sg13g2_and2_1", {"A": "n1", "B": "n2", "X": "X"})}


def kit_and8(work: Path) -> tuple[Path, float]:
    """The same function from kit cells: each kit cell copied from the kit GDS, extracted with
    the same Magic run as ours, joined as a flat netlist (no wiring between the cells).
    Returns the netlist and the summed prBoundary area (um2)."""
    from zalabs.extract import subckt_ports
    from zalabs.liberty import kit_cell_gds

    texts, ports, area = {}, {}, 0.0
    for kit in sorted({c for c, _ in KIT_PARTS.values()}):
        gds = kit_cell_gds(kit, work / kit / f"{kit}.gds")
        sp = extract(gds, kit, work / kit)
        texts[kit], ports[kit] = sp.read_text(), subckt_ports(sp, kit)
    for kit, _ in KIT_PARTS.values():
        area += _area(work / kit / f"{kit}.gds")
    lines = [f"* {KIT}: {', '.join(f'{u} {c}' for u, (c, _) in KIT_PARTS.items())}, extracted kit cells"]
    for kit in sorted(texts):
        lines.append(texts[kit])
    lines.append(f".subckt {KIT} {' '.join(INPUTS)} {OUTPUT} VDD VSS")
    for u, (kit, conn) in KIT_PARTS.items():
        nodes = [conn.get(p, p) for p in ports[kit]]  # VDD/VSS keep their names
        lines.append(f"X{u} {' '.join(nodes)} {kit}")
    lines += [".ends", ""]
    out = work / f"{KIT}.spice"
    out.write_text("\n".join(lines))
    return out, area


def _area(gds: Path) -> float:
    import klayout.db as kdb
    from zalabs.tech import layer
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer("prBoundary.boundary"))
    bb = kdb.Region(ly.top_cell().begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return bb.width() * bb.height()


def flat_devices(spice: Path, top: str):
    """Transistors of `top` with its subcircuit instances expanded (internal nets prefixed)."""
    from dataclasses import replace
    text = spice.read_text()
    nl = parse_netlist(text, top)
    out = []
    for d in nl.devices:
        if d.model in (NMOS, PMOS):
            out.append(d)
            continue
        sub = parse_netlist(text, d.model)
        conn = dict(zip(sub.ports, d.nets))
        for s in sub.devices:
            nets = tuple(conn.get(n, f"{d.name}/{n}") for n in s.nets)
            out.append(replace(s, name=f"{d.name}/{s.name}", nets=nets))
    return nl.ports, out


def _input_caps(spices: dict[str, Path], work: Path) -> dict[tuple[str, str], float]:
    """(cell, pin) -> input capacitance (F), typ, the other inputs high (X follows the pin)."""
    from concurrent.futures import ThreadPoolExecutor
    from zalabs.delay import input_cap

    def one(cell, pin):
        held = {p: 1 for p in INPUTS if p != pin}
        return input_cap(spices[cell], cell, pin, held, "typ", work / cell / pin, slew=SLEW)
    keys = [(c, p) for c in spices for p in INPUTS]
    with ThreadPoolExecutor() as pool:
        vals = list(pool.map(lambda k: one(*k), keys))
    return dict(zip(keys, vals))


def lab06_report(out: Path) -> str:
    """docs/reports/lab06_and8.md: the tree, the buffered tree and the same function from kit
    cells, each extracted with Magic and measured with one bench in one run."""
    work = (out / "reports" / "lab06").resolve()
    spices = {n: extract(out / "gds" / f"{n}.gds", n, work / n) for n in (TREE, BUF)}
    areas = {n: _area(out / "gds" / f"{n}.gds") for n in (TREE, BUF)}
    spices[KIT], areas[KIT] = kit_and8(work / "kit")
    res = measure_cells(spices, work / "delay")
    caps = _input_caps(spices, work / "cap")
    cells = list(spices)
    kit_desc = " + ".join(c for c, _ in KIT_PARTS.values())

    def ps(cell, c, ln, edge=None):
        rs = [(r.delay, pin, rise) for (n, pin, rise, cc, ll), r in res.items()
              if n == cell and cc == c and ll == ln and (edge is None or rise == edge)]
        if not rs or any(d is None for d, _, _ in rs):
            return "failed"
        d, pin, rise = max(rs)
        return f"{d * 1e12:.1f} ({pin} {'rise' if rise else 'fall'})"

    lines = ["# Lab 6: 8-input AND - logic restructuring and buffer insertion", "",
             "Generated by `make` (`zalabs report`). Three versions of X = A.B.C.D.E.F.G.H, each extracted "
             "with Magic (C only) and measured with the same ngspice bench in the same run (PSP models, 50 % "
             f"delay, linear input ramp with 20-80 % time {SLEW * 1e9:.4f} ns):", "",
             f"- `{TREE}`: NOR2(NAND4(A..D), NAND4(E..H)), the lecture's Design Technique 3.",
             f"- `{BUF}`: the same tree, then an inverter and a 4-finger inverter to X (Design Technique 4).",
             f"- `{KIT}`: {kit_desc} from the kit's GDS, each kit cell extracted alone and joined as a flat "
             "netlist (no wiring capacitance between the cells; the kit has no 8-input AND).",
             "- The flat NAND8 + INV the lecture warns against is not drawn: its eight series gates at the "
             "contacted pitch (0.51 um) drift off the 0.48 um Metal2 track grid by more than an input pad can "
             "absorb in this template (labs/lab06_and8/reference.py). It is not measured here.", "",
             "Delay = the worst of the 8 inputs x 2 edges, each input switching with the other seven high. "
             f"Corners: {corners_text(('typ', 'slow'))}.", "",
             "## Structure (stage graph of the extracted netlist)", "",
             "| version | fan-in of each stage, in signal order | stages input -> X | max fan-in | max series NMOS | max series PMOS |",
             "|---|---|---:|---:|---:|---:|"]
    for n in cells:
        ports, devs = flat_devices(spices[n], n)
        sts = stages(devs, ports)
        counts = [c for c in stage_counts(sts, INPUTS, OUTPUT).values() if c]
        hops = sorted({k for c in counts for k in c})
        by_level = {}
        for s in sts:
            by_level.setdefault(s.level, []).append(str(s.fanin))
        chain = " -> ".join("+".join(v) for _, v in sorted(by_level.items()))
        lines.append(f"| {n} | {chain} | {'..'.join(map(str, hops[::max(1, len(hops) - 1)]))} | "
                     f"{max(s.fanin for s in sts)} | "
                     f"{max(s.depth(NMOS, s.outputs[0]) for s in sts if s.outputs)} | "
                     f"{max(s.depth(PMOS, s.outputs[0]) for s in sts if s.outputs)} |")
    lines += ["", "## Area and input capacitance", "",
              "Area from prBoundary (the kit version: the sum of its cells). Input capacitance: the charge "
              "the input source delivers over its full ramp / VDD, the other inputs high, typ (Miller charge "
              "included, as Liberty pin capacitance).", "",
              "| version | area um2 | input cap fF min | max | worst pin |", "|---|---:|---:|---:|---|"]
    for n in cells:
        cs = {p: caps[(n, p)] for p in INPUTS}
        hi = max(cs, key=cs.get)
        lines.append(f"| {n} | {areas[n]:.2f} | {min(cs.values()) * 1e15:.2f} | {cs[hi] * 1e15:.2f} | {hi} |")
    lines += ["", "## Worst-input delay over the load sweep (ps; the input and its edge)", "",
              "| corner | load | " + " | ".join(cells) + " |", "|---|---|" + "---:|" * len(cells)]
    for c, ln in [("typ", ln) for ln in LOADS] + [("slow", SLOW_LOAD)]:
        lines.append(f"| {c} | {ln} | " + " | ".join(ps(n, c, ln) for n in cells) + " |")
    lines += ["", "### Per output edge (typ, ps, worst input)", "",
              "| load | " + " | ".join(f"{n} X rise | {n} X fall" for n in cells) + " |",
              "|---|" + "---:|---:|" * len(cells)]
    for ln in LOADS:
        lines.append(f"| {ln} | " + " | ".join(f"{ps(n, 'typ', ln, True)} | {ps(n, 'typ', ln, False)}"
                                                for n in cells) + " |")
    lines += ["", "## Crossover loads (typ, worst input)", "",
              "The lightest sweep load at which the second version is faster, and the crossover load by "
              "linear interpolation of the delay difference between the sweep loads around it.", "",
              "| slower at light load | faster at heavy load | wins from | crossover fF |", "|---|---|---|---:|"]
    for a, b in ((TREE, BUF), (TREE, KIT), (KIT, BUF)):
        wins, x = crossover(res, a, b)
        if wins is None:
            lines.append(f"| {a} | {b} | never in the sweep | - |")
        else:
            lines.append(f"| {a} | {b} | {wins} | {'below the sweep' if x is None else f'{x * 1e15:.1f}'} |")
    return "\n".join(lines) + "\n"
