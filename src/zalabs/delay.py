"""Pattern-dependent delay measurements on extracted cells (the lecture's input transitions)."""
from __future__ import annotations

import csv
from dataclasses import dataclass
from pathlib import Path

from .sim import DelayRequest, DelayResult, measure_delays


@dataclass(frozen=True)
class Transition:
    id: str
    label: str                    # as the lecture writes it
    switching: tuple[str, ...]    # inputs that switch (together, same ramp)
    input_rise: bool
    held: dict[str, int]


# The lecture's six NAND2 input patterns (Static Two-Input NAND Gate, delay table).
NAND2_SIX = [
    Transition("T1", "A=B=0->1", ("A", "B"), True, {}),
    Transition("T2", "A=1, B=0->1", ("B",), True, {"A": 1}),
    Transition("T3", "A=0->1, B=1", ("A",), True, {"B": 1}),
    Transition("T4", "A=B=1->0", ("A", "B"), False, {}),
    Transition("T5", "A=1, B=1->0", ("B",), False, {"A": 1}),
    Transition("T6", "A=1->0, B=1", ("A",), False, {"B": 1}),
]


def measure(spice: Path, cell: str, output: str, transitions: list[Transition], slew: float,
            loads: dict[str, float], corners: list[str], work: Path) -> dict[tuple[str, str, str], DelayResult]:
    """(transition id, corner, load name) -> 50 % delay / 20-80 % slew, in few batched ngspice runs."""
    keys, reqs = [], []
    for c in corners:
        for lname, load in loads.items():
            for t in transitions:
                keys.append((t.id, c, lname))
                reqs.append(DelayRequest(t.switching[0], output, t.input_rise, dict(t.held), slew, load, c,
                                         also=t.switching[1:]))
    return dict(zip(keys, measure_delays(spice, cell, reqs, work_dir=work)))


def read_table(path: Path) -> dict[tuple[str, str, str], float]:
    """A submitted delay table: CSV with header transition,corner,load,delay_ps."""
    out = {}
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        need = {"transition", "corner", "load", "delay_ps"}
        if not rows.fieldnames or not need <= {f.strip() for f in rows.fieldnames}:
            raise ValueError(f"{path}: header must be {','.join(sorted(need))}, got {rows.fieldnames}")
        for i, r in enumerate(rows, start=2):
            r = {k.strip(): (v or "").strip() for k, v in r.items()}
            try:
                out[(r["transition"], r["corner"], r["load"])] = float(r["delay_ps"])
            except ValueError:
                raise ValueError(f"{path}:{i}: delay_ps '{r['delay_ps']}' is not a number") from None
    return out


def read_answers(path: Path) -> dict[str, str]:
    """Submitted answers: CSV with header question,answer."""
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        if not rows.fieldnames or {"question", "answer"} - {f.strip() for f in rows.fieldnames}:
            raise ValueError(f"{path}: header must be question,answer")
        return {r["question"].strip(): (r["answer"] or "").strip().upper() for r in rows}


def input_cap(spice: Path, cell: str, pin: str, held: dict[str, int], corner: str, work: Path,
              slew: float = 0.0966e-9) -> float:
    """Input capacitance of `pin` (F): charge the input source delivers over a full 0->VDD ramp,
    divided by VDD, with the output loaded lightly; includes the Miller charge, as Liberty pin
    capacitance does. The other inputs are held as given."""
    from .extract import subckt_ports
    from .sim import _copy_subckt, _corner, _deck_head, _prepare_run_dir, run_ngspice

    cn = _corner(corner)
    work.mkdir(parents=True, exist_ok=True)
    _prepare_run_dir(work)
    dut = _copy_subckt(spice, work)
    ports = subckt_ports(dut, cell)
    node = {p: f"n_{i}" for i, p in enumerate(ports)}
    node.update({"VDD": "vdd", "VSS": "0"})
    ramp, t0 = slew / 0.6, 50e-12
    t_end = t0 + ramp + 2e-9
    lines = _deck_head(dut, cn, f"input cap {cell}.{pin} {cn.name}")
    lines.append(f"VIN {node[pin]} 0 PWL(0 0 {t0:g} 0 {t0 + ramp:.6g} {cn.vdd:g})")
    for p, v in held.items():
        lines.append(f"VH_{p} {node[p]} 0 {v * cn.vdd:g}")
    lines.append("X1 " + " ".join(node[p] for p in ports) + f" {cell}")
    data = work / f"cap_{pin}.data"
    data.unlink(missing_ok=True)
    lines += [".options maxstep=10p", ".control", "set wr_singlescale", f"tran 10p {t_end:.6g}",
              "let q = integ(-i(VIN))", f"wrdata {data.name} q", "quit", ".endc", ".end", ""]
    deck = work / f"cap_{pin}.cir"
    deck.write_text("\n".join(lines))
    cols = run_ngspice(deck, data)
    return cols[1][-1] / cn.vdd


def stack_order(devices, output: str, rail: str, model: str) -> list[str]:
    """Gate nets of the series stack from `output` down to `rail` (extracted devices of one type).

    Walks transistor by transistor through inner nodes; stops where the walk branches (a parallel
    section) and returns the gates found so far. At the output a device going straight to the
    rail (a parallel branch) is passed over in favour of the stack.
    """
    devs = [d for d in devices if d.model == model]
    order, node, used = [], output, set()
    while node != rail:
        cand = [d for d in devs if d.name not in used and node in (d.nets[0], d.nets[2])]
        if node == output:
            cand = [d for d in cand if rail not in (d.nets[0], d.nets[2])] or cand
        if len(cand) != 1:
            break
        d = cand[0]
        used.add(d.name)
        order.append(d.nets[1])
        node = d.nets[2] if d.nets[0] == node else d.nets[0]
    return order


def submitted_answers(path: Path | None) -> tuple[dict[str, str], list[str]]:
    """A student's answers (upper-cased question IDs) and, instead, why they could not be read."""
    if path is None:
        return {}, ["no answers submitted: --answers answers.csv (see TASK.md)"]
    try:
        return {q.upper(): a for q, a in read_answers(path).items()}, []
    except (ValueError, KeyError) as e:
        return {}, [str(e)]
