"""No kit cell reproduced: XOR of diffusion, poly, li1 and met1 between every
library cell and every cell of a kit library (read from $PDK_ROOT at run time).

    python -m nac130.signoff.kit_xor build/gds/nac130.gds

A pair is a copy when all four layers XOR to nothing with both cells' origins
at (0, 0), or with one of them mirrored or rotated (a traced or renamed copy
keeps its shapes).  Exit 0: no copy; 1: copies found; 2: bad input.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .tools import ToolError, exit_unless_kit, kit_dir

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT_GDS = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")    # below kit_dir()
# the eight orientations a copy could have been placed in
ORIENTS = [kdb.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def _shapes(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[name] = r.merged()
    return out


def _normal(regs: dict[str, kdb.Region], t: kdb.Trans) -> dict[str, kdb.Region]:
    """Transformed, then moved so the union's lower-left corner is at (0, 0)."""
    moved = {k: r.transformed(t) for k, r in regs.items()}
    box = kdb.Box()
    for r in moved.values():
        box += r.bbox()
    if box.empty():
        return moved
    shift = kdb.Trans(-box.left, -box.bottom)
    return {k: r.transformed(shift) for k, r in moved.items()}


def _signature(regs: dict[str, kdb.Region]) -> tuple:
    """Cheap invariant under the eight orientations: area and count per layer."""
    return tuple((r.area(), r.count()) for r in regs.values())


def copies(ours: Path, kit: Path) -> list[tuple[str, str]]:
    """(our cell, kit cell) pairs whose four layers are identical."""
    la, lb = kdb.Layout(), kdb.Layout()
    for ly, p in ((la, ours), (lb, kit)):
        try:
            ly.read(str(p))
        except RuntimeError as e:
            raise ToolError(f"{p}: cannot read GDS ({str(e).splitlines()[0]})") from None
    if abs(la.dbu - lb.dbu) > 1e-12:
        raise ToolError(f"{ours} and {kit} use different database units")
    kit_cells = {}
    for c in lb.each_cell():
        regs = _shapes(lb, c)
        if any(not r.is_empty() for r in regs.values()):
            kit_cells.setdefault(_signature(regs), []).append((c.name, _normal(regs, kdb.Trans())))
    found = []
    for c in la.each_cell():
        regs = _shapes(la, c)
        if all(r.is_empty() for r in regs.values()):
            continue
        for name, theirs in kit_cells.get(_signature(regs), []):
            for t in ORIENTS:
                mine = _normal(regs, t)
                if all((mine[k] ^ theirs[k]).is_empty() for k in LAYERS):
                    found.append((c.name, name))
                    break
    return found


def main(argv: list[str] | None = None) -> int:
    exit_unless_kit("kit_xor")       # a PDK naming no sky130A kit stops here, in one line
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", type=Path)
    ap.add_argument("--kit", type=Path, default=None, help="default: sky130_fd_sc_hd GDS under $PDK_ROOT/$PDK")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        kit = a.kit or kit_dir().joinpath(*KIT_GDS)
        for p in (a.gds, kit):
            if not p.is_file():
                raise ToolError(f"{p}: no such file")
        found = copies(a.gds, kit)
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for ours, theirs in found:
        print(f"{ours}: same diff/poly/li1/met1 as kit cell {theirs}")
    print(f"kit_xor: {len(found)} copies in {time.monotonic() - t0:.1f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
