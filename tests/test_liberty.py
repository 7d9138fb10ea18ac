"""Liberty views: characterised from the extracted reference cells, read by OpenSTA, checked
by re-simulation; deterministic output."""
from __future__ import annotations

import re

import pytest

from zalabs import extract as ex
from zalabs import liberty as lib
from zalabs import sta
from zalabs.catalogue import cell
from zalabs.tech import kit_path

CELLS = ["za_inv_1", "za_nand2_1", "za_nor2_1"]



def _specs():
    return {n: cell(n) for n in CELLS}


@pytest.fixture(scope="module")
def cells(ref_gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    out = []
    for name, c in _specs().items():
        spice = ex.extract(ref_gds[name], name, d / "ext" / name)
        out.append((spice, c.spec, lib.cell_area(ref_gds[name], name),
                    lib.function_from_verilog(c.verilog, c.spec, d / "fn" / name)))
    return sorted(out, key=lambda c: c[1].name)


@pytest.fixture(scope="module")
def libs(cells, tmp_path_factory):
    d = tmp_path_factory.mktemp("lib")
    return lib.write_libraries(cells, d / "lib", work_dir=d / "work")


def _cell_block(text: str, cell: str) -> str:
    start = text.index(f"  cell ({cell}) {{")
    return text[start:text.index("\n  }\n", start) + 4]  # the cell's own closing brace


# ---------------------------------------------------------------- pure functions

def test_function_strings():
    t = lambda f, n: {v: f(*v) for v in __import__("itertools").product((0, 1), repeat=n)}  # noqa: E731
    assert lib.function_from_table(["A"], t(lambda a: 1 - a, 1)) == "!A"
    assert lib.function_from_table(["A", "B"], t(lambda a, b: 1 - (a & b), 2)) == "!(A&B)"
    assert lib.function_from_table(["A", "B"], t(lambda a, b: 1 - (a | b), 2)) == "!(A|B)"
    assert lib.function_from_table(["A", "B", "C"], t(lambda a, b, c: a & b & c, 3)) == "A&B&C"
    aoi = lib.function_from_table(["A1", "A2", "B1"], t(lambda a1, a2, b1: 1 - ((a1 & a2) | b1), 3))
    for v, o in t(lambda a1, a2, b1: 1 - ((a1 & a2) | b1), 3).items():
        assert lib.evaluate(aoi, dict(zip(["A1", "A2", "B1"], v))) == o
    assert lib.evaluate("((A1*A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}) == 1  # kit syntax
    assert lib.evaluate("A^B", {"A": 1, "B": 1}) == 0


def test_arc_senses_and_side_states():
    inv = lib.arcs("!A", ["A"], "Y")
    assert [(a.pin, a.sense) for a in inv] == [("A", "negative_unate")]
    nand = lib.arcs("!(A&B)", ["A", "B"], "Y")
    assert [a.sense for a in nand] == ["negative_unate"] * 2
    assert all(dict(c.others) == ({"B": 1} if a.pin == "A" else {"A": 1}) for a in nand for c in a.cases)
    nor = lib.arcs("!(A|B)", ["A", "B"], "Y")
    assert all(dict(c.others) == ({"B": 0} if a.pin == "A" else {"A": 0}) for a in nor for c in a.cases)
    and3 = lib.arcs("A&B&C", ["A", "B", "C"], "Y")
    assert {a.sense for a in and3} == {"positive_unate"}
    xor = lib.arcs("A^B", ["A", "B"], "Y")
    assert {a.sense for a in xor} == {"non_unate"} and all(len(a.cases) == 4 for a in xor)
    # several sensitising states: the one with fewest side inputs at 1 (deterministic)
    a22 = lib.arcs("!((A1&A2)|(B1&B2))", ["A1", "A2", "B1", "B2"], "Y")[0]
    assert dict(a22.cases[0].others) == {"A2": 1, "B1": 0, "B2": 0}
    # every case really moves the output the way it says
    for f, ins, arcs_ in (("!(A&B)", ["A", "B"], nand), ("!(A|B)", ["A", "B"], nor),
                          ("A&B&C", ["A", "B", "C"], and3), ("A^B", ["A", "B"], xor)):
        for a in arcs_:
            for c in a.cases:
                vals = dict(c.others)
                before = lib.evaluate(f, {**vals, a.pin: 0 if c.input_rise else 1})
                after = lib.evaluate(f, {**vals, a.pin: 1 if c.input_rise else 0})
                assert (before, after) == ((0, 1) if c.output_rise else (1, 0))


def test_table_interpolation():
    t = lib.Table([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0]])
    assert t.at(1.0, 10.0) == 1.0
    assert t.at(1.5, 15.0) == pytest.approx(2.5)
    assert t.at(2.0, 20.0) == 4.0


# ---------------------------------------------------------------- generated libraries

def test_three_corners_named_as_kit(libs):
    assert sorted(p.name for p in libs.values()) == sorted([
        "zalabs_typ_1p20V_25C.lib", "zalabs_slow_1p08V_125C.lib", "zalabs_fast_1p32V_m40C.lib"])


def test_header_follows_kit(libs):
    for corner, p in libs.items():
        ours = lib.read_liberty(p)
        kit = lib.read_liberty(kit_path(lib.STD_LIB.format(corner=lib.corner_suffix(corner))))
        for key in ("time_unit", "voltage_unit", "leakage_power_unit", "nom_voltage",
                    "nom_temperature", "nom_process", "slew_lower_threshold_pct_rise",
                    "slew_upper_threshold_pct_fall", "input_threshold_pct_rise"):
            assert ours.attrs[key] == kit.attrs[key], key
        assert ours.complex["capacitive_load_unit"] == kit.complex["capacitive_load_unit"]
        k = lib.kit_conventions(corner)
        tmpl = ours.group("lu_table_template", k.delay_template)
        assert tmpl.complex["index_1"] == kit.group("lu_table_template", k.delay_template).complex["index_1"]
        assert len(ours.groups_named("operating_conditions")) == 1
        assert {tuple(v) for k_, v in ours.complex.items() if k_ == "voltage_map"}


def test_opensta_reads_every_corner_without_warning(libs, tmp_path):
    for corner, p in libs.items():
        run = sta.check_liberty([p], tmp_path / corner)
        assert run.ok, run.problems


def test_opensta_problem_lines_are_caught(libs, tmp_path):
    # The checker must see what OpenSTA complains about: a table on an undefined template.
    text = libs["typ"].read_text().replace("cell_rise (TIMING_DELAY_7x7ds1)", "cell_rise (NO_SUCH_TEMPLATE)", 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    run = sta.check_liberty([bad], tmp_path / "run")
    assert not run.ok and run.problems


def test_timing_sense_and_tables(libs, cells):
    want = {"za_inv_1": ["A"], "za_nand2_1": ["A", "B"], "za_nor2_1": ["A", "B"]}
    for p in libs.values():
        L = lib.read_liberty(p)
        for cell, pins in want.items():
            g = L.group("cell", cell)
            out = g.group("pin", "Y")
            tg = out.groups_named("timing")
            assert [t.attrs["related_pin"] for t in tg] == pins
            assert all(t.attrs["timing_sense"] == "negative_unate" for t in tg)
            for t in tg:
                for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = lib.table(t.group(n), L)
                    assert len(tab.values) == 7 and all(len(r) == 7 for r in tab.values)
                    assert all(v > 0 for r in tab.values for v in r)
                    # more load, more delay
                    assert all(r[-1] > r[0] for r in tab.values)
            assert [pg.attrs["related_pin"] for pg in out.groups_named("internal_power")] == pins
            assert len(g.groups_named("leakage_power")) == 2 ** len(pins)
            leaks = [float(x.attrs["value"]) for x in g.groups_named("leakage_power")]
            assert all(v > 0 for v in leaks)
            assert float(g.attrs["cell_leakage_power"]) == pytest.approx(sum(leaks) / len(leaks), abs=1e-3)
            assert {x.args[0] for x in g.groups_named("pg_pin")} == {"VDD", "VSS"}
            assert out.attrs["function"] == {"za_inv_1": "!A", "za_nand2_1": "!(A&B)",
                                              "za_nor2_1": "!(A|B)"}[cell]


def test_pin_caps_positive(libs):
    for p in libs.values():
        L = lib.read_liberty(p)
        for g in L.groups_named("cell"):
            for pin in g.groups_named("pin"):
                if pin.attrs["direction"] != "input":
                    continue
                for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert float(pin.attrs[key]) > 0, (g.args, pin.args, key)
                lo, hi = map(float, pin.complex["rise_capacitance_range"])
                assert 0 < lo <= float(pin.attrs["rise_capacitance"]) <= hi


def test_regeneration_byte_identical(libs, cells, tmp_path):
    inv = [c for c in cells if c[1].name == "za_inv_1"]
    again = lib.write_libraries(inv, tmp_path / "lib", corners=("typ",), work_dir=tmp_path / "w")
    full = libs["typ"].read_text()
    alone = again["typ"].read_text()
    # the cell's block does not depend on the cells beside it, nor on the run
    assert _cell_block(alone, "za_inv_1") == _cell_block(full, "za_inv_1")
    assert not re.search(r"\d{2}:\d{2}:\d{2}|date", alone)  # no time stamps
    header = lambda t: t[:t.index("  cell (")]  # noqa: E731
    assert header(alone) == header(full)


def test_resim_check_passes_and_halved_table_fails(libs, cells, tmp_path):
    spice = {c[1].name: c[0] for c in cells}
    ok = lib.resim_check(libs["typ"], "za_nand2_1", spice["za_nand2_1"], "typ", work_dir=tmp_path / "ok")
    assert ok.passed, str(ok)
    k = lib.kit_conventions("typ")
    assert all(abs(ok.slew - float(x)) > 1e-3 for x in k.slews)  # off the grid
    assert all(abs(ok.load - float(x)) > 1e-4 for x in k.loads)
    # halve the cell_fall table of the arc the check re-simulates
    text = libs["typ"].read_text()
    block = _cell_block(text, "za_nand2_1")
    m = re.search(r'related_pin : "A";.*?cell_fall \(.*?values \((.*?)\);', block, re.S)
    halved = re.sub(r"\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.6f}", m.group(1))
    bad_block = block[:m.start(1)] + halved + block[m.end(1):]
    bad = tmp_path / "halved.lib"
    bad.write_text(text.replace(block, bad_block))
    r = lib.resim_check(bad, "za_nand2_1", spice["za_nand2_1"], "typ", work_dir=tmp_path / "bad")
    assert not r.passed
    failed = [row.table for row in r.rows if not row.passed]
    assert failed == ["cell_fall"], str(r)
    assert r.rows[1].error == pytest.approx(-0.5, abs=0.1)


def test_sta_chain_equals_sum_of_arcs(libs, tmp_path):
    specs = {n: c.spec for n, c in _specs().items()}
    chain = [specs[n] for n in ("za_inv_1", "za_nand2_1", "za_nor2_1", "za_inv_1")]
    k = lib.kit_conventions("typ")
    slew_in, load_out = float(k.slews[1]), float(k.loads[1])
    res = sta.time_chain([libs["typ"]], chain, slew_in, load_out, tmp_path)
    assert res.ok, res.run.problems
    assert res.delay > 0
    # Walk the same edges through our tables: each arc's delay at the slew arriving from the
    # previous stage and the load of the next input pin for that edge.
    L = lib.read_liberty(libs["typ"])
    drivers = [s for s in res.stages if re.fullmatch(r"u\d+/Y", s.pin)]
    assert len(drivers) == len(chain)
    total, slew = 0.0, slew_in
    for k_, (cell, st) in enumerate(zip(chain, drivers)):
        nxt = chain[k_ + 1] if k_ + 1 < len(chain) else None
        if nxt is None:
            load = load_out
        else:
            pin = L.group("cell", nxt.name).group("pin", nxt.inputs[0])
            # OpenSTA loads a max path with the top of the pin's capacitance range
            load = float(pin.complex[f"{'rise' if st.rise else 'fall'}_capacitance_range"][1])
        tg = lib.timing_group(L, cell.name, cell.inputs[0], "Y")
        e = "rise" if st.rise else "fall"
        d = lib.table(tg.group(f"cell_{e}"), L).at(slew, load)
        assert d == pytest.approx(st.delay, rel=2e-3, abs=2e-6)
        total += d
        slew = lib.table(tg.group(f"{e}_transition"), L).at(slew, load)
    assert res.delay == pytest.approx(total, rel=2e-3)


def test_kit_compare_report(libs, cells, tmp_path):
    inv = [c for c in cells if c[1].name == "za_inv_1"]
    md = tmp_path / "kit_compare.md"
    text = lib.kit_compare(inv, libs["typ"], md, tmp_path / "w")
    assert md.read_text() == text
    assert "za_inv_1 vs sg13g2_inv_1" in text
    rows = [l for l in text.splitlines() if l.startswith("| ") and "quantity" not in l]
    assert len(rows) >= 12
    for r in rows:
        cells_ = [c.strip() for c in r.strip("|").split("|")]
        assert all(float(x) > 0 for x in cells_[1:4]), r
