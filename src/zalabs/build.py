"""Build every lab's reference cells and sign them off (DRC + abutment in one run, LVS each)."""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dccheck, signoff
from .checks.report import Check, InputError, Report
from .grade import drc_checks_many, ext_checks
from .lookalike import lookalike_check
from .tech import SetupError
from .catalogue import DECAP, FILL, TIE, cell as library_cell
from .labs import GradeContext, all_labs, load_lab, solution_files


def _say(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def build_all(out: Path) -> int:
    """Every cell of the catalogue from source into out/gds (each built once)."""
    from .catalogue import catalogue
    t0 = time.monotonic()
    gds_dir, dev_dir = out / "gds", out / "devices"
    built: dict[str, str] = {}
    for name, d in catalogue().items():
        d.build(gds_dir, dev_dir)
        built[name] = d.source
        _say(f"built {gds_dir / (name + '.gds')} ({d.source})")
    (out / "cells.json").write_text(json.dumps(built, indent=1, sort_keys=True))
    _say(f"{len(built)} cells built in {time.monotonic() - t0:.1f} s")
    return 0


def signoff_all(out: Path) -> int:
    t0 = time.monotonic()
    gds_dir = out / "gds"
    names = sorted(json.loads((out / "cells.json").read_text()))
    cells = [(gds_dir / f"{n}.gds", n) for n in names]
    work = (out / "signoff").resolve()
    _say(f"kit LVS of {len(cells)} cells, extracted simulation vs Verilog (typ/slow/fast), "
         "kit DRC of the cells and their abutment array (one run)")

    def lvs(n: str) -> Check:
        cdl = library_cell(n).cdl
        if library_cell(n).kind == FILL:  # the kit LVS compares no device-free circuit
            return dccheck.empty_lvs_check(gds_dir / f"{n}.gds", n, cdl, work / "lvs" / n)
        res = signoff.run_lvs(gds_dir / f"{n}.gds", cdl, n, work / "lvs" / n)
        return Check("LVS", f"layout vs {cdl.name}", "match" if res.matched else "mismatch",
                     "match", res.matched, res.evidence or [f"{len(res.devices)} devices"])

    def ext(n: str) -> list[Check]:
        if library_cell(n).kind in (TIE, FILL, DECAP):  # no logic: the stated DC test instead
            return [dccheck.dc_check(library_cell(n), gds_dir / f"{n}.gds", work / "dc" / n)]
        return ext_checks(library_cell(n).spec, gds_dir / f"{n}.gds", work / "ext" / n)

    library_cell(names[0])  # fill the catalogue once: its first fill is not thread-safe
    with ThreadPoolExecutor(max_workers=4) as pool:
        lvs_f = {n: pool.submit(lvs, n) for n in names}
        ext_f = {n: pool.submit(ext, n) for n in names}
        drc_f = pool.submit(drc_checks_many, cells, work)
        drc = drc_f.result()
        results = {n: drc[n] + [lvs_f[n].result()] + ext_f[n].result()
                   + [lookalike_check(gds_dir / f"{n}.gds", n)] for n in names}
    report = Report(f"sign-off of {len(names)} cells")
    for n in names:
        for c in results[n]:
            c.id = f"{n}:{c.id}"
            report.add(c)
    print(report.table())
    report.write_json(work / "signoff.json")
    _say(f"sign-off in {time.monotonic() - t0:.1f} s: {'PASS' if report.passed else 'FAIL'}")
    return report.exit_code()


def grade_references(out: Path, jobs: int = 0) -> int:
    """Every lab grades each of its reference cells (the cells it lists), in parallel."""
    from .grade import grade
    t0 = time.monotonic()
    todo = [(lab.id, c.name) for lab in all_labs() for c in lab.cells]
    jobs = jobs or os.cpu_count() or 2
    _say(f"grading {len(todo)} reference cells, {jobs} at a time")

    def one(item):
        lab, cell = item
        sol = solution_files(load_lab(lab))
        try:
            r = grade(lab, out / "gds" / f"{cell}.gds", work=out / "grade" / lab / cell, quiet=True,
                      table=sol.get("delays") or sol.get("table"), answers=sol.get("answers"))
        except (SetupError, InputError) as e:
            r = Report(f"{lab} {cell}")
            r.add(Check("GRADE", "the reference could be graded", "error", "graded", False, [str(e)]))
        _say(f"{lab} {cell}: {'PASS' if r.passed else 'FAIL'} "
             f"({sum(c.passed for c in r.checks)}/{len(r.checks)} checks)")
        return item, r

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, todo))
    bad = [(item, r) for item, r in results if not r.passed]
    for _, r in bad:
        print(r.table())
    _say(f"graded {len(todo)} references in {time.monotonic() - t0:.1f} s: "
         f"{'PASS' if not bad else f'{len(bad)} FAIL'}")
    return 1 if bad else 0


def write_solutions(out: Path, lab_id: str) -> int:
    """Measure the lab's reference cells and write its model answers into labs/<lab>/solution/."""
    from .extract import extract
    lab = load_lab(lab_id)
    if not lab.solution:
        _say(f"{lab.id} has no solution files")
        return 0
    for spec in lab.cells:
        gds = out / "gds" / f"{spec.name}.gds"
        work = (out / "solution" / lab.id / spec.name).resolve()
        spice = extract(gds, spec.name, work / "ext")
        files = lab.solution(GradeContext(lab, spec, gds, work, spice))
        d = lab.folder / "solution"
        d.mkdir(exist_ok=True)
        for name, text in files.items():
            (d / name).write_text(text)
            _say(f"wrote {d / name}")
    return 0
