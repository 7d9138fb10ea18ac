"""Our cells in real blocks through OpenROAD-flow-scripts.

za_block: every za_* cell once; kit DRC clean, deep LVS match, OpenSTA times a path through our
cells with the SPEF. About 2.5 min on 2 cores when the Liberty is committed (lib/) or cached.

gcd: ORFS's own gcd on our cells only (every kit logic cell dont_use, stock make_tracks.tcl):
0 route DRVs, kit DRC 0, deep LVS match, every standard cell ours, STA at typ/slow/fast.

Both results come from `zalabs block` / the ci block stage (build/block/block.json, gcd.json);
when one is missing or was made from other inputs, its fixture runs the flow once.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from zalabs.block import (DESIGN, EXEMPT_KINDS, OR_SEED, LibCell, cell_kind, census, gds_content, kit_cells,
                          liberty_name, library_plan, parse_sta, run_block)
from zalabs.build import build_all
from zalabs.catalogue import COMB, SEQ, cell

# Where `zalabs build`, `make block` and the ci block stage put cells and results
# (build/block/block.json, build/block/gcd.json).
BUILD = Path("build")

# No skip when the flow is missing: a machine without it fails here, loudly.
slow = pytest.mark.slow


def _fresh_cells() -> list[str]:
    """Every cell rebuilt from source into build/ (a few seconds); a block result made from the
    same layouts (time stamps aside) is then reused, not run again."""
    assert build_all(BUILD) == 0
    return sorted(json.loads((BUILD / "cells.json").read_text()))


@pytest.fixture(scope="module")
def block() -> tuple[int, dict, list[str]]:
    names = _fresh_cells()
    rc = run_block(BUILD / "block", BUILD, design=DESIGN, reuse=True)
    return rc, json.loads((BUILD / "block" / "block.json").read_text()), names


@slow
def test_block_passes(block):
    rc, facts, _ = block
    assert rc == 0, facts["failures"]


@slow
def test_every_cell_in_final_netlist(block):
    _, facts, names = block
    assert facts["za_instances"] == names


@slow
def test_drc_clean(block):
    assert block[1]["drc_total"] == 0, block[1]["drc_rules"]


@slow
def test_lvs_match(block):
    assert block[1]["lvs"] == "match", block[1]["failures"]


@slow
def test_routed_on_graded_grid(block):
    f = block[1]
    assert f["block_metal2_tracks_nm"]["step"] == f["kit_metal2_pitch_nm"]
    assert f["stdCellPinNoAp"] == 0


@slow
def test_sta_reports_path_through_our_cells(block):
    sta = block[1]["sta"]
    for corner in ("typ", "slow", "fast"):
        assert "max" in sta[corner] and sta[corner]["max"]["slack_ns"] is not None
        assert sta[corner]["unannotated_drivers"] == 0
    # the chain (block.block_verilog): launched by one of our flops, through every
    # combinational cell, captured by another of our flops
    on = set(sta["typ"]["max"]["za_cells_on_path"])
    kinds = {n: cell(n).kind for n in block[2]}
    comb = {n for n, k in kinds.items() if k == COMB}
    seq = {n for n, k in kinds.items() if k == SEQ}
    assert comb <= on, sorted(comb - on)
    assert len(on & seq) == 2 and on <= comb | seq, sorted(on)


# ---------------------------------------------------------------- ORFS gcd on our cells

@pytest.fixture(scope="module")
def gcd() -> tuple[int, dict]:
    _fresh_cells()
    rc = run_block(BUILD / "block", BUILD, design="gcd", reuse=True)
    return rc, json.loads((BUILD / "block" / "gcd.json").read_text())


@slow
def test_gcd_passes(gcd):
    rc, facts = gcd
    assert rc == 0, facts["failures"]


@slow
def test_both_blocks_routed_with_the_fixed_seed(block, gcd):
    """The detailed router ran with the project's seed (its log's detailed_route line)."""
    assert block[1].get("or_seed") == OR_SEED and gcd[1].get("or_seed") == OR_SEED


@slow
def test_gcd_made_without_kit_fallback(gcd):
    assert gcd[1]["plan"]["kit_fallback"] == {} and gcd[1]["plan"]["missing"] == []


@slow
def test_gcd_every_standard_cell_ours(gcd):
    f = gcd[1]
    assert not f["plan"]["missing"], f["failures"]
    assert "census" in f, f["failures"]
    cen = f["census"]
    assert cen["all_cells_ours"], cen["kit_cells_by_kind"]
    assert set(cen["kit_cells_by_kind"]) <= set(EXEMPT_KINDS)
    assert cen["by_library"]["ours"]["instances"] >= cen["cells"]["instances"] > 0


@slow
def test_gcd_clock_tree_of_our_stronger_buffers(gcd):
    """CTS builds gcd's clock tree of our buffers, and not of the weakest alone (it infers them
    from max_capacitance, which grows with drive: liberty.cell_conventions)."""
    bufs = gcd[1]["cts_buffers"]
    assert bufs and all(b.startswith("za_buf_") for b in bufs), bufs
    assert bufs != ["za_buf_1"], bufs


def test_plan_names_our_library_to_cts(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text("/* c */\nlibrary (zalabs_typ_1p20V_25C) {\n}\n")
    assert liberty_name(p) == "zalabs_typ_1p20V_25C"
    plan = library_plan(OURS_FULL, kit_cells())
    assert "CTS_LIB_NAME" not in plan.make_lines()
    plan.cts_lib = liberty_name(p)
    assert "override export CTS_LIB_NAME = zalabs_typ_1p20V_25C" in plan.make_lines()


@slow
def test_gcd_routes_clean(gcd):
    assert gcd[1].get("route_drvs") == 0, gcd[1]["failures"]


@slow
def test_gcd_drc_clean(gcd):
    assert gcd[1].get("drc_total") == 0, gcd[1]["failures"]


@slow
def test_gcd_lvs_match(gcd):
    assert gcd[1].get("lvs") == "match", gcd[1]["failures"]


@slow
def test_gcd_sta_three_corners(gcd):
    assert "sta" in gcd[1], gcd[1]["failures"]
    sta = gcd[1]["sta"]
    for corner in ("typ", "slow", "fast"):
        s = sta[corner]
        assert s["unannotated_drivers"] == 0
        assert s["max"]["slack_ns"] is not None and s["worst_slack_max_ns"] is not None
        assert s["power_w"]["total"] > 0
        assert s["max"]["za_cells_on_path"], "no cell of ours on the worst setup path"


# ---------------------------------------------------------------- the checks themselves (fast)

def _cell(name, inputs=(), outputs=None, seq="", lef_class="CORE", devices=4, area=10.0):
    c = LibCell(name, area, list(inputs), dict(outputs or {}), seq=seq, lef_class=lef_class,
                lef_area=area, devices=devices, in_liberty=True)
    c.kind = cell_kind(c)
    return c


def test_kind_of_each_cell_type():
    assert cell_kind(_cell("b", ["A"], {"X": "A"})) == "buf"
    assert cell_kind(_cell("i", ["A"], {"Y": "!A"})) == "inv"
    assert cell_kind(_cell("n", ["A", "B"], {"Y": "!(A&B)"})) == "logic"
    assert cell_kind(_cell("h", [], {"H": "1"})) == "tiehi"
    assert cell_kind(_cell("l", [], {"L": "0"})) == "tielo"
    assert cell_kind(_cell("d", ["D", "CLK"], {"Q": "IQ"}, seq="ff")) == "dff"
    assert cell_kind(_cell("f", lef_class="CORE SPACER", devices=0)) == "fill"
    assert cell_kind(_cell("c", lef_class="CORE SPACER", devices=2)) == "decap"
    assert cell_kind(_cell("a", ["A"], lef_class="CORE ANTENNACELL")) == "antenna"


def test_kind_of_kit_cells():
    kit = kit_cells()
    assert kit["sg13g2_buf_4"].kind == "buf" and kit["sg13g2_inv_1"].kind == "inv"
    assert kit["sg13g2_dfrbpq_1"].kind == "dff" and kit["sg13g2_tiehi"].kind == "tiehi"
    assert kit["sg13g2_fill_1"].kind == "fill" and kit["sg13g2_decap_4"].kind == "decap"
    assert kit["sg13g2_antennanp"].kind == "antenna" and kit["sg13g2_nand2_1"].kind == "logic"


OURS_NO_BUF = {c.name: c for c in [_cell("za_inv_1", ["A"], {"Y": "!A"}),
                                   _cell("za_nand2_1", ["A", "B"], {"Y": "!(A&B)"})]}
OURS_FULL = {**OURS_NO_BUF, **{c.name: c for c in [
    _cell("za_buf_1", ["A"], {"X": "A"}, area=5), _cell("za_buf_4", ["A"], {"X": "A"}, area=9),
    _cell("za_buf_8", ["A"], {"X": "A"}, area=14), _cell("za_dff_1", ["D", "CLK"], {"Q": "IQ"}, seq="ff"),
    _cell("za_tiehi", [], {"HI": "1"}), _cell("za_tielo", [], {"LO": "0"}),
    _cell("za_fill_1", lef_class="CORE SPACER", devices=0)]}}


def test_plan_refuses_a_library_without_buffer_flop_tie():
    kit = kit_cells()
    plan = library_plan(OURS_NO_BUF, kit)
    assert plan.missing == ["buf", "dff", "tiehi", "tielo"]
    # Every kit cell but fill and antenna is dont_use.
    assert set(plan.dont_use) == {n for n, c in kit.items() if c.kind not in EXEMPT_KINDS}
    assert plan.fill == sorted(n for n, c in kit.items() if c.kind == "fill")


def test_plan_never_lets_a_kit_logic_cell_stand_in():
    """A missing kind is refused, never filled with the kit's cell of that kind."""
    plan = library_plan(OURS_NO_BUF, kit_cells())
    assert plan.tiehi is None and plan.tielo is None and plan.min_buf is None
    assert "sg13g2_buf_1" in plan.dont_use and "sg13g2_tiehi" in plan.dont_use
    assert set(plan.fallback) == {"fill"}  # the tests' small library has no fill cell


def test_plan_uses_our_cells_when_present():
    plan = library_plan(OURS_FULL, kit_cells())
    assert plan.missing == [] and plan.fallback == {}
    assert plan.tiehi == ("za_tiehi", "HI") and plan.tielo == ("za_tielo", "LO")
    assert plan.min_buf == ("za_buf_1", "A", "X") and plan.abc_driver == "za_buf_4"
    assert plan.fill == ["za_fill_1"]
    mk = plan.make_lines()
    assert "override export TIEHI_CELL_AND_PORT = za_tiehi HI" in mk
    assert "sg13g2_buf_1" in mk.split("DONT_USE_CELLS = ")[1].splitlines()[0]


def _def(tmp_path, masters):
    comps = "".join(f"- u{i} {m} + PLACED ( 0 0 ) N ;\n" for i, m in enumerate(masters))
    p = tmp_path / "t.def"
    p.write_text(f"VERSION 5.8 ;\nCOMPONENTS {len(masters)} ;\n{comps}END COMPONENTS\nEND DESIGN\n")
    return p


def test_census_fails_on_a_kit_logic_cell(tmp_path):
    kit = kit_cells()
    cen = census(_def(tmp_path, ["za_nand2_1", "sg13g2_buf_1", "sg13g2_fill_1"]), OURS_FULL, kit)
    assert not cen["all_cells_ours"] and cen["kit_cells_by_kind"]["buf"] == {"sg13g2_buf_1": 1}
    assert cen["kit_logic_instances"] == 1 and cen["cells"]["instances"] == 2
    cen = census(_def(tmp_path, ["za_nand2_1", "mystery_cell"]), OURS_FULL, kit)
    assert not cen["all_cells_ours"] and cen["unknown_masters"] == ["mystery_cell"]


def test_census_passes_ours_with_kit_fill_and_antenna(tmp_path):
    cen = census(_def(tmp_path, ["za_nand2_1", "za_buf_4", "sg13g2_fill_2", "sg13g2_antennanp"]),
                 OURS_FULL, kit_cells())
    assert cen["all_cells_ours"] and cen["by_library"]["ours"]["instances"] == 2
    assert cen["fill_and_decap"]["instances"] == 1


def test_sta_unannotated_driver_counts_unless_output_is_open():
    text = "Found 2 unannotated drivers.\n clkload0/X\n u7/Y\nFound 0 partially unannotated drivers.\n"
    verilog = " sg13g2_buf_1 clkload0 (.A(n1));\n za_inv_1 u7 (.A(n2),\n    .Y(n3));\n"
    d = parse_sta(text, verilog)
    assert d["open_outputs"] == ["clkload0/X"] and d["unannotated_drivers"] == 1


def test_gds_content_ignores_time_stamps_only(tmp_path):
    import klayout.db as kdb
    files = []
    for i, w in enumerate((100, 100, 120)):
        ly = kdb.Layout()
        top = ly.create_cell("T")
        top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, w, 50))
        f = tmp_path / f"t{i}.gds"
        opt = kdb.SaveLayoutOptions()
        opt.gds2_write_timestamps = i == 1   # one with the writing time, one with none
        ly.write(str(f), opt)
        files.append(f)
    assert files[0].read_bytes() != files[1].read_bytes()
    assert gds_content(files[0]) == gds_content(files[1])
    assert gds_content(files[0]) != gds_content(files[2])
