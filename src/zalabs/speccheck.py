"""What the flows and checkers actually use, compared with the specification (specification.toml):
the blocks' SDC files, the STA scripts' derates, the Liberty headers (ours and the kit's), the
cell template, the re-simulation and lab tolerances. Each function returns its findings, one
line per value that differs ([] when all agree); tests/test_spec.py runs them on main and on
copies changed just past each value.
"""
from __future__ import annotations

import ast
import math
import operator
import os
import re
from pathlib import Path

from . import spec

ROOT = Path(__file__).resolve().parents[2]


def _close(a: float, b: float) -> bool:
    """Equal up to float noise (values are compared exactly, however small)."""
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)


# ---------------------------------------------------------------- SDC

_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg}


def _arith(text: str) -> float:
    def ev(n):
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.operand))
        raise ValueError(f"not arithmetic: {text!r}")
    return ev(ast.parse(text.strip(), mode="eval").body)


def _value(tok: str, env: dict[str, str]) -> float:
    """A Tcl word of an SDC: a number, $var, or [expr {...}] over numbers and $vars."""
    tok = tok.strip()
    m = re.fullmatch(r"\[\s*expr\s+\{?(.*?)\}?\s*\]", tok)
    body = m.group(1) if m else tok
    body = re.sub(r"\$\{?(\w+)\}?", lambda v: env[v.group(1)], body)
    return _arith(body)


def sdc_values(text: str) -> dict:
    """period, io_delay_fraction (input and output), uncertainty, input transition, output load,
    clock port and derates, as the SDC sets them ('none' where it sets nothing)."""
    env: dict[str, str] = {}
    got: dict = {"uncertainty_ns": 0.0, "input_transition_ns": "none", "output_load_pf": "none",
                 "derates": []}
    io: dict[str, float] = {}
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.match(r"set\s+(\w+)\s+(\S+|\[.*\])$", line)
        if m:
            env[m.group(1)] = re.sub(r"\$\{?(\w+)\}?", lambda v: env.get(v.group(1), v.group(0)), m.group(2))
            continue
        words = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\S+", line)
        cmd = words[0]
        if cmd == "create_clock":
            i = words.index("-period")
            got["period_ns"] = _value(words[i + 1], env)
            target = re.sub(r"\$\{?(\w+)\}?", lambda v: env.get(v.group(1), v.group(0)), words[-1])
            port = re.search(r"get_ports\s+\{?(\w+)", target)
            if port:
                got["clock_port"] = port.group(1)
        elif cmd in ("set_input_delay", "set_output_delay"):
            io[cmd] = _value(words[1], env)
        elif cmd == "set_clock_uncertainty":
            got["uncertainty_ns"] = _value(words[1], env)
        elif cmd == "set_input_transition":
            got["input_transition_ns"] = _value(words[1], env)
        elif cmd == "set_load":
            got["output_load_pf"] = _value(words[-2] if words[-1].startswith("[") else words[1], env)
        elif cmd == "set_timing_derate":
            got["derates"].append(line)
    if "period_ns" in got:
        for cmd, d in io.items():
            got[f"io_delay_fraction.{cmd}"] = d / got["period_ns"]
    return got


def sdc_file(block: str) -> Path:
    f = str(spec.table(f"sdc.{block}")["file"])
    f = f.replace("$FLOW_HOME", os.environ.get("FLOW_HOME", "$FLOW_HOME"))
    return Path(f) if Path(f).is_absolute() else ROOT / f


def sdc_findings(block: str, text: str | None = None) -> list[str]:
    """A block's SDC (its file, or `text`) against [sdc.BLOCK]."""
    want = spec.table(f"sdc.{block}")
    path = sdc_file(block)
    if text is None:
        if not path.is_file():
            return [f"{block}: SDC {path} missing"]
        text = path.read_text()
    got = sdc_values(text)
    found = []
    if "period_ns" not in got:
        return [f"{block}: no create_clock -period in {path.name}"]
    if got.get("clock_port") != want["clock_port"]:
        found.append(f"{block}: clock port {got.get('clock_port')}, specified {want['clock_port']}")
    if not _close(got["period_ns"], float(want["period_ns"])):
        found.append(f"{block}: clock period {got['period_ns']:g} ns, specified {want['period_ns']} ns")
    for cmd in ("set_input_delay", "set_output_delay"):
        f = got.get(f"io_delay_fraction.{cmd}")
        if f is None or not _close(f, float(want["io_delay_fraction"])):
            found.append(f"{block}: {cmd} {f if f is None else round(f, 9)} of the period, "
                         f"specified {want['io_delay_fraction']}")
    for key in ("uncertainty_ns", "input_transition_ns", "output_load_pf"):
        a, b = got[key], want[key]
        same = (a == b) if isinstance(b, str) or isinstance(a, str) else _close(a, float(b))
        if not same:
            found.append(f"{block}: {key} {a}, specified {b}")
    found += derate_findings({path.name: text})
    return found


# ---------------------------------------------------------------- derates

def sta_scripts() -> dict[str, str]:
    """The Tcl our STA runs are written from (their generators' source) and the flow's own."""
    src = Path(__file__).parent
    texts = {p.name: p.read_text() for p in (src / "sta.py", src / "block.py")}
    texts.update({str(p.relative_to(ROOT)): p.read_text() for p in sorted((ROOT / "flow").rglob("*"))
                  if p.is_file() and p.suffix in (".tcl", ".sdc", ".mk")})
    return texts


def derate_findings(texts: dict[str, str]) -> list[str]:
    """set_timing_derate in any of the texts, against [derates] (stated 'none')."""
    want = spec.table("derates")["value"]
    found = []
    for name, text in texts.items():
        for line in text.splitlines():
            if re.search(r"\bset_timing_derate\b", line.split("#", 1)[0]):
                if want == "none":
                    found.append(f"{name}: '{line.strip()}', specified derates: none")
    return found


# ---------------------------------------------------------------- Liberty headers

def _attr(text: str, name: str) -> str | None:
    m = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    return m.group(1).strip() if m else None


def liberty_findings(text: str, corner: str, who: str) -> list[str]:
    """A Liberty header's corner (nom_voltage, nom_temperature, operating_conditions) and
    default_max_transition against [corners.CORNER] and [liberty]."""
    c = spec.corners()[corner]
    head = text[: text.find("cell (") if "cell (" in text else len(text)]
    found = []
    for attr, want in (("nom_voltage", c["vdd"]), ("nom_temperature", c["temp"])):
        got = _attr(head, attr)
        if got is None or not _close(float(got), float(want)):
            found.append(f"{who}: {attr} {got}, specified {want} ({corner})")
    oc = re.search(r"operating_conditions\s*\([^)]*\)\s*\{(.*?)\}", head, re.S)
    if oc is None:
        found.append(f"{who}: no operating_conditions group")
    else:
        for attr, want in (("voltage", c["vdd"]), ("temperature", c["temp"])):
            got = _attr(oc.group(1), attr)
            if got is None or not _close(float(got), float(want)):
                found.append(f"{who}: operating_conditions {attr} {got}, specified {want} ({corner})")
    mt = _attr(head, "default_max_transition")
    want_mt = spec.number("liberty", "max_transition_ns")
    if mt is None or not _close(float(mt), want_mt):
        found.append(f"{who}: default_max_transition {mt}, specified {want_mt}")
    return found


def liberty_paths() -> dict[str, tuple[Path, Path]]:
    """corner -> (our committed Liberty, the kit's Liberty of that corner)."""
    from .liberty import corner_suffix, library_name
    from .tech import STD_LIB, kit_path
    from .views import LIB_DIR
    return {c: (ROOT / LIB_DIR / f"{library_name(c)}.lib", kit_path(STD_LIB.format(corner=corner_suffix(c))))
            for c in spec.corners()}


# ---------------------------------------------------------------- template and tolerances

def template_findings(values: dict[str, float] | None = None) -> list[str]:
    """The template as read from the kit (height, site, rail) against [template]."""
    if values is None:
        from .template import template
        t = template()
        values = {"height_um": t.height, "site_um": t.site_w, "rail_um": t.rail_w}
    return [f"template: {k} {v:g} um, specified {spec.number('template', k):g} um"
            for k, v in values.items() if not _close(v, spec.number("template", k))]


# (module, its constant, or CONSTANT[key] of a dict) -> the entry it must hold, and the factor
# from the entry's unit to the constant's
STATED = {
    ("zalabs.liberty", "RESIM_LIMIT"): ("tolerances", "resim", 1.0),
    ("zalabs.seqchar", "RESIM_LIMIT"): ("tolerances", "resim", 1.0),
    ("zalabs.seqchar", "RESIM_FLOOR"): ("tolerances", "resim_constraint_floor_ps", 1e-12),
    ("lab02", "TOLERANCE"): ("tolerances", "lab02_delay", 1.0),
    ("lab03", "WIDTH_TOL"): ("tolerances", "lab03_width_um", 1.0),
    ("lab03", "DELAY_BOUND"): ("tolerances", "lab03_delay_bound", 1.0),
    ("lab03", "AREA_BOUND"): ("tolerances", "lab03_area_bound", 1.0),
    ("lab04", "TOL"): ("tolerances", "lab04_value", 1.0),
    ("lab04", "TOL_V"): ("tolerances", "lab04_voltage_v", 1.0),
    ("lab04", "EQUAL_UM"): ("tolerances", "lab04_equal_um", 1.0),
    ("lab05", "TOLERANCE_PTS"): ("tolerances", "lab05_points", 1.0),
    ("lab06", "TOL_CROSSOVER"): ("tolerances", "lab06_crossover", 1.0),
    ("lab06", "MAX_FANIN"): ("lab_limits", "lab06_max_fanin", 1.0),
    ("lab07", "TOL_TAU"): ("tolerances", "lab07_tau", 1.0),
    ("lab07", "TAU_MAX[typ]"): ("lab_limits", "lab07_tau_max_ps_typ", 1e-12),
    ("lab07", "TAU_MAX[slow]"): ("lab_limits", "lab07_tau_max_ps_slow", 1e-12),
    ("lab07", "MTBF_MIN_YEARS"): ("lab_limits", "lab07_mtbf_min_years", 1.0),
    ("lab07", "NODE_CAP_MAX"): ("lab_limits", "lab07_node_cap_max_ff", 1e-15),
    ("lab08", "TOL"): ("tolerances", "lab08_delay", 1.0),
    ("lab08", "ASSERT_MAX"): ("lab_limits", "lab08_assert_max_ns", 1e-9),
    ("lab08", "CLKQ_MAX"): ("lab_limits", "lab08_clkq_max_ns", 1e-9),
    ("lab09", "TOL_THRESHOLD"): ("tolerances", "lab09_threshold", 1.0),
    ("lab09", "BLOCK"): ("lab_limits", "lab09_block_ns", 1e-9),
    ("lab09", "PASS"): ("lab_limits", "lab09_pass_ns", 1e-9),
}


def stated_module(name: str):
    import importlib
    if name.startswith("lab"):
        from .labs import load_lab
        load_lab(name)
        return importlib.import_module(f"zalabs_{name}.checker")
    return importlib.import_module(name)


def stated_value(mod: str, const: str):
    """The value a module holds for CONST or CONST[key]."""
    m = re.fullmatch(r"(\w+)(?:\[(\w+)\])?", const)
    v = getattr(stated_module(mod), m.group(1))
    return v[m.group(2)] if m.group(2) else v


def stated_findings() -> list[str]:
    """Each checker's tolerance and limit against its entry ([tolerances], [lab_limits])."""
    found = []
    for (mod, const), (section, key, unit) in STATED.items():
        got = stated_value(mod, const)
        want = spec.number(section, key) * unit
        if not math.isclose(float(got), want, rel_tol=1e-12, abs_tol=0.0):
            found.append(f"{mod}.{const} = {got!r}, specified [{section}.{key}] {want!r}")
    return found


def corner_findings() -> list[str]:
    """The simulator's corners (zalabs.sim.CORNERS) against [corners]."""
    from .sim import CORNERS
    found = []
    for name, c in spec.corners().items():
        got = CORNERS.get(name)
        if got is None or (got.lib, got.vdd, got.temp) != (c["process"], float(c["vdd"]), float(c["temp"])):
            found.append(f"sim.CORNERS[{name}] = {got}, specified {c['process']} {c['vdd']} V {c['temp']} C")
    if list(CORNERS) != list(spec.corners()):
        found.append(f"sim.CORNERS {list(CORNERS)}, specified {list(spec.corners())}")
    return found


def all_findings() -> list[str]:
    found = template_findings() + corner_findings() + stated_findings()
    for block in spec.table("sdc"):
        found += sdc_findings(block)
    found += derate_findings(sta_scripts())
    for corner, (ours, kit) in liberty_paths().items():
        found += liberty_findings(ours.read_text(), corner, ours.name)
        found += liberty_findings(kit.read_text(), corner, kit.name)
    return found
