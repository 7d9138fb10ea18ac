"""`make test` regenerates every report `make` writes and compares it with the committed one
(the reports stage of `zalabs ci`, which leaves the regenerated files in build/reports/regenerated):
a copy of the committed reports with one figure changed fails, the copy as committed passes."""
import re
import shutil
from pathlib import Path

import pytest

from zalabs.notmet import ROOT
from zalabs.reports import check_reports, compare_reports

DOCS = ROOT / "docs" / "reports"


def _copy(tmp_path: Path) -> Path:
    dst = tmp_path / "reports"
    shutil.copytree(DOCS, dst)
    return dst


def test_the_committed_reports_are_the_regenerated_ones(regenerated, tmp_path):
    assert compare_reports(regenerated, _copy(tmp_path)) == []


@pytest.mark.parametrize("name", ["area.md", "lab02_nand2_delay.md", "kit_compare_flops.md"])
def test_one_figure_changed_in_a_copy_fails(regenerated, tmp_path, name):
    """One number in one committed report, changed by one in its last digit: the comparison
    names that report and shows both lines; the other reports stay equal."""
    docs = _copy(tmp_path)
    text = (docs / name).read_text()
    rows = [m for m in re.finditer(r"(?<=\| )\d+\.\d+(?= \|)", text)]
    assert rows, f"{name} has no figure in a table"
    m = rows[len(rows) // 2]
    old = m.group(0)
    new = old[:-1] + str((int(old[-1]) + 1) % 10)
    (docs / name).write_text(text[:m.start()] + new + text[m.end():])
    found = compare_reports(regenerated, docs)
    assert len(found) == 1 and found[0].startswith(f"{name}: differs"), found
    lines = [ln.strip() for ln in found[0].splitlines()[1:]]
    assert any(ln.startswith("-") and new in ln for ln in lines), found[0]  # the committed (planted) line
    assert any(ln.startswith("+") and old in ln for ln in lines), found[0]  # the regenerated one


def test_a_missing_report_fails_both_ways(regenerated, tmp_path):
    docs = _copy(tmp_path)
    (docs / "area.md").unlink()
    assert [f.split(":")[0] for f in compare_reports(regenerated, docs)] == ["area.md"]
    fresh = tmp_path / "fresh"
    shutil.copytree(regenerated, fresh)
    (fresh / "kit_compare.md").unlink()
    found = compare_reports(fresh, _copy(tmp_path / "again"))
    assert [f.split(":")[0] for f in found] == ["kit_compare.md"] and "not regenerated" in found[0]


def test_the_lecture_copy_is_compared_with_shared(tmp_path, capsys, monkeypatch):
    """docs/references must hold the shared copy alone: a changed byte, a missing file and a
    stale extra file each fail (the reports themselves taken as already regenerated)."""
    import zalabs.reports as reports
    monkeypatch.setattr(reports, "write_reports", lambda out, fresh: shutil.copytree(DOCS, fresh, dirs_exist_ok=True))
    shared = tmp_path / "shared"
    shutil.copytree(ROOT / "docs" / "references", shared / "references")
    root = tmp_path / "checkout"
    shutil.copytree(DOCS, root / "docs" / "reports")
    shutil.copytree(ROOT / "docs" / "references", root / "docs" / "references")
    out = tmp_path / "out"
    assert check_reports(out, root / "docs" / "reports", shared) == 0
    lecture = next(p for p in (root / "docs" / "references").iterdir() if p.suffix == ".txt")
    lecture.write_bytes(lecture.read_bytes() + b" ")
    (root / "docs" / "references" / "INDEX.md").unlink()
    (root / "docs" / "references" / "old-name.txt").write_text("stale")
    assert check_reports(out, root / "docs" / "reports", shared) == 1
    said = capsys.readouterr().out
    assert f"references/{lecture.name}: differs" in said
    assert "references/INDEX.md: missing" in said
    assert "references/old-name.txt: not in the lecture's copy" in said
