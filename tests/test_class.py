"""zalabs grade-class on a small lab01 class (tests/cases/classroom.py): the gradebook row by row,
reports, resume after a change and after an interruption, a row an earlier version stopped at its
time limit graded again, shards merged."""
import csv
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tests.cases import classroom
from zalabs.classgrade import read_scheme, shard_of
from zalabs.cli import main
from zalabs.labs import all_labs, load_lab
from zalabs.tech import SetupError


def book(path: Path) -> list[dict]:
    with open(path, newline="") as fh:
        return list(csv.DictReader(fh))


def rows_of(path: Path) -> list[tuple[str, str, str, list[str]]]:
    return [(r["student"], r["cell"], r["result"], r["failing"].split()) for r in book(path)]


def without_time(rows: list[dict]) -> list[dict]:
    return [{k: v for k, v in r.items() if k != "grade_s"} for r in rows]


def procs_under(folder: Path) -> list[str]:
    """Live processes whose working folder lies under `folder` (a grade's tools run there)."""
    out = []
    for p in Path("/proc").iterdir():
        if not p.name.isdigit():
            continue
        try:
            if str(Path(os.readlink(p / "cwd"))).startswith(str(folder.resolve())):
                out.append(f"{p.name}: {(p / 'cmdline').read_bytes()[:120]!r}")
        except OSError:
            continue
    return out


def test_every_lab_states_files_and_points():
    for lab in all_labs():
        s = read_scheme(lab)
        assert sorted(s.cells) == sorted(c.name for c in lab.cells), lab.id
        # Every group the lab's checker lists is worth points; each cell's row is out of 100.
        assert set(lab.checks) <= {g for c in s.cells for g in s.points[c]}, lab.id
        assert all(s.max_points(c) == 100 for c in s.cells), lab.id


def test_scheme_missing_is_a_clear_error(tmp_path):
    lab = load_lab("lab01")
    lab.folder, saved = tmp_path, lab.folder
    try:
        (tmp_path / "TASK.md").write_text("# a lab without the section\n")
        with pytest.raises(SetupError, match="Submission and points"):
            read_scheme(lab)
    finally:
        lab.folder = saved


def test_gradebook_row_by_row(graded_class):
    _, _, out, rc = graded_class
    assert rc == 0
    assert rows_of(out / "gradebook.csv") == classroom.expected_rows()


def test_points_and_notes(graded_class):
    _, _, out, _ = graded_class
    rows = {(r["student"], r["cell"]): r for r in book(out / "gradebook.csv")}
    scheme = read_scheme(load_lab("lab01"))
    assert rows[("alice", "za_inv_1")]["points"] == "100"
    assert rows[("gina", "za_inv_1")]["points"] == "0"
    # bob: everything but the DRC group
    assert int(rows[("bob", "za_nor2_1")]["points"]) == 100 - scheme.points["za_nor2_1"]["DRC"]
    assert rows[("bob", "za_nor2_1")]["DRC"] == "0" and rows[("bob", "za_nor2_1")]["LVS"] == "20"
    assert "same za_inv_1.gds as frank" in rows[("alice", "za_inv_1")]["notes"]
    assert "same za_nor2_1.gds as alice" in rows[("frank", "za_nor2_1")]["notes"]
    assert "extra file notes.txt" in rows[("carol", "za_nand2_1")]["notes"]
    assert "extra file ZA_NOR2_1.gds (expected name: za_nor2_1.gds)" in rows[("erin", "za_nor2_1")]["notes"]
    assert "not a GDSII or OASIS layout file" in rows[("erin", "za_inv_1")]["notes"]
    assert "missing za_inv_1.gds" in rows[("gina", "za_inv_1")]["notes"]
    for (s, c), r in rows.items():
        fail = classroom.EXPECTED[s][c][1]
        if fail == ["FILE.missing"]:
            assert r["grade_s"] == "0.0", (s, c)        # nothing to run
        elif fail != ["FILE.invalid"]:                 # a real grade: DRC, LVS, simulation
            res = json.loads((out / "students" / s / c / "result.json").read_text())
            groups = {k["id"].split(".")[0] for k in res["checks"]}
            assert res["status"] == "graded" and {"DRC", "LVS", "EXT"} <= groups, (s, c, groups)
    summary = (out / "summary.txt").read_text()
    assert "passed: 6/21 rows; students with every cell passing: 2/7" in summary
    assert "FILE.missing x11" in summary and "README.txt" in summary


def test_reports_beside_the_reference(graded_class):
    _, _, out, _ = graded_class
    md = (out / "students" / "bob" / "report.md").read_text()
    assert "| DRC | FAIL | 4 | 0 | 0 |" in md            # value 4 beside the reference's 0
    assert "![the cell, markers on failing checks](za_nor2_1/za_nor2_1.png)" in md
    assert "Not graded (FILE.missing)" in md
    for s, cells in classroom.EXPECTED.items():
        for c, (_, fail) in cells.items():
            d = out / "students" / s / c
            graded = fail not in (["FILE.missing"], ["FILE.invalid"])
            assert (d / f"{c}.png").is_file() == graded, (s, c)
            assert (d / f"{c}_abutment.png").is_file() == graded, (s, c)
            res = json.loads((d / "result.json").read_text())
            assert res["student"] == s and res["cell"] == c


def test_resume_after_a_change_and_after_an_interruption(graded_class, ref_gds, tmp_path):
    _, sub0, out0, _ = graded_class
    sub, out = tmp_path / "sub", tmp_path / "out"
    shutil.copytree(sub0, sub)
    shutil.copytree(out0, out)
    # dave fixes his NAND2 (submits the reference): only his row is graded again.
    shutil.copy(ref_gds["za_nand2_1"], sub / "dave" / "za_nand2_1.gds")
    kept = {p: p.stat().st_mtime for p in (out / "students").glob("*/*/result.json")}
    cmd = [sys.executable, "-m", "zalabs.cli", "grade-class", "lab01", str(sub), "--out", str(out), "-j", "1"]
    log = tmp_path / "first.log"
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT)
        # Stop it while dave's grade runs a tool: the grade and one of its tools work under `out`.
        # (Should the run end first, the exit code below says so: no wait here can hang.)
        while len(procs_under(out)) < 2 and proc.poll() is None:
            time.sleep(0.2)
        proc.send_signal(signal.SIGTERM)  # what a scheduler sends when it stops a job
        rc = proc.wait()
    text = log.read_text()
    assert rc == 130, text
    assert "1 to grade" in text and "INTERRUPTED: 20/21 rows" in text, text
    time.sleep(1)
    assert procs_under(out) == []
    assert not (out / ".scratch").exists() and not list((out / "reference").glob(".*"))
    # Nothing graded before was lost or redone; dave's stale row is not in the gradebook.
    changed = [p for p, m in kept.items() if p.stat().st_mtime != m]
    assert [str(p.relative_to(out)) for p in changed] == [], changed
    assert ("dave", "za_nand2_1") not in {(r["student"], r["cell"]) for r in book(out / "gradebook.csv")}

    assert main(["grade-class", "lab01", str(sub), "--out", str(out), "-j", "1"]) == 0
    changed = [str(p.relative_to(out)) for p, m in kept.items() if p.stat().st_mtime != m]
    assert changed == ["students/dave/za_nand2_1/result.json"]
    want = [r if r[:2] != ("dave", "za_nand2_1") else ("dave", "za_nand2_1", "PASS", [])
            for r in classroom.expected_rows()]
    assert rows_of(out / "gradebook.csv") == want


def test_a_row_stopped_by_an_earlier_time_limit_is_graded_again(graded_class, tmp_path, capsys):
    """grade-class has no time limit; a result.json an earlier version wrote when its limit stopped
    a grade (status "timeout") is graded again on the next run, without --regrade-errors."""
    _, sub0, out0, _ = graded_class
    sub, out = tmp_path / "sub", tmp_path / "out"
    shutil.copytree(sub0 / "alice", sub / "alice")
    shutil.copytree(out0 / "students" / "alice", out / "students" / "alice")
    stopped = out / "students" / "alice" / "za_inv_1" / "result.json"
    res = json.loads(stopped.read_text())
    res.update(status="timeout", checks=[], notes=[], seconds=120.0,
               reason="no result within 120 s: the grade was stopped")
    stopped.write_text(json.dumps(res, indent=1) + "\n")
    kept = {p: p.stat().st_mtime for p in (out / "students").glob("*/*/result.json") if p != stopped}
    capsys.readouterr()
    assert main(["grade-class", "lab01", str(sub), "--out", str(out), "-j", "1",
                 "--reference-dir", str(out0 / "reference")]) == 0
    err = capsys.readouterr().err
    assert "1 rows stopped by the time limit of an earlier version" in err and "alice/za_inv_1" in err, err
    assert "1 to grade" in err, err
    assert json.loads(stopped.read_text())["status"] == "graded"
    assert [p for p, m in kept.items() if p.stat().st_mtime != m] == []   # only that row was graded
    assert rows_of(out / "gradebook.csv") == [r for r in classroom.expected_rows() if r[0] == "alice"]
    assert "GRADE.timeout" not in (out / "gradebook.csv").read_text()


def test_shards_merged_equal_one_run(graded_class, tmp_path, capsys):
    _, sub, out0, _ = graded_class
    n = 2
    parts = [shard_of(s, n) for s in classroom.EXPECTED]
    assert set(parts) == {1, 2}  # both parts hold students
    for i in range(1, n + 1):
        # Each part on its own "machine" (own folder); the reference grade is shared.
        assert classroom.grade(sub, tmp_path / f"part{i}", "--shard", f"{i}/{n}",
                               "--reference-dir", str(out0 / "reference")) == 0
        assert (tmp_path / f"part{i}" / f"gradebook-{i}-of-{n}.csv").is_file()
    assert main(["gradebook-merge", str(tmp_path / "part1"), str(tmp_path / "part2"),
                 "--out", str(tmp_path / "merged")]) == 0
    assert without_time(book(tmp_path / "merged" / "gradebook.csv")) == without_time(book(out0 / "gradebook.csv"))
    assert (tmp_path / "merged" / "students" / "bob" / "report.md").is_file()
    # A part missing is an error, not a short gradebook.
    assert main(["gradebook-merge", str(tmp_path / "part1"), "--out", str(tmp_path / "bad")]) == 2
    # A part an earlier version graded, with a row its time limit stopped: merged, but said and exit 1.
    old = tmp_path / "part2" / f"gradebook-2-of-{n}.csv"
    rows = book(old)
    rows[0].update(result="FAIL", failing="GRADE.timeout")
    with open(old, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    capsys.readouterr()
    assert main(["gradebook-merge", str(tmp_path / "part1"), str(tmp_path / "part2"),
                 "--out", str(tmp_path / "merged_old")]) == 1
    assert f"stopped at its time limit (grades have no time limit now; run them again to grade those " \
           f"rows): 2/{n}" in capsys.readouterr().out
