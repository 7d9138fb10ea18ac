"""Lab 4: the references pass with their model answers; reversed sizing and a wrong Elmore file fail."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zalabs.cells import nand
from zalabs.grade import grade
from zalabs.labs import GradeContext, load_lab, reference, solution_files

PS = "za_nand4ps_1"


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab04")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


def _reversed(dst: Path) -> Path:
    """za_nand4ps_1 with its widths reversed: the widest FET next to Y, the smallest at VSS."""
    ref = reference(load_lab("lab04"))
    nand(dst, Path("build/devices"), PS, ref.ORDER, list(reversed(ref.WIDTHS[PS])), ref.WP)
    return dst / f"{PS}.gds"


@pytest.fixture(scope="module")
def reports(ref_gds, sol, tmp_path_factory):
    base = tmp_path_factory.mktemp("lab04")
    cases = {
        "progressive": (ref_gds[PS], sol["table"], sol["answers"]),
        "uniform": (ref_gds["za_nand4_1"], sol["table"], sol["answers"]),
        "reversed": (_reversed(base / "rev"), sol["table"], sol["answers"]),
    }
    with ThreadPoolExecutor(len(cases)) as pool:
        futs = {k: pool.submit(grade, "lab04", g, work=base / k, quiet=True, table=t, answers=a)
                for k, (g, t, a) in cases.items()}
        return {k: f.result() for k, f in futs.items()}, base


def _failed(r):
    return {c.id for c in r.failed()}


def test_references_with_model_answers_pass(reports):
    r, _ = reports
    for k in ("progressive", "uniform"):
        assert r[k].passed, r[k].table()
    assert r["progressive"]["SIZE.progressive"].passed
    assert r["uniform"]["SIZE.uniform"].passed


def test_reversed_sizing_is_not_progressive(reports):
    r = reports[0]["reversed"]
    failed = _failed(r)
    assert "SIZE.progressive" in failed, r.table()
    # still a clean, working NAND4 (LVS fails too: the kit's LVS compares W with the schematic)
    assert not {"EXT.function", "DRC"} & failed, r.table()
    assert any("does not grow towards VSS" in e for e in r["SIZE.progressive"].evidence)


def test_elmore_file_with_wrong_node_capacitance_fails(reports, lab, sol, tmp_path):
    """The lab's own checks on the graded reference's extraction, with C2 of the file 30 % high."""
    base = reports[1] / "progressive"
    lines = sol["table"].read_text().splitlines()
    bad = tmp_path / "elmore.csv"
    out = []
    for line in lines:
        cell, q, v = line.split(",")
        out.append(f"{cell},{q},{float(v) * 1.3:.4g}" if (cell, q) == (PS, "C2_fF") else line)
    bad.write_text("\n".join(out) + "\n")
    spec = lab.cell(PS)
    ctx = GradeContext(lab, spec, base / f"{PS}.gds", tmp_path / "w", base / "ext" / f"{PS}.spice",
                       bad, sol["answers"])
    checks = {c.id: c for c in lab.extra(ctx)}
    assert {k for k, c in checks.items() if not c.passed} == {"ELM.table"}
    assert any(e.startswith("C2_fF") and "30 % off" in e for e in checks["ELM.table"].evidence)
