"""Sign-off runs with the kit's own KLayout decks: DRC, LVS and abutment scratch layouts.

The kit scripts are only launched here; verdicts are read from what they write
(the *.lyrdb result databases, the .lvsdb cross-reference), never from their
exit code or printed summary (run_drc.py's summary omits rules, run_lvs.py
exits 0 on a mismatch).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from . import procs
from .checks.gdsin import pr_boundary
from .tech import (DBU, RUN_DRC, RUN_LVS, STD_GDS, STD_LEF, TECH_LEF, SetupError, kit_path,
                   kit_python, layer)

Box = tuple[float, float, float, float]  # (left, bottom, right, top) in um

# Space between unrelated test groups / merged cells. The widest interaction
# rules of the digital layers (NWell/PWell spacings) are a few um; 10 um keeps
# groups apart while staying cheap to check.
GROUP_GAP_UM = 10.0
ROW_WRAP_UM = 400.0  # start a new row of groups past this width


# --------------------------------------------------------------------------- DRC

@dataclass(frozen=True)
class Violation:
    rule: str                 # the kit's rule id, e.g. 'M1.b'
    description: str          # first part of the deck's category description
    cell: str                 # cell (and variant) the deck reported it in, e.g. 'inv:r0'
    bbox: Box                 # first placement, in top-cell coordinates (um)
    placements: tuple[Box, ...]  # every placement of this item in the top cell (um)


@dataclass
class DrcResult:
    total: int                          # number of result items over all decks
    per_rule: dict[str, int]            # rule id -> item count (only rules with items)
    violations: list[Violation]
    run_dir: Path
    lyrdb: list[Path]
    seconds: float
    rules_checked: int = 0              # categories present in the databases

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC clean ({self.rules_checked} rules checked)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.per_rule.items()))
        return f"DRC {self.total} violation(s): {rules}"


def _run(cmd: list[str], cwd: Path, log: Path) -> int:
    try:
        with log.open("w") as fh:
            proc = procs.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                             what=f"{Path(cmd[1]).name} (log: {log})")
    except FileNotFoundError as exc:
        raise SetupError(f"cannot start {cmd[0]}: {exc}") from None
    return proc.returncode


def _clear(run_dir: Path, patterns: tuple[str, ...]) -> None:
    # Stale results from an earlier run in the same folder would be read as ours.
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:
        for f in run_dir.glob(pat):
            if f.is_file():
                f.unlink()


def _short(desc: str, limit: int = 120) -> str:
    desc = " ".join((desc or "").split())
    return desc if len(desc) <= limit else desc[: limit - 3] + "..."


def _value_box(value: krdb.RdbItemValue) -> kdb.DBox | None:
    if value.is_box():
        return value.box()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_path():
        return value.path().bbox()
    if value.is_edge():
        return value.edge().bbox()
    return None


def _to_top(db: krdb.ReportDatabase, cell_id: int, depth: int = 0) -> list[kdb.DCplxTrans]:
    """All transformations from a result cell into the top (deep mode reports per cell variant)."""
    cell = db.cell_by_id(cell_id)
    refs = list(cell.each_reference()) if cell is not None else []
    if not refs or depth > 64:
        return [kdb.DCplxTrans()]
    out: list[kdb.DCplxTrans] = []
    for ref in refs:
        for up in _to_top(db, ref.parent_cell_id, depth + 1):
            out.append(up * ref.trans)
    return out


def _as_tuple(b: kdb.DBox) -> Box:
    return (round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4))


def read_lyrdb(files: list[Path]) -> tuple[int, dict[str, int], list[Violation], int]:
    total, per_rule, viols, n_rules = 0, Counter(), [], 0
    for f in files:
        db = krdb.ReportDatabase("")
        db.load(str(f))
        n_rules += sum(1 for _ in db.each_category())
        for item in db.each_item():
            cat = db.category_by_id(item.category_id())
            name = cat.name() if cat is not None else "?"
            cell = db.cell_by_id(item.cell_id())
            boxes = [b for b in (_value_box(v) for v in item.each_value()) if b is not None]
            local = boxes[0] if boxes else kdb.DBox()
            for b in boxes[1:]:
                local += b
            placed = tuple(_as_tuple(t * local) for t in _to_top(db, item.cell_id()))
            viols.append(Violation(
                rule=name,
                description=_short(cat.description if cat is not None else ""),
                cell=cell.qname() if cell is not None else "",
                bbox=placed[0],
                placements=placed,
            ))
            per_rule[name] += 1
            total += 1
    return total, dict(per_rule), viols, n_rules


def _drc_tables() -> list[str]:
    """The rule tables run_drc.py --mp runs one by one (its get_list_of_tables: the decks under
    rule_decks/{feol,beol,forbidden,geometry,pin}, named by the file stem after NN_NN_)."""
    decks = kit_path(RUN_DRC).parent / "rule_decks"
    names = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((decks / sub).glob("*.drc")):
            parts = f.stem.split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    if not names:
        raise SetupError(f"no DRC rule tables under {decks}")
    return names


RETRY_THREADS = 2


def run_drc(gds: Path, top: str, run_dir: Path, *, mp: int = 1) -> DrcResult:
    """Kit DRC, full (maximal) deck without density, counted from the *.lyrdb files; mp splits
    the deck over that many parts (run_drc.py --mp)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SetupError(f"DRC input missing: {gds}")
    _clear(run_dir, ("*.lyrdb", "*.log"))
    # run_drc.py's thread count for every deck (--density_thr) defaults to the machine's cores:
    # give it the cores this process was given (taskset), as every other tool gets.
    base = [kit_python(), str(kit_path(RUN_DRC)), f"--path={gds}", f"--topcell={top}",
            f"--run_dir={run_dir}", "--no_density"] + ([f"--mp={mp}"] if mp > 1 else [])
    cmd = base + [f"--density_thr={len(os.sched_getaffinity(0))}"]
    decks = ("sg13g2_maximal", *(_drc_tables() if mp > 1 else ["main"]))

    def unfinished() -> list[str]:
        # Every deck must have finished, or a missing deck would read as clean.
        return [deck for deck in decks
                if not any("completed" in p.read_text(errors="replace")
                           for p in run_dir.glob(f"*_{deck}.log"))]

    t0 = time.monotonic()
    for attempt in (1, 2):
        # exit code: 0 clean / 1 dirty / else broken
        rc = _run(cmd, run_dir, run_dir / "zalabs_drc.out")
        left = unfinished()
        if not left or attempt == 2:
            break
        # KLayout 0.30.8 has crashed (exit 11) inside the maximal deck in deep mode with 8 threads
        # (three runs in one day on a loaded machine) on inputs it checks cleanly again: the same
        # decks once more, afresh, on RETRY_THREADS threads (the crash looks like a race).
        print(f"[zalabs] kit DRC: deck(s) {', '.join(left)} did not complete (exit {rc}); "
              f"running the kit DRC once more on {RETRY_THREADS} threads (log of the first run: "
              f"{run_dir / 'zalabs_drc.out.1'})", flush=True)
        (run_dir / "zalabs_drc.out").replace(run_dir / "zalabs_drc.out.1")
        _clear(run_dir, ("*.lyrdb", "*.log"))
        cmd = base + [f"--density_thr={RETRY_THREADS}"]
    seconds = time.monotonic() - t0
    files = sorted(run_dir.glob("*.lyrdb"))
    if not files:
        raise SetupError(f"kit DRC produced no .lyrdb (see {run_dir / 'zalabs_drc.out'})")
    if left:
        raise SetupError(f"kit DRC deck '{left[0]}' did not complete, twice (see {run_dir})")
    total, per_rule, viols, n_rules = read_lyrdb(files)
    return DrcResult(total, per_rule, viols, run_dir, files, seconds, n_rules)


# --------------------------------------------------------------------------- LVS

@dataclass(frozen=True)
class Device:
    circuit: str                  # circuit (cell) the device sits in
    name: str                     # extracted device name, e.g. '$3'
    model: str                    # device class, e.g. 'sg13_lv_pmos'
    params: dict[str, float]      # um / um2 as KLayout reports them: W, L, AS, AD, PS, PD ...
    terminals: dict[str, str]     # terminal name (S, G, D, B) -> net name
    position: tuple[float, float] | None = None  # device origin in its circuit, um

    @property
    def w(self) -> float | None:
        return self.params.get("W")

    @property
    def l(self) -> float | None:
        return self.params.get("L")


@dataclass
class LvsResult:
    matched: bool
    evidence: list[str]
    devices: list[Device]         # from the layout-extracted netlist
    run_dir: Path
    lvsdb: Path
    seconds: float
    log_says: str = ""            # 'match', 'mismatch' or 'unknown'
    circuit: str = ""             # the cell's circuit in a batch run's lvsdb ('' : every circuit)

    def summary(self) -> str:
        if self.matched:
            return f"LVS match ({len(self.devices)} devices)"
        return "LVS mismatch: " + "; ".join(self.evidence[:8])


_STATUS = kdb.NetlistCrossReference
# What a pair's MatchWithWarning is depends on the pair. A net: an ambiguous pairing that the
# compare resolved itself (the two stacks of a drive-2 cell are interchangeable, so their inner
# nodes pair either way): a match. A device: its parameters (W or L) differ: a mismatch. A
# circuit, pin or subcircuit is a match only as Match.
_OK = {_STATUS.Match}
_OK_NET = {_STATUS.Match, _STATUS.MatchWithWarning}


def _pair_ok(kind: str, status) -> bool:
    return status in (_OK_NET if kind == "net" else _OK)
MAX_EVIDENCE = 30


def _nm(obj) -> str:
    if obj is None:
        return "-"
    try:
        return obj.expanded_name()
    except AttributeError:
        return obj.name


def _status_name(st) -> str:
    return str(st).split(".")[-1]


def _xref_evidence(xref: kdb.NetlistCrossReference) -> tuple[bool, list[str]]:
    ok, ev = True, []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return False, ["no circuits were compared"]
    for cp in pairs:
        a, b = cp.first(), cp.second()
        cname = a.name if a is not None else (b.name if b is not None else "?")
        if cp.status() not in _OK:
            ok = False
            if a is None or b is None:
                side = "layout" if b is None else "schematic"
                ev.append(f"circuit {cname} only in {side}")
            else:
                ev.append(f"circuit {a.name}/{b.name}: {_status_name(cp.status())}")
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp)),
                         ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in it:
                l, s = p.first(), p.second()
                # Pins of a mismatched circuit may pair with None yet say Match: report them too.
                if not _pair_ok(kind, p.status()) or l is None or s is None:
                    ok = False
                    if l is None:
                        ev.append(f"{cname}: {kind} {_nm(s)} only in schematic")
                    elif s is None:
                        ev.append(f"{cname}: {kind} {_nm(l)} only in layout")
                    else:
                        ev.append(f"{cname}: {kind} layout {_nm(l)} / schematic {_nm(s)}: "
                                  f"{_status_name(p.status())}")
    return ok, ev


def _devices(netlist: kdb.Netlist) -> list[Device]:
    out = []
    for circ in netlist.each_circuit():
        for dev in circ.each_device():
            dc = dev.device_class()
            params = {p.name: dev.parameter(p.name) for p in dc.parameter_definitions()}
            terms = {}
            for t in dc.terminal_definitions():
                net = dev.net_for_terminal(t.id())
                terms[t.name] = net.expanded_name() if net is not None else ""
            pos = None
            try:
                d = dev.trans.disp
                pos = (round(d.x, 4), round(d.y, 4))
            except AttributeError:
                pass
            out.append(Device(circ.name, dev.expanded_name(), dc.name, params, terms, pos))
    return out


def read_lvsdb(path: Path) -> tuple[bool, list[str], list[Device]]:
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    devices = _devices(lvs.netlist()) if lvs.netlist() is not None else []
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        return False, ["no comparison in the lvsdb (extraction only)"], devices
    ok, ev = _xref_evidence(xref)
    return ok, ev, devices


def lvs_where(lvsdb: Path, circuit: str = "", limit: int = 12) -> list[dict]:
    """Locations for the pictures: the layout nets LVS could not pair with the schematic net of
    the same name (a mismatch, a net on one side only, or a named net paired with another name),
    as boxes of their merged shapes in the cell's coordinates (um)."""
    try:
        lvs = kdb.LayoutVsSchematic()
        lvs.read(str(lvsdb))
        xref = lvs.xref()
    except RuntimeError:
        return []
    if xref is None:
        return []
    out: list[dict] = []
    dbu = lvs.internal_layout().dbu
    for cp in xref.each_circuit_pair():
        first = cp.first()
        if circuit and (first is None or first.name.lower() != circuit.lower()):
            continue
        for p in xref.each_net_pair(cp):
            lay, sch = p.first(), p.second()
            if lay is None:
                continue
            ln, sn = _nm(lay), _nm(sch)
            named = not ln.startswith("$") and sch is not None and not sn.startswith("$")
            if _pair_ok("net", p.status()) and sch is not None and not (named and ln != sn):
                continue
            shapes = kdb.Region()
            for i in lvs.layer_indexes():
                shapes += lvs.shapes_of_net(lay, lvs.layer_by_index(i), True)
            label = f"LVS net {ln}" + (f" (schematic {sn})" if sch is not None else " (layout only)")
            for poly in list(shapes.merged().each())[:limit]:
                b = poly.bbox().to_dtype(dbu)
                out.append({"box": [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)],
                            "label": label, "frame": "cell"})
                label = ""
    return out[:limit * 2]


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, *, deep: bool = False) -> LvsResult:
    """Kit LVS; the verdict comes from the .lvsdb cross-reference and the kit's log line."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for p in (gds, cdl):
        if not p.is_file():
            raise SetupError(f"LVS input missing: {p}")
    _clear(run_dir, ("*.lvsdb", "*.log", "*_extracted.cir"))
    cmd = [kit_python(), str(kit_path(RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}"]
    if deep:
        cmd.append("--run_mode=deep")
    out = run_dir / "zalabs_lvs.out"
    t0 = time.monotonic()
    _run(cmd, run_dir, out)  # exits 0 on mismatch: ignored
    seconds = time.monotonic() - t0
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise SetupError(f"kit LVS produced no .lvsdb (see {out})")
    ok, ev, devices = read_lvsdb(dbs[0])

    text = out.read_text(errors="replace")
    for log in run_dir.glob("*.log"):
        text += log.read_text(errors="replace")
    if "Netlists don't match" in text:
        log_says = "mismatch"
    elif "Netlists match" in text:
        log_says = "match"
    else:
        log_says = "unknown"
    if ok and log_says != "match":
        ev.append(f"lvsdb cross-reference matches but the kit log says: {log_says}")
    matched = ok and log_says == "match"
    if len(ev) > MAX_EVIDENCE:
        ev = ev[:MAX_EVIDENCE] + [f"... {len(ev) - MAX_EVIDENCE} more"]
    return LvsResult(matched, ev, devices, run_dir, dbs[0], seconds, log_says)


@dataclass(frozen=True)
class LvsItem:
    """One cell of a batch LVS: its GDS, its top cell, its schematic, a name unique in the batch."""
    gds: Path
    cell: str
    cdl: Path
    key: str


def _renamed_subckt(cdl_text: str, cell: str, key: str) -> tuple[str, list[str]]:
    """The schematic of `cell` as subckt `key`, and its pins."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*)$", cdl_text, re.M | re.I)
    if m is None:
        raise SetupError(f"schematic has no .SUBCKT {cell}")
    pins = m.group(1).split()
    text = re.sub(rf"(^\.(?:SUBCKT|ENDS)\s+){re.escape(cell)}\b", rf"\g<1>{key}", cdl_text,
                  flags=re.M | re.I)
    return text, pins


def run_lvs_many(items: list[LvsItem], run_dir: Path
                 ) -> dict[str, LvsResult]:
    """Kit LVS of many cells in one run (deep mode): every cell, renamed to its key, placed
    under one scratch top whose labels connect each pin to a net of its own (VSS shared, as the
    substrate joins them); the schematic is every cell's subckt plus that top. Each cell's
    verdict is its circuit pair in the cross-reference, with pins paired BY NAME (a circuit
    matched only by topology with pins A and B exchanged is a mismatch, as in a flat LVS of
    the cell alone)."""
    run_dir = Path(run_dir).resolve()
    _clear(run_dir, ("*.lvsdb", "*.log", "*_extracted.cir"))
    site_w, row_h = _site()
    ly = _new_layout()
    top = ly.create_cell("za_lvs_top")
    txt = ly.layer(*layer("Metal1.text"))
    schematic, inst = [], []
    x = 0
    for k, it in enumerate(items):
        src = _read(it.gds)
        if src.cell(it.cell) is None:
            raise SetupError(f"{it.gds}: no cell {it.cell}")
        cell = ly.create_cell(it.key)
        cell.copy_tree(src.cell(it.cell))
        bb = cell.bbox()
        ox = _snap_up(x - bb.left, site_w)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(ox, 0))))
        x = ox + bb.right + round(GROUP_GAP_UM / DBU)
        pins_here = set()
        for sh in cell.shapes(txt).each():
            if sh.is_text():
                name = sh.text.string
                pins_here.add(name)
                net = "VSS" if name == "VSS" else f"i{k}_{name}"
                top.shapes(txt).insert(kdb.Text(net, kdb.Trans(sh.text.trans.disp + kdb.Vector(ox, 0))))
        text, pins = _renamed_subckt(Path(it.cdl).read_text(), it.cell, it.key)
        schematic.append(text.rstrip("\n"))
        inst.append(f"X{k} " + " ".join("VSS" if p == "VSS" else f"i{k}_{p}" for p in pins)
                    + f" {it.key}")
    gds = run_dir / "lvs_batch.gds"
    ly.write(str(gds))
    cdl = run_dir / "lvs_batch.cdl"
    cdl.write_text("\n\n".join(schematic) + "\n\n.SUBCKT za_lvs_top\n" + "\n".join(inst) + "\n.ENDS\n")
    cmd = [kit_python(), str(kit_path(RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           "--topcell=za_lvs_top", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    _run(cmd, run_dir, run_dir / "zalabs_lvs.out")
    seconds = time.monotonic() - t0
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise SetupError(f"kit LVS produced no .lvsdb (see {run_dir / 'zalabs_lvs.out'})")
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    xref = lvs.xref()
    devices = _devices(lvs.netlist()) if lvs.netlist() is not None else []
    pairs = {}
    if xref is not None:
        for cp in xref.each_circuit_pair():
            a, b = cp.first(), cp.second()
            name = (a.name if a is not None else b.name).lower()
            pairs[name] = cp
    out = {}
    for it in items:
        cp = pairs.get(it.key.lower())
        if cp is None:
            ev = [f"circuit {it.key} was not compared (no devices, or merged into its parent)"]
            ok = False
        else:
            ok, ev = _circuit_evidence(xref, cp, it.cell)
        if len(ev) > MAX_EVIDENCE:
            ev = ev[:MAX_EVIDENCE] + [f"... {len(ev) - MAX_EVIDENCE} more"]
        devs = [d for d in devices if d.circuit.lower() == it.key.lower()]
        out[it.key] = LvsResult(ok, ev, devs, run_dir, dbs[0], seconds, "match" if ok else "mismatch",
                                it.key)
    return out


def _circuit_evidence(xref: kdb.NetlistCrossReference, cp, cell: str) -> tuple[bool, list[str]]:
    ok, ev = cp.status() in _OK, []
    a, b = cp.first(), cp.second()
    if a is None or b is None:
        return False, [f"circuit {cell} only in {'schematic' if a is None else 'layout'}"]
    if not ok:
        ev.append(f"circuit {cell}: {_status_name(cp.status())}")
    for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                     ("device", xref.each_device_pair(cp)),
                     ("subcircuit", xref.each_subcircuit_pair(cp))):
        for p in it:
            l, s = p.first(), p.second()
            if not _pair_ok(kind, p.status()) or l is None or s is None:
                ok = False
                if l is None:
                    ev.append(f"{kind} {_nm(s)} only in schematic")
                elif s is None:
                    ev.append(f"{kind} {_nm(l)} only in layout")
                else:
                    ev.append(f"{kind} layout {_nm(l)} / schematic {_nm(s)}: {_status_name(p.status())}")
            elif kind == "pin" and _nm(l).upper() != _nm(s).upper():
                # Matched by topology alone: a flat LVS of the cell pairs pins by their names.
                ok = False
                ev.append(f"pin {_nm(l)} of the layout connects where the schematic has pin {_nm(s)}")
    return ok, ev


# --------------------------------------------------------------------------- scratch layouts

ORIENT = {  # DEF orientation -> KLayout transformation (rotation, mirror at x axis)
    "N": kdb.Trans(0, False, 0, 0),
    "S": kdb.Trans(2, False, 0, 0),
    "FN": kdb.Trans(2, True, 0, 0),   # mirror at the y axis
    "FS": kdb.Trans(0, True, 0, 0),   # mirror at the x axis
}
FLIP = {"N": "FS", "FN": "S"}  # the orientation of the same cell in a flipped (odd) row


@dataclass(frozen=True)
class Placed:
    """One instance directly under the scratch top."""
    cell: str
    orient: str
    bbox: Box           # instance bbox in top coordinates (um), all layers
    group: str = ""


def _site() -> tuple[int, int]:
    """Core site width and row height in dbu, from the kit LEF (SITE CoreSite)."""
    for rel in (TECH_LEF, STD_LEF):
        try:
            text = kit_path(rel).read_text(errors="replace")
        except SetupError:
            continue
        m = re.search(r"^\s*SITE\s+CoreSite\s*$(.*?)^\s*END\s+CoreSite\b", text, re.S | re.M)
        if m:
            s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
            if s:
                return round(float(s.group(1)) / DBU), round(float(s.group(2)) / DBU)
    raise SetupError("SITE CoreSite with SIZE not found in the kit's LEF files")


def _read(path: Path) -> kdb.Layout:
    if not Path(path).is_file():
        raise SetupError(f"layout missing: {path}")
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def _new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = DBU
    return ly


def _copy_in(target: kdb.Layout, src: kdb.Layout, name: str, as_name: str | None = None) -> kdb.Cell:
    """Copy cell `name` (with its hierarchy) from src into target, as `as_name` if given."""
    cell = src.cell(name)
    if cell is None:
        raise SetupError(f"cell {name} not found")
    as_name = as_name or name
    if target.cell(as_name) is not None:
        raise SetupError(f"cell name {as_name} used twice in one scratch layout")
    new = target.create_cell(as_name)
    new.copy_tree(cell)
    return new


def _place(top: kdb.Cell, cell: kdb.Cell, orient: str, x: int, y: int) -> kdb.Box:
    """Place `cell` so its transformed prBoundary's lower-left lands on (x, y); return that box."""
    t = ORIENT[orient]
    pr = pr_boundary(cell).transformed(t)
    disp = kdb.Vector(x - pr.left, y - pr.bottom)
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(disp) * t))
    return pr.moved(disp)


def _snap_up(v: int, pitch: int) -> int:
    return int(math.ceil(v / pitch)) * pitch


def _group(top: kdb.Cell, a: kdb.Cell, b: kdb.Cell, x0: int, y0: int, row_h: int) -> int:
    """Abutment test of a beside b: three rows sharing rails; returns the group width in dbu.

    Row 0 (N/FN):  a b a b a with orientations N N FN FN N, which abuts every pair of
    facing edges (a.R|b.L, b.R|a.R, a.L|b.R, b.L|a.L). Row 1 is the same sequence
    flipped (FS/S) on row 0, sharing its upper rail; row 2 (N/FN) starts with b so that
    a sits over b, sharing row 1's upper rail.
    """
    seqs = [
        ([a, b, a, b, a], ["N", "N", "FN", "FN", "N"]),
        ([a, b, a, b, a], ["FS", "FS", "S", "S", "FS"]),
        ([b, a, b, a, b], ["N", "N", "FN", "FN", "N"]),
    ]
    width = 0
    for r, (cells, orients) in enumerate(seqs):
        x = x0
        for c, o in zip(cells, orients):
            box = _place(top, c, o, x, y0 + r * row_h)
            if box.height() != row_h:
                raise SetupError(f"cell {c.name}: prBoundary height {box.height() * DBU:.3f} um "
                                 f"is not the row height {row_h * DBU:.3f} um")
            x = box.right
        width = max(width, x - x0)
    return width


def _grid_pos(state: dict, w: int, h: int, site_w: int, row_h: int) -> tuple[int, int]:
    """Next free spot for a w x h group, on the site grid, GROUP_GAP_UM apart, wrapping rows."""
    gap = _snap_up(round(GROUP_GAP_UM / DBU), site_w)
    gap_y = _snap_up(round(GROUP_GAP_UM / DBU), row_h)
    if state["x"] > 0 and state["x"] + w > round(ROW_WRAP_UM / DBU):
        state["x"] = 0
        state["y"] += _snap_up(state["row_h"], row_h) + gap_y
        state["row_h"] = 0
    pos = (state["x"], state["y"])
    state["x"] += _snap_up(w, site_w) + gap
    state["row_h"] = max(state["row_h"], h)
    return pos


def boundary_problem(cell: kdb.Cell) -> str | None:
    """Why a cell cannot be placed in a row (no prBoundary, not one row high), or None."""
    _, row_h = _site()
    try:
        pr = pr_boundary(cell)
    except SetupError as e:
        return str(e)
    if pr.height() != row_h:
        return (f"prBoundary height {pr.height() * DBU:.3f} um is not the row height "
                f"{row_h * DBU:.3f} um")
    return None


def abutment_layout(cells: list[tuple[Path, str] | tuple[Path, str, str]], kit_cells: list[str],
                    out: Path, top: str = "za_abut", lone_only: set[str] = frozenset()) -> str:
    """Scratch GDS: every given cell beside itself and beside each kit cell, all orientations.

    cells: (gds, cell) or (gds, cell, name in the scratch layout) when several files hold a
    cell of the same name. A cell that cannot be placed in a row (boundary_problem) is copied
    in but not grouped. Groups are laid out on the site grid and kept GROUP_GAP_UM apart. The
    kit GDS is only read; kit cells keep their names. Returns the top cell name.
    """
    site_w, row_h = _site()
    ly = _new_layout()
    ours: list[kdb.Cell] = []
    for item in cells:
        path, name = item[0], item[1]
        key = item[2] if len(item) > 2 else name
        c = _copy_in(ly, _read(path), name, key)
        if key not in lone_only and boundary_problem(c) is None:
            ours.append(c)
    kit = _read(kit_path(STD_GDS)) if kit_cells else None
    theirs = [_copy_in(ly, kit, n) for n in kit_cells]
    if ly.cell(top) is not None:
        raise SetupError(f"top name {top} clashes with a cell name")
    topc = ly.create_cell(top)

    pairs: list[tuple[kdb.Cell, kdb.Cell]] = []
    for c in ours:
        pairs.append((c, c))
        pairs.extend((c, k) for k in theirs)
    if not cells:
        # Nothing of ours: test the kit cells against themselves and each other.
        for i, k in enumerate(theirs):
            pairs.extend((k, k2) for k2 in theirs[i:])

    state = {"x": 0, "y": 0, "row_h": 0}
    for a, b in pairs:
        w = (3 * pr_boundary(a).width() + 2 * pr_boundary(b).width())
        x, y = _grid_pos(state, w, 3 * row_h, site_w, row_h)
        _group(topc, a, b, x, y, row_h)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top


def merge_under_top(gds_files: list[Path], out: Path, top: str = "za_merged") -> list[Placed]:
    """Put the single top cell of each GDS side by side under one top (one DRC run for all).

    Returns where each cell went; use `locate` to map a violation back to its cell.
    """
    site_w, row_h = _site()
    ly = _new_layout()
    placed_cells: list[kdb.Cell] = []
    for f in gds_files:
        src = _read(f)
        tops = list(src.top_cells())
        if len(tops) != 1:
            raise SetupError(f"{f}: expected one top cell, found {len(tops)}")
        placed_cells.append(_copy_in(ly, src, tops[0].name))
    if ly.cell(top) is not None:
        raise SetupError(f"top name {top} clashes with a cell name")
    topc = ly.create_cell(top)
    state = {"x": 0, "y": 0, "row_h": 0}
    result = []
    for c in placed_cells:
        bb = c.bbox()
        x, y = _grid_pos(state, bb.width(), bb.height(), site_w, row_h)
        # Keep the cell's own origin on the site grid (its prBoundary is drawn on it).
        ox, oy = _snap_up(x - bb.left, site_w), _snap_up(y - bb.bottom, row_h)
        topc.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Vector(ox, oy))))
        result.append(Placed(c.name, "N", _as_tuple(bb.moved(kdb.Vector(ox, oy)).to_dtype(ly.dbu))))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return result


_ORIENT_NAME = {(t.rot, t.is_mirror()): n for n, t in ORIENT.items()}


def placements(gds: Path, top: str) -> list[Placed]:
    """Every instance directly under `top`, with its bbox in um (for `locate`)."""
    ly = _read(gds)
    topc = ly.cell(top)
    if topc is None:
        raise SetupError(f"{gds}: no cell {top}")
    out = []
    for inst in topc.each_inst():
        for t in (inst.cell_inst.each_trans() if inst.is_regular_array() else [inst.trans]):
            bb = inst.cell.bbox().transformed(t).to_dtype(ly.dbu)
            out.append(Placed(inst.cell.name, _ORIENT_NAME.get((t.rot, t.is_mirror()), str(t)),
                              _as_tuple(bb)))
    return out


def locate(bbox: Box | Violation, placed: list[Placed]) -> list[Placed]:
    """The instances a violation (or a bbox in top coordinates, um) lies in or touches.

    A Violation with several placements (a deep-mode item inside a repeated cell) is
    looked up at every placement.
    """
    boxes = bbox.placements if isinstance(bbox, Violation) else (bbox,)
    hits = []
    for p in placed:
        pb = kdb.DBox(*p.bbox)
        if any(pb.touches(kdb.DBox(*b)) for b in boxes):
            hits.append(p)
    return hits
