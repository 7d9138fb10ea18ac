"""The library views: LEF and Liberty regenerated from the built cells, the library Verilog and
CDL from the hand-written cells/ files (and the typical Liberty), committed copies checked."""
from __future__ import annotations

import difflib
import hashlib
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .catalogue import COMB, SEQ
from .catalogue import cell as library_cell
from .checks.report import Check, Report
from .lef import lef_antenna_vs_gds, lef_vs_gds, library_lef
from .spec import corners

LEF_FILE = Path("lef/zalabs.lef")
LIB_DIR = Path("lib")
CORNERS = tuple(corners())  # the specification's, in its order
VERILOG_FILE = LIB_DIR / "zalabs.v"
CDL_FILE = LIB_DIR / "zalabs.cdl"


def _say(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def _cells(out: Path):
    names = sorted(json.loads((out / "cells.json").read_text()))
    return [(out / "gds" / f"{n}.gds", library_cell(n).spec) for n in names]


# Each cell's Liberty groups are stamped with what made them: the cell's extracted netlist, its
# catalogue entry and area, the characterisation sources and the kit files they read. A cell
# whose stamp is unchanged keeps its committed groups; `make views` characterises the others.
STAMP_FILE = LIB_DIR / "zalabs_stamps.json"
# The sources that characterise a cell, by catalogue kind (a flop's tables do not move when
# the combinational harness alone changes, and the reverse).
# edges.py holds the input edge every table is made with.
HARNESS_SOURCES = {"comb": ("liberty.py", "sim.py", "edges.py"),
                   "seq": ("liberty.py", "sim.py", "edges.py", "seqchar.py"),
                   "other": ("liberty.py", "sim.py", "dccheck.py")}
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"


def kit_inputs() -> tuple[str, ...]:
    """The kit files the characterisation reads: the model corners and the kit's Liberty of
    each corner."""
    from .liberty import corner_suffix
    from .tech import STD_LIB
    return (MODELS, *(STD_LIB.format(corner=corner_suffix(c)) for c in CORNERS))


def _sha(*parts: str | bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else p.encode())
        h.update(b"\0")
    return h.hexdigest()


def harness_digest() -> dict[str, str]:
    """Per kind of cell: the characterisation sources, the specification's corners (the
    sources read them from there) and the kit files they read (models, the kit's Liberty)."""
    from .tech import kit_path
    src = Path(__file__).parent
    kit = [kit_path(k).read_bytes() for k in kit_inputs()]
    stated = json.dumps({n: [c["process"], c["vdd"], c["temp"]] for n, c in corners().items()})
    return {kind: _sha(*[(src / n).read_bytes() for n in names], stated, *kit)
            for kind, names in HARNESS_SOURCES.items()}


def cell_digest(harness: dict[str, str], spice: Path, name: str, area: float) -> str:
    d = library_cell(name)
    # everything of the catalogue entry that the Liberty groups state
    entry = repr((d.kind, d.function, d.inputs, d.outputs, d.clock, d.asyncs, d.async_q,
                  d.footprint, d.dont_use, round(area, 6)))
    if d.latency != 1:  # a synchroniser's benches (the other cells' stamps stay as they were)
        entry += f" latency {d.latency}"
    return _sha(harness.get(d.kind, harness["other"]), entry, Path(spice).read_text())


def read_stamps(path: Path = STAMP_FILE) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return {}


def _lib_path(corner: str) -> Path:
    from .liberty import library_name
    return LIB_DIR / f"{library_name(corner)}.lib"


def stale_cells(chars, stamps: dict, digests: dict[str, str]) -> dict[str, str]:
    """{cell: why} for every cell whose committed groups are not those its stamp names."""
    from .liberty import split_library
    blocks = {}
    for c in CORNERS:
        p = _lib_path(c)
        blocks[c] = split_library(p.read_text())[1] if p.exists() else {}
    why = {}
    for _, spec, _, _ in chars:
        n, st = spec.name, stamps.get("cells", {}).get(spec.name)
        if st is None:
            why[n] = "no stamp"
        elif st["inputs"] != digests[n]:
            why[n] = "netlist, catalogue entry, sources or kit changed"
        else:
            for c in CORNERS:
                b = blocks[c].get(n)
                if b is None or _sha(b) != st["groups"].get(c):
                    why[n] = f"{c} group missing or edited"
                    break
    return why


def generate(out: Path, dest: Path, *, full: bool = False, only: list[str] | None = None
             ) -> tuple[Path, dict[str, Path], dict[str, Path], dict]:
    """LEF and the three Liberty files of every built cell into dest, with the stamps file.

    Cells are characterised when `full`, when named in `only`, or when their committed groups
    are stale; the others keep their committed groups. Returns the LEF, the Liberty paths, each
    cell's extracted netlist and {'characterised': [...], 'stale': {cell: why}}."""
    from .liberty import assemble_library, release_cells, split_library, write_libraries
    dest.mkdir(parents=True, exist_ok=True)
    lef = dest / "zalabs.lef"
    lef.write_text(library_lef(_cells(out)))
    work = (out / "views").resolve()
    chars = release_cells(out, work)
    harness = harness_digest()
    digests = {spec.name: cell_digest(harness, spice, spec.name, area) for spice, spec, area, _ in chars}
    stale = stale_cells(chars, read_stamps(), digests)
    todo = {spec.name for _, spec, _, _ in chars} if full else set(stale) | set(only or ())
    run = [c for c in chars if c[1].name in todo]
    fresh: dict[str, dict[str, str]] = {c: {} for c in CORNERS}
    if run:
        t0 = time.monotonic()
        libs = write_libraries(run, dest / "part", work_dir=work / "char")
        for c, p in libs.items():
            fresh[c] = split_library(p.read_text())[1]
        _say(f"Liberty: {len(run)} of {len(chars)} cells characterised x {len(libs)} corners in "
             f"{time.monotonic() - t0:.0f} s")
    else:
        _say(f"Liberty: all {len(chars)} cells' committed groups are current (stamps)")
    from .catalogue import SEQ
    with_flops = any(library_cell(spec.name).kind == SEQ for _, spec, _, _ in chars)
    stamps = {"harness": harness, "cells": {}}
    paths = {}
    committed = {c: split_library(_lib_path(c).read_text())[1] if _lib_path(c).exists() else {}
                 for c in CORNERS}
    for c in CORNERS:
        blocks = {n: fresh[c].get(n) or committed[c][n] for n in digests}
        p = dest / _lib_path(c).name
        p.write_text(assemble_library(c, blocks, with_flops))
        paths[c] = p
        for n, b in blocks.items():
            stamps["cells"].setdefault(n, {"inputs": digests[n], "groups": {}})["groups"][c] = _sha(b)
    (dest / STAMP_FILE.name).write_text(json.dumps(stamps, indent=1, sort_keys=True) + "\n")
    info = {"characterised": sorted(todo), "stale": stale, "fresh": fresh}
    return lef, paths, {spec.name: spice for spice, spec, _, _ in chars}, info


def write_views(out: Path, full: bool = False) -> int:
    """`make views`: regenerate the committed LEF and Liberty files (only the stale cells'
    groups unless `full`) and the stamps."""
    lef, libs, _, info = generate(out, (out / "views" / "new").resolve(), full=full)
    for n, why in sorted(info["stale"].items()):
        _say(f"{n}: characterised ({why})")
    LEF_FILE.parent.mkdir(exist_ok=True)
    LEF_FILE.write_text(lef.read_text())
    LIB_DIR.mkdir(exist_ok=True)
    for p in libs.values():
        (LIB_DIR / p.name).write_text(p.read_text())
        _say(f"wrote {LIB_DIR / p.name}")
    STAMP_FILE.write_text((lef.parent / STAMP_FILE.name).read_text())
    _say(f"wrote {LEF_FILE}, {STAMP_FILE}")
    write_hdl_views(LIB_DIR / libs["typ"].name)
    return 0


# The afresh sample of the views check takes one cell of each group: the Liberty of each is
# made by a different part of the harness or a different kind of layout.
SAMPLE_GROUPS = ("single stage", "multi-stage", "complex", "flop")


def sample_group(name: str) -> str | None:
    """The sample group of a catalogue cell (None: a cell without timing, never sampled)."""
    d = library_cell(name)
    if d.kind == SEQ:
        return "flop"
    if d.kind != COMB:
        return None
    if d.source.startswith(("complexgates.", "filters.")):
        return "complex"
    if d.source.startswith(("cells.buf", "cells.two_stage", "cells.and8")):
        return "multi-stage"
    return "single stage"


def sample_seed() -> str:
    """The seed of the afresh sample: the committed stamps (each cell's netlist, catalogue entry
    and area, the characterisation sources and the kit files they read). The same sources give
    the same sample on any day and machine; any change that moves a stamp moves the sample."""
    return _sha(STAMP_FILE.read_bytes() if STAMP_FILE.exists() else b"no stamps")


def sample_cells(names: list[str], seed: str) -> list[str]:
    """One cell of each sample group present in `names`, picked by the seed."""
    pick = []
    for g in SAMPLE_GROUPS:
        members = sorted(n for n in names if sample_group(n) == g)
        if members:
            pick.append(members[int(_sha(seed, g)[:16], 16) % len(members)])
    return pick


def hdl_views(typ_lib: Path, dest: Path) -> tuple[Path, Path]:
    """dest/zalabs.v (specify values from typ_lib) and dest/zalabs.cdl (zalabs.verilog)."""
    from .verilog import library_cdl, library_verilog
    dest.mkdir(parents=True, exist_ok=True)
    v, c = dest / VERILOG_FILE.name, dest / CDL_FILE.name
    c.write_text(library_cdl())
    v.write_text(library_verilog(typ_lib))
    return v, c


def write_hdl_views(typ_lib: Path) -> None:
    """lib/zalabs.v and lib/zalabs.cdl, the Verilog timed by typ_lib (the committed one)."""
    v, c = hdl_views(typ_lib, LIB_DIR)
    _say(f"wrote {v}, {c}")


def hdl_checks(typ_lib: Path, work: Path) -> list[Check]:
    """The committed lib/zalabs.v and lib/zalabs.cdl against ones regenerated from cells/ and
    the committed typical Liberty (the Liberty itself is checked against the cells apart)."""
    from .verilog import ViewError, library_cdl, library_verilog
    work.mkdir(parents=True, exist_ok=True)
    out = []
    for committed, make in ((VERILOG_FILE, lambda: library_verilog(typ_lib)), (CDL_FILE, library_cdl)):
        try:
            fresh = work / committed.name
            fresh.write_text(make())
        except (ViewError, OSError) as e:
            out.append(Check(f"VIEW.{committed.name}", "committed view equals the regenerated one",
                             "not generated", "identical", False, [str(e)]))
            continue
        out.append(_same(committed, fresh))
    return out


def hdl_only(out: Path, check: bool) -> int:
    """`zalabs views --hdl [--check]`: the Verilog and CDL alone, timed by the committed
    typical Liberty."""
    from .liberty import library_name
    typ = LIB_DIR / f"{library_name('typ')}.lib"
    if not check:
        write_hdl_views(typ)
        return 0
    report = Report("library Verilog and CDL")
    for c in hdl_checks(typ, (out / "views" / "hdl").resolve()):
        report.add(c)
    print(report.table())
    return report.exit_code()


def _same(committed: Path, fresh: Path) -> Check:
    if not committed.exists():
        return Check(f"VIEW.{committed.name}", "committed view equals the regenerated one", "missing",
                     "identical", False, [f"{committed} not committed: run `make views`"])
    a, b = committed.read_text().splitlines(), fresh.read_text().splitlines()
    diff = [l for l in difflib.unified_diff(a, b, str(committed), str(fresh), n=0, lineterm="")
            if l[:1] in "+-" and not l.startswith(("+++", "---"))]
    return Check(f"VIEW.{committed.name}", "committed view equals the regenerated one",
                 f"{len(diff)} lines differ", "identical", not diff, diff[:6] or [f"{len(a)} lines identical"])


def check_views(out: Path, full: bool = False) -> int:
    """Committed views against fresh ones. The Liberty: every cell whose stamp is stale, and a
    sample of the others (one of each sample group, seeded by the committed stamps), are
    characterised afresh and must give the committed groups byte for byte; `full`
    characterises every cell."""
    from .liberty import (RESIM_LIMIT, constraint_problems, energy_problems, resim_check,
                          worst_state_problems)
    from .sta import check_liberty, time_chain
    names = sorted(json.loads((out / "cells.json").read_text()))
    pick = sample_cells(names, sample_seed())
    lef, libs, spices, info = generate(out, (out / "views" / "fresh").resolve(), full=full, only=pick)
    report = Report("library views")
    report.add(_same(LEF_FILE, lef))
    stale = info["stale"]
    report.add(Check("VIEW.stamps", "every cell's committed Liberty groups carry the stamp of its "
                     "current netlist, catalogue entry, sources and kit (else: make views)",
                     len(stale), 0, not stale,
                     [f"{n}: {w}" for n, w in sorted(stale.items())][:8] or
                     [f"{len(names)} cells current"]))
    fresh = sorted(set(info["characterised"]) - set(stale))
    groups = [g for g in SAMPLE_GROUPS if any(sample_group(n) == g for n in names)]
    covered = [g for g in groups if any(sample_group(n) == g for n in info["characterised"])]
    report.add(Check("VIEW.sample", "sample groups with a cell characterised afresh in this check "
                     "(its groups must equal the committed ones)", len(covered), len(groups),
                     covered == groups, [", ".join(fresh) or "-"] +
                     [f"not sampled: {g}" for g in groups if g not in covered]))
    for p in libs.values():
        report.add(_same(LIB_DIR / p.name, p))
    report.add(_same(STAMP_FILE, libs["typ"].parent / STAMP_FILE.name))
    for c in hdl_checks(LIB_DIR / libs["typ"].name, (out / "views" / "hdl").resolve()):
        report.add(c)
    cells = _cells(out)
    lef_text = LEF_FILE.read_text() if LEF_FILE.exists() else lef.read_text()
    for gds, spec in cells:
        for c in (lef_vs_gds(lef_text, gds, spec), lef_antenna_vs_gds(lef_text, gds, spec)):
            c.id = f"{spec.name}:{c.id}"
            report.add(c)
    committed = {c: LIB_DIR / p.name if (LIB_DIR / p.name).exists() else p for c, p in libs.items()}
    work = (out / "views" / "resim").resolve()
    timed = [(g, s) for g, s in cells if library_cell(s.name).kind in (COMB, SEQ)]

    def resim(item):
        gds, spec = item
        if library_cell(spec.name).kind == SEQ:
            from .seqchar import flop_resim_check
            f = library_cell(spec.name).flop
            r = flop_resim_check(committed["typ"], spec.name, spices[spec.name], "typ",
                                 work_dir=work / spec.name, jobs=1, latency=f.latency)
            return spec.name, ("CLK->Q rise/fall and one setup value" if f.data else
                               "CLK->Q rise (no data pin: no setup)"), r
        return spec.name, "one arc at an off-grid slew/load", resim_check(
            committed["typ"], spec.name, spices[spec.name], "typ", work_dir=work / spec.name)

    with ThreadPoolExecutor(4) as pool:
        for name, what, r in pool.map(resim, timed):
            report.add(Check(f"{name}:LIB.resim", f"{what} vs the table's bilinear interpolation "
                             "(typ)", max((abs(x.error) for x in r.rows), default=None),
                             RESIM_LIMIT, r.passed, str(r).splitlines()))
    for c, p in committed.items():
        bad = worst_state_problems(p)
        report.add(Check(f"LIB.worst.{c}", "every default arc is the worst of its state arcs "
                         "(when/sdf_cond), point by point", len(bad), 0, not bad,
                         bad[:6] or ["every default arc covers its state arcs"]))
        bad = energy_problems(p)
        report.add(Check(f"LIB.energy.{c}", "no internal energy of an output event is negative "
                         "(every rise_power and fall_power of an output pin)", len(bad), 0,
                         not bad, bad[:6] or ["every output event's energy is zero or more"]))
        bad = constraint_problems(p)
        report.add(Check(f"LIB.constraints.{c}", "setup and recovery grow, hold and removal "
                         "shrink with the constrained pin's slew (within the searches' "
                         "resolution)", len(bad), 0, not bad,
                         bad[:6] or ["every constraint table has its criterion's shape"]))
    sta = check_liberty(list(committed.values()), work / "sta")
    report.add(Check("STA.read", "OpenSTA reads every Liberty with no warning", len(sta.problems), 0,
                     sta.ok, sta.problems[:6] or [f"{len(committed)} libraries read"]))
    chain = [library_cell(n).spec for n in ("za_inv_1", "za_nand2_1", "za_nor2_1", "za_inv_1")]
    timing = time_chain([committed["typ"]], chain, 0.0966, 0.0234, work / "chain")
    report.add(Check("STA.chain", "OpenSTA times IN -> OUT through inv, nand2, nor2, inv (typ)",
                     timing.delay, "> 0", bool(timing.delay and timing.delay > 0),
                     [f"{s}" for s in timing.stages][:6] or timing.run.problems[:4]))
    print(report.table())
    report.write_json(out / "views" / "views.json")
    return report.exit_code()
