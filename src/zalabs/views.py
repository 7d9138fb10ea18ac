"""The library views: LEF and Liberty regenerated from the built cells, the library Verilog and
CDL from the hand-written cells/ files (and the typical Liberty), committed copies checked."""
from __future__ import annotations

import difflib
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .catalogue import COMB, SEQ
from .catalogue import cell as library_cell
from .checks.report import Check, Report
from .lef import lef_antenna_vs_gds, lef_vs_gds, library_lef

LEF_FILE = Path("lef/zalabs.lef")
LIB_DIR = Path("lib")
CORNERS = ("typ", "slow", "fast")
VERILOG_FILE = LIB_DIR / "zalabs.v"
CDL_FILE = LIB_DIR / "zalabs.cdl"


def _say(msg: str) -> None:
    print(f"[zalabs] {msg}", flush=True)


def _cells(out: Path):
    names = sorted(json.loads((out / "cells.json").read_text()))
    return [(out / "gds" / f"{n}.gds", library_cell(n).spec) for n in names]


def generate(out: Path, dest: Path) -> tuple[Path, dict[str, Path], dict[str, Path]]:
    """LEF and the three Liberty files of every built cell into dest; returns their paths and
    each cell's extracted netlist."""
    from .liberty import release_cells, write_libraries
    dest.mkdir(parents=True, exist_ok=True)
    lef = dest / "zalabs.lef"
    lef.write_text(library_lef(_cells(out)))
    work = (out / "views").resolve()
    chars = release_cells(out, work)
    t0 = time.monotonic()
    libs = write_libraries(chars, dest / "lib", work_dir=work / "char")
    _say(f"Liberty for {len(chars)} cells x {len(libs)} corners in {time.monotonic() - t0:.0f} s")
    return lef, libs, {spec.name: spice for spice, spec, _, _ in chars}


def write_views(out: Path) -> int:
    """`make views`: regenerate the committed LEF and Liberty files."""
    lef, libs, _ = generate(out, (out / "views" / "new").resolve())
    LEF_FILE.parent.mkdir(exist_ok=True)
    LEF_FILE.write_text(lef.read_text())
    LIB_DIR.mkdir(exist_ok=True)
    for p in libs.values():
        (LIB_DIR / p.name).write_text(p.read_text())
        _say(f"wrote {LIB_DIR / p.name}")
    _say(f"wrote {LEF_FILE}")
    write_hdl_views(LIB_DIR / libs["typ"].name)
    return 0


def hdl_views(typ_lib: Path, dest: Path, *, untimed_ok: bool = False) -> tuple[Path, Path]:
    """dest/zalabs.v (specify values from typ_lib) and dest/zalabs.cdl (zalabs.verilog)."""
    from .verilog import library_cdl, library_verilog
    dest.mkdir(parents=True, exist_ok=True)
    v, c = dest / VERILOG_FILE.name, dest / CDL_FILE.name
    c.write_text(library_cdl())
    v.write_text(library_verilog(typ_lib, untimed_ok=untimed_ok))
    return v, c


def write_hdl_views(typ_lib: Path) -> None:
    """lib/zalabs.v and lib/zalabs.cdl, the Verilog timed by typ_lib (the committed one)."""
    v, c = hdl_views(typ_lib, LIB_DIR)
    _say(f"wrote {v}, {c}")


def hdl_checks(typ_lib: Path, work: Path) -> list[Check]:
    """The committed lib/zalabs.v and lib/zalabs.cdl against ones regenerated from cells/ and
    the committed typical Liberty (the Liberty itself is checked against the cells apart)."""
    from .verilog import ViewError, library_cdl, library_verilog
    work.mkdir(parents=True, exist_ok=True)
    out = []
    for committed, make in ((VERILOG_FILE, lambda: library_verilog(typ_lib)), (CDL_FILE, library_cdl)):
        try:
            fresh = work / committed.name
            fresh.write_text(make())
        except (ViewError, OSError) as e:
            out.append(Check(f"VIEW.{committed.name}", "committed view equals the regenerated one",
                             "not generated", "identical", False, [str(e)]))
            continue
        out.append(_same(committed, fresh))
    return out


def hdl_only(out: Path, check: bool) -> int:
    """`zalabs views --hdl [--check]`: the Verilog and CDL alone, timed by the committed
    typical Liberty."""
    from .liberty import library_name
    typ = LIB_DIR / f"{library_name('typ')}.lib"
    if not check:
        write_hdl_views(typ)
        return 0
    report = Report("library Verilog and CDL")
    for c in hdl_checks(typ, (out / "views" / "hdl").resolve()):
        report.add(c)
    print(report.table())
    return report.exit_code()


def _same(committed: Path, fresh: Path) -> Check:
    if not committed.exists():
        return Check(f"VIEW.{committed.name}", "committed view equals the regenerated one", "missing",
                     "identical", False, [f"{committed} not committed: run `make views`"])
    a, b = committed.read_text().splitlines(), fresh.read_text().splitlines()
    diff = [l for l in difflib.unified_diff(a, b, str(committed), str(fresh), n=0, lineterm="")
            if l[:1] in "+-" and not l.startswith(("+++", "---"))]
    return Check(f"VIEW.{committed.name}", "committed view equals the regenerated one",
                 f"{len(diff)} lines differ", "identical", not diff, diff[:6] or [f"{len(a)} lines identical"])


def check_views(out: Path) -> int:
    from .liberty import RESIM_LIMIT, resim_check, worst_state_problems
    from .sta import check_liberty, time_chain
    lef, libs, spices = generate(out, (out / "views" / "fresh").resolve())
    report = Report("library views")
    report.add(_same(LEF_FILE, lef))
    for p in libs.values():
        report.add(_same(LIB_DIR / p.name, p))
    for c in hdl_checks(LIB_DIR / libs["typ"].name, (out / "views" / "hdl").resolve()):
        report.add(c)
    cells = _cells(out)
    lef_text = LEF_FILE.read_text() if LEF_FILE.exists() else lef.read_text()
    for gds, spec in cells:
        for c in (lef_vs_gds(lef_text, gds, spec), lef_antenna_vs_gds(lef_text, gds, spec)):
            c.id = f"{spec.name}:{c.id}"
            report.add(c)
    committed = {c: LIB_DIR / p.name if (LIB_DIR / p.name).exists() else p for c, p in libs.items()}
    work = (out / "views" / "resim").resolve()
    timed = [(g, s) for g, s in cells if library_cell(s.name).kind in (COMB, SEQ)]

    def resim(item):
        gds, spec = item
        if library_cell(spec.name).kind == SEQ:
            from .seqchar import flop_resim_check
            r = flop_resim_check(committed["typ"], spec.name, spices[spec.name], "typ",
                                 work_dir=work / spec.name, jobs=1)
            return spec.name, "CLK->Q rise/fall and one setup value", r
        return spec.name, "one arc at an off-grid slew/load", resim_check(
            committed["typ"], spec.name, spices[spec.name], "typ", work_dir=work / spec.name)

    with ThreadPoolExecutor(4) as pool:
        for name, what, r in pool.map(resim, timed):
            report.add(Check(f"{name}:LIB.resim", f"{what} vs the table's bilinear interpolation "
                             "(typ)", max((abs(x.error) for x in r.rows), default=None),
                             RESIM_LIMIT, r.passed, str(r).splitlines()))
    for c, p in committed.items():
        bad = worst_state_problems(p)
        report.add(Check(f"LIB.worst.{c}", "every default arc is the worst of its state arcs "
                         "(when/sdf_cond), point by point", len(bad), 0, not bad,
                         bad[:6] or ["every default arc covers its state arcs"]))
    sta = check_liberty(list(committed.values()), work / "sta")
    report.add(Check("STA.read", "OpenSTA reads every Liberty with no warning", len(sta.problems), 0,
                     sta.ok, sta.problems[:6] or [f"{len(committed)} libraries read"]))
    chain = [library_cell(n).spec for n in ("za_inv_1", "za_nand2_1", "za_nor2_1", "za_inv_1")]
    timing = time_chain([committed["typ"]], chain, 0.0966, 0.0234, work / "chain")
    report.add(Check("STA.chain", "OpenSTA times IN -> OUT through inv, nand2, nor2, inv (typ)",
                     timing.delay, "> 0", bool(timing.delay and timing.delay > 0),
                     [f"{s}" for s in timing.stages][:6] or timing.run.problems[:4]))
    print(report.table())
    report.write_json(out / "views" / "views.json")
    return report.exit_code()
