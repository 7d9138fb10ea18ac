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
