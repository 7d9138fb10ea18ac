"""Elmore delay of a series pull-down chain, recomputed from an extracted cell.

Lecture "VLSI Design 2021-22, Lecture 9: CMOS Static Logic", sections "Chain Network Elmore Delay" and "Fanin
considerations": tpHL = 0.69 * sum_i C_i * (R_1 + ... + R_i), R_1 the FET at the rail, C_i the
node above R_i, C_N the output with its load.

Everything comes from the extracted netlist and one ngspice run (`chain_bench`):
- the chain (FET order from the output to the rail, each FET's W) from the extracted devices;
- R_i = Rw / W_i, Rw (ohm um) calibrated from a single kit NMOS discharging two known loads:
  Rw = W * (t50(C_b) - t50(C_a)) / (0.69 * (C_b - C_a)) (the FET's own capacitance and the input
  ramp cancel in the difference);
- node charge: Magic's C-only extraction holds wiring and overlap C, but the diffusion junctions
  live in the device model (AD/AS/PD/PS). So each node's charge is its extracted C times its
  precharge voltage plus, for every transistor terminal on the node, the charge a copy of that
  transistor (its extracted line, kit model) takes when the terminal is ramped from the
  precharge voltage to 0 V with the transistor off (gate, other terminal and bulk at its rail);
- precharge voltages V0_i: the DUT's operating point in the pre-state (the rail-side input low,
  every other input high), i.e. the inner nodes charged through the on FETs up to about
  VDD - Vtn, the worst case of the lecture's chain model.
C_i is reported as Q_i / V0_i; in the Elmore sum a node counts with the charge it really holds,
C_i * V0_i / VDD (the first moment of a linear RC ladder released from those initial voltages).
"""
from __future__ import annotations

import csv
import importlib
from .procs import Pool
from dataclasses import dataclass
from pathlib import Path

from .delay import Transition, input_cap, measure, stack_order
from .extract import Device, parse_netlist, subckt_ports
from .sim import (T_START, DelayResult, _copy_subckt, _corner, _crossing, _deck_head, _interp,
                  _prepare_run_dir, corners_text, run_ngspice)

LN2 = 0.69            # the lecture's factor for the 50 % point of an RC step response
CAL_W_UM = 0.74       # calibration FET: the kit's NMOS baseline width (TOOLCHAIN.md)
CAL_LOADS = (10e-15, 30e-15)
CAL_PULLUP = 10e6     # holds the calibration drain at VDD before the edge; 0.1 uA at 1.2 V
Q_RAMP = 100e-12      # terminal charge ramp VDD -> 0 (quasi-static for junction/overlap C)
Q_REF = 1e-15         # a plain capacitor ramped beside the copies: the charge bench's own check
MAXSTEP = 1e-12


class ChainError(RuntimeError):
    """The extracted pull-down is not a single series chain from the output to the rail."""


@dataclass(frozen=True)
class ChainFet:
    gate: str
    w_um: float           # total width (parallel fingers with the same gate and nets summed)
    upper: str            # net towards the output
    lower: str            # net towards the rail
    devices: tuple[str, ...]


def _is_pmos(d: Device) -> bool:
    return "pmos" in d.model.lower()


def _w_um(d: Device) -> float:
    return (d.w or 0.0) * d.params.get("m", 1.0) * 1e6


def series_chain(devices: list[Device], output: str, rail: str, model: str) -> list[ChainFet]:
    """The series stack from `output` to `rail`, FETs in that order (order from delay.stack_order)."""
    groups: dict[tuple[str, frozenset], list[Device]] = {}
    for d in devices:
        if d.model == model:
            groups.setdefault((d.nets[1], frozenset((d.nets[0], d.nets[2]))), []).append(d)
    merged = [Device("+".join(x.name for x in g), model, (sorted(k[1])[0], k[0], sorted(k[1])[-1], g[0].nets[3]),
                     sum(x.w or 0.0 for x in g), g[0].l) for k, g in groups.items()]
    order = stack_order(merged, output, rail, model)
    chain, node = [], output
    for gate in order:
        d = next(m for m in merged if m.nets[1] == gate and node in (m.nets[0], m.nets[2]))
        lower = d.nets[2] if d.nets[0] == node else d.nets[0]
        g = groups[(gate, frozenset((d.nets[0], d.nets[2])))]
        chain.append(ChainFet(gate, sum(_w_um(x) for x in g), node, lower, tuple(x.name for x in g)))
        node = lower
    if node != rail or not chain:
        found = " -> ".join([output] + [f"{f.gate}" for f in chain])
        raise ChainError(f"no single series {model} chain from {output} to {rail} "
                         f"(walk: {found}, stopped at {node})")
    return chain


@dataclass
class Bench:
    """What the one ngspice run gave."""
    corner: str
    vdd: float
    rw_ohm_um: float
    cal: dict[float, float]          # calibration load -> t50 (s)
    v0: dict[str, float]             # chain node -> precharge voltage
    q_dev: dict[str, float]          # chain node -> charge in its transistor terminals V0 -> 0 (C)
    q_terms: dict[str, list[tuple[str, float]]]  # node -> (device.terminal, charge) for evidence
    c_wire: dict[str, float]         # chain node -> extracted C (F)
    q_ref_check: float               # measured / expected charge of the reference capacitor


def _device_line(name: str, d: Device, nets: tuple[str, str, str, str]) -> str:
    params = " ".join(f"{k}={v:.6g}" for k, v in d.params.items())
    return f"{name} {' '.join(nets)} {d.model} {params}"


def _integral(t: list[float], i: list[float], start: float) -> float:
    q = 0.0
    for k in range(1, len(t)):
        if t[k] <= start:
            continue
        t0 = max(t[k - 1], start)
        i0 = _interp(t, i, t0)
        q += (i0 + i[k]) * (t[k] - t0) / 2
    return q


def chain_bench(spice: Path, cell: str, chain: list[ChainFet], inputs: list[str], corner: str,
                slew: float, work: Path, power: str = "VDD", ground: str = "VSS") -> Bench:
    """Calibration, precharge voltages and terminal charges of a chain, in one ngspice run."""
    cn = _corner(corner)
    work = Path(work)
    _prepare_run_dir(work)
    net = parse_netlist(Path(spice), cell)
    nodes = [f.upper for f in chain]  # output first, then the inner nodes
    inner = nodes[1:]
    # The DUT with its inner chain nodes brought out as ports (our scratch copy only).
    dut = _copy_subckt(Path(spice), work)
    text = dut.read_text()
    ports = subckt_ports(text, cell)
    head = f".subckt {cell} " + " ".join(ports)
    lines_in = text.splitlines()
    for k, line in enumerate(lines_in):
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            lines_in[k] = head + " " + " ".join(inner)
            break
    dut.write_text("\n".join(lines_in) + "\n")
    rail_gate = chain[-1].gate
    node_of = {p: f"d_{i}" for i, p in enumerate(ports)}
    node_of.update({power: "vdd", ground: "0"})
    lines = _deck_head(dut, cn, f"elmore bench {cell} {cn.name}")
    for p in inputs:
        lines.append(f"VDUT_{p} {node_of[p]} 0 {0.0 if p == rail_gate else cn.vdd:g}")
    inner_nodes = [f"d_in{i}" for i in range(len(inner))]
    lines.append("XDUT " + " ".join(node_of[p] for p in ports) + " " + " ".join(inner_nodes) + f" {cell}")
    v_of = dict(zip(inner, inner_nodes))
    v_of[nodes[0]] = node_of.get(nodes[0], nodes[0])

    # Calibration: one kit NMOS, gate ramped with the bench slew, two loads.
    ramp = slew / 0.6
    lines.append(f"VCAL_G cal_g 0 PWL(0 0 {T_START:g} 0 {T_START + ramp:.6g} {cn.vdd:g})")
    for k, c in enumerate(CAL_LOADS):
        lines += [f"XCAL{k} cal_d{k} cal_g 0 0 sg13_lv_nmos w={CAL_W_UM:g}u l=0.13u ng=1 m=1",
                  f"RCAL{k} cal_d{k} vdd {CAL_PULLUP:g}", f"CCAL{k} cal_d{k} 0 {c:g}"]

    # Terminal charges: a copy of each transistor on a chain node, that terminal ramped VDD -> 0.
    q_pwl = f"PWL(0 {cn.vdd:g} {T_START:g} {cn.vdd:g} {T_START + Q_RAMP:.6g} 0)"
    lines.append(f"VQREF q_ref 0 {q_pwl}")
    lines.append(f"CQREF q_ref 0 {Q_REF:g}")
    rail_net = {power: "vdd", ground: "0"}
    probes: list[tuple[str, str]] = []  # (chain node, device.terminal)
    for node in nodes:
        for d in net.devices:
            for term in (0, 2):
                if d.nets[term] != node:
                    continue
                j = len(probes)
                off = "vdd" if _is_pmos(d) else "0"
                other = 2 - term
                nets = [off, off, off, rail_net.get(d.nets[3], off)]
                nets[term] = f"q{j}"
                nets[other] = off if d.nets[other] != node else f"q{j}"
                lines.append(f"VQ{j} q{j} 0 {q_pwl}")
                lines.append(_device_line(f"XQ{j}", d, tuple(nets)))
                probes.append((node, f"{d.name}.{'DS'[term // 2]}"))
                if d.nets[other] == node:
                    break  # both terminals on the node: one copy, one source
    t_end = T_START + max(Q_RAMP, ramp) + 3 * LN2 * 30e3 * max(CAL_LOADS)
    data = work / "elmore.data"
    data.unlink(missing_ok=True)
    vecs = [f"v({v_of[n]})" for n in nodes] + [f"v(cal_d{k})" for k in range(len(CAL_LOADS))]
    vecs += ["v(q_ref)", "i(vqref)"] + [f"i(vq{j})" for j in range(len(probes))]
    lines += [f".options maxstep={MAXSTEP:g}", ".control", "set wr_singlescale",
              f"tran {MAXSTEP:g} {t_end:.6g}", f"wrdata {data.name} " + " ".join(vecs),
              "quit", ".endc", ".end", ""]
    deck = work / "elmore.cir"
    deck.write_text("\n".join(lines))
    cols = run_ngspice(deck, data)
    t = cols[0]
    v0 = {n: cols[1 + k][0] for k, n in enumerate(nodes)}  # t = 0: the DC operating point
    c = 1 + len(nodes)
    t_in = T_START + ramp / 2
    cal = {}
    for k, load in enumerate(CAL_LOADS):
        t50 = _crossing(t, cols[c + k], cn.vdd / 2, False, T_START)
        if t50 is None:
            raise ChainError(f"calibration FET did not discharge {load * 1e15:g} fF (see {deck})")
        cal[load] = t50 - t_in
    c += len(CAL_LOADS)
    vq = cols[c]

    def charge(col: list[float], v_start: float) -> float:
        # charge leaving the node between the ramp passing v_start and the end (i > 0 into +)
        t0 = _crossing(t, vq, v_start, False, 0.0) if v_start < cn.vdd else T_START
        return _integral(t, col, t0 if t0 is not None else T_START)

    q_ref = charge(cols[c + 1], cn.vdd)
    q_dev: dict[str, float] = {n: 0.0 for n in nodes}
    q_terms: dict[str, list[tuple[str, float]]] = {n: [] for n in nodes}
    for j, (node, label) in enumerate(probes):
        q = charge(cols[c + 2 + j], min(v0[node], cn.vdd))
        q_dev[node] += q
        q_terms[node].append((label, q))
    (c_a, t_a), (c_b, t_b) = sorted(cal.items())
    rw = CAL_W_UM * (t_b - t_a) / (LN2 * (c_b - c_a))
    caps = net.caps
    return Bench(cn.name, cn.vdd, rw, cal, v0, q_dev, q_terms, {n: caps.get(n, 0.0) for n in nodes},
                 q_ref / (Q_REF * cn.vdd))


@dataclass(frozen=True)
class ElmoreRow:
    index: int            # 1 = the node above the FET at the rail
    node: str             # extracted net name
    gate: str             # the FET below the node
    w_um: float
    r_ohm: float
    c_f: float            # Q / V0 (F), load included at the output
    v0: float
    sum_r: float
    term: float           # 0.69 * C * V0 / VDD * sum_r (s)


@dataclass(frozen=True)
class Estimate:
    rows: list[ElmoreRow]
    load: float
    rw_ohm_um: float
    vdd: float

    @property
    def tphl(self) -> float:
        return sum(r.term for r in self.rows)


def elmore(chain: list[ChainFet], bench: Bench, load: float) -> Estimate:
    rows, sum_r = [], 0.0
    out = chain[0].upper
    for i, f in enumerate(reversed(chain), start=1):
        r = bench.rw_ohm_um / f.w_um
        sum_r += r
        v0 = bench.v0[f.upper]
        q = bench.c_wire[f.upper] * v0 + bench.q_dev[f.upper] + (load * v0 if f.upper == out else 0.0)
        c = q / v0 if v0 > 0 else 0.0
        rows.append(ElmoreRow(i, f.upper, f.gate, f.w_um, r, c, v0, sum_r, LN2 * q / bench.vdd * sum_r))
    return Estimate(rows, load, bench.rw_ohm_um, bench.vdd)


def last_input_delays(spice: Path, cell: str, inputs: list[str], slew: float, loads: list[float],
                      work: Path, corner: str = "typ", output: str = "Y") -> dict[tuple[str, float], DelayResult]:
    """(gate, load) -> tpHL when that input rises last, every other input already high."""
    trans = [Transition(f"{g}_last", f"{g}=0->1, others 1", (g,), True, {q: 1 for q in inputs if q != g})
             for g in inputs]
    names = {f"{ld * 1e15:g}f": ld for ld in loads}
    res = measure(Path(spice), cell, output, trans, slew, names, [corner], Path(work))
    return {(t.id[:-5], names[ln]): r for (tid, _, ln), r in res.items() for t in trans if t.id == tid}


# ---------------------------------------------------------------- the student's Elmore file

def quantities(est: Estimate) -> dict[str, float]:
    """The numbers of a submitted Elmore file, in its units (see labs/lab04 TASK.md)."""
    q = {}
    for r in est.rows:
        q[f"R{r.index}_ohm"] = r.r_ohm
        q[f"C{r.index}_fF"] = r.c_f * 1e15
        q[f"V{r.index}_V"] = r.v0
    q["tpHL_ps"] = est.tphl * 1e12
    return q


def read_cell_csv(path: Path, cell: str, key: str, value: str) -> dict[str, str]:
    """Rows of one cell from a CSV with header cell,<key>,<value>."""
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        need = {"cell", key, value}
        if not rows.fieldnames or not need <= {f.strip() for f in rows.fieldnames}:
            raise ValueError(f"{path}: header must be cell,{key},{value}, got {rows.fieldnames}")
        out = {}
        for r in rows:
            r = {k.strip(): (v or "").strip() for k, v in r.items() if k}
            if r["cell"] == cell:
                out[r[key]] = r[value]
        return out


def read_quantities(path: Path, cell: str) -> dict[str, float]:
    out = {}
    for k, v in read_cell_csv(path, cell, "quantity", "value").items():
        try:
            out[k] = float(v)
        except ValueError:
            raise ValueError(f"{path}: {cell},{k}: '{v}' is not a number") from None
    return out


def merge_cell_csv(old: str | None, cell: str, header: str, rows: list[str]) -> str:
    """A per-cell CSV with this cell's rows replaced (the other cells' rows kept)."""
    keep = [l for l in (old or "").splitlines()[1:] if l.strip() and l.split(",")[0] != cell]
    return "\n".join([header] + sorted(keep + rows)) + "\n"


# ---------------------------------------------------------------- Lab 4 report

def _prboundary_width(gds: Path) -> float:
    from .checks.gdsin import gds_boundary
    return gds_boundary(gds).width()


def lab04_report(out: Path) -> str:
    """Progressive sizing on SG13G2: our uniform and progressive NAND4 and the kit's nand4_1,
    extracted, Elmore-estimated and measured with the same bench over a load sweep."""
    from . import kitlef
    from .extract import extract
    from .labs import load_lab
    from .liberty import kit_cell_gds

    lab = load_lab("lab04")
    chk = importlib.import_module("zalabs_lab04.checker")
    work = (out / "reports" / "lab04").resolve()
    ours = [s.name for s in lab.cells]
    kit = lab.cells[0].kit_nearest
    spice = {n: extract(out / "gds" / f"{n}.gds", n, work / n) for n in ours}
    kgds = kit_cell_gds(kit, work / kit / f"{kit}.gds")
    spice[kit] = extract(kgds, kit, work / kit)
    names = ours + [kit]
    inputs = lab.cells[0].inputs
    width = {n: _prboundary_width(out / "gds" / f"{n}.gds") for n in ours}
    width[kit] = kitlef.macro_size(kit)[0]
    height = kitlef.site_size()[1]

    def one(n):
        devs = parse_netlist(spice[n], n).devices
        chain = series_chain(devs, "Y", "VSS", "sg13_lv_nmos")
        bench = chain_bench(spice[n], n, chain, inputs, "typ", chk.SLEW, work / n / "elmore")
        d = {}
        for k, slew in enumerate(chk.REPORT_SLEWS):
            got = last_input_delays(spice[n], n, inputs, slew, chk.SWEEP, work / n / f"sweep{k}")
            bad = [f"{g} {ld * 1e15:g} fF: {r.error}" for (g, ld), r in got.items() if not r.ok]
            if bad:
                raise RuntimeError(f"{n}: delay not measured: {bad}")
            for (g, ld), r in got.items():
                d[(g, slew, ld)] = r.delay
            for ld in chk.SWEEP:
                d[("rail", slew, ld)] = d[(chain[-1].gate, slew, ld)]
                d[("out", slew, ld)] = d[(chain[0].gate, slew, ld)]
        cin = {p: input_cap(spice[n], n, p, {q: 1 for q in inputs if q != p}, "typ", work / n / f"cin_{p}")
               for p in inputs}
        return n, (devs, chain, bench, d, cin)

    with Pool(len(names)) as pool:
        res = dict(pool.map(one, names))
    uni, ps = ours
    fmt = lambda x: f"{x * 1e12:.1f}"  # noqa: E731
    L = ["# Lab 4: progressive sizing of a NAND4 pull-down on SG13G2", "",
         "Generated by `make` (`zalabs report`) from one run: our uniform `" + uni + "` and progressive `" + ps +
         "` and the kit's `" + kit + "` (copied out of the kit GDS into build/, read only), each extracted with",
         f"Magic (C only) and measured with the same ngspice bench (kit PSP models, {corners_text(['typ'])},",
         "50 % delays, linear input ramp given by its 20-80 % time). Worst-case tpHL: the input of the FET",
         "next to VSS rises last, every other input high, so every inner node starts precharged (lecture's",
         "chain model). Elmore: the lab checker's own recomputation (labs/lab04_progressive_sizing/TASK.md).", ""]
    L += ["## The cells", "",
          "| cell | NMOS stack from Y (W um) | sum Wn um | cell width um | area um2 | " +
          " | ".join(f"C_in {p} fF" for p in inputs) + " |",
          "|---|---|---:|---:|---:|" + "---:|" * len(inputs)]
    for n in names:
        _, chain, _, _, cin = res[n]
        stack = " - ".join(f"{f.gate} {f.w_um:.2f}" for f in chain)
        L.append(f"| {n} | {stack} | {sum(f.w_um for f in chain):.2f} | {width[n]:.2f} | "
                 f"{width[n] * height:.3f} | " + " | ".join(f"{cin[p] * 1e15:.3f}" for p in inputs) + " |")
    L += ["", "C_in: charge the pin's source delivers over a full 0 -> VDD ramp / VDD, other inputs high, typ.", ""]
    b = res[uni][2]
    L += ["## Elmore against the transient", "",
          f"Rw = {b.rw_ohm_um:.0f} ohm um (one kit NMOS W = {CAL_W_UM} um, t50 at "
          + " and ".join(f"{c * 1e15:g} fF: {t * 1e12:.1f} ps" for c, t in sorted(b.cal.items()))
          + f", input 20-80 % {chk.SLEW * 1e9:.4f} ns). Node charges at C_L = {chk.ELMORE_LOAD * 1e15:g} fF:", "",
          "| cell | node | FET below | W um | R ohm | C fF (Q/V0) | V0 V | sum R ohm | 0.69 C V0/VDD sum R ps |",
          "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for n in names:
        est = elmore(res[n][1], res[n][2], chk.ELMORE_LOAD)
        for r in est.rows:
            L.append(f"| {n} | {r.index} ({r.node}) | {r.gate} | {r.w_um:.2f} | {r.r_ohm:.0f} | "
                     f"{r.c_f * 1e15:.3f} | {r.v0:.3f} | {r.sum_r:.0f} | {r.term * 1e12:.1f} |")
    L += ["", f"Worst-case tpHL, input 20-80 % {chk.SLEW * 1e9:.4f} ns: Elmore / transient (ps) and their ratio.", "",
          "| load fF | " + " | ".join(f"{n} Elmore | {n} sim | ratio" for n in names) + " |",
          "|---:|" + "---:|---:|---:|" * len(names)]
    worst_ratio = []
    for load in chk.SWEEP:
        cells = []
        for n in names:
            e = elmore(res[n][1], res[n][2], load).tphl
            s = res[n][3][("rail", chk.SLEW, load)]
            cells.append(f"{fmt(e)} | {fmt(s)} | {e / s:.2f}")
            worst_ratio.append(e / s)
        L.append(f"| {load * 1e15:g} | " + " | ".join(cells) + " |")
    L += ["", f"The Elmore estimate lands between {min(worst_ratio):.2f} and {max(worst_ratio):.2f} x the transient "
          "delay over this sweep. Its R comes from one FET with its source at VSS and the full VDD on the gate;",
          "in the stack the upper FETs see a raised source (less gate drive, body effect), and the inversion",
          "charge of the on FETs is not in C_i (only junction, overlap and wiring are): the estimate is low at",
          "small loads. At large loads the stack discharges Y mostly with its FETs in the linear region, where",
          "they conduct better than the single-FET average the calibration measures: the estimate comes out high.", ""]
    for slew in chk.REPORT_SLEWS:
        L += [f"## Load sweep, input 20-80 % {slew * 1e9:.4f} ns", "",
              "tpHL in ps; `rail last`: the input of the FET next to VSS rises last (worst case), `Y last`: the "
              "input of the FET next to Y rises last. Speed-up = (uniform - progressive) / uniform.", "",
              f"| load fF | {uni} rail last | {ps} rail last | speed-up | {kit} rail last | "
              f"{uni} Y last | {ps} Y last | speed-up |", "|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for load in chk.SWEEP:
            u, p, k = (res[n][3][("rail", slew, load)] for n in names)
            uy, py = (res[n][3][("out", slew, load)] for n in ours)
            L.append(f"| {load * 1e15:g} | {fmt(u)} | {fmt(p)} | {(u - p) / u * 100:+.1f} % | {fmt(k)} | "
                     f"{fmt(uy)} | {fmt(py)} | {(uy - py) / uy * 100:+.1f} % |")
        L.append("")
    sp = {(s, ld): (res[uni][3][("rail", s, ld)] - res[ps][3][("rail", s, ld)]) / res[uni][3][("rail", s, ld)]
          for s in chk.REPORT_SLEWS for ld in chk.SWEEP}
    spy = {(s, ld): (res[uni][3][("out", s, ld)] - res[ps][3][("out", s, ld)]) / res[uni][3][("out", s, ld)]
           for s in chk.REPORT_SLEWS for ld in chk.SWEEP}
    extra = {k: sp[k] - spy[k] for k in sp}
    best = max(sp, key=sp.get)
    worst = min(sp, key=sp.get)
    cu, cp = res[uni][4], res[ps][4]
    dcin = {p: (cp[p] - cu[p]) / cu[p] for p in inputs}
    wu, wp = (sum(f.w_um for f in res[n][1]) for n in ours)
    rw = res[uni][2].rw_ohm_um
    sum_r = {n: sum(rw / f.w_um for f in res[n][1]) for n in ours}
    n_fet = len(res[ps][1])
    w_eq = wp / n_fet
    steps = sorted({round(b.w_um - a.w_um, 3) for a, b in zip(res[ps][1], res[ps][1][1:])})
    L += ["## What progressive sizing gives here", "",
          f"- Worst-case tpHL speed-up over the sweep: {min(sp.values()) * 100:+.1f} % to {max(sp.values()) * 100:+.1f} % "
          f"(largest at {best[1] * 1e15:g} fF, slew {best[0] * 1e9:.4f} ns; smallest at {worst[1] * 1e15:g} fF, "
          f"slew {worst[0] * 1e9:.4f} ns). The lecture says progressive sizing can reduce delay by more than 20 %; "
          f"on SG13G2 with these widths (steps of {', '.join(f'{x:g}' for x in steps)} um from "
          f"{res[ps][1][0].w_um:.2f} um next to Y) it gives the numbers above.",
          f"- Elmore speed-up at {chk.ELMORE_LOAD * 1e15:g} fF: "
          f"{(1 - elmore(res[ps][1], res[ps][2], chk.ELMORE_LOAD).tphl / elmore(res[uni][1], res[uni][2], chk.ELMORE_LOAD).tphl) * 100:+.1f} %.",
          f"- Where the gain comes from: the progressive stack is also wider in total. The load sees the whole "
          f"stack, sum R = {sum_r[uni]:.0f} ohm (uniform) and {sum_r[ps]:.0f} ohm (progressive, "
          f"{(sum_r[ps] - sum_r[uni]) / sum_r[uni] * 100:+.1f} %); a uniform stack of the same total width "
          f"({n_fet} x {w_eq:.4f} um) would have sum R = {n_fet * rw / w_eq:.0f} ohm. With `Y last` the inner "
          "nodes are already at 0 V and only Y is discharged through sum R; the rail-last speed-up minus the "
          "Y-last speed-up is what the precharged inner nodes add: "
          f"{min(extra.values()) * 100:+.1f} to {max(extra.values()) * 100:+.1f} percentage points over the sweep.",
          f"- Cost: NMOS width {wu:.2f} -> {wp:.2f} um ({(wp - wu) / wu * 100:+.1f} %); cell width "
          f"{width[uni]:.2f} -> {width[ps]:.2f} um; input capacitance " +
          ", ".join(f"{p} {dcin[p] * 100:+.1f} %" for p in inputs) + ".",
          f"- The kit's {kit}: NMOS stack " + " - ".join(f"{f.gate} {f.w_um:.2f}" for f in res[kit][1]) +
          f" um (from Y to VSS), cell width {width[kit]:.2f} um; worst-case tpHL against our uniform cell: " +
          ", ".join(f"{ld * 1e15:g} fF {(res[kit][3][('rail', chk.SLEW, ld)] / res[uni][3][('rail', chk.SLEW, ld)] - 1) * 100:+.1f} %"
                    for ld in chk.SWEEP) + ".", ""]
    return "\n".join(L)
