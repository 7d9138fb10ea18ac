"""Lab 7: the two-flop synchroniser passes its lab's checks and the library sign-off with its
figures (latency, the light node between the stages, tau and T_W at typ and slow, the MTBF); each
must-fail case fails with the check that names its fault: only one flop, the second stage on the
falling edge, D and CLK swapped (the measurements then wait for a sound cell), and the library's
latch widths in the first stage (a sound cell whose tau and MTBF miss the stated targets).
"""
import importlib
import math
from pathlib import Path

import pytest

from zalabs.catalogue import SEQ, cell
from zalabs.labs import load_lab
from zalabs.metastab import MetaResult
from zalabs.syncbench import PROBE, StageFigures, cut_netlist, log10_mtbf_years

CELL = "za_sync2_1"
MEASURED = ("SYNC.node", "SYNC.tau.typ", "SYNC.tau.slow", "SYNC.mtbf", "Q.TAU")


@pytest.fixture(scope="module")
def chk():
    load_lab("lab07")
    return importlib.import_module("zalabs_lab07.checker")


# ---------------------------------------------------------------- the check batch's reports

def test_reference_passes_with_model_answers(results, chk):
    r = results.report(f"ref/lab07/{CELL}")
    assert r.passed, r.table()
    ids = {c.id for c in r.checks}
    assert {"LVS", "EXT.function", "PIN.access", "DRC", "ABUT", "SYNC.latency", *MEASURED} <= ids
    assert r["SYNC.latency"].value == "2 rising edges"
    assert sum("rising 2 edge" in e for e in r["SYNC.latency"].evidence) == 4  # typ/slow x D rise/fall
    tau = {c: r[f"SYNC.tau.{c}"].value for c in chk.CORNERS}
    # a real resolution time constant, slower at the slow corner, within the stated targets
    assert 20 < tau["typ"] < tau["slow"] < 2.5 * tau["typ"], tau
    assert all(tau[c] <= chk.TAU_MAX[c] * 1e12 for c in chk.CORNERS)
    assert 0 < r["SYNC.node"].value <= chk.NODE_CAP_MAX * 1e15
    assert "found through the kit LVS" in " ".join(r["SYNC.node"].evidence)
    # MTBF: the worse corner is slow, and the figure follows from its own evidence
    assert r["SYNC.mtbf"].value >= math.log10(chk.MTBF_MIN_YEARS)
    assert any(e.startswith("slow: MTBF") for e in r["SYNC.mtbf"].evidence)


def test_library_signoff(results):
    r = results.report(f"signoff/{CELL}")
    assert r.passed, r.table()
    assert {"DRC", "ABUT", "LVS", "EXT.function", "PIN.access", "KIT.lookalike"} <= {c.id for c in r.checks}
    assert "3 corners" in r["EXT.function"].evidence[0]


@pytest.mark.parametrize("case,edge", [
    ("lab07_one_flop", "rising 1"),       # Q from the first stage: one edge early
    ("lab07_opposite_edges", "falling 1"),  # the second stage half a period early
    ("lab07_clk_d_swapped", None),
])
def test_must_fail_cases(results, chk, case, edge):
    r = results.report(f"case/{case}")
    assert not r.passed
    for cid in ("LVS", "EXT.function", "SYNC.latency"):
        assert not r[cid].passed, (case, cid, r.table())
    if edge:
        assert r["SYNC.latency"].value == edge, r["SYNC.latency"].evidence
    assert r["SYNC.latency"].value != "2 rising edges"
    for cid in MEASURED:
        assert r[cid].value == "not measured" and "LVS" in r[cid].evidence[0], (case, cid, r[cid].evidence)


def test_library_widths_miss_the_targets(results, chk):
    """The first stage with za_dff_1's latch widths: LVS (against its own schematic), the function,
    the latency and the node pass; tau and the MTBF miss their targets, and tau is larger than the
    reference's at both corners."""
    r = results.report("case/lab07_library_widths")
    ref = results.report(f"ref/lab07/{CELL}")
    for cid in ("LVS", "EXT.function", "SYNC.latency", "SYNC.node", "DRC"):
        assert r[cid].passed, (cid, r.table())
    for c in chk.CORNERS:
        t = r[f"SYNC.tau.{c}"]
        assert not t.passed and t.value > chk.TAU_MAX[c] * 1e12 > ref[f"SYNC.tau.{c}"].value
    assert not r["SYNC.mtbf"].passed and r["SYNC.mtbf"].value < ref["SYNC.mtbf"].value - 1


# ---------------------------------------------------------------- the cell and its benches

def test_catalogue_entry():
    d = cell(CELL)
    assert d.kind == SEQ and d.clock == "CLK" and d.inputs == ("CLK", "D") and d.outputs == ("Q",)
    assert d.latency == 2 and d.dont_use
    assert d.cdl.is_file() and d.verilog.is_file()
    assert ".SUBCKT za_sync2_1 CLK D Q VDD VSS" in d.cdl.read_text()


def test_generator_netlist_matches_the_schematic_devices():
    """The generator's netlist and the hand-written schematic hold the same devices (kind, W);
    LVS checks the connections on the built cell."""
    from zalabs.syncs import sync2_netlist
    net = sync2_netlist()
    gen = sorted((f.kind, round(f.w, 3)) for f in net.fets)
    hand = []
    for line in cell(CELL).cdl.read_text().splitlines():
        if line.startswith("M"):
            tok = line.split()
            w = tok[7].split("=")[1]
            hand.append(("n" if tok[5].endswith("nmos") else "p",
                         round(float(w[:-1]) * (1e-3 if w.endswith("n") else 1.0), 3)))
    assert gen == sorted(hand)
    assert sum(1 for f in net.fets if f.g == "Q1") == 4  # stage 1's slave feedback, stage 2's input


def test_mtbf_formula():
    # MTBF = exp(t_r / tau) / (T_W f_c f_d): t_r = 10 tau, T_W 10 ps, 100 MHz x 10 MHz
    y = log10_mtbf_years(1e-9, 1e-10, 1e-11, 1e8, 1e7)
    want = math.exp(10) / (1e-11 * 1e15) / (365.25 * 86400)
    assert math.isclose(10 ** y, want, rel_tol=1e-9)


def test_cut_netlist_moves_only_the_drivers(tmp_path):
    src = tmp_path / "a.spice"
    src.write_text(f".subckt c CLK D Q VDD VSS {PROBE}\n"
                   f"X0 {PROBE} s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                   f"X1 m2 {PROBE} x21 VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                   f"C0 {PROBE} VSS 1f\n.ends\n")
    text = cut_netlist(src, "c", PROBE, tmp_path / "b.spice").read_text()
    assert f"X0 {PROBE}_drv s1 VSS" in text and f"X1 m2 {PROBE} x21" in text
    assert f"C0 {PROBE} VSS 1f" in text and "R_za_tie D VSS 1G" in text


def _fig(corner, tau_ps):
    m = MetaResult("x", corner, 1, 0.0, 250e-12, [], tau_ps * 1e-12, 1e-9, (1e-15, 1e-13), 6, 1.0)
    return StageFigures(corner, m, {1: 250e-12, 0: 240e-12}, {1: 120e-12, 0: 200e-12})


def test_questions_and_mtbf_check(chk, tmp_path):
    figs = {"typ": _fig("typ", 57.0), "slow": _fig("slow", 107.0)}
    f = tmp_path / "answers.csv"
    f.write_text("question,answer\nTAU_TYP_PS,55\nTAU_SLOW_PS,108.5\n")
    assert [c.passed for c in chk.question_checks(figs, f)] == [True]
    f.write_text("question,answer\nTAU_TYP_PS,70\nTAU_SLOW_PS,108.5\n")
    (q,) = chk.question_checks(figs, f)
    assert not q.passed and "TAU_TYP_PS" in q.evidence[0]
    (q,) = chk.question_checks(figs, None)
    assert not q.passed
    # the budget is the worse edge's CLK->Q1 + setup2 (fall: 240 + 200 ps)
    assert math.isclose(figs["slow"].budget, 440e-12)
    checks = {c.id: c for c in chk.stage_checks(figs)}
    assert checks["SYNC.tau.typ"].passed and checks["SYNC.tau.slow"].passed
    assert checks["SYNC.mtbf"].value == round(figs["slow"].log10_mtbf, 2)


# ---------------------------------------------------------------- a class

def test_class_plan_takes_the_cells_schematic(tmp_path):
    from zalabs.classgrade import read_scheme
    scheme = read_scheme(load_lab("lab07"))
    assert {(f.name, f.role, f.required) for f in scheme.files} == {
        ("za_sync2_1.gds", "cell", True), ("za_sync2_1.cdl", "schematic", False), ("answers.csv", "answers", True)}
    assert scheme.max_points(CELL) == 100
    assert scheme.points[CELL]["SYNC"] == 40


def test_task_states_the_checkers_targets(chk):
    text = (Path(chk.__file__).parent / "TASK.md").read_text()
    for c in chk.CORNERS:
        assert f"<= {chk.TAU_MAX[c] * 1e12:.0f} ps ({c})" in text
    assert f"<= {chk.NODE_CAP_MAX * 1e15:.1f} fF" in text and ">= 1000 years" in text


def test_latency_bench_on_a_cell_without_d_is_a_failing_check(chk, tmp_path):
    """A cell whose data pin is missing gets a failing SYNC.latency with the reason, not a
    traceback (the bench cannot drive it)."""
    from types import SimpleNamespace
    sp = tmp_path / "x.spice"
    sp.write_text(f".subckt {CELL} CLK A Q VDD VSS\nX0 Q A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    ctx = SimpleNamespace(spice=sp, work=tmp_path / "w", spec=SimpleNamespace(name=CELL))
    (c,) = chk.structure(ctx)
    assert c.id == "SYNC.latency" and not c.passed and c.value == "not measured"
    assert "could not run" in c.evidence[0]
