"""Lab 9: the reset glitch filter passes its lab's checks and the library sign-off; a student's
own sizes too short at fast or too long at slow fail the window check of that corner only; a copy
whose output is the inverted node and a schematic that is no schematic fail LVS (and the
measurements wait for a sound cell); the static-CMOS rule, the glitch, hold and release checks and
the questions each fail on what they are about (schematic-level designs written here by hand).
"""
import importlib
from pathlib import Path

import pytest

from zalabs.checks.schematic import SchematicError, cell_block
from zalabs.extract import parse_netlist
from zalabs.labs import load_lab
from zalabs.pulsebench import CornerWindow

CELL = "za_rstfilt_1"
CORNERS = ("typ", "slow", "fast")


@pytest.fixture(scope="module")
def chk():
    load_lab("lab09")
    return importlib.import_module("zalabs_lab09.checker")


def _failed(checks):
    return {c.id for c in checks if not c.passed}


# ---------------------------------------------------------------- the check batch's reports

def test_reference_passes_with_model_answers(results, chk):
    r = results.report(f"ref/lab09/{CELL}")
    assert r.passed, r.table()
    ids = {c.id for c in r.checks}
    assert set(chk.FILT_IDS) | {"CMOS.static", "Q.THRESHOLD", "Q.SHORTEST", "LVS", "EXT.function"} <= ids
    thr = {c: float(r[f"FILT.block.{c}"].value.split()[0]) for c in CORNERS}
    # the window holds with a margin at both ends, and the corners are in their physical order
    assert chk.BLOCK * 1e9 < thr["fast"] < thr["typ"] < thr["slow"] < chk.PASS * 1e9, thr
    assert r["FILT.release"].value <= chk.RELEASE_MAX * 1e9


def test_library_signoff(results):
    r = results.report(f"signoff/{CELL}")
    assert r.passed, r.table()
    assert {"DRC", "ABUT", "LVS", "EXT.function", "PIN.access", "KIT.lookalike"} <= {c.id for c in r.checks}
    assert "3 corners" in r["EXT.function"].evidence[0]


def test_too_short_at_fast_fails_only_there(results):
    r = results.report("case/lab09_too_short_fast")
    blk = r["FILT.block.fast"]
    assert not blk.passed and float(blk.value.split()[0]) < 0.4, r.table()
    # the 0.40 ns pulse itself takes the output below 0.9 VDD at fast, not at typ or slow
    assert "0.40 ns: 0." in blk.evidence[1]
    assert r["FILT.block.typ"].passed and r["FILT.block.slow"].passed


def test_too_long_at_slow_is_caught_by_the_lab_not_the_signoff(results):
    r = results.report("case/lab09_too_long_slow")
    assert not r["FILT.pass.slow"].passed, r.table()
    assert any("1.80 ns: not passed whole" in e for e in r["FILT.pass.slow"].evidence)
    # the sign-off bench (2 ns steps) at slow does not see it
    assert r["EXT.function"].passed and "(slow)" in r["EXT.function"].evidence[0]


def test_inverted_output_and_bad_schematic_wait_for_a_sound_cell(results, chk):
    for cid, why in (("lab09_output_inverted", "EXT.function, LVS"), ("lab09_schematic_garbage", "LVS")):
        r = results.report(f"case/{cid}")
        for i in chk.FILT_IDS:
            assert r[i].value == "not measured" and why in r[i].evidence[0], (cid, i, r[i].evidence)
    r = results.report("case/lab09_output_inverted")
    assert any("RESET_B_OUT expected 0, got" in e for e in r["EXT.function"].evidence)
    r = results.report("case/lab09_schematic_garbage")
    assert "has no .SUBCKT za_rstfilt_1" in r["LVS"].evidence[0]
    assert r["DRC"].passed and r["EXT.function"].passed


def test_own_schematic_is_what_lvs_compares(results):
    r = results.report("case/lab09_own_schematic")
    assert r.passed, r.table()
    assert "5 devices match" in r["LVS"].evidence[0]


# ---------------------------------------------------------------- the student's schematic file

def test_schematic_block_keeps_device_lines_only(tmp_path):
    pins = ["RESET_B_IN", "RESET_B_OUT", "VDD", "VSS"]
    f = tmp_path / "s.cdl"
    f.write_text("* mine\n.subckt za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS\n"
                 "MP1 n1 RESET_B_IN VDD VDD sg13_lv_pmos\n+ w=0.3u l=1u $ weak\n.ends\n")
    text = cell_block(f, CELL, pins)
    assert "MP1 n1 RESET_B_IN VDD VDD sg13_lv_pmos w=0.3u l=1u\n" in text and "weak" not in text
    for body, why in ((".SUBCKT za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS\n.include /etc/passwd\n.ENDS\n", "M-form"),
                      (".SUBCKT za_rstfilt_1 A Y VDD VSS\nM1 a b c d sg13_lv_nmos\n.ENDS\n", "expected"),
                      (".SUBCKT za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS\nM1 a b c d sg13_lv_nmos\n", ".ENDS")):
        f.write_text(body)
        with pytest.raises(SchematicError, match=why):
            cell_block(f, CELL, pins)


# ---------------------------------------------------------------- static CMOS

def _static(chk, text: str) -> list[str]:
    nl = parse_netlist(text, "dut")
    return chk.static_cmos(nl.devices, nl.ports)[0]


INV = ("MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
       "MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n")


def test_static_cmos_rule(chk, results, built):
    ok = ".subckt dut A Y VDD VSS\n" + INV + "MC VSS Y VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    assert _static(chk, ok) == []
    pseudo = ".subckt dut A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n" \
             "MP1 Y VSS VDD VDD sg13_lv_pmos w=0.3u l=1u\n.ends\n"
    assert any("both conduct" in f for f in _static(chk, pseudo))
    dynamic = ".subckt dut A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    assert any("floats" in f for f in _static(chk, dynamic))
    keeper = ".subckt dut A Y VDD VSS\n" + INV.replace("Y", "n1").replace(" A ", " A ") + \
        "MN2 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMP2 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n" \
        "MK n1 Y VDD VDD sg13_lv_pmos w=0.15u l=1u\n.ends\n"
    assert any("both conduct" in f for f in _static(chk, keeper))
    bulk = ".subckt dut A Y VDD VSS\n" + INV.replace("Y A VSS VSS", "Y A VSS VDD") + ".ends\n"
    assert any("bulk" in f for f in _static(chk, bulk))
    # the reference's extracted transistors: two complementary stages and one MOS capacitor
    r = results.report(f"ref/lab09/{CELL}")
    ev = " | ".join(r["CMOS.static"].evidence)
    assert ev.count(": complementary") == 2 and "capacitor" in ev


def test_other_devices_are_found(chk, tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS\nR0 RESET_B_IN n1 rppd w=0.5u l=4u\n"
                 "X0 RESET_B_OUT n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    assert [s.split()[0] for s in chk._other_devices(f, CELL)] == ["R0"]


# ---------------------------------------------------------------- the window checks on other designs

def _design(name: str, body: str, tmp_path: Path) -> Path:
    f = tmp_path / f"{name}.spice"
    f.write_text(f".subckt {CELL} RESET_B_IN RESET_B_OUT VDD VSS\n{body}.ends\n")
    return f


def _inv(a: str, y: str, wn=0.74, wp=1.12, l=0.13, tag="") -> str:
    return (f"XN{tag}{y} {y} {a} VSS VSS sg13_lv_nmos w={wn}u l={l}u\n"
            f"XP{tag}{y} {y} {a} VDD VDD sg13_lv_pmos w={wp}u l={l}u\n")


# A first idea: RESET_B_OUT = RESET_B_IN | delayed(RESET_B_IN), the delay a chain of eight
# inverters (L 0.3 um, slow both ways). It ignores one short pulse but not a burst of them: the
# delayed copy of one pulse overlaps the next.
OR_DELAY = ("".join(_inv("RESET_B_IN" if k == 0 else f"d{k}", f"d{k + 1}", 0.3, 0.45, 0.3) for k in range(8))
            + "XNa nr RESET_B_IN VSS VSS sg13_lv_nmos w=0.55u l=0.13u\n"
            "XNb nr d8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u\n"
            "XPa nr RESET_B_IN p1 VDD sg13_lv_pmos w=0.84u l=0.13u\n"
            "XPb p1 d8 VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n" + _inv("nr", "RESET_B_OUT"))
# An edge detector: RESET_B_OUT = RESET_B_IN | !delayed(RESET_B_IN) asserts at once, then lets go
# while the reset still lasts.
EDGE = (_inv("RESET_B_IN", "d1", 0.3, 0.45, 1.0) + _inv("d1", "d2", 0.3, 0.45, 1.0)
        + _inv("RESET_B_IN", "ib")
        + "XNa RESET_B_OUT ib m1 VSS sg13_lv_nmos w=0.74u l=0.13u\n"
        "XNb m1 d2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
        "XPa RESET_B_OUT ib VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
        "XPb RESET_B_OUT d2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n")
# A slow buffer: both edges delayed alike, so the end of a reset comes late too.
SLOW_BUFFER = _inv("RESET_B_IN", "n1", 0.3, 0.3, 2.0) + _inv("n1", "RESET_B_OUT", 0.3, 0.3, 2.0)


@pytest.mark.parametrize("name,body,must_fail", [
    ("or_delay", OR_DELAY, "FILT.glitch"),
    ("edge", EDGE, "FILT.assert"),
    ("slow_buffer", SLOW_BUFFER, "FILT.release"),
], ids=["or_delay", "edge", "slow_buffer"])
def test_window_checks_catch_other_designs(chk, tmp_path, name, body, must_fail):
    res = chk.measure(_design(name, body, tmp_path), tmp_path / "pulse")
    checks = {c.id: c for c in chk.window_checks(res)}
    assert not checks[must_fail].passed, [(c.id, c.value, c.evidence) for c in checks.values()]
    assert all(c.evidence for c in checks.values())
    if name == "or_delay":  # one short pulse is ignored: only the burst shows the fault
        assert all(checks[f"FILT.block.{c}"].passed for c in CORNERS)
        assert any("one such pulse alone" in e for e in checks["FILT.glitch"].evidence)


# ---------------------------------------------------------------- questions

def _res(typ, slow, fast):
    return {c: CornerWindow(c, threshold=v * 1e-9) for c, v in (("typ", typ), ("slow", slow), ("fast", fast))}


def _answers(tmp_path, **qa):
    f = tmp_path / "answers.csv"
    f.write_text("question,answer\n" + "".join(f"{q},{a}\n" for q, a in qa.items()))
    return f


def test_questions(chk, tmp_path):
    res = _res(0.8, 1.3, 0.55)
    good = dict(THRESHOLD_TYP_NS="0.78", THRESHOLD_SLOW_NS="1.4", THRESHOLD_FAST_NS="0.57", SHORTEST="FAST")
    assert _failed(chk.question_checks(res, _answers(tmp_path, **good))) == set()
    off = {**good, "THRESHOLD_SLOW_NS": "1.5"}  # 15 % off
    assert _failed(chk.question_checks(res, _answers(tmp_path, **off))) == {"Q.THRESHOLD"}
    wrong = {**good, "SHORTEST": "SLOW"}
    assert _failed(chk.question_checks(res, _answers(tmp_path, **wrong))) == {"Q.SHORTEST"}
    assert _failed(chk.question_checks(res, None)) == {"Q.THRESHOLD", "Q.SHORTEST"}


# ---------------------------------------------------------------- a class: the schematic goes with its cell

def test_class_plan_takes_the_cells_schematic(tmp_path):
    from zalabs.classgrade import plan, read_scheme
    lab = load_lab("lab09")
    scheme = read_scheme(lab)
    assert {(f.name, f.role, f.required) for f in scheme.files} == {
        ("za_rstfilt_1.gds", "cell", True), ("za_rstfilt_1.cdl", "schematic", False), ("answers.csv", "answers", True)}
    for s, files in (("ann", ("za_rstfilt_1.gds", "za_rstfilt_1.cdl", "answers.csv")),
                     ("ben", ("za_rstfilt_1.gds", "answers.csv")),
                     ("cyd", ("za_rstfilt_1.gds", "ZA_RSTFILT_1.cdl", "answers.csv"))):
        (tmp_path / s).mkdir()
        for f in files:
            (tmp_path / s / f).write_text(f"{s} {f}\n")
    rows = {r.student: r for r in plan(lab, scheme, tmp_path, ["ann", "ben", "cyd"])}
    assert rows["ann"].schematic == tmp_path / "ann" / "za_rstfilt_1.cdl" and not rows["ann"].missing
    assert rows["ben"].schematic is None and not rows["ben"].missing  # optional: the reference schematic
    assert rows["cyd"].schematic is None
    assert any("expected name: za_rstfilt_1.cdl" in n for n in rows["cyd"].notes)
    # the schematic is part of what decides a regrade
    (tmp_path / "ann" / "za_rstfilt_1.cdl").write_text("changed\n")
    again = {r.student: r for r in plan(lab, scheme, tmp_path, ["ann", "ben"])}
    assert again["ann"].hash != rows["ann"].hash and again["ben"].hash == rows["ben"].hash
