"""Lab 8: the reset synchroniser passes its lab's checks and the library sign-off; a student's
synchroniser whose output follows the input and one with a single flop each fail the RSYNC check
that names the fault (their own schematic passes LVS, so the measurements run although
EXT.function fails); the one-flop cell against the reference schematic fails LVS and the
measurements wait; flops cleared by the wrong level fail RSYNC.assert and RSYNC.release. The
bench's readings on hand-made waveforms, and a flop without a data pin in the Liberty harness.
"""
import importlib

import pytest

from zalabs.labs import load_lab
from zalabs.rsyncbench import LEAD, PERIOD, Response, Stimulus, read_assert, read_release

CELL = "za_rstsync_1"
CORNERS = ("typ", "slow", "fast")


@pytest.fixture(scope="module")
def chk():
    load_lab("lab08")
    return importlib.import_module("zalabs_lab08.checker")


def _failed(r):
    return {c.id for c in r.checks if not c.passed}


# ---------------------------------------------------------------- the check batch's reports

def test_reference_passes_with_model_answers(results, chk):
    r = results.report(f"ref/lab08/{CELL}")
    assert r.passed, r.table()
    assert set(chk.RSYNC_IDS) | {"Q.DELAYS", "Q.EDGES", "LVS", "EXT.function"} <= {c.id for c in r.checks}
    for c in CORNERS:
        # the assertion within the stated time, clock stopped low and high
        a = float(r[f"RSYNC.assert.{c}"].value)
        assert 0 < a <= chk.ASSERT_MAX * 1e9, (c, a)
        assert sum("clock stopped" in e and "after RESET_B_IN fell" in e for e in r[f"RSYNC.assert.{c}"].evidence) == 2
        # every swept release after the second edge (E1), every window release after E1 or E2
        rel, win = r[f"RSYNC.release.{c}"], r[f"RSYNC.window.{c}"]
        assert rel.value == 0 and sum("rises after E+1" in e for e in rel.evidence) == chk.SWEEP, rel.evidence
        assert win.value == 0 and sum(("rises after E+1" in e or "rises after E+2" in e)
                                      for e in win.evidence) == len(chk.WINDOW), win.evidence
    assert r["Q.EDGES"].value == "2"


def test_library_signoff(results):
    r = results.report(f"signoff/{CELL}")
    assert r.passed, r.table()
    assert {"DRC", "ABUT", "LVS", "EXT.function", "PIN.access", "KIT.lookalike"} <= {c.id for c in r.checks}
    assert "3 corners" in r["EXT.function"].evidence[0]


def test_async_release_fails_the_release(results):
    r = results.report("case/lab08_async_release")
    assert r["LVS"].passed, r.table()
    bad = _failed(r)
    assert {f"RSYNC.release.{c}" for c in CORNERS} <= bad, r.table()
    assert not {f"RSYNC.assert.{c}" for c in CORNERS} & bad
    # the output follows the input: it rises with no clock edge since the release
    ev = " | ".join(r["RSYNC.release.typ"].evidence)
    assert ev.count("it follows the input") == 8, ev


def test_one_flop_fails_the_release(results):
    r = results.report("case/lab08_one_flop")
    assert r["LVS"].passed, r.table()
    bad = _failed(r)
    assert {f"RSYNC.release.{c}" for c in CORNERS} <= bad, r.table()
    assert not {f"RSYNC.assert.{c}" for c in CORNERS} & bad
    ev = " | ".join(r["RSYNC.release.typ"].evidence)
    assert "rises after E+0, the first rising edge after the release" in ev, ev


def test_wrong_polarity_fails_assert_and_release(results):
    """The flops cleared while RESET_B_IN is high (the library's inverter abutted in front of the
    reference, its own schematic): DRC clean, LVS passes, and the output never falls on an
    assertion and never rises after a release, at every corner."""
    r = results.report("case/lab08_wrong_polarity")
    assert r["LVS"].passed and r["DRC"].passed, r.table()
    bad = _failed(r)
    assert {f"RSYNC.{k}.{c}" for k in ("assert", "release") for c in CORNERS} <= bad, r.table()
    assert "EXT.function" in bad
    assert sum("never rose" in e for e in r["RSYNC.assert.typ"].evidence) == 2, r["RSYNC.assert.typ"].evidence
    ev = " | ".join(r["RSYNC.release.typ"].evidence)
    assert ev.count("never rises") == 8, ev


def test_one_flop_against_the_reference_schematic_waits_for_lvs(results, chk):
    r = results.report("case/lab08_one_flop_reference_schematic")
    assert not r["LVS"].passed
    for i in chk.RSYNC_IDS:
        assert r[i].value == "not measured" and "LVS" in r[i].evidence[0], (i, r[i].evidence)


# ---------------------------------------------------------------- readings on hand-made waveforms

def _wave(kind: str, t_rise: float | None, offset: float = -1.0e-9, clock: int = 0, t_fall=None) -> Response:
    """An output at 0 rising linearly over 40 ps at t_rise (None: never), or high and falling at t_fall."""
    e = [LEAD + k * PERIOD for k in range(8)]
    t = [k * 5e-12 for k in range(int(14e-9 / 5e-12))]
    if kind == "release":
        y = [0.0 if t_rise is None or x < t_rise else min(1.0, (x - t_rise) / 40e-12) for x in t]
        t_in = e[2] + offset
    else:
        y = [1.0 if x < t_fall else max(0.0, 1 - (x - t_fall) / 40e-12) for x in t]
        t_in = 8.5e-9
    return Response(Stimulus(kind, offset=offset, clock=clock), t, y, e, t_in)


def test_read_release():
    e1 = LEAD + 3 * PERIOD
    ok = read_release(_wave("release", e1 + 0.2e-9), PERIOD, 0.6e-9)
    assert ok.edge == 1 and not ok.faults and abs(ok.delay - 0.22e-9) < 0.01e-9
    early = read_release(_wave("release", e1 - PERIOD + 0.2e-9), PERIOD, 0.6e-9)
    assert early.edge == 0 and not early.faults  # one edge early: the checker's edge test fails it
    between = read_release(_wave("release", e1 + 1.0e-9), PERIOD, 0.6e-9)
    assert any("between edges" in f for f in between.faults)
    follows = read_release(_wave("release", LEAD + 2 * PERIOD - 1.0e-9 + 0.1e-9), PERIOD, 0.6e-9)
    assert follows.edge is None and any("it follows the input" in f for f in follows.faults)
    never = read_release(_wave("release", None), PERIOD, 0.6e-9)
    assert never.edge is None and any("never rises" in f for f in never.faults)


def test_read_assert():
    assert not read_assert(_wave("assert", None, t_fall=8.7e-9), 1e-9).faults
    slow = read_assert(_wave("assert", None, t_fall=9.8e-9), 1e-9)
    assert any("limit" in f for f in slow.faults)
    stuck = _wave("assert", None, t_fall=20e-9)
    assert any("never at" in f for f in read_assert(stuck, 1e-9).faults)


# ---------------------------------------------------------------- a flop without data pin

def test_flop_without_data_pin():
    from zalabs.catalogue import cell
    from zalabs.seqchar import leakage_states
    f = cell(CELL).flop
    assert f.data is None and f.latency == 2 and f.targets == (1,)
    assert f.inputs == ["CLK", "RESET_B_IN"]
    states = leakage_states(f)
    assert len(states) == 6 and all(set(s) == {"CLK", "RESET_B_IN", "RESET_B_OUT"} for s in states)
    # a flop with a data pin is unchanged
    d = cell("za_dffr_1").flop
    assert d.data == "D" and d.latency == 1 and d.targets == (1, 0) and len(leakage_states(d)) == 12
