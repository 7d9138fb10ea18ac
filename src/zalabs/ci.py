"""The whole check, stage by stage, with a one-screen summary at the end (what .ci/run runs)."""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path


def _say(msg: str) -> None:
    print(f"[zalabs ci] {msg}", flush=True)


def run_ci(out: Path, pytest_args: list[str] | None = None) -> int:
    from .build import build_all, grade_references, signoff_all
    from .views import check_views

    stages = [
        ("cells", "rebuild every cell from source (Magic devices, klayout wiring)", lambda: build_all(out)),
        ("signoff", "kit DRC (cells + abutment array), kit LVS, extracted sim vs Verilog, kit look-alike XOR",
         lambda: signoff_all(out)),
        ("views", "LEF/Liberty regenerated = committed, LEF vs GDS, one arc per cell re-simulated, OpenSTA",
         lambda: check_views(out)),
        ("grade", "every lab grades its reference cells with the model answers", lambda: grade_references(out)),
        ("pytest", "tests: checkers, damaged copies, damage suite, block flow",
         lambda: subprocess.call([sys.executable, "-m", "pytest", "-q", *(pytest_args or [])])),
    ]
    results = []
    t_all = time.monotonic()
    for name, what, fn in stages:
        _say(f"stage {name}: {what}")
        t0 = time.monotonic()
        try:
            rc = fn()
        except Exception as e:  # a stage that crashes is a failed stage, the others still run
            _say(f"stage {name} crashed: {type(e).__name__}: {e}")
            rc = 2
        results.append((name, what, rc, time.monotonic() - t0))
    total = time.monotonic() - t_all
    print("\n" + "=" * 100)
    print(f"{'stage':<9} {'result':<6} {'seconds':>8}  what")
    for name, what, rc, sec in results:
        print(f"{name:<9} {'PASS' if rc == 0 else 'FAIL':<6} {sec:8.1f}  {what}")
    print(f"{'total':<9} {'':<6} {total:8.1f}  on {len(os.sched_getaffinity(0))} cores")
    n_fail = sum(rc != 0 for *_, rc, _ in results)
    print(f"stages: {len(results) - n_fail} passed, {n_fail} failed")
    return 1 if n_fail else 0
