"""za_dff_1, za_dffr_1, za_dffs_1: the same sign-off as every cell (kit DRC alone and in the
abutment array, kit LVS against the hand CDL, pin access on the Metal2 grid, template, no kit
look-alike), function and CLK -> Q of the extracted cell on a clocked ngspice bench
(tests/cases/flopbench.py, typ/slow/fast) beside the kit's sg13g2_dfrbpq_1 on the same bench,
and the flop damage cases, each caught by the check that names it.

Tests marked `slow` run the kit's DRC/LVS or ngspice; `-s` prints the measured figures.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from tests.cases import damage, flopbench
from zalabs import flops
from zalabs.catalogue import SEQ, build_cells, cell
from zalabs.checks.gdsin import gds_boundary
from zalabs.checks.pinaccess import pin_access_checks
from zalabs.checks.template import template_checks
from zalabs.extract import extract
from zalabs.grade import drc_checks_many
from zalabs.liberty import kit_cell_gds
from zalabs.lookalike import lookalike_check
from zalabs.signoff import run_lvs

slow = pytest.mark.slow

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


@slow
def test_kit_drc_alone_and_abutted(gds, tmp_path):
    res = drc_checks_many([(p, n) for n, p in gds.items()], tmp_path / "drc")
    for n in gds:
        for chk in res[n]:
            assert chk.passed, (n, chk.id, chk.evidence[:5])


@slow
def test_kit_lvs_matches_the_hand_cdl(gds, tmp_path):
    for n, p in gds.items():
        r = run_lvs(p, cell(n).cdl, n, tmp_path / n)
        assert r.matched, (n, r.evidence)


def _bench_all(spice: dict[str, Path], work: Path) -> dict[tuple[str, str], flopbench.BenchResult]:
    jobs = [(n, c) for n in spice for c in CORNERS]

    def one(job):
        n, c = job
        pin, forced = FLOPS.get(n, ("RESET_B", 0))
        return job, flopbench.run(spice[n], n, pin, forced, c, work / n / c)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, jobs))


@slow
def test_function_and_clk_to_q(gds, kit_gds, tmp_path):
    """Reset/set with the clock stopped high and low, captures of 0 and 1, D moving while CLK is
    high and while it is low, at typ/slow/fast; CLK -> Q (17 fF) beside the kit's dfrbpq_1."""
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


@slow
def test_bench_fails_a_flop_that_does_the_wrong_thing(gds, tmp_path):
    """The bench can fail: the reset flop benched as if RESET_B set Q to 1."""
    spice = extract(gds["za_dffr_1"], "za_dffr_1", tmp_path / "ext")
    r = flopbench.run(spice, "za_dffr_1", "RESET_B", 1, "typ", tmp_path / "bench")
    assert r.failures


# --- damage: each must be caught by the check that names it -------------------------------------

@slow
def test_damage_clk_and_d_labels_swapped(gds, tmp_path):
    """LVS fails, and the bench of the damaged cell fails too."""
    for n, p in gds.items():
        bad = damage.swap_labels(p, tmp_path / n / f"{n}.gds", "CLK", "D")
        r = run_lvs(bad, cell(n).cdl, n, tmp_path / n / "lvs")
        assert not r.matched, n
    n = "za_dff_1"
    spice = extract(tmp_path / n / f"{n}.gds", n, tmp_path / n / "ext")
    assert flopbench.run(spice, n, None, 0, "typ", tmp_path / n / "bench").failures


@slow
def test_damage_master_feedback_node_cut(gds, tmp_path):
    """LVS fails: the master feedback's NMOS stack (mb, clock) opened at its inner node x3."""
    for n, p in gds.items():
        x = flops.slot_x(n, "n", column="x3")
        assert len(x) == 1, (n, x)
        bad = damage.cut_diffusion_node(p, tmp_path / n / f"{n}.gds", x[0], "n")
        r = run_lvs(bad, cell(n).cdl, n, tmp_path / n / "lvs")
        assert not r.matched, n


@slow
def test_damage_reset_or_set_device_removed(gds, tmp_path):
    """LVS fails: za_dffr_1's master-feedback RESET_B PMOS, za_dffs_1's SET_B PMOS of the master
    NAND removed."""
    for n, pin in (("za_dffr_1", "RESET_B"), ("za_dffs_1", "SET_B")):
        x = flops.slot_x(n, "p", gate=pin)
        assert x, (n, pin)
        bad = damage.remove_device(gds[n], tmp_path / n / f"{n}.gds", x[0], "p")
        r = run_lvs(bad, cell(n).cdl, n, tmp_path / n / "lvs")
        assert not r.matched, (n, pin)
