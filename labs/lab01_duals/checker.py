"""Lab 1 checker: NAND2 / NOR2 duals, with the inverter as the unit they are sized from."""
from zalabs.catalogue import spec
from zalabs.labs import LabSpec
from zalabs.sizing import exact_sizes

from .reference import gate2_netlist, inv_netlist

CHECKS = [
    "TPL",   # template: height, site-grid width, rails, boundary, pin layers
    "PIN",   # pin access on the kit's vertical Metal2 grid (0.48 um)
    "DRC",   # kit run_drc.py, full deck, cell alone
    "ABUT",  # kit DRC on the abutment array with kit cells (same run as DRC)
    "LVS",   # kit run_lvs.py against the hand-written CDL
    "SIZE",  # transistor W/L as TASK.md's table
    "EXT",   # works after extraction: every vector and transition vs the Verilog model, 3 corners
]

_EXPECTED = {
    "za_inv_1": inv_netlist(),
    "za_nand2_1": gate2_netlist("nand", "za_nand2_1"),
    "za_nor2_1": gate2_netlist("nor", "za_nor2_1"),
}


def sizing(spec, devices):
    return exact_sizes(_EXPECTED[spec.name], devices)


LAB = LabSpec(
    id="lab01",
    title="NAND2 / NOR2 duals",
    cells=[
        spec("za_inv_1"), spec("za_nand2_1"), spec("za_nor2_1"),
    ],
    checks=CHECKS,
    sizing=sizing,
)
