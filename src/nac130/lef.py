"""LEF abstract of the library, written from the generator's Canvas.

    python -m nac130.lef [--out lib/nac130.lef]

One SITE from the template and one MACRO per cell of ``nac130.cells.ALL``.
PIN ports are every shape of the pin's net on the pin's layer; OBS holds the
li1/met1/met2 shapes no PORT covers (internal nets, and pin nets on a layer other
than their pin layer, e.g. the li1 rails or the met1 landing pads of the bias
vias) so a router sees all metal.  VNB (a label point on the substrate in the
canvas) is written as the cell's p-well region: the prBoundary below the
nwell.  Every number is printed with 3 decimals (um), rectangles sorted, so
regeneration is byte-identical.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from .output import write_or_fail
from . import cells as _cells
from . import rules as _rules
from . import template as _template
from .canvas import DBU, Canvas, Rect
from .generate import LayoutError, build
from .spec import PhysicalSpec

OBS_LAYERS = ("li1", "mcon", "met1", "via", "met2")  # met2: jumpers and runs of the larger MCML cells;
# cuts: a router dropping its own mcon/via must keep cut spacing to the cell's
PORT_LAYERS = ("li1", "met1")          # a signal pin's port: its net on these layers
# sky130_fd_sc_hd spelling of directions/uses; the bias pins are our choice:
# analog inputs that join by abutment (no timing, not power).
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND", "bias": "ANALOG", "analog": "ANALOG"}
ABUTMENT_USES = ("power", "ground", "bias")
BODY_LAYERS = ("nwell", "pwell")


def _f(x: float) -> str:
    """Coordinate in um, 3 decimals, no negative zero."""
    s = f"{x:.3f}"
    return "0.000" if s == "-0.000" else s


def _rect_line(r: Rect | tuple) -> str:
    x0, y0, x1, y1 = (r.x0, r.y0, r.x1, r.y1) if isinstance(r, Rect) else r
    return f"RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;"


def _unique(rects: list[Rect]) -> list[tuple[float, float, float, float]]:
    """Distinct rectangles (rounded to 1 nm), sorted for a stable order."""
    keys = {tuple(round(v, 3) for v in (r.x0, r.y0, r.x1, r.y1)) for r in rects}
    return sorted(k for k in keys if k[2] > k[0] and k[3] > k[1])


def _port_rects(c: Canvas, pin) -> list[tuple]:
    """Shapes of the pin: every same-net shape on its layer (body pins: the well)."""
    if pin.layer == "pwell":
        nw = c.on("nwell")
        top = min((r.y0 for r in nw), default=c.height)
        return [(0.0, 0.0, c.width, top)]
    shapes = [r for r in c.on(pin.layer) if r.net == pin.name]
    return _unique(shapes or [pin.rect])


def _on_track(rects: list[Rect]) -> list[tuple]:
    """The met1 pieces (merged shapes) of a pin net that hold a horizontal met1
    track for a minimum-width wire, as sorted rectangles: those are where a
    router can land; the rest (short landing pads) stay OBS."""
    tpl = _template.default()
    pitch, off = tpl.num("tracks", "pitch"), tpl.num("tracks", "y_offset")
    half = _rules.sky130().m1_width / 2
    rects = _unique(rects)
    keep = []
    merged = kdb.Region([kdb.DBox(*r).to_itype(DBU) for r in rects]).merged()
    for poly in merged.each():
        core = kdb.Region(poly).sized(0, -int(round((half - DBU) / DBU)), 2)
        bb = poly.bbox()
        k = math.ceil((bb.bottom * DBU - off) / pitch - 1e-9)
        while off + k * pitch <= bb.top * DBU:
            t = int(round((off + k * pitch) / DBU))
            if not (core & kdb.Region(kdb.Box(bb.left, t - 1, bb.right, t + 1))).is_empty():
                keep.append(poly)
                break
            k += 1
    inside = kdb.Region(keep)
    return [r for r in rects if (kdb.Region(kdb.DBox(*r).to_itype(DBU)) - inside).is_empty()]


def _macro_class(spec) -> str:
    if isinstance(spec, PhysicalSpec):
        return "CORE WELLTAP" if spec.kind == "tap" else "CORE SPACER"
    return "CORE"


def macro(spec, c: Canvas, site: str) -> str:
    """One MACRO block for `spec` drawn as `c`."""
    out = [f"MACRO {c.name}", f"  CLASS {_macro_class(spec)} ;", f"  FOREIGN {c.name} ;",
           "  ORIGIN 0.000 0.000 ;", f"  SIZE {_f(c.width)} BY {_f(c.height)} ;",
           "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    covered: dict[str, set[str]] = {}
    port_extra: dict[str, set[tuple]] = {}    # met1 shapes of signal pins written as port
    for pin in sorted(c.pins, key=lambda p: p.name):
        covered.setdefault(pin.layer, set()).add(pin.name)
        out += [f"  PIN {pin.name}", f"    DIRECTION {DIRECTION[pin.direction]} ;",
                f"    USE {USE[pin.use]} ;"]
        if pin.use in ABUTMENT_USES and pin.layer not in BODY_LAYERS:
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {pin.layer} ;"]
        out += [f"        {_rect_line(r)}" for r in _port_rects(c, pin)]
        if pin.use == "signal" and pin.layer in PORT_LAYERS:
            # the pin net's met1 straps joining the pin's li1 pieces are port
            # too: a router may land on them, not just avoid them.  Its met2
            # jumpers stay OBS so routes do not leave a cell on met2 (which
            # would cross the rows' bias tracks)
            for layer in PORT_LAYERS[PORT_LAYERS.index(pin.layer) + 1:]:
                rects = _on_track([r for r in c.on(layer) if r.net == pin.name])
                if rects:
                    port_extra.setdefault(layer, set()).update(rects)
                    out += [f"      LAYER {layer} ;", *(f"        {_rect_line(r)}" for r in rects)]
        out += ["    END", f"  END {pin.name}"]
    obs = []
    for layer in OBS_LAYERS:
        rects = [r for r in _unique([r for r in c.on(layer) if r.net not in covered.get(layer, set())])
                 if r not in port_extra.get(layer, ())]
        if rects:
            obs.append(f"      LAYER {layer} ;")
            obs += [f"        {_rect_line(r)}" for r in rects]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out.append(f"END {c.name}")
    return "\n".join(out)


def library(tpl=None) -> str:
    """The whole LEF text: header, SITE, one MACRO per registered cell."""
    tpl = tpl or _template.default()
    site = tpl["site"]["name"]
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
            f"SITE {site}", "  CLASS CORE ;", f"  SYMMETRY {tpl['site']['symmetry']} ;",
            f"  SIZE {_f(tpl.site_width)} BY {_f(tpl.height)} ;", f"END {site}", ""]
    body = [macro(s, build(s, tpl), site) + "\n" for s in _cells.ALL.values()]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=_template.REPO / "lib" / "nac130.lef")
    a = ap.parse_args(argv)
    return write_or_fail(a.out, library, (LayoutError, _template.TemplateError))

if __name__ == "__main__":
    sys.exit(main())
