"""Stated DC tests for the cells without logic, on the Magic-extracted cell at each kit corner.

- Tie cells (DC.tie): the output level with a DC load current LOAD_A drawn from it (tie-high)
  or pushed into it (tie-low) stays within TIE_MARGIN of its rail. Why 10 uA and 10 %: a tie
  only holds gate inputs (pA..nA of gate leakage), so 10 uA is thousands of times the real load;
  10 % of VDD at 10 uA is an output resistance of at most ~12 kOhm, the on-resistance of a
  minimum inverter: the tie holds its level as firmly as a logic output would.
- Decap cells (DC.decap): the small-signal capacitance between VDD and VSS at typ (AC at
  AC_FREQ, biased at VDD) and the DC leakage from VDD at every corner, both against the kit's
  decap of the same size measured with the same bench (its cell copied out of the kit GDS into
  a scratch folder and extracted the same way). Limits: at least the kit's capacitance (same
  width, so at least as useful per site), at least C_OF_SCHEMATIC of the cell's own hand
  schematic on the same bench (extraction only adds capacitance; the margin covers the
  schematic's default junction areas, so a finger whose gate is tied wrong or left open fails
  even where the rest still beats the kit), and a leakage per farad at most LEAK_PER_C_RATIO times
  the kit's at each corner (same thin oxide: gate tunnelling scales with gate area, i.e. with C;
  the margin covers a different NMOS/PMOS split of the area).
- Fillers (DC.fill): no device, VDD and VSS two distinct ports of the extracted netlist and no
  DC current between them (LEAK_FILL_A, ngspice's gmin floor) at any corner. The kit's LVS
  compares nothing in a device-free cell (its own sg13g2_fill_1 against an empty subckt reports
  "no circuits were compared"), so `empty_lvs_check` states what LVS would: no device in the
  layout, as in the schematic, and the rails apart.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import procs, sim
from .checks.report import Check
from .extract import ExtractError, extract, parse_devices, subckt_ports
from .tech import SetupError, tool

CORNERS = ("typ", "slow", "fast")
LOAD_A = 10e-6
TIE_MARGIN = 0.10
AC_FREQ = 1e6
LEAK_PER_C_RATIO = 1.25
C_OF_SCHEMATIC = 0.95
LEAK_FILL_A = 1e-12


@dataclass
class DcResult:
    values: dict[str, float]  # e.g. "typ" -> volts / amps, "C" -> farads
    error: str | None = None


def _run(deck_lines: list[str], run_dir: Path, name: str) -> str:
    """One DC/AC deck (operating points and a small-signal sweep: bounded by ngspice's own
    iteration counts, no transient), in a simulator slot like every other ngspice run."""
    deck = run_dir / f"{name}.cir"
    deck.write_text("\n".join(deck_lines) + "\n")
    with procs.slot():
        proc = procs.run([tool("ngspice"), "-b", deck.name], cwd=run_dir, env=sim._ngspice_env())
    out = proc.stdout + "\n" + proc.stderr
    deck.with_suffix(".log").write_text(out)
    bad = [l.strip() for l in out.splitlines() if re.match(r"\s*(Error|.*[Ee]rror:|doAnalyses:)", l)]
    if proc.returncode != 0 or bad:
        raise sim.SimError(f"ngspice failed on {deck}: {bad[0] if bad else f'exit {proc.returncode}'}")
    return out


def _value(out: str, name: str) -> float:
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", out, re.M)
    if not m:
        raise sim.SimError(f"ngspice printed no {name}")
    return float(m.group(1).rstrip(","))


def _instance(spice: Path, cell: str, nodes: dict[str, str]) -> str:
    ports = subckt_ports(spice, cell)
    missing = [p for p in nodes if p not in ports]
    if missing:
        raise sim.SimError(f"{cell}: pins {missing} are not ports of the extracted netlist ({' '.join(ports)})")
    extra = [p for p in ports if p not in nodes]
    if extra:
        raise sim.SimError(f"{cell}: extracted ports {extra} not expected (VDD/VSS joined or a stray label?)")
    return f"XDUT {' '.join(nodes[p] for p in ports)} {cell}"


def tie_levels(spice: Path, cell: str, out_pin: str, high: bool, work: Path) -> dict[str, tuple[float, float, float]]:
    """Per corner: (VDD, output volts unloaded, output volts with LOAD_A)."""
    res = {}
    for cn in CORNERS:
        c = sim.CORNERS[cn]
        rd = work / cn
        sim._prepare_run_dir(rd)
        dut = sim._copy_subckt(spice, rd)
        load = f"ILOAD out 0 {{il}}" if high else f"ILOAD vdd out {{il}}"
        lines = [f"* tie level {cell} {cn}", f".lib cornerMOSlv.lib {c.lib}", f".include {dut.name}",
                 f".temp {c.temp:g}", f".param il=0", f"VDD_SUPPLY vdd 0 {c.vdd:g}",
                 _instance(dut, cell, {out_pin: "out", "VDD": "vdd", "VSS": "0"}), load,
                 ".control", "op", "let v0 = v(out)", "print v0", f"alterparam il={LOAD_A:g}", "reset", "op",
                 "let v1 = v(out)", "print v1", "quit", ".endc", ".end"]
        out = _run(lines, rd, "tie")
        res[cn] = (c.vdd, _value(out, "v0"), _value(out, "v1"))
    return res


def supply_bench(spice: Path, cell: str, work: Path, corners=CORNERS, ac: bool = True,
                 outputs: tuple[str, ...] = ()) -> dict[str, tuple[float, float | None]]:
    """Per corner: (DC current from VDD into the cell, A; small-signal VDD-VSS capacitance, F).
    Outputs (a tie cell's) are left unloaded."""
    res = {}
    for cn in corners:
        c = sim.CORNERS[cn]
        rd = work / cn
        sim._prepare_run_dir(rd)
        dut = sim._copy_subckt(spice, rd)
        lines = [f"* supply bench {cell} {cn}", f".lib cornerMOSlv.lib {c.lib}", f".include {dut.name}",
                 f".temp {c.temp:g}", f"VDD_SUPPLY vdd 0 DC {c.vdd:g} AC 1",
                 _instance(dut, cell, {"VDD": "vdd", "VSS": "0", **{o: f"out_{o}" for o in outputs}}),
                 ".control", "op", "let ileak = -i(vdd_supply)", "print ileak"]
        if ac:
            # the source delivers -i: C = Im(-i) / (2 pi f) for a 1 V AC drive
            lines += [f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                      f"let cap = imag(-i(vdd_supply)) / (2 * pi * {AC_FREQ:g})", "print cap"]
        lines += ["quit", ".endc", ".end"]
        out = _run(lines, rd, "supply")
        res[cn] = (_value(out, "ileak"), _value(out, "cap") if ac else None)
    return res


def schematic_spice(cdl: Path, cell: str, out: Path) -> Path:
    """The hand CDL's subckt for ngspice: the kit's models are subcircuits, so each M-form
    device line becomes an X line (same nodes, model and W/L/ng/m)."""
    text = cdl.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise SetupError(f"{cdl} has no .SUBCKT {cell}")
    lines = [("X" + l) if re.match(r"\s*M", l, re.I) else l for l in m.group(0).splitlines()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _extract(gds: Path, cell: str, work: Path) -> Path:
    return extract(gds, cell, work / "ext")


def tie_check(gds: Path, cell: str, out_pin: str, high: bool, work: Path) -> Check:
    rail = "VDD" if high else "VSS"
    title = (f"{out_pin} within {TIE_MARGIN:.0%} of {rail} with {LOAD_A * 1e6:g} uA "
             f"{'drawn from' if high else 'pushed into'} it, {'/'.join(CORNERS)} (extracted)")
    try:
        levels = tie_levels(_extract(gds, cell, work), cell, out_pin, high, work / "dc")
    except (ExtractError, sim.SimError) as e:
        return Check("DC.tie", title, "no result", f"{TIE_MARGIN:.0%}", False, [str(e)])
    ev, worst, ok = [], 0.0, True
    for cn, (vdd, v0, v1) in levels.items():
        err = (vdd - v1) / vdd if high else v1 / vdd
        worst = max(worst, err)
        good = err <= TIE_MARGIN and ((vdd - v0) / vdd if high else v0 / vdd) <= TIE_MARGIN
        ok &= good
        ev.append(f"{cn}: VDD {vdd:g} V, {out_pin} {v0:.4f} V unloaded, {v1:.4f} V at "
                  f"{LOAD_A * 1e6:g} uA ({err:.2%} of VDD from {rail})")
    return Check("DC.tie", title, f"{worst:.2%}", f"<= {TIE_MARGIN:.0%}", ok, ev)


def decap_check(gds: Path, cell: str, kit_cell: str, work: Path, cdl: Path) -> Check:
    from .liberty import kit_cell_gds
    title = (f"VDD-VSS capacitance (AC {AC_FREQ / 1e6:g} MHz, typ) >= {kit_cell}'s and >= "
             f"{C_OF_SCHEMATIC:.0%} of the hand schematic's; leakage per fF <= {LEAK_PER_C_RATIO:g}x "
             f"{kit_cell}'s at {'/'.join(CORNERS)} (same bench, extracted)")
    try:
        ours = supply_bench(_extract(gds, cell, work), cell, work / "dc")
        sch = supply_bench(schematic_spice(cdl, cell, work / "sch" / f"{cell}.spice"), cell,
                           work / "sch", corners=("typ",))
        kgds = kit_cell_gds(kit_cell, work / "kit" / f"{kit_cell}.gds")
        kit = supply_bench(extract(kgds, kit_cell, work / "kit" / "ext"), kit_cell, work / "kit" / "dc")
    except (ExtractError, sim.SimError, SetupError) as e:
        return Check("DC.decap", title, "no result", "see title", False, [str(e)])
    c_ours, c_kit, c_sch = ours["typ"][1], kit["typ"][1], sch["typ"][1]
    ok = c_ours >= c_kit and c_ours >= C_OF_SCHEMATIC * c_sch
    ev = [f"C (typ): {c_ours * 1e15:.3f} fF, {kit_cell} {c_kit * 1e15:.3f} fF "
          f"({c_ours / c_kit:.2f}x), hand schematic {c_sch * 1e15:.3f} fF ({c_ours / c_sch:.2f}x)"]
    ratios = []
    for cn in CORNERS:
        i_o, i_k = ours[cn][0], kit[cn][0]
        c_o, c_k = ours[cn][1], kit[cn][1]
        r = (i_o / c_o) / (i_k / c_k) if i_k > 0 and c_o > 0 else math.inf
        ratios.append(r)
        ok &= r <= LEAK_PER_C_RATIO and i_o >= 0
        ev.append(f"{cn}: leakage {i_o * 1e12:.2f} pA ({i_o * sim.CORNERS[cn].vdd * 1e12:.2f} pW), "
                  f"C {c_o * 1e15:.3f} fF; {kit_cell} {i_k * 1e12:.2f} pA, C {c_k * 1e15:.3f} fF; "
                  f"leakage per fF {r:.2f}x the kit's")
    return Check("DC.decap", title, f"{c_ours * 1e15:.2f} fF, leak/C {max(ratios):.2f}x",
                 f">= {c_kit * 1e15:.2f} fF, <= {LEAK_PER_C_RATIO:g}x", ok, ev)


def fill_check(gds: Path, cell: str, work: Path) -> Check:
    title = f"no DC current VDD->VSS (< {LEAK_FILL_A * 1e12:g} pA) at {'/'.join(CORNERS)} (extracted)"
    try:
        res = supply_bench(_extract(gds, cell, work), cell, work / "dc", ac=False)
    except (ExtractError, sim.SimError) as e:
        return Check("DC.fill", title, "no result", f"< {LEAK_FILL_A * 1e12:g} pA", False, [str(e)])
    worst = max(abs(i) for i, _ in res.values())
    ev = [f"{cn}: {i * 1e12:.3g} pA" for cn, (i, _) in res.items()]
    return Check("DC.fill", title, f"{worst * 1e12:.3g} pA", f"< {LEAK_FILL_A * 1e12:g} pA",
                 worst < LEAK_FILL_A, ev)


def empty_lvs_check(gds: Path, cell: str, cdl: Path, work: Path) -> Check:
    """LVS of a device-free cell: the kit LVS has no circuit to compare (see the module note)."""
    title = (f"device-free cell vs {cdl.name}: no device in the schematic nor in the extracted "
             "layout, VDD and VSS distinct ports")
    text = cdl.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        return Check("LVS", title, "no subckt", "match", False, [f"{cdl.name} has no .SUBCKT {cell}"])
    sch_ports = m.group(1).split()
    sch_dev = [l for l in m.group(2).splitlines() if l.strip() and not l.lstrip().startswith("*")]
    try:
        spice = _extract(gds, cell, work)
    except ExtractError as e:
        return Check("LVS", title, "no netlist", "match", False, [str(e)])
    ports = subckt_ports(spice, cell)
    devs = parse_devices(spice, cell)
    ev = []
    if sch_dev:
        ev.append(f"schematic has {len(sch_dev)} device line(s)")
    if devs:
        ev += [f"layout device {d.name} ({d.model}) on {' '.join(d.nets)}" for d in devs[:6]]
    if sorted(ports) != sorted(sch_ports) or sorted(ports) != ["VDD", "VSS"]:
        ev.append(f"layout ports {ports} vs schematic ports {sch_ports} (VDD and VSS must stay apart)")
    ok = not ev
    return Check("LVS", title, "match" if ok else "mismatch", "match", ok,
                 ev or [f"0 devices in both, ports {' '.join(ports)} (Magic extraction; kit LVS compares no empty circuit)"])


def dc_check(d, gds: Path, work: Path) -> Check:
    """The stated DC test of a catalogue cell without logic (TIE, DECAP or FILL)."""
    from .catalogue import DECAP, FILL, TIE
    if d.kind == TIE:
        return tie_check(gds, d.name, d.outputs[0], d.function == "1", work)
    if d.kind == DECAP:
        return decap_check(gds, d.name, d.kit_nearest, work, d.cdl)
    if d.kind == FILL:
        return fill_check(gds, d.name, work)
    raise ValueError(f"{d.name}: no DC test for kind {d.kind}")
