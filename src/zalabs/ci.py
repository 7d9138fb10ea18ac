"""The whole check, stage by stage, with a one-screen summary at the end (what .ci/run runs).

Each expensive step runs once: the check stage grades the sign-off of every cell, the labs'
references and every test case in ONE batch (one kit DRC run, one kit LVS run); the views stage
characterises once; the reports stage regenerates what `make` writes into docs/reports and
compares it with the committed files; pytest then reads their results. The list of figures not yet met
(docs/NOT_MET.md) is printed after it by `make test`, whatever the result.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path


# Each step of `make` (the Makefile's `all`) and the stage of `make test` that runs it: the
# README's first command cannot break unseen (tests/test_setup.py reads the Makefile).
MAKE_STEPS = {"setup": "(the Makefile, before every stage)", "references": "reports", "cells": "cells",
              "refs": "check", "views-check": "views", "reports": "reports"}
STAGES = ("cells", "check", "views", "reports", "block", "pytest")


def _say(msg: str) -> None:
    print(f"[zalabs ci] {msg}", flush=True)


def run_ci(out: Path, pytest_args: list[str] | None = None, shared: Path | None = None) -> int:
    from .block import DESIGN, run_block
    from .build import build_all, check_all
    from .notmet import ROOT
    from .reports import check_reports
    from .views import check_views

    def blocks() -> int:
        return max(run_block(out / "block", out, None, d) for d in (DESIGN, "gcd"))

    stages = [
        ("cells", "rebuild every cell from source (Magic devices, klayout wiring)", lambda: build_all(out)),
        ("check", "one batch: sign-off of every cell, the labs' references, every test case "
                  "(one kit DRC run, one kit LVS run, extracted simulation)", lambda: check_all(out)),
        ("views", "LEF/Liberty regenerated = committed, LEF vs GDS, one arc per cell re-simulated, OpenSTA",
         lambda: check_views(out)),
        ("reports", "docs/reports regenerated = committed (what `make` writes), docs/references = the lecture",
         lambda: check_reports(out, ROOT / "docs" / "reports", shared)),
        ("block", "ORFS: za_block (every cell) and gcd on our cells only; kit DRC, deep LVS, STA x3",
         blocks),
        ("pytest", "tests: read the check batch's and the blocks' results; damage table; bounded grades",
         lambda: subprocess.call([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--durations=12",
                                  *(pytest_args or [])], env={**os.environ, "ZALABS_OUT": str(out)})),
    ]
    assert tuple(n for n, *_ in stages) == STAGES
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
        _say(f"stage {name}: {'PASS' if rc == 0 else 'FAIL'} in {time.monotonic() - t0:.1f} s")
    total = time.monotonic() - t_all
    print("\n" + "=" * 100)
    print(f"{'stage':<9} {'result':<6} {'seconds':>8}  what")
    for name, what, rc, sec in results:
        print(f"{name:<9} {'PASS' if rc == 0 else 'FAIL':<6} {sec:8.1f}  {what[:72]}")
    print(f"{'total':<9} {'':<6} {total:8.1f}  on {len(os.sched_getaffinity(0))} cores")
    n_fail = sum(rc != 0 for *_, rc, _ in results)
    print(f"stages: {len(results) - n_fail} passed, {n_fail} failed")
    print("=" * 100)
    return 1 if n_fail else 0
