"""Parasitic (C-only) extraction of one cell with Magic, and a reader for its netlist.

Magic's C-only extraction is used on purpose: extresist on this Magic version
double-counts coupling capacitance (see TOOLCHAIN.md), which would skew graded delays.
"""
from __future__ import annotations

import re

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import procs
from .tech import MAGICRC, SetupError, kit_path, layer, tool


class ExtractError(RuntimeError):
    """Magic ran but gave no usable netlist for the cell."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, ...]  # MOS: (drain, gate, source, bulk)
    w: float | None  # metres
    l: float | None  # metres
    params: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: list[str]  # in .subckt order
    devices: list[Device]
    coupling: list[tuple[str, str, float]]  # every C element: (net a, net b, farads)

    @property
    def caps(self) -> dict[str, float]:
        return net_caps(self.coupling)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_value(text: str) -> float:
    """'0.18104f' -> 1.8104e-16; SPICE scale suffixes, trailing unit letters ignored."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def metal1_labels(gds: Path, top: str) -> set[str]:
    """Names on Metal1.text (the pin labels, as the kit cells carry them) in the top cell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SetupError(f"{gds} has no cell {top}")
    li = ly.find_layer(*layer("Metal1.text"))
    if li is None:
        return set()
    return {s.text_string for s in cell.shapes(li).each() if s.is_text()}


def extract(gds: Path, top: str, out_dir: Path) -> Path:
    """Extract `top` from `gds` with Magic (devices + parasitic C); returns the SPICE file.

    The file holds `.subckt top <ports>`; read the port order with `subckt_ports`.
    All Magic output (.ext files, log, script) stays in out_dir.
    """
    gds = Path(gds).resolve()
    out_dir = Path(out_dir).resolve()
    magic = tool("magic")
    rc = kit_path(MAGICRC)
    if not gds.is_file():
        raise SetupError(f"GDS not found: {gds}")
    labels = metal1_labels(gds, top)  # also checks the top cell exists: Magic would silently create it
    out_dir.mkdir(parents=True, exist_ok=True)
    spice = out_dir / f"{top}.spice"
    spice.unlink(missing_ok=True)
    # Magic reads Metal1.text (8/25) as plain text labels and only a text sitting on a
    # Metal1.pin (8/2) shape becomes a port; `port makeall` makes every label a port so a
    # layout whose pin shape is missing or off the label still keeps its pins.
    script = out_dir / f"{top}.extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {{{gds}}}",
        f"load {{{top}}} -silent",
        "select top cell",
        "port makeall",
        "extract style ngspice()",
        "extract all",
        "ext2sim labels on",
        "ext2spice hierarchy off",  # flat netlist: caps and devices in one subckt
        "ext2spice subcircuit top on",  # emit .subckt with the ports even for the top cell
        "ext2spice cthresh 0",
        f"ext2spice -o {{{spice}}}",
        "quit -noprompt",
        "",
    ]))
    proc = procs.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                     cwd=out_dir, what=f"magic extraction of {top}")
    log = out_dir / f"{top}.extract.log"
    log.write_text(proc.stdout + proc.stderr)
    if not spice.is_file():
        raise ExtractError(f"magic wrote no netlist for {top} (exit {proc.returncode}, see {log})")
    # Magic tags some caps '**FLOATING' on the element line: ngspice reads that as a parameter.
    text = re.sub(r"[ \t]+\*\*FLOATING", "", spice.read_text())
    spice.write_text(_sorted_caps(text))
    ports = subckt_ports(spice, top)
    missing = sorted(labels - set(ports))
    if missing:
        raise ExtractError(f"Metal1 labels {missing} of {top} are not ports of the extracted "
                           f"subckt (ports {ports}; see {log})")
    return spice


def _sorted_caps(text: str) -> str:
    """Magic writes the coupling capacitors in a hash order, and each one's two nodes in either
    order, that change from run to run and with the folder it runs in: put each capacitor's
    nodes in name order, sort the capacitors and number them in that order, so that one layout
    always gives the same netlist (and the same simulation, to the last digit)."""
    lines = text.splitlines()
    caps = [i for i, l in enumerate(lines) if re.match(r"C\d+\s", l)]
    if not caps:
        return text

    def canonical(line: str) -> str:
        _, a, b, rest = line.split(None, 3)
        return " ".join((*sorted((a, b)), rest))
    body = sorted(canonical(lines[i]) for i in caps)
    for k, (i, rest) in enumerate(zip(caps, body)):
        lines[i] = f"C{k} {rest}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _text(spice: Path | str) -> str:
    return spice.read_text() if isinstance(spice, Path) else spice


def subckt_ports(spice: Path | str, cell: str) -> list[str]:
    """Port names of `.subckt cell` in order (a Path is read; a str is netlist text)."""
    for line in _logical_lines(_text(spice)):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise ExtractError(f"no .subckt {cell} in the netlist")


def parse_netlist(spice: Path | str, cell: str | None = None) -> Netlist:
    """Ports, devices and capacitors of one subckt (the first one if cell is None)."""
    lines = _logical_lines(_text(spice))
    inside, name, ports = False, None, []
    devices: list[Device] = []
    coupling: list[tuple[str, str, float]] = []
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if inside or (cell is not None and tok[1] != cell):
                continue
            inside, name, ports = True, tok[1], [t for t in tok[2:] if "=" not in t]
            continue
        if key == ".ends":
            if inside:
                break
            continue
        if not inside or key.startswith("."):
            continue
        kind = key[0]
        if kind == "c":
            coupling.append((tok[1], tok[2], spice_value(tok[3])))
        elif kind in "xm":
            params = {}
            pos = []
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    try:
                        params[k.lower()] = spice_value(v)
                    except ValueError:
                        pass
                else:
                    pos.append(t)
            devices.append(Device(tok[0], pos[-1], tuple(pos[:-1]),
                                  params.get("w"), params.get("l"), params))
    if name is None:
        raise ExtractError(f"no .subckt {cell or ''} in the netlist".replace("  ", " "))
    return Netlist(name, ports, devices, coupling)


def net_caps(coupling: list[tuple[str, str, float]]) -> dict[str, float]:
    """Each net's total capacitance: every C touching it, to ground or to another net."""
    tot: dict[str, float] = {}
    for a, b, c in coupling:
        if a == b:
            continue
        tot[a] = tot.get(a, 0.0) + c
        tot[b] = tot.get(b, 0.0) + c
    return tot


def parse_caps(spice: Path | str, cell: str | None = None) -> dict[str, float]:
    """net -> total extracted capacitance in farads (coupling counted on both nets)."""
    return parse_netlist(spice, cell).caps


def parse_devices(spice: Path | str, cell: str | None = None) -> list[Device]:
    return parse_netlist(spice, cell).devices
