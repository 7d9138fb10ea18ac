"""Clocked function bench: the kit's own flop (extracted from a scratch copy of the kit GDS)
against a hand-written model passes at every corner; a wrong model (reset polarity, falling
edge) and a netlist with D and CLK swapped fail; the hand TG flops pass their models."""
import re
import time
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
        assert c.seconds < seqsim.TIME_LIMIT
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


def test_time_limit_kills_ngspice(kit_flop, tmp_path):
    """A deck that runs longer than its limit is killed, and says so."""
    stim = seqsim.make_stimulus(ROLES, 64)
    rd = tmp_path / "slow"
    from zalabs import sim
    sim._prepare_run_dir(rd)
    dut = sim._copy_subckt(kit_flop, rd)
    ports = ex.subckt_ports(dut, KIT)
    deck = rd / "clocked.cir"
    text = seqsim._deck(dut, KIT, ports, ROLES, stim, sim.CORNERS["typ"], rd / "x.data", 5e-15)
    # a femtosecond step cap on the tran line (its tstep and tmax): minutes of simulation. As an
    # .options maxstep entry the deck ended within about 2 s, so the test passed only under load.
    slow = re.sub(r"^tran (\S+) (\S+)\s*$", r"tran 1e-15 \2 0 1e-15", text, flags=re.M)
    assert slow != text
    deck.write_text(slow)
    t0 = time.monotonic()
    with pytest.raises(seqsim.TimeLimit):
        seqsim.run_limited(deck, rd / "x.data", limit=2.0)
    assert time.monotonic() - t0 < 10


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
