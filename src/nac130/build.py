"""Write the library's GDS: one file with every cell, into build/gds/."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import cells as _cells
from .canvas import DBU
from .generate import LayoutError, build
from .template import REPO


def write_gds(names: list[str], out: Path) -> dict:
    """Generate `names` into one GDS; return the canvases by name."""
    layout = kdb.Layout()
    layout.dbu = DBU
    canvases = {}
    for n in names:
        cv = build(_cells.get(n))
        cv.to_cell(layout)
        canvases[n] = cv
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return canvases


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=REPO / "build" / "gds" / "nac130.gds")
    ap.add_argument("cells", nargs="*", help="default: every cell")
    a = ap.parse_args(argv)
    try:
        cv = write_gds(a.cells or list(_cells.ALL), a.out)
    except (LayoutError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for n, c in cv.items():
        print(f"{n:24s} {c.width:6.2f} x {c.height:.2f} um")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
