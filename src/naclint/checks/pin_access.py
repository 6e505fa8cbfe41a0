"""Pin access: on-grid access points of every signal pin of the layout view.

A point is on-grid when it sits on a track of the pin layer and of the layer
above (tech LEF PITCH/OFFSET; x from the vertical layer, y from the horizontal
one).  It is usable when the cut between the two layers (tech LEF cut WIDTH)
centred there lies inside the pin's shape by the cut's ENCLOSURE BELOW, keeps
the cut SPACING from cuts of other nets, and its landing pad on the upper layer
(cut grown by ENCLOSURE ABOVE, the longer value along the upper layer's
direction) keeps the upper layer's SPACING from shapes of other nets.  Pins with
fewer usable points than the project's stated minimum are reported.
"""
from __future__ import annotations

import klayout.db as kdb

from ..model import Cell, Finding
from .base import Context, at, layout_cells, pin_shape, u
from .offgrid import signal_pins

BRIEF = ("check.pin_access",)
ID = "pin_access"


def _tracks(lo: int, hi: int, pitch: int, off: int) -> list[int]:
    k = -(-(lo - off) // pitch)
    out = []
    while off + k * pitch <= hi:
        out.append(off + k * pitch)
        k += 1
    return out


def access_stack(tech, layer: str) -> tuple[str, str] | None:
    """(upper layer, cut) through which a pin on routing `layer` is reached: the next
    routing layer up, crossing `layer`'s direction, both with tracks (PITCH, OFFSET);
    None when there is none (no access point is then on-grid)."""
    routing = tech.routing()
    if layer not in routing or routing.index(layer) + 1 >= len(routing):
        return None
    upper = routing[routing.index(layer) + 1]
    cut = tech.cut_between(layer, upper)
    L, U = tech.layers[layer], tech.layers[upper]
    if cut is None or not (L.pitch and U.pitch and L.offset and U.offset and L.direction and U.direction):
        return None
    return None if L.direction == U.direction else (upper, cut)


def access_points(ctx: Context, c: Cell, pin: str, layer: str,
                  blockers: kdb.Region | None = None) -> tuple[list[kdb.Point], list[kdb.Point]]:
    """(usable, rejected) on-grid points of `pin` on `layer` (dbu).  The other nets'
    cuts and upper-layer shapes that reject a point are added to `blockers`."""
    tech = ctx.rules.tech
    stack = access_stack(tech, layer)
    if stack is None:
        return [], []
    upper, cut = stack
    L, U, C = tech.layer(layer), tech.layer(upper), tech.layer(cut)
    vert, horiz = (L, U) if L.direction == "VERTICAL" else (U, L)
    xp, xo = u(vert.pitch[0]), u(vert.offset[0])
    yp, yo = u(horiz.pitch[1]), u(horiz.offset[1])
    cw = u(ctx.rules.lef(cut, "width").value)
    cs = u(ctx.rules.lef(cut, "spacing").value)
    enc_b = ctx.rules.lef(cut, "enclosure_below").value if C.enclosure_below else (0.0, 0.0)
    enc_a = ctx.rules.lef(cut, "enclosure_above").value
    us = u(ctx.rules.lef(upper, "spacing").value)
    along_x = U.direction == "HORIZONTAL"
    ea_long, ea_short = u(max(enc_a)), u(min(enc_a))
    eb = u(min(enc_b))
    good, bad = [], []
    pin_reg = pin_shape(c, pin, layer)
    bb = pin_reg.bbox()
    if bb.empty():
        return [], []
    # every box a point of this pin is judged by lies within `reach` of the pin: only
    # the shapes there are looked at (a big cell's layers are never walked per pin)
    reach = cw + eb + cs + ea_long + us
    win = kdb.Region(bb.enlarged(reach, reach))
    near_upper, near_cuts = _near_pins(c, layer, upper, cut, reach)
    nets = ctx.nets(c.name)
    net_lo, net_hi = nets.region(pin, layer), nets.region(pin, upper)
    shape = ((pin_reg + net_lo) & win).merged()     # a box inside win lies in shape iff in this
    other_upper = near_upper.interacting(win) - net_hi
    local_cuts = near_cuts.interacting(win)         # as drawn (merged semantics off)
    cuts_other = kdb.Region()
    if not local_cuts.is_empty():
        around = kdb.Region(local_cuts.bbox())
        net_lo_c, net_hi_c = net_lo & around, net_hi & around
        for pg in local_cuts.each():
            rr = kdb.Region(pg)
            if (rr & net_lo_c).is_empty() and (rr & net_hi_c).is_empty():
                cuts_other.insert(pg)
    h = cw // 2
    for x in _tracks(bb.left, bb.right, xp, xo):
        for y in _tracks(bb.bottom, bb.top, yp, yo):
            cutbox = kdb.Box(x - h, y - h, x + cw - h, y + cw - h)
            ok = (kdb.Region(cutbox.enlarged(eb, eb)) - shape).is_empty()
            if ok and not cuts_other.is_empty():
                hit = cuts_other.interacting(kdb.Region(cutbox.enlarged(cs - 1, cs - 1)))
                ok = hit.is_empty()
                if blockers is not None:
                    blockers += hit
            if ok:
                pad = cutbox.enlarged(ea_long, ea_short) if along_x else cutbox.enlarged(ea_short, ea_long)
                hit = other_upper.interacting(kdb.Region(pad.enlarged(us - 1, us - 1)))
                ok = hit.is_empty()
                if blockers is not None:
                    blockers += hit
            (good if ok else bad).append(kdb.Point(x, y))
    return good, bad


def _near_pins(c: Cell, layer: str, upper: str, cut: str, reach: int) -> tuple[kdb.Region, kdb.Region]:
    """(the `upper` layer's merged shapes, the `cut` layer's shapes as drawn) within
    `reach` of any pin on `layer`: one pass over each layer per cell, kept."""
    key = ("pin access", layer, reach)
    if key not in c.cache:
        wins = kdb.Region()
        for name, pin in c.pins.items():
            if not pin.shapes.get(layer, kdb.Region()).is_empty():
                bb = pin_shape(c, name, layer).bbox()
                if not bb.empty():
                    wins.insert(bb.enlarged(reach, reach))
        cuts = c.region(cut).dup()
        cuts.merged_semantics = False
        cuts = cuts.interacting(wins)
        cuts.merged_semantics = False
        c.cache[key] = (c.region(upper).interacting(wins), cuts)
    return c.cache[key]


def check_cell(ctx: Context, c: Cell, minimum) -> list[Finding]:
    out: list[Finding] = []
    for pin in signal_pins(ctx, c):
        for layer, reg in c.pins[pin].shapes.items():
            if reg.is_empty() or layer not in ctx.rules.tech.routing():
                continue
            blockers = kdb.Region()
            good, bad = access_points(ctx, c, pin, layer, blockers)
            if len(good) < minimum.value:   # marked: the pin, and the other nets' shapes in the way
                out.append(at(c.name, ID, layer, [pin_shape(c, pin, layer), blockers], minimum,
                              f"pin {pin} has {len(good)} on-grid access point(s) "
                              f"({len(bad)} on-grid point(s) rejected), needs {int(minimum.value)}"))
    return out


def run(ctx: Context) -> list[Finding]:
    cells = layout_cells(ctx, ID)
    if not cells:
        return []
    minimum = ctx.rules.tpl("naclint", "min_pin_access")
    out: list[Finding] = []
    for c in cells.values():
        with ctx.timed(c.name):
            out += check_cell(ctx, c, minimum)
    return out
