"""Grade a student's cell for a lab: every check the lab lists, one report."""
from __future__ import annotations

import shutil
import time
from pathlib import Path

import klayout.db as kdb

from . import signoff
from .checks.gdsin import load_student_gds
from .checks.pinaccess import pin_access_checks
from .checks.report import Check, InputError, Report
from .checks.template import template_checks
from .extract import ExtractError, extract
from .sim import check_function
from .catalogue import SEQ, cell as library_cell
from .labs import CellSpec, GradeContext, LabSpec, load_lab

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_nand2_1"]  # kit cells every cell must abut
LONE_GAP_UM = 20.0  # the lone copy of the cell sits this far left of the abutment groups


def _progress(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def _write_cell(layout: kdb.Layout, cell: kdb.Cell, path: Path) -> None:
    """The student's top cell, flattened, alone in our work folder (their file is not touched)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = layout.dbu
    flat = ly.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)
    ly.write(str(path))


def drc_layout(cells: list[tuple[Path, str]], out: Path) -> tuple[str, dict[str, kdb.DBox]]:
    """One scratch top: the abutment array of every cell plus a lone copy of each (one DRC run)."""
    top = signoff.abutment_layout(cells, KIT_NEIGHBOURS, out, top="za_drc")
    ly = kdb.Layout()
    ly.read(str(out))
    topc = ly.cell(top)
    site = 480  # dbu; CoreSite width, keeps the lone copies on the site grid
    x = topc.bbox().left - round(LONE_GAP_UM / ly.dbu)
    lone = {}
    for _, name in cells:
        cell = ly.cell(name)
        bb = cell.bbox()
        dx = x - bb.right
        dx -= dx % site
        topc.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(dx, 0))))
        lone[name] = bb.moved(kdb.Vector(dx, 0)).to_dtype(ly.dbu)
        x = dx + bb.left - round(LONE_GAP_UM / ly.dbu)
    ly.write(str(out))
    return top, lone


def drc_checks_many(cells: list[tuple[Path, str]], work: Path) -> dict[str, list[Check]]:
    """Per cell: DRC (the cell alone) and ABUT (its abutment groups), all from one kit DRC run."""
    top, lone = drc_layout(cells, work / "drc.gds")
    res = signoff.run_drc(work / "drc.gds", top, work / "drc")
    groups = [p for p in signoff.placements(work / "drc.gds", top)]
    out = {}
    for _, name in cells:
        # Deep mode reports a fault inside a cell in that cell (one item per variant);
        # a fault between abutted cells is reported in the top, where it lies.
        own = [v for v in res.violations if v.cell.split(":")[0] == name]
        mine = [kdb.DBox(*p.bbox) for p in groups if p.cell == name]
        abut = [v for v in res.violations if v.cell.split(":")[0] == top
                and any(g.touches(kdb.DBox(*b)) for g in mine for b in v.placements)]
        def ev(vs):
            return [f"{v.rule} at ({v.bbox[0]:.3f}, {v.bbox[1]:.3f}; {v.bbox[2]:.3f}, {v.bbox[3]:.3f}): "
                    f"{v.description}" for v in vs] or [
                f"kit run_drc.py --no_density, {res.rules_checked} rule categories, {res.seconds:.0f} s"]
        out[name] = [
            Check("DRC", "kit DRC (full deck, no density) on the cell alone", len(own), 0, not own,
                  ev(own) + [f"lone copy at x {lone[name].left:.3f}..{lone[name].right:.3f} in {work / 'drc.gds'}"]),
            Check("ABUT", f"abutment beside itself and {', '.join(KIT_NEIGHBOURS)} in N/FN/FS/S, "
                  "rows sharing rails", len(abut), 0, not abut, ev(abut)),
        ]
    return out


def drc_checks(cell_gds: Path, name: str, work: Path) -> list[Check]:
    return drc_checks_many([(cell_gds, name)], work)[name]


def lvs_checks(lab: LabSpec, spec: CellSpec, cell_gds: Path, work: Path) -> tuple[list[Check], signoff.LvsResult]:
    cdl = lab.cdl(spec.name)
    res = signoff.run_lvs(cell_gds, cdl, spec.name, work / "lvs")
    ev = res.evidence if not res.matched else [f"{len(res.devices)} devices match {cdl.name} (kit run_lvs.py)"]
    checks = [Check("LVS", f"layout vs {cdl.name} (topology)", "match" if res.matched else "mismatch",
                    "match", res.matched, ev)]
    if "SIZE" in lab.checks and lab.sizing:
        checks.append(lab.sizing(spec, res.devices))
    return checks, res


def ext_checks(spec: CellSpec, cell_gds: Path, work: Path,
               corners=("typ", "slow", "fast"), spice_out: list | None = None) -> list[Check]:
    """EXT.function: the extracted cell (Magic C-only) simulated on every vector and every
    single-input transition agrees with the cell's Verilog model (cells/) at each corner."""
    model = library_cell(spec.name).verilog
    # The vector bench holds inputs and reads settled outputs: it cannot clock a flip-flop.
    # Until the clocked bench (zalabs.seqsim) is wired in, a sequential cell's extraction alone
    # is checked (Magic netlist with every pin label a port).
    seq = library_cell(spec.name).kind == SEQ
    try:
        spice = extract(cell_gds, spec.name, work / "ext")
        if spice_out is not None:
            spice_out.append(spice)
    except ExtractError as e:
        if seq:
            return [Check("EXT.extract", "sequential cell extracts with every pin a port",
                          "no netlist", "extracted", False, [str(e)])]
        return [Check("EXT.function", "extracted cell matches its Verilog model", "no netlist",
                      "all vectors", False, [str(e)])]
    if seq:
        return [Check("EXT.extract", "sequential cell extracts with every pin a port (clocked "
                      "simulation vs the Verilog model: zalabs.seqsim, not wired in yet)",
                      "extracted", "extracted", True, [f"{spice}: every pin of {spec.name} a port"])]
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


def grade(lab_id: str, gds: Path, top: str | None = None, work: Path | None = None,
          json_out: Path | None = None, quiet: bool = False, table: Path | None = None,
          answers: Path | None = None) -> Report:
    t0 = time.monotonic()
    lab = load_lab(lab_id)
    layout, cell = load_student_gds(gds, top)
    for label, p in (("table", table), ("answers", answers)):
        if p is not None and not Path(p).is_file():
            raise InputError(f"--{label} file not found: {p}")
    spec = lab.cell(cell.name)
    if spec is None:
        raise InputError(f"top cell '{cell.name}' is not a cell of {lab.id} "
                         f"(expected one of: {', '.join(c.name for c in lab.cells)}; use --top)")
    work = Path(work or Path("build") / "grade" / lab.id / cell.name).resolve()
    if work.exists():
        shutil.rmtree(work)  # our own scratch folder, never the student's file
    cell_gds = work / f"{cell.name}.gds"
    _write_cell(layout, cell, cell_gds)
    report = Report(f"{lab.id} {cell.name} ({gds})")
    say = (lambda m: None) if quiet else _progress
    if "TPL" in lab.checks:
        say(f"{cell.name}: template checks")
        report.extend(template_checks(layout, cell, spec.inputs + spec.outputs))
    if "PIN" in lab.checks:
        say(f"{cell.name}: pin access on the Metal2 grid")
        report.extend(pin_access_checks(layout, cell))
    if "DRC" in lab.checks:
        say(f"{cell.name}: kit DRC on the cell and its abutment array (about 15 s)")
        report.extend(drc_checks(cell_gds, cell.name, work))
    if "LVS" in lab.checks:
        say(f"{cell.name}: kit LVS against {lab.cdl(spec.name).name}")
        checks, lvs = lvs_checks(lab, spec, cell_gds, work)
        report.extend(checks)
    spice: list[Path] = []
    if "EXT" in lab.checks:
        say(f"{cell.name}: extraction and simulation against {lab.verilog(spec.name).name}")
        report.extend(ext_checks(spec, cell_gds, work, spice_out=spice))
    if lab.extra:
        say(f"{cell.name}: {lab.id} measurements and questions")
        ctx = GradeContext(lab, spec, cell_gds, work, spice[0] if spice else None,
                           Path(table) if table else None, Path(answers) if answers else None,
                           lvs.devices if "LVS" in lab.checks else [])
        report.extend(lab.extra(ctx))
    json_out = Path(json_out) if json_out else work / "report.json"
    report.write_json(json_out)
    say(f"{cell.name}: graded in {time.monotonic() - t0:.1f} s; JSON report {json_out}")
    return report
