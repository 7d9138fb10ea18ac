"""The same student file gets the same report on an idle core and on a core shared with four
other ngspice runs: every value, verdict and piece of evidence, and the counts its transients
took. Nothing in a grade is cut by the clock (specification.toml, [counts])."""
import json
import os
import signal
import subprocess
import sys
from pathlib import Path

from tests.cases import registry

# A load: one transient far longer than any grade (a 1 ps step over one second), killed at the end.
LOAD_DECK = """* load beside a grade
V1 in 0 PULSE(0 1.2 0 10p 10p 0.5n 1n)
R1 in out 1k
C1 out 0 10f
.options maxstep=1p
.control
tran 1p 1
quit
.endc
.end
"""
LOADS = 4


def _grade(core: int, src: Path, folder: Path) -> subprocess.Popen:
    folder.mkdir(parents=True)
    return subprocess.Popen(["taskset", "-c", str(core), sys.executable, "-m", "zalabs.cli", "grade",
                             "lab07", str(src), "--json", str(folder / "report.json")],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def _report(folder: Path) -> dict:
    """The JSON report with the run's own folder written as <run> (pictures, logs)."""
    return json.loads((folder / "report.json").read_text().replace(str(folder), "<run>"))


def test_damaged_lab07_copy_same_report_idle_and_loaded(ref_gds, tmp_path):
    src = registry.gate_contact_removed("D")(ref_gds["za_sync2_1"], tmp_path / "student" / "za_sync2_1.gds")
    cores = sorted(os.sched_getaffinity(0))
    idle_core, busy_core = cores[0], cores[-1]
    deck = tmp_path / "load" / "load.cir"
    deck.parent.mkdir()
    deck.write_text(LOAD_DECK)
    if idle_core == busy_core:  # one core: the idle grade first, alone
        idle = _grade(idle_core, src, tmp_path / "idle")
        idle_out = idle.communicate()[0]
    loads = [subprocess.Popen(["taskset", "-c", str(busy_core), "ngspice", "-b", deck.name],
                              cwd=deck.parent, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                              start_new_session=True, env={**os.environ, "PDK": "ihp-sg13g2"})
             for _ in range(LOADS)]
    try:
        if idle_core != busy_core:
            idle = _grade(idle_core, src, tmp_path / "idle")
        loaded = _grade(busy_core, src, tmp_path / "loaded")
        loaded_out = loaded.communicate()[0]
        if idle_core != busy_core:
            idle_out = idle.communicate()[0]
        still = [p.poll() is None for p in loads]
    finally:
        for p in loads:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.wait()
    assert all(still), "a load ended before the loaded grade did"
    for proc, out in ((idle, idle_out), (loaded, loaded_out)):
        assert proc.returncode == 1 and "Traceback" not in out, out[-3000:]
    a, b = _report(tmp_path / "idle"), _report(tmp_path / "loaded")
    assert {"LVS", "EXT.function"} <= {c["id"] for c in a["checks"] if not c["passed"]}
    assert a["counts"]["transients"] >= 3 and a["counts"]["reached"] == []
    assert a == b
