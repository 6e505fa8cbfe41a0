"""What every check gets: the library, the rules, cached nets, and finding helpers."""
from __future__ import annotations

import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import connect
from ..errors import CheckFailure, InputError, cause_of
from ..model import DBU, Cell, Finding, Library
from ..rules import Rule, Rules


@dataclass
class Context:
    lib: Library
    rules: Rules
    workdir: Path
    options: dict = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=lambda: defaultdict(float))
    _nets: dict[str, connect.Nets] = field(default_factory=dict)
    # check -> {cell: why the check does not apply to it}: a property of the cell, never a crash
    not_applicable: dict[str, dict[str, str]] = field(default_factory=lambda: defaultdict(dict))
    # check (or "check.part", e.g. "differential.extracted_c") -> cells it ran on to completion
    ran: dict[str, set[str]] = field(default_factory=lambda: defaultdict(set))
    # every check that raised on a cell: the run is incomplete there
    errors: list[CheckFailure] = field(default_factory=list)
    check: str = ""          # the check running now (set by the runner)
    _failed: set[tuple[str, str]] = field(default_factory=set)

    def gds(self) -> dict[str, Cell]:
        return self.lib.views.get("gds", {})

    def nets(self, cell: str) -> connect.Nets:
        if cell not in self._nets:
            self._nets[cell] = connect.extract(self.lib.views["gds"][cell], self.rules.tech,
                                               ties=self.lib.ties.get(cell, ()))
        return self._nets[cell]

    def timed(self, cell: str):
        return _Timer(self, cell)

    def is_tap(self, cell: str) -> bool:
        """The template's tap cell ([taps] cell) or one of its tap cells ([taps] cells)."""
        taps = self.rules.template.raw.get("taps", {})
        return cell == taps.get("cell") or cell in taps.get("cells", ())

    def does_not_apply(self, check: str, cell: str, reason: str) -> None:
        """`check` (or a part of it) has nothing to check on `cell`, for `reason`."""
        self.not_applicable[check][cell] = reason

    def record(self, key: str, cell: str) -> None:
        """`key` (a check or a part of one) ran on `cell` to completion."""
        if (key.split(".")[0], cell) not in self._failed:
            self.ran[key].add(cell)

    def fail(self, check: str, cell: str, err: BaseException) -> None:
        """`check` raised on `cell`: an error, and the cell no longer counts as checked."""
        failure = CheckFailure(check, cell, cause_of(err))
        if failure not in self.errors:
            self.errors.append(failure)
        self._failed.add((check, cell))
        for key in self.ran:
            if key == check or key.startswith(check + "."):
                self.ran[key].discard(cell)


class _Timer:
    """Times one cell's work in the running check; records the cell as checked on a
    normal exit, or the exception as an error of that check on that cell."""

    def __init__(self, ctx: Context, cell: str) -> None:
        self.ctx, self.cell = ctx, cell

    def __enter__(self):
        self.t = time.perf_counter()

    def __exit__(self, kind, err, tb):
        self.ctx.seconds[self.cell] += time.perf_counter() - self.t
        if not self.ctx.check:
            return False     # outside the runner: nobody would report it, so let it raise
        if err is None:
            self.ctx.record(self.ctx.check, self.cell)
            return False
        if isinstance(err, InputError) or not isinstance(err, Exception):
            return False     # bad input stops the run (exit 2); so does Ctrl-C
        # one broken cell must not hide the other cells' findings: an error, and go on
        self.ctx.fail(self.ctx.check, self.cell, err)
        return True


def marker(where) -> tuple:
    """Marker shapes (um, `DPolygon` / `DEdge`) of a Region, Polygon, Box, Edge,
    Edges (dbu) or a list of them; () for None (a cell-level finding)."""
    if where is None:
        return ()
    if isinstance(where, (list, tuple)):
        return tuple(m for w in where for m in marker(w))
    to_um = kdb.CplxTrans(DBU)
    if isinstance(where, kdb.Edge):
        return (to_um * where,)
    if isinstance(where, kdb.Edges):
        return tuple(to_um * e for e in where.merged().each())
    if isinstance(where, kdb.Box):
        return (kdb.DPolygon(to_um * where),)
    if isinstance(where, kdb.Polygon):
        return (to_um * where,)
    if isinstance(where, kdb.Region):
        return tuple(to_um * p for p in where.merged().each())
    raise TypeError(f"no marker for {type(where).__name__}")


def at(cell: str, check: str, layer: str, where, rule: Rule, message: str) -> Finding:
    """A finding whose marker is `where` (see `marker`): the offending shape, edge
    or region in the cell's own coordinates (dbu); None for a cell-level finding."""
    shapes = marker(where)
    x = y = None
    if shapes:
        box = kdb.DBox()
        for m in shapes:
            box += m.bbox()
        x, y = round(box.center().x, 4), round(box.center().y, 4)
    return Finding(cell, check, layer, x, y, rule.name, rule.source, message, shapes)


def layout_cells(ctx: Context, check: str) -> dict[str, Cell]:
    """The cells with a layout (gds view); every other cell is marked not applicable
    to `check`, saying why."""
    gds = ctx.gds()
    why = "not in the gds view" if "gds" in ctx.lib.views else "no layout (gds view) given"
    for name in ctx.lib.cell_names:
        if name not in gds:
            ctx.does_not_apply(check, name, why)
    return gds


def cell_box(cell: Cell) -> kdb.Box | None:
    return cell.boundary


def bias_nets(rules: Rules) -> dict[str, tuple[Rule, Rule]]:
    """{net: (y rule, width rule)} of the template's bias tracks ([bias] <net>_y); none
    when the template has no [bias] table (a library without MCML bias tracks)."""
    raw = rules.template.raw.get("bias", {})
    if not raw:
        return {}
    w = rules.tpl("bias", "width")
    return {k[:-2].upper(): (rules.tpl("bias", k), w) for k in raw if k.endswith("_y")}


def rail_nets(rules: Rules) -> dict[str, Rule]:
    """{net: y rule} of the rails ([rails] <net>_y)."""
    raw = rules.template.raw.get("rails", {})
    return {k[:-2].upper(): rules.tpl("rails", k) for k in raw if k.endswith("_y")}


def pin_shape(c: Cell, pin: str, layer: str) -> kdb.Region:
    """A pin's geometry on `layer`.  In a layout the .pin shape may be only a marker
    under the label (the kit's cells draw 0.17 um squares); the pin is then the
    drawing shapes of that layer it touches."""
    marker = c.pins[pin].shapes.get(layer, kdb.Region())
    if c.view != "gds" or marker.is_empty():
        return marker
    # the layer's shapes at any pin, found once per cell and layer: one pass over a big layer
    near = c.cache.get(("at pins", layer))
    if near is None:
        markers = kdb.Region()
        for p in c.pins.values():
            markers += p.shapes.get(layer, kdb.Region())
        near = c.cache[("at pins", layer)] = c.region(layer).interacting(markers)
    return (marker + near.interacting(marker)).merged()


def u(v: float) -> int:
    return int(round(v / DBU))
