"""The catalogue: every cell has its hand-written views, a function its Verilog model agrees with,
and every lab's cells come from it."""
import itertools

import pytest

from zalabs import liberty
from zalabs.catalogue import COMB, catalogue
from zalabs.labs import all_labs

CELLS = sorted(catalogue())


@pytest.mark.parametrize("name", CELLS)
def test_views_exist(name):
    d = catalogue()[name]
    assert d.cdl.is_file(), d.cdl
    assert d.verilog.is_file(), d.verilog
    assert f".SUBCKT {name} " in d.cdl.read_text()
    assert f"module {name} " in d.verilog.read_text()


@pytest.mark.parametrize("name", [n for n in CELLS if catalogue()[n].kind == COMB])
def test_function_is_the_verilog_models(name, tmp_path):
    d = catalogue()[name]
    from_model = liberty.function_from_verilog(d.verilog, d.spec, tmp_path)
    for vec in itertools.product((0, 1), repeat=len(d.inputs)):
        v = dict(zip(d.inputs, vec))
        assert liberty.evaluate(d.function, v) == liberty.evaluate(from_model, v), (name, v)


def test_labs_take_their_cells_from_the_catalogue():
    lib = catalogue()
    for lab in all_labs():
        for c in lab.cells:
            assert c.name in lib, (lab.id, c.name)
            assert c == lib[c.name].spec, (lab.id, c.name)
