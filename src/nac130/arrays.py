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


def abutment_array(layout: kdb.Layout, names: list[str], tpl=None, top_name: str = "nac130__array") -> str:
    """Two rows of `names` sharing VPWR; row 2 mirrored and reversed."""
    tpl = tpl or _template.default()
    tap = tpl["taps"]["cell"]
    pitch = _u(tpl.num("taps", "max_pitch"))
    h = _u(tpl.height)
    top = layout.create_cell(top_name)
    for row, order in enumerate((names, list(reversed(names)))):
        # mirror about y=H so both rows share the VPWR rail at y=H
        trans = (lambda x: kdb.Trans(x, 0)) if row == 0 else (lambda x: kdb.Trans(kdb.Trans.M0, x, 2 * h))
        x = 0
        since_tap = None
        seq = [tap]
        for n in order:
            seq.append(n)
        seq.append(tap)
        out = []
        for n in seq:
            w = _width(layout, n)
            if n == tap:
                since_tap = 0
            elif since_tap is not None and since_tap + w > pitch:
                out.append(tap)
                since_tap = 0
            out.append(n)
            if n != tap:
                since_tap += w
        for n in out:
            top.insert(kdb.CellInstArray(layout.cell(n).cell_index(), trans(x)))
            x += _width(layout, n)
    return top.name
