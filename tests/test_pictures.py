"""Pictures of a grade: a DRC marker lands on the PNG where the damage is; markers for the other
located checks; the delay plot; a picture failure is a note, never a lost grade."""
import json
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from tests.cases import classroom
from zalabs import grade as grade_mod
from zalabs import pictures
from zalabs.checks.report import Check, Report
from zalabs.tech import layer, rule


def pixel(folder: Path, png: str, x: float, y: float) -> int:
    meta = next(m for m in json.loads((folder / "pictures.json").read_text()) if m["png"] == png)
    col, row = pictures.pixel_of(meta, x, y)
    img = klay.PixelBuffer.read_png(str(folder / png))
    assert (img.width(), img.height()) == (meta["width"], meta["height"])
    return img.pixel(col, row) & 0xFFFFFF


def metal1(path: Path) -> kdb.Region:
    ly = kdb.Layout()
    ly.read(str(path))
    return kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*layer("Metal1")))).merged()


def test_drc_marker_lands_on_the_damage(graded_class, ref_gds):
    _, sub, out, _ = graded_class
    s, cell = classroom.DRC_STUDENT, classroom.DRC_CELL
    # Where the damage is, from the geometry alone: the Metal1 tab m1_spacing_cut added ends
    # M1_b/2 short of its neighbour; the fault is the middle of that gap.
    tab = (metal1(sub / s / f"{cell}.gds") - metal1(ref_gds[cell])).bbox().to_dtype(0.001)
    gap = rule("M1_b") / 2
    x, y = tab.right + gap / 2, tab.center().y
    folder = out / "students" / s / cell
    assert pixel(folder, f"{cell}.png", x, y) == pictures.MARKER_RGB
    # The reference's picture has nothing there, and the student's none far from the fault.
    assert pixel(out / "reference" / cell, f"{cell}.png", x, y) != pictures.MARKER_RGB
    assert pixel(folder, f"{cell}.png", x, y + 1.2) != pictures.MARKER_RGB
    drc = next(c for c in json.loads((folder / "report.json").read_text())["checks"] if c["id"] == "DRC")
    assert drc["where"] and all(w["label"] == "M1.b" and w["frame"] == "cell" for w in drc["where"])


def test_pin_and_lvs_markers(graded_class):
    _, _, out, _ = graded_class
    carol = json.loads((out / "students" / "carol" / "za_nand2_1" / "report.json").read_text())
    pin = next(c for c in carol["checks"] if c["id"] == "PIN.access")
    assert any(w["label"].startswith("PIN A") for w in pin["where"])
    assert sum(w.get("style") == "track" for w in pin["where"]) == 2
    folder = out / "students" / "carol" / "za_nand2_1"
    box = next(w["box"] for w in pin["where"] if w["label"].startswith("PIN A"))
    assert pixel(folder, "za_nand2_1.png", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2) == pictures.MARKER_RGB
    dave = json.loads((out / "students" / "dave" / "za_nand2_1" / "report.json").read_text())
    lvs = next(c for c in dave["checks"] if c["id"] == "LVS")
    labels = " ".join(w["label"] for w in lvs["where"])
    assert "LVS net A (schematic B)" in labels and "LVS net B (schematic A)" in labels
    # Both pictures of every graded row are real images of a sensible size.
    metas = json.loads((folder / "pictures.json").read_text())
    assert [m["png"] for m in metas] == ["za_nand2_1.png", "za_nand2_1_abutment.png"]
    assert metas[1]["width"] > metas[1]["height"]  # the abutment array is a row of groups


def test_delay_plot_svg(tmp_path):
    mine = [{"id": "DLY.measured", "passed": True, "plot": {
        "title": "t", "x": "load (fF)", "y": "delay (ps)",
        "curves": [{"name": "za_and8_buf_1 worst input, typ", "who": "graded",
                    "points": [[1, 60.0], [10, 70.0], [30, 90.0], [100, 150.0], [300, 330.0]]},
                   {"name": "za_and8_tree_1 worst input, typ", "who": "reference",
                    "points": [[1, 50.0], [10, 65.0], [30, 100.0], [100, 210.0], [300, 520.0]]}]}}]
    ref = [{**mine[0], "plot": {**mine[0]["plot"], "curves": [
        {**mine[0]["plot"]["curves"][0], "points": [[1, 58.0], [10, 69.0], [30, 88.0], [100, 149.0], [300, 320.0]]},
        mine[0]["plot"]["curves"][1]]}}]
    svg = pictures.delay_plot(mine, ref, tmp_path / "d.svg", "za_and8_buf_1")
    root = ET.parse(svg).getroot()
    lines = [p for p in root.findall("{http://www.w3.org/2000/svg}path") if p.get("class") == "curve"]
    assert len(lines) == 3  # the student's, our tree, the reference grade's buf
    assert sum("stroke-dasharray" in p.attrib for p in lines) == 2
    assert all(p.attrib["d"].count(" L ") == 4 for p in lines)
    assert pictures.delay_plot([{"id": "DRC", "passed": True}], None, tmp_path / "n.svg", "x") is None


def test_picture_failure_is_a_note(tmp_path, monkeypatch):
    def broken(*a, **k):
        raise RuntimeError("no display\nfor you")
    monkeypatch.setattr(pictures, "grade_pictures", broken)
    r = Report("x", [Check("DRC", "t", 0, 0, True)])
    grade_mod._pictures(r, tmp_path / "c.gds", "c", tmp_path, tmp_path)
    assert r.notes == ["pictures not written: RuntimeError: no display for you"]
    assert r.passed and "note: pictures not written" in r.table()
