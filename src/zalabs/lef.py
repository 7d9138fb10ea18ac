"""LEF abstracts generated from each cell's GDS, and the LEF-vs-GDS check."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from .checks.gdsin import pr_boundary
from .checks.report import Check
from .labs import CellSpec
from .tech import TECH_LEF, layer


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else str(v // 1000)


def _rects(region: kdb.Region) -> list[kdb.Box]:
    # LEF RECTs: split merged Metal1 into maximal rectangles, in a fixed order.
    boxes = [p.bbox() for p in region.merged().decompose_trapezoids_to_region(
        kdb.Region.TD_htrapezoids if hasattr(kdb.Region, "TD_htrapezoids") else 0).each()]
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# The conductors a pin net may use, bottom up, each followed by the via above it.
_STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def pin_antenna(gds: Path, cell_name: str) -> dict[str, tuple[float, float]]:
    """Pin label -> (gate area, diffusion area) in um2 of the net under the label, the way the
    kit's LEF counts them: gate = GatPoly over Activ, diffusion = Activ less GatPoly, both as far
    as Cont/Metal/Via connect them to the label's shape (labels on MetalN.text)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))

    def make(name: str) -> kdb.Region:
        return l2n.make_layer(ly.layer(*layer(name)), name)

    activ, poly, cont = make("Activ"), make("GatPoly"), make("Cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    stack = [make(n) for n in _STACK]
    for a, b in [(sd, cont), (poly, cont), (cont, stack[0]), *zip(stack, stack[1:])]:
        l2n.connect(a, b)
    for r in (sd, poly, cont, *stack):
        l2n.connect(r)
    l2n.extract_netlist()
    active = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("Activ"))))
    a2 = ly.dbu * ly.dbu
    out: dict[str, tuple[float, float]] = {}
    for name, metal in zip(_STACK[::2], stack[::2]):
        for s in cell.each_shape(ly.layer(*layer(f"{name}.text"))):
            if not s.is_text() or s.text.string in out:
                continue
            net = l2n.probe_net(metal, s.text.trans.disp.to_p())
            if net is None:
                continue
            gate = (l2n.shapes_of_net(net, poly, True) & active).area()
            diff = l2n.shapes_of_net(net, sd, True).area()
            out[s.text.string] = (round(gate * a2, 6), round(diff * a2, 6))
    return out


def _area(v: float) -> str:
    # Exact to the GDS grid (1e-6 um2); the kit's values need 4 decimals and print the same.
    return f"{v:.6f}".rstrip("0").rstrip(".")


def cell_lef(gds: Path, spec: CellSpec) -> str:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(spec.name)
    bnd = pr_boundary(cell)
    m1 = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("Metal1")))).merged()
    pin_shapes = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("Metal1.pin"))))
    texts = [(t.text.string, t.text.trans.disp.to_p()) for t in
             cell.each_shape(ly.layer(*layer("Metal1.text"))) if t.is_text()]
    pins: dict[str, kdb.Region] = {}
    for p in pin_shapes.each():
        names = [n for n, pt in texts if p.inside(pt)]
        if len(names) != 1:
            raise ValueError(f"{spec.name}: pin shape {p.bbox()} has labels {names}")
        pins.setdefault(names[0], kdb.Region()).insert(p)
    w, h = bnd.width(), bnd.height()
    # A cell without logic pins (fill, decap) is a spacer, as the kit's fill and decap cells are:
    # the flow counts it apart from the logic (design area, utilisation).
    cls = "CORE" if spec.inputs or spec.outputs else "CORE SPACER"
    lines = [f"MACRO {spec.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {spec.name} 0 0 ;",
             f"  SIZE {_um(w)} BY {_um(h)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    power = {spec.power[0]: "POWER", spec.power[1]: "GROUND"}
    antenna = pin_antenna(gds, spec.name)
    for name in spec.inputs + spec.outputs + list(spec.power):
        if name not in pins:
            raise ValueError(f"{spec.name}: no Metal1.pin shape labelled {name}")
        lines.append(f"  PIN {name}")
        if name in power:
            lines += ["    DIRECTION INOUT ;", f"    USE {power[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {'INPUT' if name in spec.inputs else 'OUTPUT'} ;",
                      f"    USE {'CLOCK' if name == spec.clock else 'SIGNAL'} ;"]
            # Antenna data as the kit's LEF writes it: gate area on inputs, diffusion on outputs.
            gate, diff = antenna.get(name, (0.0, 0.0))
            if name in spec.inputs:
                if not gate:
                    raise ValueError(f"{spec.name}: input {name} reaches no gate")
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
            else:
                if not diff:
                    raise ValueError(f"{spec.name}: output {name} reaches no diffusion")
                lines.append(f"    ANTENNADIFFAREA {_area(diff)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
                  for b in _rects(pins[name])]
        lines += ["    END", f"  END {name}"]
    obs = {"Metal1": m1 - pin_shapes}
    # Internal Metal2 (jumpers of composed cells) and its Via1 block the router too.
    for name in ("Via1", "Metal2"):
        obs[name] = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer(name)))).merged()
    if any(not r.is_empty() for r in obs.values()):
        lines.append("  OBS")
        for name, reg in obs.items():
            if reg.is_empty():
                continue
            lines.append(f"    LAYER {name} ;")
            lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in _rects(reg)]
        lines.append("  END")
    lines.append(f"END {spec.name}")
    return "\n".join(lines) + "\n"


def library_lef(cells: list[tuple[Path, CellSpec]]) -> str:
    head = ["# zalabs standard cells for IHP SG13G2, generated from GDS by `make views`.",
            f"# Technology: the kit's tech LEF ($PDK_ROOT/ihp-sg13g2/{TECH_LEF}); read it first.",
            'VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    body = [cell_lef(g, s) for g, s in sorted(cells, key=lambda c: c[1].name)]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def parse_lef_pins(text: str) -> dict[str, dict[str, list[tuple[float, ...]]]]:
    """MACRO -> PIN -> Metal1 RECTs (um) from a LEF."""
    out: dict[str, dict[str, list[tuple[float, ...]]]] = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
        pins = out.setdefault(m.group(1), {})
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", m.group(2), re.M | re.S):
            pins[p.group(1)] = [tuple(float(v) for v in r.groups()) for r in
                                re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", p.group(2))]
    return out


def lef_vs_gds(lef_text: str, gds: Path, spec: CellSpec) -> Check:
    """Every LEF pin RECT lies on the GDS Metal1 of the net labelled with that pin's name."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(spec.name)
    m1 = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("Metal1")))).merged()
    # a pin may carry a label on each of several Metal1 pieces joined inside the cell (by
    # Metal2: za_rstsync_1's reset halves): its net is every piece under one of its labels
    texts: dict[str, list] = {}
    for t in cell.each_shape(ly.layer(*layer("Metal1.text"))):
        if t.is_text():
            texts.setdefault(t.text.string, []).append(t.text.trans.disp.to_p())
    pins = parse_lef_pins(lef_text).get(spec.name)
    ev = []
    if pins is None:
        return Check("LEF.pins", f"{spec.name} LEF pins on their GDS Metal1", "no MACRO", "all", False,
                     [f"no MACRO {spec.name} in the LEF"])
    for name in spec.pins:
        pts = texts.get(name, [])
        net = m1.interacting(kdb.Region([kdb.Box(p, p).enlarged(1, 1) for p in pts])) if pts else kdb.Region()
        for r in pins.get(name, []) or [None]:
            if r is None:
                ev.append(f"{name}: no RECT in the LEF")
                continue
            b = kdb.Box(*(round(v * 1000) for v in r))
            if not (kdb.Region(b) - net).is_empty():
                ev.append(f"{name}: RECT {r} not on the Metal1 of net {name}")
    return Check("LEF.pins", f"{spec.name} LEF pins on their GDS Metal1", len(ev), 0, not ev,
                 ev or [f"{len(pins)} pins on their Metal1"])


def parse_lef_antenna(text: str) -> dict[str, dict[str, dict[str, float]]]:
    """MACRO -> PIN -> {'GATEAREA': um2, 'DIFFAREA': um2, 'MODEL': ...} (Metal1 values) from a LEF."""
    out: dict[str, dict[str, dict[str, float]]] = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
        pins = out.setdefault(m.group(1), {})
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", m.group(2), re.M | re.S):
            vals = pins.setdefault(p.group(1), {})
            for kind, v in re.findall(r"ANTENNA(GATEAREA|DIFFAREA)\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+LAYER\s+Metal1\s*;",
                                      p.group(2)):
                vals.setdefault(kind, float(v))
            model = re.search(r"ANTENNAMODEL\s+(\S+)\s*;", p.group(2))
            if model:
                vals["MODEL"] = model.group(1)
    return out


def lef_antenna_vs_gds(lef_text: str, gds: Path, spec: CellSpec) -> Check:
    """Every input's ANTENNAGATEAREA and output's ANTENNADIFFAREA equals the area measured on
    the GDS (pin_antenna), to the GDS grid: the LEF writes them exactly."""
    title = f"{spec.name} LEF antenna areas equal the GDS's"
    pins = parse_lef_antenna(lef_text).get(spec.name)
    if pins is None:
        return Check("LEF.antenna", title, "no MACRO", "all", False, [f"no MACRO {spec.name} in the LEF"])
    got = pin_antenna(gds, spec.name)
    ev, worst = [], 0.0
    for name in spec.inputs + spec.outputs:
        kind = "GATEAREA" if name in spec.inputs else "DIFFAREA"
        want = got.get(name, (0.0, 0.0))[0 if kind == "GATEAREA" else 1]
        have = pins.get(name, {}).get(kind)
        if have is None:
            ev.append(f"{name}: no ANTENNA{kind} LAYER Metal1 (GDS {_area(want)} um2)")
            continue
        if kind == "GATEAREA" and pins[name].get("MODEL") != "OXIDE1":
            ev.append(f"{name}: ANTENNAMODEL {pins[name].get('MODEL')}, OXIDE1 expected")
        worst = max(worst, abs(have - want))
        if abs(have - want) > 5e-7:  # half the GDS grid's area unit (1e-6 um2)
            ev.append(f"{name}: ANTENNA{kind} {have:g} in the LEF, {_area(want)} um2 in the GDS")
    return Check("LEF.antenna", title, round(worst, 6), 0, not ev,
                 ev or [f"{len(spec.inputs) + len(spec.outputs)} pins equal the GDS's areas"])
