"""The driver-shaped input edge of the Liberty characterisation (zalabs.edges): recorded from
our own za_inv_1, stretched to its 20-80 % time exactly, refused when garbled, and the reason
it exists: on the kit's own inv_1 our harness reproduces the kit's tables with it, and not
with a linear ramp."""
from __future__ import annotations

import pytest

from zalabs import edgerecord, edges, sim, spec
from zalabs.extract import extract
from zalabs.liberty import (corner_suffix, kit_cell_gds, kit_conventions, read_liberty, table,
                            timing_group)
from zalabs.tech import STD_LIB, kit_path

INV = "sg13g2_inv_1"


def _crossing(pts, level, rising):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_driver_edges_are_recorded_from_our_inverter(built, tmp_path):
    """The stored shapes are what za_inv_1 gives today (`zalabs edges` records them again)."""
    spice = extract(built / "gds" / f"{edgerecord.CELL}.gds", edgerecord.CELL, tmp_path / "x")
    got = edgerecord.record(spice, tmp_path / "sim")
    assert got["RISE"] == edges.RISE, edgerecord.python_text(got)
    assert got["FALL"] == edges.FALL, edgerecord.python_text(got)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("slew", [0.0186e-9, 0.3294e-9, 2.5074e-9])
def test_stretched_edge_has_its_slew(rising, slew):
    vdd = 1.2
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    shape = edges.driver(rising)
    pts = shape.at(1e-9, slew, a, b)
    assert pts[0][1] == a and pts[-1][1] == b
    assert all(q[0] > p[0] for p, q in zip(pts, pts[1:]))
    lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
    t20, t80 = _crossing(pts, lo * vdd, rising), _crossing(pts, hi * vdd, rising)
    assert t80 - t20 == pytest.approx(slew, rel=1e-9)
    assert _crossing(pts, 0.5 * vdd, rising) == pytest.approx(1e-9, abs=1e-18)
    assert pts[0][0] == pytest.approx(1e-9 - shape.lead(slew), abs=1e-18)
    assert pts[-1][0] == pytest.approx(1e-9 + shape.tail(slew), abs=1e-18)
    # a gate's edge: longer than a ramp of the same 20-80 % time, its 50 % point early in it
    assert shape.span(slew) > 1.5 * slew / 0.6
    assert shape.lead(slew) < shape.tail(slew)


def test_garbled_shapes_are_refused():
    good = list(edges.RISE)
    edges.Shape(tuple(good))  # the passing twin
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple([(good[0][0], 0.01)] + good[1:]))  # does not start at 0
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple(good[:-1] + [(good[-1][0], 0.99)]))  # does not end at 1
    swapped = good[:5] + [good[6], good[5]] + good[7:]
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple(swapped))  # tau out of order
    back = good[:5] + [(good[5][0], good[3][1])] + good[6:]
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple(back))  # u goes back
    with pytest.raises(edges.EdgeError):
        edges.Shape(())
    # normalised to its 20-80 % time: tau stretched just past the limit is refused, just
    # inside it passes
    lim = edges.NORMALISED
    edges.Shape(tuple((t * (1 + lim * 0.9), u) for t, u in good))
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple((t * (1 + lim * 1.1), u) for t, u in good))
    with pytest.raises(edges.EdgeError):
        edges.Shape(tuple((t + lim * 1.1, u) for t, u in good))


def test_unknown_edge_refused():
    with pytest.raises(ValueError, match="unknown input edge"):
        sim.DelayRequest("A", "Y", True, {}, 0.1e-9, 1e-15, edge="square")


def test_harness_reproduces_the_kit_tables_with_the_driver_edge(tmp_path, capsys):
    """The kit's inv_1, extracted from its GDS, on our harness at typ over the kit's index
    (every slew, loads from the second on; at 1 fF the extraction's own output capacitance
    against the kit's netlist dominates): with the driver-shaped edge every delay and
    transition is within the specification's [tolerances.harness_kit] of the kit's own table;
    with a linear ramp of the same 20-80 % time some are not (the reason the Liberty uses the
    driver edge)."""
    tol = spec.number("tolerances", "harness_kit")
    spice = extract(kit_cell_gds(INV, tmp_path / "inv.gds"), INV, tmp_path / "x")
    k = kit_conventions("typ")
    lib = read_liberty(kit_path(STD_LIB.format(corner=corner_suffix("typ"))))
    tg = timing_group(lib, INV, "A", "Y")
    tabs = {n: table(tg.group(n), lib) for n in ("cell_rise", "cell_fall", "rise_transition",
                                                  "fall_transition")}
    worst = {}
    for edge in ("driver", "ramp"):
        points = [(rise, i, j) for rise in (True, False) for i in range(len(k.slews))
                  for j in range(1, len(k.loads))]
        reqs = [sim.DelayRequest("A", "Y", rise, {}, float(k.slews[i]) * k.time,
                                 float(k.loads[j]) * k.cap, "typ", out_rise=not rise, edge=edge)
                for rise, i, j in points]
        res = sim.measure_delays(spice, INV, reqs, work_dir=tmp_path / edge)
        errs = []
        assert len(res) == 2 * 7 * 6
        for (_, i, j), q in zip(points, res):
            assert q.ok, q.error
            e = "rise" if q.out_rise else "fall"
            for name, got in ((f"cell_{e}", q.delay), (f"{e}_transition", q.out_slew)):
                kit = tabs[name].values[i][j] * k.time
                errs.append((got / kit - 1, f"{name} at {k.slews[i]} ns, {k.loads[j]} pF"))
        worst[edge] = max(errs, key=lambda x: abs(x[0]))
    with capsys.disabled():
        for edge, (e, where) in worst.items():
            print(f"\n  kit inv_1 on our harness, {edge} edge: worst {e:+.1%} ({where})")
    assert abs(worst["driver"][0]) <= tol, worst["driver"]
    assert abs(worst["ramp"][0]) > tol, worst["ramp"]
