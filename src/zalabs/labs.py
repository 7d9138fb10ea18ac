"""Lab discovery: each labs/labNN_topic/ folder has checker.py (its LAB spec) and reference.py."""
from __future__ import annotations

import importlib
import importlib.util
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import ModuleType
from typing import Callable

from .tech import SetupError


@dataclass
class CellSpec:
    """A cell a lab grades: its hand-written schematic and Verilog model, its pins."""
    name: str
    inputs: list[str]
    outputs: list[str]
    kit_nearest: str                      # the kit cell we compare with
    asymmetric: bool = False              # inputs are not interchangeable in the layout
    power: tuple[str, str] = ("VDD", "VSS")
    clock: str | None = None              # the clock input of a sequential cell (LEF USE CLOCK)

    @property
    def pins(self) -> list[str]:
        return self.inputs + self.outputs + list(self.power)


@dataclass
class LabSpec:
    id: str
    title: str
    cells: list[CellSpec]
    checks: list[str]
    # (cell, extracted devices) -> list of (evidence, passed) for the sizing rule of TASK.md
    sizing: Callable | None = None
    # GradeContext -> list[Check]: checks that read the extracted netlist's structure (stack
    # order, widths by position, stage graph); they run whenever an extraction exists
    structure: Callable | None = None
    # GradeContext -> list[Check]: the lab's own measurements and questions; they need a sound
    # cell and run only once LVS and EXT.function have passed
    extra: Callable | None = None
    # the check IDs `extra` reports (reported as not measured when it cannot run)
    measures: list[str] = field(default_factory=list)
    # GradeContext -> {file name: text}: the model answer files (solution/) for the reference
    solution: Callable | None = None
    folder: Path = field(default=Path("."))
    corners: tuple[str, ...] = ("typ", "slow", "fast")  # of EXT.function
    # the failed checks that stop `extra` (a lab whose measurements show more than EXT.function
    # about what the cell does wrong, such as a reset synchroniser's release, needs LVS only)
    measure_needs: tuple[str, ...] = ("LVS", "EXT.function")

    def cell(self, name: str) -> CellSpec | None:
        return next((c for c in self.cells if c.name == name), None)

    def cdl(self, cell: str) -> Path:
        from .catalogue import cell as library_cell
        return library_cell(cell).cdl

    def verilog(self, cell: str) -> Path:
        from .catalogue import cell as library_cell
        return library_cell(cell).verilog


@dataclass
class GradeContext:
    """What a lab's own checks get: the student's cell, its extraction and submitted files."""
    lab: LabSpec
    spec: CellSpec
    cell_gds: Path
    work: Path
    spice: Path | None          # extracted netlist (None when extraction failed)
    table: Path | None = None   # the student's submitted table (--table)
    answers: Path | None = None  # the student's answers (--answers)
    devices: list = field(default_factory=list)  # LVS-extracted devices
    schematic: Path | None = None  # the schematic LVS compared with (the student's or cells/NAME.cdl)
    lvs: object | None = None   # signoff.LvsResult (its lvsdb pairs layout nets with schematic nets)


def solution_files(lab: LabSpec) -> dict[str, Path]:
    """The committed model answers the reference is graded with: solution/delays.csv etc."""
    d = lab.folder / "solution"
    return {p.stem: p for p in sorted(d.glob("*.csv"))} if d.is_dir() else {}


def labs_dir() -> Path:
    env = os.environ.get("ZALABS_LABS")
    d = Path(env) if env else Path(__file__).resolve().parents[2] / "labs"
    if not d.is_dir():
        raise SetupError(f"labs folder not found at {d} (set ZALABS_LABS)")
    return d


def _package(folder: Path) -> str:
    """Import a lab folder as the package zalabs_<labNN> (its modules use relative imports)."""
    name = f"zalabs_{folder.name.split('_')[0]}"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, folder / "__init__.py",
                                                      submodule_search_locations=[str(folder)])
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return name


def lab_folders() -> dict[str, Path]:
    return {p.name.split("_")[0]: p for p in sorted(labs_dir().glob("lab[0-9][0-9]_*")) if (p / "checker.py").exists() and (p / "__init__.py").exists()}


def load_lab(lab_id: str) -> LabSpec:
    folders = lab_folders()
    key = lab_id.split("_")[0]
    if key not in folders:
        raise SetupError(f"no lab '{lab_id}' (labs: {', '.join(folders) or 'none'})")
    lab = importlib.import_module(f"{_package(folders[key])}.checker").LAB
    lab.folder = folders[key]
    return lab


def reference(lab: LabSpec) -> ModuleType:
    return importlib.import_module(f"{_package(lab.folder)}.reference")


def all_labs() -> list[LabSpec]:
    return [load_lab(k) for k in lab_folders()]
