"""A clocked ngspice bench for one flip-flop (extracted netlist), until zalabs.seqsim lands.

One transient per corner walks a fixed sequence: asynchronous reset/set asserted and released
with the clock stopped low and stopped high, captures of 0 and 1 on rising edges, D toggling
while the clock is high and while it is low (Q must hold). Q is sampled (settled) just before
every event and compared with a behavioural model of the flop; CLK -> Q (50 % to 50 %) is read
at every capture that changes Q.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from zalabs import sim
from zalabs.extract import subckt_ports

NS = 1e-9
RAMP = 0.05 * NS       # 0-100 % input ramp
STEP = 5e-12           # ngspice max step
LOAD = 17e-15          # Q load: about four inverter inputs (FO4)

# (time ns, pin, value); 'R' is the active-low reset or set pin (skipped for a flop without).
SEQUENCE = [
    (0.0, "CLK", 0), (0.0, "D", 1), (0.0, "R", 0),   # reset/set asserted, clock low
    (2.0, "R", 1),                                    # released, clock low
    (4.0, "CLK", 1),                                  # capture 1
    (5.0, "D", 0), (6.0, "CLK", 0), (7.0, "D", 1), (7.6, "D", 0),  # D moves while CLK high / low
    (8.0, "CLK", 1),                                  # capture 0
    (9.0, "D", 1), (10.0, "CLK", 0),
    (12.0, "CLK", 1),                                  # capture 1
    (13.0, "R", 0),                                    # reset/set with the clock stopped high
    (15.0, "R", 1),                                    # released while CLK is high: Q holds
    (17.0, "CLK", 0),
    (19.0, "CLK", 1),                                  # capture 1
    (20.0, "D", 0), (21.0, "CLK", 0),
    (22.0, "R", 0),                                   # reset/set with the clock stopped low
    (24.0, "R", 1), (25.0, "D", 1),
    (26.0, "CLK", 1),                                 # capture 1
    (27.0, "D", 0), (28.0, "CLK", 0),
    (30.0, "CLK", 1),                                 # capture 0
]
T_END = 32.0


@dataclass
class BenchResult:
    corner: str
    failures: list[str] = field(default_factory=list)
    samples: int = 0
    clk_q_rise: list[float] = field(default_factory=list)   # seconds
    clk_q_fall: list[float] = field(default_factory=list)


def expected_q(async_pin: str | None, forced: int, t_ns: float) -> int | None:
    """Q of the behavioural flop just before t_ns (None before any defined state)."""
    q = None
    state = {"CLK": 0, "D": 0, "R": 1}
    for t, pin, v in SEQUENCE:
        if t >= t_ns:
            break
        if pin == "R" and async_pin is None:
            continue
        rising = pin == "CLK" and v == 1 and state["CLK"] == 0
        state[pin] = v
        if async_pin and state["R"] == 0:
            q = forced
        elif rising:
            q = state["D"]
    return q


def run(spice: Path, cell: str, async_pin: str | None, forced: int, corner: str, work: Path,
        load: float = LOAD) -> BenchResult:
    c = sim.CORNERS[corner]
    work.mkdir(parents=True, exist_ok=True)
    sim._prepare_run_dir(work)
    dut = sim._copy_subckt(spice, work)
    ports = subckt_ports(spice, cell)
    pins = {"CLK": "CLK", "D": "D", "R": async_pin}
    lines = sim._deck_head(dut, c, f"flop bench {cell} {corner}")
    node = {p: f"n{i}" for i, p in enumerate(ports)}
    node["VDD"], node["VSS"] = "vdd", "0"
    for role, pin in pins.items():
        if pin is None:
            continue
        pts, level = [], None
        for t, p, v in SEQUENCE:
            if p != role:
                continue
            if level is None:
                pts += [0.0, v * c.vdd]
            elif v != level:
                pts += [t * NS, level * c.vdd, t * NS + RAMP, v * c.vdd]
            level = v
        lines.append(f"V{role} {node[pin]} 0 PWL(" + " ".join(f"{x:.6g}" for x in pts) + ")")
    lines.append(f"Cload {node['Q']} 0 {load:g}")
    lines.append(f"X1 " + " ".join(node[p] for p in ports) + f" {cell}")
    lines += [f".options maxstep={STEP:g}", ".control", "set wr_singlescale",
              f"tran {STEP:g} {T_END * NS:g}",
              f"wrdata bench.dat v({node['CLK']}) v({node['Q']})", "quit", ".endc", ".end", ""]
    deck = work / "bench.sp"
    deck.write_text("\n".join(lines))
    t, clk, q = sim._finish_ngspice(sim._launch_ngspice(deck), deck, work / "bench.dat")
    res = BenchResult(corner)
    events = sorted({ev[0] for ev in SEQUENCE if not (ev[1] == "R" and async_pin is None)} | {T_END})
    for te in events[1:]:
        want = expected_q(async_pin, forced, te)
        if want is None:
            continue
        got = sim._interp(t, q, te * NS - 0.02 * NS)
        res.samples += 1
        level = 1 if got > 0.9 * c.vdd else 0 if got < 0.1 * c.vdd else None
        if level != want:
            res.failures.append(f"{corner}: Q before t = {te:g} ns expected {want}, got {got:.3f} V")
    half = c.vdd / 2
    prev = None
    for te in [ev[0] for ev in SEQUENCE if ev[1] == "CLK" and ev[2] == 1]:
        before, after = expected_q(async_pin, forced, te), expected_q(async_pin, forced, te + 0.9)
        if before is None or before == after:
            continue
        tc = sim._crossing(t, clk, half, True, te * NS - RAMP)
        tq = sim._crossing(t, q, half, after == 1, te * NS - RAMP)
        if tc is None or tq is None:
            continue
        (res.clk_q_rise if after == 1 else res.clk_q_fall).append(tq - tc)
        prev = te
    return res
