"""Lab 2: the reference and its model answers pass; a wrong cell, a cut node, a table off by more
than the tolerance and a garbage table fail (cases lab02_*); a wrong answer fails its question."""
from zalabs.extract import extract
from zalabs.labs import GradeContext, load_lab, solution_files


def test_reference_with_model_answers_passes(results):
    r = results.report("ref/lab02/za_nand2_1")
    assert r.passed, r.table()
    assert {"DLY.measured", "DLY.table", "Q.Q1", "Q.Q4"} <= {c.id for c in r.checks}


def test_table_off_by_more_than_tolerance_fails(results):
    r = results.report("case/lab02_table_off")
    assert any("25 % off" in e for e in r["DLY.table"].evidence), r.table()


def test_garbage_table_is_graded(results):
    r = results.report("case/lab02_garbage_table")
    assert not r["DLY.table"].passed and r["DLY.measured"].passed, r.table()


def test_wrong_answer_fails_that_question(ref_gds, tmp_path):
    lab = load_lab("lab02")
    sol = solution_files(lab)
    wrong = tmp_path / "answers.csv"
    rows = dict(line.split(",") for line in sol["answers"].read_text().split())
    rows["Q3"] = "T3" if rows["Q3"] == "T2" else "T2"
    wrong.write_text("\n".join(f"{q},{a}" for q, a in rows.items()) + "\n")
    spice = extract(ref_gds["za_nand2_1"], "za_nand2_1", tmp_path / "ext")
    checks = lab.extra(GradeContext(lab, lab.cell("za_nand2_1"), ref_gds["za_nand2_1"], tmp_path / "w",
                                    spice, sol["delays"], wrong))
    assert {c.id for c in checks if not c.passed} == {"Q.Q3"}, [(c.id, c.evidence) for c in checks]
