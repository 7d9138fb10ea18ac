"""Metastability bench: the fit on a synthetic curve, and tau / T_W of the kit's own flop
(extracted from a scratch copy of the kit GDS) at the typical corner."""
import math

import pytest

from zalabs import extract as ex
from zalabs import liberty as lib
from zalabs import metastab as ms
from zalabs import seqchar as sc

KIT = "sg13g2_dfrbpq_1"


def _curve(tau, t0, t_nom, deltas):
    # the log law deep in, bending smoothly onto the nominal CLK->Q far out
    return [(d, t_nom + tau * math.log1p(math.exp((t0 - tau * math.log(d) - t_nom) / tau)))
            for d in deltas]


def test_fit_recovers_tau_and_window():
    deltas = [1e-14 * 10 ** (i / 3) for i in range(13)]
    pts = _curve(40e-12, -0.5e-9, 0.25e-9, deltas)
    tau, t0, rng, n, r2 = ms.fit_tau(pts, 0.25e-9)
    assert tau == pytest.approx(40e-12, rel=0.02)
    assert r2 > 0.999 and n >= 4
    assert rng[0] == deltas[0]
    # only the points at least twice the nominal are fitted
    assert all(t >= 0.5e-9 for d, t in pts if rng[0] <= d <= rng[1])
    m = ms.MetaResult("x", "typ", 1, 0.0, 0.25e-9, pts, tau, t0, rng, n, r2)
    assert m.t_w == pytest.approx(2 * math.exp((t0 - 0.25e-9) / tau))


def test_fit_refuses_too_few_points():
    pts = _curve(40e-12, -0.5e-9, 0.25e-9, [1e-11, 1e-10])
    with pytest.raises(sc.SeqCharError):
        ms.fit_tau(pts, 0.25e-9)


@pytest.fixture(scope="module")
def kit_meta(tmp_path_factory):
    d = tmp_path_factory.mktemp("meta")
    gds = lib.kit_cell_gds(KIT, d / f"{KIT}.gds")
    spice = ex.extract(gds, KIT, d / "ext")
    return ms.measure([(spice, sc.Flop(KIT, async_pin="RESET_B"))], corners=("typ",),
                      edges=(1,), work_dir=d / "run")[0]


def test_kit_flop_tau_and_window(kit_meta):
    m = kit_meta
    assert m.r2 > 0.995, m
    assert m.n_fit >= 4
    assert 5e-12 < m.tau < 200e-12
    assert 0 < m.t_w < 1e-9
    # CLK->Q grows as the offset shrinks, past twice the nominal at the small end
    ts = [t for _, t in m.points]
    assert all(t is not None for t in ts)
    assert all(a >= b - 1e-13 for a, b in zip(ts, ts[1:]))
    assert ts[0] > 2 * m.t_nom
    # the metastable point lies before (below) the 10 % push-out setup of the same bench
    assert 0 < m.x_m < 0.4e-9
