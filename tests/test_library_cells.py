"""The basic library cells: inverter and buffer drives, NAND/NOR/AND/OR (with an inverted input,
NOR3 and NOR4 of drive 2), tie, fill and decap. Each is signed off as every cell is (read from the check batch: kit DRC alone and in the
abutment array, kit LVS against its hand CDL, the extracted cell against its Verilog model at
typ/slow/fast, pin access, template, no kit look-alike) or, without logic, by its stated DC test
(zalabs.dccheck); damaged copies (cases lib_* of tests/cases/registry.py) fail the check that
names the damage; no cell is wider than its kit cell."""
import klayout.db as kdb
import pytest

from zalabs.catalogue import COMB, catalogue
from zalabs.checks.gdsin import pr_boundary

LIB = catalogue()
CELLS = ["za_inv_2", "za_inv_4", "za_inv_8", "za_buf_1", "za_buf_2", "za_buf_4", "za_buf_8",
         "za_nand2_2", "za_nor2_2", "za_and2_1", "za_or2_1", "za_nand3_1", "za_nor3_1",
         "za_nand2b_1", "za_nand2b_2", "za_nor2b_1", "za_nor2b_2", "za_nand3b_1", "za_nor4_1",
         "za_nor3_2", "za_nor4_2",
         "za_tiehi", "za_tielo", "za_fill_1", "za_fill_2", "za_fill_4", "za_fill_8",
         "za_decap_4", "za_decap_8"]


def _width(gds) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    return pr_boundary(ly.top_cell()).width() * ly.dbu


def _kit_width(name: str) -> float:
    from zalabs.tech import STD_GDS, kit_path
    ly = kdb.Layout()
    ly.read(str(kit_path(STD_GDS)))
    return pr_boundary(ly.cell(name)).width() * ly.dbu


def test_every_cell_is_in_the_catalogue():
    assert set(CELLS) <= set(LIB)
    for n in CELLS:
        assert LIB[n].cdl.is_file() and LIB[n].verilog.is_file(), n


@pytest.mark.parametrize("name", CELLS)
def test_signoff(results, name):
    r = results.report(f"signoff/{name}")
    assert r.passed, r.table()
    ids = {c.id for c in r.checks}
    assert {"DRC", "ABUT", "LVS", "PIN.access", "TPL.height", "KIT.lookalike"} <= ids
    # logic cells are simulated against their model; cells without logic get their DC test
    assert ("EXT.function" in ids) == (LIB[name].kind == COMB)
    assert any(i.startswith("DC.") for i in ids) != (LIB[name].kind == COMB)


@pytest.mark.parametrize("name", CELLS)
def test_no_wider_than_the_kit_cell(ref_gds, name):
    ours, kit = _width(ref_gds[name]), _kit_width(LIB[name].kit_nearest)
    assert ours <= kit + 1e-6, (name, ours, kit)


def test_dc_decks_run_in_a_simulator_slot(tmp_path, monkeypatch):
    """dccheck's ngspice runs take a simulator slot like every other ngspice run (one per core)."""
    import contextlib
    import subprocess

    from zalabs import dccheck, procs
    held = []

    @contextlib.contextmanager
    def slot():
        held.append(True)
        try:
            yield
        finally:
            held.pop()

    def run(cmd, **kw):
        assert held, f"{cmd} started outside a simulator slot"
        return subprocess.CompletedProcess(cmd, 0, "ileak = 1.5e-12\n", "")
    monkeypatch.setattr(procs, "slot", slot)
    monkeypatch.setattr(procs, "run", run)
    out = dccheck._run(["* deck", ".end"], tmp_path, "supply")
    assert dccheck._value(out, "ileak") == 1.5e-12 and not held
