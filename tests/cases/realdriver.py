"""Real-driver bench: our Liberty, made with driver-shaped input edges, must predict our cells
driven by real gates. It shares with the characterisation harness only the extracted netlists,
the kit's models, the Liberty parser and its lookup, the specification and zalabs.procs.

Independent of the harness (zalabs.sim, seqchar, liberty.characterise): its own decks,
crossings and slews. The driver is ours za_inv_1 or the kit's sg13g2_inv_1 (extracted from a
scratch copy of the kit's GDS), with an extra load on its output that sets the slew arriving.
Every edge the Liberty is asked about comes from a real gate: the driver is itself driven by a
pre-driver of its own kind (za_inv_1 before ours, the kit's inv_1 before the kit's) loaded by
PRE_LOAD besides the driver's input, and only the pre-driver sees the ideal linear source (the
Liberty does not claim to model a linear input edge).

One deck per corner, driver and kind (combinational or flop) holds every case as an independent
chain from one shared ideal source: source edge -> pre-driver (+ PRE_LOAD) -> driver inverter
(+ extra load) -> the cell's input (side inputs tied to a sensitising level) -> the cell's output
(+ load). A combinational chain sees the input fall then rise; a flop sees three rising CLK
edges (Q to 0, Q rises, Q falls) with D moved well before each. Units: seconds, farads, volts
(the Liberty's own units are read from its header).

The driver's own edge is measured too when the driver is ours (za_inv_1 is in our Liberty, the
kit's inv_1 is not): from the pre-driver's output (its input, measured) to the driven input.
Its za_inv_1 A->Y arc looked up at that slew and at the load the driver sees, its extra
capacitor + the driven pin's Liberty capacitance (rise_/fall_capacitance by the driven input's
edge, else capacitance), must give the simulated driver (compare_driver). A combinational chain
gives the driver's fall (window 0) and rise (window 1); a flop chain its rise (CLK rises,
window 2) and fall (window 3).

Beside the chains, bare references per extra load: the same pre-driver and driver into plain
capacitors, the extra load + BARE_CAPS. The plain capacitance C_eq that gives the driver the
50 % delay the real pin gives it (interpolated between the references that bracket it) is the
pin's capacitance as a driver sees it, Miller charge included; the Liberty's rise_/fall_
capacitance must lie within tolerances.pin_cap of it (compare_pin_cap). It is judged only at the
extra loads of PIN_CAP_DRIVE_LOADS, where the pin is a large part of the driver's load: behind
5 fF (plus the driver's own output) a pin error of the tolerance (10 %) moves the driver's delay
by 1.2-2.2 %, behind 40 fF by 0.5-0.8 % and behind 200 fF by 0.14-0.24 % (PinCapRow.shift), where
the bench's crossing accuracy (0.1-0.3 % of a delay) would be a large part of the budget. The
others are computed and shown (pin_cap_rows_text), not judged. The bare references also give
the table's own error at the extra load alone (DriverRow.bare_ratio), a diagnostic.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zalabs import procs, spec
from zalabs.extract import extract
from zalabs.liberty import kit_cell_gds, read_liberty, table
from zalabs.sim import point_count
from zalabs.tech import NGSPICE_DIR, kit_path, tool

NS, FF = 1e-9, 1e-15
KIT_DRIVER = "sg13g2_inv_1"
DRIVERS = {"ours": "za_inv_1", "kit": KIT_DRIVER}
SOURCE_EDGE = 0.1 * NS     # the ideal source's 0-100 % edge into the pre-driver
STEP = 5e-12               # transient step cap: delays and slews within 0.3 % of a 1 ps step
WINDOW = 6 * NS            # from one source edge to the next: the slowest chain settles well inside
START = 0.2 * NS           # first source edge
SETTLED = 0.05             # a node is settled within 5 % of VDD of its rail
VECTORS_PER_FILE = 16      # wrdata lines kept short
PRE_LOAD = 6 * FF          # the pre-driver's own capacitor besides the driver's input (about two
                           # pins more): the driver sees 0.036-0.071 ns, a real gate's edge
# the bare references' capacitors over the extra load: they bracket every pin (2.5-5.3 fF)
# and lie close enough (2 fF) to interpolate between (equivalent_cap; checked in the tests)
BARE_CAPS = (0.0, 2 * FF, 4 * FF, 6 * FF, 8 * FF)


class BenchError(RuntimeError):
    """The bench could not measure (a netlist, a deck, an output that never switched)."""


class LibertyError(RuntimeError):
    """The Liberty under test is missing, unreadable or lacks the arc, table or pin
    capacitance looked up."""


@dataclass(frozen=True)
class Arc:
    """One input -> output arc as the bench drives it: the side inputs tied to `held`."""
    cell: str
    pin: str
    output: str
    held: tuple[tuple[str, int], ...] = ()
    inverting: bool = True   # the output moves against the input (a flop: Q follows D)
    flop_data: str | None = None  # a flop's D pin: the arc is CLK rising -> Q

    @property
    def name(self) -> str:
        return f"{self.cell} {self.pin}->{self.output}"


@dataclass(frozen=True)
class Case:
    arc: Arc
    driver: str     # key of DRIVERS
    drive_load: float  # extra capacitance on the driver's output (sets the arriving slew)
    load: float        # on the cell's output


@dataclass(frozen=True)
class Edge:
    """One measured output edge of a case at a corner."""
    case: Case
    corner: str
    out_rise: bool
    slew_in: float      # 20-80 % (Liberty thresholds) at the cell's input
    delay: float        # input 50 % -> output 50 %
    transition: float   # 20-80 % at the output
    thresholds: "Thresholds"  # the Liberty thresholds it was measured at


@dataclass(frozen=True)
class DriverEdge:
    """One measured edge of the driver (ours) of a case at a corner."""
    case: Case
    corner: str
    out_rise: bool      # the driver's output, the driven input, rises
    slew_in: float      # 20-80 % at the driver's input (the pre-driver's output)
    delay: float        # driver input 50 % -> driver output 50 %
    transition: float   # 20-80 % at the driver's output (the driven input)
    thresholds: "Thresholds"
    refs: tuple[tuple[float, float, float], ...]  # the bare references of the same edge:
    # (capacitor over the extra load, delay, transition), by BARE_CAPS


def cubic_root(x: list[float], y: list[float], near: range, level: float, i: int) -> float:
    """Where the cubic through the points `near` reaches `level` between x[i - 1] and x[i]:
    the cubic meets y at both of them, which bracket the level, so it is bisected there."""
    def cubic(u: float) -> float:
        total = 0.0
        for j in near:
            w = y[j]
            for m in near:
                if m != j:
                    w *= (u - x[m]) / (x[j] - x[m])
            total += w
        return total
    lo, hi, f_lo = x[i - 1], x[i], y[i - 1] - level
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        f_mid = cubic(mid) - level
        if (f_mid < 0) == (f_lo < 0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def equivalent_cap(refs: tuple[tuple[float, float, float], ...], value: float, k: int,
                   what: str) -> float:
    """The plain capacitance over the extra load (F) at which the bare references' quantity k
    (1 delay, 2 transition) equals `value`: between the two references that bracket it, on the
    cubic through the four nearest (a light driver's delay bends down with its load: a straight
    line between references 4 fF apart misplaces the one between them by up to 0.07 fF, the
    cubic by 0.005 fF). Raises BenchError when the references do not grow with the capacitor or
    do not bracket the value."""
    caps = [r[0] for r in refs]
    vals = [r[k] for r in refs]
    if not all(b > a for a, b in zip(vals, vals[1:])):
        raise BenchError(f"{what}: the bare references {[f'{v / NS:.4f}' for v in vals]} ns do "
                         f"not grow with the capacitor {[f'{c / FF:g}' for c in caps]} fF")
    for i in range(1, len(caps)):
        if vals[i - 1] <= value <= vals[i]:
            near = range(max(0, min(i - 2, len(caps) - 4)), min(len(caps), max(i + 2, 4)))
            return cubic_root(caps, vals, near, value, i)
    raise BenchError(f"{what}: {value / NS:.4f} ns lies outside the bare references "
                     f"{vals[0] / NS:.4f}..{vals[-1] / NS:.4f} ns (extra + {caps[0] / FF:g}.."
                     f"{caps[-1] / FF:g} fF): the plain capacitor it equals is not bracketed")


class _Verdict:
    """lib against sim within tolerance (the fields of the comparison that uses it)."""
    lib: float
    sim: float
    tolerance: float

    @property
    def ratio(self) -> float:
        return self.lib / self.sim

    @property
    def error(self) -> float:
        return abs(self.lib - self.sim) / abs(self.sim)

    @property
    def passed(self) -> bool:
        return self.error <= self.tolerance


@dataclass
class Row(_Verdict):
    """One comparison: Liberty lookup vs simulation of one quantity of one edge."""
    edge: Edge | DriverEdge
    quantity: str       # cell_rise, cell_fall, rise_transition, fall_transition
    lib: float          # s
    sim: float          # s
    tolerance: float


@dataclass
class DriverRow(Row):
    """A driver comparison: also the pin capacitance looked up and what it adds."""
    cap_attr: str = ""     # the driven pin's attribute read (rise_capacitance, ...)
    pin_cap: float = 0.0   # F
    without_pin: float = 0.0  # s: the same lookup at the extra capacitor alone
    bare_sim: float = 0.0     # s: the bare reference (extra capacitor alone) simulated
    sim_cap: float = 0.0      # F: the plain capacitor over the extra load that gives the
    # simulated driver the value the pin gives it (from the bare references alone)

    @property
    def pin_part(self) -> float:
        """The share of the looked-up value the pin capacitance makes (how strongly this row
        tests it)."""
        return (self.lib - self.without_pin) / self.lib

    @property
    def bare_ratio(self) -> float:
        """lib/sim of the bare driver: the table's own error at this point, without any pin."""
        return self.without_pin / self.bare_sim

    @property
    def pin_step(self) -> float:
        """What the pin adds in the simulation over what it adds in the lookup (1: the pin
        capacitance is what the table needs)."""
        return (self.sim - self.bare_sim) / (self.lib - self.without_pin)


@dataclass
class PinCapRow(_Verdict):
    """One pin-capacitance comparison: the Liberty's rise_/fall_capacitance of a driven pin vs
    the plain capacitance that gives our driver the same 50 % delay (C_eq)."""
    edge: DriverEdge
    cap_attr: str        # the attribute read (rise_capacitance, fall_capacitance, capacitance)
    lib: float           # F
    sim: float           # F: C_eq
    tolerance: float
    judged: bool         # at an extra load of PIN_CAP_DRIVE_LOADS
    shift: float         # how far a tolerance-sized pin error moves the simulated delay


# ---------------------------------------------------------------- the cases

NAND2_A = Arc("za_nand2_1", "A", "Y", (("B", 1),))
INV_A = Arc("za_inv_1", "A", "Y")
NOR2_A = Arc("za_nor2_1", "A", "Y", (("B", 0),))
A21OI_A1 = Arc("za_a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0)))
# B1 has three sensitising states; the default arc is the worst of them point by point, and
# A1=1 A2=0 (one parallel pull-up on) is that worst (tests hold the Liberty to it).
A21OI_B1 = Arc("za_a21oi_1", "B1", "Y", (("A1", 1), ("A2", 0)))
AND2_A = Arc("za_and2_1", "A", "X", (("B", 1),), inverting=False)
DFF_CLK = Arc("za_dff_1", "CLK", "Q", inverting=False, flop_data="D")

ARCS = [INV_A, NAND2_A, NOR2_A, A21OI_A1, A21OI_B1, AND2_A, DFF_CLK]
OUR_DRIVER = "ours"
DRIVER_ARC = Arc(DRIVERS[OUR_DRIVER], "A", "Y")  # the driver's own arc, looked up in our Liberty
# light, medium, heavy: 0.04-0.09, 0.14-0.31 and 0.6-1.3 ns arrive (20-80 %, typ and slow);
# the driver itself sees 0.036-0.071 ns from its pre-driver
DRIVE_LOADS = [5 * FF, 40 * FF, 200 * FF]
LOADS = [5 * FF, 23.4 * FF, 60 * FF]
CORNERS = ["typ", "slow"]
# the extra loads at which the pin capacitance is judged (the module's docstring says why)
PIN_CAP_DRIVE_LOADS = DRIVE_LOADS[:1]


def cases(arcs=ARCS, drivers=tuple(DRIVERS), drive_loads=DRIVE_LOADS, loads=LOADS) -> list[Case]:
    return [Case(a, d, dl, ld) for a in arcs for d in drivers for dl in drive_loads for ld in loads]


def cells_needed(cases_: list[Case]) -> list[str]:
    names = {c.arc.cell for c in cases_} | {DRIVERS[c.driver] for c in cases_}
    return sorted(names)


# ---------------------------------------------------------------- netlists

def netlists(cells: list[str], gds_of: dict[str, Path], work: Path) -> dict[str, Path]:
    """Extracted netlists: ours from build/gds, a kit cell (the kit's inv_1) through a scratch
    copy of the kit's GDS in `work`, as liberty.kit_compare does."""
    out = {}
    for c in cells:
        if c.startswith("sg13g2_"):
            gds = kit_cell_gds(c, Path(work) / "kit_gds" / f"{c}.gds")
        else:
            gds = gds_of.get(c)
            if gds is None or not Path(gds).is_file():
                raise BenchError(f"no GDS for {c} ({gds}): build the cells first")
        out[c] = extract(Path(gds), c, Path(work) / "extract" / c)
    return out


def ports_of(netlist: Path, cell: str) -> list[str]:
    """The port order of `.subckt cell ...` (continuation lines included)."""
    lines = Path(netlist).read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for cont in lines[k + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            return [p for p in ports if "=" not in p]
    raise BenchError(f"{netlist} has no .subckt {cell}")


# ---------------------------------------------------------------- decks

def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _instance(name: str, cell: str, ports: list[str], nodes: dict[str, str]) -> str:
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise BenchError(f"{cell}: ports {missing} not connected by the bench (ports {ports})")
    return f"X{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


@dataclass
class Deck:
    corner: str
    kind: str              # 'comb' or 'flop'
    driver: str
    cases: list[Case]
    edges: list[float]     # source edge start times; window k = [edges[k], edges[k+1])
    t_stop: float
    text: str = ""
    # (driver input, cell input, cell output) nodes per case
    nodes: list[tuple[str, str, str]] = field(default_factory=list)
    # our bare references' (driver input, driver output) nodes by (extra load, capacitor over it)
    bare: dict[tuple[float, float], tuple[str, str]] = field(default_factory=dict)


def _rails(ports: list[str]) -> dict[str, str]:
    if "VDD" not in ports or "VSS" not in ports:
        raise BenchError(f"ports {ports} lack VDD/VSS")
    return {"VDD": "vdd", "VSS": "0"}


def build_deck(corner: str, kind: str, driver: str, cases_: list[Case],
               nets: dict[str, Path]) -> Deck:
    c = spec.corners()[corner]
    vdd = float(c["vdd"])
    n_edges = 2 if kind == "comb" else 5
    edges = [START + k * WINDOW for k in range(n_edges)]
    t_stop = edges[-1] + WINDOW
    d = Deck(corner, kind, driver, cases_, edges, t_stop)
    # comb: source falls then rises (through pre-driver and driver, the driven input falls,
    # then rises). flop: the source starts low (CLK low) and toggles five times: CLK rises at
    # edges 0, 2 and 4.
    lvl = [vdd, 0.0] if kind == "comb" else [0.0, vdd]
    pts = [(0.0, lvl[0])]
    for k, t in enumerate(edges):
        pts += [(t, lvl[k % 2]), (t + SOURCE_EDGE, lvl[(k + 1) % 2])]
    lines = [f"* real-driver bench: {kind}, driver {driver}, corner {corner}",
             f".lib cornerMOSlv.lib {c['process']}"]
    lines += [f".include {n}.spice" for n in sorted({DRIVERS[driver]} | {x.arc.cell for x in cases_})]
    lines += [f".temp {float(c['temp']):g}", f"VDD vdd 0 {vdd:g}", f"VSRC src 0 {_pwl(pts)}"]
    if kind == "flop":
        # D: 0 for the first capture, 1 for the second, 0 for the third; it moves in the
        # middle of the clock-low windows, half a window before the next rising CLK edge
        half = WINDOW / 2
        dpts = [(0.0, 0.0), (edges[1] + half, 0.0), (edges[1] + half + SOURCE_EDGE, vdd),
                (edges[3] + half, vdd), (edges[3] + half + SOURCE_EDGE, 0.0)]
        lines.append(f"VDATA dat 0 {_pwl(dpts)}")
    dports = ports_of(nets[DRIVERS[driver]], DRIVERS[driver])

    def driven(name: str, g: str, y: str) -> None:
        """Pre-driver (src -> g, + PRE_LOAD) and driver (g -> y), both of the deck's kind."""
        lines.append(_instance(f"p{name}", DRIVERS[driver], dports,
                               {**_rails(dports), "A": "src", "Y": g}))
        lines.append(f"Cp{name} {g} 0 {PRE_LOAD:.6g}")
        lines.append(_instance(f"d{name}", DRIVERS[driver], dports,
                               {**_rails(dports), "A": g, "Y": y}))
    for k, case in enumerate(cases_):
        arc = case.arc
        g, a, o = f"g{k}", f"a{k}", f"o{k}"
        driven(str(k), g, a)
        lines.append(f"Cd{k} {a} 0 {case.drive_load:.6g}")
        cports = ports_of(nets[arc.cell], arc.cell)
        nodes = {**_rails(cports), arc.pin: a, arc.output: o}
        for p, v in arc.held:
            nodes[p] = "vdd" if v else "0"
        if arc.flop_data:
            nodes[arc.flop_data] = "dat"
        lines.append(_instance(f"c{k}", arc.cell, cports, nodes))
        lines.append(f"Cl{k} {o} 0 {case.load:.6g}")
        d.nodes.append((g, a, o))
    if driver == OUR_DRIVER:
        for j, (dl, plus) in enumerate((dl, plus) for dl in sorted({x.drive_load for x in cases_})
                                       for plus in BARE_CAPS):
            driven(f"b{j}", f"gb{j}", f"b{j}")
            lines.append(f"Cb{j} b{j} 0 {dl + plus:.6g}")
            d.bare[dl, plus] = (f"gb{j}", f"b{j}")
    # the driver's input is measured only where the driver is ours (in our Liberty)
    vecs = ([f"v({n})" for pair in d.bare.values() for n in pair]
            + [f"v({n})" for g, a, o in d.nodes for n in ((g, a, o) if driver == OUR_DRIVER
                                                          else (a, o))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              # bounded by its count of time points (specification.toml, [counts]); ngspice
              # stops at the point after the count
              f"stop after {point_count(t_stop, STEP) + 1}",
              f"tran {STEP:.6g} {t_stop:.6g}"]
    for f in range(0, len(vecs), VECTORS_PER_FILE):
        lines.append(f"wrdata data{f // VECTORS_PER_FILE}.txt " + " ".join(vecs[f:f + VECTORS_PER_FILE]))
    lines += ["quit", ".endc", ".end", ""]
    d.text = "\n".join(lines)
    return d


def _read_columns(path: Path) -> dict[str, list[float]]:
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    head, body = rows[0], rows[1:]
    cols = [list(map(float, c)) for c in zip(*body)]
    return dict(zip(head, cols))


def run_deck(deck: Deck, run_dir: Path, nets: dict[str, Path]) -> dict[str, list[float]]:
    """Run one deck in its own folder (one ngspice thread); its vectors by name ('time', 'v(a0)'...)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kit_path(f"{NGSPICE_DIR}/.spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    for cell in {DRIVERS[deck.driver]} | {c.arc.cell for c in deck.cases}:
        shutil.copyfile(nets[cell], run_dir / f"{cell}.spice")
    cir = run_dir / "bench.cir"
    cir.write_text(deck.text)
    env = dict(os.environ, PDK="ihp-sg13g2")  # the .spiceinit paths use $PDK
    with procs.slot():
        proc = procs.popen([tool("ngspice"), "-b", cir.name], cwd=run_dir, env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out, _ = procs.communicate(proc, f"ngspice {cir}")
    log = run_dir / "bench.log"
    log.write_text(out)
    if re.search(r"condition met: stop\s+after", out):
        raise BenchError(f"{cir}: the transient reached its count of time points "
                         f"(specification.toml [counts]): not measured (log {log})")
    errors = [l.strip() for l in out.splitlines()
              if re.match(r"\s*(Error|.*[Ee]rror:|doAnalyses:|.*Timestep too small)", l)]
    files = sorted(run_dir.glob("data*.txt"))
    if proc.returncode != 0 or errors or not files:
        raise BenchError(f"ngspice failed on {cir}: "
                         f"{errors[0] if errors else f'exit {proc.returncode}'} (log {log})")
    cols: dict[str, list[float]] = {}
    for f in files:
        cols.update(_read_columns(f))
    return cols


# ---------------------------------------------------------------- measurement

@dataclass(frozen=True)
class Thresholds:
    """The Liberty's measurement thresholds (fractions of VDD) and its slew derate."""
    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float

    def text(self) -> str:
        return (f"delay in {self.delay_in_rise:.0%}/{self.delay_in_fall:.0%} out "
                f"{self.delay_out_rise:.0%}/{self.delay_out_fall:.0%}, slew rise "
                f"{self.slew_lo_rise:.0%}-{self.slew_hi_rise:.0%} fall "
                f"{self.slew_lo_fall:.0%}-{self.slew_hi_fall:.0%}, derate {self.derate:g}")


def thresholds(lib) -> Thresholds:
    def pct(name):
        if name not in lib.attrs:
            raise LibertyError(f"library {lib.args} has no {name}")
        return float(lib.attrs[name]) / 100
    return Thresholds(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                      pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                      pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                      pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                      float(lib.attrs.get("slew_derate_from_library", 1)))


def crossing(t: list[float], v: list[float], level: float, rising: bool,
             t0: float, t1: float) -> float | None:
    """First time in [t0, t1) at which v crosses `level` in the given direction. Between the
    two points that bracket it the waveform is the cubic through their four nearest points
    (a straight line between 5 ps points misses a 30 ps edge's 20-80 % time by up to 1 %;
    the cubic by 0.3 %, both against a 1 ps step)."""
    for i in range(1, len(t)):
        if t[i] <= t0:
            continue
        if t[i - 1] >= t1:
            break
        a, b = v[i - 1], v[i]
        if not ((a < level <= b) if rising else (a > level >= b)):
            continue
        tc = cubic_root(t, v, range(max(0, i - 2), min(len(t), i + 2)), level, i)
        if t0 <= tc < t1:
            return tc
    return None


def _at(t: list[float], v: list[float], at: float) -> float:
    for i in range(1, len(t)):
        if t[i] >= at:
            return v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def _settled(t, v, at, high: bool, vdd: float) -> bool:
    x = _at(t, v, at)
    return x >= (1 - SETTLED) * vdd if high else x <= SETTLED * vdd


def _slew(t, v, rising: bool, th: Thresholds, vdd: float, t0: float, t1: float, what: str) -> float:
    lo, hi = (th.slew_lo_rise, th.slew_hi_rise) if rising else (th.slew_lo_fall, th.slew_hi_fall)
    first, last = (lo, hi) if rising else (hi, lo)
    ta = crossing(t, v, first * vdd, rising, t0, t1)
    tb = crossing(t, v, last * vdd, rising, t0, t1) if ta is not None else None
    if ta is None or tb is None:
        raise BenchError(f"{what} never {'rose' if rising else 'fell'} through "
                         f"{first:.0%}-{last:.0%} of VDD in {t0 / NS:.2f}..{t1 / NS:.2f} ns")
    return (tb - ta) / th.derate


def _edge(t, va, vo, a: str, o: str, in_rise: bool, out_rise: bool, th: Thresholds, vdd: float,
          t0: float, t1: float, what: str) -> tuple[float, float, float]:
    """(input slew, input 50 % -> output 50 % delay, output slew) of one edge in [t0, t1)."""
    pin_in = th.delay_in_rise if in_rise else th.delay_in_fall
    pin_out = th.delay_out_rise if out_rise else th.delay_out_fall
    ti = crossing(t, va, pin_in * vdd, in_rise, t0, t1)
    if ti is None:
        raise BenchError(f"{what}: input {a} never {'rose' if in_rise else 'fell'} "
                         f"through {pin_in:.0%} of VDD in {t0 / NS:.2f}..{t1 / NS:.2f} ns")
    to = crossing(t, vo, pin_out * vdd, out_rise, t0, t1)
    if to is None:
        raise BenchError(f"{what}: output {o} never switched: it did not "
                         f"{'rise' if out_rise else 'fall'} through {pin_out:.0%} of VDD "
                         f"in {t0 / NS:.2f}..{t1 / NS:.2f} ns "
                         f"({_at(t, vo, t0):.3f} V at its start, {_at(t, vo, t1):.3f} V at its end)")
    for node, v, rise, name in ((a, va, in_rise, "input"), (o, vo, out_rise, "output")):
        if not _settled(t, v, t0, not rise, vdd):
            raise BenchError(f"{what}: {name} {node} not settled "
                             f"{'low' if rise else 'high'} before its edge at {t0 / NS:.2f} ns "
                             f"({_at(t, v, t0):.3f} V)")
    s_in = _slew(t, va, in_rise, th, vdd, t0, t1, f"{what}: input {a}")
    s_out = _slew(t, vo, out_rise, th, vdd, t0, t1, f"{what}: output {o}")
    for node, v, rise, name in ((a, va, in_rise, "input"), (o, vo, out_rise, "output")):
        if not _settled(t, v, t1, rise, vdd):
            raise BenchError(f"{what}: {name} {node} did not settle "
                             f"{'high' if rise else 'low'} by {t1 / NS:.2f} ns "
                             f"({_at(t, v, t1):.3f} V): the window is too short")
    return s_in, to - ti, s_out


def measure(deck: Deck, cols: dict[str, list[float]], th: Thresholds
            ) -> tuple[list[Edge], list[DriverEdge]]:
    """The measured edges of every case of a run deck, and of its driver when it is ours.
    Raises BenchError when a node did not settle before its edge, an input or output never
    switched, or moved the wrong way."""
    vdd = float(spec.corners()[deck.corner]["vdd"])
    t = cols.get("time")
    if not t:
        raise BenchError(f"deck {deck.kind}/{deck.driver}/{deck.corner}: no time vector")
    # comb: window 0 input falls, window 1 input rises; flop: CLK rises in windows 0, 2, 4,
    # measured in 2 (Q rises) and 4 (Q falls)
    if deck.kind == "comb":
        windows = [(0, False), (1, True)]
    else:
        windows = [(2, True), (4, True)]
    # the driver's windows and whether its output (the driven input) rises: comb, the
    # driven input falls in window 0 and rises in window 1; flop, it (CLK) rises in window 2
    # and falls in window 3
    drv_windows = [(0, False), (1, True)] if deck.kind == "comb" else [(2, True), (3, False)]
    bounds = deck.edges + [deck.t_stop]
    out, drv = [], []

    def vector(node: str) -> list[float]:
        v = cols.get(f"v({node})")
        if v is None:
            raise BenchError(f"deck {deck.kind}/{deck.driver}/{deck.corner}: no data for {node}")
        return v
    refs = {}  # (extra load, window) -> [(capacitor over it, delay, transition)] by BARE_CAPS
    for (dl, plus), (gb, b) in sorted(deck.bare.items()):
        vg, vb = vector(gb), vector(b)
        for w, d_rise in drv_windows:
            _, delay, s_out = _edge(t, vg, vb, gb, b, not d_rise, d_rise, th, vdd, bounds[w],
                                    bounds[w + 1], f"bare driver {DRIVERS[deck.driver]} "
                                    f"({(dl + plus) / FF:g} fF, {deck.corner})")
            refs.setdefault((dl, w), []).append((plus, delay, s_out))
    for case, (g, a, o) in zip(deck.cases, deck.nodes):
        va, vo = vector(a), vector(o)
        what = f"{case.arc.name} ({case.driver} driver, {case.drive_load / FF:g} fF, "\
               f"load {case.load / FF:g} fF, {deck.corner})"
        if deck.kind == "flop":  # the first capture sets Q to 0
            if not _settled(t, vo, deck.edges[1], False, vdd):
                raise BenchError(f"{what}: Q is not 0 after the first capture of D=0 "
                                 f"({_at(t, vo, deck.edges[1]):.3f} V)")
        for w, in_rise in windows:
            t0, t1 = bounds[w], bounds[w + 1]
            out_rise = in_rise != case.arc.inverting if not case.arc.flop_data else w == 2
            s_in, delay, s_out = _edge(t, va, vo, a, o, in_rise, out_rise, th, vdd, t0, t1, what)
            out.append(Edge(case, deck.corner, out_rise, s_in, delay, s_out, th))
        if case.driver != OUR_DRIVER:
            continue
        vg = vector(g)
        for w, d_rise in drv_windows:  # the driver is an inverter: its input moves against
            t0, t1 = bounds[w], bounds[w + 1]
            s_in, delay, s_out = _edge(t, vg, va, g, a, not d_rise, d_rise, th, vdd, t0, t1,
                                       f"{what}: driver {DRIVERS[case.driver]}")
            drv.append(DriverEdge(case, deck.corner, d_rise, s_in, delay, s_out, th,
                                  tuple(refs[case.drive_load, w])))
    return out, drv


def simulate(cases_: list[Case], corners: list[str], nets: dict[str, Path], work: Path,
             lib_for_thresholds: dict[str, Path], jobs: int | None = None
             ) -> tuple[list[Edge], list[DriverEdge]]:
    """Every case at every corner: one deck per corner, driver and kind, run `jobs` at a time
    (default: the cores this process may use, as taskset set them). The cells' edges and our
    driver's edges."""
    decks = []
    for corner in corners:
        for driver in DRIVERS:
            for kind in ("comb", "flop"):
                sel = [c for c in cases_ if c.driver == driver
                       and (c.arc.flop_data is not None) == (kind == "flop")]
                if sel:
                    decks.append(build_deck(corner, kind, driver, sel, nets))
    ths = {c: thresholds(load_liberty(lib_for_thresholds[c])) for c in corners}
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))

    def run(d: Deck) -> tuple[list[Edge], list[DriverEdge]]:
        cols = run_deck(d, Path(work) / f"{d.corner}_{d.driver}_{d.kind}", nets)
        return measure(d, cols, ths[d.corner])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, decks))
    return [e for r in results for e in r[0]], [e for r in results for e in r[1]]


# ---------------------------------------------------------------- the Liberty side

def load_liberty(path: Path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty not found: {path}")
    try:
        return read_liberty(path)
    except (ValueError, IndexError, KeyError) as e:
        raise LibertyError(f"Liberty {path} cannot be read (garbled or truncated): "
                           f"{type(e).__name__}: {e}") from None


def units(lib, path) -> tuple[float, float]:
    """(seconds per time unit, farads per capacitance unit) of the library."""
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"\s*([\d.]+)\s*([munpf]?)s\s*", lib.attrs.get("time_unit", ""))
    cap = lib.complex.get("capacitive_load_unit")
    mc = re.fullmatch(r"([munpf]?)f", cap[1].strip().lower()) if cap and len(cap) == 2 else None
    if not m or not mc:
        raise LibertyError(f"Liberty {path}: time_unit {lib.attrs.get('time_unit')!r} or "
                           f"capacitive_load_unit {cap!r} not understood")
    return float(m.group(1)) * scale[m.group(2)], float(cap[0]) * scale[mc.group(1)]


def pin_group(lib, path, cell_name: str, pin_name: str):
    """A cell's pin group; LibertyError naming what is missing."""
    cell = lib.group("cell", cell_name)
    if cell is None:
        raise LibertyError(f"Liberty {path}: no cell {cell_name}")
    pin = cell.group("pin", pin_name)
    if pin is None:
        raise LibertyError(f"Liberty {path}: {cell_name} has no pin {pin_name}")
    return pin


def default_arc(lib, path, arc: Arc):
    """The arc's timing group without `when` whose related_pin is the arc's input."""
    pin = pin_group(lib, path, arc.cell, arc.output)
    found = [t for t in pin.groups_named("timing")
             if t.attrs.get("related_pin") == arc.pin and "when" not in t.attrs
             and t.attrs.get("timing_type", "combinational") in ("combinational", "rising_edge")]
    if len(found) != 1:
        raise LibertyError(f"Liberty {path}: {len(found)} default (no when) timing arcs "
                           f"{arc.pin}->{arc.output} in {arc.cell}, expected one")
    return found[0]


def when_true(expr: str, state: dict[str, int]) -> bool:
    """A `when` of one product term ('A1&!A2', the kit's '(A1 * !A2)') under a side-input state."""
    terms = [t.strip() for t in re.split(r"[&*]", expr.replace("(", " ").replace(")", " ")) if t.strip()]
    if not terms or any(t.lstrip("!") not in state for t in terms):
        raise LibertyError(f"when {expr!r} is not a product of the side inputs {sorted(state)}")
    return all(state[t.lstrip("!")] == (0 if t.startswith("!") else 1) for t in terms)


def state_arcs(lib, path, arc: Arc) -> dict[str, object]:
    """The arc's `when` timing groups by their when (empty for an input with one state)."""
    default_arc(lib, path, arc)  # the cell and pin exist
    pin = lib.group("cell", arc.cell).group("pin", arc.output)
    return {t.attrs["when"]: t for t in pin.groups_named("timing")
            if t.attrs.get("related_pin") == arc.pin and "when" in t.attrs}


def lookup(lib, path, group, quantity: str, arc: Arc, slew_units: float, load_units: float) -> float:
    g = group.group(quantity)
    if g is None:
        raise LibertyError(f"Liberty {path}: {arc.name} has no {quantity} table")
    try:
        tb = table(g, lib)
    except (ValueError, IndexError, KeyError, AttributeError, TypeError) as e:
        raise LibertyError(f"Liberty {path}: {arc.name} {quantity} table cannot be read: "
                           f"{type(e).__name__}: {e}") from None
    ok = (len(tb.values) == len(tb.index_1) and all(len(r) == len(tb.index_2) for r in tb.values)
          and len(tb.index_1) >= 2 and len(tb.index_2) >= 2
          and all(a < b for a, b in zip(tb.index_1, tb.index_1[1:]))
          and all(a < b for a, b in zip(tb.index_2, tb.index_2[1:]))
          and all(math.isfinite(x) for r in tb.values for x in r))
    if not ok:
        raise LibertyError(f"Liberty {path}: {arc.name} {quantity} table is malformed "
                           f"({len(tb.index_1)}x{len(tb.index_2)} index, "
                           f"{len(tb.values)} rows of {[len(r) for r in tb.values]})")
    return tb.at(slew_units, load_units)


def compare(edges: list[Edge], lib_path: Path, tolerance: float | None = None) -> list[Row]:
    """Liberty vs simulation for every edge (delay and transition): the default arc looked up
    at the slew that arrived and the output load."""
    tol = spec.number("tolerances", "real_driver") if tolerance is None else tolerance
    lib = load_liberty(lib_path)
    t_unit, c_unit = units(lib, lib_path)
    th = thresholds(lib)
    rows = []
    for e in edges:
        if e.thresholds != th:
            raise LibertyError(f"Liberty {lib_path}: its thresholds ({th.text()}) are not those "
                               f"the bench measured at ({e.thresholds.text()})")
        g = default_arc(lib, lib_path, e.case.arc)
        edge = "rise" if e.out_rise else "fall"
        s, l_ = e.slew_in / t_unit, e.case.load / c_unit
        for q, simv in ((f"cell_{edge}", e.delay), (f"{edge}_transition", e.transition)):
            if not simv > 0:
                raise BenchError(f"{e.case.arc.name}: simulated {q} {simv:.4g} s is not positive")
            rows.append(Row(e, q, lookup(lib, lib_path, g, q, e.case.arc, s, l_) * t_unit, simv, tol))
    return rows


def _by_edge(rows: list[Row]):
    """(edge, its delay row, its transition row, all its rows) per edge, in order."""
    by_edge: dict[int, list[Row]] = {}
    for r in rows:
        by_edge.setdefault(id(r.edge), []).append(r)
    for rs in by_edge.values():
        yield (rs[0].edge, next(r for r in rs if r.quantity.startswith("cell_")),
               next(r for r in rs if r.quantity.endswith("_transition")), rs)


def rows_text(rows: list[Row]) -> str:
    """One line per edge: case, arriving slew, lib/sim of delay and transition."""
    lines = ["corner cell pin driver drive_fF load_fF edge slew_in_ns delay_sim_ns lib/sim "
             "trans_sim_ns lib/sim verdict"]
    for e, d, tr, rs in _by_edge(rows):
        bad = [r.quantity for r in rs if not r.passed]
        lines.append(f"{e.corner} {e.case.arc.cell} {e.case.arc.pin} {e.case.driver} "
                     f"{e.case.drive_load / FF:g} {e.case.load / FF:g} {'rise' if e.out_rise else 'fall'} "
                     f"{e.slew_in / NS:.4f} {d.sim / NS:.4f} {d.ratio:.3f} {tr.sim / NS:.4f} "
                     f"{tr.ratio:.3f} {'FAIL ' + ','.join(bad) if bad else 'ok'}")
    return "\n".join(lines)


# ---------------------------------------------------------------- the driver's side

def pin_capacitance(lib, path, arc: Arc, rising: bool) -> tuple[str, float]:
    """(attribute, value in the library's unit) of the arc's input pin as a driver whose
    output (the pin) rises or falls sees it: rise_/fall_capacitance, else capacitance."""
    pin = pin_group(lib, path, arc.cell, arc.pin)
    edge = "rise_capacitance" if rising else "fall_capacitance"
    name = edge if edge in pin.attrs else "capacitance"
    if name not in pin.attrs:
        raise LibertyError(f"Liberty {path}: {arc.cell} pin {arc.pin} has no capacitance "
                           f"(neither {edge} nor capacitance): the load its driver sees is unknown")
    try:
        value = float(pin.attrs[name])
    except ValueError:
        raise LibertyError(f"Liberty {path}: {arc.cell} pin {arc.pin} {name} "
                           f"{pin.attrs[name]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise LibertyError(f"Liberty {path}: {arc.cell} pin {arc.pin} {name} {value:g} is not "
                           f"a positive capacitance")
    return name, value


def compare_driver(driver_edges: list[DriverEdge], lib_path: Path,
                   tolerance: float | None = None) -> list[DriverRow]:
    """Liberty vs simulation for our driver's own edges (delay and transition): za_inv_1 A->Y
    looked up at the slew measured at its input and at its extra capacitor + the driven pin's
    Liberty capacitance for that edge."""
    tol = spec.number("tolerances", "real_driver") if tolerance is None else tolerance
    lib = load_liberty(lib_path)
    t_unit, c_unit = units(lib, lib_path)
    th = thresholds(lib)
    g = default_arc(lib, lib_path, DRIVER_ARC)
    rows = []
    for e in driver_edges:
        if e.case.driver != OUR_DRIVER:
            raise BenchError(f"{e.case.arc.name}: driver {DRIVERS[e.case.driver]} is not in "
                             f"our Liberty")
        if e.thresholds != th:
            raise LibertyError(f"Liberty {lib_path}: its thresholds ({th.text()}) are not those "
                               f"the bench measured at ({e.thresholds.text()})")
        attr, cap = pin_capacitance(lib, lib_path, e.case.arc, e.out_rise)
        edge = "rise" if e.out_rise else "fall"
        s, extra = e.slew_in / t_unit, e.case.drive_load / c_unit
        for q, simv in ((f"cell_{edge}", e.delay), (f"{edge}_transition", e.transition)):
            if not simv > 0:
                raise BenchError(f"driver of {e.case.arc.name}: simulated {q} {simv:.4g} s is "
                                 f"not positive")
            lib_v = lookup(lib, lib_path, g, q, DRIVER_ARC, s, extra + cap) * t_unit
            bare = lookup(lib, lib_path, g, q, DRIVER_ARC, s, extra) * t_unit
            k = 1 if q.startswith("cell_") else 2
            try:
                c_sim = equivalent_cap(e.refs, simv, k, "")
            except BenchError:  # a diagnostic: shown as nan, judged by compare_pin_cap
                c_sim = math.nan
            rows.append(DriverRow(e, q, lib_v, simv, tol, attr, cap * c_unit, bare,
                                  e.refs[0][k], c_sim))
    return rows


def compare_pin_cap(driver_edges: list[DriverEdge], lib_path: Path,
                    tolerance: float | None = None) -> list[PinCapRow]:
    """The driven pin's Liberty capacitance for the edge its input makes (rise_capacitance when
    it rises, fall_capacitance when it falls, else capacitance) vs C_eq, the plain capacitor
    over the extra load that gives our driver the 50 % delay the pin gives it (from the bare
    references of the same deck, pre-driver and edge). Every edge gets a row; those at an extra
    load of PIN_CAP_DRIVE_LOADS are judged. Raises BenchError when the references do not bracket
    a judged edge's delay."""
    tol = spec.number("tolerances", "pin_cap") if tolerance is None else tolerance
    lib = load_liberty(lib_path)
    _, c_unit = units(lib, lib_path)
    rows = []
    for e in driver_edges:
        if e.case.driver != OUR_DRIVER:
            raise BenchError(f"{e.case.arc.name}: driver {DRIVERS[e.case.driver]} has no bare "
                             f"references")
        judged = e.case.drive_load in PIN_CAP_DRIVE_LOADS
        attr, cap = pin_capacitance(lib, lib_path, e.case.arc, e.out_rise)
        what = (f"{e.corner} {e.case.arc.cell} pin {e.case.arc.pin} "
                f"{'rising' if e.out_rise else 'falling'}, driver {e.case.drive_load / FF:g} fF, "
                f"load {e.case.load / FF:g} fF")
        try:
            c_eq = equivalent_cap(e.refs, e.delay, 1, what)
        except BenchError:
            if judged:
                raise
            c_eq = math.nan
        j = next((i for i in range(1, len(e.refs)) if e.refs[i][0] >= c_eq), len(e.refs) - 1)
        slope = (e.refs[j][1] - e.refs[j - 1][1]) / (e.refs[j][0] - e.refs[j - 1][0])
        rows.append(PinCapRow(e, attr, cap * c_unit, c_eq, tol, judged,
                              slope * tol * c_eq / e.delay))
    return rows


def pin_cap_rows_text(rows: list[PinCapRow]) -> str:
    """One line per driver edge: the driven pin, its Liberty capacitance (attribute), C_eq,
    lib/C_eq, how far a tolerance-sized pin error moves the driver's delay (shift), verdict."""
    lines = ["corner cell pin drive_fF load_fF pin_edge drv_slew_ns delay_ns lib_fF(attr) "
             "C_eq_fF lib/C_eq shift verdict"]
    for r in rows:
        e = r.edge
        verdict = ("ok" if r.passed else f"FAIL({r.ratio - 1:+.1%})") if r.judged else "not judged"
        lines.append(f"{e.corner} {e.case.arc.cell} {e.case.arc.pin} {e.case.drive_load / FF:g} "
                     f"{e.case.load / FF:g} {'rise' if e.out_rise else 'fall'} "
                     f"{e.slew_in / NS:.4f} {e.delay / NS:.4f} {r.lib / FF:.3f}"
                     f"({r.cap_attr.split('_')[0]}) {r.sim / FF:.3f} {r.ratio:.3f} {r.shift:.2%} "
                     f"{verdict}")
    return "\n".join(lines)


def driver_rows_text(rows: list[DriverRow]) -> str:
    """One line per driver edge: case, the driver's input slew, pin capacitance, lib/sim of the
    driver's delay and transition; for each, the share of the lookup the pin makes (pin%), the
    bare reference's lib/sim (bare), the sim's step from the pin over the lookup's (step) and the
    plain capacitor that gives the simulated driver the same value (C_fF)."""
    lines = ["corner driven_cell pin drive_fF load_fF drv_edge drv_slew_ns pin_fF(attr) "
             "delay_sim_ns lib/sim pin% bare step C_fF trans_sim_ns lib/sim pin% bare step C_fF "
             "delay transition"]
    for e, d, tr, _ in _by_edge(rows):

        def verdict(r):
            return "ok" if r.passed else f"FAIL({r.ratio - 1:+.1%})"
        lines.append(f"{e.corner} {e.case.arc.cell} {e.case.arc.pin} {e.case.drive_load / FF:g} "
                     f"{e.case.load / FF:g} {'rise' if e.out_rise else 'fall'} "
                     f"{e.slew_in / NS:.4f} {d.pin_cap / FF:.3f}({d.cap_attr.split('_')[0]}) "
                     f"{d.sim / NS:.4f} {d.ratio:.3f} {d.pin_part:.0%} {d.bare_ratio:.3f} "
                     f"{d.pin_step:.2f} {d.sim_cap / FF:.2f} {tr.sim / NS:.4f} {tr.ratio:.3f} "
                     f"{tr.pin_part:.0%} {tr.bare_ratio:.3f} {tr.pin_step:.2f} {tr.sim_cap / FF:.2f} "
                     f"{verdict(d)} {verdict(tr)}")
    return "\n".join(lines)
