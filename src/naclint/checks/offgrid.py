"""Off-grid: every vertex of every shape (GDS, LEF pins/obstructions, boundary) on the
tech LEF's manufacturing grid; every signal pin on a track of its layer's preferred
direction (tech LEF PITCH/OFFSET), wide enough for a minimum-width wire on it."""
from __future__ import annotations

import klayout.db as kdb

from ..model import DBU, Cell, Finding
from .base import Context, at, pin_shape, u

BRIEF = ("check.offgrid",)
ID = "offgrid"
SIGNAL_SKIP = {"power", "ground"}


def _off_grid(c: Cell, g: int) -> list[tuple[str, kdb.Point, kdb.Polygon]]:
    """(layer, vertex, its polygon) of every vertex off the grid `g` (dbu), of every
    shape, the boundary included.  klayout's grid check finds the off-grid vertices
    of each shape as drawn (not merged); only the shapes at those vertices are then
    looked at one by one."""
    regs = list(c.layers.items()) + list(c.obs.items())
    for p in c.pins.values():
        regs += list(p.shapes.items())
    out = []
    for layer, reg in regs:
        raw = reg.dup()
        raw.merged_semantics = False      # each shape as drawn: merging hides an inner vertex
        marks = raw.grid_check(g, g)
        if marks.is_empty():
            continue
        for pg in raw.interacting(marks.polygons(1)).each():
            for pt in pg.each_point_hull():
                if pt.x % g or pt.y % g:
                    out.append((layer, pt, pg))
    if c.boundary is not None:
        bp = kdb.Polygon(c.boundary)
        out += [("boundary", pt, bp) for pt in (c.boundary.p1, c.boundary.p2) if pt.x % g or pt.y % g]
    return out


def tracks(ctx: Context, layer: str) -> tuple[str, int, int, int] | None:
    """(axis 'x' or 'y', pitch, offset, width) of a routing layer's preferred tracks, dbu."""
    t = ctx.rules.tech.layers.get(layer)
    if t is None or t.type != "ROUTING" or not t.pitch or not t.offset or not t.direction:
        return None
    if t.direction == "VERTICAL":
        return "x", u(t.pitch[0]), u(t.offset[0]), u(t.width or 0)
    return "y", u(t.pitch[1]), u(t.offset[1]), u(t.width or 0)


def signal_pins(ctx: Context, c: Cell) -> list[str]:
    """Signal pins: not power/ground by use, not a rail, not a bias track (template)."""
    from .base import bias_nets, rail_nets
    skip = set(rail_nets(ctx.rules)) | set(bias_nets(ctx.rules)) | {"VPB", "VNB"}
    out = []
    for n, p in c.pins.items():
        if n in skip or (p.use or "") in SIGNAL_SKIP:
            continue
        out.append(n)
    return out


def check_cell(ctx: Context, c: Cell) -> tuple[list[Finding], dict]:
    """(off-grid findings, off-track pins) of one view of a cell; the off-track pins,
    {(pin, layer, axis): (shape, rule, what)}, become findings once over the views."""
    grid = ctx.rules.grid
    g = u(grid.value)
    out: list[Finding] = []
    # one finding per shape with vertices off the grid (a shape moved off grid is one fault)
    off_grid: dict[tuple[str, str], tuple[kdb.Polygon, list[kdb.Point]]] = {}
    for layer, pt, pg in _off_grid(c, g):
        pts = off_grid.setdefault((layer, str(pg)), (pg, []))[1]
        if pt not in pts:
            pts.append(pt)
    for (layer, _), (pg, pts) in off_grid.items():
        edges = [e for e in pg.each_edge() if e.p1 in pts or e.p2 in pts]
        first = min(pts, key=lambda p: (p.x, p.y))
        out.append(at(c.name, ID, layer, edges, grid,
                      f"{len(pts)} vertex(es) of a {layer} shape off the {grid.value} um grid ({c.view}), "
                      f"e.g. ({first.x * DBU:.4f}, {first.y * DBU:.4f}) um"))
    off_track = {}
    for name in signal_pins(ctx, c):
        for layer in c.pins[name].shapes:
            reg = pin_shape(c, name, layer)
            tr = tracks(ctx, layer)
            if tr is None or reg.is_empty():
                continue
            axis, pitch, off, w = tr
            ok = False
            half = max(w // 2 - 1, 0)
            # (dx, dy, mode): with two arguments klayout reads the second as the mode
            core = reg.merged().sized(-half, 0, 2) if axis == "x" else reg.merged().sized(0, -half, 2)
            bb = reg.bbox()
            lo, hi = (bb.left, bb.right) if axis == "x" else (bb.bottom, bb.top)
            k = -(-(lo - off) // pitch)
            while off + k * pitch <= hi and not ok:
                t = off + k * pitch
                probe = (kdb.Box(t - 1, bb.bottom, t + 1, bb.top) if axis == "x"
                         else kdb.Box(bb.left, t - 1, bb.right, t + 1))
                ok = not (core & kdb.Region(probe)).is_empty()
                k += 1
            if not ok:
                off_track[(name, layer, axis)] = (reg, ctx.rules.lef(layer, "pitch"),
                                                  f"{axis}-track of {layer} (pitch {pitch * DBU}, "
                                                  f"offset {off * DBU} um) for a {w * DBU} um wire")
    return out, off_track


def run(ctx: Context) -> list[Finding]:
    out: list[Finding] = []
    # a pin off its track in the layout and in the LEF alike is one fault: one finding
    # naming the views, marked where the layout has it
    off_track: dict[str, dict[tuple, list]] = {}
    for view in ("gds", "lef"):
        for c in ctx.lib.views.get(view, {}).values():
            found, pins = [], {}      # a cell the check fails on is an error (ctx.timed), not findings
            with ctx.timed(c.name):
                found, pins = check_cell(ctx, c)
            out += found
            for key, fault in pins.items():
                off_track.setdefault(c.name, {}).setdefault(key, []).append((view, fault))
    for cell, pins in off_track.items():
        for (name, layer, _), faults in pins.items():
            reg, rule, what = faults[0][1]
            views = " and ".join(v for v, _ in faults)
            out.append(at(cell, ID, layer, reg, rule, f"pin {name} ({views}) holds no {what}"))
    shaped = set(ctx.lib.views.get("gds", {})) | set(ctx.lib.views.get("lef", {}))
    for name in sorted(set(ctx.lib.cell_names) - shaped):
        ctx.does_not_apply(ID, name, "no shapes to check: in neither the gds nor the lef view")
    return out
