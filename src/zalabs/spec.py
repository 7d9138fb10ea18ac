"""The specification (specification.toml at the top of the checkout): the values zalabs
promises, each with its reason, read by the code and the tests from this one file."""
from __future__ import annotations

import functools
import tomllib
from pathlib import Path

SPEC_FILE = Path(__file__).resolve().parents[2] / "specification.toml"


class SpecError(RuntimeError):
    """The specification file is missing, unreadable or lacks a value."""


@functools.cache
def _load(path: Path = SPEC_FILE) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}") from None


def count(name: str) -> int:
    """A count limit (time points, trials, rounds) of [counts]."""
    entry = _load().get("counts", {}).get(name)
    if not isinstance(entry, dict) or not isinstance(entry.get("value"), int) or not entry.get("why"):
        raise SpecError(f"{SPEC_FILE}: [counts.{name}] needs an integer value and its why")
    return entry["value"]


def value(section: str, name: str):
    """A stated value: [section.name] with its value and its why (section may be dotted)."""
    table = _load()
    for part in section.split("."):
        table = table.get(part, {})
    entry = table.get(name)
    if not isinstance(entry, dict) or "value" not in entry or not entry.get("why"):
        raise SpecError(f"{SPEC_FILE}: [{section}.{name}] needs a value and its why")
    return entry["value"]


def number(section: str, name: str) -> float:
    v = value(section, name)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{SPEC_FILE}: [{section}.{name}] must be a number, not {v!r}")
    return float(v)


def table(section: str) -> dict:
    """A whole table of the specification (e.g. 'corners', 'sdc.gcd')."""
    t = _load()
    for part in section.split("."):
        t = t.get(part)
        if not isinstance(t, dict):
            raise SpecError(f"{SPEC_FILE}: no table [{section}]")
    return t


def corners() -> dict[str, dict]:
    """The Liberty corners: name -> process, vdd, temp, rc (and why)."""
    out = {}
    for name, c in table("corners").items():
        if not (isinstance(c, dict) and isinstance(c.get("process"), str) and c.get("why")
                and all(isinstance(c.get(k), (int, float)) for k in ("vdd", "temp"))):
            raise SpecError(f"{SPEC_FILE}: [corners.{name}] needs process, vdd, temp, rc and why")
        out[name] = c
    return out


def why(section: str, name: str) -> str:
    """The reason written beside a value."""
    return str(_load().get(section, {}).get(name, {}).get("why", ""))


def library_plan() -> tuple[dict[str, str], dict[str, str]]:
    """The library we mean to ship ([library]): kit cell -> our cell, and our extra cells -> why."""
    lib = _load().get("library", {})
    kit, extra = lib.get("kit"), lib.get("extra")
    if not isinstance(kit, dict) or not kit or not isinstance(extra, dict):
        raise SpecError(f"{SPEC_FILE}: [library.kit] and [library.extra] must be tables")
    ours = list(kit.values()) + list(extra)
    twice = sorted({n for n in ours if ours.count(n) > 1})
    if twice:
        raise SpecError(f"{SPEC_FILE}: planned twice in [library]: {', '.join(twice)}")
    if not all(isinstance(v, str) and v.startswith("za_") for v in kit.values()):
        raise SpecError(f"{SPEC_FILE}: every [library.kit] value must be one of our cell names (za_...)")
    if not all(isinstance(v, str) and v for v in extra.values()):
        raise SpecError(f"{SPEC_FILE}: every [library.extra] cell needs its reason")
    return dict(kit), dict(extra)
