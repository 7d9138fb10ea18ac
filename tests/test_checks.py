"""Template and pin-access checks on kit cells and on copies damaged at test time.

Kit cells are copied out of the kit's stdcell GDS into tmp_path; nothing is written
into the repository.
"""
from __future__ import annotations

import hashlib
import io
import json

import klayout.db as db
import pytest

from zalabs import tech
from zalabs.checks import (
    Check,
    InputError,
    Report,
    load_student_gds,
    pin_access_checks,
    pins,
    run_guarded,
    template_checks,
)
from zalabs import kitlef

KIT_PINS = {"sg13g2_inv_1": ["A", "Y"], "sg13g2_nand2_1": ["A", "B", "Y"], "sg13g2_nor2_1": ["A", "B", "Y"]}


@pytest.fixture(scope="session")
def kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(tech.kit_path(tech.STD_GDS)))
    return ly


def extract(kit_layout: db.Layout, name: str, path) -> str:
    """Copy one kit cell (and its hierarchy) into its own GDS file."""
    out = db.Layout()
    out.dbu = kit_layout.dbu
    out.create_cell(name).copy_tree(kit_layout.cell(name))
    out.write(str(path))
    return str(path)


def grade(path, required=(), top=None) -> dict[str, Check]:
    ly, cell = load_student_gds(path, top)
    return {c.id: c for c in [*template_checks(ly, cell, required), *pin_access_checks(ly, cell)]}


def failed(checks: dict[str, Check]) -> set[str]:
    return {cid for cid, c in checks.items() if not c.passed}


def damage(kit_layout, name, tmp_path, edit) -> str:
    """A copy of a kit cell, edited in memory by `edit(layout, cell)`, written to tmp_path."""
    ly = db.Layout()
    ly.dbu = kit_layout.dbu
    cell = ly.create_cell(name)
    cell.copy_tree(kit_layout.cell(name))
    edit(ly, cell)
    path = tmp_path / f"{name}_damaged.gds"
    ly.write(str(path))
    return str(path)


def li(ly, name):
    return ly.layer(*tech.layer(name))


def um(v: float) -> int:
    return tech.dbu(v)


# --- kit cells: the reference for the convention ---------------------------------------

@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_kit_cell_passes(kit_layout, tmp_path, name):
    path = extract(kit_layout, name, tmp_path / f"{name}.gds")
    before = hashlib.sha256(open(path, "rb").read()).hexdigest()
    checks = grade(path, KIT_PINS[name])
    assert failed(checks) == set(), {c: checks[c].evidence for c in failed(checks)}
    assert {"TPL.boundary", "TPL.height", "TPL.width", "TPL.rail.VSS", "TPL.rail.VDD", "TPL.extent",
            "TPL.pins.labels", "TPL.pins.metal", "TPL.pins.required", "TPL.pins.power",
            "PIN.access"} == set(checks)
    assert checks["PIN.access"].value == len(KIT_PINS[name])
    # grading never touches the student's file
    assert hashlib.sha256(open(path, "rb").read()).hexdigest() == before


def test_nor2_1_template_passes_but_pins_share_one_track(kit_layout, tmp_path):
    """Finding, not a loosened check: the kit's nor2_1 puts B (x 1.245..1.58) and Y
    (x 1.25..1.57) in the same column; on the 0.48 Metal2 grid only track x = 1.44
    crosses either, so no distinct-track assignment exists."""
    path = extract(kit_layout, "sg13g2_nor2_1", tmp_path / "nor2.gds")
    checks = grade(path, KIT_PINS["sg13g2_nor2_1"])
    assert failed(checks) == {"PIN.access"}
    ev = " | ".join(checks["PIN.access"].evidence)
    assert "B, Y compete for tracks x = 1.440" in ev
    assert checks["PIN.access"].value == 2 and checks["PIN.access"].limit == 3


def test_sizes_come_from_kit_lef():
    w, h, src = kitlef.site_size()
    assert (w, h) == (0.48, 3.78) and src == tech.STD_LEF  # CoreSite lives in the cell LEF
    assert kitlef.routing_layer("Metal2") == {"direction": "VERTICAL", "pitch": 0.48, "offset": 0.0}
    assert kitlef.rail_width() == 0.44


# --- damaged copies: each must fail its named check -----------------------------------

def test_pin_moved_off_tracks_fails_pin_access(kit_layout, tmp_path):
    def edit(ly, cell):
        # Shift inv_1's A pin (pin shape, its Metal1 island, its label) 0.2 um left:
        # x 0.11..0.425 is crossed by no track (0 < x < 1.44 tracks are 0.48, 0.96).
        a_box = db.Box(310, 1520, 625, 1850)
        move = db.Trans(-um(0.2), 0)
        for lname in ("Metal1", "Metal1.pin"):
            shapes = cell.shapes(li(ly, lname))
            for s in list(shapes.each()):
                if s.is_box() and s.box == a_box:
                    s.transform(move)
        for s in list(cell.shapes(li(ly, "Metal1.text")).each()):
            if s.text.string == "A":
                s.transform(move)

    checks = grade(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit), ["A", "Y"])
    assert "PIN.access" in failed(checks)
    assert failed(checks) == {"PIN.access"}
    assert any(e.startswith("A: no access; no Metal2 track crosses") for e in checks["PIN.access"].evidence)


def test_cell_too_wide_fails_width(kit_layout, tmp_path):
    def edit(ly, cell):
        shapes = cell.shapes(li(ly, "prBoundary.boundary"))
        for s in list(shapes.each()):
            b = s.box
            s.box = db.Box(b.left, b.bottom, b.right + um(0.1), b.top)

    checks = grade(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit), ["A", "Y"])
    assert "TPL.width" in failed(checks)
    assert checks["TPL.width"].value == pytest.approx(1.54)
    assert checks["TPL.height"].passed and checks["TPL.boundary"].passed


def test_boundary_too_tall_fails_height(kit_layout, tmp_path):
    def edit(ly, cell):
        for s in list(cell.shapes(li(ly, "prBoundary.boundary")).each()):
            b = s.box
            s.box = db.Box(b.left, b.bottom, b.right, b.top + um(0.1))

    checks = grade(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit), ["A", "Y"])
    assert "TPL.height" in failed(checks)
    assert checks["TPL.height"].value == pytest.approx(3.88)
    assert checks["TPL.width"].passed


def test_vdd_rail_removed_fails_rail(kit_layout, tmp_path):
    def edit(ly, cell):
        layer = li(ly, "Metal1")
        m1 = db.Region(cell.shapes(layer)) - db.Region(db.Box(0, 3560, 1440, 4000))
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(m1)

    checks = grade(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit), ["A", "Y"])
    assert "TPL.rail.VDD" in failed(checks)
    assert checks["TPL.rail.VDD"].value == "missing"
    assert checks["TPL.rail.VSS"].passed


def test_missing_pin_label_fails_labels_and_required(kit_layout, tmp_path):
    def edit(ly, cell):
        shapes = cell.shapes(li(ly, "Metal1.text"))
        for s in list(shapes.each()):
            if s.text.string == "A":
                shapes.erase(s)

    checks = grade(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit), ["A", "Y"])
    assert {"TPL.pins.labels", "TPL.pins.required"} <= failed(checks)
    assert checks["TPL.pins.required"].evidence[0] == "missing pin A"
    assert "has no Metal1.text label" in checks["TPL.pins.labels"].evidence[0]


def test_stray_label_reported_by_pins(kit_layout, tmp_path):
    def edit(ly, cell):
        cell.shapes(li(ly, "Metal1.text")).insert(db.Text("B", db.Trans(700, 1000)))

    ly, cell = load_student_gds(damage(kit_layout, "sg13g2_inv_1", tmp_path, edit))
    pm = pins(ly, cell)
    assert sorted(pm) == ["A", "VDD", "VSS", "Y"]
    assert pm.stray_texts and pm.stray_texts[0][0] == "B"
    labels = {c.id: c for c in template_checks(ly, cell, ["A", "Y"])}["TPL.pins.labels"]
    assert not labels.passed and "label 'B' at (0.700, 1.000) lies on no Metal1.pin shape" in labels.evidence


# --- loader errors: InputError, one line ------------------------------------------------

def assert_one_line_input_error(fn):
    with pytest.raises(InputError) as exc:
        fn()
    msg = str(exc.value)
    assert msg and "\n" not in msg
    return msg


def test_missing_file(tmp_path):
    msg = assert_one_line_input_error(lambda: load_student_gds(tmp_path / "nope.gds"))
    assert "file not found" in msg


def test_text_file_named_gds(tmp_path):
    p = tmp_path / "essay.gds"
    p.write_text("this is not a layout\n")
    msg = assert_one_line_input_error(lambda: load_student_gds(p))
    assert "not a GDSII or OASIS" in msg


def test_two_top_cells_need_top(kit_layout, tmp_path):
    out = db.Layout()
    for n in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        out.create_cell(n).copy_tree(kit_layout.cell(n))
    p = tmp_path / "two.gds"
    out.write(str(p))
    msg = assert_one_line_input_error(lambda: load_student_gds(p))
    assert "2 top cells" in msg and "--top" in msg
    ly, cell = load_student_gds(p, top="sg13g2_nand2_1")
    assert cell.name == "sg13g2_nand2_1"


def test_wrong_top(kit_layout, tmp_path):
    p = extract(kit_layout, "sg13g2_inv_1", tmp_path / "inv.gds")
    msg = assert_one_line_input_error(lambda: load_student_gds(p, top="inverter"))
    assert "no cell named 'inverter'" in msg


def test_oasis_and_other_dbu_load(kit_layout, tmp_path):
    # A student file in OASIS with a 0.5 nm dbu still grades the same.
    out = db.Layout()
    out.dbu = 0.0005
    out.create_cell("sg13g2_inv_1").copy_tree(kit_layout.cell("sg13g2_inv_1"))
    p = tmp_path / "inv.oas"
    out.write(str(p))
    ly, cell = load_student_gds(p)
    assert ly.dbu == pytest.approx(tech.DBU)
    assert all(c.passed for c in template_checks(ly, cell, ["A", "Y"]) + pin_access_checks(ly, cell))


# --- report --------------------------------------------------------------------------------

def test_report_table_json_and_exit_codes(tmp_path):
    r = Report("lab1 test")
    r.add(Check("TPL.height", "height", 3.78, 3.78, True, ["prBoundary y 0 .. 3.78"]))
    assert r.exit_code() == 0
    r.add(Check("PIN.access", "access", 1, 2, False, ["A: no access; " + "x" * 300, "Y: ok", "c", "d"]))
    assert r.exit_code() == 1
    table = r.table(width=100)
    assert all(len(line) <= 100 for line in table.splitlines())
    assert "FAIL" in table and "PIN.access" in table and "(+1 more in JSON)" in table
    data = json.loads(r.write_json(tmp_path / "out" / "report.json").read_text())
    assert data["passed"] is False and data["checks"][1]["id"] == "PIN.access"
    assert data["checks"][1]["status"] == "FAIL" and len(data["checks"][1]["evidence"]) == 4


def test_run_guarded_maps_errors_to_exit_2(tmp_path):
    err = io.StringIO()

    def bad():
        load_student_gds(tmp_path / "missing.gds")
        return 0

    assert run_guarded(bad, stderr=err) == 2
    assert err.getvalue().count("\n") == 1 and err.getvalue().startswith("InputError:")

    def setup():
        raise tech.SetupError("PDK_ROOT is not set\n(second line)")

    err = io.StringIO()
    assert run_guarded(setup, stderr=err) == 2
    assert err.getvalue() == "SetupError: PDK_ROOT is not set (second line)\n"
    assert run_guarded(lambda: 1) == 1
