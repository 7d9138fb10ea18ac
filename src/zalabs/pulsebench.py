"""Pulse bench: what an extracted cell's output does when its input gets low pulses.

Each instance of the cell in a deck gets its own supply (its energy is integrated), its own
input waveform - low pulses of given widths on a high input, linear edges - and a load on its
output; a clocked cell (a synchronous filter) gets a clock of its own phase. The output of
every instance is summarised (lowest level, crossings, assertion and release times, energy);
`filter_window` finds the pulse width at which the output first dips to half VDD, at each
corner, by a coarse sweep and a refinement in one simulator slot per deck.

Pulse width: from the input's falling 50 % point to its rising 50 % point. Units: s, F, V, J.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import procs
from .extract import subckt_ports
from .sim import (SimError, _copy_subckt, _corner, _deck_head, _prepare_run_dir,
                  run_ngspice)

SLEW = 0.0966e-9      # input 20-80 % time: a kit Liberty index point; the ramp is SLEW/0.6
MAXSTEP = 10e-12      # TOOLCHAIN: 10 ps keeps delays within 0.1 % of a 1 ps step
T_SETTLE = 0.5e-9     # the input is high this long before the first pulse
TAIL = 3e-9           # simulated after the last input edge
HIGH, LOW = 0.9, 0.1  # output levels, fraction of VDD (as the function bench)


@dataclass(frozen=True)
class Stimulus:
    """One instance's input: low pulses (start after T_SETTLE, width 50 % to 50 %), in s.
    clock_phase: for a clocked cell, the time of its first rising clock edge (50 %)."""
    lows: tuple[tuple[float, float], ...] = ()
    clock_phase: float | None = None
    label: str = ""

    @property
    def end(self) -> float:
        return max((s + w for s, w in self.lows), default=0.0)


def pulse(width: float, start: float = 0.0, label: str = "") -> Stimulus:
    return Stimulus(((start, width),), label=label or f"{width * 1e9:.3f} ns")


def burst(width: float, gap: float, n: int) -> Stimulus:
    return Stimulus(tuple((k * (width + gap), width) for k in range(n)),
                    label=f"{n} x {width * 1e9:.2f} ns low, {gap * 1e9:.2f} ns high between")


@dataclass
class Response:
    """What one instance's output did (levels as fractions of VDD, times in s)."""
    stim: Stimulus
    v_min: float                  # lowest output from the first input edge on
    crossings: int                # 50 % crossings of the output, both ways
    t_assert: float | None        # first input fall 50 % -> output at LOW (None: never)
    t_release: float | None       # last input rise 50 % -> output back at HIGH (None: never)
    v_max_late: float | None      # highest output over the second half of the input's low time
    v_end: float                  # output at the end of the run
    energy: float                 # J drawn from the instance's supply from the settling time on
    seconds: float = 0.0          # the length of that window (the run less the settling time)
    clock_energy: float = 0.0     # J a CMOS clock driver spends on the clock pin in it (VDD x charge in)

    @property
    def blocked(self) -> bool:
        return self.v_min >= HIGH

    @property
    def clean_pass(self) -> bool:
        """One full low pulse: down to LOW while the input is still low (the pulse was seen
        whole), back to HIGH, one fall and one rise through 50 %."""
        width = self.stim.end - min((s for s, _ in self.stim.lows), default=0.0)
        return (self.t_assert is not None and self.t_assert <= width and self.crossings == 2
                and self.t_release is not None and self.v_end >= HIGH)


@dataclass
class Dut:
    """A cell (or a netlist of kit cells) under test and its pins."""
    spice: Path
    cell: str
    pin_in: str
    pin_out: str
    power: str = "VDD"
    ground: str = "VSS"
    clock: str | None = None      # clock pin of a synchronous filter
    period: float = 0.0           # its clock period, s
    settle: float = T_SETTLE      # input high (clock running) this long before the first pulse


def _ramp() -> float:
    return SLEW / 0.6


def _input_pwl(st: Stimulus, vdd: float, t0: float) -> str:
    """Each low pulse: a fall and a rise of the same slope (VDD per ramp time), 50 % points
    `width` apart. A pulse narrower than the ramp never reaches 0 V: it turns at the level that
    keeps the 50 % width (a triangle)."""
    r = _ramp()
    pts = [(0.0, vdd)]
    for s, w in sorted(st.lows):
        a = t0 + s - r / 2           # fall starts: its 50 % point at t0 + s
        if w >= r:
            b = t0 + s + w - r / 2   # rise starts: its 50 % point at t0 + s + w
            pts += [(a, vdd), (a + r, 0.0), (b, 0.0), (b + r, vdd)]
        else:
            tp = a + (w + r) / 2     # the turn: down and up at one slope, 50 % points w apart
            pts += [(a, vdd), (tp, vdd * (r - w) / (2 * r)), (2 * tp - a, vdd)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in pts)


def _clock_pwl(first_edge: float, period: float, t_end: float, vdd: float) -> str:
    """A 50 % duty clock whose rising edges cross 50 % at first_edge + k * period."""
    r = _ramp()
    t = first_edge - period
    while t - period / 2 > 0:  # start low before the first edge, from time 0
        t -= period
    pts = [(0.0, 0.0)]
    while t < t_end:
        up, down = t - r / 2, t + period / 2 - r / 2
        if up > 0:
            pts += [(up, 0.0), (up + r, vdd)]
        if down > 0:
            pts += [(down, vdd), (down + r, 0.0)]
        t += period
    return " ".join(f"{a:.6g} {v:g}" for a, v in pts)


def _deck(dut: Dut, dut_file: Path, ports: list[str], stims: list[Stimulus], corner, load: float,
          data: Path, t_end: float) -> str:
    lines = _deck_head(dut_file, corner, f"pulse bench {dut.cell} {corner.name}")
    v = corner.vdd
    for k, st in enumerate(stims):
        node = {p: f"i{k}_p{j}" for j, p in enumerate(ports)}
        node[dut.ground] = "0"
        lines.append(f"V{k}_vdd {node[dut.power]} 0 {v:g}")
        lines.append(f"V{k}_in {node[dut.pin_in]} 0 PWL({_input_pwl(st, v, dut.settle)})")
        if dut.clock:
            phase = st.clock_phase if st.clock_phase is not None else 0.0
            lines.append(f"V{k}_clk {node[dut.clock]} 0 PWL({_clock_pwl(dut.settle + phase, dut.period, t_end, v)})")
        lines.append(f"C{k}_load {node[dut.pin_out]} 0 {load:g}")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {dut.cell}")
    cols = []
    for k in range(len(stims)):
        cols += [f"v(i{k}_p{ports.index(dut.pin_out)})", f"i(v{k}_vdd)"] + ([f"i(v{k}_clk)"] if dut.clock else [])
    lines += [f".options maxstep={MAXSTEP:g}", ".control", "set wr_singlescale",
              f"tran {MAXSTEP:g} {t_end:g}", f"wrdata {data.name} " + " ".join(cols),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _summary(st: Stimulus, t: list[float], y: list[float], i: list[float], vdd: float,
             settle: float, i_clk: list[float] | None = None) -> Response:
    first = settle + min((s for s, _ in st.lows), default=0.0)
    last = settle + st.end
    k0 = next((k for k, x in enumerate(t) if x >= first), len(t) - 1)
    ys = [x / vdd for x in y]
    win = ys[k0:] or ys[-1:]
    v_min = min(win)
    crossings = sum(1 for a, b in zip(win, win[1:]) if (a - 0.5) * (b - 0.5) < 0)
    t_assert = t_release = v_late = None
    if st.lows:
        ka = next((k for k in range(k0, len(t)) if ys[k] <= LOW), None)
        if ka is not None:
            t_assert = _at(t, ys, ka, LOW) - first
            kl = next((k for k in range(ka, len(t)) if t[k] >= last), len(t))
            kr = next((k for k in range(kl, len(t)) if ys[k] >= HIGH), None)
            if kr is not None:
                t_release = _at(t, ys, kr, HIGH) - last
    if st.lows:
        mid = (first + last) / 2
        late = [ys[k] for k in range(len(t)) if mid <= t[k] < last]
        v_late = max(late) if late else None
    # energy: the supply's charge from the settling time on, when the circuit (a flop included)
    # has left its operating point's state (ngspice: current into the source's + node)
    ks = next((k for k, x in enumerate(t) if x >= settle), len(t) - 1)
    q = -sum((t[k + 1] - t[k]) * (i[k] + i[k + 1]) / 2 for k in range(ks, len(t) - 1))
    # a clock driver draws from VDD what flows into the pin; what flows back goes to ground
    q_clk = sum((t[k + 1] - t[k]) * max(0.0, -(i_clk[k] + i_clk[k + 1]) / 2)
                for k in range(ks, len(t) - 1)) if i_clk else 0.0
    return Response(st, v_min, crossings, t_assert, t_release, v_late, ys[-1], q * vdd, t[-1] - t[ks],
                    q_clk * vdd)


def _at(t: list[float], ys: list[float], k: int, level: float) -> float:
    """The time between samples k-1 and k where ys crosses level (linear)."""
    if k == 0 or ys[k] == ys[k - 1]:
        return t[k]
    return t[k - 1] + (level - ys[k - 1]) * (t[k] - t[k - 1]) / (ys[k] - ys[k - 1])


def run_stimuli(dut: Dut, stims: list[Stimulus], corner: str, work: Path, load: float,
                tag: str = "r") -> list[Response]:
    """One ngspice run of the DUT under every stimulus (one instance each) at one corner."""
    cn = _corner(corner)
    rd = Path(work) / cn.name
    _prepare_run_dir(rd)
    dut_file = _copy_subckt(dut.spice, rd)
    ports = subckt_ports(dut_file, dut.cell)
    pins = [dut.pin_in, dut.pin_out, dut.power, dut.ground] + ([dut.clock] if dut.clock else [])
    missing = [p for p in pins if p not in ports]
    if missing:
        raise SimError(f"pins {', '.join(missing)} are not ports of {dut.cell} (ports: {' '.join(ports)})")
    extra = [p for p in ports if p not in pins]
    if extra:
        raise SimError(f"ports {', '.join(extra)} of {dut.cell} are neither driven nor measured")
    t_end = dut.settle + max(st.end for st in stims) + TAIL
    deck, data = rd / f"pulse_{tag}.cir", rd / f"pulse_{tag}.data"
    data.unlink(missing_ok=True)
    deck.write_text(_deck(dut, dut_file, ports, stims, cn, load, data, t_end))
    cols = run_ngspice(deck, data)
    t, n = cols[0], 3 if dut.clock else 2
    return [_summary(st, t, cols[1 + n * k], cols[2 + n * k], cn.vdd, dut.settle,
                     cols[3 + n * k] if dut.clock else None) for k, st in enumerate(stims)]


# ---------------------------------------------------------------- a filter's window

@dataclass
class CornerWindow:
    corner: str
    threshold: float | None = None   # s: the narrowest pulse that takes the output to 50 % VDD
    threshold_note: str = ""         # 'below the sweep' / 'above the sweep' when not bracketed
    responses: dict[str, Response] = field(default_factory=dict)  # by role: block/pass/burst/long/quiet
    sweep: list[Response] = field(default_factory=list)           # the threshold search, sorted
    error: str | None = None
    seconds: float = 0.0


def _dips(r: Response) -> bool:
    return r.v_min <= 0.5


def _search(dut: Dut, corner: str, work: Path, load: float, lo: float, hi: float,
            first: list[Response], n: int) -> tuple[float | None, str, list[Response]]:
    """Refine the threshold between the coarse sweep's last non-dipping and first dipping width."""
    seen = sorted(first, key=lambda r: r.stim.lows[0][1])
    dipping = [r.stim.lows[0][1] for r in seen if _dips(r)]
    if not dipping:
        return None, f"above the sweep (> {hi * 1e9:.2f} ns)", seen
    w_hi = min(dipping)
    below = [r.stim.lows[0][1] for r in seen if not _dips(r) and r.stim.lows[0][1] < w_hi]
    if not below:
        return None, f"below the sweep (< {lo * 1e9:.3f} ns)", seen
    w_lo = max(below)
    widths = [w_lo + (w_hi - w_lo) * (k + 1) / (n + 1) for k in range(n)]
    more = run_stimuli(dut, [pulse(w) for w in widths], corner, work, load, tag="refine")
    seen = sorted(seen + more, key=lambda r: r.stim.lows[0][1])
    w_hi = min(r.stim.lows[0][1] for r in seen if _dips(r) and r.stim.lows[0][1] >= w_lo)
    w_lo = max(r.stim.lows[0][1] for r in seen if not _dips(r) and r.stim.lows[0][1] < w_hi)
    return (w_lo + w_hi) / 2, "", seen


def geometric(lo: float, hi: float, n: int) -> list[float]:
    return [lo * (hi / lo) ** (k / (n - 1)) for k in range(n)]


def filter_window(dut: Dut, corners, work: Path, *, block: float, passed: float, load: float,
                  long: float = 20e-9, burst_n: int = 5, sweep: tuple[float, float] | None = None,
                  n: int = 12) -> dict[str, CornerWindow]:
    """Per corner, in parallel: pulses up to `block` (a few widths), from `passed` (a few),
    a burst of `block` pulses `block` apart, one `long` reset, a quiet instance, and the
    threshold search (n widths geometric over `sweep`, then n between the bracketing two)."""
    lo, hi = sweep or (block / 4, 4 * passed)
    roles = {f"block{k}": pulse(block * k / 4) for k in (1, 2, 3, 4)}
    roles.update({f"pass{k}": pulse(passed * f) for k, f in ((1, 1.0), (2, 1.5), (3, 2.5))})
    roles["burst"] = burst(block, block, burst_n)
    roles["long"] = pulse(long, label=f"{long * 1e9:.0f} ns reset")
    roles["quiet"] = Stimulus(label="no pulse")
    coarse = [pulse(w) for w in geometric(lo, hi, n)]

    def one(c: str) -> CornerWindow:
        cw = CornerWindow(c)
        t0 = time.monotonic()
        try:
            got = run_stimuli(dut, list(roles.values()) + coarse, c, work, load, tag="main")
            cw.responses = dict(zip(roles, got[:len(roles)]))
            cw.threshold, cw.threshold_note, cw.sweep = _search(dut, c, work, load, lo, hi,
                                                                got[len(roles):], n)
        except SimError as e:
            cw.error = str(e)
        cw.seconds = time.monotonic() - t0
        return cw

    with procs.Pool(max_workers=len(corners)) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def sweep(dut: Dut, corners, widths: list[float], work: Path, *, load: float, phases=(None,),
          extra: dict[str, Stimulus] | None = None, per_deck: int = 40) -> dict[str, dict]:
    """Every width at every clock phase (None: an unclocked cell), plus `extra` stimuli by name,
    at each corner: {corner: {(width, phase) or name: Response}}. Decks of per_deck instances
    run in parallel, one simulator slot each."""
    keys = [(w, ph) for w in widths for ph in phases]
    stims = [Stimulus(((0.0, w),), ph, f"{w * 1e9:.3f} ns") for w, ph in keys]
    keys += list(extra or {})
    stims += list((extra or {}).values())
    jobs = [(c, k0) for c in corners for k0 in range(0, len(stims), per_deck)]

    def one(job):
        c, k0 = job
        return job, run_stimuli(dut, stims[k0:k0 + per_deck], c, Path(work) / f"d{k0}", load, tag=f"s{k0}")

    out: dict[str, dict] = {c: {} for c in corners}
    with procs.Pool(max_workers=len(jobs)) as pool:
        for (c, k0), rs in pool.map(one, jobs):
            out[c].update(zip(keys[k0:k0 + per_deck], rs))
    return out


def phase_thresholds(dut: Dut, corners, phases: list[float], lo: float, hi: float, work: Path, *,
                     load: float, rounds: int = 7) -> dict[str, dict[float, float | None]]:
    """A clocked filter's threshold (narrowest pulse taking the output to 50 % VDD) at each
    clock phase, by bisection between lo and hi: each round one deck per corner holding every
    phase. None where even hi does not reach 50 % or lo already does."""
    bounds = {(c, ph): (lo, hi) for c in corners for ph in phases}
    ends = sweep(dut, corners, [lo, hi], Path(work) / "ends", load=load, phases=phases)
    found: dict[tuple, bool] = {}
    for c in corners:
        for ph in phases:
            found[(c, ph)] = (not _dips(ends[c][(lo, ph)])) and _dips(ends[c][(hi, ph)])
    for k in range(rounds):
        mids = {key: sum(b) / 2 for key, b in bounds.items() if found[key]}

        def one(c):
            stims = [Stimulus(((0.0, mids[(c, ph)]),), ph) for ph in phases if (c, ph) in mids]
            return c, run_stimuli(dut, stims, c, Path(work) / f"b{k}", load, tag=f"b{k}") if stims else []

        with procs.Pool(max_workers=len(corners)) as pool:
            for c, rs in pool.map(one, corners):
                for r in rs:
                    key = (c, r.stim.clock_phase)
                    a, b = bounds[key]
                    bounds[key] = (a, mids[key]) if _dips(r) else (mids[key], b)
    return {c: {ph: (sum(bounds[(c, ph)]) / 2 if found[(c, ph)] else None) for ph in phases} for c in corners}


def fmt_ns(v: float | None, note: str = "") -> str:
    return f"{v * 1e9:.3f} ns" if v is not None else (note or "none")

