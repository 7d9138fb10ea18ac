"""Lab 6: the 8-input AND tree and its buffered version pass their lab's checks with the model
answers; the tree handed in as the buffered cell fails STRUCT.buffer; damaged copies (an input
label swapped, a NAND4 input cut) fail (cases lab06_*); a flat NAND8 + INV fails the fan-in rule;
the crossover questions are graded from the sweep.
"""
import importlib

import pytest

from zalabs.labs import load_lab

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


def _by_id(checks):
    return {c.id: c for c in checks}


def _failed(checks):
    return {c.id for c in checks if not c.passed}


def test_references_pass_their_checks_with_model_answers(results):
    tree, buf = results.report(f"ref/lab06/{TREE}"), results.report(f"ref/lab06/{BUF}")
    for r in (tree, buf):
        assert r.passed, r.table()
    assert {"STRUCT.fanin", "STRUCT.stages", "STRUCT.buffer", "DLY.measured", "DLY.bounds",
            "Q.WINS_FROM", "Q.CROSSOVER_FF"} <= {c.id for c in buf.checks}
    assert "STRUCT.buffer" not in {c.id for c in tree.checks}


def test_stage_graph_of_the_references(results):
    t, b = results.report(f"ref/lab06/{TREE}"), results.report(f"ref/lab06/{BUF}")
    assert t["STRUCT.fanin"].value == 4 and b["STRUCT.fanin"].value == 4
    assert t["STRUCT.stages"].value == 2  # NAND4 -> NOR2
    assert b["STRUCT.stages"].value == 4  # NAND4 -> NOR2 -> INV -> INV x4
    assert b["STRUCT.buffer"].value > 1


def test_tree_submitted_as_buffered_fails_buffer_rule(results):
    r = results.report("case/lab06_tree_as_buf")
    assert not r["STRUCT.buffer"].passed
    assert r["STRUCT.buffer"].value == "2-input stage"
    assert r["STRUCT.fanin"].passed  # still a legal tree


def test_cut_gate_contact_leaves_an_input_without_path(results):
    # the cut gate contact leaves pin F driving no transistor: no path from F to X
    st = results.report("case/lab06_buf_gate_cut")["STRUCT.stages"]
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


class _R:
    """A measured delay as measure_cells returns it."""
    def __init__(self, delay):
        self.delay, self.ok = delay, True


def _sweep(chk, tree_ps, buf_ps):
    """measure_cells' result for two worst-input delay sweeps (ps per load of chk.LOADS)."""
    res = {}
    for cell, ps in ((TREE, tree_ps), (BUF, buf_ps)):
        for ln, d in zip(chk.LOADS, ps):
            res[(cell, "A", True, "typ", ln)] = _R(d * 1e-12)
    return res


def test_crossover_from_a_sweep(chk):
    # buf - tree: +100, +60, -10 ... -> wins from the third load, crossover between 10 and 30 fF
    res = _sweep(chk, [200, 260, 380, 800, 1900], [300, 320, 370, 420, 560])
    wins, x = chk.crossover(res)
    assert wins == "30f"
    assert x == pytest.approx(10e-15 + 20e-15 * 60 / 70)
    assert chk.crossover(_sweep(chk, [1] * 5, [2] * 5)) == (None, None)


def test_wrong_answers_fail_their_checks(chk):
    res = _sweep(chk, [200, 260, 380, 800, 1900], [300, 320, 370, 420, 560])
    truth = chk._truth(res)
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
