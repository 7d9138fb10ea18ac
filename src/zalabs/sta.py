"""OpenSTA on our Liberty views: read them with no warning, time a chain of our cells.

OpenSTA is run as `sta -no_init -exit script.tcl`; every line of its output that carries
the word warning or error counts as a problem (a Liberty that OpenSTA only half understands
would otherwise time silently wrong).
"""
from __future__ import annotations

import re

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import procs
from .labs import CellSpec
from .tech import tool

_PROBLEM = re.compile(r"\b(warning|error)\b", re.I)


@dataclass
class StaRun:
    output: str
    returncode: int
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.returncode == 0 and not self.problems


def run_sta(script: str, work_dir: Path | None = None) -> StaRun:
    """Run one Tcl script in OpenSTA; problems = warning/error lines (and a bad exit)."""
    sta = tool("sta")
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_sta_"))
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "run.tcl"
    tcl.write_text(script)
    proc = procs.run([sta, "-no_init", "-exit", str(tcl.resolve())], cwd=work)
    out = proc.stdout + proc.stderr
    (work / "run.log").write_text(out)
    problems = [l.strip() for l in out.splitlines() if _PROBLEM.search(l)]
    if proc.returncode != 0 and not problems:
        problems.append(f"sta exited {proc.returncode}")
    return StaRun(out, proc.returncode, problems)


def _tcl_path(p: Path) -> str:
    return "{" + str(Path(p).resolve()) + "}"


def check_liberty(libs: list[Path], work_dir: Path | None = None) -> StaRun:
    """Read every Liberty in order (put the kit's first when ours refer to kit cells)."""
    script = "\n".join(f"read_liberty {_tcl_path(p)}" for p in libs) + "\n"
    return run_sta(script, work_dir)


def chain_verilog(cells: list[CellSpec], top: str = "za_chain") -> str:
    """Structural Verilog: IN -> cells[0] -> ... -> cells[-1] -> OUT through each cell's first
    input; every other input is its own top-level port (STA needs no logic values)."""
    ports, body, wires = ["IN"], [], []
    net = "IN"
    for k, c in enumerate(cells):
        out = "OUT" if k == len(cells) - 1 else f"n{k}"
        if out != "OUT":
            wires.append(out)
        conns = [f".{c.inputs[0]}({net})"]
        for p in c.inputs[1:]:
            side = f"S{k}_{p}"
            ports.append(side)
            conns.append(f".{p}({side})")
        conns.append(f".{c.outputs[0]}({out})")
        body.append(f"  {c.name} u{k} ({', '.join(conns)});")
        net = out
    lines = [f"module {top} ({', '.join(ports + ['OUT'])});",
             f"  input {', '.join(ports)};", "  output OUT;"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    return "\n".join(lines + body + ["endmodule", ""])


@dataclass
class Stage:
    pin: str  # instance/pin as OpenSTA prints it
    rise: bool
    cap: float | None  # net load at a driver pin, lib units
    slew: float
    delay: float
    time: float


@dataclass
class ChainTiming:
    run: StaRun
    delay: float | None  # data arrival at OUT, lib time units (max path)
    stages: list[Stage]
    verilog: str

    @property
    def ok(self) -> bool:
        return self.run.ok and self.delay is not None


_ROW = re.compile(r"^\s*(?:(-?[\d.]+)\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)")


def time_chain(libs: list[Path], cells: list[CellSpec], input_slew: float, output_load: float,
               work_dir: Path | None = None, path_delay: str = "max") -> ChainTiming:
    """Time IN -> OUT through the chain (input_slew and output_load in the Liberty's units);
    returns the arrival time at OUT of the `path_delay` (max/min) path and its stages."""
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="zalabs_chain_"))
    work.mkdir(parents=True, exist_ok=True)
    v = chain_verilog(cells)
    (work / "chain.v").write_text(v)
    script = "\n".join([*(f"read_liberty {_tcl_path(p)}" for p in libs),
                        f"read_verilog {_tcl_path(work / 'chain.v')}",
                        "link_design za_chain",
                        f"set_input_transition {input_slew!r} [get_ports IN]",
                        f"set_load {output_load!r} [get_ports OUT]",
                        "report_checks -unconstrained -from [get_ports IN] -to [get_ports OUT] "
                        f"-path_delay {path_delay} -fields {{slew cap input_pins}} -digits 6", ""])
    run = run_sta(script, work)
    stages, delay = [], None
    for line in run.output.splitlines():
        if "data arrival time" in line:
            delay = float(line.split()[0])
            break
        m = _ROW.match(line)
        if m and not line.strip().endswith("external delay"):
            cap = float(m.group(1)) if m.group(1) else None
            stages.append(Stage(m.group(6), m.group(5) == "^", cap, float(m.group(2)),
                                float(m.group(3)), float(m.group(4))))
    return ChainTiming(run, delay, stages, v)
