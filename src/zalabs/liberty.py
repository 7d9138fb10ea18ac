"""Liberty views of our cells: characterised with our own ngspice harness (sim.py) on the
extracted netlist, one library per kit corner, read back and checked by re-simulation.

Conventions are the kit's, read from the kit's Liberty at run time: units, 50 % delay and
20/80 % slew thresholds, nominal process/voltage/temperature, operating conditions and the
7x7 slew/load index of its delay and power templates.

What a table holds (units are the kit's: ns, pF, pJ, pW):
- cell_rise/cell_fall, rise_transition/fall_transition: one sensitised input edge per point,
  a driver-shaped edge (zalabs.edges: our za_inv_1's output driving a load, a nearly constant
  pull then a long tail) whose 20-80 % time is the index value, as the kit's tables were made.
  On the kit's own inv_1, extracted from its GDS, at typ, every slew and the loads from the
  second index value on, our harness reads the kit's tables within 2.2 % with it and up to
  18.7 % off with a linear ramp of the same 20-80 % time (tests/test_edges.py prints both).
- internal_power: the energy the cell's supplies deliver over the event, averaged over its
  VDD and VSS sources, less the load's share C*V*dV/2. The average takes the load charge
  symmetrically from rise and fall, so both tables hold only short-circuit and internal-node
  energy, as the kit's small, rise/fall-symmetric, load-independent tables do. The bench stops
  once outputs are within sim.SETTLE of their rail; the charge still to come is estimated from
  the tail (measured on kit nand4_1/nor4_1: within 5 % of a bench run to 0.2 % of the rail).
- pin capacitance: the charge the input source delivers from the start of its edge to its
  50 % crossing, over half the swing (sim.DelayResult.cin): the load a driver's delay sees, up
  to the moment its delay is timed. The charge over the whole driver-shaped edge would take in
  the Miller charge of its long tail, after the driver's 50 % point (a quarter more on
  za_inv_1). The value is the mean over the table points at the first two input slews
  (PIN_CAP_SLEWS says why); range = min/max over every point with that input edge.
  tests/test_real_driver.py holds it to the plain capacitor that gives a real driver the same
  delay.
- leakage_power per input state: DC power from VDD and the high inputs (gate leakage);
  cell_leakage_power is the mean over the states, as the kit's.
"""
from __future__ import annotations

import functools
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

from . import sim, spec
from .labs import CellSpec
from .tech import STD_LIB, SetupError, kit_path


class CharError(RuntimeError):
    """A cell could not be characterised (a measurement failed or makes no sense)."""


# Every table is made, re-simulated and compared with the kit's with driver-shaped input edges.
LIB_EDGE = "driver"


# ---------------------------------------------------------------- boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(expr: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(expr):
        if m.group(0).strip() == "":
            continue
        out.append(m.group(1) or m.group(2) or m.group(3))
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function ('!', postfix "'", '^', '&'/'*', '|'/'+', parentheses)."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = values[t]
        else:
            raise ValueError(f"unknown name {t!r} in {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xor():
        v = atom()
        while peek() == "^":
            take()
            v ^= atom()
        return v

    def andx():
        v = xor()
        while peek() in ("&", "*"):
            take()
            v &= xor()
        return v

    def orx():
        v = andx()
        while peek() in ("|", "+"):
            take()
            v |= andx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"trailing text in {expr!r}")
    return v


def _vectors(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def _sop(ones: list[tuple[int, ...]], n: int) -> list[tuple]:
    """Prime implicants covering `ones` (Quine-McCluskey, greedy cover); terms use None for '-'."""
    if not ones:
        return []
    terms = {tuple(o) for o in ones}
    primes: set[tuple] = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms, key=lambda t: tuple(-1 if x is None else x for x in t))
        for i, a in enumerate(tl):
            for b in tl[i + 1:]:
                diff = [k for k in range(n) if a[k] != b[k]]
                if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                    m = list(a)
                    m[diff[0]] = None
                    merged.add(tuple(m))
                    used |= {a, b}
        primes |= terms - used
        terms = merged
    left = {tuple(o) for o in ones}
    chosen = []
    covers = lambda p, o: all(x is None or x == y for x, y in zip(p, o))  # noqa: E731
    order = sorted(primes, key=lambda p: tuple(-1 if x is None else x for x in p))
    while left:
        best = max(order, key=lambda p: sum(covers(p, o) for o in left))
        chosen.append(best)
        left = {o for o in left if not covers(best, o)}
    # terms in pin order: a term on an earlier pin first ("A|B", not "B|A")
    return sorted(chosen, key=lambda p: tuple(2 if x is None else 1 - x for x in p))


def _sop_text(terms: list[tuple], inputs: list[str]) -> tuple[str, int, int]:
    parts, lits, negs = [], 0, 0
    for t in terms:
        f = [(n if v else f"!{n}") for n, v in zip(inputs, t) if v is not None]
        lits += len(f)
        negs += sum(v == 0 for v in t)
        parts.append("&".join(f) if f else "1")
    single = len(parts) == 1
    return ("|".join(p if single or "&" not in p else f"({p})" for p in parts), lits, negs)


def function_from_table(inputs: list[str], table: dict[tuple[int, ...], int]) -> str:
    """A short Liberty function for a truth table: minimal SOP of the output or of its
    complement ("!(...)"), whichever has fewer literals, then fewer negations."""
    n = len(inputs)
    ones = [v for v, o in table.items() if o == 1]
    zeros = [v for v, o in table.items() if o == 0]
    if not ones or not zeros:
        raise CharError("the cell's output is constant: no timing arcs to characterise")
    t1, l1, n1 = _sop_text(_sop(ones, n), inputs)
    t0, l0, n0 = _sop_text(_sop(zeros, n), inputs)
    cands = [(l1, n1, t1), (l0, n0 + 1, f"!({t0})")]
    text = min(cands, key=lambda c: (c[0], c[1], len(c[2]), c[2]))[2]
    assert all(evaluate(text, dict(zip(inputs, v))) == o for v, o in table.items())
    return text


def function_from_verilog(verilog: Path, spec: CellSpec, work_dir: Path) -> str:
    """The cell's function from its hand-written Verilog model, run in iverilog over every
    input vector (one output)."""
    if len(spec.outputs) != 1:
        raise CharError(f"{spec.name}: one output expected, got {spec.outputs}")
    vecs = [tuple(b) for b in product((0, 1), repeat=len(spec.inputs))]
    got = sim.verilog_expected(Path(verilog), spec.name, spec.inputs, spec.outputs, vecs,
                               Path(work_dir))
    table = {}
    for v, o in zip(vecs, got):
        val = o[spec.outputs[0]]
        if val not in ("0", "1"):
            raise CharError(f"{spec.name}: Verilog model gives {val!r} for {dict(zip(spec.inputs, v))}")
        table[v] = int(val)
    return function_from_table(spec.inputs, table)


# ---------------------------------------------------------------- timing arcs

@dataclass(frozen=True)
class Case:
    """One simulated way through an arc: the input edge and the side inputs held."""
    input_rise: bool
    output_rise: bool
    others: tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str  # positive_unate / negative_unate / non_unate
    cases: tuple[Case, ...]


def arcs(function: str, inputs: list[str], output: str) -> list[Arc]:
    """Every input's arc to the output, with every side-input state that sensitises it.

    States are ordered by fewest side inputs at 1, then the lowest binary value in pin order
    (deterministic). Each state gives two cases (input rise and fall); an input with several
    states gets a `when` arc per state in the Liberty and a default arc that is the worst of
    them point by point (as the kit writes its AOI/OAI/MUX cells). The arc's sense is over all
    states: a pin that moves the output both ways in different states is non_unate.
    """
    out = []
    for p in inputs:
        side = [q for q in inputs if q != p]
        states = sorted(product((0, 1), repeat=len(side)), key=lambda s: (sum(s), s))
        cases, pos, neg = [], False, False
        for s in states:
            vals = dict(zip(side, s))
            f0 = evaluate(function, {**vals, p: 0})
            f1 = evaluate(function, {**vals, p: 1})
            st = tuple(vals.items())
            if f1 > f0:
                pos = True
                cases += [Case(True, True, st), Case(False, False, st)]
            elif f1 < f0:
                neg = True
                cases += [Case(True, False, st), Case(False, True, st)]
        if not cases:
            raise CharError(f"input {p} never changes {output} = {function}: no arc, no pin cap")
        sense = "non_unate" if pos and neg else "positive_unate" if pos else "negative_unate"
        out.append(Arc(p, output, sense, tuple(cases)))
    return out


def states_of(arc: Arc) -> list[tuple[tuple[str, int], ...]]:
    """The side-input states of an arc, in its case order."""
    seen: list = []
    for c in arc.cases:
        if c.others not in seen:
            seen.append(c.others)
    return seen


def state_sense(arc: Arc, state) -> str:
    cs = [c for c in arc.cases if c.others == state]
    return "positive_unate" if cs[0].input_rise == cs[0].output_rise else "negative_unate"


# ---------------------------------------------------------------- kit conventions

def corner_suffix(corner: str) -> str:
    """'typ' -> 'typ_1p20V_25C' (the kit's Liberty naming)."""
    c = sim.CORNERS[corner]
    return f"{c.name}_{c.vdd:.2f}V_{int(round(c.temp))}C".replace(".", "p").replace("-", "m")


def library_name(corner: str) -> str:
    return f"zalabs_{corner_suffix(corner)}"


_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '1pf' -> 1e-12 (base 'f', as capacitive_load_unit (1,pf))."""
    m = re.fullmatch(rf"\s*([\d.]+)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m:
        raise SetupError(f"cannot read Liberty unit {text!r} ({base})")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


@dataclass
class KitConventions:
    corner: str
    attrs: list[tuple[str, str]]  # simple header attributes as the kit writes them (quotes kept)
    units: list[tuple[str, str]]  # complex unit attributes, e.g. capacitive_load_unit (1,pf)
    defaults: list[tuple[str, str]]  # the kit's default_* header attributes it states
    op_cond: dict[str, str]
    delay_template: str
    power_template: str
    slews: list[str]  # index text as the kit writes it
    loads: list[str]
    time: float  # seconds per time unit
    cap: float  # farads per cap unit
    voltage: float  # volts per voltage unit
    leakage: float  # watts per leakage power unit

    @property
    def energy(self) -> float:  # joules per internal-power table unit (V^2 * C)
        return self.voltage ** 2 * self.cap


_HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)


@functools.cache
def kit_conventions(corner: str) -> KitConventions:
    lib = read_liberty(kit_path(STD_LIB.format(corner=corner_suffix(corner))))
    attrs = []
    for k in _HEADER_ATTRS:
        if k not in lib.attrs:
            raise SetupError(f"kit Liberty ({corner}) has no {k}")
        attrs.append((k, f'"{lib.attrs[k]}"' if k in lib.quoted else lib.attrs[k]))
    units = [(k, lib.complex[k]) for k in ("capacitive_load_unit",) if k in lib.complex]
    ops = lib.groups_named("operating_conditions")
    if not ops:
        raise SetupError(f"kit Liberty ({corner}) has no operating_conditions")
    c = sim.CORNERS[corner]
    if (abs(float(lib.attrs["nom_voltage"]) - c.vdd) > 1e-9
            or abs(float(lib.attrs["nom_temperature"]) - c.temp) > 1e-9):
        raise SetupError(f"kit Liberty nominal PVT {lib.attrs['nom_voltage']} V "
                         f"{lib.attrs['nom_temperature']} C differs from corner {corner}")

    def template(kind: str) -> Group:
        for g in lib.groups_named(kind):
            if (g.attrs.get("variable_1") == "input_net_transition" if kind == "lu_table_template"
                    else g.attrs.get("variable_1") == "input_transition_time") \
                    and g.attrs.get("variable_2") == "total_output_net_capacitance":
                return g
        raise SetupError(f"kit Liberty has no slew x load {kind}")

    dt, pt = template("lu_table_template"), template("power_lut_template")
    slews = [s.strip() for s in dt.complex["index_1"][0].split(",")]
    loads = [s.strip() for s in dt.complex["index_2"][0].split(",")]
    if ([s.strip() for s in pt.complex["index_1"][0].split(",")] != slews
            or [s.strip() for s in pt.complex["index_2"][0].split(",")] != loads):
        raise SetupError("kit delay and power templates have different indices")
    cap_unit = lib.complex["capacitive_load_unit"]
    defaults = [(k, f'"{lib.attrs[k]}"' if k in lib.quoted else lib.attrs[k])
                for k in _DEFAULT_ATTRS if k in lib.attrs]
    return KitConventions(
        corner, attrs, units, defaults, dict(ops[0].attrs), dt.args[0], pt.args[0], slews, loads,
        time=_unit(lib.attrs["time_unit"], "s"),
        cap=_unit(cap_unit[0] + cap_unit[1], "f"),
        voltage=_unit(lib.attrs["voltage_unit"], "V"),
        leakage=_unit(lib.attrs["leakage_power_unit"], "W"))


def cell_conventions(cell: str, corner: str) -> KitConventions:
    """The kit's conventions for one cell: a cell of drive strength n (catalogue) is
    characterised, as the kit characterises its x2..x16 cells, over the load index scaled by n
    after its first value (sg13g2_buf_8: 0.001, 0.1872 ... 2.4 pF), so its tables and its
    max_capacitance reach 0.3 pF x n. (With the x1 index for every drive, every cell stopped at
    0.3 pF, and OpenROAD's CTS, inferring its clock buffers from max_capacitance, built gcd's
    clock tree of za_buf_1 alone.)"""
    from .catalogue import catalogue
    k = kit_conventions(corner)
    d = catalogue().get(cell)
    n = d.drive if d else 1
    if n <= 1:
        return k
    return replace(k, loads=[k.loads[0]] + [f"{float(x) * n:g}" for x in k.loads[1:]])


# ---------------------------------------------------------------- Liberty reader

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)  # simple attributes
    complex: dict[str, list[str]] = field(default_factory=dict)  # name (a, b, ...);
    groups: list["Group"] = field(default_factory=list)
    quoted: set[str] = field(default_factory=set)  # simple attributes written as "strings"

    def groups_named(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def group(self, kind: str, arg: str | None = None) -> "Group | None":
        return next((g for g in self.groups if g.kind == kind
                     and (arg is None or (g.args and g.args[0] == arg))), None)


_LIB_TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)')


def parse_liberty(text: str) -> Group:
    """A small Liberty reader: groups, simple and complex attributes (all values as text)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks: list[tuple[str, str]] = []
    for m in _LIB_TOKEN.finditer(text):
        if m.group(1) is not None:
            toks.append(("s", m.group(1)))
        elif m.group(2):
            toks.append(("p", m.group(2)))
        else:
            toks.append(("w", m.group(3)))
    pos = 0

    def body(g: Group) -> None:
        nonlocal pos
        while pos < len(toks):
            kind, name = toks[pos]
            if kind == "p" and name == "}":
                pos += 1
                return
            pos += 1
            nxt = toks[pos][1]
            if nxt == ":":
                pos += 1
                val = []
                while toks[pos][1] != ";" or toks[pos][0] == "s":
                    if toks[pos][0] == "s":
                        g.quoted.add(name)
                    val.append(toks[pos][1])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val)
            elif nxt == "(":
                pos += 1
                args, cur = [], []
                while not (toks[pos][0] == "p" and toks[pos][1] == ")"):
                    k, v = toks[pos]
                    if k == "p" and v == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(v)
                    pos += 1
                if cur:
                    args.append(" ".join(cur))
                pos += 1
                if pos < len(toks) and toks[pos][1] == "{":
                    pos += 1
                    sub = Group(name, args)
                    body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos][1] == ";":
                        pos += 1
                    g.complex[name] = args
            elif nxt == ";":
                pos += 1
            else:
                raise ValueError(f"Liberty syntax near {name!r} {nxt!r}")

    root = Group("root", [])
    body(root)
    libs = root.groups_named("library")
    if len(libs) != 1:
        raise ValueError("not one library group")
    return libs[0]


@functools.lru_cache(maxsize=16)
def _read_cached(path: str, mtime: float) -> Group:
    return parse_liberty(Path(path).read_text())


def read_liberty(path: Path) -> Group:
    p = Path(path).resolve()
    return _read_cached(str(p), p.stat().st_mtime)


@dataclass
class Table:
    index_1: list[float]  # slews
    index_2: list[float]  # loads
    values: list[list[float]]

    def at(self, x: float, y: float) -> float:
        """Bilinear interpolation (linear extrapolation beyond the index), as STA tools do."""
        def seg(idx, v):
            i = max(0, min(len(idx) - 2, next((k for k in range(len(idx) - 1) if v <= idx[k + 1]),
                                              len(idx) - 2)))
            return i, (v - idx[i]) / (idx[i + 1] - idx[i])
        i, fx = seg(self.index_1, x)
        j, fy = seg(self.index_2, y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
                + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def table(g: Group, lib: Group | None = None) -> Table:
    def idx(name):
        if name in g.complex:
            return [float(x) for x in g.complex[name][0].split(",")]
        tmpl = lib.group("lu_table_template", g.args[0]) or lib.group("power_lut_template", g.args[0])
        return [float(x) for x in tmpl.complex[name][0].split(",")]
    rows = [[float(x) for x in r.split(",")] for r in g.complex["values"]]
    return Table(idx("index_1"), idx("index_2"), rows)


def timing_group(lib: Group, cell: str, pin: str, output: str) -> Group:
    c = lib.group("cell", cell)
    if c is None:
        raise KeyError(f"no cell {cell} in {lib.args}")
    out = c.group("pin", output)
    for t in out.groups_named("timing"):
        if t.attrs.get("related_pin") == pin and "when" not in t.attrs:
            return t
    raise KeyError(f"no unconditional timing arc {pin}->{output} in {cell}")


def power_group(lib: Group, cell: str, pin: str, output: str) -> Group:
    out = lib.group("cell", cell).group("pin", output)
    for t in out.groups_named("internal_power"):
        if t.attrs.get("related_pin") == pin and "when" not in t.attrs:
            return t
    raise KeyError(f"no internal_power {pin}->{output} in {cell}")


# ---------------------------------------------------------------- characterisation

@dataclass
class Point:
    delay: float  # s
    slew: float  # s
    energy: float  # J, internal (load share removed)


@dataclass
class CellChar:
    spec: CellSpec
    function: str
    area: float
    corner: str
    arcs: list[Arc]
    # (pin, output_rise) -> [slew][load] Point: the default arc, worst of every side state
    tables: dict[tuple[str, bool], list[list[Point]]]
    # (pin, input_rise) -> (slew index, F) per table point
    caps: dict[tuple[str, bool], list[tuple[int, float]]]
    leakage: list[tuple[dict[str, int], float]]  # state -> W
    # (pin, output_rise, side state) -> [slew][load] Point, one per sensitising state
    state_tables: dict[tuple, list[list[Point]]] = field(default_factory=dict)


def _internal_energy(r: sim.DelayResult, vdd: float) -> float:
    """Supply energy averaged over the VDD and VSS sources, less the load's share (see module
    doc). The bench stops before the output reaches its rail: the rest of the swing draws
    tail_cap x rest from one supply, of which the load's share is taken off again, leaving the
    cell's own output-side capacitance x rest (halved by the two-supply average)."""
    e = vdd * (r.q_vdd + r.q_vss) / 2 - r.request.load * vdd * abs(r.out_swing) / 2
    if r.tail_cap is not None:
        e += vdd * max(0.0, r.tail_cap - r.request.load) * r.out_rest / 2
    return e


def _requests(spec: CellSpec, arcs_: list[Arc], corner: str, slews: list[float],
              loads: list[float]) -> list[tuple[Arc, Case, int, int, sim.DelayRequest]]:
    out = []
    for arc in arcs_:
        for case in arc.cases:
            for i, s in enumerate(slews):
                for j, l in enumerate(loads):
                    out.append((arc, case, i, j, sim.DelayRequest(
                        arc.pin, arc.output, case.input_rise, dict(case.others), s, l, corner,
                        out_rise=case.output_rise, edge=LIB_EDGE)))
    return out


def _collect(spec: CellSpec, function: str, area: float, corner: str, arcs_: list[Arc],
             items, results, n_s: int, n_l: int, leak) -> CellChar:
    vdd = sim.CORNERS[corner].vdd
    tables: dict[tuple[str, bool], list[list[Point | None]]] = {}
    caps: dict[tuple[str, bool], list[float]] = {}
    states: dict[tuple, list[list[Point | None]]] = {}
    for (arc, case, i, j, req), r in zip(items, results):
        if not r.ok:
            raise CharError(f"{spec.name} {corner} {arc.pin}{'^' if case.input_rise else 'v'} "
                            f"slew {req.slew:.4g} load {req.load:.4g}: {r.error}")
        if r.out_rise != case.output_rise:
            raise CharError(f"{spec.name} {corner} {arc.pin}: output moved the wrong way "
                            f"for function {function}")
        p = Point(r.delay, r.out_slew, _internal_energy(r, vdd))
        st = states.setdefault((arc.pin, case.output_rise, case.others),
                               [[None] * n_l for _ in range(n_s)])
        st[i][j] = p
        t = tables.setdefault((arc.pin, case.output_rise), [[None] * n_l for _ in range(n_s)])
        old = t[i][j]
        # the default arc: the worst state, each quantity on its own (pessimistic)
        t[i][j] = p if old is None else Point(max(old.delay, p.delay), max(old.slew, p.slew),
                                              max(old.energy, p.energy))
        caps.setdefault((arc.pin, case.input_rise), []).append((i, r.cin))
    for key, c in caps.items():
        if min(x for _, x in c) <= 0:
            raise CharError(f"{spec.name} {corner} pin {key[0]}: input capacitance "
                            f"{min(x for _, x in c):.3g} F is not positive")
    return CellChar(spec, function, area, corner, arcs_, tables, caps, leak, states)


def characterise(cells: list[tuple[Path, CellSpec, float, str]], corners: list[str],
                 jobs: int | None = None, work_dir: Path | None = None,
                 slews: list[float] | None = None, loads: list[float] | None = None,
                 ) -> dict[tuple[str, str], CellChar]:
    """Every arc x slew x load (the kit's index unless given, in seconds/farads) of every
    cell at every corner, all decks in one process pool; plus leakage per input state.
    Returns {(cell, corner): CellChar}."""
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_char_"))
    def grid(cell: str, c: str) -> tuple[list[float], list[float]]:
        k = cell_conventions(cell, c)
        return (slews or [float(s) * k.time for s in k.slews],
                loads or [float(l) * k.cap for l in k.loads])
    jobs_, plan = [], []
    for spice, spec, area, function in cells:
        if len(spec.outputs) != 1:
            raise CharError(f"{spec.name}: one output expected, got {spec.outputs}")
        arcs_ = arcs(function, spec.inputs, spec.outputs[0])
        items = []
        for c in corners:
            items += _requests(spec, arcs_, c, *grid(spec.name, c))
        jobs_.append(sim.DelayJob(Path(spice), spec.name, [it[-1] for it in items],
                                  spec.power[0], spec.power[1]))
        plan.append((spice, spec, area, function, arcs_, items))
    results = sim.measure_many(jobs_, jobs=jobs, work_dir=work / "delay", currents=True)

    def leak(args):
        spice, spec, c = args
        states = [dict(zip(spec.inputs, v)) for v in product((0, 1), repeat=len(spec.inputs))]
        w = sim.measure_leakage(spice, spec.name, spec.inputs, states, c, power=spec.power[0],
                                ground=spec.power[1], work_dir=work / "leakage" / spec.name)
        return list(zip(states, w))

    todo = [(p[0], p[1], c) for p in plan for c in corners]
    with ThreadPoolExecutor(max_workers=jobs or sim._cores()) as pool:
        leaks = dict(zip([(t[1].name, t[2]) for t in todo], pool.map(leak, todo)))
    out = {}
    for (spice, spec, area, function, arcs_, items), res in zip(plan, results):
        for c in corners:
            sel = [(it, r) for it, r in zip(items, res) if it[-1].corner == c]
            out[(spec.name, c)] = _collect(spec, function, area, c, arcs_, [s[0] for s in sel],
                                           [s[1] for s in sel], *map(len, grid(spec.name, c)),
                                           leaks[(spec.name, c)])
    return out


# ---------------------------------------------------------------- Liberty writer

def _num(x: float, decimals: int) -> str:
    s = f"{x:.{decimals}f}"
    return s[1:] if re.fullmatch(r"-0\.?0*", s) else s  # no "-0.000"


# Fixed decimals per quantity (kit units ns, pF, pJ, pW, um2): regenerating gives the same bytes.
TIME_DEC, CAP_DEC, ENERGY_DEC, LEAK_DEC, AREA_DEC = 6, 7, 7, 4, 4


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _table_text(kind: str, template: str, k: KitConventions, rows: list[list[float]],
                dec: int, ind: str) -> list[str]:
    vals = [", ".join(_num(v, dec) for v in row) for row in rows]
    out = [f"{ind}{kind} ({template}) {{",
           f'{ind}  index_1 ("{", ".join(k.slews)}");',
           f'{ind}  index_2 ("{", ".join(k.loads)}");',
           f"{ind}  values ( \\"]
    out += [f'{ind}    "{v}"' + (", \\" if n < len(vals) - 1 else " \\") for n, v in enumerate(vals)]
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def sdf_cond(state) -> str:
    """A side state as the kit writes sdf_cond: "(A1 == 1'b1 && A2 == 1'b0)"."""
    return "(" + " && ".join(f"{p} == 1'b{v}" for p, v in state) + ")"


def max_capacitance(tables: list[list[list[Point]]], k: KitConventions) -> float:
    """The load (cap units) at which the output slew reaches the library's max_transition
    (the last slew index value), at the largest input slew, over every table of the output;
    linear between index loads, never beyond the index (STA would extrapolate past it)."""
    limit = float(k.slews[-1]) * k.time
    loads = [float(x) * k.cap for x in k.loads]
    best = loads[-1]
    for t in tables:
        row = [p.slew for p in t[-1]]
        for j in range(len(loads)):
            if row[j] > limit:
                if j == 0:
                    best = min(best, loads[0])
                else:
                    f = (limit - row[j - 1]) / (row[j] - row[j - 1])
                    best = min(best, loads[j - 1] + f * (loads[j] - loads[j - 1]))
                break
    return best / k.cap


def _footprint(name: str) -> str | None:
    from .catalogue import catalogue
    d = catalogue().get(name)
    return d.footprint if d else None


def _dont_use(name: str) -> bool:
    from .catalogue import catalogue
    d = catalogue().get(name)
    return bool(d and d.dont_use)


def _head(name: str, area: float, leak_mean: float, pwr: str, gnd: str,
          extra: tuple[str, ...] = ()) -> list[str]:
    L = [f"  cell ({name}) {{", f"    area : {_num(area, AREA_DEC)};"]
    fp = _footprint(name)
    if fp:
        L.append(f'    cell_footprint : "{fp}";')
    if _dont_use(name) and "    dont_use : true;" not in extra:
        L.append("    dont_use : true;")
    L += [f"    cell_leakage_power : {_num(leak_mean, LEAK_DEC)};", *extra,
          f"    pg_pin ({pwr}) {{", "      pg_type : primary_power;", f"      voltage_name : {pwr};", "    }",
          f"    pg_pin ({gnd}) {{", "      pg_type : primary_ground;", f"      voltage_name : {gnd};", "    }"]
    return L


# The pin capacitance is the mean over the table points at the first PIN_CAP_SLEWS input slews
# (0.0186 and 0.0966 ns): the edges of a lightly loaded driver, where the pin is a large part of
# its load; behind a heavily loaded driver (slow edges) it hardly moves the delay. At slow
# input edges the pin takes more charge before its 50 % crossing (its output starts moving
# first): za_nand2_1 A rising 3.01 fF at 0.0186 ns, 3.62 fF at 2.5 ns. The mean over every point
# (3.34 fF) was 8-11 % above the plain capacitor that gives a real za_inv_1 driver the same delay
# (za_nand2_1 A, za_nor2_1 A, za_dff_1 CLK at typ; tests/test_real_driver.py); the range
# (min/max) is still over every point.
PIN_CAP_SLEWS = 2


def pin_cap(points: list[tuple[int, float]]) -> float:
    """The Liberty capacitance from (slew index, F) points (see PIN_CAP_SLEWS)."""
    fast = [x for i, x in points if i < PIN_CAP_SLEWS]
    if not fast:
        raise CharError(f"no input capacitance at the first {PIN_CAP_SLEWS} slews")
    return sum(fast) / len(fast)


def _arc_tables(ch: CellChar, pin: str, state) -> tuple[list, list]:
    if state is None:
        return ch.tables.get((pin, True)), ch.tables.get((pin, False))
    return ch.state_tables.get((pin, True, state)), ch.state_tables.get((pin, False, state))


def cell_text(ch: CellChar, k: KitConventions) -> list[str]:
    spec = ch.spec
    pwr, gnd = spec.power
    out = spec.outputs[0]
    leak_units = [(st, w / k.leakage) for st, w in ch.leakage]
    L = _head(spec.name, ch.area, sum(w for _, w in leak_units) / len(leak_units), pwr, gnd)
    for st, w in leak_units:
        L += ["    leakage_power () {", f"      value : {_num(w, LEAK_DEC)};",
              f'      when : "{_when(st)}";', "    }"]
    for p in spec.inputs:
        pr, pf = ch.caps[(p, True)], ch.caps[(p, False)]
        mr, mf = pin_cap(pr) / k.cap, pin_cap(pf) / k.cap
        cr, cf = [x for _, x in pr], [x for _, x in pf]
        L += [f"    pin ({p}) {{",
              "      direction : input;",
              f"      related_power_pin : {pwr};",
              f"      related_ground_pin : {gnd};",
              f"      max_transition : {k.slews[-1]};",
              f"      capacitance : {_num((mr + mf) / 2, CAP_DEC)};",
              f"      rise_capacitance : {_num(mr, CAP_DEC)};",
              f"      rise_capacitance_range ({_num(min(cr) / k.cap, CAP_DEC)}, {_num(max(cr) / k.cap, CAP_DEC)});",
              f"      fall_capacitance : {_num(mf, CAP_DEC)};",
              f"      fall_capacitance_range ({_num(min(cf) / k.cap, CAP_DEC)}, {_num(max(cf) / k.cap, CAP_DEC)});",
              "    }"]
    L += [f"    pin ({out}) {{",
          "      direction : output;",
          f'      function : "{ch.function}";',
          f"      related_power_pin : {pwr};",
          f"      related_ground_pin : {gnd};",
          f"      min_capacitance : {k.loads[0]};",
          f"      max_capacitance : {_num(max_capacitance(list(ch.tables.values()), k), CAP_DEC)};"]
    ind = "        "
    # (pin, state or None for the default arc, sense): per-state arcs first, as the kit does
    groups = []
    for arc in ch.arcs:
        sts = states_of(arc)
        if len(sts) > 1:
            groups += [(arc.pin, st, state_sense(arc, st)) for st in sts]
        groups.append((arc.pin, None, arc.sense))
    for pin, st, sense in groups:
        rise, fall = _arc_tables(ch, pin, st)
        L += ["      timing () {", f'        related_pin : "{pin}";']
        if st is not None:
            L += [f'        sdf_cond : "{sdf_cond(st)}";']
        L += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
        if st is not None:
            L += [f'        when : "{_when(dict(st))}";']
        for e, t in (("rise", rise), ("fall", fall)):
            if t is None:
                continue
            L += _table_text(f"cell_{e}", k.delay_template, k,
                             [[p.delay / k.time for p in r] for r in t], TIME_DEC, ind)
            L += _table_text(f"{e}_transition", k.delay_template, k,
                             [[p.slew / k.time for p in r] for r in t], TIME_DEC, ind)
        L += ["      }"]
    for pin, st, _ in groups:
        rise, fall = _arc_tables(ch, pin, st)
        L += ["      internal_power () {", f'        related_pin : "{pin}";']
        if st is not None:
            L += [f'        when : "{_when(dict(st))}";']
        for e, t in (("rise", rise), ("fall", fall)):
            if t is None:
                continue
            L += _table_text(f"{e}_power", k.power_template, k,
                             [[p.energy / k.energy for p in r] for r in t], ENERGY_DEC, ind)
        L += ["      }"]
    L += ["    }", "  }"]
    return L


@dataclass
class PassiveChar:
    """A cell without timing (tie, fill, decap): area, leakage and what the tools need to
    know of it (the kit's attributes for the same kind of cell)."""
    name: str
    kind: str  # catalogue kind: tie / fill / decap
    area: float
    corner: str
    leakage: float  # W, DC from VDD
    output: str | None = None
    function: str | None = None
    power: tuple[str, str] = ("VDD", "VSS")


def passive_text(ch: PassiveChar, k: KitConventions) -> list[str]:
    pwr, gnd = ch.power
    extra = ()
    if ch.kind in ("fill", "decap"):
        # as the kit: placed by the flow's filler/decap steps only, never chosen by synthesis
        extra = ("    dont_touch : true;", "    dont_use : true;",
                 f"    is_{'filler' if ch.kind == 'fill' else 'decap'}_cell : true;")
    L = _head(ch.name, ch.area, ch.leakage / k.leakage, pwr, gnd, extra)
    if ch.output:
        L += [f"    pin ({ch.output}) {{", "      direction : output;",
              f'      function : "{ch.function}";',
              f"      related_power_pin : {pwr};", f"      related_ground_pin : {gnd};", "    }"]
    L += ["  }"]
    return L


# Header defaults the kit's Liberty states; ours are read from it (same index, same limits).
_DEFAULT_ATTRS = ("default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
                  "default_max_capacitance", "default_max_fanout", "default_max_transition",
                  "default_output_pin_cap", "default_cell_leakage_power",
                  "default_leakage_power_density")


def library_header(corner: str, power: tuple[str, str] = ("VDD", "VSS"),
                   with_flops: bool = False) -> list[str]:
    """The library group's opening lines for one corner, up to the first cell: the kit's
    attributes, defaults, units, operating conditions and templates (flop templates when the
    library holds flip-flops)."""
    k = kit_conventions(corner)
    name = library_name(corner)
    c = sim.CORNERS[corner]
    L = [f"library ({name}) {{",
         '  comment : "zalabs standard cells: Magic C-only extraction, ngspice with the kit\'s PSP '
         'models, conventions and index of the kit\'s Liberty for this corner";']
    for key, val in k.attrs:
        L.append(f"  {key} : {val};")
    for key, val in k.defaults:
        L.append(f"  {key} : {val};")
    for key, args in k.units:
        L.append(f"  {key} ({', '.join(args)});")
    L += [f"  voltage_map ({power[0]}, {c.vdd:.2f});",
          f"  voltage_map ({power[1]}, {0:.2f});",
          f"  operating_conditions ({name}) {{"]
    L += [f"    {key} : {val};" for key, val in k.op_cond.items()]
    L += ["  }", f"  default_operating_conditions : {name};",
          f"  lu_table_template ({k.delay_template}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{", ".join(k.slews)}");',
          f'    index_2 ("{", ".join(k.loads)}");',
          "  }",
          f"  power_lut_template ({k.power_template}) {{",
          "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{", ".join(k.slews)}");',
          f'    index_2 ("{", ".join(k.loads)}");',
          "  }"]
    if with_flops:
        from .seqchar import flop_templates
        L += flop_templates(k)
    return L


def cell_blocks(chars: list[CellChar], corner: str, flops: list = (),
                passive: list[PassiveChar] = ()) -> dict[str, str]:
    """Each cell's Liberty group (text, newline-terminated) by cell name."""
    k = kit_conventions(corner)
    blocks = [(ch.spec.name, cell_text(ch, cell_conventions(ch.spec.name, corner))) for ch in chars]
    blocks += [(pc.name, passive_text(pc, k)) for pc in passive]
    if flops:
        from .seqchar import flop_cell_text
        blocks += [(fc.flop.name, flop_cell_text(fc, k)) for fc in flops]
    return {n: "\n".join(text) + "\n" for n, text in blocks}


def assemble_library(corner: str, blocks: dict[str, str], with_flops: bool,
                     power: tuple[str, str] = ("VDD", "VSS")) -> str:
    """The library text: header, the cells' groups in name order, the closing brace."""
    head = "\n".join(library_header(corner, power, with_flops)) + "\n"
    return head + "".join(blocks[n] for n in sorted(blocks)) + "}\n"


def split_library(text: str) -> tuple[str, dict[str, str]]:
    """(header, {cell: group text}) of a library written by assemble_library."""
    starts = [m.start() for m in re.finditer(r"^  cell \((\S+)\) \{$", text, flags=re.M)]
    if not starts:
        return text, {}
    head, blocks = text[:starts[0]], {}
    for a, b in zip(starts, starts[1:] + [text.rindex("}\n")]):
        blk = text[a:b]
        blocks[re.match(r"  cell \((\S+)\)", blk).group(1)] = blk
    return head, blocks


def library_text(chars: list[CellChar], corner: str, flops: list = (),
                 passive: list[PassiveChar] = ()) -> str:
    """The library for one corner: our combinational cells, cells without timing and, when
    given, flip-flops characterised by seqchar (FlopChar; their constraint and passive-power
    templates added)."""
    power = chars[0].spec.power if chars else ("VDD", "VSS")
    return assemble_library(corner, cell_blocks(chars, corner, flops, passive), bool(flops), power)


LIB_CORNERS = ("typ", "slow", "fast")


def characterise_passive(cells: list[tuple[Path, CellSpec, float, str]], corners: list[str],
                         kinds: dict[str, str], work_dir: Path) -> dict[tuple[str, str], PassiveChar]:
    """Leakage of the cells without timing: DC current from VDD at each corner (dccheck's
    supply bench) times VDD; a cell with no device in its extraction (fill) leaks nothing."""
    from .dccheck import supply_bench
    from .extract import parse_devices
    out = {}
    for spice, spec, area, function in cells:
        devs = parse_devices(Path(spice), spec.name)
        if devs:
            cur = supply_bench(Path(spice), spec.name, Path(work_dir) / spec.name, corners, ac=False,
                               outputs=tuple(spec.outputs))
        for c in corners:
            w = cur[c][0] * sim.CORNERS[c].vdd if devs else 0.0
            if w < 0:
                raise CharError(f"{spec.name} {c}: negative leakage {w:.3g} W")
            out[(spec.name, c)] = PassiveChar(
                spec.name, kinds[spec.name], area, c, w, spec.outputs[0] if spec.outputs else None,
                function or None, spec.power)
    return out


def write_libraries(cells: list[tuple[Path, CellSpec, float, str]], out_dir: Path,
                    jobs: int | None = None, *, corners: tuple[str, ...] = LIB_CORNERS,
                    work_dir: Path | None = None) -> dict[str, Path]:
    """Characterise the cells (extracted spice, spec, area um2, Liberty function) and write
    out_dir/zalabs_<corner suffix>.lib per corner. Returns {corner: path}.

    A cell's catalogue kind says how: combinational cells by their arcs (`characterise`),
    flip-flops by seqchar, tie/fill/decap cells by their leakage alone. A cell that is not in
    the catalogue (a kit cell, a test cell) is taken as combinational."""
    import time as _time
    from .catalogue import COMB, SEQ, catalogue
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_char_"))
    cat = catalogue()
    kind = {spec.name: cat[spec.name].kind if spec.name in cat else COMB for _, spec, _, _ in cells}
    comb = [c for c in cells if kind[c[1].name] == COMB]
    seq = [c for c in cells if kind[c[1].name] == SEQ]
    rest = [c for c in cells if kind[c[1].name] not in (COMB, SEQ)]
    t0 = _time.monotonic()
    chars = characterise(comb, list(corners), jobs, work) if comb else {}
    t1 = _time.monotonic()
    flops = {}
    if seq:
        from . import seqchar
        flops = seqchar.characterise([(spice, cat[spec.name].flop, area) for spice, spec, area, _ in seq],
                                     list(corners), jobs, work / "seq")
    t2 = _time.monotonic()
    passive = characterise_passive(rest, list(corners), kind, work / "passive") if rest else {}
    print(f"[zalabs] Liberty: {len(comb)} combinational cells {t1 - t0:.0f} s, {len(seq)} "
          f"flip-flops {t2 - t1:.0f} s, {len(rest)} cells without timing "
          f"{_time.monotonic() - t2:.0f} s ({len(corners)} corners)", flush=True)
    paths = {}
    for c in corners:
        p = out_dir / f"{library_name(c)}.lib"
        p.write_text(library_text([chars[(spec.name, c)] for _, spec, _, _ in comb], c,
                                  [flops[(spec.name, c)] for _, spec, _, _ in seq],
                                  [passive[(spec.name, c)] for _, spec, _, _ in rest]))
        paths[c] = p
    return paths


# ---------------------------------------------------------------- re-simulation check

@dataclass
class ResimRow:
    table: str  # cell_rise ...
    library: float  # bilinear interpolation of the table, lib units
    simulated: float  # lib units
    error: float  # relative to the simulation

    @property
    def passed(self) -> bool:
        return abs(self.error) <= RESIM_LIMIT


RESIM_LIMIT = spec.number("tolerances", "resim")


@dataclass
class ResimCheck:
    cell: str
    corner: str
    pin: str
    output: str
    slew: float  # lib units (off the index)
    load: float
    limit: float
    rows: list[ResimRow]

    @property
    def passed(self) -> bool:
        return bool(self.rows) and all(r.passed for r in self.rows)

    def __str__(self) -> str:
        head = (f"{self.cell} {self.corner} {self.pin}->{self.output} at slew {self.slew:.5f} "
                f"load {self.load:.5f}: {'PASS' if self.passed else 'FAIL'} (limit {self.limit:.0%})")
        return "\n".join([head] + [f"  {r.table}: library {r.library:.5f} sim {r.simulated:.5f} "
                                   f"({r.error:+.1%})" for r in self.rows])


def resim_check(lib_path: Path, cell: str, extracted_spice: Path, corner: str, *,
                pin: str | None = None, work_dir: Path | None = None) -> ResimCheck:
    """Re-simulate one arc (the first input's, unless `pin`) at an off-grid slew and load
    (geometric means of the 4th/5th slew and 3rd/4th load index values) and compare the four
    tables of that arc, interpolated, with the simulation: each within the specification's
    re-simulation tolerance ([tolerances.resim])."""
    lib = read_liberty(lib_path)
    g = lib.group("cell", cell)
    if g is None:
        raise KeyError(f"no cell {cell} in {lib_path}")
    pins = [p for p in g.groups_named("pin")]
    inputs = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outp = next(p for p in pins if p.attrs.get("direction") == "output")
    function = outp.attrs["function"]
    arc = next(a for a in arcs(function, inputs, outp.args[0]) if pin is None or a.pin == pin)
    tg = timing_group(lib, cell, arc.pin, arc.output)
    tabs = {n: table(tg.group(n), lib) for n in ("cell_rise", "cell_fall", "rise_transition",
                                                   "fall_transition")}
    idx1, idx2 = tabs["cell_rise"].index_1, tabs["cell_rise"].index_2
    s_lib = math.sqrt(idx1[3] * idx1[4])
    l_lib = math.sqrt(idx2[2] * idx2[3])
    k = _lib_units(lib)
    reqs = [sim.DelayRequest(arc.pin, arc.output, c.input_rise, dict(c.others), s_lib * k[0],
                             l_lib * k[1], corner, out_rise=c.output_rise, edge=LIB_EDGE)
            for c in arc.cases]
    power = next((p.args[0] for p in g.groups_named("pg_pin")
                  if p.attrs.get("pg_type") == "primary_power"), "VDD")
    ground = next((p.args[0] for p in g.groups_named("pg_pin")
                   if p.attrs.get("pg_type") == "primary_ground"), "VSS")
    # Kept in the sim cache: the re-simulation of an arc is the same whatever the table says
    # (the damage suite's halved table re-uses the views check's waveforms).
    res = sim.measure_delays(extracted_spice, cell, reqs, power=power, ground=ground,
                             work_dir=work_dir, cache=True)
    got: dict[str, float] = {}
    for c, r in zip(arc.cases, res):
        if not r.ok:
            raise CharError(f"resim {cell} {arc.pin}: {r.error}")
        e = "rise" if c.output_rise else "fall"
        got[f"cell_{e}"] = max(got.get(f"cell_{e}", 0.0), r.delay / k[0])
        got[f"{e}_transition"] = max(got.get(f"{e}_transition", 0.0), r.out_slew / k[0])
    rows = []
    for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        libv = tabs[n].at(s_lib, l_lib)
        rows.append(ResimRow(n, libv, got[n], (libv - got[n]) / got[n]))
    return ResimCheck(cell, corner, arc.pin, arc.output, s_lib, l_lib, RESIM_LIMIT, rows)


def worst_state_problems(lib_path: Path) -> list[str]:
    """Where a cell's default arc (no `when`) is better than one of its state arcs of the same
    related pin: a table point below the state's (delays and transitions) beyond rounding.
    Empty when every default arc is the worst case, as STA needs it to be."""
    lib = read_liberty(lib_path)
    tol = 10.0 ** -TIME_DEC
    bad = []
    for c in lib.groups_named("cell"):
        for pin in c.groups_named("pin"):
            tgs = pin.groups_named("timing")
            for rel in dict.fromkeys(t.attrs.get("related_pin") for t in tgs):
                mine = [t for t in tgs if t.attrs.get("related_pin") == rel]
                dflt = [t for t in mine if "when" not in t.attrs]
                states = [t for t in mine if "when" in t.attrs]
                if not states:
                    continue
                if len(dflt) != 1:
                    bad.append(f"{c.args[0]} {rel}->{pin.args[0]}: {len(dflt)} default arcs "
                               f"beside {len(states)} state arcs")
                    continue
                for t in states:
                    for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        if t.group(n) is None:
                            continue
                        if dflt[0].group(n) is None:
                            bad.append(f"{c.args[0]} {rel}->{pin.args[0]}: default arc has no {n}")
                            continue
                        a, b = table(dflt[0].group(n), lib), table(t.group(n), lib)
                        worse = [(i, j) for i, r in enumerate(b.values) for j, v in enumerate(r)
                                 if a.values[i][j] < v - tol]
                        if worse:
                            i, j = worse[0]
                            bad.append(f"{c.args[0]} {rel}->{pin.args[0]} {n}: default "
                                       f"{a.values[i][j]:.6f} < {b.values[i][j]:.6f} when "
                                       f"{t.attrs['when']} at [{i}][{j}] ({len(worse)} points)")
    return bad


def energy_problems(lib_path: Path) -> list[str]:
    """Where an output event's internal energy is negative: a rise_power or fall_power entry
    below zero in an output pin's internal_power (every related pin, default and `when` arcs).
    An event that moves the output draws its load's charge and its own short-circuit and
    internal-node charge: what is left once the load's share is taken off cannot be negative.
    Empty when every such entry is zero or more."""
    lib = read_liberty(lib_path)
    bad = []
    for c in lib.groups_named("cell"):
        for pin in c.groups_named("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            for pg in pin.groups_named("internal_power"):
                for n in ("rise_power", "fall_power"):
                    if pg.group(n) is None:
                        continue
                    vals = [(i, j, v) for i, r in enumerate(table(pg.group(n), lib).values)
                            for j, v in enumerate(r) if v < 0]
                    if vals:
                        i, j, v = min(vals, key=lambda x: x[2])
                        when = f" when {pg.attrs['when']}" if "when" in pg.attrs else ""
                        bad.append(f"{c.args[0]} {pg.attrs.get('related_pin')}->{pin.args[0]}"
                                   f"{when} {n}: {len(vals)} negative entries, least {v:g} at "
                                   f"[{i}][{j}]")
    return bad


# How each constraint may move down its constrained-pin slew index (rows of index_1), as the
# criterion (zalabs.seqchar: 10 % CLK->Q push-out, or Q's excursion for removal) makes it: a
# slower D or release edge reaches the level the latch needs later after its 50 % crossing, so
# setup and recovery grow with it and hold and removal shrink (the kit's flops alike, at every
# corner). Along the related (CLK) slew nothing is required: the CLK inverter's threshold sits
# below 50 % of VDD, so a slow CLK samples before its 50 % crossing and a table may turn.
CONSTRAINT_TREND = {"setup_rising": 1, "recovery_rising": 1, "hold_rising": -1,
                    "removal_rising": -1}


def constraint_problems(lib_path: Path) -> list[str]:
    """Where a constraint table has a shape its criterion cannot give: a setup or recovery
    value below the one at a faster constrained-pin slew, or a hold or removal value above it,
    by more than the searches' resolution (seqchar.BISECT_RES: each value is the passing end
    of a bracket that wide, so two values in the right order may read reversed by less).
    min_pulse_width is not held to a trend: measured at 50 %, a slow pulse crosses the CLK
    inverter's lower threshold for longer. Empty when every table has its shape."""
    from .seqchar import BISECT_RES
    lib = read_liberty(lib_path)
    t_unit = _lib_units(lib)[0]
    slack = BISECT_RES / t_unit
    bad = []
    for c in lib.groups_named("cell"):
        for pin in c.groups_named("pin"):
            for tg in pin.groups_named("timing"):
                tt = tg.attrs.get("timing_type")
                trend = CONSTRAINT_TREND.get(tt)
                if trend is None:
                    continue
                for n in ("rise_constraint", "fall_constraint"):
                    g = tg.group(n)
                    if g is None:
                        continue
                    rows = table(g, lib).values
                    for k in range(len(rows[0])):
                        col = [r[k] for r in rows]
                        for i in range(1, len(col)):
                            step = (col[i] - col[i - 1]) * trend
                            if step < -slack - 1e-12:
                                bad.append(f"{c.args[0]} {pin.args[0]} {tt} {n}: "
                                           f"{col[i - 1]:g} -> {col[i]:g} column {k}, rows "
                                           f"{i - 1}->{i} ({'falls' if trend > 0 else 'rises'} "
                                           f"by {abs(step):g}, more than {slack:g})")
    return bad


def _lib_units(lib: Group) -> tuple[float, float, float, float]:
    """(s per time unit, F per cap unit, V per voltage unit, W per leakage unit) of a library."""
    cu = lib.complex["capacitive_load_unit"]
    return (_unit(lib.attrs["time_unit"], "s"), _unit(cu[0] + cu[1], "f"),
            _unit(lib.attrs["voltage_unit"], "V"), _unit(lib.attrs["leakage_power_unit"], "W"))


# ---------------------------------------------------------------- kit comparison

def kit_cell_gds(cell: str, dest: Path, rename: str | None = None) -> Path:
    """One kit cell copied out of the kit GDS into a scratch GDS (the kit file is only read),
    optionally under another name."""
    import klayout.db as kdb
    from .tech import STD_GDS
    src = kdb.Layout()
    src.read(str(kit_path(STD_GDS)))
    if src.cell(cell) is None:
        raise SetupError(f"kit GDS has no cell {cell}")
    out = kdb.Layout()
    out.dbu = src.dbu
    out.create_cell(rename or cell).copy_tree(src.cell(cell))
    dest.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(dest))
    return dest


def kit_cell_spec(cell: str, corner: str = "typ") -> tuple[CellSpec, str, float]:
    """(spec, function, area) of a kit cell from the kit's Liberty (pins in Liberty order)."""
    lib = read_liberty(kit_path(STD_LIB.format(corner=corner_suffix(corner))))
    g = lib.group("cell", cell)
    if g is None:
        raise SetupError(f"kit Liberty has no cell {cell}")
    pins = g.groups_named("pin")
    ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outs = [p for p in pins if p.attrs.get("direction") == "output"]
    if len(outs) != 1:
        raise CharError(f"{cell}: one output expected")
    return (CellSpec(cell, ins, [outs[0].args[0]], cell), outs[0].attrs["function"],
            float(g.attrs["area"]))


@dataclass
class Figures:
    """One cell's comparison numbers (ns, fF, pW, fJ); delays/slews are the worst arc."""
    area: float
    cin: float
    leakage: float
    delay: dict[tuple[str, bool], float]  # (load label, output rise) -> ns
    slew: dict[tuple[str, bool], float]
    energy: dict[str, float]  # load label -> fJ, mean of rise and fall over the arcs


def _harness_figures(spice: Path, spec: CellSpec, function: str, area: float,
                     slew: float, loads: dict[str, float], work: Path, jobs) -> Figures:
    arcs_ = arcs(function, spec.inputs, spec.outputs[0])
    items = []
    for label, load in loads.items():
        for arc in arcs_:
            for case in arc.cases:
                items.append((label, case, sim.DelayRequest(
                    arc.pin, arc.output, case.input_rise, dict(case.others), slew, load, "typ",
                    out_rise=case.output_rise, edge=LIB_EDGE)))
    res = sim.measure_delays(spice, spec.name, [i[-1] for i in items], power=spec.power[0],
                             ground=spec.power[1], jobs=jobs, work_dir=work / "delay",
                             currents=True)
    vdd = sim.CORNERS["typ"].vdd
    delay: dict = {}
    slw: dict = {}
    en: dict[str, list[float]] = {}
    cins = []
    for (label, case, req), r in zip(items, res):
        if not r.ok:
            raise CharError(f"{spec.name}: {r.error}")
        key = (label, case.output_rise)
        delay[key] = max(delay.get(key, 0.0), r.delay * 1e9)
        slw[key] = max(slw.get(key, 0.0), r.out_slew * 1e9)
        en.setdefault(label, []).append(_internal_energy(r, vdd) * 1e15)
        cins.append(r.cin * 1e15)
    states = [dict(zip(spec.inputs, v)) for v in product((0, 1), repeat=len(spec.inputs))]
    leak = sim.measure_leakage(spice, spec.name, spec.inputs, states, "typ",
                               power=spec.power[0], ground=spec.power[1], work_dir=work / "leak")
    return Figures(area, sum(cins) / len(cins), sum(leak) / len(leak) * 1e12, delay, slw,
                   {k: sum(v) / len(v) for k, v in en.items()})


def _liberty_figures(lib_path: Path, cell: str, slew_ns: float, loads: dict[str, float]) -> Figures:
    lib = read_liberty(lib_path)
    t, c, v, w = _lib_units(lib)
    g = lib.group("cell", cell)
    pins = g.groups_named("pin")
    ins = [p for p in pins if p.attrs.get("direction") == "input"]
    out = next(p for p in pins if p.attrs.get("direction") == "output")
    s = slew_ns * 1e-9 / t
    delay, slw, en = {}, {}, {}
    for label, load in loads.items():
        l_ = load / c
        es = []
        for tg in out.groups_named("timing"):
            if "when" in tg.attrs:
                continue
            for rise in (True, False):
                e = "rise" if rise else "fall"
                delay[(label, rise)] = max(delay.get((label, rise), 0.0),
                                           table(tg.group(f"cell_{e}"), lib).at(s, l_) * t * 1e9)
                slw[(label, rise)] = max(slw.get((label, rise), 0.0),
                                         table(tg.group(f"{e}_transition"), lib).at(s, l_) * t * 1e9)
        for pg in out.groups_named("internal_power"):
            if "when" in pg.attrs:
                continue
            es += [table(pg.group(f"{e}_power"), lib).at(s, l_) * v * v * c * 1e15
                   for e in ("rise", "fall")]
        en[label] = sum(es) / len(es)
    cin = sum(float(p.attrs["capacitance"]) for p in ins) / len(ins) * c * 1e15
    return Figures(float(g.attrs["area"]), cin, float(g.attrs["cell_leakage_power"]) * w * 1e12,
                   delay, slw, en)


def kit_compare(cells: list[tuple[Path, CellSpec, float, str]], our_typ_lib: Path, out_md: Path,
                work_dir: Path, jobs: int | None = None) -> str:
    """docs/reports/kit_compare.md: each of our cells beside its kit nearest cell, the kit
    cell both from the kit's Liberty and from our harness on the kit cell extracted from the
    kit GDS (so harness and cell differences can be told apart). Typical corner, input slew
    0.0966 ns (a kit index value), loads FO4 (4x our cell's mean input cap from our typ
    Liberty) and 23.4 fF (a kit index value)."""
    from .extract import extract
    work = Path(work_dir)
    k = kit_conventions("typ")
    slew_lib = k.slews[1]
    slew = float(slew_lib) * k.time
    ours = read_liberty(our_typ_lib)
    kit_lib = kit_path(STD_LIB.format(corner=corner_suffix("typ")))
    load_lbl = f"{float(k.loads[1]) * k.cap * 1e15:g} fF"
    rows = []
    for spice, spec, area, function in cells:
        g = ours.group("cell", spec.name)
        if g is None:
            raise CharError(f"{spec.name} is not in {our_typ_lib}")
        u = _lib_units(ours)
        cin = [float(p.attrs["capacitance"]) * u[1] for p in g.groups_named("pin")
               if p.attrs.get("direction") == "input"]
        fo4 = 4 * sum(cin) / len(cin)
        loads = {"FO4": fo4, load_lbl: float(k.loads[1]) * k.cap}
        kspec, kfunc, karea = kit_cell_spec(spec.kit_nearest)
        kgds = kit_cell_gds(spec.kit_nearest, work / "kit" / f"{spec.kit_nearest}.gds")
        kspice = extract(kgds, spec.kit_nearest, work / "kit" / spec.kit_nearest)
        mine = _harness_figures(spice, spec, function, area, slew, loads, work / spec.name, jobs)
        kh = _harness_figures(kspice, kspec, kfunc, karea, slew, loads,
                              work / "kit" / f"{spec.kit_nearest}_run", jobs)
        kl = _liberty_figures(kit_lib, spec.kit_nearest, float(slew_lib), loads)
        rows.append((spec, fo4, mine, kh, kl))

    def line(name, a, b, c, dec):
        r1 = f"{a / b:.2f}" if b else "-"
        r2 = f"{b / c:.2f}" if c else "-"
        return f"| {name} | {a:.{dec}f} | {b:.{dec}f} | {c:.{dec}f} | {r1} | {r2} |"

    md = ["# Our cells beside the kit's nearest cells",
          "",
          "Generated by `zalabs.liberty.kit_compare` (typical corner, "
          f"{sim.CORNERS['typ'].vdd:.2f} V, {sim.CORNERS['typ'].temp:g} C). Every number is measured:",
          "",
          "- **ours**: our harness (Magic C-only extraction, ngspice, `zalabs.sim`) on our cell;",
          "- **kit, harness**: the same harness on the kit cell, extracted from a scratch copy of the kit GDS;",
          "- **kit, Liberty**: the kit's own Liberty, bilinear interpolation.",
          "",
          "ours / kit-harness is the cell difference. kit-harness / kit-Liberty is what lies "
          "between our harness on the kit's layout and the kit's own tables: the harness (input "
          "edges of the same shape, 1-3 % on the kit's single-stage cells), our C-only extraction "
          "against the netlist the kit's tables were made from (internal wiring of multi-stage "
          "cells), and, where the load is off the kit table's load index (FO4; 23.4 fF on a "
          "drive-2..8 cell, whose index is scaled), the table's interpolation.",
          f"Input slew {slew_lib} ns (20-80 %). Delays and output slews are the worst arc; "
          "input capacitance is the mean over inputs and edges; leakage the mean over input states; "
          "switching energy the internal energy per output transition (load's CV^2/2 share removed), "
          "mean over arcs and edges.",
          ""]
    for spec, fo4, mine, kh, kl in rows:
        md += [f"## {spec.name} vs {spec.kit_nearest}", "",
               f"FO4 load = 4 x {fo4 / 4 * 1e15:.3f} fF = {fo4 * 1e15:.3f} fF.", "",
               "| quantity | ours | kit, harness | kit, Liberty | ours / kit-h | kit-h / kit-L |",
               "|---|---:|---:|---:|---:|---:|",
               line("area (um2)", mine.area, kh.area, kl.area, 4),
               line("input cap (fF)", mine.cin, kh.cin, kl.cin, 3)]
        for label in ("FO4", load_lbl):
            for rise in (True, False):
                e = "rise" if rise else "fall"
                md.append(line(f"delay {e} @ {label} (ps)", mine.delay[(label, rise)] * 1e3,
                               kh.delay[(label, rise)] * 1e3, kl.delay[(label, rise)] * 1e3, 1))
            for rise in (True, False):
                e = "rise" if rise else "fall"
                md.append(line(f"output slew {e} @ {label} (ps)", mine.slew[(label, rise)] * 1e3,
                               kh.slew[(label, rise)] * 1e3, kl.slew[(label, rise)] * 1e3, 1))
            md.append(line(f"switching energy @ {label} (fJ)", mine.energy[label],
                           kh.energy[label], kl.energy[label], 3))
        md += [line("leakage (pW)", mine.leakage, kh.leakage, kl.leakage, 1), ""]
    text = "\n".join(md)
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(text)
    return text


# ---------------------------------------------------------------- the release's views

def cell_area(gds: Path, top: str) -> float:
    """Cell area in um2 from its prBoundary (the kit's abstract outline)."""
    from .checks.gdsin import gds_boundary
    bb = gds_boundary(gds, top)
    return round(bb.width() * bb.height(), 6)


def release_cells(build_dir: Path, work_dir: Path) -> list[tuple[Path, CellSpec, float, str]]:
    """(extracted spice, spec, area, function) of every built cell (build_dir/cells.json,
    build_dir/gds/CELL.gds); the function is the catalogue's (tests hold it to the Verilog model)."""
    import json
    from .catalogue import cell
    from .extract import extract
    names = sorted(json.loads((Path(build_dir) / "cells.json").read_text()))
    out = []
    for n in names:
        d = cell(n)
        gds = Path(build_dir) / "gds" / f"{n}.gds"
        spice = extract(gds, n, Path(work_dir) / "extract" / n)
        out.append((spice, d.spec, cell_area(gds, n), d.function))
    return out
