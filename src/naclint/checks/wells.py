"""Well and implant edges: nwell/nsdm/psdm edges only at the template's y positions
and at the cell's x-edges (no edge pulled inside the cell), and the kit's
enclosures (nwell over p-diffusion, implant over diffusion/tap) met in the
abutted context (the same cell beside itself and row-flipped above/below)."""
from __future__ import annotations

import klayout.db as kdb

from ..model import DBU, Cell, Finding
from .abutment import _footprint, _rows_profile, expected_profiles
from .base import Context, at, layout_cells, u

BRIEF = ("check.wells",)
ID = "wells"
LAYERS = ("nwell", "nsdm", "psdm")


def _context(reg: kdb.Region, W: int, H: int) -> kdb.Region:
    """`reg` with its abutted neighbours: beside (x +-W) and row-flipped above/below."""
    row = reg + reg.moved(-W, 0) + reg.moved(W, 0)
    return (row + row.transformed(kdb.Trans(kdb.Trans.M0, 0, 2 * H))
            + row.transformed(kdb.Trans(kdb.Trans.M0, 0, 0))).merged()


def _not_enclosed(outer: kdb.Region, inner: kdb.Region, d: float) -> kdb.Region:
    """Where `inner` is not enclosed by `outer` by `d` um: inner outside outer, plus
    the enclosure check's markers.  Euclidean, as both DRC decks measure it (growing
    `inner` by a square would ask for d * sqrt(2) at convex corners)."""
    ep = outer.merged().enclosing_check(inner.merged(), int(round(d / DBU)))
    return ((inner - outer) + ep.polygons(1)).merged()


def check_cell(ctx: Context, c: Cell) -> list[Finding]:
    out: list[Finding] = []
    if c.boundary is None:
        return out      # `run` says why it does not apply
    c = _footprint(ctx, c)
    b = c.boundary
    H = u(ctx.rules.tpl("site", "height").value)
    prof = _rows_profile(expected_profiles(ctx, c.name), max(1, b.height() // H), H)
    for layer in LAYERS:
        exp = prof.get(layer, [])
        ys = {a for a, _, _ in exp} | {z for _, z, _ in exp}
        rule = exp[0][2] if exp else ctx.rules.tpl("wells", "nwell_y0")
        for pg in c.region(layer).merged().each():
            for e in pg.each_edge():
                if e.dy() == 0:   # horizontal edge: must sit at a template y
                    if e.p1.y not in ys:
                        rr = min(exp, key=lambda t: min(abs(t[0] - e.p1.y), abs(t[1] - e.p1.y)))[2] if exp else rule
                        out.append(at(c.name, ID, layer, kdb.Point((e.p1.x + e.p2.x) // 2, e.p1.y), rr,
                                      f"{layer} edge at y={e.p1.y * DBU:.3f} um; template edges at "
                                      f"{', '.join(f'{y * DBU:.3f}' for y in sorted(ys))} um"))
                elif e.dx() == 0:  # vertical edge: only on or beyond the cell's x-edges
                    if b.left < e.p1.x < b.right:   # an overhang past the edge merges with the neighbour
                        out.append(at(c.name, ID, layer, kdb.Point(e.p1.x, (e.p1.y + e.p2.y) // 2), rule,
                                      f"{layer} edge pulled inside the cell at x={e.p1.x * DBU:.3f} um "
                                      f"(the layer must run from edge to edge)"))
                else:
                    out.append(at(c.name, ID, layer, e.bbox(), rule, f"{layer} has a diagonal edge"))
    # kit enclosures in the abutted context
    W, H = b.width(), b.height()
    enc_nw = ctx.rules.magic_rule("nwell_enc_pdiff")
    enc_imp = ctx.rules.magic_rule("implant_enc_diff")
    nwell = _context(c.region("nwell"), W, H)
    pdiff = c.region("diff").interacting(c.region("psdm"))
    bad = _not_enclosed(nwell, pdiff, enc_nw.value)
    for p in bad.each():
        out.append(at(c.name, ID, "nwell", p.bbox(), enc_nw,
                      f"p-diffusion not enclosed by nwell by {enc_nw.value} um"))
    for imp in ("nsdm", "psdm"):
        reg = _context(c.region(imp), W, H)
        act = (c.region("diff") + c.region("tap")).interacting(c.region(imp))
        bad = _not_enclosed(reg, act, enc_imp.value)
        for p in bad.each():
            out.append(at(c.name, ID, imp, p.bbox(), enc_imp,
                          f"diffusion/tap not enclosed by {imp} by {enc_imp.value} um"))
    return out


def run(ctx: Context) -> list[Finding]:
    out: list[Finding] = []
    for c in layout_cells(ctx, ID).values():
        if c.boundary is None:
            ctx.does_not_apply(ID, c.name, "no cell boundary in the layout: edges and abutted context unknown")
            continue
        with ctx.timed(c.name):
            out += check_cell(ctx, c)
    return out
