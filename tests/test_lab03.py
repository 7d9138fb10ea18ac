"""Lab 3: both sizing schemes pass with the model answers; a cell with D and A swapped, a pull-up
sized the wrong way round for its declared scheme, a cell declaring the other scheme and wrong
answers fail."""
import importlib

import pytest

from zalabs.extract import extract
from zalabs.labs import GradeContext, load_lab, solution_files

SPF, WPF = "za_aoi_spf_1", "za_aoi_wpf_1"


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab03")


@pytest.fixture(scope="module")
def chk(lab):
    return importlib.import_module("zalabs_lab03.checker")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


def _failed(r):
    return {c.id for c in r.failed()}


def test_transitions_are_every_toggling_single_input_edge(chk):
    ts = chk.TRANSITIONS
    assert len(ts) == len({t.id for t in ts}) == 20
    for t in ts:
        pin = t.switching[0]
        before = chk.logic({**t.held, pin: int(not t.input_rise)})
        after = chk.logic({**t.held, pin: int(t.input_rise)})
        assert before != after and after == int(chk.y_rises(t))


def test_classify_within_the_grid(chk):
    assert chk.classify({"D": 0.56, "A": 0.56, "B": 1.12, "C": 1.12}) == "SPF"
    assert chk.classify({"D": 0.84, "A": 0.42, "B": 0.84, "C": 0.84}) == "WPF"
    assert chk.classify({"D": 0.85, "A": 0.425, "B": 0.855, "C": 0.845}) == "WPF"
    assert chk.classify({"D": 0.84, "A": 0.43, "B": 0.84, "C": 0.84}) == "neither"
    assert chk.classify({"D": 1.12, "A": 0.56, "B": 0.56, "C": 0.56}) == "neither"


def test_references_pass_with_model_answers(results):
    reports = {k: results.report(f"ref/lab03/{n}") for k, n in (("spf", SPF), ("wpf", WPF))}
    for k, r in reports.items():
        assert r.passed, r.table()
        assert {"SIZE.scheme", "SIZE.pdn", "DLY.measured", "DLY.bounds", "AREA.cell", "AREA.gate",
                "Q.AREA", "Q.BEST", "Q.WORST", "Q.SPREAD"} <= {c.id for c in r.checks}
    assert reports["spf"]["SIZE.scheme"].value == "SPF"
    assert reports["wpf"]["SIZE.scheme"].value == "WPF"
    assert reports["spf"]["DLY.bounds"].value == 1.0  # the reference against itself


def test_d_and_a_swapped_fails(results):
    r = results.report("case/lab03_swap_DA")
    assert {"LVS", "EXT.function", "SIZE.scheme", "SIZE.pdn"} <= _failed(r), r.table()
    # The widths still read as SPF: the position check, not the ratio, catches the swap.
    assert any("the D position is gated by A" in e for e in r["SIZE.scheme"].evidence)


def test_pull_up_sized_the_wrong_way_round_fails(results):
    r = results.report("case/lab03_reversed")
    failed = _failed(r)
    assert "SIZE.scheme" in failed, r.table()
    assert r["SIZE.scheme"].value == "neither"
    assert "EXT.function" not in failed  # still the right function


def test_other_scheme_than_declared_fails(results):
    r = results.report("case/lab03_spf_as_wpf")
    assert "SIZE.scheme" in _failed(r), r.table()
    assert r["SIZE.scheme"].value == "SPF" and r["SIZE.scheme"].limit == "WPF"


def test_wrong_answer_fails_its_question(lab, ref_gds, sol, tmp_path):
    # Extracted only (no LVS): the sizing is read from Magic's netlist.
    spice = extract(ref_gds[WPF], WPF, tmp_path / "ext")
    rows = dict(line.split(",", 1) for line in sol["answers"].read_text().split()[1:])
    rows["SPREAD"] = "SPF" if rows["SPREAD"] == "WPF" else "WPF"
    wrong = tmp_path / "answers.csv"
    wrong.write_text("question,answer\n" + "\n".join(f"{q},{a}" for q, a in rows.items()) + "\n")
    checks = lab.extra(GradeContext(lab, lab.cell(WPF), ref_gds[WPF], tmp_path / "w", spice, None, wrong))
    assert {c.id for c in checks if not c.passed} == {"Q.SPREAD"}, [(c.id, c.value, c.evidence)
                                                                  for c in checks if not c.passed]
