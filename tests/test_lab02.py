"""Lab 2: the reference and its model answers pass; wrong cells, tables and answers fail."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.cases import damage
from zalabs.grade import grade
from zalabs.labs import load_lab, solution_files


@pytest.fixture(scope="module")
def sol():
    return solution_files(load_lab("lab02"))


@pytest.fixture(scope="module")
def reports(ref_gds, sol, tmp_path_factory):
    base = tmp_path_factory.mktemp("lab02")
    cases = {
        "reference": (ref_gds["za_nand2_1"], sol["delays"], sol["answers"]),
        "nor2_as_nand2": (damage.rename_top(ref_gds["za_nor2_1"], base / "nor.gds", "za_nand2_1"),
                          sol["delays"], sol["answers"]),
        "series_node_open": (damage.open_series_node(ref_gds["za_nand2_1"], base / "open.gds"),
                             sol["delays"], sol["answers"]),
        "table_off": (ref_gds["za_nand2_1"], damage.scale_table(sol["delays"], base / "off.csv", 1.25, 3),
                      sol["answers"]),
        "table_within": (ref_gds["za_nand2_1"], damage.scale_table(sol["delays"], base / "in.csv", 1.05, 3),
                         sol["answers"]),
    }
    with ThreadPoolExecutor(4) as pool:
        futs = {k: pool.submit(grade, "lab02", g, work=base / k, quiet=True, table=t, answers=a)
                for k, (g, t, a) in cases.items()}
        return {k: f.result() for k, f in futs.items()}


def _failed(r):
    return {c.id for c in r.failed()}


def test_reference_with_model_answers_passes(reports):
    assert reports["reference"].passed, reports["reference"].table()


def test_nor2_submitted_as_nand2_fails(reports):
    failed = _failed(reports["nor2_as_nand2"])
    assert {"EXT.function", "LVS"} <= failed


def test_series_node_cut_fails_after_extraction(reports):
    assert "EXT.function" in _failed(reports["series_node_open"])


def test_table_off_by_more_than_tolerance_fails(reports):
    r = reports["table_off"]
    assert _failed(r) == {"DLY.table"}, r.table()
    assert any("25 % off" in e for e in r["DLY.table"].evidence)


def test_table_within_tolerance_passes(reports):
    assert reports["table_within"].passed


def test_wrong_answer_fails_that_question(ref_gds, sol, tmp_path):
    wrong = tmp_path / "answers.csv"
    rows = dict(line.split(",") for line in sol["answers"].read_text().split())
    rows["Q3"] = "T3" if rows["Q3"] == "T2" else "T2"
    wrong.write_text("\n".join(f"{q},{a}" for q, a in rows.items()) + "\n")
    r = grade("lab02", ref_gds["za_nand2_1"], work=tmp_path / "w", quiet=True, table=sol["delays"],
              answers=wrong)
    failed = _failed(r)
    assert failed == {"Q.Q3"}, r.table()
