"""The damage suite: every kind of damage on every cell where it applies must be caught by the
check that names it. Prints the table damage x cell -> catching check; any miss fails."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from tests.cases import damage
from zalabs.catalogue import SEQ, catalogue
from zalabs.grade import drc_checks_many, ext_checks
from zalabs.extract import extract
from zalabs.lef import cell_lef, lef_vs_gds
from zalabs.liberty import resim_check
from zalabs.views import LIB_DIR
from zalabs.signoff import run_lvs

# damage kind -> the check that must catch it
KINDS = {
    "spacing cut below M1_b": "DRC",
    "only contact of a node removed": "LVS",
    "two inputs swapped": "LVS",
    "inner node cut": "EXT.function",
    "LEF pin moved off its shape": "LEF.pins",
    "Liberty delay halved": "LIB.resim",
}


def slug(kind: str) -> str:
    return "_".join(kind.split()[:3])


def _renamed(path, dst, name):
    ly = kdb.Layout()
    ly.read(str(path))
    ly.top_cell().name = name
    ly.write(str(dst))
    return dst


@pytest.fixture(scope="module")
def suite(ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("damage")
    lib = catalogue()
    cells = sorted(n for n in ref_gds if n in lib)
    table: dict[tuple[str, str], str] = {}

    # Spacing cuts: all damaged copies in one kit DRC run.
    spacing = []
    for n in cells:
        try:
            p = damage.m1_spacing_cut(ref_gds[n], base / "sp" / f"{n}.gds",
                                      net=lib[n].inputs[0])
        except (StopIteration, ValueError) as e:
            table[("spacing cut below M1_b", n)] = f"n/a ({e})"
            continue
        spacing.append((_renamed(p, base / "sp" / f"{n}_d.gds", f"{n}_d"), f"{n}_d"))
    drc = drc_checks_many(spacing, base / "sp" / "drc")
    for path, name in spacing:
        table[("spacing cut below M1_b", name[:-2])] = "DRC" if not drc[name][0].passed else "MISSED"

    def lvs_case(kind, n, make):
        try:
            p = make(ref_gds[n], base / slug(kind) / f"{n}.gds")
        except (AssertionError, LookupError, StopIteration) as e:
            return kind, n, f"n/a ({e})"
        res = run_lvs(p, lib[n].cdl, n, base / slug(kind) / n)
        return kind, n, "LVS" if not res.matched else "MISSED"

    def ext_case(n):
        if lib[n].kind == SEQ:  # the vector bench cannot clock it: tests/test_flops.py does
            return "inner node cut", n, "n/a (sequential: clocked bench in test_flops)"
        try:
            p = damage.cut_bare_node(ref_gds[n], base / "cut" / f"{n}.gds")
        except LookupError as e:
            return "inner node cut", n, f"n/a ({e})"
        chk = ext_checks(lib[n].spec, p, base / "cut" / n, corners=("typ",))[0]
        return "inner node cut", n, "EXT.function" if not chk.passed else "MISSED"

    jobs = []
    with ThreadPoolExecutor(4) as pool:
        for n in cells:
            spec = lib[n].spec
            a = spec.inputs[0]
            jobs.append(pool.submit(lvs_case, "only contact of a node removed", n,
                                    lambda s, d, a=a: damage.remove_only_contact(s, d, a)))
            if len(spec.inputs) >= 2:  # every multi-input cell of ours has a series stack
                b = spec.inputs[1]
                jobs.append(pool.submit(lvs_case, "two inputs swapped", n,
                                        lambda s, d, a=a, b=b: damage.swap_labels(s, d, a, b)))
            else:
                table[("two inputs swapped", n)] = "n/a (one input)"
            jobs.append(pool.submit(ext_case, n))
        for j in jobs:
            kind, n, got = j.result()
            table[(kind, n)] = got
    typ = next(LIB_DIR.glob("zalabs_typ_*.lib"))

    def lib_case(n):
        if lib[n].kind == SEQ:
            return n, "n/a (sequential: no Liberty yet)"
        spec = lib[n].spec
        bad = base / "lib" / n / typ.name
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(damage.liberty_delay_halved(typ.read_text(), n, spec.inputs[0]))
        spice = extract(ref_gds[n], n, base / "lib" / n / "ext")
        r = resim_check(bad, n, spice, "typ", pin=spec.inputs[0], work_dir=base / "lib" / n / "sim")
        return n, "LIB.resim" if not r.passed else "MISSED"

    with ThreadPoolExecutor(4) as pool:
        for n, got in pool.map(lib_case, cells):
            table[("Liberty delay halved", n)] = got
    for n in cells:
        spec = lib[n].spec
        bad = damage.lef_pin_off_shape(cell_lef(ref_gds[n], spec), n, spec.inputs[0])
        table[("LEF pin moved off its shape", n)] = "LEF.pins" if not lef_vs_gds(bad, ref_gds[n], spec).passed else "MISSED"
    return cells, table


def test_damage_table(suite, capsys):
    cells, table = suite
    width = max(len(c) for c in cells)
    lines = [f"{'damage':<32} " + " ".join(f"{c:>{width}}" for c in cells)]
    for kind in KINDS:
        lines.append(f"{kind:<32} " + " ".join(f"{table.get((kind, c), '?').split(' (')[0]:>{width}}"
                                                for c in cells))
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    misses = {k: v for k, v in table.items() if v == "MISSED"}
    assert not misses, misses
    for (kind, cell), got in table.items():
        if not got.startswith("n/a"):
            assert got == KINDS[kind], (kind, cell, got)
    # Every kind applies to most cells: a suite that skips everything proves nothing.
    for kind in KINDS:
        applied = [c for c in cells if not table.get((kind, c), "n/a").startswith("n/a")]
        assert len(applied) >= len(cells) // 2, (kind, applied)
