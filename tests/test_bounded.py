"""Any student file, however broken, gets a graded report (check IDs, exit 1) from the command
line, never a traceback, and no process it started outlives it. Nothing in a grade is cut by the
clock: every transient is bounded by its count of time points (specification.toml, [counts]), and
the report says what the grade's transients took of their counts; the damaged copies of the
references reach none."""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.cases import registry

# Damaged copies of four labs' references, each as a student would hand it in.
FAULTS = {
    "lab01_boundary_4p20": ("lab01", "za_nand2_1", registry.boundary_height(4.20), {"TPL.height", "ABUT"}),
    "lab04_bottom_gate_cut": ("lab04", "za_nand4ps_1", registry.gate_contact_removed("D"),
                              {"LVS", "EXT.function", "DLY.measured"}),
    "lab06_buf_gate_cut": ("lab06", "za_and8_buf_1", registry.gate_contact_removed("F"),
                           {"LVS", "EXT.function", "DLY.measured"}),
    "lab07_d_gate_cut": ("lab07", "za_sync2_1", registry.gate_contact_removed("D"),
                         {"LVS", "EXT.function", "SYNC.latency", "SYNC.tau.typ", "SYNC.mtbf"}),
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
        proc = subprocess.run([sys.executable, "-m", "zalabs.cli", "grade", lab, str(src),
                               "--json", str(base / key / "report.json")],
                              cwd=base / key, capture_output=True, text=True)
        return key, (proc, src.read_bytes() == before, _processes_under(base / key))

    with ThreadPoolExecutor(len(FAULTS)) as pool:
        return dict(pool.map(one, FAULTS)), base


@pytest.mark.parametrize("key", list(FAULTS))
def test_fault_gets_a_graded_report_within_its_counts(runs, key):
    got, base = runs
    proc, untouched, left = got[key]
    out = proc.stdout + proc.stderr
    assert "Traceback" not in out, out[-3000:]
    assert proc.returncode == 1, out[-3000:]
    report = json.loads((base / key / "report.json").read_text())
    failed = {c["id"] for c in report["checks"] if not c["passed"]}
    assert FAULTS[key][3] <= failed, failed
    # every check of the lab is in the report, measured or failed with its reason
    assert all(c["evidence"] for c in report["checks"] if not c["passed"]), report["checks"]
    counts = report["counts"]
    assert counts["reached"] == [], counts
    # the function bench ran at every corner of the lab (3 transients at least), and no
    # transient came near its count
    assert counts["transients"] >= 3 and counts["time_points"] > 0, counts
    assert 0 < counts["largest_share"] < 1, counts
    assert untouched, "the student's file was changed"
    assert not left, f"processes left running: {left}"
