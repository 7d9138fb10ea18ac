"""zalabs command line: build the reference cells, sign them off, grade a student's cell."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .checks.report import run_guarded
from .notmet import ROOT
from .tech import KIT


def _grade(args) -> int:
    from .grade import grade
    report = grade(args.lab, Path(args.gds), args.top, json_out=args.json, table=args.table,
                   answers=args.answers, schematic=args.cdl)
    print(report.table())
    return report.exit_code()


def _build(args) -> int:
    from .build import build_all
    return build_all(Path(args.out))


def _signoff(args) -> int:
    from .build import signoff_all
    return signoff_all(Path(args.out))


def _grade_refs(args) -> int:
    from .build import grade_references
    return grade_references(Path(args.out), args.jobs)


def _check(args) -> int:
    from .build import check_all
    return check_all(Path(args.out), with_cases=not args.no_cases)


def _solution(args) -> int:
    from .build import write_solutions
    return write_solutions(Path(args.out), args.lab)


def _views(args) -> int:
    from .views import check_views, hdl_only, write_views
    if args.hdl:
        return hdl_only(Path(args.out), args.check)
    if args.check:
        return check_views(Path(args.out), full=args.full)
    return write_views(Path(args.out), full=args.full)


def _edges(args) -> int:
    from . import edgerecord, edges
    from .extract import extract
    out = Path(args.out)
    gds = out / "gds" / f"{edgerecord.CELL}.gds"
    if not gds.is_file():
        print(f"[zalabs] {gds} is missing: run `zalabs build --out {out}` first")
        return 2
    spice = extract(gds, edgerecord.CELL, out / "edges" / "extract")
    got = edgerecord.record(spice, out / "edges" / "sim")
    same = got["RISE"] == edges.RISE and got["FALL"] == edges.FALL
    print(f"[zalabs] driver edges recorded from {edgerecord.CELL}: "
          f"{'the same as' if same else 'NOT the same as'} zalabs.edges")
    if not same:
        print(edgerecord.python_text(got))
    return 0 if same else 1


def _block(args) -> int:
    from .block import DESIGN, run_block, run_compare
    out, build, cores = Path(args.out) / "block", Path(args.out), args.jobs or None
    if args.compare:
        return run_compare(out, build, cores, Path(args.docs))
    if args.kit:
        return run_block(out, build, cores, "gcd_kit")
    keys = [DESIGN, "gcd"] if args.design == "all" else [args.design]
    return max(run_block(out, build, cores, k) for k in keys)


def _ci(args) -> int:
    from .ci import run_ci
    return run_ci(Path(args.out), args.pytest, Path(args.shared))


def _not_met(args) -> int:
    from .notmet import LIST, ListError, print_list, write_plan_rows
    if args.plan:
        try:
            n = write_plan_rows(Path(args.repo) / LIST)
        except ListError as e:
            print(f"NOT_MET: {e}")
            return 2
        print(f"[zalabs] {Path(args.repo) / LIST}: {n} row(s) of planned cells not built")
    rc = print_list(Path(args.repo) / LIST)
    return 0 if rc < 2 else 2


def _release(args) -> int:
    from .notmet import release
    return release(args.version, Path(args.repo))


def _report(args) -> int:
    from .reports import check_reports, write_reports
    if args.check:
        return check_reports(Path(args.out), Path(args.docs), Path(args.shared))
    return write_reports(Path(args.out), Path(args.docs))


def _grade_class(args) -> int:
    from .classgrade import grade_class
    return grade_class(args.lab, Path(args.submissions), Path(args.out), args.jobs, args.shard,
                       reference_dir=Path(args.reference_dir) if args.reference_dir else None,
                       regrade=args.regrade, regrade_errors=args.regrade_errors)


def _merge(args) -> int:
    from .classgrade import merge
    return merge([Path(p) for p in args.parts], Path(args.out))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="zalabs", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("grade", help="grade a student's cell: zalabs grade lab01 STUDENT.gds [--top NAME]")
    g.add_argument("lab")
    g.add_argument("gds")
    g.add_argument("--top", help="the cell to grade when the file has several top cells")
    g.add_argument("--json", help="where to write the JSON report (default: build/grade/LAB/CELL/report.json)")
    g.add_argument("--table", help="the student's measured table, for labs that ask for one (CSV, see TASK.md)")
    g.add_argument("--answers", help="the student's answers, for labs that ask questions (CSV, see TASK.md)")
    g.add_argument("--cdl", help="the student's schematic, for labs in which the student sizes the cell "
                   "(LVS compares with it instead of cells/NAME.cdl, see TASK.md)")
    g.set_defaults(fn=_grade)
    gc = sub.add_parser("grade-class", help="grade a folder of submissions (one folder per student): "
                        "gradebook, reports with pictures, resume, shards")
    gc.add_argument("lab")
    gc.add_argument("submissions", help="one folder per student, files as the lab's TASK.md lists them")
    gc.add_argument("--out", required=True, help="results folder: gradebook.csv, summary.txt, students/")
    gc.add_argument("-j", "--jobs", type=int, default=0, help="grades at a time (default: the cores)")
    gc.add_argument("--shard", help="I/N: grade only part I of N (join the parts with gradebook-merge)")
    gc.add_argument("--reference-dir", help="where the reference's grades are kept (default OUT/reference)")
    gc.add_argument("--regrade", action="store_true", help="grade every submission again")
    gc.add_argument("--regrade-errors", action="store_true",
                    help="grade again the rows whose grade crashed (GRADE.error)")
    gc.set_defaults(fn=_grade_class)
    gm = sub.add_parser("gradebook-merge", help="join the parts of a sharded grade-class into one gradebook")
    gm.add_argument("parts", nargs="+", help="the --out folders of the parts (or one folder they share)")
    gm.add_argument("--out", required=True)
    gm.set_defaults(fn=_merge)
    b = sub.add_parser("build", help="build every lab's reference cells into OUT/gds")
    b.add_argument("--out", default="build")
    b.set_defaults(fn=_build)
    s = sub.add_parser("signoff", help="DRC (cells + abutment array, one run) and LVS of every built cell")
    s.add_argument("--out", default="build")
    s.set_defaults(fn=_signoff)
    gr = sub.add_parser("grade-references", help="grade every built reference cell with its lab's checker")
    gr.add_argument("--out", default="build")
    gr.add_argument("-j", "--jobs", type=int, default=0, help="parallel grades (default: CPU count)")
    gr.set_defaults(fn=_grade_refs)
    ck = sub.add_parser("check", help="sign-off, reference grades and the test cases in one batch "
                        "(one kit DRC run, one kit LVS run); reports in OUT/results")
    ck.add_argument("--out", default="build")
    ck.add_argument("--no-cases", action="store_true", help="only the sign-off and the references")
    ck.set_defaults(fn=_check)
    so = sub.add_parser("solution", help="measure a lab's reference and write its model answers (solution/)")
    so.add_argument("lab")
    so.add_argument("--out", default="build")
    so.set_defaults(fn=_solution)
    v = sub.add_parser("views", help="regenerate lef/zalabs.lef and lib/*.lib (--check: compare, re-simulate, STA)")
    v.add_argument("--out", default="build")
    v.add_argument("--check", action="store_true")
    v.add_argument("--full", action="store_true", help="characterise every cell (default: the "
                   "cells whose stamp is stale; with --check, also one cell of each sample group)")
    v.add_argument("--hdl", action="store_true", help="only lib/zalabs.v and lib/zalabs.cdl, from "
                   "the committed typical Liberty (no characterisation)")
    v.set_defaults(fn=_views)
    ed = sub.add_parser("edges", help="record the driver-shaped input edge from our za_inv_1 and "
                        "compare it with the shapes in zalabs.edges (prints them when they differ)")
    ed.add_argument("--out", default="build")
    ed.set_defaults(fn=_edges)
    bl = sub.add_parser("block", help="place and route za_block (every cell) and ORFS's gcd on our cells "
                        "(ORFS), kit DRC/LVS, STA")
    bl.add_argument("--out", default="build")
    bl.add_argument("-j", "--jobs", type=int, default=0)
    bl.add_argument("--design", choices=["all", "za_block", "gcd"], default="all")
    bl.add_argument("--kit", action="store_true", help="gcd on the kit's cells instead (for the comparison)")
    bl.add_argument("--compare", action="store_true",
                    help="gcd on our cells and on the kit's, then DOCS/block.md")
    bl.add_argument("--docs", default="docs/reports")
    bl.set_defaults(fn=_block)
    ci = sub.add_parser("ci", help="the whole check, stage by stage, with a summary (what `make test` runs)")
    ci.add_argument("--out", default="build")
    ci.add_argument("--shared", default="../shared", help="the shared folder whose references/ docs/references copies")
    ci.add_argument("pytest", nargs="*", help="extra pytest arguments")
    ci.set_defaults(fn=_ci)
    nm = sub.add_parser("not-met", help="print the list of figures not yet met (docs/NOT_MET.md)")
    nm.add_argument("--repo", default=str(ROOT), help="the checkout whose list is printed")
    nm.add_argument("--plan", action="store_true",
                    help="first rewrite the rows of planned cells not built (specification.toml [library])")
    nm.set_defaults(fn=_not_met)
    rl = sub.add_parser("release", help="tag a release: refused while docs/NOT_MET.md holds a row")
    rl.add_argument("version", help="MAJOR.MINOR.PATCH")
    rl.add_argument("--repo", default=str(ROOT), help="the checkout to release (default: this package's)")
    rl.set_defaults(fn=_release)
    r = sub.add_parser("report", help="write the generated reports into docs/reports")
    r.add_argument("--out", default="build")
    r.add_argument("--docs", default="docs/reports")
    r.add_argument("--check", action="store_true", help="regenerate under OUT/reports/regenerated and compare "
                   "with the committed DOCS (and docs/references with SHARED/references); write nothing in DOCS")
    r.add_argument("--shared", default="../shared")
    r.set_defaults(fn=_report)
    args = ap.parse_args(argv)
    os.environ["PDK"] = KIT  # for every tool started from here (tech.KIT says why)
    _end_children_on_signals()
    return run_guarded(lambda: args.fn(args))


def _end_children_on_signals() -> None:
    """On SIGTERM/SIGHUP (a scheduler ending the job) end every tool we started, then exit."""
    import signal

    from .procs import kill_all

    def stop(signum, _frame):
        kill_all()
        sys.exit(128 + signum)
    for sig in (signal.SIGTERM, signal.SIGHUP):
        try:
            signal.signal(sig, stop)
        except ValueError:  # not the main thread (main() called from a test thread)
            pass


if __name__ == "__main__":
    sys.exit(main())
