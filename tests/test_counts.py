"""Every limit that ends a run or decides a verdict is a count from the specification, never
seconds: each count has its reason; every transient of a deck gets its own count of time points;
no source or test sets a time limit on a tool or asserts a duration."""
import re
from pathlib import Path

import pytest

from zalabs import sim, spec

ROOT = Path(__file__).resolve().parents[1]
# The only waits with a time in them, and why they decide nothing: both serve a lecturer's Ctrl-C.
ALLOWED = {
    ("src/zalabs/classgrade.py", "proc.wait(timeout=grace)"): "stopping an interrupted batch",
    ("src/zalabs/classgrade.py", "wait(futs, timeout=1.0, return_when=FIRST_COMPLETED)"):
        "the batch polls for Ctrl-C between finished grades",
}


def test_every_count_has_its_value_and_reason():
    counts = spec._load()["counts"]
    assert {"transient_points_per_step", "transient_points_floor", "search_trials"} <= set(counts)
    for name, entry in counts.items():
        assert isinstance(spec.count(name), int) and spec.count(name) > 0, name
        assert len(spec.why("counts", name)) > 20, name


def test_a_count_without_its_reason_is_refused(tmp_path, monkeypatch):
    bad = tmp_path / "specification.toml"
    bad.write_text("[counts.search_trials]\nvalue = 60\n")
    monkeypatch.setattr(spec, "_load", lambda: spec.tomllib.loads(bad.read_text()))
    with pytest.raises(spec.SpecError, match="search_trials"):
        spec.count("search_trials")


def test_each_transient_of_a_deck_gets_its_own_count():
    deck = "\n".join(["* two runs", "V1 a 0 1", "R1 a 0 1k", ".options maxstep=10p noopiter",
                      ".control", "stop when time > 1n", "tran 10p 5n", "wrdata a.data v(a)",
                      "alter r1 = 2k", "tran 1p 2n", "wrdata b.data v(a)", "quit", ".endc", ".end", ""])
    text = sim.bounded(deck)
    lines = text.splitlines()
    trans = [k for k, l in enumerate(lines) if l.startswith("tran ")]
    assert len(trans) == 2
    # step cap: the maxstep option (10 ps) for the first, the smaller own step (1 ps) for the second
    for k, (t_stop, step) in zip(trans, [(5e-9, 10e-12), (2e-9, 1e-12)]):
        assert lines[k - 1] == f"stop after {sim.point_count(t_stop, step) + 1}"
        assert lines[k + 1] == "delete all"
    assert "stop when time > 1n" in lines  # the deck's own stops stay
    assert sim.bounded(text) == text  # once only
    per, floor = spec.count("transient_points_per_step"), spec.count("transient_points_floor")
    assert sim.point_count(5e-9, 10e-12) == per * 500 + floor


def _sources():
    for top in ("src", "labs", "tests"):
        for f in sorted((ROOT / top).rglob("*.py")):
            yield f.relative_to(ROOT).as_posix(), f.read_text()


def test_no_time_limit_on_a_tool_and_no_duration_asserted():
    found = []
    for rel, text in _sources():
        if rel == "tests/test_counts.py":
            continue
        for n, line in enumerate(text.splitlines(), 1):
            code = line.split("#")[0]
            if "timeout" in code and re.search(r"\btimeout\s*=", code):
                if not any(rel == f and snippet in code for f, snippet in ALLOWED):
                    found.append(f"{rel}:{n}: {line.strip()}")
            if re.search(r"\bdeadline\s*\(|GRADE_LIMIT|TIME_LIMIT|DECK_LIMIT", code):
                found.append(f"{rel}:{n}: {line.strip()}")
            if rel.startswith("tests/") and re.search(r"assert\b.*\b(seconds|dt|elapsed)\b\s*[<>]", code):
                found.append(f"{rel}:{n}: {line.strip()}")
    assert not found, "\n".join(found)


def _capture_search(boundary: float):
    """A capture search (Q right at any delay) on a model flop that captures above `boundary`."""
    from zalabs import seqchar

    def make(x, window=None):
        return seqchar.Probe(("trial", x), lambda w, x=x: 1e-10 if x > boundary else None)
    return seqchar.Search("model capture", make, far=1e-9, lo=0.0, kind="capture")


def _drive(gen):
    trials = next(gen)
    try:
        while True:
            trials = gen.send([None] * len(trials))
    except StopIteration as e:
        return e.value


@pytest.mark.parametrize("spare", [0, -1])
def test_search_at_and_just_under_its_count_of_trials(monkeypatch, spare):
    """A search that needs T trials ends with a count of T and is refused with T - 1."""
    from zalabs import seqchar
    need = _drive(seqchar.run_search(_capture_search(0.37e-9), res=1e-15)).trials
    assert need > 10
    monkeypatch.setattr(spec, "count", lambda name: {"search_trials": need + spare}[name])
    if spare == 0:
        got = _drive(seqchar.run_search(_capture_search(0.37e-9), res=1e-15))
        assert got.trials == need and got.value >= 0.37e-9 > got.bracket[0]
    else:
        with pytest.raises(seqchar.SeqCharError, match=f"no convergence after {need} trials"):
            _drive(seqchar.run_search(_capture_search(0.37e-9), res=1e-15))
