"""Damaged copies of a clean library, each meant to be caught by one check.

    python -m naclint.damage KIND --gds clean.gds --cell CELL --out bad.gds [options]

KIND (generic; apply to any cell that has what it needs):
  bias-shift   move a bias track (--net, default the first template bias net) by --d um in y
  nwell-edge   pull the nwell's right edge --d um inside the cell
  nwell-hole   cut a --d um square hole in the nwell at the cell's middle, --y um up
  pin-offgrid  push a pin's shape (--net) by --d um in x (default 0.002: off the 0.005 grid)
  swap-pair    swap true and complement of a declared pair (--net A --net2 A_N) in one view
               (--view gds swaps the labels; --view cdl swaps the nets in the netlist copy)
  extra-metal  grow the widest met1 of one output (--net) by --d um on each side
The clean input is never modified.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from .errors import InputError
from .model import DBU
from .readers import gds as _gds, layers as _layers


def _load(path: Path) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def _li(ly: kdb.Layout, table, name: str, purpose: str = "drawing") -> int:
    return ly.layer(*table.gds(name, purpose))


def _u(ly: kdb.Layout, v: float) -> int:
    return int(round(v / ly.dbu))


def _move_shapes(ly: kdb.Layout, cell: kdb.Cell, li: int, sel: kdb.Box, dx: int, dy: int) -> int:
    n = 0
    for sh in list(cell.shapes(li).each_overlapping(sel)):
        if sh.is_text():
            continue
        sh.transform(kdb.Trans(dx, dy))
        n += 1
    return n


def _move_texts(cell: kdb.Cell, li: int, text: str, dx: int, dy: int) -> int:
    n = 0
    for sh in list(cell.shapes(li).each()):
        if sh.is_text() and sh.text_string == text:
            sh.transform(kdb.Trans(dx, dy))
            n += 1
    return n


def bias_shift(ly: kdb.Layout, cell: str, net: str, y: float, width: float, d: float,
               layer: str = "met2") -> None:
    """Move the `layer` track of `net` centred at `y` (um) by `d` um in y, with its pin and label."""
    t = _layers.load()
    c = ly.cell(cell)
    band = kdb.Box(-10**7, _u(ly, y - width / 2) + 1, 10**7, _u(ly, y + width / 2) - 1)
    moved = 0
    for purpose in ("drawing", "pin"):
        li = _li(ly, t, layer, purpose)
        for sh in list(c.shapes(li).each_overlapping(band)):
            b = sh.bbox()
            if not sh.is_text() and b.bottom == _u(ly, y - width / 2) and b.top == _u(ly, y + width / 2):
                sh.transform(kdb.Trans(0, _u(ly, d)))
                moved += 1
        _move_texts(c, li, net, 0, _u(ly, d))
    if not moved:
        raise InputError(None, f"{cell}: no {layer} track of {net} at y={y}")


def nwell_edge(ly: kdb.Layout, cell: str, d: float) -> None:
    """Pull the nwell's right edge `d` um inside the cell boundary."""
    t = _layers.load()
    c = ly.cell(cell)
    bnd = c.bbox_per_layer(_li(ly, t, "prBoundary", "boundary"))
    li = _li(ly, t, "nwell")
    reg = kdb.Region(c.shapes(li))
    if reg.is_empty():
        raise InputError(None, f"{cell}: no nwell")
    cut = kdb.Box(bnd.right - _u(ly, d), -10**7, 10**7, 10**7)
    c.shapes(li).clear()
    c.shapes(li).insert(reg - kdb.Region(cut))


def nwell_hole(ly: kdb.Layout, cell: str, y: float, d: float) -> kdb.Box:
    """Cut a `d` um square hole in the nwell, centred on the cell's middle at height
    `y` um (inside the cell, touching no edge); returns the hole (layout dbu)."""
    t = _layers.load()
    c = ly.cell(cell)
    bnd = c.bbox_per_layer(_li(ly, t, "prBoundary", "boundary"))
    li = _li(ly, t, "nwell")
    reg = kdb.Region(c.shapes(li))
    x = bnd.center().x
    hole = kdb.Box(x - _u(ly, d / 2), _u(ly, y - d / 2), x + _u(ly, d / 2), _u(ly, y + d / 2))
    if not (kdb.Region(hole) - reg).is_empty():
        raise InputError(None, f"{cell}: nwell does not cover the hole at y={y}")
    c.shapes(li).clear()
    c.shapes(li).insert(reg - kdb.Region(hole))
    return hole


def pin_offgrid(ly: kdb.Layout, cell: str, net: str, d: float) -> None:
    """Push pin `net` (its label, pin shapes and the drawn shape under the label) by `d` um in x."""
    t = _layers.load()
    c = ly.cell(cell)
    dx = _u(ly, d)
    for (name, purpose) in sorted(set(t.by_gds.values())):    # sorted: string-set order varies per process
        if purpose != "pin":
            continue
        try:
            pli = _li(ly, t, name, "pin")
        except InputError:
            continue
        for sh in list(c.shapes(pli).each()):
            if sh.is_text() and sh.text_string == net:
                p = kdb.Point(sh.text.x, sh.text.y)
                probe = kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
                _move_shapes(ly, c, pli, probe, dx, 0)
                _move_shapes(ly, c, _li(ly, t, name), probe, dx, 0)
                sh.transform(kdb.Trans(dx, 0))
                return
    raise InputError(None, f"{cell}: no pin label {net}")


def swap_labels(ly: kdb.Layout, cell: str, a: str, b: str) -> None:
    """Swap the text labels `a` and `b` in `cell` (every layer)."""
    c = ly.cell(cell)
    n = 0
    for li in ly.layer_indexes():
        for sh in list(c.shapes(li).each()):
            if sh.is_text() and sh.text_string in (a, b):
                tx = sh.text
                tx.string = b if tx.string == a else a
                sh.text = tx
                n += 1
    if n < 2:
        raise InputError(None, f"{cell}: labels {a}/{b} not both found")


def swap_netlist(src: Path, dst: Path, cell: str, a: str, b: str) -> Path:
    """Copy netlist file/folder `src` to `dst`, swapping nets a/b on the device lines of `cell`."""
    if src.is_dir():
        shutil.copytree(src, dst, dirs_exist_ok=True)
        files = sorted(dst.iterdir())
    else:
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dst)
        files = [dst]
    pat = re.compile(rf"(?<![\w]){re.escape(a)}(?![\w])|(?<![\w]){re.escape(b)}(?![\w])")
    for f in files:
        lines = f.read_text().splitlines(keepends=True)
        inside = False
        hit = False
        for i, ln in enumerate(lines):
            w = ln.split()
            if w[:1] and w[0].lower() == ".subckt":
                inside = len(w) > 1 and w[1] == cell
            elif w[:1] and w[0].lower() == ".ends":
                inside = False
            elif inside and w and w[0][0].upper() in "MX":
                lines[i] = w[0] + pat.sub(lambda m: b if m.group(0) == a else a, ln[len(w[0]):])
                hit = True
        if hit:
            f.write_text("".join(lines))
            return dst
    raise InputError(src, f"no devices of subckt {cell} to swap {a}/{b} in")


def extra_metal(ly: kdb.Layout, cell: str, net: str, d: float, techlef: Path | None = None,
                layer: str = "met1") -> None:
    """Grow the largest `layer` polygon of net `net` by `d` um on its two long sides."""
    from .library import default_techlef
    from .readers import techlef as _tl
    from . import connect
    tmp = Path(_tmp_gds(ly))
    model = _gds.read(tmp)[cell]
    nets = connect.extract(model, _tl.read(techlef or default_techlef()))
    reg = nets.region(net, layer)
    if reg.is_empty():
        raise InputError(None, f"{cell}: no {layer} on net {net}")
    big = max(reg.each(), key=lambda p: p.area())
    bb = big.bbox()
    g = int(round(d / DBU))
    grown = bb.enlarged(g, 0) if bb.height() >= bb.width() else bb.enlarged(0, g)
    t = _layers.load()
    s = ly.dbu / DBU
    ly.cell(cell).shapes(_li(ly, t, layer)).insert(kdb.Box(*(int(round(v / s)) for v in
                                                           (grown.left, grown.bottom, grown.right, grown.top))))
    tmp.unlink()


def _tmp_gds(ly: kdb.Layout) -> str:
    import tempfile
    fd, name = tempfile.mkstemp(suffix=".gds")
    import os
    os.close(fd)
    ly.write(name)
    return name


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m naclint.damage", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("kind", choices=["bias-shift", "nwell-edge", "nwell-hole", "pin-offgrid", "swap-pair",
                                     "extra-metal"])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", type=Path, required=True, help="damaged GDS (or netlist for --view cdl)")
    ap.add_argument("--net")
    ap.add_argument("--net2")
    ap.add_argument("--d", type=float)
    ap.add_argument("--y", type=float, help="nwell-hole: height of the hole's centre (um)")
    ap.add_argument("--view", choices=["gds", "cdl"], default="gds")
    ap.add_argument("--cdl", type=Path, help="clean netlist file/folder (for --view cdl)")
    ap.add_argument("--template", type=Path)
    a = ap.parse_args(argv)
    try:
        ly = _load(a.gds)
        if ly.cell(a.cell) is None:
            raise InputError(a.gds, f"no cell {a.cell}")
        if a.kind == "bias-shift":
            from nac130 import template as _t
            tpl = _t.load(a.template) if a.template else _t.default()
            net = a.net or "RFN"
            bias_shift(ly, a.cell, net, tpl.num("bias", f"{net.lower()}_y"), tpl.num("bias", "width"),
                       a.d if a.d is not None else 0.1, tpl["bias"]["layer"])
        elif a.kind == "nwell-edge":
            nwell_edge(ly, a.cell, a.d if a.d is not None else 0.3)
        elif a.kind == "nwell-hole":
            nwell_hole(ly, a.cell, a.y if a.y is not None else 3.8, a.d if a.d is not None else 0.2)
        elif a.kind == "pin-offgrid":
            pin_offgrid(ly, a.cell, a.net, a.d if a.d is not None else 0.002)
        elif a.kind == "swap-pair":
            if a.view == "cdl":
                swap_netlist(a.cdl, a.out, a.cell, a.net, a.net2)
                return 0
            swap_labels(ly, a.cell, a.net, a.net2)
        elif a.kind == "extra-metal":
            extra_metal(ly, a.cell, a.net, a.d if a.d is not None else 0.07)
    except InputError as e:
        print(f"naclint.damage: error: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
