"""ngspice benches on an extracted cell with the kit's PSP models.

Two services:
- check_function: settled output levels for every input vector and every single-input
  transition, at each corner, compared with the cell's Verilog model run in iverilog.
- measure_delays / measure_delay: 50 % delay and 20-80 % output slew for one input
  transition, many measurements batched as independent instances in few ngspice runs.

Units: seconds, farads, volts.
"""
from __future__ import annotations

import bisect
import contextlib
import contextvars
import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import edges, procs, spec
from .extract import spice_value, subckt_ports
from .tech import NGSPICE_DIR, kit_path, tool


class SimError(RuntimeError):
    """A simulator ran but failed on our deck or model (not a layout fault)."""


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str  # section of cornerMOSlv.lib
    vdd: float
    temp: float


def _stated_corners() -> dict[str, Corner]:
    """The Liberty corners as the specification states them ([corners]: the kit Liberty's)."""
    from .spec import corners
    return {n: Corner(n, c["process"], float(c["vdd"]), float(c["temp"])) for n, c in corners().items()}


CORNERS: dict[str, Corner] = _stated_corners()


def corners_text(names) -> str:
    """'typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C' for the reports."""
    return ", ".join(f"{n} = {CORNERS[n].lib} {CORNERS[n].vdd:.2f} V {CORNERS[n].temp:g} C" for n in names)

HIGH, LOW = 0.9, 0.1  # settled level thresholds, fraction of VDD


def _corner(c: str | Corner) -> Corner:
    if isinstance(c, Corner):
        return c
    try:
        return CORNERS[c]
    except KeyError:
        raise ValueError(f"unknown corner {c!r} (known: {', '.join(CORNERS)})") from None


def _cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))  # honours taskset
    except AttributeError:
        return os.cpu_count() or 1


# ---------------------------------------------------------------- ngspice plumbing

def _prepare_run_dir(run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit loads the PSP OSDI models and sets the model search path.
    # One solver thread per ngspice: its OpenMP threads spin, and several ngspice processes
    # sharing two cores then run ~100x slower (measured: 2 s deck -> 9 min).
    init = kit_path(f"{NGSPICE_DIR}/.spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")


def _ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"  # the .spiceinit paths use $PDK; the machine default breaks OSDI loading
    return env


class CountReached(SimError):
    """A transient reached its count of time points (specification: counts): not measured."""


def point_count(t_stop: float, step: float) -> int:
    """The time points one transient may take: transient_points_per_step times its span over
    its step cap, plus transient_points_floor (specification.toml, [counts]). ngspice stops a
    transient at its next point (`stop after` count + 1: a run of exactly N points meets
    `stop after N`)."""
    # rounded first: 5 ns / 10 ps is 500, not the 500.0000001 of floating point
    return (math.ceil(round(spec.count("transient_points_per_step") * t_stop / step, 6))
            + spec.count("transient_points_floor"))


_TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.I)


def bounded(text: str) -> str:
    """The deck with every transient bounded by its count of time points: `stop after N`
    + 1 before each `tran` and `delete all` after it, so that the next transient's count is its
    own (ngspice keeps a stop until it is deleted: "Toolchain facts for IHP SG13G2", ngspice with
    IHP models). The step cap is the deck's maxstep option, or the transient's own step when
    smaller. A deck that already holds its counts is returned as it is. Operating points (op),
    DC sweeps and AC points end by ngspice's own iteration counts (itl1, itl2)."""
    if "* zalabs: bounded" in text:
        return text
    m = re.search(r"^\.options\b.*?\bmaxstep=(\S+)", text, re.M | re.I)
    cap = spice_value(m.group(1)) if m else None
    out = []
    for line in text.splitlines():
        t = _TRAN.match(line)
        if t:
            step, stop = spice_value(t.group(1)), spice_value(t.group(2))
            h = min(step, cap) if cap else step
            out += [f"stop after {point_count(stop, h) + 1}", line, "delete all"]
        else:
            out.append(line)
    return "* zalabs: bounded\n" + "\n".join(out) + ("\n" if text.endswith("\n") else "")


def _launch_ngspice(deck: Path) -> subprocess.Popen:
    deck.write_text(bounded(deck.read_text()))
    return procs.popen([tool("ngspice"), "-b", deck.name], cwd=deck.parent,
                       env=_ngspice_env(), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)


def deck_counts(deck: Path) -> list[tuple[int, int | None]]:
    """(count, time points taken) of each transient of a bounded deck that has run; points
    None when its data file is missing (a transient stopped at its count took count + 1)."""
    lines = deck.read_text().splitlines()
    out = []
    for k, line in enumerate(lines):
        m = re.match(r"stop after (\d+)$", line.strip())
        if not m or k + 1 >= len(lines) or not _TRAN.match(lines[k + 1]):
            continue
        data = next((l.split()[1] for l in lines[k + 2:] if l.strip().startswith("wrdata ")), None)
        f = deck.parent / data if data else None
        points = (sum(1 for l in f.read_text().splitlines() if l.strip())
                  if f is not None and f.is_file() else None)
        out.append((int(m.group(1)) - 1, points))
    return out


def counts_under(folder: Path) -> dict:
    """What the transients run under `folder` took of their counts: how many, their time
    points, the largest share of a count, and the decks in which a transient reached its count."""
    n, points, share, reached = 0, 0, 0.0, []
    for deck in sorted(Path(folder).rglob("*.cir")):
        try:
            if not deck.read_text().startswith("* zalabs: bounded"):
                continue
            log = deck.with_suffix(".log")
            if log.is_file() and _REACHED.search(log.read_text()):
                reached.append(str(deck.relative_to(folder)))
            for count, got in deck_counts(deck):
                if got is not None:
                    n += 1
                    points += got
                    share = max(share, got / count)
        except (OSError, UnicodeDecodeError):
            continue
    return {"transients": n, "time_points": points, "largest_share": round(share, 4),
            "reached": reached}


_REACHED = re.compile(r"condition met: stop\s+after\s+(\d+)")


def _finish_ngspice(proc: subprocess.Popen, deck: Path, data):
    """Wait for ngspice; raise SimError on any error in its log, CountReached when a transient
    reached its count of time points. Returns the columns of the data file, or a list of them
    when `data` is a list (one file per run of the deck)."""
    out, _ = procs.communicate(proc, f"ngspice {deck}")
    log = deck.with_suffix(".log")
    log.write_text(out)
    reached = _REACHED.search(out)
    if reached:
        raise CountReached(f"ngspice on {deck.name}: a transient took more than its count of "
                           f"{int(reached.group(1)) - 1} time points (specification.toml, counts."
                           f"transient_points_per_step and _floor): not measured (log {log})")
    lines = [l for l in out.splitlines() if l.strip()]
    # The early stop of a delay deck ends the transient through doAnalyses, which then prints
    # "pause requested" or, when the stop lands inside a Newton iteration, "Too many iterations
    # without convergence" (seen on kit nand4_1; the data up to the stop is complete). Only a
    # doAnalyses line right after a stop is excused.
    errors = [l.strip() for k, l in enumerate(lines)
              if re.match(r"\s*(Error|.*[Ee]rror:|doAnalyses:|.*Timestep too small)", l)
              and not (k > 0 and "condition met: stop" in lines[k - 1]
                       and l.lstrip().startswith("doAnalyses:"))]
    files = data if isinstance(data, list) else [data]
    if proc.returncode != 0 or not all(d.is_file() for d in files) or errors:
        first = errors[0] if errors else f"exit {proc.returncode}, no data"
        raise SimError(f"ngspice failed on {deck}: {first} (log {log})")
    cols = [_read_wrdata(d) for d in files]
    return cols if isinstance(data, list) else cols[0]


# Set for a batch of grades (build.run_batch): every delay deck is kept, so identical decks of
# identical cells (a reference graded by its lab and in a test case) are simulated once.
_CACHE_ALL: contextvars.ContextVar[bool] = contextvars.ContextVar("zalabs_cache_all", default=False)


@contextlib.contextmanager
def cache_every_deck():
    token = _CACHE_ALL.set(True)
    try:
        yield
    finally:
        _CACHE_ALL.reset(token)


def _cache_dir() -> Path | None:
    """Where finished delay decks are kept (ZALABS_SIMCACHE; '' turns the cache off)."""
    env = os.environ.get("ZALABS_SIMCACHE")
    if env == "":
        return None
    return Path(env) if env else Path("build") / "simcache"


def _deck_key(deck: Path) -> str:
    """The deck, the netlist it includes, its .spiceinit and the kit it reads: same key, same
    numbers (ngspice is deterministic), so a reference cell measured in every grade of a lab
    is simulated once."""
    h = hashlib.sha256()
    h.update(bounded(deck.read_text()).encode())  # with its counts
    for f in (deck.parent / "dut.spice", deck.parent / ".spiceinit"):
        h.update(f.read_bytes() if f.is_file() else b"-")
    h.update(str(kit_path(NGSPICE_DIR)).encode() + tool("ngspice").encode())
    return h.hexdigest()


def _run_deck(deck: Path, data: list[Path], use_cache: bool) -> list:
    """Run a delay deck (or take its data files from the cache); the columns of each file.
    The deck is written with its counts first: a deck taken from the cache counts as run."""
    deck.write_text(bounded(deck.read_text()))
    cache = _cache_dir() if use_cache or _CACHE_ALL.get() else None
    key = _deck_key(deck) if cache is not None else ""
    hits = [cache / key / d.name for d in data] if cache is not None else []
    if hits and all(h.is_file() for h in hits):
        for h, d in zip(hits, data):
            shutil.copyfile(h, d)
        return [_read_wrdata(d) for d in data]
    cols = run_ngspice(deck, data)
    if cache is not None:
        tmp = Path(tempfile.mkdtemp(prefix="tmp_", dir=_mkdir(cache)))
        for d in data:
            shutil.copyfile(d, tmp / d.name)
        try:
            tmp.rename(cache / key)  # atomic: a reader sees all files or none
        except OSError:
            shutil.rmtree(tmp, ignore_errors=True)  # another process stored it first
    return cols


def _mkdir(p: Path) -> Path:
    p.mkdir(parents=True, exist_ok=True)
    return p


def run_ngspice(deck: Path, data):
    """One ngspice run in a simulator slot (procs.slot): its data file's columns."""
    with procs.slot():
        return _finish_ngspice(_launch_ngspice(deck), deck, data)


def _read_wrdata(path: Path) -> list[list[float]]:
    """Columns of a `wrdata` file written with wr_singlescale (time first)."""
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]  # header from wr_vecnames
    return [list(map(float, col)) for col in zip(*rows)]


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


def _deck_head(subckt: Path, corner: Corner, title: str) -> list[str]:
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.lib}",
        f".include {subckt.name}",
        f".temp {corner.temp:g}",
        f"VDD_SUPPLY vdd 0 {corner.vdd:g}",
    ]


def _copy_subckt(subckt: Path, run_dir: Path) -> Path:
    # Local copy keeps the .include free of spaces and odd characters in the caller's path.
    dst = run_dir / "dut.spice"
    shutil.copyfile(subckt, dst)
    return dst


def _interp(t: list[float], v: list[float], at: float) -> float:
    i = bisect.bisect_left(t, at)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (at - t0) / (t1 - t0) if t1 > t0 else v[i]


def _crossing(t: list[float], v: list[float], level: float, rising: bool, after: float) -> float | None:
    """First time after `after` at which v crosses `level` in the given direction (linear interp)."""
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = v[i - 1], v[i]
        if (a < level <= b) if rising else (a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    return None


def _port_map(ports: list[str], cell: str, inputs: list[str], outputs: list[str],
              power: str, ground: str) -> tuple[dict[str, str], list[str], list[str]]:
    """Subckt port -> role; returns (role map, missing pins, ports nobody named)."""
    role = {}
    for p in inputs:
        role[p] = "in"
    for p in outputs:
        role[p] = "out"
    role[power] = "vdd"
    role[ground] = "gnd"
    missing = [p for p in role if p not in ports]
    extra = [p for p in ports if p not in role]
    return role, missing, extra


def _instance(idx: str, cell: str, ports: list[str], node_of: dict[str, str]) -> str:
    return f"X{idx} " + " ".join(node_of[p] for p in ports) + f" {cell}"


# ---------------------------------------------------------------- functional check

@dataclass(frozen=True)
class Disagreement:
    step: int
    vector: dict[str, int]  # input values at this step
    output: str
    expected: str  # '0', '1', 'x' or 'z' from the Verilog model
    got: float  # settled volts
    got_level: str  # '0', '1' or 'X' (between 0.1 and 0.9 VDD)

    def __str__(self) -> str:
        vec = " ".join(f"{k}={v}" for k, v in self.vector.items())
        return (f"step {self.step} [{vec}]: {self.output} expected {self.expected}, "
                f"got {self.got:.3f} V ({self.got_level})")


@dataclass
class CornerResult:
    corner: str
    disagreements: list[Disagreement] = field(default_factory=list)
    error: str | None = None
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return self.error is None and not self.disagreements


@dataclass
class FunctionResult:
    cell: str
    vectors: list[dict[str, int]]
    expected: list[dict[str, str]]
    corners: dict[str, CornerResult]
    errors: list[str] = field(default_factory=list)  # pin-level faults (missing pins)
    extra_ports: list[str] = field(default_factory=list)  # extracted ports left unconnected

    @property
    def passed(self) -> bool:
        return not self.errors and all(c.passed for c in self.corners.values())

    def report(self) -> str:
        lines = [f"{self.cell}: {'PASS' if self.passed else 'FAIL'}"]
        lines += [f"  error: {e}" for e in self.errors]
        if self.extra_ports:
            lines.append(f"  note: extra ports left open: {', '.join(self.extra_ports)}")
        for c in self.corners.values():
            lines.append(f"  {c.corner}: {'pass' if c.passed else 'FAIL'}")
            if c.error:
                lines.append(f"    {c.error}")
            lines += [f"    {d}" for d in c.disagreements]
        return "\n".join(lines)


def transition_sequence(n: int) -> list[tuple[int, ...]]:
    """Input vectors visiting every vector and every single-input toggle in both directions.

    An Euler circuit of the n-cube with each edge taken both ways: n*2^n transitions,
    n*2^n + 1 vectors, starting and ending at all zeros.
    """
    if n == 0:
        return [()]
    # Hierholzer on the directed graph where v -> v ^ (1<<i) for every bit i.
    unused = {v: list(range(n - 1, -1, -1)) for v in range(1 << n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(v ^ (1 << unused[v].pop()))
        else:
            path.append(stack.pop())
    path.reverse()
    # bit i of the code is inputs[i]
    return [tuple((v >> i) & 1 for i in range(n)) for v in path]


def _verilog_bench(cell: str, inputs: list[str], outputs: list[str],
                   seq: list[tuple[int, ...]]) -> str:
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    body = []
    for k, vec in enumerate(seq):
        sets = " ".join(f"{p} = 1'b{b};" for p, b in zip(inputs, vec))
        fmt = " ".join("%b" for _ in outputs)
        body.append(f"    {sets} #10; $display(\"ZV {k} {fmt}\", {', '.join(outputs)});")
    return "\n".join([
        "`timescale 1ns/1ps",
        "module zalabs_tb;",
        f"  reg {', '.join(inputs)};" if inputs else "",
        f"  wire {', '.join(outputs)};",
        f"  {cell} dut ({conns});",
        "  initial begin",
        *body,
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def verilog_expected(verilog_model: Path, cell: str, inputs: list[str], outputs: list[str],
                     seq: list[tuple[int, ...]], run_dir: Path) -> list[dict[str, str]]:
    """Outputs of the Verilog model after each vector of seq, as '0'/'1'/'x'/'z'."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    run_dir = Path(run_dir).resolve()  # vvp runs inside run_dir: a relative path would break
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(_verilog_bench(cell, inputs, outputs, seq))
    exe = run_dir / "tb.vvp"
    comp = procs.run([iverilog, "-g2012", "-s", "zalabs_tb", "-o", str(exe),
                      str(Path(verilog_model).resolve()), str(tb)])
    if comp.returncode != 0:
        first = (comp.stderr or comp.stdout).strip().splitlines()
        raise SimError(f"iverilog failed on {verilog_model}: {first[0] if first else comp.returncode}")
    run = procs.run([vvp, "-n", str(exe)], cwd=run_dir)
    got: dict[int, dict[str, str]] = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if len(tok) == 2 + len(outputs) and tok[0] == "ZV":
            got[int(tok[1])] = {o: t.lower() for o, t in zip(outputs, tok[2:])}
    if len(got) != len(seq):
        raise SimError(f"vvp printed {len(got)} of {len(seq)} vectors for {cell} "
                       f"({run.stderr.strip()[:200]})")
    return [got[k] for k in range(len(seq))]


# Function bench timing: each vector is held PERIOD, edges take EDGE; settled values are
# sampled just before the next edge.
PERIOD = 2e-9
EDGE = 50e-12
FUNC_LOAD = 5e-15


def _function_deck(subckt: Path, cell: str, ports: list[str], role: dict[str, str],
                   inputs: list[str], outputs: list[str], seq: list[tuple[int, ...]],
                   corner: Corner, data: Path, load: float) -> str:
    # ngspice folds node names to lower case: number them by port position instead.
    node_of = {}
    for j, p in enumerate(ports):
        r = role.get(p)
        node_of[p] = {"vdd": "vdd", "gnd": "0"}.get(r, f"n_p{j}" if r else f"nc_p{j}")
    lines = _deck_head(subckt, corner, f"function {cell} {corner.name}")
    v = corner.vdd
    for i, p in enumerate(inputs):
        pts = [(0.0, seq[0][i] * v)]
        for k in range(1, len(seq)):
            if seq[k][i] != seq[k - 1][i]:
                t = k * PERIOD
                pts += [(t, seq[k - 1][i] * v), (t + EDGE, seq[k][i] * v)]
        pwl = " ".join(f"{t:.6g} {x:g}" for t, x in pts)
        lines.append(f"V_in{i} {node_of[p]} 0 PWL({pwl})")
    for j, p in enumerate(outputs):
        lines.append(f"C_out{j} {node_of[p]} 0 {load:g}")
    lines.append(_instance("DUT", cell, ports, node_of))
    lines += [
        f".options maxstep={PERIOD / 10:g}",
        ".control",
        "set wr_singlescale",
        # ngspice caps its step at tstep: tstep = maxstep. The levels are read where they have
        # settled, so the step only has to follow the edges (breakpoints at every PWL corner do):
        # PERIOD/10 against PERIOD/40 on za_and8_buf_1 at typ, 2049 vectors: the same level at
        # every sample, largest difference 8 mV (the threshold margin is 10 % of VDD), 4x faster.
        f"tran {PERIOD / 10:g} {len(seq) * PERIOD:g}",
        f"wrdata {data.name} " + " ".join(f"v({node_of[p]})" for p in outputs),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_function(subckt_spice: Path, cell: str, inputs: list[str], outputs: list[str],
                   verilog_model: Path, corners: list[str] | tuple[str, ...] = ("typ", "slow", "fast"),
                   *, power: str = "VDD", ground: str = "VSS", load: float = FUNC_LOAD,
                   work_dir: Path | None = None) -> FunctionResult:
    """Settled outputs of the extracted cell vs its Verilog model, one ngspice run per corner.

    The vector sequence holds every input vector and every single-input transition with the
    others held at every value (see transition_sequence). Each output carries `load`.
    Settled level >= 0.9 VDD is 1, <= 0.1 VDD is 0, anything between is X (a failure).
    """
    for t in ("ngspice", "iverilog", "vvp"):
        tool(t)  # one-line SetupError before any work
    subckt_spice = Path(subckt_spice)
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix=f"zalabs_func_{cell}_"))
    work.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(subckt_spice, cell)
    role, missing, extra = _port_map(ports, cell, inputs, outputs, power, ground)
    seq = transition_sequence(len(inputs))
    vectors = [dict(zip(inputs, vec)) for vec in seq]
    cnames = [_corner(c).name for c in corners]
    result = FunctionResult(cell, vectors, [], {}, extra_ports=extra)
    if missing:
        result.errors.append(f"pins {', '.join(missing)} are not ports of the extracted {cell} "
                             f"(ports: {' '.join(ports)})")
        for c in cnames:
            result.corners[c] = CornerResult(c, error="not simulated: missing pins")
        return result

    # Every corner's ngspice in parallel (one simulator slot each), the Verilog model meanwhile.
    def corner_run(c):
        cn = _corner(c)
        rd = work / cn.name
        _prepare_run_dir(rd)
        dut = _copy_subckt(subckt_spice, rd)
        deck, data = rd / "function.cir", rd / "function.data"
        data.unlink(missing_ok=True)
        deck.write_text(_function_deck(dut, cell, ports, role, inputs, outputs, seq, cn, data, load))
        t0 = time.monotonic()
        try:
            return cn, run_ngspice(deck, data), None, time.monotonic() - t0
        except SimError as e:
            return cn, None, str(e), time.monotonic() - t0

    with procs.Pool(max_workers=len(corners)) as pool:
        futs = [pool.submit(corner_run, c) for c in corners]
        result.expected = verilog_expected(Path(verilog_model), cell, inputs, outputs, seq, work / "verilog")
        runs = [f.result() for f in futs]

    for cn, cols, err, seconds in runs:
        name = cn.name
        cr = CornerResult(name, error=err)
        cr.seconds = seconds
        if cols is not None:
            t = cols[0]
            for k, vec in enumerate(vectors):
                at = (k + 1) * PERIOD - PERIOD / 50
                for j, o in enumerate(outputs):
                    volts = _interp(t, cols[1 + j], at)
                    lvl = "1" if volts >= HIGH * cn.vdd else "0" if volts <= LOW * cn.vdd else "X"
                    exp = result.expected[k][o]
                    if lvl != exp:
                        cr.disagreements.append(Disagreement(k, vec, o, exp, volts, lvl))
        result.corners[name] = cr
    return result


# ---------------------------------------------------------------- delay measurement

@dataclass(frozen=True)
class DelayRequest:
    pin: str  # switching input
    output: str
    input_rise: bool
    others: dict[str, int]  # every other input held at 0/1
    slew: float  # input 20-80 % time, s
    load: float  # F on `output`
    corner: str = "typ"
    also: tuple[str, ...] = ()  # inputs that switch with `pin`, same edge (e.g. A=B=0->1)
    # Expected output edge, if known: when every request of a deck has one, ngspice stops as
    # soon as all outputs have settled instead of running to the worst-case end time.
    out_rise: bool | None = None
    # The input edge: "ramp", linear with its 0-100 % time slew / 0.6 (the labs' benches, as
    # their task sheets state), or "driver", a gate's output edge stretched to the slew
    # (zalabs.edges: the Liberty's tables, as the kit's were made)
    edge: str = "ramp"

    def __post_init__(self):
        if self.edge not in EDGES:
            raise ValueError(f"unknown input edge {self.edge!r} (known: {', '.join(EDGES)})")

    @property
    def lead(self) -> float:
        """From the start of the input edge to its 50 % crossing, s."""
        if self.edge == "driver":
            return edges.driver(self.input_rise).lead(self.slew)
        return self.slew / 0.6 / 2

    @property
    def span(self) -> float:
        """From the start of the input edge to its end, s."""
        if self.edge == "driver":
            return edges.driver(self.input_rise).span(self.slew)
        return self.slew / 0.6

    def edge_points(self, a: float, b: float) -> list[tuple[float, float]]:
        """The switching input's edge from level a to b, starting at T_START."""
        if self.edge == "driver":
            return edges.driver(self.input_rise).at(T_START + self.lead, self.slew, a, b)
        return [(T_START, a), (T_START + self.span, b)]


EDGES = ("ramp", "driver")


@dataclass(frozen=True)
class DelayResult:
    request: DelayRequest
    delay: float | None  # input 50 % to output 50 %, s
    out_slew: float | None  # output 20-80 % time, s
    out_rise: bool | None
    error: str | None = None
    # Only with currents=True: charges over the event (from the edge to the end of the
    # transient, each source's pre-edge leakage current taken off), coulombs.
    q_in: float | None = None  # delivered by the switching input source(s), whole event
    # The switching input's capacitance as its driver sees it, F: the charge the input source
    # delivers from the start of its edge to its 50 % crossing, over half the swing (a driver's
    # delay is timed to that crossing; the charge over a whole driver-shaped edge would also
    # take in the Miller charge of its tail). liberty.PIN_CAP_SLEWS says which points the
    # Liberty's pin capacitance is the mean of.
    cin: float | None = None
    q_vdd: float | None = None  # delivered by the cell's VDD source
    q_vss: float | None = None  # taken by the cell's VSS source
    out_swing: float | None = None  # output end minus start, V
    out_rest: float | None = None  # what the output still had to go to its rail at the end, V
    # Supply charge per volt of output swing over the tail (output past 80 %, input edge done):
    # load plus the cell's own output-side capacitance; estimates the charge after the end.
    tail_cap: float | None = None

    @property
    def ok(self) -> bool:
        return self.error is None


T_START = 50e-12  # input edge start; the circuit sits at its DC operating point before
MAXSTEP = 10e-12  # 10 ps keeps delays within 0.1 % of a 1 ps step (Toolchain facts for IHP SG13G2)
BATCH = 16  # instances per ngspice run
SESSION = 8  # runs per ngspice deck (netlist parsed once)
STOP_MARGIN = 4  # end-time factor for runs that stop early by themselves
# With currents, the output must end this close to its rail (fraction of VDD); the deck stops
# at half of it. The supply charge still to come is estimated from the tail (tail_cap), so
# the stop can come early: settling 0.5 % more takes several output time constants.
SETTLE = 0.10


def _t_stop(r: DelayRequest, factor: float) -> float:
    # Generous guess from a 30 kOhm worst driver; output that has not finished is retried longer.
    return T_START + r.span + factor * max(1e-9, 30e3 * r.load)


def _pwl(r: DelayRequest, pin: str, vdd: float) -> list[float]:
    """The source of `pin` in request r as PWL points: the input edge if it switches, else
    flat. Every input gets a PWL, so a later run of the same deck can `alter` it."""
    if pin == r.pin or pin in r.also:
        a, b = (0.0, vdd) if r.input_rise else (vdd, 0.0)
        return [0.0, a] + [x for p in r.edge_points(a, b) for x in p]
    a = r.others[pin] * vdd
    return [0.0, a, T_START, a, T_START + r.span, a]


_IDLE = [0.0, 0.0, T_START, 0.0, 2 * T_START, 0.0]  # the inputs of a spare instance slot


def _padded(pts: list[float], n: int) -> list[float]:
    """PWL numbers (t, v pairs) lengthened to n pairs by holding the last level at 1 s, 2 s ...:
    `alter` keeps a source's vector length, so every source of a deck gets the same count. The
    added points lie past the end of every transient, so they are never breakpoints (points
    1 ps after an edge moved a delay by 0.5 %)."""
    pts = list(pts)
    k = 0
    while len(pts) < 2 * n:
        k += 1
        pts += [float(k), pts[-1]]
    return pts


def _pwl_text(pts: list[float]) -> str:
    return " ".join(f"{x:.6g}" for x in pts)


def _delay_deck(subckt: Path, cell: str, ports: list[str], supplies: dict[str, str],
                runs: list[list[DelayRequest]], corner: Corner, data: list[Path],
                t_stops: list[float], currents: bool = False) -> str:
    """One ngspice session: instance slots of the cell, then one transient per run, each
    run re-setting the slots' input sources and loads with `alter`. The netlist is parsed
    and expanded once (measured: ~0.1 s per instance, a third of a 16-instance deck).
    A run with fewer requests than slots holds the spare slots' inputs at 0."""
    lines = _deck_head(subckt, corner, f"delay {cell} {corner.name}")
    v = corner.vdd
    first = runs[0]
    n_slots = max(len(r) for r in runs)
    output = first[0].output
    if any(r.output != output for run in runs for r in run):
        raise SimError(f"{cell}: one delay session measures one output")
    named = {q for run in runs for r in run for q in (r.pin, *r.also, *r.others)}
    inputs = [p for p in ports if p in named]
    gnd = next(p for p, n in supplies.items() if n == "0")
    pwr = next(p for p, n in supplies.items() if n == "vdd")
    # one point count for every source of the deck (an edge has more points than a flat input)
    n_pts = max([len(_IDLE) // 2] + [len(_pwl(r, p, v)) // 2 for run in runs for r in run
                                     for p in inputs])
    node_of_slot = []
    for i in range(n_slots):
        # ngspice folds node names to lower case: number them by port position instead.
        node_of = {p: supplies.get(p, f"i{i}_p{j}") for j, p in enumerate(ports)}
        if currents:
            # Own 0 V / VDD sources per instance, so each instance's supply charge is its own.
            node_of[pwr], node_of[gnd] = f"i{i}_vdd", f"i{i}_vss"
            lines.append(f"V{i}_vdd i{i}_vdd 0 {v:g}")
            lines.append(f"V{i}_vss i{i}_vss 0 0")
        node_of_slot.append(node_of)
        r = first[i] if i < len(first) else None
        for p in inputs:
            pts = _padded(_pwl(r, p, v) if r else _IDLE, n_pts)
            lines.append(f"V{i}_{_src(ports, p)} {node_of[p]} 0 PWL({_pwl_text(pts)})")
        lines.append(f"C{i}_load {node_of[output]} 0 {(r.load if r else first[0].load):g}")
        lines.append(_instance(str(i), cell, ports, node_of))
    lines += [f".options maxstep={MAXSTEP:g} noopiter", ".control", "set wr_singlescale"]
    for n, (run, d, t_stop) in enumerate(zip(runs, data, t_stops)):
        if n:
            lines += ["destroy all", "delete all"]
            for i in range(n_slots):
                r = run[i] if i < len(run) else None
                for p in inputs:
                    pts = _padded(_pwl(r, p, v) if r else _IDLE, n_pts)
                    lines.append(f"alter @v{i}_{_src(ports, p)}[pwl] = [ {_pwl_text(pts)} ]")
                if r:
                    lines.append(f"alter c{i}_load = {r.load:g}")
        outs, stops = [], []
        for i, r in enumerate(run):
            node = node_of_slot[i][r.output]
            outs.append(f"v({node})")
            if r.out_rise is not None:
                # settled: within half the SETTLE margin of the final rail
                lvl = (1 - SETTLE / 2) * v if r.out_rise else SETTLE / 2 * v
                stops.append(f"when v({node}) {'>' if r.out_rise else '<'} {lvl:.6g}")
            if currents:
                outs += [f"i(v{i}_{_src(ports, q)})" for q in (r.pin, *r.also)]
                outs += [f"i(v{i}_vdd)", f"i(v{i}_vss)"]
        if len(stops) == len(run):
            # the when clauses are ANDed; the time clause keeps every input edge whole
            edge_end = max(r.span for r in run)
            lines.append(f"stop when time > {T_START + edge_end:.6g} " + " ".join(stops))
        lines += [f"tran {MAXSTEP:g} {t_stop:.6g}",  # ngspice also caps the step at tstep
                  f"wrdata {d.name} " + " ".join(outs)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _src(ports: list[str], pin: str) -> str:
    return f"in{ports.index(pin)}"


def _charge(t: list[float], i: list[float], start: float, end: float | None = None,
            base: float | None = None) -> float:
    """Integral of i from `start` to `end` (default: the end; trapezoids on the simulator's own
    time points), less the leakage `base` (default: the current at `start`) over the same time."""
    end = t[-1] if end is None else min(end, t[-1])
    base = _interp(t, i, start) if base is None else base
    q = 0.0
    for k in range(1, len(t)):
        if t[k] <= start:
            continue
        if t[k - 1] >= end:
            break
        t0, t1 = max(t[k - 1], start), min(t[k], end)
        if t1 <= t0:
            # two time points printed alike (a breakpoint and the step that lands on it): no
            # interval, not the end (stopping here once lost a flop's whole CLK->Q charge)
            continue
        i0 = _interp(t, i, t0) if t[k - 1] < start else i[k - 1]
        i1 = _interp(t, i, t1) if t[k] > end else i[k]
        q += (i0 + i1) * (t1 - t0) / 2
    return q - base * (end - start)


def _evaluate(r: DelayRequest, vdd: float, t: list[float], y: list[float],
              currents: list[list[float]] | None = None) -> DelayResult | None:
    """Delay/slew from one output waveform; None if the output has not finished switching.

    currents: [switching source(s)..., VDD source, VSS source] branch currents (ngspice sign:
    positive into the source's + node), when the charges are wanted.
    """
    y0 = _interp(t, y, T_START)
    if LOW * vdd < y0 < HIGH * vdd:
        return DelayResult(r, None, None, None, f"output {r.output} not settled before the edge "
                                                f"({y0:.3f} V)")
    rise = y0 <= LOW * vdd
    t_in = T_START + r.lead
    t50 = _crossing(t, y, 0.5 * vdd, rise, T_START)
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rise else (0.8 * vdd, 0.2 * vdd)
    t1 = _crossing(t, y, lo, rise, T_START)
    t2 = _crossing(t, y, hi, rise, t1 if t1 is not None else T_START)
    if t50 is None or t1 is None or t2 is None:
        return None
    if currents is None:
        return DelayResult(r, t50 - t_in, t2 - t1, rise)
    if abs(y[-1] - (vdd if rise else 0.0)) > SETTLE * vdd:
        return None
    *sw, ivdd, ivss = currents
    ramp_end = T_START + r.span
    # tail: from the later of the 80 % point and the edge's end; the supply that charges the
    # output is VDD for a rising output, VSS for a falling one (leakage taken off as before)
    tw = max(t2, ramp_end)
    sup, sign = (ivdd, -1.0) if rise else (ivss, 1.0)
    dv = abs(y[-1] - _interp(t, y, tw))
    tail_cap = None
    if tw < t[-1] and dv > 0.01 * vdd:
        tail_cap = sign * _charge(t, sup, tw, base=_interp(t, sup, T_START)) / dv
    return DelayResult(r, t50 - t_in, t2 - t1, rise,
                       q_in=-sum(_charge(t, c, T_START) for c in sw),
                       cin=-sum(_charge(t, c, T_START, t_in) for c in sw) / (vdd / 2)
                       * (1.0 if r.input_rise else -1.0),
                       q_vdd=-_charge(t, ivdd, T_START), q_vss=_charge(t, ivss, T_START),
                       out_swing=y[-1] - y0, out_rest=abs((vdd if rise else 0.0) - y[-1]),
                       tail_cap=tail_cap)


def _run_delay_session(subckt: Path, cell: str, ports: list[str], supplies: dict[str, str],
                       runs: list[list[DelayRequest]], corner: Corner, run_dir: Path,
                       tag: str, factor: float, currents: bool = False,
                       use_cache: bool = False) -> list[DelayResult | None]:
    # One folder per deck: the decks of one cell and corner run at once, each in its own.
    run_dir = run_dir / f"d{tag}"
    _prepare_run_dir(run_dir)
    subckt = _copy_subckt(subckt, run_dir)
    deck = run_dir / f"delay_{tag}.cir"
    data = [run_dir / f"delay_{tag}_r{n}.data" for n in range(len(runs))]
    for d in data:
        d.unlink(missing_ok=True)
    # A run that stops itself once every output has settled can be given a generous end:
    # an end too short costs a whole re-run (measured: 3 of 10 slow-corner AOI decks).
    t_stops = [max(_t_stop(r, factor * (STOP_MARGIN if all(q.out_rise is not None for q in run)
                                        else 1)) for r in run) for run in runs]
    deck.write_text(_delay_deck(subckt, cell, ports, supplies, runs, corner, data, t_stops,
                                currents))
    cols_of = _run_deck(deck, data, use_cache)
    out = []
    for run, cols in zip(runs, cols_of):
        c = 1
        for r in run:
            if currents:
                n = 1 + len(r.also) + 2
                out.append(_evaluate(r, corner.vdd, cols[0], cols[c], cols[c + 1:c + 1 + n]))
                c += 1 + n
            else:
                out.append(_evaluate(r, corner.vdd, cols[0], cols[c]))
                c += 1
    return out


@dataclass
class DelayJob:
    """One cell's requests for measure_many."""
    subckt: Path
    cell: str
    requests: list[DelayRequest]
    power: str = "VDD"
    ground: str = "VSS"
    open_ports: tuple[str, ...] = ()
    # Keep the finished decks (sim cache): for a reference cell measured in every grade.
    cache: bool = False


def _check_requests(job: DelayJob, ports: list[str]) -> None:
    for idx, r in enumerate(job.requests):
        inputs = [r.pin, *r.also, *r.others]
        _, missing, extra = _port_map(ports, job.cell, inputs, [r.output], job.power, job.ground)
        if missing:
            raise SimError(f"pins {missing} not ports of {job.cell} (ports: {' '.join(ports)})")
        if set(extra) - set(job.open_ports):
            raise SimError(f"ports {sorted(set(extra) - set(job.open_ports))} of {job.cell} are "
                           f"neither held, measured nor open_ports in request {idx}")
        if {r.pin, *r.also} & set(r.others):
            raise SimError(f"request {idx}: a switching pin is also held")


def measure_many(jobs_: list[DelayJob], *, jobs: int | None = None, work_dir: Path | None = None,
                 batch: int = BATCH, max_factor: float = 64.0,
                 currents: bool = False, session: int = SESSION) -> list[list[DelayResult]]:
    """measure_delays for several cells at once: every deck of every cell in one process pool,
    so the cores stay busy to the end. Results per job, in request order.

    Decks never mix cells or corners, and batches depend only on the job's own requests,
    so a cell's numbers do not change with the other cells measured beside it.
    """
    tool("ngspice")
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_delay_"))
    results: list[list[DelayResult | None]] = []
    dirs: dict[tuple[int, str], tuple[Path, Path]] = {}
    ports_of: list[list[str]] = []
    pending: dict[tuple[int, str], list[int]] = {}
    for j, job in enumerate(jobs_):
        ports = subckt_ports(Path(job.subckt), job.cell)
        _check_requests(job, ports)
        ports_of.append(ports)
        results.append([None] * len(job.requests))
        for idx, r in enumerate(job.requests):
            pending.setdefault((j, _corner(r.corner).name), []).append(idx)
    for (j, cname) in pending:
        rd = work / (f"{j}_{jobs_[j].cell}" if len(jobs_) > 1 else "") / cname
        _prepare_run_dir(rd)
        dirs[(j, cname)] = (rd, _copy_subckt(Path(jobs_[j].subckt), rd))

    factor = 1.0
    n_jobs = jobs or _cores()
    while pending:
        tasks = []
        batches_of: dict[tuple[int, str], list[list[int]]] = {}
        for key, idxs in pending.items():
            reqs = jobs_[key[0]].requests
            # A run lasts as long as its slowest instance: runs of one input slew and
            # neighbouring loads (measured: 22 % faster than ordering by expected end time),
            # rising and falling outputs apart (a series stack settles several times slower).
            idxs = sorted(idxs, key=lambda i: (reqs[i].output, reqs[i].out_rise is True,
                                               reqs[i].slew, reqs[i].load))
            batches_of[key] = []
            for b in range(0, len(idxs), batch):
                chunk = idxs[b:b + batch]
                # a batch measures one output (its load sits on it in every run)
                for out in sorted({reqs[i].output for i in chunk}):
                    batches_of[key].append([i for i in chunk if reqs[i].output == out])
        # Consecutive batches of one output and size share a deck (one parse), but never so
        # many that fewer decks than cores are left (a small job keeps its parallelism).
        # Sharing a deck does not change a number (tested), so results do not depend on it.
        per_deck = max(1, min(session, sum(map(len, batches_of.values())) // n_jobs))
        for key, batches in batches_of.items():
            reqs = jobs_[key[0]].requests
            group: list[list[int]] = []
            for bt in batches:
                if group and (len(group) == per_deck or len(bt) != len(group[0])
                              or reqs[bt[0]].output != reqs[group[0][0]].output):
                    tasks.append((key, group))
                    group = []
                group.append(bt)
            if group:
                tasks.append((key, group))

        def length(tk):
            reqs = jobs_[tk[0][0]].requests
            return sum(max(_t_stop(reqs[i], factor) for i in bt) for bt in tk[1])
        # longest sessions first so the pool finishes together
        tasks.sort(key=lambda tk: -length(tk))

        def run(task, tag):
            (j, cname), group = task
            job = jobs_[j]
            rd, dut = dirs[(j, cname)]
            supplies = {job.power: "vdd", job.ground: "0"}
            res = _run_delay_session(dut, job.cell, ports_of[j], supplies,
                                     [[job.requests[i] for i in bt] for bt in group],
                                     _corner(cname), rd, tag, factor, currents, job.cache)
            return ((j, cname), [i for bt in group for i in bt]), res

        with procs.Pool(max_workers=n_jobs) as pool:
            # the tag numbers decks within one run folder (one cell, one corner)
            seen: dict[tuple[int, str], int] = {}
            futs = []
            for tk in tasks:
                k = seen[tk[0]] = seen.get(tk[0], -1) + 1
                futs.append(pool.submit(run, tk, f"{int(factor)}_{k}"))
            done = [f.result() for f in futs]
        pending = {}
        for ((j, cname), idxs), res in done:
            reqs = jobs_[j].requests
            for i, dr in zip(idxs, res):
                if dr is None:
                    if factor * 4 > max_factor:
                        results[j][i] = DelayResult(reqs[i], None, None, None,
                                                    "output did not finish switching")
                    else:
                        pending.setdefault((j, cname), []).append(i)
                else:
                    results[j][i] = dr
        factor *= 4
    return results  # type: ignore[return-value]


def measure_delays(subckt_spice: Path, cell: str, requests: list[DelayRequest], *,
                   power: str = "VDD", ground: str = "VSS", jobs: int | None = None,
                   work_dir: Path | None = None, batch: int = BATCH,
                   max_factor: float = 64.0, open_ports: tuple[str, ...] = (),
                   currents: bool = False, session: int = SESSION, cache: bool = False) -> list[DelayResult]:
    """Measure many input->output transitions; results in request order.

    Requests are grouped by corner, sorted by input slew and load and packed `batch` per
    transient as independent instances (each with its own sources and load); `session`
    transients share one ngspice deck (the later ones `alter` the sources), and decks run
    `jobs` at a time (default: the cores this process may use). An output that has not
    finished switching at the end is retried with a 4x longer transient up to max_factor.
    open_ports: ports that may float (other outputs of a multi-output cell).
    currents: also return the charges of the input, VDD and VSS sources (own supplies per
    instance; the output must then settle within SETTLE of its rail).
    """
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix=f"zalabs_delay_{cell}_"))
    job = DelayJob(Path(subckt_spice), cell, list(requests), power, ground, tuple(open_ports), cache)
    return measure_many([job], jobs=jobs, work_dir=work, batch=batch, max_factor=max_factor,
                        currents=currents, session=session)[0]


def measure_delay(subckt_spice: Path, cell: str, pin: str, output: str, input_rise: bool,
                  others: dict[str, int], slew: float, load: float, corner: str = "typ",
                  **kw) -> DelayResult:
    """One transition: 50 % delay and 20-80 % output slew (see measure_delays)."""
    return measure_delays(subckt_spice, cell,
                          [DelayRequest(pin, output, input_rise, dict(others), slew, load, corner)],
                          **kw)[0]


# ---------------------------------------------------------------- static (leakage) power

LEAK_SLOTS = 4  # instances per leakage deck; further states re-use them with `alter`


def _leakage_deck(subckt: Path, cell: str, ports: list[str], power: str, ground: str,
                  inputs: list[str], states: list[dict[str, int]], corner: Corner) -> tuple[str, list[list[str]]]:
    """One operating point per round of LEAK_SLOTS states: the netlist is parsed once (a
    256-state deck of 256 instances spent 23 of its 34 s expanding the netlist)."""
    lines = _deck_head(subckt, corner, f"leakage {cell} {corner.name}")
    v = corner.vdd
    slots = min(LEAK_SLOTS, len(states))
    for i in range(slots):
        node_of = {p: f"i{i}_p{j}" for j, p in enumerate(ports)}
        node_of[ground] = "0"
        lines.append(f"V{i}_vdd {node_of[power]} 0 {v:g}")
        for k, p in enumerate(inputs):
            lines.append(f"V{i}_in{k} {node_of[p]} 0 {states[i][p] * v:g}")
        lines.append(_instance(str(i), cell, ports, node_of))
    lines += [".options noopiter", ".control"]
    sources = []  # per state: the sources whose current it draws, as printed
    for n in range(0, len(states), slots):
        rnd = states[n:n + slots]
        if n:
            lines += ["destroy all"]
            lines += [f"alter v{i}_in{k} = {st[p] * v:g}" for i, st in enumerate(rnd)
                      for k, p in enumerate(inputs)]
        lines.append("op")
        for i, st in enumerate(rnd):
            # a high input delivers gate leakage: count it
            src = [f"v{i}_vdd"] + [f"v{i}_in{k}" for k, p in enumerate(inputs) if st[p]]
            lines.append(f"echo state {n + i}")
            lines.append(f"print {' '.join(f'i({s})' for s in src)}")
            sources.append(src)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), sources


def measure_leakage(subckt_spice: Path, cell: str, inputs: list[str], states: list[dict[str, int]],
                    corner: str = "typ", *, power: str = "VDD", ground: str = "VSS",
                    work_dir: Path | None = None) -> list[float]:
    """Static power (W) drawn from VDD and the high inputs for each input state, one DC run."""
    tool("ngspice")
    cn = _corner(corner)
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix=f"zalabs_leak_{cell}_"))
    rd = work / cn.name
    _prepare_run_dir(rd)
    dut = _copy_subckt(Path(subckt_spice), rd)
    ports = subckt_ports(dut, cell)
    _, missing, _ = _port_map(ports, cell, inputs, [], power, ground)
    if missing:
        raise SimError(f"pins {missing} not ports of {cell} (ports: {' '.join(ports)})")
    text, sources = _leakage_deck(dut, cell, ports, power, ground, inputs, states, cn)
    deck = rd / "leakage.cir"
    deck.write_text(text)
    # stderr apart: its notes (gmin stepping) would land inside the printed numbers
    with procs.slot():
        proc = procs.popen([tool("ngspice"), "-b", deck.name], cwd=deck.parent,
                           env=_ngspice_env(), stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True)
        out, err = procs.communicate(proc, f"ngspice {deck}")
    deck.with_suffix(".log").write_text(out + "\n" + err)
    bad = [l.strip() for l in (out + "\n" + err).splitlines()
           if re.match(r"\s*(Error|.*[Ee]rror:|doAnalyses:)", l)]
    if bad:
        raise SimError(f"ngspice failed on {deck}: {bad[0]} (log {deck.with_suffix('.log')})")
    got: dict[int, dict[str, float]] = {}
    state = None
    for line in out.splitlines():
        m = re.match(r"state (\d+)$", line.strip())
        if m:
            state = int(m.group(1))
            continue
        m = re.match(r"i\((\S+)\)\s*=\s*(\S+)", line.strip())
        if m and state is not None:
            got.setdefault(state, {})[m.group(1)] = float(m.group(2))
    if proc.returncode != 0 or any(s not in got.get(n, {}) for n, src in enumerate(sources)
                                   for s in src):
        raise SimError(f"ngspice gave no operating point for {deck} (log {deck.with_suffix('.log')})")
    # each source delivers -V*i (ngspice: positive current flows into the + node)
    return [-cn.vdd * sum(got[n][s] for s in src) for n, src in enumerate(sources)]
