"""The library plan (specification.toml [library]): every kit cell under our name, every built
cell in the plan with the kit cell's pins, and the list of figures not yet met holds one row per
family with a planned cell not built, exactly those the plan and the catalogue give."""
import dataclasses

import pytest

from zalabs import notmet
from zalabs.catalogue import catalogue
from zalabs.spec import SpecError, library_plan


@pytest.fixture(scope="module")
def kit():
    return notmet.kit_cells()


def test_the_plan_follows_the_kit_and_the_catalogue(kit):
    # every kit cell but fill, decap and sighold (its one pin is bidirectional) has pins
    assert kit and all(ins or outs or k.startswith(("sg13g2_fill", "sg13g2_decap", "sg13g2_sighold"))
                                  for k, (ins, outs) in kit.items())
    assert notmet.plan_findings(kit, catalogue(), notmet.read()) == []


def test_the_list_empties_only_when_the_library_is_whole():
    plan, extra = library_plan()
    assert notmet.plan_rows(set(plan.values()) | set(extra)) == []
    rows = notmet.plan_rows(set(catalogue()) - {"za_nor4_2"})
    mine = [r for r in rows if r.figure == notmet.PLAN_ROW + "za_nor4"]
    assert len(mine) == 1 and mine[0].measured == "not built: za_nor4_2; built: za_nor4_1"
    assert "sg13g2_nor4_1, sg13g2_nor4_2" in mine[0].target


def test_a_kit_cell_left_out_of_the_plan_is_found(kit):
    more = dict(kit, sg13g2_nokit_1=({"A"}, {"Y"}))
    assert notmet.plan_findings(more, catalogue(), notmet.read()) == [
        "the kit's sg13g2_nokit_1 is not in the plan ([library.kit])"]


def test_a_built_cell_outside_the_plan_is_found(kit):
    lib = dict(catalogue())
    lib["za_nokit_1"] = dataclasses.replace(lib["za_inv_1"], name="za_nokit_1")
    assert notmet.plan_findings(kit, lib, notmet.read()) == [
        "za_nokit_1 is built but not in the plan ([library.kit] or [library.extra])"]


@pytest.mark.parametrize("change, why", [
    ({"inputs": ("A_N", "B")}, "pins"),                   # the inverted input on the other pin
    ({"kit_nearest": "sg13g2_nor2_1"}, "compared with"),  # compared with another kit cell
])
def test_a_built_cell_unlike_its_kit_cell_is_found(kit, change, why):
    lib = dict(catalogue())
    lib["za_nor2b_1"] = dataclasses.replace(lib["za_nor2b_1"], **change)
    found = notmet.plan_findings(kit, lib, notmet.read())
    assert len(found) == 1 and found[0].startswith("za_nor2b_1: ") and why in found[0], found


def test_plan_rows_of_the_list_must_be_the_plans(kit, tmp_path):
    rows = notmet.read()
    plan_rows = [r for r in rows if r.figure.startswith(notmet.PLAN_ROW)]
    assert plan_rows, "the library is not whole yet: the list holds its plan rows"
    # one row left out, one row's measurement changed: each alone is found
    for damaged in (rows[:-1] if rows[-1] in plan_rows else None,
                    [dataclasses.replace(r, measured="not built: none") if r == plan_rows[0] else r for r in rows]):
        assert damaged is not None
        found = notmet.plan_findings(kit, catalogue(), damaged)
        assert len(found) == 1 and "the plan rows are not the plan's" in found[0], found
    # a built cell the list still names as missing
    lib = dict(catalogue())
    first_missing = plan_rows[0].measured.removeprefix("not built: ").split(";")[0].split(", ")[0]
    lib[first_missing] = dataclasses.replace(lib["za_inv_1"], name=first_missing)
    assert any("the plan rows are not the plan's" in f for f in notmet.plan_findings(kit, lib, rows))


def test_write_plan_rows_rewrites_only_the_plan_rows(tmp_path):
    copy = tmp_path / "NOT_MET.md"
    copy.write_text(notmet.NOT_MET.read_text())
    others = [r for r in notmet.read(copy) if not r.figure.startswith(notmet.PLAN_ROW)]
    n = notmet.write_plan_rows(copy, set(catalogue()) - {"za_nor4_2"})
    rows = notmet.read(copy)
    assert [r for r in rows if not r.figure.startswith(notmet.PLAN_ROW)] == others
    assert n == len(notmet.plan_rows()) + 1
    assert notmet.write_plan_rows(copy) == n - 1 and notmet.read(copy) == notmet.read()


def test_a_cell_planned_twice_is_refused(tmp_path, monkeypatch):
    from zalabs import spec
    text = spec.SPEC_FILE.read_text().replace('za_dffs_1 = "', 'za_nor4_1 = "', 1)
    bad = tmp_path / "specification.toml"
    bad.write_text(text)
    monkeypatch.setattr(spec, "SPEC_FILE", bad)
    spec._load.cache_clear()
    monkeypatch.setattr(spec, "_load", lambda path=bad: spec.tomllib.loads(bad.read_text()))
    with pytest.raises(SpecError, match="planned twice in \\[library\\]: za_nor4_1"):
        library_plan()
