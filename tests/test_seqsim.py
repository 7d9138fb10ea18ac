"""Clocked function bench: the kit's own flop (extracted from a scratch copy of the kit GDS)
against a hand-written model passes at every corner; a wrong model (reset polarity, falling
edge) and a netlist with D and CLK swapped fail; the hand TG flops pass their models."""
from pathlib import Path

import pytest

from zalabs import extract as ex
from zalabs import liberty as lib
from zalabs import seqsim
from zalabs.sim import SimError

CASES = Path(__file__).parent / "cases"
KIT = "sg13g2_dfrbpq_1"
ROLES = seqsim.Roles("CLK", ("D",), ("Q",), (("RESET_B", 0),))


@pytest.fixture(scope="module")
def kit_flop(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("kitflop")
    gds = lib.kit_cell_gds(KIT, d / f"{KIT}.gds")
    return ex.extract(gds, KIT, d / "ext")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    return seqsim.schematic_spice(CASES / "tg_flops.cdl",
                                  tmp_path_factory.mktemp("sch") / "tg.spice")


# ---------------------------------------------------------------- the stimulus

def _edges(col):
    return [q for q in range(1, len(col)) if col[q] != col[q - 1]]


def test_stimulus_follows_its_rules():
    s = seqsim.make_stimulus(ROLES, cycles=72, seed=3)
    assert len(s.samples) == 72
    clk, d, rb = s.levels["CLK"], s.levels["D"], s.levels["RESET_B"]
    # clock edges only at half periods, data and reset only at the quarter points between
    assert all(q % 2 == 0 for q in _edges(clk))
    assert all(q % 2 == 1 for q in _edges(d) + _edges(rb))
    assert len(_edges(d)) >= 20
    # reset asserted with the clock high and with the clock low, the clock stopped around it
    high = low = 0
    for a in [q for q in _edges(rb) if rb[q] == 0]:
        b = next(q for q in _edges(rb) if q > a)
        if len(set(clk[a - 1:b + 1])) == 1:
            high += clk[a] == 1
            low += clk[a] == 0
    assert high >= 1 and low >= 1
    # every sample sits just before a rising edge (or the end) and Q is sampled every cycle
    assert all(clk[q - 1] == 0 for q in s.samples)
    # reproducible, and the seed matters
    assert seqsim.make_stimulus(ROLES, 72, 3).levels == s.levels
    assert seqsim.make_stimulus(ROLES, 72, 4).levels != s.levels
    with pytest.raises(ValueError):
        seqsim.make_stimulus(ROLES, cycles=63)


def test_schematic_netlist_keeps_the_devices(schematic):
    cdl = (CASES / "tg_flops.cdl").read_text()
    text = schematic.read_text()
    n_m = sum(1 for l in cdl.splitlines() if l.startswith("M"))
    assert sum(1 for l in text.splitlines() if l.startswith("XM")) == n_m
    assert not any(l.startswith("M") for l in text.splitlines())


# ---------------------------------------------------------------- the kit flop

def test_kit_flop_passes_its_model_at_every_corner(kit_flop, tmp_path):
    r = seqsim.check_sequential(kit_flop, KIT, ROLES, CASES / "flops.v", work_dir=tmp_path)
    assert r.passed, r.report()
    assert set(r.corners) == {"typ", "slow", "fast"}
    for c in r.corners.values():
        assert c.compared >= 64
    # the model really moves: both levels and a reset are among the compared samples
    vals = [e["Q"] for e in r.expected]
    assert vals.count("0") >= 10 and vals.count("1") >= 10


@pytest.mark.parametrize("model", ["dfrbpq_reset_high.v", "dfrbpq_negedge.v"])
def test_wrong_model_fails(kit_flop, tmp_path, model):
    r = seqsim.check_sequential(kit_flop, KIT, ROLES, CASES / model, corners=("typ",),
                                work_dir=tmp_path)
    assert not r.passed
    assert r.corners["typ"].error is None
    assert len(r.corners["typ"].disagreements) >= 5, r.report()


def test_netlist_with_d_and_clk_swapped_fails(kit_flop, tmp_path):
    """The devices wired to D and CLK swapped (the ports keep their names and order)."""
    lines = kit_flop.read_text().splitlines()
    out = []
    for line in lines:
        if line.startswith("X") or line.startswith("C"):
            line = " ".join({"D": "CLK", "CLK": "D"}.get(t, t) for t in line.split())
        out.append(line)
    assert out != lines
    bad = tmp_path / "swapped.spice"
    bad.write_text("\n".join(out) + "\n")
    r = seqsim.check_sequential(bad, KIT, ROLES, CASES / "flops.v", corners=("typ",),
                                work_dir=tmp_path / "run")
    assert not r.passed
    assert len(r.corners["typ"].disagreements) >= 5, r.report()


def test_pin_without_port_is_reported_not_raised(kit_flop, tmp_path):
    roles = seqsim.Roles("CLK", ("D",), ("Q",), (("SET_B", 0),))
    r = seqsim.check_sequential(kit_flop, KIT, roles, CASES / "flops.v", work_dir=tmp_path)
    assert not r.passed
    assert any("SET_B" in e for e in r.errors) and any("RESET_B" in e for e in r.errors)


def _counted_deck(kit_flop, rd):
    """The clocked bench of the kit flop at typ, as a deck of its own folder."""
    from zalabs import sim
    stim = seqsim.make_stimulus(ROLES, 64)
    sim._prepare_run_dir(rd)
    dut = sim._copy_subckt(kit_flop, rd)
    ports = ex.subckt_ports(dut, KIT)
    deck = rd / "clocked.cir"
    deck.write_text(seqsim._deck(dut, KIT, ports, ROLES, stim, sim.CORNERS["typ"],
                                 rd / "x.data", 5e-15))
    return deck


def test_a_transient_past_its_count_is_not_measured(kit_flop, tmp_path):
    """A circuit that needs far more time points than its count (a node toggled every picosecond
    beside the flop, as an oscillating layout would) is stopped by its count and reported as not
    measured, with the count: the same on any machine, however loaded."""
    from zalabs import sim
    deck = _counted_deck(kit_flop, tmp_path / "osc")
    text = deck.read_text()
    fast = text.replace(".options", "V_osc osc 0 PULSE(0 1.2 0 0.5p 0.5p 0.5p 2p)\n"
                        "R_osc osc 0 1k\n.options", 1)
    assert fast != text
    deck.write_text(fast)
    with pytest.raises(sim.CountReached, match=r"more than its count of \d+ time points"):
        seqsim.run_deck(deck, tmp_path / "osc" / "x.data")
    ((count, got),) = sim.deck_counts(deck)
    assert got == count + 1
    assert sim.counts_under(tmp_path / "osc")["reached"] == ["clocked.cir"]


@pytest.mark.parametrize("spare", [0, -1])
def test_count_of_time_points_at_and_just_under_what_a_run_takes(kit_flop, tmp_path, monkeypatch, spare):
    """A transient that takes P time points passes with a count of P and is not measured with
    P - 1 (counts from the specification, replaced here by a floor alone)."""
    from zalabs import sim, spec
    deck = _counted_deck(kit_flop, tmp_path / "ref")
    seqsim.run_deck(deck, tmp_path / "ref" / "x.data")
    ((_, points),) = sim.deck_counts(deck)
    values = {"transient_points_per_step": 0, "transient_points_floor": points + spare}
    monkeypatch.setattr(spec, "count", lambda name: values[name])
    again = _counted_deck(kit_flop, tmp_path / "again")
    if spare == 0:
        seqsim.run_deck(again, tmp_path / "again" / "x.data")
        assert sim.deck_counts(again) == [(points, points)]
    else:
        with pytest.raises(sim.CountReached, match=f"count of {points - 1} time points"):
            seqsim.run_deck(again, tmp_path / "again" / "x.data")


def test_iverilog_error_is_a_sim_error(kit_flop, tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module sg13g2_dfrbpq_1 (input D; endmodule\n")
    with pytest.raises(SimError):
        seqsim.check_sequential(kit_flop, KIT, ROLES, bad, corners=("typ",), work_dir=tmp_path)


# ---------------------------------------------------------------- the hand TG flops

@pytest.mark.parametrize("cell,roles", [
    ("za_sch_dff", seqsim.Roles("CLK", ("D",), ("Q",))),
    ("za_sch_dffr", ROLES),
    ("za_sch_dffs", seqsim.Roles("CLK", ("D",), ("Q",), (("SET_B", 0),))),
])
def test_schematic_flops_pass_their_models(schematic, tmp_path, cell, roles):
    r = seqsim.check_sequential(schematic, cell, roles, CASES / "flops.v", corners=("typ", "slow"),
                                work_dir=tmp_path)
    assert r.passed, r.report()


def test_set_flop_fails_a_reset_model(schematic, tmp_path):
    """The dffs netlist run against the dffr model (renamed): the async level is wrong."""
    model = tmp_path / "m.v"
    text = (CASES / "flops.v").read_text()
    start = text.index("module za_sch_dffr")
    body = text[start:text.index("endmodule", start) + len("endmodule")]
    model.write_text(body.replace("za_sch_dffr", "za_sch_dffs").replace("RESET_B", "SET_B") + "\n")
    roles = seqsim.Roles("CLK", ("D",), ("Q",), (("SET_B", 0),))
    r = seqsim.check_sequential(schematic, "za_sch_dffs", roles, model, corners=("typ",),
                                work_dir=tmp_path / "run")
    assert not r.passed and r.corners["typ"].disagreements
