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
from .labs import CellSpec, LabSpec, load_lab

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_nand2_1"]  # kit cells every cell must abut
LONE_GAP_UM = 20.0  # the lone copy of the cell sits this far left of the abutment groups


def _progress(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def _write_cell(layout: kdb.Layout, cell: kdb.Cell, path: Path) -> None:
    """The student's top cell (and what it instantiates) alone, into our work folder."""
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(cell.cell_index())
    layout.write(str(path), opts)


def _drc_layout(cell_gds: Path, name: str, out: Path) -> tuple[str, kdb.DBox]:
    """One scratch top: the abutment array plus one lone copy of the cell (one DRC run)."""
    top = signoff.abutment_layout([(cell_gds, name)], KIT_NEIGHBOURS, out, top="za_grade")
    ly = kdb.Layout()
    ly.read(str(out))
    topc, cell = ly.cell(top), ly.cell(name)
    bb = cell.bbox()
    dx = -bb.right - round(LONE_GAP_UM / ly.dbu)
    dx -= dx % 480  # keep the lone copy on the site grid
    topc.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(dx, 0))))
    ly.write(str(out))
    return top, bb.moved(kdb.Vector(dx, 0)).to_dtype(ly.dbu)


def drc_checks(cell_gds: Path, name: str, work: Path) -> list[Check]:
    """DRC (the cell alone) and ABUT (beside itself and kit cells, N/FN/FS/S) from one run."""
    top, lone = _drc_layout(cell_gds, name, work / "drc.gds")
    res = signoff.run_drc(work / "drc.gds", top, work / "drc")
    own, abut = [], []
    for v in res.violations:
        (own if any(lone.touches(kdb.DBox(*b)) for b in v.placements) else abut).append(v)

    def ev(vs):
        return [f"{v.rule} at ({v.bbox[0]:.3f}, {v.bbox[1]:.3f}; {v.bbox[2]:.3f}, {v.bbox[3]:.3f}): {v.description}"
                for v in vs] or [f"kit run_drc.py --no_density, {res.rules_checked} rule categories, {res.seconds:.0f} s"]
    lone_ev = [f"cell at x {lone.left:.3f}..{lone.right:.3f} in {work / 'drc.gds'}"]
    return [
        Check("DRC", "kit DRC (full deck, no density) on the cell alone", len(own), 0, not own, ev(own) + lone_ev),
        Check("ABUT", f"abutment beside itself and {', '.join(KIT_NEIGHBOURS)} in N/FN/FS/S, rows sharing rails",
              len(abut), 0, not abut, ev(abut)),
    ]


def lvs_checks(lab: LabSpec, spec: CellSpec, cell_gds: Path, work: Path) -> tuple[list[Check], signoff.LvsResult]:
    cdl = lab.cdl(spec.name)
    res = signoff.run_lvs(cell_gds, cdl, spec.name, work / "lvs")
    ev = res.evidence if not res.matched else [f"{len(res.devices)} devices match {cdl.name} (kit run_lvs.py)"]
    checks = [Check("LVS", f"layout vs {cdl.name} (topology)", "match" if res.matched else "mismatch",
                    "match", res.matched, ev)]
    if "SIZE" in lab.checks and lab.sizing:
        checks.append(lab.sizing(spec, res.devices))
    return checks, res


def grade(lab_id: str, gds: Path, top: str | None = None, work: Path | None = None,
          json_out: Path | None = None, quiet: bool = False) -> Report:
    t0 = time.monotonic()
    lab = load_lab(lab_id)
    layout, cell = load_student_gds(gds, top)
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
        checks, _ = lvs_checks(lab, spec, cell_gds, work)
        report.extend(checks)
    json_out = Path(json_out) if json_out else work / "report.json"
    report.write_json(json_out)
    say(f"{cell.name}: graded in {time.monotonic() - t0:.1f} s; JSON report {json_out}")
    return report
