"""Sign-off placements: a cell between two tap cells, and an abutment array.

The array is two rows of every row cell, the second mirrored about the shared
VPWR rail and in reverse order, with tap cells no further apart than the
template's tap pitch.
"""
from __future__ import annotations

import klayout.db as kdb

from . import template as _template
from .canvas import DBU


def _u(x: float) -> int:
    return int(round(x / DBU))


def _width(layout: kdb.Layout, name: str) -> int:
    return layout.cell(name).bbox_per_layer(layout.layer(235, 4)).width()


def between_taps(layout: kdb.Layout, name: str, tpl=None) -> str:
    """Top cell `<name>__taps`: tap | cell | tap. Returns its name."""
    tpl = tpl or _template.default()
    tap = tpl["taps"]["cell"]
    top = layout.create_cell(f"{name}__taps")
    x = 0
    for n in (tap, name, tap):
        top.insert(kdb.CellInstArray(layout.cell(n).cell_index(), kdb.Trans(x, 0)))
        x += _width(layout, n)
    return top.name


def abutment_array(layout: kdb.Layout, names: list[str], tpl=None, top_name: str = "nac130__array",
                   fill: str = "nac130_fill_1") -> str:
    """Three rows of `names`: normal, mirrored (sharing VPWR), normal (sharing
    VGND), in forward, reversed and rotated order, so many different pairs
    abut.  Tap cells stand in aligned columns no more than the template's tap
    pitch apart (as a tap-insertion step places them); fill pads up to each."""
    tpl = tpl or _template.default()
    tap = tpl["taps"]["cell"]
    pitch = _u(tpl.num("taps", "max_pitch"))
    h = _u(tpl.height)
    tap_w, fill_w = _width(layout, tap), _width(layout, fill)
    top = layout.create_cell(top_name)
    half = len(names) // 2
    orders = (names, list(reversed(names)), names[half:] + names[:half])
    for row, order in enumerate(orders):
        if row % 2:   # mirrored about the shared edge
            trans = lambda x, r=row: kdb.Trans(kdb.Trans.M0, x, (r + 1) * h)
        else:
            trans = lambda x, r=row: kdb.Trans(x, r * h)
        seq = []
        x, next_tap = 0, 0
        for n in order + [None]:
            w = _width(layout, n) if n else 0
            # a tap column is due before this cell would pass it
            if x + w > next_tap or n is None:
                while x + fill_w <= next_tap:
                    seq.append((fill, x))
                    x += fill_w
                seq.append((tap, x))
                x += tap_w
                next_tap = x - tap_w + pitch
            if n:
                seq.append((n, x))
                x += w
        for n, xx in seq:
            top.insert(kdb.CellInstArray(layout.cell(n).cell_index(), trans(xx)))
    return top.name
