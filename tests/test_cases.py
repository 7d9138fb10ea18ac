"""Every case of tests/cases/registry.py, graded in the check batch: its report fails the checks
it must fail (and, where stated, only those), passes the ones it must pass, ends with exit 1 when
it fails, and names the reason of every failing check."""
import pytest

from tests.cases import registry

CASES = {c.id: c for c in registry.cases()}
LAB_CASES = [c for c in CASES if not c.startswith("suite_")]


@pytest.mark.parametrize("cid", LAB_CASES)
def test_lab_case(results, cid):
    case = CASES[cid]
    assert results.na(f"case/{cid}") is None, results.na(f"case/{cid}")
    r = results.report(f"case/{cid}")
    failed = {c.id for c in r.failed()}
    assert case.must_fail <= failed, r.table()
    if case.exact:
        assert failed == case.must_fail, r.table()
    for cid_ in case.must_pass:
        assert r[cid_].passed, r.table()
    assert r.exit_code() == (1 if failed else 0)
    for c in r.failed():  # a failing check always says why
        assert c.evidence and all(e.strip() for e in c.evidence), (c.id, c.evidence)


def test_no_check_ends_in_an_internal_error_on_the_references(results):
    """Internal errors (a guard caught an exception) are allowed on damaged input only."""
    for key in results.keys("ref/") + results.keys("signoff/"):
        r = results.report(key)
        bad = [c.id for c in r.checks if any("Error:" in e or "Exception" in e for e in c.evidence)]
        assert not bad, (key, bad)


def test_measurements_wait_for_a_sound_cell(results):
    """Once LVS or EXT.function fails, the lab's measurements are reported as not
    measured, with the reason, instead of being attempted on a broken netlist."""
    for cid in ("lab04_bottom_gate_cut", "lab06_buf_gate_cut", "lab02_series_node_open"):
        r = results.report(f"case/{cid}")
        dly = r["DLY.measured"]
        assert not dly.passed and dly.value == "not measured", r.table()
        assert any("LVS" in e and "EXT.function" in e for e in dly.evidence), dly.evidence


def test_wrong_geometry_is_graded_not_a_setup_error(results):
    """A 4.20 um high or missing prBoundary fails TPL.height / TPL.boundary and ABUT
    (the cell cannot be placed in a row), and everything else is still graded."""
    r = results.report("case/lab01_boundary_4p20")
    assert not r["TPL.height"].passed and not r["ABUT"].passed
    assert "4.200" in " ".join(r["ABUT"].evidence)
    assert r["DRC"].passed and r["LVS"].passed and r["EXT.function"].passed, r.table()
    r = results.report("case/lab01_no_boundary")
    assert not r["TPL.boundary"].passed and not r["ABUT"].passed
    assert r["LVS"].passed and r["EXT.function"].passed, r.table()
