"""The library Verilog (lib/zalabs.v) and CDL (lib/zalabs.cdl): generated from cells/ and the
typical Liberty (zalabs.verilog), the same functions as the hand-written models, specify values
equal to the Liberty tables they name, and SDF back-annotation in iverilog."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from zalabs import liberty, seqsim, sim, verilog
from zalabs.catalogue import COMB, SEQ, catalogue, cell
from zalabs.sta import run_sta
from zalabs.views import CDL_FILE, VERILOG_FILE, _same, hdl_views

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIB_V, LIB_CDL = ROOT / VERILOG_FILE, ROOT / CDL_FILE
TYP = ROOT / "lib" / "zalabs_typ_1p20V_25C.lib"
KIT_TYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TEST_LIB = CASES / "vlog_timing.lib"
COMBS = sorted(n for n, d in catalogue().items() if d.kind == COMB)
SEQS = sorted(n for n, d in catalogue().items() if d.kind == SEQ)
# The only iverilog 13 warning the library may raise: it parses timing checks and ignores them.
TIMING_CHECK_TEXT = "warning: Timing checks are not supported."


def _iverilog(files, top, work: Path, flags=("-gspecify",)) -> subprocess.CompletedProcess:
    work.mkdir(parents=True, exist_ok=True)
    exe = work / f"{top}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", *flags, "-s", top, "-o", str(exe), *map(str, files)],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    bad = [l for l in comp.stderr.splitlines() if l.strip() and TIMING_CHECK_TEXT not in l]
    assert not bad, bad
    return subprocess.run(["vvp", "-n", str(exe), "-sdf-verbose"], capture_output=True, text=True,
                          cwd=work)


def _model(tmp: Path, name: str, lib: Path, lib_cell: str | None = None) -> Path:
    """One cell's library model, timed by the Liberty lib (its cell lib_cell), in a file."""
    L = liberty.read_liberty(lib)
    p = tmp / f"{name}.v"
    p.write_text("\n".join(verilog.cell_model(cell(name), L, verilog.delay_point(L),
                                              lib_cell=lib_cell)) + "\n")
    return p


# ---------------------------------------------------------------- the committed files

def test_committed_files_are_the_generators_output(tmp_path):
    """lib/zalabs.v and lib/zalabs.cdl are what the generator writes from cells/ and the
    committed typical Liberty, which times every logic cell."""
    v, c = hdl_views(TYP, tmp_path)
    assert _same(LIB_V, v).passed and _same(LIB_CDL, c).passed
    lib = liberty.read_liberty(TYP)
    assert not [n for n, d in catalogue().items() if d.kind in (COMB, SEQ) and lib.group("cell", n) is None]


def test_cdl_is_every_hand_written_subckt_in_name_order():
    text = LIB_CDL.read_text()
    names = re.findall(r"^\.SUBCKT\s+(\S+)", text, re.M)
    assert names == sorted(catalogue())
    for n in names:
        assert cell(n).cdl.read_text().strip("\n") in text, n


def test_verilog_has_every_cell_once_celldefined():
    text = LIB_V.read_text()
    assert re.findall(r"^module\s+(\w+)", text, re.M) == sorted(catalogue())
    assert text.count("`celldefine") == text.count("`endcelldefine") == len(catalogue())
    assert text.count("`timescale 1ns/1ps") == len(catalogue())


# iverilog compiles specify paths but not timing checks: it warns once per check (as it does on
# the kit's own flop models) and ignores them. Any other warning is a defect.
TIMING_CHECK_WARNING = re.compile(r"^(?P<file>.*):(?P<line>\d+): warning: Timing checks are not supported\.\s*$")


def test_library_compiles_with_specify(tmp_path):
    """iverilog -gspecify compiles the whole file (every module as a top); its only warnings
    are the timing-check ones, each on a $setuphold/$recrem/$width line of a flop."""
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "lib.vvp"),
                           str(LIB_V)], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    lines = LIB_V.read_text().splitlines()
    checks = 0
    for w in comp.stderr.strip().splitlines():
        m = TIMING_CHECK_WARNING.match(w)
        assert m, w
        assert re.match(r"\s*\$(setuphold|recrem|width)\s*\(", lines[int(m["line"]) - 1]), w
        checks += 1
    n_seq = sum(d.kind == SEQ for d in catalogue().values())
    assert checks >= 4 * n_seq  # setup/hold on both D edges and CLK pulse widths, per flop


# ---------------------------------------------------------------- same function as the hand models

def _timed_truth_table(model: Path, d, work: Path) -> list[dict[str, str]]:
    """sim.verilog_expected's bench (each vector held 10 ns), compiled with -gspecify."""
    seq = sim.transition_sequence(len(d.inputs))
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(sim._verilog_bench(d.name, list(d.inputs), list(d.outputs), seq))
    run = _iverilog([model, tb], "zalabs_tb", work)
    got = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["ZV"]:
            got[int(tok[1])] = dict(zip(d.outputs, (t.lower() for t in tok[2:])))
    assert len(got) == len(seq), run.stdout[-400:]
    return [got[k] for k in range(len(seq))]


@pytest.mark.parametrize("name", COMBS)
def test_combinational_truth_table_is_the_hand_models(name, tmp_path):
    """Every input vector and every single-input toggle both ways: the library model (zero
    delay and with its specify delays) gives the hand-written model's outputs."""
    d = cell(name)
    seq = sim.transition_sequence(len(d.inputs))
    hand = sim.verilog_expected(d.verilog, name, list(d.inputs), list(d.outputs), seq, tmp_path / "h")
    lib = sim.verilog_expected(LIB_V, name, list(d.inputs), list(d.outputs), seq, tmp_path / "l")
    assert lib == hand
    assert _timed_truth_table(LIB_V, d, tmp_path / "t") == hand
    assert all(v in "01" for row in hand for v in row.values())


# Flops timed by a Liberty: za_dffr_1 by the kit's dfrbpq_1 (same pins), za_dff_1 and za_dffs_1
# by tests/cases/vlog_timing.lib (until our Liberty holds the flops).
FLOP_TIMING = {"za_dffr_1": (KIT_TYP, "sg13g2_dfrbpq_1"), "za_dff_1": (TEST_LIB, None),
               "za_dffs_1": (TEST_LIB, None),
               # the synchroniser by our committed typical Liberty (the kit has none)
               "za_sync2_1": (ROOT / "lib" / "zalabs_typ_1p20V_25C.lib", None),
               "za_rstsync_1": (TYP, None)}


@pytest.mark.parametrize("name", SEQS)
def test_flop_clocked_bench_is_the_hand_models(name, tmp_path):
    """seqsim's clocked bench (72 cycles, seeded, asynchronous pulses, stopped clock): the
    library model with its specify block, compiled with -gspecify, samples as the hand model."""
    d = cell(name)
    lib, lib_cell = FLOP_TIMING[name]
    model = _model(tmp_path, name, lib, lib_cell)
    assert "specify" in model.read_text()
    stim = seqsim.make_stimulus(d.roles, cycles=72, seed=5)
    hand = seqsim.verilog_samples(d.verilog, name, d.roles, stim, tmp_path / "h")
    (tmp_path / "t").mkdir()
    tb = tmp_path / "t" / "seq_tb.v"
    tb.write_text(seqsim._verilog_bench(name, d.roles, stim))
    run = _iverilog([model, tb], "zalabs_seq_tb", tmp_path / "t")
    got = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["ZS"]:
            got[int(tok[1])] = dict(zip(d.outputs, (t.lower() for t in tok[2:])))
    assert [got.get(k) for k in range(len(stim.samples))] == hand
    # the output is known from the sample after `latency` rising edges on (the synchroniser: the second)
    assert {r[d.outputs[0]] for r in hand[d.flop.latency - 1:]} == {"0", "1"}


def _flop_bench(tmp: Path, model: Path, body: list[str]) -> list[tuple[int, str]]:
    tb = tmp / "tb.v"
    tb.write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;", "  reg CLK = 0, D = 0, RESET_B = 0; wire Q;",
        "  za_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));",
        "  always @(Q) $display(\"ZQ %0t %b\", $realtime, Q);",
        "  initial begin", *body, "    #5 $finish;", "  end", "endmodule", ""]))
    run = _iverilog([model, tb], "tb", tmp)
    # Q is x until the first event: its first value is not an event the bench makes.
    return [(int(t), q) for t, q in re.findall(r"^ZQ (\d+) (\S)", run.stdout, re.M) if int(t) > 0]


def test_flop_specify_delays_q(tmp_path):
    """za_dffr_1 timed by the kit's dfrbpq_1: Q follows D at CLK->Q after the rising edge and
    falls RESET_B->Q after reset, by the specify values (ps)."""
    model = _model(tmp_path, "za_dffr_1", KIT_TYP, "sg13g2_dfrbpq_1")
    text = model.read_text()
    r, f = (round(float(x) * 1000) for x in
            re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    clr = round(float(re.search(r"\(negedge RESET_B => \(Q \+: 1'b0\)\) = ([\d.]+);", text)[1]) * 1000)
    ev = _flop_bench(tmp_path, model, [
        "    #1 RESET_B = 1; #1 D = 1;", "    #1 CLK = 1;",   # t = 3 ns: Q rises
        "    #2 CLK = 0; D = 0;", "    #2 CLK = 1;",          # t = 7 ns: Q falls
        "    #2 CLK = 0; D = 1;", "    #2 CLK = 1;",          # t = 11 ns: Q rises
        "    #2 RESET_B = 0;"])                                # t = 13 ns: Q cleared
    assert ev == [(3000 + r, "1"), (7000 + f, "0"), (11000 + r, "1"), (13000 + clr, "0")], ev


# ---------------------------------------------------------------- specify values vs the Liberty

def _raw(lib: Path, cell_: str, pin: str, pred, table: str) -> list[list[float]]:
    """A Liberty table's values as written (read here, not by zalabs.verilog)."""
    c = liberty.read_liberty(lib).group("cell", cell_)
    ts = [t for t in c.group("pin", pin).groups_named("timing") if pred(t.attrs)]
    assert len(ts) == 1
    g = next(g for g in ts[0].groups if g.kind == table)
    return [[float(x) for x in r.split(",")] for r in g.complex["values"]]


def test_specify_values_are_the_liberty_tables(tmp_path):
    # Our library: za_nand2_1 A->Y at (0.0966 ns, 0.0234 pF) = row 1, column 1 of the 7x7 table.
    text = LIB_V.read_text()
    block = text[text.index("module za_nand2_1 "):]
    r, f = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", block).groups()
    pa = lambda a: a.get("related_pin") == "A"
    assert float(r) == _raw(TYP, "za_nand2_1", "Y", pa, "cell_rise")[1][1]
    assert float(f) == _raw(TYP, "za_nand2_1", "Y", pa, "cell_fall")[1][1]
    # The kit's a21oi_1: a conditional arc (its sdf_cond), and the default one as ifnone.
    kit = _model(tmp_path, "za_a21oi_1", KIT_TYP, "sg13g2_a21oi_1").read_text()
    cond = "(A1 == 1'b0 && A2 == 1'b0)"
    m = re.search(re.escape(f"if {cond} (B1 => Y) = (") + r"([\d.]+), ([\d.]+)\);", kit)
    pc = lambda a: a.get("sdf_cond") == cond
    assert float(m[1]) == _raw(KIT_TYP, "sg13g2_a21oi_1", "Y", pc, "cell_rise")[1][1]
    assert float(m[2]) == _raw(KIT_TYP, "sg13g2_a21oi_1", "Y", pc, "cell_fall")[1][1]
    m = re.search(r"ifnone \(B1 => Y\) = \(([\d.]+), ([\d.]+)\);", kit)
    pd = lambda a: a.get("related_pin") == "B1" and "when" not in a
    assert float(m[1]) == _raw(KIT_TYP, "sg13g2_a21oi_1", "Y", pd, "cell_rise")[1][1]
    # A constraint between grid points: kit dfrbpq_1 setup (D rising) at 0.0966 ns on both pins,
    # bilinear on the 4x4 index 0.0186, 0.51636, ... (row/column 0 and 1).
    dff = _model(tmp_path, "za_dffr_1", KIT_TYP, "sg13g2_dfrbpq_1").read_text()
    m = re.search(r"\$setuphold\(posedge CLK, posedge D, (-?[\d.]+), (-?[\d.]+), notifier\);", dff)
    v = _raw(KIT_TYP, "sg13g2_dfrbpq_1", "D", lambda a: a.get("timing_type") == "setup_rising",
             "rise_constraint")
    t = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    want = (1 - t) * (1 - t) * v[0][0] + t * (1 - t) * v[1][0] + (1 - t) * t * v[0][1] + t * t * v[1][1]
    assert float(m[1]) == round(want, 6)


def test_state_dependent_and_flop_arcs_in_the_reworked_style(tmp_path):
    """tests/cases/vlog_timing.lib holds arcs as the reworked Liberty writes them: when
    "A1&!A2" with sdf_cond, a when without sdf_cond (written as its minterms), a default arc;
    a flop with preset, setup/hold, recovery/removal and pulse widths; one with setup alone."""
    a = _model(tmp_path, "za_a21oi_1", TEST_LIB).read_text()
    assert "    if (A1 == 1'b1 && A2 == 1'b0) (B1 => Y) = (0.131000, 0.132000);" in a
    assert "    if (A1 == 1'b0) (B1 => Y) = (0.141000, 0.142000);" in a
    assert "    ifnone (B1 => Y) = (0.151000, 0.152000);" in a
    assert "    (A1 => Y) = (0.111000, 0.112000);" in a
    s = _model(tmp_path, "za_dffs_1", TEST_LIB).read_text()
    for line in ["(posedge CLK => (Q +: D)) = (0.311000, 0.312000);",
                 "(negedge SET_B => (Q +: 1'b1)) = 0.321000;",
                 "$setuphold(posedge CLK, posedge D, 0.233333, -0.036667, notifier);",
                 "$setuphold(posedge CLK, negedge D, 0.243333, -0.046667, notifier);",
                 "$recrem(posedge SET_B, posedge CLK, 0.253333, 0.033333, notifier);",
                 "$width(posedge CLK, 0.388889, 0, notifier);",
                 "$width(negedge CLK, 0.488889, 0, notifier);",
                 "$width(negedge SET_B, 0.338889, 0, notifier);"]:
        assert f"    {line}\n" in s, line
    d = _model(tmp_path, "za_dff_1", TEST_LIB).read_text()
    assert "    $setup(posedge D, posedge CLK, 0.233333, notifier);\n" in d
    # A state-dependent arc changes the simulated delay: B1 rising with A1=1, A2=0 -> 132 ps,
    # with A1=0 -> 142 ps; rising with A1=1, A2=0 -> 131 ps (iverilog honours `if` paths in specify).
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;", "  reg A1 = 1, A2 = 0, B1 = 0; wire Y;",
        "  za_a21oi_1 dut (.A1(A1), .A2(A2), .B1(B1), .Y(Y));",
        "  always @(Y) $display(\"ZY %0t %b\", $realtime, Y);",
        "  initial begin #1 B1 = 1; #1 B1 = 0; #1 A1 = 0; #1 B1 = 1; #1 $finish; end", "endmodule", ""]))
    run = _iverilog([tmp_path / "za_a21oi_1.v", tb], "tb", tmp_path / "sim")
    ev = re.findall(r"^ZY (\d+) (\S)", run.stdout, re.M)
    assert ev[1:] == [("1132", "0"), ("2131", "1"), ("4142", "0")], ev


# ---------------------------------------------------------------- must fail

def test_a_specify_differing_from_the_liberty_is_caught(tmp_path):
    v, _ = hdl_views(TYP, tmp_path / "fresh")
    text = v.read_text()
    line = re.search(r"^    \(A => Y\) = \(([\d.]+), [\d.]+\);$", text, re.M)
    bumped = text.replace(line[0], line[0].replace(line[1], f"{float(line[1]) + 0.001:.6f}"), 1)
    committed = tmp_path / "zalabs.v"
    committed.write_text(bumped)
    c = _same(committed, v)
    assert not c.passed and c.value == "2 lines differ", (c.value, c.evidence)
    assert any(line[1] in e for e in c.evidence)


def test_the_generator_refuses_what_it_cannot_time(tmp_path):
    # a logic cell the Liberty lacks
    head, blocks = liberty.split_library(TYP.read_text())
    del blocks["za_inv_2"]
    lacking = tmp_path / "lacking.lib"
    lacking.write_text(liberty.assemble_library("typ", blocks, True))
    with pytest.raises(verilog.ViewError, match="za_inv_2"):
        verilog.library_verilog(lacking)
    # an sdf_cond that says something else than its when
    bad = tmp_path / "bad.lib"
    bad.write_text(TEST_LIB.read_text().replace('sdf_cond : "(A1 == 1\'b1 && A2 == 1\'b0)"',
                                                'sdf_cond : "(A1 == 1\'b1 && A2 == 1\'b1)"'))
    with pytest.raises(verilog.ViewError, match="differs from when"):
        _model(tmp_path, "za_a21oi_1", bad)
    # a flop arc on a pin the catalogue does not call asynchronous (kit dfrbpq_1 for za_dff_1)
    with pytest.raises(verilog.ViewError):
        _model(tmp_path, "za_dff_1", KIT_TYP, "sg13g2_dfrbpq_1")
    # a hand model whose ports are not the catalogue's
    wrong = tmp_path / "wrong.v"
    wrong.write_text("module za_inv_1 (input B, output Y);\n  assign Y = ~B;\nendmodule\n")
    with pytest.raises(verilog.ViewError, match="ports"):
        verilog.hand_model(cell("za_inv_1"), wrong)


# ---------------------------------------------------------------- back-annotation

NETLIST = """module top (IN, S, OUT);
  input IN, S;
  output OUT;
  wire n0, n1;
  za_nand2_1 u0 (.A(IN), .B(S), .Y(n0));
  za_inv_1 u1 (.A(n0), .Y(n1));
  za_a21oi_1 u2 (.A1(n1), .A2(S), .B1(1'b0), .Y(OUT));
endmodule
"""
CHAIN_TB = """`timescale 1ns/1ps
module tb;
  reg IN = 0, S = 1; wire OUT;
  top dut (.IN(IN), .S(S), .OUT(OUT));
  always @(OUT) $display("ZO %0t %b", $realtime, OUT);
  initial begin
    if ($test$plusargs("sdf")) $sdf_annotate("top.sdf", tb.dut);
    #5 IN = 1; #5 IN = 0; #5 $finish;
  end
endmodule
"""


def _iopath(sdf: str, inst: str, pin: str) -> tuple[float, float]:
    """Typical (rise, fall) of IOPATH pin -> Y of one instance in an SDF."""
    block = sdf[sdf.index(f"(INSTANCE {inst})"):]
    m = re.search(rf"\(IOPATH {pin} Y \(([\d.]+):([\d.]+):([\d.]+)\) \(([\d.]+):([\d.]+):([\d.]+)\)\)", block)
    return float(m[2]), float(m[5])


def test_opensta_sdf_back_annotates(tmp_path):
    """OpenSTA write_sdf on a nand2 -> inv -> a21oi chain of our cells (our typical Liberty,
    0.0966 ns at the inputs, 0.0234 pF at OUT); iverilog -gspecify -ginterconnect with
    $sdf_annotate: IN -> OUT takes the SDF's typical IOPATH sum, not the specify sum."""
    (tmp_path / "top.v").write_text(NETLIST)
    run = run_sta("\n".join([f"read_liberty {{{TYP}}}", "read_verilog top.v", "link_design top",
                             "set_input_transition 0.0966 [all_inputs]", "set_load 0.0234 [get_ports OUT]",
                             # -include_typ: iverilog annotates the typical value of each triple
                             "write_sdf -no_timestamp -no_version -digits 6 -include_typ top.sdf", ""]),
                  tmp_path)
    assert run.ok, run.problems
    sdf = (tmp_path / "top.sdf").read_text()
    (tmp_path / "tb.v").write_text(CHAIN_TB)
    files = [LIB_V, tmp_path / "top.v", tmp_path / "tb.v"]

    def delays(plus):
        exe = tmp_path / "tb.vvp"
        comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "tb", "-o",
                               str(exe), *map(str, files)], capture_output=True, text=True)
        assert comp.returncode == 0, comp.stderr
        out = subprocess.run(["vvp", "-n", str(exe), "-sdf-verbose", *plus], capture_output=True,
                             text=True, cwd=tmp_path)
        ev = [(int(t), q) for t, q in re.findall(r"^ZO (\d+) (\S)", out.stdout, re.M)]
        assert [q for _, q in ev] == ["1", "0", "1"], out.stdout
        return ev[1][0] - 5000, ev[2][0] - 10000, out.stdout

    spec_rise_in, spec_fall_in, _ = delays([])
    sdf_rise_in, sdf_fall_in, log = delays(["+sdf"])
    # iverilog reads every IOPATH; its only complaints are the header's min::max triples
    # (VOLTAGE, TEMPERATURE), which OpenSTA writes without a typical value.
    errors = [l for l in log.splitlines() if "SDF ERROR" in l]
    assert errors and all("Chosen value not defined" in l for l in errors), errors
    text = LIB_V.read_text()

    def spec(cellname, pin):
        b = text[text.index(f"module {cellname} "):]
        m = re.search(rf"\({pin} => Y\) = \(([\d.]+), ([\d.]+)\);", b)
        return float(m[1]), float(m[2])

    ps = lambda x: round(x * 1000)
    # IN rises: nand2 Y falls, inv Y rises, a21oi Y falls.
    assert spec_rise_in == ps(spec("za_nand2_1", "A")[1]) + ps(spec("za_inv_1", "A")[0]) + \
        ps(spec("za_a21oi_1", "A1")[1])
    want_rise = ps(_iopath(sdf, "u0", "A")[1]) + ps(_iopath(sdf, "u1", "A")[0]) + ps(_iopath(sdf, "u2", "A1")[1])
    want_fall = ps(_iopath(sdf, "u0", "A")[0]) + ps(_iopath(sdf, "u1", "A")[1]) + ps(_iopath(sdf, "u2", "A1")[0])
    assert sdf_rise_in == want_rise and sdf_fall_in == want_fall, (sdf_rise_in, want_rise, sdf_fall_in, want_fall)
    assert sdf_rise_in != spec_rise_in and sdf_fall_in != spec_fall_in


def test_hand_sdf_annotates_a_flop(tmp_path):
    """tests/cases/vlog_annotate_flop.sdf (written for this test): IOPATH (posedge CLK) Q 1.234 ns
    and (negedge RESET_B) Q 0.567 ns replace the specify values of za_dffr_1 (timed by the kit's
    dfrbpq_1); its SETUPHOLD is not applied: iverilog 13 says "TIMINGCHECK not supported."."""
    model = _model(tmp_path, "za_dffr_1", KIT_TYP, "sg13g2_dfrbpq_1")
    body = ['    $sdf_annotate("' + str(CASES / "vlog_annotate_flop.sdf") + '", tb);',
            "    #1 RESET_B = 1; #1 D = 1;", "    #1 CLK = 1;", "    #2 RESET_B = 0;"]
    ev = _flop_bench(tmp_path, model, body)
    assert ev == [(3000 + 1234, "1"), (5000 + 567, "0")], ev
    log = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), "-sdf-verbose"], capture_output=True,
                         text=True, cwd=tmp_path).stdout
    assert "TIMINGCHECK not supported" in log, log


def test_iverilog_ignores_cond_in_sdf(tmp_path):
    """tests/cases/vlog_annotate_cond.sdf on za_a21oi_1 timed by the kit's a21oi_1: the plain
    IOPATH A2 Y (1 ns) is applied, the COND IOPATH B1 Y (2/3 ns) is not (iverilog 13: "SDF
    WARNING: COND not supported."): B1 with A1 = A2 = 0 keeps its specify `if` delay. An SDF of
    the reworked Liberty (state-dependent arcs) annotates only its unconditional IOPATHs in
    iverilog; an unconditional IOPATH A B1 Y replaces every B1 -> Y path, conditional or not."""
    model = _model(tmp_path, "za_a21oi_1", KIT_TYP, "sg13g2_a21oi_1")
    text = model.read_text()
    rise = round(float(re.search(r"if \(A1 == 1'b0 && A2 == 1'b0\) \(B1 => Y\) = \(([\d.]+),", text)[1]) * 1000)
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;", "  reg A1 = 0, A2 = 0, B1 = 1; wire Y;",
        "  za_a21oi_1 dut (.A1(A1), .A2(A2), .B1(B1), .Y(Y));",
        "  always @(Y) $display(\"ZY %0t %b\", $realtime, Y);",
        '  initial begin $sdf_annotate("' + str(CASES / "vlog_annotate_cond.sdf") + '", tb);',
        "    #5 B1 = 0; #5 A1 = 1; B1 = 0; #5 A2 = 1; #5 $finish; end", "endmodule", ""]))
    run = _iverilog([model, tb], "tb", tmp_path / "sim")
    ev = [(int(t), q) for t, q in re.findall(r"^ZY (\d+) (\S)", run.stdout, re.M)]
    assert ev[1:] == [(5000 + rise, "1"), (15000 + 1000, "0")], ev
    assert "COND not supported" in run.stdout, run.stdout
