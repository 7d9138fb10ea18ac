"""Lab 5: the reordered NAND3 and its baseline pass with the model answers; the wrong order
(named honestly or hidden behind swapped pin labels) and wrong answers fail."""
import importlib
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.cases import damage
from zalabs.extract import extract
from zalabs.grade import grade
from zalabs.labs import GradeContext, load_lab, solution_files

OUT, RAIL = "za_nand3_cout_1", "za_nand3_crail_1"


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab05")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


@pytest.fixture(scope="module")
def reports(ref_gds, sol, tmp_path_factory):
    base = tmp_path_factory.mktemp("lab05")
    cases = {
        "cout": ref_gds[OUT],
        "crail": ref_gds[RAIL],
        # The baseline handed in as the reordered cell: A is next to VSS.
        "wrong_order": damage.rename_top(ref_gds[RAIL], base / "wrong.gds", OUT),
        # Labels A and C swapped: the pad named A drives the NMOS next to VSS.
        "labels_swapped": damage.swap_labels(ref_gds[OUT], base / "swapped.gds", "A", "C"),
    }
    with ThreadPoolExecutor(4) as pool:
        futs = {k: pool.submit(grade, "lab05", g, work=base / k, quiet=True, answers=sol["answers"])
                for k, g in cases.items()}
        return {k: f.result() for k, f in futs.items()}


def _failed(r):
    return {c.id for c in r.failed()}


def test_reference_cells_pass_with_model_answers(reports):
    for k in ("cout", "crail"):
        assert reports[k].passed, reports[k].table()
    assert {"Q.SPEEDUP", "Q.LOAD"} <= {c.id for c in reports["cout"].checks}


def test_reordered_cell_measured_faster(reports):
    c = reports["cout"]
    assert c["ORD.critical"].value == "A"
    assert c["ORD.speedup"].value > 0


def test_wrong_order_fails(reports):
    r = reports["wrong_order"]
    assert {"LVS", "ORD.critical", "ORD.speedup"} <= _failed(r), r.table()
    assert r["ORD.critical"].value == "C"  # the extracted stack puts C next to Y
    assert r["ORD.speedup"].value == 0  # the same layout measured twice


def test_labels_claiming_order_but_wired_the_other_way_fail(reports):
    r = reports["labels_swapped"]
    failed = _failed(r)
    assert {"LVS", "ORD.critical", "ORD.speedup"} <= failed, r.table()
    # The stack check reads the extracted transistors, not LVS: the pad named A is at VSS.
    assert r["ORD.critical"].value == "C"
    assert any("Y -> C -> B -> A -> VSS" in e for e in r["ORD.critical"].evidence)
    assert "EXT.function" not in failed  # still a working NAND3


@pytest.fixture(scope="module")
def cout_ctx(lab, ref_gds, tmp_path_factory):
    """The reference cout extracted once, for the answer-only cases (no DRC/LVS needed)."""
    work = tmp_path_factory.mktemp("lab05_answers")
    spice = extract(ref_gds[OUT], OUT, work / "ext")

    def make(answers, name):
        return GradeContext(lab, lab.cell(OUT), ref_gds[OUT], work / name, spice, None, answers)
    return make


def _edit(src, dst, **changes):
    rows = dict(line.split(",", 1) for line in src.read_text().split()[1:])
    rows.update(changes)
    dst.write_text("question,answer\n" + "\n".join(f"{q},{a}" for q, a in rows.items()) + "\n")
    return dst


def test_wrong_answers_fail_their_checks(lab, sol, cout_ctx, tmp_path):
    chk = importlib.import_module("zalabs_lab05.checker")
    truth = dict(line.split(",", 1) for line in sol["answers"].read_text().split()[1:])
    key = chk.speedup_key("typ", "23.4f")
    off = f"{float(truth[key]) + chk.TOLERANCE_PTS + 1:.1f}"
    within = f"{float(truth[key]) + chk.TOLERANCE_PTS - 0.5:.1f}"
    cases = {
        "speedup_off": (_edit(sol["answers"], tmp_path / "off.csv", **{key: off}), {"Q.SPEEDUP"}),
        "speedup_within": (_edit(sol["answers"], tmp_path / "in.csv", **{key: within}), set()),
        "critical_c": (_edit(sol["answers"], tmp_path / "c.csv", CRITICAL="C"), {"ORD.critical", "Q.CRITICAL"}),
        "load_wrong": (_edit(sol["answers"], tmp_path / "load.csv",
                             LOAD="HEAVY" if truth["LOAD"] == "LIGHT" else "LIGHT"), {"Q.LOAD"}),
    }
    with ThreadPoolExecutor(4) as pool:
        futs = {k: pool.submit(lab.extra, cout_ctx(a, k)) for k, (a, _) in cases.items()}
        for k, (_, want) in cases.items():
            checks = futs[k].result()
            failed = {c.id for c in checks if not c.passed}
            assert failed == want, (k, [(c.id, c.value, c.evidence) for c in checks if not c.passed])
