"""Lab 6: the 8-input AND tree and its buffered version pass their lab's own checks with the
model answers; the tree handed in as the buffered cell fails STRUCT.buffer; damaged copies
(an input label swapped, a NAND4 input cut) fail LVS; a flat NAND8 + INV fails the fan-in rule.

The full grade's EXT.function (8*256+1 vectors x 3 corners) takes minutes per cell, so these
tests call the lab's checks and the kit LVS directly; `zalabs grade-references` (make) runs the
whole grade of both reference cells.
"""
import importlib
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.cases import damage
from zalabs.delay import read_answers
from zalabs.extract import extract
from zalabs.grade import lvs_checks
from zalabs.labs import GradeContext, load_lab, solution_files

TREE, BUF = "za_and8_tree_1", "za_and8_buf_1"

# The flat version the lecture warns against, written by hand: NAND8 (eight NMOS in series)
# and an inverter. Never drawn (reference.py says why); the stage graph grades it all the same.
FLAT = "\n".join(
    [".subckt flat_and8 A B C D E F G H X VDD VSS"]
    + [f"MN{i} {'y' if i == 0 else f's{i}'} {p} {'VSS' if i == 7 else f's{i + 1}'} VSS sg13_lv_nmos w=0.74u l=0.13u"
       for i, p in enumerate("ABCDEFGH")]
    + [f"MP{i} y {p} VDD VDD sg13_lv_pmos w=1.12u l=0.13u" for i, p in enumerate("ABCDEFGH")]
    + ["MN8 X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MP8 X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
       ".ends", ""])


@pytest.fixture(scope="module")
def lab():
    return load_lab("lab06")


@pytest.fixture(scope="module")
def chk(lab):
    return importlib.import_module("zalabs_lab06.checker")


@pytest.fixture(scope="module")
def sol(lab):
    return solution_files(lab)


@pytest.fixture(scope="module")
def runs(lab, chk, ref_gds, sol, tmp_path_factory):
    """The lab's own checks (structure, delays, questions) on both references and the
    tree submitted as the buffered cell; the kit LVS on two damaged copies; all in parallel."""
    base = tmp_path_factory.mktemp("lab06")
    as_buf = damage.rename_top(ref_gds[TREE], base / "tree_as_buf.gds", BUF)
    swapped = damage.swap_labels(ref_gds[TREE], base / "swapped.gds", "A", "E")
    cut = damage.remove_only_contact(ref_gds[BUF], base / "cut.gds", "F")

    def extra(gds, name, key):
        work = base / key
        spice = extract(gds, name, work / "ext")
        return lab.extra(GradeContext(lab, lab.cell(name), gds, work, spice, None, sol["answers"]))

    def lvs(gds, name, key):
        return lvs_checks(lab, lab.cell(name), gds, base / key)[0]

    def measure():
        spices = {n: extract(ref_gds[n], n, base / "m" / n) for n in (TREE, BUF)}
        return chk.measure_cells(spices, base / "m" / "delay")

    with ThreadPoolExecutor(6) as pool:
        futs = {
            "tree": pool.submit(extra, ref_gds[TREE], TREE, "tree"),
            "buf": pool.submit(extra, ref_gds[BUF], BUF, "buf"),
            "tree_as_buf": pool.submit(extra, as_buf, BUF, "tree_as_buf"),
            "lvs_swapped": pool.submit(lvs, swapped, TREE, "lvs_swapped"),
            "lvs_cut": pool.submit(lvs, cut, BUF, "lvs_cut"),
            "cut_struct": pool.submit(lambda: chk.struct_checks(extract(cut, BUF, base / "cut_ext"), BUF)),
            "measured": pool.submit(measure),
        }
        return {k: f.result() for k, f in futs.items()}


def _by_id(checks):
    return {c.id: c for c in checks}


def _failed(checks):
    return {c.id for c in checks if not c.passed}


def test_references_pass_their_checks_with_model_answers(runs):
    for k in ("tree", "buf"):
        assert not _failed(runs[k]), [(c.id, c.value, c.evidence) for c in runs[k] if not c.passed]
    assert {"STRUCT.fanin", "STRUCT.stages", "STRUCT.buffer", "DLY.measured", "DLY.bounds",
            "Q.WINS_FROM", "Q.CROSSOVER_FF"} <= set(_by_id(runs["buf"]))
    assert "STRUCT.buffer" not in _by_id(runs["tree"])


def test_stage_graph_of_the_references(runs):
    t, b = _by_id(runs["tree"]), _by_id(runs["buf"])
    assert t["STRUCT.fanin"].value == 4 and b["STRUCT.fanin"].value == 4
    assert t["STRUCT.stages"].value == 2  # NAND4 -> NOR2
    assert b["STRUCT.stages"].value == 4  # NAND4 -> NOR2 -> INV -> INV x4
    assert b["STRUCT.buffer"].value > 1


def test_tree_submitted_as_buffered_fails_buffer_rule(runs):
    r = _by_id(runs["tree_as_buf"])
    assert not r["STRUCT.buffer"].passed
    assert r["STRUCT.buffer"].value == "2-input stage"
    assert r["STRUCT.fanin"].passed  # still a legal tree
    assert not r["DLY.bounds"].passed  # the same tree measured twice: no gain at 300 fF


def test_damaged_copies_fail_lvs(runs):
    for k in ("lvs_swapped", "lvs_cut"):
        assert "LVS" in _failed(runs[k]), [(c.id, c.evidence) for c in runs[k]]
    # the cut gate contact leaves pin F driving no transistor: no path from F to X
    st = _by_id(runs["cut_struct"])["STRUCT.stages"]
    assert not st.passed and "F: no path to X" in st.evidence


def test_flat_nand8_fails_fanin(chk):
    c = _by_id(chk.struct_checks(FLAT, "flat_and8"))
    assert c["STRUCT.fanin"].value == 8 and not c["STRUCT.fanin"].passed
    assert any("series NMOS 8" in e for e in c["STRUCT.fanin"].evidence)


def test_flat_nand8_inverter_is_no_buffer(chk):
    # Its 1x inverter on X is stronger than the NAND8 pull-down (eight NMOS in series) but
    # no stronger than one of its parallel PMOS: not a buffer that isolates the fan-out.
    nl = chk.parse_netlist(FLAT, "flat_and8")
    st = chk.stages(nl.devices, nl.ports)
    c = chk.buffer_check(st, chk._names(st, nl.ports))
    assert not c.passed and c.value == 1.0


def test_wrong_answers_fail_their_checks(chk, sol, runs):
    res = runs["measured"]
    truth = read_answers(sol["answers"])
    x = float(truth["CROSSOVER_FF"])
    loads = [k.upper() for k in chk.LOADS]
    other = next(ln for ln in loads if ln != truth["WINS_FROM"])
    cases = {
        "model": ({}, set()),
        "within": ({"CROSSOVER_FF": f"{x * (1 + chk.TOL_CROSSOVER * 0.8):.1f}"}, set()),
        "off": ({"CROSSOVER_FF": f"{x * (1 + chk.TOL_CROSSOVER * 1.5):.1f}"}, {"Q.CROSSOVER_FF"}),
        "wins": ({"WINS_FROM": other}, {"Q.WINS_FROM"}),
        "missing": ({"CROSSOVER_FF": ""}, {"Q.CROSSOVER_FF"}),
    }
    for k, (change, want) in cases.items():
        given = {**truth, **change}
        assert _failed(chk.question_checks(res, given, [])) == want, k
