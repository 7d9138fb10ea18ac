"""Sequential Liberty characterisation of a flip-flop on its extracted (or schematic) netlist.

Everything runs as *trials*: one flop instance with its own PWL sources and load, one trial
per transient and many transients per ngspice deck (later ones `alter` the sources; see
BATCH for why not several instances per transient), decks of one cell and corner, all decks
of a round in one process pool (as sim.measure_many does, on multi-edge stimuli).
Measurements and searches are Python generators that yield trials and get their waveforms
back, round after round, so every search of every flop and corner advances in the same rounds.

Conventions (units, 50 % delay and 20/80 % slew thresholds, 7x7 slew/load index) are the
kit's, from liberty.kit_conventions; an input edge is the driver-shaped edge of the
combinational tables (zalabs.edges) whose 20-80 % time is the slew, placed by its 50 % time
(a pulse narrower than its edges is its opening edge less its closing one).

Criteria:
- setup, hold, recovery: the smallest offset (constrained pin 50 % to CLK 50 %, or CLK to
  constrained pin for hold) at which the flop still ends in the right state and CLK->Q is at
  most 10 % longer than with the constrained pin far from the edge (CLK->Q push-out of 10 %).
- removal: the smallest delay of the asynchronous release after the CLK edge at which the
  edge still leaves Q at its asynchronous level: Q never moves more than 10 % of VDD off it.
- min_pulse_width (CLK high, CLK low, async active): the narrowest pulse (50 % to 50 %, both
  edges at the table's slew) after which Q still reaches the right state with its delay (from
  the capturing edge, or the asynchronous assertion) at most 10 % longer than for a wide pulse;
  both data values (and both CLK levels for the async pulse), the wider result.
Searches: from the bracket [a certainly failing x, the far reference], bisection until two
trials carry a measured push-out, then 1/p taken linear in x (p = a / (x - x_m) at the start
of the metastable tail) solved for p = 10 %, and a pair of trials BISECT_RES apart around the
converged estimate to close the bracket; the passing end is reported (pessimistic by less
than BISECT_RES = 2 ps; trials 1 ps apart differ in push-out by less than the simulator's own
scatter, about 0.3 % of CLK->Q). Removal is pass/fail: bisection.
"""
from __future__ import annotations

import functools
import math
import re
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import edges, sim, spec
from .extract import subckt_ports
from .liberty import kit_conventions
from .seqsim import run_deck
from .tech import STD_LIB, SetupError, kit_path


class SeqCharError(RuntimeError):
    """A flop could not be characterised (a measurement failed or makes no sense)."""


@dataclass(frozen=True)
class Flop:
    """Pins and kind of a rising-edge D flip-flop. data None: no data pin, the next state is
    1 (a reset synchroniser), reached `latency` rising edges after the release."""
    name: str
    clock: str = "CLK"
    data: str | None = "D"
    output: str = "Q"
    async_pin: str | None = None  # RESET_B / SET_B
    async_q: int = 0  # Q while the async pin is active (0: clear, 1: preset); active low
    power: str = "VDD"
    ground: str = "VSS"
    # Rising CLK edges from D to Q: 2 for a two-flop synchroniser, whose timing view is one
    # flop (setup and hold of its first stage, CLK->Q of its second): every bench loads Q with
    # `latency` clock pulses and follows a measured capture with latency - 1 more (_trailer).
    # Without a data pin (a reset synchroniser) the next state 1 reaches Q `latency` edges after
    # the release (clock_pulses, later_edges).
    latency: int = 1

    @property
    def inputs(self) -> list[str]:
        return [self.clock] + ([self.data] if self.data else []) + ([self.async_pin] if self.async_pin else [])

    @property
    def targets(self) -> tuple[int, ...]:
        """The values Q takes at a clock edge: both, or 1 alone without a data pin."""
        return (1, 0) if self.data else (1,)


# ---------------------------------------------------------------- trials and their decks

# Step caps (measured on the kit flop, CLK->Q at 18 slew/load points against a 2 ps cap):
# 10 ps within 0.2 ps, 25 ps within 2.5 ps (1.4 %) at 2.7x less time, 50 ps within 8 ps.
# Tables (delays, slews, energies) use 10 ps as the combinational tables do; the constraint
# searches use 25 ps (the trial and its far reference alike).
MAXSTEP = sim.MAXSTEP
SEARCH_STEP = 25e-12
OPTIONS = ""  # further simulator options of every deck


def table_step(slew: float) -> float:
    """Step cap of a table bench: 10 ps for input slews under 0.3 ns; 25 ps above, where the
    same 18-point comparison gave at most 0.6 % (0.15 % at 2.5 ns)."""
    return MAXSTEP if slew < 0.3e-9 else SEARCH_STEP


def event_step(slew: float, load: float, corner: str) -> float:
    """Step cap of an event table point: table_step, but 10 ps at the smallest index load,
    where the output edge itself lasts 15-30 ps (25 ps read the kit flop's 17 ps output slew
    as 31 ps)."""
    k = kit_conventions(corner)
    return MAXSTEP if load <= float(k.loads[0]) * k.cap * 1.0001 else table_step(slew)
# One trial per transient, many transients per deck (`alter`): trials of a search round have
# their edges at different times, and a shared transient steps at every one of them (measured
# on the kit flop: 16 setup trials 0.08 s each alone in a 16-run deck, 0.33 s each batched 16
# per transient; 14 CLK->Q trials 0.20 s vs 0.46 s); starting an ngspice costs ~0.25 s.
BATCH = 1  # trials per transient
SESSION = 64  # transients per deck
FAST = 0.0186e-9  # the kit's fastest index slew: edges that are not being measured


@dataclass
class Trial:
    """One flop instance: PWL points (s, fraction of VDD) per input pin, a load on the
    output, the end of its transient, whether supply/input currents are wanted."""
    corner: str
    pwl: dict[str, list[tuple[float, float]]]
    load: float
    t_end: float
    currents: bool = False
    maxstep: float = sim.MAXSTEP
    options: str = ""  # further simulator options (trials with other options get other decks)


@dataclass
class Wave:
    t: list[float]
    q: list[float]  # output volts
    i_vdd: list[float] | None = None  # ngspice sign: positive into the source's + node
    i_vss: list[float] | None = None
    i_in: dict[str, list[float]] | None = None


def edge(t50: float, slew: float, a: float, b: float) -> list[tuple[float, float]]:
    """The driver-shaped edge (zalabs.edges) from a to b whose 20-80 % time is `slew`, its
    50 % crossing at t50: it starts lead(slew) before t50 and lasts a few slews after it."""
    return edges.driver(b > a).at(t50, slew, a, b)


def _shape(pts: list[tuple[float, float]], t: float) -> float:
    """The level of a (t, level) edge at t: its first level before it, its last after."""
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


class Pwl:
    """Builder: a level per pin and edges added in time order."""

    def __init__(self, **levels: int):
        self.pts = {p: [(0.0, float(v))] for p, v in levels.items()}
        self.spans: dict[str, tuple[float, float]] = {}  # pin -> (first, last point) of its last edge

    @classmethod
    def of(cls, levels: dict) -> "Pwl":
        """From {pin: level}; a None pin (a flop without data pin) is left out."""
        return cls(**{p: v for p, v in levels.items() if p is not None})

    def to(self, pin: str, t50: float, slew: float, level: int) -> "Pwl":
        last = self.pts[pin][-1]
        pts = edge(t50, slew, last[1], float(level))
        if pts[0][0] <= last[0]:
            raise SeqCharError(f"edges of {pin} overlap at {t50:.4g} s")
        self.pts[pin] += pts
        self.spans[pin] = (pts[0][0], pts[-1][0])
        return self

    def linear(self, pin: str, t50: float, slew: float, level: int) -> "Pwl":
        """A linear ramp whose 20-80 % time is `slew` (0-100 %: slew / 0.6), centred on t50."""
        last = self.pts[pin][-1]
        h = slew / 0.6 / 2
        if t50 - h <= last[0]:
            raise SeqCharError(f"edges of {pin} overlap at {t50:.4g} s")
        self.pts[pin] += [(t50 - h, last[1]), (t50 + h, float(level))]
        self.spans[pin] = (t50 - h, t50 + h)
        return self

    def set(self, pin: str, t50: float, level: int) -> "Pwl":
        """An edge that only sets the flop's state (a clock pulse that loads it, a data or
        asynchronous level before the measured edge; never the edge a table is measured on):
        a linear FAST ramp, centred on t50. A driver-shaped edge's closely spaced corners are
        each a breakpoint at which ngspice shortens its step (a trial of four such edges took
        2.3x the time points), and nothing measured depends on the shape of these."""
        return self.linear(pin, t50, FAST, level)

    def end(self) -> float:
        """The last point of any pin: every input is still from here on."""
        return max(pts[-1][0] for pts in self.pts.values())

    def pulse(self, pin: str, t_a: float, t_b: float, slew: float, level: int) -> "Pwl":
        """A pulse to `level` whose edges (each of `slew`) cross 50 % at t_a and t_b when it is
        wide: its opening edge less its closing one, as a driver gives it. Narrower than its
        edges it turns back before the rail (a pulse too narrow for its driver)."""
        last = self.pts[pin][-1]
        base = last[1]
        up, down = edge(t_a, slew, base, level), edge(t_b, slew, level, base)
        if up[0][0] <= last[0]:
            raise SeqCharError(f"pulse of {pin} overlaps an earlier edge")
        ts = sorted({t for t, _ in up + down})
        self.pts[pin] += [(t, _shape(up, t) + _shape(down, t) - level) for t in ts]
        self.spans[pin] = (ts[0], ts[-1])
        return self


def _pwl_text(pts: list[tuple[float, float]], vdd: float, n: int, t_end: float) -> str:
    # every source of a deck gets n points so that `alter` keeps the vector length; they lie
    # past the transient's end, far enough apart to print apart (1 ps after a 1 ms leakage
    # trial printed alike: "non-increasing PWL time points")
    pts = list(pts)
    last_t = max(pts[-1][0], t_end)
    step = max(1e-12, last_t * 1e-7)
    while len(pts) < n:
        last_t += step
        pts.append((last_t, pts[-1][1]))
    return " ".join(f"{t:.9g} {v * vdd:.6g}" for t, v in pts)


def _deck(dut: Path, cell: str, ports: list[str], flop: Flop, runs: list[list[Trial]],
          corner: sim.Corner, data: list[Path]) -> str:
    lines = sim._deck_head(dut, corner, f"flop trials {cell} {corner.name}")
    v = corner.vdd
    slots = max(len(r) for r in runs)
    currents = runs[0][0].currents
    n_pts = max(len(pts) for run in runs for tr in run for pts in tr.pwl.values())
    ins = flop.inputs
    t_ends = [max(tr.t_end for tr in run) for run in runs]
    nodes = []
    for i in range(slots):
        node_of = {p: f"i{i}_p{j}" for j, p in enumerate(ports)}
        if currents:
            node_of[flop.power], node_of[flop.ground] = f"i{i}_vdd", f"i{i}_vss"
            lines += [f"V{i}_vdd i{i}_vdd 0 {v:g}", f"V{i}_vss i{i}_vss 0 0"]
        else:
            node_of[flop.power], node_of[flop.ground] = "vdd", "0"
        nodes.append(node_of)
        tr = runs[0][i] if i < len(runs[0]) else None
        for k, p in enumerate(ins):
            pts = tr.pwl[p] if tr else [(0.0, 0.0)]
            lines.append(f"V{i}_in{k} {node_of[p]} 0 PWL({_pwl_text(pts, v, n_pts, t_ends[0])})")
        lines.append(f"C{i}_load {node_of[flop.output]} 0 {(tr.load if tr else 1e-15):g}")
        lines.append(sim._instance(str(i), cell, ports, node_of))
    step = runs[0][0].maxstep
    # Benches that integrate source currents use Gear integration: with the trapezoidal rule
    # the source currents ring from step to step once the circuit is quiet (seen: +-0.7 uA
    # on the kit flop's VDD after its edges), which spoils leakage and charge integrals;
    # delays change by < 0.1 % (kit flop CLK->Q at 3 slews, both edges).
    method = " method=gear" if currents else ""
    extra = f"{runs[0][0].options} {OPTIONS}".strip()
    lines += [f".options maxstep={step:g} noopiter{method} {extra}".rstrip(), ".control",
              "set wr_singlescale"]
    for n, (run, d, t_end) in enumerate(zip(runs, data, t_ends)):
        if n:
            lines += ["destroy all", "delete all"]
            for i in range(slots):
                tr = run[i] if i < len(run) else None
                for k, p in enumerate(ins):
                    pts = tr.pwl[p] if tr else [(0.0, 0.0)]
                    lines.append(f"alter @v{i}_in{k}[pwl] = [ {_pwl_text(pts, v, n_pts, t_end)} ]")
                if tr:
                    lines.append(f"alter c{i}_load = {tr.load:g}")
        outs = []
        for i in range(len(run)):
            outs.append(f"v({nodes[i][flop.output]})")
            if currents:
                outs += [f"i(v{i}_vdd)", f"i(v{i}_vss)"]
                outs += [f"i(v{i}_in{k})" for k in range(len(ins))]
        lines += [f"tran {step:g} {t_end:.6g}", f"wrdata {d.name} " + " ".join(outs)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class _Cell:
    flop: Flop
    spice: Path
    ports: list[str]


def run_trials(cells: dict[str, _Cell], trials: list[tuple[str, Trial]], work: Path,
               jobs: int, tag: str) -> list[Wave]:
    """Every (cell name, trial) simulated; waves in order. Trials are grouped by cell, corner,
    currents, step cap and options, sorted by length, BATCH per transient and up to SESSION
    transients per deck (fewer when that would leave a core without a deck)."""
    groups: dict[tuple, list[int]] = {}
    for n, (cname, tr) in enumerate(trials):
        groups.setdefault((cname, tr.corner, tr.currents, tr.maxstep, tr.options), []).append(n)
    batches: list[tuple[tuple, list[int]]] = []
    for key, idx in groups.items():
        idx.sort(key=lambda n: trials[n][1].t_end)
        for b in range(0, len(idx), BATCH):
            batches.append((key, idx[b:b + BATCH]))
    per_deck = max(1, min(SESSION, len(batches) // max(1, jobs)))
    decks: list[tuple[tuple, list[list[int]]]] = []
    for key, bt in batches:
        if decks and decks[-1][0] == key and len(decks[-1][1]) < per_deck:
            decks[-1][1].append(bt)
        else:
            decks.append((key, [bt]))
    decks.sort(key=lambda d: -sum(max(trials[n][1].t_end for n in bt) * len(bt) for bt in d[1]))
    out: list[Wave | None] = [None] * len(trials)

    def run(k_deck):
        k, ((cname, corner, currents, _, _), group) = k_deck
        c = cells[cname]
        # one folder per deck: the decks of one cell and corner run at once
        rd = work / cname / corner / f"{tag}_{k}"
        sim._prepare_run_dir(rd)
        dut = sim._copy_subckt(c.spice, rd)
        deck = rd / f"{tag}_{k}.cir"
        data = [rd / f"{tag}_{k}_r{n}.data" for n in range(len(group))]
        for d in data:
            d.unlink(missing_ok=True)
        deck.write_text(_deck(dut, c.flop.name, c.ports, c.flop,
                              [[trials[n][1] for n in bt] for bt in group],
                              sim._corner(corner), data))
        cols_of = run_deck(deck, data)
        n_in = len(c.flop.inputs)
        res = []
        for bt, cols in zip(group, cols_of):
            col = 1
            for n in bt:
                if currents:
                    w = Wave(cols[0], cols[col], cols[col + 1], cols[col + 2],
                             dict(zip(c.flop.inputs, cols[col + 3:col + 3 + n_in])))
                    col += 3 + n_in
                else:
                    w = Wave(cols[0], cols[col])
                    col += 1
                res.append((n, w))
        return res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for res in pool.map(run, enumerate(decks)):
            for n, w in res:
                out[n] = w
    return out  # type: ignore[return-value]


# ---------------------------------------------------------------- waveform readings

def before(slew: float) -> float:
    """The time an input edge of 20-80 % time `slew` takes before its 50 % crossing (the longer
    of the rising and the falling edge's: about 0.7x the slew)."""
    return max(s.lead(slew) for s in (edges.DRIVER_RISE, edges.DRIVER_FALL))


def after(slew: float) -> float:
    """The time it takes after its 50 % crossing (its tail: about 2.2x the slew)."""
    return max(s.tail(slew) for s in (edges.DRIVER_RISE, edges.DRIVER_FALL))


def ramp(slew: float) -> float:
    """The whole time an input edge of 20-80 % time `slew` takes, before(slew) + after(slew).
    ramp(FAST) / 2 on either side of a state-setting edge (Pwl.set, a linear FAST ramp) holds
    it with room to spare."""
    return before(slew) + after(slew)


def _q_at(w: Wave, t: float) -> float:
    return sim._interp(w.t, w.q, t)


def _delay(w: Wave, t_ref: float, target: int, vdd: float, after: float) -> float | None:
    """Output 50 % crossing towards `target` after `after`, less t_ref; None when Q does not
    get there or does not end within 10 % of VDD of the target."""
    t50 = sim._crossing(w.t, w.q, 0.5 * vdd, target == 1, after)
    if t50 is None or abs(w.q[-1] - target * vdd) > 0.1 * vdd:
        return None
    return t50 - t_ref


def _slew(w: Wave, target: int, vdd: float, after: float) -> float | None:
    lo, hi = (0.2 * vdd, 0.8 * vdd) if target else (0.8 * vdd, 0.2 * vdd)
    t1 = sim._crossing(w.t, w.q, lo, target == 1, after)
    t2 = sim._crossing(w.t, w.q, hi, target == 1, t1 if t1 is not None else after)
    return None if t1 is None or t2 is None else t2 - t1


def _excursion(w: Wave, level: int, vdd: float, start: float) -> float:
    """Largest distance of Q from `level` (fraction of VDD) from `start` to the end."""
    ref = level * vdd
    return max((abs(v - ref) for t, v in zip(w.t, w.q) if t >= start), default=0.0) / vdd


def _settled(w: Wave, level: int, vdd: float, at: float, what: str) -> None:
    v = _q_at(w, at)
    if abs(v - level * vdd) > SETTLED * vdd:
        raise SeqCharError(f"{what}: Q at {v:.3f} V, not settled at {level} before the measured "
                           f"edge ({at * 1e9:.3f} ns)")


# Q must be settled this close to its rail before a measured edge (fraction of VDD)
SETTLED = 0.05
# Event benches end once Q is within this fraction of VDD of its rail; the supply charge still
# to come is estimated from the tail (as liberty does for the combinational tables).
TAIL_SETTLE = 0.10


@dataclass
class Event:
    delay: float | None  # s from the input's 50 % (None: no output edge)
    slew: float | None
    energy: float  # J, internal (the load's share removed)
    cap: float  # F: input charge from the edge's start to its 50 % crossing, over VDD / 2


def _event(w: Wave, vdd: float, pin: str, rising: bool, t_ref: float,
           span: tuple[float, float], target: int | None, load: float) -> Event | None:
    """One input edge of `pin` (50 % at t_ref, first and last PWL point `span`, whatever its
    shape); None when Q has not settled by the end. The flop must be quiet at the edge's first
    point (the benches wait quiet_time before it): the supply current there is taken as leakage
    over the whole window."""
    t0, t1 = span
    # the input's capacitance as its driver's delay sees it (as sim.DelayResult.cin)
    q_in = sim._charge(w.t, w.i_in[pin], t0, t_ref)
    cap = (-q_in if rising else q_in) / (vdd / 2)
    q_vdd = -sim._charge(w.t, w.i_vdd, t0)
    q_vss = sim._charge(w.t, w.i_vss, t0)
    e = vdd * (q_vdd + q_vss) / 2
    if target is None:
        return Event(None, None, e, cap)
    if abs(w.q[-1] - target * vdd) > TAIL_SETTLE * vdd:
        return None
    d = _delay(w, t_ref, target, vdd, t0)
    s = _slew(w, target, vdd, t0)
    if d is None or s is None:
        return None
    e -= load * vdd * abs(w.q[-1] - _q_at(w, t0)) / 2
    # the rest of the swing after the end draws tail_cap x rest from one supply; the load's
    # part of it is not internal energy, the cell's own output-side part is
    t80 = sim._crossing(w.t, w.q, (0.8 if target else 0.2) * vdd, target == 1, t0)
    tw = max(t80, t1)
    dv = abs(w.q[-1] - _q_at(w, tw))
    if tw < w.t[-1] and dv > 0.01 * vdd:
        sup, sign = (w.i_vdd, -1.0) if target else (w.i_vss, 1.0)
        tail_cap = sign * sim._charge(w.t, sup, tw, base=sim._interp(w.t, sup, t0)) / dv
        e += vdd * max(0.0, tail_cap - load) * abs(target * vdd - w.q[-1]) / 2
    return Event(d, s, e, cap)


# ---------------------------------------------------------------- stimuli

T0 = 0.05e-9  # first edge of every trial
GAP = 0.02e-9  # between the end of one edge and the start of the next
SETUP_MARGIN = 0.5e-9  # D (or the async release) settled this long before a CLK edge starts
# Energy benches: nothing moves for quiet_time(load) before the first point of the measured
# edge, whose supply current is taken as leakage over the whole event (up to 8 ns at the
# slowest slew and largest load). Measured on za_dff_1 / za_dffr_1, extracted, slow (the
# longest): after a D edge that follows a CLK fall, 18-26 uA are still flowing 0.5 ns later,
# 0.07-2.8 uA at 1 ns, 25-740 nA at 2 ns, and at 0.3 pF Q's own settling from init_q keeps
# 200 nA at 3 ns; 2 ns + 10 kOhm x load leaves at most 34 nA (settled: 3-7 nA). The former
# 0.5 ns (CLK->Q: SETUP_MARGIN after D) left 18-26 uA: -17..-221 fJ of false "leakage".
QUIET = 2e-9


def quiet_time(load: float) -> float:
    """Still time before the first point of a measured energy edge."""
    return QUIET + 10e3 * load


def lead(slew: float, rising: bool = True) -> float:
    """From an input edge's first point to its 50 % time."""
    return edges.driver(rising).lead(slew)


SETTLE_BASE = {"fast": 0.4e-9, "typ": 0.5e-9, "slow": 0.8e-9}


def settle_time(load: float, corner: str = "slow") -> float:
    """Time given to Q after an edge before anything else happens (generous: the kit flop's
    CLK->Q at a light load is 0.16-0.35 ns over the corners, a 10 kOhm driver for the load;
    the benches check that Q has settled)."""
    return SETTLE_BASE.get(corner, 0.8e-9) + 10e3 * load


def init_q(f: Flop, q: int, load: float, corner: str, *, via_async: bool = True,
           settle: float | None = None) -> tuple[Pwl, float]:
    """Stimulus that leaves Q = q with CLK low and D = q; returns it and the time from which
    further edges may start. An async flop whose async level is q gets it from its DC
    operating point (async held active, released at T0); otherwise a CLK pulse loads D."""
    lv = {f.clock: 0, f.data: q}
    if f.async_pin:
        lv[f.async_pin] = 1
    if f.async_pin and q == f.async_q and via_async:
        lv[f.async_pin] = 0
        p = Pwl.of(lv).set(f.async_pin, T0 + ramp(FAST) / 2, 1)
        return p, T0 + ramp(FAST) + GAP
    if f.data is None:
        # no data pin: released from the asynchronous level, then `latency` CLK pulses load
        # the 1 (none for Q = async_q)
        lv[f.async_pin] = 0
        p = Pwl.of(lv).set(f.async_pin, T0 + ramp(FAST) / 2, 1)
        n = f.latency if q != f.async_q else 0
        # the first pulse SETUP_MARGIN after the release: clear of the recovery time
        t = T0 + ramp(FAST) + (SETUP_MARGIN if n else GAP)
        return p, clock_pulses(f, p, t, n, load, corner, settle)
    p = Pwl.of(lv)
    t_rise = T0 + ramp(FAST) / 2
    for k in range(f.latency):
        if k:
            t_rise = t_fall + (settle or settle_time(load, corner))
        t_fall = t_rise + (settle or settle_time(load, corner))
        p.set(f.clock, t_rise, 1).set(f.clock, t_fall, 0)
    return p, t_fall + ramp(FAST) / 2 + GAP


def _preload(f: Flop, p: Pwl, t: float, load: float, corner: str) -> float:
    """latency - 1 CLK pulses (FAST edges, high and low settle_time) with D already at its new
    value: the first stages take it, Q keeps the old one. Returns the time from which further
    edges may start (t for a one-stage flop)."""
    s = settle_time(load, corner)
    for _ in range(f.latency - 1):
        t_rise = t + SETUP_MARGIN + ramp(FAST) / 2
        p.set(f.clock, t_rise, 1).set(f.clock, t_rise + s, 0)
        t = t_rise + s + ramp(FAST) / 2 + GAP
    return t


def _trailer(f: Flop, p: Pwl, t_c: float, c_slew: float, load: float, corner: str) -> float:
    """After a measured rising CLK edge at t_c (50 %): latency - 1 more CLK pulses (FAST edges,
    high and low settle_time each), so that what that edge captured reaches Q. Returns the 50 %
    time of the last rising edge, from which Q's delay is taken (t_c for a one-stage flop).
    For a synchroniser the push-out criterion then reads Q after the next edge: the first stage
    may resolve late by up to about the interval to that edge (it is the capture boundary of
    the first stage, not its own 10 % push-out, that the constraint searches find)."""
    s = settle_time(load, corner)
    t = t_c
    for k in range(f.latency - 1):
        t_fall = t + (after(c_slew) if k == 0 else ramp(FAST) / 2) + s
        p.set(f.clock, t_fall, 0)
        t = t_fall + s + ramp(FAST)
        p.set(f.clock, t, 1)
    return t


def clock_pulses(f: Flop, p: Pwl, t: float, n: int, load: float, corner: str,
                 settle: float | None = None) -> float:
    """n CLK pulses (fast edges, high and low for the settle time) from t on; returns the
    time from which further edges may start."""
    for _ in range(n):
        t_rise = t + ramp(FAST) / 2
        t_fall = t_rise + (settle or settle_time(load, corner))
        p.set(f.clock, t_rise, 1).set(f.clock, t_fall, 0)
        t = t_fall + ramp(FAST) / 2 + (settle or settle_time(load, corner))
    return t


def later_edges(f: Flop, p: Pwl, t_after: float, slew: float, load: float, corner: str) -> float | None:
    """A flop of latency L: L - 1 further CLK pulses after t_after (CLK high), each edge at
    `slew`, low and high for the settle time; the time of the last rising edge (50 %), or None
    for latency 1."""
    last = None
    for _ in range(f.latency - 1):
        t_fall = t_after + before(slew) + settle_time(load, corner)
        last = t_fall + after(slew) + settle_time(load, corner) + before(slew)
        p.to(f.clock, t_fall, slew, 0).to(f.clock, last, slew, 1)
        t_after = last + after(slew)
    return last


@dataclass
class Probe:
    """A trial and how to read it: measure(wave) -> delay (s, push-out searches) or excursion
    (fraction of VDD, removal); None when Q did not end in the right state."""
    trial: Trial
    measure: object


def clkq_probe(f: Flop, corner: str, slew: float, load: float, target: int,
               window: float | None = None, step: float | None = None,
               currents: bool = True, settle: float | None = None) -> Probe:
    """CLK rising edge (slew) loading D = target into a flop holding !target."""
    vdd = sim.CORNERS[corner].vdd
    p, t = init_q(f, 1 - target, load, corner, settle=settle)
    if f.data:
        p.set(f.data, t + ramp(FAST) / 2, target)
        if f.latency > 1:
            t = _preload(f, p, t + ramp(FAST) + GAP, load, corner) - ramp(FAST)
    else:  # the 1 loaded into all stages but the last, clear of the recovery time
        t = clock_pulses(f, p, t + SETUP_MARGIN, f.latency - 1, load, corner, settle)
    # the flop quiet (D, init_q's CLK fall and Q's own settling done) before the measured edge
    t_c = p.end() + quiet_time(load) + lead(slew)
    p.to(f.clock, t_c, slew, 1)
    span = p.spans[f.clock]
    end = span[1] + (window or settle_time(load, corner))
    tr = Trial(corner, p.pts, load, end, currents, step or event_step(slew, load, corner))

    def measure(w):
        _settled(w, 1 - target, vdd, span[0], f"{f.name} CLK->Q")
        if currents:
            return _event(w, vdd, f.clock, True, t_c, span, target, load)
        return _delay(w, t_c, target, vdd, span[0])
    return Probe(tr, measure)


def clear_probe(f: Flop, corner: str, slew: float, load: float,
                window: float | None = None) -> Probe:
    """The async pin asserted (slew) on a flop holding !async_q, CLK low."""
    vdd = sim.CORNERS[corner].vdd
    tq = f.async_q
    p, _ = init_q(f, 1 - tq, load, corner)
    t_a = p.end() + quiet_time(load) + lead(slew, False)
    p.to(f.async_pin, t_a, slew, 0)
    span = p.spans[f.async_pin]
    end = span[1] + (window or settle_time(load, corner))
    tr = Trial(corner, p.pts, load, end, True, event_step(slew, load, corner))

    def measure(w):
        _settled(w, 1 - tq, vdd, span[0], f"{f.name} {f.async_pin}->Q")
        return _event(w, vdd, f.async_pin, False, t_a, span, tq, load)
    return Probe(tr, measure)


def passive_probe(f: Flop, corner: str, pin: str, rising: bool, slew: float, state: int,
                  load: float) -> Probe:
    """One edge of `pin` that leaves Q unchanged: CLK with D = Q = state; D with CLK = state
    (Q = 0); the async pin with Q already at its async level. Energy and input charge."""
    vdd = sim.CORNERS[corner].vdd
    settle = 0.6e-9
    if pin == f.async_pin:
        if rising:
            # held active from the DC point: the release is the measured edge
            lv = {f.clock: 0, f.data: f.async_q, pin: 0}
            p, t_e = Pwl.of(lv), T0 + lead(slew)
            p.to(pin, t_e, slew, 1)
        else:
            p, _ = init_q(f, f.async_q, load, corner)
            t_e = p.end() + quiet_time(load) + lead(slew, False)
            p.to(pin, t_e, slew, 0)
        q = f.async_q
    elif pin == f.clock:
        q = state
        if f.data is None and q == f.async_q:
            # without a data pin Q = async_q stays under the clock only in the asynchronous state
            p, t = Pwl.of({f.clock: 0, f.async_pin: 0}), T0
        else:
            p, t = init_q(f, q, load, corner)
        if rising:
            t_e = p.end() + quiet_time(load) + lead(slew)
            p.to(pin, t_e, slew, 1)
        else:
            p.set(pin, t + ramp(FAST) / 2, 1)
            t_e = p.end() + quiet_time(load) + lead(slew, False)
            p.to(pin, t_e, slew, 0)
    else:
        q = 0
        p, t = init_q(f, q, load, corner)
        t += settle
        if state:  # CLK high: the edge reloads D = 0
            p.set(f.clock, t + ramp(FAST) / 2, 1)
            t += ramp(FAST) + settle
        if not rising:
            p.set(pin, t + ramp(FAST) / 2, 1)
            t += ramp(FAST) + settle
        t_e = p.end() + quiet_time(load) + lead(slew, rising)
        p.to(pin, t_e, slew, 1 if rising else 0)
    span = p.spans[pin]
    end = span[1] + settle
    tr = Trial(corner, p.pts, load, end, True, table_step(slew))

    def measure(w):
        _settled(w, q, vdd, span[0], f"{f.name} {pin} passive")
        ev = _event(w, vdd, pin, rising, t_e, span, None, load)
        if _excursion(w, q, vdd, span[0]) > 0.1:
            raise SeqCharError(f"{f.name} {pin} {'rise' if rising else 'fall'}: Q moved on an "
                               "edge that should leave it alone")
        return ev
    return Probe(tr, measure)


LEAK_END = 1e-3  # s: the transient runs on to here with growing steps (Gear)
LEAK_CHECK = 0.02  # the power at LEAK_END/10 must agree within this fraction


def leakage_probe(f: Flop, corner: str, state: dict[str, int]) -> Probe:
    """Static power in one state (CLK, D, async, Q), from VDD and the high inputs. A flop's
    state is not a DC operating point of its own, so a transient sets it and then runs on to
    LEAK_END (1 ms, steps growing to 0.1 ms): nodes between two off devices settle only
    logarithmically (measured on the kit flop: still 2-5x the final power after 40 ns),
    and are within 1 % of it by 10-100 us."""
    vdd = sim.CORNERS[corner].vdd
    q = state[f.output]
    load = 1e-15
    p, t = init_q(f, q, load, corner, via_async=False)
    if state[f.clock]:
        p.set(f.clock, t + ramp(FAST) / 2, 1)  # D is still q: Q stays
        t += ramp(FAST) + GAP
    if f.data and state[f.data] != q:
        p.set(f.data, t + ramp(FAST) / 2, state[f.data])
        t += ramp(FAST) + GAP
    if f.async_pin and state[f.async_pin] == 0:
        p.set(f.async_pin, t + ramp(FAST) / 2, 0)
    tr = Trial(corner, p.pts, load, LEAK_END, True, LEAK_END / 10)

    def measure(w):
        _settled(w, q, vdd, LEAK_END, f"{f.name} leakage {state}")

        def power(at):
            # each source delivers -V*i (ngspice: positive current flows into the + node)
            watts = -vdd * sim._interp(w.t, w.i_vdd, at)
            for pin in f.inputs:
                if state[pin]:
                    watts -= vdd * sim._interp(w.t, w.i_in[pin], at)
            return watts
        end, before = power(LEAK_END), power(LEAK_END / 10)
        if abs(end - before) > LEAK_CHECK * abs(end):
            raise SeqCharError(f"{f.name} leakage {state}: not settled ({before:.4g} W at "
                               f"{LEAK_END / 10:g} s, {end:.4g} W at {LEAK_END:g} s)")
        return end
    return Probe(tr, measure)


# ---------------------------------------------------------------- constraint searches

CONSTRAINT_LOAD_INDEX = 1  # the kit load index value the constraint benches drive (23.4 fF)
PUSH_OUT = 0.10  # CLK->Q (or async->Q) may grow by this fraction at the constraint
EXCURSION = 0.10  # removal: Q may move this fraction of VDD off its async level
BISECT_RES = 2e-12
WINDOW = 1.0e-9  # after the last edge of a search trial (Q must have ended right by then)


def _sl(*slews: float) -> str:
    return "slew " + "/".join(f"{x * 1e9:g}" for x in slews) + " ns"


@dataclass
class Search:
    """One constraint: make(x) builds the trial at offset/width x (larger x passes); `far`
    is the reference (no push-out) and certainly passes, `lo` certainly fails."""
    name: str
    make: object
    far: float
    lo: float
    kind: str = "pushout"  # "excursion" (removal), "capture" (right state, any delay)


def setup_search(f: Flop, corner: str, d_slew: float, c_slew: float, v: int, load: float,
                 shaped: bool = True) -> Search:
    """D to v (50 %) `x` before CLK (50 %); the flop holds !v. Only D moves: the capturing
    CLK edge comes as long after the loading pulse in every trial up to the reference offset
    as in the reference, so that CLK is low equally long before it. (Were the CLK edge x after
    the start of the low phase, a small x would also be a short low phase, and the flop's own
    recovery from the falling edge, which min_pulse_width low measures, would be read as
    setup: za_dff_1 typ at 0.0186 ns slews took 152 ps where D alone needs 108.) shaped
    False: D and CLK are linear ramps (zalabs.metastab says why it wants them)."""
    vdd = sim.CORNERS[corner].vdd
    bd, ad, bc, ac = before(d_slew), after(d_slew), before(c_slew), after(c_slew)
    # the reference: D's edge over SETUP_MARGIN before the CLK edge starts
    far = ad + bc + SETUP_MARGIN

    def make(x, window=WINDOW):
        p, t = init_q(f, 1 - v, load, corner)
        t_c = t + max(bc, max(x, far) + bd)
        if shaped:
            p.to(f.data, t_c - x, d_slew, v).to(f.clock, t_c, c_slew, 1)
        else:  # within the same windows: a ramp is shorter than before() + after() either side
            p.linear(f.data, t_c - x, d_slew, v).linear(f.clock, t_c, c_slew, 1)
        t_q = _trailer(f, p, t_c, c_slew, load, corner)
        end = max(t_q + ac, t_c - x + ad) + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            _settled(w, 1 - v, vdd, min(t_c - bc, t_c - x - bd), f"{f.name} setup")
            return _delay(w, t_q, v, vdd, t_q - (bc if f.latency == 1 else ramp(FAST) / 2))
        return Probe(tr, measure)
    # certainly failing: D's edge starts after the CLK edge has ended
    return Search(f"{f.name} {corner} setup {'rise' if v else 'fall'} {_sl(d_slew, c_slew)}", make,
                  far, -(ac + bd) - GAP)


def hold_search(f: Flop, corner: str, d_slew: float, c_slew: float, v: int, load: float) -> Search:
    """D to v (50 %) `x` after CLK (50 %); the old D = !v must still be captured by a flop
    holding v."""
    vdd = sim.CORNERS[corner].vdd
    bd, ad, bc, ac = before(d_slew), after(d_slew), before(c_slew), after(c_slew)
    # the reference: D's edge starts SETUP_MARGIN after the CLK edge has ended; certainly
    # failing: D's edge ends SETUP_MARGIN before the CLK edge starts
    far, lo = ac + bd + SETUP_MARGIN, -(ad + bc + SETUP_MARGIN)
    # Only D moves: the CLK edge comes as long after the old D and the loading pulse in every
    # trial, as early as the earliest D edge the search may try allows; were it later for an
    # earlier D, the flop would settle longer in those trials than in the reference (za_dffr_1
    # at slow took -0.697 ns at a 2.5 ns D slew, between -0.099 and -0.000 ns at 0.0966 and
    # 0.516 ns, where the CLK edge stayed put). The old D is held twice SETUP_MARGIN before the
    # CLK edge: held SETUP_MARGIN alone, about the setup time at slow, it was itself marginal
    # (za_dffr_1 slow, 0.0186 ns slews: hold rise -118 ps; held 0.5 ns longer -161 ps, and the
    # same within 2 ps when held 1 or 2 ns longer; setup moves by under 1 ps so)
    wait = max(2 * SETUP_MARGIN + bc, bd - lo)

    def make(x, window=WINDOW):
        p, t = init_q(f, v, load, corner)
        p.set(f.data, t + ramp(FAST) / 2, 1 - v)
        t_old = t + ramp(FAST) + GAP
        t_c = t_old + max(wait, bd - x)
        p.to(f.clock, t_c, c_slew, 1).to(f.data, t_c + x, d_slew, v)
        t_q = _trailer(f, p, t_c, c_slew, load, corner)
        end = max(t_q + ac, t_c + x + ad) + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            _settled(w, v, vdd, min(t_c - bc, t_c + x - bd), f"{f.name} hold")
            return _delay(w, t_q, 1 - v, vdd, t_q - (bc if f.latency == 1 else ramp(FAST) / 2))
        return Probe(tr, measure)
    return Search(f"{f.name} {corner} hold {'rise' if v else 'fall'} {_sl(d_slew, c_slew)}", make,
                  far, lo)


def _async_start(f: Flop) -> dict[str, int]:
    # async active from the DC point (Q at its async level), D at the other value, CLK low
    return {f.clock: 0, f.data: 1 - f.async_q, f.async_pin: 0}


def recovery_search(f: Flop, corner: str, a_slew: float, c_slew: float, load: float) -> Search:
    """Async release (50 %) `x` before CLK (50 %): the edge must still load D = !async_q."""
    vdd = sim.CORNERS[corner].vdd
    ba, aa, bc, ac = before(a_slew), after(a_slew), before(c_slew), after(c_slew)
    v = 1 - f.async_q

    def make(x, window=WINDOW):
        p = Pwl.of(_async_start(f))
        t_c = T0 + max(bc, x + ba)
        p.to(f.async_pin, t_c - x, a_slew, 1).to(f.clock, t_c, c_slew, 1)
        end = max(t_c + ac, t_c - x + aa)
        # a flop of latency L: Q moves at the L-th edge, timed from it
        t_q = later_edges(f, p, end, c_slew, load, corner) or t_c
        end = max(end, t_q + ac) + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            return _delay(w, t_q, v, vdd, t_q - bc)
        return Probe(tr, measure)
    return Search(f"{f.name} {corner} recovery {_sl(a_slew, c_slew)}", make,
                  aa + bc + SETUP_MARGIN, -(ac + ba) - GAP)


def removal_search(f: Flop, corner: str, a_slew: float, c_slew: float, load: float) -> Search:
    """Async release (50 %) `x` after CLK (50 %): the edge must leave Q at its async level."""
    vdd = sim.CORNERS[corner].vdd
    ba, aa, bc, ac = before(a_slew), after(a_slew), before(c_slew), after(c_slew)

    def make(x, window=WINDOW):
        p = Pwl.of(_async_start(f))
        t_c = T0 + max(bc, ba - x)
        p.to(f.clock, t_c, c_slew, 1).to(f.async_pin, t_c + x, a_slew, 1)
        end = max(t_c + ac, t_c + x + aa)
        # a flop of latency L: the edge must not have started the 1 on its way to Q either
        t_q = later_edges(f, p, end, c_slew, load, corner)
        end = max(end, t_q + ac if t_q else 0.0) + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            return _excursion(w, f.async_q, vdd, min(t_c - bc, t_c + x - ba))
        return Probe(tr, measure)
    far = ac + ba + SETUP_MARGIN
    return Search(f"{f.name} {corner} removal {_sl(a_slew, c_slew)}", make, far,
                  -(aa + bc + SETUP_MARGIN), "excursion")


def mpw_clock_search(f: Flop, corner: str, slew: float, high: bool, v: int, load: float) -> Search:
    """CLK high (or low) pulse of width x; Q must still go from !v to v, timed from the edge
    that loads it (the rising edge opening a high pulse, the one closing a low pulse)."""
    vdd = sim.CORNERS[corner].vdd
    r, b, a = ramp(slew), before(slew), after(slew)

    def make(x, window=WINDOW):
        p, t = init_q(f, 1 - v, load, corner)
        if high:
            if f.data:
                p.set(f.data, t + ramp(FAST) / 2, v)
            else:
                t = clock_pulses(f, p, t + SETUP_MARGIN, f.latency - 1, load, corner)
            t_a = t + ramp(FAST) + SETUP_MARGIN + b
            p.pulse(f.clock, t_a, t_a + x, slew, 1)
            t_ref = t_a
            if f.data and f.latency > 1:
                # a synchroniser: one more rising edge, a low phase after the pulse, and the
                # trailer's pulses pass what the pulse captured on to Q
                t_ref = t_a + x + a + settle_time(load, corner) + ramp(FAST) / 2
                p.set(f.clock, t_ref, 1)
                t_ref = _trailer(replace(f, latency=f.latency - 1), p, t_ref, FAST, load, corner)
        else:
            # CLK high (D = !v loaded again), D to v while the master is closed, then the low pulse
            # (without a data pin, latency 2: this edge loads the 1 into the first stage, clear
            # of the recovery time after the release)
            if not f.data:
                t += SETUP_MARGIN
            p.set(f.clock, t + ramp(FAST) / 2, 1)
            if f.data:
                p.set(f.data, t + ramp(FAST) + GAP + ramp(FAST) / 2, v)
            t_a = t + 2 * ramp(FAST) + GAP + settle_time(load, corner) + b
            p.pulse(f.clock, t_a, t_a + x, slew, 0)
            # (without a data pin the edge before the pulse loaded the first stage already)
            t_ref = _trailer(f, p, t_a + x, slew, load, corner) if f.data else t_a + x
        end = max(t_a + x, t_ref) + a + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            _settled(w, 1 - v, vdd, t_a - b, f"{f.name} CLK pulse")
            one = f.latency == 1 or not f.data
            return _delay(w, t_ref, v, vdd, t_a - b if one else t_ref - ramp(FAST) / 2)
        return Probe(tr, measure)
    return Search(f"{f.name} {corner} mpw CLK {'high' if high else 'low'} to {v} {_sl(slew)}",
                  make, r + SETUP_MARGIN, 0.0)


def mpw_async_search(f: Flop, corner: str, slew: float, clk: int, load: float) -> Search:
    """Async active pulse of width x on a flop holding !async_q (CLK = clk, D = !async_q);
    Q must reach and keep async_q, its delay timed from the assertion."""
    vdd = sim.CORNERS[corner].vdd
    r, b, a = ramp(slew), before(slew), after(slew)
    tq = f.async_q

    def make(x, window=WINDOW):
        p, t = init_q(f, 1 - tq, load, corner)
        if clk:
            p.set(f.clock, t + ramp(FAST) / 2, 1)
            t += ramp(FAST) + GAP
        t_a = t + b
        p.pulse(f.async_pin, t_a, t_a + x, slew, 0)
        end = t_a + x + a + window
        tr = Trial(corner, p.pts, load, end, False, SEARCH_STEP)

        def measure(w):
            _settled(w, 1 - tq, vdd, t_a - b, f"{f.name} async pulse")
            return _delay(w, t_a, tq, vdd, t_a - b)
        return Probe(tr, measure)
    return Search(f"{f.name} {corner} mpw {f.async_pin} CLK={clk} {_sl(slew)}", make,
                  r + SETUP_MARGIN, 0.0)


TRACE: list | None = None  # (search, x, metric) of every trial when a list (debugging)
FAR_DOUBLINGS = 3  # a search's reference offset is doubled at most this often until it passes
MODEL_CLOSE = 16  # close the bracket once an estimate moves by less than this x resolution


@dataclass
class SearchResult:
    value: float  # s: the passing end of the final bracket
    nominal: float | None  # the far trial's delay (push-out searches)
    trials: int
    bracket: tuple[float, float]


def run_search(s: Search, res: float | None = None):
    """Generator: yields lists of trials, receives their waves, returns a SearchResult.

    Push-out searches: near the failing region the push-out p(x) = delay / nominal - 1 goes
    as a / (x - x_m) (the start of the metastable tail, x_m the capture boundary), so 1/p is
    taken linear in x through the two measured points nearest the criterion and solved for
    p = PUSH_OUT. Once an estimate moves by less than MODEL_CLOSE x the resolution,
    the pair estimate -/+ res/2 closes the bracket. Bisection when no estimate falls inside
    the bracket, or after two model steps that did not halve it. Pass/fail (excursion)
    searches bisect."""
    res = res or BISECT_RES
    # The reference must pass: a cell slower than the search's first guess (a long pulse
    # needed at the slow corner) gets its reference at twice the offset, up to FAR_DOUBLINGS.
    far_x = s.far
    for k in range(FAR_DOUBLINGS + 1):
        far = s.make(far_x)
        (w_far,) = yield [far.trial]
        nominal = far.measure(w_far)
        ok = nominal is not None and (s.kind != "excursion" or nominal <= EXCURSION)
        if ok or k == FAR_DOUBLINGS:
            break
        far_x *= 2
    if not ok:
        raise SeqCharError(f"{s.name}: the reference trial fails up to x = {far_x * 1e9:.3f} ns")
    # later trials watch Q for 1.5x the reference delay after their last edge (a push-out
    # past 10 % fails anyway); the removal watch stays at WINDOW
    window = (max(0.3e-9, 1.5 * nominal) if s.kind == "pushout"
              else 3 * nominal + WINDOW if s.kind == "capture" else WINDOW)

    def passes(m):
        if s.kind == "excursion":
            return m <= EXCURSION
        if s.kind == "capture":
            return m is not None
        return m is not None and m / nominal - 1 <= PUSH_OUT

    def push(m):
        return None if s.kind != "pushout" or m is None else m / nominal - 1
    n = 1 + k
    # s.lo is taken to fail until a trial fails above it; if none does, it is simulated
    lo_checked = False
    hi, lo_x = far_x, s.lo
    pts: list[tuple[float, float | None]] = []
    last_est = None
    target = 1.0 / PUSH_OUT
    stalls = 0  # model steps in a row that did not halve the bracket
    while hi - lo_x > res * 1.001:
        w = hi - lo_x
        use = sorted(((x, 1.0 / p) for x, p in pts if p is not None and p > 1e-3),
                     key=lambda u: abs(u[1] - target))[:2]
        xs = None
        if (s.kind == "pushout" and stalls < 2 and len(use) == 2
                and abs(use[0][1] - use[1][1]) > 1e-9):
            (x1, y1), (x2, y2) = use
            est = x1 + (target - y1) * (x2 - x1) / (y2 - y1)
            if lo_x < est < hi:
                if last_est is not None and abs(est - last_est) < MODEL_CLOSE * res:
                    xs = [max(lo_x + res / 4, est - res / 2), min(hi - res / 4, est + res / 2)]
                else:
                    xs = [min(max(est, lo_x + res / 2), hi - res / 2)]
                last_est = est
        model = xs is not None
        if xs is None:
            xs = [(lo_x + hi) / 2]
        probes = [s.make(x, window) for x in xs]
        waves = yield [p.trial for p in probes]
        for x, pr, wx in zip(xs, probes, waves):
            m = pr.measure(wx)
            n += 1
            if TRACE is not None:
                TRACE.append((s.name, x, push(m) if s.kind == "pushout" else m))
            pts.append((x, push(m)))
            if passes(m):
                hi = min(hi, x)
            else:
                lo_x = max(lo_x, x)
                lo_checked = True
        if not lo_checked and hi - lo_x <= 4 * res:
            # every trial passed: the assumed failing end is simulated after all
            pr = s.make(lo_x, window)
            (wx,) = yield [pr.trial]
            n += 1
            if passes(pr.measure(wx)):
                if s.lo == 0.0 and " mpw " in s.name:
                    return SearchResult(0.0, nominal, n, (0.0, 0.0))  # a vanishing pulse works
                raise SeqCharError(f"{s.name}: x = {lo_x * 1e9:.4f} ns passes; no failing end")
            lo_checked = True
        stalls = stalls + 1 if model and len(xs) == 1 and (hi - lo_x) > w / 2 else 0
        if n > spec.count("search_trials"):
            raise SeqCharError(f"{s.name}: no convergence after {n} trials (specification: "
                               f"counts.search_trials)")
    return SearchResult(hi, nominal if s.kind != "excursion" else None, n, (lo_x, hi))


# ---------------------------------------------------------------- rounds

def single(probe: Probe):
    """Generator for one trial: its measurement."""
    (w,) = yield [probe.trial]
    return probe.measure(w)


def event_with_retry(make, tries: int = 3):
    """Generator for an event bench (make(window) -> Probe): when Q has not settled by the
    end, the bench runs again with a window 4x longer."""
    window = None
    for _ in range(tries):
        pr = make(window)
        (w,) = yield [pr.trial]
        ev = pr.measure(w)
        if ev is not None:
            return ev
        window = 4 * (window or settle_time(pr.trial.load, pr.trial.corner))
    raise SeqCharError("output did not finish switching")


def drive(cells: dict[str, _Cell], gens: dict, work: Path, jobs: int,
          log: list | None = None) -> dict:
    """Run generators {key: (cell name, generator)} in rounds: every round simulates all the
    trials they asked for at once. Returns {key: returned value}."""
    results = {}
    active = {}
    for key, (cname, g) in gens.items():
        try:
            active[key] = (cname, g, next(g))
        except StopIteration as e:
            results[key] = e.value
    rnd = 0
    while active:
        flat, spans = [], {}
        for key, (cname, g, trials) in active.items():
            spans[key] = (len(flat), len(trials))
            flat += [(cname, t) for t in trials]
        t0 = time.monotonic()
        waves = run_trials(cells, flat, work, jobs, f"r{rnd}")
        if log is not None:
            log.append((rnd, len(flat), time.monotonic() - t0))
        nxt = {}
        for key, (cname, g, trials) in active.items():
            a, n = spans[key]
            try:
                nxt[key] = (cname, g, g.send(waves[a:a + n]))
            except StopIteration as e:
                results[key] = e.value
        active = nxt
        rnd += 1
    return results


# ---------------------------------------------------------------- a flop at a corner

@functools.cache
def constraint_slews(corner: str) -> list[str]:
    """The constraint grid (index text as the kit writes it): the first, second and last value
    of the kit's own constrained x related pin transition template, and between the first two
    the second value of its delay index (0.0966 ns) and the geometric mean of the delay index's
    first two values (0.04239 ns). The kit's first interval (0.0186 to 0.51636 ns) is too wide
    for our flops: the flop re-simulation check found setup at 0.098 ns slews 12-36 % (20-36 ps)
    off the interpolation of a 3x3 table on the kit's points, and za_dff_1's setup at
    0.04239 ns 10.6 % off a 4x4 table with 0.0966 added (it falls 118 -> 106 -> 102 ps as the D
    slew goes 0.0186 -> 0.0424 -> 0.0966 ns)."""
    from .liberty import corner_suffix, read_liberty
    lib = read_liberty(kit_path(STD_LIB.format(corner=corner_suffix(corner))))
    d = kit_conventions(corner).slews
    for g in lib.groups_named("lu_table_template"):
        if (g.attrs.get("variable_1") == "constrained_pin_transition"
                and g.attrs.get("variable_2") == "related_pin_transition"):
            idx = [x.strip() for x in g.complex["index_1"][0].split(",")]
            mid = f"{math.sqrt(float(d[0]) * float(d[1])):.5f}"
            return [idx[0], mid, d[1], idx[1], idx[-1]]
    raise SetupError(f"kit Liberty ({corner}) has no constraint template")


@dataclass
class FlopChar:
    flop: Flop
    corner: str
    area: float | None
    slews: list[float]  # s: the 7 table slews
    loads: list[float]  # F
    cslews: list[float]  # s: the 3 constraint slews
    clkq: dict[int, list[list[Event]]]  # Q edge (1 rise) -> [CLK slew][load]
    clear: list[list[Event]] | None  # async assertion -> Q, [async slew][load]
    setup: dict[int, list[list[float]]]  # D edge -> [D slew][CLK slew]
    hold: dict[int, list[list[float]]]
    recovery: list[list[float]] | None  # [async slew][CLK slew]
    removal: list[list[float]] | None
    mpw: dict[str, list[float]]  # "clk_high", "clk_low", "async" -> [slew]
    passive: dict[tuple[str, bool], list[Event]]  # (pin, rising) -> [slew], mean over states
    leakage: list[tuple[dict[str, int], float]]
    searches: dict[str, SearchResult] = field(default_factory=dict)

    @property
    def clk_energy(self) -> list[float]:
        """J per CLK cycle with D static (rise + fall), per table slew."""
        r, f_ = self.passive[(self.flop.clock, True)], self.passive[(self.flop.clock, False)]
        return [a.energy + b.energy for a, b in zip(r, f_)]


def _mean_event(evs: list[Event]) -> Event:
    n = len(evs)
    return Event(None, None, sum(e.energy for e in evs) / n, sum(e.cap for e in evs) / n)


def leakage_states(f: Flop) -> list[dict[str, int]]:
    """Every state of (CLK, D, async, Q) the flop can hold, in the kit's order (async active
    first)."""
    out = []
    ds = (0, 1) if f.data else (None,)
    if f.async_pin:
        for c in (0, 1):
            for d in ds:
                out.append({f.clock: c, f.data: d, f.async_pin: 0, f.output: f.async_q})
    for c in (0, 1):
        for d in ds:
            for q in (1, 0):
                st = {f.clock: c, f.data: d, f.output: q}
                if f.async_pin:
                    st[f.async_pin] = 1
                out.append(st)
    for st in out:
        st.pop(None, None)
    return out


def _gens_for(f: Flop, cname: str, corner: str) -> dict:
    """Every measurement of one flop at one corner, as generators keyed (cell, corner, what)."""
    k = kit_conventions(corner)
    slews = [float(x) * k.time for x in k.slews]
    loads = [float(x) * k.cap for x in k.loads]
    cs = [float(x) * k.time for x in constraint_slews(corner)]
    cl = loads[CONSTRAINT_LOAD_INDEX]
    g = {}

    def add(what, gen):
        g[(cname, corner) + what] = (cname, gen)
    for i, s in enumerate(slews):
        for j, l in enumerate(loads):
            for v in f.targets:
                add(("clkq", v, i, j), event_with_retry(
                    lambda win, s=s, l=l, v=v: clkq_probe(f, corner, s, l, v, win)))
            if f.async_pin:
                add(("clear", i, j), event_with_retry(
                    lambda win, s=s, l=l: clear_probe(f, corner, s, l, win)))
        for rising in (True, False):
            for st in (0, 1):
                add(("passive", f.clock, rising, st, i), single(
                    passive_probe(f, corner, f.clock, rising, s, st, cl)))
                if f.data:
                    add(("passive", f.data, rising, st, i), single(
                        passive_probe(f, corner, f.data, rising, s, st, cl)))
            if f.async_pin:
                add(("passive", f.async_pin, rising, 0, i), single(
                    passive_probe(f, corner, f.async_pin, rising, s, 0, cl)))
    for n, st in enumerate(leakage_states(f)):
        add(("leak", n), single(leakage_probe(f, corner, st)))
    for i, a in enumerate(cs):
        for j, c in enumerate(cs):
            for v in (1, 0) if f.data else ():
                add(("setup", v, i, j), run_search(setup_search(f, corner, a, c, v, cl)))
                add(("hold", v, i, j), run_search(hold_search(f, corner, a, c, v, cl)))
            if f.async_pin:
                add(("recovery", i, j), run_search(recovery_search(f, corner, a, c, cl)))
                add(("removal", i, j), run_search(removal_search(f, corner, a, c, cl)))
        for v in (1, 0):
            if v in f.targets:  # Q's new value (CLK pulses)
                add(("mpw", "clk_high", v, i), run_search(mpw_clock_search(f, corner, a, True, v, cl)))
                add(("mpw", "clk_low", v, i), run_search(mpw_clock_search(f, corner, a, False, v, cl)))
            if f.async_pin:  # the CLK level under the asynchronous pulse
                add(("mpw", "async", v, i), run_search(mpw_async_search(f, corner, a, v, cl)))
    return g


def _collect(f: Flop, corner: str, area, r: dict, cname: str) -> FlopChar:
    k = kit_conventions(corner)
    slews = [float(x) * k.time for x in k.slews]
    loads = [float(x) * k.cap for x in k.loads]
    cs = [float(x) * k.time for x in constraint_slews(corner)]
    ns, nl, nc = len(slews), len(loads), len(cs)
    key = (cname, corner)
    clkq = {v: [[r[key + ("clkq", v, i, j)] for j in range(nl)] for i in range(ns)] for v in f.targets}
    clear = ([[r[key + ("clear", i, j)] for j in range(nl)] for i in range(ns)]
             if f.async_pin else None)
    passive = {}
    for pin in f.inputs:
        for rising in (True, False):
            states = (0,) if pin == f.async_pin else (0, 1)
            passive[(pin, rising)] = [_mean_event([r[key + ("passive", pin, rising, st, i)]
                                                   for st in states]) for i in range(ns)]
    leak = [(st, r[key + ("leak", n)]) for n, st in enumerate(leakage_states(f))]
    searches = {"/".join(map(str, w[2:])): v for w, v in r.items()
                if w[:2] == key and isinstance(v, SearchResult)}

    def tab(what):
        return {v: [[r[key + (what, v, i, j)].value for j in range(nc)] for i in range(nc)]
                for v in ((1, 0) if f.data else ())}
    mpw = {}
    for kind in ("clk_high", "clk_low") + (("async",) if f.async_pin else ()):
        vs = f.targets if kind != "async" else (1, 0)
        mpw[kind] = [max(r[key + ("mpw", kind, v, i)].value for v in vs) for i in range(nc)]
    rec = rem = None
    if f.async_pin:
        rec = [[r[key + ("recovery", i, j)].value for j in range(nc)] for i in range(nc)]
        rem = [[r[key + ("removal", i, j)].value for j in range(nc)] for i in range(nc)]
    return FlopChar(f, corner, area, slews, loads, cs, clkq, clear, tab("setup"), tab("hold"),
                    rec, rem, mpw, passive, leak, searches)


def characterise(flops: list[tuple[Path, Flop, float | None]], corners, jobs: int | None = None,
                 work_dir: Path | None = None, log: list | None = None
                 ) -> dict[tuple[str, str], FlopChar]:
    """Every table of every flop at every corner, all in the same rounds.
    flops: (extracted or schematic spice, pins, area um2 or None). Returns {(name, corner)}."""
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_seqchar_"))
    cells, gens = {}, {}
    for spice, f, _ in flops:
        ports = subckt_ports(Path(spice), f.name)
        missing = [p for p in f.inputs + [f.output, f.power, f.ground] if p not in ports]
        if missing or len(ports) != len(f.inputs) + 3:
            raise SeqCharError(f"{f.name}: ports {ports} do not match the pins {f.inputs} "
                               f"{f.output} {f.power} {f.ground}")
        cells[f.name] = _Cell(f, Path(spice), ports)
        for c in corners:
            gens.update(_gens_for(f, f.name, c))
    r = drive(cells, gens, work, jobs or sim._cores(), log)
    for key, v in r.items():
        if v is None:
            raise SeqCharError(f"{key}: no result")
    return {(f.name, c): _collect(f, c, area, r, f.name) for _, f, area in flops for c in corners}


# ---------------------------------------------------------------- Liberty text

CONSTRAINT_TEMPLATE = "ZA_CONSTRAINT_5x5"
MPW_TEMPLATE = "ZA_MPW_CONSTRAINT_5"
PASSIVE_TEMPLATE = "ZA_PASSIVE_POWER_7"


def flop_templates(k) -> list[str]:
    """Library-level templates our flop cells use (beside liberty's delay/power templates)."""
    cs = constraint_slews(k.corner)
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{", ".join(cs)}");',
            f'    index_2 ("{", ".join(cs)}");',
            "  }",
            f"  lu_table_template ({MPW_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{", ".join(cs)}");',
            "  }",
            f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{", ".join(k.slews)}");',
            "  }"]


def _values(rows: list[list[float]], dec: int, ind: str) -> list[str]:
    from .liberty import _num
    vals = [", ".join(_num(v, dec) for v in row) for row in rows]
    out = [f"{ind}  values ( \\"]
    out += [f'{ind}    "{v}"' + (", \\" if n < len(vals) - 1 else " \\")
            for n, v in enumerate(vals)]
    return out + [f"{ind}  );"]


def _table2(kind: str, tmpl: str, i1: list[str], i2: list[str], rows, dec, ind) -> list[str]:
    return ([f"{ind}{kind} ({tmpl}) {{", f'{ind}  index_1 ("{", ".join(i1)}");',
             f'{ind}  index_2 ("{", ".join(i2)}");'] + _values(rows, dec, ind) + [f"{ind}}}"])


def _table1(kind: str, tmpl: str, i1: list[str], row, dec, ind) -> list[str]:
    return ([f"{ind}{kind} ({tmpl}) {{", f'{ind}  index_1 ("{", ".join(i1)}");']
            + _values([row], dec, ind) + [f"{ind}}}"])


def flop_cell_text(ch: FlopChar, k) -> list[str]:
    """Liberty lines of one flop cell, in the structure of the kit's sg13g2_dfrbpq_1 (groups,
    timing types, templates): ff group, CLK->Q rising_edge, async clear/preset, setup/hold and
    recovery/removal constraints, min_pulse_width, internal and leakage power.

    Internal power: the CLK pin carries the energy of a CLK edge with D static (Q unchanged,
    mean over D = Q = 0 and 1); the CLK->Q arc carries the event energy less that CLK-rise
    energy at the same slew, so that STA summing pin and arc power counts the clock once.
    The async arc carries the whole energy of the assertion that moves Q."""
    from .liberty import (AREA_DEC, CAP_DEC, ENERGY_DEC, LEAK_DEC, TIME_DEC, _dont_use, _footprint,
                          _num, _when, max_capacitance, pin_cap)
    f = ch.flop
    pwr, gnd = f.power, f.ground
    cs = constraint_slews(ch.corner)
    leak = [(st, w / k.leakage) for st, w in ch.leakage]
    L = [f"  cell ({f.name}) {{"]
    if ch.area is not None:
        L.append(f"    area : {_num(ch.area, AREA_DEC)};")
    fp = _footprint(f.name)
    if fp:
        L.append(f'    cell_footprint : "{fp}";')
    if _dont_use(f.name):  # a synchroniser: never a register synthesis picks
        L.append("    dont_use : true;")
    L += [f"    cell_leakage_power : {_num(sum(w for _, w in leak) / len(leak), LEAK_DEC)};",
          f"    pg_pin ({pwr}) {{", "      pg_type : primary_power;",
          f"      voltage_name : {pwr};", "    }",
          f"    pg_pin ({gnd}) {{", "      pg_type : primary_ground;",
          f"      voltage_name : {gnd};", "    }"]
    order = f.inputs + [f.output]
    for st, w in leak:
        L += ["    leakage_power () {", f"      value : {_num(w, LEAK_DEC)};",
              f'      when : "{_when({p: st[p] for p in order})}";', "    }"]
    ind = "        "
    clk_rise = ch.passive[(f.clock, True)]
    L += [f"    pin ({f.output}) {{", "      direction : output;", '      function : "IQ";',
          f"      related_power_pin : {pwr};", f"      related_ground_pin : {gnd};",
          f"      min_capacitance : {k.loads[0]};",
          f"      max_capacitance : "
          f"{_num(max_capacitance([ch.clkq[v] for v in f.targets] + ([ch.clear] if f.async_pin else []), k), CAP_DEC)};",
          "      timing () {", f'        related_pin : "{f.clock}";',
          "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for v, e in ((1, "rise"), (0, "fall")):
        if v not in ch.clkq:
            continue
        t = ch.clkq[v]
        L += _table2(f"cell_{e}", k.delay_template, k.slews, k.loads,
                     [[p.delay / k.time for p in row] for row in t], TIME_DEC, ind)
        L += _table2(f"{e}_transition", k.delay_template, k.slews, k.loads,
                     [[p.slew / k.time for p in row] for row in t], TIME_DEC, ind)
    L += ["      }"]
    if f.async_pin:
        e = "rise" if f.async_q else "fall"
        L += ["      timing () {", f'        related_pin : "{f.async_pin}";',
              f"        timing_sense : {'negative_unate' if f.async_q else 'positive_unate'};",
              f"        timing_type : {'preset' if f.async_q else 'clear'};"]
        L += _table2(f"cell_{e}", k.delay_template, k.slews, k.loads,
                     [[p.delay / k.time for p in row] for row in ch.clear], TIME_DEC, ind)
        L += _table2(f"{e}_transition", k.delay_template, k.slews, k.loads,
                     [[p.slew / k.time for p in row] for row in ch.clear], TIME_DEC, ind)
        L += ["      }"]
    L += ["      internal_power () {", f'        related_pin : "{f.clock}";']
    for v, e in ((1, "rise"), (0, "fall")):
        if v not in ch.clkq:
            continue
        L += _table2(f"{e}_power", k.power_template, k.slews, k.loads,
                     [[(p.energy - clk_rise[i].energy) / k.energy for p in row]
                      for i, row in enumerate(ch.clkq[v])], ENERGY_DEC, ind)
    L += ["      }"]
    if f.async_pin:
        e = "rise" if f.async_q else "fall"
        L += ["      internal_power () {", f'        related_pin : "{f.async_pin}";']
        L += _table2(f"{e}_power", k.power_template, k.slews, k.loads,
                     [[p.energy / k.energy for p in row] for row in ch.clear], ENERGY_DEC, ind)
        L += ["      }"]
    L += ["    }"]

    def pin_head(pin, extra=()):
        # mean over the first slews, range over all (liberty.PIN_CAP_SLEWS)
        cr = [e.cap for e in ch.passive[(pin, True)]]
        cf = [e.cap for e in ch.passive[(pin, False)]]
        mr = pin_cap(list(enumerate(cr))) / k.cap
        mf = pin_cap(list(enumerate(cf))) / k.cap
        return ([f"    pin ({pin}) {{", *extra, "      direction : input;",
                 f"      related_power_pin : {pwr};", f"      related_ground_pin : {gnd};",
                 f"      max_transition : {k.slews[-1]};",
                 f"      capacitance : {_num((mr + mf) / 2, CAP_DEC)};",
                 f"      rise_capacitance : {_num(mr, CAP_DEC)};",
                 f"      rise_capacitance_range ({_num(min(cr) / k.cap, CAP_DEC)}, "
                 f"{_num(max(cr) / k.cap, CAP_DEC)});",
                 f"      fall_capacitance : {_num(mf, CAP_DEC)};",
                 f"      fall_capacitance_range ({_num(min(cf) / k.cap, CAP_DEC)}, "
                 f"{_num(max(cf) / k.cap, CAP_DEC)});"])

    def pin_power(pin):
        out = ["      internal_power () {"]
        for rising, e in ((True, "rise"), (False, "fall")):
            out += _table1(f"{e}_power", PASSIVE_TEMPLATE, k.slews,
                           [x.energy / k.energy for x in ch.passive[(pin, rising)]], ENERGY_DEC,
                           ind)
        return out + ["      }"]

    def mpw(pin, kinds):
        out = ["      timing () {", f'        related_pin : "{pin}";',
               "        timing_type : min_pulse_width;"]
        for kind, e in kinds:
            out += _table1(f"{e}_constraint", MPW_TEMPLATE, cs,
                           [x / k.time for x in ch.mpw[kind]], TIME_DEC, ind)
        return out + ["      }"]

    def constraint(related, ttype, tables):
        out = ["      timing () {", f'        related_pin : "{related}";',
               "        timing_type : " + ttype + ";"]
        for e, rows in tables:
            out += _table2(f"{e}_constraint", CONSTRAINT_TEMPLATE, cs, cs,
                           [[x / k.time for x in row] for row in rows], TIME_DEC, ind)
        return out + ["      }"]

    L += pin_head(f.clock, ["      clock : true;"])
    L += mpw(f.clock, [("clk_high", "rise"), ("clk_low", "fall")])
    L += pin_power(f.clock) + ["    }"]
    if f.data:
        L += pin_head(f.data, ['      nextstate_type : "data";'])
        L += constraint(f.clock, "hold_rising", [("rise", ch.hold[1]), ("fall", ch.hold[0])])
        L += constraint(f.clock, "setup_rising", [("rise", ch.setup[1]), ("fall", ch.setup[0])])
        L += pin_power(f.data) + ["    }"]
    if f.async_pin:
        L += pin_head(f.async_pin)
        L += constraint(f.clock, "recovery_rising", [("rise", ch.recovery)])
        L += constraint(f.clock, "removal_rising", [("rise", ch.removal)])
        L += mpw(f.async_pin, [("async", "fall")])
        L += pin_power(f.async_pin) + ["    }"]
    L += ["    ff (IQ,IQN) {"]
    if f.async_pin:
        L.append(f'      {"preset" if f.async_q else "clear"} : "!{f.async_pin}";')
    L += [f'      clocked_on : "{f.clock}";', f'      next_state : "{f.data or 1}";', "    }", "  }"]
    return L


# ---------------------------------------------------------------- checks on a written Liberty

def flop_from_liberty(lib, cell: str, subckt: str | None = None, latency: int = 1) -> Flop:
    """The Flop of a Liberty flop cell (clock pin, next_state, clear/preset, output); the
    netlist's subckt may carry another name. A constant next_state is a flop without data pin,
    whose latency (edges) the Liberty does not say: the caller's."""
    g = lib.group("cell", cell)
    if g is None:
        raise KeyError(f"no cell {cell} in the Liberty")
    ff = g.group("ff")
    if ff is None:
        raise SeqCharError(f"{cell} has no ff group")
    pins = g.groups_named("pin")
    clock = ff.attrs["clocked_on"].strip('"')
    data = ff.attrs["next_state"].strip('"')
    out = next(p.args[0] for p in pins if p.attrs.get("direction", "").strip('"') == "output")
    async_pin, q = None, 0
    for key, level in (("clear", 0), ("preset", 1)):
        if key in ff.attrs:
            async_pin, q = ff.attrs[key].strip('"').lstrip("!"), level
    pg = {p.attrs.get("pg_type"): p.args[0] for p in g.groups_named("pg_pin")}
    if data in ("0", "1"):
        data = None
    return Flop(subckt or cell, clock, data, out, async_pin, q,
                pg.get("primary_power", "VDD"), pg.get("primary_ground", "VSS"), latency)


RESIM_LIMIT = spec.number("tolerances", "resim")
# s: a constraint may also differ by the two searches' resolution (a waiver, in docs/NOT_MET.md)
RESIM_FLOOR = spec.number("tolerances", "resim_constraint_floor_ps") * 1e-12


@dataclass
class FlopResimRow:
    table: str
    at: tuple[float, float]  # index values (lib units)
    library: float  # lib units
    simulated: float
    floor: float  # lib units: absolute tolerance (constraints only)

    @property
    def error(self) -> float:
        return (self.library - self.simulated) / abs(self.simulated) if self.simulated else math.inf

    @property
    def passed(self) -> bool:
        return (abs(self.library - self.simulated)
                <= max(RESIM_LIMIT * abs(self.simulated), self.floor))


@dataclass
class FlopResim:
    cell: str
    corner: str
    rows: list[FlopResimRow]

    @property
    def passed(self) -> bool:
        return bool(self.rows) and all(r.passed for r in self.rows)

    def __str__(self) -> str:
        lines = [f"{self.cell} {self.corner}: {'PASS' if self.passed else 'FAIL'} "
                 f"(limit {RESIM_LIMIT:.0%}, constraints also {RESIM_FLOOR * 1e12:g} ps)"]
        lines += [f"  {r.table} at {r.at[0]:.5f}, {r.at[1]:.5f}: library {r.library:.5f} "
                  f"sim {r.simulated:.5f} ({r.error:+.1%})" for r in self.rows]
        return "\n".join(lines)


def _timing(g, pin: str, related: str, ttype: str):
    for t in g.group("pin", pin).groups_named("timing"):
        if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == ttype:
            return t
    raise KeyError(f"no {ttype} timing {related} -> {pin}")


def flop_resim_check(lib_path: Path, cell: str, spice: Path, corner: str, *,
                     subckt: str | None = None, jobs: int | None = None,
                     work_dir: Path | None = None, latency: int = 1) -> FlopResim:
    """Re-simulate CLK->Q (rise and fall) at an off-grid CLK slew and load (geometric means of
    the 4th/5th slew and 3rd/4th load index values, as liberty.resim_check) and the setup time
    for a rising D at an off-grid D and CLK slew (geometric mean of the first two constraint
    index values); compare with the tables' bilinear interpolation: within the specification's
    re-simulation tolerance (a constraint also within RESIM_FLOOR)."""
    from .liberty import _lib_units, read_liberty, table
    lib = read_liberty(lib_path)
    f = flop_from_liberty(lib, cell, subckt, latency)
    g = lib.group("cell", cell)
    t_u, c_u = _lib_units(lib)[:2]
    clkq = _timing(g, f.output, f.clock, "rising_edge")
    names = {1: "cell_rise", 0: "cell_fall"}
    tabs = {names[v]: table(clkq.group(names[v]), lib) for v in f.targets}
    i1, i2 = tabs["cell_rise"].index_1, tabs["cell_rise"].index_2
    s_lib, l_lib = math.sqrt(i1[3] * i1[4]), math.sqrt(i2[2] * i2[3])
    k = kit_conventions(corner)
    load = float(k.loads[CONSTRAINT_LOAD_INDEX]) * k.cap
    probes = {v: clkq_probe(f, corner, s_lib * t_u, l_lib * c_u, v, currents=False)
              for v in f.targets}
    gens = {("clkq", v): (f.name, single(p)) for v, p in probes.items()}
    if f.data:
        setup = _timing(g, f.data, f.clock, "setup_rising").group("rise_constraint")
        st = table(setup, lib)
        d_lib = math.sqrt(st.index_1[0] * st.index_1[1])
        c_lib = math.sqrt(st.index_2[0] * st.index_2[1])
        gens[("setup",)] = (f.name, run_search(setup_search(f, corner, d_lib * t_u, c_lib * t_u, 1,
                                                            load)))
    cells = {f.name: _Cell(f, Path(spice), subckt_ports(Path(spice), f.name))}
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_flop_resim_"))
    r = drive(cells, gens, work, jobs or sim._cores())
    rows = []
    for v in f.targets:
        n = names[v]
        if r[("clkq", v)] is None:
            raise SeqCharError(f"{cell}: CLK->Q {n} did not switch in the re-simulation")
        rows.append(FlopResimRow(n, (s_lib, l_lib), tabs[n].at(s_lib, l_lib),
                                 r[("clkq", v)] / t_u, 0.0))
    if f.data:
        rows.append(FlopResimRow("setup_rising rise_constraint", (d_lib, c_lib),
                                 st.at(d_lib, c_lib), r[("setup",)].value / t_u, RESIM_FLOOR / t_u))
    return FlopResim(cell, corner, rows)


# ---------------------------------------------------------------- OpenSTA

@dataclass
class FlopPathTiming:
    run: object  # sta.StaRun
    setup: float | None  # the setup time OpenSTA applied on the max path, lib units
    hold: float | None  # the hold time on the min path
    max_slack: float | None
    min_slack: float | None
    verilog: str
    d_slew: dict[str, float] = field(default_factory=dict)  # path -> slew at u1/D
    d_rise: dict[str, bool] = field(default_factory=dict)  # path -> D edge at u1/D


def flop_path_verilog(f: Flop, cell: str, top: str = "za_ff2ff") -> str:
    ports = [f.clock, f.data] + ([f.async_pin] if f.async_pin else [])
    def inst(name, d, q):
        conns = [f".{f.clock}({f.clock})", f".{f.data}({d})", f".{f.output}({q})"]
        if f.async_pin:
            conns.append(f".{f.async_pin}({f.async_pin})")
        return f"  {cell} {name} ({', '.join(conns)});"
    return "\n".join([f"module {top} ({', '.join(ports + ['Q'])});",
                      f"  input {', '.join(ports)};", "  output Q;", "  wire n1;",
                      inst("u0", f.data, "n1"), inst("u1", "n1", "Q"), "endmodule", ""])


def time_flop_path(libs: list[Path], cell: str, input_slew: float, output_load: float,
                   period: float = 2.0, work_dir: Path | None = None) -> FlopPathTiming:
    """OpenSTA: flop u0 -> flop u1 (both `cell`) on one clock; report_checks of the max (setup)
    and min (hold) path u0/CLK -> u1/D. Values in the Liberty's units."""
    from . import sta
    from .liberty import read_liberty
    lib = read_liberty(libs[-1])
    f = flop_from_liberty(lib, cell)
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_ff2ff_"))
    work.mkdir(parents=True, exist_ok=True)
    v = flop_path_verilog(f, cell)
    (work / "ff2ff.v").write_text(v)
    others = [p for p in (f.data, f.async_pin) if p]
    script = "\n".join([*(f"read_liberty {sta._tcl_path(p)}" for p in libs),
                        f"read_verilog {sta._tcl_path(work / 'ff2ff.v')}",
                        "link_design za_ff2ff",
                        f"create_clock -name clk -period {period!r} [get_ports {f.clock}]",
                        f"set_input_transition {input_slew!r} [all_inputs]",
                        # an ideal clock has no slew unless told: the same as the inputs
                        f"set_clock_transition {input_slew!r} [get_clocks clk]",
                        f"set_input_delay 0 -clock clk [get_ports {{{' '.join(others)}}}]",
                        f"set_load {output_load!r} [get_ports Q]",
                        "report_checks -from [get_pins u0/CLK] -to [get_pins u1/D] "
                        "-path_delay max -fields {slew} -digits 6",
                        "report_checks -from [get_pins u0/CLK] -to [get_pins u1/D] "
                        "-path_delay min -fields {slew} -digits 6", ""])
    run = sta.run_sta(script, work)
    setup = hold = smax = smin = None
    section = None
    d_slew, d_rise = {}, {}
    for line in run.output.splitlines():
        if "Path Type: max" in line:
            section = "max"
        elif "Path Type: min" in line:
            section = "min"
        # OpenSTA prints the required-time increment: -setup, +hold
        m = re.match(r"\s*(-?[\d.]+)\s+-?[\d.]+\s+library (setup|hold) time", line)
        if m:
            if m.group(2) == "setup":
                setup = -float(m.group(1))
            else:
                hold = float(m.group(1))
        m = re.match(r"\s*(-?[\d.]+)\s+-?[\d.]+\s+-?[\d.]+\s+([\^v])\s+u1/D\b", line)
        if m and section and section not in d_slew:
            d_slew[section], d_rise[section] = float(m.group(1)), m.group(2) == "^"
        m = re.match(r"\s*(-?[\d.]+)\s+slack", line)
        if m:
            if section == "max":
                smax = float(m.group(1))
            elif section == "min":
                smin = float(m.group(1))
    return FlopPathTiming(run, setup, hold, smax, smin, v, d_slew, d_rise)
