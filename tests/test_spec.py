"""The specification (specification.toml) against what the flows and checkers use: the blocks'
SDC, the STA scripts' derates, our and the kit's Liberty headers, the cell template, the
simulator's corners and every tolerance. On main nothing differs; a copy changed just past a
value (each kind, each side) must be found."""
import re

import pytest

from zalabs import spec, speccheck


def test_main_follows_the_specification():
    assert speccheck.all_findings() == []


@pytest.mark.parametrize("block", list(spec.table("sdc")))
@pytest.mark.parametrize("delta", [+0.001, -0.001])  # 1 ps either way
def test_a_clock_period_1ps_off_is_found(block, delta):
    text = speccheck.sdc_file(block).read_text()
    period = spec.table(f"sdc.{block}")["period_ns"]
    bad, n = re.subn(rf"(set clk_period )\S+", lambda m: f"{m.group(1)}{period + delta:.3f}", text)
    assert n == 1
    found = speccheck.sdc_findings(block, bad)
    # the I/O delays are written as a share of the period: only the period moves
    assert len(found) == 1 and "clock period" in found[0], found


@pytest.mark.parametrize("extra, what", [
    ("set_clock_uncertainty 0.001 [all_clocks]", "uncertainty_ns"),
    ("set_input_transition 0.001 [all_inputs]", "input_transition_ns"),
    ("set_load 0.001 [all_outputs]", "output_load_pf"),
    ("set_input_delay 0.561 -clock core_clock [all_inputs -no_clocks]", "set_input_delay"),
])
def test_one_more_constraint_in_the_gcd_sdc_is_found(extra, what):
    text = speccheck.sdc_file("gcd").read_text() + extra + "\n"
    found = speccheck.sdc_findings("gcd", text)
    assert len(found) == 1 and what in found[0], found


@pytest.mark.parametrize("derate", ["set_timing_derate -late 1.01", "set_timing_derate -early 0.99"])
def test_a_derate_in_an_sta_script_is_found(derate):
    scripts = speccheck.sta_scripts()
    assert speccheck.derate_findings(scripts) == []
    scripts["sta.py"] += f"\n    f.write('{derate}\\n')\n"
    found = speccheck.derate_findings(scripts)
    assert len(found) == 1 and derate in found[0], found


@pytest.mark.parametrize("corner", list(spec.corners()))
@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("attr, delta", [("nom_temperature", 1.0), ("nom_temperature", -1.0),
                                         ("nom_voltage", 0.01), ("nom_voltage", -0.01),
                                         ("temperature", 1.0), ("voltage", -0.01),  # operating_conditions
                                         ("default_max_transition", 0.0001)])
def test_a_liberty_header_off_its_corner_is_found(corner, who, attr, delta):
    ours, kit = speccheck.liberty_paths()[corner]
    text = (ours if who == "ours" else kit).read_text()
    head_end = text.find("cell (")
    head = text[:head_end]
    bad_head, n = re.subn(rf"(\b{attr}\s*:\s*)([-\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) + delta:g}", head,
                          count=1)
    assert n == 1
    found = speccheck.liberty_findings(bad_head + text[head_end:], corner, who)
    assert len(found) == 1 and attr in found[0], found


@pytest.mark.parametrize("key", ["height_um", "site_um", "rail_um"])
@pytest.mark.parametrize("delta", [0.005, -0.005])  # one manufacturing-grid step
def test_a_template_value_one_grid_step_off_is_found(key, delta):
    values = {k: spec.number("template", k) for k in ("height_um", "site_um", "rail_um")}
    assert speccheck.template_findings(values) == []
    values[key] += delta
    found = speccheck.template_findings(values)
    assert len(found) == 1 and key in found[0], found


@pytest.mark.parametrize("mod, const", list(speccheck.STATED))
@pytest.mark.parametrize("factor", [1.001, 0.999])  # 0.1 % wider, 0.1 % narrower
def test_a_tolerance_or_limit_0p1_percent_off_is_found(monkeypatch, mod, const, factor):
    m = speccheck.stated_module(mod)
    name, _, key = const.partition("[")
    value = getattr(m, name)
    if key:
        monkeypatch.setitem(value, key.rstrip("]"), value[key.rstrip("]")] * factor)
    else:
        monkeypatch.setattr(m, name, value * factor)
    found = speccheck.stated_findings()
    assert len(found) == 1 and f"{mod}.{const}" in found[0], found


@pytest.mark.parametrize("field, delta", [("temp", 1.0), ("temp", -1.0), ("vdd", 0.01)])
def test_a_simulator_corner_off_the_specification_is_found(monkeypatch, field, delta):
    import dataclasses
    from zalabs import sim
    slow = sim.CORNERS["slow"]
    monkeypatch.setitem(sim.CORNERS, "slow", dataclasses.replace(slow, **{field: getattr(slow, field) + delta}))
    found = speccheck.corner_findings()
    assert len(found) == 1 and "slow" in found[0], found


def test_every_value_has_its_reason():
    def walk(t, path):
        if isinstance(t, dict) and ("value" in t or "why" in t):
            assert t.get("why"), path
            return
        if isinstance(t, dict):
            for k, v in t.items():
                walk(v, f"{path}.{k}")
    for section in ("template", "corners", "sdc", "derates", "liberty", "tolerances", "lab_limits", "limits",
                    "counts"):
        walk(spec.table(section), section)
    for name, c in spec.corners().items():
        assert c.get("why") and c.get("rc"), name


def _stated(key: str, v: float) -> str:
    """How a task sheet writes a value of [tolerances.KEY] or [lab_limits.KEY] (by its unit)."""
    for end, fmt in (("_um", "{:g} um"), ("_v", "{:g} V"), ("_points", "{:.1f} percentage points"),
                     ("_ff", "{:.1f} fF"), ("_ns", "{:.2f} ns"), ("_years", "{:g} years"),
                     ("_fanin", "fan-in greater than {:g}")):
        if key.endswith(end):
            return fmt.format(v)
    if "_ps" in key:
        return f"{v:g} ps"
    return f"{v * 100:g} %"


LAB_VALUES = ([("tolerances", k) for k in sorted(spec.table("tolerances")) if k.startswith("lab")]
              + [("lab_limits", k) for k in sorted(spec.table("lab_limits"))])


@pytest.mark.parametrize("section, key", LAB_VALUES)
def test_each_task_sheet_states_its_labs_value(section, key):
    """The task sheet tells the student the specification's tolerance or limit, not another."""
    sheet = next((speccheck.ROOT / "labs").glob(f"{key[:5]}_*/TASK.md")).read_text().replace("**", "")
    assert _stated(key, spec.number(section, key)) in sheet, key


def test_a_task_sheet_stating_another_value_is_found():
    sheet = (speccheck.ROOT / "labs" / "lab02_nand2_delay" / "TASK.md").read_text().replace("**", "")
    assert _stated("lab02_delay", 0.10) in sheet and _stated("lab02_delay", 0.101) not in sheet
    sheet9 = (speccheck.ROOT / "labs" / "lab09_reset_glitch_filter" / "TASK.md").read_text().replace("**", "")
    assert _stated("lab09_block_ns", 0.40) in sheet9 and _stated("lab09_block_ns", 0.41) not in sheet9


def readme_findings(text: str) -> list[str]:
    """The README restates a few stated values for its readers: each must be the specification's."""
    n = spec.number
    want = {
        "lab02_nand2_delay": f"submitted table within {n('tolerances', 'lab02_delay') * 100:g} %",
        "lab08_reset_sync": f"the assertion within {n('lab_limits', 'lab08_assert_max_ns'):.2f} ns",
        "lab09_reset_glitch_filter": (f"low pulses up to {n('lab_limits', 'lab09_block_ns'):.2f} ns ignored, "
                                      f"from {n('lab_limits', 'lab09_pass_ns'):.2f} ns passed"),
    }
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| lab")}
    found = [f"README, {lab}: does not say '{w}'" for lab, w in want.items() if w not in rows.get(lab, "")]
    resim = f"re-simulated off the table grid within {n('tolerances', 'resim') * 100:g} %"
    if resim not in " ".join(text.split()):
        found.append(f"README: does not say '{resim}'")
    return found


def test_the_readme_restates_the_specifications_values():
    text = (speccheck.ROOT / "README.md").read_text()
    assert readme_findings(text) == []
    for old, new in (("submitted table within 10 %", "submitted table within 11 %"),
                     ("low pulses up to 0.40 ns", "low pulses up to 0.45 ns"),
                     ("the assertion within 1.00 ns", "the assertion within 1.10 ns")):
        assert old in text
        assert len(readme_findings(text.replace(old, new))) == 1, old


def test_a_liberty_without_its_operating_conditions_is_found():
    ours, _ = speccheck.liberty_paths()["typ"]
    text = ours.read_text()
    bad = re.sub(r"operating_conditions\s*\([^)]*\)\s*\{.*?\}", "", text, count=1, flags=re.S)
    assert bad != text
    found = speccheck.liberty_findings(bad, "typ", "ours")
    assert found == ["ours: no operating_conditions group"], found
