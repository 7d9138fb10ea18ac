"""A real design synthesised onto one library alone (yosys + ABC), as a synthesis user maps it:
which cells ABC picks, how many and how much area, on our typical Liberty and on the kit's.

The design is ORFS's gcd (its Verilog where ORFS keeps it). The script is yosys's own flow,
`synth -flatten; dfflibmap; abc; opt_clean; stat` with one Liberty; ABC has no randomness, so
the same Liberty gives the same netlist on any machine.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .procs import run
from .tech import SetupError, tool


@dataclass(frozen=True)
class Mapped:
    """What one synthesis run gave: cells by type, total and sequential area (um2)."""
    liberty: Path
    cells: dict[str, int]
    area: float
    sequential_area: float

    @property
    def count(self) -> int:
        return sum(self.cells.values())

    def comb(self, sequential: set[str]) -> tuple[int, float]:
        """Combinational cells and their area."""
        return (sum(n for c, n in self.cells.items() if c not in sequential),
                round(self.area - self.sequential_area, 4))


def sequential_cells(liberty: Path) -> set[str]:
    """The cells of a Liberty with an ff or latch group."""
    text = liberty.read_text()
    found = set()
    for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text):
        nxt = text.find("cell (", m.end())
        body = text[m.end(): nxt if nxt > 0 else len(text)]
        if re.search(r"\b(ff|latch|ff_bank|latch_bank)\s*\(", body):
            found.add(m.group(1))
    return found


def synthesize(verilog: Path, top: str, liberty: Path, work: Path) -> Mapped:
    """yosys + ABC of `top` onto `liberty` alone; the log and stat.json stay in work."""
    verilog, liberty, work = Path(verilog).resolve(), Path(liberty).resolve(), Path(work).resolve()
    for p in (verilog, liberty):
        if not p.is_file():
            raise SetupError(f"synthesis input missing: {p}")
    work.mkdir(parents=True, exist_ok=True)
    stat = work / "stat.json"
    stat.unlink(missing_ok=True)
    script = work / "synth.ys"
    script.write_text("\n".join([
        f"read_verilog {verilog}",
        f"synth -top {top} -flatten",
        "delete t:$scopeinfo",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {stat} stat -json -liberty {liberty}",
    ]) + "\n")
    proc = run([tool("yosys"), "-q", "-l", str(work / "yosys.log"), str(script)], what="yosys",
               capture=True)
    if proc.returncode != 0 or not stat.is_file():
        raise SetupError(f"yosys failed on {verilog.name} with {liberty.name} (see {work / 'yosys.log'})")
    mods = json.loads(stat.read_text())["modules"]
    mod = mods.get(f"\\{top}") or next(iter(mods.values()))
    return Mapped(liberty, dict(sorted(mod["num_cells_by_type"].items())), float(mod["area"]),
                  float(mod.get("sequential_area", 0.0)))
