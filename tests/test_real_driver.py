"""The real-driver test: our cells driven by real inverters (ours za_inv_1 and the kit's inv_1,
light to heavy, through 5 / 40 / 200 fF), each itself driven by a pre-driver of its kind, against
the committed Liberty's lookup at the slew that arrives, at typ and slow
(tests/cases/realdriver.py); the comparison is shown to catch a table off by just past the
tolerance on each side, swapped rise/fall tables, a missing or garbled Liberty, a missing arc and
a bench whose output never switches.

The pin capacitance seen from the driver, twice. (1) When the driver is ours, its own za_inv_1
A->Y arc looked up at the slew measured at its input (the pre-driver's output) and at its extra
capacitor + the driven pin's capacitance must give the simulated driver delay (and, reported
apart, its transition) within tolerances.real_driver; shown to catch the pin capacitance scaled
so that the driver delay moves just past the tolerance on each side (its twin just inside
passes) and a pin without any capacitance. (2) Directly: the plain capacitor C_eq that gives the
same driver (same pre-driver) the 50 % delay the pin gives it, from bare references in the same
decks, must be the pin's rise_/fall_capacitance within tolerances.pin_cap, judged at the light
extra load (realdriver.PIN_CAP_DRIVE_LOADS; the heavier ones are shown, not judged); shown to
catch the capacitance scaled just past the tolerance on each side (just inside passes), a pin
without capacitance and a delay the references do not bracket.

A lookup at a load below the table's second load index value (5 fF; the driver's own arc behind
5 fF extra) is the Liberty's bilinear interpolation between the kit's first two load points,
1 and 23.4 fF, where delay and transition bend: there our harness itself, at the very slew and
load, reads up to 14 % above the table (za_inv_1 typ, 0.615 ns, 5 fF: 0.1367 ns against
0.1177). Those comparisons are a listed miss (docs/NOT_MET.md, MISS_ROW): printed, never a
pass, and they do not fail the test while that row stands; every other comparison must pass."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from tests.cases import realdriver as rd
from zalabs import spec
from zalabs.liberty import library_name, table

ROOT = Path(__file__).resolve().parents[1]
MARGIN = 0.01  # how far past (or inside) the tolerance a planted table error lies


def tolerance() -> float:
    return spec.number("tolerances", "real_driver")


def pin_cap_tolerance() -> float:
    return spec.number("tolerances", "pin_cap")


def committed(corner: str) -> Path:
    return ROOT / "lib" / f"{library_name(corner)}.lib"


MISS_ROW = "| Liberty lookup between the first two load index values"


def second_load(lib_path: Path, arc: rd.Arc) -> float:
    """The second load index value (F) of the arc's default cell_rise table."""
    lib = rd.load_liberty(lib_path)
    _, c_unit = rd.units(lib, lib_path)
    return table(rd.default_arc(lib, lib_path, arc).group("cell_rise"), lib).index_2[1] * c_unit


def split_misses(rows, lib_path: Path, load_of, arc_of,
                 not_met: Path = ROOT / "docs" / "NOT_MET.md") -> tuple[list, list]:
    """(judged, listed misses): a row whose lookup load is below the second load index value of
    its arc's table is the listed miss of MISS_ROW, which must stand in docs/NOT_MET.md."""
    second = {}
    judged, misses = [], []
    for r in rows:
        arc = arc_of(r)
        if arc not in second:
            second[arc] = second_load(lib_path, arc)
        (misses if load_of(r) < second[arc] * (1 - 1e-9) else judged).append(r)
    if misses:
        listed = Path(not_met).read_text()
        assert any(line.startswith(MISS_ROW) for line in listed.splitlines()), \
            f"{len(misses)} comparisons below the second load index value, and no row " \
            f"'{MISS_ROW} ...' in docs/NOT_MET.md lists them"
    return judged, misses


@pytest.fixture(scope="module")
def nets(ref_gds, tmp_path_factory):
    return rd.netlists(rd.cells_needed(rd.cases()), ref_gds, tmp_path_factory.mktemp("rd_nets"))


@pytest.fixture(scope="module")
def bench(nets, tmp_path_factory):
    """Every case at typ and slow (one simulation batch for the whole file): the cells' edges
    and our driver's."""
    return rd.simulate(rd.cases(), rd.CORNERS, nets, tmp_path_factory.mktemp("rd_sim"),
                       {c: committed(c) for c in rd.CORNERS})


@pytest.fixture(scope="module")
def edges(bench):
    return bench[0]


@pytest.fixture(scope="module")
def driver_edges(bench):
    return bench[1]


def _edges_of(edges, corner, arc, driver="ours", drive_load=rd.DRIVE_LOADS[-1], load=rd.LOADS[1]):
    got = [e for e in edges if e.corner == corner and e.case.arc == arc and e.case.driver == driver
           and e.case.drive_load == drive_load and e.case.load == load]
    assert len(got) == 2, f"expected a rise and a fall edge of {arc.name}, got {len(got)}"
    return got


def _driver_edges_of(driver_edges, corner, arc, drive_load=rd.DRIVE_LOADS[0], load=rd.LOADS[1]):
    got = [e for e in driver_edges if e.corner == corner and e.case.arc == arc
           and e.case.drive_load == drive_load and e.case.load == load]
    assert sorted(e.out_rise for e in got) == [False, True], \
        f"expected our driver's rise and fall into {arc.name}, got {[e.out_rise for e in got]}"
    return got


# ---------------------------------------------------------------- editing a copy of the Liberty

def _block(text: str, header: str, lo: int = 0, hi: int | None = None) -> list[tuple[int, int]]:
    """Spans (header start, closing brace end) of the groups whose header matches `header`
    (a regex ending before the '{') inside text[lo:hi]."""
    hi = len(text) if hi is None else hi
    spans = []
    for m in re.compile(header + r"\s*\{").finditer(text, lo, hi):
        depth, k = 0, m.end() - 1
        while True:
            if text[k] == "{":
                depth += 1
            elif text[k] == "}":
                depth -= 1
                if depth == 0:
                    break
            k += 1
        spans.append((m.start(), k + 1))
    return spans


def _arc_span(text: str, arc: rd.Arc) -> tuple[int, int]:
    (c0, c1), = _block(text, rf"cell \({re.escape(arc.cell)}\)")
    (p0, p1), = _block(text, rf"pin \({re.escape(arc.output)}\)", c0, c1)
    found = [(a, b) for a, b in _block(text, r"timing \(\)", p0, p1)
             if re.search(rf'related_pin : "?{re.escape(arc.pin)}"?;', text[a:b])
             and "when :" not in text[a:b]]
    assert len(found) == 1, f"{arc.name}: {len(found)} default timing groups in the copy"
    return found[0]


def scaled(text: str, arc: rd.Arc, factors: dict[str, float]) -> str:
    """The Liberty text with the default arc's tables (by quantity) multiplied by factors."""
    a, b = _arc_span(text, arc)
    block = text[a:b]
    for q, f in factors.items():
        (t0, t1), = _block(block, rf"\b{q} \(\w+\)")
        tbl = block[t0:t1]
        v = tbl.index("values (")
        body = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda m: f"{float(m.group(0)) * f:.10g}", tbl[v:])
        block = block[:t0] + tbl[:v] + body + block[t1:]
    return text[:a] + block + text[b:]


def swapped(text: str, arc: rd.Arc) -> str:
    """The default arc's rise and fall tables swapped (cell_rise <-> cell_fall and the
    transitions)."""
    a, b = _arc_span(text, arc)
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    block = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)(?= \()",
                   lambda m: swap[m.group(1)], text[a:b])
    return text[:a] + block + text[b:]


def calibrated(text: str, lib: Path, edge_list) -> str:
    """The text with the default arc's four tables scaled so that the Liberty equals the
    simulation at these edges' lookup points (one point per table): the comparison's zero."""
    arc = edge_list[0].case.arc
    factors = {r.quantity: r.sim / r.lib for r in rd.compare(edge_list, lib)}
    assert len(factors) == 4, f"{arc.name}: expected four quantities, got {sorted(factors)}"
    return scaled(text, arc, factors)


def _pin_span(text: str, arc: rd.Arc) -> tuple[int, int]:
    (c0, c1), = _block(text, rf"cell \({re.escape(arc.cell)}\)")
    (p0, p1), = _block(text, rf"pin \({re.escape(arc.pin)}\)", c0, c1)
    return p0, p1


def pin_cap_scaled(text: str, arc: rd.Arc, attr: str, factor: float) -> str:
    """The Liberty text with the arc's input pin's `attr` (capacitance, rise_capacitance or
    fall_capacitance) multiplied by factor."""
    a, b = _pin_span(text, arc)
    block, n = re.subn(rf"(?<![\w]){attr} : ([^;]+);",
                       lambda m: f"{attr} : {float(m.group(1)) * factor:.10g};", text[a:b])
    assert n == 1, f"{arc.cell} pin {arc.pin}: {n} {attr} attributes in the copy"
    return text[:a] + block + text[b:]


def pin_cap_removed(text: str, arc: rd.Arc, attrs: tuple[str, ...]) -> str:
    """The Liberty text without the arc's input pin's `attrs` lines."""
    a, b = _pin_span(text, arc)
    block = text[a:b]
    for attr in attrs:
        block, n = re.subn(rf"\n[ \t]*{attr} : [^;]+;", "", block)
        assert n == 1, f"{arc.cell} pin {arc.pin}: {n} {attr} attributes in the copy"
    return text[:a] + block + text[b:]


def load_for(tb, slew: float, target: float) -> float:
    """The load at which the table, at this slew, reads `target`: bilinear interpolation is
    linear in the load between two index_2 points (and extrapolated linearly beyond them),
    so each segment is inverted on its own slope."""
    idx = tb.index_2
    last = len(idx) - 2
    for j in range(last + 1):
        f0, f1 = tb.at(slew, idx[j]), tb.at(slew, idx[j + 1])
        assert f1 > f0, f"the table does not grow with load between {idx[j]} and {idx[j + 1]}"
        y = idx[j] + (target - f0) * (idx[j + 1] - idx[j]) / (f1 - f0)
        if (idx[j] <= y <= idx[j + 1]) or (j == 0 and y < idx[0]) or (j == last and y > idx[-1]):
            return y
    raise AssertionError(f"no load reads {target} at slew {slew}")


def write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / f"{name}.lib"
    p.write_text(text)
    return p


# ---------------------------------------------------------------- (c) a check that cannot run fails

def test_missing_liberty_fails_clearly(edges, tmp_path):
    e = edges[:1]
    with pytest.raises(rd.LibertyError, match="Liberty not found"):
        rd.compare(e, tmp_path / "none.lib")


@pytest.mark.parametrize("garble", ["number", "truncated", "row", "braces", "empty", "threshold"])
def test_garbled_liberty_fails_clearly(edges, tmp_path, garble):
    text = committed("typ").read_text()
    e = [x for x in edges if x.corner == "typ" and x.case.arc == rd.NAND2_A][:2]
    a, b = _arc_span(text, rd.NAND2_A)
    block = text[a:b]
    if garble == "number":  # one value of the arc's cell_rise is not a number
        block = re.sub(r'(cell_rise \(\w+\) \{.*?values \(\s*\\?\s*")[\d.]+', r"\g<1>0.1x3", block,
                       count=1, flags=re.S)
        bad = text[:a] + block + text[b:]
    elif garble == "row":  # the arc's cell_rise has a row too few
        block = re.sub(r'(cell_rise \(\w+\) \{.*?values \(\s*\\?\s*)"[^"]*",\s*\\?\s*', r"\g<1>",
                       block, count=1, flags=re.S)
        bad = text[:a] + block + text[b:]
    elif garble == "truncated":  # cut inside the arc
        bad = text[:a + (b - a) // 2]
    elif garble == "threshold":  # measured at 20-80 %, the copy says 10-90 %
        bad = text.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
    elif garble == "braces":
        bad = text.replace("{", "", 1)
    else:
        bad = ""
    assert bad != text
    path = write(tmp_path, garble, bad)
    with pytest.raises(rd.LibertyError, match=re.escape(str(path))):
        rd.compare(e, path)


@pytest.mark.parametrize("arc", [rd.NAND2_A, rd.A21OI_B1, rd.DFF_CLK], ids=lambda a: a.cell)
def test_missing_arc_fails_clearly(edges, tmp_path, arc):
    text = committed("typ").read_text()
    a, b = _arc_span(text, arc)
    path = write(tmp_path, "noarc", text[:a] + text[b:])
    e = [x for x in edges if x.corner == "typ" and x.case.arc == arc][:2]
    with pytest.raises(rd.LibertyError, match=r"0 default \(no when\) timing arcs"):
        rd.compare(e, path)
    (c0, c1), = _block(text, rf"cell \({arc.cell}\)")
    path = write(tmp_path, "nocell", text[:c0] + text[c1:])
    with pytest.raises(rd.LibertyError, match=f"no cell {arc.cell}"):
        rd.compare(e, path)


def test_bench_whose_output_never_switches_fails_clearly(nets, tmp_path):
    """za_nand2_1 with B held at 0: Y stays high, and the bench says so."""
    stuck = rd.Arc("za_nand2_1", "A", "Y", (("B", 0),))
    cases = rd.cases(arcs=[stuck], drivers=("ours",), drive_loads=rd.DRIVE_LOADS[:1],
                     loads=rd.LOADS[:1])
    with pytest.raises(rd.BenchError, match="output o0 never switched"):
        rd.simulate(cases, ["typ"], nets, tmp_path, {"typ": committed("typ")})


# ---------------------------------------------------------------- (b) the comparison catches faults

FAULT_ARCS = [rd.A21OI_B1, rd.DFF_CLK]


@pytest.mark.parametrize("arc", FAULT_ARCS, ids=lambda a: a.cell)
def test_table_just_past_tolerance_fails_its_twin_passes(edges, tmp_path, arc):
    """From a copy whose arc agrees with the simulation at one case (its four tables scaled to
    the simulated values there; today's tables are off by more than the tolerance), each table
    scaled by 1 +- (tolerance + 0.01) fails and by 1 +- (tolerance - 0.01) passes."""
    tol = tolerance()
    lib = committed("typ")
    pair = _edges_of(edges, "typ", arc)
    base = calibrated(lib.read_text(), lib, pair)
    zero = rd.compare(pair, write(tmp_path, "zero", base))
    assert all(r.error < 1e-6 for r in zero), [(r.quantity, r.error) for r in zero]
    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for s, must_pass in ((1 + tol + MARGIN, False), (1 - tol - MARGIN, False),
                             (1 + tol - MARGIN, True), (1 - tol + MARGIN, True)):
            path = write(tmp_path, f"{q}_{s:.3f}", scaled(base, arc, {q: s}))
            rows = rd.compare(pair, path)
            row = next(r for r in rows if r.quantity == q)
            assert row.passed == must_pass, (f"{arc.name} {q} x {s:.3f}: error {row.error:.4f}, "
                                             f"tolerance {tol}, expected "
                                             f"{'pass' if must_pass else 'fail'}")
            others = [r for r in rows if r.quantity != q]
            assert all(r.passed for r in others), [(r.quantity, r.error) for r in others]


@pytest.mark.parametrize("arc", FAULT_ARCS, ids=lambda a: a.cell)
def test_rise_and_fall_tables_swapped_fail(edges, tmp_path, arc):
    """The agreeing copy passes; the same copy with the arc's rise and fall tables swapped fails."""
    tol = tolerance()
    lib = committed("typ")
    pair = _edges_of(edges, "typ", arc)
    rise = next(e for e in pair if e.out_rise)
    fall = next(e for e in pair if not e.out_rise)
    # the fault is visible only where rise and fall differ by more than the tolerance
    assert (abs(rise.delay - fall.delay) > 2 * tol * min(rise.delay, fall.delay)
            or abs(rise.transition - fall.transition) > 2 * tol * min(rise.transition, fall.transition)), \
        f"{arc.name}: rise and fall too close to show a swap"
    base = calibrated(lib.read_text(), lib, pair)
    assert all(r.passed for r in rd.compare(pair, write(tmp_path, "base", base)))
    rows = rd.compare(pair, write(tmp_path, "swapped", swapped(base, arc)))
    assert not all(r.passed for r in rows), [(r.quantity, r.ratio) for r in rows]


# ---------------------------------------------------------------- what the default arc stands for

@pytest.mark.parametrize("corner", rd.CORNERS)
def test_default_arc_is_the_state_the_bench_holds(edges, corner):
    """za_a21oi_1 B1 has three sensitising states; its default arc is their worst point by
    point. The bench holds one state: at every lookup point that state must be the worst,
    else the bench compares a faster state with the default's number."""
    lib_path = committed(corner)
    lib = rd.load_liberty(lib_path)
    t_unit, c_unit = rd.units(lib, lib_path)
    arc = rd.A21OI_B1
    states = rd.state_arcs(lib, lib_path, arc)
    held = dict(arc.held)
    mine = [w for w in states if rd.when_true(w, held)]
    assert len(mine) == 1, f"{arc.name}: {len(mine)} when-arcs for the held state {held}"
    bad = []
    for e in (x for x in edges if x.corner == corner and x.case.arc == arc):
        for q in (f"cell_{'rise' if e.out_rise else 'fall'}",
                  f"{'rise' if e.out_rise else 'fall'}_transition"):
            at = {w: table(g.group(q), lib).at(e.slew_in / t_unit, e.case.load / c_unit)
                  for w, g in states.items()}
            worst = max(at.values())
            if at[mine[0]] < worst:
                bad.append(f"{q} at {e.slew_in / rd.NS:.3f} ns, {e.case.load / rd.FF:g} fF: "
                           f"{mine[0]} {at[mine[0]]:.5f} < {worst:.5f}")
    assert not bad, f"{arc.name} at {corner}: the held state is not the worst: " + "; ".join(bad)


# ---------------------------------------------------------------- (a) the committed Liberty

@pytest.mark.parametrize("corner", rd.CORNERS)
def test_liberty_predicts_real_drivers(edges, corner, capsys):
    """Every case within the specification's tolerance (tolerances.real_driver), but the
    listed miss of lookups below the second load index value (module doc)."""
    tol = tolerance()
    rows = rd.compare([e for e in edges if e.corner == corner], committed(corner), tol)
    assert len(rows) == 4 * len(rd.cases()), f"{len(rows)} comparisons at {corner}"
    judged, misses = split_misses(rows, committed(corner), lambda r: r.edge.case.load,
                                  lambda r: r.edge.case.arc)
    assert judged and len(judged) + len(misses) == len(rows)
    _print_misses(capsys, corner, "cell arcs", misses)
    bad = [r for r in judged if not r.passed]
    worst = max(judged, key=lambda r: r.error)
    if bad:
        pytest.fail(f"{len(bad)} of {len(rows)} comparisons at {corner} outside +-{tol:.0%} "
                    f"(worst {worst.edge.case.arc.name} {worst.quantity} lib/sim {worst.ratio:.3f} "
                    f"at {worst.edge.slew_in / rd.NS:.3f} ns, {worst.edge.case.load / rd.FF:g} fF, "
                    f"{worst.edge.case.driver} driver):\n" + rd.rows_text(rows), pytrace=False)


def test_listed_miss_is_below_the_second_load_and_must_be_listed(edges, tmp_path):
    """A lookup exactly at the second load index value is judged, one just below it is the
    listed miss; without its row in docs/NOT_MET.md the split fails."""
    lib_path = committed("typ")
    second = second_load(lib_path, rd.INV_A)
    rows = [(second,), (second * (1 - 1e-6),), (second * 3,)]
    judged, misses = split_misses(rows, lib_path, lambda r: r[0], lambda r: rd.INV_A)
    assert judged == [rows[0], rows[2]] and misses == [rows[1]]
    bare = tmp_path / "NOT_MET.md"
    bare.write_text("\n".join(l for l in (ROOT / "docs" / "NOT_MET.md").read_text().splitlines()
                              if not l.startswith(MISS_ROW)))
    with pytest.raises(AssertionError, match="no row"):
        split_misses(rows, lib_path, lambda r: r[0], lambda r: rd.INV_A, not_met=bare)
    assert split_misses(rows[::2], lib_path, lambda r: r[0], lambda r: rd.INV_A,
                        not_met=bare) == (rows[::2], [])


def _print_misses(capsys, corner, what, misses, why="below the second load index value"):
    failing = [r for r in misses if not r.passed]
    with capsys.disabled():
        worst = max(misses, key=lambda r: r.error, default=None)
        into = "into " if isinstance(worst, rd.DriverRow) else ""
        print(f"\n  listed miss ({corner}, {what}): {len(failing)} of {len(misses)} lookups {why} "
              f"outside the tolerance"
              + (f", worst lib/sim {worst.ratio:.3f} ({into}{worst.edge.case.arc.name} "
                 f"{worst.quantity})" if worst else ""))


# ---------------------------------------------------------------- the pin capacitance, from the driver

def _driver_load(r):
    return r.edge.case.drive_load + r.pin_cap


def _quantity(rows, kind):
    return [r for r in rows if r.quantity.startswith("cell_") == (kind == "delay")]


@pytest.mark.parametrize("corner", rd.CORNERS)
def test_driver_delay_sees_the_pin_capacitance(driver_edges, corner, capsys):
    """Our driver's delay (its input 50 % -> its output 50 %) within the tolerance of its
    za_inv_1 A->Y cell_rise/cell_fall at the slew measured at its input (a real pre-driver's
    edge) and at its extra capacitor + the driven pin's capacitance, for every case it drives."""
    tol = tolerance()
    rows = rd.compare_driver([e for e in driver_edges if e.corner == corner], committed(corner), tol)
    ours = [c for c in rd.cases() if c.driver == rd.OUR_DRIVER]
    assert len(rows) == 4 * len(ours), f"{len(rows)} driver comparisons at {corner}"
    judged, misses = split_misses(_quantity(rows, "delay"), committed(corner), _driver_load,
                                  lambda r: rd.DRIVER_ARC)
    _print_misses(capsys, corner, "driver delay", misses)
    delay = judged
    bad = [r for r in delay if not r.passed]
    if bad:
        worst = max(delay, key=lambda r: r.error)
        pytest.fail(f"{len(bad)} of {len(delay)} driver delays at {corner} outside +-{tol:.0%} "
                    f"(worst into {worst.edge.case.arc.name} {worst.quantity} lib/sim "
                    f"{worst.ratio:.3f}, {worst.edge.case.drive_load / rd.FF:g} fF + "
                    f"{worst.cap_attr} {worst.pin_cap / rd.FF:.3f} fF):\n"
                    + rd.driver_rows_text(rows), pytrace=False)


CLK_MISS_ROW = "| Driver transition into a flop's rising CLK pin"


@pytest.mark.parametrize("corner", rd.CORNERS)
def test_driver_transition_sees_the_pin_capacitance(driver_edges, corner, capsys):
    """Our driver's output transition (20-80 %) within the tolerance of its rise/fall_transition
    at the same lookup point. Apart from the delay: a driver's slew sees more of the driven
    gate's Miller charge than its 50 % delay does. Two listed misses: the lookups below the
    second load index value (module doc), and a driver's rising edge into a flop's CLK pin
    (CLK_MISS_ROW: the clock inverters inside switch during the driver's tail and draw more
    charge than the pin capacitance, which is set for the delay, holds)."""
    tol = tolerance()
    rows = rd.compare_driver([e for e in driver_edges if e.corner == corner], committed(corner), tol)
    assert len(_quantity(rows, "transition")) == len(rows) // 2
    trans, misses = split_misses(_quantity(rows, "transition"), committed(corner), _driver_load,
                                 lambda r: rd.DRIVER_ARC)
    _print_misses(capsys, corner, "driver transition", misses)
    clk = [r for r in trans if r.edge.case.arc.flop_data and r.edge.out_rise]
    if clk:
        listed = (ROOT / "docs" / "NOT_MET.md").read_text().splitlines()
        assert any(line.startswith(CLK_MISS_ROW) for line in listed), \
            f"no row '{CLK_MISS_ROW} ...' in docs/NOT_MET.md lists {len(clk)} comparisons"
        _print_misses(capsys, corner, "driver transition", clk, "into a rising CLK pin")
    trans = [r for r in trans if r not in clk]
    assert trans
    bad = [r for r in trans if not r.passed]
    if bad:
        delay_ok = {id(r.edge) for r in _quantity(rows, "delay") if r.passed}
        where = sum(id(r.edge) in delay_ok for r in bad)
        worst = max(trans, key=lambda r: r.error)
        pytest.fail(f"{len(bad)} of {len(trans)} driver transitions at {corner} outside "
                    f"+-{tol:.0%}, {where} of them where the delay passes (worst into "
                    f"{worst.edge.case.arc.name} {worst.quantity} lib/sim {worst.ratio:.3f}, "
                    f"{worst.edge.case.drive_load / rd.FF:g} fF + {worst.cap_attr} "
                    f"{worst.pin_cap / rd.FF:.3f} fF):\n" + rd.driver_rows_text(rows), pytrace=False)


PIN_FAULT_ARCS = [rd.NAND2_A, rd.DFF_CLK]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("arc", PIN_FAULT_ARCS, ids=lambda a: a.cell)
def test_pin_capacitance_just_past_tolerance_fails_its_twin_passes(driver_edges, tmp_path, arc,
                                                                   rising):
    """From a copy whose driver delay agrees with the simulation at the lightest driver load
    (za_inv_1's cell_rise/cell_fall scaled to the simulated values there), the driven pin's
    rise_/fall_capacitance scaled so that the looked-up delay moves by +-(tolerance + 0.01)
    fails and by +-(tolerance - 0.01) passes; the factors come from the table's slope in load
    at the measured slew. The other edge reads the other attribute and stays at zero."""
    tol = tolerance()
    lib_path = committed("typ")
    pair = _driver_edges_of(driver_edges, "typ", arc)
    factors = {r.quantity: r.sim / r.lib for r in _quantity(rd.compare_driver(pair, lib_path), "delay")}
    base = scaled(lib_path.read_text(), rd.DRIVER_ARC, factors)
    zero_path = write(tmp_path, "zero", base)
    zero = _quantity(rd.compare_driver(pair, zero_path), "delay")
    assert all(r.error < 1e-6 for r in zero), [(r.quantity, r.error) for r in zero]
    e = next(x for x in pair if x.out_rise == rising)
    q = f"cell_{'rise' if rising else 'fall'}"
    lib = rd.load_liberty(zero_path)
    t_unit, c_unit = rd.units(lib, zero_path)
    tb = table(rd.default_arc(lib, zero_path, rd.DRIVER_ARC).group(q), lib)
    attr, cap = rd.pin_capacitance(lib, zero_path, arc, rising)
    assert attr == ("rise_capacitance" if rising else "fall_capacitance"), attr
    for err, must_pass in ((tol + MARGIN, False), (-tol - MARGIN, False),
                           (tol - MARGIN, True), (-tol + MARGIN, True)):
        load = load_for(tb, e.slew_in / t_unit, e.delay * (1 + err) / t_unit)
        f = (load - e.case.drive_load / c_unit) / cap
        assert f > 0, (f"{arc.cell} {arc.pin}: a delay {err:+.0%} off needs a pin capacitance "
                       f"x {f:.3f}: this case cannot show the fault")
        path = write(tmp_path, f"{attr}_{f:.4f}", pin_cap_scaled(base, arc, attr, f))
        rows = _quantity(rd.compare_driver(pair, path), "delay")
        row = next(r for r in rows if r.edge is e)
        assert row.passed == must_pass, (f"{arc.cell} {arc.pin} {attr} x {f:.3f}: driver {q} "
                                         f"error {row.error:.4f}, tolerance {tol}, expected "
                                         f"{'pass' if must_pass else 'fail'}")
        other = next(r for r in rows if r.edge is not e)
        assert other.error < 1e-6, (other.quantity, other.error)


@pytest.mark.parametrize("compare", [rd.compare_driver, rd.compare_pin_cap],
                         ids=["driver_delay", "pin_cap"])
def test_missing_pin_capacitance_fails_clearly(driver_edges, tmp_path, compare):
    """Without rise_/fall_capacitance the driver's lookup and the C_eq comparison read
    `capacitance`; without any of the three both fail and name the pin; without the driver's
    own arc the driver comparison fails and names it."""
    arc = rd.NAND2_A
    text = committed("typ").read_text()
    edges = [e for e in driver_edges if e.corner == "typ" and e.case.arc == arc]
    only = pin_cap_removed(text, arc, ("rise_capacitance", "fall_capacitance"))
    rows = compare(edges, write(tmp_path, "only", only))
    assert {r.cap_attr for r in rows} == {"capacitance"}, {r.cap_attr for r in rows}
    path = write(tmp_path, "none", pin_cap_removed(only, arc, ("capacitance",)))
    with pytest.raises(rd.LibertyError, match=rf"{re.escape(str(path))}: za_nand2_1 pin A has "
                                              r"no capacitance"):
        compare(edges, path)
    if compare is rd.compare_driver:
        a, b = _arc_span(text, rd.DRIVER_ARC)
        path = write(tmp_path, "nodriver", text[:a] + text[b:])
        with pytest.raises(rd.LibertyError,
                           match=r"0 default \(no when\) timing arcs A->Y in za_inv_1"):
            compare(edges, path)


# ---------------------------------------------------------------- the pin capacitance, directly

def _pin_rows_of(rows, arc, rising, drive_load=rd.DRIVE_LOADS[0], load=rd.LOADS[1]):
    got = [r for r in rows if r.edge.case.arc == arc and r.edge.out_rise == rising
           and r.edge.case.drive_load == drive_load and r.edge.case.load == load]
    assert len(got) == 1, f"{arc.name} {'rise' if rising else 'fall'}: {len(got)} rows"
    return got[0]


@pytest.mark.parametrize("corner", rd.CORNERS)
def test_bare_references_interpolate_well(driver_edges, corner):
    """C_eq is read between bare references 2 fF apart. Left out one at a time, each inner
    reference is found from the others (4 fF apart around it) within a tenth of the pin
    tolerance of its own capacitor: the interpolation is no part of the error budget."""
    tol = pin_cap_tolerance()
    bad = []
    for e in (x for x in driver_edges if x.corner == corner
              and x.case.drive_load in rd.PIN_CAP_DRIVE_LOADS):
        for mid in range(1, len(e.refs) - 1):
            others = tuple(r for i, r in enumerate(e.refs) if i != mid)
            got = rd.equivalent_cap(others, e.refs[mid][1], 1, "left-out reference")
            if abs(got - e.refs[mid][0]) > 0.1 * tol * e.refs[mid][0]:
                bad.append(f"{e.case.arc.name} {e.out_rise} {e.refs[mid][0] / rd.FF:g} fF: "
                           f"{got / rd.FF:.4f} fF")
    assert not bad, "; ".join(bad)


@pytest.mark.parametrize("corner", rd.CORNERS)
def test_pin_capacitance_gives_the_driver_delay_the_pin_gives(driver_edges, corner):
    """Every driven pin's Liberty capacitance for its input's edge (rise_capacitance rising,
    fall_capacitance falling) within tolerances.pin_cap of C_eq, the plain capacitor that gives
    our driver (behind the same pre-driver) the 50 % delay the pin gives it; judged at the
    extra loads of PIN_CAP_DRIVE_LOADS for every cell load. The heavier extra loads are shown
    beside them, not judged: there a pin error moves the delay by under 1 %."""
    tol = pin_cap_tolerance()
    rows = rd.compare_pin_cap([e for e in driver_edges if e.corner == corner], committed(corner), tol)
    judged = [r for r in rows if r.judged]
    ours = [c for c in rd.cases() if c.driver == rd.OUR_DRIVER]
    assert len(rows) == 2 * len(ours), f"{len(rows)} pin rows at {corner}"
    assert len(judged) == 2 * len([c for c in ours if c.drive_load in rd.PIN_CAP_DRIVE_LOADS])
    assert {(r.edge.case.arc, r.edge.out_rise) for r in judged} == \
        {(a, rising) for a in rd.ARCS for rising in (True, False)}
    bad = [r for r in judged if not r.passed]
    if bad:
        worst = max(judged, key=lambda r: r.error)
        pytest.fail(f"{len(bad)} of {len(judged)} pin capacitances at {corner} outside "
                    f"+-{tol:.0%} of C_eq (worst {worst.edge.case.arc.cell} pin "
                    f"{worst.edge.case.arc.pin} {worst.cap_attr} {worst.lib / rd.FF:.3f} fF, "
                    f"C_eq {worst.sim / rd.FF:.3f} fF):\n" + rd.pin_cap_rows_text(rows),
                    pytrace=False)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("arc", PIN_FAULT_ARCS, ids=lambda a: a.cell)
def test_pin_cap_just_past_tolerance_fails_its_twin_passes(driver_edges, tmp_path, arc, rising):
    """A copy with the pin's rise_/fall_capacitance set to C_eq x (1 +- (tolerance + 0.01))
    fails, x (1 +- (tolerance - 0.01)) passes; the other edge reads the other attribute and
    keeps its verdict."""
    tol = pin_cap_tolerance()
    lib_path = committed("typ")
    edges = [e for e in driver_edges if e.corner == "typ" and e.case.arc == arc]
    before = rd.compare_pin_cap(edges, lib_path)
    row = _pin_rows_of(before, arc, rising)
    other = _pin_rows_of(before, arc, not rising)
    assert row.judged and row.cap_attr == ("rise_capacitance" if rising else "fall_capacitance")
    for err, must_pass in ((tol + MARGIN, False), (-tol - MARGIN, False),
                           (tol - MARGIN, True), (-tol + MARGIN, True)):
        f = row.sim * (1 + err) / row.lib
        path = write(tmp_path, f"{row.cap_attr}_{f:.4f}",
                     pin_cap_scaled(lib_path.read_text(), arc, row.cap_attr, f))
        rows = rd.compare_pin_cap(edges, path)
        got = _pin_rows_of(rows, arc, rising)
        assert got.passed == must_pass, (f"{arc.cell} {arc.pin} {row.cap_attr} x {f:.4f}: "
                                         f"lib/C_eq {got.ratio:.4f}, tolerance {tol}, expected "
                                         f"{'pass' if must_pass else 'fail'}")
        kept = _pin_rows_of(rows, arc, not rising)
        assert (kept.lib, kept.passed) == (other.lib, other.passed)


def test_pin_cap_not_bracketed_fails_clearly(driver_edges):
    """A judged edge whose delay lies beyond the bare references (a pin heavier than the
    largest capacitor) cannot give C_eq: the comparison fails and says so."""
    e = next(x for x in driver_edges if x.corner == "typ" and x.case.arc == rd.NAND2_A
             and x.case.drive_load in rd.PIN_CAP_DRIVE_LOADS)
    beyond = dataclasses.replace(e, delay=e.refs[-1][1] * 1.01)
    with pytest.raises(rd.BenchError, match="the plain capacitor it equals is not bracketed"):
        rd.compare_pin_cap([beyond], committed("typ"))
