"""Lab 1 checker: the references pass; each damaged copy fails the check that names it."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.cases import damage
from zalabs.cli import main
from zalabs.grade import grade

REFS = ["za_inv_1", "za_nand2_1", "za_nor2_1"]

# damage -> (reference cell, check ID that must fail)
DAMAGES = {
    "too_wide": (damage.too_wide, "za_inv_1", "TPL.width"),
    "pin_off_tracks": (damage.pin_off_tracks, "za_nand2_1", "PIN.access"),
    "swap_labels": (damage.swap_labels, "za_nand2_1", "LVS"),
    "m1_spacing_cut": (damage.m1_spacing_cut, "za_nor2_1", "DRC"),
    "remove_only_contact": (damage.remove_only_contact, "za_nand2_1", "LVS"),
    "widen_transistor": (damage.widen_transistor, "za_inv_1", "SIZE"),
    "tap_short_of_edge": (damage.tap_short_of_edge, "za_nor2_1", "ABUT"),
    "cut_output_strap": (damage.cut_output_strap, "za_nand2_1", "EXT.function"),
}


def _grade(path, work):
    return grade("lab01", path, work=work, quiet=True)


@pytest.fixture(scope="module")
def reference_reports(ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("grade_ref")
    with ThreadPoolExecutor(4) as pool:
        futs = {n: pool.submit(_grade, ref_gds[n], base / n) for n in REFS}
        return {n: f.result() for n, f in futs.items()}


@pytest.fixture(scope="module")
def damaged_reports(ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("grade_damage")
    paths = {k: fn(ref_gds[cell], base / k / f"{cell}.gds") for k, (fn, cell, _) in DAMAGES.items()}
    with ThreadPoolExecutor(4) as pool:
        futs = {k: pool.submit(_grade, p, base / k / "work") for k, p in paths.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("cell", REFS)
def test_reference_passes_its_checker(reference_reports, cell):
    r = reference_reports[cell]
    assert r.passed, r.table()
    ids = {c.id for c in r.checks}
    assert {"DRC", "ABUT", "LVS", "SIZE", "PIN.access", "TPL.width", "TPL.height", "EXT.function"} <= ids


@pytest.mark.parametrize("kind", sorted(DAMAGES))
def test_damaged_copy_fails_named_check(damaged_reports, kind):
    _, _, check = DAMAGES[kind]
    r = damaged_reports[kind]
    failed = {c.id for c in r.failed()}
    assert check in failed, r.table()
    assert r.exit_code() == 1


def test_drc_damage_reports_m1b(damaged_reports):
    drc = damaged_reports["m1_spacing_cut"]["DRC"]
    assert any(e.startswith("M1.b") for e in drc.evidence), drc.evidence


def test_abut_damage_is_clean_alone(damaged_reports):
    r = damaged_reports["tap_short_of_edge"]
    assert r["DRC"].passed and not r["ABUT"].passed, r.table()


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


def test_student_file_untouched(ref_gds, student, tmp_path):
    p = student(ref_gds["za_inv_1"])
    before = p.read_bytes()
    grade("lab01", p, work=tmp_path / "w", quiet=True)
    assert p.read_bytes() == before
