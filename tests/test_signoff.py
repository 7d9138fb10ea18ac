"""Sign-off wrappers exercised on kit cells: ONE kit DRC run over everything the DRC tests need
(kit cells alone, an M1.b fault beside a clean twin, the abutment arrays of kit cells) and ONE
kit LVS batch (the kit nand2 against its own schematic and three wrong ones). A missing kit or
tool fails here, loudly."""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as kdb
import pytest

from zalabs import signoff
from zalabs.liberty import kit_cell_gds
from zalabs.tech import STD_CDL, STD_GDS, SetupError, dbu, kit_path, layer, rule

KIT = ["sg13g2_inv_1", "sg13g2_nand2_1"]


def _timed(label, fn, *args, **kw):
    t0 = time.monotonic()
    res = fn(*args, **kw)
    print(f"\n[time] {label}: {time.monotonic() - t0:.2f} s")
    return res


def _subckt(name: str, out: Path) -> Path:
    """The kit CDL's .SUBCKT block of one cell."""
    lines, keep = [], False
    for line in kit_path(STD_CDL).read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].upper() == ".SUBCKT" and words[1] == name:
            keep = True
        if keep:
            lines.append(line)
            if words and words[0].upper() == ".ENDS":
                break
    assert lines, f"{name} not in the kit CDL"
    out.write_text("\n".join(lines) + "\n")
    return out


def _cdl_sizes(cdl: Path) -> dict[str, list[tuple[float, float]]]:
    """model -> sorted (W, L) in um from M-form device lines."""
    scale = {"u": 1.0, "n": 1e-3}
    out: dict[str, list[tuple[float, float]]] = {}
    for line in cdl.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        kv = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        w, l = (round(float(kv[k][:-1]) * scale[kv[k][-1]], 3) for k in ("w", "l"))
        out.setdefault(words[5], []).append((w, l))
    return {m: sorted(v) for m, v in out.items()}


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("kitcells")
    return {n: kit_cell_gds(n, d / f"{n}.gds") for n in KIT}


@pytest.fixture(scope="module")
def nand2_cdl(tmp_path_factory) -> Path:
    return _subckt("sg13g2_nand2_1", tmp_path_factory.mktemp("cdl") / "nand2.cdl")


# ----------------------------------------------------------------------------- DRC

def _with_m1_bar(src: Path, out: Path, name: str, space_um: float) -> Path:
    """inv_1 renamed, plus a minimum-width Metal1 bar `space_um` below its VSS rail."""
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.top_cell()
    cell.name = name
    m1 = ly.layer(*layer("Metal1"))
    rail_bottom = min(p.bbox().bottom for p in cell.each_shape(m1) if p.bbox().bottom < 0)
    w = dbu(rule("M1_a"))
    h = dbu(2 * rule("M1_d") / rule("M1_a"))  # twice the minimum area: only spacing is at stake
    # Narrow bar, short parallel run: the wide-metal spacing rule does not apply.
    x0 = dbu(rule("M1_a")) * 4
    top = rail_bottom - dbu(space_um)
    cell.shapes(m1).insert(kdb.Box(x0, top - h, x0 + w, top))
    ly.write(str(out))
    return out


@pytest.fixture(scope="module")
def drc(kit_cells, tmp_path_factory):
    """One DRC run: the kit cells alone, the M1.b pair, the kit cells' abutment arrays."""
    d = tmp_path_factory.mktemp("drc")
    s = rule("M1_b")
    bad = _with_m1_bar(kit_cells["sg13g2_inv_1"], d / "bad.gds", "za_inv_m1b_bad", s - rule("grid"))
    ok = _with_m1_bar(kit_cells["sg13g2_inv_1"], d / "ok.gds", "za_inv_m1b_ok", s)
    alone = [kit_cell_gds(n, d / f"za_alone_{n}.gds", f"za_alone_{n}") for n in KIT]
    kit_abut = d / "kit_abut.gds"
    top_abut = signoff.abutment_layout([], KIT, kit_abut, top="za_kit_abut")
    merged = d / "merged.gds"
    placed = _timed("merge_under_top", signoff.merge_under_top, [bad, ok, *alone, kit_abut], merged, "za_t")
    res = _timed("run_drc (one run for every DRC test)", signoff.run_drc, merged, "za_t", d / "drc")
    return res, placed, merged, top_abut


def _in(res, placed, cell):
    return [v for v in res.violations if cell in {p.cell for p in signoff.locate(v, placed)}]


@pytest.mark.parametrize("name", KIT)
def test_kit_cell_alone_is_drc_clean(drc, name):
    res, placed, _, _ = drc
    assert res.lyrdb and res.rules_checked > 100  # both decks really ran
    bad = _in(res, placed, f"za_alone_{name}")
    assert not bad, bad[:20]


def test_m1b_violation_is_found_and_located(drc):
    res, placed, merged, _ = drc
    bad = _in(res, placed, "za_inv_m1b_bad")
    assert bad and {v.rule for v in bad} == {"M1.b"}, bad
    assert not _in(res, placed, "za_inv_m1b_ok")
    # Same answer when the placements are read back from the merged GDS.
    assert {p.cell for p in signoff.locate(bad[0], signoff.placements(merged, "za_t"))} == {"za_inv_m1b_bad"}


def test_abutment_kit_only(drc):
    """No cells of ours: the kit cells against themselves and each other, clean."""
    res, placed, _, top_abut = drc
    assert not _in(res, placed, top_abut), _in(res, placed, top_abut)[:20]


def test_drc_without_result_is_setup_error(kit_cells, tmp_path):
    with pytest.raises(SetupError):
        _timed("run_drc missing top", signoff.run_drc, kit_cells["sg13g2_inv_1"], "no_such_top",
               tmp_path / "drc")


# ----------------------------------------------------------------------------- LVS

WRONG = {
    # NOR wiring on the same pins: NMOS in parallel, PMOS in series.
    "nor_wiring": [
        "MP1 net1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1",
        "MP0 Y A net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1",
        "MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
    ],
    "one_nmos_removed": None,   # built from the kit subckt
    "pmos_width": None,         # one PMOS 1.00u instead of the drawn width
}


def _wrong_cdl(nand2_cdl: Path, case: str, out: Path) -> Path:
    lines = nand2_cdl.read_text().splitlines()
    head = [ln for ln in lines if ln.upper().startswith((".SUBCKT", "*"))]
    devs = [ln for ln in lines if ln.startswith("M")]
    if case == "nor_wiring":
        devs = WRONG[case]
    elif case == "one_nmos_removed":
        devs = [ln for ln in devs if not ln.startswith("MN1 ")]
    else:
        devs = [ln.replace("w=1.12u", "w=1.00u", 1) if ln.startswith("MP1 ") else ln for ln in devs]
    assert devs != [ln for ln in lines if ln.startswith("M")]
    out.write_text("\n".join(head + devs + [".ENDS"]) + "\n")
    return out


@pytest.fixture(scope="module")
def lvs(kit_cells, nand2_cdl, tmp_path_factory):
    """One LVS batch: the kit nand2 against its own schematic and each wrong one."""
    d = tmp_path_factory.mktemp("lvs")
    gds = kit_cells["sg13g2_nand2_1"]
    items = [signoff.LvsItem(gds, "sg13g2_nand2_1", nand2_cdl, "kit_nand2")]
    items += [signoff.LvsItem(gds, "sg13g2_nand2_1", _wrong_cdl(nand2_cdl, c, d / f"{c}.cdl"), f"w_{c}")
              for c in WRONG]
    return _timed("run_lvs_many (4 cells)", signoff.run_lvs_many, items, d / "run")


def test_lvs_nand2_matches_kit_cdl(lvs, nand2_cdl):
    res = lvs["kit_nand2"]
    assert res.matched, res.summary()
    assert res.evidence == [] and res.log_says == "match"
    # Extracted devices with the sizes the kit schematic asks for.
    by_model = {}
    for d in res.devices:
        by_model.setdefault(d.model, []).append(d)
    assert sorted(by_model) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert len(by_model["sg13_lv_nmos"]) == 2 and len(by_model["sg13_lv_pmos"]) == 2
    want = _cdl_sizes(nand2_cdl)
    for model, devs in by_model.items():
        assert sorted((round(d.w, 3), round(d.l, 3)) for d in devs) == want[model]
    gates = sorted(d.terminals["G"] for d in res.devices)
    assert gates == ["A", "A", "B", "B"]
    assert all(d.terminals["B"] == "VDD" for d in by_model["sg13_lv_pmos"])


@pytest.mark.parametrize("case", list(WRONG))
def test_lvs_wrong_netlist_is_mismatch(lvs, case):
    res = lvs[f"w_{case}"]
    assert not res.matched
    assert res.evidence, "a mismatch must come with evidence"
    assert res.log_says == "mismatch"
    print("  evidence:", res.evidence[:6])
    if case == "one_nmos_removed":
        assert any("device" in e and "only in layout" in e for e in res.evidence)


def test_batch_lvs_agrees_with_a_flat_lvs_of_the_cell(kit_cells, nand2_cdl, lvs, tmp_path):
    """The batch (deep mode, pins paired by name) gives the verdict a flat LVS of the cell gives."""
    for key, cdl in (("kit_nand2", nand2_cdl), ("w_nor_wiring", _wrong_cdl(nand2_cdl, "nor_wiring", tmp_path / "w.cdl"))):
        flat = signoff.run_lvs(kit_cells["sg13g2_nand2_1"], cdl, "sg13g2_nand2_1", tmp_path / key)
        assert flat.matched == lvs[key].matched, (key, flat.evidence, lvs[key].evidence)


# ----------------------------------------------------------------------------- abutment

@pytest.fixture(scope="module")
def abut(kit_cells, tmp_path_factory):
    d = tmp_path_factory.mktemp("abut")
    # Renamed copies of kit cells stand in for cells of ours.
    ours = [(kit_cell_gds(n, d / f"za_{n}.gds", f"za_{n}"), f"za_{n}") for n in KIT]
    out = d / "abut.gds"
    top = _timed("abutment_layout", signoff.abutment_layout, ours, KIT, out)
    return out, top, ours


def test_abutment_layout_geometry(abut):
    out, top, ours = abut
    ly = kdb.Layout()
    ly.read(str(out))
    assert ly.cell(top) is not None and ly.top_cell().name == top
    names = {c.name for c in ly.each_cell()}
    assert {"sg13g2_inv_1", "sg13g2_nand2_1", "za_sg13g2_inv_1", "za_sg13g2_nand2_1"} <= names
    pr = ly.layer(*layer("prBoundary.boundary"))
    site_w, row_h = signoff._site()
    boxes, orients = [], set()
    for inst in ly.cell(top).each_inst():
        b = inst.cell.bbox_per_layer(pr).transformed(inst.trans)
        assert b.left % site_w == 0 and b.bottom % row_h == 0, (inst.cell.name, b)
        assert b.height() == row_h
        boxes.append(b)
        orients.add((inst.trans.rot, inst.trans.is_mirror()))
    assert orients == {(t.rot, t.is_mirror()) for t in signoff.ORIENT.values()}
    # prBoundaries abut but never overlap.
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert (a & b).empty() or (a & b).area() == 0, (a, b)
    # 2 own cells x (self + 2 kit cells) = 6 groups of 15 instances.
    assert len(boxes) == 6 * 15
    # Every own cell sits beside every kit cell somewhere, edge to edge.
    by_cell = {}
    for inst in ly.cell(top).each_inst():
        by_cell.setdefault(inst.cell.name, []).append(inst.cell.bbox_per_layer(pr).transformed(inst.trans))
    for own in ("za_sg13g2_inv_1", "za_sg13g2_nand2_1"):
        for kit in KIT:
            assert any(a.right == b.left or b.right == a.left
                       for a in by_cell[own] for b in by_cell[kit] if a.bottom == b.bottom), (own, kit)
            assert any(a.top == b.bottom or b.top == a.bottom
                       for a in by_cell[own] for b in by_cell[own]), own


def test_abutment_name_clash_is_refused(kit_cells, tmp_path):
    with pytest.raises(SetupError):
        signoff.abutment_layout([(kit_cells["sg13g2_inv_1"], "sg13g2_inv_1")], ["sg13g2_inv_1"],
                                tmp_path / "x.gds")


def test_lookalike_catches_a_mirrored_kit_cell(tmp_path):
    """KIT.lookalike must fail on a kit cell submitted as ours (here mirrored, FN)."""
    import klayout.db as kdb
    from zalabs.lookalike import lookalike_check
    from zalabs.tech import kit_path
    ly = kdb.Layout()
    ly.read(str(kit_path(STD_GDS)))
    out = kdb.Layout()
    out.dbu = ly.dbu
    cell = out.create_cell("za_copy")
    cell.copy_tree(ly.cell("sg13g2_nand2_1"))
    cell.transform(kdb.Trans(kdb.Trans.M90, 1920, 0))
    out.write(str(tmp_path / "copy.gds"))
    check = lookalike_check(tmp_path / "copy.gds", "za_copy")
    assert not check.passed and "sg13g2_nand2_1 (FN)" in check.evidence[0]


def test_lookalike_passes_our_nand2(ref_gds):
    from zalabs.lookalike import lookalike_check
    assert lookalike_check(ref_gds["za_nand2_1"], "za_nand2_1").passed


def test_match_with_warning_is_a_match_only_for_nets():
    """A net's MatchWithWarning is an ambiguous pairing the compare resolved (the stacks of a
    drive-2 cell are interchangeable); a device's means its W or L differ: a mismatch."""
    from zalabs.signoff import _pair_ok
    import klayout.db as kdb
    X = kdb.NetlistCrossReference
    assert _pair_ok("net", X.MatchWithWarning) and _pair_ok("net", X.Match)
    for kind in ("device", "pin", "subcircuit"):
        assert _pair_ok(kind, X.Match) and not _pair_ok(kind, X.MatchWithWarning)
    assert not _pair_ok("net", X.Mismatch) and not _pair_ok("net", X.NoMatch)
