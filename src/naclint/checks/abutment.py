"""Abutment: the frame every cell shares, and every pair of cells placed side by side.

Per cell: boundary whole sites wide and one site high; on both x-edges the
rails (met1, li1), bias tracks (met2) and well/implant layers cross exactly at
the template's positions.  Per pair (each cell against each, each mirrored or
not, plus each cell with its row-flipped copy above and below): width and
spacing of merged shapes across the seam (kit rules) and continuity of rails
and bias tracks.  Only violations that exist in the pair and in neither cell
alone are reported.
"""
from __future__ import annotations

import klayout.db as kdb

from ..model import DBU, Cell, Finding
from ..rules import Rule
from .base import Context, at, bias_nets, rail_nets, u

ID = "abutment"
SEAM_LAYERS = ("li1", "met1", "met2", "nwell", "nsdm", "psdm", "diff", "poly")
WINDOW = 3.0   # um each side of a seam: larger than every width/space rule used


def expected_profiles(ctx: Context, cell: str) -> dict[str, list[tuple[int, int, Rule]]]:
    """Per layer, the y intervals (dbu) the template puts on a cell edge, with their rule."""
    r = ctx.rules
    H = r.tpl("site", "height")
    prof: dict[str, list[tuple[int, int, Rule]]] = {}

    def add(layer: str, y0: float, y1: float, rule: Rule) -> None:
        if y1 > y0:   # rails centred on the edges extend past them, as drawn
            prof.setdefault(layer, []).append((u(y0), u(y1), rule))

    for net, yr in rail_nets(r).items():
        w1, wl = r.tpl("rails", "met1_width"), r.tpl("rails", "li1_width")
        add("met1", yr.value - w1.value / 2, yr.value + w1.value / 2, yr)
        add("li1", yr.value - wl.value / 2, yr.value + wl.value / 2, yr)
    layer = r.tpl_str("bias", "layer")
    for net, (yr, wr) in bias_nets(r).items():
        add(layer, yr.value - wr.value / 2, yr.value + wr.value / 2, yr)
    add("nwell", r.tpl("wells", "nwell_y0").value, H.value, r.tpl("wells", "nwell_y0"))
    if ctx.is_tap(cell):
        s = r.tpl("taps", "implant_split_y")
        add("psdm", r.tpl("wells", "nsdm_y0").value, s.value, s)
        add("nsdm", s.value, H.value, s)
    else:
        for imp in ("nsdm", "psdm"):
            add(imp, r.tpl("wells", f"{imp}_y0").value, r.tpl("wells", f"{imp}_y1").value,
                r.tpl("wells", f"{imp}_y1"))
    for k in prof:
        prof[k].sort(key=lambda t: t[0])
    return prof


def _intervals(reg: kdb.Region, x0: int, x1: int) -> list[tuple[int, int]]:
    probe = kdb.Region(kdb.Box(x0, -10**7, x1, 10**7))
    out = sorted((p.bbox().bottom, p.bbox().top) for p in (reg & probe).merged().each())
    return out


def check_frame(ctx: Context, c: Cell) -> list[Finding]:
    r = ctx.rules
    out: list[Finding] = []
    site_w, H = r.tpl("site", "width"), r.tpl("site", "height")
    b = c.boundary
    if b is None:
        return [at(c.name, ID, "prBoundary", None, H, "cell has no boundary (prBoundary)")]
    if b.left != 0 or b.bottom != 0:
        out.append(at(c.name, ID, "prBoundary", b, H, f"boundary origin is ({b.left * DBU}, {b.bottom * DBU}), not (0, 0)"))
    sw = u(site_w.value)
    if b.width() % sw:
        out.append(at(c.name, ID, "prBoundary", b, site_w, f"width {b.width() * DBU:.3f} um is not whole sites of {site_w.value}"))
    if b.height() != u(H.value):
        out.append(at(c.name, ID, "prBoundary", b, H, f"height {b.height() * DBU:.3f} um is not one row ({H.value})"))
    for layer, exp in expected_profiles(ctx, c.name).items():
        reg = c.region(layer)
        for side, (x0, x1) in (("left", (b.left, b.left + 1)), ("right", (b.right - 1, b.right))):
            got = _intervals(reg, x0, x1)
            want = [(a, z) for a, z, _ in exp]
            if got != want:
                rule = exp[0][2]
                for a, z, rr in exp:
                    if (a, z) not in got:
                        rule = rr
                        break
                gs = ", ".join(f"{a * DBU:.3f}-{z * DBU:.3f}" for a, z in got) or "nothing"
                ws = ", ".join(f"{a * DBU:.3f}-{z * DBU:.3f}" for a, z in want)
                out.append(at(c.name, ID, layer, ((b.left if side == 'left' else b.right) * DBU, (want[0][0] if want else 0) * DBU), rule,
                              f"{side} edge crosses y {gs} um, template wants {ws} um"))
    return out


class _Placed:
    """A cell's seam layers in one orientation, shifted to x0 / mirrored rows."""

    def __init__(self, c: Cell, trans: kdb.Trans) -> None:
        self.layers = {l: c.region(l).transformed(trans) for l in SEAM_LAYERS}


def _err(reg: kdb.Region, w: int, s: int) -> kdb.Region:
    m = reg.merged()
    e = m.width_check(w).polygons(1) + m.space_check(s).polygons(1)
    return e.merged()


def _pair(ctx: Context, name: str, a: _Placed, b: _Placed, window: kdb.Box, seam: kdb.Box,
          label: str, ws: dict[str, tuple[Rule, Rule]], bands: list[tuple[str, str, kdb.Box, Rule]]) -> list[Finding]:
    out = []
    wreg = kdb.Region(window)
    for layer, (wr, sr) in ws.items():
        ra, rb = a.layers[layer] & wreg, b.layers[layer] & wreg
        if ra.is_empty() and rb.is_empty():
            continue
        w, s = u(wr.value), u(sr.value)
        new = _err(ra + rb, w, s) - (_err(ra, w, s) + _err(rb, w, s))
        new = new & kdb.Region(window.enlarged(-1, -1))
        for p in new.merged().each():
            box = p.bbox()
            merged = (ra + rb).merged()
            rule = wr if not merged.width_check(w).polygons(1).interacting(kdb.Region(box)).is_empty() else sr
            out.append(at(name, ID, layer, box, rule, f"{label}: merged {layer} breaks "
                                                     f"{'width' if rule is wr else 'spacing'} {rule.value} um across the seam"))
    for layer, net, band, rule in bands:
        merged = (a.layers[layer] + b.layers[layer]) & kdb.Region(seam)
        gap = kdb.Region(band & seam) - merged
        if not gap.is_empty():
            out.append(at(name, ID, layer, gap.bbox(), rule, f"{label}: {net} on {layer} is not continuous across the seam"))
    return out


def run(ctx: Context) -> list[Finding]:
    cells = ctx.gds()
    if not cells:
        return []
    r = ctx.rules
    out: list[Finding] = []
    for c in cells.values():
        with ctx.timed(c.name):
            out += check_frame(ctx, c)
    ws = {l: r.width_space(l) for l in SEAM_LAYERS}
    H = u(r.tpl("site", "height").value)
    half = u(WINDOW)
    bands_y: list[tuple[str, str, int, int, Rule]] = []
    for net, yr in rail_nets(r).items():
        w = r.tpl("rails", "met1_width")
        bands_y.append(("met1", net, u(yr.value - w.value / 2), u(yr.value + w.value / 2), yr))
    for net, (yr, wr) in bias_nets(r).items():
        bands_y.append((r.tpl_str("bias", "layer"), net, u(yr.value - wr.value / 2), u(yr.value + wr.value / 2), yr))
    ok = {n: c for n, c in cells.items() if c.boundary is not None}
    placed: dict[tuple[str, bool], kdb.Trans] = {}
    for n, c in ok.items():
        W = c.boundary.width()
        placed[(n, False)] = kdb.Trans(0, 0)
        placed[(n, True)] = kdb.Trans(kdb.Trans.M90, W, 0)
    # side by side
    for na, ca in ok.items():
        Wa = ca.boundary.width()
        with ctx.timed(na):
            for nb, cb in ok.items():
                for ma in (False, True):
                    for mb in (False, True):
                        A = _Placed(ca, placed[(na, ma)])
                        B = _Placed(cb, kdb.Trans(Wa, 0) * placed[(nb, mb)])
                        window = kdb.Box(Wa - half, -half, Wa + half, H + half)
                        seam = kdb.Box(Wa - 1, -half, Wa + 1, H + half)
                        bands = [(l, net, kdb.Box(Wa - half, y0, Wa + half, y1), rule) for l, net, y0, y1, rule in bands_y]
                        lbl = f"{na}{' (mirrored)' if ma else ''} | {nb}{' (mirrored)' if mb else ''}"
                        out += _pair(ctx, na, A, B, window, seam, lbl, ws, bands)
    # row-flipped copies above (shared top rail) and below (shared bottom rail)
    for n, c in ok.items():
        W = c.boundary.width()
        with ctx.timed(n):
            A = _Placed(c, kdb.Trans(0, 0))
            for label, tr, y in (("flipped row above", kdb.Trans(kdb.Trans.M0, 0, 2 * H), H),
                                 ("flipped row below", kdb.Trans(kdb.Trans.M0, 0, 0), 0)):
                B = _Placed(c, tr)
                window = kdb.Box(-half, y - half, W + half, y + half)
                seam = kdb.Box(-half, y - 1, W + half, y + 1)
                out += _pair(ctx, n, A, B, window, seam, f"{n} with its {label}", ws, [])
    return out
