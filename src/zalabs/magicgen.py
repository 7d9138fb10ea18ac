"""Transistors from Magic's IHP device generators, all devices of a build in one call."""
from __future__ import annotations

import os

from dataclasses import dataclass
from pathlib import Path

from . import procs
from .tech import KIT, MAGICRC, SetupError, kit_path, tool


@dataclass(frozen=True)
class Device:
    kind: str          # "n" -> sg13_lv_nmos, "p" -> sg13_lv_pmos
    w: float           # um, one finger
    l: float = 0.13    # um

    @property
    def model(self) -> str:
        return {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[self.kind]

    @property
    def cell_name(self) -> str:
        return f"za_dev_{self.kind}_w{round(self.w * 1000)}_l{round(self.l * 1000)}"


# Generator switches that would break a standard cell (TOOLCHAIN.md): no Via1/Metal2
# on the terminals, no D/S/G port texts, no guard ring, gate contacts drawn by us.
_SWITCHES = "nf 1 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 topc 0 botc 0"


def _script(devices: list[Device], out_dir: Path) -> str:
    lines = ["crashbackups stop", "drc off"]
    for d in devices:
        lines += [
            f"load {d.cell_name} -silent",
            "box values 0 0 0 0",
            f"set p [dict merge [sg13g2::{d.model}_defaults] [dict create w {d.w} l {d.l} {_SWITCHES}]]",
            f"set p [sg13g2::{d.model}_check $p]",
            f"sg13g2::{d.model}_draw $p",
            "select top cell",
            f"gds write {out_dir / (d.cell_name + '.gds')}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices: set[Device] | list[Device], out_dir: Path) -> dict[Device, Path]:
    """GDS of each device, generating the missing ones in one batched Magic run."""
    out_dir = out_dir.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {d: out_dir / f"{d.cell_name}.gds" for d in devices}
    missing = sorted((d for d, p in paths.items() if not p.exists()), key=lambda d: d.cell_name)
    if missing:
        script = out_dir / "generate.tcl"
        script.write_text(_script(missing, out_dir))
        cmd = [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit_path(MAGICRC)), str(script)]
        proc = procs.run(cmd, cwd=out_dir, env={**os.environ, "PDK": KIT},
                         what="magic device generation")
        bad = [d for d in missing if not paths[d].exists()]
        if bad:
            tail = (proc.stdout + proc.stderr).strip().splitlines()[-5:]
            raise SetupError(f"magic did not generate {bad[0].cell_name}: {' | '.join(tail)}")
    return paths
