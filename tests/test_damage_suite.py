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


# Why a kind may not apply to a cell: its structure, confirmed here from the cell itself. Any
# other reason, or one the cell's structure does not bear out, fails the table.
def _na_confirmed(kind: str, d, reason: str) -> bool:
    if kind == "two inputs swapped":
        return "one input" in reason and len(d.inputs) == 1
    if kind == "only contact of a node removed":
        return "contacts, not one" in reason
    if kind.startswith("inner node cut"):
        # no series stack: no node of the schematic joins diffusions alone (every internal node
        # drives a gate)
        devs = [ln.split() for ln in d.cdl.read_text().splitlines() if ln[:1] == "M"]
        ports = set(d.inputs) | set(d.outputs) | {"VDD", "VSS"}
        gates = {f[2] for f in devs}
        bare = {n for f in devs for n in (f[1], f[3]) if n not in ports and n not in gates}
        return "no contact-free diffusion" in reason and not bare
    return False


def test_damage_table(suite, capsys):
    cells, table = suite
    width = max(len(c) for c in cells)
    lines = [f"{'damage':<32} " + " ".join(f"{c:>{width}}" for c in cells)]
    notes: dict[str, int] = {}
    for kind in KINDS:
        row = []
        for c in cells:
            got = table.get((kind, c), "?")
            if got.startswith("n/a"):
                n = notes.setdefault(got[len("n/a ("):-1], len(notes) + 1)
                got = f"n/a [{n}]"
            row.append(f"{got:>{width}}")
        lines.append(f"{kind:<32} " + " ".join(row))
    lines += [f"[{n}] {why}" for why, n in notes.items()]
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    misses = {k: v for k, v in table.items() if v == "MISSED"}
    assert not misses, misses
    lib = catalogue()
    for (kind, cell), got in table.items():
        if got.startswith("n/a"):
            # not applicable only where the cell's structure says so, with the reason shown
            assert _na_confirmed(kind, lib[cell], got), (kind, cell, got)
        else:
            assert got == KINDS[kind], (kind, cell, got)


def test_a_not_applicable_the_structure_does_not_bear_out_fails():
    lib = catalogue()
    why_one, why_bare = "n/a (LookupError: one input)", "n/a (LookupError: no contact-free diffusion between two gates)"
    assert _na_confirmed("two inputs swapped", lib["za_inv_1"], why_one)
    assert not _na_confirmed("two inputs swapped", lib["za_nand2_1"], why_one)
    assert _na_confirmed("inner node cut", lib["za_buf_1"], why_bare)
    assert not _na_confirmed("inner node cut", lib["za_nand2_1"], why_bare)  # its stack node n1
    assert not _na_confirmed("spacing cut below M1_b", lib["za_inv_1"], why_one)  # no reason excuses it
