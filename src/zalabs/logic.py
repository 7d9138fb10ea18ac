"""Series/parallel switch networks: the pull-down from the complement, the pull-up as its dual."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import count

from .cellgen import Fet


@dataclass(frozen=True)
class Series:
    """Switches in series, listed from the output node towards the rail."""
    parts: tuple

    def __init__(self, *parts):
        object.__setattr__(self, "parts", parts)


@dataclass(frozen=True)
class Parallel:
    parts: tuple

    def __init__(self, *parts):
        object.__setattr__(self, "parts", parts)


def dual(net):
    """Series <-> parallel, as the lecture builds the PUN from the PDN."""
    if isinstance(net, str):
        return net
    other = Parallel if isinstance(net, Series) else Series
    return other(*(dual(p) for p in net.parts))


def inputs(net) -> list[str]:
    if isinstance(net, str):
        return [net]
    return [i for p in net.parts for i in inputs(p)]


def fets(net, kind: str, top: str, rail: str, width, prefix: str, inner: str) -> list[Fet]:
    """Transistors of a network between node `top` (output side) and `rail`.

    width: a number, or a callable (input name, position from the output) -> um.
    Inner series nodes are named inner + 1, 2, ...
    """
    names, nodes = count(), count(1)
    out: list[Fet] = []

    def walk(n, hi: str, lo: str, depth: int) -> None:
        if isinstance(n, str):
            w = width(n, depth) if callable(width) else width
            out.append(Fet(f"{prefix}{next(names)}", kind, hi, n, lo, w))
        elif isinstance(n, Series):
            nodes_ = [hi] + [f"{inner}{next(nodes)}" for _ in n.parts[:-1]] + [lo]
            for i, p in enumerate(n.parts):
                walk(p, nodes_[i], nodes_[i + 1], depth + i)
        else:
            for p in n.parts:
                walk(p, hi, lo, depth)

    walk(net, top, rail, 0)
    return out
