"""Loading a student's layout and reading its pins.

The student's file is only ever opened for reading; KLayout reads it into memory
and nothing is written back.
"""
from __future__ import annotations

import gzip
from pathlib import Path

import klayout.db as db

from zalabs.checks.report import InputError
from zalabs.tech import DBU, SetupError, layer

GDS_MAGIC = b"\x00\x06\x00\x02"  # first record of a GDSII stream: HEADER, 6 bytes long
OASIS_MAGIC = b"%SEMI-OASIS\r\n"
GZIP_MAGIC = b"\x1f\x8b"


def _sniff(path: Path) -> str | None:
    """'GDS2' / 'OASIS' from the file's first bytes, else None.

    KLayout also reads DXF, CIF, LEF/DEF, Magic ...; the lab asks for GDS or OASIS.
    """
    with open(path, "rb") as f:
        head = f.read(16)
    if head.startswith(GZIP_MAGIC):
        try:
            with gzip.open(path, "rb") as f:
                head = f.read(16)
        except OSError:
            return None
    if head.startswith(GDS_MAGIC):
        return "GDS2"
    if head.startswith(OASIS_MAGIC):
        return "OASIS"
    return None


def load_student_gds(path: str | Path, top: str | None = None) -> tuple[db.Layout, db.Cell]:
    """Read a GDS/OASIS file and pick the cell to grade.

    Raises InputError (one line) for a missing file, a file that is not GDS/OASIS
    or that KLayout cannot read, no top cell, several top cells without `top`, or a
    `top` that names no cell in the file.
    """
    p = Path(path)
    if not p.exists():
        raise InputError(f"{p}: file not found")
    if not p.is_file():
        raise InputError(f"{p}: not a file")
    try:
        fmt = _sniff(p)
    except OSError as exc:
        raise InputError(f"{p}: cannot be read ({exc.strerror})") from None
    if fmt is None:
        raise InputError(f"{p}: not a GDSII or OASIS layout file")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as exc:
        msg = " ".join(str(exc).split())
        raise InputError(f"{p}: KLayout cannot read this {fmt} file ({msg})") from None

    if abs(ly.dbu - DBU) > 1e-12:
        # Every check works in the kit's 1 nm database unit; copy_tree rescales.
        conv = db.Layout()
        conv.dbu = DBU
        for src in ly.top_cells():
            conv.create_cell(src.name).copy_tree(src)
        ly = conv

    if top is not None:
        cell = ly.cell(top)
        if cell is None:
            names = ", ".join(sorted(c.name for c in ly.top_cells())[:8])
            raise InputError(f"{p}: no cell named '{top}' (top cells: {names or 'none'})")
        return ly, cell
    tops = ly.top_cells()
    if not tops:
        raise InputError(f"{p}: the file holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops)[:8])
        raise InputError(f"{p}: {len(tops)} top cells ({names}); choose one with --top NAME")
    return ly, tops[0]


def flat_region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """All shapes of a kit layer (by name) in cell and below, flattened and merged."""
    li = layout.find_layer(*layer(name))
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def flat_texts(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Text]:
    li = layout.find_layer(*layer(name))
    if li is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(li)).each())


def um(v: int) -> str:
    return f"{v * DBU:.3f}"


def pt_um(p: db.Point) -> str:
    return f"({um(p.x)}, {um(p.y)})"


def box_um(b: db.Box) -> str:
    return f"({um(b.left)}, {um(b.bottom)}; {um(b.right)}, {um(b.top)})"


class Pins(dict):
    """name -> pin boxes (Metal1.pin shapes named by a Metal1.text on them).

    A plain dict of the named pins; what did not pair up is kept beside it:
    `stray_texts` (a label on no pin shape), `unlabelled` (a pin shape with no
    label) and `ambiguous` (a pin shape with two different labels).
    """

    def __init__(self) -> None:
        super().__init__()
        self.stray_texts: list[tuple[str, db.Point]] = []
        self.unlabelled: list[db.Polygon] = []
        self.ambiguous: list[tuple[db.Polygon, list[str]]] = []
        self.labels: dict[str, list[db.Point]] = {}

    def problems(self) -> list[str]:
        out = [f"label '{n}' at {pt_um(p)} lies on no Metal1.pin shape" for n, p in self.stray_texts]
        out += [f"Metal1.pin shape {box_um(poly.bbox())} has no Metal1.text label" for poly in self.unlabelled]
        out += [f"Metal1.pin shape {box_um(poly.bbox())} carries several names: {', '.join(ns)}"
                for poly, ns in self.ambiguous]
        return out


def _boxes(poly: db.Polygon) -> list[db.Box]:
    if poly.is_box():
        return [poly.bbox()]
    # Manhattan pins split into rectangles; an all-angle piece is kept as its bbox.
    return [t.bbox() for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids)]


def pins(layout: db.Layout, cell: db.Cell) -> Pins:
    """Pin shapes on Metal1.pin joined to the Metal1.text labels that lie on them."""
    shapes = list(flat_region(layout, cell, "Metal1.pin").each())
    texts = flat_texts(layout, cell, "Metal1.text")
    out = Pins()
    names_on: list[list[str]] = [[] for _ in shapes]
    for t in texts:
        pt = t.position()
        out.labels.setdefault(t.string, []).append(pt)
        hit = [i for i, poly in enumerate(shapes) if poly.inside(pt)]
        if not hit:
            out.stray_texts.append((t.string, pt))
        for i in hit:
            if t.string not in names_on[i]:
                names_on[i].append(t.string)
    for poly, names in zip(shapes, names_on):
        if not names:
            out.unlabelled.append(poly)
            continue
        if len(names) > 1:
            out.ambiguous.append((poly, sorted(names)))
        for n in names:
            out.setdefault(n, []).extend(_boxes(poly))
    return out


def pr_boundary(cell: db.Cell) -> db.Box:
    """The cell's prBoundary box (189/4, the kit's abstract outline), over its hierarchy."""
    li = cell.layout().find_layer(*layer("prBoundary.boundary"))
    box = cell.bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        raise SetupError(f"cell {cell.name} has no prBoundary ({layer('prBoundary.boundary')})")
    return box


def gds_boundary(gds: Path, top: str | None = None) -> db.DBox:
    """prBoundary in um of cell `top` (default: the file's top cell) of a built GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise SetupError(f"{gds} has no cell {top}")
    return pr_boundary(cell).to_dtype(ly.dbu)
