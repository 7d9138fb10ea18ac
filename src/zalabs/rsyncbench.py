"""Reset synchroniser bench: what an extracted cell's output does when its reset input is
asserted with the clock stopped, and released at times swept across a running clock.

Each instance of the cell in a deck has its own supply, clock and RESET_B_IN sources (energies
are per instance) and a load on its output. Every input edge is a linear ramp whose 20-80 %
time is SLEW (0-100 % SLEW / 0.6), centred on its 50 % time. One deck per corner (seqsim.run_deck:
every transient bounded by its count of time points).

- assert: the cell is released and clocked until its output is high, then the clock stops
  (held low, or held high) and RESET_B_IN falls: the time from the input's 50 % to the output
  at 50 % and at LOW.
- release: the clock runs from the start (first rising edge at EDGE0) with RESET_B_IN low from
  the operating point; RESET_B_IN rises `offset` after the rising edge E0 (negative: before it).
  The output's rising 50 % crossings, its levels before and after, and which rising edge it
  follows (the last one before its crossing) and by how much.
- idle: released long ago, the clock running, the output steady high: energy per cycle.

Units: s, F, V, J; levels as fractions of VDD.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import procs
from .extract import subckt_ports
from .seqsim import run_deck
from .sim import SimError, _copy_subckt, _corner, _deck_head, _prepare_run_dir

SLEW = 0.0966e-9      # 20-80 % of every input edge: a kit Liberty index point
PERIOD = 2e-9         # clock period of the release bench (500 MHz)
MAXSTEP = 10e-12      # TOOLCHAIN: 10 ps keeps delays within 0.1 % of a 1 ps step
HIGH, LOW = 0.9, 0.1
LEAD = 1.0e-9         # before the first input edge
CYCLES_AFTER = 3      # clock periods simulated after the release's edge E0 (E1, E2, E3)


def ramp() -> float:
    return SLEW / 0.6


@dataclass(frozen=True)
class Stimulus:
    """One instance. kind 'release': RESET_B_IN rises `offset` after the rising CLK edge E0.
    kind 'assert': released and clocked high first, then the clock stopped at level `clock`
    and RESET_B_IN falls. kind 'idle': released, the clock running."""
    kind: str
    offset: float = 0.0
    clock: int = 0
    label: str = ""


@dataclass
class Response:
    stim: Stimulus
    t: list[float] = field(repr=False, default_factory=list)
    y: list[float] = field(repr=False, default_factory=list)   # output, fraction of VDD
    edges: list[float] = field(default_factory=list)            # rising CLK 50 % times
    t_in: float = 0.0                                           # the measured input edge (50 %)
    energy: float = 0.0                                         # J from the instance's supply
    clock_energy: float = 0.0                                   # J a CMOS clock driver spends
    seconds: float = 0.0                                        # length of the energy window

    def crossings(self, start: float) -> list[tuple[float, bool]]:
        """50 % crossings from `start` on: (time, rising)."""
        out = []
        for k in range(1, len(self.t)):
            if self.t[k] < start:
                continue
            a, b = self.y[k - 1], self.y[k]
            if (a - 0.5) * (b - 0.5) < 0:
                out.append((_at(self.t, self.y, k, 0.5), b > a))
        return out

    def first_at(self, level: float, start: float, below: bool) -> float | None:
        for k in range(1, len(self.t)):
            if self.t[k] >= start and ((self.y[k] <= level) if below else (self.y[k] >= level)):
                return _at(self.t, self.y, k, level)
        return None

    def extreme(self, a: float, b: float, high: bool) -> float:
        vals = [v for x, v in zip(self.t, self.y) if a <= x <= b]
        if not vals:
            return self.level_at(a)
        return max(vals) if high else min(vals)

    def level_at(self, x: float) -> float:
        for k in range(1, len(self.t)):
            if self.t[k] >= x:
                return _at_x(self.t, self.y, k, x)
        return self.y[-1]


def _at(t, ys, k, level):
    if ys[k] == ys[k - 1]:
        return t[k]
    return t[k - 1] + (level - ys[k - 1]) * (t[k] - t[k - 1]) / (ys[k] - ys[k - 1])


def _at_x(t, ys, k, x):
    if t[k] == t[k - 1]:
        return ys[k]
    return ys[k - 1] + (x - t[k - 1]) * (ys[k] - ys[k - 1]) / (t[k] - t[k - 1])


@dataclass
class Dut:
    spice: Path
    cell: str
    clock: str = "CLK"
    pin_in: str = "RESET_B_IN"
    pin_out: str = "RESET_B_OUT"
    power: str = "VDD"
    ground: str = "VSS"


def _pwl(pts: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def _edge(pts: list, t50: float, level: float, vdd: float) -> None:
    r = ramp()
    pts += [(t50 - r / 2, pts[-1][1]), (t50 + r / 2, level * vdd)]


def _schedule(st: Stimulus, vdd: float, period: float) -> tuple[list, list, list[float], float, float, float]:
    """(clock PWL, input PWL, rising edge times, measured input edge, end, energy start)."""
    r = ramp()
    clk = [(0.0, 0.0)]
    rin = [(0.0, 0.0)]
    rises: list[float] = []
    if st.kind in ("release", "idle"):
        e0 = LEAD + 2 * period  # two clock cycles with the reset held, then E0
        n = CYCLES_AFTER + 3 if st.kind == "release" else 12
        for k in range(n + 2):
            tr = LEAD + k * period
            _edge(clk, tr, 1, vdd)
            _edge(clk, tr + period / 2, 0, vdd)
            rises.append(tr)
        t_rel = e0 + st.offset if st.kind == "release" else LEAD + period / 4
        _edge(rin, t_rel, 1, vdd)
        # idle: whole cycles from a ramp before the fifth rising edge to a ramp before the last
        end = e0 + CYCLES_AFTER * period if st.kind == "release" else LEAD + n * period - r
        # energy of the idle run: whole cycles from the fifth rising edge on (output steady)
        return clk, rin, rises, t_rel, end, LEAD + 5 * period - r if st.kind == "idle" else 0.0
    # assert: released at a quarter period, three clock cycles (the output high after the
    # second rising edge), the clock stopped at its level, then RESET_B_IN falls
    t_rel = LEAD + period / 4
    _edge(rin, t_rel, 1, vdd)
    for k in range(3):
        tr = LEAD + period / 2 + k * period
        _edge(clk, tr, 1, vdd)
        rises.append(tr)
        if k < 2 or not st.clock:
            _edge(clk, tr + period / 2, 0, vdd)
    t_a = LEAD + period / 2 + 3 * period + period / 4
    _edge(rin, t_a, 0, vdd)
    return clk, rin, rises, t_a, t_a + 2.5e-9, 0.0


def _deck(dut: Dut, dut_file: Path, ports: list[str], stims: list[Stimulus], corner, load: float,
          data: Path, period: float) -> tuple[str, list]:
    lines = _deck_head(dut_file, corner, f"reset synchroniser bench {dut.cell} {corner.name}")
    v = corner.vdd
    scheds = []
    t_end = 0.0
    for k, st in enumerate(stims):
        clk, rin, rises, t_in, end, e_start = _schedule(st, v, period)
        scheds.append((rises, t_in, e_start))
        t_end = max(t_end, end)
        node = {p: f"i{k}_p{j}" for j, p in enumerate(ports)}
        node[dut.ground] = "0"
        lines += [f"V{k}_vdd {node[dut.power]} 0 {v:g}",
                  f"V{k}_clk {node[dut.clock]} 0 PWL({_pwl(clk)})",
                  f"V{k}_in {node[dut.pin_in]} 0 PWL({_pwl(rin)})",
                  f"C{k}_load {node[dut.pin_out]} 0 {load:g}",
                  f"X{k} " + " ".join(node[p] for p in ports) + f" {dut.cell}"]
    cols = []
    for k in range(len(stims)):
        cols += [f"v(i{k}_p{ports.index(dut.pin_out)})", f"i(v{k}_vdd)", f"i(v{k}_clk)"]
    lines += [f".options maxstep={MAXSTEP:g}", ".control", "set wr_singlescale",
              f"tran {MAXSTEP:g} {t_end:g}", f"wrdata {data.name} " + " ".join(cols),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), scheds


def run(dut: Dut, stims: list[Stimulus], corner: str, work: Path, *, load: float,
        period: float = PERIOD, tag: str = "r") -> list[Response]:
    """One ngspice run of every stimulus (one instance each) at one corner."""
    cn = _corner(corner)
    rd = Path(work) / cn.name
    _prepare_run_dir(rd)
    dut_file = _copy_subckt(dut.spice, rd)
    ports = subckt_ports(dut_file, dut.cell)
    pins = [dut.clock, dut.pin_in, dut.pin_out, dut.power, dut.ground]
    missing = [p for p in pins if p not in ports]
    if missing:
        raise SimError(f"pins {', '.join(missing)} are not ports of {dut.cell} (ports: {' '.join(ports)})")
    extra = [p for p in ports if p not in pins]
    if extra:
        raise SimError(f"ports {', '.join(extra)} of {dut.cell} are neither driven nor measured")
    deck, data = rd / f"rsync_{tag}.cir", rd / f"rsync_{tag}.data"
    data.unlink(missing_ok=True)
    text, scheds = _deck(dut, dut_file, ports, stims, cn, load, data, period)
    deck.write_text(text)
    cols = run_deck(deck, data)
    t = cols[0]
    out = []
    for k, st in enumerate(stims):
        y, i, ic = cols[1 + 3 * k], cols[2 + 3 * k], cols[3 + 3 * k]
        rises, t_in, e_start = scheds[k]
        ks = next((j for j, x in enumerate(t) if x >= e_start), 0)
        q = -sum((t[j + 1] - t[j]) * (i[j] + i[j + 1]) / 2 for j in range(ks, len(t) - 1))
        q_clk = sum((t[j + 1] - t[j]) * max(0.0, -(ic[j] + ic[j + 1]) / 2) for j in range(ks, len(t) - 1))
        out.append(Response(st, t, [x / cn.vdd for x in y], rises, t_in, q * cn.vdd, q_clk * cn.vdd,
                            t[-1] - t[ks]))
    return out


# ---------------------------------------------------------------- readings

@dataclass
class Release:
    """What the output did after one release: the edge it followed (0 = E0, the edge the
    release is timed against), its delay from that edge (50 % to 50 %), and faults."""
    offset: float
    edge: int | None = None
    delay: float | None = None
    faults: list[str] = field(default_factory=list)
    low_before: float = 0.0      # highest output level before the edge it followed
    high_after: float = 1.0      # lowest output level from the crossing + delay to the end


def read_release(r: Response, period: float, clkq_max: float) -> Release:
    """The edge the output rose after, and how cleanly. E0 is rises[2] of the schedule."""
    e0 = r.edges[2]
    out = Release(r.stim.offset)
    start = LEAD / 2
    xs = r.crossings(start)
    ups = [t for t, up in xs if up]
    if not ups:
        out.faults.append(f"never rises to 50 % VDD (highest {r.extreme(r.t_in, r.t[-1], True):.3f} VDD)")
        return out
    if len(xs) != 1:
        out.faults.append(f"{len(xs)} crossings of 50 % VDD ("
                          + ", ".join(f"{'up' if up else 'down'} at {(t - e0) * 1e9:+.3f} ns" for t, up in xs)
                          + " from E0): one rise expected")
    tx = ups[0]
    before = [e for e in r.edges if e <= tx]
    if tx < r.t_in:
        out.faults.append(f"rises {(r.t_in - tx) * 1e9:.3f} ns before the release (never reset)")
        return out
    if not [e for e in before if e > r.t_in - ramp()]:
        # no rising edge since the release (an edge up to a ramp before it still counts: one
        # that took the release inside the removal window)
        out.faults.append(f"rises {(tx - r.t_in) * 1e9:.3f} ns after the release with no rising CLK edge "
                          "between: it follows the input")
        return out
    e = before[-1]
    out.edge = round((e - e0) / period)
    out.delay = tx - e
    out.low_before = r.extreme(start, e, True)
    if out.delay > clkq_max:
        out.faults.append(f"rises {out.delay * 1e9:.3f} ns after the edge E{out.edge:+d}: between edges "
                          f"(limit {clkq_max * 1e9:.2f} ns after an edge)")
    if out.low_before > LOW:
        out.faults.append(f"up to {out.low_before:.3f} VDD before the edge it follows (a partial rise)")
    out.high_after = r.extreme(tx + clkq_max, r.t[-1], False) if tx + clkq_max < r.t[-1] else r.y[-1]
    if out.high_after < HIGH:
        out.faults.append(f"falls back to {out.high_after:.3f} VDD after rising")
    return out


@dataclass
class Assert:
    clock: int
    delay: float | None = None      # input 50 % -> output 50 %
    to_low: float | None = None     # input 50 % -> output at LOW
    high_before: float = 0.0        # output level just before the assertion
    faults: list[str] = field(default_factory=list)


def read_assert(r: Response, limit: float) -> Assert:
    a = Assert(r.stim.clock)
    a.high_before = r.level_at(r.t_in - ramp())
    if a.high_before < HIGH:
        a.faults.append(f"{a.high_before:.3f} VDD before the assertion: the output never rose after "
                        "the release and two clock edges")
        return a
    a.delay = r.first_at(0.5, r.t_in - ramp() / 2, True)
    a.to_low = r.first_at(LOW, r.t_in - ramp() / 2, True)
    if a.delay is not None:
        a.delay -= r.t_in
    if a.to_low is not None:
        a.to_low -= r.t_in
    if a.to_low is None:
        a.faults.append(f"never at {LOW:.1f} VDD (lowest {r.extreme(r.t_in, r.t[-1], False):.3f} VDD)")
    elif a.to_low > limit:
        a.faults.append(f"at {LOW:.1f} VDD {a.to_low * 1e9:.3f} ns after the input fell (limit {limit * 1e9:.2f} ns)")
    late = r.extreme(r.t_in + limit, r.t[-1], True)
    if a.to_low is not None and late > LOW:
        a.faults.append(f"back up to {late:.3f} VDD while the reset lasts")
    return a


def run_corners(dut: Dut, stims: list[Stimulus], corners, work: Path, *, load: float,
                period: float = PERIOD, per_deck: int = 16) -> dict[str, list[Response] | str]:
    """Every stimulus at every corner, decks of per_deck instances in parallel; a corner whose
    run failed maps to the reason."""
    jobs = [(c, k0) for c in corners for k0 in range(0, len(stims), per_deck)]
    out: dict[str, list | str] = {c: [None] * len(stims) for c in corners}

    def one(job):
        c, k0 = job
        t0 = time.monotonic()
        try:
            return job, run(dut, stims[k0:k0 + per_deck], c, Path(work) / f"d{k0}", load=load,
                            period=period, tag=f"s{k0}"), time.monotonic() - t0
        except SimError as e:
            return job, str(e), time.monotonic() - t0

    with procs.Pool(max_workers=len(jobs)) as pool:
        for (c, k0), rs, _ in pool.map(one, jobs):
            if isinstance(out[c], str):
                continue
            if isinstance(rs, str):
                out[c] = rs
            else:
                out[c][k0:k0 + len(rs)] = rs
    return out
