"""GDS reader (klayout.db): cells with drawing shapes, pins and labels by kit layer.

Pins: a text label on a ``.pin`` or ``.label`` purpose names the pin; the
pin's shapes are the ``.pin`` purpose shapes of that layer touching the label.
The cell boundary is the prBoundary (``prBoundary.boundary``) box, else the
outline layer the kit's library cells use (``boundary``, 236/0; Magic reads it
as OUTLINE).

A cell's layer Regions read the shapes in place from the (non-editable) layout
the GDS was read into, which the cell keeps: a shape costs what klayout's
layout stores for it (a box: a few tens of bytes), not a polygon copy per shape.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..model import DBU, Cell, Pin
from . import layers as _layers

BOUNDARY = ("prBoundary", "boundary")
OUTLINE = ("boundary", "")
PIN_PURPOSES = ("pin",)
LABEL_PURPOSES = ("pin", "label")
# marker purposes that make a conductor a resistor (the kit's conb_1 ties HI to
# VPWR through a poly.short body; Magic extracts it as res_generic_po)
RESISTOR_PURPOSES = ("short", "res")


def read(path: Path | str, table: _layers.LayerTable | None = None,
         cells: list[str] | None = None, layers=None) -> dict[str, Cell]:
    """Read every top-level-or-not cell of `path` (or only `cells`); with `layers`
    ((kit name, purpose) pairs), only those layers are loaded: a cheap read of,
    say, the boundary layers alone."""
    path = Path(path)
    table = table or _layers.load()
    if not path.is_file():
        raise InputError(path, "GDS file not found")
    layout = kdb.Layout(False)    # not editable: compact shape storage, read-only anyway
    opt = kdb.LoadLayoutOptions()
    if layers is not None:
        lm = kdb.LayerMap()
        wanted = set(layers)
        for i, ((layer, datatype), nm) in enumerate(sorted(table.by_gds.items())):
            if nm in wanted:
                lm.map(kdb.LayerInfo(layer, datatype), i)
        opt.set_layer_map(lm, False)
    try:
        layout.read(str(path), opt)
    except RuntimeError as e:
        msg = str(e).split("\n")[0]
        raise InputError(path, f"cannot read GDS: {msg}") from None
    if layout.cells() == 0:
        raise InputError(path, "GDS holds no cells")
    scale = layout.dbu / DBU
    unknown = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if table.name(info.layer, info.datatype) is None and any(
                not c.shapes(li).is_empty() for c in layout.each_cell()):
            unknown.append(f"{info.layer}/{info.datatype}")
    if unknown:
        raise InputError(path, f"unknown layer(s) {', '.join(unknown)} (not in {table.path})")
    out: dict[str, Cell] = {}
    for ci in layout.each_cell():
        if cells is not None and ci.name not in cells:
            continue
        out[ci.name] = _cell(layout, ci, path, table, scale)
    return out


def _region(layout: kdb.Layout, ci: kdb.Cell, lis: list[int], scale: float) -> kdb.Region:
    """The shapes of `ci` and its subcells on layers `lis`, read in place (dbu DBU)."""
    it = ci.begin_shapes_rec(lis[0]) if len(lis) == 1 else kdb.RecursiveShapeIterator(layout, ci, lis)
    reg = kdb.Region(it)
    return reg.transformed(kdb.ICplxTrans(scale)) if scale != 1.0 else reg


def _cell(layout: kdb.Layout, ci: kdb.Cell, path: Path, table: _layers.LayerTable,
          scale: float) -> Cell:
    c = Cell(ci.name, "gds", path, top=ci.is_top(), layout=layout)
    pinshapes: dict[str, kdb.Region] = {}
    outline = None
    # kit (name, purpose) -> its GDS layers (a kit layer may have several)
    groups: dict[tuple[str, str], list[int]] = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        nm = table.name(info.layer, info.datatype)
        if nm is not None:
            groups.setdefault(nm, []).append(li)
    for (name, purpose), lis in groups.items():
        reg = _region(layout, ci, lis, scale)
        if reg.is_empty():
            continue
        if (name, purpose) == BOUNDARY:
            c.boundary = reg.bbox()
        elif (name, purpose) == OUTLINE:
            outline = reg.bbox()
        elif purpose == "drawing":
            c.layers[name] = reg
        elif purpose in RESISTOR_PURPOSES:
            c.layers[f"{name}.{purpose}"] = reg   # a resistor body: the conductor is cut there
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        nm = table.name(info.layer, info.datatype)
        if nm is None or nm in (BOUNDARY, OUTLINE):
            continue
        name, purpose = nm
        if purpose in PIN_PURPOSES:
            # zero-area pin boxes (point pins) survive as tiny boxes for lookup
            pr = kdb.Region()
            it = ci.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_box() or sh.is_polygon() or sh.is_path():
                    b = sh.polygon.transformed(it.trans())
                    if scale != 1.0:
                        b = b.transformed(kdb.ICplxTrans(scale))
                    pr.insert(b)
                it.next()
            pinshapes[name] = pinshapes.get(name, kdb.Region()) + pr
        if purpose in LABEL_PURPOSES:
            # the cell's own labels only: a subcell's labels name the subcell's nets
            # (the kit's macro_sparecell holds inverters with their own A/Y labels)
            it = ci.begin_shapes_rec(li)
            it.max_depth = 0
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    x, y = int(round(t.x * scale)), int(round(t.y * scale))
                    c.labels.append((t.string, name, x, y))
                it.next()
    if c.boundary is None:
        c.boundary = outline
    if c.boundary is not None:
        c.size = (round(c.boundary.width() * DBU, 6), round(c.boundary.height() * DBU, 6))
    for text, layer, x, y in c.labels:
        probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        shapes = pinshapes.get(layer, kdb.Region()).interacting(probe) if layer in pinshapes else kdb.Region()
        pin = c.pins.setdefault(text, Pin(text))
        pin.shapes[layer] = pin.shapes.get(layer, kdb.Region()) + shapes
    return c
