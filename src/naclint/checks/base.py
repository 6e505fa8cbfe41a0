"""What every check gets: the library, the rules, cached nets, and finding helpers."""
from __future__ import annotations

import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import connect
from ..errors import InputError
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
    # check -> {cell: reason} for cells a check did not run on (not findings)
    skipped: dict[str, dict[str, str]] = field(default_factory=lambda: defaultdict(dict))
    check: str = ""          # the check running now (set by the runner)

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

    def skip(self, check: str, cell: str, reason: str) -> None:
        self.skipped[check][cell] = reason


class _Timer:
    def __init__(self, ctx: Context, cell: str) -> None:
        self.ctx, self.cell = ctx, cell

    def __enter__(self):
        self.t = time.perf_counter()

    def __exit__(self, kind, err, tb):
        self.ctx.seconds[self.cell] += time.perf_counter() - self.t
        if err is not None and not isinstance(err, InputError) and self.ctx.check:
            # one cell naclint cannot check must not stop the library: list it with the reason
            msg = str(err).splitlines()[0] if str(err) else ""
            self.ctx.skip(self.ctx.check, self.cell, f"naclint could not check it: {kind.__name__}: {msg[:160]}")
            return True
        return False


def at(cell: str, check: str, layer: str, where: kdb.Box | kdb.Point | tuple[float, float] | None,
       rule: Rule, message: str) -> Finding:
    """A finding located at a box centre / point (dbu) or an (x, y) um pair."""
    if where is None:
        x = y = 0.0
    elif isinstance(where, tuple):
        x, y = where
    elif isinstance(where, kdb.Point):
        x, y = where.x * DBU, where.y * DBU
    else:
        c = where.center()
        x, y = c.x * DBU, c.y * DBU
    return Finding(cell, check, layer, round(x, 4), round(y, 4), rule.name, rule.source, message)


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
    return (marker + c.region(layer).interacting(marker)).merged()


def u(v: float) -> int:
    return int(round(v / DBU))
