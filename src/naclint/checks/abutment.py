"""Abutment: the frame every cell shares, and every pair of cells placed side by side.

Per cell: boundary whole sites wide and one row high (up to [site] max_rows rows,
odd rows flipped); on both x-edges the
rails (met1, li1), bias tracks (met2) and well/implant layers cross exactly at
the template's positions.  Per pair (each cell against each, each mirrored or
not, plus each cell with its row-flipped copy above and below): width and
spacing of merged shapes across the seam (kit rules) and continuity of rails
and bias tracks.  Only violations that exist in the pair and in neither cell
alone are reported.  A cell's footprint is its LEF SIZE when a LEF is given (what
a placer uses).  Side-by-side work is shared between identical seam contents
(see `_side_by_side`): the kit sky130_fd_sc_hd (427 framed cells, 0.73 M placements)
takes about 20 s.
"""
from __future__ import annotations

import dataclasses

import klayout.db as kdb

from ..model import DBU, Cell, Finding
from ..rules import Rule
from .base import Context, at, bias_nets, layout_cells, rail_nets, u

BRIEF = ("check.abutment",)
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
    for net, (yr, wr) in bias_nets(r).items():
        add(r.tpl_str("bias", "layer"), yr.value - wr.value / 2, yr.value + wr.value / 2, yr)
    wells = r.template.raw.get("wells", {})
    # nwell up to the top edge unless the template says it runs past it ([wells] nwell_y1)
    top = r.tpl("wells", "nwell_y1").value if "nwell_y1" in wells else H.value
    add("nwell", r.tpl("wells", "nwell_y0").value, top, r.tpl("wells", "nwell_y0"))
    if ctx.is_tap(cell) and "implant_split_y" in r.template.raw.get("taps", {}):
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


def _rows_profile(prof: dict[str, list[tuple[int, int, Rule]]], rows: int, H: int) -> dict:
    """The one-row edge profile stacked `rows` high, odd rows flipped (as placed
    rows alternate), touching intervals merged."""
    if rows <= 1:
        return prof
    out = {}
    for layer, ivs in prof.items():
        got = []
        for k in range(rows):
            for a, z, rule in ivs:
                got.append((a + k * H, z + k * H, rule) if k % 2 == 0 else ((k + 1) * H - z, (k + 1) * H - a, rule))
        got.sort(key=lambda t: t[0])
        merged = [got[0]]
        for a, z, rule in got[1:]:
            if a <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(z, merged[-1][1]), merged[-1][2])
            else:
                merged.append((a, z, rule))
        out[layer] = merged
    return out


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
    # rows: one, unless the template allows taller cells ([site] max_rows)
    rows = b.height() // u(H.value) if b.height() % u(H.value) == 0 else 0
    max_rows = int(r.template.raw.get("site", {}).get("max_rows", 1))
    if not 1 <= rows <= max_rows:
        out.append(at(c.name, ID, "prBoundary", b, H, f"height {b.height() * DBU:.3f} um is not "
                      + ("one row" if max_rows == 1 else f"1 to {max_rows} rows") + f" ({H.value})"))
        rows = 1
    for layer, exp in _rows_profile(expected_profiles(ctx, c.name), rows, u(H.value)).items():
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


class _Strip:
    """Seam layers already placed and clipped (see the side-by-side loop of `run`)."""

    def __init__(self, layers: dict[str, kdb.Region]) -> None:
        self.layers = layers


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
    cells = layout_cells(ctx, ID)
    if not cells:
        return []
    r = ctx.rules
    out: list[Finding] = []
    for c in cells.values():
        with ctx.timed(c.name):
            out += check_frame(ctx, _footprint(ctx, c) if c.boundary is not None else c)
    ws = {l: r.width_space(l) for l in SEAM_LAYERS}
    half = u(WINDOW)
    bands_y: list[tuple[str, str, int, int, Rule]] = []
    for net, yr in rail_nets(r).items():
        w = r.tpl("rails", "met1_width")
        bands_y.append(("met1", net, u(yr.value - w.value / 2), u(yr.value + w.value / 2), yr))
    for net, (yr, wr) in bias_nets(r).items():
        bands_y.append((r.tpl_str("bias", "layer"), net, u(yr.value - wr.value / 2), u(yr.value + wr.value / 2), yr))
    ok = {n: _footprint(ctx, c) for n, c in cells.items() if c.boundary is not None}
    for n in sorted(set(cells) - set(ok)):
        ctx.does_not_apply(ID, n, "no cell boundary in the layout: not placed beside other cells")
    placed: dict[tuple[str, bool], kdb.Trans] = {}
    for n, c in ok.items():
        W = c.boundary.width()
        placed[(n, False)] = kdb.Trans(0, 0)
        placed[(n, True)] = kdb.Trans(kdb.Trans.M90, W, 0)
    out += _side_by_side(ctx, ok, placed, ws, bands_y, half)
    # row-flipped copies above (shared top rail) and below (shared bottom rail)
    for n, c in ok.items():
        W, Hc = c.boundary.width(), c.boundary.height()   # a double-height cell flips at its own top
        with ctx.timed(n):
            A = _Placed(c, kdb.Trans(0, 0))
            for label, tr, y in (("flipped row above", kdb.Trans(kdb.Trans.M0, 0, 2 * Hc), Hc),
                                 ("flipped row below", kdb.Trans(kdb.Trans.M0, 0, 0), 0)):
                B = _Placed(c, tr)
                window = kdb.Box(-half, y - half, W + half, y + half)
                seam = kdb.Box(-half, y - 1, W + half, y + 1)
                out += _pair(ctx, n, A, B, window, seam, f"{n} with its {label}", ws, [])
    return out


def _footprint(ctx: Context, c: Cell) -> Cell:
    """The cell as a placer sees it: with a LEF view, its SIZE is the footprint (the
    kit's double-height cells carry a one-row outline in the GDS; the views check
    reports that mismatch)."""
    lef = ctx.lib.views.get("lef", {}).get(c.name)
    if lef is None or lef.size is None:
        return c
    box = kdb.Box(c.boundary.left, c.boundary.bottom, c.boundary.left + u(lef.size[0]),
                  c.boundary.bottom + u(lef.size[1]))
    return c if box == c.boundary else dataclasses.replace(c, boundary=box)


BAND = 0.34   # um: height of the y-bands a seam is cut into for sharing work


def _side_by_side(ctx: Context, ok: dict[str, Cell], placed: dict[tuple[str, bool], kdb.Trans],
                  ws: dict[str, tuple[Rule, Rule]], bands_y: list, half: int) -> list[Finding]:
    """Every cell's right edge (as placed, mirrored or not) against every cell's left edge.

    A new width/space violation across a seam involves only shapes within
    max(width, space) of the seam and of each other, so each seam side is cut
    per layer into y-bands (BAND high, with a margin of max(width, space) + 0.05 um
    above and below, and max(width, space) + the layer's largest overhang past a
    cell edge deep) and each band's content is keyed after moving it to y = 0.
    Identical contents are checked once against each other; a band empty on one
    side cannot break a rule across the seam.  Markers count in the band whose
    core holds their centre.  Exact, and cells x cells x 4 placements become
    (distinct right x distinct left band contents), a few per band.
    """
    out: list[Finding] = []
    bh = u(BAND)
    top = max(c.boundary.height() for c in ok.values()) if ok else 0
    ks = range(-(half // bh) - 1, (top + half) // bh + 1)
    tag = lambda nm: f"{nm[0]}{' (mirrored)' if nm[1] else ''}"  # noqa: E731
    # side contents: (layer, side, k) -> key -> (region, [placements])
    side: dict[tuple[str, str, int], dict[str, tuple[kdb.Region, list]]] = {}
    # how far a layer's shapes reach past a cell's x-edges (the kit's nwell: 0.19 um)
    over = {l: 0 for l in ws}
    for c in ok.values():
        for l in ws:
            bb = c.region(l).bbox()
            if not bb.empty():
                over[l] = max(over[l], c.boundary.left - bb.left, bb.right - c.boundary.right)
    for n, c in ok.items():
        W = c.boundary.width()
        with ctx.timed(n):
            for m in (False, True):
                for sd, tr in (("R", kdb.Trans(-W, 0) * placed[(n, m)]), ("L", placed[(n, m)])):
                    for l, (wr, sr) in ws.items():
                        reg = c.region(l)
                        if reg.is_empty():
                            continue
                        mx = max(u(wr.value), u(sr.value))
                        d, mg = mx + over[l] + 1, mx + u(0.05)
                        x0, x1 = (-d, 0) if sd == "R" else (0, d)
                        strip = reg.transformed(tr) & kdb.Region(kdb.Box(x0, -half, x1, top + half))
                        if strip.is_empty():
                            continue
                        for k in ks:
                            y0 = k * bh
                            piece = (strip & kdb.Region(kdb.Box(x0, y0 - mg, x1, y0 + bh + mg))).moved(0, -y0)
                            if piece.is_empty():
                                continue
                            piece = piece.merged()
                            key = ";".join(sorted(str(p) for p in piece.each()))
                            side.setdefault((l, sd, k), {}).setdefault(key, (piece, []))[1].append((n, m))
    cache: dict[tuple[str, str, str], list[Finding]] = {}
    for (l, sd, k), rights in side.items():
        if sd != "R" or (l, "L", k) not in side:
            continue
        lefts = side[(l, "L", k)]
        wr, sr = ws[l]
        mx = max(u(wr.value), u(sr.value))
        window = kdb.Box(-mx - over[l] - 1, -mx - u(0.05), mx + over[l] + 1, bh + mx + u(0.05))
        sp = u(sr.value)
        for rk, (rreg, ras) in rights.items():
            rb = rreg.bbox()
            for lk, (lreg, lbs) in lefts.items():
                lb = lreg.bbox()
                if lb.left - rb.right >= sp or lb.bottom - rb.top >= sp or rb.bottom - lb.top >= sp:
                    continue   # apart by the spacing or more: neither merge nor a space error
                ck = (l, rk, lk)
                if ck not in cache:
                    found = _pair(ctx, "", _Strip({l: rreg}), _Strip({l: lreg}), window, window, "",
                                  {l: (wr, sr)}, [])
                    cache[ck] = [f for f in found if 0 <= round(f.y / DBU) < bh]
                if not cache[ck]:
                    continue
                ex = tag(lbs[0]) + (f" and {len(lbs) - 1} other neighbour placement(s) with the same edge"
                                    if len(lbs) > 1 else "")
                for na, ma in ras:
                    Wa = ok[na].boundary.width()
                    for f in cache[ck]:
                        out.append(Finding(na, f.check, f.layer, round(f.x + Wa * DBU, 4),
                                           round(f.y + k * bh * DBU, 4), f.rule, f.source,
                                           f"{tag((na, ma))} | {ex}" + f.message))
    # rails and bias tracks continuous across the seam: a band gap neither side fills
    gaps: dict[str, dict[tuple, list]] = {"R": {}, "L": {}}
    for n, c in ok.items():
        W = c.boundary.width()
        for m in (False, True):
            for sd, tr, x0 in (("R", kdb.Trans(-W, 0) * placed[(n, m)], -1), ("L", placed[(n, m)], 0)):
                miss = []
                for l, net, y0, y1, rule in bands_y:
                    band = kdb.Region(kdb.Box(x0, y0, x0 + 1, y1))
                    g = band - c.region(l).transformed(tr)
                    miss.append(tuple(sorted((p.bbox().bottom, p.bbox().top) for p in g.merged().each())))
                gaps[sd].setdefault(tuple(miss), []).append((n, m))
    for rmiss, ras in gaps["R"].items():
        for lmiss, lbs in gaps["L"].items():
            for i, (l, net, y0, y1, rule) in enumerate(bands_y):
                both = kdb.Region()
                ra = kdb.Region([kdb.Box(0, a, 1, z) for a, z in rmiss[i]])
                lb = kdb.Region([kdb.Box(0, a, 1, z) for a, z in lmiss[i]])
                both = ra & lb
                if both.is_empty():
                    continue
                ex = tag(lbs[0]) + (f" and {len(lbs) - 1} other neighbour placement(s) with the same edge"
                                    if len(lbs) > 1 else "")
                bb = both.bbox()
                for na, ma in ras:
                    Wa = ok[na].boundary.width()
                    out.append(at(na, ID, l, (Wa * DBU, bb.center().y * DBU), rule,
                                  f"{tag((na, ma))} | {ex}: {net} on {l} is not continuous across the seam"))
    return out
