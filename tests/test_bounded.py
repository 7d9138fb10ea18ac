"""Issue 11: any student file, however broken, gets a graded report (check IDs, exit 1) from the
command line within the time bound, never a traceback, and no process it started outlives it."""
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.cases import registry
from zalabs.grade import GRADE_LIMIT

# The three faults the issue found, each made from a reference cell as a student would hand it in.
FAULTS = {
    "lab01_boundary_4p20": ("lab01", "za_nand2_1", registry.boundary_height(4.20), {"TPL.height", "ABUT"}),
    "lab04_bottom_gate_cut": ("lab04", "za_nand4ps_1", registry.gate_contact_removed("D"),
                              {"LVS", "EXT.function", "DLY.measured"}),
    "lab06_buf_gate_cut": ("lab06", "za_and8_buf_1", registry.gate_contact_removed("F"),
                           {"LVS", "EXT.function", "DLY.measured"}),
}


def _processes_under(folder: Path) -> list[str]:
    """Processes whose working directory lies in `folder` (our tools run in their work dirs)."""
    found = []
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)):
            found.append(f"{pid} in {cwd}")
    return found


@pytest.fixture(scope="module")
def runs(ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("bounded")

    def one(key):
        lab, cell, make, _ = FAULTS[key]
        src = make(ref_gds[cell], base / key / "student" / f"{cell}.gds")
        before = src.read_bytes()
        t0 = time.monotonic()
        proc = subprocess.run([sys.executable, "-m", "zalabs.cli", "grade", lab, str(src),
                               "--json", str(base / key / "report.json")],
                              cwd=base / key, capture_output=True, text=True,
                              timeout=GRADE_LIMIT + 60)
        seconds = time.monotonic() - t0
        return key, (proc, seconds, src.read_bytes() == before, _processes_under(base / key))

    with ThreadPoolExecutor(len(FAULTS)) as pool:
        return dict(pool.map(one, FAULTS)), base


@pytest.mark.parametrize("key", list(FAULTS))
def test_fault_gets_a_graded_report_in_bounded_time(runs, key):
    got, base = runs
    proc, seconds, untouched, left = got[key]
    out = proc.stdout + proc.stderr
    assert "Traceback" not in out, out[-3000:]
    assert proc.returncode == 1, out[-3000:]
    assert seconds <= GRADE_LIMIT, f"{key}: {seconds:.0f} s"
    report = json.loads((base / key / "report.json").read_text())
    failed = {c["id"] for c in report["checks"] if not c["passed"]}
    assert FAULTS[key][3] <= failed, failed
    assert untouched, "the student's file was changed"
    assert not left, f"processes left running: {left}"
    print(f"\n[time] {key}: graded in {seconds:.1f} s")
