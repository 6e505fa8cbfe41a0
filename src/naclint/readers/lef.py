"""Cell LEF reader.

Attributes (MACRO CLASS/SIZE/SITE/ORIGIN, PIN DIRECTION/USE, layers used) come
from `lefparse` with file:line; geometry (OUTLINE, pin and OBS shapes by layer)
from klayout.db's LEF reader with pin-name properties.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..model import DBU, Cell, Pin
from . import lefparse

_PINPROP = 1


def read(path: Path | str, known_layers: set[str] | None = None) -> dict[str, Cell]:
    """Cells of the LEF at `path`. `known_layers`: tech LEF layer names to validate against."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "LEF file not found")
    root = lefparse.parse(path)
    cells: dict[str, Cell] = {}
    for m in root.children:
        if m.keyword != "MACRO":
            continue
        c = Cell(m.name, "lef", path, line=m.line)
        st = m.first("CLASS")
        c.cls = " ".join(st.words[1:]) if st else None
        st = m.first("SITE")
        c.site = st.words[1] if st and len(st.words) > 1 else None
        st = m.first("SIZE")
        if st is None:
            raise InputError(path, f"MACRO {m.name} has no SIZE", m.line)
        if len(st.words) != 4 or st.words[2].upper() != "BY":
            raise InputError(path, f"malformed SIZE in MACRO {m.name}: '{' '.join(st.words)}'", st.line)
        c.size = (lefparse.number(path, st, 1), lefparse.number(path, st, 3))
        for p in m.children:
            if p.keyword == "PIN":
                d = p.first("DIRECTION")
                u = p.first("USE")
                c.pins[p.name] = Pin(p.name, d.words[1].lower() if d and len(d.words) > 1 else None,
                                     u.words[1].lower() if u and len(u.words) > 1 else None,
                                     line=p.line)
            for blk in [p] + p.children:
                for s in blk.all("LAYER"):
                    if len(s.words) < 2:
                        raise InputError(path, "LAYER without a name", s.line)
                    if known_layers is not None and s.words[1] not in known_layers:
                        raise InputError(path, f"unknown layer '{s.words[1]}' in MACRO {m.name} "
                                               "(not in the tech LEF)", s.line)
                for s in blk.all("RECT"):
                    ws = [w for w in s.words[1:] if w.upper() != "MASK"]
                    try:
                        [float(w) for w in ws[-4:]]
                        if len(ws) < 4:
                            raise ValueError
                    except ValueError:
                        raise InputError(path, f"malformed RECT '{' '.join(s.words)}'", s.line) from None
        cells[m.name] = c
    if not cells:
        raise InputError(path, "no MACRO in LEF")
    _geometry(path, cells)
    return cells


def _geometry(path: Path, cells: dict[str, Cell]) -> None:
    layout = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.produce_pin_props = True
    cfg.pin_property_name = _PINPROP
    try:
        layout.read(str(path), opt)
    except RuntimeError as e:
        raise InputError(path, f"klayout cannot read LEF: {str(e).splitlines()[0]}") from None
    scale = layout.dbu / DBU
    for name, c in cells.items():
        kc = layout.cell(name)
        if kc is None:
            continue
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            lname = info.name or ""
            base, _, kind = lname.partition(".")
            for sh in kc.shapes(li).each():
                if not (sh.is_box() or sh.is_polygon() or sh.is_path()):
                    continue
                poly = sh.polygon.transformed(kdb.ICplxTrans(scale))
                if lname == "OUTLINE":
                    c.boundary = poly.bbox()
                elif kind == "PIN":
                    pn = sh.property(_PINPROP)
                    pin = c.pins.setdefault(str(pn), Pin(str(pn)))
                    pin.shapes.setdefault(base, kdb.Region()).insert(poly)
                elif kind == "OBS":
                    c.obs.setdefault(base, kdb.Region()).insert(poly)
        if c.boundary is None and c.size:
            c.boundary = kdb.Box(0, 0, int(round(c.size[0] / DBU)), int(round(c.size[1] / DBU)))
