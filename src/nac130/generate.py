"""Draw a CellSpec into a Canvas: rails, wells, devices, gate contacts, routes, pins.

Rule values come from `rules.sky130()` (the kit via PDKMaster); row positions
from the template.  Each helper draws one kind of thing.
"""
from __future__ import annotations

import math

from . import rules as _rules
from . import template as _template
from .canvas import Canvas, Rect, snap
from .spec import CellSpec, Chain, Gate, PhysicalSpec

BIAS_NETS = ("RFN", "RFP")


class LayoutError(ValueError):
    """A cell spec cannot be drawn within the template's rules."""


class _Ctx:
    def __init__(self, spec, tpl, r):
        self.spec, self.t, self.r = spec, tpl, r
        d = tpl["devices"]
        self.dev = {k: float(v) for k, v in d.items()}
        self.H = tpl.height
        # met1 wire width and end extension that enclose an mcon by the kit's rule
        self.m1w = r.mcon + 2 * r.m1_mcon_enc[0]
        self.m1ext = r.mcon / 2 + r.m1_mcon_enc[1]
        self.pad_row = {"RFN": self.dev["rfn_pad_y"], "RFP": self.dev["rfp_pad_y"]}

    def nearest_track(self, y: float) -> float:
        """The met1 y-track (template pitch/offset) closest to y."""
        off, p = self.t.num("tracks", "y_offset"), self.t.num("tracks", "pitch")
        return round(off + round((y - off) / p) * p, 3)


# --------------------------------------------------------------------- frame
def draw_frame(c: Canvas, ctx: _Ctx, *, implants: str = "row") -> None:
    """prBoundary, met1+li1 rails with mcons, met2 bias tracks, nwell, implants."""
    t, r, W, H = ctx.t, ctx.r, c.width, c.height
    rails = t["rails"]
    c.rect("prBoundary", 0, 0, W, H)
    for net, y in (("VGND", rails["vgnd_y"]), ("VPWR", rails["vpwr_y"])):
        m1 = c.rect("met1", 0, y - rails["met1_width"] / 2, W, y + rails["met1_width"] / 2, net)
        c.rect("li1", 0, y - rails["li1_width"] / 2, W, y + rails["li1_width"] / 2, net)
        x = rails["mcon_x_offset"]
        while x + r.mcon / 2 <= W:
            c.centred("mcon", x, y, r.mcon, r.mcon, net)
            x += t.site_width
        c.pin(net, "met1", _clip(m1, 0, H), "inout", "ground" if net == "VGND" else "power")
    b = t["bias"]
    for net, y in (("RFN", b["rfn_y"]), ("RFP", b["rfp_y"])):
        m2 = c.rect("met2", 0, y - b["width"] / 2, W, y + b["width"] / 2, net)
        # a bias cell drives its track; every other cell only taps it
        c.pin(net, "met2", m2, "output" if net in getattr(ctx.spec, "drives", ()) else "input", "bias")
    wl = t["wells"]
    nw = c.rect("nwell", 0, wl["nwell_y0"], W, H, "VPB")
    if implants == "row":
        c.rect("nsdm", 0, wl["nsdm_y0"], W, wl["nsdm_y1"])
        c.rect("psdm", 0, wl["psdm_y0"], W, wl["psdm_y1"])
    else:  # tap cell: implants swap so the taps get their own type
        split = t.num("taps", "implant_split_y")
        c.rect("psdm", 0, wl["nsdm_y0"], W, split)
        c.rect("nsdm", 0, split, W, H)
    if implants != "tap":
        c.pin("VPB", "nwell", Rect("nwell", nw.x0, nw.y0, nw.x1, nw.y1, "VPB"), "inout", "power")
        # substrate label: Magic attaches 122/16 text to the p-substrate
        y = (wl["nsdm_y0"] + ctx.dev["ndiff_y0"]) / 2 + 0.2
        c.pin("VNB", "pwell", Rect("pwell", 0.0, y, 0.0, y), "inout", "ground")


def _clip(rect: Rect, y0: float, y1: float) -> Rect:
    return Rect(rect.layer, rect.x0, max(rect.y0, y0), rect.x1, min(rect.y1, y1), rect.net)


# ------------------------------------------------------------------- devices
def _contact_pitch(ctx: _Ctx, g: Gate) -> float:
    r, grid = ctx.r, ctx.dev["contact_grid"]
    need = r.licon + 2 * r.contact_gate_space + g.l
    p = math.ceil(round(need / grid, 6)) * grid
    if g.pitch is not None:
        if g.pitch + 1e-9 < need:
            raise LayoutError(f"{ctx.spec.name}: gate {g.net} pitch {g.pitch} < {need:.3f}")
        p = g.pitch
    return snap(p)


def columns(ctx: _Ctx, ch: Chain) -> tuple[list[tuple[float, str]], list[tuple[float, Gate]]]:
    """x of each contact column (with its net) and each gate (with its Gate)."""
    x = ch.x0 if ch.x0 is not None else ctx.dev["first_contact_x"]
    cols, gates = [], []
    for it in ch.items:
        if isinstance(it, Gate):
            p = _contact_pitch(ctx, it)
            gates.append((snap(x + p / 2), it))
            x += p
        else:
            cols.append((snap(x), it))
    return cols, gates


def chain_columns(ch: Chain, tpl=None, rules=None):
    """Public form of `columns` for cell builders that route from data."""
    tpl = tpl or _template.default()
    return columns(_Ctx(None, tpl, rules or _rules.sky130()), ch)


def contact_strip_y(ch: Chain, tpl=None, rules=None) -> tuple[float, float]:
    """y extent of the li1 strip over each contact column of a chain (what
    `draw_chain` draws, before any route extends it)."""
    ctx = _Ctx(None, tpl or _template.default(), rules or _rules.sky130())
    d = ctx.dev
    y0, y1 = (d["ndiff_y0"], d["ndiff_y0"] + ch.w) if ch.kind == "n" else (d["pdiff_y1"] - ch.w, d["pdiff_y1"])
    rows = _licon_rows(ctx, y0, y1)
    half = ctx.r.licon / 2 + ctx.r.li_licon_enc[1]
    return snap(rows[0] - half), snap(rows[-1] + half)


def _licon_rows(ctx: _Ctx, y0: float, y1: float) -> list[float]:
    r = ctx.r
    enc = r.licon_diff_enc[1] / 2  # 0.06: licon.5c, the wider enclosure across the strip
    room = (y1 - y0) - 2 * enc - r.licon
    if room < -1e-9:
        raise LayoutError(f"{ctx.spec.name}: diffusion {y1 - y0:.3f} too narrow for a contact")
    n = int(room // (r.licon + r.licon_space) + 1e-9) + 1
    span = (n - 1) * (r.licon + r.licon_space)
    yc = (y0 + y1) / 2
    return [snap(yc - span / 2 + i * (r.licon + r.licon_space)) for i in range(n)]


def draw_chain(c: Canvas, ctx: _Ctx, ch: Chain, gates_out: list) -> None:
    r, d = ctx.r, ctx.dev
    if ch.w + 1e-9 < r.min_w:
        raise LayoutError(f"{ctx.spec.name}: W {ch.w} below the kit's {r.min_w}")
    if ch.kind == "n":
        y0, y1 = d["ndiff_y0"], d["ndiff_y0"] + ch.w
        if y1 > d["ndiff_ymax"] + 1e-9:
            raise LayoutError(f"{ctx.spec.name}: nmos W {ch.w} exceeds the template row")
        rail, rail_y = "VGND", ctx.t.num("rails", "vgnd_y")
    else:
        y0, y1 = d["pdiff_y1"] - ch.w, d["pdiff_y1"]
        if y0 < d["pdiff_ymin"] - 1e-9:
            raise LayoutError(f"{ctx.spec.name}: pmos W {ch.w} exceeds the template row")
        rail, rail_y = "VPWR", ctx.t.num("rails", "vpwr_y")
    items = list(ch.items)
    if not items or isinstance(items[0], Gate) or isinstance(items[-1], Gate):
        raise LayoutError(f"{ctx.spec.name}: a chain starts and ends with a contact net")
    cols, gcols = columns(ctx, ch)
    for gx, g in gcols:
        gates_out.append((ch.kind, gx, g, y0, y1))
    enc_end = r.licon_diff_enc[1] / 2
    c.rect("diff", cols[0][0] - r.licon / 2 - enc_end, y0, cols[-1][0] + r.licon / 2 + enc_end, y1)
    rows = _licon_rows(ctx, y0, y1)
    lie = r.li_licon_enc[1]
    tabs = dict(ch.tabs)
    pitch = ctx.t.num("tracks", "x_pitch")
    for i, (xc, net) in enumerate(cols):
        for yc in rows:
            c.centred("licon", xc, yc, r.licon, r.licon)
        sy0, sy1 = rows[0] - r.licon / 2 - lie, rows[-1] + r.licon / 2 + lie
        if net == rail:
            sy0, sy1 = min(sy0, rail_y), max(sy1, rail_y)
        c.rect("li1", xc - r.li_width / 2, sy0, xc + r.li_width / 2, sy1, net)
        if net in tabs:
            end = "left" if i == 0 else "right" if i == len(cols) - 1 else None
            if tabs[net] != end:
                raise LayoutError(f"{ctx.spec.name}: tab {net} must be on a chain end")
            xt = xc - pitch / 2 if end == "left" else xc + pitch / 2
            ty = ctx.nearest_track((sy0 + sy1) / 2)   # an output pin holds an on-track mcon
            tab = c.rect("li1", min(xc, xt) - r.li_width / 2, min(sy0, ty - r.li_width / 2),
                         max(xc, xt) + r.li_width / 2, max(sy1, ty + r.li_width / 2), net)
            ctx.tabs[net] = (tab, xt)


def draw_gates(c: Canvas, ctx: _Ctx, gates: list) -> None:
    """Poly of every gate and one contact per gate column, in its net's pad row."""
    r, d = ctx.r, ctx.dev
    by_x: dict[float, list] = {}
    for g in gates:
        by_x.setdefault(snap(g[1]), []).append(g)
    pad_h = r.licon + 2 * r.licon_poly_enc[1]
    pad_w_min = r.licon + 2 * r.licon_poly_enc[0]
    rows_used = set()
    for x, gs in sorted(by_x.items()):
        nets = {g[2].net for g in gs}
        if len(nets) != 1 or len(gs) > 2 or (len(gs) == 2 and {g[0] for g in gs} != {"n", "p"}):
            raise LayoutError(f"{ctx.spec.name}: gates at x={x} clash ({sorted(nets)})")
        net = nets.pop()
        l = max(g[2].l for g in gs)
        if len(gs) == 2 and len({g[2].l for g in gs}) != 1:
            raise LayoutError(f"{ctx.spec.name}: shared gate {net} needs one L")
        py = ctx.pad_row.get(net, d["gate_pad_y"])
        if net == "RFN" and any(g[0] != "n" for g in gs) or net == "RFP" and any(g[0] != "p" for g in gs):
            raise LayoutError(f"{ctx.spec.name}: {net} gates belong to {'n' if net == 'RFN' else 'p'}mos")
        ys = [py - pad_h / 2, py + pad_h / 2]
        for _, _, _, y0, y1 in gs:
            ys += [y0 - r.poly_endcap, y1 + r.poly_endcap]
        c.rect("poly", x - l / 2, min(ys), x + l / 2, max(ys), net)
        pw = max(l, pad_w_min)
        c.centred("poly", x, py, pw, pad_h, net)
        c.centred("licon", x, py, r.licon, r.licon)
        lw = r.licon + 2 * r.li_licon_enc[1]
        lip = c.centred("li1", x, py, lw, r.li_width, net)
        if net not in BIAS_NETS:
            # reach the nearest met1 track so an mcon from above lands on-grid
            ty = ctx.nearest_track(py)
            lip = c.rect("li1", x - lw / 2, min(py, ty) - r.li_width / 2, x + lw / 2,
                         max(py, ty) + r.li_width / 2, net)
        ctx.pads.setdefault(net, []).append((lip, x))
        rows_used.add(py)
        if net in BIAS_NETS:
            _bias_via(c, ctx, x, py, net)
    for py in rows_used:
        half = r.licon / 2 + r.npc_enc_polycon
        c.rect("npc", 0, py - half, c.width, py + half)


def _bias_via(c: Canvas, ctx: _Ctx, x: float, y: float, net: str) -> None:
    r = ctx.r
    c.centred("mcon", x, y, r.mcon, r.mcon, net)
    w = r.via + 2 * r.m1_via_enc[1]
    h = r.via + 2 * r.m1_via_enc[0]
    if w * h < r.m1_area:
        h = r.m1_area / w
    c.centred("met1", x, y, w, snap(h + 0.0049), net)
    c.centred("via", x, y, r.via, r.via, net)


# -------------------------------------------------------------------- routing
def draw_links(c: Canvas, ctx: _Ctx) -> None:
    r = ctx.r
    for lk in ctx.spec.links:
        if lk.net not in ctx.pads:
            raise LayoutError(f"{ctx.spec.name}: link {lk.net} has no gate pad")
        lip, x = ctx.pads[lk.net][0]
        c.rect("li1", min(lip.x0, lk.x - r.li_width / 2), lip.y0,
               max(lip.x1, lk.x + r.li_width / 2), lip.y1, lk.net)


def draw_lis(c: Canvas, ctx: _Ctx) -> None:
    for lr in ctx.spec.lis:
        c.rect("li1", lr.x0, lr.y0, lr.x1, lr.y1, lr.net)


def draw_drops(c: Canvas, ctx: _Ctx) -> None:
    """met2 jumpers: via1 with met1 and met2 pads at each end, mcon onto li1."""
    r = ctx.r
    for d in ctx.spec.drops:
        y0, y1 = sorted((d.y0, d.y1))
        m2w = r.via + 2 * r.m2_via_enc[0]
        m2e = r.via / 2 + r.m2_via_enc[1]
        c.rect("met2", d.x - m2w / 2, y0 - m2e, d.x + m2w / 2, y1 + m2e, d.net)
        for y in (y0, y1):
            _via_stack(c, ctx, d.net, d.x, y)


def try_mcon(c: Canvas, ctx: _Ctx, net: str, x: float, y: float) -> bool:
    """An mcon at (x, y) if li1 of `net` holds it whole and no mcon of the net
    is within mcon spacing (then the two already share li1)."""
    r = ctx.r
    half, eps = r.mcon / 2, 1e-6
    if not any(li.x0 - eps <= x - half and x + half <= li.x1 + eps
               and li.y0 - eps <= y - half and y + half <= li.y1 + eps for li in c.on("li1", net)):
        return False
    pitch = r.mcon + r.mcon_space
    if any(abs(m.x0 + half - x) < pitch - eps and abs(m.y0 + half - y) < pitch - eps
           for m in c.on("mcon", net)):
        return False
    c.centred("mcon", x, y, r.mcon, r.mcon, net)
    return True


def _via_stack(c: Canvas, ctx: _Ctx, net: str, x: float, y: float) -> None:
    """via1 with met1 and met2 pads, plus an mcon where li1 of the net holds one."""
    r = ctx.r
    c.centred("via", x, y, r.via, r.via, net)
    w = r.via + 2 * r.m1_via_enc[1]
    h = max(r.via + 2 * r.m1_via_enc[0], r.mcon + 2 * r.m1_mcon_enc[0])
    c.centred("met1", x, y, w, h, net)
    c.centred("met2", x, y, r.via + 2 * r.m2_via_enc[1], r.via + 2 * r.m2_via_enc[0], net)
    try_mcon(c, ctx, net, x, y)


def draw_runs(c: Canvas, ctx: _Ctx) -> None:
    r = ctx.r
    for run in ctx.spec.runs:
        x0, x1 = min(run.xs), max(run.xs)
        e = r.via / 2 + r.m2_via_enc[1]
        c.rect("met2", x0 - e, run.y - r.m2_width / 2, x1 + e, run.y + r.m2_width / 2, run.net)
        for x in run.xs:
            _via_stack(c, ctx, run.net, x, run.y)


def draw_wires(c: Canvas, ctx: _Ctx) -> None:
    r = ctx.r
    w, e = ctx.m1w, ctx.m1ext
    for wr in ctx.spec.wires:
        if wr.x0 != wr.x1 and wr.y0 != wr.y1:
            raise LayoutError(f"{ctx.spec.name}: wire {wr} is not straight")
        x0, x1 = sorted((wr.x0, wr.x1))
        y0, y1 = sorted((wr.y0, wr.y1))
        vertical = wr.x0 == wr.x1 and wr.y0 != wr.y1
        if vertical:
            m = c.rect("met1", x0 - w / 2, y0 - e, x1 + w / 2, y1 + e, wr.net)
        else:
            m = c.rect("met1", x0 - e, y0 - w / 2, x1 + e, y1 + w / 2, wr.net)
        placed = 0
        for li in c.on("li1", wr.net):
            hit = m.intersect(li)
            if not hit:
                continue
            hx0, hy0, hx1, hy1 = hit
            # centred on the overlap, but never past the wire's end points, so
            # the wire's end extension keeps the mcon enclosed (met1.5)
            if vertical:
                cx, cy = (x0 + x1) / 2, min(max((hy0 + hy1) / 2, y0), y1)
            else:
                cx, cy = min(max((hx0 + hx1) / 2, x0), x1), (y0 + y1) / 2
            if hx1 - hx0 + 1e-9 < r.mcon or hy1 - hy0 + 1e-9 < r.mcon:
                continue
            placed += try_mcon(c, ctx, wr.net, cx, cy)
        # via stacks (drops, met2 runs) are drawn after the wires
        lands = [(d.x, d.y1) for d in ctx.spec.drops if d.net == wr.net] + \
            [(x, rn.y) for rn in ctx.spec.runs if rn.net == wr.net for x in rn.xs]
        if any(x0 <= x <= x1 and y0 <= y <= y1 for x, y in lands):
            continue
        if placed == 0 and not any(m.intersect(o) for o in c.on("met1", wr.net) if o is not m):
            raise LayoutError(f"{ctx.spec.name}: wire of {wr.net} touches no li1 of its net")


def draw_pins(c: Canvas, ctx: _Ctx) -> None:
    r, spec = ctx.r, ctx.spec
    pin_x = dict(spec.pin_x)
    for net in spec.inputs:
        if net not in ctx.pads:
            raise LayoutError(f"{spec.name}: input {net} drives no gate")
        lip, x = ctx.pads[net][0]
        px = pin_x.get(net, x)
        pr = c.rect("li1", min(lip.x0, px - r.li_width / 2), lip.y0,
                    max(lip.x1, px + r.li_width / 2), lip.y1, net)
        # a bias cell's inputs are DC references (IREF, VREF): analog, not logic
        c.pin(net, "li1", pr, "input", "analog" if spec.family == "bias" else "signal")
    for net in spec.outputs:
        if net not in ctx.tabs:
            raise LayoutError(f"{spec.name}: output {net} has no tab")
        c.pin(net, "li1", ctx.tabs[net][0], "output", "signal")


# ---------------------------------------------------------------- top level
def build(spec: CellSpec | PhysicalSpec, tpl=None, rules=None) -> Canvas:
    tpl = tpl or _template.default()
    r = rules or _rules.sky130()
    ctx = _Ctx(spec, tpl, r)
    ctx.tabs, ctx.pads = {}, {}
    site = tpl.site_width
    if isinstance(spec, PhysicalSpec):
        c = Canvas(spec.name, spec.width_sites * site, tpl.height)
        draw_frame(c, ctx, implants="tap" if spec.kind == "tap" else "row")
        if spec.kind == "tap":
            _draw_taps(c, ctx)
        return c
    # width: from the drawn devices unless the spec fixes it
    c = Canvas(spec.name, 0.0, tpl.height)
    gates: list = []
    for ch in spec.chains:
        draw_chain(c, ctx, ch, gates)
    right = max(rc.x1 for rc in c.rects) + max(r.li_space / 2, r.diff_space / 2)
    sites = math.ceil(round(right / site, 6))
    if spec.width_sites is not None:
        if spec.width_sites < sites:
            raise LayoutError(f"{spec.name}: needs {sites} sites, spec says {spec.width_sites}")
        sites = spec.width_sites
    c.width = snap(sites * site)
    draw_gates(c, ctx, gates)
    draw_links(c, ctx)
    draw_lis(c, ctx)
    draw_pins(c, ctx)
    draw_wires(c, ctx)
    draw_drops(c, ctx)
    draw_runs(c, ctx)
    draw_frame(c, ctx)
    return c


def _draw_taps(c: Canvas, ctx: _Ctx) -> None:
    """One p-tap under VGND and one n-tap under VPWR, strapped to the li1 rails."""
    r, t = ctx.r, ctx.t
    xc = c.width / 2
    enc = r.licon_diff_enc[1]            # 0.12: tap enclosure of licon along x
    tw = r.licon + 2 * enc
    th = r.licon + 2 * r.licon_diff_enc[1] / 2
    wl = t["wells"]
    # p-tap: inside psdm by the implant rule, above the rail
    # clear of the implant edge and of the mirrored row's tap across the rail
    py0 = wl["nsdm_y0"] + max(r.implant_enc_diff, r.diff_space / 2)
    ny1 = t.height - r.nwell_enc_pdiff
    for y0, y1, net, rail_y in ((py0, py0 + th, "VGND", t.num("rails", "vgnd_y")),
                                (ny1 - th, ny1, "VPWR", t.num("rails", "vpwr_y"))):
        c.rect("tap", xc - tw / 2, y0, xc + tw / 2, y1)
        yc = (y0 + y1) / 2
        c.centred("licon", xc, yc, r.licon, r.licon)
        lie = r.li_licon_enc[1]
        c.rect("li1", xc - r.li_width / 2, min(yc - r.licon / 2 - lie, rail_y),
               xc + r.li_width / 2, max(yc + r.licon / 2 + lie, rail_y), net)
