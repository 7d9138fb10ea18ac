"""Everything the kit tells us, read from the kit at run time.

Layer numbers come from the kit's sg13g2.lyp, rule values by the kit's rule ID
(M1_a, Cnt_a, Gat_c ...) from the kit's DRC tech JSON. No number is copied in.
"""
from __future__ import annotations

import functools
import json
import os
import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path


# The kit's folder under $PDK_ROOT, and the value of $PDK for every tool we start: the kit's
# ngspice .spiceinit loads its OSDI models from $PDK_ROOT/$PDK, and the machine's default PDK
# names another kit.
KIT = "ihp-sg13g2"


class SetupError(RuntimeError):
    """A missing kit, tool or input: reported as one line, exit code 2."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError(f"PDK_ROOT is not set (it must point at the folder holding {KIT})")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {KIT} kit")
    return kit


def kit_path(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise SetupError(f"kit file missing: {p}")
    return p


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool '{name}' not found on PATH")
    return path


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise SetupError("PYTHON_EXE (the Python that runs the kit's run_drc.py/run_lvs.py) is not set or missing")
    return exe


# Kit files we read (paths inside $PDK_ROOT/ihp-sg13g2).
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# The kit's PCell tech JSON: holds a few rule values the DRC JSON leaves to the deck (Mn_c1).
PCELL_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
STD_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STD_CELLLIST = "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STD_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
NGSPICE_DIR = "libs.tech/ngspice"


@functools.cache
def layers() -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), from the kit's layer properties file."""
    out: dict[str, tuple[int, int]] = {}
    for props in ET.parse(kit_path(LYP)).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (src or "").strip())
        if name and m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


def layer(name: str) -> tuple[int, int]:
    """A kit layer by name; 'Metal1' means 'Metal1.drawing'."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return layers()[full]
    except KeyError:
        raise SetupError(f"layer {full} not in the kit's sg13g2.lyp") from None


@functools.cache
def _rules() -> dict[str, float]:
    rules = json.loads(kit_path(RULES_JSON).read_text())["drc_rules"]
    pcell = json.loads(kit_path(PCELL_JSON).read_text()).get("techParams", {})
    return {**pcell, **rules}  # the DRC deck's values win where both name a rule


def rule(rule_id: str) -> float:
    """A rule value in um by the kit's rule ID, e.g. rule('M1_b')."""
    try:
        return float(_rules()[rule_id])
    except KeyError:
        raise SetupError(f"rule {rule_id} not in the kit's {RULES_JSON} or {PCELL_JSON}") from None


DBU = 0.001  # um per database unit: the kit's GDS and Magic's output


def dbu(um: float) -> int:
    """um -> database units, snapped to the kit's manufacturing grid."""
    grid = round(rule("grid") / DBU)
    return int(round(um / DBU / grid)) * grid
