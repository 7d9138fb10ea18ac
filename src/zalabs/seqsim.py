"""Clocked function bench: a sequential cell (extracted or schematic) against its Verilog model.

One seeded random stimulus drives both ngspice (kit PSP models, typ/slow/fast) and iverilog.
Times sit on a quarter-period grid: clock edges only at half periods, data and asynchronous
pins only at the quarter points between them, so every input change is a quarter period
away from every clock edge. The stimulus holds
- `cycles` clock cycles (>= 64), each data pin taking a new random value at a random quarter
  point of the high or the low phase; in about one cycle in eight an asynchronous pin is
  asserted at a quarter point and released half a period later (in the other clock phase);
- per asynchronous pin, two stopped-clock stretches: the clock held high, then held low, for
  two periods, with the pin asserted and released inside the stretch.
Q (every output) is sampled once per cycle a twentieth of a period before the next rising
clock edge. Roles are parameters, the Verilog model defines what is expected: the same bench
runs a flop, a two-flop synchroniser or a reset synchroniser.
"""
from __future__ import annotations

import random
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import procs, sim
from .extract import subckt_ports
from .tech import tool

PERIOD = 4e-9  # a quarter (1 ns) leaves the slow kit flop's RESET_B->Q (0.35-0.6 ns) room
EDGE = 50e-12  # 0-100 % of every input edge in the function bench
LOAD = 5e-15
MIN_CYCLES = 64


@dataclass(frozen=True)
class Roles:
    """What each pin of a sequential cell does in the bench."""
    clock: str
    data: tuple[str, ...]  # synchronous inputs: random values
    outputs: tuple[str, ...]
    asyncs: tuple[tuple[str, int], ...] = ()  # (pin, active level): asserted now and then
    power: str = "VDD"
    ground: str = "VSS"

    @property
    def inputs(self) -> list[str]:
        return [self.clock, *self.data, *(p for p, _ in self.asyncs)]


@dataclass
class Stimulus:
    grid: float  # s between grid points (a quarter period)
    n_points: int
    levels: dict[str, list[int]]  # pin -> level in each grid interval [k, k+1)
    samples: list[int]  # grid points just before which the outputs are sampled
    cycle_of_sample: list[int]

    def value_at(self, pin: str, point: int) -> int:
        """Level of `pin` just before grid point `point`."""
        return self.levels[pin][point - 1]


def make_stimulus(roles: Roles, cycles: int = 72, seed: int = 1, period: float = PERIOD,
                  async_rate: float = 0.125) -> Stimulus:
    if cycles < MIN_CYCLES:
        raise ValueError(f"at least {MIN_CYCLES} clock cycles, got {cycles}")
    rng = random.Random(seed)
    clock: list[int] = [0] * 4  # lead-in: one period with the clock low
    starts = []  # quarter index of each cycle's rising edge
    stops = {}
    n_a = len(roles.asyncs)
    for j, (pin, act) in enumerate(roles.asyncs):
        # clock held high, then held low, around an assertion (spread over the run)
        stops[(cycles * (2 * j + 1)) // (2 * n_a + 1)] = (pin, 1)
        stops[(cycles * (2 * j + 2)) // (2 * n_a + 1)] = (pin, 0)
    intervals: dict[str, list[tuple[int, int]]] = {p: [] for p, _ in roles.asyncs}
    last_end = -10
    for k in range(cycles):
        s = len(clock)
        starts.append(s)
        stop = stops.get(k)
        if stop is None:
            clock += [1, 1, 0, 0]
            if roles.asyncs and rng.random() < async_rate:
                pin = rng.choice(roles.asyncs)[0]
                a = s + rng.choice((1, 3))
                if a > last_end:  # never two asynchronous pins asserted at once
                    intervals[pin].append((a, a + 2))  # may span the next rising edge
                    last_end = a + 2
        else:
            pin, high = stop
            # the clock stopped high (1.5 periods) or low (1.5 periods) around the assertion
            clock += [1] * 6 + [0] * 2 if high else [1] * 2 + [0] * 6
            a = s + (1 if high else 3)
            a = max(a, last_end + 1)
            intervals[pin].append((a, a + 4))
            last_end = a + 4
    end = len(clock)
    clock += [0] * 2  # tail: the last sample sits before a rising edge that never comes
    n = len(clock)
    levels = {roles.clock: clock}
    for p in roles.data:
        v, col = rng.randint(0, 1), []
        change = {s + rng.choice((1, 3)) for s in starts}
        for q in range(n):
            if q in change:
                v = rng.randint(0, 1)
            col.append(v)
        levels[p] = col
    for p, act in roles.asyncs:
        col = [1 - act] * n
        for a, b in intervals[p]:
            for q in range(a, min(b, n)):
                col[q] = act
        levels[p] = col
    samples = starts[1:] + [end]
    return Stimulus(period / 4, n, levels, samples, list(range(cycles)))


# ---------------------------------------------------------------- the Verilog model

def _verilog_bench(module: str, roles: Roles, stim: Stimulus) -> str:
    ins, outs = roles.inputs, list(roles.outputs)
    ps = round(stim.grid * 1e12)
    body = [f"    {p} = 1'b{stim.levels[p][0]};" for p in ins]
    events: dict[int, list[str]] = {}
    for p in ins:
        col = stim.levels[p]
        for q in range(1, stim.n_points):
            if col[q] != col[q - 1]:
                events.setdefault(q * ps, []).append(f"{p} = 1'b{col[q]};")
    sample_at = round(ps / 5)  # a twentieth of a period before the grid point
    for n, q in enumerate(stim.samples):
        fmt = " ".join("%b" for _ in outs)
        events.setdefault(q * ps - sample_at, []).append(
            f'$display("ZS {n} {fmt}", {", ".join(outs)});')
    now = 0
    for t in sorted(events):
        body.append(f"    #{t - now} " + " ".join(events[t]))
        now = t
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    return "\n".join([
        "`timescale 1ps/1ps",
        "module zalabs_seq_tb;",
        f"  reg {', '.join(ins)};",
        f"  wire {', '.join(outs)};",
        f"  {module} dut ({conns});",
        "  initial begin",
        *body,
        "    #1 $finish;",
        "  end",
        "endmodule",
        "",
    ])


def verilog_samples(verilog_model: Path, module: str, roles: Roles, stim: Stimulus,
                    run_dir: Path) -> list[dict[str, str]]:
    """The model's outputs at every sample, '0'/'1'/'x'/'z'."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "seq_tb.v"
    tb.write_text(_verilog_bench(module, roles, stim))
    exe = run_dir / "seq_tb.vvp"
    comp = procs.run([tool("iverilog"), "-g2012", "-s", "zalabs_seq_tb", "-o", str(exe),
                      str(Path(verilog_model).resolve()), str(tb)])
    if comp.returncode != 0:
        first = (comp.stderr or comp.stdout).strip().splitlines()
        raise sim.SimError(f"iverilog failed on {verilog_model}: "
                           f"{first[0] if first else comp.returncode}")
    run = procs.run([tool("vvp"), "-n", str(exe)], cwd=run_dir)
    outs = list(roles.outputs)
    got: dict[int, dict[str, str]] = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if len(tok) == 2 + len(outs) and tok[0] == "ZS":
            got[int(tok[1])] = {o: t.lower() for o, t in zip(outs, tok[2:])}
    if len(got) != len(stim.samples):
        raise sim.SimError(f"vvp printed {len(got)} of {len(stim.samples)} samples for {module} "
                           f"({run.stderr.strip()[:200]})")
    return [got[k] for k in range(len(stim.samples))]


# ---------------------------------------------------------------- ngspice, with one retry

def _run_once(deck: Path, data):
    with procs.slot():
        return sim._finish_ngspice(sim._launch_ngspice(deck), deck, data)


# On this ngspice the kit's PSP devices now and then stop a transient at an input edge with
# "Timestep too small" (the kit flop at the slow corner: 4 of 6 step settings tried); a
# tighter charge tolerance (chgtol 1e-16, default 1e-14) ran all of them, at 1.8x the time,
# so it is the retry, not the default.
RETRY_OPTIONS = "chgtol=1e-16"


def run_deck(deck: Path, data):
    """sim._launch_ngspice / _finish_ngspice in a simulator slot (every transient bounded by its
    count of time points: sim.bounded). A run that stops with "Timestep too small" is run once
    more with RETRY_OPTIONS added to its .options line."""
    try:
        return _run_once(deck, data)
    except sim.CountReached:
        raise
    except sim.SimError as e:
        if "Timestep too small" not in str(e):
            raise
    text = deck.read_text()
    if not re.search(r"^\.options ", text, re.M):
        raise sim.SimError(f"{deck}: no .options line for the retry")
    retry = deck.with_name(deck.stem + "_retry" + deck.suffix)
    retry.write_text(re.sub(r"^(\.options .*)$", rf"\1 {RETRY_OPTIONS}", text, count=1,
                            flags=re.M))
    files = data if isinstance(data, list) else [data]
    for d in files:
        Path(d).unlink(missing_ok=True)
    return _run_once(retry, data)


def _deck(dut: Path, cell: str, ports: list[str], roles: Roles, stim: Stimulus,
          corner: sim.Corner, data: Path, load: float) -> str:
    node_of = {}
    for j, p in enumerate(ports):
        node_of[p] = {roles.power: "vdd", roles.ground: "0"}.get(p, f"n_p{j}")
    lines = sim._deck_head(dut, corner, f"clocked function {cell} {corner.name}")
    v = corner.vdd
    for i, p in enumerate(roles.inputs):
        col = stim.levels[p]
        pts = [(0.0, col[0] * v)]
        for q in range(1, stim.n_points):
            if col[q] != col[q - 1]:
                t = q * stim.grid  # the edge is centred on the grid point
                pts += [(t - EDGE / 2, col[q - 1] * v), (t + EDGE / 2, col[q] * v)]
        lines.append(f"V_in{i} {node_of[p]} 0 PWL({' '.join(f'{t:.6g} {x:g}' for t, x in pts)})")
    for j, p in enumerate(roles.outputs):
        lines.append(f"C_out{j} {node_of[p]} 0 {load:g}")
    lines.append(sim._instance("DUT", cell, ports, node_of))
    # Levels are read where they have settled; the edges are resolved by the simulator's own
    # error control (a quarter-grid cap: 3352 time points vs 7335 with a 1/10 grid cap).
    step = stim.grid / 4
    lines += [f".options maxstep={step:g}", ".control", "set wr_singlescale",
              f"tran {step:g} {stim.n_points * stim.grid:g}",
              f"wrdata {data.name} " + " ".join(f"v({node_of[p]})" for p in roles.outputs),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- the check

@dataclass(frozen=True)
class SeqDisagreement:
    cycle: int
    inputs: dict[str, int]  # input levels at the sample
    output: str
    expected: str
    got: float  # volts
    got_level: str

    def __str__(self) -> str:
        vec = " ".join(f"{k}={v}" for k, v in self.inputs.items())
        return (f"cycle {self.cycle} [{vec}]: {self.output} expected {self.expected}, "
                f"got {self.got:.3f} V ({self.got_level})")


@dataclass
class SeqCorner:
    corner: str
    disagreements: list[SeqDisagreement] = field(default_factory=list)
    compared: int = 0
    error: str | None = None
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return self.error is None and not self.disagreements


@dataclass
class SeqResult:
    cell: str
    roles: Roles
    stimulus: Stimulus
    expected: list[dict[str, str]]
    corners: dict[str, SeqCorner]
    errors: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return (not self.errors and bool(self.corners)
                and all(c.passed for c in self.corners.values()))

    def report(self) -> str:
        lines = [f"{self.cell}: {'PASS' if self.passed else 'FAIL'} "
                 f"({len(self.stimulus.samples)} cycles)"]
        lines += [f"  error: {e}" for e in self.errors]
        for c in self.corners.values():
            lines.append(f"  {c.corner}: {'pass' if c.passed else 'FAIL'} ({c.compared} samples "
                         f"compared, {len(c.disagreements)} disagree)")
            if c.error:
                lines.append(f"    {c.error}")
            lines += [f"    {d}" for d in c.disagreements[:20]]
        return "\n".join(lines)


def check_sequential(subckt_spice: Path, cell: str, roles: Roles, verilog_model: Path,
                     corners=("typ", "slow", "fast"), *, module: str | None = None,
                     cycles: int = 72, seed: int = 1, period: float = PERIOD,
                     load: float = LOAD,
                     work_dir: Path | None = None) -> SeqResult:
    """Run the clocked stimulus on the cell at each corner (all corners at once) and on the
    Verilog model (`module`, default the cell's name); compare every sample. A sample where the
    model gives x/z (state not yet defined) is not compared; fewer than 64 compared samples is
    an error. Level >= 0.9 VDD is 1, <= 0.1 VDD is 0, between is X (a disagreement)."""
    for t in ("ngspice", "iverilog", "vvp"):
        tool(t)
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix=f"zalabs_seq_{cell}_"))
    work.mkdir(parents=True, exist_ok=True)
    stim = make_stimulus(roles, cycles, seed, period)
    ports = subckt_ports(Path(subckt_spice), cell)
    names = [*roles.inputs, *roles.outputs, roles.power, roles.ground]
    result = SeqResult(cell, roles, stim, [], {})
    missing = [p for p in names if p not in ports]
    extra = [p for p in ports if p not in names]
    if missing or extra:
        if missing:
            result.errors.append(f"pins {', '.join(missing)} are not ports of {cell} "
                                 f"(ports: {' '.join(ports)})")
        if extra:
            result.errors.append(f"ports {', '.join(extra)} of {cell} have no role")
        return result
    runs = {}
    for c in corners:
        cn = sim._corner(c)
        rd = work / cn.name
        sim._prepare_run_dir(rd)
        dut = sim._copy_subckt(Path(subckt_spice), rd)
        deck, data = rd / "clocked.cir", rd / "clocked.data"
        data.unlink(missing_ok=True)
        deck.write_text(_deck(dut, cell, ports, roles, stim, cn, data, load))
        runs[cn.name] = (cn, deck, data)
    # every corner in its own thread (ngspice processes run in parallel), the model meanwhile
    outcome: dict[str, tuple] = {}

    def go(name):
        cn, deck, data = runs[name]
        t0 = time.monotonic()
        try:
            outcome[name] = (run_deck(deck, data), None, time.monotonic() - t0)
        except sim.SimError as e:
            outcome[name] = (None, str(e), time.monotonic() - t0)
    with procs.Pool(max_workers=len(runs)) as pool:
        futs = [pool.submit(go, n) for n in runs]
        try:
            result.expected = verilog_samples(Path(verilog_model), module or cell, roles, stim,
                                              work / "verilog")
        finally:
            for f in futs:
                f.result()
    sample_before = stim.grid / 5
    for name, (cn, _, _) in runs.items():
        cols, err, secs = outcome[name]
        cr = SeqCorner(name, error=err, seconds=secs)
        if cols is not None:
            t = cols[0]
            for n, q in enumerate(stim.samples):
                at = q * stim.grid - sample_before
                for j, o in enumerate(roles.outputs):
                    exp = result.expected[n][o]
                    if exp not in ("0", "1"):
                        continue
                    cr.compared += 1
                    volts = sim._interp(t, cols[1 + j], at)
                    lvl = ("1" if volts >= sim.HIGH * cn.vdd else
                           "0" if volts <= sim.LOW * cn.vdd else "X")
                    if lvl != exp:
                        ins = {p: stim.value_at(p, q) for p in roles.inputs}
                        cr.disagreements.append(SeqDisagreement(stim.cycle_of_sample[n], ins, o,
                                                                exp, volts, lvl))
            if cr.compared < MIN_CYCLES * len(roles.outputs):
                cr.error = (f"only {cr.compared} samples compared (the model gives x/z elsewhere); "
                            f"at least {MIN_CYCLES} per output are needed")
        result.corners[name] = cr
    return result


# ---------------------------------------------------------------- schematic netlists

_MOS = re.compile(r"^\s*(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s*(.*)$", re.I)


def schematic_spice(cdl: Path, dest: Path) -> Path:
    """A hand-written CDL (the kit's M-form device lines) as a simulatable SPICE netlist: the
    kit's ngspice models define sg13_lv_nmos/pmos as subcircuits, so M lines become X lines
    with the same nets and W/L (ng, m kept; areas left to the model's own estimate)."""
    out = []
    for line in Path(cdl).read_text().splitlines():
        m = _MOS.match(line)
        if m:
            name, d, g, s, b, model, params = m.groups()
            out.append(f"X{name} {d} {g} {s} {b} {model} {params}".rstrip())
        else:
            out.append(line)
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + "\n")
    return dest
