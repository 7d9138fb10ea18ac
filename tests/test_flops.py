"""za_dff_1, za_dffr_1, za_dffs_1: the same sign-off as every cell (read from the check batch:
kit DRC alone and in the abutment array, kit LVS against the hand CDL, the clocked bench against
the Verilog model at typ/slow/fast, pin access, template, no kit look-alike); function and
CLK -> Q of the extracted cell on a directed clocked bench (tests/cases/flopbench.py) beside the
kit's sg13g2_dfrbpq_1. The flop damage cases (CLK/D swapped, master feedback cut, reset/set
device removed) are cases flop_* of tests/cases/registry.py. `-s` prints the measured figures.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from tests.cases import flopbench
from zalabs import flops
from zalabs.catalogue import SEQ, build_cells, cell
from zalabs.checks.gdsin import gds_boundary
from zalabs.checks.pinaccess import pin_access_checks
from zalabs.checks.template import template_checks
from zalabs.extract import extract
from zalabs.liberty import kit_cell_gds
from zalabs.lookalike import lookalike_check

# cell -> (asynchronous pin, the Q it forces)
FLOPS = {"za_dff_1": (None, 0), "za_dffr_1": ("RESET_B", 0), "za_dffs_1": ("SET_B", 1)}
KIT = "sg13g2_dfrbpq_1"
CORNERS = ("typ", "slow", "fast")


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> dict[str, Path]:
    out = tmp_path_factory.mktemp("flops")
    build_cells(list(FLOPS), out / "gds", Path("build/devices"))
    return {n: out / "gds" / f"{n}.gds" for n in FLOPS}


@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory) -> Path:
    return kit_cell_gds(KIT, tmp_path_factory.mktemp("kit") / f"{KIT}.gds")


def _width(path: Path, name: str | None = None) -> float:
    return round(gds_boundary(path, name).width(), 3)


def test_catalogue_entries():
    for n in FLOPS:
        d = cell(n)
        assert d.kind == SEQ and d.clock == "CLK" and d.outputs == ("Q",)
        assert d.cdl.is_file() and d.verilog.is_file()


def test_widths_against_the_kit(gds, tmp_path):
    kit = {k: _width(kit_cell_gds(k, tmp_path / f"{k}.gds"), k) for k in ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")}
    w = {n: _width(p, n) for n, p in gds.items()}
    print(f"\n[area] widths (um): {w}; kit {kit}")
    assert w["za_dff_1"] <= 11.5 < kit["sg13g2_dfrbpq_1"]
    for n in ("za_dffr_1", "za_dffs_1"):
        assert w[n] <= kit["sg13g2_dfrbp_1"], (n, w[n])


def test_pin_access_and_template(gds):
    for n, p in gds.items():
        ly = kdb.Layout()
        ly.read(str(p))
        c = ly.top_cell()
        pins = list(cell(n).inputs + cell(n).outputs)
        for chk in template_checks(ly, c, pins) + pin_access_checks(ly, c):
            assert chk.passed, (n, chk.id, chk.evidence)


def test_no_kit_lookalike(gds):
    for n, p in gds.items():
        chk = lookalike_check(p, n)
        assert chk.passed, (n, chk.evidence)


@pytest.mark.parametrize("name", list(FLOPS))
def test_signoff(results, name):
    """Kit DRC alone and abutted, LVS against the hand CDL, the clocked bench against the Verilog
    model at typ/slow/fast, pin access, template, no look-alike: from the check batch."""
    r = results.report(f"signoff/{name}")
    assert r.passed, r.table()
    assert {"DRC", "ABUT", "LVS", "EXT.function", "PIN.access", "KIT.lookalike"} <= {c.id for c in r.checks}
    assert "clocked bench" in r["EXT.function"].title


def _bench_all(spice: dict[str, Path], work: Path) -> dict[tuple[str, str], flopbench.BenchResult]:
    jobs = [(n, c) for n in spice for c in ("typ",)]

    def one(job):
        n, c = job
        pin, forced = FLOPS.get(n, ("RESET_B", 0))
        return job, flopbench.run(spice[n], n, pin, forced, c, work / n / c)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, jobs))


def test_function_and_clk_to_q(gds, kit_gds, tmp_path):
    """Reset/set with the clock stopped high and low, captures of 0 and 1, D moving while CLK is
    high and while it is low (typ: the three corners are the sign-off's clocked bench);
    CLK -> Q (17 fF) beside the kit's dfrbpq_1."""
    spice = {n: extract(p, n, tmp_path / "ext" / n) for n, p in gds.items()}
    spice[KIT] = extract(kit_gds, KIT, tmp_path / "ext" / KIT)
    res = _bench_all(spice, tmp_path / "bench")
    for (n, c), r in res.items():
        assert r.samples >= 18, (n, c, r.samples)
        assert not r.failures, (n, c, r.failures)
        assert r.clk_q_rise and r.clk_q_fall, (n, c)

    def worst(n, c="typ"):
        r = res[(n, c)]
        return max(max(r.clk_q_rise), max(r.clk_q_fall))

    print("\n[clk->q] typ, ps (rise / fall): " + "; ".join(
        f"{n} {max(res[(n, 'typ')].clk_q_rise) * 1e12:.0f} / {max(res[(n, 'typ')].clk_q_fall) * 1e12:.0f}"
        for n in [*FLOPS, KIT]))
    # Measured: dff 1.09 x the kit's worst edge, dffr 1.10 x, dffs 1.24 x (its cp comes from a
    # NAND2 on one finger).
    assert worst("za_dff_1") <= 1.15 * worst(KIT)
    assert worst("za_dffr_1") <= 1.15 * worst(KIT)
    assert worst("za_dffs_1") <= 1.3 * worst(KIT)


def test_bench_fails_a_flop_that_does_the_wrong_thing(gds, tmp_path):
    """The bench can fail: the reset flop benched as if RESET_B set Q to 1."""
    spice = extract(gds["za_dffr_1"], "za_dffr_1", tmp_path / "ext")
    r = flopbench.run(spice, "za_dffr_1", "RESET_B", 1, "typ", tmp_path / "bench")
    assert r.failures
