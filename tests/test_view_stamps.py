"""The committed Liberty's stamps: each cell's groups carry the digest of what made them, a
stale or hand-edited group is found, and the check's afresh sample walks the whole library."""
import json

from zalabs import liberty as lib
from zalabs import views
from zalabs.views import CORNERS, LIB_DIR, STAMP_FILE


def _committed():
    return {c: (LIB_DIR / f"{lib.library_name(c)}.lib").read_text() for c in CORNERS}


def test_split_and_assemble_give_the_committed_files_back():
    for c, text in _committed().items():
        head, blocks = lib.split_library(text)
        assert len(blocks) > 30, c
        with_flops = any("ff (" in b for b in blocks.values())
        assert lib.assemble_library(c, blocks, with_flops) == text, c
        assert head == "\n".join(lib.library_header(c, with_flops=with_flops)) + "\n", c


def test_every_committed_group_matches_its_stamp():
    stamps = json.loads(STAMP_FILE.read_text())
    texts = _committed()
    for c, text in texts.items():
        blocks = lib.split_library(text)[1]
        assert sorted(blocks) == sorted(stamps["cells"]), c
        for n, b in blocks.items():
            assert views._sha(b) == stamps["cells"][n]["groups"][c], (c, n)


def _fake_chars(names):
    class Spec:
        def __init__(self, n):
            self.name = n
    return [(None, Spec(n), 0.0, "") for n in names]


def test_edited_group_and_changed_inputs_are_stale(tmp_path, monkeypatch):
    stamps = json.loads(STAMP_FILE.read_text())
    names = sorted(stamps["cells"])
    digests = {n: stamps["cells"][n]["inputs"] for n in names}
    chars = _fake_chars(names)
    assert views.stale_cells(chars, stamps, digests) == {}
    # one number of one cell's typical group edited by hand
    victim = names[0]
    typ = LIB_DIR / f"{lib.library_name('typ')}.lib"
    head, blocks = lib.split_library(typ.read_text())
    blocks[victim] = blocks[victim].replace("area : ", "area : 1", 1)
    edited = tmp_path / typ.name
    edited.write_text(lib.assemble_library("typ", blocks, True))
    monkeypatch.setattr(views, "_lib_path", lambda c: edited if c == "typ" else
                        LIB_DIR / f"{lib.library_name(c)}.lib")
    assert views.stale_cells(chars, stamps, digests) == {victim: "typ group missing or edited"}
    monkeypatch.undo()
    # a cell whose netlist (or sources, kit, catalogue entry) changed
    changed = dict(digests, **{names[1]: "0" * 64})
    assert list(views.stale_cells(chars, stamps, changed)) == [names[1]]
    # a cell the stamps do not know
    assert views.stale_cells(chars + _fake_chars(["za_new_1"]), stamps, dict(digests, za_new_1="x")) == {
        "za_new_1": "no stamp"}


def test_cell_digest_follows_netlist_and_area(tmp_path):
    a = tmp_path / "a.spice"
    a.write_text(".subckt za_inv_1 VDD A Y VSS\n.ends\n")
    h = {"comb": "c", "seq": "s", "other": "o"}
    d1 = views.cell_digest(h, a, "za_inv_1", 5.4432)
    assert d1 == views.cell_digest(h, a, "za_inv_1", 5.4432)
    assert d1 != views.cell_digest(dict(h, comb="c2"), a, "za_inv_1", 5.4432)
    # a flop's sources do not touch a combinational cell's stamp
    assert d1 == views.cell_digest(dict(h, seq="s2"), a, "za_inv_1", 5.4432)
    assert d1 != views.cell_digest(h, a, "za_inv_1", 5.9)
    a.write_text(".subckt za_inv_1 VDD A Y VSS\nC0 A VSS 1f\n.ends\n")
    assert d1 != views.cell_digest(h, a, "za_inv_1", 5.4432)


def test_sample_is_one_cell_of_each_group_fixed_by_the_sources(monkeypatch):
    """The afresh sample depends on the committed stamps only: the same on two dates, one cell
    of each sample group, and it moves to other cells as the seed changes."""
    import time
    from zalabs.catalogue import catalogue
    names = list(catalogue())
    picks = []
    for day in (20000, 20437):  # two dates a year apart
        monkeypatch.setattr(time, "time", lambda day=day: day * 86400.0 + 3600.0)
        picks.append(views.sample_cells(names, views.sample_seed()))
    assert picks[0] == picks[1]
    assert [views.sample_group(n) for n in picks[0]] == list(views.SAMPLE_GROUPS)
    seen = {n for k in range(200) for n in views.sample_cells(names, f"seed {k}")}
    assert seen == {n for n in names if views.sample_group(n)}  # every timed cell's turn comes
    assert views.sample_cells([], "x") == []
    assert views.sample_cells(["za_inv_1", "za_tiehi"], "x") == ["za_inv_1"]  # a tie cell has no tables
