"""Lab 1 checker: the references pass; each damaged copy fails the check that names it (cases
lab01_* of tests/cases/registry.py, graded in the check batch); the command line's exit codes."""
import pytest

from zalabs.cli import main

REFS = ["za_inv_1", "za_nand2_1", "za_nor2_1"]


@pytest.mark.parametrize("cell", REFS)
def test_reference_passes_its_checker(results, cell):
    r = results.report(f"ref/lab01/{cell}")
    assert r.passed, r.table()
    ids = {c.id for c in r.checks}
    assert {"DRC", "ABUT", "LVS", "SIZE", "PIN.access", "TPL.width", "TPL.height", "EXT.function"} <= ids


def test_drc_damage_reports_m1b(results):
    drc = results.report("case/lab01_m1_spacing_cut")["DRC"]
    assert any(e.startswith("M1.b") for e in drc.evidence), drc.evidence


def test_abut_damage_is_clean_alone(results):
    r = results.report("case/lab01_tap_short_of_edge")
    assert r["DRC"].passed and not r["ABUT"].passed, r.table()


def test_swapped_labels_named_in_lvs_evidence(results):
    ev = results.report("case/lab01_swap_labels")["LVS"].evidence
    assert any("pin A of the layout connects where the schematic has pin B" in e for e in ev), ev


def test_cli_exit_codes(ref_gds, tmp_path, capsys):
    assert main(["grade", "lab01", str(tmp_path / "missing.gds")]) == 2
    bad = tmp_path / "notes.gds"
    bad.write_text("not a layout")
    assert main(["grade", "lab01", str(bad)]) == 2
    assert main(["grade", "lab01", str(ref_gds["za_inv_1"]), "--top", "nope"]) == 2
    assert main(["grade", "lab99", str(ref_gds["za_inv_1"])]) == 2
    err = capsys.readouterr().err
    assert len([l for l in err.splitlines() if l.strip()]) == 4  # one line per error


def test_wrong_top_name_is_an_input_error(ref_gds, tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(ref_gds["za_nand2_1"]))
    ly.top_cell().name = "my_nand"
    p = tmp_path / "my_nand.gds"
    ly.write(str(p))
    assert main(["grade", "lab01", str(p)]) == 2
