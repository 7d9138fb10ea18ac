"""Build every cell of the catalogue, sign them off, grade the labs' references and the test
cases: all of it as ONE batch of grades (grade.grade_many), so that one kit DRC run covers every
cell, abutment array and damaged copy, and one kit LVS run every cell and damaged copy.

Each graded item's report is kept as OUT/results/KEY.json (KEY: 'signoff/CELL',
'ref/LAB/CELL', 'case/ID'); the tests read them (tests/conftest.py).
"""
from __future__ import annotations

import hashlib
import importlib.util
import json
import sys
import time
from pathlib import Path

from .catalogue import COMB, DECAP, FILL, SEQ, TIE, catalogue
from .checks.report import Check, InputError, Report
from .grade import SIGNOFF_CHECKS, Submission, grade_many
from .labs import GradeContext, LabSpec, all_labs, load_lab, solution_files
from .sim import cache_every_deck

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases"


def _say(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def build_all(out: Path) -> int:
    """Every cell of the catalogue from source into out/gds (each built once)."""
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


# ---------------------------------------------------------------- what is graded

def signoff_checks(kind: str) -> list[str]:
    """The sign-off of a library cell by kind: logic cells get the whole set; cells without
    logic (tie, decap, fill) their stated DC test (zalabs.dccheck) in place of the function
    bench (a fill's LVS is the device-free comparison: the kit LVS compares no empty circuit)."""
    if kind == COMB:
        return list(SIGNOFF_CHECKS)
    if kind == SEQ:
        return list(SIGNOFF_CHECKS)  # EXT.function is the clocked bench (zalabs.seqsim)
    if kind in (TIE, DECAP, FILL):
        return [c for c in SIGNOFF_CHECKS if c != "EXT"] + ["DC"]
    raise ValueError(f"unknown cell kind {kind!r}")


def signoff_items(out: Path) -> dict[str, Submission]:
    names = sorted(json.loads((out / "cells.json").read_text()))
    items = {}
    for n in names:
        d = catalogue()[n]
        lab = LabSpec(id="signoff", title="library sign-off", cells=[d.spec], checks=signoff_checks(d.kind))
        items[f"signoff/{n}"] = Submission(lab, out / "gds" / f"{n}.gds", work=out / "signoff" / n,
                                           pictures=False)
    return items


def reference_items(out: Path) -> dict[str, Submission]:
    items = {}
    for lab in all_labs():
        sol = solution_files(lab)
        for c in lab.cells:
            items[f"ref/{lab.id}/{c.name}"] = Submission(
                lab.id, out / "gds" / f"{c.name}.gds", table=sol.get("delays") or sol.get("table"),
                answers=sol.get("answers"), work=out / "grade" / lab.id / c.name, pictures=False)
    return items


def load_cases():
    """tests/cases as a package (it is the project's own test input, read by `zalabs ci`)."""
    name = "zalabs_cases"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, CASES_DIR / "__init__.py",
                                                      submodule_search_locations=[str(CASES_DIR)])
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return importlib.import_module(f"{name}.registry")


def case_items(out: Path) -> dict[str, Submission]:
    """The damaged and odd copies of tests/cases/registry.py, made from the built cells."""
    reg = load_cases()
    items = {}
    na_dir = out / "results" / "case"
    na_dir.mkdir(parents=True, exist_ok=True)
    for case in reg.cases():
        na = na_dir / f"{case.id}.na"
        na.unlink(missing_ok=True)
        try:
            items[f"case/{case.id}"] = case.submission(out / "gds", (out / "cases" / case.id).resolve())
        except reg.NotApplicable as e:
            na.write_text(f"{e}\n")
    return items


# ---------------------------------------------------------------- one batch

def inputs_digest() -> str:
    """What the results depend on: the package, the labs, the cells' views and the test cases."""
    h = hashlib.sha256()
    for base in ("src", "labs", "cells", "tests/cases"):
        for p in sorted((ROOT / base).rglob("*")):
            if p.is_file() and "__pycache__" not in p.parts:
                h.update(str(p.relative_to(ROOT)).encode())
                h.update(p.read_bytes())
    return h.hexdigest()


def run_batch(items: dict[str, Submission], out: Path, title: str, jobs: int | None = None) -> dict[str, Report]:
    """Grade every item in one batch; keep each report as out/results/KEY.json."""
    t0 = time.monotonic()
    _say(f"{title}: {len(items)} cells in one batch (one kit DRC run, one kit LVS run)")
    keys = list(items)
    with cache_every_deck():
        got = grade_many([items[k] for k in keys], jobs=jobs, quiet=True,
                         shared_dir=(out / "batch" / title).resolve(), log=lambda m: _say(f"{title}: {m}"))
    reports = {}
    res_dir = out / "results"
    for k, r in zip(keys, got):
        if isinstance(r, InputError):
            rep = Report(k)
            rep.add(Check("GRADE", "the file could be graded", "input error", "graded", False, [str(r)]))
            r = rep
        reports[k] = r
        r.write_json(res_dir / f"{k}.json")
    (res_dir / "inputs.sha256").write_text(inputs_digest() + "\n")
    _say(f"{title}: {len(items)} graded in {time.monotonic() - t0:.1f} s")
    return reports


def _summary(reports: dict[str, Report], expect_pass: set[str]) -> int:
    """Items that must pass and did not: their tables. Returns the exit code."""
    bad = [k for k in reports if k in expect_pass and not reports[k].passed]
    for k in bad:
        print(reports[k].table())
    for k in sorted(k for k in expect_pass if k in reports):
        r = reports[k]
        _say(f"{k}: {'PASS' if r.passed else 'FAIL'} ({sum(c.passed for c in r.checks)}/{len(r.checks)} checks)")
    return 1 if bad else 0


def signoff_all(out: Path) -> int:
    reports = run_batch(signoff_items(out), out, "signoff")
    return _summary(reports, set(reports))


def grade_references(out: Path, jobs: int = 0) -> int:
    reports = run_batch(reference_items(out), out, "references", jobs or None)
    return _summary(reports, set(reports))


def check_all(out: Path, with_cases: bool = True) -> int:
    """Sign-off, reference grades and (for the tests) every case of tests/cases in one batch.
    Cases are not judged here (pytest does, from their reports): only the sign-off and the
    references must pass."""
    items = {**signoff_items(out), **reference_items(out)}
    if with_cases:
        items.update(case_items(out))
    reports = run_batch(items, out, "check")
    return _summary(reports, {k for k in reports if not k.startswith("case/")})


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
