"""Parasitic-extracted netlists of the cells: library GDS into build/, then
Magic `extract all` + `ext2spice cthresh 0` per cell (nac130.signoff.magic)."""
from __future__ import annotations

from pathlib import Path

from nac130 import cells as _cells
from nac130.build import write_gds
from nac130.generate import LayoutError
from nac130.signoff import magic

from . import CharError


def library_gds(out: Path) -> Path:
    """Every registered cell into one GDS at `out`; returns the path."""
    try:
        write_gds(list(_cells.ALL), out)
    except (LayoutError, KeyError) as e:
        raise CharError(f"cannot build {out}: {e}") from None
    return out


def extracted(gds: Path, cell: str, work: Path) -> tuple[Path, list[str]]:
    """Parasitic netlist of `cell` and its .subckt port order."""
    r = magic.extract(gds.resolve(), cell, work.resolve(), parasitic=True)
    if not r.ok or r.spice is None:
        raise CharError(f"{cell}: parasitic extraction of {gds} failed: {r.message} (log {r.log})")
    return r.spice, magic.subckt_ports(r.spice, cell)
