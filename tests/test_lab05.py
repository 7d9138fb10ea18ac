"""Lab 5: the reordered NAND3 and its baseline pass with the model answers; the wrong order
(named honestly or hidden behind swapped pin labels) and wrong answers fail."""
import importlib
from concurrent.futures import ThreadPoolExecutor

import pytest

from zalabs.extract import extract
from zalabs.labs import GradeContext, load_lab, solution_files

OUT, RAIL = "za_nand3_cout_1", "za_nand3_crail_1"


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab05")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


def _failed(r):
    return {c.id for c in r.failed()}


def test_reference_cells_pass_with_model_answers(results):
    reports = {k: results.report(f"ref/lab05/{n}") for k, n in (("cout", OUT), ("crail", RAIL))}
    for k, r in reports.items():
        assert r.passed, r.table()
    assert {"Q.SPEEDUP", "Q.LOAD"} <= {c.id for c in reports["cout"].checks}
    c = reports["cout"]
    assert c["ORD.critical"].value == "A"
    assert c["ORD.speedup"].value > 0


def test_wrong_order_fails(results):
    r = results.report("case/lab05_wrong_order")
    assert r["ORD.critical"].value == "C", r.table()  # the extracted stack puts C next to Y


def test_labels_claiming_order_but_wired_the_other_way_fail(results):
    r = results.report("case/lab05_labels_swapped")
    # The stack check reads the extracted transistors, not LVS: the pad named A is at VSS.
    assert r["ORD.critical"].value == "C", r.table()
    assert any("Y -> C -> B -> A -> VSS" in e for e in r["ORD.critical"].evidence)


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
        futs = {k: pool.submit(lambda c: lab.structure(c) + lab.extra(c), cout_ctx(a, k))
                for k, (a, _) in cases.items()}
        for k, (_, want) in cases.items():
            checks = futs[k].result()
            failed = {c.id for c in checks if not c.passed}
            assert failed == want, (k, [(c.id, c.value, c.evidence) for c in checks if not c.passed])
