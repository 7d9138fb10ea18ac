"""The damage suite: every kind of damage on every cell where it applies must be caught by the
check that names it. The layout kinds are cases of tests/cases/registry.py (graded in the check
batch); the view kinds (LEF, Liberty) are checked here. Prints the table damage x cell ->
catching check; any miss fails."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.cases import damage, registry
from zalabs.catalogue import COMB, catalogue
from zalabs.extract import extract
from zalabs.lef import cell_lef, lef_antenna_vs_gds, lef_vs_gds
from zalabs.liberty import resim_check
from zalabs.views import LIB_DIR

# damage kind -> the check that must catch it
KINDS = {kind: catch for kind, (_, catch, _) in registry.SUITE.items()}
KINDS["LEF pin moved off its shape"] = "LEF.pins"
KINDS["LEF antenna area edited"] = "LEF.antenna"
KINDS["Liberty delay halved"] = "LIB.resim"


@pytest.fixture(scope="module")
def suite(results, ref_gds, tmp_path_factory):
    base = tmp_path_factory.mktemp("damage")
    cells = sorted(n for n, d in catalogue().items() if d.kind == COMB and d.inputs)
    table: dict[tuple[str, str], str] = {}
    for kind, (_, catch, _) in registry.SUITE.items():
        for n in cells:
            key = f"case/suite_{registry.slug(kind)}_{n}"
            na = results.na(key)
            if na is not None:
                table[(kind, n)] = f"n/a ({na})"
                continue
            r = results.report(key)
            table[(kind, n)] = catch if catch in {c.id for c in r.failed()} else "MISSED"
    typ = next(LIB_DIR.glob("zalabs_typ_*.lib"))

    def lib_case(n):
        spec = catalogue()[n].spec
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
        spec = catalogue()[n].spec
        bad = damage.lef_pin_off_shape(cell_lef(ref_gds[n], spec), n, spec.inputs[0])
        table[("LEF pin moved off its shape", n)] = ("LEF.pins" if not lef_vs_gds(bad, ref_gds[n], spec).passed
                                                     else "MISSED")
        bad = damage.lef_antenna_edited(cell_lef(ref_gds[n], spec), n, spec.inputs[0])
        caught = not lef_antenna_vs_gds(bad, ref_gds[n], spec).passed
        table[("LEF antenna area edited", n)] = "LEF.antenna" if caught else "MISSED"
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
