"""A student's own schematic (CDL) for labs in which the student sizes the cell.

The kit LVS compares W and L, so a lab that grades a design (lab09: the filter's window) lets the
student hand in the schematic the layout is compared with. Only the cell's own .SUBCKT block is
kept (device lines, comments dropped): no .INCLUDE, .LIB or other control line of a student's
file ever reaches the kit's LVS, and a file without the block is a failing LVS, not a crash.
"""
from __future__ import annotations

import re
from pathlib import Path

MAX_BYTES = 1 << 20   # a schematic of one cell is a few hundred bytes
MAX_DEVICES = 200


class SchematicError(ValueError):
    """The file holds no usable schematic of the cell (graded as a failing LVS)."""


def _lines(text: str) -> list[str]:
    """Logical lines: '+' continuations joined, comments ('*' lines, '$' / ';' tails) dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def cell_block(path: Path, cell: str, pins: list[str]) -> str:
    """The .SUBCKT `cell` block of the file as clean CDL text; SchematicError says why not."""
    path = Path(path)
    if path.stat().st_size > MAX_BYTES:
        raise SchematicError(f"{path.name} is {path.stat().st_size} bytes: not a schematic of one cell")
    data = path.read_bytes()
    if b"\0" in data:
        raise SchematicError(f"{path.name} is not a text file")
    lines = _lines(data.decode("utf-8", errors="replace"))
    start = next((k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)), None)
    if start is None:
        raise SchematicError(f"{path.name} has no .SUBCKT {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise SchematicError(f"{path.name}: .SUBCKT {cell} has no .ENDS")
    head = lines[start].split()[2:]
    if sorted(p.upper() for p in head) != sorted(p.upper() for p in pins):
        raise SchematicError(f"{path.name}: .SUBCKT {cell} pins {' '.join(head) or '(none)'}, "
                             f"expected {' '.join(pins)}")
    body = lines[start + 1:end]
    bad = [l for l in body if not re.match(r"[mM]\S*\s", l)]
    if bad:
        raise SchematicError(f"{path.name}: only MOS device lines (M-form, as the kit's CDL) may stand "
                             f"in .SUBCKT {cell}; found '{bad[0][:60]}'")
    if not body or len(body) > MAX_DEVICES:
        raise SchematicError(f"{path.name}: .SUBCKT {cell} holds {len(body)} devices")
    return "\n".join([f"* {cell}: the student's schematic ({path.name}), its .SUBCKT block only",
                      f".SUBCKT {cell} {' '.join(head)}", *body, ".ENDS", ""])
