"""Damaged copies of a reference cell, made at test time with klayout.db (no GDS is committed).

Each function reads a reference GDS, applies one damage and writes a new file;
the docstring names the check that must catch it.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from zalabs.tech import dbu, layer, rule
from zalabs.template import template


def _open(src: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(src))
    return ly, ly.top_cell()


def _shapes(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Shapes:
    return cell.shapes(ly.layer(*layer(name)))


def _pin_text(ly, cell, net: str) -> kdb.Shape:
    return next(s for s in _shapes(ly, cell, "Metal1.text").each() if s.is_text() and s.text.string == net)


def _save(ly: kdb.Layout, dst: Path) -> Path:
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def too_wide(src: Path, dst: Path, extra_um: float = 0.1) -> Path:
    """TPL.width: prBoundary (and rails) 0.1 um wider, off the site grid."""
    ly, c = _open(src)
    b = _shapes(ly, c, "prBoundary.boundary")
    for s in list(b.each()):
        bb = s.box
        s.box = kdb.Box(bb.left, bb.bottom, bb.right + dbu(extra_um), bb.top)
    return _save(ly, dst)


def pin_off_tracks(src: Path, dst: Path, net: str = "A") -> Path:
    """PIN.access: the pin's Metal1 (shape, pin, label) narrowed to a sliver between two Metal2 tracks."""
    ly, c = _open(src)
    label = _pin_text(ly, c, net).text.trans.disp.to_p()
    pins = _shapes(ly, c, "Metal1.pin")
    pin = next(s for s in pins.each() if s.polygon.inside(label))
    bb = pin.bbox()
    pitch = dbu(0.48)
    # Cut the pin to M1_a width centred half-way between tracks: no Via1 enclosure fits.
    mid = (bb.center().x // pitch) * pitch + pitch // 2
    half = dbu(rule("M1_a")) // 2
    new = kdb.Box(mid - half, bb.bottom, mid + half, bb.top)
    m1 = _shapes(ly, c, "Metal1")
    region = kdb.Region(m1)
    m1.clear()
    m1.insert((region - kdb.Region(bb) + kdb.Region(new)).merged())
    # The gate contact keeps its own Metal1 (a cut-away contact would be a second fault).
    cont = kdb.Region(_shapes(ly, c, "Cont")) & kdb.Region(bb)
    m1.insert(cont.sized(dbu(rule("M1_c1"))).merged())
    pins.erase(pin)
    pins.insert(new)
    t = _pin_text(ly, c, net)
    t.text = kdb.Text(net, kdb.Trans(new.center()))
    return _save(ly, dst)


def swap_labels(src: Path, dst: Path, a: str = "A", b: str = "B") -> Path:
    """LVS: the A and B labels (and pin shapes' names) swapped on an asymmetric cell."""
    ly, c = _open(src)
    ta, tb = _pin_text(ly, c, a), _pin_text(ly, c, b)
    pa, pb = ta.text.trans, tb.text.trans
    ta.text = kdb.Text(a, pb)
    tb.text = kdb.Text(b, pa)
    return _save(ly, dst)


def m1_spacing_cut(src: Path, dst: Path, net: str = "A") -> Path:
    """DRC (M1.b): a Metal1 tab from a pin towards its neighbour, leaving half of M1_b."""
    ly, c = _open(src)
    m1 = kdb.Region(_shapes(ly, c, "Metal1")).merged()
    t = _pin_text(ly, c, net).text.trans.disp.to_p()
    mine = m1.interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
    others = m1 - mine
    bb = mine.bbox()
    # Grow a tab to the right from the pin until it stands M1_b/2 from the next metal.
    gap = dbu(rule("M1_b")) // 2
    y0, y1 = t.y - dbu(0.08), t.y + dbu(0.08)
    probe = others & kdb.Region(kdb.Box(bb.right, y0, bb.right + dbu(2.0), y1))
    target = min(p.bbox().left for p in probe.each())
    _shapes(ly, c, "Metal1").insert(kdb.Box(bb.right - 10, y0, target - gap, y1))
    return _save(ly, dst)


def remove_only_contact(src: Path, dst: Path, net: str = "A") -> Path:
    """LVS: the single gate contact of input `net` removed (its gate floats)."""
    ly, c = _open(src)
    t = _pin_text(ly, c, net).text.trans.disp.to_p()
    pin = kdb.Region(_shapes(ly, c, "Metal1")).merged().interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
    cont = _shapes(ly, c, "Cont")
    hits = [s for s in cont.each() if not (kdb.Region(s.box) & pin).is_empty()]
    assert len(hits) == 1, f"{net} has {len(hits)} contacts, not one"
    cont.erase(hits[0])
    return _save(ly, dst)


def widen_transistor(src: Path, dst: Path, extra_um: float = 0.1) -> Path:
    """SIZE: one NMOS widened (its Activ and gate grown towards the output side)."""
    ly, c = _open(src)
    act = _shapes(ly, c, "Activ")
    # The NMOS Activ is the one nearest above the VSS tap.
    nmos = min((s for s in act.each() if s.bbox().bottom > 0), key=lambda s: s.bbox().bottom)
    bb = nmos.bbox()
    act.insert(kdb.Box(bb.left, bb.top - 10, bb.right, bb.top + dbu(extra_um)))
    return _save(ly, dst)


def tap_short_of_edge(src: Path, dst: Path) -> Path:
    """ABUT: the VSS tap Activ stops short of the right edge: clean alone, Act.b when abutted."""
    ly, c = _open(src)
    act = _shapes(ly, c, "Activ")
    right = c.bbox_per_layer(ly.layer(*layer("prBoundary.boundary"))).right
    tap = next(s for s in act.each() if s.bbox().bottom < 0 < s.bbox().top)
    # Cut by half of Act_b: alone the Cont enclosure (Cnt_c) still holds, abutted the gap is too small.
    cut = dbu(rule("Act_b")) // 2 - dbu(0.02)
    bb = tap.bbox()
    tap.box = kdb.Box(bb.left, bb.bottom, right - cut, bb.top)
    return _save(ly, dst)


def cut_output_strap(src: Path, dst: Path) -> Path:
    """EXT.function (and LVS): the Metal1 strap from the series stack's drain to the Y spine cut."""
    ly, c = _open(src)
    m1 = _shapes(ly, c, "Metal1")
    y = _pin_text(ly, c, "Y").text.trans.disp.to_p()
    spine = next(p for p in kdb.Region(m1).merged().each() if p.inside(y))
    # The strap is the part of the Y net to the right of the spine's column: remove a 0.1 um slot.
    bb = spine.bbox()
    col = kdb.Region(m1).merged() & kdb.Region(kdb.Box(y.x - dbu(0.13), bb.bottom, y.x + dbu(0.13), bb.top))
    slot_x = col.bbox().right + dbu(0.1)
    cut = kdb.Region(kdb.Box(slot_x, bb.bottom, slot_x + dbu(0.1), bb.top))
    region = kdb.Region(m1).merged() - cut
    m1.clear()
    m1.insert(region)
    pins = _shapes(ly, c, "Metal1.pin")
    pregion = kdb.Region(pins) - cut
    pins.clear()
    pins.insert(pregion)
    return _save(ly, dst)


def open_series_node(src: Path, dst: Path) -> Path:
    """EXT.function: the NAND2 pull-down's series node opened (a slot cut through its diffusion)."""
    ly, c = _open(src)
    act = _shapes(ly, c, "Activ")
    poly = kdb.Region(_shapes(ly, c, "GatPoly"))
    nmos = min((s for s in act.each() if s.bbox().bottom > 0), key=lambda s: s.bbox().bottom)
    bb = nmos.bbox()
    gates = sorted({p.bbox().center().x for p in (poly & kdb.Region(bb)).each()})
    mid = (gates[0] + gates[1]) // 2
    region = kdb.Region(act) - kdb.Region(kdb.Box(mid - dbu(0.05), bb.bottom, mid + dbu(0.05), bb.top))
    act.clear()
    act.insert(region)
    return _save(ly, dst)


def rename_top(src: Path, dst: Path, name: str) -> Path:
    """A cell submitted under another cell's name (e.g. a NOR2 as za_nand2_1)."""
    ly, c = _open(src)
    c.name = name
    return _save(ly, dst)


def scale_table(src: Path, dst: Path, factor: float, row: int = 1) -> Path:
    """A delay CSV with one row's number scaled (row counts data rows from 1)."""
    lines = src.read_text().splitlines()
    head, *rows = lines
    parts = rows[row - 1].split(",")
    parts[-1] = f"{float(parts[-1]) * factor:.1f}"
    rows[row - 1] = ",".join(parts)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join([head, *rows]) + "\n")
    return dst


def cut_bare_node(src: Path, dst: Path, every: bool = False) -> Path:
    """EXT.function: an inner series node opened: a slot through the first contact-free diffusion
    between two gates (NMOS row first, then PMOS); with `every`, through each one of that row (a
    cell of drive > 1 repeats its stack per finger: one open finger leaves the function intact,
    the node is opened in all of them). Raises LookupError where a cell has none."""
    ly, c = _open(src)
    act = _shapes(ly, c, "Activ")
    poly = kdb.Region(_shapes(ly, c, "GatPoly"))
    cont = kdb.Region(_shapes(ly, c, "Cont"))
    rows = sorted((p for p in kdb.Region(act).merged().each() if 0 < p.bbox().center().y < dbu(template().height)
                   and p.bbox().height() < dbu(2.0)), key=lambda p: p.bbox().center().y)
    for row in rows:
        rb = row.bbox()
        gates = sorted({g.bbox().center().x for g in (poly & kdb.Region(row)).each()})
        slots = kdb.Region()
        for a, b in zip(gates, gates[1:]):
            between = kdb.Box(a, rb.bottom, b, rb.top)
            if (cont & kdb.Region(between)).is_empty():
                mid = (a + b) // 2
                slots.insert(kdb.Box(mid - dbu(0.05), rb.bottom - 1, mid + dbu(0.05), rb.top + 1))
                if not every:
                    break
        if not slots.is_empty():
            region = kdb.Region(act) - slots
            act.clear()
            act.insert(region)
            return _save(ly, dst)
    raise LookupError(f"{src.name}: no contact-free diffusion between two gates")


def lef_pin_off_shape(lef_text: str, cell: str, pin: str = "A", dy_um: float = 1.0) -> str:
    """LEF.pins: the first RECT of `pin` in `cell`'s MACRO moved dy_um up, off its Metal1."""
    import re
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}", lef_text, re.M | re.S)
    macro = m.group(0)
    pm = re.search(rf"^  PIN {pin}\n.*?^  END {pin}", macro, re.M | re.S)
    r = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pm.group(0))
    x0, y0, x1, y1 = (float(v) for v in r.groups())
    moved = pm.group(0).replace(r.group(0), f"RECT {x0:g} {y0 + dy_um:g} {x1:g} {y1 + dy_um:g} ;", 1)
    return lef_text.replace(macro, macro.replace(pm.group(0), moved))


def liberty_delay_halved(lib_text: str, cell: str, pin: str) -> str:
    """LIB.resim: the delay tables (cell_rise, cell_fall) of every arc of `cell` from `pin`
    halved (the default arc and its state arcs alike, so the worst-state check stays quiet)."""
    import re
    start = lib_text.index(f"  cell ({cell}) {{")
    block = lib_text[start:lib_text.index("\n  }\n", start) + 4]

    def halve(m):  # the values only: halving the index too would leave the table consistent
        vals = re.sub(r"\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.6f}", m.group(2))
        return m.group(1) + vals + ");"

    def arc(m):
        return re.sub(r"(cell_(?:rise|fall) \(.*?values \()(.*?)\);", halve, m.group(0), flags=re.S)
    new = re.sub(rf'related_pin : "{pin}";.*?(?=related_pin|\Z)', arc, block, flags=re.S)
    if new == block:
        raise LookupError(f"no arc from {pin} in {cell}")
    return lib_text.replace(block, new)


def cut_metal1(box_um: tuple[float, float, float, float]):
    """LVS/EXT.function: a slot through every Metal1 (and pin) shape in the box (um); raises
    LookupError when the box holds no Metal1."""
    def make(src: Path, dst: Path) -> Path:
        ly, c = _open(src)
        slot = kdb.Region(kdb.Box(*(dbu(v) for v in box_um)))
        for name in ("Metal1", "Metal1.pin"):
            shapes = _shapes(ly, c, name)
            reg = kdb.Region(shapes)
            if name == "Metal1" and (reg & slot).is_empty():
                raise LookupError(f"no Metal1 in {box_um}")
            shapes.clear()
            shapes.insert(reg - slot)
        return _save(ly, dst)
    return make


def drop_contacts(box_um: tuple[float, float, float, float]):
    """LVS: every contact whose centre lies in the box (um) removed; LookupError when none."""
    def make(src: Path, dst: Path) -> Path:
        ly, c = _open(src)
        shapes = _shapes(ly, c, "Cont")
        box = kdb.Box(*(dbu(v) for v in box_um))
        hits = [s for s in shapes.each() if box.contains(s.bbox().center())]
        if not hits:
            raise LookupError(f"no contact in {box_um}")
        for s in hits:
            shapes.erase(s)
        return _save(ly, dst)
    return make


def _gate_contacts(ly, c) -> list[kdb.Box]:
    """Contacts that do not sit on Activ: the gate contacts."""
    act = kdb.Region(_shapes(ly, c, "Activ"))
    return [s.box for s in _shapes(ly, c, "Cont").each() if (kdb.Region(s.box) & act).is_empty()]


def decap_gate_to_wrong_rail(src: Path, dst: Path) -> Path:
    """DC.decap (and LVS): the first NMOS gate of a decap tied to VSS instead of VDD: its riser to
    the PMOS (VDD) column cut above the contact level and extended down onto the NMOS (VSS) strip
    of the same column."""
    ly, c = _open(src)
    m1s = _shapes(ly, c, "Metal1")
    m1 = kdb.Region(m1s).merged()
    gc = _gate_contacts(ly, c)
    low = min(b.center().y for b in gc)
    cont = min((b for b in gc if b.center().y == low), key=lambda b: b.center().x)  # NMOS gate
    y = cont.center().y
    # The lane from the contact to its riser: the Metal1 at the contact's height, joined to it.
    band = m1 & kdb.Region(kdb.Box(-10**6, y - 1, 10**6, y + 1))
    lane = band.interacting(kdb.Region(cont)).bbox()
    far_right = lane.right - cont.center().x > cont.center().x - lane.left
    rx0, rx1 = (lane.right - dbu(0.26), lane.right) if far_right else (lane.left, lane.left + dbu(0.26))
    hm = dbu(rule("Cnt_a") / 2 + rule("M1_c1"))
    cut = kdb.Region(kdb.Box(rx0 - dbu(0.05), y + hm + dbu(0.03), rx1 + dbu(0.05), y + hm + dbu(0.13)))
    down = kdb.Box(rx0, y - hm - dbu(0.35), rx1, y)
    m1s.clear()
    m1s.insert(((m1 - cut) + kdb.Region(down)).merged())
    return _save(ly, dst)


def tie_output_to_wrong_rail(src: Path, dst: Path, pin: str) -> Path:
    """DC.tie: a tie cell's output joined to the other rail by a Metal1 strap at the cell's right
    edge (tie-high to VSS, tie-low to VDD)."""
    ly, c = _open(src)
    m1s = _shapes(ly, c, "Metal1")
    t = _pin_text(ly, c, pin).text.trans.disp.to_p()
    out = kdb.Region(m1s).merged().interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).bbox()
    right = c.bbox_per_layer(ly.layer(*layer("prBoundary.boundary"))).right
    x0, x1 = right - dbu(0.26), right - dbu(0.05)
    high = t.y > dbu(template().height) / 2
    ys = (0, out.top) if high else (out.bottom, dbu(template().height))
    m1s.insert(kdb.Box(out.left, out.center().y - dbu(0.13), x1, out.center().y + dbu(0.13)))
    m1s.insert(kdb.Box(x0, ys[0], x1, ys[1]))
    return _save(ly, dst)


def drain_contacts_removed(src: Path, dst: Path, pin: str = "Y") -> Path:
    """LVS: every contact of the NMOS drain column under the output label removed (the fingers
    on that column lose their drain)."""
    ly, c = _open(src)
    t = _pin_text(ly, c, pin).text.trans.disp.to_p()
    cont = _shapes(ly, c, "Cont")
    act = kdb.Region(_shapes(ly, c, "Activ"))
    hits = [s for s in cont.each() if abs(s.box.center().x - t.x) < dbu(0.05)
            and 0 < s.box.center().y < dbu(template().height) / 2 and not (kdb.Region(s.box) & act).is_empty()
            and s.box.center().y > dbu(0.3)]
    assert hits, f"no NMOS contact under {pin}"
    for s in hits:
        cont.erase(s)
    return _save(ly, dst)


def rails_shorted(src: Path, dst: Path) -> Path:
    """LVS and DC: a Metal1 strap from the VSS rail to the VDD rail inside the cell."""
    ly, c = _open(src)
    _shapes(ly, c, "Metal1").insert(kdb.Box(dbu(0.8), 0, dbu(1.1), dbu(template().height)))
    return _save(ly, dst)


def _row_activ_cut(src: Path, dst: Path, x_um: float, kind: str, half_um: float) -> Path:
    ly, c = _open(src)
    act = _shapes(ly, c, "Activ")
    region = kdb.Region(act).merged()
    # The NMOS row lies below the NWell edge (template.nwell_y), the PMOS row above; taps excluded.
    from zalabs.template import template
    t = template()
    lo, hi = (t.nmos_bottom, t.nwell_y) if kind == "n" else (t.nwell_y, t.pmos_top)
    row = kdb.Box(dbu(x_um - half_um), dbu(lo), dbu(x_um + half_um), dbu(hi))
    hit = region & kdb.Region(row)
    if hit.is_empty():
        raise LookupError(f"{src.name}: no {kind.upper()}MOS diffusion at x = {x_um}")
    act.clear()
    act.insert(region - kdb.Region(row))
    return _save(ly, dst)


def cut_diffusion_node(src: Path, dst: Path, x_um: float, kind: str = "n") -> Path:
    """LVS: a contact-free series node opened (a slot 0.1 um wide through the row's diffusion at
    x_um), e.g. a flip-flop's master feedback stack split in two."""
    return _row_activ_cut(src, dst, x_um, kind, 0.05)


def remove_device(src: Path, dst: Path, x_um: float, kind: str = "p") -> Path:
    """LVS: the transistor whose gate crosses the row at x_um removed (its diffusion cut away under
    and beside the gate, its source and drain left apart), e.g. a flip-flop's reset PMOS."""
    return _row_activ_cut(src, dst, x_um, kind, rule("Gat_a") / 2 + 0.05)

def liberty_setup_halved(lib_text: str, cell: str) -> str:
    """FLOP.resim: every value of `cell`'s setup_rising tables (D rise and fall) halved."""
    import re
    start = lib_text.index(f"  cell ({cell}) {{")
    block = lib_text[start:lib_text.index("\n  }\n", start) + 4]
    timing = re.search(r"timing \(\) \{[^{}]*timing_type : setup_rising;.*?\n      \}", block, re.S)

    def halve(m):  # the values only: halving the index too would leave the table consistent
        vals = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.6f}", m.group(2))
        return m.group(1) + vals + ");"
    new = re.sub(r"(_constraint \(.*?values \()(.*?)\);", halve, timing.group(0), flags=re.S)
    return lib_text.replace(block, block.replace(timing.group(0), new))


def lef_antenna_edited(lef_text: str, cell: str, pin: str, delta_um2: float = 0.0001) -> str:
    """LEF.antenna: the ANTENNAGATEAREA/DIFFAREA of `pin` in `cell`'s MACRO moved by delta_um2
    (default one unit of the kit's last printed decimal)."""
    import re
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}", lef_text, re.M | re.S)
    macro = m.group(0)
    pm = re.search(rf"^  PIN {pin}\n.*?^  END {pin}", macro, re.M | re.S)
    a = re.search(r"(ANTENNA(?:GATE|DIFF)AREA) ([\d.]+) ", pm.group(0))
    edited = pm.group(0).replace(a.group(0), f"{a.group(1)} {float(a.group(2)) + delta_um2:.6f} ", 1)
    return lef_text.replace(macro, macro.replace(pm.group(0), edited))


def pin_on_internal_net(src: Path, dst: Path, pin: str) -> Path:
    """LVS, EXT.function: the output pin (its Metal1.pin shapes and label) moved onto the cell's
    only internal Metal1 net - for za_rstfilt_1 the node before the output inverter, so the
    'output' is the inverted one. The old output's Metal1 stays, unlabelled."""
    ly, c = _open(src)
    m1 = kdb.Region(_shapes(ly, c, "Metal1")).merged()
    texts = [s for s in _shapes(ly, c, "Metal1.text").each() if s.is_text()]
    at = kdb.Region([kdb.Box(s.text.trans.disp.to_p(), s.text.trans.disp.to_p()).enlarged(1, 1) for s in texts])
    pins = kdb.Region(_shapes(ly, c, "Metal1.pin"))
    inner = [p for p in (m1 - m1.interacting(at) - m1.interacting(pins)).each()]
    if len(inner) != 1:
        raise LookupError(f"{len(inner)} internal Metal1 nets, not one")
    poly = inner[0]
    t = _pin_text(ly, c, pin)
    mine = pins.interacting(kdb.Region(kdb.Box(t.text.trans.disp.to_p(), t.text.trans.disp.to_p()).enlarged(1, 1)))
    old = kdb.Region(_shapes(ly, c, "Metal1.pin"))
    _shapes(ly, c, "Metal1.pin").clear()
    _shapes(ly, c, "Metal1.pin").insert(old - mine)
    _shapes(ly, c, "Metal1.pin").insert(poly)
    # the label at the centre of the net's largest rectangle
    piece = max(kdb.Region(poly).decompose_trapezoids_to_region().each(), key=lambda q: q.area())
    t.text = kdb.Text(pin, kdb.Trans(piece.bbox().center()))
    return _save(ly, dst)


def fill_psd_grown_across(src: Path, dst: Path) -> Path:
    """ABUT (and clean alone): a one-site filler whose tap pSD reaches pSD_k by growing towards
    the NMOS across the cell's whole width, instead of along the rail past its sides. Beside
    the kit's fill_1, whose n+ Activ finger below its tap is 0.16 um from its side, that pSD
    is within pSD_d of it (the za_fill_1 of an earlier landing, found in a block)."""
    ly, c = _open(src)
    psd = _shapes(ly, c, "pSD")
    bound = c.bbox_per_layer(ly.layer(*layer("prBoundary.boundary")))
    band = next(s for s in psd.each() if s.bbox().bottom < 0 < s.bbox().top)
    half = band.bbox().top
    enc = dbu(rule("pSD_c1"))
    band.box = kdb.Box(bound.left - enc, -half, bound.right + enc, half)
    area = (bound.width() + 2 * enc) * 2 * half * ly.dbu ** 2
    grow = (rule("pSD_k") - area) / (bound.width() * ly.dbu) + 0.01
    psd.insert(kdb.Box(bound.left, 0, bound.right, half + dbu(grow)))
    return _save(ly, dst)
