"""The kit DRC wrapper runs the kit's decks once more when one did not complete (a KLayout crash),
and never reads an unfinished deck as clean."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from zalabs import signoff
from zalabs.tech import SetupError

EMPTY_LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items/></report-database>
"""


def _fake_kit(monkeypatch, crashes: int) -> list[int]:
    """signoff._run replaced by a kit run that crashes in the maximal deck `crashes` times."""
    calls: list[list[str]] = []

    def run(cmd, cwd: Path, log: Path) -> int:
        calls.append(cmd)
        log.write_text("fake kit run\n")
        (cwd / "drc_top_main.log").write_text("main checks completed\n")
        (cwd / "drc_top_main.lyrdb").write_text(EMPTY_LYRDB)
        if len(calls) <= crashes:
            (cwd / "drc_top_sg13g2_maximal.log").write_text("Evaluate switches.\n")
            return 11
        (cwd / "drc_top_sg13g2_maximal.log").write_text("maximal checks completed\n")
        (cwd / "drc_top_sg13g2_maximal.lyrdb").write_text(EMPTY_LYRDB)
        return 0

    monkeypatch.setattr(signoff, "_run", run)
    return calls


def test_a_crash_once_is_run_again_and_read(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"")
    calls = _fake_kit(monkeypatch, crashes=1)
    res = signoff.run_drc(gds, "top", tmp_path / "run")
    assert len(calls) == 2 and res.total == 0
    cores = len(os.sched_getaffinity(0))
    assert [a for a in calls[0] if "thr" in a] == [f"--density_thr={cores}"]  # the cores given, not the machine's
    assert [a for a in calls[1] if "thr" in a] == [f"--density_thr={signoff.RETRY_THREADS}"]
    assert "did not complete (exit 11)" in capsys.readouterr().out
    assert (tmp_path / "run" / "zalabs_drc.out.1").is_file()


def test_a_crash_twice_is_a_setup_error_not_clean(tmp_path, monkeypatch):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"")
    calls = _fake_kit(monkeypatch, crashes=2)
    with pytest.raises(SetupError, match="sg13g2_maximal' did not complete, twice"):
        signoff.run_drc(gds, "top", tmp_path / "run")
    assert len(calls) == 2
