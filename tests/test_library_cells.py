"""The basic library cells (issue 14): inverter and buffer drives, NAND/NOR/AND/OR, tie, fill and
decap. Each is signed off as the release-1 cells are (kit DRC alone and in the abutment array in
one run, kit LVS against its hand CDL, the extracted cell against its Verilog model at
typ/slow/fast, pin access, template, no kit look-alike) or, without logic, by its stated DC test
(zalabs.dccheck); damaged copies must fail the check that names the damage."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from tests.cases import damage
from zalabs import dccheck
from zalabs.catalogue import COMB, FILL, catalogue
from zalabs.checks.gdsin import pr_boundary
from zalabs.checks.pinaccess import pin_access_checks
from zalabs.checks.template import template_checks
from zalabs.grade import drc_checks_many, ext_checks
from zalabs.lookalike import lookalike_check
from zalabs.signoff import run_lvs

LIB = catalogue()
CELLS = ["za_inv_2", "za_inv_4", "za_inv_8", "za_buf_1", "za_buf_2", "za_buf_4", "za_buf_8",
         "za_nand2_2", "za_nor2_2", "za_and2_1", "za_or2_1", "za_nand3_1", "za_nor3_1",
         "za_tiehi", "za_tielo", "za_fill_1", "za_fill_2", "za_fill_4", "za_fill_8",
         "za_decap_4", "za_decap_8"]
LOGIC = [n for n in CELLS if LIB[n].kind == COMB]
NO_LOGIC = [n for n in CELLS if LIB[n].kind != COMB]


def _width(gds) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    return pr_boundary(ly.top_cell()).width() * ly.dbu


def _kit_width(name: str) -> float:
    from zalabs.tech import STD_GDS, kit_path
    ly = kdb.Layout()
    ly.read(str(kit_path(STD_GDS)))
    return pr_boundary(ly.cell(name)).width() * ly.dbu


def _lvs(gds, name, work):
    d = LIB[name]
    if d.kind == FILL:
        chk = dccheck.empty_lvs_check(gds, name, d.cdl, work)
        return chk.passed, chk.evidence
    res = run_lvs(gds, d.cdl, name, work)
    return res.matched, res.evidence


@pytest.fixture(scope="module")
def drc(ref_gds, tmp_path_factory):
    """One kit DRC run: every cell alone and in its abutment array."""
    return drc_checks_many([(ref_gds[n], n) for n in CELLS], tmp_path_factory.mktemp("lib_drc"))


@pytest.fixture(scope="module")
def lvs(ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("lib_lvs")

    def one(n):
        return n, _lvs(ref_gds[n], n, base / n)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, CELLS))


def test_every_cell_is_in_the_catalogue():
    assert set(CELLS) <= set(LIB)
    for n in CELLS:
        assert LIB[n].cdl.is_file() and LIB[n].verilog.is_file(), n


@pytest.mark.parametrize("name", CELLS)
def test_drc_alone_and_abutted(drc, name):
    for chk in drc[name]:
        assert chk.passed, (name, chk.id, chk.evidence)


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_the_hand_cdl(lvs, name):
    ok, ev = lvs[name]
    assert ok, (name, ev)


@pytest.mark.parametrize("name", LOGIC)
def test_extracted_cell_matches_its_verilog_at_three_corners(ref_gds, tmp_path, name):
    chk = ext_checks(LIB[name].spec, ref_gds[name], tmp_path, corners=("typ", "slow", "fast"))[0]
    assert chk.passed, (name, chk.evidence)


@pytest.mark.parametrize("name", CELLS)
def test_pins_template_and_no_kit_lookalike(ref_gds, name):
    d = LIB[name]
    ly = kdb.Layout()
    ly.read(str(ref_gds[name]))
    cell = ly.top_cell()
    checks = pin_access_checks(ly, cell) + template_checks(ly, cell, list(d.inputs + d.outputs)) \
        + [lookalike_check(ref_gds[name], name)]
    bad = [(c.id, c.evidence) for c in checks if not c.passed]
    assert not bad, (name, bad)


@pytest.mark.parametrize("name", CELLS)
def test_no_wider_than_the_kit_cell(ref_gds, name):
    ours, kit = _width(ref_gds[name]), _kit_width(LIB[name].kit_nearest)
    print(f"\n{name}: {ours:.2f} um, {LIB[name].kit_nearest} {kit:.2f} um")
    assert ours <= kit + 1e-6, (name, ours, kit)


@pytest.mark.parametrize("name", NO_LOGIC)
def test_dc_test_of_cells_without_logic(ref_gds, tmp_path, name):
    chk = dccheck.dc_check(LIB[name], ref_gds[name], tmp_path)
    print(f"\n{name} {chk.id}: {chk.value} (limit {chk.limit})\n  " + "\n  ".join(chk.evidence))
    assert chk.passed, (name, chk.evidence)


# ---- damaged copies: each must fail


@pytest.mark.parametrize("name", ["za_decap_4", "za_decap_8"])
def test_decap_gate_tied_to_the_wrong_rail_fails_dc(ref_gds, tmp_path, name):
    bad = damage.decap_gate_to_wrong_rail(ref_gds[name], tmp_path / f"{name}.gds")
    chk = dccheck.dc_check(LIB[name], bad, tmp_path / "dc")
    assert not chk.passed, chk.evidence
    ok, ev = _lvs(bad, name, tmp_path / "lvs")
    assert not ok, ev


@pytest.mark.parametrize("name,pin", [("za_tiehi", "L_HI"), ("za_tielo", "L_LO")])
def test_tie_output_shorted_to_the_wrong_rail_fails_dc(ref_gds, tmp_path, name, pin):
    bad = damage.tie_output_to_wrong_rail(ref_gds[name], tmp_path / f"{name}.gds", pin)
    chk = dccheck.dc_check(LIB[name], bad, tmp_path / "dc")
    assert not chk.passed, chk.evidence


@pytest.mark.parametrize("name", ["za_inv_4", "za_inv_8", "za_buf_4"])
def test_drive_finger_without_drain_contacts_fails_lvs(ref_gds, tmp_path, name):
    pin = LIB[name].outputs[0]
    bad = damage.drain_contacts_removed(ref_gds[name], tmp_path / f"{name}.gds", pin)
    ok, ev = _lvs(bad, name, tmp_path / "lvs")
    assert not ok, ev


def test_filler_with_rails_shorted_fails_lvs_and_dc(ref_gds, tmp_path):
    name = "za_fill_4"
    ly = kdb.Layout()
    ly.read(str(ref_gds[name]))
    from zalabs.tech import layer
    ly.top_cell().shapes(ly.layer(*layer("Metal1"))).insert(kdb.Box(800, 0, 1100, 3780))
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    ok, ev = _lvs(bad, name, tmp_path / "lvs")
    assert not ok, ev
    assert not dccheck.dc_check(LIB[name], bad, tmp_path / "dc").passed
