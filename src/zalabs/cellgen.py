"""Place generated transistors and wire them with klayout.db inside the cell template.

A cell is built in small named steps: rows of transistors (diffusion columns and
gates), gate links and gate contacts, Metal1 wiring, pins, then the template
(rails, taps, NWell, pSD, prBoundary).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import magicgen
from .tech import dbu, layer, rule
from .template import template

UM = 1000  # dbu per um (tech.DBU)


@dataclass(frozen=True)
class Fet:
    """One transistor of a cell netlist (drain, gate, source, width um)."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float
    l: float = 0.13


@dataclass
class Netlist:
    name: str
    ports: list[str]
    fets: list[Fet]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)


def box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


@dataclass
class Row:
    """Placed diffusion row: column x and gate x positions in um."""
    kind: str
    columns: list[float]
    gates: list[float]
    y0: float  # Activ bottom
    y1: float  # Activ top (of the widest device)
    strips: dict[int, db.Box] = field(default_factory=dict)  # column -> its contacts' Metal1
    devices: list[tuple[float, float, float]] = field(default_factory=list)  # (gate x, centre y, W)
    lengths: list[float] = field(default_factory=list)  # each device's gate length (um)
    half_c: list[float] = field(default_factory=list)   # each device's gate centre to contact column


class CellLayout:
    def __init__(self, name: str, sites: int, device_dir: Path):
        self.t = template()
        self.name = name
        self.width = round(sites * self.t.site_w, 3)
        self.device_dir = device_dir
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions: dict[str, db.Region] = {}
        self.pins: list[tuple[str, db.Box]] = []
        self.rows: dict[str, Row] = {}
        self.placed: list[tuple] = []  # (kind, gate, {d, s}, w, l) of every placed transistor
        self._dev_shapes: dict[tuple[str, float], dict[str, db.Region]] = {}

    # -- geometry helpers -------------------------------------------------
    def add(self, lay: str, shape: db.Box | db.Region) -> None:
        self.regions.setdefault(lay, db.Region()).insert(shape)

    def rect(self, lay: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.add(lay, box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def m1(self, x0: float, y0: float, x1: float, y1: float) -> None:
        self.rect("Metal1", x0, y0, x1, y1)

    # -- step 1: transistors ---------------------------------------------
    def row(self, kind: str, x0: float, items: list, open_nets: set[str] = frozenset(),
            bare: set[str] = frozenset(), align: str = "rail", gaps: dict[int, float] | None = None,
            l: float = 0.13) -> Row:
        """Place a diffusion row of nf=1 devices sharing diffusion.

        items alternate column nets and (gate net, width) tuples, e.g.
        ["VSS", ("A", 0.74), "n1", ("B", 0.74), "Y"]; a gate may carry its own length,
        (gate net, width, length), else it takes `l`. Columns whose net is in
        open_nets carry no contact, so the gates close up to the poly pitch; columns in bare
        lose their contacts but keep the contacted pitch (room for Metal1 over them).
        align "rail" lines devices up on the rail side of the row (NMOS bottoms, PMOS tops),
        "far" on the other side. gaps {column index: um} widens a column (its contacts stay
        with the left-hand device). l: the gate length of every device without its own (um).
        """
        gates = [(g[0], g[1], g[2] if len(g) > 2 else l) for g in items[1::2]]
        nets = items[0::2]
        gaps = gaps or {}
        devs = [magicgen.Device(kind, w, gl) for _, w, gl in gates]
        paths = magicgen.generate(set(devs), self.device_dir)
        # Gate centre to its contact column: half the gate length, Cnt_f and half a contact,
        # as the generator draws it (per device: the lengths may differ along a row).
        half = {d: self._contact_offset(paths[d]) for d in set(devs)}
        if any(nets[i] in open_nets for i in range(1, len(nets) - 1)) and len({d.l for d in devs}) > 1:
            raise ValueError(f"{self.name}: open (uncontacted) columns need one gate length per row")
        x, gate_x, col_x = x0, [], [x0]
        for i, d in enumerate(devs):
            x += (half[d] if nets[i] not in open_nets else self._open_pitch(d.l) / 2) + gaps.get(i, 0.0)
            gate_x.append(round(x, 3))
            x += half[d] if nets[i + 1] not in open_nets else self._open_pitch(d.l) / 2
            col_x.append(round(x, 3))
        wmax = max(w for _, w, _ in gates)
        t = self.t
        y0, y1 = (t.nmos_bottom, t.nmos_bottom + wmax) if kind == "n" else (t.pmos_top - wmax, t.pmos_top)
        low_side = (kind == "n") == (align == "rail")  # devices share the row's bottom edge
        for i, (g, w, gl) in enumerate(gates):
            self.placed.append((kind, g, frozenset((nets[i], nets[i + 1])), round(w, 3), round(gl, 3)))
        r = Row(kind, col_x, gate_x, y0, y1)
        for gx, d, (g, w, _) in zip(gate_x, devs, gates):
            yc = y0 + w / 2 if low_side else y1 - w / 2
            r.devices.append((gx, yc, w))
            r.lengths.append(d.l)
            r.half_c.append(half[d])
            self._place_device(paths[d], gx, yc, kind, g,
                               [col_x[i] for i, n in enumerate(nets) if n in open_nets or n in bare])
        self.rows[kind] = r
        self._dedupe_contacts(r)
        self._trim_steps(r)
        self._find_strips(r)
        return r

    def bare_fet(self, gds: Path, kind: str, gx: float, yc: float, gate: str, d: str, s: str,
                 w: float, l: float = 0.13) -> None:
        """One generated transistor (gds from magicgen) centred at (gx, yc) with its source and
        drain contacts removed: the caller contacts the diffusion columns itself. Recorded for
        verify() like a row's devices."""
        self._place_device(gds, gx, yc, kind, gate, [gx - 0.3, gx + 0.3])
        self.placed.append((kind, gate, frozenset((d, s)), round(w, 3), round(l, 3)))

    def _contact_offset(self, gds: Path) -> float:
        lay = db.Layout()
        lay.read(str(gds))
        li = lay.find_layer(*layer("Cont"))
        xs = sorted({s.box.center().x for s in lay.top_cell().each_shape(li)})
        return round(max(abs(v) for v in xs) * lay.dbu, 3)

    @staticmethod
    def _open_pitch(l: float | None = None) -> float:
        # Gate length plus poly space: no contact between the two gates.
        return (rule("Gat_a") if l is None else max(l, rule("Gat_a"))) + rule("Gat_b")

    def _place_device(self, gds: Path, gx: float, yc: float, kind: str, g: str, open_cols: list[float]) -> None:
        lay = db.Layout()
        lay.read(str(gds))
        top = lay.top_cell()
        trans = db.Trans(dbu(gx), dbu(yc))
        # NWell and pSD belong to the template, not to each device.
        for name in ("Activ", "GatPoly", "Cont", "Metal1"):
            li = lay.find_layer(*layer(name))
            if li is None:
                continue
            reg = db.Region(top.begin_shapes_rec(li)).transformed(trans)
            if name in ("Cont", "Metal1"):
                for cx in open_cols:
                    reg -= db.Region(box(cx - 0.2, -10, cx + 0.2, 10))
                # Kept per device: a shared column takes one device's contacts (_dedupe_contacts).
                self._dev_shapes.setdefault((kind, round(gx, 3)), {})[name] = reg
            else:
                self.add(name, reg)

    def _dedupe_contacts(self, r: Row) -> None:
        # A column shared by two devices keeps the contacts and Metal1 strip of one of them: the
        # narrower (its Cont lie inside both Activ), the left one at equal widths.
        n = len(r.devices)
        for i, cx in enumerate(r.columns):
            adj = [j for j in (i - 1, i) if 0 <= j < n]
            gi = min(adj, key=lambda j: (r.devices[j][2], j))
            gx, yc, w = r.devices[gi]
            hc = r.half_c[gi]
            sx = gx + hc if gi == i - 1 else gx - hc  # that device's contacts on this column
            shapes = self._dev_shapes[(r.kind, round(gx, 3))]
            side = db.Region(box(sx - 0.2, -10, sx + 0.2, 10))
            for lay in ("Cont", "Metal1"):
                if lay in shapes:
                    self.add(lay, shapes[lay] & side)

    def _trim_steps(self, r: Row) -> None:
        # Where two neighbours differ in width, the wider one's Activ overhangs the step next to
        # the narrower gate: cut it back to Act_c from its own gate so that the narrower gate's
        # poly end keeps Gat_d to it.
        for k, ((ga, ya, wa), (gb, yb, wb)) in enumerate(zip(r.devices, r.devices[1:])):
            if abs(wa - wb) < 1e-6:
                continue
            (gn, yn, wn), (gw, yw, ww) = ((ga, ya, wa), (gb, yb, wb)) if wa < wb else ((gb, yb, wb), (ga, ya, wa))
            hw = r.lengths[k + 1 if wa < wb else k] / 2  # half the wider device's gate length
            edge = gw - hw - rule("Act_c") if gw > gn else gw + hw + rule("Act_c")
            x0, x1 = sorted((gn, edge))
            for y0, y1 in ((yw - ww / 2 - 0.1, yn - wn / 2), (yn + wn / 2, yw + ww / 2 + 0.1)):
                if y1 > y0 + 1e-6:
                    self.regions["Activ"] -= db.Region(box(x0, y0, x1, y1))

    def _find_strips(self, r: Row) -> None:
        # Read once, right after placement: once wired, a column's Metal1 is part of its net.
        m1 = self.regions.get("Metal1", db.Region()).merged()
        for i, cx in enumerate(r.columns):
            hits = m1 & db.Region(box(cx - 0.01, r.y0, cx + 0.01, r.y1))
            if not hits.is_empty():
                r.strips[i] = m1.interacting(hits).bbox()

    def strip(self, kind: str, col: int) -> db.Box:
        """The Metal1 strip over a diffusion column's contacts."""
        try:
            return self.rows[kind].strips[col]
        except KeyError:
            raise ValueError(f"{self.name}: column {col} of the {kind} row has no contacts") from None

    def trim(self, kind: str, col: int, y_cut: float) -> None:
        """Drop a column's contacts on the far side of y_cut from its rail (below it for a PMOS
        column, above for NMOS) so a Metal1 bus can pass there; its strip shrinks to match."""
        r = self.rows[kind]
        cx = r.columns[col]
        colbox = db.Region(box(cx - 0.2, r.y0 - 0.2, cx + 0.2, r.y1 + 0.2))
        cont = self.regions["Cont"] & colbox
        gone = db.Region()
        for c in cont.each():
            cy = c.bbox().center().y * 0.001
            if (kind == "p" and cy < y_cut) or (kind == "n" and cy > y_cut):
                gone.insert(c)
        kept = cont - gone
        if kept.is_empty():
            raise ValueError(f"{self.name}: trimming column {col} of {kind} removes all its contacts")
        self.regions["Cont"] -= gone
        m1 = self.regions["Metal1"] & colbox
        kb = kept.bbox()
        ec = dbu(rule("M1_c1"))
        keep = db.Region(db.Box(kb.left - dbu(0.2), kb.bottom - ec, kb.right + dbu(0.2), kb.top + ec))
        self.regions["Metal1"] = (self.regions["Metal1"] - colbox) + (m1 & keep)
        r.strips[col] = (m1 & keep).bbox()

    # -- step 2: gates -----------------------------------------------------
    def gate_link(self, gx: float) -> None:
        """GatPoly joining the NMOS and PMOS gate of one input."""
        hw = rule("Gat_a") / 2
        self.rect("GatPoly", gx - hw, self.rows["n"].y0, gx + hw, self.rows["p"].y1)

    def gate_pad(self, gx: float, xc: float, yc: float, m1_box: tuple[float, float, float, float] | None = None) -> None:
        """A gate contact at (xc, yc) bridged to the gate line at gx, with its Metal1."""
        hc = rule("Cnt_a") / 2
        hp = hc + rule("Cnt_d")
        self.rect("Cont", xc - hc, yc - hc, xc + hc, yc + hc)
        self.rect("GatPoly", xc - hp, yc - hp, xc + hp, yc + hp)
        hw = rule("Gat_a") / 2
        self.rect("GatPoly", min(xc - hp, gx - hw), yc - hp, max(xc + hp, gx + hw), yc + hp)
        ec = rule("M1_c1")
        self.m1(xc - hc, yc - hc - ec, xc + hc, yc + hc + ec)
        if m1_box:
            self.m1(*m1_box)

    def input_pad(self, gx: float, track: float, yc: float, net: str) -> db.Box:
        """Gate contact for input `net` on Metal2 track `track` at height yc: a Metal1 pin just big
        enough for a Via1 (V1_a with V1_c1 endcaps across) and M1_d, its contact as close to the
        gate line as the pad allows; returns the pad box."""
        half_w = rule("V1_a") / 2 + rule("V1_c1")
        half_h = max(rule("Cnt_a") / 2 + rule("M1_c1"), rule("M1_d") / (2 * half_w) / 2 + 0.005)
        half_h = round(half_h + 0.0049, 2)
        slack = half_w - rule("Cnt_a") / 2
        xc = min(max(gx, track - slack), track + slack)
        self.gate_pad(gx, round(xc, 3), yc)
        self.pin(net, track - half_w, yc - half_h, track + half_w, yc + half_h)
        return box(track - half_w, yc - half_h, track + half_w, yc + half_h)

    def m2_jumper(self, x0: float, x1: float, y: float) -> None:
        """Join two Metal1 points at height y over other nets: Via1 at each end, Metal2 between.
        Via1 V1_a; Metal2 Mn_a wide with the Via1 enclosed by Mn_c across and Mn_c1 at the ends;
        the Metal1 under each Via1 must already enclose it (V1_c / V1_c1)."""
        hv = rule("V1_a") / 2
        for x in (x0, x1):
            self.rect("Via1", x - hv, y - hv, x + hv, y + hv)
        hm = max(rule("Mn_a") / 2, hv + rule("Mn_c"))
        self.rect("Metal2", min(x0, x1) - hv - rule("Mn_c1"), y - hm, max(x0, x1) + hv + rule("Mn_c1"), y + hm)

    # -- step 3: pins --------------------------------------------------------
    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """Pin as the kit draws it: Metal1 + Metal1.pin shape; the net's first shape gets the
        Metal1.text label. Call again to add more Metal1 of the same net to the pin."""
        self.m1(x0, y0, x1, y1)
        self.pins.append((net, box(x0, y0, x1, y1)))

    def pin_box(self, net: str, b: db.Box) -> None:
        self.add("Metal1", b)
        self.pins.append((net, b))

    def to_rail(self, kind: str, col: int) -> None:
        """Run a column's Metal1 strip into its rail (VSS for n, VDD for p)."""
        s = self.strip(kind, col)
        if kind == "n":
            self.pin_box("VSS", db.Box(s.left, 0, s.right, s.top))
        else:
            self.pin_box("VDD", db.Box(s.left, s.bottom, s.right, dbu(self.t.height)))

    def verify(self, netlist: Netlist) -> None:
        """The placed rows must realise exactly the cell's netlist (before any wiring is trusted)."""
        want = sorted((f.kind, f.g, tuple(sorted({f.d, f.s})), round(f.w, 3), round(f.l, 3)) for f in netlist.fets)
        got = sorted((k, g, tuple(sorted(ds)), w, gl) for k, g, ds, w, gl in self.placed)
        if want != got:
            raise ValueError(f"{self.name}: placed transistors {got} differ from the netlist {want}")

    # -- step 4: template ----------------------------------------------------
    def finish(self) -> db.Layout:
        t, w, h = self.t, self.width, self.t.height
        hr = t.rail_w / 2
        self.m1(0, -hr, w, hr)
        self.m1(0, h - hr, w, h + hr)
        # Rails first: VDD/VSS labels sit on the rails, as the kit's.
        self.pins[:0] = [("VSS", box(0, -hr, w, hr)), ("VDD", box(0, h - hr, w, h + hr))]
        # Taps: Activ strips under the rails, contacts on the site pitch.
        for yc in (0.0, h):
            self.rect("Activ", 0, yc - t.tap_half, w, yc + t.tap_half)
            hc = rule("Cnt_a") / 2
            for k in range(round(w / t.site_w)):
                xc = (k + 0.5) * t.site_w
                self.rect("Cont", xc - hc, yc - hc, xc + hc, yc + hc)
        e = t.psd_tap_enc
        self.rect("pSD", -e, -t.psd_tap_top, w + e, t.psd_tap_top)
        self.rect("pSD", -e, t.nwell_y, w + e, t.psd_p_top)
        self.rect("NWell", -t.nwell_ext, t.nwell_y, w + t.nwell_ext, h + t.tap_half + t.nwell_ext)
        self.rect("prBoundary.boundary", 0, 0, w, h)
        for name, reg in self.regions.items():
            if name.startswith("_"):
                continue
            li = self.layout.layer(*layer(name))
            self.cell.shapes(li).insert(reg.merged())
        pin_li = self.layout.layer(*layer("Metal1.pin"))
        txt_li = self.layout.layer(*layer("Metal1.text"))
        shapes: dict[str, db.Region] = {}
        for net, b in self.pins:
            shapes.setdefault(net, db.Region()).insert(b)
        for net, reg in shapes.items():
            self.cell.shapes(pin_li).insert(reg.merged())
            # Label at the centre of the first shape drawn for the net (the main pin shape).
            first = next(b for n, b in self.pins if n == net)
            self.cell.shapes(txt_li).insert(db.Text(net, db.Trans(first.center())))
        return self.layout

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.finish().write(str(path))
        return path
