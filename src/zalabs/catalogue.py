"""The library catalogue: every cell we ship, its function, drive, pins and where it comes from.

A cell here is a function of typed parameters (a generator of zalabs.cells and its arguments);
drive strengths are parameters of one generator, not copied files. Labs import the cells they
teach from here. Each cell's hand-written schematic and Verilog model live in cells/ at the root
of the repository (cells/NAME.cdl, cells/NAME.v), never derived from the layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .labs import CellSpec
from .tech import SetupError

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"

# Kinds: what the library's views and checks do with a cell.
COMB, SEQ, TIE, FILL, DECAP = "comb", "seq", "tie", "fill", "decap"


@dataclass(frozen=True)
class CellDef:
    name: str
    function: str                 # Liberty function of the output ('' for cells without logic)
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    kind: str
    drive: int
    footprint: str                # cells of one footprint are swappable (Liberty cell_footprint)
    kit_nearest: str              # the kit cell we compare with
    build: Callable[[Path, Path], object] = field(compare=False, repr=False)
    source: str = ""              # the generator and the lab that teaches the cell, if any
    asymmetric: bool = False      # inputs are not interchangeable in the layout
    clock: str | None = None      # the clock pin of a sequential cell
    asyncs: tuple[tuple[str, int], ...] = ()  # asynchronous pins and their active level
    async_q: int = 0              # Q while the asynchronous pin is active (0 clear, 1 preset)
    dont_use: bool = False        # never chosen by synthesis or the resizer (Liberty dont_use)
    latency: int = 1              # rising CLK edges from D to Q (2: a two-flop synchroniser)

    @property
    def roles(self):
        """The clocked bench's roles of a sequential cell's pins (zalabs.seqsim)."""
        from .seqsim import Roles
        a = {p for p, _ in self.asyncs}
        return Roles(self.clock, tuple(p for p in self.inputs if p != self.clock and p not in a),
                     self.outputs, self.asyncs)

    @property
    def flop(self):
        """The pins of a one-output flip-flop as seqchar characterises it."""
        from .seqchar import Flop
        if self.kind != SEQ or len(self.outputs) != 1 or len(self.asyncs) > 1:
            raise SetupError(f"{self.name} is not a one-output flip-flop")
        data = [p for p in self.inputs if p != self.clock and p not in dict(self.asyncs)]
        if len(data) > 1:
            raise SetupError(f"{self.name}: at most one data pin expected, got {data}")
        a = self.asyncs[0] if self.asyncs else None
        if a and a[1] != 0:
            raise SetupError(f"{self.name}: seqchar takes active-low asynchronous pins only")
        # no data pin (the reset synchroniser): next state 1
        return Flop(self.name, self.clock, data[0] if data else None, self.outputs[0],
                    a[0] if a else None, self.async_q, latency=self.latency)

    @property
    def spec(self) -> CellSpec:
        return CellSpec(self.name, list(self.inputs), list(self.outputs), self.kit_nearest,
                        self.asymmetric, clock=self.clock)

    @property
    def cdl(self) -> Path:
        return CELLS_DIR / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return CELLS_DIR / f"{self.name}.v"


def _defs() -> list[CellDef]:
    return (_release1() + _library_basic() + _library_inverted_inputs() + _library_complex()
            + _sequential() + _filters() + _syncs() + _reset_sync())


def _library_basic() -> list[CellDef]:
    """Drives of the inverter and buffer, NAND/NOR/AND/OR, tie, fill and decap cells."""
    from . import cells as g

    def fill(n):
        return CellDef(f"za_fill_{n}", "", (), (), FILL, n, "fill", f"sg13g2_fill_{n}",
                       lambda out, dev: g.fill(out, dev, f"za_fill_{n}", n), "cells.fill")

    def decap(n, sites, fingers):
        return CellDef(f"za_decap_{n}", "", (), (), DECAP, n, "decap", f"sg13g2_decap_{n}",
                       lambda out, dev: g.decap(out, dev, f"za_decap_{n}", sites, fingers), "cells.decap")

    def inv(n):
        return CellDef(f"za_inv_{n}", "!A", ("A",), ("Y",), COMB, n, "inv", f"sg13g2_inv_{n}",
                       lambda out, dev: g.invn(out, dev, f"za_inv_{n}", n), "cells.invn")

    # Buffers: input stage fingers and widths as the kit's (its CDL), n output fingers.
    bufs = {1: (1, 0.55, 0.84), 2: (1, 0.64, 1.0), 4: (2, 0.37, 0.84), 8: (3, 0.74, 1.12)}

    def buf(n):
        f1, wn1, wp1 = bufs[n]
        return CellDef(f"za_buf_{n}", "A", ("A",), ("X",), COMB, n, "buf", f"sg13g2_buf_{n}",
                       lambda out, dev: g.buf(out, dev, f"za_buf_{n}", f1, n, wn1, wp1), "cells.buf")

    # AND2/OR2: (function, first stage, its NMOS and PMOS width um) as the kit's first stage.
    gates = {"and2": ("A&B", "nand2", 0.64, 0.84), "or2": ("A|B", "nor2", 0.55, 0.84)}

    def gate_inv(kind, n):
        fn, first, wn1, wp1 = gates[kind]
        name = f"za_{kind}_{n}"
        return CellDef(name, fn, ("A", "B"), ("X",), COMB, n, kind, f"sg13g2_{kind}_{n}",
                       lambda out, dev: g.two_stage(out, dev, name, first, 1, n, wn1, wp1),
                       "cells.two_stage", True)

    return [
        *(inv(n) for n in (2, 4, 8)),
        *(buf(n) for n in (1, 2, 4, 8)),
        # NAND2/NOR2 of drive 2: two fingers per input (kit nand2_2 NMOS 0.72 um per finger), the
        # input next to Y as the kit's (nand2_2 A, nor2_2 B).
        CellDef("za_nand2_2", "!(A&B)", ("A", "B"), ("Y",), COMB, 2, "nand2", "sg13g2_nand2_2",
                lambda out, dev: g.gate2x2("nand", out, dev, "za_nand2_2", 0.72, g.WP),
                "cells.gate2x2", True),
        CellDef("za_nor2_2", "!(A|B)", ("A", "B"), ("Y",), COMB, 2, "nor2", "sg13g2_nor2_2",
                lambda out, dev: g.gate2x2("nor", out, dev, "za_nor2_2", g.WN, g.WP, outer="B"),
                "cells.gate2x2", True),
        # AND2/OR2 of drive 1 and 2: NAND2/NOR2 (stack orders and widths as the kit's first
        # stage) and an n-finger output inverter.
        *(gate_inv(kind, n) for n in (1, 2) for kind in ("and2", "or2")),
        # NAND3 and NOR3 (its dual, PMOS stack) with the kit's stack orders: A next to Y in the
        # NAND3, C next to Y in the NOR3.
        CellDef("za_nand3_1", "!(A&B&C)", ("A", "B", "C"), ("Y",), COMB, 1, "nand3", "sg13g2_nand3_1",
                lambda out, dev: g.nand(out, dev, "za_nand3_1", ["A", "B", "C"], [g.WN] * 3, g.WP),
                "cells.nand", True),
        CellDef("za_nor3_1", "!(A|B|C)", ("A", "B", "C"), ("Y",), COMB, 1, "nor3", "sg13g2_nor3_1",
                lambda out, dev: g.nor(out, dev, "za_nor3_1", ["C", "B", "A"], [g.WP] * 3, g.WN),
                "cells.nor", True),
        CellDef("za_tiehi", "1", (), ("L_HI",), TIE, 1, "tiehi", "sg13g2_tiehi",
                lambda out, dev: g.tie(out, dev, "za_tiehi", True), "cells.tie"),
        CellDef("za_tielo", "0", (), ("L_LO",), TIE, 1, "tielo", "sg13g2_tielo",
                lambda out, dev: g.tie(out, dev, "za_tielo", False), "cells.tie"),
        *(fill(n) for n in (1, 2, 4, 8)),
        # Same widths as the kit's decap_4 (4 sites) and decap_8 (7 sites).
        decap(4, 4, 1),
        decap(8, 7, 2),
    ]


def _library_inverted_inputs() -> list[CellDef]:
    """NAND/NOR with one inverted input (zalabs.bubbled: the input's inverter and the gate in one
    row), NOR3 of drive 2 and NOR4 of drives 1 and 2 (cells.nor, cells.norx2). Pin names and
    functions as the kit's cells of the same name, so a netlist maps one to one."""
    from . import bubbled as b
    from . import cells as g

    def gate2b(kind, n):
        name = f"za_{kind}2b_{n}"
        fn, ins = {"nand": ("!(!A_N&B)", ("A_N", "B")), "nor": ("!(A|!B_N)", ("A", "B_N"))}[kind]
        return CellDef(name, fn, ins, ("Y",), COMB, n, f"{kind}2b", f"sg13g2_{kind}2b_{n}",
                       lambda out, dev: b.gate2b(kind, out, dev, name, n), "bubbled.gate2b", True)

    def norx2(k):
        name = f"za_nor{k}_2"
        ins = tuple("ABCD"[:k])
        return CellDef(name, "!(" + "|".join(ins) + ")", ins, ("Y",), COMB, 2, f"nor{k}",
                       f"sg13g2_nor{k}_2", lambda out, dev: g.norx2(out, dev, name, list(reversed(ins))),
                       "cells.norx2", True)

    return [
        *(gate2b(kind, n) for kind in ("nand", "nor") for n in (1, 2)),
        CellDef("za_nand3b_1", "!(!A_N&B&C)", ("A_N", "B", "C"), ("Y",), COMB, 1, "nand3b",
                "sg13g2_nand3b_1", lambda out, dev: b.nand3b(out, dev, "za_nand3b_1"),
                "bubbled.nand3b", True),
        # NOR4 with the kit's stack order: D next to Y, A next to VDD.
        CellDef("za_nor4_1", "!(A|B|C|D)", ("A", "B", "C", "D"), ("Y",), COMB, 1, "nor4",
                "sg13g2_nor4_1",
                lambda out, dev: g.nor(out, dev, "za_nor4_1", ["D", "C", "B", "A"], [g.WP] * 4),
                "cells.nor", True),
        norx2(3),
        norx2(4),
    ]


def _library_complex() -> list[CellDef]:
    """AOI/OAI, XOR/XNOR and the multiplexer (zalabs.complexgates)."""
    from . import complexgates as cg

    def aoi(name, kind, groups):
        return lambda out, dev: cg.aoi(out, dev, name, kind, groups)

    return [
        CellDef("za_a21oi_1", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), COMB, 1, "a21oi",
                "sg13g2_a21oi_1", aoi("za_a21oi_1", "aoi", (("A1", "A2"), ("B1",))),
                "complexgates.aoi", True),
        CellDef("za_o21ai_1", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), COMB, 1, "o21ai",
                "sg13g2_o21ai_1", aoi("za_o21ai_1", "oai", (("A1", "A2"), ("B1",))),
                "complexgates.aoi", True),
        CellDef("za_a22oi_1", "!((A1&A2)|(B1&B2))", ("A1", "A2", "B1", "B2"), ("Y",), COMB, 1,
                "a22oi", "sg13g2_a22oi_1", aoi("za_a22oi_1", "aoi", (("A1", "A2"), ("B1", "B2"))),
                "complexgates.aoi", True),
        CellDef("za_xor2_1", "A^B", ("A", "B"), ("X",), COMB, 1, "xor2", "sg13g2_xor2_1",
                lambda out, dev: cg.xor2(out, dev, "za_xor2_1"), "complexgates.xor2", True),
        CellDef("za_xnor2_1", "!(A^B)", ("A", "B"), ("Y",), COMB, 1, "xnor2", "sg13g2_xnor2_1",
                lambda out, dev: cg.xnor2(out, dev, "za_xnor2_1"), "complexgates.xnor2", True),
        CellDef("za_mux2_1", "(A0&!S)|(A1&S)", ("A0", "A1", "S"), ("X",), COMB, 1, "mux2",
                "sg13g2_mux2_1", lambda out, dev: cg.mux2(out, dev, "za_mux2_1"),
                "complexgates.mux2", True),
    ]


def _sequential() -> list[CellDef]:
    """Flip-flops (zalabs.flops) and the release-2 cells built from them.

    A flip-flop's function is its output's Liberty function, "IQ": the state variable of the
    Liberty ff group, whose next_state is "D", clocked_on "CLK", with clear "!RESET_B"
    (za_dffr_1) or preset "!SET_B" (za_dffs_1). The Verilog models in cells/ are the reference.
    The kit has no flip-flop without reset and no set-only one: all three compare with
    sg13g2_dfrbpq_1 (the kit's smallest, Q only).
    """
    from . import flops as f

    return [
        CellDef("za_dff_1", "IQ", ("CLK", "D"), ("Q",), SEQ, 1, "dff", "sg13g2_dfrbpq_1",
                lambda out, dev: f.dff(out, dev), "flops.dff", True, "CLK"),
        CellDef("za_dffr_1", "IQ", ("CLK", "D", "RESET_B"), ("Q",), SEQ, 1, "dffr", "sg13g2_dfrbpq_1",
                lambda out, dev: f.dffr(out, dev), "flops.dffr", True, "CLK", (("RESET_B", 0),)),
        CellDef("za_dffs_1", "IQ", ("CLK", "D", "SET_B"), ("Q",), SEQ, 1, "dffs", "sg13g2_dfrbpq_1",
                lambda out, dev: f.dffs(out, dev), "flops.dffs", True, "CLK", (("SET_B", 0),), 1),
    ]


def _filters() -> list[CellDef]:
    """Lab 9: the reset glitch filter (zalabs.filters).

    Kind COMB: its settled function is a buffer, RESET_B_OUT = RESET_B_IN (the Verilog model and
    the Liberty function), so the combinational harness characterises it as one arc whose fall
    carries the filter delay and whose rise is the fast release; the filtering of short pulses is
    graded by the lab on the extracted cell. dont_use: a buffer that swallows short low pulses
    and delays falling edges by a nanosecond must never be picked to buffer or fix hold.
    """
    from . import filters as fl

    return [
        CellDef("za_rstfilt_1", "RESET_B_IN", (fl.IN,), (fl.OUT,), COMB, 1, "rstfilt",
                "sg13g2_dlygate4sd3_1", lambda out, dev: fl.rstfilt(out, dev), "filters.rstfilt; lab09",
                dont_use=True),
    ]


def _syncs() -> list[CellDef]:
    """Lab 7: the two-flop synchroniser (zalabs.syncs).

    Kind SEQ with latency 2: its Liberty is one ff group (IQ = D at each rising CLK edge, the
    timing view of a synchroniser: setup and hold of the first stage, CLK->Q of the second);
    the two-stage function is in its Verilog model, which the clocked bench checks. dont_use:
    synthesis must never pick a synchroniser as a register (its Q lags D by two cycles), it is
    instantiated by hand where a signal crosses into the clock domain.
    """
    from . import syncs

    return [
        CellDef("za_sync2_1", "IQ", ("CLK", "D"), ("Q",), SEQ, 1, "sync2", "sg13g2_dfrbpq_1",
                lambda out, dev: syncs.sync2(out, dev), "syncs.sync2; lab07", True, "CLK",
                dont_use=True, latency=2),
    ]


def _reset_sync() -> list[CellDef]:
    """Lab 8: the reset synchroniser (zalabs.resetsync).

    Kind SEQ: a flop whose next state is the constant 1 (its ff group's next_state "1", clear
    "!RESET_B_IN"); RESET_B_OUT rises at the second rising CLK edge after the release, which
    the Verilog model (two registers) holds and the clocked bench checks. dont_use: synthesis
    must never take it for a flip-flop (it has no data input), and the resizer must never swap it.
    """
    from . import resetsync as rs

    return [
        CellDef(rs.CELL, "IQ", (rs.CLK, rs.IN), (rs.OUT,), SEQ, 1, "rstsync", "sg13g2_dfrbp_1",
                lambda out, dev: rs.rstsync(out, dev), "resetsync.rstsync; lab08", True, rs.CLK,
                ((rs.IN, 0),), dont_use=True, latency=2),
    ]


def _release1() -> list[CellDef]:
    """The release-1 lab cells."""
    # Imported here: the generators import the template, which reads the kit (not needed to list).
    from . import cells as g

    def nand(name, order, wn):
        return lambda out, dev: g.nand(out, dev, name, order, wn, g.WP)

    return [
        CellDef("za_inv_1", "!A", ("A",), ("Y",), COMB, 1, "inv", "sg13g2_inv_1",
                lambda out, dev: g.inv(out, dev), "cells.inv; lab01"),
        CellDef("za_nand2_1", "!(A&B)", ("A", "B"), ("Y",), COMB, 1, "nand2", "sg13g2_nand2_1",
                lambda out, dev: g.gate2("nand", out, dev), "cells.gate2; lab01, lab02", True),
        CellDef("za_nor2_1", "!(A|B)", ("A", "B"), ("Y",), COMB, 1, "nor2", "sg13g2_nor2_1",
                lambda out, dev: g.gate2("nor", out, dev), "cells.gate2; lab01", True),
        # Lab 5: one NAND3, the critical input A next to Y or next to VSS (stack from Y down).
        CellDef("za_nand3_cout_1", "!(A&B&C)", ("A", "B", "C"), ("Y",), COMB, 1, "nand3",
                "sg13g2_nand3_1", nand("za_nand3_cout_1", list(g.NAND3_ORDERS["za_nand3_cout_1"]),
                                       [g.WN] * 3), "cells.nand; lab05", True),
        CellDef("za_nand3_crail_1", "!(A&B&C)", ("A", "B", "C"), ("Y",), COMB, 1, "nand3",
                "sg13g2_nand3_1", nand("za_nand3_crail_1", list(g.NAND3_ORDERS["za_nand3_crail_1"]),
                                       [g.WN] * 3), "cells.nand; lab05", True),
        # Lab 4: uniform and progressively sized NAND4.
        CellDef("za_nand4_1", "!(A&B&C&D)", ("A", "B", "C", "D"), ("Y",), COMB, 1, "nand4",
                "sg13g2_nand4_1", nand("za_nand4_1", list("ABCD"), g.NAND4_WIDTHS["za_nand4_1"]),
                "cells.nand; lab04", True),
        CellDef("za_nand4ps_1", "!(A&B&C&D)", ("A", "B", "C", "D"), ("Y",), COMB, 1, "nand4",
                "sg13g2_nand4_1", nand("za_nand4ps_1", list("ABCD"), g.NAND4_WIDTHS["za_nand4ps_1"]),
                "cells.nand; lab04", True),
        # Lab 3: Y = !(D + A.(B + C)), pull-up sized shortest- and worst-path-first. dont_use:
        # sized in the lecture's units to teach (PMOS unit 0.14 um), not for speed: 1.8-1.9x the
        # kit's a21oi_1 delay at FO4 on one harness (docs/reports/kit_compare.md). gcd took two on
        # its slowest path; without them its slow WNS went -1.395 -> -1.158 ns for 1 % more area.
        *(CellDef(n, "!(D|(A&(B|C)))", ("A", "B", "C", "D"), ("Y",), COMB, 1, "aoi211x", "sg13g2_a21oi_1",
                  (lambda out, dev, n=n: g.aoi(out, dev, n, *g.aoi_widths(n))), "cells.aoi; lab03", True,
                  dont_use=True)
          for n in ("za_aoi_spf_1", "za_aoi_wpf_1")),
        # Lab 6: AND8 restructured as a tree, and the tree behind a buffer.
        CellDef("za_and8_tree_1", "A&B&C&D&E&F&G&H", tuple("ABCDEFGH"), ("X",), COMB, 1, "and8",
                "sg13g2_and4_1", lambda out, dev: g.and8(out, dev, buffered=False),
                "cells.and8 (cells.compose); lab06", True),
        CellDef("za_and8_buf_1", "A&B&C&D&E&F&G&H", tuple("ABCDEFGH"), ("X",), COMB, 1, "and8",
                "sg13g2_and4_2", lambda out, dev: g.and8(out, dev, buffered=True),
                "cells.and8 (cells.compose); lab06", True),
    ]


_CACHE: dict[str, CellDef] = {}


def catalogue() -> dict[str, CellDef]:
    """Every cell of the library by name, in catalogue order."""
    if not _CACHE:
        # Built aside and published at once: sign-off threads ask for it concurrently.
        cells: dict[str, CellDef] = {}
        for d in _defs():
            if d.name in cells:
                raise SetupError(f"catalogue: {d.name} listed twice")
            cells[d.name] = d
        _CACHE.update(cells)
    return _CACHE


def cell(name: str) -> CellDef:
    try:
        return catalogue()[name]
    except KeyError:
        raise SetupError(f"{name} is not a cell of the library (cells: {', '.join(catalogue())})") from None


def spec(name: str) -> CellSpec:
    return cell(name).spec


def build_cells(names: list[str] | None, out: Path, devices: Path) -> list[str]:
    """GDS of the named cells (all when None) into out; returns the names built."""
    names = list(catalogue()) if names is None else names
    for n in names:
        cell(n).build(out, devices)
    return names
