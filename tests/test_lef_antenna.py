"""Antenna data of the library LEF (ANTENNAGATEAREA on inputs, ANTENNADIFFAREA on outputs) and
USE CLOCK on clock pins.

The calculation (zalabs.lef.pin_antenna) is first run on the kit's own cells, copied out of the
kit GDS, and must give the kit LEF's values. Tolerance: half the GDS area unit (0.5e-6 um2, dbu
0.001 um), i.e. float noise only. The kit prints 4 decimals; every kit value measured here is
exact at that precision, so no rounding allowance is needed."""
import re

import pytest

from tests.cases import damage
from zalabs.catalogue import SEQ, catalogue
from zalabs.lef import cell_lef, lef_antenna_vs_gds, lef_vs_gds, parse_lef_antenna, pin_antenna
from zalabs.liberty import kit_cell_gds
from zalabs.tech import STD_LEF, kit_path
from zalabs.views import LEF_FILE

TOL = 5e-7  # um2: half of (0.001 um)^2


def _kit_values() -> dict[str, dict[str, dict[str, float]]]:
    return {c: {p: v for p, v in pins.items() if "GATEAREA" in v or "DIFFAREA" in v}
            for c, pins in parse_lef_antenna(kit_path(STD_LEF).read_text()).items()}


def test_kit_cells_reproduced(tmp_path, capsys):
    every = _kit_values()
    kit = {c: p for c, p in every.items() if p}
    # Broad: every kit cell with antenna data (all but fill/decap), flops and latches among them.
    assert all(re.search(r"_(fill|decap)_\d+$", c) for c in set(every) - set(kit)), set(every) - set(kit)
    rows, bad = [], []
    for cell, pins in sorted(kit.items()):
        ours = pin_antenna(kit_cell_gds(cell, tmp_path / f"{cell}.gds"), cell)
        for pin, vals in pins.items():
            for kind in ("GATEAREA", "DIFFAREA"):
                if kind not in vals:
                    continue
                got = ours.get(pin, (None, None))[0 if kind == "GATEAREA" else 1]
                diff = abs(got - vals[kind]) if got is not None else float("inf")
                rows.append(diff)
                if diff > TOL:
                    bad.append(f"{cell} {pin} {kind}: kit {vals[kind]}, ours {got}")
    with capsys.disabled():
        print(f"\nkit antenna values: {len(kit)} cells, {len(rows)} values, max |diff| "
              f"{max(rows):.1e} um2, {len(bad)} off")
    assert len(kit) >= 78 and len(rows) >= 284
    assert {"sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_nand2_1"} <= set(kit)
    assert not bad, bad


def test_committed_lef_antenna_and_clock(ref_gds):
    text = LEF_FILE.read_text()
    parsed = parse_lef_antenna(text)
    macros = set(re.findall(r"^MACRO (\S+)$", text, re.M))
    assert macros == set(catalogue())
    for name in sorted(macros):
        d = catalogue()[name]
        spec = d.spec
        for check in (lef_vs_gds(text, ref_gds[name], spec), lef_antenna_vs_gds(text, ref_gds[name], spec)):
            assert check.passed, (name, check.evidence)
        for pin in spec.inputs:
            assert parsed[name][pin]["MODEL"] == "OXIDE1" and parsed[name][pin]["GATEAREA"] > 0
        for pin in spec.outputs:
            assert parsed[name][pin]["DIFFAREA"] > 0
        macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}", text, re.M | re.S).group(1)
        uses = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION \w+ ;\n    USE (\w+) ;", macro, re.M))
        for pin in spec.inputs + spec.outputs:
            assert uses[pin] == ("CLOCK" if pin == d.clock else "SIGNAL"), (name, pin, uses[pin])
        assert (d.kind == SEQ) == (d.clock is not None) == ("CLOCK" in uses.values())


def test_our_values_beside_the_kit(ref_gds, capsys):
    """Not a match (our cells are drawn differently): a print for the report, and a sanity bound."""
    lines = []
    kit = _kit_values()
    for name in ("za_inv_1", "za_nand2_1", "za_nor2_1", "za_dffr_1"):
        spec = catalogue()[name].spec
        ours = pin_antenna(ref_gds[name], name)
        near = kit[spec.kit_nearest]
        for pin in spec.inputs + spec.outputs:
            i = 0 if pin in spec.inputs else 1
            k = near.get(pin, {}).get("GATEAREA" if i == 0 else "DIFFAREA")
            lines.append(f"{name:>12} {pin:<8} {ours[pin][i]:.4f}   {spec.kit_nearest} {k}")
            assert ours[pin][i] > 0
    with capsys.disabled():
        print("\n" + "\n".join(lines))


@pytest.mark.parametrize("name,pin,delta", [("za_nand2_1", "A", 0.0001), ("za_inv_1", "Y", -0.0001),
                                            ("za_dffr_1", "CLK", 0.01)])
def test_edited_antenna_value_fails(ref_gds, name, pin, delta):
    spec = catalogue()[name].spec
    good = cell_lef(ref_gds[name], spec)
    assert lef_antenna_vs_gds(good, ref_gds[name], spec).passed
    bad = damage.lef_antenna_edited(good, name, pin, delta)
    assert bad != good
    check = lef_antenna_vs_gds(bad, ref_gds[name], spec)
    assert check.id == "LEF.antenna" and not check.passed
    assert any(e.startswith(f"{pin}:") for e in check.evidence), check.evidence


def test_missing_antenna_line_fails(ref_gds):
    spec = catalogue()["za_nor2_1"].spec
    good = cell_lef(ref_gds["za_nor2_1"], spec)
    bad = re.sub(r"\n\s+ANTENNAGATEAREA [\d.]+ LAYER Metal1 ;", "", good, count=1)
    assert bad != good
    assert not lef_antenna_vs_gds(bad, ref_gds["za_nor2_1"], spec).passed


def test_clock_pin_use():
    d = catalogue()["za_dff_1"]
    assert d.kind == SEQ and d.spec.clock == "CLK"
    assert all(catalogue()[n].spec.clock is None for n, c in catalogue().items() if c.kind != SEQ)
