"""Every graded test case: a file made at run time from a built reference cell (tests/cases/
damage.py and the project's generators; no GDS is committed), the lab that grades it and what
its report must say.

`zalabs ci` grades all of them in one batch with the sign-off and the references (one kit DRC
run, one kit LVS run) and keeps each report as build/results/case/ID.json; the tests read them.
A case whose damage cannot be applied to its cell (e.g. no inner series node) is written as
build/results/case/ID.na with the reason instead.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from zalabs.catalogue import COMB, catalogue
from zalabs.grade import Submission
from zalabs.labs import LabSpec, load_lab, solution_files

from . import damage


class NotApplicable(Exception):
    """This damage has nothing to act on in this cell."""


@dataclass
class Case:
    id: str
    lab: str                       # lab id, or "damage:<checks>" (the sign-off's checks named)
    cell: str                      # the reference cell the case is made from
    make: Callable[[Path, Path], Path] | None   # (reference GDS, destination) -> the file graded
    must_fail: frozenset[str] = frozenset()     # check IDs that must fail
    must_pass: frozenset[str] = frozenset()     # check IDs that must pass (the rest of the fault's story)
    exact: bool = False            # the failing checks are exactly must_fail
    # (solution files, work folder) -> the --table / --answers file
    table: Callable[[dict, Path], Path | None] | None = None
    answers: Callable[[dict, Path], Path | None] | None = None
    # EXT.function's corners: typ, where a case's point is another check (or a fault the typical
    # corner already shows); the references' three corners are graded with their labs.
    corners: tuple[str, ...] = ("typ",)
    note: str = ""
    # Graded with the lab's ABUT (the abutment array in the kit DRC run) only where the case is
    # about it: the arrays are most of the DRC run's area, and every cell's own array is signed off.
    abut: bool = False
    # (reference GDS, work folder) -> the student's own schematic (--cdl), for labs that take one
    schematic: Callable[[Path, Path], Path | None] | None = None

    def submission(self, gds_dir: Path, work: Path) -> Submission:
        src = gds_dir / f"{self.cell}.gds"
        work.mkdir(parents=True, exist_ok=True)
        try:
            path = self.make(src, work / "in" / f"{self.cell}.gds") if self.make else src
        except (LookupError, StopIteration, AssertionError, ValueError) as e:
            raise NotApplicable(f"{type(e).__name__}: {e}") from None
        if self.lab.startswith("damage:"):
            d = catalogue()[self.cell]
            lab = LabSpec(id="damage", title="damage suite", cells=[d.spec],
                          checks=self.lab.split(":", 1)[1].split(","), corners=self.corners)
            return Submission(lab, path, work=work / "grade", pictures=False)
        lab = load_lab(self.lab)
        lab = replace(lab, corners=self.corners)
        if not self.abut:
            lab = replace(lab, checks=[c for c in lab.checks if c != "ABUT"])
        sol = solution_files(lab)
        table = self.table(sol, work) if self.table else None
        answers = self.answers(sol, work) if self.answers else None
        schematic = self.schematic(src, work) if self.schematic else None
        return Submission(lab, path, table=table, answers=answers, work=work / "grade",
                          pictures=False, schematic=schematic)


def _sol(name):
    return lambda sol, work: sol.get(name)


# ---------------------------------------------------------------- geometry faults

def boundary_height(um: float):
    def make(src: Path, dst: Path) -> Path:
        """TPL.height: the prBoundary (and nothing else) drawn um high."""
        ly, c = damage._open(src)
        b = damage._shapes(ly, c, "prBoundary.boundary")
        for s in list(b.each()):
            bb = s.box
            s.box = kdb.Box(bb.left, bb.bottom, bb.right, bb.bottom + round(um * 1000))
        return damage._save(ly, dst)
    return make


def no_boundary(src: Path, dst: Path) -> Path:
    """TPL.boundary: the prBoundary removed."""
    ly, c = damage._open(src)
    damage._shapes(ly, c, "prBoundary.boundary").clear()
    return damage._save(ly, dst)


def empty_cell(src: Path, dst: Path) -> Path:
    """Everything: a cell of the right name with no shapes at all."""
    ly, c = damage._open(src)
    c.clear_shapes()
    return damage._save(ly, dst)


def labels_removed(src: Path, dst: Path) -> Path:
    """TPL.pins / LVS: every Metal1 label removed (the pins have no names)."""
    ly, c = damage._open(src)
    damage._shapes(ly, c, "Metal1.text").clear()
    return damage._save(ly, dst)


def supply_short(src: Path, dst: Path) -> Path:
    """DRC-clean short: a Metal1 strap from the VSS rail to the VDD rail at the left edge
    (LVS fails, the extracted cell has its supplies shorted: EXT.function fails, no hang)."""
    ly, c = damage._open(src)
    hr = 220
    x0 = 600
    damage._shapes(ly, c, "Metal1").insert(kdb.Box(x0, -hr, x0 + 160, 3780 + hr))
    return damage._save(ly, dst)


def huge_shape(src: Path, dst: Path) -> Path:
    """TPL.extent: a 2 mm long Metal2 wire added to the cell (far outside its boundary)."""
    ly, c = damage._open(src)
    c.shapes(ly.layer(10, 0)).insert(kdb.Box(0, 5000, 2_000_000, 5200))
    return damage._save(ly, dst)


def nested_copy(src: Path, dst: Path) -> Path:
    """Hierarchy: the cell's shapes moved into a child cell placed once (graded as the flat cell)."""
    ly, c = damage._open(src)
    child = ly.create_cell(c.name + "_core")
    for li in ly.layer_indexes():
        child.shapes(li).insert(c.shapes(li))
        c.shapes(li).clear()
    c.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    return damage._save(ly, dst)


def gate_contact_removed(net: str):
    def make(src: Path, dst: Path) -> Path:
        """LVS: the gate contact of input `net` removed (its gate becomes an internal net)."""
        return damage.remove_only_contact(src, dst, net)
    return make


def _rebuilt_reversed_nand4ps(src: Path, dst: Path) -> Path:
    """SIZE.progressive: za_nand4ps_1 with its widths reversed (the widest FET next to Y)."""
    from zalabs.cells import NAND4_WIDTHS, WP, nand
    nand(dst.parent, dst.parent / "devices", "za_nand4ps_1", list("ABCD"),
         list(reversed(NAND4_WIDTHS["za_nand4ps_1"])), WP)
    return dst.parent / "za_nand4ps_1.gds"


def _rebuilt_reversed_spf(src: Path, dst: Path) -> Path:
    """SIZE.scheme: za_aoi_spf_1 with the series D and B/C chain sized the wrong way round."""
    from zalabs.cells import aoi, aoi_widths
    wn, wp = aoi_widths("za_aoi_spf_1")
    wp = {"D": wp["B"], "A": wp["A"], "B": wp["D"], "C": wp["D"]}
    aoi(dst.parent, dst.parent / "devices", "za_aoi_spf_1", wn, wp)
    return dst.parent / "za_aoi_spf_1.gds"


def _filter_sizes(**sizes):
    from zalabs.filters import RSTFILT
    return replace(RSTFILT, **sizes)


def rebuilt_filter(**sizes):
    """za_rstfilt_1 rebuilt by its generator with other sizes (a student's own design)."""
    def make(src: Path, dst: Path) -> Path:
        from zalabs.filters import rstfilt
        rstfilt(dst.parent, src.parent.parent / "devices", s=_filter_sizes(**sizes))
        return dst.parent / "za_rstfilt_1.gds"
    return make


def filter_schematic(**sizes):
    """The schematic the student hands in with such a design (--cdl): written from the
    generator's netlist for the sizes, as a test input (the library's schematic is hand-written)."""
    def make(src: Path, work: Path) -> Path:
        from zalabs.filters import netlist_cdl, rstfilt_netlist
        p = work / "student" / "za_rstfilt_1.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(netlist_cdl(rstfilt_netlist(s=_filter_sizes(**sizes)),
                                 f"za_rstfilt_1, sizes {sizes or 'of the reference'} (test input)"))
        return p
    return make


# Lab 9: a filter whose charging PMOS is 0.6 um long instead of 1.0 um: at fast its 0.40 ns pulse
# dips below 0.9 VDD (typ and slow still ignore it); one whose capacitor is 1.6 um long: at slow a
# 1.80 ns reset is not asserted before it ends, while the sign-off bench (2 ns steps) still passes.
FILTER_TOO_SHORT = {"l_charge": 0.6}
FILTER_TOO_LONG = {"l_cap": 1.6}
FILT_ALL = {f"FILT.{k}.{c}" for k in ("block", "pass") for c in ("typ", "slow", "fast")} | \
    {"FILT.assert", "FILT.release", "FILT.glitch"}


def rebuilt_sync(**kw):
    """za_sync2_1 rebuilt by its generator as a student might draw it: other first-stage sizes
    (kw: zalabs.syncs.SyncSizes fields) or the second stage on the falling edge."""
    def make(src: Path, dst: Path) -> Path:
        from zalabs.syncs import SyncSizes, sync2
        sizes = {k: v for k, v in kw.items() if k != "falling_second"}
        sync2(dst.parent, src.parent.parent / "devices", sz=SyncSizes(**sizes),
              falling_second=kw.get("falling_second", False))
        return dst.parent / "za_sync2_1.gds"
    return make


def sync_schematic(**kw):
    """The schematic a student hands in with such a design (--cdl): written from the generator's
    netlist, as a test input (the library's schematic is hand-written)."""
    def make(src: Path, work: Path) -> Path:
        from zalabs.filters import netlist_cdl
        from zalabs.syncs import SyncSizes, sync2_netlist
        p = work / "student" / "za_sync2_1.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(netlist_cdl(sync2_netlist(sz=SyncSizes(**kw)), f"za_sync2_1, sizes {kw} (test input)"))
        return p
    return make


def rebuilt_rstsync(variant: str):
    """za_rstsync_1 rebuilt as one of a student's mistakes (zalabs.resetsync.VARIANTS)."""
    def make(src: Path, dst: Path) -> Path:
        from zalabs.resetsync import rstsync_variant
        rstsync_variant(dst.parent, src.parent.parent / "devices", variant)
        return dst.parent / "za_rstsync_1.gds"
    return make


def rstsync_schematic(variant: str):
    """The schematic the student hands in with such a cell (--cdl): written from the
    generator's netlist, as a test input (the library's schematic is hand-written)."""
    def make(src: Path, work: Path) -> Path:
        from zalabs.filters import netlist_cdl
        from zalabs.resetsync import VARIANTS, rstsync_netlist
        p = work / "student" / "za_rstsync_1.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(netlist_cdl(rstsync_netlist(**VARIANTS[variant]), f"za_rstsync_1, {variant} (test input)"))
        return p
    return make


# Lab 7: the first stage with the library flop's latch widths (0.42 / 0.42 um): a sound
# synchroniser whose tau misses the stated targets.
SYNC_LIBRARY_WIDTHS = {"e1": (0.42, 0.42)}
SYNC_MEASURES = {"SYNC.node", "SYNC.tau.typ", "SYNC.tau.slow", "SYNC.mtbf", "Q.TAU"}
RSYNC = {f"RSYNC.{k}.{c}" for k in ("assert", "release", "window") for c in ("typ", "slow", "fast")}
RSYNC_ASSERT = {f"RSYNC.assert.{c}" for c in ("typ", "slow", "fast")}
RSYNC_RELEASE = {f"RSYNC.release.{c}" for c in ("typ", "slow", "fast")}


def lab_cases() -> list[Case]:
    D = damage
    C = Case
    F = frozenset
    ans = _sol("answers")
    out = [
        # Lab 1: each damaged copy fails the check that names it.
        C("lab01_too_wide", "lab01", "za_inv_1", D.too_wide, F({"TPL.width"})),
        C("lab01_pin_off_tracks", "lab01", "za_nand2_1", D.pin_off_tracks, F({"PIN.access"})),
        C("lab01_swap_labels", "lab01", "za_nand2_1", D.swap_labels, F({"LVS"})),
        C("lab01_m1_spacing_cut", "lab01", "za_nor2_1", D.m1_spacing_cut, F({"DRC"})),
        C("lab01_remove_only_contact", "lab01", "za_nand2_1", D.remove_only_contact, F({"LVS"})),
        C("lab01_widen_transistor", "lab01", "za_inv_1", D.widen_transistor, F({"SIZE"})),
        C("lab01_tap_short_of_edge", "lab01", "za_nor2_1", D.tap_short_of_edge, F({"ABUT"}), F({"DRC"}),
          abut=True),
        C("lab01_cut_output_strap", "lab01", "za_nand2_1", D.cut_output_strap, F({"EXT.function"})),
        # Geometry a student gets wrong is graded, never a setup error.
        C("lab01_boundary_4p20", "lab01", "za_nand2_1", boundary_height(4.20), F({"TPL.height", "ABUT"}),
          abut=True),
        C("lab01_no_boundary", "lab01", "za_nand2_1", no_boundary, F({"TPL.boundary", "ABUT"}), abut=True),
        C("lab01_empty_cell", "lab01", "za_nand2_1", empty_cell,
          F({"TPL.boundary", "DRC", "LVS", "EXT.function", "PIN.access"})),
        C("lab01_labels_removed", "lab01", "za_nor2_1", labels_removed, F({"LVS", "EXT.function"})),
        C("lab01_supply_short", "lab01", "za_inv_1", supply_short, F({"LVS", "EXT.function"})),
        C("lab01_huge_shape", "lab01", "za_inv_1", huge_shape, F({"TPL.extent"})),
        C("lab01_nested_copy", "lab01", "za_nand2_1", nested_copy, F(), exact=True,
          note="a hierarchical but correct cell passes"),
        # Lab 2: wrong cell, cut node, table off and within tolerance.
        C("lab02_reference", "lab02", "za_nand2_1", None, F(), exact=True, table=_sol("delays"), answers=ans),
        C("lab02_nor2_as_nand2", "lab02", "za_nor2_1", lambda s, d: D.rename_top(s, d, "za_nand2_1"),
          F({"EXT.function", "LVS"}), table=_sol("delays"), answers=ans),
        C("lab02_series_node_open", "lab02", "za_nand2_1", D.open_series_node, F({"EXT.function"}),
          table=_sol("delays"), answers=ans),
        C("lab02_table_off", "lab02", "za_nand2_1", None, F({"DLY.table"}), exact=True,
          table=lambda sol, w: D.scale_table(sol["delays"], w / "delays.csv", 1.25, 3), answers=ans),
        C("lab02_table_within", "lab02", "za_nand2_1", None, F(), exact=True,
          table=lambda sol, w: D.scale_table(sol["delays"], w / "delays.csv", 1.05, 3), answers=ans),
        C("lab02_garbage_table", "lab02", "za_nand2_1", None, F({"DLY.table"}),
          table=lambda sol, w: _write(w / "delays.csv", b"\x00\x01binary\xff junk,,,\n"), answers=ans),
        # Lab 3: D and A swapped, pull-up sized the wrong way round, the other scheme declared.
        C("lab03_swap_DA", "lab03", "za_aoi_spf_1", lambda s, d: D.swap_labels(s, d, "A", "D"),
          F({"LVS", "EXT.function"}), answers=ans),
        C("lab03_reversed", "lab03", "za_aoi_spf_1", _rebuilt_reversed_spf, F({"SIZE.scheme"}),
          answers=ans),
        C("lab03_spf_as_wpf", "lab03", "za_aoi_spf_1", lambda s, d: D.rename_top(s, d, "za_aoi_wpf_1"),
          F({"SIZE.scheme"}), answers=ans),
        # Lab 4: reversed sizing; the bottom gate's contact removed (graded, not a traceback).
        C("lab04_reversed", "lab04", "za_nand4ps_1", _rebuilt_reversed_nand4ps, F({"SIZE.progressive"}),
          F({"EXT.function", "DRC"}), table=_sol("table"), answers=ans),
        C("lab04_bottom_gate_cut", "lab04", "za_nand4ps_1", gate_contact_removed("D"),
          F({"LVS", "EXT.function"}), table=_sol("table"), answers=ans),
        # Lab 5: the wrong order, named honestly or hidden behind swapped labels.
        C("lab05_wrong_order", "lab05", "za_nand3_crail_1", lambda s, d: D.rename_top(s, d, "za_nand3_cout_1"),
          F({"LVS", "ORD.critical", "ORD.speedup"}), answers=ans),
        C("lab05_labels_swapped", "lab05", "za_nand3_cout_1", lambda s, d: D.swap_labels(s, d, "A", "C"),
          F({"LVS", "ORD.critical", "ORD.speedup"}), F({"EXT.function"}), answers=ans),
        C("lab05_supply_short", "lab05", "za_nand3_cout_1", supply_short, F({"LVS", "EXT.function"}),
          answers=ans),
        # Lab 6: the tree handed in as the buffered cell; a gate contact removed (its measurements
        # wait for LVS and the function instead of sweeping a broken netlist).
        C("lab06_tree_as_buf", "lab06", "za_and8_tree_1", lambda s, d: D.rename_top(s, d, "za_and8_buf_1"),
          F({"LVS", "STRUCT.buffer"}), answers=ans),
        C("lab06_buf_gate_cut", "lab06", "za_and8_buf_1", gate_contact_removed("F"),
          F({"LVS", "EXT.function"}), answers=ans),
        C("lab06_swap_AE", "lab06", "za_and8_tree_1", lambda s, d: D.swap_labels(s, d, "A", "E"),
          F({"LVS"}), answers=ans),
        # Lab 9: the student's own sizes (their schematic), too short at fast and too long at slow;
        # a copy whose output is the inverted node; a schematic that is no schematic.
        C("lab09_too_short_fast", "lab09", "za_rstfilt_1", rebuilt_filter(**FILTER_TOO_SHORT),
          F({"FILT.block.fast"}), F({"LVS", "EXT.function", "CMOS.static"}) | (FILT_ALL - {"FILT.block.fast"}),
          answers=ans, schematic=filter_schematic(**FILTER_TOO_SHORT)),
        C("lab09_too_long_slow", "lab09", "za_rstfilt_1", rebuilt_filter(**FILTER_TOO_LONG),
          F({"FILT.pass.slow"}), F({"LVS", "EXT.function", "CMOS.static"}) | (FILT_ALL - {"FILT.pass.slow"}),
          answers=ans, schematic=filter_schematic(**FILTER_TOO_LONG), corners=("slow",)),
        C("lab09_output_inverted", "lab09", "za_rstfilt_1",
          lambda s, d: D.pin_on_internal_net(s, d, "RESET_B_OUT"), F({"LVS", "EXT.function"} | FILT_ALL),
          answers=ans),
        C("lab09_own_schematic", "lab09", "za_rstfilt_1", None, F(), exact=True, answers=ans,
          schematic=filter_schematic()),
        C("lab09_schematic_garbage", "lab09", "za_rstfilt_1", None, F({"LVS"} | FILT_ALL),
          F({"DRC", "EXT.function", "CMOS.static"}), answers=ans,
          schematic=lambda s, w: _write(w / "student" / "za_rstfilt_1.cdl", b"not a netlist\n.include /etc/x\n")),
        # Lab 7: only one flop (Q straight from the first stage: za_dff_1 handed in as the
        # synchroniser); the second stage on the falling edge; D and CLK swapped; the library's
        # latch widths in the first stage (sound, but tau and the MTBF miss their targets).
        C("lab07_one_flop", "lab07", "za_dff_1", lambda s, d: D.rename_top(s, d, "za_sync2_1"),
          F({"LVS", "EXT.function", "SYNC.latency"} | SYNC_MEASURES), answers=ans),
        C("lab07_opposite_edges", "lab07", "za_sync2_1", rebuilt_sync(falling_second=True),
          F({"LVS", "EXT.function", "SYNC.latency"} | SYNC_MEASURES), F({"DRC"}), answers=ans),
        C("lab07_clk_d_swapped", "lab07", "za_sync2_1", lambda s, d: D.swap_labels(s, d, "CLK", "D"),
          F({"LVS", "EXT.function", "SYNC.latency"} | SYNC_MEASURES), answers=ans),
        C("lab07_library_widths", "lab07", "za_sync2_1", rebuilt_sync(**SYNC_LIBRARY_WIDTHS),
          F({"SYNC.tau.typ", "SYNC.tau.slow", "SYNC.mtbf"}),
          F({"DRC", "LVS", "EXT.function", "SYNC.latency", "SYNC.node"}), answers=ans,
          schematic=sync_schematic(**SYNC_LIBRARY_WIDTHS)),
        # Lab 8: a student's wrong synchronisers, each with its own schematic (LVS passes): an
        # output that follows the input, one flop, flops cleared by the wrong level (the
        # library's inverter in front of the reset); and the one flop against the reference
        # schematic (LVS fails: the measurements wait).
        C("lab08_async_release", "lab08", "za_rstsync_1", rebuilt_rstsync("async_release"),
          F({"EXT.function"} | RSYNC_RELEASE), F({"LVS", "DRC"} | RSYNC_ASSERT), answers=ans,
          schematic=rstsync_schematic("async_release")),
        C("lab08_one_flop", "lab08", "za_rstsync_1", rebuilt_rstsync("one_flop"),
          F({"EXT.function"} | RSYNC_RELEASE), F({"LVS", "DRC"} | RSYNC_ASSERT), answers=ans,
          schematic=rstsync_schematic("one_flop")),
        C("lab08_wrong_polarity", "lab08", "za_rstsync_1", rebuilt_rstsync("wrong_polarity"),
          F({"EXT.function"} | RSYNC_ASSERT | RSYNC_RELEASE), F({"LVS", "DRC"}), answers=ans,
          schematic=rstsync_schematic("wrong_polarity")),
        C("lab08_one_flop_reference_schematic", "lab08", "za_rstsync_1", rebuilt_rstsync("one_flop"),
          F({"LVS", "EXT.function"} | RSYNC), answers=ans),
    ]
    return out


# ---------------------------------------------------------------- the damage suite

# damage kind -> (the checks graded, the check that must catch it, the damage)
SUITE: dict[str, tuple[str, str, Callable]] = {
    "spacing cut below M1_b": ("DRC", "DRC", lambda d: lambda s, t: damage.m1_spacing_cut(s, t, net=d.inputs[0])),
    "only contact of a node removed": ("LVS", "LVS",
                                       lambda d: lambda s, t: damage.remove_only_contact(s, t, d.inputs[0])),
    "two inputs swapped": ("LVS", "LVS", lambda d: lambda s, t: _two_inputs(d, s, t)),
    # A cell of drive > 1 repeats its stack per finger: every finger's node is opened.
    "inner node cut": ("EXT", "EXT.function",
                       lambda d: lambda s, t: damage.cut_bare_node(s, t, every=d.drive > 1)),
}


def _two_inputs(d, src, dst):
    if len(d.inputs) < 2:
        raise LookupError("one input")
    return damage.swap_labels(src, dst, d.inputs[0], d.inputs[1])


def slug(kind: str) -> str:
    return "_".join(kind.split()[:3])


def suite_cases() -> list[Case]:
    out = []
    for name, d in catalogue().items():
        for kind, (checks, catch, make) in SUITE.items():
            if d.kind != COMB or not d.inputs:
                continue
            out.append(Case(f"suite_{slug(kind)}_{name}", f"damage:{checks}", name, make(d),
                            frozenset({catch}), corners=("typ",), note=kind))
    return out


def library_cases() -> list[Case]:
    """Damage aimed at what is particular to a library cell; each names the check that must
    catch it (LVS and the extracted function at typ) and, where it holds, the one that cannot."""
    D, F = damage, frozenset
    ck = "damage:LVS,EXT"
    return [
        # S and A0 swapped: a different function, LVS and the simulation both see it.
        Case("lib_mux2_S_A0", ck, "za_mux2_1", lambda s, d: D.swap_labels(s, d, "S", "A0"),
             F({"LVS", "EXT.function"}), corners=("typ",)),
        # A and B swapped on the XOR: the function is symmetric (the simulation passes), but the
        # series stacks now have B at the output: only LVS sees it.
        Case("lib_xor2_A_B", ck, "za_xor2_1", lambda s, d: D.swap_labels(s, d, "A", "B"),
             F({"LVS"}), F({"EXT.function"}), corners=("typ",)),
        # The contacts of the a21oi's PMOS column 0 (the node between B1 and A1 || A2) gone.
        Case("lib_a21oi_pmos_column_open", ck, "za_a21oi_1", D.drop_contacts((0.2, 2.2, 0.4, 3.3)),
             F({"LVS"}), corners=("typ",)),
        # The a22oi's lane joining its PMOS columns 2 and 4 cut over Y.
        Case("lib_a22oi_lane_cut", ck, "za_a22oi_1", D.cut_metal1((1.78, 3.1, 1.88, 3.4)),
             F({"LVS"}), corners=("typ",)),
        # The xnor's lane under the OAI21's VSS column cut: Y floats for A=0, B=1.
        Case("lib_xnor2_lane_cut", ck, "za_xnor2_1", D.cut_metal1((2.29, 0.9, 2.39, 1.2)),
             F({"LVS", "EXT.function"}), corners=("typ",)),
        # The xor's NOR2 output riser cut at the left edge.
        Case("lib_xor2_riser_cut", ck, "za_xor2_1", D.cut_metal1((0.1, 1.6, 0.4, 1.7)),
             F({"LVS", "EXT.function"}), corners=("typ",)),
        # A decap's NMOS gate tied to VSS: less capacitance than its schematic, and LVS sees it.
        *(Case(f"lib_{n[3:]}_gate_wrong_rail", "damage:LVS,DC", n, D.decap_gate_to_wrong_rail,
               F({"LVS", "DC.decap"})) for n in ("za_decap_4", "za_decap_8")),
        # A tie output strapped to the other rail.
        *(Case(f"lib_{n[3:]}_output_wrong_rail", "damage:DC", n,
               lambda s, d, pin=pin: D.tie_output_to_wrong_rail(s, d, pin), F({"DC.tie"}))
          for n, pin in (("za_tiehi", "L_HI"), ("za_tielo", "L_LO"))),
        # One finger of a drive without its drain contacts.
        *(Case(f"lib_{n[3:]}_finger_drain_open", "damage:LVS", n,
               lambda s, d, n=n: D.drain_contacts_removed(s, d, catalogue()[n].outputs[0]), F({"LVS"}))
          for n in ("za_inv_4", "za_inv_8", "za_buf_4")),
        # The inverted input and a plain one swapped: another function, both LVS and the
        # simulation see it.
        *(Case(f"lib_{n[3:]}_{a}_{b}_swapped", ck, n, lambda s, d, a=a, b=b: D.swap_labels(s, d, a, b),
               F({"LVS", "EXT.function"}), corners=("typ",))
          for n, a, b in (("za_nand2b_1", "A_N", "B"), ("za_nand2b_2", "A_N", "B"), ("za_nor2b_1", "B_N", "A"),
                          ("za_nor2b_2", "B_N", "A"), ("za_nand3b_1", "A_N", "C"))),
        # The ends of a NOR stack swapped (A next to Y, D next to VDD): the function is symmetric
        # (the simulation passes), the stack order is not: only LVS sees it.
        *(Case(f"lib_{n[3:]}_{a}_{b}_swapped", ck, n, lambda s, d, a=a, b=b: D.swap_labels(s, d, a, b),
               F({"LVS"}), F({"EXT.function"}), corners=("typ",))
          for n, a, b in (("za_nor4_1", "A", "D"), ("za_nor3_2", "A", "C"), ("za_nor4_2", "A", "D"))),
        # A one-site filler's tap pSD grown towards the NMOS: clean alone, pSD.d beside kit fill_1.
        Case("lib_fill_1_tap_psd_grown_across", "damage:DRC,ABUT", "za_fill_1", D.fill_psd_grown_across,
             F({"ABUT"}), F({"DRC"}), abut=True),
        # A filler with its rails shorted.
        Case("lib_fill_4_rails_shorted", "damage:LVS,DC", "za_fill_4", D.rails_shorted, F({"LVS", "DC.fill"})),
    ]


def flop_cases() -> list[Case]:
    """Damage to the flip-flops, each caught by LVS (and the clocked bench where the fault
    changes what Q does)."""
    from zalabs import flops
    D, F = damage, frozenset
    out = []
    for n in ("za_dff_1", "za_dffr_1", "za_dffs_1"):
        out.append(Case(f"flop_{n[3:]}_clk_d_swapped", "damage:LVS,EXT", n,
                        lambda s, d: D.swap_labels(s, d, "CLK", "D"), F({"LVS", "EXT.function"}),
                        corners=("typ",)))
        # The master feedback's NMOS stack (mb, clock) opened at its inner node x3.
        out.append(Case(f"flop_{n[3:]}_master_feedback_cut", "damage:LVS", n,
                        lambda s, d, n=n: D.cut_diffusion_node(s, d, flops.slot_x(n, "n", column="x3")[0], "n"),
                        F({"LVS"})))
    for n, pin in (("za_dffr_1", "RESET_B"), ("za_dffs_1", "SET_B")):
        out.append(Case(f"flop_{n[3:]}_{pin.lower()}_pmos_removed", "damage:LVS", n,
                        lambda s, d, n=n, pin=pin: D.remove_device(s, d, flops.slot_x(n, "p", gate=pin)[0], "p"),
                        F({"LVS"})))
    return out


def cases() -> list[Case]:
    return lab_cases() + library_cases() + flop_cases() + suite_cases()


# ---------------------------------------------------------------- small helpers

def _write(p: Path, data: bytes) -> Path:
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_bytes(data)
    return p
