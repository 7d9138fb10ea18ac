"""The library's Verilog (lib/zalabs.v) and CDL (lib/zalabs.cdl), generated from the hand-written
views in cells/ and, for the Verilog's specify blocks, from the typical Liberty.

Verilog: per catalogue cell, in name order, `celldefine, `timescale 1ns/1ps and the module of
the hand-written model cells/NAME.v (its ports and functional body as written: the model stays
the one source of the function) with a specify block in the style of the kit's models
(libs.ref/sg13g2_stdcell/verilog):
- combinational arcs `(A => Y) = (rise, fall);`, one `if (sdf_cond) (A => Y)` per Liberty arc
  with `when`, the arc without `when` as `ifnone` beside them (plain when it stands alone);
- flip-flops: `(posedge CLK => (Q +: D))` (rising_edge), `(negedge RESET_B => (Q +: 1'b0))`
  (clear; preset drives 1'b1), $setuphold and $recrem when setup and hold (recovery and removal)
  both exist, else $setup/$hold/$recovery/$removal, $width per min_pulse_width table; every
  check toggles `notifier`, and a toggle makes Q unknown (the kit's UDPs do the same).
Values: every delay is the Liberty table at one stated point, the second slew and second load of
the library's delay index (0.0966 ns, 0.0234 pF in the kit's and ours); constraints at that
slew on both pins (bilinear, as STA reads them). They are placeholders of the right size for
unannotated simulation; real delays come from an SDF written by STA for the netlist at hand.
The kit's own models carry 0.0 everywhere.

Cells without logic (fill, decap) and ties get no specify. A combinational or sequential cell
the Liberty lacks is an error: characterise it first.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import liberty
from .catalogue import COMB, SEQ, CellDef, catalogue
from .tech import SetupError

TIME_DEC = 6  # decimals of a specify value in ns (the Liberty's own TIME_DEC)


class ViewError(SetupError):
    """A library view cannot be generated (model and Liberty disagree, a cell is missing)."""


# ---------------------------------------------------------------- the hand-written model

@dataclass
class HandModel:
    comment: list[str]   # the model's leading // lines
    header: str          # "module NAME (...);"
    body: str            # between the header and endmodule, as written
    inputs: list[str]
    outputs: list[str]
    regs: set[str]       # outputs declared `output reg`


_MODULE = re.compile(r"^[ \t]*(module\s+(\w+)\s*\((.*?)\)\s*;)(.*?)^[ \t]*endmodule\b", re.S | re.M)


def hand_model(d: CellDef, path: Path | None = None) -> HandModel:
    text = Path(path or d.verilog).read_text()
    mods = list(_MODULE.finditer(text))
    if len(mods) != 1 or mods[0].group(2) != d.name:
        raise ViewError(f"{d.verilog}: expected one module {d.name}, found "
                        f"{[m.group(2) for m in mods] or 'none'}")
    m = mods[0]
    comment = []
    for line in text[:m.start()].splitlines():
        if line.startswith("//"):
            comment.append(line.rstrip())
        elif line.strip() and not line.strip().startswith("`timescale"):
            raise ViewError(f"{d.verilog}: unexpected line before the module: {line.strip()!r}")
    ins, outs, regs, direction = [], [], set(), None
    for item in filter(None, (x.strip() for x in m.group(3).split(","))):
        words = item.split()
        if words[0] in ("input", "output", "inout"):
            direction, words = words[0], words[1:]
        is_reg = words[:1] == ["reg"]
        words = [w for w in words if w not in ("reg", "wire")]
        if direction is None or len(words) != 1:
            raise ViewError(f"{d.verilog}: cannot read port {item!r} (ANSI ports, one bit each)")
        (ins if direction == "input" else outs).append(words[0])
        if is_reg:
            regs.add(words[0])
    if (tuple(ins), tuple(outs)) != (d.inputs, d.outputs):
        raise ViewError(f"{d.verilog}: ports in {ins} out {outs}, the catalogue says "
                        f"in {list(d.inputs)} out {list(d.outputs)}")
    return HandModel(comment, m.group(1), m.group(4).strip("\n"), ins, outs, regs)


# ---------------------------------------------------------------- Liberty values

@dataclass(frozen=True)
class Point:
    """Where the specify values are read: input slew and output load, Liberty units."""
    slew: float
    load: float
    slew_text: str
    load_text: str


def delay_point(lib: liberty.Group) -> Point:
    """The second slew and second load of the library's delay index (every delay template
    with variables input_net_transition / total_output_net_capacitance must agree)."""
    pts = set()
    for t in lib.groups_named("lu_table_template"):
        v1, v2 = t.attrs.get("variable_1"), t.attrs.get("variable_2")
        if v1 == "input_net_transition" and v2 == "total_output_net_capacitance":
            i1 = [x.strip() for x in t.complex["index_1"][0].split(",")]
            i2 = [x.strip() for x in t.complex["index_2"][0].split(",")]
            pts.add((i1[1], i2[1]))
    if len(pts) != 1:
        raise ViewError(f"{lib.args[0]}: expected one delay index (input_net_transition x "
                        f"total_output_net_capacitance), found {sorted(pts) or 'none'}")
    s, c = pts.pop()
    return Point(float(s), float(c), s, c)


def _axis(lib: liberty.Group, g: liberty.Group, n: int) -> tuple[str, list[float]] | None:
    tmpl = lib.group("lu_table_template", g.args[0]) if g.args else None
    var = tmpl.attrs.get(f"variable_{n}") if tmpl else None
    idx = g.complex.get(f"index_{n}") or (tmpl.complex.get(f"index_{n}") if tmpl else None)
    if var is None and idx is None:
        return None
    if var is None or idx is None:
        raise ViewError(f"{lib.args[0]}: table {g.kind} ({g.args}) has no variable_{n} or index_{n}")
    return var, [float(x) for x in idx[0].split(",")]


def _interp(idx: list[float], x: float) -> tuple[int, float]:
    i = max(0, min(len(idx) - 2, next((k for k in range(len(idx) - 1) if x <= idx[k + 1]),
                                      len(idx) - 2)))
    return i, (x - idx[i]) / (idx[i + 1] - idx[i])


def table_value(lib: liberty.Group, g: liberty.Group, pt: Point) -> float:
    """A table (1-D or 2-D) at the point: transitions at pt.slew, capacitances at pt.load;
    exact at grid points, bilinear between them (linear beyond the index), as STA reads it."""
    def at(var: str) -> float:
        if "transition" in var:
            return pt.slew
        if "capacitance" in var:
            return pt.load
        raise ViewError(f"{lib.args[0]}: table variable {var} is neither a transition nor a load")
    rows = [[float(x) for x in r.split(",")] for r in g.complex["values"]]
    a1, a2 = _axis(lib, g, 1), _axis(lib, g, 2)
    if a1 is None:
        raise ViewError(f"{lib.args[0]}: table {g.kind} has no index")
    i, fi = _interp(a1[1], at(a1[0]))
    if a2 is None:
        v = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return (1 - fi) * v[i] + fi * v[i + 1]
    return liberty.Table(a1[1], a2[1], rows).at(at(a1[0]), at(a2[0]))


def _num(x: float) -> str:
    return liberty._num(x, TIME_DEC)


# ---------------------------------------------------------------- conditions

def _minterm(pins: list[str], bits: tuple[int, ...]) -> str:
    return "(" + " && ".join(f"{p} == 1'b{b}" for p, b in zip(pins, bits)) + ")"


_COND_TOKEN = re.compile(r"\s*(1'b[01]|==|!=|&&|\|\||[!()]|[A-Za-z_]\w*)")
_COND_PY = {"&&": " and ", "||": " or ", "!": " not ", "1'b0": "0", "1'b1": "1",
            "==": "==", "!=": "!=", "(": "(", ")": ")"}


def cond_truth(cond: str, values: dict[str, int]) -> int:
    """Value of an sdf_cond on single bits. Its operators are those the kit's sdf_cond use
    (==, !=, &&, ||, !, parentheses); on single bits Python's precedence of `not` below `==`
    gives the same values as Verilog's."""
    py, pos, end = [], 0, len(cond.rstrip())
    while pos < end:
        m = _COND_TOKEN.match(cond, pos)
        if not m:
            raise ViewError(f"cannot read condition {cond!r} at {cond[pos:]!r}")
        t, pos = m.group(1), m.end()
        if t in _COND_PY:
            py.append(_COND_PY[t])
        elif t in values:
            py.append(str(values[t]))
        else:
            raise ViewError(f"condition {cond!r} names {t}, not a pin")
    return int(bool(eval("".join(py), {"__builtins__": {}})))  # noqa: S307 (whitelisted tokens only)


def _when_pins(when: str) -> list[str]:
    return sorted({t for t in liberty._tokens(when) if t[0].isalpha() or t[0] == "_"})


def _condition(cell: str, t: liberty.Group, inputs: list[str]) -> str:
    """The Verilog condition of a Liberty arc with `when`: its sdf_cond (held to the `when`
    on every input state), or the `when`'s minterms written as the kit writes sdf_cond."""
    when = t.attrs["when"]
    pins = _when_pins(when)
    if not set(pins) <= set(inputs):
        raise ViewError(f"{cell}: when {when!r} names {sorted(set(pins) - set(inputs))}, not inputs")
    states = [dict(zip(pins, b)) for b in product((0, 1), repeat=len(pins))]
    sdf = t.attrs.get("sdf_cond")
    if sdf:
        bad = [s for s in states if cond_truth(sdf, s) != liberty.evaluate(when, s)]
        if bad:
            raise ViewError(f"{cell}: sdf_cond {sdf!r} differs from when {when!r} at {bad[0]}")
        return sdf.strip()
    ones = [tuple(s[p] for p in pins) for s in states if liberty.evaluate(when, s)]
    if not ones:
        raise ViewError(f"{cell}: when {when!r} is never true")
    return " || ".join(_minterm(pins, b) for b in ones)


def _paren(cond: str) -> str:
    """`if (cond)`: the kit's sdf_cond come with and without outer parentheses."""
    c = cond.strip()
    depth, wrapped = 0, c.startswith("(") and c.endswith(")")
    for k, ch in enumerate(c):
        depth += ch == "("
        depth -= ch == ")"
        if depth == 0 and k < len(c) - 1:
            wrapped = False
    return c if wrapped else f"({c})"


# ---------------------------------------------------------------- specify

def _related(t: liberty.Group) -> list[str]:
    return t.attrs.get("related_pin", "").split()


def _tables(t: liberty.Group) -> dict[str, liberty.Group]:
    return {g.kind: g for g in t.groups}


def _comb_specify(d: CellDef, lib: liberty.Group, c: liberty.Group, pt: Point) -> list[str]:
    lines = []
    for out in d.outputs:
        pin = c.group("pin", out)
        if pin is None:
            raise ViewError(f"{d.name}: no pin {out} in {lib.args[0]}")
        timings = pin.groups_named("timing")
        for t in timings:
            tt = t.attrs.get("timing_type", "combinational")
            if tt != "combinational" or not set(_related(t)) <= set(d.inputs):
                raise ViewError(f"{d.name}: arc {_related(t)}->{out} of type {tt} in a "
                                f"combinational cell")
        for inp in d.inputs:
            arcs = [t for t in timings if inp in _related(t)]
            if not arcs:
                raise ViewError(f"{d.name}: no timing arc {inp}->{out} in {lib.args[0]}")
            plain = [t for t in arcs if "when" not in t.attrs]
            conds = [t for t in arcs if "when" in t.attrs]
            if len(plain) > 1:
                raise ViewError(f"{d.name}: {len(plain)} arcs {inp}->{out} without when")
            for t in conds + plain:
                tabs = _tables(t)
                if "cell_rise" not in tabs or "cell_fall" not in tabs:
                    raise ViewError(f"{d.name}: arc {inp}->{out} lacks cell_rise or cell_fall")
                r, f = (table_value(lib, tabs[k], pt) for k in ("cell_rise", "cell_fall"))
                if "when" in t.attrs:
                    head = f"if {_paren(_condition(d.name, t, list(d.inputs)))} "
                else:
                    head = "ifnone " if conds else ""
                lines.append(f"{head}({inp} => {out}) = ({_num(r)}, {_num(f)});")
    return lines


_EDGE = {True: "posedge", False: "negedge"}


def _seq_specify(d: CellDef, lib: liberty.Group, c: liberty.Group, pt: Point) -> list[str]:
    ffs = c.groups_named("ff")
    if len(ffs) != 1:
        raise ViewError(f"{d.name}: {len(ffs)} ff groups in {lib.args[0]} (one expected)")
    data = ffs[0].attrs.get("next_state", "").strip().strip('"')
    # a constant next state: a flop without data pin (the reset synchroniser), which only rises
    const = data in ("0", "1")
    if not const and (not re.fullmatch(r"[A-Za-z_]\w*", data) or data not in d.inputs):
        raise ViewError(f"{d.name}: next_state {data!r} is not one input pin")
    active = dict(d.asyncs)
    paths, checks, widths = [], [], []
    for out in d.outputs:
        pin = c.group("pin", out)
        if pin is None:
            raise ViewError(f"{d.name}: no pin {out} in {lib.args[0]}")
        for t in pin.groups_named("timing"):
            tt, rel, tabs = t.attrs.get("timing_type"), _related(t), _tables(t)
            if len(rel) != 1 or "when" in t.attrs:
                raise ViewError(f"{d.name}: arc {rel}->{out} ({tt}): one related pin, no when")
            p = rel[0]
            if tt in ("rising_edge", "falling_edge"):
                if p != d.clock:
                    raise ViewError(f"{d.name}: {tt} arc from {p}, the clock is {d.clock}")
                if const:
                    key = "cell_rise" if data == "1" else "cell_fall"
                    paths.append(f"({_EDGE[tt == 'rising_edge']} {p} => ({out} +: 1'b{data})) = "
                                 f"{_num(table_value(lib, tabs[key], pt))};")
                    continue
                r, f = (table_value(lib, tabs[k], pt) for k in ("cell_rise", "cell_fall"))
                paths.append(f"({_EDGE[tt == 'rising_edge']} {p} => ({out} +: {data})) = "
                             f"({_num(r)}, {_num(f)});")
            elif tt in ("clear", "preset"):
                if p not in active:
                    raise ViewError(f"{d.name}: {tt} arc from {p}, not an asynchronous pin")
                key = "cell_fall" if tt == "clear" else "cell_rise"
                if key not in tabs:
                    raise ViewError(f"{d.name}: {tt} arc {p}->{out} without {key}")
                paths.append(f"({_EDGE[active[p] == 1]} {p} => ({out} +: 1'b{int(tt == 'preset')})) = "
                             f"{_num(table_value(lib, tabs[key], pt))};")
            else:
                raise ViewError(f"{d.name}: arc {p}->{out} of type {tt} on an output")
    for inp in d.inputs:
        pin = c.group("pin", inp)
        if pin is None:
            raise ViewError(f"{d.name}: no pin {inp} in {lib.args[0]}")
        by: dict[tuple[str, str], liberty.Group] = {}
        for t in pin.groups_named("timing"):
            tt, rel = t.attrs.get("timing_type", ""), _related(t)
            if len(rel) != 1 or "when" in t.attrs:
                raise ViewError(f"{d.name}: check {tt} on {inp}: one related pin, no when")
            if (tt, rel[0]) in by:
                raise ViewError(f"{d.name}: two {tt} checks on {inp} from {rel[0]}")
            by[(tt, rel[0])] = t
        c_, w_ = _pin_checks(d, lib, inp, by, pt)
        checks += c_
        widths += w_
    if not paths:
        raise ViewError(f"{d.name}: no clock-to-output arc in {lib.args[0]}")
    return paths + checks + widths


def _pin_checks(d: CellDef, lib: liberty.Group, inp: str, by: dict,
                pt: Point) -> tuple[list[str], list[str]]:
    """Timing checks on one input pin from its Liberty constraint groups: (setup/hold and
    recovery/removal checks, pulse-width checks)."""
    out, widths = [], []
    pairs = (("setup", "hold", "$setuphold", "$setup", "$hold"),
             ("recovery", "removal", "$recrem", "$recovery", "$removal"))
    for (tt, rel) in sorted(by):
        if tt == "min_pulse_width":
            tabs = _tables(by[(tt, rel)])
            if rel != inp:
                raise ViewError(f"{d.name}: min_pulse_width on {inp} related to {rel}")
            for key, rising in (("rise_constraint", True), ("fall_constraint", False)):
                if key in tabs:
                    widths.append(f"$width({_EDGE[rising]} {inp}, {_num(table_value(lib, tabs[key], pt))}, "
                               f"0, notifier);")
            continue
        m = re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", tt)
        if not m:
            raise ViewError(f"{d.name}: check {tt} on {inp} is not supported")
        if m.group(1) in ("setup", "hold") and inp in dict(d.asyncs) or \
                m.group(1) in ("recovery", "removal") and inp not in dict(d.asyncs):
            raise ViewError(f"{d.name}: {tt} on {inp}")
    for first, second, both, one1, one2 in pairs:
        for rel_edge in ("rising", "falling"):
            for rel in sorted({r for _, r in by}):
                a, b = by.get((f"{first}_{rel_edge}", rel)), by.get((f"{second}_{rel_edge}", rel))
                if a is None and b is None:
                    continue
                clk = f"{_EDGE[rel_edge == 'rising']} {rel}"
                ta, tb = _tables(a) if a else {}, _tables(b) if b else {}
                for key, rising in (("rise_constraint", True), ("fall_constraint", False)):
                    if key not in ta and key not in tb:
                        continue
                    sig = f"{_EDGE[rising]} {inp}"
                    va = table_value(lib, ta[key], pt) if key in ta else None
                    vb = table_value(lib, tb[key], pt) if key in tb else None
                    # IEEE 1364 argument order: $setuphold and $hold take the clock first,
                    # $setup the data edge first; $recrem, $recovery and $removal take the
                    # asynchronous pin's release first and the clock second.
                    if va is not None and vb is not None:
                        args = f"{clk}, {sig}" if both == "$setuphold" else f"{sig}, {clk}"
                        out.append(f"{both}({args}, {_num(va)}, {_num(vb)}, notifier);")
                        continue
                    v, name = (va, one1) if va is not None else (vb, one2)
                    if v < 0:  # only $setuphold / $recrem take negative limits
                        raise ViewError(f"{d.name}: {name[1:]} {sig} alone is negative ({v})")
                    args = f"{clk}, {sig}" if name == "$hold" else f"{sig}, {clk}"
                    out.append(f"{name}({args}, {_num(v)}, notifier);")
    return out, widths


# ---------------------------------------------------------------- the file

def cell_model(d: CellDef, lib: liberty.Group | None, pt: Point | None,
               model: Path | None = None, lib_cell: str | None = None) -> list[str]:
    """One cell's module: the hand-written model with a specify block from the Liberty cell
    lib_cell (d.name by default); lib None: no specify."""
    h = hand_model(d, model)
    specify: list[str] = []
    extra: list[str] = []
    if lib is not None and d.kind in (COMB, SEQ):
        c = lib.group("cell", lib_cell or d.name)
        if c is None:
            raise ViewError(f"{d.name}: no cell {lib_cell or d.name} in {lib.args[0]}")
        if d.kind == COMB:
            specify = _comb_specify(d, lib, c, pt)
        else:
            specify = _seq_specify(d, lib, c, pt)
            if re.search(r"\bnotifier\b", h.body):
                raise ViewError(f"{d.verilog}: the model already uses the name notifier")
            if set(h.outputs) - h.regs:
                raise ViewError(f"{d.verilog}: outputs {sorted(set(h.outputs) - h.regs)} are not "
                                f"`output reg` (a timing violation has to set them to x)")
            extra = ["", "  // A timing-check violation makes the state unknown, as in the kit's UDPs.",
                     "  reg notifier;"]
            extra += [f"  always @(notifier) {o} <= 1'bx;" for o in h.outputs]
    lines = [*h.comment, "`timescale 1ns/1ps", "`celldefine", h.header, h.body, *extra]
    if specify:
        lines += ["", "  specify", *(f"    {s}" for s in specify), "  endspecify"]
    return lines + ["endmodule", "`endcelldefine"]


def library_verilog(lib_path: Path, cells: list[CellDef] | None = None) -> str:
    """The library Verilog: every catalogue cell (or those given) in name order, specify
    values from the Liberty at lib_path. A logic cell missing from the Liberty raises ViewError."""
    lib = liberty.read_liberty(Path(lib_path))
    if lib.attrs.get("time_unit", "").strip('"') != "1ns":
        raise ViewError(f"{lib_path}: time_unit {lib.attrs.get('time_unit')}, the models use 1ns")
    pt = delay_point(lib)
    cells = sorted(cells if cells is not None else catalogue().values(), key=lambda d: d.name)
    untimed = [d.name for d in cells if d.kind in (COMB, SEQ) and lib.group("cell", d.name) is None]
    if untimed:
        raise ViewError(f"{len(untimed)} logic cells are not in {lib.args[0]} ({lib_path}): "
                        f"{', '.join(untimed)}; characterise them (make views) first")
    name = lib.args[0]
    head = [
        "// zalabs standard cells: Verilog models. Generated by zalabs.verilog (make views); do",
        "// not edit. Function: the hand-written model cells/NAME.v of each cell. Timing: specify",
        f"// values from {name}, every delay at input slew {pt.slew_text} ns and output",
        f"// load {pt.load_text} pF (the second points of its delay index), constraints at slew",
        f"// {pt.slew_text} ns on both pins; annotate an SDF for the delays of a real netlist.",
        "// Cells in name order; cells without logic (fill, decap) and ties have no specify.",
    ]
    out = head + [""]
    for d in cells:
        out += cell_model(d, lib, pt) + [""]
    return "\n".join(out)


def library_cdl(cells: list[CellDef] | None = None) -> str:
    """The library CDL: every catalogue cell's hand-written subckt (cells/NAME.cdl) in name
    order, each file as written."""
    cells = sorted(cells if cells is not None else catalogue().values(), key=lambda d: d.name)
    head = ["* zalabs standard cells: hand-written schematics. Generated by zalabs.verilog",
            "* (make views) from cells/NAME.cdl, one per cell, in name order; do not edit.", ""]
    parts = []
    for d in cells:
        text = d.cdl.read_text()
        if not re.search(rf"^\.SUBCKT\s+{re.escape(d.name)}\s", text, re.M | re.I):
            raise ViewError(f"{d.cdl}: no .SUBCKT {d.name}")
        parts.append(text.strip("\n") + "\n")
    return "\n".join(head) + "\n".join(parts)
