"""Pictures of a grade: the student's cell and its abutment array as PNG (klayout.lay with the
kit's sg13g2.lyp), a marker and label on each failing check that has a location, and a
delay-vs-load plot as SVG.

The plot is SVG written directly: no plotting dependency to pin and install for a few polylines,
the file is text (diffable, a few kB) and opens in any browser or Markdown viewer.

Where a check knows a location it carries `where` entries (checks.report.Check.where):
{"box": [l, b, r, t] in um, "label": text, "frame": "cell" | "abut", "style": "marker" | "track"}.
"cell" boxes are in the cell's own coordinates, "abut" boxes in the scratch DRC top (za_drc) that
holds the abutment array. Each PNG comes with its mapping in pictures.json (the box in um shown
and the image size), so a pixel can be found for a coordinate.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import klayout.db as kdb

from .tech import LYP, kit_path

MARKER_LAYER = (1000, 0)   # scratch layers in the rendered copy only, never in a student's file
TRACK_LAYER = (1001, 0)
MARKER_RGB = 0xFF00FF      # magenta: no kit layer in sg13g2.lyp uses it as a solid fill
TRACK_RGB = 0xFF8000
WIDTH_PX = 1000
MAX_HEIGHT_PX = 1400
DOT_PX = 8                 # the solid centre of a marker, so a tiny DRC edge pair stays visible
MARGIN_UM = 0.4


def _box(w: dict) -> kdb.DBox:
    l, b, r, t = (float(v) for v in w["box"])
    return kdb.DBox(l, b, r, t)


def failing_where(checks: list[dict], frame: str) -> list[dict]:
    """The located items of the failing checks (report JSON dicts) in one frame."""
    out = []
    for c in checks:
        if c.get("passed", c.get("status") == "PASS"):
            continue
        for w in c.get("where") or []:
            if w.get("frame", "cell") == frame:
                out.append({**w, "check": c["id"]})
    return out


def view_geometry(box: kdb.DBox, width: int = WIDTH_PX) -> tuple[kdb.DBox, int, int]:
    """The shown box (box plus a margin) and an image size of the same aspect ratio."""
    shown = box.enlarged(MARGIN_UM, MARGIN_UM)
    h = max(80, min(MAX_HEIGHT_PX, round(width * shown.height() / shown.width())))
    w = width
    if round(width * shown.height() / shown.width()) > MAX_HEIGHT_PX:
        w = max(80, round(h * shown.width() / shown.height()))
    # Make the aspect exact so the mapping is linear over the whole image.
    scale = min(w / shown.width(), h / shown.height())
    cx, cy = shown.center().x, shown.center().y
    shown = kdb.DBox(cx - w / scale / 2, cy - h / scale / 2, cx + w / scale / 2, cy + h / scale / 2)
    return shown, w, h


def pixel_of(meta: dict, x: float, y: float) -> tuple[int, int]:
    """Image pixel (column, row from the top) of a point in um, from a pictures.json entry."""
    l, b, r, t = meta["box"]
    col = (x - l) / (r - l) * meta["width"]
    row = (t - y) / (t - b) * meta["height"]
    return int(math.floor(col)), int(math.floor(row))


def render(gds: Path, top: str, out_png: Path, markers: list[dict], box: kdb.DBox | None = None,
           width: int = WIDTH_PX) -> dict:
    """One PNG of `top` in `gds` (kit colours), markers drawn on top; returns its mapping."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    idx = view.load_layout(str(gds), False)
    cv = view.cellview(idx)
    ly = cv.layout()
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no cell {top}")
    cv.cell = cell
    view.load_layer_props(str(kit_path(LYP)))
    view.max_hier()
    shown, w, h = view_geometry(box if box is not None else cell.dbbox(), width)
    scale = w / shown.width()
    mk = ly.layer(kdb.LayerInfo(*MARKER_LAYER, "zalabs_marker"))
    tr = ly.layer(kdb.LayerInfo(*TRACK_LAYER, "zalabs_track"))
    dot = DOT_PX / scale
    text_h = 14 / scale
    placed: list[tuple[float, float, float]] = []
    for m in markers:
        b = _box(m)
        style = m.get("style", "marker")
        layer_i = tr if style == "track" else mk
        shapes = cell.shapes(layer_i)
        # An outline two pixels wide around the box, and a solid dot at its centre.
        grow = 3 / scale
        outer, inner = b.enlarged(grow, grow), b.enlarged(grow - 2 / scale, grow - 2 / scale)
        shapes.insert((kdb.Region(outer.to_itype(ly.dbu)) - kdb.Region(inner.to_itype(ly.dbu))))
        if style != "track":
            c = b.center()
            shapes.insert(kdb.DBox(c.x - dot / 2, c.y - dot / 2, c.x + dot / 2, c.y + dot / 2))
        if m.get("label"):
            # Labels of neighbouring markers are stacked upwards instead of written over each other.
            x, y = outer.left, outer.top + text_h * 0.2
            span = text_h * 1.1 * len(str(m["label"]))
            while any(abs(y - py) < text_h * 1.2 and x < px + pw and px < x + span for px, py, pw in placed):
                y += text_h * 1.3
            placed.append((x, y, span))
            shapes.insert(kdb.DText(str(m["label"]), kdb.DTrans(x, y)))
    for src, rgb in ((f"{TRACK_LAYER[0]}/{TRACK_LAYER[1]}@1", TRACK_RGB),
                     (f"{MARKER_LAYER[0]}/{MARKER_LAYER[1]}@1", MARKER_RGB)):
        lp = klay.LayerProperties()
        lp.source = src
        lp.fill_color = rgb
        lp.frame_color = rgb
        lp.dither_pattern = 0  # solid
        lp.width = 1
        view.insert_layer(view.begin_layers(), lp)  # the first layer in the list is drawn last
    view.set_config("default-text-size", f"{text_h:.4f}")
    view.resize(w, h)
    view.zoom_box(shown)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out_png), w, h)
    return {"png": out_png.name, "cell": top, "box": [shown.left, shown.bottom, shown.right, shown.top],
            "width": w, "height": h, "markers": markers}


def abutment_box(drc_gds: Path, top: str, cell: str) -> kdb.DBox | None:
    """The abutment array of `cell` in the scratch DRC top: every instance in a group that holds
    the cell (instances that touch one another); the cell's lone copy touches nothing."""
    ly = kdb.Layout()
    ly.read(str(drc_gds))
    topc = ly.cell(top)
    if topc is None:
        return None
    boxes = []
    for inst in topc.each_inst():
        trans = inst.cell_inst.each_trans() if inst.is_regular_array() else [inst.trans]
        boxes += [(inst.cell.name, inst.cell.bbox().transformed(t).to_dtype(ly.dbu)) for t in trans]
    groups: list[list[int]] = []
    seen: set[int] = set()
    for i in range(len(boxes)):
        if i in seen:
            continue
        todo, grp = [i], []
        seen.add(i)
        while todo:
            k = todo.pop()
            grp.append(k)
            for j in range(len(boxes)):
                if j not in seen and boxes[k][1].touches(boxes[j][1]):
                    seen.add(j)
                    todo.append(j)
        groups.append(grp)
    out = None
    for grp in groups:
        if len(grp) > 1 and any(boxes[k][0] == cell for k in grp):
            for k in grp:
                out = boxes[k][1] if out is None else out + boxes[k][1]
    return out


def grade_pictures(checks: list[dict], cell_gds: Path, cell: str, work: Path, out_dir: Path,
                   reference: list[dict] | None = None, drc_gds: Path | None = None,
                   drc_cell: str | None = None) -> list[Path]:
    """Every picture of one grade into out_dir: cell.png, abutment.png, delay.svg (where a lab
    measures delays over loads); pictures.json holds their mappings. Returns the files."""
    out_dir.mkdir(parents=True, exist_ok=True)
    metas, files = [], []
    png = out_dir / f"{cell}.png"
    metas.append(render(cell_gds, cell, png, failing_where(checks, "cell")))
    files.append(png)
    drc_gds = drc_gds or work / "drc.gds"
    if drc_gds.is_file():
        box = abutment_box(drc_gds, "za_drc", drc_cell or cell)
        if box is not None:
            png = out_dir / f"{cell}_abutment.png"
            metas.append(render(drc_gds, "za_drc", png, failing_where(checks, "abut"), box,
                                width=1600))
            files.append(png)
    svg = delay_plot(checks, reference, out_dir / f"{cell}_delay.svg", cell)
    if svg is not None:
        files.append(svg)
    (out_dir / "pictures.json").write_text(json.dumps(metas, indent=1) + "\n")
    return files


# --------------------------------------------------------------------------- locations

def drc_where(violations, drc_gds: Path, top: str, cell: str) -> list[dict]:
    """DRC items inside the cell, moved back into the cell's own coordinates: each item is
    found in an instance of the cell under the scratch top and mapped through its inverse."""
    ly = kdb.Layout()
    ly.read(str(drc_gds))
    topc = ly.cell(top)
    insts = []
    for inst in topc.each_inst():
        if inst.cell.name != cell:
            continue
        trans = ([kdb.DCplxTrans(t.to_dtype(ly.dbu)) for t in inst.cell_inst.each_trans()]
                 if inst.is_regular_array() else [inst.dcplx_trans])
        insts += [(inst.cell.dbbox().transformed(tr), tr) for tr in trans]
    out, seen = [], set()
    for v in violations:
        for p in v.placements:
            b = kdb.DBox(*p)
            hit = next((tr for bb, tr in insts if bb.contains(b.center())), None)
            if hit is None:
                continue
            loc = b.transformed(hit.inverted())
            key = tuple(round(x, 3) for x in (loc.left, loc.bottom, loc.right, loc.top)) + (v.rule,)
            if key not in seen:
                seen.add(key)
                out.append({"box": list(key[:4]), "label": v.rule, "frame": "cell"})
    return out


def abut_where(violations) -> list[dict]:
    """ABUT items, in the abutment array's (scratch top) coordinates."""
    return [{"box": list(v.bbox), "label": v.rule, "frame": "abut"} for v in violations]


# --------------------------------------------------------------------------- the delay plot

def _curves(checks: list[dict]) -> tuple[dict, list[list]]:
    for c in checks:
        p = c.get("plot") or {}
        if p.get("curves"):
            return p, p["curves"]
    return {}, []


def delay_plot(checks: list[dict], reference: list[dict] | None, out: Path, cell: str) -> Path | None:
    """SVG of delay against load: the student's curves solid, the reference's dashed.

    The curves come from a check's `plot` field: {"x": "load (fF)", "y": "delay (ps)",
    "curves": [{"name": ..., "points": [[x, y], ...], "who": "graded" | "reference"}]}.
    """
    plot, mine = _curves(checks)
    if not mine:
        return None
    curves = [dict(c) for c in mine]
    if reference:
        _, theirs = _curves(reference)
        names = {(c["name"], c.get("who")) for c in curves}
        for c in theirs:
            if c.get("who", "graded") == "graded" and (c["name"], "reference") not in names:
                curves.append({**c, "who": "reference", "name": c["name"] + " (reference grade)"})
    pts = [p for c in curves for p in c["points"] if p[1] is not None]
    if not pts:
        return None
    logx = min(p[0] for p in pts) > 0 and max(p[0] for p in pts) / min(p[0] for p in pts) > 20
    fx = (lambda v: math.log10(v)) if logx else (lambda v: v)
    x0, x1 = fx(min(p[0] for p in pts)), fx(max(p[0] for p in pts))
    y0, y1 = 0.0, max(p[1] for p in pts) * 1.08
    W, H, L, R, T, B = 760, 440, 70, 250, 40, 50
    pw, ph = W - L - R, H - T - B

    def X(v):
        return L + (fx(v) - x0) / ((x1 - x0) or 1) * pw

    def Y(v):
        return T + ph - (v - y0) / ((y1 - y0) or 1) * ph

    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf"]
    el = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" '
          f'font-family="sans-serif" font-size="12">',
          f'<rect width="{W}" height="{H}" fill="white"/>',
          f'<text x="{L}" y="22" font-size="14">{_esc(cell)}: {_esc(plot.get("title", "delay vs load"))}</text>',
          f'<rect x="{L}" y="{T}" width="{pw}" height="{ph}" fill="none" stroke="#444"/>']
    xs = sorted({p[0] for p in pts})
    for v in xs:
        el.append(f'<line x1="{X(v):.1f}" y1="{T + ph}" x2="{X(v):.1f}" y2="{T + ph + 5}" stroke="#444"/>')
        el.append(f'<text x="{X(v):.1f}" y="{T + ph + 18}" text-anchor="middle">{v:g}</text>')
    step = _nice_step(y1 - y0)
    v = 0.0
    while v <= y1:
        el.append(f'<line x1="{L}" y1="{Y(v):.1f}" x2="{L + pw}" y2="{Y(v):.1f}" stroke="#ddd"/>')
        el.append(f'<text x="{L - 6}" y="{Y(v) + 4:.1f}" text-anchor="end">{v:g}</text>')
        v += step
    el.append(f'<text x="{L + pw / 2}" y="{H - 10}" text-anchor="middle">'
              f'{_esc(plot.get("x", "load (fF)"))}{" (log)" if logx else ""}</text>')
    el.append(f'<text x="16" y="{T + ph / 2}" text-anchor="middle" '
              f'transform="rotate(-90 16 {T + ph / 2})">{_esc(plot.get("y", "delay (ps)"))}</text>')
    base = {}
    for i, c in enumerate(curves):
        key = c["name"].replace(" (reference grade)", "")
        col = base.setdefault(key, colours[len(base) % len(colours)])
        dash = ' stroke-dasharray="6,4"' if c.get("who") == "reference" else ""
        good = [p for p in c["points"] if p[1] is not None]
        path = " L ".join(f"{X(x):.1f} {Y(y):.1f}" for x, y in good)
        el.append(f'<path class="curve" d="M {path}" fill="none" stroke="{col}" stroke-width="2"{dash}/>')
        for x, y in good:
            el.append(f'<circle cx="{X(x):.1f}" cy="{Y(y):.1f}" r="3" fill="{col}"/>')
        ly_ = T + 14 + 18 * i
        el.append(f'<line x1="{W - R + 12}" y1="{ly_ - 4}" x2="{W - R + 40}" y2="{ly_ - 4}" '
                  f'stroke="{col}" stroke-width="2"{dash}/>')
        el.append(f'<text x="{W - R + 46}" y="{ly_}">{_esc(c["name"])}</text>')
    el.append("</svg>")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(el) + "\n")
    return out


def _nice_step(span: float) -> float:
    raw = span / 6 if span > 0 else 1
    mag = 10 ** math.floor(math.log10(raw))
    return next(m * mag for m in (1, 2, 5, 10) if m * mag >= raw)


def _esc(s: str) -> str:
    return str(s).replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")
