"""Lab 4: the references pass with their model answers; reversed sizing fails (case lab04_reversed);
a wrong Elmore file fails ELM.table."""
import pytest

from zalabs.extract import extract
from zalabs.labs import GradeContext, load_lab, solution_files

PS = "za_nand4ps_1"


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab04")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


def test_references_with_model_answers_pass(results):
    p, u = results.report(f"ref/lab04/{PS}"), results.report("ref/lab04/za_nand4_1")
    for r in (p, u):
        assert r.passed, r.table()
    assert p["SIZE.progressive"].passed
    assert u["SIZE.uniform"].passed


def test_reversed_sizing_is_not_progressive(results):
    r = results.report("case/lab04_reversed")
    assert any("does not grow towards VSS" in e for e in r["SIZE.progressive"].evidence), r.table()


def test_elmore_file_with_wrong_node_capacitance_fails(lab, sol, ref_gds, tmp_path):
    """The lab's own measurements on the reference, with C2 of the file 30 % high."""
    lines = sol["table"].read_text().splitlines()
    bad = tmp_path / "elmore.csv"
    out = []
    for line in lines:
        cell, q, v = line.split(",")
        out.append(f"{cell},{q},{float(v) * 1.3:.4g}" if (cell, q) == (PS, "C2_fF") else line)
    bad.write_text("\n".join(out) + "\n")
    spice = extract(ref_gds[PS], PS, tmp_path / "ext")
    ctx = GradeContext(lab, lab.cell(PS), ref_gds[PS], tmp_path / "w", spice, bad, sol["answers"])
    checks = {c.id: c for c in lab.extra(ctx)}
    assert {k for k, c in checks.items() if not c.passed} == {"ELM.table"}
    assert any(e.startswith("C2_fF") and "30 % off" in e for e in checks["ELM.table"].evidence)
