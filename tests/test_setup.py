"""A machine without the kit or the tools: `make`, `zalabs grade` and `zalabs grade-class` stop at
once with exit 2 and one line naming what is missing. The wrong kit is the made-up name `nokit`.
Every run here works in a folder of its own (a copy of the Makefile), never in the checkout."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from tests.cases.checkout import make_env, with_venv
from zalabs.notmet import ROOT


def _wrong_kit(tmp_path: Path) -> Path:
    root = tmp_path / "pdk"
    (root / "nokit" / "libs.tech").mkdir(parents=True)
    return root


def _copy_of_makefile(tmp_path: Path) -> Path:
    work = tmp_path / "checkout"
    work.mkdir()
    for f in ("Makefile", "pyproject.toml", "requirements.txt"):
        shutil.copy2(ROOT / f, work / f)
    return with_venv(work)


def _lines(r: subprocess.CompletedProcess) -> list[str]:
    return [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]


def test_make_stops_on_a_kit_folder_without_the_kit(tmp_path):
    work = _copy_of_makefile(tmp_path)
    root = _wrong_kit(tmp_path)
    for goal in ([], ["test"], ["cells"]):
        r = subprocess.run(["make", *goal], cwd=work, capture_output=True, text=True,
                           env=make_env(PDK_ROOT=str(root)))
        assert r.returncode == 2, r.stdout + r.stderr
        lines = _lines(r)
        assert len(lines) == 1 and f"PDK_ROOT={root} holds no ihp-sg13g2 kit" in lines[0], lines
    assert sorted(p.name for p in work.iterdir()) == [".venv", "Makefile", "pyproject.toml", "requirements.txt"]


def test_make_stops_without_pdk_root(tmp_path):
    work = _copy_of_makefile(tmp_path)
    env = make_env()
    env.pop("PDK_ROOT", None)
    r = subprocess.run(["make"], cwd=work, capture_output=True, text=True, env=env)
    assert r.returncode == 2
    lines = _lines(r)
    assert len(lines) == 1 and "PDK_ROOT is not set" in lines[0], lines


def test_make_setup_names_each_missing_tool(tmp_path):
    """The tools of the machine image are checked, one line each: here PATH holds none of them."""
    work = _copy_of_makefile(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    r = subprocess.run([shutil.which("make"), "-s", "setup"], cwd=work, capture_output=True, text=True,
                       env=make_env(PATH=str(empty), FLOW_HOME=str(tmp_path / "noflow")))
    assert r.returncode == 2, r.stdout + r.stderr
    lines = _lines(r)
    for t in ("magic", "netgen", "klayout", "ngspice", "iverilog", "vvp", "yosys", "openroad", "sta", "git"):
        assert f"missing tool: {t} (on PATH from the machine image)" in lines, lines
    assert any(ln.startswith(f"FLOW_HOME={tmp_path / 'noflow'} holds no") for ln in lines), lines
    ours = [ln for ln in lines if not ln.startswith("make: ***")]  # make's own trailer aside
    assert len(ours) == 11, lines  # ten tools and FLOW_HOME; PYTHON_EXE is the machine's


def test_grade_and_grade_class_stop_on_a_kit_folder_without_the_kit(tmp_path):
    root = _wrong_kit(tmp_path)
    gds = tmp_path / "za_inv_1.gds"
    gds.write_bytes(b"")
    (tmp_path / "submissions" / "s1").mkdir(parents=True)
    env = {**os.environ, "PDK_ROOT": str(root)}
    for args in (["grade", "lab01", str(gds)],
                 ["grade-class", "lab01", str(tmp_path / "submissions"), "--out", str(tmp_path / "res")]):
        r = subprocess.run([sys.executable, "-m", "zalabs.cli", *args], cwd=tmp_path, capture_output=True,
                           text=True, env=env)
        assert r.returncode == 2, r.stdout + r.stderr
        lines = _lines(r)
        assert len(lines) == 1 and f"PDK_ROOT={root} has no ihp-sg13g2 kit" in lines[0], lines
        assert "Traceback" not in r.stderr
    assert not (tmp_path / "res").exists()


def test_make_test_runs_every_step_of_make():
    """Each prerequisite of the Makefile's `all` is run by a stage of `make test` (zalabs.ci)."""
    import re
    from zalabs.ci import MAKE_STEPS, STAGES
    steps = re.search(r"^all:(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert steps and set(steps) == set(MAKE_STEPS), (steps, MAKE_STEPS)
    assert all(stage in STAGES or stage.startswith("(the Makefile") for stage in MAKE_STEPS.values())
    assert "setup" in re.search(r"^test:(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
