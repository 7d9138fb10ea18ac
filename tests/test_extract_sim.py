"""Extraction + ngspice benches on the kit's own NAND2/NOR2 layouts (copied to tmp GDS)."""
from __future__ import annotations

import re
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from zalabs import extract as ex
from zalabs.liberty import kit_cell_gds
from zalabs import sim
from zalabs.tech import STD_LIB, SetupError, kit_path, layer

CASES = Path(__file__).parent / "cases"
NAND2 = "sg13g2_nand2_1"
NOR2 = "sg13g2_nor2_1"


@pytest.fixture(scope="module")
def nand2(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("nand2")
    return ex.extract(kit_cell_gds(NAND2, d / "nand2.gds"), NAND2, d / "build")


def test_extract_ports_devices_caps(nand2):
    text = nand2.read_text()
    assert "**FLOATING" not in text
    ports = ex.subckt_ports(nand2, NAND2)
    assert sorted(ports) == ["A", "B", "VDD", "VSS", "Y"]
    net = ex.parse_netlist(nand2, NAND2)
    assert net.ports == ports
    models = sorted(d.model for d in net.devices)
    assert models == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2
    for d in net.devices:
        assert d.l == pytest.approx(0.13e-6)
        assert d.w == pytest.approx(0.74e-6 if d.model.endswith("nmos") else 1.12e-6)
        assert len(d.nets) == 4
    # The two NMOS are in series: exactly one inner net shared by them, not a port.
    nmos_nets = [set(d.nets[0:3:2]) for d in net.devices if d.model.endswith("nmos")]
    inner = (nmos_nets[0] & nmos_nets[1]) - set(ports)
    assert len(inner) == 1
    caps = ex.parse_caps(nand2, NAND2)
    # Output wiring touches both supplies and both gates: a sub-fF to few-fF total.
    assert 0.2e-15 < caps["Y"] < 5e-15
    assert all(c >= 0 for c in caps.values())
    assert caps == net.caps
    # Every extracted output file stays in the build folder.
    assert {p.parent for p in nand2.parent.iterdir()} == {nand2.parent}


def test_labels_without_pin_shapes_still_ports(tmp_path):
    gds = kit_cell_gds(NAND2, tmp_path / "nopin.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*layer("Metal1.pin"))).clear()
    ly.write(str(gds))
    spice = ex.extract(gds, NAND2, tmp_path / "build")
    assert sorted(ex.subckt_ports(spice, NAND2)) == ["A", "B", "VDD", "VSS", "Y"]


def test_missing_top_cell(tmp_path):
    gds = kit_cell_gds(NAND2, tmp_path / "n.gds")
    with pytest.raises(SetupError):
        ex.extract(gds, "no_such_cell", tmp_path / "build")


def test_transition_sequence_covers_all_toggles():
    for n in range(1, 5):
        seq = sim.transition_sequence(n)
        assert len(seq) == n * 2 ** n + 1
        assert set(seq) == {tuple((v >> i) & 1 for i in range(n)) for v in range(2 ** n)}
        steps = list(zip(seq, seq[1:]))
        assert all(sum(a != b for a, b in zip(p, q)) == 1 for p, q in steps)
        assert len(set(steps)) == n * 2 ** n  # every directed toggle once


def test_nand2_passes_all_corners(nand2, tmp_path):
    res = sim.check_function(nand2, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v",
                             ["typ", "slow", "fast"], work_dir=tmp_path)
    assert res.passed, res.report()
    assert set(res.corners) == {"typ", "slow", "fast"}
    assert len(res.vectors) == 9
    assert [e["Y"] for e in res.expected] == [str(1 - (v["A"] & v["B"])) for v in res.vectors]


def test_nor2_against_nand2_model_fails(tmp_path):
    # The NOR2 layout under the NAND2's name, so only the function differs.
    gds = kit_cell_gds(NOR2, tmp_path / "nor2.gds", rename=NAND2)
    spice = ex.extract(gds, NAND2, tmp_path / "build")
    res = sim.check_function(spice, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v",
                             ["typ", "slow", "fast"], work_dir=tmp_path / "run")
    assert not res.passed
    for c in res.corners.values():
        assert c.error is None
        bad = {(d.vector["A"], d.vector["B"]) for d in c.disagreements}
        assert bad == {(0, 1), (1, 0)}, res.report()  # NOR and NAND differ exactly there
        for d in c.disagreements:
            assert d.output == "Y" and d.expected == "1" and d.got_level == "0"
            assert d.got < 0.1 * sim.CORNERS[c.corner].vdd
    assert "expected 1, got" in res.report()


def test_cut_output_metal_fails(tmp_path):
    gds = kit_cell_gds(NAND2, tmp_path / "cut.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    m1 = ly.layer(*layer("Metal1"))
    top = ly.top_cell()
    # Cut the Metal1 strap joining the NMOS drain (x 1.34-1.60 um) to the output spine
    # (x 0.83-1.09 um): Y loses its pull-down path.
    region = kdb.Region(top.shapes(m1)) - kdb.Region(kdb.Box(1095, 1000, 1335, 1300))
    top.shapes(m1).clear()
    top.shapes(m1).insert(region)
    ly.write(str(gds))
    spice = ex.extract(gds, NAND2, tmp_path / "build")
    net = ex.parse_netlist(spice, NAND2)
    nmos_y = [d for d in net.devices if d.model.endswith("nmos") and "Y" in d.nets]
    assert not nmos_y  # extraction sees the cut
    res = sim.check_function(spice, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v",
                             ["typ", "slow", "fast"], work_dir=tmp_path / "run")
    assert not res.passed
    for c in res.corners.values():
        vecs = {(d.vector["A"], d.vector["B"]) for d in c.disagreements}
        assert vecs == {(1, 1)}, res.report()  # only the pull-down vector goes wrong
        assert all(d.expected == "0" and d.got_level != "0" for d in c.disagreements)


def _kit_table(cell: str, related: str, table: str, corner: str = "typ_1p20V_25C") -> tuple:
    text = kit_path(STD_LIB.format(corner=corner)).read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (")] if "\n  cell (" in body else body
    arc = body[body.index(f'related_pin : "{related}"'):]
    blk = arc[arc.index(f"{table} ("):]
    idx1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', blk).group(1).split(",")]
    idx2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', blk).group(1).split(",")]
    vals_txt = re.search(r"values \((.*?)\);", blk, re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', vals_txt)]
    return idx1, idx2, rows


def test_nand2_delay_vs_kit_liberty(nand2, tmp_path, capsys):
    idx1, idx2, fall = _kit_table(NAND2, "A", "cell_fall")
    _, _, ftran = _kit_table(NAND2, "A", "fall_transition")
    _, _, rise = _kit_table(NAND2, "A", "cell_rise")
    _, _, rtran = _kit_table(NAND2, "A", "rise_transition")
    i, j = idx1.index(0.0966), idx2.index(0.0234)
    reqs = [sim.DelayRequest("A", "Y", True, {"B": 1}, 0.0966e-9, 23.4e-15, "typ"),
            sim.DelayRequest("A", "Y", False, {"B": 1}, 0.0966e-9, 23.4e-15, "typ")]
    single = sim.measure_delay(nand2, NAND2, "A", "Y", True, {"B": 1}, 0.0966e-9, 23.4e-15,
                               "typ", work_dir=tmp_path / "one")
    both = sim.measure_delays(nand2, NAND2, reqs, work_dir=tmp_path / "two")
    assert single.ok and all(r.ok for r in both)
    assert single.out_rise is False and both[1].out_rise is True
    # Batched instances share a time axis; results must not move.
    assert both[0].delay == pytest.approx(single.delay, rel=1e-3)
    kit = {"fall": (fall[i][j], ftran[i][j]), "rise": (rise[i][j], rtran[i][j])}
    ours = {"fall": (both[0].delay * 1e9, both[0].out_slew * 1e9),
            "rise": (both[1].delay * 1e9, both[1].out_slew * 1e9)}
    with capsys.disabled():
        for k in ("fall", "rise"):
            print(f"\n  nand2 A->Y {k} @0.0966 ns/23.4 fF typ: delay ours {ours[k][0]:.4f} ns "
                  f"kit {kit[k][0]:.4f} ns; slew ours {ours[k][1]:.4f} ns kit {kit[k][1]:.4f} ns")
    for k in ("fall", "rise"):
        # Ballpark only: our harness on the kit's extracted cell is not the kit's own netlist
        # (Toolchain facts for IHP SG13G2, How the kit's Liberty was made).
        assert 0.75 < ours[k][0] / kit[k][0] < 1.25
        assert 0.75 < ours[k][1] / kit[k][1] < 1.25


def test_extract_plus_function_three_corners(tmp_path, capsys):
    """The kit's nand2_1 extracted and checked on every vector at every corner (its time is
    printed, a benchmark, never asserted)."""
    t0 = time.monotonic()
    gds = kit_cell_gds(NAND2, tmp_path / "n.gds")
    spice = ex.extract(gds, NAND2, tmp_path / "build")
    res = sim.check_function(spice, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v",
                             work_dir=tmp_path / "run")
    dt = time.monotonic() - t0
    with capsys.disabled():
        print(f"\n  extract + 3-corner function check of {NAND2}: {dt:.2f} s")
    assert res.passed and len(res.vectors) == 2 * 2 ** 2 + 1, res.vectors  # every vector and toggle


def test_missing_tool_is_one_line_setup_error(nand2, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))  # nothing on PATH
    with pytest.raises(SetupError) as e:
        sim.check_function(nand2, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v", work_dir=tmp_path)
    assert "\n" not in str(e.value)
    with pytest.raises(SetupError):
        ex.extract(Path("x.gds"), NAND2, tmp_path)


def test_missing_pin_label_reported(tmp_path):
    gds = kit_cell_gds(NAND2, tmp_path / "nolabel.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    texts = ly.top_cell().shapes(ly.layer(*layer("Metal1.text")))
    for s in [s for s in texts.each() if s.text_string == "B"]:
        texts.erase(s)
    ly.write(str(gds))
    spice = ex.extract(gds, NAND2, tmp_path / "build")
    assert "B" not in ex.subckt_ports(spice, NAND2)
    res = sim.check_function(spice, NAND2, ["A", "B"], ["Y"], CASES / "nand2.v", ["typ"],
                             work_dir=tmp_path / "run")
    assert not res.passed
    assert any("B" in e for e in res.errors), res.report()


def test_session_reruns_equal_fresh_decks(nand2, tmp_path, monkeypatch):
    """Later transients of one deck `alter` the sources of the first: they must give the same
    numbers as decks of their own (same batches), and leakage in rounds as one state per deck.
    Linear ramps and driver-shaped edges (more PWL points: every source of a deck is padded to
    one count) share the decks."""
    reqs = [sim.DelayRequest(p, "Y", rise, {q: 1 for q in ("A", "B") if q != p}, slew, load,
                             "typ", out_rise=not rise, edge=edge)
            for p in ("A", "B") for rise in (True, False)
            for slew in (0.0186e-9, 0.4e-9) for load, edge in ((1e-15, "ramp"), (50e-15, "driver"))]
    one = sim.measure_delays(nand2, NAND2, reqs, batch=2, session=1, currents=True,
                             work_dir=tmp_path / "one")
    many = sim.measure_delays(nand2, NAND2, reqs, batch=2, session=8, currents=True, jobs=1,
                              work_dir=tmp_path / "many")
    decks = {d: len(list((tmp_path / d).rglob("delay_*.cir"))) for d in ("one", "many")}
    assert decks["many"] < decks["one"]
    for a, b in zip(one, many):
        assert a.ok and b.ok
        assert (a.delay, a.out_slew, a.q_vdd, a.cin) == \
            (b.delay, b.out_slew, b.q_vdd, b.cin)
    states = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    monkeypatch.setattr(sim, "LEAK_SLOTS", 1)  # four rounds of one instance
    rounds = sim.measure_leakage(nand2, NAND2, ["A", "B"], states, "typ", work_dir=tmp_path / "lr")
    alone = [sim.measure_leakage(nand2, NAND2, ["A", "B"], [st], "typ",
                                 work_dir=tmp_path / f"l{k}")[0] for k, st in enumerate(states)]
    assert all(w > 0 for w in rounds)
    assert rounds == pytest.approx(alone, rel=1e-4)
    # the rounds really set each state: four different values
    assert len({round(w, 15) for w in rounds}) == 4
