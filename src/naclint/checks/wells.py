"""Well and implant edges inside a cell: nwell/nsdm/psdm exactly in the template's
y bands from edge to edge (one finding per place a layer departs from its band:
a notch, gap, island or an edge at another y), and the kit's
enclosures (nwell over p-diffusion, implant over diffusion/tap) met in the
abutted context (the same cell beside itself and row-flipped above/below).

A departure that reaches a cell's x-edge changes how the layer crosses that
edge: the abutment check reports those (one finding per layer and cell, with the
seam faults they cause), so they are not reported here again."""
from __future__ import annotations

import klayout.db as kdb

from ..model import DBU, Cell, Finding
from .. import edges as _edges
from .base import Context, at, layout_cells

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
    c = _edges.footprint(ctx, c)
    b = c.boundary
    prof = _edges.cell_profile(ctx, c)
    span = kdb.Region(kdb.Box(b.left, -10**8, b.right, 10**8))          # the cell's x-range, any y
    sides = kdb.Region([kdb.Box(b.left, -10**8, b.left + 1, 10**8), kdb.Box(b.right - 1, -10**8, b.right, 10**8)])
    for layer in LAYERS:
        exp = prof.get(layer, [])
        if not exp:
            continue
        ideal = kdb.Region([kdb.Box(b.left, t.y0, b.right, t.y1) for t in exp])
        reg = c.region(layer).merged() & span
        # one finding per place the layer departs from its template band inside the cell;
        # a departure that reaches an x-edge changes the edge crossing: the abutment check's
        for kind, dev in (("missing", ideal - reg), ("extra", reg - ideal)):
            for pg in dev.merged().each():
                piece = kdb.Region(pg)
                if not piece.interacting(sides).is_empty():
                    continue
                bb = pg.bbox()
                y = bb.center().y
                rule = min(exp, key=lambda t: min(abs(t.y0 - y), abs(t.y1 - y))).rule_at(y)
                band = ", ".join(f"{t.y0 * DBU:.3f}-{t.y1 * DBU:.3f}" for t in exp)
                where = (f"x {bb.left * DBU:.3f}-{bb.right * DBU:.3f}, y {bb.bottom * DBU:.3f}-{bb.top * DBU:.3f} um")
                msg = (f"{layer} missing inside the cell at {where} (the template's band y {band} um runs edge to edge)"
                       if kind == "missing" else
                       f"{layer} outside the template's band y {band} um inside the cell at {where}")
                out.append(at(c.name, ID, layer, pg, rule, msg))
    # kit enclosures in the abutted context
    W, H = b.width(), b.height()
    enc_nw = ctx.rules.magic_rule("nwell_enc_pdiff")
    enc_imp = ctx.rules.magic_rule("implant_enc_diff")
    nwell = _context(c.region("nwell"), W, H)
    pdiff = c.region("diff").interacting(c.region("psdm"))
    bad = _not_enclosed(nwell, pdiff, enc_nw.value)
    for p in bad.each():
        out.append(at(c.name, ID, "nwell", p, enc_nw,
                      f"p-diffusion not enclosed by nwell by {enc_nw.value} um"))
    for imp in ("nsdm", "psdm"):
        reg = _context(c.region(imp), W, H)
        act = (c.region("diff") + c.region("tap")).interacting(c.region(imp))
        bad = _not_enclosed(reg, act, enc_imp.value)
        for p in bad.each():
            out.append(at(c.name, ID, imp, p, enc_imp,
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
