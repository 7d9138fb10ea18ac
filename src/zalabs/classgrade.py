"""Grade a whole class: `zalabs grade-class LAB SUBMISSIONS/ --out RESULTS/`.

SUBMISSIONS/ holds one folder per student (the folder name is the student id) with the files the
lab's TASK.md lists in its "Submission and points" section: one GDS per cell (file name = cell
name = top cell), the table / answers CSVs where the lab asks for them, and a cell's own schematic
(CELL.cdl) where the student sizes the cell. Each submitted cell is one gradebook row (student, cell).

Every row is graded by `python -m zalabs.cli grade ...` in its own process and scratch folder, and
the batch waits for it to end: what bounds a grade lies in `zalabs grade` itself, never in a
wall-clock limit here, so grade-class adds no dependence of a result on how busy the machine is.
A crash or an ungradable file is a FAIL row with its reason, never the end of the batch. An
interrupted batch (Ctrl-C, SIGTERM) kills every grade's whole process group, ngspice, klayout and
magic children included. Each result is written atomically as soon as it is known
(RESULTS/students/S/CELL/result.json); the gradebook is rebuilt from those files, and the sha256 of
the submitted files (and the lab id) decides what to grade again, so a re-run grades only what is
new or changed and an interrupted run loses nothing graded so far. A row an earlier version stopped
at its time limit (status "timeout") is graded again.

`--shard I/N` grades the students whose id hashes to part I of N (a student stays in the same
part as the class grows); `zalabs gradebook-merge` joins the parts.
"""
from __future__ import annotations

import csv
import hashlib
import json
import os
import re
import shutil
import signal
import socket
import subprocess
import sys
import threading
import time
import uuid
from collections import Counter
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .checks.report import InputError
from .labs import LabSpec, load_lab, reference, solution_files
from .tech import SetupError

ROLES = ("cell", "table", "answers", "schematic")
SECTION = "## Submission and points"
FIXED = ["student", "lab", "cell", "result", "points", "max_points"]
TAIL = ["failing", "notes", "grade_s"]


# --------------------------------------------------------------------------- TASK.md scheme

@dataclass
class FileSpec:
    name: str
    role: str          # cell | table | answers | schematic (CELL.cdl, for its cell's row)
    required: bool
    for_cells: list[str] = field(default_factory=list)  # required only for these cells' rows

    def required_for(self, cell: str) -> bool:
        return self.required and (not self.for_cells or cell in self.for_cells)


@dataclass
class Scheme:
    """What a lab expects from a student and what each check group is worth, from TASK.md."""
    lab: str
    files: list[FileSpec]
    groups: list[str]                      # in the table's order
    points: dict[str, dict[str, int]]      # cell -> group -> points

    @property
    def cells(self) -> list[str]:
        return [f.name[:-4] for f in self.files if f.role == "cell"]

    def file(self, role: str) -> FileSpec | None:
        return next((f for f in self.files if f.role == role), None)

    def max_points(self, cell: str) -> int:
        return sum(self.points.get(cell, {}).values())


def _tables(text: str) -> list[list[list[str]]]:
    """Markdown tables of a text: rows of cells, the separator row dropped."""
    tables, cur = [], []
    for line in text.splitlines() + [""]:
        s = line.strip()
        if s.startswith("|") and s.endswith("|"):
            cells = [c.strip().strip("`").strip() for c in s[1:-1].split("|")]
            if not all(re.fullmatch(r":?-{3,}:?", c) for c in cells):
                cur.append(cells)
        elif cur:
            tables.append(cur)
            cur = []
    return tables


def read_scheme(lab: LabSpec) -> Scheme:
    """Parse the "Submission and points" section of the lab's TASK.md (SetupError if absent or
    malformed: the class cannot be graded without it)."""
    path = lab.folder / "TASK.md"
    text = path.read_text() if path.is_file() else ""
    start = text.find(SECTION)
    if start < 0:
        raise SetupError(f"{path} has no '{SECTION}' section (file names and points per check group)")
    body = text[start + len(SECTION):]
    nxt = re.search(r"^## ", body, re.M)
    body = body[: nxt.start()] if nxt else body
    tables = _tables(body)
    ftab = next((t for t in tables if [c.lower() for c in t[0][:3]] == ["file", "role", "required"]), None)
    ptab = next((t for t in tables if t[0][0].lower() == "group"), None)
    if ftab is None or ptab is None:
        raise SetupError(f"{path}: '{SECTION}' needs a | file | role | required | table and a "
                         "| group | points | table")
    files = []
    for row in ftab[1:]:
        name, role, req = row[0], row[1].lower(), row[2]
        only = [c.strip().strip("`") for c in req.split(",")] if req.lower() not in ("yes", "no") else []
        if role not in ROLES or (only and any(lab.cell(c) is None for c in only)):
            raise SetupError(f"{path}: file row {row}: role must be one of {', '.join(ROLES)}, "
                             "required yes, no or the cells whose rows need it")
        if role == "schematic" and (not name.endswith(".cdl") or lab.cell(name[:-4]) is None):
            raise SetupError(f"{path}: schematic file {name} must be named after a cell of the lab (CELL.cdl)")
        if role == "cell" and (not name.endswith(".gds") or lab.cell(name[:-4]) is None):
            raise SetupError(f"{path}: {name} is not <cell>.gds for a cell of {lab.id} "
                             f"({', '.join(c.name for c in lab.cells)})")
        files.append(FileSpec(name, role, req.lower() == "yes" or bool(only), only))
    if not any(f.role == "cell" for f in files):
        raise SetupError(f"{path}: the file table lists no cell")
    cells = [f.name[:-4] for f in files if f.role == "cell"]
    head = [h for h in ptab[0][1:]]
    for h in head:
        if h.lower() != "points" and h not in cells:
            raise SetupError(f"{path}: points column '{h}' is neither 'points' nor a cell of the file table")
    points: dict[str, dict[str, int]] = {c: {} for c in cells}
    groups = []
    for row in ptab[1:]:
        g = row[0]
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", g):
            raise SetupError(f"{path}: '{g}' is not a check group (the check ID up to its first dot)")
        groups.append(g)
        for h, v in zip(head, row[1:]):
            if v in ("-", ""):
                continue
            if not re.fullmatch(r"\d+", v):
                raise SetupError(f"{path}: points '{v}' for {g} is not a whole number")
            for c in (cells if h.lower() == "points" else [h]):
                points[c][g] = int(v)
    return Scheme(lab.id, files, groups, points)


# --------------------------------------------------------------------------- the class

@dataclass
class Row:
    """One gradebook row to produce: a student's cell."""
    student: str
    cell: str
    gds: Path | None
    table: Path | None = None
    answers: Path | None = None
    missing: list[str] = field(default_factory=list)   # required files not submitted
    notes: list[str] = field(default_factory=list)
    hash: str = ""
    schematic: Path | None = None

    @property
    def key(self) -> str:
        return f"{self.student}/{self.cell}"


def _sha(lab: str, cell: str, files: list[Path | None]) -> str:
    h = hashlib.sha256(f"{lab}\0{cell}\0".encode())
    for f in files:
        if f is None:
            h.update(b"-\0")
            continue
        h.update(f.name.encode() + b"\0")
        with open(f, "rb") as fh:
            for chunk in iter(lambda: fh.read(1 << 20), b""):
                h.update(chunk)
        h.update(b"\0")
    return h.hexdigest()


def file_sha(path: Path) -> str:
    return _sha("", "", [path])


def students(submissions: Path) -> tuple[list[str], list[str]]:
    """Student ids (sub-folders, sorted) and what else lies at the top of the folder."""
    ids, stray = [], []
    for p in sorted(submissions.iterdir()):
        if p.name.startswith("."):
            continue
        (ids if p.is_dir() else stray).append(p.name)
    return ids, stray


def shard_of(student: str, n: int) -> int:
    """1-based part of a student: by a hash of the id, so it never moves as the class grows."""
    return int(hashlib.sha256(student.encode()).hexdigest(), 16) % n + 1


def plan(lab: LabSpec, scheme: Scheme, submissions: Path, who: list[str]) -> list[Row]:
    """The rows of these students: one per submitted cell, one per required cell not submitted."""
    expected = {f.name: f for f in scheme.files}
    rows: list[Row] = []
    for s in who:
        folder = submissions / s
        present = {p.name: p for p in sorted(folder.iterdir()) if not p.name.startswith(".")}
        extra = [n + ("/" if present[n].is_dir() else "") for n in present
                 if n not in expected or present[n].is_dir()]
        notes = []
        for n in extra:
            hint = next((e for e in expected if e.lower() == n.lower()), None)
            notes.append(f"extra file {n}" + (f" (expected name: {hint})" if hint else ""))
        aux = {}
        for role in ("table", "answers"):
            fs = scheme.file(role)
            p = present.get(fs.name) if fs else None
            if p is not None and p.is_file():
                aux[role] = p

        # a schematic belongs to its cell's row (CELL.cdl)
        sch = {f.name[:-4]: present[f.name] for f in scheme.files if f.role == "schematic"
               and f.name in present and present[f.name].is_file()}

        def missing_aux(cell: str) -> list[str]:
            return [f.name for f in scheme.files if f.role not in ("cell", "schematic") and f.required_for(cell)
                    and f.role not in aux] + \
                [f.name for f in scheme.files if f.role == "schematic" and f.name[:-4] == cell
                 and f.required_for(cell) and cell not in sch]

        cells = [f for f in scheme.files if f.role == "cell"]
        got = [f for f in cells if f.name in present and present[f.name].is_file()]
        for f in cells:
            cell = f.name[:-4]
            if f in got:
                rows.append(Row(s, cell, present[f.name], aux.get("table"), aux.get("answers"),
                                missing_aux(cell), list(notes), schematic=sch.get(cell)))
            elif f.required:
                rows.append(Row(s, cell, None, missing=[f.name] + missing_aux(cell), notes=list(notes)))
        if not got and not any(f.required for f in cells):
            rows.append(Row(s, "-", None, missing=["a GDS of " + " or ".join(f.name for f in cells)],
                            notes=list(notes)))
    for r in rows:
        r.hash = _sha(lab.id, r.cell, [r.gds, r.table, r.answers] + ([r.schematic] if r.schematic else []))
    return rows


def duplicate_notes(rows: list[Row]) -> None:
    """Students who submitted the very same GDS for a cell (over the whole class)."""
    by: dict[tuple[str, str], list[str]] = {}
    for r in rows:
        if r.gds is not None:
            by.setdefault((r.cell, file_sha(r.gds)), []).append(r.student)
    for r in rows:
        if r.gds is not None:
            same = [s for s in by[(r.cell, file_sha(r.gds))] if s != r.student]
            if same:
                r.notes.append(f"same {r.gds.name} as {', '.join(same)}")


# --------------------------------------------------------------------------- running one grade

def _write_json(path: Path, data: dict) -> None:
    """Atomic: a reader (or a resumed run) sees the old file or the new one, never half."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(json.dumps(data, indent=1, default=str) + "\n")
    os.replace(tmp, path)


class Runner:
    """Grade subprocesses, each waited for until it ends (no time limit here: what bounds a grade
    lies in `zalabs grade`); every live process group is known so an interrupted run can kill them all."""

    def __init__(self):
        self.live: dict[int, subprocess.Popen] = {}
        self.lock = threading.Lock()
        self.stopping = False

    def kill_all(self) -> None:
        self.stopping = True
        with self.lock:
            procs = list(self.live.values())
        for p in procs:
            _killpg(p)

    def grade(self, lab: str, cell: str, gds: Path, out_dir: Path, scratch: Path,
              table: Path | None, answers: Path | None, schematic: Path | None = None) -> dict:
        """Run one grade; returns {status, rc, seconds, reason} (report.json in out_dir)."""
        if scratch.exists():
            shutil.rmtree(scratch)
        scratch.mkdir(parents=True)
        out_dir.mkdir(parents=True, exist_ok=True)
        for old in out_dir.iterdir():  # a fresh grade: pictures of an earlier one must not stay
            if old.is_file() and old.name != "result.json":
                old.unlink()
        report = out_dir / "report.json"
        cmd = [sys.executable, "-m", "zalabs.cli", "grade", lab, str(gds.resolve()), "--top", cell,
               "--json", str(report.resolve())]
        if table is not None:
            cmd += ["--table", str(table.resolve())]
        if answers is not None:
            cmd += ["--answers", str(answers.resolve())]
        if schematic is not None:
            cmd += ["--cdl", str(schematic.resolve())]
        t0 = time.monotonic()
        with open(out_dir / "grade.log", "w") as log, open(out_dir / "grade.err", "w+") as err:
            if self.stopping:
                return {"status": "interrupted", "rc": None, "seconds": 0.0, "reason": "interrupted"}
            # The tag lets _killpg find the tools the grade started in sessions of their own, even
            # when the grade itself had to be killed before it could end them.
            env = {**os.environ, TAG_VAR: f"{os.getpid()}-{uuid.uuid4().hex}"}
            proc = subprocess.Popen(cmd, cwd=scratch, stdout=log, stderr=err, stdin=subprocess.DEVNULL,
                                    start_new_session=True, env=env)
            proc.zalabs_tag = env[TAG_VAR]
            with self.lock:
                self.live[proc.pid] = proc
                stop = self.stopping  # kill_all ran before this grade was listed: end it here
            try:
                if stop:
                    _killpg(proc)
                rc = proc.wait()
            finally:
                _killpg(proc)  # children the grade left behind go with it
                with self.lock:
                    self.live.pop(proc.pid, None)
            err.seek(0)
            lines = [ln.strip() for ln in err.read().splitlines() if ln.strip()]
        seconds = time.monotonic() - t0
        shutil.rmtree(scratch, ignore_errors=True)
        last = lines[-1] if lines else ""
        # A grade we stopped ends by a signal, or exits 128 + SIGTERM from its own handler.
        if self.stopping and (rc < 0 or rc == 128 + signal.SIGTERM):
            return {"status": "interrupted", "rc": rc, "seconds": seconds, "reason": "interrupted"}
        if rc == 2:
            return {"status": "invalid", "rc": rc, "seconds": seconds, "reason": last or "exit 2"}
        if rc in (0, 1) and report.is_file():
            try:
                json.loads(report.read_text())
                return {"status": "graded", "rc": rc, "seconds": seconds, "reason": ""}
            except ValueError:
                pass
        why = f"grade exited {rc}" + (f" (signal {-rc})" if rc < 0 else "")
        return {"status": "error", "rc": rc, "seconds": seconds, "reason": f"{why}: {last}" if last else why}


TAG_VAR = "ZALABS_GRADE_TAG"


def _tagged(tag: str) -> list[int]:
    """Live processes whose environment carries TAG_VAR=tag (Linux /proc; elsewhere none)."""
    want = f"{TAG_VAR}={tag}".encode()
    pids = []
    for p in Path("/proc").glob("[0-9]*"):
        try:
            if want in (p / "environ").read_bytes().split(b"\0"):
                pids.append(int(p.name))
        except OSError:
            continue
    return pids


def _killpg(proc: subprocess.Popen, grace: float = 10.0) -> None:
    """End a grade: SIGTERM first, on which it ends the tools it started in sessions of their
    own (zalabs.procs.kill_all), then SIGKILL to its process group, and to every process that
    still carries its tag (the tools of a grade that did not end on SIGTERM: a grade busy in a
    C call runs its handler late)."""
    if proc.poll() is None:
        try:
            proc.send_signal(signal.SIGTERM)
            proc.wait(timeout=grace)
        except (ProcessLookupError, subprocess.TimeoutExpired):
            pass
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    tag = getattr(proc, "zalabs_tag", None)
    if tag:
        for pid in _tagged(tag):
            for kill in (lambda: os.killpg(os.getpgid(pid), signal.SIGKILL),
                         lambda: os.kill(pid, signal.SIGKILL)):
                try:
                    kill()
                except (ProcessLookupError, PermissionError):
                    pass


STATUS_ID = {"error": "GRADE.error", "invalid": "FILE.invalid"}
# Statuses that earlier versions stored and this one no longer gives ("timeout": a grade stopped
# by a wall-clock limit, which no longer exists): such a row is graded again, never kept.
STALE = {"timeout"}
STALE_ID = "GRADE.timeout"  # how such a row reads in the gradebook CSV of an earlier version's part


def _result(row: Row, lab: str, run: dict | None, out_dir: Path) -> dict:
    """The stored result of a row: what the gradebook and the reports are rebuilt from."""
    res = {"student": row.student, "lab": lab, "cell": row.cell, "hash": row.hash,
           "files": {k: (str(v) if v else None) for k, v in
                     (("gds", row.gds), ("table", row.table), ("answers", row.answers),
                      ("schematic", row.schematic))},
           "missing": row.missing, "checks": [], "notes": [], "seconds": 0.0, "status": "missing",
           "reason": ""}
    if run is not None:
        res.update(status=run["status"], seconds=round(run["seconds"], 2), reason=run["reason"])
        if run["status"] == "graded":
            rep = json.loads((out_dir / "report.json").read_text())
            res["checks"] = [{"id": c["id"], "passed": c["passed"], "value": c["value"],
                              "limit": c["limit"]} for c in rep["checks"]]
            res["notes"] = rep.get("notes", [])
    return res


def failing_ids(res: dict) -> list[str]:
    ids = ["FILE.missing"] if res["missing"] else []
    if res["status"] in STATUS_ID:
        ids.append(STATUS_ID[res["status"]])
    seen = set(ids)
    for c in res["checks"]:
        if not c["passed"] and c["id"] not in seen:
            seen.add(c["id"])
            ids.append(c["id"])
    return ids


def score(res: dict, scheme: Scheme) -> dict[str, int]:
    """Points per group: a group scores when it was graded and every check of it passed."""
    pts = scheme.points.get(res["cell"], {})
    out = {g: 0 for g in scheme.groups}
    if res["status"] != "graded":
        return out
    by: dict[str, list[bool]] = {}
    for c in res["checks"]:
        by.setdefault(c["id"].split(".")[0], []).append(c["passed"])
    for g in scheme.groups:
        if g in pts and by.get(g) and all(by[g]):
            out[g] = pts[g]
    return out


def gradebook_row(res: dict, scheme: Scheme, notes: list[str]) -> dict:
    fail = failing_ids(res)
    pts = score(res, scheme)
    row = {"student": res["student"], "lab": res["lab"], "cell": res["cell"],
           "result": "PASS" if not fail and res["status"] == "graded" else "FAIL",
           "points": sum(pts.values()), "max_points": scheme.max_points(res["cell"])}
    row.update({g: pts[g] for g in scheme.groups})
    why = [f"missing {', '.join(res['missing'])}"] if res["missing"] else []
    if res["reason"]:
        why.append(res["reason"])
    row.update(failing=" ".join(fail), notes="; ".join(why + notes), grade_s=f"{res['seconds']:.1f}")
    return row


# --------------------------------------------------------------------------- progress

class Progress:
    """Plain text on stderr: carriage-return updates on a TTY, one line per result otherwise."""

    def __init__(self, total: int, stream=None):
        self.total, self.done, self.failed = total, 0, 0
        self.stream = stream or sys.stderr
        self.tty = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.t0 = time.monotonic()

    def left(self) -> str:
        if not self.done:
            return "?"
        s = (time.monotonic() - self.t0) / self.done * (self.total - self.done)
        return f"{int(s // 60)}m{int(s % 60):02d}s"

    def update(self, what: str, passed: bool) -> None:
        self.done += 1
        self.failed += 0 if passed else 1
        width = 24
        fill = round(width * self.done / max(1, self.total))
        bar = f"[{'#' * fill}{'.' * (width - fill)}] {self.done}/{self.total} done, {self.failed} failed, " \
              f"~{self.left()} left"
        if self.tty:
            self.stream.write(f"\r{bar}  {what[:40]:<40}")
            if self.done == self.total:
                self.stream.write("\n")
        else:
            self.stream.write(f"[grade-class] {bar}: {what}\n")
        self.stream.flush()


# --------------------------------------------------------------------------- the references

def _tree_sha(paths: list[Path]) -> str:
    h = hashlib.sha256()
    for root in paths:
        for f in sorted(p for p in root.rglob("*") if p.is_file() and "__pycache__" not in p.parts):
            h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


def reference_key(lab: LabSpec) -> str:
    """The reference's grade is kept while the lab's folder and the zalabs sources are unchanged."""
    return _tree_sha([lab.folder, Path(__file__).resolve().parent])


def reference_results(lab: LabSpec, cells: list[str], ref_dir: Path, runner: Runner, jobs: int,
                      say) -> dict[str, dict]:
    """The reference's report per cell (checks JSON), graded once into ref_dir and kept."""
    key = reference_key(lab)
    out, todo = {}, []
    for c in cells:
        meta = ref_dir / c / "result.json"
        if meta.is_file():
            m = json.loads(meta.read_text())
            if m.get("key") == key and m.get("status") == "graded":
                out[c] = json.loads((ref_dir / c / "report.json").read_text())
                continue
        todo.append(c)
    if not todo:
        return out
    say(f"grading the reference of {', '.join(todo)} (kept in {ref_dir} for later runs)")
    # In a private folder, moved into place when done: parts may share one reference folder.
    mine = ref_dir / f".{socket.gethostname()}-{os.getpid()}"
    built = reference(lab).build(mine / "gds", mine / "devices")
    sol = solution_files(lab)
    table, answers = sol.get("delays") or sol.get("table"), sol.get("answers")

    def one(c: str) -> tuple[str, dict]:
        if c not in built:
            return c, {"status": "error", "reason": f"the lab's reference does not build {c}"}
        run = runner.grade(lab.id, c, mine / "gds" / f"{c}.gds", mine / c, mine / "scratch" / c,
                           table, answers)
        return c, run

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(todo)))) as pool:
            for c, run in pool.map(one, todo):
                _write_json(mine / c / "result.json", {"key": key, **run})
                if run["status"] != "graded":
                    say(f"reference {c}: {run['status']} ({run['reason']}): reports show no reference")
                    continue
                out[c] = json.loads((mine / c / "report.json").read_text())
                final = ref_dir / c
                if final.exists():
                    old = ref_dir / f".old-{c}-{os.getpid()}"
                    os.replace(final, old)
                    shutil.rmtree(old, ignore_errors=True)
                try:
                    os.replace(mine / c, final)
                except OSError:
                    pass  # another part put the same reference in place first
    finally:
        shutil.rmtree(mine, ignore_errors=True)
    return out


# --------------------------------------------------------------------------- reports

def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v).replace("|", "/")


def student_report(student: str, lab: str, results: list[dict], rows: list[dict], folder: Path,
                   refs: dict[str, dict]) -> Path:
    """students/S/report.md: per cell the check table (value beside the reference's), the failing
    checks' evidence beside the reference's, and the pictures."""
    lines = [f"# {lab}: {student}", "", "| cell | result | points | failing |", "|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['result']} | {r['points']}/{r['max_points']} | {r['failing'] or '-'} |")
    for res, r in zip(results, rows):
        cell = res["cell"]
        lines += ["", f"## {cell}: {r['result']}, {r['points']}/{r['max_points']} points", ""]
        if r["notes"]:
            lines += [f"Notes: {r['notes']}", ""]
        if res["status"] != "graded":
            lines.append(f"Not graded ({', '.join(failing_ids(res))}).")
            continue
        d = folder / cell
        rep = json.loads((d / "report.json").read_text())
        ref = refs.get(cell)
        refc = {c["id"]: c for c in (ref or {}).get("checks", [])}
        for pic, title in ((f"{cell}.png", "the cell, markers on failing checks"),
                           (f"{cell}_abutment.png", "abutment array (beside itself and the kit neighbours)"),
                           (f"{cell}_delay.svg", "delay against load: yours solid, the reference's dashed")):
            if (d / pic).is_file():
                lines += [f"![{title}]({cell}/{pic})", f"*{title}*", ""]
        lines += ["| check | status | value | reference | limit | evidence |", "|---|---|---|---|---|---|"]
        for c in rep["checks"]:
            rv = _fmt(refc[c["id"]]["value"]) if c["id"] in refc else "-"
            ev = _fmt(c["evidence"][0]) if c["evidence"] else ""
            lines.append(f"| {c['id']} | {c['status']} | {_fmt(c['value'])} | {rv} | {_fmt(c['limit'])} | {ev[:160]} |")
        for c in rep["checks"]:
            if c["passed"] and not c["id"].startswith("DLY"):
                continue
            lines += ["", f"### {c['id']} ({c['status']}): {c['title']}", "", "Yours:", "```"]
            lines += [str(e) for e in c["evidence"][:24]]
            lines.append("```")
            if c["id"] in refc:
                lines += ["The reference's:", "```"] + [str(e) for e in refc[c["id"]]["evidence"][:24]] + ["```"]
        if ref is None:
            lines += ["", "(no reference grade available for this cell)"]
    path = folder / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_gradebook(path: Path, scheme: Scheme, rows: list[dict]) -> Path:
    tmp = path.with_name(f".{path.name}.tmp")
    with open(tmp, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=FIXED + scheme.groups + TAIL)
        w.writeheader()
        w.writerows(rows)
    os.replace(tmp, path)
    return path


def summary(rows: list[dict], lab: str, extra: list[str] | None = None) -> str:
    """One screen: how many passed, the most common failing checks, the slowest grades."""
    by_student: dict[str, list[dict]] = {}
    for r in rows:
        by_student.setdefault(r["student"], []).append(r)
    full = sum(all(r["result"] == "PASS" for r in rs) for rs in by_student.values())
    n_pass = sum(r["result"] == "PASS" for r in rows)
    fails = Counter(i for r in rows for i in r["failing"].split())
    slow = sorted(rows, key=lambda r: -float(r["grade_s"]))[:5]
    pts = [int(r["points"]) for r in rows]
    mx = [int(r["max_points"]) for r in rows]
    out = [f"{lab}: {len(by_student)} students, {len(rows)} rows (student x cell)",
           f"  passed: {n_pass}/{len(rows)} rows; students with every cell passing: {full}/{len(by_student)}",
           f"  points: {sum(pts)}/{sum(mx)} in all" + (f", mean {sum(pts) / len(pts):.1f} per row" if pts else "")]
    out.append("  most common failing checks: " + (", ".join(f"{k} x{n}" for k, n in fails.most_common(8))
                                                   or "none"))
    out.append("  slowest grades: " + (", ".join(f"{r['student']}/{r['cell']} {r['grade_s']} s" for r in slow
                                                  if float(r["grade_s"]) > 0) or "none"))
    out += [f"  {e}" for e in extra or []]
    return "\n".join(out)


# --------------------------------------------------------------------------- the command

def _parse_shard(s: str | None) -> tuple[int, int]:
    if not s:
        return 1, 1
    m = re.fullmatch(r"(\d+)/(\d+)", s)
    if not m or not (1 <= int(m.group(1)) <= int(m.group(2))):
        raise InputError(f"--shard {s}: expected I/N with 1 <= I <= N, e.g. 2/8")
    return int(m.group(1)), int(m.group(2))


def _cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def _on_term(*_) -> None:
    raise KeyboardInterrupt


def _part_name(i: int, n: int) -> str:
    return "" if n == 1 else f"-{i}-of-{n}"


def grade_class(lab_id: str, submissions: Path, out: Path, jobs: int = 0, shard: str | None = None,
                reference_dir: Path | None = None, regrade: bool = False,
                regrade_errors: bool = False, stream=None) -> int:
    stream = stream or sys.stderr

    def say(msg: str) -> None:
        print(f"[grade-class] {msg}", file=stream, flush=True)

    lab = load_lab(lab_id)
    scheme = read_scheme(lab)
    i, n = _parse_shard(shard)
    submissions = Path(submissions)
    if not submissions.is_dir():
        raise InputError(f"{submissions}: no such folder of submissions")
    from .grade import preflight
    preflight()  # a missing kit or tool would fail every student: said once, before anything runs
    jobs = jobs or _cores()
    out = Path(out)
    everyone, stray = students(submissions)
    mine = [s for s in everyone if shard_of(s, n) == i]
    rows_all = plan(lab, scheme, submissions, everyone)
    duplicate_notes(rows_all)  # over the whole class, so every part writes the same notes
    rows = [r for r in rows_all if shard_of(r.student, n) == i]
    say(f"{lab.id}: {len(everyone)} students in {submissions}" + (f", part {i}/{n}: {len(mine)}" if n > 1 else "")
        + f", {len(rows)} rows, {jobs} at a time")

    def res_path(r: Row) -> Path:
        return out / "students" / r.student / r.cell / "result.json"

    # What is already graded with the same files is kept; duplicates are graded once.
    todo: dict[str, list[Row]] = {}
    kept = 0
    stale: list[str] = []
    for r in rows:
        old = None
        if res_path(r).is_file() and not regrade:
            try:
                old = json.loads(res_path(r).read_text())
            except ValueError:
                old = None
        if old and old.get("hash") == r.hash and old.get("status") in STALE:
            stale.append(r.key)
        elif old and old.get("hash") == r.hash and not (regrade_errors and old.get("status") == "error"):
            kept += 1
            continue
        if r.gds is None:
            _write_json(res_path(r), _result(r, lab.id, None, res_path(r).parent))
            kept += 1
            continue
        todo.setdefault(r.hash, []).append(r)
    if stale:
        say(f"{len(stale)} rows stopped by the time limit of an earlier version (status 'timeout'; "
            f"grades have no time limit now) are graded again: {', '.join(stale[:8])}"
            + (" ..." if len(stale) > 8 else ""))
    say(f"{kept} rows kept or not gradable (missing files), {sum(map(len, todo.values()))} to grade "
        f"({len(todo)} distinct submissions)")

    runner = Runner()
    # Parts may share one --out folder: each run works in its own scratch folder.
    scratch = out / ".scratch" / f"{socket.gethostname()}-{os.getpid()}"
    ref_dir = Path(reference_dir) if reference_dir else out / "reference"
    need_ref = sorted({r.cell for r in rows if r.gds is not None})
    interrupted = False
    prev = signal.getsignal(signal.SIGTERM)
    if threading.current_thread() is threading.main_thread():
        # A scheduler stops a job with SIGTERM: treat it like Ctrl-C (keep what is graded).
        signal.signal(signal.SIGTERM, _on_term)
    refs: dict[str, dict] = {}
    t_ref = t_grades = 0.0
    try:
        t0 = time.monotonic()
        refs = reference_results(lab, need_ref, ref_dir, runner, jobs, say)
        t_ref = time.monotonic() - t0
        t0 = time.monotonic()
        progress = Progress(sum(map(len, todo.values())), stream)

        def one(group: list[Row]) -> list[Row]:
            first = group[0]
            d = res_path(first).parent
            run = runner.grade(lab.id, first.cell, first.gds, d, scratch / first.student / first.cell,
                               first.table, first.answers, first.schematic)
            if run["status"] == "interrupted":
                return []
            _write_json(res_path(first), _result(first, lab.id, run, d))
            for other in group[1:]:  # the same files: the same grade, copied
                od = res_path(other).parent
                if od.exists():
                    shutil.rmtree(od)
                shutil.copytree(d, od)
                _write_json(res_path(other), _result(other, lab.id, run, od))
            return group

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futs = {pool.submit(one, g) for g in todo.values()}
            try:
                while futs:
                    done, futs = wait(futs, timeout=1.0, return_when=FIRST_COMPLETED)
                    for f in done:
                        for r in f.result():
                            res = json.loads(res_path(r).read_text())
                            ok = not failing_ids(res)
                            progress.update(f"{r.key} {'PASS' if ok else 'FAIL ' + ' '.join(failing_ids(res))}", ok)
                t_grades = time.monotonic() - t0
            except KeyboardInterrupt:
                interrupted = True
                for f in futs:
                    f.cancel()
                runner.kill_all()
                raise
    except KeyboardInterrupt:
        interrupted = True
        runner.kill_all()
    finally:
        if threading.current_thread() is threading.main_thread():
            signal.signal(signal.SIGTERM, prev)
        shutil.rmtree(scratch, ignore_errors=True)
        try:
            scratch.parent.rmdir()  # only when no other part is at work
        except OSError:
            pass

    # The gradebook and the reports, rebuilt from the stored results.
    book, results = [], []
    for r in rows:
        if res_path(r).is_file():
            res = json.loads(res_path(r).read_text())
            if res.get("hash") != r.hash or res.get("status") in STALE:
                continue  # graded for files since replaced, or stopped by an earlier version's time
                # limit, and not yet graded again
            results.append(res)
            book.append(gradebook_row(res, scheme, r.notes))
    part = _part_name(i, n)
    write_gradebook(out / f"gradebook{part}.csv", scheme, book)
    by: dict[str, list[int]] = {}
    for k, res in enumerate(results):
        by.setdefault(res["student"], []).append(k)
    for s, ks in by.items():
        folder = out / "students" / s
        for k in ks:
            _replot(results[k], folder / results[k]["cell"], refs.get(results[k]["cell"]))
        student_report(s, lab.id, [results[k] for k in ks], [book[k] for k in ks], folder, refs)
    _write_json(out / f"part{part or '-1-of-1'}.json",
                {"lab": lab.id, "shard": [i, n], "students": mine, "rows": len(book),
                 "complete": not interrupted and len(book) == len(rows)})
    extra = [f"ignored at the top of {submissions} (not a student folder): {', '.join(stray)}"] if stray else []
    n_graded = sum(len(g) for g in todo.values())
    if n_graded and not interrupted:
        extra.append(f"this run: reference grades {t_ref:.0f} s; {n_graded} rows ({len(todo)} distinct) "
                     f"graded in {t_grades:.0f} s wall, {t_grades / len(todo):.1f} s per distinct "
                     f"submission at -j {jobs}")
    if interrupted:
        extra.append(f"INTERRUPTED: {len(book)}/{len(rows)} rows graded; run the same command again to go on")
    text = summary(book, lab.id + (f" part {i}/{n}" if n > 1 else ""), extra)
    (out / f"summary{part}.txt").write_text(text + "\n")
    print(text)
    print(f"gradebook: {out / f'gradebook{part}.csv'}; reports: {out / 'students'}/STUDENT/report.md")
    return 130 if interrupted else 0


def _replot(res: dict, folder: Path, ref: dict | None) -> None:
    """The delay plot again, now with the reference grade's curves beside the student's."""
    from . import pictures
    if res["status"] != "graded" or ref is None:
        return
    rep = folder / "report.json"
    try:
        checks = json.loads(rep.read_text())["checks"]
        pictures.delay_plot(checks, ref.get("checks"), folder / f"{res['cell']}_delay.svg", res["cell"])
    except (OSError, ValueError, KeyError):
        pass  # the grade's own plot stays


# --------------------------------------------------------------------------- merging parts

def merge(parts: list[Path], out: Path) -> int:
    """Join the gradebooks of shard parts (each `grade-class --shard I/N` output folder, or one
    shared folder holding every part) into out/gradebook.csv, summary.txt and students/."""
    found: dict[tuple[int, int], tuple[Path, dict]] = {}
    for p in parts:
        metas = sorted(Path(p).glob("part-*-of-*.json"))
        if not metas:
            raise InputError(f"{p}: no part-I-of-N.json (not a grade-class --out folder)")
        for m in metas:
            meta = json.loads(m.read_text())
            key = tuple(meta["shard"])
            if key in found and found[key][0].resolve() != Path(p).resolve():
                raise InputError(f"part {key[0]}/{key[1]} found twice: {found[key][0]} and {p}")
            found[key] = (Path(p), meta)
    labs = {m["lab"] for _, m in found.values()}
    ns = {k[1] for k in found}
    if len(labs) != 1 or len(ns) != 1:
        raise InputError(f"parts of different runs: labs {sorted(labs)}, N {sorted(ns)}")
    n, lab_id = ns.pop(), labs.pop()
    missing = [i for i in range(1, n + 1) if (i, n) not in found]
    if missing:
        raise InputError(f"parts missing: {', '.join(f'{i}/{n}' for i in missing)}")
    incomplete = [f"{i}/{n}" for (i, _), (_, m) in sorted(found.items()) if not m["complete"]]
    scheme = read_scheme(load_lab(lab_id))
    rows, seen, stale = [], set(), []
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for (i, _), (p, meta) in sorted(found.items()):
        book = p / f"gradebook{_part_name(i, n)}.csv"
        with open(book, newline="") as fh:
            for r in csv.DictReader(fh):
                k = (r["student"], r["cell"])
                if k in seen:
                    raise InputError(f"{k[0]}/{k[1]} is in two parts")
                seen.add(k)
                rows.append(r)
                if STALE_ID in (r.get("failing") or "").split():
                    stale.append(f"{i}/{n}")
        if p.resolve() != out.resolve():
            for s in meta["students"]:
                src = p / "students" / s
                if src.is_dir():
                    shutil.copytree(src, out / "students" / s, dirs_exist_ok=True)
    order = {c: k for k, c in enumerate(scheme.cells)}
    rows.sort(key=lambda r: (r["student"], order.get(r["cell"], len(order)), r["cell"]))
    write_gradebook(out / "gradebook.csv", scheme, rows)
    extra = [f"INCOMPLETE parts (interrupted; run them again): {', '.join(incomplete)}"] if incomplete else []
    stale = list(dict.fromkeys(stale))  # in part order, each once
    if stale:
        extra.append("parts with rows an earlier version stopped at its time limit (grades have no "
                     f"time limit now; run them again to grade those rows): {', '.join(stale)}")
    text = summary(rows, f"{lab_id} ({n} parts merged)", extra)
    (out / "summary.txt").write_text(text + "\n")
    print(text)
    print(f"gradebook: {out / 'gradebook.csv'}")
    return 1 if incomplete or stale else 0
