"""The complex library cells (zalabs.complexgates): the same sign-off as the lab cells, their
widths against the kit's, and damaged copies each check must catch."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from zalabs import kitlef
from zalabs.catalogue import catalogue
from zalabs.checks.gdsin import gds_boundary
from zalabs.checks.pinaccess import pin_access_checks
from zalabs.checks.template import template_checks
from zalabs.grade import drc_checks_many, ext_checks
from zalabs.lookalike import lookalike_check
from zalabs.signoff import run_lvs
from zalabs.tech import dbu, layer

CELLS = sorted(n for n, d in catalogue().items() if d.source.startswith("complexgates"))


def test_the_complex_cells_are_listed():
    assert CELLS == sorted(["za_a21oi_1", "za_o21ai_1", "za_a22oi_1", "za_xor2_1", "za_xnor2_1",
                            "za_mux2_1"])


@pytest.fixture(scope="module")
def drc(ref_gds, tmp_path_factory):
    return drc_checks_many([(ref_gds[n], n) for n in CELLS], tmp_path_factory.mktemp("drc"))


@pytest.mark.parametrize("name", CELLS)
def test_drc_alone_and_abutted(drc, name):
    for chk in drc[name]:
        assert chk.passed, (chk.id, chk.evidence)


@pytest.mark.parametrize("name", CELLS)
def test_lvs_against_hand_cdl(ref_gds, name, tmp_path):
    res = run_lvs(ref_gds[name], catalogue()[name].cdl, name, tmp_path / "lvs")
    assert res.matched, res.evidence


@pytest.mark.parametrize("name", CELLS)
def test_extracted_function_three_corners(ref_gds, name, tmp_path):
    for chk in ext_checks(catalogue()[name].spec, ref_gds[name], tmp_path):
        assert chk.passed, chk.evidence


@pytest.mark.parametrize("name", CELLS)
def test_template_pin_access_and_no_lookalike(ref_gds, name):
    ly = kdb.Layout()
    ly.read(str(ref_gds[name]))
    cell = ly.cell(name)
    for chk in template_checks(ly, cell) + pin_access_checks(ly, cell):
        assert chk.passed, (chk.id, chk.evidence)
    chk = lookalike_check(ref_gds[name], name)
    assert chk.passed, chk.evidence


@pytest.mark.parametrize("name", CELLS)
def test_no_wider_than_the_kit(ref_gds, name):
    ours = gds_boundary(ref_gds[name], name).width()
    kit, _ = kitlef.macro_size(catalogue()[name].kit_nearest)
    assert ours <= kit + 1e-6, (name, ours, kit)


# ---------------------------------------------------------------- damaged copies

def _edit(src: Path, dst: Path, fn) -> Path:
    ly = kdb.Layout()
    ly.read(str(src))
    fn(ly, ly.top_cell())
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _swap_labels(a: str, b: str):
    def fn(ly, cell):
        texts = [s for s in cell.shapes(ly.layer(*layer("Metal1.text"))).each() if s.is_text()]
        ta = next(s for s in texts if s.text.string == a)
        tb = next(s for s in texts if s.text.string == b)
        pa, pb = ta.text.trans, tb.text.trans
        ta.text = kdb.Text(a, pb)
        tb.text = kdb.Text(b, pa)
    return fn


def _cut_metal1(x0: float, y0: float, x1: float, y1: float):
    """A slot through every Metal1 (and pin) shape in the box; asserts it cut something."""
    def fn(ly, cell):
        slot = kdb.Region(kdb.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))
        for name in ("Metal1", "Metal1.pin"):
            shapes = cell.shapes(ly.layer(*layer(name)))
            reg = kdb.Region(shapes)
            if name == "Metal1":
                assert not (reg & slot).is_empty(), "the slot misses Metal1"
            shapes.clear()
            shapes.insert(reg - slot)
    return fn


def _drop_contacts(x0: float, y0: float, x1: float, y1: float):
    def fn(ly, cell):
        shapes = cell.shapes(ly.layer(*layer("Cont")))
        box = kdb.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))
        hits = [s for s in shapes.each() if box.contains(s.bbox().center())]
        assert hits, "no contact in the box"
        for s in hits:
            shapes.erase(s)
    return fn


def _lvs(gds: Path, name: str, work: Path) -> bool:
    return run_lvs(gds, catalogue()[name].cdl, name, work).matched


def _ext(gds: Path, name: str, work: Path) -> bool:
    return ext_checks(catalogue()[name].spec, gds, work, corners=("typ",))[0].passed


def test_damaged_copies_are_caught(ref_gds, tmp_path):
    """Each damage named with the check that must catch it; a damage the checks miss fails."""
    g = ref_gds
    cases = {
        # S and A0 swapped: a different function, LVS and the simulation both see it.
        "mux2 S<->A0": ("za_mux2_1", _swap_labels("S", "A0"), {"LVS": False, "EXT": False}),
        # A and B swapped on the XOR: the function is symmetric (simulation passes), but the
        # series stacks now have B at the output: only LVS sees it.
        "xor2 A<->B": ("za_xor2_1", _swap_labels("A", "B"), {"LVS": False, "EXT": True}),
        # The contacts of the a21oi's PMOS column 0 (x1, the node between B1 and A1 || A2) gone.
        "a21oi PMOS stack column open": ("za_a21oi_1", _drop_contacts(0.2, 2.2, 0.4, 3.3),
                                         {"LVS": False}),
        # The a22oi's PL lane (x1 from column 2 to column 4 over the Y column) cut over Y.
        "a22oi x1 lane cut": ("za_a22oi_1", _cut_metal1(1.78, 3.1, 1.88, 3.4), {"LVS": False}),
        # The xnor's NL lane (s1, under the OAI21's VSS column) cut: Y floats for A=0, B=1.
        "xnor2 s1 lane cut": ("za_xnor2_1", _cut_metal1(2.29, 0.9, 2.39, 1.2),
                              {"LVS": False, "EXT": False}),
        # The xor's nr riser cut at the left edge: the NOR2 pull-up no longer reaches nr.
        "xor2 nr riser cut": ("za_xor2_1", _cut_metal1(0.1, 1.6, 0.4, 1.7),
                              {"LVS": False, "EXT": False}),
    }

    def run(item):
        label, (name, fn, want) = item
        work = tmp_path / label.replace(" ", "_").replace("<->", "_")
        bad = _edit(g[name], work / f"{name}.gds", fn)
        got = {}
        if "LVS" in want:
            got["LVS"] = _lvs(bad, name, work / "lvs")
        if "EXT" in want:
            got["EXT"] = _ext(bad, name, work / "ext")
        return label, got, want

    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(run, cases.items()))
    wrong = {label: (got, want) for label, got, want in results if got != want}
    assert not wrong, wrong
