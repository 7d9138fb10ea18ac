"""The input edge of the Liberty characterisation: a driver-shaped edge, not a linear ramp.

A real gate's output is not a linear ramp: a loaded gate whose input has switched pulls its
output at nearly constant current, then ever more slowly as its transistor leaves saturation
(a long, nearly exponential tail). The kit's own Liberty was made with such edges ("Toolchain
facts for IHP SG13G2", How the kit's Liberty was made: a driver-shaped input reproduces the
kit's tables within 1-3 %, a linear ramp of the same 20-80 % time is up to 22 % off). RISE and
FALL are the output edges of our own za_inv_1 (extracted) driving 200 fF from a fast source
edge, as a characterisation driver gives them (zalabs.edgerecord says why this driver;
`zalabs edges` records them again). Each is normalised: u, the fraction of the swing done (0 at
the start level, 1 at the end level), against tau = (t - t20) / (t80 - t20), so that the
20-80 % time of the stretched edge is the index slew exactly; cut where u is within 0.5 % of
either end and thinned to 0.5 % of the swing (edgerecord.CUT, THIN).

An edge stretched to slew S lasts about 3-3.6x S (a linear ramp: S / 0.6); its 50 % point
comes about 0.7x S after its start.
"""
from __future__ import annotations

from dataclasses import dataclass

# (tau, u) of our za_inv_1's rising and falling output driving 200 fF (zalabs.edgerecord)
RISE = ((-0.2558, 0.0000), (-0.1434, 0.0925), (0.1149, 0.2861), (0.4893, 0.5404),
        (0.7883, 0.7088), (0.9279, 0.7725), (1.0663, 0.8253), (1.3431, 0.9012),
        (1.6619, 0.9510), (2.0252, 0.9785), (2.6554, 1.0000))
FALL = ((-0.2817, 0.0000), (0.1098, 0.2780), (0.5180, 0.5435), (0.8232, 0.7187),
        (1.0754, 0.8347), (1.2994, 0.9066), (1.5432, 0.9531), (1.8137, 0.9790),
        (2.2848, 1.0000))


# tau: how far a stored shape's 20 % and 80 % crossings may sit from 0 and 1 (ten times the
# 1e-4 to which the stored points are rounded)
NORMALISED = 1e-3


class EdgeError(ValueError):
    """A shape that cannot be an edge (not rising from 0 to 1, or not normalised)."""


def crossing(pts, level: float) -> float:
    """tau at which the piecewise-linear shape first reaches `level`."""
    for (t0, u0), (t1, u1) in zip(pts, pts[1:]):
        if u0 < level <= u1:
            return t0 + (level - u0) * (t1 - t0) / (u1 - u0)
    raise EdgeError(f"the shape never reaches {level}")


@dataclass(frozen=True)
class Shape:
    """One normalised edge: (tau, u) points, u rising from exactly 0 to exactly 1."""
    points: tuple[tuple[float, float], ...]

    def __post_init__(self):
        pts = self.points
        if len(pts) < 2 or pts[0][1] != 0.0 or pts[-1][1] != 1.0:
            raise EdgeError("an edge shape runs from u = 0 to u = 1")
        if any(b[0] <= a[0] or b[1] < a[1] for a, b in zip(pts, pts[1:])):
            raise EdgeError("an edge shape moves forward in tau and never back in u")
        t20, t80 = crossing(pts, 0.2), crossing(pts, 0.8)
        if abs(t20) > NORMALISED or abs(t80 - 1.0) > NORMALISED:
            raise EdgeError(f"an edge shape is normalised to its 20-80 % time (tau 0 and 1), "
                            f"not {t20:.4f} and {t80:.4f}")

    @property
    def t20(self) -> float:
        return crossing(self.points, 0.2)

    @property
    def width(self) -> float:
        """The 20-80 % time in tau (1 up to the rounding of the stored points)."""
        return crossing(self.points, 0.8) - self.t20

    @property
    def tau50(self) -> float:
        return crossing(self.points, 0.5)

    def lead(self, slew: float) -> float:
        """From the edge's first point to its 50 % crossing, s, at 20-80 % time `slew`."""
        return (self.tau50 - self.points[0][0]) * slew / self.width

    def tail(self, slew: float) -> float:
        """From the 50 % crossing to the edge's last point, s."""
        return (self.points[-1][0] - self.tau50) * slew / self.width

    def span(self, slew: float) -> float:
        return self.lead(slew) + self.tail(slew)

    def at(self, t50: float, slew: float, a: float, b: float) -> list[tuple[float, float]]:
        """The edge from level a to level b, its 50 % crossing at t50 and its 20-80 % time
        `slew`: (t, level) points."""
        k = slew / self.width
        return [(t50 + (tau - self.tau50) * k, a + (b - a) * u) for tau, u in self.points]


DRIVER_RISE = Shape(RISE)
DRIVER_FALL = Shape(FALL)


def driver(rising: bool) -> Shape:
    return DRIVER_RISE if rising else DRIVER_FALL


def longest_lead(slew: float) -> float:
    return max(DRIVER_RISE.lead(slew), DRIVER_FALL.lead(slew))


def longest_span(slew: float) -> float:
    return max(DRIVER_RISE.span(slew), DRIVER_FALL.span(slew))
