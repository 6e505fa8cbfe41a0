"""Choose an MCML cell's placement by extracted OUT/OUTB capacitance.

    python -m nac130.balance nac130_mcml_xor3_1 [--tries 12]

Builds the first N placements that route, extracts each with Magic
(parasitic C) and prints |C(OUT) - C(OUTB)| / mean for every output pair;
the best `pick` goes into the cell's data.  A design-time tool: the build
never runs it.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from . import cells as _cells
from .canvas import DBU
from .generate import LayoutError, build
from .mcml_tree import mcml_cell


def node_caps(spice: Path, nets: list[str]) -> dict[str, float]:
    """Total capacitance (fF) on each net: every C element that touches it."""
    tot = {n: 0.0 for n in nets}
    for line in spice.read_text().splitlines():
        f = line.split()
        if len(f) >= 4 and f[0].upper().startswith("C"):
            v = float(re.sub(r"f$", "", f[3]))
            for n in (f[1], f[2]):
                if n in tot:
                    tot[n] += v
    return tot


def main(argv=None) -> int:
    from nac130.signoff import magic

    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--tries", type=int, default=12)
    a = ap.parse_args(argv)
    spec = _cells.get(a.cell)
    args = _cells.mcml.TREE_ARGS.get(a.cell)
    if args is None:
        print(f"error: {a.cell} is not a tree-built MCML cell", file=sys.stderr)
        return 2
    outs = [p for p in spec.pairs if p[0] in spec.outputs]
    with tempfile.TemporaryDirectory() as d:
        for k in range(a.tries):
            try:
                s = mcml_cell(a.cell, **dict(args, pick=k))
            except LayoutError:
                break
            ly = kdb.Layout()
            ly.dbu = DBU
            build(s).to_cell(ly)
            gds = Path(d) / f"{k}.gds"
            ly.write(str(gds))
            ext = magic.extract(gds.resolve(), a.cell, Path(d) / str(k), parasitic=True)
            caps = node_caps(ext.spice, [n for p in outs for n in p])
            worst = max(abs(caps[t] - caps[c]) / ((caps[t] + caps[c]) / 2) for t, c in outs)
            print(f"pick={k}: " + ", ".join(f"{n} {caps[n]:.2f} fF" for n in caps) + f"  worst {worst:.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
