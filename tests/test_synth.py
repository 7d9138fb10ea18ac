"""Synthesis onto one library alone (zalabs.synth, yosys + ABC): the functions the kit maps to
one inverted-input or four-input cell map to one cell of ours too, and the sequential cells of
a Liberty are told from the combinational ones."""
from pathlib import Path

import pytest

from zalabs.liberty import corner_suffix
from zalabs.synth import sequential_cells, synthesize
from zalabs.tech import STD_LIB, SetupError, kit_path
from zalabs.views import LIB_DIR

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "synth_bubbled.v"
OURS = ROOT / LIB_DIR / "zalabs_typ_1p20V_25C.lib"


def kit_lib() -> Path:
    return kit_path(STD_LIB.format(corner=corner_suffix("typ")))


def test_the_kit_and_we_map_each_function_to_one_cell(tmp_path):
    kit = synthesize(CASE, "synth_bubbled", kit_lib(), tmp_path / "kit")
    assert kit.cells == {"sg13g2_nand2b_1": 1, "sg13g2_nor2b_1": 1, "sg13g2_nor4_1": 1}
    ours = synthesize(CASE, "synth_bubbled", OURS, tmp_path / "ours")
    assert ours.cells == {"za_nand2b_1": 1, "za_nor2b_1": 1, "za_nor4_1": 1}
    assert ours.sequential_area == 0 and ours.area > 0


def test_sequential_cells_of_a_liberty():
    ours = sequential_cells(OURS)
    assert {"za_dff_1", "za_dffr_1", "za_dffs_1"} <= ours
    assert not any(n.startswith(("za_nand", "za_nor", "za_inv", "za_buf")) for n in ours)
    kit = sequential_cells(kit_lib())
    assert "sg13g2_dfrbpq_1" in kit and "sg13g2_dlhq_1" in kit and "sg13g2_nand2_1" not in kit


def test_a_missing_liberty_is_a_setup_error(tmp_path):
    with pytest.raises(SetupError, match="synthesis input missing"):
        synthesize(CASE, "synth_bubbled", tmp_path / "none.lib", tmp_path / "w")
