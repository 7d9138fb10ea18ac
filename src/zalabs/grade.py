"""Grade cells: every check a lab (or the sign-off) lists, one report per cell.

One cell or many, the same steps: the quick geometric checks per cell, then ONE kit DRC run
over every cell alone and in its abutment array, ONE kit LVS run over every cell (deep mode,
signoff.run_lvs_many) and the extraction and simulation of each cell in parallel, then the
lab's own measurements. A student's file, however broken, ends in a report: a check that
cannot be measured fails with the reason; measurements that need a sound netlist are not
attempted once LVS or EXT.function has failed; every simulation is bounded by counts (a
transient's time points, a search's trials: specification.toml, [counts]), never by the
clock, so the same file gets the same report on an idle machine and on a loaded one.
"""
from __future__ import annotations

import hashlib
import shutil
import threading
import time
from concurrent.futures import Future
import traceback
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb

from . import dccheck, pictures, procs, signoff
from .catalogue import FILL, SEQ, cell as library_cell
from .checks.gdsin import load_student_gds
from .checks.pinaccess import pin_access_checks
from .checks.report import Check, InputError, Report
from .checks.schematic import SchematicError, cell_block
from .checks.template import template_checks
from .extract import ExtractError, extract
from .labs import CellSpec, GradeContext, LabSpec, load_lab
from .sim import SimError, check_function, counts_under
from .tech import SetupError, kit_python, pdk_root, tool

# Kit cells every cell must abut. fill_1 and fill_2: the flow puts them beside every cell, and
# both have n+ Activ below their tap, 0.16 and 0.2 um from their sides (pSD of a za_fill_1
# failed pSD.d beside each of them in a block, though it was clean beside inv_1 and nand2_1).
KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1", "sg13g2_fill_2"]
LONE_GAP_UM = 20.0  # the lone copies of the cells sit this far left of the abutment groups
# The checks every cell shares; a lab's other check groups are its own measurements.
STANDARD = ("TPL", "PIN", "DRC", "ABUT", "LVS", "SIZE", "EXT", "KIT", "DC")
SIGNOFF_CHECKS = ["TPL", "PIN", "DRC", "ABUT", "LVS", "EXT", "KIT"]


def _progress(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


@dataclass
class Submission:
    """A cell to grade: the lab (an id, or a LabSpec such as the sign-off's), the file and the
    student's other files; work is our scratch folder (default build/grade/LAB/CELL).
    schematic: the student's own CDL, for labs in which the student sizes the cell (LVS then
    compares the layout with it instead of the library's cells/NAME.cdl)."""
    lab: str | LabSpec
    gds: Path
    top: str | None = None
    table: Path | None = None
    answers: Path | None = None
    work: Path | None = None
    json_out: Path | None = None
    pictures: bool = True        # PNGs (and the delay plot) beside the JSON report
    schematic: Path | None = None


@dataclass(eq=False)
class _Job:
    sub: Submission
    lab: LabSpec
    spec: CellSpec
    key: str                     # the cell's name in the shared DRC/LVS scratch layouts
    layout: kdb.Layout
    cell: kdb.Cell
    cell_gds: Path
    work: Path
    report: Report
    digest: str = ""             # of the flattened cell: identical cells share the DRC and LVS
    lvs: signoff.LvsResult | None = None
    spice: Path | None = None
    t0: float = field(default_factory=time.monotonic)
    cdl: Path | None = None          # the schematic LVS compares with
    cdl_error: str | None = None     # why the student's schematic cannot be compared


def signoff_lab(spec: CellSpec) -> LabSpec:
    """The sign-off as a 'lab' of one cell: the checks every library cell must pass."""
    return LabSpec(id="signoff", title="library sign-off", cells=[spec], checks=SIGNOFF_CHECKS)


def preflight() -> None:
    """The kit and the tools a grade needs, before any work (a missing one is exit 2)."""
    pdk_root()
    kit_python()
    for t in ("magic", "ngspice", "iverilog", "vvp"):
        tool(t)


def _clocked_check(d, spice: Path, corners, work: Path) -> Check:
    """EXT.function of a sequential cell: the clocked bench (zalabs.seqsim: random data, the
    asynchronous pins asserted with the clock stopped high and low, the outputs sampled each
    cycle) against the Verilog model in iverilog, at each corner."""
    from .seqsim import check_sequential
    res = check_sequential(spice, d.name, d.roles, d.verilog, corners, work_dir=work)
    ev = list(res.errors)
    for name, cr in res.corners.items():
        if cr.error:
            ev.append(f"{name}: {cr.error}")
        ev += [f"{name}: {x}" for x in cr.disagreements[:6]]
        if len(cr.disagreements) > 6:
            ev.append(f"{name}: ... {len(cr.disagreements) - 6} more")
    bad = sum(len(cr.disagreements) + bool(cr.error) for cr in res.corners.values()) + len(res.errors)
    if not ev:
        n = sum(cr.compared for cr in res.corners.values())
        ev = [f"{n} samples over {len(res.corners)} corners ({', '.join(res.corners)}) match "
              f"{d.verilog.name} (clocked bench, seed-fixed random stimulus)"]
    return Check("EXT.function", f"extracted cell vs {d.verilog.name} on a clocked bench (>= 64 "
                 f"cycles, asynchronous pins in both clock phases), {'/'.join(corners)}", bad, 0,
                 bad == 0, ev)


def _kind(name: str) -> str:
    try:
        return library_cell(name).kind
    except SetupError:
        return ""


def _write_cell(layout: kdb.Layout, cell: kdb.Cell, path: Path) -> str:
    """The student's top cell, flattened, alone in our work folder (their file is not touched).
    Returns the file's sha256: written without time stamps, one geometry gives one digest."""
    path.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = layout.dbu
    flat = ly.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(path), opts)
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _failed(cid: str, title: str, why: str, evidence: list[str] | None = None) -> Check:
    return Check(cid, title, "not measured", "measured", False, [why] + (evidence or []))


def _guard(job: _Job, ids: list[str], what: str, fn) -> list[Check]:
    """Run one step of a grade; whatever goes wrong becomes failing checks with the reason
    (the traceback goes to the work folder's errors.log, never to the student's screen)."""
    try:
        return fn()
    except (SimError, ExtractError) as e:  # a transient that reached its count: sim.CountReached
        why = f"{what}: {e}"
    except Exception as e:  # noqa: BLE001  (a broken input must still get its report)
        why = f"{what}: {type(e).__name__}: {' '.join(str(e).split())[:300]}"
        job.work.mkdir(parents=True, exist_ok=True)
        with (job.work / "errors.log").open("a") as fh:
            fh.write(f"--- {what}\n{traceback.format_exc()}\n")
    return [_failed(i, what, why) for i in ids]


# ---------------------------------------------------------------- shared runs

def drc_layout(cells: list[tuple[Path, str, str]], out: Path, lone_only: set[str] = frozenset()
               ) -> tuple[str, dict[str, kdb.DBox]]:
    """One scratch top: the abutment array of every cell plus a lone copy of each (one DRC run).
    cells: (gds, top cell, name in the scratch layout)."""
    top = signoff.abutment_layout(cells, KIT_NEIGHBOURS, out, top="za_drc", lone_only=lone_only)
    ly = kdb.Layout()
    ly.read(str(out))
    topc = ly.cell(top)
    site = 480  # dbu; CoreSite width, keeps the lone copies on the site grid
    x = (topc.bbox().left if not topc.bbox().empty() else 0) - round(LONE_GAP_UM / ly.dbu)
    lone = {}
    for _, _, key in cells:
        cell = ly.cell(key)
        bb = cell.bbox()
        if bb.empty():
            lone[key] = kdb.DBox()
            continue
        dx = x - bb.right
        dx -= dx % site
        topc.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(dx, 0))))
        lone[key] = bb.moved(kdb.Vector(dx, 0)).to_dtype(ly.dbu)
        x = dx + bb.left - round(LONE_GAP_UM / ly.dbu)
    ly.write(str(out))
    return top, lone


def drc_checks_many(cells: list[tuple[Path, str] | tuple[Path, str, str]], work: Path,
                    lone_only: set[str] = frozenset()) -> dict[str, list[Check]]:
    """Per cell: DRC (the cell alone) and ABUT (its abutment groups), all from one kit DRC run.
    cells: (gds, top cell[, unique name]); the result is keyed by the unique name. Cells named
    in lone_only get no abutment groups (and no ABUT check)."""
    items = [(c[0], c[1], c[2] if len(c) > 2 else c[1]) for c in cells]
    top, lone = drc_layout(items, work / "drc.gds", lone_only)
    res = signoff.run_drc(work / "drc.gds", top, work / "drc")
    groups = signoff.placements(work / "drc.gds", top)
    ly = kdb.Layout()
    ly.read(str(work / "drc.gds"))
    out = {}
    for _, name, key in items:
        # Deep mode reports a fault inside a cell in that cell (one item per variant);
        # a fault between abutted cells is reported in the top, where it lies.
        own = [v for v in res.violations if v.cell.split(":")[0] == key]
        mine = [kdb.DBox(*p.bbox) for p in groups if p.cell == key]
        abut = [v for v in res.violations if v.cell.split(":")[0] == top
                and any(g.touches(kdb.DBox(*b)) for g in mine for b in v.placements)]

        def ev(vs):
            return [f"{v.rule} at ({v.bbox[0]:.3f}, {v.bbox[1]:.3f}; {v.bbox[2]:.3f}, {v.bbox[3]:.3f}): "
                    f"{v.description}" for v in vs] or [
                f"kit run_drc.py --no_density, {res.rules_checked} rule categories"]
        at = lone[key]
        drc = Check("DRC", "kit DRC (full deck, no density) on the cell alone", len(own), 0, not own,
                    ev(own) + ([f"lone copy at x {at.left:.3f}..{at.right:.3f} in {work / 'drc.gds'}"]
                               if not at.empty() else ["the cell has no shapes"]),
                    where=pictures.drc_where(own, work / "drc.gds", top, key))
        if at.empty():
            drc.passed, drc.value = False, "empty cell"
        why = signoff.boundary_problem(ly.cell(key))
        title = (f"abutment beside itself and {', '.join(KIT_NEIGHBOURS)} in N/FN/FS/S, "
                 "rows sharing rails")
        if why is not None:
            abut_check = Check("ABUT", title, "not placeable", 0, False,
                               [f"cannot be placed in a row: {why}"])
        else:
            abut_check = Check("ABUT", title, len(abut), 0, not abut, ev(abut),
                               where=pictures.abut_where(abut))
        out[key] = [drc] if key in lone_only else [drc, abut_check]
    return out


def drc_checks(cell_gds: Path, name: str, work: Path) -> list[Check]:
    return drc_checks_many([(cell_gds, name)], work)[name]


def lvs_check(res: signoff.LvsResult, cdl: Path) -> Check:
    ev = res.evidence if not res.matched else [f"{len(res.devices)} devices match {cdl.name} (kit run_lvs.py)"]
    return Check("LVS", f"layout vs {cdl.name} (topology)", "match" if res.matched else "mismatch",
                 "match", res.matched, ev, where=[] if res.matched else signoff.lvs_where(res.lvsdb, res.circuit))


def ext_checks(spec: CellSpec, cell_gds: Path, work: Path,
               corners=("typ", "slow", "fast"), spice_out: list | None = None) -> list[Check]:
    """EXT.function: the extracted cell (Magic C-only) simulated on every vector and every
    single-input transition agrees with the cell's Verilog model (cells/) at each corner."""
    d = library_cell(spec.name)
    model = d.verilog
    try:
        spice = extract(cell_gds, spec.name, work / "ext")
        if spice_out is not None:
            spice_out.append(spice)
    except ExtractError as e:
        return [Check("EXT.function", "extracted cell matches its Verilog model", "no netlist",
                      "all vectors", False, [str(e)])]
    if d.kind == SEQ:
        return [_clocked_check(d, spice, corners, work / "sim")]
    res = check_function(spice, spec.name, spec.inputs, spec.outputs, model,
                         corners, work_dir=work / "sim")
    ev = list(res.errors)
    for name, cr in res.corners.items():
        if cr.error:
            ev.append(f"{name}: {cr.error}")
        ev += [f"{name}: {d}" for d in cr.disagreements[:6]]
        if len(cr.disagreements) > 6:
            ev.append(f"{name}: ... {len(cr.disagreements) - 6} more")
    bad = sum(len(cr.disagreements) + bool(cr.error) for cr in res.corners.values()) + len(res.errors)
    if not ev:
        ev = [f"{len(res.vectors)} vectors x {len(res.corners)} corners ({', '.join(res.corners)}) "
              f"match {model.name}"]
    return [Check("EXT.function", f"extracted cell vs {model.name}, every vector and "
                  f"single-input transition, {'/'.join(corners)}", bad, 0, res.passed and bad == 0, ev)]


# ---------------------------------------------------------------- one batch

def _prepare(sub: Submission, index: int) -> _Job:
    lab = sub.lab if isinstance(sub.lab, LabSpec) else load_lab(sub.lab)
    layout, cell = load_student_gds(sub.gds, sub.top)
    for label, p in (("table", sub.table), ("answers", sub.answers), ("cdl", sub.schematic)):
        if p is not None and not Path(p).is_file():
            raise InputError(f"--{label} file not found: {p}")
    spec = lab.cell(cell.name)
    if spec is None:
        raise InputError(f"top cell '{cell.name}' is not a cell of {lab.id} "
                         f"(expected one of: {', '.join(c.name for c in lab.cells)}; use --top)")
    work = Path(sub.work or Path("build") / "grade" / lab.id / cell.name).resolve()
    if work.exists():
        shutil.rmtree(work)  # our own scratch folder, never the student's file
    cell_gds = work / f"{cell.name}.gds"
    digest = _write_cell(layout, cell, cell_gds)
    report = Report(f"{lab.id} {cell.name} ({sub.gds})")
    job = _Job(sub, lab, spec, f"zs{index}_{cell.name}", layout, cell, cell_gds, work, report, digest)
    job.cdl = lab.cdl(spec.name)
    if sub.schematic is not None:
        # Only the cell's own .SUBCKT block of the student's file reaches the kit LVS.
        try:
            text = cell_block(Path(sub.schematic), cell.name, spec.pins)
            job.cdl = work / "schematic" / f"{cell.name}.cdl"
            job.cdl.parent.mkdir(parents=True, exist_ok=True)
            job.cdl.write_text(text)
        except (SchematicError, OSError) as e:
            job.cdl_error = f"the submitted schematic cannot be compared: {e}"
    return job


def _unsound(job: _Job) -> list[str]:
    """The failed checks that make the cell unfit for measurements (or no netlist at all)."""
    bad = [c.id for c in job.report.checks if c.id in job.lab.measure_needs and not c.passed]
    return bad or (["extraction"] if job.spice is None else [])


def _lab_groups(lab: LabSpec) -> list[str]:
    return [g for g in lab.checks if g not in STANDARD]


def _extras(job: _Job) -> list[Check]:
    lab, spec = job.lab, job.spec
    checks: list[Check] = []
    if "SIZE" in lab.checks and lab.sizing:
        if job.lvs is None:
            checks.append(_failed("SIZE", "transistor sizes", "no LVS devices (LVS did not run)"))
        else:
            checks += _guard(job, ["SIZE"], "sizes from the LVS devices",
                             lambda: [lab.sizing(spec, job.lvs.devices)])
    if "DC" in lab.checks:
        checks += _guard(job, ["DC"], "DC test", lambda: [dccheck.dc_check(
            library_cell(spec.name), job.cell_gds, job.work / "dc")])
    if "KIT" in lab.checks:
        from .lookalike import lookalike_check
        checks += _guard(job, ["KIT.lookalike"], "kit look-alike XOR",
                         lambda: [lookalike_check(job.cell_gds, spec.name)])
    ctx = GradeContext(lab, spec, job.cell_gds, job.work, job.spice,
                       Path(job.sub.table) if job.sub.table else None,
                       Path(job.sub.answers) if job.sub.answers else None,
                       job.lvs.devices if job.lvs else [], job.cdl, job.lvs)
    if lab.structure:
        if job.spice is None:
            checks.append(_failed(lab.id.upper() + ".structure", f"{lab.id}: the extracted structure",
                                  "no extracted netlist (see EXT.function)"))
        else:
            checks += _guard(job, [lab.id.upper() + ".structure"], f"{lab.id} structure checks",
                             lambda: lab.structure(ctx))
    if not lab.extra:
        return checks
    ids = lab.measures or _lab_groups(lab)
    bad = _unsound(job)
    if bad:
        why = (f"not measured: the measurements need a cell that passes "
               f"{' and '.join(lab.measure_needs)} ({', '.join(bad)} failed); fix those first")
        return checks + [_failed(i, f"{lab.id} measurement", why) for i in ids]
    return checks + _guard(job, ids, f"{lab.id} measurements", lambda: lab.extra(ctx))


def grade_many(subs: list[Submission], *, jobs: int | None = None,
               quiet: bool = True, shared_dir: Path | None = None, log=None) -> list[Report | InputError]:
    """Grade every submission; one kit DRC run and one kit LVS run for all of them.

    Returns a Report per submission, or the InputError that kept it from being graded."""
    say = (lambda m: None) if quiet else _progress
    preflight()
    prepared: list[_Job | InputError] = []
    for i, sub in enumerate(subs):
        try:
            prepared.append(_prepare(sub, i))
        except InputError as e:
            prepared.append(e)
    live = [j for j in prepared if isinstance(j, _Job)]
    if not live:
        return prepared  # type: ignore[return-value]
    shared = Path(shared_dir or live[0].work / "shared").resolve()

    for job in live:
        lab = job.lab
        if "TPL" in lab.checks:
            say(f"{job.cell.name}: template checks")
            job.report.extend(_guard(job, ["TPL"], "template checks", lambda j=job: template_checks(
                j.layout, j.cell, j.spec.inputs + j.spec.outputs)))
        if "PIN" in lab.checks:
            say(f"{job.cell.name}: pin access on the Metal2 grid")
            job.report.extend(_guard(job, ["PIN.access"], "pin access",
                                     lambda j=job: pin_access_checks(j.layout, j.cell)))

    drc_jobs = [j for j in live if "DRC" in j.lab.checks or "ABUT" in j.lab.checks]
    # A cell without devices (fill) has no circuit the kit LVS compares: dccheck.empty_lvs_check.
    empty = [j for j in live if "LVS" in j.lab.checks and _kind(j.spec.name) == FILL]
    lvs_jobs = [j for j in live if "LVS" in j.lab.checks and j not in empty]
    # A student's schematic that cannot be compared fails that cell's LVS, outside the batch run.
    compared = [j for j in lvs_jobs if not j.cdl_error]
    ext_jobs = [j for j in live if "EXT" in j.lab.checks]

    note = log or say
    t_batch = time.monotonic()

    # Cells of one geometry (a reference graded by its lab and by the sign-off, a case that only
    # changes the submitted table) are checked once and share the result.
    drc_rep: dict[str, _Job] = {}
    for j in drc_jobs:
        drc_rep.setdefault(j.digest, j)
    lvs_rep: dict[tuple[str, str], _Job] = {}
    for j in compared:
        lvs_rep.setdefault((j.digest, str(j.cdl)), j)

    def run_drc():
        reps = list(drc_rep.values())
        wants_abut = {j.digest for j in drc_jobs if "ABUT" in j.lab.checks}
        note(f"kit DRC of {len(reps)} distinct cell(s) alone and in their abutment arrays (one run)")
        t = time.monotonic()
        r = drc_checks_many([(j.cell_gds, j.cell.name, j.key) for j in reps], shared / "drc",
                            {j.key for j in reps if j.digest not in wants_abut})
        note(f"kit DRC done in {time.monotonic() - t:.1f} s")
        return {j.key: r[drc_rep[j.digest].key] for j in drc_jobs}

    def run_lvs():
        reps = list(lvs_rep.values())
        note(f"kit LVS of {len(reps)} distinct cell(s) against their schematics (one run)")
        t = time.monotonic()
        items = [signoff.LvsItem(j.cell_gds, j.cell.name, j.cdl, j.key) for j in reps]
        r = signoff.run_lvs_many(items, shared / "lvs")
        note(f"kit LVS done in {time.monotonic() - t:.1f} s")
        return {j.key: r[lvs_rep[(j.digest, str(j.cdl))].key] for j in compared}

    # Cells of one geometry and model simulated at the same corners share one extraction and one
    # simulation (the first asks, the others wait for its answer).
    ext_memo: dict[tuple, Future] = {}
    ext_lock = threading.Lock()

    def run_ext(job: _Job):
        key = (job.digest, tuple(job.lab.corners), job.spec.name)
        with ext_lock:
            fut = ext_memo.get(key)
            mine = fut is None
            if mine:
                fut = ext_memo[key] = Future()
        if mine:
            spice: list[Path] = []
            checks = _guard(job, ["EXT.function"], "extraction and simulation",
                            lambda: ext_checks(job.spec, job.cell_gds, job.work, job.lab.corners,
                                               spice_out=spice))
            fut.set_result((checks, spice[0] if spice else None))
        checks, spice = fut.result()
        return [replace(c, evidence=list(c.evidence)) for c in checks], spice

    def shared_result(fut, what: str) -> tuple[dict, str | None]:
        try:
            return fut.result(), None
        except Exception as e:  # noqa: BLE001  (every cell still gets its report, with the reason)
            return {}, f"kit {what} did not run: {type(e).__name__}: {' '.join(str(e).split())[:300]}"

    def pipeline(job: _Job) -> None:
        try:
            steps(job)
        except Exception:  # noqa: BLE001  (a fault of ours still ends in a report, never a traceback)
            job.report.add(*_guard(job, ["GRADE.internal"], "grading", lambda: _reraise()))
        job.report.counts = counts_under(job.work)
        json_out = Path(job.sub.json_out) if job.sub.json_out else job.work / "report.json"
        job.report.write_json(json_out)
        say(f"{job.cell.name}: graded in {time.monotonic() - job.t0:.1f} s; JSON report {json_out}")

    def steps(job: _Job) -> None:
        """One cell from its LVS and extraction to its report; the lab's measurements start
        as soon as its own LVS and EXT are known (while the DRC of the batch still runs)."""
        if job in ext_jobs:
            checks, job.spice = run_ext(job)
            job.report.extend(checks)
        if job in empty:
            job.report.extend(_guard(job, ["LVS"], "device-free LVS", lambda: [dccheck.empty_lvs_check(
                job.cell_gds, job.spec.name, job.cdl, job.work / "lvs")]))
        if job in lvs_jobs and job.cdl_error:
            job.report.add(Check("LVS", f"layout vs {Path(job.sub.schematic).name}", "no schematic",
                                 "match", False, [job.cdl_error]))
        elif job in lvs_jobs:
            res, err = shared_result(lvs_f, "LVS")
            job.lvs = res.get(job.key)
            job.report.add(lvs_check(job.lvs, job.cdl) if job.lvs else
                           _failed("LVS", "kit LVS", err or "no result for this cell"))
        if job.lab.extra:
            say(f"{job.cell.name}: {job.lab.id} measurements and questions")
        job.report.extend(_extras(job))
        if job in drc_jobs:
            res, err = shared_result(drc_f, "DRC")
            got = res.get(job.key) or [_failed(i, "kit DRC", err or "no result for this cell")
                                       for i in ("DRC", "ABUT")]
            job.report.extend([replace(c, evidence=list(c.evidence)) for c in got
                               if c.id.split(".")[0] in job.lab.checks])
        job.report.checks.sort(key=_order)
        if job.sub.pictures:
            _pictures(job.report, job.cell_gds, job.cell.name, job.work,
                      Path(job.sub.json_out).parent if job.sub.json_out else job.work,
                      shared / "drc" / "drc.gds", job.key)

    # Threads mostly wait on tools; procs.slot() keeps the simulators to one per core.
    with procs.Pool(max_workers=len(live) + 2) as pool:
        drc_f = pool.submit(run_drc) if drc_jobs else None
        lvs_f = pool.submit(run_lvs) if compared else None
        list(pool.map(pipeline, live))
    note(f"graded at {time.monotonic() - t_batch:.1f} s")
    return [j.report if isinstance(j, _Job) else j for j in prepared]


def _pictures(report: Report, cell_gds: Path, name: str, work: Path, out_dir: Path,
              drc_gds: Path | None = None, drc_cell: str | None = None) -> None:
    """PNGs (and the delay plot) beside the JSON report; a failure is a note, never a traceback."""
    try:
        files = pictures.grade_pictures(report.to_dict()["checks"], cell_gds, name, work, out_dir,
                                        drc_gds=drc_gds, drc_cell=drc_cell)
        report.notes.append("pictures: " + ", ".join(str(f) for f in files))
    except Exception as e:  # noqa: BLE001 - a picture must never cost the student a grade
        report.notes.append(f"pictures not written: {type(e).__name__}: {' '.join(str(e).split())}")


def _reraise():
    raise  # the exception being handled in pipeline(): _guard logs it and makes it a check


_ORDER = ("TPL", "PIN", "DRC", "ABUT", "LVS", "SIZE", "EXT", "DC", "KIT")


def _order(c: Check) -> int:
    """Report order: the template and layout checks first, then the lab's own, as measured."""
    g = c.id.split(".")[0]
    return _ORDER.index(g) if g in _ORDER else len(_ORDER)


def grade(lab_id: str | LabSpec, gds: Path, top: str | None = None, work: Path | None = None,
          json_out: Path | None = None, quiet: bool = False, table: Path | None = None,
          answers: Path | None = None, schematic: Path | None = None) -> Report:
    """Grade one cell (a student's file); InputError when the file cannot be graded at all
    (missing, unreadable, no top cell of the lab)."""
    sub = Submission(lab_id, Path(gds), top, table, answers, work, json_out,
                     schematic=Path(schematic) if schematic else None)
    (res,) = grade_many([sub], quiet=quiet)
    if isinstance(res, InputError):
        raise res
    return res
