"""Abutment: the frame every cell shares, and every pair of cells placed side by side.

Frame (per cell): boundary at the origin, whole sites wide and one row high (up
to [site] max_rows rows, odd rows flipped); on both x-edges every template
profile layer (rails on met1 and li1, bias tracks, nwell, nsdm, psdm) crosses
exactly at the template's y intervals.  One finding per cell and layer, marked
by the missing part of the template band and the shapes crossing outside it.

Seams (per pair: each cell against each, each mirrored or not, and each cell with
its row-flipped copy above and below): width and spacing of the merged shapes
across the seam (kit rules), only where the pair breaks a rule that neither cell
alone breaks.  Each such fault is filed once, under the cell whose edge breaks
the template there (a profile layer crossing wrongly, or a shape nearer the edge
than half its layer's spacing that is not a template crossing), in that cell's
own coordinates, naming a neighbour it breaks against and how many others; when
that edge is already a frame finding, the seam fault is folded into it.  A
cell's footprint is its LEF SIZE when a LEF is given (what a placer uses).
Side-by-side work is shared between identical seam contents (see
`_side_by_side`): the kit sky130_fd_sc_hd (427 framed cells, 0.73 M placements)
takes about 15 s.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import edges
from ..model import DBU, Cell, Finding
from ..rules import Rule
from .base import Context, at, layout_cells, u

BRIEF = ("check.abutment",)
ID = "abutment"
SEAM_LAYERS = ("li1", "met1", "met2", "nwell", "nsdm", "psdm", "diff", "poly")
WINDOW = 3.0   # um each side of a seam: larger than every width/space rule used
BAND = 0.34    # um: height of the y-bands a seam is cut into for sharing work
TILE = 10.0    # um: width of the x-tiles a wide cell's row seam is checked in ...
WHOLE = 100.0  # um: ... when wider than this (a library cell's is checked whole)


@dataclass
class _SeamFault:
    """Seam faults gathered for one edge of one cell and one layer (own coordinates)."""

    region: kdb.Region = field(default_factory=kdb.Region)
    hits: list = field(default_factory=list)   # (region, neighbour placements, kind, rule)


def run(ctx: Context) -> list[Finding]:
    cells = layout_cells(ctx, ID)
    if not cells:
        return []
    r = ctx.rules
    ws = {l: r.width_space(l) for l in SEAM_LAYERS}
    depth = {l: max(u(w.value), u(s.value)) for l, (w, s) in ws.items()}
    ok = {n: edges.footprint(ctx, c) for n, c in cells.items() if c.boundary is not None}
    for n in sorted(set(cells) - set(ok)):
        ctx.does_not_apply(ID, n, "no cell boundary in the layout: not placed beside other cells")
    frame: dict[str, list[Finding]] = {}
    edge_faults: dict[str, dict[tuple[str, str], edges.EdgeFault]] = {}
    out: list[Finding] = []
    for n, c in cells.items():
        with ctx.timed(n):
            if n not in ok:
                out.append(at(n, ID, "prBoundary", None, r.tpl("site", "height"), "cell has no boundary (prBoundary)"))
                continue
            frame[n] = check_frame(ctx, ok[n])
            edge_faults[n] = {(f.side, f.layer): f for f in edges.faults(ctx, ok[n], depth)}
    seams = _side_by_side(ctx, ok, ws, depth)
    for n, c in ok.items():
        with ctx.timed(n):
            out += frame[n]
            out += _edge_findings(n, c, edge_faults[n], seams.get(n, {}), ws)
            out += _flipped_rows(ctx, n, c, ws)
    return out


def check_frame(ctx: Context, c: Cell) -> list[Finding]:
    """Boundary at the origin, whole sites wide, 1..max_rows rows high."""
    r = ctx.rules
    out: list[Finding] = []
    site_w, H = r.tpl("site", "width"), r.tpl("site", "height")
    b = c.boundary
    if b.left != 0 or b.bottom != 0:
        out.append(at(c.name, ID, "prBoundary", b, H, f"boundary origin is ({b.left * DBU}, {b.bottom * DBU}), not (0, 0)"))
    if b.width() % u(site_w.value):
        out.append(at(c.name, ID, "prBoundary", kdb.Edge(b.right, b.bottom, b.right, b.top), site_w,
                      f"width {b.width() * DBU:.3f} um is not whole sites of {site_w.value}"))
    rows = b.height() // u(H.value) if b.height() % u(H.value) == 0 else 0
    max_rows = int(r.template.raw.get("site", {}).get("max_rows", 1))
    if not 1 <= rows <= max_rows:
        out.append(at(c.name, ID, "prBoundary", kdb.Edge(b.left, b.top, b.right, b.top), H,
                      f"height {b.height() * DBU:.3f} um is not "
                      + ("one row" if max_rows == 1 else f"1 to {max_rows} rows") + f" ({H.value})"))
    return out


def _edge_findings(name: str, c: Cell, faults: dict[tuple[str, str], edges.EdgeFault],
                   seams: dict[tuple[str, str], _SeamFault], ws: dict[str, tuple[Rule, Rule]]) -> list[Finding]:
    """One finding per layer whose edge crossing breaks the template (both sides
    together, with the seam faults they cause), then one per remaining seam fault."""
    out: list[Finding] = []
    W = c.boundary.width()
    for layer in sorted({l for _, l in faults}):
        fs = [faults[(s, layer)] for s in ("left", "right") if (s, layer) in faults]
        marker = kdb.Region()
        for f in fs:
            marker += f.region
        hits = []
        for f in fs:
            sf = seams.pop((f.side, layer), None)
            if sf is not None:
                marker += sf.region
                hits += sf.hits
        if marker.is_empty():    # nothing to shade: the edges themselves
            marker = kdb.Region([kdb.Box(c.boundary.left if f.side == "left" else c.boundary.right - 1,
                                         c.boundary.bottom, c.boundary.left + 1 if f.side == "left"
                                         else c.boundary.right, c.boundary.top) for f in fs])
        if len(fs) == 2 and fs[0].got == fs[1].got and fs[0].got:
            what = f"crosses both x-edges at y {edges.span_text(fs[0].got)} um"
        else:
            what = "; ".join(f.describe(W) for f in fs)
        msg = f"{layer} {what}; the template wants it across y {edges.span_text(fs[0].want)} um at both x-edges"
        out.append(at(name, ID, layer, marker.merged(), fs[0].rule, msg + _beside(hits, layer, ws)))
    for (side, layer), sf in sorted(seams.items()):
        for piece in sf.region.merged().each():
            pr = kdb.Region(piece)
            hits = [h for h in sf.hits if not h[0].interacting(pr.sized(1)).is_empty()] or sf.hits
            rule = hits[0][3]
            d = _distance(piece.bbox(), c.boundary, side)
            where = (f"{layer} {d * DBU:.3f} um from the {side} edge, nearer than half the {layer} spacing "
                     f"({ws[layer][1].value / 2:.3f} um)" if d > 0 else
                     f"{layer} crosses the {side} edge outside the template's crossings")
            out.append(at(name, ID, layer, pr, rule, where + _beside(hits, layer, ws)))
    return out


def _distance(box: kdb.Box, b: kdb.Box, side: str) -> int:
    return box.left - b.left if side == "left" else b.right - box.right


def _beside(hits: list, layer: str, ws: dict[str, tuple[Rule, Rule]]) -> str:
    """'; beside X and N other placement(s) the merged L breaks spacing S um across the seam'."""
    if not hits:
        return ""
    kinds = sorted({k for _, _, k, _ in hits})
    rules = " and ".join(f"{k} {ws[layer][0 if k == 'width' else 1].value} um" for k in kinds)
    names = sorted(set().union(*(nb for _, nb, _, _ in hits)))
    more = f" and {len(names) - 1} other placement(s)" if len(names) > 1 else ""
    return f"; beside {names[0]}{more} the merged {layer} breaks {rules} across the seam"


def _errors(reg: kdb.Region, w: int, s: int, window: kdb.Box | None = None) -> list[tuple[kdb.Region, str]]:
    """Width and spacing violations of merged `reg`: [(region, 'width'|'spacing')].

    Over a `window` wider than WHOLE they are found tile by tile, the same
    result: a long merged shape (a rail with the contacts on it) is otherwise
    measured against every other shape of a wide row, in time that grows with the
    row's width squared.  Each x-tile is checked with a margin; its violations that
    reach into its own span are kept whole.  The checks are local, so those are the
    whole window's, unless one comes near where the tile's margin cut the shapes:
    then the window is checked whole."""
    tile = u(TILE)
    if window is None or window.width() <= u(WHOLE):
        return _errors_whole(reg, w, s)
    guard = 2 * max(w, s) + 2
    margin = 2 * guard
    out = {"width": kdb.Region(), "spacing": kdb.Region()}
    inf = 10**9
    starts = range(window.left, window.right, tile)
    # each shape to the tiles whose span with margins it reaches: one pass, not one clip of all per tile
    by_tile: dict[int, list] = defaultdict(list)
    for pg in reg.each():
        b = pg.bbox()
        lo = max(0, (b.left - margin - window.left) // tile - 1)
        hi = min(len(starts) - 1, (b.right + margin - window.left) // tile + 1)
        for i in range(lo, hi + 1):
            by_tile[i].append(pg)
    for i, x in enumerate(starts):
        if i not in by_tile:
            continue
        first, last = i == 0, i == len(starts) - 1
        x0, x1 = (-inf if first else x - margin), (inf if last else x + tile + margin)
        core = kdb.Region(kdb.Box(-inf if first else x, -inf, inf if last else x + tile, inf))
        cut = kdb.Region()     # where the margin cut shapes: a violation near it may be cut too
        if not first:
            cut.insert(kdb.Box(x0, -inf, x0 + guard, inf))
        if not last:
            cut.insert(kdb.Box(x1 - guard, -inf, x1, inf))
        for e, kind in _errors_whole(kdb.Region(by_tile[i]) & kdb.Region(kdb.Box(x0, -inf, x1, inf)), w, s):
            keep = e.interacting(core)
            if not keep.interacting(cut).is_empty():
                return _errors_whole(reg, w, s)
            out[kind] += keep
    return [(out["width"].merged(), "width"), (out["spacing"].merged(), "spacing")]


def _errors_whole(reg: kdb.Region, w: int, s: int) -> list[tuple[kdb.Region, str]]:
    m = reg.merged()
    return [(m.width_check(w).polygons(1).merged(), "width"), (m.space_check(s).polygons(1).merged(), "spacing")]


def _new_errors(ra: kdb.Region, rb: kdb.Region, window: kdb.Box, w: int, s: int) -> list[tuple[kdb.Region, str]]:
    """Violations of ra + rb inside `window` that neither ra nor rb has alone.  A
    violation touching one of the same kind that a side has alone only continues
    it across the seam (a narrow bar of one cell, measured to a neighbour's edge):
    that is the cell's own fault, not the pair's."""
    alone = {"width": kdb.Region(), "spacing": kdb.Region()}
    for reg in (ra, rb):
        for e, kind in _errors(reg, w, s, window):
            alone[kind] += e
    inner = kdb.Region(window.enlarged(-1, -1))
    out = []
    for e, kind in _errors(ra + rb, w, s, window):
        for p in ((e - alone[kind]) & inner).merged().each():
            piece = kdb.Region(p)
            if piece.interacting(alone[kind]).is_empty():
                out.append((piece, kind))
    return out


def _flipped_rows(ctx: Context, n: str, c: Cell, ws: dict[str, tuple[Rule, Rule]]) -> list[Finding]:
    """The cell with its row-flipped copy above (sharing the top rail) and below
    (sharing the bottom rail); markers folded back into the cell's own frame."""
    out = []
    W, Hc = c.boundary.width(), c.boundary.height()   # a double-height cell flips at its own top
    half = u(WINDOW)
    own = kdb.Region(c.boundary)
    for label, flip, y in (("above", kdb.Trans(kdb.Trans.M0, 0, 2 * Hc), Hc), ("below", kdb.Trans(kdb.Trans.M0, 0, 0), 0)):
        window = kdb.Box(-half, y - half, W + half, y + half)
        wreg = kdb.Region(window)
        for layer, (wr, sr) in ws.items():
            ra = c.region(layer) & wreg
            # clipped first, then flipped: never a flipped copy of a whole layer
            rb = (c.region(layer) & kdb.Region(window.transformed(flip.inverted()))).transformed(flip)
            if ra.is_empty() and rb.is_empty():
                continue
            for v, kind in _new_errors(ra, rb, window, u(wr.value), u(sr.value)):
                marker = ((v & own) + (v - own).transformed(flip.inverted())).merged()
                rule = wr if kind == "width" else sr
                out.append(at(n, ID, layer, marker if not marker.is_empty() else v, rule,
                              f"with its row-flipped copy {label} (sharing the {'top' if y else 'bottom'} rail) "
                              f"the merged {layer} breaks {kind} {rule.value} um"))
    return out


def _side_by_side(ctx: Context, ok: dict[str, Cell], ws: dict[str, tuple[Rule, Rule]],
                  depth: dict[str, int]) -> dict[str, dict[tuple[str, str], _SeamFault]]:
    """Every cell's right edge (as placed, mirrored or not) against every cell's left
    edge; returns each at-fault cell's seam faults per (own side, layer).

    A new width/space violation across a seam involves only shapes within
    max(width, space) of the seam and of each other, so each seam side is cut
    per layer into y-bands (BAND high, with a margin of max(width, space) + 0.05 um
    above and below, and max(width, space) + the layer's largest overhang past a
    cell edge deep) and each band's content is keyed after moving it to y = 0.
    Identical contents are checked once against each other; a band empty on one
    side cannot break a rule across the seam.  Violations count in the band whose
    core holds their centre.  Each violation is then blamed on the side whose
    content breaks the template near the seam (`_blame`), once per content.
    Exact, and cells x cells x 4 placements become (distinct right x distinct left
    band contents), a few per band.
    """
    bh = u(BAND)
    half = u(WINDOW)
    top = max(c.boundary.height() for c in ok.values())
    ks = range(-(half // bh) - 1, (top + half) // bh + 1)
    placed = {}
    for n, c in ok.items():
        placed[(n, False)] = kdb.Trans(0, 0)
        placed[(n, True)] = kdb.Trans(kdb.Trans.M90, c.boundary.width(), 0)
    # how far a layer's shapes reach past a cell's x-edges (the kit's nwell: 0.19 um)
    over = {l: 0 for l in ws}
    for c in ok.values():
        for l in ws:
            bb = c.region(l).bbox()
            if not bb.empty():
                over[l] = max(over[l], c.boundary.left - bb.left, bb.right - c.boundary.right)
    # the template's crossings at each cell's edges (its rows; a tap cell's implant split)
    profiles = {n: edges.cell_profile(ctx, c) for n, c in ok.items()}
    # side contents: (layer, side, k) -> key -> (region, [(cell, mirrored)])
    side: dict[tuple[str, str, int], dict[str, tuple[kdb.Region, list]]] = {}
    for n, c in ok.items():
        W = c.boundary.width()
        with ctx.timed(n):
            for m in (False, True):
                for sd, tr in (("R", kdb.Trans(-W, 0) * placed[(n, m)]), ("L", placed[(n, m)])):
                    for l in ws:
                        reg = c.region(l)
                        if reg.is_empty():
                            continue
                        d, mg = depth[l] + over[l] + 1, depth[l] + u(0.05)
                        x0, x1 = (-d, 0) if sd == "R" else (0, d)
                        # the edge strip, clipped in the cell's own frame, then placed
                        box = kdb.Box(x0, -half, x1, top + half)
                        strip = (reg & kdb.Region(box.transformed(tr.inverted()))).transformed(tr)
                        if strip.is_empty():
                            continue
                        for k, shapes in _bands(strip, ks, bh, mg):
                            y0 = k * bh
                            piece = (kdb.Region(shapes) & kdb.Region(kdb.Box(x0, y0 - mg, x1, y0 + bh + mg)))
                            if piece.is_empty():
                                continue
                            piece = piece.moved(0, -y0).merged()
                            key = ";".join(sorted(str(p) for p in piece.each()))
                            side.setdefault((l, sd, k), {}).setdefault(key, (piece, []))[1].append((n, m))
    found: dict[str, dict[tuple[str, str], _SeamFault]] = defaultdict(dict)
    blame_cache: dict[tuple, kdb.Region] = {}
    # a pair of band contents breaks the same rules in every band it meets (contents are
    # moved to y = 0): a tall cell's repeating rows are checked once
    pair_cache: dict[tuple, list] = {}
    tag = lambda nm: f"{nm[0]}{' (mirrored)' if nm[1] else ''}"  # noqa: E731
    for (l, sd, k), rights in side.items():
        if sd != "R" or (l, "L", k) not in side:
            continue
        lefts = side[(l, "L", k)]
        wr, sr = ws[l]
        w, s = u(wr.value), u(sr.value)
        mg = depth[l] + u(0.05)
        window = kdb.Box(-depth[l] - over[l] - 1, -mg, depth[l] + over[l] + 1, bh + mg)
        for rk, (rreg, ras) in rights.items():
            rb = rreg.bbox()
            for lk, (lreg, lbs) in lefts.items():
                lb = lreg.bbox()
                if lb.left - rb.right >= s or lb.bottom - rb.top >= s or rb.bottom - lb.top >= s:
                    continue   # apart by the spacing or more: neither merge nor a space error
                if (l, rk, lk) not in pair_cache:
                    pair_cache[(l, rk, lk)] = [(v, kind) for v, kind in _new_errors(rreg, lreg, window, w, s)
                                               if 0 <= v.bbox().center().y < bh]
                errs = pair_cache[(l, rk, lk)]
                for v, kind in errs:
                    grown = v.sized(1)
                    blamed = []   # (side, placements, offending region, the other side's placements)
                    for sdx, content, key, placements, others in (("R", rreg, rk, ras, lbs), ("L", lreg, lk, lbs, ras)):
                        by_profile: dict[tuple, list] = defaultdict(list)
                        for nm in placements:
                            by_profile[tuple(profiles[nm[0]].get(l, ()))].append(nm)
                        for prof, group in by_profile.items():
                            ck = (l, sdx, k, key, prof)
                            if ck not in blame_cache:
                                blame_cache[ck] = _blame(content, list(prof), sdx, k * bh, s, -mg, bh + mg)
                            f = (blame_cache[ck] & grown.sized(s)).interacting(grown)
                            if not f.is_empty():
                                blamed.append((sdx, group, f, others))
                    if not blamed:   # neither side breaks the template near the seam: file it under both
                        blamed = [("R", ras, v, lbs), ("L", lbs, v, ras)]
                    rule = wr if kind == "width" else sr
                    for sdx, group, f, others in blamed:
                        neighbours = frozenset(tag(o) for o in others)
                        for n, m in group:
                            W = ok[n].boundary.width()
                            tr = (kdb.Trans(-W, 0) * placed[(n, m)]) if sdx == "R" else placed[(n, m)]
                            mine = f.moved(0, k * bh).transformed(tr.inverted())
                            own = "right" if (sdx == "R") != m else "left"
                            sf = found[n].setdefault((own, l), _SeamFault())
                            sf.region += mine
                            sf.hits.append((mine, neighbours, kind, rule))
    return found


def _bands(strip: kdb.Region, ks: range, bh: int, mg: int):
    """(k, the strip's shapes reaching band k: y k*bh - mg .. (k+1)*bh + mg), for
    every band k in `ks` some shape reaches; each shape is looked at once."""
    by_k: dict[int, list] = defaultdict(list)
    for pg in strip.each():
        b = pg.bbox()
        # a band or so more each way: the clip to the band decides (a shape it only touches adds nothing)
        lo = max(ks.start, (b.bottom - mg) // bh - 1)
        hi = min(ks.stop - 1, (b.top + mg) // bh + 1)
        for k in range(lo, hi + 1):
            by_k[k].append(pg)
    return sorted(by_k.items())


def _blame(reg: kdb.Region, prof: list[edges.Band], sd: str, y0: int, s: int,
           lo: int, hi: int) -> kdb.Region:
    """Where band content `reg` (band y lo..hi, moved down by y0; seam at x = 0, the
    cell left of it for sd 'R') breaks the template near the seam: shapes nearer
    than half the spacing `s` that are not template crossings, and template
    crossings missing there."""
    hs = s // 2
    bands = kdb.Region([kdb.Box(-10**6, b.y0 - y0, 10**6, b.y1 - y0) for b in prof])
    near = (kdb.Box(-hs + 1, lo, 10**6, hi) if sd == "R" else kdb.Box(-10**6, lo, hs - 1, hi))
    inside = kdb.Box(-hs, lo, 0, hi) if sd == "R" else kdb.Box(0, lo, hs, hi)
    return (((reg & kdb.Region(near)) - bands) + ((bands & kdb.Region(inside)) - reg)).merged()
