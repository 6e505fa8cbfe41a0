"""What every check gets: the library, the rules, cached nets, and finding helpers."""
from __future__ import annotations

import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import connect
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
        return cell == self.rules.tpl_str("taps", "cell")


class _Timer:
    def __init__(self, ctx: Context, cell: str) -> None:
        self.ctx, self.cell = ctx, cell

    def __enter__(self):
        self.t = time.perf_counter()

    def __exit__(self, *a):
        self.ctx.seconds[self.cell] += time.perf_counter() - self.t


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
    """{net: (y rule, width rule)} of the template's bias tracks ([bias] <net>_y)."""
    raw = rules.template.raw.get("bias", {})
    w = rules.tpl("bias", "width")
    return {k[:-2].upper(): (rules.tpl("bias", k), w) for k in raw if k.endswith("_y")}


def rail_nets(rules: Rules) -> dict[str, Rule]:
    """{net: y rule} of the rails ([rails] <net>_y)."""
    raw = rules.template.raw.get("rails", {})
    return {k[:-2].upper(): rules.tpl("rails", k) for k in raw if k.endswith("_y")}


def u(v: float) -> int:
    return int(round(v / DBU))
