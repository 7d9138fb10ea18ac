"""Our cells in real blocks through OpenROAD-flow-scripts.

za_block: every za_* cell once; kit DRC clean, deep LVS match, OpenSTA times a path through our
cells with the SPEF. About 2.5 min on 2 cores when the Liberty is committed (lib/) or cached.

gcd: ORFS's own gcd on our cells only (every kit logic cell dont_use, stock make_tracks.tcl):
0 route DRVs, kit DRC 0, deep LVS match, every standard cell ours, STA at typ/slow/fast. The
result comes from the `block` stage of `zalabs ci` (build/block/gcd.json); when it is missing
or was made from other inputs, the fixture runs the flow once.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from zalabs.block import DESIGN, EXEMPT_KINDS, run_block
from zalabs.build import build_all

OUT = Path("build/test_block")
# Where `zalabs ci` / `make block` put the gcd result (OUT/block of `zalabs block --out build`).
BUILD = Path("build")

# No skip when the flow is missing: a machine without it fails here, loudly.
pytestmark = [pytest.mark.slow]


@pytest.fixture(scope="module")
def block() -> tuple[int, dict, list[str]]:
    cells = OUT / "cells"
    assert build_all(cells) == 0
    rc = run_block(OUT, cells, design=DESIGN)
    return rc, json.loads((OUT / "block.json").read_text()), sorted(json.loads((cells / "cells.json").read_text()))


def test_block_passes(block):
    rc, facts, _ = block
    assert rc == 0, facts["failures"]


def test_every_cell_in_final_netlist(block):
    _, facts, names = block
    assert facts["za_instances"] == names


def test_drc_clean(block):
    assert block[1]["drc_total"] == 0, block[1]["drc_rules"]


def test_lvs_match(block):
    assert block[1]["lvs"] == "match", block[1]["failures"]


def test_routed_on_graded_grid(block):
    f = block[1]
    assert f["block_metal2_tracks_nm"]["step"] == f["kit_metal2_pitch_nm"]
    assert f["stdCellPinNoAp"] == 0


def test_sta_reports_path_through_our_cells(block):
    sta = block[1]["sta"]
    for corner in ("typ", "slow", "fast"):
        assert "max" in sta[corner] and sta[corner]["max"]["slack_ns"] is not None
        assert sta[corner]["unannotated_drivers"] == 0
    assert set(sta["typ"]["max"]["za_cells_on_path"]) == set(block[2])


# ---------------------------------------------------------------- ORFS gcd on our cells

@pytest.fixture(scope="module")
def gcd() -> tuple[int, dict]:
    if not (BUILD / "cells.json").is_file():
        assert build_all(BUILD) == 0
    # Reuses build/block/gcd.json when it was made from the same inputs (the ci block stage).
    rc = run_block(BUILD / "block", BUILD, design="gcd", allow_kit="", reuse=True)
    return rc, json.loads((BUILD / "block" / "gcd.json").read_text())


def test_gcd_passes(gcd):
    rc, facts = gcd
    assert rc == 0, facts["failures"]


def test_gcd_made_without_kit_fallback(gcd):
    assert gcd[1]["allow_kit"] == []


def test_gcd_every_standard_cell_ours(gcd):
    f = gcd[1]
    assert not f["plan"]["missing"], f["failures"]
    assert "census" in f, f["failures"]
    cen = f["census"]
    assert cen["all_cells_ours"], cen["kit_cells_by_kind"]
    assert set(cen["kit_cells_by_kind"]) <= set(EXEMPT_KINDS)
    assert cen["by_library"]["ours"]["instances"] >= cen["cells"]["instances"] > 0


def test_gcd_routes_clean(gcd):
    assert gcd[1].get("route_drvs") == 0, gcd[1]["failures"]


def test_gcd_drc_clean(gcd):
    assert gcd[1].get("drc_total") == 0, gcd[1]["failures"]


def test_gcd_lvs_match(gcd):
    assert gcd[1].get("lvs") == "match", gcd[1]["failures"]


def test_gcd_sta_three_corners(gcd):
    assert "sta" in gcd[1], gcd[1]["failures"]
    sta = gcd[1]["sta"]
    for corner in ("typ", "slow", "fast"):
        s = sta[corner]
        assert s["unannotated_drivers"] == 0
        assert s["max"]["slack_ns"] is not None and s["worst_slack_max_ns"] is not None
        assert s["power_w"]["total"] > 0
        assert s["max"]["za_cells_on_path"], "no cell of ours on the worst setup path"
