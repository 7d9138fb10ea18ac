"""Every za_* cell in one block through OpenROAD-flow-scripts: kit DRC clean, deep LVS match,
OpenSTA times a path through our cells with the SPEF. About 2.5 min on 2 cores when the
Liberty is committed (lib/) or cached; characterising it first takes far longer."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from zalabs.block import run_block
from zalabs.build import build_all

OUT = Path("build/test_block")

# No skip when the flow is missing: a machine without it fails here, loudly.
pytestmark = [pytest.mark.slow]


@pytest.fixture(scope="module")
def block() -> tuple[int, dict, list[str]]:
    cells = OUT / "cells"
    assert build_all(cells) == 0
    rc = run_block(OUT, cells)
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
