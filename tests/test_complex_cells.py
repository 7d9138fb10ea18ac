"""The complex library cells (zalabs.complexgates): the same sign-off as every cell (read from the
check batch), no wider than the kit's, and damaged copies each check must catch (cases lib_* of
tests/cases/registry.py)."""
from __future__ import annotations

import pytest

from zalabs import kitlef
from zalabs.catalogue import catalogue
from zalabs.checks.gdsin import gds_boundary

CELLS = sorted(n for n, d in catalogue().items() if d.source.startswith("complexgates"))


def test_the_complex_cells_are_listed():
    assert CELLS == sorted(["za_a21oi_1", "za_o21ai_1", "za_a22oi_1", "za_xor2_1", "za_xnor2_1",
                            "za_mux2_1"])


@pytest.mark.parametrize("name", CELLS)
def test_signoff(results, name):
    r = results.report(f"signoff/{name}")
    assert r.passed, r.table()
    assert {"DRC", "ABUT", "LVS", "EXT.function", "PIN.access", "TPL.height", "KIT.lookalike"} <= \
        {c.id for c in r.checks}


@pytest.mark.parametrize("name", CELLS)
def test_no_wider_than_the_kit(ref_gds, name):
    ours = gds_boundary(ref_gds[name], name).width()
    kit, _ = kitlef.macro_size(catalogue()[name].kit_nearest)
    assert ours <= kit + 1e-6, (name, ours, kit)
