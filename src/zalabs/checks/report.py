"""Check records, the report table/JSON, and the exit-code convention.

Exit codes: 0 every check passed, 1 some check failed, 2 the run could not be
graded (kit/tool setup problem or unusable student input), with one line on stderr.
"""
from __future__ import annotations

import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Callable

from zalabs.tech import SetupError


class InputError(RuntimeError):
    """The student's input cannot be graded (missing/unreadable file, ambiguous top cell)."""


@dataclass
class Check:
    id: str  # e.g. "TPL.height", "PIN.access", "DRC", "LVS"
    title: str
    value: Any  # measured
    limit: Any
    passed: bool
    evidence: list[str] = field(default_factory=list)
    # Locations for the pictures (zalabs.pictures): {"box": [l, b, r, t] um, "label", "frame"}.
    where: list[dict] = field(default_factory=list)
    # Numbers to plot, e.g. delay against load: {"x", "y", "curves": [{"name", "points", "who"}]}.
    plot: dict = field(default_factory=dict)

    @property
    def status(self) -> str:
        return "PASS" if self.passed else "FAIL"


def _fmt(v: Any) -> str:
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def _trim(s: str, n: int) -> str:
    return s if len(s) <= n else s[: n - 3] + "..."


@dataclass
class Report:
    subject: str = ""  # e.g. "lab1 alice.gds:inv"
    checks: list[Check] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)  # not graded: e.g. pictures written or failed
    # what the grade's simulations took of their counts (sim.counts_under); not graded itself:
    # a transient that reached its count fails the check it measured, as not measured
    counts: dict = field(default_factory=dict)

    def add(self, *checks: Check) -> None:
        self.checks.extend(checks)

    def extend(self, checks: list[Check]) -> None:
        self.checks.extend(checks)

    def __getitem__(self, check_id: str) -> Check:
        for c in self.checks:
            if c.id == check_id:
                return c
        raise KeyError(check_id)

    @property
    def passed(self) -> bool:
        return all(c.passed for c in self.checks)

    def failed(self) -> list[Check]:
        return [c for c in self.checks if not c.passed]

    def exit_code(self) -> int:
        return 0 if self.passed else 1

    def table(self, width: int = 130, max_evidence: int = 3) -> str:
        """Fixed-width table: ID, value, limit, PASS/FAIL, first evidence lines trimmed."""
        cols = (18, 14, 14, 4)
        ev_w = max(20, width - sum(cols) - 2 * len(cols))
        head = f"{'ID':<{cols[0]}}  {'VALUE':>{cols[1]}}  {'LIMIT':>{cols[2]}}  {'STAT':<{cols[3]}}  EVIDENCE"
        lines = [f"zalabs report: {self.subject}" if self.subject else "zalabs report", head, "-" * width]
        for c in self.checks:
            ev = c.evidence[:max_evidence] or [""]
            if len(c.evidence) > max_evidence:
                ev.append(f"(+{len(c.evidence) - max_evidence} more in JSON)")
            lines.append(
                f"{_trim(c.id, cols[0]):<{cols[0]}}  {_trim(_fmt(c.value), cols[1]):>{cols[1]}}  "
                f"{_trim(_fmt(c.limit), cols[2]):>{cols[2]}}  {c.status:<{cols[3]}}  {_trim(ev[0], ev_w)}"
            )
            pad = " " * (sum(cols) + 2 * len(cols))
            lines.extend(pad + _trim(e, ev_w) for e in ev[1:])
        n_fail = len(self.failed())
        lines.append("-" * width)
        lines.append(f"{len(self.checks) - n_fail}/{len(self.checks)} checks pass: "
                     + ("PASS" if n_fail == 0 else "FAIL"))
        lines.extend(f"note: {n}" for n in self.notes)
        return "\n".join(lines)

    def to_dict(self) -> dict:
        return {
            "subject": self.subject,
            "passed": self.passed,
            "checks": [{**asdict(c), "status": c.status} for c in self.checks],
            "notes": self.notes,
            **({"counts": self.counts} if self.counts else {}),
        }

    @classmethod
    def from_dict(cls, d: dict) -> "Report":
        names = {f for f in Check.__dataclass_fields__}
        return cls(d.get("subject", ""), [Check(**{k: v for k, v in c.items() if k in names})
                                          for c in d.get("checks", [])], list(d.get("notes", [])),
                   dict(d.get("counts", {})))

    @classmethod
    def read_json(cls, path: str | Path) -> "Report":
        return cls.from_dict(json.loads(Path(path).read_text()))

    def write_json(self, path: str | Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2, default=str) + "\n")
        return path


def one_line(exc: BaseException) -> str:
    """An error as a single line (kit/KLayout messages can span lines)."""
    text = " ".join(str(exc).split())
    return f"{type(exc).__name__}: {text}"


def run_guarded(fn: Callable[[], int], stderr=None) -> int:
    """Run a grading entry point; SetupError/InputError become exit 2 with one line on stderr."""
    stderr = stderr or sys.stderr
    try:
        return fn()
    except (SetupError, InputError) as exc:
        print(one_line(exc), file=stderr)
        return 2
