"""Sequential characterisation on the kit's own flop (extracted from a scratch copy of the kit
GDS; nothing of the kit is committed): tables, constraints against the kit's Liberty, the
Liberty text read and timed by OpenSTA, the re-simulation check and its damage case."""
import dataclasses
import math
from pathlib import Path

import pytest

from tests.cases import damage
from zalabs import extract as ex
from zalabs import liberty as lib
from zalabs import seqchar as sc
from zalabs import sta
from zalabs.tech import STD_LIB, kit_path

KIT = "sg13g2_dfrbpq_1"
TEST_CELL = "za_test_dffr"
FLOP = sc.Flop(KIT, async_pin="RESET_B")


@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory) -> Path:
    return lib.kit_cell_gds(KIT, tmp_path_factory.mktemp("kitflop") / f"{KIT}.gds")


@pytest.fixture(scope="module")
def kit_spice(kit_gds) -> Path:
    return ex.extract(kit_gds, KIT, kit_gds.parent / "ext")


@pytest.fixture(scope="module")
def char(kit_gds, kit_spice, tmp_path_factory):
    d = tmp_path_factory.mktemp("char")
    log = []
    out = sc.characterise([(kit_spice, FLOP, lib.cell_area(kit_gds, KIT))], ["typ"],
                          work_dir=d, log=log)
    return out[(KIT, "typ")], log


@pytest.fixture(scope="module")
def scratch_lib(char, tmp_path_factory) -> Path:
    """Our Liberty of the kit flop, renamed za_test_dffr (a scratch file, never committed)."""
    ch = dataclasses.replace(char[0], flop=dataclasses.replace(FLOP, name=TEST_CELL))
    p = tmp_path_factory.mktemp("lib") / "za_test_typ.lib"
    p.write_text(lib.library_text([], "typ", [ch]))
    return p


def _kit_lib():
    return lib.read_liberty(kit_path(STD_LIB.format(corner=lib.corner_suffix("typ"))))


# ---------------------------------------------------------------- tables

def test_tables_complete_and_physical(char):
    ch, log = char
    assert len(ch.clkq[1]) == 7 and all(len(r) == 7 for r in ch.clkq[1])
    for v in (1, 0):
        for row in ch.clkq[v]:
            assert all(p.delay > 0 and p.slew > 0 for p in row)
            assert row[-1].delay > row[0].delay  # more load, more delay
    assert all(p.delay > 0 for row in ch.clear for p in row)
    n = len(sc.constraint_slews("typ"))
    for t in (ch.setup, ch.hold):
        assert all(len(t[v]) == n and all(len(r) == n for r in t[v]) for v in (1, 0))
    for kind in ("clk_high", "clk_low", "async"):
        assert len(ch.mpw[kind]) == n and all(0 < w < 5e-9 for w in ch.mpw[kind])
    assert len(ch.leakage) == 12 and all(0 < w < 5e-9 for _, w in ch.leakage)
    for key, evs in ch.passive.items():
        assert all(e.cap > 0 for e in evs), key
    # clock energy with D static: positive, of the order of a few x 10 fJ per cycle
    assert all(5e-15 < e < 100e-15 for e in ch.clk_energy)
    assert sum(n for _, n, _ in log) > 500  # the searches really ran


def test_clk_to_q_near_the_kit_liberty(scratch_lib):
    """The harness lands within the combinational cells' harness difference of the kit's own
    tables (kit_compare.md: kit-harness / kit-Liberty 1.04-1.13 on delays; TOOLCHAIN.md: the
    kit schematic 3-5 % mean, 9 % worst): mean within 10 %, worst within 20 %."""
    ours, kit = lib.read_liberty(scratch_lib), _kit_lib()
    for n in ("cell_rise", "cell_fall"):
        a = lib.table(sc._timing(ours.group("cell", TEST_CELL), "Q", "CLK", "rising_edge")
                      .group(n), ours)
        b = lib.table(sc._timing(kit.group("cell", KIT), "Q", "CLK", "rising_edge").group(n), kit)
        errs = [x / y - 1 for ra, rb in zip(a.values, b.values) for x, y in zip(ra, rb)]
        assert sum(map(abs, errs)) / len(errs) < 0.10, n
        assert max(map(abs, errs)) < 0.20, n


# ---------------------------------------------------------------- constraints vs the kit

def _kit_constraint(kind: str, edge: str, d_slew_ns: float, c_slew_ns: float) -> float:
    g = _kit_lib().group("cell", KIT)
    t = sc._timing(g, "D", "CLK", f"{kind}_rising").group(f"{edge}_constraint")
    return lib.table(t, _kit_lib()).at(d_slew_ns, c_slew_ns)


@pytest.fixture(scope="module")
def capture(char, kit_spice, tmp_path_factory):
    """Our capture boundaries (right state, any delay) at the diagonal grid points."""
    k = lib.kit_conventions("typ")
    cs = [float(x) * k.time for x in sc.constraint_slews("typ")]
    load = float(k.loads[sc.CONSTRAINT_LOAD_INDEX]) * k.cap
    cells = {KIT: sc._Cell(FLOP, kit_spice, ex.subckt_ports(kit_spice, KIT))}
    gens = {}
    for i in range(len(cs)):
        for v in (1, 0):
            for kind, fn in (("setup", sc.setup_search), ("hold", sc.hold_search)):
                srch = dataclasses.replace(fn(FLOP, "typ", cs[i], cs[i], v, load), kind="capture")
                gens[(kind, v, i)] = (KIT, sc.run_search(srch))
    return sc.drive(cells, gens, tmp_path_factory.mktemp("capture"), 2)


def test_setup_hold_sane_and_beside_the_kit(char, capture):
    """Our constraint grid is the kit's constraint index without 1.263 ns and with 0.04239 and
    0.0966 ns (where our flops' constraints bend); the points on the kit's index compare without
    interpolation, and only those are compared.

    Tolerance |ours - kit| <= 0.4 t_nom + 5 % of (D ramp + CLK ramp), t_nom the bench's
    nominal CLK->Q (0.24-0.62 ns over the CLK slews). Why: (1) the criterion - the kit's is
    not published; ours (10 % push-out) lies 0.18-0.44 t_nom (43-105 ps, measured here at the
    diagonal points) beyond our own capture boundary, and the kit's values are not at our
    capture boundary either (20-110 ps off it for setup), so a criterion term of the order of
    the push-out span, 0.4 t_nom; (2) the harness - TOOLCHAIN.md finds 3-5 % mean, 9 % worst
    on delays between the kit schematic and its tables; a constraint moves with the time D
    (and CLK) take to cross the latch threshold, so the term scales with the ramps: 5 %.
    Measured: setup 29-190 ps above the kit, hold within 30 ps."""
    ch, _ = char
    cs = [float(x) for x in sc.constraint_slews("typ")]
    assert cs == [0.0186, 0.04239, 0.0966, 0.51636, 2.5074]
    on_kit = [i for i, x in enumerate(cs) if x in (0.0186, 0.51636, 2.5074)]
    for v, edge in ((1, "rise"), (0, "fall")):
        for i, sd in ((i, cs[i]) for i in on_kit):
            for j, sk in ((j, cs[j]) for j in on_kit):
                ours_s = ch.setup[v][i][j] * 1e9
                ours_h = ch.hold[v][i][j] * 1e9
                t_nom = ch.searches[f"setup/{v}/{i}/{j}"].nominal * 1e9
                tol = 0.4 * t_nom + 0.05 * (sd + sk) / 0.6
                kit_s = _kit_constraint("setup", edge, sd, sk)
                kit_h = _kit_constraint("hold", edge, sd, sk)
                assert -0.5 < ours_s < 1.5 and -1.0 < ours_h < 0.5  # sane
                assert abs(ours_s - kit_s) <= tol, (edge, sd, sk, ours_s, kit_s, tol)
                assert abs(ours_h - kit_h) <= tol, (edge, sd, sk, ours_h, kit_h, tol)
                # a flop needs setup + hold > 0 (a window, not a hole)
                assert ours_s + ours_h > 0


def test_push_out_criterion_is_beyond_the_capture_boundary(char, capture):
    """10 % push-out must come later (setup) / later (hold) than merely capturing the value;
    and not absurdly far: within the nominal CLK->Q."""
    ch, _ = char
    for i in range(len(sc.constraint_slews("typ"))):
        for v in (1, 0):
            for kind in ("setup", "hold"):
                ours = getattr(ch, kind)[v][i][i]
                cap = capture[(kind, v, i)].value
                t_nom = capture[(kind, v, i)].nominal
                assert cap <= ours + sc.BISECT_RES, (kind, v, i, cap, ours)
                assert ours - cap < t_nom, (kind, v, i, cap, ours)


def test_search_criterion_holds_at_the_result(char, kit_spice, tmp_path):
    """Re-simulated (in another deck), the reported setup has a push-out <= 10 % and the
    failing end of the final bracket, 2 ps earlier, has more (deterministic benches)."""
    ch, _ = char
    k = lib.kit_conventions("typ")
    s = sc.setup_search(FLOP, "typ", float(k.slews[0]) * k.time, float(k.slews[0]) * k.time, 1,
                        float(k.loads[1]) * k.cap)
    res = ch.searches["setup/1/0/0"]
    assert res.value == ch.setup[1][0][0]
    assert res.bracket[1] - res.bracket[0] <= sc.BISECT_RES * 1.01
    window = max(0.3e-9, 1.5 * res.nominal)
    probes = [s.make(s.far), s.make(res.value, window), s.make(res.bracket[0], window)]
    cells = {KIT: sc._Cell(FLOP, kit_spice, ex.subckt_ports(kit_spice, KIT))}
    w = sc.run_trials(cells, [(KIT, p.trial) for p in probes], tmp_path, 2, "crit")
    nominal, at, before = (p.measure(x_) for p, x_ in zip(probes, w))
    assert nominal == res.nominal
    assert at is not None and at / nominal - 1 <= sc.PUSH_OUT
    assert before is None or before / nominal - 1 > sc.PUSH_OUT


# ---------------------------------------------------------------- the Liberty text

def test_liberty_follows_the_kit_structure(scratch_lib):
    L = lib.read_liberty(scratch_lib)
    g = L.group("cell", TEST_CELL)
    ff = g.group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attrs["clocked_on"].strip('"') == "CLK" and ff.attrs["next_state"].strip('"') == "D"
    assert ff.attrs["clear"].strip('"') == "!RESET_B"
    kinds = {(p.args[0], t.attrs["related_pin"], t.attrs["timing_type"])
             for p in g.groups_named("pin") for t in p.groups_named("timing")}
    assert kinds == {("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"),
                     ("CLK", "CLK", "min_pulse_width"), ("D", "CLK", "setup_rising"),
                     ("D", "CLK", "hold_rising"), ("RESET_B", "CLK", "recovery_rising"),
                     ("RESET_B", "CLK", "removal_rising"),
                     ("RESET_B", "RESET_B", "min_pulse_width")}
    assert g.group("pin", "CLK").attrs["clock"] == "true"
    assert len(g.groups_named("leakage_power")) == 12
    clear = sc._timing(g, "Q", "RESET_B", "clear")
    assert clear.group("cell_fall") is not None and clear.group("cell_rise") is None
    for p in ("CLK", "D", "RESET_B"):
        assert float(g.group("pin", p).attrs["capacitance"]) > 0
    assert flop_text_stable(scratch_lib)


def flop_text_stable(path: Path) -> bool:
    # no time stamps, fixed decimals: the text is a pure function of the numbers
    t = path.read_text()
    return "date" not in t and "e-0" not in t


def test_opensta_reads_and_times_flop_to_flop(scratch_lib, tmp_path):
    run = sta.check_liberty([scratch_lib], tmp_path / "read")
    assert run.ok, run.problems
    res = sc.time_flop_path([scratch_lib], TEST_CELL, 0.0966, 0.0234, work_dir=tmp_path / "path")
    assert res.run.ok, res.run.problems
    assert "library setup time" in res.run.output and "library hold time" in res.run.output
    # the checks OpenSTA applies are our tables at the path's D slew and the CLK slew
    L = lib.read_liberty(scratch_lib)
    g = L.group("cell", TEST_CELL)
    for kind, path, value in (("setup", "max", res.setup), ("hold", "min", res.hold)):
        e = "rise" if res.d_rise[path] else "fall"
        t = lib.table(sc._timing(g, "D", "CLK", f"{kind}_rising").group(f"{e}_constraint"), L)
        assert value == pytest.approx(t.at(res.d_slew[path], 0.0966), abs=2e-6), kind
    assert res.max_slack is not None and res.min_slack is not None


# ---------------------------------------------------------------- re-simulation and damage

def test_resim_passes_and_setup_halved_fails(scratch_lib, kit_spice, tmp_path):
    ok = sc.flop_resim_check(scratch_lib, TEST_CELL, kit_spice, "typ", subckt=KIT,
                             work_dir=tmp_path / "ok")
    assert ok.passed, str(ok)
    k = lib.kit_conventions("typ")
    assert all(abs(ok.rows[0].at[0] - float(s)) > 1e-3 for s in k.slews)  # off the grid
    assert all(abs(ok.rows[0].at[1] - float(x)) > 1e-4 for x in k.loads)
    bad = tmp_path / "halved.lib"
    bad.write_text(damage.liberty_setup_halved(scratch_lib.read_text(), TEST_CELL))
    r = sc.flop_resim_check(bad, TEST_CELL, kit_spice, "typ", subckt=KIT,
                            work_dir=tmp_path / "bad")
    assert not r.passed
    failed = [row.table for row in r.rows if not row.passed]
    assert failed == ["setup_rising rise_constraint"], str(r)
    assert r.rows[-1].error == pytest.approx(-0.5, abs=0.1)


def test_determinism_of_a_search(char, kit_spice, tmp_path):
    """The same search run again (in other decks, beside other trials) gives the same bits."""
    ch, _ = char
    k = lib.kit_conventions("typ")
    cs = [float(x) * k.time for x in sc.constraint_slews("typ")]
    cells = {KIT: sc._Cell(FLOP, kit_spice, ex.subckt_ports(kit_spice, KIT))}
    gens = {"h": (KIT, sc.run_search(sc.hold_search(FLOP, "typ", cs[1], cs[0], 0,
                                                    float(k.loads[1]) * k.cap)))}
    r = sc.drive(cells, gens, tmp_path, 2)
    assert r["h"].value == ch.hold[0][1][0]
    assert math.isfinite(r["h"].value)
