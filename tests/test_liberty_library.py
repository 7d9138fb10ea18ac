"""The committed library Liberty as a library user reads it: every catalogue cell in
every corner, the kit's header defaults, cell_footprint, max_capacitance from max_transition,
state-dependent arcs with a worst-case default arc, and the attributes of cells without timing.
The files are the committed ones (views-check proves they equal a fresh characterisation)."""
import re

import pytest

from zalabs import liberty as lib
from zalabs.catalogue import COMB, DECAP, FILL, SEQ, TIE, catalogue
from zalabs.tech import STD_LIB, kit_path
from zalabs.views import LIB_DIR

CORNERS = ("typ", "slow", "fast")


def _path(corner):
    return LIB_DIR / f"{lib.library_name(corner)}.lib"


@pytest.fixture(scope="module")
def libs():
    return {c: lib.read_liberty(_path(c)) for c in CORNERS}


def _block(text: str, cell: str) -> str:
    start = text.index(f"  cell ({cell}) {{")
    return text[start:text.index("\n  }\n", start) + 4]


def test_every_catalogue_cell_in_every_corner(libs):
    for c, L in libs.items():
        assert sorted(g.args[0] for g in L.groups_named("cell")) == sorted(catalogue()), c


def test_header_defaults_are_the_kits(libs):
    for c, L in libs.items():
        k = lib.kit_conventions(c)
        assert [key for key, _ in k.defaults], "the kit states default_* attributes"
        for key, val in k.defaults:
            assert L.attrs[key] == val.strip('"'), (c, key)
        assert L.attrs["default_max_transition"] == k.slews[-1]


def test_footprint_and_kind_attributes(libs):
    L = libs["typ"]
    for name, d in catalogue().items():
        g = L.group("cell", name)
        assert g.attrs["cell_footprint"] == d.footprint, name
        if d.kind == FILL:
            assert g.attrs.get("is_filler_cell") == "true" and g.attrs.get("dont_use") == "true"
            assert float(g.attrs["cell_leakage_power"]) == 0.0  # no device
            assert not g.groups_named("pin")
        elif d.kind == DECAP:
            assert g.attrs.get("is_decap_cell") == "true" and g.attrs.get("dont_use") == "true"
            assert float(g.attrs["cell_leakage_power"]) > 0
        elif d.kind == TIE:
            (pin,) = g.groups_named("pin")
            assert pin.args[0] == d.outputs[0] and pin.attrs["function"] == d.function
            assert not pin.groups_named("timing")
            assert float(g.attrs["cell_leakage_power"]) > 0
        elif d.kind == SEQ:
            assert g.group("ff") is not None
            assert g.group("pin", d.clock).attrs.get("clock") == "true"
        else:
            assert d.kind == COMB
            # synthesis may pick every combinational cell but those the catalogue keeps out
            assert (g.attrs.get("dont_use") == "true") == d.dont_use, name


def test_max_capacitance_reaches_max_transition_not_beyond():
    """The limit is where the worst output slew crosses max_transition at the largest input
    slew; an output that never gets there keeps the last index load."""
    k = lib.kit_conventions("typ")
    loads = [float(x) * k.cap for x in k.loads]
    limit = float(k.slews[-1]) * k.time

    def tab(slope):  # output slew linear in load, same on every row
        return [[lib.Point(0.0, slope * l, 0.0) for l in loads] for _ in k.slews]
    assert lib.max_capacitance([tab(limit / loads[-1] / 2)], k) == pytest.approx(float(k.loads[-1]))
    # crosses exactly at the 4th index load
    got = lib.max_capacitance([tab(limit / loads[3])], k)
    assert got == pytest.approx(float(k.loads[3]), rel=1e-9)
    # the worse of two tables wins
    got2 = lib.max_capacitance([tab(limit / loads[-1] / 2), tab(limit / loads[2])], k)
    assert got2 == pytest.approx(float(k.loads[2]), rel=1e-9)


def test_max_capacitance_written_per_output(libs):
    """A weak output gets a smaller limit than a strong one (nor2_1 vs nor2_2: inv_1 already
    stays within max_transition up to the last index load, as the kit's inv_1 does), and no
    output is beyond the table; at the written limit the slow-corner slew is within
    max_transition."""
    L = libs["slow"]
    k = lib.kit_conventions("slow")
    caps = {}
    for name, d in catalogue().items():
        if d.kind not in (COMB, SEQ):
            continue
        pin = L.group("cell", name).group("pin", d.outputs[0])
        caps[name] = float(pin.attrs["max_capacitance"])
        top = float(lib.cell_conventions(name, "slow").loads[-1])
        assert float(k.loads[0]) < caps[name] <= top + 1e-9, name
        for t in pin.groups_named("timing"):
            for e in ("rise", "fall"):
                g = t.group(f"{e}_transition")
                if g is None:
                    continue
                tb = lib.table(g, L)
                assert tb.at(tb.index_1[-1], caps[name]) <= float(k.slews[-1]) * 1.001, (name, e)
    assert caps["za_nor2_1"] < caps["za_nor2_2"]
    # inv_1 stays within max_transition to the end of its index; nor2_2's (x2: 0.6 pF) it does not
    assert caps["za_inv_1"] == pytest.approx(float(k.loads[-1]))
    assert caps["za_nor2_2"] < 2 * float(k.loads[-1])
    # the buffers' limits grow with their drive (CTS picks its clock buffers by them)
    assert caps["za_buf_1"] < caps["za_buf_2"] < caps["za_buf_4"] < caps["za_buf_8"]


def test_drive_strength_load_index_is_the_kits(libs):
    """A cell of drive n is tabled over the kit's load index for its own cell of drive n (the
    x1 index scaled by n after its first value), at every corner; x1 cells over the x1 index."""
    kit = {c: lib.read_liberty(kit_path(STD_LIB.format(corner=lib.corner_suffix(c)))) for c in libs}
    checked = 0
    for name, d in catalogue().items():
        if d.kind != COMB:
            continue
        for c, L in libs.items():
            ours = lib.table(lib.timing_group(L, name, d.inputs[0], d.outputs[0]).group("cell_rise"), L)
            want = [float(x) for x in lib.cell_conventions(name, c).loads]
            assert ours.index_2 == pytest.approx(want), (name, c)
            if d.drive == 1:
                assert want == pytest.approx([float(x) for x in lib.kit_conventions(c).loads])
            elif name.startswith(("za_buf_", "za_inv_", "za_nand2_")):
                kname = d.kit_nearest
                kt = lib.table(lib.timing_group(kit[c], kname, "A", d.outputs[0]).group("cell_rise"), kit[c])
                assert ours.index_2 == pytest.approx(kt.index_2), (name, kname, c)
                checked += 1
    assert checked >= 7 * 3


def test_state_dependent_arcs_where_side_inputs_matter(libs):
    """An input with several sensitising side states has a `when`/`sdf_cond` arc per state plus
    one default arc; an input with one state has the default arc alone."""
    L = libs["typ"]
    for name, d in catalogue().items():
        if d.kind != COMB:
            continue
        out = L.group("cell", name).group("pin", d.outputs[0])
        for a in lib.arcs(d.function, list(d.inputs), d.outputs[0]):
            tg = [t for t in out.groups_named("timing") if t.attrs["related_pin"] == a.pin]
            states = lib.states_of(a)
            assert len([t for t in tg if "when" not in t.attrs]) == 1, (name, a.pin)
            whens = [t for t in tg if "when" in t.attrs]
            assert len(whens) == (len(states) if len(states) > 1 else 0), (name, a.pin)
            for t, st in zip(whens, states):
                assert t.attrs["when"] == "&".join(p if v else f"!{p}" for p, v in st)
                assert t.attrs["sdf_cond"] == lib.sdf_cond(st)
    a21 = L.group("cell", "za_a21oi_1").group("pin", "Y")
    assert len([t for t in a21.groups_named("timing") if t.attrs["related_pin"] == "B1"]) == 4


def test_default_arcs_are_the_worst_state(libs):
    for c in CORNERS:
        assert lib.worst_state_problems(_path(c)) == [], c


def test_a_default_arc_better_than_a_state_fails(tmp_path):
    """Must fail: za_a21oi_1's B1 default arc replaced by its best state's tables (the
    optimistic single-state table a default arc must never be)."""
    text = _path("typ").read_text()
    block = _block(text, "za_a21oi_1")
    arcs = re.findall(r"      timing \(\) \{\n.*?\n      \}\n", block, re.S)
    b1 = [a for a in arcs if 'related_pin : "B1";' in a]
    dflt = next(a for a in b1 if "when :" not in a)
    states = [a for a in b1 if "when :" in a]

    def delay(a):
        return float(re.search(r"cell_rise \(.*?values \( \\\n\s*\"([\d.]+)", a, re.S).group(1))
    best = min(states, key=delay)
    body = lambda a: a[a.index("        cell_rise"):]  # noqa: E731
    bad_dflt = dflt[:dflt.index("        cell_rise")] + body(best)
    assert bad_dflt != dflt
    bad = tmp_path / "optimistic.lib"
    bad.write_text(text.replace(block, block.replace(dflt, bad_dflt)))
    problems = lib.worst_state_problems(bad)
    assert problems and all("za_a21oi_1 B1->Y" in p for p in problems), problems


# ---------------------------------------------------------------- energies and constraint shapes

def _table_edit(text: str, cell: str, pin: str, group_key: str, table_name: str,
                edits: dict[tuple[int, int], float]) -> str:
    """The Liberty text with values of one table changed: the first `table_name` table inside
    the first group of `pin` of `cell` whose lines hold `group_key` (e.g. 'timing_type :
    setup_rising;' or 'related_pin : "CLK";'); edits {(row, column): value in library units}."""
    block = _block(text, cell)
    p0 = block.index(f"    pin ({pin}) {{")
    p1 = block.index("\n    }\n", p0)
    pin_text = block[p0:p1]
    g0 = pin_text.index(group_key)
    t0 = pin_text.index(f"{table_name} (", g0)
    v0 = pin_text.index("values (", t0)
    v1 = pin_text.index(");", v0)
    rows = re.findall(r'"([^"]+)"', pin_text[v0:v1])
    vals = [[x.strip() for x in r.split(",")] for r in rows]
    for (i, j), v in edits.items():
        vals[i][j] = f"{v:.7f}"
    body = pin_text[v0:v1]
    for old, new in zip(rows, vals):
        body = body.replace(f'"{old}"', f'"{", ".join(new)}"', 1)
    new_pin = pin_text[:v0] + body + pin_text[v1:]
    return text.replace(block, block[:p0] + new_pin + block[p1:])


def _value(text: str, cell: str, pin: str, group_key: str, table_name: str, i: int, j: int) -> float:
    block = _block(text, cell)
    p0 = block.index(f"    pin ({pin}) {{")
    pin_text = block[p0:block.index("\n    }\n", p0)]
    v0 = pin_text.index("values (", pin_text.index(f"{table_name} (", pin_text.index(group_key)))
    rows = re.findall(r'"([^"]+)"', pin_text[v0:pin_text.index(");", v0)])
    return float(rows[i].split(",")[j])


def test_no_output_event_has_negative_energy():
    for c in CORNERS:
        assert lib.energy_problems(_path(c)) == [], c


@pytest.mark.parametrize("cell,pin,key,table_name", [
    ("za_dff_1", "Q", 'related_pin : "CLK";', "fall_power"),
    ("za_nand2_1", "Y", 'related_pin : "A";', "rise_power")])
def test_an_energy_just_below_zero_fails_its_twin_at_zero_passes(tmp_path, cell, pin, key, table_name):
    """One entry one printed unit (1e-7 pJ) below zero is found; at zero it is not. Two
    negative entries in either order: the least is the one named."""
    text = _path("typ").read_text()
    zero = tmp_path / "zero.lib"
    zero.write_text(_table_edit(text, cell, pin, key, table_name, {(0, 0): 0.0}))
    assert lib.energy_problems(zero) == []
    under = tmp_path / "under.lib"
    under.write_text(_table_edit(text, cell, pin, key, table_name, {(0, 0): -1e-7}))
    found = lib.energy_problems(under)
    assert len(found) == 1 and found[0].startswith(cell) and "1 negative" in found[0], found
    for a, b in ((-2e-7, -5e-7), (-5e-7, -2e-7)):
        two = tmp_path / "two.lib"
        two.write_text(_table_edit(text, cell, pin, key, table_name, {(0, 0): a, (1, 1): b}))
        found = lib.energy_problems(two)
        assert len(found) == 1 and "2 negative entries, least -5e-07" in found[0], found


def test_constraint_tables_have_their_criterions_shape():
    for c in CORNERS:
        assert lib.constraint_problems(_path(c)) == [], c


@pytest.mark.parametrize("cell,pin,ttype,table_name", [
    ("za_dff_1", "D", "setup_rising", "rise_constraint"),
    ("za_dff_1", "D", "setup_rising", "fall_constraint"),
    ("za_dff_1", "D", "hold_rising", "rise_constraint"),
    ("za_dff_1", "D", "hold_rising", "fall_constraint"),
    ("za_dffr_1", "RESET_B", "recovery_rising", "rise_constraint"),
    ("za_dffr_1", "RESET_B", "removal_rising", "rise_constraint")])
def test_a_constraint_just_past_its_shape_fails_its_twin_passes(tmp_path, cell, pin, ttype, table_name):
    """The second row's value at the fastest related slew moved against the criterion's trend
    (setup and recovery below the first row's, hold and removal above it) by the searches'
    resolution plus one printed unit is found; by the resolution less one unit it is not."""
    from zalabs.seqchar import BISECT_RES
    text = _path("typ").read_text()
    key = f"timing_type : {ttype};"
    trend = lib.CONSTRAINT_TREND[ttype]
    first = _value(text, cell, pin, key, table_name, 0, 0)
    third = _value(text, cell, pin, key, table_name, 2, 0)
    slack = BISECT_RES / 1e-9  # ns, the library's time unit
    unit = 1e-6
    assert (third - first) * trend >= 0, "the planted value would also be out of order with row 2"
    inside = tmp_path / "inside.lib"
    inside.write_text(_table_edit(text, cell, pin, key, table_name,
                                  {(1, 0): first - trend * (slack - unit)}))
    assert lib.constraint_problems(inside) == []
    past = tmp_path / "past.lib"
    past.write_text(_table_edit(text, cell, pin, key, table_name,
                                {(1, 0): first - trend * (slack + unit)}))
    found = lib.constraint_problems(past)
    assert len(found) == 1 and found[0].startswith(f"{cell} {pin} {ttype} {table_name}") \
        and "column 0, rows 0->1" in found[0], found
