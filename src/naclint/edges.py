"""A cell's x-edges against the template: which layers cross each edge where.

The template puts rails (met1, li1), bias tracks and the well and implant
layers across both x-edges of every cell at fixed y intervals (the edge
profile), so that any two cells abut.  This module gives that profile, stacked
for multi-row cells, and each cell's deviations from it as regions in the
cell's own coordinates: where a template crossing is missing at an edge (the
layer stops short of it) and where a layer crosses the edge outside the
template's intervals.  The abutment check reports these; the wells check leaves
edges that meet a cell's x-edge to it and reports only the ones inside.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as kdb

from .model import DBU, Cell
from .rules import Rule


class Band(NamedTuple):
    """A y interval (dbu) where a layer crosses the cell edges, with the template
    rules of its bottom and top edge."""

    y0: int
    y1: int
    lo: Rule
    hi: Rule

    def rule_at(self, y: int) -> Rule:
        """The rule of the band edge nearer to y."""
        return self.lo if abs(y - self.y0) <= abs(y - self.y1) else self.hi


Profile = dict[str, list[Band]]   # layer -> bands, bottom up


def expected_profiles(ctx, cell: str) -> Profile:
    """Per layer, the y intervals (dbu) the template puts on a cell edge, with their rule."""
    from .checks.base import bias_nets, rail_nets, u
    r = ctx.rules
    H = r.tpl("site", "height")
    prof: Profile = {}

    def add(layer: str, y0: float, y1: float, lo: Rule, hi: Rule | None = None) -> None:
        if y1 > y0:   # rails centred on the edges extend past them, as drawn
            prof.setdefault(layer, []).append(Band(u(y0), u(y1), lo, hi or lo))

    for net, yr in rail_nets(r).items():
        w1, wl = r.tpl("rails", "met1_width"), r.tpl("rails", "li1_width")
        add("met1", yr.value - w1.value / 2, yr.value + w1.value / 2, yr)
        add("li1", yr.value - wl.value / 2, yr.value + wl.value / 2, yr)
    for net, (yr, wr) in bias_nets(r).items():
        add(r.tpl_str("bias", "layer"), yr.value - wr.value / 2, yr.value + wr.value / 2, yr)
    wells = r.template.raw.get("wells", {})
    # nwell up to the top edge unless the template says it runs past it ([wells] nwell_y1)
    top = r.tpl("wells", "nwell_y1") if "nwell_y1" in wells else H
    add("nwell", r.tpl("wells", "nwell_y0").value, top.value, r.tpl("wells", "nwell_y0"), top)
    if ctx.is_tap(cell) and "implant_split_y" in r.template.raw.get("taps", {}):
        s = r.tpl("taps", "implant_split_y")
        add("psdm", r.tpl("wells", "nsdm_y0").value, s.value, r.tpl("wells", "nsdm_y0"), s)
        add("nsdm", s.value, H.value, s, H)
    else:
        for imp in ("nsdm", "psdm"):
            lo, hi = r.tpl("wells", f"{imp}_y0"), r.tpl("wells", f"{imp}_y1")
            add(imp, lo.value, hi.value, lo, hi)
    for k in prof:
        prof[k].sort(key=lambda t: t[0])
    return prof


def rows_profile(prof: Profile, rows: int, H: int) -> Profile:
    """The one-row edge profile stacked `rows` high, odd rows flipped (as placed
    rows alternate), touching intervals merged."""
    if rows <= 1:
        return prof
    out = {}
    for layer, bands in prof.items():
        got = []
        for k in range(rows):
            for b in bands:
                got.append(Band(b.y0 + k * H, b.y1 + k * H, b.lo, b.hi) if k % 2 == 0 else
                           Band((k + 1) * H - b.y1, (k + 1) * H - b.y0, b.hi, b.lo))
        got.sort(key=lambda t: t.y0)
        merged = [got[0]]
        for b in got[1:]:
            if b.y0 <= merged[-1].y1:
                last = merged[-1]
                merged[-1] = Band(last.y0, max(b.y1, last.y1), last.lo, b.hi if b.y1 >= last.y1 else last.hi)
            else:
                merged.append(b)
        out[layer] = merged
    return out


def rows_of(ctx, c: Cell) -> int:
    """Rows a framed cell spans (1 when its height is not a whole number of rows)."""
    H = int(round(ctx.rules.tpl("site", "height").value / DBU))
    h = c.boundary.height()
    return h // H if h % H == 0 and h >= H else 1


def cell_profile(ctx, c: Cell) -> Profile:
    """The edge profile of framed cell `c` (its own rows)."""
    H = int(round(ctx.rules.tpl("site", "height").value / DBU))
    return rows_profile(expected_profiles(ctx, c.name), rows_of(ctx, c), H)


def crossings(reg: kdb.Region, x0: int, x1: int) -> list[tuple[int, int]]:
    """The y intervals (dbu) `reg` covers in the column x0..x1 (a 1 dbu column just inside an edge)."""
    probe = kdb.Region(kdb.Box(x0, -10**8, x1, 10**8))
    return sorted((p.bbox().bottom, p.bbox().top) for p in (reg & probe).merged().each())


@dataclass
class EdgeFault:
    """One layer crossing one x-edge of a cell differently from the template.

    `missing`: the template band from the edge inward to where the layer starts
    (the layer stops short, or is absent); `extra`: the layer's shapes within
    `depth` of the edge crossing it outside the template's intervals.  Regions
    in dbu, the cell's own coordinates."""

    side: str                 # "left" / "right"
    layer: str
    got: list[tuple[int, int]]
    want: list[tuple[int, int]]
    rule: Rule
    missing: kdb.Region
    extra: kdb.Region

    @property
    def region(self) -> kdb.Region:
        return (self.missing + self.extra).merged()

    def describe(self, width: int) -> str:
        """What is wrong at this edge, in words (um)."""
        if not self.got:
            short = [p.bbox().width() for p in self.missing.each() if p.bbox().width() < width]
            return (f"stops {max(short) * DBU:.3f} um short of the {self.side} edge" if short
                    else f"does not reach the {self.side} edge")
        return f"crosses the {self.side} edge at y {span_text(self.got)} um"


def span_text(ivs: list[tuple[int, int]]) -> str:
    """y intervals (dbu) as 'a-b, c-d' um."""
    return ", ".join(f"{a * DBU:.3f}-{z * DBU:.3f}" for a, z in ivs) or "nothing"


def faults(ctx, c: Cell, depth: dict[str, int], layers=None) -> list[EdgeFault]:
    """Every profile layer (or only `layers`) crossing an x-edge of framed cell `c`
    differently from the template (`depth`: per layer, how far from the edge an
    extra crossing's shapes are marked, dbu)."""
    b = c.boundary
    out = []
    for layer, exp in cell_profile(ctx, c).items():
        if layers is not None and layer not in layers:
            continue
        reg = c.region(layer)     # as drawn: each boolean below merges what it needs, never the whole layer
        want = [(b.y0, b.y1) for b in exp]
        for side, xe in (("left", b.left), ("right", b.right)):
            got = crossings(reg, xe, xe + 1) if side == "left" else crossings(reg, xe - 1, xe)
            if got == want:
                continue
            rule = _rule_of(exp, got)
            edge = kdb.Region(kdb.Box(xe - 1, -10**8, xe + 1, 10**8))
            bands = kdb.Region()
            for a, z in want:
                bands.insert(kdb.Box(b.left, a, b.right, z))
            missing = (bands - reg).merged().interacting(edge)
            d = depth.get(layer, 0)
            strip = kdb.Box(xe, b.bottom - 10**6, xe + d, b.top + 10**6) if side == "left" else \
                kdb.Box(xe - d, b.bottom - 10**6, xe, b.top + 10**6)
            extra = ((reg & kdb.Region(strip)) - bands).merged().interacting(edge)
            out.append(EdgeFault(side, layer, got, want, rule, missing, extra))
    return out


def _rule_of(exp: list[Band], got: list[tuple[int, int]]) -> Rule:
    """The template rule of the first band edge the crossings miss."""
    for b in exp:
        if (b.y0, b.y1) in got:
            continue
        tops = {z for _, z in got}
        return b.hi if b.y0 in {a for a, _ in got} and b.y1 not in tops else b.lo
    return exp[0].lo


def footprint(ctx, c: Cell) -> Cell:
    """The cell as a placer sees it: with a LEF view, its SIZE is the footprint (the
    kit's double-height cells carry a one-row outline in the GDS; the views check
    reports that mismatch)."""
    lef = ctx.lib.views.get("lef", {}).get(c.name)
    if lef is None or lef.size is None or c.boundary is None:
        return c
    box = kdb.Box(c.boundary.left, c.boundary.bottom, c.boundary.left + int(round(lef.size[0] / DBU)),
                  c.boundary.bottom + int(round(lef.size[1] / DBU)))
    return c if box == c.boundary else dataclasses.replace(c, boundary=box)
